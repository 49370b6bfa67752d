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

The noise of the bias chain that sets the starving current reaches all three stages at once, so it acts as noise on v_int. Referred to v_int it is 90 nV/√Hz white and about 290 nV/√Hz at 1 MHz at tt, and with K_int of 735 MHz/V that gives -76.3 dBc/Hz at 1 MHz, 23 dB above the ring's own devices. The same figure is -78.8 dBc/Hz at ss and -77.4 dBc/Hz at ff. The loop with g of 0.16 to 0.19 takes away only part of it below a few MHz. Most of the 24 ps lies between 100 kHz and 10 MHz (14.5 ps from 0.1 to 1 MHz and 18.3 ps from 1 to 10 MHz at tt).

At n_starve, three small short devices give most of that noise at every corner (shares at 100 kHz, tt): the mirror device MPN (2u/0.26u) 29%, the diode MPD (2u/0.26u) 25% and the diode MND (1u/0.26u) 18%. The heads (20u/0.26u) copy MPD by 10 and the feet (10u/0.26u) copy MND by 10, and the V-to-I (MNINT with a 5.2 kΩ RINT) has a transconductance of roughly 0.1 mS by hand estimate, so the diodes' flicker and white noise refer to v_int with little attenuation. The bias block's i_ring reference and the V-to-I make up most of the rest.

Two routes give the same answer. The estimate refers the noise at n_starve to v_int and multiplies it by K_int. A check that instead read each frozen point's whole noise current into x0 (all devices of the copy rather than the stage devices alone) and folded the bias part coherently over the three stages with the measured ISF gave -76.7 dBc/Hz at 1 MHz at tt. That check ran once on the jitter_noise deck with one analysis a point, in build/dev_tt/check, and is not part of the bench.

## Fix

The fix is in the ring cell's bias and is not made here. These are the options, in order of expected effect:

- Lower the starving chain's own noise. Give MPD, MPN and MND about ten times their gate area, with L of 1 µm or more, since their flicker falls with area. Keep the mirror ratio to the stages, or lower it so that the diodes carry more of the current.
- Raise the V-to-I's transconductance relative to the diode noise, with less degeneration than 5.2 kΩ or a wider MNINT, so that the same diode noise refers to less v_int noise. The tuning gain per band then has to be kept inside the loop's limits.
- Filter pg and n_starve with a capacitor at each diode node. With gm near 0.2 mS, 20 pF puts the pole near 1.6 MHz, which removes the upper half of the band that matters.

About 10 dB less bias noise referred to v_int would bring the total under 8 ps at every corner with the other sources as they are. The ring's corner at ss (415 kHz) then also wants twice the minimum length in the inverters, as the flicker rule for rings advises.

## Attempt two: twice the stage current in the chain, and a filtered floor

The starving chain now carries twice the stage current instead of a tenth of it, and the floor current is filtered before it reaches pg. Every device of the chain was scaled by 20 with its finger kept, so the current into pg and the level of n_starve follow v_int exactly as before and the injector's width stage and limiter see the same n_starve. The gain in noise comes from the current: at a fixed current density the noise current of a mirror device grows with the square root of its current while the signal current grows in proportion, so twenty times the current refers 13 dB less of the chain's own noise to v_int.

| device | attempt one | attempt two | note |
|---|---|---|---|
| MPD, pg diode | 2u/0.26u | 40u/0.26u, ng=20 | twice a head (MPS 20u/0.26u) |
| MPN, copy to n_starve | 2u/0.26u | 40u/0.26u, ng=20 | |
| MND, n_starve diode | 1u/0.26u | 20u/0.26u, ng=20 | twice a foot (MNS 10u/0.26u) |
| MNINT with RINT | 1u/0.5u, 20 sq of rppd | 20u/0.5u, ng=20, 1 sq of rppd | same K_int |
| MNPROP with RPROP | 0.5u/0.5u, 56 sq | 10u/0.5u, ng=20, 2.8 sq | same K_prop |
| MNMIN, floor into pg | 1u/0.5u on min_n | 20u/0.5u, ng=20, on min_f | |
| RMINF, floor filter | none | rhigh 0.5u/40u, one bend, about 0.25 MΩ | |
| CMINF0 to CMINF3 | none | four cap_cmim of 30u by 30u, 5.4 pF | pole near 120 kHz |

Scaling the chain alone took only 3.4 dB off the bias jitter, because the floor then set the noise. The floor is i_ring from the bias cell, and the bias core's devices (M3, M4, M1) with the floor mirror gave about 40% of the noise at n_starve at 1 MHz. The floor is a fixed current outside the tuning path, so the RC filter on MNMIN's gate takes that share away above about 120 kHz without a pole between v_int or v_prop and the stages. A larger resistor with a smaller capacitor filtered worse, because the resistor's own noise then reached pg. In a small-signal check of the chain outside the benches (schematic), the current of a head copy falls by 3 dB at 1.8 GHz and that of a foot copy at 1.6 GHz at tt (1.6 and 1.4 GHz at ss), against 170 and 143 MHz before, because the larger diodes have more transconductance for the gate load of the three stages.

