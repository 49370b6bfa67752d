# Model bench: a band picked but not swept

## What failed

In the CI run of commit 6f5bc8c phase_margin gave 36.62° at ff against 45°, and phase_margin_design 50°. With the ring's fixed capacitors restored (1.56 µm) the model bench at ff still gave 36.5°, at N = 9 without injection (`signoff sim signoff/maupil.toml model --corner ss,ff`, commit 0424d65 with the capacitors changed, extracted ring).

## Cause

The model bench sweeps v_int only in the band that lies nearest N f_ref at v_mid for each N, and scales the typical corner's table for every other band. The logic's search keeps, of two neighbouring bands, the one whose whole fb count over 128 cycles lies nearer 128, so where N f_ref lies near the middle of two bands it can end on the other one. At ff N = 9 ended on band 9 (925.2 MHz at v_mid) while band 10 (875.3 MHz) lay 0.5 MHz nearer 900 MHz and was the band swept. Band 9's gain then came from the typical table scaled at v_mid, whose curve saturates well below 900 MHz: 646 MHz/V against 1619 MHz/V when band 9 is swept. With a gain 2.5 times too low the model put K_p*T at 0.040 and the margin at 36.5°. In the CI run of 6f5bc8c N = 7 and 8 had ended on bands 14 and 11 in the same way (500 and 576 MHz/V).

## Fix

The bench also sweeps a neighbour whose distance from N f_ref exceeds the nearest band's by less than a fifth of their spacing (benches/model.py, swept_bands), so a band that the search can end on has its own tuning. At ff it now sweeps bands 8, 9, 10, 12 and 15, gives 1619 MHz/V in band 9 and a least margin of 49.99° at N = 8 without injection, in band 12 at ICP 13 (same command with the injector's flops cleared in power-down).
