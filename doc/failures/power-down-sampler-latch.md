# Power-down operating point with a sampler latch at mid-rail

## What failed

In the CI run of commit c4be7a9 power_down_supply_range gave 111.53 µA at ff, 1.26 V and 125 °C against 100 µA. The figure is the operating point's; the transient's mean at the same point was 18.99 µA. The operating point failed in the deck's first two ways and was found in the third, source stepping alone with 1 GΩ node shunts.

## Cause

The operating point printed with every node showed the injector's slave sampler latch XS1 (sg13g2_dlhq_1) with qint at 0.639 V and qint_b at 0.601 V, balanced, while XS0 had fallen to 0. In power-down sample_delay stands high and sample_clk low, so the master latches pass the low of the parked ring and the slave latches are closed, holding what they last sampled. As with the retiming flops (doc/failures/power-down-metastable-flops.md), nothing in power-down sets a closed latch, and source stepping ramps both of its sides alike.

## Fix

The power-down deck solves its operating point with the four sampler latches holding a low (`.ic` on each latch's qint, released for the transient), the state that the parked ring gives, with which no driver fights. The same deck by hand at that point, in its third way as in CI, gave 14.79 µA at the operating point and 18.76 µA as the mean (run folder of the CI run copied, the `.ic` lines added). Through the bench (`signoff sim signoff/maupil.toml power_down --corner ff --at temp=125 --at vdd=1.26` on commit 0afa1e9, extracted ring) the operating point failed in the deck's own way and was found in the second, direct with gmin and source stepping and the 10 GΩ shunts, and the point gave 17.96 µA (13.98 µA at the operating point) and nodes within 0.16 mV of vss, in 274.8 CPU seconds. A full CI run has not been made since.
