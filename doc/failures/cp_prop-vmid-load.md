# cp_prop: v_mid carries the proportional current during acquisition

## What failed

In a stress run at icp = 15 with 8 ns up pulses every 10 ns, v_prop - v_mid settled at 0.12 V instead of the expected 0.38 V (96 uA average through R_p). Over the same run the bench v_mid rose from 0.60 V to 0.93 V, and it fell to 0.27 V in the matching run with long dn pulses.

## Cause

R_p returns v_prop to v_mid, so every net pumped charge ends up in the v_mid source. The bench v_mid is the 20k/20k divider of bias (10 kohm Thevenin), so 96 uA moves it by far more than the pump can tolerate, and v_prop then runs out of headroom near the rail. At lock the net current is close to zero and v_mid is not disturbed.

## Fix

The v_mid divider in bias (RT and RB) is now rppd at w = 2u and l = 7.7u, about 1 kohm each, so v_mid has a Thevenin resistance of about 500 ohm instead of 16 kohm. With the 6.2 pF on v_mid, the time constant falls from about 100 ns to 3 ns, and a net proportional current moves v_mid by 1/16 of what it moves v_prop through R_p (8 kohm). These are calculated from the drawn values, not measured. The divider draws about 600 uA, or 0.72 mW at 1.2 V, well inside the power budget.

A larger current is the plain way to a low impedance here. A buffer would save most of the 0.72 mW, but it needs its own stability check against the 6.2 pF and the pumps' pulse currents.
