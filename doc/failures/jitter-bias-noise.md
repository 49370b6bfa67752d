# Jitter set by the ring's starving bias

## What failed

The model bench estimates 24.2 ps rms at tt, 21.5 ps at ss and 21.5 ps at ff, integrated from 10 kHz to 50 MHz at 800 MHz with injection on, against the specification's 8 ps. This is the first recorded attempt. Every figure below is a model estimate from simulated sensitivities and schematic device noise. It comes from the model bench runs `signoff sim signoff/maupil.toml model --corner tt --out build/sim_model_tt`, and the same with ss and ff.

| source, ps rms | tt | ss | ff |
|---|---|---|---|
| ring stage devices | 2.14 | 3.03 | 1.71 |
| ring bias (starving chain) | 24.06 | 21.28 | 21.38 |
| injector delay line | 1.50 | 0.76 | 0.89 |
| integral pump | 0.27 | 0.20 | 0.31 |
| proportional pump | 0.29 | 0.21 | 0.29 |
| divider | 0.05 | 0.07 | 0.04 |
| detector | 0.07 | 0.08 | 0.06 |
| skipped reset | 1.18 | 0.94 | 1.08 |
| trim moves | 0.01 | 0.00 | 0.01 |
| root sum square | 24.23 | 21.53 | 21.50 |

The ring itself is close to its budget. Its stage devices give -99.8, -97.1 and -101.7 dBc/Hz at 1 MHz (tt, ss, ff) with the 1/f³ corner at 121, 415 and 246 kHz, against -96 dBc/Hz and about 300 kHz. The corner misses only at ss.

## Cause

The noise of the bias chain that sets the starving current reaches all three stages at once, so it acts as noise on v_int. Referred to v_int it is 90 nV/√Hz white and about 290 nV/√Hz at 1 MHz at tt, and with K_int of 735 MHz/V that gives -76.3 dBc/Hz at 1 MHz, 23 dB above the ring's own devices. The loop with g of 0.16 to 0.19 takes away only part of it below a few MHz. Most of the 24 ps lies between 100 kHz and 10 MHz (14.5 ps from 0.1 to 1 MHz and 18.3 ps from 1 to 10 MHz at tt).

At n_starve, three small short devices give most of that noise at every corner (shares at 100 kHz, tt): the mirror device MPN (2u/0.26u) 29%, the diode MPD (2u/0.26u) 25% and the diode MND (1u/0.26u) 18%. The heads (20u/0.26u) copy MPD by 10 and the feet (10u/0.26u) copy MND by 10, and the V-to-I (MNINT with a 5.2 kΩ RINT) has a transconductance of roughly 0.1 mS by hand estimate, so the diodes' flicker and white noise refer to v_int with little attenuation. The bias block's i_ring reference and the V-to-I make up most of the rest.

Two routes give the same answer. The estimate refers the noise at n_starve to v_int and multiplies it by K_int. A check that instead read each frozen point's whole noise current into x0 (all devices of the copy rather than the stage devices alone) and folded the bias part coherently over the three stages with the measured ISF gave -76.7 dBc/Hz at 1 MHz at tt. That check ran once on the jitter_noise deck with one analysis a point, in build/dev_tt/check, and is not part of the bench.

## Fix

The fix is in the ring cell's bias and is not made here. These are the options, in order of expected effect:

- Lower the starving chain's own noise. Give MPD, MPN and MND about ten times their gate area, with L of 1 µm or more, since their flicker falls with area. Keep the mirror ratio to the stages, or lower it so that the diodes carry more of the current.
- Raise the V-to-I's transconductance relative to the diode noise, with less degeneration than 5.2 kΩ or a wider MNINT, so that the same diode noise refers to less v_int noise. The tuning gain per band then has to be kept inside the loop's limits.
- Filter pg and n_starve with a capacitor at each diode node. With gm near 0.2 mS, 20 pF puts the pole near 1.6 MHz, which removes the upper half of the band that matters.

About 10 dB less bias noise referred to v_int would bring the total under 8 ps at every corner with the other sources as they are. The ring's corner at ss (415 kHz) then also wants twice the minimum length in the inverters, as the flicker rule for rings advises.
