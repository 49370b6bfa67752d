* Maupil loop bench, whole transistor loop with the logic in manual mode
.include loop_transistor_params.spice
.include attempt.spice

* supply, output load and the core
vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f
xcore ref clk_out fb late0 late1 n3 n2 n1 n0 band3 band2 band1 band0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 loop_en inj_en 0 vdd 0 maupil_core

* the logic, clocked by ref, its codes driven through 1 kOhm with real edges
vstart start 0 pwl(0 0 1p 0 2p {vdd})
asense [start ref fb late0 late1] [start_d ref_d fb_d late0_d late1_d] sense
* bridge delay of 1 ps, so the reset codes reach the core within the first edge time
.model sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)
alogic [start_d ref_d fb_d late0_d late1_d]
+ [band3_d band2_d band1_d band0_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ icp3_d icp2_d icp1_d icp0_d n3_d n2_d n1_d n0_d loop_en_d inj_en_d] logic
adrive [band3_d band2_d band1_d band0_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ icp3_d icp2_d icp1_d icp0_d n3_d n2_d n1_d n0_d loop_en_d inj_en_d]
+ [band3_s band2_s band1_s band0_s trim7_s trim6_s trim5_s trim4_s trim3_s trim2_s trim1_s trim0_s
+ icp3_s icp2_s icp1_s icp0_s n3_s n2_s n1_s n0_s loop_en_s inj_en_s] drive
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
rcode_band3 band3_s band3 1k
rcode_band2 band2_s band2 1k
rcode_band1 band1_s band1 1k
rcode_band0 band0_s band0 1k
rcode_trim7 trim7_s trim7 1k
rcode_trim6 trim6_s trim6 1k
rcode_trim5 trim5_s trim5 1k
rcode_trim4 trim4_s trim4 1k
rcode_trim3 trim3_s trim3 1k
rcode_trim2 trim2_s trim2 1k
rcode_trim1 trim1_s trim1 1k
rcode_trim0 trim0_s trim0 1k
rcode_icp3 icp3_s icp3 1k
rcode_icp2 icp2_s icp2 1k
rcode_icp1 icp1_s icp1 1k
rcode_icp0 icp0_s icp0 1k
rcode_n3 n3_s n3 1k
rcode_n2 n2_s n2 1k
rcode_n1 n1_s n1 1k
rcode_n0 n0_s n0 1k
rcode_loop_en loop_en_s loop_en 1k
rcode_inj_en inj_en_s inj_en 1k

.ic v(xcore.v_int)={v_int_start} v(xcore.v_prop)={v_prop_start} v(xcore.x0)=0 v(fb)={vdd}

* Clear both detector flops, Q being net5 in the kit's cell. The operating point
* can leave one set (up at ff), and it would then pump from 0 to the first fb edge.
* fb is high at the start, so the dn flop's slave follows its master (net4).
.ic v(xcore.xpfd.xup.net5)=0 v(xcore.xpfd.xdn.net5)=0 v(xcore.xpfd.xdn.net4)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the runner tries
* the next way of attempt.spice.
optran 1 1 1 0 1n 0
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
  option rshunt=1e12
else
  option gminsteps=20 noopiter
end
if gear > 0
  option method=gear
end

* the loop, bounded by its time points
let max_step = 25e-12
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
delete all
stop after $&points
tran 5p $&stop_time 0 $&step
wrdata loop.txt v(ref) v(fb) v(clk_out) i(vsupply) v(xcore.v_int) v(xcore.v_prop) v(xcore.pulse) v(xcore.x0) v(loop_en) v(inj_en) v(trim0) v(trim5) v(band0)
echo table loop.txt stop $&stop_time limit $&points
.endc
.end
