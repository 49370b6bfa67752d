# Flow bench: derate read back as 4.9999%

## What failed

The first bench run printed derate_pct = 4.9999, which misses the flow_derate row (at least 5%), with `set_timing_derate -early 0.95` and `-late 1.05` in the SDC.

## Cause

The bench measures the derate as the ratio of one path's delay with and without the SDC's derates. OpenSTA keeps delays in single precision, so the early ratio at the fast corner came out as 0.950001.

## Fix

The ratio is printed with nine decimals, and the percentage is rounded to 0.01%, far above the single-precision error and far below any real change of the derate.
