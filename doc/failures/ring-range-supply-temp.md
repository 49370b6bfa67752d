# Ring range over supply and temperature

## What failed

With the range rows run at -40 and 125 °C and at 1.14 and 1.26 V at every corner, the ring of commit 8a60308 gave f_min 696.0 MHz at ff, 1.26 V and 125 °C, against 600 MHz (range_low) and 522 MHz (range_margin_low), and f_max 1123.9 MHz at ss, 1.14 V and -40 °C, against the 1150 MHz of range_margin_high (ring bench, schematic). The same runs on this machine (`signoff sim signoff/maupil.toml ring --corner ff --at vdd=1.26 --at temp=125`, and ss at 1.14 V and -40 °C) gave 696.03 MHz and 1123.9 MHz again.

## Cause

The floor current (MNMIN, 20 times MNMIND, copied from i_min) carried most of pg's current at the bottom of every band, and it follows the constant-gm bias up at the fast and hot end. An operating point of the bias and the ring (schematic, v_prop at v_mid) gives these currents into pg:

| point | v_int | floor | V-to-I (MNINT) | proportional path | pg total |
|---|---|---|---|---|---|
| ff, 1.26 V, 125 °C | 0.3 V | 669 µA | 82 µA | 199 µA | 950 µA |
| ss, 1.14 V, -40 °C | 0.9 V | 247 µA | 603 µA | 61 µA | 911 µA |
| tt, 1.2 V, 25 °C | 0.3 V | 401 µA | 18 µA | 128 µA | 547 µA |

So the bottom of the range rose with the floor at ff and 125 °C, while at ss and -40 °C the V-to-I alone could not lift the top.

## Attempt 1: floor cut to four units, stronger V-to-I (commit 3aed192)

MNMIN became 4 times MNMIND (4u/0.5u) and the V-to-I 1.5 times stronger (MNINT 30u/0.5u on 2/3 square of rppd), so it sets the bottom of every band and replaces the floor's share at the top. The proportional path at v_mid alone keeps the ring running at v_int = 0.3 V. The currents into pg became 471 µA at ff, 1.26 V, 125 °C and v_int = 0.3 V, and 994 µA at ss, 1.14 V, -40 °C and v_int = 0.9 V (operating point, schematic).

| point | f_min | f_max | narrowest band | overlap | code-0 step | run |
|---|---|---|---|---|---|---|
| ff, 1.26 V, 125 °C | 428.09 MHz | 2202.0 MHz | 87.1% | 88.4% | 9.1% | build/sim_b4_ffhot |
| ss, 1.14 V, -40 °C | 89.92 MHz | 1164.8 MHz | 327.6% | 96.3% | 11.5% | build/sim_b6_sscold |

Both are ring bench runs on the schematic. Every range row was met at both points, but the model bench at tt on this ring gave bw_max_mhz 5.44 against 5 (build/sim_m2_tt, model). Without the floor the current at lock fell from 815 to 662 µA at tt, so the band that N = 8 picks moved from 7 to 4, and K_int (1596 MHz/V) and K_p·T (0.15) both rose with the gain per unit current.

## Attempt 2: larger starving chain, floor of six units, weaker proportional path

For the jitter row, the PMOS side of the starving chain (MPD, MPN and the three heads) got three times the length and width, and the n_starve branch three times pg's current (doc/failures/jitter-bias-noise.md). MNPROP went to 7u/0.5u on 4 squares (0.7 of its gain), and the floor to 6 units to keep the current at lock. The larger heads made the ring about 20% faster at the same current, so the bottom rose again: f_min 528.04 MHz at ff, 1.26 V and 125 °C against the 522 MHz of range_margin_low, with f_max 2674.8 MHz (build/sim_c1_ffhot, ring bench, schematic). range_low (600 MHz) was met. The model at tt gave 2.83 to 4.12 MHz and 49.5° (build/sim_c1_tt, model).

## Attempt 3: floor of three units (commit a82891d)

With the floor at 3 units (3u/0.5u) and everything else as in attempt 2, every ring row holds at both worst points:

| point | f_min | f_max | narrowest band | overlap | code-0 step | CPU s | run |
|---|---|---|---|---|---|---|---|
| ff, 1.26 V, 125 °C | 433.56 MHz | 2660.8 MHz | 66.1% | 82.7% | 9.3% | 77.6 | build/sim_c3_ffhot |
| ss, 1.14 V, -40 °C | 75.59 MHz | 1323.7 MHz | 389.1% | 96.1% | 12.8% | 158.3 | build/sim_c3_sscold |

The slowest band still starts at v_int = 0.3 V at the cold slow point (band 15 at 75.6 MHz). The top at ss, 1.14 V and -40 °C is 15% above 1150 MHz, which leaves room for the 8 fF a node that extraction is expected to add.

