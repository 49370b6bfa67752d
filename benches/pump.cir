* Maupil pump bench
.include pump_params.spice
.include attempt.spice
.include pump_circuit.cir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the runner tries
* the next way of attempt.spice.
optran 1 1 1 0 1n 0
* Leave gmin stepping at ngspice's own dynamic form, which adds its conductance
* on every node. The spice3 form that gminsteps > 1 selects steps the device gmin,
* which the OSDI models ignore, so at ss and -40 C source stepping alone was left.
* The 1 pS shunt on every node ties the nodes that only off devices reach.
option rshunt=1e12
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
end
if gear > 0
  option method=gear
end

* loop enable high at icp = 8
alter vcode_icp3 dc = supply
alter vcode_loop_en dc = supply

* hand the pump inputs to the detector
alter rcode_up = 1e12
alter rcode_upb = 1e12
alter rcode_dn = 1e12
alter rcode_dnb = 1e12
alter rlink_up = 1m
alter rlink_upb = 1m
alter rlink_dn = 1m
alter rlink_dnb = 1m

* Stop the ring for the pulse run to save time. The forced outputs don't see it.
* The supply goes to 0.3 V, below threshold, because at 0 V no operating point
* method converges on the extracted cell.
alter vsupply_ring dc = 0.3

* Read v_mid with the outputs open, because R_p loads it while v_prop is forced.
op
let held = v(v_mid)
alter vforce dc = held
alter rforce_int = 1m
alter rforce_prop = 1m
destroy all

* hold both outputs at v_mid and step fb against ref
let step = pulse_step * step_scale
let points = floor(point_factor * pulse_stop / pulse_step)
delete all
stop after $&points
tran 2p $&pulse_stop 0 $&step
wrdata pump_pulse.txt v(ref) v(fb) i(vsense_int) i(vsense_prop) v(v_mid) v(force)
echo table pump_pulse.txt stop $&pulse_stop limit $&points
destroy all
.endc
.end
