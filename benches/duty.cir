* Maupil duty cycle bench, injected ring
.include duty_circuit.cir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Source stepping alone finds the operating point; gmin stepping fails on the references.
option gminsteps=0 noopiter

* injected edge before the ring's own edge
tran 5p $&stop_time 0 $&max_step
wrdata late.txt v(ref) v(pulse) v(x0) v(clk_out)

* injected edge after it
alterparam ref_first = $&early_first
* Reset drops the options, so set them again.
reset
option gminsteps=0 noopiter
tran 5p $&stop_time 0 $&max_step
wrdata early.txt v(ref) v(pulse) v(x0) v(clk_out)
.endc
.end
