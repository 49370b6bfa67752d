# Duty bench: no operating point for two samples at N = 10

## What failed

In the tt mismatch run of the duty bench (schematic, 16 samples), samples 10 and 12 give no figure. Their free-ring decks at N = 10 (band 4) find no operating point with five gmin steps ahead of source stepping: sample 10 stops with every node at NaN, and sample 12 falls back to a transient operating point that was stopped by hand after 11 CPU minutes. Both samples run at N = 6 and 8. Before the gmin steps were added, samples 9 and 12 also fell back to a transient operating point at N = 10 and N = 6, for over 15 CPU minutes each.

## Cause

Not found. The operating point is taken with the reference low, x0 held at 0 and fb held at vdd, and only the band and divide codes differ between N = 8 and N = 10.

## Fix

Open. Because signoff counts a sample without a figure as failed, the duty rows stay unmet until these samples run. Try initial conditions on the divider's internal nodes, or a longer gmin stepping for this bench alone. The fallback transient operating point should also be bounded in simulated time (ngspice's optran command, whose default runs 10 µs), so that a sample that finds no operating point fails at once rather than after many minutes; that bound is not in the decks yet.
