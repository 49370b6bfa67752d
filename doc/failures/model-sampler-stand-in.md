# Model: the samplers' decision point was a typed stand-in

## What failed

The model bench wrote a sampler offset of 5 ps into every corner's parameters, a typed stand-in, while the spe bench measured the decision point at -8.1 ps in tt sample 1 (spe bench, schematic, commit f88e2ca). The logic's lock run around the plant, the loop bench's trim search and the jitter estimate all took the stand-in.

## Cause

The model bench had no run of the samplers, and benches share no results at run time.

## Fix

The model bench runs the spe bench's own measurement in the band that N = 8 picks (benches/spe.py sampler_offset): the free ring, a table run of two cycles for the delay from the delay line to the pulse, and the walk of x0 past the injected edge. At tt it gave -13.53 ps on commit 5280166 and -14.04 ps on commit bd9857b, whose walk runs at a third of the ring's rate (model bench, schematic). The model's rows came out as before: bw_min_mhz 2.558, bw_max_mhz 3.642, pm_min_deg 64.51, jitter_ps 6.874 and lock_us 20.41. The two runs cost 72.5 CPU seconds at tt on commit bd9857b, about a seventh of the bench.
