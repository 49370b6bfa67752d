* Maupil static phase error bench, free ring and injector delays
.include spe_free_params.spice
.include spe_circuit.cir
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

* free ring, then the reference at the walk's rate with the switch off
let step = max_step * step_scale
let points = floor(point_factor * free_stop / max_step)
stop after $&points
tran 5p $&free_stop 0 $&step
wrdata free.txt v(ref) v(x0) v(xinjector.edge)
echo table free.txt stop $&free_stop limit $&points
destroy all

* one trim code a reference cycle, ring starved
alterparam table = 1
alterparam ref_first = $&table_first
alterparam ref_period = $&table_period
alterparam ref_high = $&table_high
* Reset drops the options, so set them again.
reset
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
  option rshunt=1e12
else
  option gminsteps=5 noopiter
end
if gear > 0
  option method=gear
end
let step = table_step * step_scale
let points = floor(point_factor * table_stop / table_step)
delete all
stop after $&points
tran 5p $&table_stop 0 $&step
wrdata table.txt v(ref) v(pulse) v(xinjector.edge)
echo table table.txt stop $&table_stop limit $&points
.endc
.end
