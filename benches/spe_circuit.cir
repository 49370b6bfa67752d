* Maupil static phase error bench, ring and injector circuit
vsupply vdd 0 {vdd}

* ring with divider and buffer, injector, references
xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb 0 vdd 0 maupil_osc
xinjector ref inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 i_inj n_starve x0 x1 pulse late0 late1 0 vdd 0 injector
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias
xload clk_out 0 cparasitic c=200f
xw_ref ref 0 cparasitic c=4f
xw_i_ring i_ring 0 cparasitic c=4f
xw_i_inj i_inj 0 cparasitic c=4f

* the logic's loads on the divider and the samplers
xlogic fb late0 late1 0 logic_loads

* Ring controls held. The table run starves the ring to its floor current in
* the slowest band, where it only loads the pulse and takes fewer time points.
vv_int v_int 0 dc {table > 0.5 ? 0 : v_control}
vv_prop v_prop 0 dc {table > 0.5 ? 0 : v_control}

* A short first reference pulse lets the injector's flops take inj_en and trim
* on its falling edge. The operating point fails with the reference high.
vref_load ref_s ref_m pwl(0 0 {ref_load} 0 {ref_load + edge} {vdd} {ref_load + 0.5n} {vdd} {ref_load + 0.5n + edge} 0)
vref ref_m 0 pulse(0 {vdd} {ref_first} {edge} {edge} {ref_high} {ref_period})
rref ref_s ref 200

.ic v(x0)=0 v(fb)={vdd}
