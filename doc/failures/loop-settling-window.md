# Loop: transistor run too short to settle at tt

## What failed

The first whole transistor loop at tt ran 40 reference cycles after the 200 ps step. Every cycle held 8 output cycles, but the phase error was still creeping from -15 ps to -20 ps over the last 20 cycles, so the lock decision read 0 (loop bench, tt, schematic).

## Cause

The step disturbs the charge on C_i, and the integral path returns it with a tail of tens of reference cycles, longer than the proportional path and the injection take to remove the step itself.

## Fix

The transistor run is 60 reference cycles. The last 20 then lie within 1 ps of -20 ps and the loop reads locked at tt and ff.
