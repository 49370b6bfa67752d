# Duty and spe benches: band codes typed from old runs

## What failed

The duty and spe benches took their band codes from tables typed from older schematic runs (duty: tt 11, 7 and 4 for N = 6, 8 and 10; spe: tt 7, ss 3, ff 13). The ring has changed since, and its own tuning at v_mid now puts band 6 nearest 800 MHz and band 3 nearest 1000 MHz at tt. In the fixed bands the duty bench's free ring ran at 789.0 and 965.5 MHz for N = 8 and 10 in tt sample 1 and at 762.6 and 933.9 MHz in tt sample 2 (duty bench, schematic, commit f88e2ca). An extracted ring runs at 0.45 to 0.8 of its schematic frequency, so on the drawn ring both benches would run far below their targets, and the duty bench's probe timing assumed a ring at 0.7 of the target or faster.

## Cause

The codes were chosen once from a loop bench band search and never followed the ring.

## Fix

Each bench picks its bands from its own tuning run at v_mid (common.pick_bands on common.run_tuning), by the rule that the logic's band search ends on: the band whose rate lies nearest N x 100 MHz. A probe band scales the typical table, the two bands around each target are run next, and any neighbour on the target's side that is still open is run after them, so the pick equals the nearest of all 16 bands for a bank whose rate falls with the code. Every probe time is set from the tuned rate. The picks on nominal devices (schematic) are:

| corner | duty, N = 6, 8, 10 | spe, N = 8 | commit |
|---|---|---|---|
| tt | bands 11, 6 and 3 at 598.7, 807.6 and 1026.1 MHz | band 6 at 806.0 MHz | bd9857b |
| ss | bands 6, 3 and 0 at 606.3, 776.4 and 1035.1 MHz | band 3 at 772.5 MHz | bd9857b |
| ff | bands 15, 12 and 8 at 707.0, 801.9 and 988.4 MHz | band 12 | bd9857b |

The MHz are the duty bench's free runs and the spe bench's ring under the walk's load. At ff even band 15 runs above 600 MHz, so N = 6 runs there. The band search costs 11 CPU seconds in the spe bench and about 26 in the duty bench at tt, where two tuning runs suffice, and 20 and 25 s at ff, where it takes three (16.5 s in the duty bench at ss).
