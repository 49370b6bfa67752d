# Injector: samplers looked 50 ps ahead of the pulse

## What failed
With the sampler clock aligned to the pulse edge (replica within 1 ps of pulse at tt), late0 flipped when the ring edge at x0 was about 52 ps before the pulse edge. A trim search on late0 would then place the pulse about 50 ps after the ring edge, where the pull-down no longer advances anything and the static phase error limit of 40 ps is exceeded.

## Cause
The flop captures D before its clock edge by its setup time (master latch closes behind two internal clock inverters).

## Fix
Two skewed inverters (SD1 with a low trip point, SD2 with a high trip point) delay the flop clock by about 50 ps after the replica edge. At tt the flip point is now within 5 ps of the pulse edge. Because the compensation is made of gates, it tracks the flop setup time over process, but you should check it again at the corners before you rely on it for calibration.

The compensation was judged on a sharp edge and did not hold for the ring's own slow x0 edge. The samplers now read sharpened copies of x0 and x1, and four more stages ahead of SD1 delay their clock (see spe-sampler-decision.md).
