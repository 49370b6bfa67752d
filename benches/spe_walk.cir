* Maupil static phase error bench, sampler walk
.include spe_circuit.cir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Source stepping alone finds the operating point; gmin stepping fails on the references.
option gminsteps=0 noopiter
tran 5p $&walk_stop 0 $&max_step
wrdata walk.txt v(ref) v(x0) v(xosc.x2) v(fb) v(late0) v(late1) v(xinjector.edge)
.endc
.end
