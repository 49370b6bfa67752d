# Ring stages limited by slew instead of current

## What failed

With inner inverters of 2u/1u (PMOS/NMOS, L=0.13u) behind starving devices of 16u/8u at L=0.26u, doubling the mirror ratio raised the fastest band only from 0.88 to 1.12 GHz at tt, and the tuning range of a band fell from 1.42 to 1.21 (f at v_int 0.9 V over f at 0.3 V).

## Cause

The inner inverter was weaker than the starving device. During the slow input ramp of a starved ring the inner device was only partly on, so it set the delay and the control current lost its grip. The starving PMOS drain (sp) stayed within 0.1 V of vdd through the whole edge.

## Fix

The inner inverters were widened to 6u/3u (two fingers each), so they are clearly stronger than MPS/MNS. The band range returned to about 1.5 and the fastest band reached 1.65 GHz. If you shrink the inner devices to save load, check that f(0.9)/f(0.3) stays near 1.5.
