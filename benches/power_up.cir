* Maupil power-up bench
* The parameter file holds the corner, the cells, the supply and pd sources of
* the run, its .ic lines if it continues an earlier part, and the band and pump
* codes. The core is as the logic holds it in its BIAS state: loop_en and inj_en
* low, band 8, the pumps' bias at icp 11. The bias current and v_mid are judged
* against the end of a 40 us run of power_up_bias.cir at the full supply.
.include power_up_params.spice
.include attempt.spice

* The bias is under test. Its i_inj leg sinks from the supply through a sensing
* source, which reads the bias current; the injector is left out, because with
* inj_en low its pulse rests low and it only loads i_inj.
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid pd vdd 0 bias
vsense_inj vdd i_inj dc 0

* Both pumps: with loop_en low their hold switches tie v_int and v_prop to v_mid,
* and cp_int's 27.5 pF settles through its switch. The detector is left out,
* because loop_en low holds it in reset, and its outputs stand as static levels.
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop
rup up 0 1k
rdn dn 0 1k
rupb upb vdd 1k
rdnb dnb vdd 1k
rloop_en loop_en 0 1k

* The drawn ring and its buffer are under test: the floor behind its 1.35 us
* filter and the start of the ring. The divider and the injector's samplers are
* left out, their input gates on x2, x0 and x1 stand as wire loads, because the
* ring runs for most of the run and each block costs time at every step.
xinjected_ring v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 n_starve pg clk_out pd vdd 0 injected_ring
xw_x0 x0 0 cparasitic c=3.5f
xw_x1 x1 0 cparasitic c=3.5f
xw_x2 x2 0 cparasitic c=4.5f
xw_n_starve n_starve 0 cparasitic c=3f
xload clk_out 0 cparasitic c=200f
rpulse pulse 0 1k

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

* the run, bounded by its time points
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
* ngspice reads a limit of a million points or more in exponent form and
* refuses it, so the bound stops just short
if points > 999999
  let points = 999999
end
stop after $&points
tran 10p $&stop_time 0 $&step
wrdata power_up.txt v(vdd) v(pd) i(vsense_inj) v(v_mid) v(v_int) v(x1)
echo table power_up.txt stop $&stop_time limit $&points
.endc
.end
