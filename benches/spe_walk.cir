* Maupil static phase error bench, sampler walk
.include spe_walk_params.spice
.include spe_circuit.cir

* Start the x0 sampler's slave latch at late0 = 1, as the walk comes down from
* above the decision point.
.ic v(xinjector.xs0.qint)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* A short gmin stepping ahead of source stepping found the operating point of
* mismatch samples where source stepping alone fell back to a transient
* operating point that ran for many minutes.
option gminsteps=5 noopiter
tran 5p $&walk_stop 0 $&max_step
wrdata walk.txt v(ref) v(x0) v(xosc.x2) v(fb) v(late0) v(late1) v(xinjector.edge)
.endc
.end
