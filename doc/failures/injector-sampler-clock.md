# Injector: sampler flops missed their clock

## What failed
The two sampler flops (sg13g2_dfrbp_1 on x0 and x1) kept late0 and late1 at 0 for every ring edge position, with injection on or off.

## Cause
The first replica path was a full copy of the edge cutter, so the flops saw a clock pulse of about 115 ps. That high time is too short for the slave latch of sg13g2_dfrbp_1, so the sampled value never reached Q.

## Fix
The replica cutter keeps the rising edge only. Its width input is tied to vdd, so sample_clk rises with the pulse edge and stays high until ref falls. The rising edge delay still matches the pulse path.
