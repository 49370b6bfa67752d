* Maupil jitter bench, ring node noise at frozen points of the cycle
* Each copy is the drawn cell, and every probe is one of its ports, which keep their
* names in the extraction. The held copy keeps its third stage's input x2 and output
* x0 at one point of the swing at a time, taken from the kick run, and its pg and
* n_starve ports at the free copy's levels. Its noise current into x0 then holds the
* stage devices alone; the starving chain's noise is counted once, in the pump and
* bias run. The parameter file holds the corner, the cells, v_int, v_prop, the band
* and pump codes, the number of points and the held levels x2_k and x0_k.
.include jitter_noise_params.spice
.include attempt.spice

vsupply vdd 0 {vdd}
vv_int v_int 0 dc {v_int} ac 1
vv_prop v_prop 0 dc {v_prop}

* free copy, for the levels of pg and n_starve
xbias_free icp3 icp2 icp1 icp0 i_int_free i_prop_free i_ring_free i_inj_free v_mid_free 0 vdd 0 bias
xring_free v_int v_prop i_ring_free band3 band2 band1 band0 pulse_free x0_free x1_free x2_free n_starve_free
+ pg_free clk_out_free 0 vdd 0 injected_ring
xload_free clk_out_free 0 cparasitic c=200f
rpulse_free pulse_free 0 1k

* held copy
xbias_held icp3 icp2 icp1 icp0 i_int_held i_prop_held i_ring_held i_inj_held v_mid_held 0 vdd 0 bias
xring_held v_int v_prop i_ring_held band3 band2 band1 band0 pulse_held x0_held x1_held x2_held n_starve_held
+ pg_held clk_out_held 0 vdd 0 injected_ring
xload_held clk_out_held 0 cparasitic c=200f
rpulse_held pulse_held 0 1k
vpg pg_held 0 dc {vdd/2}
vn_starve n_starve_held 0 dc {vdd/2}
vx2 x2_held 0 dc {vdd/2}
vx0 x0_held 0 dc {vdd/2}
hsense sense 0 vx0 1

* node capacitance of x0 with the stage resting low
xbias_c icp3 icp2 icp1 icp0 i_int_c i_prop_c i_ring_c i_inj_c v_mid_c 0 vdd 0 bias
xring_c v_int v_prop i_ring_c band3 band2 band1 band0 pulse_c x0_c x1_c x2_c n_starve_c pg_c clk_out_c 0 vdd 0
+ injected_ring
xload_c clk_out_c 0 cparasitic c=200f
rpulse_c pulse_c 0 1k
vx2_c x2_c 0 dc {vdd}
iprobe 0 x0_c dc 0 ac 1
xw_x0_c x0_c 0 cparasitic c=2f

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

* hold pg and n_starve at the free copy's levels
op
let level = v(pg_free)
alter vpg dc = $&level
let level = v(n_starve_free)
alter vn_starve dc = $&level
wrdata jitter_noise_bias.txt v(pg_free) v(n_starve_free)

ac lin 1 1g 1g
wrdata jitter_noise_c.txt real(v(x0_c)) imag(v(x0_c))

* one noise run a point of the cycle; each run adds two plots, its spectrum first
setplot const
let point = 1
while point <= points
  let level = x2_$&point
  alter vx2 dc = $&level
  let level = x0_$&point
  alter vx0 dc = $&level
  let spectrum = 2 * point - 1
  noise v(sense) vv_int dec 4 1k 1g
  setplot noise{$&spectrum}
  wrdata jitter_noise_{$&point}.txt onoise_spectrum
  setplot const
  let point = point + 1
end
.endc
.end
