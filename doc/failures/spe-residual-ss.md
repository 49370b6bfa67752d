# Static phase error after trim: 20 ps at ss

## What failed

After trim the spe bench gave -5.7 ps at tt, 20.1 ps at ss and -0.6 ps at ff with nominal devices, and a held-out run of 16 mismatch samples at ss gave 11.2 to 45.2 ps, three of them beyond the specification's 40 ps. The residual must sit within ±15 ps at every corner with nominal devices, so that mismatch keeps every sample within ±40 ps.

## Cause

The search ends one fine step earlier than the last code whose sample reads the ring's edge ahead, so the residual lies between the samplers' decision point plus one fine step and the decision point plus two. Three things moved it at ss (spe bench, commit f88e2ca, schematic):

| corner | decision point | fine step | residual window | after trim |
|---|---|---|---|---|
| tt | -10.8 ps | 10.9 ps | 0.1 to 11.0 ps | -5.7 ps |
| ss | -2.7 ps | 15.8 ps | 13.1 to 28.9 ps | 20.1 ps |
| ff | -9.0 ps | 7.1 ps | -1.9 to 5.3 ps | -0.6 ps |

- The fine stage was a plain inverter, so its step grew with the slow process (injector-fine-range.md).
- The sampler clock's chain of gates ran about 23 ps longer than the sharpened data path and the flop's setup, and grew more at ss (clock 210.7 ps after the pulse at tt, 303.3 ps at ss; data path 130.8 and 167.8 ps, in a testbench of the injector alone with x0 replayed from each corner's walk, build/bed, not kept). The decision therefore sat 8 ps later at ss than at tt.
- The trim table read each code in the first cycle after it was taken. That cycle ran 5 to 16 ps off the later ones, so the table's LSB came out at 18 ps at tt against 10.6 ps, and the search landed on a code that the table misplaced (tt above lies outside its window for that reason).

## Fix

| attempt | change | commit | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | fine units on the coarse ramp, MPCK2 at 0.7 um, fine codes first in the table | a235a35 (on f88e2ca, since rebased as dd0ce61) | -3.6 ps (decision -19.3 ps) | 13.5 ps (decision -12.4 ps, fine step 16.0 ps) | not run |
| 2 | MPCK2 at 1.0 um, every table code held for two cycles and read in the second | 884a754 (on f88e2ca, since rebased as e9b5abb) | -1.4 ps (decision -19.3 ps) | -2.9 ps (decision -21.5 ps) | -9.7 ps (decision -22.2 ps) |
| 3 | the same circuits on the ring with the cut floor (79fc92f), walk in band 7 at tt as before | 5241f0d | -22.9 ps (decision -37.1 ps, ring at 666 MHz) | not run | not run |
| 4 | walk in the bands nearest 800 MHz on that ring (4, 1 and 11) | 21d66b0 | 5.7 ps (decision -18.5 ps, 817 MHz) | -5.6 ps (decision -21.8 ps, 765 MHz) | -4.8 ps (decision -19.4 ps, 805 MHz) |

The figures are after_trim_ps of the spe bench with nominal devices on the schematic (`signoff sim signoff/maupil.toml spe --corner X --samples 0`). Attempt 3 shows that the decision point follows the slope of the ring's own edge: in a band that runs at 666 MHz it came 18 ps earlier than at 800 MHz, so the bench must walk in the band nearest 800 MHz, and the residual will move with N. The fine step at ss is still 16 ps, because the coarse ramp's bias current is about 20% lower at ss than at tt and the fine range is now a share of the coarse step. The wider clock stage takes the decision about 11 ps earlier at tt and 16 ps earlier at ss, so the windows at tt, ss and ff now lie near -6 to +7 ps, -6 to +10 ps and -8 to +3 ps.

The 16 mismatch samples were not run on the final circuits, neither at ss nor at tt. Samples 1 to 3 at tt alone were run (spe bench, commit ab7bbf2, schematic): after trim 7.4, -1.7 and -17.8 ps, with decision points of -13.7, -21.2 and -41.1 ps. The row static_phase_error over all 16 samples has not been run since the change, and sample 3 shows that the decision point can move more than 20 ps with mismatch.

## On the final ring

Attempt 4 ran on the ring of commit 79fc92f. On the final ring (larger starving heads, the chain at 0.78 µm) with the final injector and pumps, the spe bench gave after_trim_ps -19.29 ps at tt, -12.93 ps at ss and -11.86 ps at ff, with the samplers' decision point at -36.55, -33.06 and -28.17 ps and the bench's own bands 6, 2 and 13 (`signoff sim signoff/maupil.toml spe --corner tt,ss,ff --samples 0`, run build/pre, commit 6e78513 merged with the ring, pump and bench changes, schematic). The spread between the corners is 7.4 ps, against 30 ps before, and every corner is within the ±40 ps row, but tt lies 4.3 ps outside the ±15 ps wanted for the nominal residual. The decision point follows the slope of the ring's own falling edge at x0, which the final ring's starving heads made slower, so the samplers now decide some 15 ps earlier at every corner. A later sampler clock by that amount (a load on the replica's output, taken alike at every corner) is the next step; it was not tried here.
