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

Each attempt changed cells/cp_prop.sch in a scratch clone and ran the pump bench at both crossings (`signoff sim benches/crossings.toml pump`) and, where that was promising, at tt, ss and ff (`signoff sim signoff/maupil.toml pump`). All on the schematic pumps with the extracted ring.

1. Stiffer cascode levels: CCN and CCP from 26 µm to 45 µm squares (1.0 to 3.0 pF), so that a pulse moves v_cn and v_cp less. ff_hot_low 14.08 % (61.83 against 53.70 µA), ss_passives_fast 7.25 %. Both slopes rose, and the hot-corner imbalance grew.
2. As 1, with the dn switch drivers MPDP and MPDD from 18.5u to 19.5u, which lowers the dn charge. ss_passives_fast 1.60 %, ss 0.07 %, but ff_hot_low 12.53 % and ff -12.01 % (22.51 against 25.39 µA), and the pulse run at tt stopped with "Transient op failed, timestep too small". The larger cascode capacitors moved ff by 13 points and ff_hot_low by none.
3. Stronger drivers at the same ratio: MNUP and MNUD 7u to 10u, MPDP and MPDD to 26u, with the 3.0 pF capacitors, so that every switch turns fully on earlier in each pulse. ff_hot_low 23.27 %, ss_passives_fast 12.00 %, ss -4.9 %, ff -127 % (3.58 against 16.10 µA: the dn switch barely opened), and tt stopped with the same operating-point error.

## Result

cp_prop keeps the sizes of commit c22245f. Every change tried moved the cold and typical corners further than the hot ones: in attempt 2, ff moved by 12.8 points and ff_hot_low by none, and the step from 18u to 18.5u recorded in the pump match note moved ss_passives_fast by 3.9 points, ff by 3.7 and ss by 1.7, with tt at 5.8 % afterwards. ff_hot_low needs 2.5 points while tt has 4.2 to spare and ff 9.2. The two crossing rows stay unmet with their best figures, 12.51 % and 10.48 %, from the design as it is. The next step would be a pump bias whose current rises less with temperature, which moves every loop gain and the model's fit.
