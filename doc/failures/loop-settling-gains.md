# Loop: 60 cycles too short to settle after the gain redesign

## What failed

With the loop gains of the redesign (beta about 0.09 and K_p T about 0.09 at tt, so about 0.19 of the phase error is removed a cycle), the loop bench's transistor run at tt held 8 output cycles in every one of its 60 reference cycles but read locked = 0. The phase error went from +72 ps to -170 ps by cycle 22 and came back to +12 ps by cycle 60, so its last 20 cycles still spanned 60 ps (loop bench, tt, schematic, 1039 CPU s for the transistor run). The spur over the same window was -41.05 dBc and the power 1.663 mW.

## Cause

The settled start leaves the transistor ring about 0.3 % fast: the error first moves by about 30 ps a cycle, and the loop parks it near 30 ps / 0.19 = 160 ps until the integral path has taken the frequency error out. With injection on that takes about g / K_I T = 0.19 / 0.003, some 60 cycles, where the first loop (g = 0.39) needed half as many. The slower loop is the intended result, because the bandwidth rows need g near 0.12 to 0.24.

## Fix

Not fixed in the bench. The same transistor deck run for 110 reference cycles instead of 60 (run by hand from the loop bench's own deck at tt) holds 8 output cycles in every cycle and passes the bench's lock decision: the last 20 errors lie within 0.6 ps of +2.4 ps and the means of their halves differ by 0.4 ps. The spur over its last 20 cycles is -45.7 dBc. The loop bench needs either a longer transistor run or a settled start that removes the frequency error, and its CPU time grows by about 17 s a cycle.
