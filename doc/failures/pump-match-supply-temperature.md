# Pump match over supply and temperature

## What failed

The pump_match row (at most 5 %) now runs on the DC match bench (benches/pump_dc.cir) at -40 and 125 °C and at 1.14 and 1.26 V at every corner. On the pumps of commit e29123b it was missed at 125 °C at tt and ff (pump_dc bench, schematic, runs build/dc_tt0 and build/dc_ff0):

| point | cp_int | cp_prop |
|---|---|---|
| ff, 1.14 V, 125 °C | +6.6 % (icp 15) | +12.7 % (icp 15) |
| ff, 1.26 V, 125 °C | +6.1 % | +12.5 % |
| tt, 1.14 V, 125 °C | +4.9 % | +8.0 % |
| ss, 1.14 V, 125 °C | +3.9 % | +4.7 % |

The other eight points were within 4.3 %.

## Cause

The constant-gm bias raises the pump currents with temperature. A unit of cp_int is 0.69 µA at ss and -40 °C and 1.67 µA at ff and 125 °C, so icp = 15 asks for up to 25 µA from cp_int and 97 µA a leg from cp_prop, from 1.14 V with the output at 0.3 or 0.9 V. In cp_int the DN self-cascode (8u/4u under 64u/2u) ran out of Vds at v_int = 0.3 V. In cp_prop the DN sink MNS sat at 0.14 to 0.19 V while its diode MND sat at 0.28 V, so DN was 5 % below UP even at mid-range and fell further at 0.3 V, and the UP source lost current at 0.9 V.

## Fix in cp_int

The self-cascode is 32u/4u under 256u/2u, the UP switches are 2u, Mref's drain is lifted by a 4u/1u NMOS diode and Mref is 2.5 % narrower than Mup (commit cc18ada). The worst match of cp_int over the twelve points is given in the table at the end.

## Attempts in cp_prop

1. MND and MNS at 192u/4u, with MNT and MNCP doubled so that their currents stay 1/8 of the leg. At ff, 1.14 V and 125 °C, icp 15, the match went to -6.6 % (DN and UP within 0.3 % at mid-range, DN 5 % low at 0.3 V, UP 5 % low at 0.9 V). Hand-edited netlist of commit e29123b in build/scratch, deck benches/pump_dc.cir, schematic.
2. As 1, with MNCL and MPCL at 1/8 of their mirror's W/L, so that dn_src and up_src sit at the diodes' own Vgs, MPR 3 % narrower than MPU and the steering switches MPSP and MPSD at 9u. The match was within 4.0 % at all twelve points and within 3.9 % at both passive crossings (hand-edited netlists in build/scratch, schematic). The pump bench's pulse balance of cp_prop at ff was 19.4 % against 10 % (run build/sim_ff1, netlists of that change before commit).
3. As 2 with the switches back at 6u. The match was -5.0 % at ff, 1.14 V, 125 °C and -5.4 % at ss_passives_fast (hand-edited netlists in build/scratch), so the wider switches bought about one point at 0.9 V. The pulse balance at ff was 27.0 % (run build/sim_ff2, commit 168328c). The DN pulses delivered 16.5 µA against 26.2 µA before the change, most likely because the NMOS switch gates now swing to a v_cn about 0.1 V higher.

cp_prop was then returned to its sizes before attempt 1 (commit 70e1757), which keep the pulse balance (8.7 % at ff, run build/sim_ff3).

4. From those sizes, only the cascode levels are retargeted: MNCL at 12u/4u and MPCL at 24u/2u (1/8 of the W/L of MNS and MPU at 1/8 of their current, so dn_src and up_src sit at the diodes' own Vgs), and MPR 3 % narrower than MPU. The pulse balance of cp_prop was 10.2 % at tt and 3.7 % at ff (runs build/sim_tt4 and build/sim_ff4, netlists of that change before commit). With the NMOS switch drivers MPDP and MPDD narrowed from 19u to 18u, because the higher v_cn gives them more drive, it is 2.2 % at tt, 9.2 % at ss and 4.5 % at ff (runs build/sim_tt5, build/sim_ss5 and build/sim_ff5), and the match is met at every point (table below). The balance at ss was close to its 10 %, and at the ss_passives_fast crossing it was 14.4 % (run build/cross_pump5). At 18.5u the drivers give the balances below (commit 332c173).

| corner | run | cp_prop | cp_int | hold |
|---|---|---|---|---|
| tt | build/sim_tt6 | 5.8 % | 1.2 % | 0.010 mV |
| ss | build/sim_ss6 | 7.5 % | 1.1 % | 0.010 mV |
| ff | build/sim_ff6 | 0.8 % | 0.1 % | 0.014 mV |
| ss_passives_fast | build/cross_pump6 | 10.5 % | 0.9 % | 0.012 mV |

The ss_passives_fast crossing misses the 10 % of pump_pulse_balance by 0.5 point, with DN pulses the larger. It is outside CI and is left open.

## Result

Worst match of each pump over icp = 8 and 15 and v = 0.3 to 0.9 V (pump_dc bench, schematic, runs build/dc_final7 and build/cross_dc7, commit 332c173):

| point | cp_int | cp_prop | match_pct |
|---|---|---|---|
| tt, 1.14 V, -40 °C | +3.0 % | -3.8 % | 3.75 |
| tt, 1.26 V, -40 °C | +2.9 % | +3.3 % | 3.32 |
| tt, 1.14 V, 125 °C | +2.8 % | +3.8 % | 3.85 |
| tt, 1.26 V, 125 °C | +2.6 % | +3.8 % | 3.82 |
| ss, 1.14 V, -40 °C | +3.6 % | +4.2 % | 4.24 |
| ss, 1.26 V, -40 °C | +3.3 % | +4.3 % | 4.31 |
| ss, 1.14 V, 125 °C | +3.1 % | +3.9 % | 3.91 |
| ss, 1.26 V, 125 °C | +2.9 % | +3.9 % | 3.89 |
| ff, 1.14 V, -40 °C | +2.6 % | -3.8 % | 3.76 |
| ff, 1.26 V, -40 °C | +2.5 % | -2.8 % | 2.76 |
| ff, 1.14 V, 125 °C | -3.1 % | -4.4 % | 4.35 |
| ff, 1.26 V, 125 °C | -2.8 % | +4.3 % | 4.27 |
| ss_passives_fast (ss, 1.14 V, 125 °C, bcs) | +3.8 % | +4.95 % | 4.95 |
| ff_passives_slow (ff, 1.26 V, -40 °C, wcs) | +2.3 % | -2.9 % | 2.91 |

The margin is thin at ss_passives_fast, where cp_prop carries 93 uA a leg at icp 15 and UP loses 5 % at v_prop 0.9 V. A pump bias that rises less with temperature would widen it, but it moves the loop's gains.
