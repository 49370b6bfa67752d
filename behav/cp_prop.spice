* Behavioural proportional pump for bring-up

.subckt cp_prop up upb dn dnb loop_en i_bias v_mid v_prop vdd vss
rbias vdd i_bias 10k
bpump vss v_prop i = 64u * v(loop_en, vss) / {vdd} * (v(up, vss) - v(dn, vss)) / {vdd}
rp v_prop v_mid 4k
cp v_prop v_mid 3p
.ends cp_prop
