# cp_prop: pulse balance at the hot crossings

## What failed

`make crossings` on the circuits and the extracted ring of commit c22245f gave cp_prop's pulse balance as 12.51 % at ff_hot_low (ff, 1.14 V, 125 °C, bcs passives) and 10.48 % at ss_passives_fast (ss, 1.14 V, 125 °C, bcs passives), against the 10 % of the pump_pulse_balance row. At both the fb-early slope (dn pulses) is the larger: 57.48 against 50.71 µA at ff_hot_low and 41.58 against 37.44 µA at ss_passives_fast. At the three corners of the specification the same bench gives, with positive numbers for dn the larger (CI run of 49b04d9):

| corner | fb early | fb late | balance |
|---|---|---|---|
| tt (1.2 V, 25 °C) | 25.62 µA | 27.15 µA | -5.8 % |
| ss (1.14 V, 125 °C, wcs) | 37.07 µA | 34.38 µA | +7.5 % |
| ff (1.26 V, -40 °C, bcs) | 22.98 µA | 22.80 µA | +0.8 % |
| ss_passives_fast | 41.58 µA | 37.44 µA | +10.5 % |
| ff_hot_low | 57.48 µA | 50.71 µA | +12.5 % |

## Cause

The bias is constant-gm, so the pump current doubles from the cold to the hot corners, while the switch gates swing in the same few tens of picoseconds. The dn switch's share of a short pulse then grows with temperature faster than the up switch's. Across the five points the balance spans 18.3 points of the 20 that the row allows, so there is almost no room to centre it.

## Attempts

The first three attempts changed cells/cp_prop.sch in a scratch clone and ran the pump bench at both crossings (`signoff sim benches/crossings.toml pump`) and, where that was promising, at tt, ss and ff (`signoff sim signoff/maupil.toml pump`). The fourth changed cells/bias.sch on commit 4b612eb. All on the schematic pumps with the extracted ring.

1. Stiffer cascode levels: CCN and CCP from 26 µm to 45 µm squares (1.0 to 3.0 pF), so that a pulse moves v_cn and v_cp less. ff_hot_low 14.08 % (61.83 against 53.70 µA), ss_passives_fast 7.25 %. Both slopes rose, and the hot-corner imbalance grew.
2. As 1, with the dn switch drivers MPDP and MPDD from 18.5u to 19.5u, which lowers the dn charge. ss_passives_fast 1.60 %, ss 0.07 %, but ff_hot_low 12.53 % and ff -12.01 % (22.51 against 25.39 µA), and the pulse run at tt stopped with "Transient op failed, timestep too small". The larger cascode capacitors moved ff by 13 points and ff_hot_low by none.
3. Stronger drivers at the same ratio: MNUP and MNUD 7u to 10u, MPDP and MPDD to 26u, with the 3.0 pF capacitors, so that every switch turns fully on earlier in each pulse. ff_hot_low 23.27 %, ss_passives_fast 12.00 %, ss -4.9 %, ff -127 % (3.58 against 16.10 µA: the dn switch barely opened), and tt stopped with the same operating-point error.

