# cp_int: UP and DN match at ss

## What failed

With PMOS copies of 16u/4u, 0.5u steering switches and a first DN self-cascode of 2u/4u under 8u/1u, the UP/DN error at ss (1.14 V, 125 C, icp = 8) was +12 % at v_int = 0.3 V and -9 % at v_int = 0.9 V.

## Cause

At v_int = 0.9 V only 0.24 V is left for the UP source and its switch, and the 0.5u PMOS switch took most of it, so the UP source left saturation. At 0.3 V the DN self-cascode ran short of Vds in the same way.

## Fix

The PMOS copies were widened to 32u/4u (ng = 8), the four steering switches to 1u, and the DN self-cascode to 4u/4u under 32u/1u (see cp_int-dn-drift.md). The worst error over 0.3 V to 0.9 V is now 2.5 % at tt, 3.5 % at ss and 2.7 % at ff.
