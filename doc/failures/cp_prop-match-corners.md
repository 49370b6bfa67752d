# cp_prop: UP and DN match at ss and ff

## What failed

The UP and DN currents of cp_prop matched within 4.1 % from v_prop = 0.3 V to 0.9 V at tt (icp = 8), but missed 5 % at the corners.

| corner | UP/DN error, v_prop 0.3 V | UP/DN error, v_prop 0.9 V |
|---|---|---|
| tt, 1.2 V, 25 C | +4.1 % | -4.1 % |
| ss, 1.14 V, 125 C | +13.8 % | -13.8 % |
| ff, 1.26 V, -40 C | +3.0 % | -5.3 % |

The pump bench (benches/pump.cir) forces the output from 0.3 V to 0.9 V and takes the worst mismatch of both pumps at icp = 8 and 15. On the first cut it gave 37 % for cp_prop at ss and icp = 15, and 12.5 % for cp_int (schematic).

## Cause

At ss only 0.24 V is left above v_prop = 0.9 V for the UP source (MPU) and its switch (MPSP), and the PMOS switch alone dropped about 0.1 V. MPU left saturation and UP fell. At v_prop = 0.3 V the DN sink (MNS) ran short of Vds in the same way. At ff the DN sink ran high because the drain of the long NMOS followed v_prop.

## Attempts

1. Wider, shorter sources and sinks (MPU 128u/1u, MNS 96u/2u) with wider switches and half the current in each leg. The headroom was restored, but at ff the sinks ran in weak inversion, where the drain voltage moves the current far more, and DN rose by 17 % over the sweep (25 % mismatch at ff).
2. Moderate-inversion sizes (MNS 48u/4u). DN still rose by 13 % over the sweep at ff, because the sink's drain still followed v_prop.

## Fix

The switches are driven as cascodes. The drivers of the PMOS switches pull down to v_cp instead of vss, and those of the NMOS switches pull up to v_cn instead of vdd. Two small legs in the cell set v_cn and v_cp so that the sink's drain sits about Vth + Vov/2 above vss and the source's drain the same below vdd, whatever v_prop does. Because the drains no longer move, the sources could then be widened for a low Vdsat without the weak-inversion drift: MPU 192u/2u, MNS 96u/4u. Each leg carries half of i_prop (MPD is twice MPU), so a unit is now 4 uA, and R_p is doubled to 8 kOhm with C_p halved to 1.5 pF, which keeps I_prop R_p and the 13 MHz filter pole.

cp_int keeps its plain switches, with its PMOS copies widened to 128u/4u and its DN self-cascode to 8u/4u under 64u/2u.

The worst mismatch over 0.3 V to 0.9 V, at icp = 8 and 15 (pump bench, schematic):

| corner | cp_int | cp_prop | match_pct |
|---|---|---|---|
| tt | -3.4 % | -2.1 % | 3.4 % |
| ss | +3.9 % | +4.7 % | 4.7 % |
| ff | -4.0 % | -2.7 % | 4.0 % |

The charge of short UP and DN pulses (cp_prop-pulse-charge.md) has not been measured again with the cascode drive.

## Later

At 125 °C the match was missed again once the row ran over supply and temperature (12.7 % at ff, 1.14 V). The cascode levels now sit at the diodes' own Vgs (pump-match-supply-temperature.md).
