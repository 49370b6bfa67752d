* Maupil static phase error bench, sampler walk
.include spe_walk_params.spice
.include spe_circuit.cir
.include attempt.spice

* Start the x0 sampler's slave latch at late0 = 1, as the walk comes down from
* above the decision point.
.ic v(xinjector.xs0.qint)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only and ran for many minutes on mismatch samples. An operating point that
* fails ends the run, and the runner tries the next way of attempt.spice.
optran 1 1 1 0 1n 0
* A short gmin stepping ahead of source stepping found the operating point of
* mismatch samples where source stepping alone fell back to a transient
* operating point that ran for many minutes.
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
  option rshunt=1e12
else
  option gminsteps=5 noopiter
end
if gear > 0
  option method=gear
end

* walk, bounded by its time points
let step = max_step * step_scale
let points = floor(point_factor * walk_stop / max_step)
stop after $&points
tran 5p $&walk_stop 0 $&step
wrdata walk.txt v(ref) v(x0) v(xosc.x2) v(fb) v(late0) v(late1) v(xinjector.edge)
echo table walk.txt stop $&walk_stop limit $&points
.endc
.end
