* Behavioural references for bring-up

.subckt bias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid pd vdd vss
iint i_int vss 8u
iprop i_prop vss 64u
iring i_ring vss 20u
iinj i_inj vss 20u
emid v_mid vss vdd vss 0.5
* pd is not modelled
rpd pd vss 1meg
.ends bias
