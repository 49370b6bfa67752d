* Maupil open-loop tuning points
* A parameter file that sets timed = 1 gives each point its own stop time and
* time step; without it a point runs 12 ns, or 20 ns in the slow half of the bank.
.csparam timed = 0
.include loop_tuning_params.spice
.include attempt.spice

* supply, output load and the oscillator
vsupply vdd 0 {vdd}
xload clk_out 0 cparasitic c=200f
xosc v_int v_prop i_ring band3 band2 band1 band0 n3 n2 n1 n0 pulse x0 x1 n_starve clk_out fb 0 vdd 0 maupil_osc
xbias icp3 icp2 icp1 icp0 i_int i_prop i_ring i_inj v_mid 0 vdd 0 bias

* the injector's loads on the ring when it is off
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
* time only and ran for many minutes on mismatch samples. An operating point that
* fails ends the run, and the runner tries the next way of attempt.spice.
optran 1 1 1 0 1n 0
let point = 0
while point < points
  * Start every point from a freshly parsed circuit. A point searched from the
  * last point's state can stall in the transient operating point (seen at ff
  * with mismatch), and reset drops the options, so they are set here.
  reset
  * Go straight to source stepping, because the references and the pump
  * followers make the direct and gmin-stepped operating points slow (about 50 s
  * a point). Source stepping fails at -40 C on the extracted ring, where gmin
  * stepping converges, so a run that failed runs again the next way.
  if op_way > 0
    option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
  else
    option gminsteps=0 noopiter itl1=1000 itl2=1000
  end
  if gear > 0
    option method=gear
  end
  * A 1 pS shunt on every node lets the solver find the operating point at ss
  * and -40 C, where the off devices' leakage alone does not tie their nodes
  option rshunt=1e12
  option numdgt=12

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

  * stop time and time step of the point
  if timed > 0
    let stop = stop_$&point
    let step = step_$&point
  else
    let stop = 12e-9
    if band > 7
      let stop = 20e-9
    end
    let step = 12e-12
  end

  * run the point, bounded by its time points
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
