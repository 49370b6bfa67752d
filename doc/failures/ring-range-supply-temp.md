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

## Attempt 1: floor cut to what start-up needs, stronger V-to-I

MNMIN is now 4 times MNMIND (4u/0.5u), and the V-to-I is 1.5 times stronger (MNINT 30u/0.5u on 2/3 square of rppd), so it sets the bottom of every band and replaces the floor's share at the top. The proportional path at v_mid alone keeps the ring running at v_int = 0.3 V. The currents into pg become 471 µA at ff, 1.26 V, 125 °C and v_int = 0.3 V, and 994 µA at ss, 1.14 V, -40 °C and v_int = 0.9 V (operating point, schematic).

| point | f_min | f_max | narrowest band | overlap | code-0 step | run |
|---|---|---|---|---|---|---|
| ff, 1.26 V, 125 °C | 428.09 MHz | 2202.0 MHz | 87.1% | 88.4% | 9.1% | build/sim_b4_ffhot, ring bench, schematic |

The slowest band still starts at v_int = 0.3 V at the cold slow point: band 15 runs at 89.5 MHz at ss, 1.14 V and -40 °C (build/sim_b3_sscold, ring bench, schematic).
