* Runner check, a diode whose own operating point method tries nothing
* The deck's own options leave out the direct solution and both steppings, so
* its operating point fails, and the next way finds it directly.
.include attempt.spice
.csparam stop_time=10e-9
.csparam max_step=100e-12
vsupply supply 0 pulse(1 1.2 1n 0.1n 0.1n 4n 10n)
rseries supply anode 1k
ddiode anode 0 diode
.model diode d is=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1n 0
if op_way > 0
  option noopiter=$&op_noopiter gminsteps=$&op_gminsteps srcsteps=$&op_srcsteps itl1=$&op_itl1 itl2=$&op_itl2
else
  option noopiter gminsteps=0 srcsteps=0
end
if gear > 0
  option method=gear
end
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
delete all
stop after $&points
tran 10p $&stop_time 0 $&step
wrdata anode.txt v(anode)
echo table anode.txt stop $&stop_time limit $&points
.endc
.end
