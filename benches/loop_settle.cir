* Maupil loop bench, settling run with the behavioural ring and divider
.include loop_settle_params.spice

* supply, output load and the core
vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f
xcore ref clk_out fb late0 late1 n3 n2 n1 n0 band3 band2 band1 band0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 loop_en inj_en vdd 0 maupil_core

.ic v(xcore.v_int)={v_start} v(xcore.v_prop)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option gminsteps=20 noopiter
tran 50p $&stop_time 0 200p
wrdata settle.txt v(xcore.v_int) v(xcore.v_prop) v(ref) v(fb)
.endc
.end
