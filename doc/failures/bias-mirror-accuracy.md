# Bias mirror accuracy without cascodes

## What failed

Plain NMOS mirrors could not hold the scaled outputs within 5% at tt. A single 1u x 1u sg13_lv_nmos held at Vgs = 0.30 V (the master's own bias) sinks 0.83 uA at Vds = 0.3 V, 0.95 uA at 0.5 V and 1.05 uA at 0.7 V. The master sits at Vds = Vgs (about 0.3 V), while the output legs sit at 0.4 to 0.8 V, so every output would read 7% to 27% high, depending on code and load.

## Cause

At L = 1u and about 1 uA per square, the device is in moderate inversion, where drain-induced barrier lowering gives roughly 6% more current per 100 mV of Vds. Mirror lengths were kept at 1u or less for area and matching speed, so a longer channel was not taken.

## Fix

Every mirror leg has its own NMOS cascode (L = 0.5u, same current per finger as the master cascode MC1), and the master is a low-voltage cascode pair. Its cascode gate (ncasc) is taken 0.15 V above nbias by the rppd RC in the core branch, so the mirror drains sit at about 0.13 V in the master and in every leg. The largest error over codes 1 to 15 at tt is now 0.6% (i_prop at code 15). Note that the outputs need about 0.3 V at the pin to stay within 1.5% of their value at 0.7 V.
