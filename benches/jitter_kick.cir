* Maupil jitter bench, ring impulse sensitivity from charge kicks on x0
* The parameter file holds the corner, the cells, the stop time, the band code,
* v_int and v_prop at the lock point, and the kick source into x0.
.include jitter_kick_params.spice

vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f

* ring with its divider and buffer, and the bias
xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb vdd 0 maupil_osc
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid vdd 0 bias

* injector loads with the injector off: both samplers and the held pulse driver
xsample0 late0 late0b 0 x0 vdd vdd 0 sg13g2_dfrbp_1
xsample1 late1 late1b 0 x1 vdd vdd 0 sg13g2_dfrbp_1
rpulse pulse 0 1k

.ic v(x0)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option gminsteps=20 noopiter
tran $&step $&stop 0 $&step
wrdata jitter_kick.txt v(x0) v(xosc.x2)
.endc
.end
