# spe bench: mismatch sample 12 at tt gives no figure

## What failed

In the CI run of commit c4be7a9 the spe bench's mismatch sample 12 at tt stopped with "the fine delay does not rise with the code", so static_phase_error had 15 figures of 16 (-9.92 to 18.82 ps, all within ±40 ps) and failed. The same sample gave a figure in the CI run of commit 6f5bc8c.

## Cause

The bench reads the injector's delay at trim codes 0, 1 and 2 from its table run and refuses a table in which code 2 does not come after code 1. In sample 12 it read 21 ps for fine bit 0 and 20 ps for bit 1 (553.2 and 552.5 ps against 532.6 ps at code 0). Across the 16 samples the two bits read 10 to 23 ps and 20 to 35 ps, and the same sample read 16 and 33 ps in the run of 6f5bc8c, whose injector is the same; between the two runs only the ring's fixed capacitors, the retiming flops' reset pin and the ICP table differ. The readings of the small fine bits move by up to about 13 ps between runs of the same injector, far more than mismatch of the fine stage explains, so the table run's reading of a single held code, not the fine stage, is the first suspect. The delay line's edge in that sample's table run (table.txt of the CI run, read by hand) bears it out: the two held cycles of one code read 459.4 and 448.0 ps for code 0, 467.2 and 468.5 ps for code 1, and 478.0 and 467.8 ps for code 2, so a code's reading moves by up to 11 ps from one cycle to the next, with no sign common to the codes, while the bench reads one cycle of each. The coarse codes agree within 4 ps between their two cycles. A bit of 10 to 20 ps cannot be told from that spread in one reading.

## Next step

Read each fine code over several held cycles after the first and take their mean, which lengthens the table run by some 50 CPU seconds a sample, and find what moves the line's edge from cycle to cycle (the starved ring's level under the switch is the likely one), before any change to the fine stage. No attempt has been made; the row stands in signoff/pending.
