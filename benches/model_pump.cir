* Maupil model bench, pump currents and filter admittances
* v_int and v_prop are held at v_mid by sources, so their currents are the pumps'
* own. The parameter file steps the detector outputs: none, up, then dn. The
* small-signal run splits the v_prop load into R_p with C_p and the v_mid node.
.include model_pump_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}

* bias and both pumps
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop
rring vdd i_ring 20k
rinj vdd i_inj 20k

* held filter nodes with a small-signal drive for the admittances
vv_int v_int 0 dc {v_hold} ac 1
vv_prop v_prop 0 dc {v_hold} ac 1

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
ac lin 1 $&f_ac $&f_ac
wrdata model_pump_ac.txt real(i(vv_int)) imag(i(vv_int)) real(i(vv_prop)) imag(i(vv_prop)) real(v(v_mid)) imag(v(v_mid))

* the transient, bounded by its time points, its counts kept in the const plot
* so that neither the ac plot nor delete all takes them
setplot const
let max_step = 100e-12
let step = max_step * step_scale
let points = floor(point_factor * stop / max_step)
delete all
stop after $&points
tran 20p $&stop 0 $&step
wrdata model_pump.txt i(vv_int) i(vv_prop) v(v_mid)
echo table model_pump.txt stop $&stop limit $&points
.endc
.end
