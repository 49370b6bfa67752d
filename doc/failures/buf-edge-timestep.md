# Output edges of buf at a coarse time step

## What failed

With a transient step of one fiftieth of the period, the 10% to 90% edges at buf.out read 50 to 55 ps at tt 800 MHz, and rise and fall appeared up to 6 ps apart. The first pass of P/N ratios was balanced against these numbers and came out skewed.

## Cause

At 50 steps a cycle the largest internal step is 25 ps at 800 MHz, about half of the output edge, so the 10% and 90% crossings are interpolated between points that are too far apart. Duty, delay and supply current are not affected (they agree within 0.15% and 2 ps).

## Fix

Measure any edge faster than about 100 ps with at least 200 steps a cycle (6 ps at 800 MHz). At that step buf measures 44 ps rise and fall at tt 800 MHz, and the P/N ratios were rebalanced there.
