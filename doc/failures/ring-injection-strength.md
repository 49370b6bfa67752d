# Pull-down switch too strong for the injection target

## What failed

A pull-down switch of 1u/0.13u on x0 advanced the following edges by 43 ps for a ring 30 ps late at 800 MHz (beta 1.4), which over-corrects the phase every reference cycle.

## Cause

The switch sinks several times the starved stage current, so it drives x0 through vdd/2 faster than the ring edge itself would have.

## Fix

The switch is 0.22u/0.13u. Beta is now set by the balance of switch and starve currents. Because it also scales with the band capacitance, you should expect a stronger injection in fast bands than in slow ones.
