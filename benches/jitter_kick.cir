* Maupil jitter bench, ring impulse sensitivity from charge kicks on x0
* The parameter file holds the corner, the cells, the stop time, the band code,
* v_int and v_prop at the lock point, and the kick source into x0.
.include jitter_kick_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f

* ring with its divider and buffer, and the bias
xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb 0 vdd 0 maupil_osc
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias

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
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the runner tries
* the next way of attempt.spice.
optran 1 1 1 0 1n 0
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
  option rshunt=1e12
else
  option gminsteps=20 noopiter
end
if gear > 0
  option method=gear
end

* the kicked ring, bounded by its time points
let max_step = step
let step = max_step * step_scale
let points = floor(point_factor * stop / max_step)
delete all
stop after $&points
tran $&step $&stop 0 $&step
wrdata jitter_kick.txt v(x0) v(xosc.x2)
echo table jitter_kick.txt stop $&stop limit $&points
.endc
.end
