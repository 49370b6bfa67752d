* Maupil duty cycle bench, free-running ring
.include duty_circuit.cir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Ten gmin steps ahead of source stepping find the operating point of
* mismatch samples where source stepping alone fell back to a transient
* operating point that ran for many minutes. The 1 pS shunt on every node
* found it for a sample where they did not. On the extracted ring two samples
* at tt failed both, and ngspice's own order found them, so a run that failed
* is run again with op_retry = 1.
if op_retry > 0
  option itl1=100
else
  option gminsteps=10 noopiter
end
option rshunt=1e12
tran 5p $&stop_time 0 $&max_step
wrdata free.txt v(ref) v(pulse) v(x0) v(clk_out)
.endc
.end
