# Injection trim: the injected edge after the ring's own edge

## What failed

The trim search left the injected edge after the ring's own falling edge of x0 at every corner: after_trim_ps -14.7, -16.4 and -16.1 ps at tt, ss and ff (CI run of commit e024558, extracted ring). The samplers decided 35.3, 41.5 and 30.6 ps before the injected edge, and the search keeps the code one fine step before the flip, so the residual lay one to two fine steps above the decision point. A pull-down only advances an edge, so the pulse then acted on an edge that was already early.

## Cause

The samplers were kit flops fed by sharpened copies of x0 and x1, clocked through a chain of gates that ran ahead of the flops' real decision on the ring's slow edge (see spe-sampler-decision.md), and the flops repeated their last reading near the decision point (injector-sampler-memory.md).

## Fix

Each sampler is a pair of latches (sg13g2_dlhq_1), whose master closes on a clock delayed by a 2.2 kOhm rppd into 22 fF of cap_cmim behind two gate stages, so the decision sits 8 to 16 ps before the injected edge and follows the passives more than the gates. The spe bench also hands the plant the divider delay that places x0 where its walk finds it, which moved the search by one to three fine steps.

| corner | after_trim_ps, commit e024558 | after_trim_ps, commit d3cc256 |
|---|---|---|
| tt | -14.7 | 2.88 |
| ss | -16.4 | 14.17 |
| ff | -16.1 | 4.92 |

The d3cc256 figures come from the spe bench, nominal devices, extracted ring. Still open: at ss the decision point's mismatch spread on an earlier form of these samplers ran from 3 ps below to 32 ps above its nominal (12 samples), against the +/-20 ps wanted, and the residual's fine step of 15.9 ps at ss leaves only the grid value nearest the top of the 0 to 15 ps window.
