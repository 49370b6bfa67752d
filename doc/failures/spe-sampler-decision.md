# Injector: samplers decide 100 to 130 ps before the injected edge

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

The trim search aims the injected edge at that point less one fine step. The logic's own search (benches/logic.py search, not yet part of this branch), run outside the bench on the measured tables, gives a static phase error after trim of -137.6 to -87.6 ps over tt samples 1 to 16 and -78.0 ps at ff, against the specification's ±40 ps.

## Cause

The samplers are sg13g2_dfrbp_1 flops with x0 on D. The master latch's keeper holds the flop's internal input node until x0 falls below about 0.25 V, and the starved ring's x0 takes about 300 ps to fall. The flop therefore reads x0 as high until well after x0 crosses vdd/2, and the 50 ps of clock delay added in the sampler-setup fix does not cover it. That fix was judged on a pulse edge, which pulls x0 down far faster than the ring does.

## Fix

Open. The samplers need a sharp copy of x0 (an inverter pair with its trip point at vdd/2, loading x0 no more than the flop does now) or a clock that is earlier by the measured offset at every corner. The spe bench starts its walk 35 ps above the nominal decision point of each corner, so it still measures the offset under mismatch. The starts must move once the samplers are changed.
