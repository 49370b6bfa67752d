* Maupil model bench, detector and pump lock point
* ref and fb are clocks through a source resistance; the parameter file moves
* the fb edge against ref from cycle to cycle. v_int and v_prop are held at
* their lock voltages, so the charge a cycle is read from the current of their
* sources.
.include model_detector_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}

* detector, both pumps and the bias
xpfd ref fb loop_en up upb dn dnb vdd 0 pfd
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias
rring vdd i_ring 20k
rinj vdd i_inj 20k

* estimated routing
xw_up up 0 cparasitic c=3f
xw_upb upb 0 cparasitic c=3f
xw_dn dn 0 cparasitic c=3f
xw_dnb dnb 0 cparasitic c=3f
xw_fb fb 0 cparasitic c=4f
xw_ref ref 0 cparasitic c=4f

* held filter nodes
vv_int v_int 0 dc {v_hold}
vv_prop v_prop 0 dc {v_hold_prop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the runner tries
* the next way of attempt.spice.
optran 1 1 1 0 1n 0
* gmin stepping fails here at every corner, so go straight to source stepping
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
  option rshunt=1e12
else
  option gminsteps=0 noopiter
end
if gear > 0
  option method=gear
end

* the run, bounded by its time points
let step = step_max * step_scale
let points = floor(point_factor * stop / step_max)
delete all
stop after $&points
tran 2p $&stop 0 $&step
wrdata model_detector.txt v(ref) v(fb) i(vv_int) i(vv_prop)
echo table model_detector.txt stop $&stop limit $&points
.endc
.end
