# Logic: trim pinned at an end of its range

## What failed

The trim search took the first falling edge of x0 after the injector's base delay. On the model bench's parameters at ss, the logic's lock run (`benches/logic.py lock`, RTL of commit e024558 around the model's plant) ended at trim code 0 at N = 10 and at code 7 at N = 9. Tracking hands over only to a neighbouring coarse unit, and there is none below coarse unit 0 or above unit 7, so a drift past either end of the range held the trim there while the ring's edge kept moving, with injection on.

The logic bench's cases dr36_bottom_n10, dr36_top_n10, dr36_bottom_n6 and dr36_top_n6 start the ring's edge within a fine step of one end of the range and drift it past that end at the rate of r22_dr13_fine_ends (54 ps of delay over 20 000 reference cycles). Their injector is the typical one scaled so that its range holds one output period and half a fine step, so the ring's edge starts at the end and has to move to the edge one period away. dr36_search_room puts an edge within a fine step of code 0 on the typical injector at N = 10. On the RTL of commit e024558 (logic bench, model plant):

| case | trim at lock | result |
|---|---|---|
| dr36_bottom_n10 | 0x00 | no move within 20 000 cycles of drift |
| dr36_top_n10 | 0x00 | the search took the lower edge, at code 0 |
| dr36_bottom_n6 | 0x00 | no move within 20 000 cycles of drift |
| dr36_top_n6 | 0xfd | no move within 20 000 cycles of drift |
| dr36_search_room | 0x00 | no room to the lower end |

## Cause

The coarse and fine delay together span more than one output period at every N, so the range holds one to three falling edges of x0. The search stopped at the first one, however near the end of the range it lay, and tracking had no move past either end.

## Fix

The search steps through all eight coarse units, notes each unit that holds an edge, and runs the fine search in the unit nearest the middle of the range (and in its partner at the same distance from the other end, when that holds an edge too), keeping the code with the most room to both ends. In tracking, an end of the whole range starts a scan of the coarse units in the sampling cycles for the same ring edge one output period away, then a fine search in the unit found, and the trim hands over to it in one update with injection on.

Three versions of the tracking move were run on dr36_top_n6, which has the least room, because the top code's sampling points lie one and two fine steps above it and the fine step of its injector is 8.5 ps.

| attempt | tracking move | dr36_top_n6, largest static error |
|---|---|---|
| 1 | scan when tracking asks to move past fine code 29 of unit 7 (or below code 0), 4 samples a coarse unit, then the fine search on 16-sample majorities | 40.7 ps, the code held at 0xfd for about 2000 cycles after the edge passed its last sampling point |
| 2 | at the top, scan as soon as the edge lies past the first sampling point of fine code 29 | 37.2 ps |
| 3 | as 2, with the fine search of the move on 8-sample majorities | 32.8 ps |

The attempts ran in the logic bench (model plant, uncommitted changes on commit e024558). With the third version every case passes (logic bench, model plant, commit 13f6097):

| case | trim at lock | move | static error over the case |
|---|---|---|---|
| dr36_bottom_n10 | 0x00 | to 0xfc, 17.2 µs after lock | 0.1 to 14.3 ps |
| dr36_top_n10 | 0xfd | to 0x00, 15.9 µs after lock | 7.2 to 25.5 ps |
| dr36_bottom_n6 | 0x00 | to 0xfd, 17.2 µs after lock | 2.8 to 21.7 ps |
| dr36_top_n6 | 0xfd | to 0x00, 16.0 µs after lock | 9.7 to 32.8 ps |
| dr36_search_room | 0x80 | none | 5.5 to 12.5 ps |

The same lock run on the ss parameters (commit 13f6097) now ends at trim code 99 at N = 10 and 128 at N = 9. Lock takes longer, because the search reads every coarse unit and sometimes two fine ranges: the lock run on the typical parameters gave 19.65 to 20.41 µs over N = 6 to 10 before and 21.17 to 22.66 µs after, and on the ss parameters 19.65 to 20.16 µs before and 21.36 to 22.88 µs after.

When the range exceeds one period by less than about a fine step and the ring's edge does not drift, the trim can move between the two ends of the range, because each end then sees the other edge within its reach. The injector's range is narrowest at ff, where coarse steps of 197 to 223 ps and a fine range of 391 ps at coarse unit 7 (model bench at ff, commit 5241f0d, schematic) give about 1.86 ns against the longest period of 1.67 ns, some 15 fine steps to spare. At ss the model bench's parameters above give 2.6 ns. Only the narrow injector of these cases comes near that limit.

The spe bench's search now often ends in another coarse unit than before, where the ring's edge lies in the overlap of two fine ranges, and the residual then moves within its fine step. The spe bench at tt (`--samples 0`, RTL of commit 13f6097, extracted ring) gave after_trim_ps = -18.41 at trim code 72, where the search of commit e024558 on the same tables gives -14.71 at code 59. On the tables of an earlier spe run at ss with mismatch seeds 20001 to 20008, the search alone (`benches/logic.py search` on each sample's parameter file, RTL of commits e024558 and 13f6097) moved the residual by -8.4 to +9.0 ps, from -48.02 to 12.18 ps before to -39.05 to 15.34 ps after. The 16 mismatch samples of the static phase error row at tt were not run again.