4. A bias for cp_prop whose current rises less with temperature. The i_prop legs took their gate from a master of their own (MVC and MVM, repeats of MC1 and M1) instead of nbias. The master was fed by MVA (twice M3, from pgate) less MVS, a mirror of a diode MVD that MVI (also twice M3) feeds in parallel with RV, a 0.5 µm wide rppd from nvgs to vss. MVD then carries twice the constant-gm current less V_GS/RV, so the master carries V_GS/RV plus whatever of the constant-gm current MVS leaves. V_GS of the 8 µm / 1 µm diode falls with temperature, and the V_GS/RV share falls with it. Two mixes were run, each with RV set for the tt unit current of before. The integral pump, ring and injector currents did not move (i_int_unit_ua identical at every point).

   | mix | MVS | RV | ff_hot_low | ss_passives_fast |
   |---|---|---|---|---|
   | A: a quarter of the constant-gm current left | 7 µm (7/8 of MVD) | 92 µm, 48 kOhm | 8.50 % (40.60 against 37.29 µA) | 10.38 % (36.96 against 33.31 µA) |
   | B: V_GS/RV alone | 8 µm (copy of MVD) | 77 µm, 40 kOhm | 6.34 % (34.25 against 32.14 µA) | 10.16 % (35.01 against 31.62 µA) |

   Mix B was then run at tt, ss and ff. The slopes below come from `signoff sim benches/crossings.toml pump pump_dc --corner ff_hot_low,ss_passives_fast -j 3` and `signoff sim signoff/maupil.toml pump pump_dc filter --corner tt,ss,ff -j 3`, and the figures before from the table above (the crossings run again on 4b612eb gave the same 12.51 % and 10.48 %). The unit current is the proportional pump's held up and dn mean per icp unit, from the filter bench at tt, ss and ff and from the pump_dc bench at the crossings.

   | point | fb early | fb late | balance | unit current before | unit current after |
   |---|---|---|---|---|---|
   | tt | 25.41 µA | 26.93 µA | -5.8 % | 4.06 µA | 4.03 µA |
   | ss | 30.35 µA | 28.58 µA | +6.0 % | 4.87 µA | 3.91 µA |
   | ff | 26.05 µA | 25.73 µA | +1.2 % | 3.75 µA | 4.19 µA |
   | ff_hot_low | 34.25 µA | 32.14 µA | +6.3 % | 6.57 µA | 4.31 µA |
   | ss_passives_fast | 35.01 µA | 31.62 µA | +10.2 % | 6.18 µA | 5.00 µA |

   Every row of the pump, pump_dc and filter benches was met at tt, ss and ff, but pump_match only just: 4.999 % at ss, -40 °C and 1.14 V, where it was 4.24 % before. Across the twelve pump_dc points the unit current now spans 3.86 to 4.37 µA instead of 2.73 to 6.71 µA. At ss and -40 °C it rose by 48 % (2.73 to 4.03 µA), and cp_prop's sources there have no headroom left. ff_hot_low was met with almost 4 points to spare, and ss_passives_fast was missed by 0.16 points.

   To see what moves ss_passives_fast, mix B was also run with attempt 1's larger cascode capacitors (`signoff sim benches/crossings.toml pump` and `signoff sim signoff/maupil.toml pump` at single corners). With CCN and CCP of 45 µm, ss_passives_fast fell to 7.07 % but ff_hot_low rose to 12.91 % (ff 1.7 %). With 34 µm it gave 8.05 % and 11.60 % (tt -7.5 %). These runs were for the diagnosis only.

## Result

cp_prop and the bias keep the sizes of commit c22245f, and the two crossing rows stay unmet with 12.51 % and 10.48 %. The bias of attempt 4 met ff_hot_low with margin but missed ss_passives_fast by 0.16 points and left pump_match at 4.999 %, so it was not kept.

The pump current sets little of the balance at ss_passives_fast. Lowering it by 19 % (6.18 to 5.00 µA) moved ss_passives_fast by 0.32 points, while a cut of 34 % (6.57 to 4.31 µA) moved ff_hot_low by 6.2 points. At ss, with the same process, supply and temperature but wcs passives, 3.91 µA gives 6.0 %, so most of the excess at ss_passives_fast comes with the bcs passives, and the smaller cascode capacitors (CCN and CCP of cap_cmim) are the likely part. Larger capacitors fix it, but they move ff_hot_low the other way by 2 to 2.5 points for every point they take off ss_passives_fast, and the bias change does not remove that trade.

The row is not shown to be out of reach. With attempt 4 the balance across the five points spans -5.8 to +10.2 %, 16.0 of the 20 points the row allows, against 18.3 before, so a shift of 0.2 to 4.2 points towards the up side at every point would meet it. None of the knobs tried shifts the points together. You can take attempt 4's bias with CCN and CCP a little above 26 µm as the next step, but by the runs above, the sizes that keep ff_hot_low under 10 % leave ss_passives_fast within about a point of the limit, and pump_match at ss and -40 °C must first get back its headroom (a lower cold current, that is a bias that keeps part of the constant-gm share, as mix A). The bias also moves the proportional gain by about -20 % at ss and +12 % at ff, so you must run the model bench again with any such change. Note that the master current of attempt 4 is MVA's 16 µA less MVS's 8 µA at tt, so 1 % of mismatch in MVA moves it by about 2 %.
