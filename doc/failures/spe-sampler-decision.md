# Injector: samplers decide 120 ps before the injected edge

## What failed

The spe bench lets the ring's own x0 falling edge walk past the injected edge with the switch off. On nominal devices at tt (spe bench, schematic, run of commit 1d0fb1c at tt), late0 still reads 1 with the ring's edge 116 ps before the injected edge and 0 at 124 ps before it, so the samplers' decision point lies at -120 ps (own x0 edge minus injected edge). The trim search aims the injected edge at that point less one fine step, so the static phase error after trim comes out near -105 ps, against ±40 ps.

## Cause

The samplers are sg13g2_dfrbp_1 flops with x0 on D. The master latch's keeper holds the flop's internal input node until x0 falls below about 0.25 V, and the starved ring's x0 takes about 300 ps to fall. The flop therefore reads x0 as high until well after x0 crosses vdd/2, and the 50 ps of clock delay added in the sampler-setup fix does not cover it. That fix was judged on a pulse edge, which pulls x0 down far faster than the ring does.

## Fix

Open. The samplers need a sharp copy of x0 (an inverter pair with its trip point at vdd/2, loading x0 no more than the flop does now) or a clock that is earlier by the measured offset at every corner. The spe bench keeps the walk and starts it at -95 ps, just above the nominal decision point, so it still measures the offset with mismatch. The walk must start from the new point once the samplers are changed.
