* Maupil injection bench
.include injection_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f

* oscillator, injector and references
xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse_ring x0 x1 n_starve clk_out fb 0 vdd 0
+ maupil_osc
xinjector ref inj_en trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 i_inj n_starve x0 x1 pulse late0 late1
+ 0 vdd 0 injector
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias

* pulse to the switch, opened for the free-running runs
rlink pulse pulse_ring {link_ohms}
rhold pulse_ring 0 {hold_ohms}

* controls held by sources
vv_int v_int 0 dc {control_int}
vv_prop v_prop 0 dc {control_prop}

* reference through 200 Ohm, its source vref in the parameter file
rref ref_s ref 200

.ic v(x0)=0 v(fb)={vdd}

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
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
delete all
stop after $&points
tran 5p $&stop_time 0 $&step
wrdata injection.txt v(ref) v(pulse) v(x0) v(xinjector.edge) v(xinjector.sample_edge)
echo table injection.txt stop $&stop_time limit $&points
.endc
.end
