* Maupil jitter bench, pump, injector bias and ring bias noise at lock
* Both pumps are held on, as in the detector's reset overlap at lock, with v_int
* and v_prop held by sources whose currents are read through noiseless sensors.
* The injector's bias current is held at v_inj the same way. The ring's starving
* bias is read at n_starve and referred to v_int. The parameter file holds the
* corner, the cells, the codes, v_int, v_prop and v_inj.
.include jitter_pump_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}

* bias, both pumps and the drawn ring
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias
xcp_int up upb dn dnb loop_en i_int v_mid v_int vdd 0 cp_int
xcp_prop up upb dn dnb loop_en i_prop v_mid v_prop vdd 0 cp_prop
xinjected_ring v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 n_starve pg clk_out 0 vdd 0 injected_ring
rpulse pulse 0 1k
xload clk_out 0 cparasitic c=200f

* held nodes and their sensors
vv_int v_int 0 dc {v_int} ac 1
vv_prop v_prop 0 dc {v_prop}
vv_inj i_inj 0 dc {v_inj}
hsense_int sense_int 0 vv_int 1
hsense_prop sense_prop 0 vv_prop 1
hsense_inj sense_inj 0 vv_inj 1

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
op
wrdata jitter_pump_op.txt i(vv_int) i(vv_prop) i(vv_inj)
noise v(sense_int) vv_int dec 8 1k 1g
setplot noise1
wrdata jitter_pump_int.txt onoise_spectrum
noise v(sense_prop) vv_int dec 8 1k 1g
setplot noise3
wrdata jitter_pump_prop.txt onoise_spectrum
noise v(sense_inj) vv_int dec 8 1k 1g
setplot noise5
wrdata jitter_pump_inj.txt onoise_spectrum
noise v(n_starve) vv_int dec 8 1k 1g
setplot noise7
wrdata jitter_pump_bias.txt inoise_spectrum onoise_spectrum
.endc
.end
