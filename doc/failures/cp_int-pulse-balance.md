# cp_int: lopsided charge slopes in pulse mode

## What failed

Driven by the detector, the integral pump moved more charge for each picosecond of offset with fb early than with fb late. The pump bench gave 15.2 % at tt, 10.8 % at ss and 17.9 % at ff against the 10 % of pump_pulse_balance (runs build/sim_finaltt, build/sim_finalss and build/sim_finalff of cp_prop-pulse-balance.md, and build/sim_base_tt, schematic). At tt both slopes were above the held current of 8.15 uA: 11.27 uA with fb early and 9.67 uA with fb late.

## Cause

The charge steps between the five offsets at tt were 0.22, 0.23, 0.22 and 0.17 fC (run build/sim_base_tt). Only the last step lengthens the up pulse alone, and it matches the held current. The steps that lengthen the dn pulse gave about 20 % more than the dn current.

The NMOS switches conduct only in the top 0.2 V of their gate swing, so the dump switch lets go before the v_int switch takes over. During that gap dn_sink fell by 16 mV at tt (pulse-only deck, build/x/pulse.txt, schematic). The node carries the drain of Mdn_hi, and it recovers through the 1u switch in a few hundred picoseconds, which is as long as the pulse. A longer dn pulse therefore draws more of that recovery from v_int. up_source does the same to a lesser degree.

The bench added its own error. With steps of at most 20 ps the pulse run moved a balance by up to four points against 5 ps and 2 ps steps, as the table shows for one cell version at ff (pulse-only deck, runs build/x/t5c_ff, build/x/t5c_s5_ff and build/x/t5c_s2_ff, schematic).

| largest step | cp_int | cp_prop |
|---|---|---|
| 20 ps | 7.2 % | 9.3 % |
| 5 ps | 7.0 % | 6.9 % |
| 2 ps | 7.0 % | 6.6 % |

The first version of cp_int gave 14.1 % at ff with 5 ps steps (run build/x/base_s5_ff) against 17.9 % with 20 ps. The pulse run now takes 5 ps steps.

At ff_hot_low the detector also came out of its operating point with dn high, and the first 3 ns of dn upset the dump node and cp_prop's cascode levels for several cycles (cp_prop read 61 % in run build/cross_new2). The bench now holds the detector's own enable low at the operating point and releases it at 1 ns, and it leaves out two settling cycles instead of one.

## Attempts

Attempts 1 to 3 ran in a copy of the pump bench deck that holds only the pulse run, with the outputs forced through 1 ohm (folders under build/x, schematic netlist edited for each attempt). The net charge at fb = ref is given because it sets the static offset of the integral path. It was +0.03 fC at tt before any change.

1. A make-before-break skew of the dn gating (NOR pull-ups 2u, NAND pull-downs 0.3u, NAND pull-ups 1.5u, 20 ps steps, build/x/t1_*) gave 0.4 % at tt, 3.7 % at ss and 9.1 % at ff, but the net charge at fb = ref fell to -0.24 fC at tt, about 24 ps of static offset. Skewing the up NAND too (N 1.4u, P 0.3u, build/x/t4_*) restored it and gave 3.8 %, 6.0 % and 12.4 %. Every up skew that brought the net charge back cost 2 to 3 points at ff. The wider gates also load the detector's outputs, which moved cp_prop's balance at ff from 8.0 % to 9.6 % (build/x/t5a_ff).
2. Wider steering switches with the skew of attempt 1 (2u and 4u, build/x/t3a_* and build/x/t3b_*) gave 13.3 % and 34.8 % at tt, 28.1 % and 44.9 % at ff. More gate charge reaches the source nodes.
3. Dump gates driven by an inverter from the v_int switch gates, so that the dump switch lets go only once the v_int switch is on (5 ps steps, build/x/t8_* and build/x/t9_*), gave 20.5 % at tt and ff with the first NOR and NAND sizes, and 6.7 % at tt and 8.6 % at ff with stronger ones. upb and dnb then lost their load, which moved cp_prop from 4.0 % to 7.2 % at tt.

## Fix

A 0.49 pF MIM capacitor holds up_source (to vdd) and another holds dn_sink (to vss) through the change-over, so a disturbance of the node spreads over several nanoseconds instead of the pulse. The static PMOS of the dn NOR (Mdnb_nor_pb, gate on loop_en_b) is 3u instead of 1u, so dn_from_int rises faster. Neither change loads up, upb, dn or dnb, so cp_prop sees the same detector edges. The capacitors alone gave 6.5 % at tt and 7.5 % at ff (build/x/t10_*), 1.94 pF capacitors gave 5.4 % and 6.8 % (build/x/t11_*), and the 3u PMOS alone gave 6.5 % and 7.6 % (build/x/t15_*). The held currents, the hold and the power are unchanged. i_int_unit stays at 1.0185 uA at tt.

Pulse-mode slopes at icp = 8 (pump bench, schematic, 5 ps steps, detector released from reset):

| corner | run | fb early | fb late | held | cp_int | cp_prop | net charge at fb = ref |
|---|---|---|---|---|---|---|---|
| tt | build/sim_pump_tt | 9.38 uA | 8.97 uA | 8.15 uA | 4.5 % | 4.7 % | -0.043 fC |
| ss | build/sim_pump_ss | 11.18 uA | 10.83 uA | 9.70 uA | 3.2 % | 2.2 % | -0.043 fC |
| ff | build/sim_pump_ff | 8.75 uA | 8.27 uA | 7.56 uA | 5.7 % | 8.9 % | -0.062 fC |
| ff_hot_low | build/cross_fix | 15.80 uA | 15.23 uA | 13.35 uA | 3.7 % | 0.9 % | -0.131 fC |
| ss_passives_fast | build/cross_fix2 | 14.64 uA | 14.18 uA | 12.51 uA | 3.2 % | 2.8 % | -0.075 fC |

The slopes and the held current are those of cp_int. Both slopes stay 8 to 18 % above the held current. Most of that comes from the detector, whose pulse widths change by about 22 ps for each 20 ps of offset (pulse-only deck at tt before the change, build/x/pulse.txt, schematic).