The estimate now meets the specification's 8 ps at every corner. The figures below are model estimates from simulated sensitivities and schematic device noise, from `signoff sim signoff/maupil.toml model --corner CORNER --out build/sim_model_CORNER` on this design.

| source, ps rms | tt | ss | ff |
|---|---|---|---|
| ring stage devices | 2.39 | 3.15 | 1.87 |
| ring bias (starving chain) | 6.08 | 5.04 | 5.83 |
| injector delay line | 1.10 | 0.71 | 0.69 |
| integral pump | 0.28 | 0.20 | 0.33 |
| proportional pump | 0.32 | 0.22 | 0.32 |
| divider | 0.06 | 0.07 | 0.05 |
| detector | 0.08 | 0.08 | 0.07 |
| skipped reset | 0.99 | 0.86 | 0.93 |
| trim moves | 0.00 | 0.00 | 0.00 |
| root sum square | 6.72 | 6.05 | 6.25 |

Referred to v_int the bias noise is 70 nV/√Hz at 1 MHz at tt (13 nV/√Hz white), 96 at ss and 58 at ff, which gives -88.8, -91.3 and -89.0 dBc/Hz at 1 MHz free running. The chain's diodes MPN, MPD and MND again give most of it above 1 MHz. The stretch row (6 ps) is still missed at every corner, by the ring's own devices and the chain together.

