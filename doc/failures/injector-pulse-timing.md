# Injector: pulse edge moves with the level of x0

## What failed

The spe bench's table run measures, for one trim code a reference cycle, the delay from ref to the delay line's edge and from that edge to the pulse. With the ring starved, so that x0 sits at a different level in each cycle, the edge-to-pulse delay of one sample spread over about 11 ps (tt mismatch samples 1, 2 and 13: 79.9 to 91.4, 82.5 to 91.8 and 80.3 to 91.6 ps; spe bench, schematic, 50 ps step). The duty bench placed injected edges 40 ps before and after the ring's own edge from a delay taken with x0 elsewhere, and found them up to 3 ps off (error_n*_late_ps and error_n*_early_ps).

## Cause

The pulse node drives the pull-down switch, whose gate couples to x0 through the switch's gate-drain capacitance, so the pulse edge depends on where x0 is and where it is going when the pulse starts.

## Fix

Open, and small against the static phase error budget, but the trim's fine step is 10 ps. The spe bench takes every code's delay at the delay line's edge and adds the mean edge-to-pulse delay, so the table does not depend on the state of x0 in each cycle. A stronger pulse driver or a smaller switch gate would shrink the spread.
