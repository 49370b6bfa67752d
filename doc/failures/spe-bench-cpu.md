# spe bench: over its CPU budget

## What failed

Each spe sample should take 130 CPU seconds or less, so that CI's 19 runs of the bench fit its budget. The bench took 225 to 320 s a run, and 4860 s for the 16 samples at tt (spe bench, schematic, tt mismatch run begun on commit 3955383).

## Cause

Every run simulates the ring with its divider, buffer, injector and bias, and the injector's thirteen flops and switched loads cost about as much as the rest. The cost follows the simulated time. The old bench simulated 9 detector cycles and 15 table cycles of 10 ns each, and a walk of 9 reference cycles at the running reference rate.

## Fix

The bench now simulates less time for the same figures:

| run | before | now |
|---|---|---|
| detector | 10 cycles, fb from -100 to +60 ps | 7 cycles, fb from -60 to +40 ps |
| free ring | 8.2 ns | 15.1 ns, with the reference at the walk's rate from 3.6 ns |
| table | 15 cycles of 10 ns | 14 cycles of 7 ns (high 3.4 ns, low 3.6 ns) |
| walk | 9 cycles of 10.4 ns, 10 to 18 ps a cycle | 8 cycles of 5.2 ns, 9 to 12 ps a cycle |

Over tt samples 1 to 16 (spe bench, schematic, commit 27cb8f6, run with a second bench beside it on a loaded machine) the detector took 24 s, the free ring and table 105 s and the walk 60 s on average, so 147 to 219 s a sample and 3031 s for the 16. The first six samples, run while the machine was less loaded, took 147 to 170 s. At tt, ss and ff on nominal devices the bench took 205, 155 and 183 s. This is still above 130 s.

The shorter table cycle moves some coarse delays against the 10 ns cycle of the running reference: at tt codes 128 to 224 came out 7 to 16 ps longer (commit 27cb8f6 against the tt run of commit 3955383), at ss within 5 ps. Note that the after-trim figure does not depend on it, because the logic's search places the injected edge from the same table. A low time of 1.6 ns was tried first and cut the delays of codes 160 to 224 by up to 550 ps at ss, because the coarse ramp did not reset.

Still open: stop the walk once late0 has turned to 0 (ngspice's stop when, armed after the first walk edge), which would save about a third of the walk, and a detector run at a 5 ns reference period.