The ring bench at all 12 points on this ring (`signoff sim signoff/maupil.toml ring --corner CORNER --at vdd=V --at temp=T`, schematic, runs in build/sim_f_* and build/sim_c3_*):

| corner | temp | vdd | f_min | f_max | narrowest band | overlap | code-0 step | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | -40 °C | 1.14 V | 128.99 MHz | 1741.7 MHz | 267.7% | 94.3% | 11.4% | 106.6 |
| tt | -40 °C | 1.26 V | 154.60 MHz | 2127.5 MHz | 245.3% | 93.5% | 11.6% | 83.2 |
| tt | 125 °C | 1.14 V | 255.87 MHz | 1724.3 MHz | 86.0% | 85.4% | 10.8% | 67.0 |
| tt | 125 °C | 1.26 V | 277.53 MHz | 2048.7 MHz | 89.3% | 85.5% | 10.6% | 70.2 |
| ss | -40 °C | 1.14 V | 75.59 MHz | 1323.7 MHz | 389.1% | 96.1% | 12.8% | 158.3 |
| ss | -40 °C | 1.26 V | 96.42 MHz | 1630.8 MHz | 340.1% | 95.1% | 12.6% | 96.8 |
| ss | 125 °C | 1.14 V | 157.51 MHz | 1297.8 MHz | 122.6% | 88.8% | 12.0% | 73.1 |
| ss | 125 °C | 1.26 V | 176.24 MHz | 1564.3 MHz | 123.6% | 88.5% | 12.0% | 134.4 |
| ff | -40 °C | 1.14 V | 225.67 MHz | 2311.4 MHz | 180.4% | 92.6% | 10.6% | 79.1 |
| ff | -40 °C | 1.26 V | 255.60 MHz | 2790.9 MHz | 172.0% | 91.8% | 10.2% | 75.6 |
| ff | 125 °C | 1.14 V | 408.49 MHz | 2273.5 MHz | 62.3% | 82.2% | 9.7% | 67.9 |
| ff | 125 °C | 1.26 V | 433.56 MHz | 2660.8 MHz | 66.1% | 82.7% | 9.3% | 77.6 |

Every ring row holds at every point. This ring misses phase_margin at ff on the model bench (doc/failures/ring-loop-gain.md).

## Attempt 4: RINT at 0.8 square, floor of five units (commit f059d09)

The model's phase margin at ff fell below 45° on attempt 3, so the V-to-I's transconductance was lowered by a tenth (RINT from 2/3 to 0.8 square) and the floor raised to 5 units to hold the current at lock (doc/failures/ring-loop-gain.md). The range rows hold at every point on this ring (ring bench, schematic, runs in build/sim_g_* and build/sim_h_*):

| corner | temp | vdd | f_min | f_max | narrowest band | overlap | code-0 step | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | -40 °C | 1.14 V | 156.12 MHz | 1710.0 MHz | 206.4% | 93.3% | 11.5% | 145.4 |
| tt | -40 °C | 1.26 V | 184.27 MHz | 2079.0 MHz | 193.0% | 92.1% | 11.4% | 82.3 |
| tt | 125 °C | 1.14 V | 298.23 MHz | 1713.8 MHz | 66.6% | 82.0% | 10.8% | 74.0 |
| tt | 125 °C | 1.26 V | 323.37 MHz | 2033.7 MHz | 70.6% | 82.2% | 10.7% | 70.1 |
| ss | -40 °C | 1.14 V | 95.67 MHz | 1295.9 MHz | 282.0% | 94.6% | 12.8% | 154.1 |
| ss | -40 °C | 1.26 V | 118.49 MHz | 1588.1 MHz | 256.7% | 93.9% | 12.6% | 83.5 |
| ss | 125 °C | 1.14 V | 189.90 MHz | 1289.0 MHz | 90.9% | 85.6% | 11.9% | 69.1 |
| ss | 125 °C | 1.26 V | 212.02 MHz | 1552.0 MHz | 93.8% | 85.6% | 11.8% | 71.8 |
| ff | -40 °C | 1.14 V | 262.73 MHz | 2274.0 MHz | 146.2% | 91.4% | 10.5% | 77.7 |
| ff | -40 °C | 1.26 V | 295.87 MHz | 2735.2 MHz | 141.9% | 90.4% | 10.1% | 72.7 |
| ff | 125 °C | 1.14 V | 460.75 MHz | 2261.2 MHz | 50.2% | 79.0% | 9.5% | 66.3 |
| ff | 125 °C | 1.26 V | 494.16 MHz | 2644.3 MHz | 53.5% | 79.1% | 9.2% | 77.4 |

The bottom at ff, 1.26 V and 125 °C is 5% inside range_margin_low, and the top at ss, 1.14 V and -40 °C 12.7% above range_margin_high. Band 15 still starts at v_int = 0.3 V at the cold slow points (95.7 MHz at ss, 1.14 V, -40 °C). The bench took 87 CPU seconds a point on average, 66 to 154.
