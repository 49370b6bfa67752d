# ICP table: bandwidth and margin at the crossings

## What failed

The ICP table by N and band, designed from the model bench's parameters at tt, ss and ff (tools/icp_table.py on tests/cases/icp_design, CI run of da32d88), meets the project's design rows at those corners: 2.63 to 4.01 MHz and 52.3° at tt, 2.31 to 3.30 MHz and 56.7° at ss, 3.23 to 4.46 MHz and 50.2° at ff, over N and both modes. The model bench at the crossings (`signoff sim benches/crossings.toml model --corner ss_cold,ff_hot_low,ss_passives_fast,ff_passives_slow -j 4`, commit e602534, extracted ring) gives:

| crossing | bandwidth | phase margin | ICP at N = 8 (band) | best ICP for the crossing alone, N = 6 to 10 |
|---|---|---|---|---|
| ff_hot_low (ff, 1.14 V, 125 °C, bcs) | 3.60 to 5.86 MHz | 58.2° | 12 (band 10) | 6, 8, 7, 8, 8 |
| ss_passives_fast (ss, 1.14 V, 125 °C, bcs) | 1.89 to 4.17 MHz | 40.8° (N = 9, without injection) | 8 (band 3) | 9, 9, 9, 15, 9 |
| ff_passives_slow (ff, 1.26 V, -40 °C, wcs) | 2.59 to 4.06 MHz | 55.2° | 11 (band 8) | 10 at every N |

ff_hot_low passes the specification's 5 MHz and ss_passives_fast its 45°. With 10 units at every N and band, as before the table, the same parameters give 5.47 MHz at ff_hot_low and 44.4° at ss_passives_fast, so neither crossing held before either.

## Cause

The band code marks the ring's speed, and the pumps' current follows temperature, which the band does not see. Both pumps take their unit current from the constant-gm bias, whose current rises with temperature: the proportional unit is 3.03 µA at ff (-40 °C) and 6.81 µA at ff_hot_low (125 °C), the integral unit 1.03 and 1.90 µA. At N = 8 ff ends on band 12 and ff_hot_low on band 10, two bands apart, while K_p·T per unit differs by a factor of 2.2. At N = 6 both end on band 15, where ff needs at least 11 units for 50° and ff_hot_low at most 8 units for 4.5 MHz.

At ss_passives_fast and N = 9 the search ends on band 1, whose gain at the lock voltage is 667 MHz/V against 927 and 1223 MHz/V at N = 8 and 10, so K_p·T falls to 0.048 there.

## Attempts

1. The table from tt, ss and ff alone, as above.
2. The table from all seven points together (tt, ss, ff and the three crossings above; tools/icp_table.py's design on their parameters, run by hand). Where two points end on the same N and band, the joint code trades one against the other: ff falls to 48.4° (N = 6, 9 units at band 15) and ss rises to 4.74 MHz (N = 9, 14 units at band 1), both outside the design rows at the corners that CI judges, and ff_hot_low still reaches 5.09 MHz. This table was not kept.

## Result

The table from tt, ss and ff is kept, since it meets the design rows where CI judges them. No table indexed by N and band holds both ff and ff_hot_low at N = 6, so the crossings need pump currents that rise less with temperature.
