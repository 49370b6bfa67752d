* Maupil pump hold bench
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

* hold with loop_en low, up held high, icp = 15
alter vcode_icp3 dc = supply
alter vcode_icp2 dc = supply
alter vcode_icp1 dc = supply
alter vcode_icp0 dc = supply
alter vcode_up dc = supply
alter vcode_upb dc = 0
let hold_stop = 100e-9
let max_step = 50e-12
let step = max_step * step_scale
let points = floor(point_factor * hold_stop / max_step)
stop after $&points
tran 20p $&hold_stop 0 $&step
wrdata pump_hold.txt v(v_int) v(v_prop) v(v_mid)
echo table pump_hold.txt stop $&hold_stop limit $&points
destroy all

.endc
.end
