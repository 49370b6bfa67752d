* Maupil drawn injected ring alone, open-loop tuning points
* The parameter file holds the corner, the drawn cell from the signoff netlist and
* its surroundings, the divider and pump codes, and each point's band, controls,
* stop time and time step.
.include ring_alone_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f

* The drawn cell sits in maupil_osc of spice/core.spice, with the divider and the
* bias from their schematic netlists, the kit's flip-flops as the samplers' loads
* and core.spice's wire loads, as in the full ring bench. Equivalent loads and an
* ideal reference were not used, because the divider's input inverter and the
* samplers load x2, x0 and x1 with gate capacitance that follows the corner and the
* swing, and the bias sets the ring's floor current at each corner and temperature.
* On the schematic this bench gives the full bench's figure, so on the extraction
* the two differ by the cell's own wiring alone.
xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb 0 vdd 0 maupil_osc
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias
xsample0 late0 late0b 0 x0 vdd vdd 0 sg13g2_dfrbp_1
xsample1 late1 late1b 0 x1 vdd vdd 0 sg13g2_dfrbp_1
rpulse pulse 0 1k

* the logic's loads on the divider and the samplers
xlogic fb late0 late1 0 logic_loads

* controls and band code, altered point by point
vv_int v_int 0 dc {vdd/2}
vv_prop v_prop 0 dc {vdd/2}
vcode_band3 band3_s 0 dc 0
vcode_band2 band2_s 0 dc 0
vcode_band1 band1_s 0 dc 0
vcode_band0 band0_s 0 dc 0
rcode_band3 band3_s band3 1k
rcode_band2 band2_s band2 1k
rcode_band1 band1_s band1 1k
rcode_band0 band0_s band0 1k

.ic v(x0)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the ring bench runs
* the point again the next way of attempt.spice.
optran 1 1 1 0 1n 0
let point = 0
while point < points
  * Start each point from a freshly parsed circuit and set the options again,
  * since reset drops them. The operating point and the 1 pS node shunt are
  * those of the full ring bench (benches/loop_tuning.cir).
  reset
  if op_way > 0
    option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
  else
    option gminsteps=0 noopiter itl1=1000 itl2=1000
  end
  if gear > 0
    option method=gear
  end
  option rshunt=1e12
  option numdgt=12

  * set the point's band code and controls
  let band = band_$&point
  let bit3 = floor(band / 8)
  let bit2 = floor(band / 4) - 2 * bit3
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit0 = band - 2 * floor(band / 2)
  alter vcode_band3 dc = $&bit3 * $&vdd_level
  alter vcode_band2 dc = $&bit2 * $&vdd_level
  alter vcode_band1 dc = $&bit1 * $&vdd_level
  alter vcode_band0 dc = $&bit0 * $&vdd_level
  let control = v_int_$&point
  alter vv_int dc = $&control
  let control = v_prop_$&point
  alter vv_prop dc = $&control

  * run the point, bounded by its time points, and write its output
  let stop = stop_$&point
  let step = step_$&point
  let points_limit = floor(point_factor * stop / step)
  let step = step * step_scale
  delete all
  stop after $&points_limit
  tran 5p $&stop 0 $&step
  let name = point + first_file
  set file = tuning_{$&name}.txt
  wrdata $file v(clk_out) v(fb) v(xosc.x2)
  echo table $file stop $&stop limit $&points_limit
  destroy all
  let point = point + 1
end
.endc
.end
