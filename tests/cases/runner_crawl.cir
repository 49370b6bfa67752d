* Runner check, an RC node under a clock whose edges come every picosecond
* Its breakpoints need about 20,000 time points, where the stop time over the
* step cap gives 100, so every way stops at its point limit.
.include attempt.spice
.csparam stop_time=10e-9
.csparam max_step=100e-12
vclock clock 0 pulse(0 1 0 0.5p 0.5p 0.5p 2p)
rnode clock node 1k
cnode node 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1n 0
if gear > 0
  option method=gear
end
let step = max_step * step_scale
let points = floor(point_factor * stop_time / max_step)
delete all
stop after $&points
tran 1p $&stop_time 0 $&step
wrdata crawl.txt v(node)
echo table crawl.txt stop $&stop_time limit $&points
.endc
.end
