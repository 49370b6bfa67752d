# cp_prop: UP and DN match at ss and ff

## What failed

The UP and DN currents of cp_prop match within 4.1 % from v_prop = 0.3 V to 0.9 V at tt (icp = 8). The same sweep misses 5 % at the corners.

| corner | UP/DN error, v_prop 0.3 V | UP/DN error, v_prop 0.9 V |
|---|---|---|
| tt, 1.2 V, 25 C | +4.1 % | -4.1 % |
| ss, 1.14 V, 125 C | +13.8 % | -13.8 % |
| ff, 1.26 V, -40 C | +3.0 % | -5.3 % |

## Cause

At ss only 0.24 V is left above v_prop = 0.9 V for the UP source (MPU) and its switch (MPSP), and the PMOS switch alone drops about 0.1 V. MPU leaves saturation and UP falls. At v_prop = 0.3 V the DN sink (MNS) is pushed to the edge of saturation in the same way. At ff the DN sink runs 2.6 % high at mid-rail because the long NMOS still has a strong DIBL term, so the error is no longer centered.

## Fix

None in the first cut, which is held to tt. For the corners, the switches can be driven as cascodes (gate on-level at a bias instead of the rail) so that the source drain voltages no longer follow v_prop. Wider switches help less and cost switch gate charge.
