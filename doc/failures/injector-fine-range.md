# Injector: fine range shorter than a coarse step

## What failed

The 31 fine steps must span more than every coarse step, or a ring edge can fall between the top fine code of one coarse unit and the first code of the next. The model bench at ff gave fine bits of 7.2 ps, 223 ps in all, against coarse steps of 219 to 247 ps. The same injector in a testbench of the injector and bias alone at ss, -40 °C and 1.14 V gave a fine range of 405 ps against coarse steps of 435 to 449 ps, a ratio of 0.89 (schematic, commit f88e2ca).

## Cause

The fine units were loaded on a plain inverter, so the fine step followed the speed of the process (7.1 ps at ff, 10.6 ps at tt and 15.8 ps at ss in the spe bench of commit f88e2ca), while the coarse step followed the bias current that starves the ramp.

## Fix

The fine units now hang on the coarse ramp, so both banks share one current and one trip point, and their ratio is set by the capacitors. Each fine unit is switched on the ramp's side by an NMOS whose gate is at vdd, and that switch only has vdd less the trip voltage to work with. With the comparator tripping near vdd/2 the units fell behind the ramp at ss, cold and low supply, so the comparator was skewed to trip near 0.45 V.

The attempts below were run in a testbench of the injector and bias alone, with x0 and x1 held, each code held for two reference cycles and read in the second (build/bed, not kept, schematic). The ratio is the least fine range over the largest coarse step of the codes run.

| attempt | change | tt | ss, -40 °C, 1.14 V |
|---|---|---|---|
| 1 | fine units on the ramp with 0.3 um switches, 7.2 um coarse units, trip near vdd/2 | 1.20 (fine range 327 ps at coarse code 0, 388 ps at 7) | not run |
| 1 | the same with 0.6 um switches, 7.45 um coarse units, 22 mirror units | 1.36 | 1.06 |
| 2 | comparator at 0.4/2 um (trip near 0.45 V), 0.6 um switches, 16 mirror units | 1.51 | 1.20 |
| 2 | the same with 1.0 um switches | 1.74 | 1.41 |
| 2 | 0.8 um switches, 7.9 um coarse units, 18 mirror units | 1.47 | 1.17 (1.34 at ss) |
| 3 | 0.8 um switches, 7.7 um coarse units, 18 mirror units (commit 2e76372 on f88e2ca, since rebased as eb4d6ec) | 1.58 | 1.28 |

A wider switch both cuts the lag and adds its channel and junction to the unit, so the ratio at tt rises faster than the ratio at ss, cold and low supply. The unit's worth also grows a little with the number of units switched in, because the ramp is then slower (9.4 ps for code 1 and 12.6 ps a unit for code 16 at tt, attempt 3), so the spe bench's table interpolates the measured counts.

The model bench's figure (fine_coarse_ratio_min) on the committed circuit, on the ring of commit 79fc92f beneath it, is given below (`signoff sim signoff/maupil.toml model --corner X`, commit 5241f0d, schematic). Every coarse code and the fine range at coarse codes 0 and 7 are run, each in the first cycle after it is taken.

| point | figure | coarse steps | fine range at coarse code 0 and 7 |
|---|---|---|---|
| tt | 1.621 | 241.7 to 247.5 ps | 401.2 and 411.7 ps |
| ss | 1.477 | 296.2 to 317.7 ps | 492.0 and 469.1 ps |
| ff | 1.553 | 196.9 to 222.6 ps | 345.8 and 391.2 ps |

## Over supply and temperature

The model bench ran at the four points of ss and ff outside CI (`signoff sim signoff/maupil.toml model --corner ss --at vdd=1.14,1.26 --at temp=-40,125`, and the same for ff, commit 5241f0d, schematic). The ss corner is 125 °C and 1.14 V and the ff corner -40 °C and 1.26 V, so two points repeat the corners' own runs. At ss and -40 °C the model bench stopped before its injector run, in decks of other blocks: at 1.14 V the pump run found a singular matrix at a bias device (xbias.xmrc), and at 1.26 V the detector run found no operating point. The testbench of the injector and bias alone (above) gives those two points instead, with every coarse code and codes 31 and 255 run.

| point | figure | run |
|---|---|---|
| ss, 125 °C, 1.14 V | 1.477 | model bench |
| ss, 125 °C, 1.26 V | 1.537 | model bench |
| ss, -40 °C, 1.14 V | 1.281 (coarse steps 438 to 456 ps, fine range 584 ps at coarse code 0 and 693 ps at 7) | injector and bias alone (build/bed, not kept, netlist of 5241f0d) |
| ss, -40 °C, 1.26 V | 1.339 (coarse steps 384 to 433 ps, fine range 580 ps at coarse code 0 and 692 ps at 7) | injector and bias alone (build/bed, not kept, netlist of 5241f0d) |
| ff, -40 °C, 1.14 V | 1.603 | model bench |
| ff, -40 °C, 1.26 V | 1.553 | model bench |
| ff, 125 °C, 1.14 V | 1.665 | model bench |
| ff, 125 °C, 1.26 V | 1.712 | model bench |

The row is met at every point run. The least ratio is at ss and -40 °C, where the fine switches have least drive and the fine range at coarse code 0 is the shortest.
