* Maupil duty cycle bench, injected ring
.include duty_circuit.cir
.include attempt.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only and ran for many minutes on mismatch samples. An operating point that
* fails ends the run, and the runner tries the next way of attempt.spice.
optran 1 1 1 0 1n 0
* Ten gmin steps ahead of source stepping find the operating point of
* mismatch samples where source stepping alone fell back to a transient
* operating point that ran for many minutes. The 1 pS shunt on every node
* found it for a sample where they did not.
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
else
  option gminsteps=10 noopiter
end
option rshunt=1e12
if gear > 0
  option method=gear
end

* injected edge before the ring's own edge, bounded by its time points
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
stop after $&points
tran 5p $&stop_time 0 $&step
wrdata late.txt v(ref) v(pulse) v(x0) v(clk_out)
echo table late.txt stop $&stop_time limit $&points

* injected edge after it
alterparam ref_first = $&early_first
* Reset drops the options, so set them again.
reset
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
else
  option gminsteps=10 noopiter
end
option rshunt=1e12
if gear > 0
  option method=gear
end
delete all
stop after $&points
tran 5p $&stop_time 0 $&step
wrdata early.txt v(ref) v(pulse) v(x0) v(clk_out)
echo table early.txt stop $&stop_time limit $&points
.endc
.end
