# Loop gain after the ring's floor cut

## What failed

Cutting the ring's floor (doc/failures/ring-range-supply-temp.md) moved the loop's gains, and the model's bandwidth and phase margin rows left their windows on the first two rings that met the range rows. The ICP table (10 units at every N), the pumps and β were not changed. Every figure below is from the model on parameters that the model bench measured on the schematic (`signoff sim signoff/maupil.toml model --corner CORNER`).

## Cause

Without the floor, the V-to-I carries nearly the whole current at lock. The ring's gain per volt over its current at lock is then the V-to-I's transconductance over that current, which is about twice what it was with the floor. The same holds for the proportional input. K_p·T sets the bandwidth with injection on (with β), and K_I·T against (K_p·T)² sets the phase margin with injection off. K_int can't fall much without losing the top of the range at ss, 1.14 V and -40 °C, and more floor current at lock lifts the bottom at ff, 1.26 V and 125 °C, so the three rows leave little room.

## Attempts

| attempt | ring | corner | bandwidth | margin | run |
|---|---|---|---|---|---|
| 1 | floor 4 units, MNINT 30u on 2/3 sq, MNPROP 10u on 2.8 sq (commit 3aed192) | tt | 3.94 to 5.44 MHz | 60.9° | build/sim_m2_tt |
| 2 | starving chain of doc/failures/jitter-bias-noise.md, floor 6 units, MNPROP 7u on 4 sq | tt | 2.83 to 4.12 MHz | 49.5° | build/sim_c1_tt |
| 3 | as attempt 2 with the floor at 3 units (commit a82891d) | tt | 2.985 to 4.519 MHz | 50.44° | build/sim_c2_tt |
| 3 | | ss | 3.342 to 4.987 MHz | 55.75° | build/sim_f_model_ss |
| 3 | | ff | 2.928 to 4.550 MHz | 44.12° | build/sim_f_model_ff |

Attempt 1 missed bandwidth_high at tt (K_p·T 0.15 at N = 8). Attempt 2 met both rows at tt but missed the ring's own range_margin_low (528.04 MHz at ff, 1.26 V, 125 °C). Attempt 3 met the range at every supply and temperature point but missed phase_margin at ff, in the mode without injection (K_I·T 0.0092 against K_p·T 0.081 at N = 8).
| 4 | as attempt 3 with RINT at 0.8 sq and the floor at 5 units | tt | 2.870 to 4.452 MHz | 52.44° | build/sim_g_model_tt |
| 4 | | ss | 3.129 to 4.774 MHz | 56.85° | build/sim_g_model_ss |
| 4 | | ff | 2.831 to 4.635 MHz | 46.85° | build/sim_g_model_ff |

## Fix

Attempt 4 lowers the V-to-I's transconductance by a tenth (RINT from 2/3 to 0.8 square) and gives the floor back the 40 µA at lock that this takes at tt (5 units instead of 3), so K_int falls while K_p·T holds. At N = 8 the model bench measured K_int 1400, 1074 and 1429 MHz/V, K_p·T 0.102, 0.108 and 0.083, K_I·T 0.0078, 0.0066 and 0.0082, and β 0.071, 0.079 and 0.073 at tt, ss and ff. Every bandwidth and margin row holds at tt, ss and ff, with 1.9° to spare at ff and 0.23 MHz at ss. A larger C_i in cp_int, or a smaller integral share in the ICP table, would widen the margin at ff without touching the range. Both belong to other cells and were not changed here.
