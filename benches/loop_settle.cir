* Maupil loop bench, settling run with the behavioural ring and divider
.include loop_settle_params.spice
.include attempt.spice

* supply, output load and the core
vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f
xcore ref clk_out fb late0 late1 n3 n2 n1 n0 band3 band2 band1 band0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 loop_en inj_en 0 vdd 0 maupil_core

.ic v(xcore.v_int)={v_start} v(xcore.v_prop)={vdd/2}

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

* the settling run, bounded by its time points
let max_step = 200e-12
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
delete all
stop after $&points
tran 50p $&stop_time 0 $&step
wrdata settle.txt v(xcore.v_int) v(xcore.v_prop) v(ref) v(fb)
echo table settle.txt stop $&stop_time limit $&points
.endc
.end
