* Maupil model bench, injector delay by trim code
* The pulse drives a copy of the ring's pull-down switch with the pulse wiring,
* and x0 and x1 sit high and low through resistors, so no ring runs in this
* deck. The parameter file steps the trim code once a reference cycle, a
* quarter period before the falling edge of ref that retimes it.
.include model_injector_params.spice

vsupply vdd 0 {vdd}

* injector and bias
xinjector ref inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 i_inj x0 x1 pulse late0 late1 vdd 0 injector
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid vdd 0 bias
rring vdd i_ring 20k

* pulse load: the switch on x0 and the wiring inside the ring and between blocks
xmswitch x0 pulse 0 0 sg13_lv_nmos w=0.22u l=0.13u ng=1 m=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xw_pulse pulse 0 cparasitic c=3.3f
rx0 vdd x0 10k
rx1 x1 0 10k
xw_x0 x0 0 cparasitic c=2f
xw_x1 x1 0 cparasitic c=2f
xw_ref ref 0 cparasitic c=4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option gminsteps=20 noopiter
tran 5p $&stop 0 20p
wrdata model_injector.txt v(ref) v(pulse)
.endc
.end
