* Maupil power-up bench, the bias and the pumps alone
* The ring runs for most of a 100 us ramp, and to run it at its own time step
* would take hours, so this deck leaves it out. Nothing here moves faster than
* the ramp, apart from the bias core's start, so the step can be large. It serves
* twice. Up to 90% of the slow ramp, every node at its end is carried into
* power_up.cir, where the ring starts from its operating point. Ramped in 1 us and
* held at the full supply for 40 us, its end gives the final bias current and
* v_mid that the ring runs are judged against, and the time v_int takes to close
* on v_mid.
.include power_up_bias_params.spice
.include attempt.spice

* the bias and both pumps as in power_up.cir
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid pd vdd 0 bias
vsense_inj vdd i_inj dc 0
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop
rup up 0 1k
rdn dn 0 1k
rupb upb vdd 1k
rdnb dnb vdd 1k
rloop_en loop_en 0 1k

* The ring's floor mirror sinks i_ring from the supply through a sensing
* source. Its own node is not carried over.
vsense_ring vdd i_ring dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the runner tries
* the next way of attempt.spice.
optran 1 1 1 0 1n 0
option rshunt=1e12
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
end
if gear > 0
  option method=gear
end

* the ramp, bounded by its time points, then every node at its end
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
* ngspice reads a limit of a million points or more in exponent form and
* refuses it, so the bound stops just short
if points > 999999
  let points = 999999
end
stop after $&points
tran 1n $&stop_time 0 $&step
wrdata power_up_bias.txt v(vdd) v(pd) i(vsense_inj) v(v_mid) v(v_int)
echo table power_up_bias.txt stop $&stop_time limit $&points
wrdata power_up_state.txt all
.endc
.end