The other rows of the same runs still hold (model, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz | 2.63 | 2.12 | 2.69 |
| bw_max_mhz | 3.74 | 3.53 | 3.91 |
| pm_min_deg | 62.5 | 63.0 | 59.5 |
| lock_us | 15.45 | 15.26 | 16.59 |
| beta at N = 8 | 0.058 | 0.077 | 0.060 |
| K_int at N = 8, MHz/V | 733 | 401 | 870 |

β fell from 0.085 to 0.058 at tt, although n_starve sits at the same level. The likely cause is that n_starve is now a much stiffer node, so the pulse no longer lifts it through the limiter's and the width stage's gate overlap. It still lies inside the plan's 0.05 to 0.1 at every corner, with g from 0.16 to 0.17.

The ring bench (`signoff sim signoff/maupil.toml ring --corner CORNER --out build/sim_ring_CORNER`, schematic) keeps every range and band row:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| f_min_mhz | at most 600, and 522 with margin | 386.4 | 324.1 | 496.5 |
| f_max_mhz | at least 1000, and 1150 with margin | 1626.6 | 1167.1 | 2254.3 |
| band_width_min_pct | at least 20 | 50.7 | 26.6 | 67.9 |
| code0_step_pct | at most 16 | 10.1 | 10.5 | 9.4 |
| overlap_min_pct | | 79.5 | 59.9 | 85.5 |

The ring runs about 1% slower than before (f_max at ss 1167 MHz against 1174 MHz), which leaves 1.5% to the 1150 MHz margin row at ss.

The chain costs power. A transient of the ring alone in band 6 at tt, v_int 0.573 V, drew 2.2 mW against 0.46 mW before (a check outside the benches, schematic). The loop's power row is measured by the loop bench, which was not run for this change.

Note that the floor filter has a time constant of about 1.3 µs, so after power-up the floor current takes some 6 µs to settle within 1%. The sequencer waits 100 reference cycles (1 µs) for the bias before band search, and that wait should be raised to about 600 cycles so that the band search counts a settled ring. The model does not simulate bias start-up, so lock_us above does not include it.

In the CI run of commit 9d3a4a9 the model bench gave 6.87, 6.37 and 6.48 ps at tt, ss and ff (model, estimate), and the loop bench measured 4.23 mW at tt for the whole loop without the logic (schematic), against 2.41 mW before the chain's change and the 12 mW limit. The sequencer now waits 600 reference cycles for the bias, so lock_us rose by 5 µs to 20.4 to 21.4 µs.

## Attempt three: a longer, larger starving chain, counted once

The estimate of the CI run of commit 9d3a4a9 (6.87 ps at tt) still missed the 6 ps stretch row, with 6.2 ps from the starving chain. An operating point at tt with v_int = 0.55 V (a check outside the benches, schematic, with each device's share of the noise at n_starve read by name) gave MPN 37%, MPD 32% and MND 25% of the noise at 1.1 MHz, and the V-to-I, the floor and the bias the rest.

The chain's PMOS side now has three times the length and width, so the flicker of MPD and MPN falls with the area while the heads keep their mirror ratio, because they share the new length. The n_starve branch carries three times pg's current, with MND three times as wide at its old length. MND keeps 0.26 µm because the limiter and the injector's width stage copy n_starve at that length: a trial with MND at 1 µm left the feet 0.02 to 0.29 of pg's current instead of 0.5 (operating point, ss, 1.14 V, -40 °C and tt).

| device | attempt two | attempt three |
|---|---|---|
| MPD, pg diode | 40u/0.26u, ng=20 | 120u/0.78u, ng=60 |
| MPN, copy to n_starve | 40u/0.26u, ng=20 | 360u/0.78u, ng=180 |
| MND, n_starve diode | 20u/0.26u, ng=20 | 60u/0.26u, ng=60 |
| MPS1 to MPS3, heads | 20u/0.26u, ng=10 | 60u/0.78u, ng=30 |

The head and foot copies stay within 0.46 to 0.54 of pg's current from v_int = 0.3 to 0.9 V at tt, at ff, 1.26 V, 125 °C and at ss, 1.14 V, -40 °C (operating point of the ring of attempt 2 in doc/failures/ring-range-supply-temp.md, which has the same chain, schematic). The chain's pole, taken as the -3 dB point from v_int to pg and to n_starve, lies at 57 MHz at ss, 1.14 V, -40 °C and v_int = 0.3 V, and between 70 and 205 MHz at tt and at ff, 1.26 V, 125 °C over v_int = 0.3 to 0.9 V (AC analysis of the bias and the ring of commit a82891d at rest, a check outside the benches), at least ten times the loop bandwidth. The floor cut and the new V-to-I of doc/failures/ring-range-supply-temp.md come with this change.

The noise decks no longer read any device by name, so they run on a drawn, extracted ring as they are. The ring's node noise now comes from a copy whose pg and n_starve are held at the levels of a free copy, one noise analysis a point of the cycle, and the whole noise current into x0 counts. The starving chain is counted once, as before, from the noise at n_starve in the pump and bias run, referred to v_int. That referral treats MPN's and MND's noise as if it moved the heads as well, which overstates their share.

The first model run on the new ring gave 150.8 ps at tt (build/sim_m2_tt, model), because one charge kick landed on x0's own falling edge and pushed it back across vdd/2 for 11 ps. The extra crossings shifted the edge count and gave that kick an ISF of 302. The kick reader now drops neighbouring crossings of opposite sense closer than a tenth of a period (maupil/noise.py, debounced), which leaves the final crossing of such a glitch.

The estimate now meets the stretch row at tt. The figures are model estimates from simulated sensitivities and schematic device noise, from `signoff sim signoff/maupil.toml model --corner tt --out build/sim_c2_tt` on commit a82891d's circuits.

| source, ps rms | tt |
|---|---|
| ring stage devices | 2.743 |
| ring bias (starving chain) | 2.779 |
| injector delay line | 0.672 |
| integral pump | 0.416 |
| proportional pump | 0.306 |
| divider | 0.077 |
| detector | 0.109 |
| skipped reset | 1.475 |
| trim moves | 0.000 |
| root sum square | 4.262 |

The ring's stage devices give -97.7 dBc/Hz at 1 MHz with the 1/f³ corner at 258 kHz. The chain refers 16 nV/√Hz at 1 MHz to v_int (6 nV/√Hz white), which through K_int of 1569 MHz/V gives -95.2 dBc/Hz at 1 MHz free running. The chain's share (2.8 ps) is still above the 1 ps that the budget gives it. The next step would be the n_starve side, which can't take a longer MND without a new bias for the limiter and the injector's width stage.

With RINT at 0.8 square and the floor at 5 units (attempt 4 of doc/failures/ring-loop-gain.md), the model bench gave the figures below (`signoff sim signoff/maupil.toml model --corner CORNER --out build/sim_g_model_CORNER`, model estimates from simulated sensitivities and schematic device noise). The stretch row (6 ps) is met at every corner.

| source, ps rms | tt | ss | ff |
|---|---|---|---|
| ring stage devices | 2.705 | 3.513 | 2.147 |
| ring bias (starving chain) | 2.980 | 2.902 | 2.731 |
| injector delay line | 0.686 | 1.199 | 0.810 |
| integral pump | 0.390 | 0.317 | 0.437 |
| proportional pump | 0.303 | 0.276 | 0.270 |
| divider | 0.074 | 0.117 | 0.054 |
| detector | 0.104 | 0.135 | 0.077 |
| skipped reset | 1.480 | 1.319 | 1.248 |
| trim moves | 0.000 | 0.000 | 0.000 |
| root sum square | 4.373 | 4.914 | 3.815 |

The stage devices give -97.6, -95.5 and -100.2 dBc/Hz at 1 MHz (tt, ss, ff) with the 1/f³ corner at 335, 140 and 198 kHz. The chain refers 19, 24 and 17 nV/√Hz at 1 MHz to v_int, which gives -94.4, -94.6 and -95.5 dBc/Hz at 1 MHz free running. The chain's share stays near 3 ps against the 1 ps of the budget, and the stage devices at ss now set the worst corner. The n_starve branch now carries three times pg's current. The loop bench at tt on this ring (`signoff sim signoff/maupil.toml loop --corner tt --out build/sim_k_loop_tt`, schematic, commit 662be00's circuits) measured 5.2 mW for the whole loop without the logic, against 4.23 mW before and the 12 mW limit. The same run locked (two-run form), with a reference spur of -46.4 dBc and a model agreement of 14.2%.
