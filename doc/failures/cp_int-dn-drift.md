# cp_int: DN current drifts with v_int

## What failed

With a plain NMOS diode and DN sink (4u/2u, then 4u/4u), DN rose by 18 % and 11 % as v_int went from 0.3 V to 0.9 V at tt (icp = 8). UP moved by only 2 %, so the UP/DN match missed 5 % at both ends of the range.

## Cause

The sg13_lv NMOS keeps a strong DIBL term even at L = 4u, and wide devices in weak inversion are worse. Narrow long devices have a flatter curve but need about 0.4 V of Vds, which is not available at v_int = 0.3 V.

## Fix

The NMOS diode and the DN sink are self-cascodes: a lower device of 4u/4u under an upper device of 32u/1u (ng = 4) with a common gate. The lower device sits at about 0.2 V of Vds and the upper one shields it. DN now stays within 2.5 % of UP from 0.3 V to 0.9 V at tt.
