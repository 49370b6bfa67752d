# div: cell 1 misses the swallow above 2.5 GHz

## What failed

With mo2 going through a kit inverter (mo2_n) into the NOR stage of the cell-1 modulus flop, every odd N divided by N - 1 at tt 3.0 GHz (7 gave 6, 15 gave 14). At tt 2.5 GHz the setup slack at the cell-1 flop was only 45 ps.

## Cause

Mo2 has one input cycle to reach cell 1. The path is fo1 clock-to-output (120 ps at tt), mo2 clock-to-output (100 ps), the inverter (45 ps) and the 3-high PMOS pull-up of the NOR stage, which also has to wait for the clock-low half period.

## Fix

Cell 1 and the retimer take mo2_s2, the stage-2 node of the mo2 flop, in place of mo2_n. While fo1 is high it equals the inverse of the new mo2 and settles one gate earlier, and it is precharged high (inactive) while fo1 is low, when cell 1 does not use it. Mo2_n is kept only for the retimer, in parallel, so rt stays high for the second and third cycle of the mo2 pulse. The late input sits next to s1 in the NOR stack. The slack at tt 2.5 GHz is now 124 ps, and N = 7 and N = 15 (both use the cell-1 swallow) divide correctly at tt 3.5 GHz and at ss 2.25 GHz.
