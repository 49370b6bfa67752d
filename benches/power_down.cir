* Maupil power-down bench
* The parameter file holds the corner, the cells, spice/core.spice, and the
* codes, enables and pd from the logic, each through 1 kOhm.
.include power_down_params.spice
.include attempt.spice

* supply, output load and the whole core with the logic's loads
vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f
xcore ref clk_out fb late0 late1 n3 n2 n1 n0 band3 band2 band1 band0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 loop_en inj_en pd vdd 0 maupil_core

* The injector's sampler latches hold what they last sampled. In power-down
* sample_delay stands high and sample_clk low, so XM0 and XM1 pass the low of the
* parked ring and XS0 and XS1 are closed. The operating point is solved with all
* four holding that low: at ff, 1.26 V and 125 C source stepping had ended on XS1
* balanced at mid-rail, drawing 111.5 uA (doc/failures/power-down-sampler-latch.md).
* The latch's internal node is named as in the kit's sg13g2_dlhq_1.
.ic v(xcore.xinjector.xm0.qint)=0 v(xcore.xinjector.xs0.qint)=0
.ic v(xcore.xinjector.xm1.qint)=0 v(xcore.xinjector.xs1.qint)=0

* reference at 100 MHz with real edges through 200 Ohm
vref ref_s 0 pulse(0 {vdd} {ref_delay} 50p 50p {ref_high} {ref_period})
rref ref_s ref 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the runner tries
* the next way of attempt.spice.
optran 1 1 1 0 1n 0
* In power-down v_mid, v_int, v_prop and the pumps' inner nodes are held by
* leakage alone, and at ff, 1.26 V and 125 C no operating point was found with
* a 1 TOhm shunt on each node (doc/failures/power-down-ff-hot-op.md). 10 GOhm
* converges there. The core has fewer than 2,000 nodes, so the shunts can add
* at most 0.25 uA to the supply current, and only ever add to it. The last
* way takes 1 GOhm, which added 0.33 uA to the mean and 0.78 uA at the
* operating point at tt, 1.2 V and 25 C; it was needed at ff, 1.14 V and 125 C
* while the injector's retiming flops had no reset in power-down
* (doc/failures/power-down-metastable-flops.md).
option rshunt=1e10
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
end
if op_way > 1
  option rshunt=1e9
end
if gear > 0
  option method=gear
end

* the reference running, bounded by its time points. The first point is the
* operating point, solved with the reference low before its first edge.
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
stop after $&points
tran 10p $&stop_time 0 $&step
wrdata power_down.txt i(vsupply) v(ref) v(xcore.x0) v(xcore.x1) v(xcore.xosc.x2) v(clk_out) v(fb) v(xcore.v_mid)
echo table power_down.txt stop $&stop_time limit $&points
.endc
.end
