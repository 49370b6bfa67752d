* Behavioural integral pump for bring-up

.subckt cp_int up upb dn dnb loop_en i_bias v_mid v_int vdd vss
rbias vdd i_bias 50k
bpump vss v_int i = 8u * v(loop_en, vss) / {vdd} * (v(up, vss) - v(dn, vss)) / {vdd}
ci v_int vss 20p
bhold v_int v_mid i = (1 - v(loop_en, vss) / {vdd}) * v(v_int, v_mid) / 1k
.ends cp_int
