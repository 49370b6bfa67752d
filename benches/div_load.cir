* Maupil divider output into its loads
.include div_load_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}

* x2 as a clock through 200 Ohm at N times the reference
vx2 x2_s 0 pulse(0 {vdd} {x2_first} {edge} {edge} {x2_high} {x2_period})
rx2 x2_s x2 200
xw_x2 x2 0 cparasitic c=3f

* Divider into its loads in maupil_core: the detector, the wire to it, and the
* logic's pins and wire. The detector's reference is held low, so fb sets dn
* once and leaves it set.
xdiv x2 n3 n2 n1 n0 fb 0 vdd 0 div
xpfd 0 fb loop_en up upb dn dnb vdd 0 pfd
xw_fb fb 0 cparasitic c=4f
xlogic fb late0 late1 0 logic_loads
rlate0 late0 0 1meg
rlate1 late1 0 1meg

vloop_en loop_en 0 dc {vdd}

* The fb source of the detector benches, 50 ps edges through 200 Ohm into a
* second detector and the same wire, for comparison. Only its input loads the
* source, so this detector is held in reset.
vsource source_s 0 pulse(0 {vdd} {x2_first} {edge} {edge} {x2_high} {x2_period})
rsource source_s source 200
xpfd_source 0 source 0 up_s upb_s dn_s dnb_s vdd 0 pfd
xw_source source 0 cparasitic c=4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Leave out ngspice's transient operating point, which is bounded in simulated
* time only. An operating point that fails ends the run, and the runner tries
* the next way of attempt.spice.
optran 1 1 1 0 1n 0
* gmin stepping fails at ss and -40 C, so go straight to source stepping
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
let step = step_max * step_scale
let points = floor(point_factor * stop / step_max)
stop after $&points
tran 2p $&stop 0 $&step
wrdata div_load.txt v(x2) v(fb) v(source)
echo table div_load.txt stop $&stop limit $&points
.endc
.end
