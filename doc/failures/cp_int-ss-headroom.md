# cp_int: UP and DN match at ss

## What failed

With PMOS copies of 16u/4u, 0.5u steering switches and a first DN self-cascode of 2u/4u under 8u/1u, the UP/DN error at ss (1.14 V, 125 C, icp = 8) was +12 % at v_int = 0.3 V and -9 % at v_int = 0.9 V.

## Cause

At v_int = 0.9 V only 0.24 V is left for the UP source and its switch, and the 0.5u PMOS switch took most of it, so the UP source left saturation. At 0.3 V the DN self-cascode ran short of Vds in the same way.

## Fix

The PMOS copies were widened to 32u/4u (ng = 8), the four steering switches to 1u, and the DN self-cascode to 4u/4u under 32u/1u (see cp_int-dn-drift.md). The worst error over 0.3 V to 0.9 V is now 2.5 % at tt, 3.5 % at ss and 2.7 % at ff.

## At icp = 15

The pump bench's sweep at icp = 15 (about 18 uA) found 12.5 % of UP/DN error at ss with those sizes, because the 32u/4u copies and the 4u/4u self-cascode bottom again ran out of Vds at the ends of the range. The PMOS copies are now 128u/4u, the DN self-cascode 8u/4u under 64u/2u, and the tail of the NMOS-input follower 8u/4u to keep its current. The worst error of cp_int over 0.3 V to 0.9 V at icp = 8 and 15 is 3.4 % at tt, 3.9 % at ss and 4.0 % at ff (pump bench, schematic).
