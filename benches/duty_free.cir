* Maupil duty cycle bench, free-running ring
.include duty_circuit.cir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Source stepping alone finds the operating point; gmin stepping fails on the references.
option gminsteps=0 noopiter
tran 5p $&stop_time 0 $&max_step
wrdata free.txt v(ref) v(pulse) v(x0) v(clk_out)
.endc
.end
