# Mismatch benches over their CPU budget

## What failed

Each sample of the duty and spe benches should take about 90 CPU seconds, since CI runs 19 samples of each. In the tt mismatch runs (schematic, one ngspice thread, other jobs on the machine) the duty bench took 84 to 150 s a sample (116 s on nominal devices) and the spe bench 174 to 300 s.

## Cause

Both benches simulate the ring with its divider, buffer, injector and bias, about 700 transistors, and each time point costs 25 to 45 ms, so the cost follows the simulated time rather than the number of decks. The spe bench needs the injector table (15 reference cycles), the free ring and the sampler walk (9 reference cycles), all of them 10 ns long. The walk's rate is set by the reference offset, so its length can't be cut without coarser steps of the decision point. A short gmin stepping, needed for the operating point of some mismatch samples, adds a few seconds to every run.

## Fix

Open. The duty bench runs one injected reference cycle for each sign of the error, because every later cycle of the open-loop run sees a smaller error. Ways to shorten the spe bench are a stopped ring during the table run and a walk that stops once late0 has flipped.
