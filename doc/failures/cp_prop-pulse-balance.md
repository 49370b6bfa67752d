# cp_prop: lopsided charge in pulse mode

## What failed

With the cascoded switch drive, the held up and dn currents of cp_prop matched within 5 %, but the short pulses from the detector did not. The pump bench (benches/pump.cir, pulse run) drives both pumps from the pfd at fb - ref = -40, -20, 0, +20 and +40 ps with the outputs held at v_mid and integrates the charge of each cycle. On the first cut (run build/sim_p1 at tt, schematic, before any change to cp_prop) the proportional charge slope was 2.0 uA with fb early and 59.4 uA with fb late, against 32.0 uA held. The dn switch barely opened, and the up switch gave twice its held current.

## Cause

A cascoded switch conducts only in the last 0.1 V of its gate swing, and that last part of the swing was slow. The gates of the NMOS switches were pulled up to v_cn (0.77 V at tt) through two 1.3u PMOS in series, with their bulk at vdd, and dn_prop reached only 0.3 V inside a 200 ps reset pulse. The gates of the PMOS switches reached v_cp only at the end of the pulse. In addition, the switch to v_prop and the switch to the dump node were both off for part of each transition. MPU (192u) and MNS (96u) then charged their own drains, and that charge went to v_prop or to the dump node depending on the pulse width, which raised the slope of the longer pulses above the held current.

## Attempts

1. Wider pull-ups (4u) towards v_cn with their bulk at v_cn, and wider NAND pull-downs, in the existing gates. The dn switch now opened, but the slopes became 116 uA early and 68 uA late at tt. This was measured in a reduced deck with only the pfd, bias and both pumps, which is not kept.
2. A full-swing gate followed by a strong inverter between the rail and v_cp or v_cn for each of the four switch gates (MNUP 6u, MPDP 12u), with even gate sizes. In the pump bench this gave 53.0 and 54.7 uA at tt (3.0 %), 57.4 and 58.4 uA at ss (1.8 %), but 95.8 and 50.9 uA at ff (61 %), where the reset pulse is only about 150 ps long. These figures come from the pulse tables of runs build/sim_v5tt, build/sim_v4 (ss) and build/sim_v5ff, with the first cycle left out (schematic).
3. Long, narrow pulls towards the rails in those inverters (0.3u/0.5u to 0.3u/1u), so that the switch that turns off stays on until its partner is on. The slopes fell to about 20 uA at tt, and at ff the balance moved between 7 % and 38 % with the capacitor corner (reduced deck, not kept).

## Fix

The full-swing gates are skewed instead. A switch turns on through the fast edge of its gate and its partner turns off through the slow edge, so the source and the sink always have a path. The inverters after them have wide pulls towards v_cp and v_cn (MNUP and MNUD 7u, MPDP and MPDD 19u in a well at v_cn). The balance is sensitive to these widths. With MNUP at 8u and MPDP at 20u the pump bench gave 3.6 % at tt but 12.5 % at ss and 13.0 % at ff (runs build/sim_v16tt, build/sim_v16ss and build/sim_v16ff), and with MNUP at 7u and MPDP at 20u it gave 12.3 % at tt, 2.3 % at ss and 0.8 % at ff (runs build/sim_v22tt, build/sim_v22ss and build/sim_v22ff). A wider MPDP lowers the dn charge, most likely because each pulse then draws more charge from v_cn, which is held only by a 4 uA leg and 1 pF. The input load on the pfd outputs is 2.4u (up), 5.3u (upb), 2.5u (dn) and 2.3u (dnb) for each pump.

Pulse-mode slopes of cp_prop at icp = 8 (pump bench, schematic). The pulse run takes steps of at most 20 ps, while the runs quoted above took 10 ps, which moves a balance by about one point:

| corner | run | fb early | fb late | held | balance |
|---|---|---|---|---|---|
| tt | build/sim_finaltt | 28.51 uA | 29.57 uA | 31.97 uA | 3.6 % |
| ss | build/sim_finalss | 33.80 uA | 33.32 uA | 37.95 uA | 1.4 % |
| ff | build/sim_finalff | 27.71 uA | 25.57 uA | 29.64 uA | 8.1 % |

The pulse-mode slope is 7 % to 14 % below the held current, because part of each pulse passes before the switch is fully on. The model takes its proportional gain from the measured slope, so you must run the model bench again after this change.

Note that the balance moves by several percent for a 1u change in any of the driver widths, so it should be checked again with mismatch.

## Later change

The integral pump's own fix is in cp_int-pulse-balance.md. The pump bench's pulse run now takes steps of at most 5 ps and starts the detector from reset, which moved cp_prop's balance to 4.7 % at tt, 2.2 % at ss and 8.9 % at ff (runs build/sim_pump_tt, build/sim_pump_ss and build/sim_pump_ff, schematic).

cp_prop's charge a pulse depends on the pulses before it, because v_cn and v_cp are held by 4 uA legs and 1 pF and settle over tens of nanoseconds. At ff the pulse run found these balances for cp_prop (pump bench, schematic):

| schedule | run | cp_prop | cp_int |
|---|---|---|---|
| two settling cycles, one cycle at each offset (the bench) | build/sim_pump_ff | 8.9 % | 5.7 % |
| five settling cycles, one cycle at each offset | build/sim_settle5_ff | 16.7 % | 5.6 % |
| two settling cycles, four cycles at each offset | build/sim_cyc4_ff | 20.0 % | 5.5 % |
| each offset for one cycle between cycles at zero offset | build/sim_inter_ff | 8.6 % | 5.5 % |

At lock the offset stays near zero and each cycle differs little from the last, so the last row is the closest to the loop's use and agrees with the bench. An offset held for several cycles, as while the loop settles, gives cp_prop about twice that imbalance at ff. This is left open. Stiffer cascode levels (a larger leg current or capacitor) would be the next step.
