# div: output stage too weak for the logic's load on fb

## What failed

Once fb carried the logic's load from the flow run (108 fF, see Maupil, Loads of the logic), the divider's output stage of 4 µm / 2 µm drove it with 20 to 80% edges three to four times slower than into the load it was sized for, and its delay from x2 grew by 73 to 116 ps. The detector benches drive fb with 30 ps edges, so the detector's lock point was measured on an edge that the divider no longer made.

| corner | sized-for load: delay, edge | logic's load: delay, edge |
|---|---|---|
| tt | 285.3 ps, 45.8 ps | 358.6 ps, 146.8 ps |
| ss, 1.14 V, -40 °C | 392.5 ps, 59.1 ps | 496.6 ps, 202.2 ps |
| ss, 1.14 V, 125 °C | 408.9 ps, 67.7 ps | 525.1 ps, 227.0 ps |
| ff, 1.26 V, -40 °C | not run | 252.1 ps, 92.7 ps |
| ff, 1.26 V, 125 °C | not run | 274.1 ps, 108.8 ps |

The figures come from the div_load bench (x2 at 800 MHz, N = 8, schematic). The sized-for load is two flop clocks and 20 fF of wire, in the bench's first form, which carried that load beside the real one (uncommitted). The other column is the bench of commit 180f7b1 with cells/div.sch of commit e024558. The edge is the slower of the 20 to 80% rise and fall.

## Cause

The stage was sized for an estimate made before the logic was placed. The flow puts a sg13g2_buf_16 (17 fF) at the root of fb's clock tree and routes 154 µm to it, and the run from the logic's port to the analog core adds 355 µm of Metal3 at the assumed length.

## Fix

The output stage is now 16 µm / 8 µm (four and two fingers) and its driver 4 µm / 2 µm, a taper of 4 (commit 32f22d5). The retimer's output rt carries the larger driver, which slows its weak fall and so the falling edge of fb, which neither the detector nor the logic uses.

| corner | delay | rise | fall |
|---|---|---|---|
| tt | 313.4 ps | 48.3 ps | 51.4 ps |
| ss, 1.14 V, -40 °C | 427.9 ps | 63.5 ps | 67.4 ps |
| ss, 1.14 V, 125 °C | 446.1 ps | 72.0 ps | 77.0 ps |
| ff, 1.26 V, -40 °C | 227.4 ps | 33.1 ps | 36.8 ps |
| ff, 1.26 V, 125 °C | 245.1 ps | 38.6 ps | 44.9 ps |

The edge is now within 14% of the stage's old edge into its sized-for load at tt and at both ss points, and the delay 28 to 37 ps longer (div_load bench, commit 32f22d5, `make div-load`). The detector benches' fb source stays faster (30 ps), so the detector's lock point is still taken on a sharper fb edge than the divider makes, by 21 ps at tt and 47 ps at ss and 125 °C.

With the loads and the resized stage, the spe bench at tt gave an after-trim residual of -22.41 ps against -14.71 ps before the loads, and -13.98 ps at ss (spe bench, nominal devices, extracted ring, commits e024558 and 32f22d5). The divider delay from x2 grew from 348.4 to 403.2 ps at tt, against the unloaded fb of the earlier decks. The residual stays between the samplers' decision point plus one fine step and plus two, where the search leaves it. The model bench at tt moved the least bandwidth from 2.788 to 2.789 MHz, the greatest from 4.382 to 4.300 MHz and the least phase margin from 53.31 to 53.30°. Maupil, Loads of the logic, gives the other figures.

Still open: the detector benches (pump, model and spe) drive fb from a source with 50 ps edges, which gives 30 ps from 20 to 80% at every corner, while the divider now gives 51 ps at tt and up to 77 ps at ss and 125 °C. The detector's lock point is therefore measured on a sharper edge than it sees in the loop.
