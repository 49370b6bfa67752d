# Nominal static phase error outside 0 to 15 ps after power-down was added

## What failed

The own row static_phase_error_aim holds the spe bench's nominal residual after trim to 0 to +15 ps at tt, ss and ff, so that mismatch keeps every sample within the specification's ±40 ps. In the CI run of commit 9b1ef4e it gave 2.86, 14.15 and 4.90 ps. After the power-down devices were added (`signoff sim signoff/maupil.toml spe --corner tt,ss,ff --samples 0`, extracted ring, commit 5deb7a2) it gave 4.15 ps at tt, 24.13 ps at ss and 0.40 ps at ff.

## Cause

The residual lies between the samplers' decision point plus one fine step and plus two (spe-residual-ss.md), and the decision point follows the slope of the ring's own edge in the band that the search picks. The node pull-downs and their wiring add about 1.3 fF to each ring node, and the ring runs about 2.5% slower. At ss the search then picks band 1 (818.7 MHz at v_mid) in place of band 2, and at ff band 11 in place of band 12. In band 1 at ss the decision point is -2.0 ps against -9.55 ps in band 2, so with a 15.9 ps fine step the residual's window moves to 13.9 to 29.9 ps. The injector's gated reference input moves its delay by -3.4 ps at tt.

## Attempts

| attempt | change | tt | ss | ff |
|---|---|---|---|---|
| 1 | the power-down design as built (commit 5deb7a2) | 4.15 ps, band 5 | 24.13 ps, band 1, decision -2.0 ps | 0.40 ps, band 11, decision -14.9 ps |
| 2 | the fixed node capacitors CFIX0 to CFIX2 cut from 1.8 to 1.56 µm, which takes the 1.3 fF off again (ring bench at ss: range_high 1203.2 MHz against 1202.7 MHz before power-down) | 2.38 ps, band 5 | 19.58 ps, band 2, decision -9.62 ps | -7.43 ps, band 12, decision -21.98 ps |
| 3 | attempt 2 with the injector's reference input as before power-down (no gate, so the injector draws 24 µA in power-down and the power-down row fails) | not run | 13.06 ps, band 2, decision -9.58 ps | -1.27 ps, band 12, decision -21.78 ps |
| 4 | attempt 2 with the injector's retiming flops cleared in power-down, kept as the design (RESET_B on pd_b, high while the core runs; doc/failures/power-down-metastable-flops.md) | 2.74 ps | 19.70 ps, decision -9.63 ps | -7.24 ps, decision -21.99 ps |

Attempt 4 is the spe figure that the loop bench computes with the spe bench's own runs (`signoff sim signoff/maupil.toml loop --corner tt,ss,ff` on commit 23645f3, extracted ring). Attempts 2 and 3 ran on scratch copies of commit e135e36 (spe bench with nominal devices, extracted ring, drc and lvs clean on signoff/maupil_ring.toml for attempt 2). With the bands restored, the decision point at ff lies 13.6 ps earlier than in the CI run of 9b1ef4e (-8.23 ps), while every other figure of the bench at ff is within 4 ps of that run (ring 782.6 against 786.4 MHz at v_mid, walk step -11.1 ps in both). The walk finds the decision point on steps of about 11 ps at ff, so a change of a few ps in the edge can move it by a whole step. The gated input stage moves the residual by +6.5 ps at ss and -6.2 ps at ff (attempt 2 against 3).

None of the four meets the row at every corner. Attempt 1 misses it at ss alone, but its ring is 2.5% slower at the top of the range and the search ends one band faster at ss and ff, away from the bands that the ICP table and the trim were centred on, and the loop bench then failed at ss and ff (doc/failures/loop-timing-window.md, doc/failures/model-band-tie.md). The design is kept as in attempt 4, which misses the row at ss and at ff. The specification's own rows on the residual (static_phase_error over 16 mismatch samples at tt, and static_phase_error_corners at ±40 ps) hold.

## Next step

A walk with a finer step would show whether the decision point at ff moved or only the walk's step did. The residual lies one to two fine steps past the decision point at every corner, and a fine step is about 16 ps at ss and 11 ps at ff, so a window 15 ps wide holds the residual only where the decision point happens to fall well; a finer last step of the trim search, or a search that ends on the code nearest the decision point, would hold it at every corner.
