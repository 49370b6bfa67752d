# Loop bench: the trim search on tables read in a code's first cycle

## What failed

With the power-down devices, the ring's fixed capacitors at 1.56 µm and the ICP table's floor at 7 units, the loop bench gave closed_spe_difference 16.18 ps at ff against the own 10 ps, and 11.75 ps at ss (`signoff sim signoff/maupil.toml loop --corner tt,ss,ff` on commit 23645f3, extracted ring). At ff the closed loop settled with the ring's own edge 23.42 ps before the injected edge, where the spe bench's figure is -7.24 ps.

## Cause

The loop bench runs the logic's trim search on injector delays from its open-loop timing run, which changed the probed trim code every reference cycle and read each code in the cycle right after the change. The spe bench holds each code two cycles and reads the second, because the first cycle runs 5 to 16 ps off the later ones (doc/failures/spe-residual-ss.md). At ff the two tables then disagreed by up to 9 ps at a coarse code (the step from coarse code 3 to 4 was 207.7 ps in one and 222.5 ps in the other), and the search ended on 4/0 in the loop bench (-21.8 ps by its own plant) and on 3/16 in the spe bench (-7.24 ps). The closed loop follows the code that the search gives it, so the difference was the tables', not the loop's.

## Fix

The timing run now holds each probed code two cycles and reads it in the second, as the spe bench does (benches/loop.py, PROBE_HOLD), which makes the run 13 reference cycles longer. At ff the search then ends on 3/17 (-5.5 ps by the bench's plant) and the closed loop gave closed_static -13.21 ps, closed_spe_difference 5.97 ps and pulse_correction 3.37 ps (2.25 ps before) in 1102 CPU seconds (`signoff sim signoff/maupil.toml loop --corner ff` on a copy of commit 23645f3 with the change).
