# Injector: samplers decided 100 to 130 ps before the injected edge

## What failed

The spe bench lets the ring's own x0 falling edge walk past the injected edge with the switch off and reads late0 each reference cycle. The samplers' decision point (own x0 edge minus injected edge at which late0 turns from 1 to 0) came out as follows (spe bench, schematic, tt mismatch run begun on commit 3955383):

| run | decision point |
|---|---|
| tt, nominal | -109.1 ps |
| tt, samples 1 to 16 | -131.3 to -102.5 ps |
| ff, nominal, commit 36cc63a | -86.8 ps |
| tt, nominal, walk deck of commit e8b12cd run by hand with the reference 0.3% slow | between -135 and -99 ps |
| ss, nominal, walk of commit 0785a07 | between -96 and -71 ps |
| ff, nominal, walk of commit f180632 | between -98 and -96 ps |

The trim search aims the injected edge at that point less one fine step. The logic's own search (benches/logic.py search), run on the measured tables, gave a static phase error after trim of -137.6 to -87.6 ps over tt samples 1 to 16 and -78.0 ps at ff, against the specification's ±40 ps.

## Cause

The samplers were sg13g2_dfrbp_1 flops with x0 on D. The flop's input stage (a NAND of D and RESET_B with a 0.42 µm PMOS against two 0.42 µm NMOS in series) switches near 0.25 V, and the starved ring's x0 takes about 300 ps to fall. The flop therefore read x0 as high until well after x0 crossed vdd/2, and the 50 ps of clock delay added in the sampler-setup fix did not cover it. That fix was judged on a pulse edge, which pulls x0 down far faster than the ring does. A walk with the x0 sampler's inner nodes probed (tt, schematic) showed the input stage's output rising only once x0 was below 0.35 V, 120 ps after x0 crossed vdd/2.

## Attempt one

The spe bench's walk was started 35 ps above the nominal decision point of each corner, so that it still measured the offset under mismatch. The samplers were left unchanged, and the rows stayed unmet.

## Attempt two

Each ring node now reaches its flop through two inverters (MPX0A/MNX0A at 0.48/0.36 µm, then MPX0B/MNX0B at 0.3/0.22 µm, the same on x1). Their trip points sit at vdd/2 within 15 mV at tt, ss and ff (DC sweep of the devices alone), and the first stage puts 0.84 µm of gate on x0, as the flop's D did. The pair is slow on the ring's edge, because its first stage has little current near its trip point: x0 crossing vdd/2 to the sharp copy crossing it takes 128 ps at tt, 165 ps at ss and 95 ps at ff. The sampler clock is delayed by four inverters ahead of the old skewed pair. The first two copy the sharpening stages, so the delay follows theirs across corners, and the last two cover the flop's setup on the sharp edge.

The stages were sized in a testbench of the injector alone, with x0 replayed from the ring's recorded edge at each corner (build/bed, not kept). A walk downwards from late0 = 1 gave these decision points for the first sizing (MPCK2 at 0.3 µm):

| corner | sampler clock after injected edge | decision point |
|---|---|---|
| tt | 214.6 ps | between -0.2 and -10.1 ps |
| ss | 310.2 ps | between -3.2 and -12.3 ps |
| ff | 148.5 ps | between -4.2 and -14.2 ps |

In the spe bench (schematic, commit 97077dd with the old walk started 35 ps above the injected edge) the decision points were +6.8 ps at tt and +2.9 ps at ff, with after_trim_ps 19.3 and 14.5. MPCK2 was then widened to 0.4 µm, which moves the clock 10 ps earlier at tt. The spe bench on commit 27cb8f6 (schematic, nominal devices) gives:

| run | decision point | after_trim_ps | before_trim_ps |
|---|---|---|---|
| tt, nominal | -5.9 ps | 6.2 | -513.8 |
| ss, nominal | -0.5 ps | 18.8 | 239.3 |
| ff, nominal | -3.1 ps | 9.8 | -170.1 |
| tt, samples 1 to 16 | -19.4 to +3.7 ps (sigma 6.2 ps) | -4.8 to 21.1 (sigma 6.5) | -611.4 to -418.5 |

Both rows, static_phase_error and static_phase_error_corners, are met on the schematic. The sharpened samplers load x0 as the flop did, and the duty bench at tt (schematic, commit 6b22421) stays within 47.98 to 51.24% over the nominal run and 15 samples. Sample 14 lost its operating point there (injector-duty-operating-point.md).

Note that the decision point depends on the flop's last reading (see injector-sampler-memory.md). Every figure above comes from a walk that starts at late0 = 1 and walks down.

## Fix

Attempt two, above. Neither the injector's pull-down path nor its β is changed. The samplers still repeat their last reading near the decision point, which is open (injector-sampler-memory.md).
