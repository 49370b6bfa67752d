# Injector: code-0 delay of 1 ns

## What failed
The first cut had a code-0 delay (ref to pulse at the pull-down gate) of 1.0 to 1.2 ns, against a target well under 1 ns.

## Cause
Both banks used bottom-plate switches, so every off unit still loaded its node through the floating plate and its wire. The fine bank of 31 units added about 25 fF of base load to a node whose unit is 2 fF, and the coarse ramp ran at only 40 uA.

## Fix
The fine bank switches are placed on the node side of the capacitor, so an off unit adds only a small drain junction. The coarse ramp current was raised to 120 uA with 51 fF units, which keeps the 0.25 ns step and shortens the base ramp. The code-0 delay is now 0.61 ns at tt.
