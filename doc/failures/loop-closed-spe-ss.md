# Closed loop against the spe figure at ss, with the ICP table's floor at 7 units

## What failed

The own row closed_spe_difference holds the settled closed loop's static error to within 10 ps of the spe bench's nominal figure at the same corner. At ss, with the ICP table's floor at 7 units (doc/failures/icp-table-ss-bandwidth.md), the loop bench gave 11.92 ps: the closed loop settles with the ring's own edge 31.62 ps after the injected edge, and the spe figure is 19.70 ps.

## Cause

The spe bench finds the residual after trim in open loop, with the filter nodes held, and takes the lock point as the detector's balance (11.78 ps fb minus ref at ss). In the closed loop the integral node's leakage at ss and 125 °C must be made up by a net pump charge every cycle, which moves the lock point by that charge over the pump current. The settling run locks at 23.4 ps with 7 units (23.1 ps with 8), against 18.8 ps with 10 units in the CI run of commit da32d88, and the static error moves with it. Both benches end the trim search on the same code (4/13) since the loop bench's table holds each code two cycles (doc/failures/loop-trim-table-hold.md), so the rest of the difference is the lock point.

The floor of 7 units is set by bandwidth_high at ss (doc/failures/icp-table-ss-bandwidth.md), and 10 units put that row at 5.28 MHz against the specification's 5 MHz. The two rows pull the floor in opposite directions because the trim's residual at ss lies at about +20 ps, where the injection's correction is steep; with the residual near +10 ps (static_phase_error_aim) both would hold.

## Attempts

| attempt | change | settling lock point at ss | closed_static at ss | closed_spe_difference at ss | run |
|---|---|---|---|---|---|
| 1 | floor 7 units, the timing run's table read in each code's first cycle | 23.4 ps | 31.45 ps | 11.75 ps | `signoff sim signoff/maupil.toml loop --corner tt,ss,ff`, commit 23645f3 |
| 2 | attempt 1 with the table held two cycles and read in the second | 23.4 ps | 31.62 ps | 11.92 ps | `signoff sim signoff/maupil.toml loop --corner ss`, commit 98f558f |
| 3 | attempt 2 with the floor at 10 units, the table designed again from the same parameters | 18.8 ps | 23.56 ps | 3.88 ps | `signoff sim signoff/maupil.toml loop --corner ss` on a copy of commit 98f558f |

Attempt 3 meets the row, but with 10 units the model bench's bandwidth at ss is 5.28 MHz with injection at N = 6, over the specification's 5 MHz (bandwidth_high), where 7 units give 4.21 MHz. The design keeps 7 units, so the specification's row holds and the own row closed_spe_difference stands in signoff/pending at ss with its best figure of the design as kept, 11.92 ps; the closed loop's own row closed_static holds at 31.62 ps against ±40 ps. Every run is on the extracted ring.
