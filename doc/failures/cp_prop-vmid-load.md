# cp_prop: v_mid carries the proportional current during acquisition

## What failed

In a stress run at icp = 15 with 8 ns up pulses every 10 ns, v_prop - v_mid settled at 0.12 V instead of the expected 0.38 V (96 uA average through R_p). Over the same run the bench v_mid rose from 0.60 V to 0.93 V, and it fell to 0.27 V in the matching run with long dn pulses.

## Cause

R_p returns v_prop to v_mid, so every net pumped charge ends up in the v_mid source. The bench v_mid is the 20k/20k divider of bias (10 kohm Thevenin), so 96 uA moves it by far more than the pump can tolerate, and v_prop then runs out of headroom near the rail. At lock the net current is close to zero and v_mid is not disturbed.

## Fix

This is not fixed inside cp_prop. You must give v_mid a low impedance for DC currents up to icp x 8 uA (a buffer in bias, or a loop that limits long pulses during acquisition), or accept a weaker proportional path during acquisition. Every other user of v_mid (cp_int) sees the shift as well.
