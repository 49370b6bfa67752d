# spe bench: time steps too coarse for the charge and the table

## What failed

With a 100 ps largest step, the detector run's charge per cycle scattered by about 0.5 fC around a line of 0.01 fC/ps, so the sign changed more than once and the balance point moved by tens of ps (spe bench, tt, schematic). With a 200 ps step at tt, and a 100 ps step at ff, the injector table run stepped over up to six of its fifteen pulses, which are 80 to 120 ps wide.

## Cause

The detector's charge comes from the pumps' short pulses and the charge that their switches inject, which a coarse step integrates poorly. The pulse is cut by gates that follow a slow ramp, so nothing forces a small step before it starts.

## Fix

The detector run steps at 20 ps at most, which gives a straight line from -100 to +60 ps at tt, ss and ff. The table run steps at 50 ps at most. Both cost CPU time (see the note on the mismatch benches' CPU time). Note that the 100 ps step also spoiled the delays that it did catch: at tt it gave fine bit 0 a step of -1.5 ps and spread the edge-to-pulse delay from 78 to 110 ps, where the 50 ps step gives 10 to 18 ps and 80 to 92 ps.
