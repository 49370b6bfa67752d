* Maupil static phase error bench, detector and pump charge balance
.include spe_detector_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}

* detector, both pumps and their references
xpfd ref fb loop_en up upb dn dnb vdd 0 pfd
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias
xw_up up 0 cparasitic c=3f
xw_upb upb 0 cparasitic c=3f
xw_dn dn 0 cparasitic c=3f
xw_dnb dnb 0 cparasitic c=3f
xw_v_prop v_prop 0 cparasitic c=4f
xw_v_mid v_mid 0 cparasitic c=6f
xw_i_int i_int 0 cparasitic c=4f
xw_i_prop i_prop 0 cparasitic c=4f
xw_ref ref 0 cparasitic c=4f
xw_fb fb 0 cparasitic c=4f

* the ring's and injector's bias loads
rring vdd i_ring 20k
rinj vdd i_inj 20k

* Hold v_int where the loop settles and take the integral pump's charge from
* the holding source, so each cycle's charge is read directly.
vhold v_int 0 dc {v_hold}

* fb walks against ref by offset_step a cycle
vref ref_s 0 pulse(0 {vdd} {ref_first} {edge} {edge} {ref_period / 2 - edge} {ref_period})
rref ref_s ref 200
vfb fb_s 0 pulse(0 {vdd} {ref_first + offset_first} {edge} {edge} {ref_period / 2 - edge} {ref_period + offset_step})
rfb fb_s fb 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only and ran for many minutes on mismatch samples. An operating point that
* fails ends the run, and the runner tries the next way of attempt.spice.
optran 1 1 1 0 1n 0
* Leave gmin stepping at ngspice's dynamic default. A set gminsteps selects the
* older form, which the compiled transistor models ignore, and at ff with
* mismatch the transient operating point that followed it failed.
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
  option rshunt=1e12
else
  option noopiter
end
if gear > 0
  option method=gear
end

* fb against ref, bounded by its time points
let step = detector_step * step_scale
let points = floor(point_factor * detector_stop / detector_step)
stop after $&points
tran 5p $&detector_stop 0 $&step
wrdata detector.txt v(ref) v(fb) i(vhold)
echo table detector.txt stop $&detector_stop limit $&points
.endc
.end
