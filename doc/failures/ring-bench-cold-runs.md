# Ring bench: operating points and time steps at ss and -40 °C

## What failed

With the range rows run over supply and temperature, the ring bench at ss, 1.14 V and -40 °C stopped in three ways on the schematic:

1. Source stepping failed for band 0 at v_int = 0.3 V, and the transient operating point after it stopped with a time step too small (build/sim_a1_sscold, the tuning deck with itl1 and itl2 at their defaults, after the floor cut).
2. The same point failed again once the starving chain's devices were made larger, with itl1 and itl2 at 300 (build/sim_c1_sscold).
3. With 28 steps a period, band 13 at v_int = 0.3 V (98 MHz) stopped 19 ns into its transient with a time step too small at node n0 (build/sim_b4_sscold). The same point run alone in a new ngspice run finished, so the failure depends on the points run before it in the same deck.

## Cause

The operating point at -40 °C needs more Newton iterations in each source step than ngspice allows by default, as the 1 pS shunt of doc/failures/crossing-ss-cold-op.md already showed. The transient failure came with a longest time step of 340 ps, far longer than the ring's edges, on a slow band. Its dependence on the earlier points was not traced.

## Fix

The tuning deck now allows 1000 iterations in each source step (itl1 and itl2), which finds every operating point of the runs below. The ring bench caps its time step at 150 ps. A point inside which ngspice stops is run again in a new ngspice run, and a point with too few edges in its window is run again with its window stretched by its slow margin, at most twice each. The log names every such run, and a point that still has no rate stops the bench.

| run | point | result |
|---|---|---|
| build/sim_b6_sscold, 150 ps cap | ss, 1.14 V, -40 °C | every point finished in the first run, f_min 89.9 MHz, f_max 1164.8 MHz |

## Accuracy of the short windows

The ring bench now takes each point's rate from both edge senses of clk_out over 2.2 guessed periods, one period after the point starts, with 28 steps a guessed period and a probe of bands 0 and 15 to time the rest. It took 67 to 158 CPU seconds a point, 91 on average over the 12 supply and temperature points (ring bench, schematic, commit a82891d), against 130 and 148 at the two worst points before, on this machine. Two effects bound its accuracy, both measured at ff, 1.26 V and 125 °C on the ring of commit 3aed192 (schematic, runs of the tuning deck outside the bench):

- 28 steps a guessed period read bands 0 and 1 at both ends of v_int 0.35% slower than 45 steps did.
- Band 0 at v_int = 0.3 V is still settling after the first period: in a 40 ns run its period lengthened from 845 to 856 ps, and at 0.9 V from 452 to 456 ps, so band 0 reads up to 1% fast at 0.3 V and 0.4% fast at 0.9 V. Band 15 was settled within the first period.
