# Band step on the extracted ring

## What failed

The first extraction of the drawn ring (x0, x1 and x2 each carry 19.7 fF of wiring) missed the ring's own band_step row (at most 16%) at ss: 17.34% at 1.14 V and -40 °C and 16.03% at 1.14 V and 125 °C (`signoff sim signoff/maupil.toml ring --corner tt,ss,ff`, commit 826b8a1). The top of the range had room to spare: f_max 1414.4 MHz at ss, 1.14 V, -40 °C against the own 1150 MHz margin row and the locked 1000 MHz.

## Cause

The drawn ring is faster at its fastest band than the schematic with estimated wire loads (1288 MHz there), so band 1's unit is a larger share of the node's load at band 0. Added fixed capacitance lowers the step only slowly: 4 and 6 fF more on each node (a trial through core.spice's wire loads, not kept) gave 15.82% and 15.12% at ss, 1.14 V, -40 °C, with f_max 1289.5 and 1234.6 MHz.

## Attempts

| attempt | change on each ring node | code-0 step, ss 1.14 V -40 / 125 °C | f_max, ss 1.14 V -40 / 125 °C | f_min, ff 1.26 V 125 °C |
|---|---|---|---|---|
| 1 | 4 or 6 fF of wire load in core.spice (trial only) | 15.82 / not run, 15.12 / not run | 1289.5, 1234.6 / not run | not run |
| 2 | a fixed 2.1 um MIM unit to vss | 14.43 / 13.75 | 1160.9 / 1157.3 | 433.2 |
| 3 | a fixed 1.8 um MIM and the bank's units cut from 2.1 to 2 um | 13.75 / 13.06 | 1204.8 / 1202.7 | 470.3 |

## Fix

Attempt 3 is kept (ring bench on the extraction, commit bb09d87). The smaller units take back part of the bottom that the fixed MIM costs, so the step, the top and the bottom all keep some margin.
