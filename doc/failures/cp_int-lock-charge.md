# cp_int: net charge at lock

## What failed

With equal NAND sizes on the up and dn gating (N 0.5u, P 0.5u), the net charge per reference cycle at lock (up and dn both high for 200 ps) was -0.01 fC at v_int = 0.3 V and -0.23 fC at 0.9 V. At icp = 8 that is a static phase offset of up to 26 ps.

## Cause

The PMOS switch conducts only while its gate is below about 0.2 V, and the NMOS switch only above about 1.0 V, so each switch opens late and closes early by a different amount. On top of that, the switch channels draw their charge from v_int when they open, which gives a slope against v_int (PMOS channel charge grows with v_int, NMOS channel charge shrinks).

## Fix

The series NMOS of the up NAND was widened to 0.7u so that the v_int switch of the UP side opens earlier. The net charge at lock is now +0.15 fC at 0.3 V, within 0.04 fC from 0.4 V to 0.7 V, and -0.18 fC at 0.9 V. The slope is left as it is, because a smaller switch costs UP headroom at ss.
