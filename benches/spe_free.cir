* Maupil static phase error bench, free ring and injector delays
.include spe_free_params.spice
.include spe_circuit.cir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* A short gmin stepping ahead of source stepping found the operating point of
* mismatch samples where source stepping alone fell back to a transient
* operating point that ran for many minutes.
option gminsteps=5 noopiter

* free ring, then the reference at the walk's rate with the switch off
tran 5p $&free_stop 0 $&max_step
wrdata free.txt v(ref) v(x0) v(xinjector.edge)

* one trim code a reference cycle, ring starved
alterparam table = 1
alterparam ref_first = $&table_first
alterparam ref_period = $&table_period
alterparam ref_high = $&table_high
* Reset drops the options, so set them again.
reset
option gminsteps=5 noopiter
tran 5p $&table_stop 0 $&table_step
wrdata table.txt v(ref) v(pulse) v(xinjector.edge)
.endc
.end
