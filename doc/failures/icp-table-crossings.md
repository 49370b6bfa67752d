# ICP table: bandwidth and margin at the crossings

## What failed

The ICP table by N and band is designed from the model bench's parameters at tt, ss and ff (tools/icp_table.py on tests/cases/icp_design, CI run of da32d88) and holds 10 units or more. It meets the project's design rows at those corners: 2.79 to 4.40 MHz and 53.3° at tt, 2.80 to 4.33 MHz and 59.0° at ss, 3.23 to 4.46 MHz and 50.2° at ff, over N and both modes. The model bench at the crossings (`signoff sim benches/crossings.toml model --corner ss_cold,ff_hot_low,ss_passives_fast,ff_passives_slow -j 4`, commit 54f7320, extracted ring) gives:

| crossing | bandwidth | phase margin | ICP at N = 8 (band) | best ICP for the crossing alone, N = 6 to 10 |
|---|---|---|---|---|
| ff_hot_low (ff, 1.14 V, 125 °C, bcs) | 3.60 to 5.86 MHz | 58.2° | 12 (band 10) | 6, 8, 7, 8, 8 |
| ss_passives_fast (ss, 1.14 V, 125 °C, bcs) | 2.20 to 4.77 MHz | 44.4° (N = 9, without injection) | 10 (band 3) | 9, 9, 9, 15, 9 |
| ff_passives_slow (ff, 1.26 V, -40 °C, wcs) | 2.75 to 4.06 MHz | 56.0° | 11 (band 8) | 10 at every N |
| ss_cold (ss, 1.14 V, -40 °C, wcs) | no figure | | | |

ff_hot_low misses the specification's 5 MHz and ss_passives_fast its 45°, both outside CI, whose corners are tt, ss and ff. With 10 units at every N and band, as before the table, the same parameters give 5.47 MHz at ff_hot_low and 44.4° at ss_passives_fast, so neither crossing held before either. At ss_cold the model bench stopped in the spe bench's free run, which found no pulse in the reference cycle of trim code 24 (commit e602534); that is not looked into yet.

## Cause

The band code marks the ring's speed, and the pumps' current follows temperature, which the band does not see. Both pumps take their unit current from the constant-gm bias, whose current rises with temperature: the proportional unit is 3.03 µA at ff (-40 °C) and 6.81 µA at ff_hot_low (125 °C), the integral unit 1.03 and 1.90 µA. At N = 8 ff ends on band 12 and ff_hot_low on band 10, two bands apart, while K_p·T per unit differs by a factor of 2.2. At N = 6 both end on band 15, where ff needs at least 11 units for 50° and ff_hot_low at most 8 units for 4.5 MHz.

At ss_passives_fast and N = 9 the search ends on band 1, whose gain at the lock voltage is 667 MHz/V against 927 and 1223 MHz/V at N = 8 and 10, so K_p·T falls to 0.048 there.

## Attempts

1. The table from tt, ss and ff with no floor (commit e602534): 7 and 8 units at ss's bands. The corners met the design rows (52.3°, 56.7° and 50.2°, at most 4.46 MHz), and the crossings gave 5.86 MHz at ff_hot_low and 40.8° at ss_passives_fast. The floor of 10 units came after the loop bench at ss showed the lock point moving with the pump current (loop-closed-static.md).
2. The table from all seven points together (tt, ss, ff and the three crossings with figures; tools/icp_table.py's design on their parameters, run by hand, no floor). Where two points end on the same N and band, the joint code trades one against the other: ff falls to 48.4° (N = 6, 9 units at band 15) and ss rises to 4.74 MHz (N = 9, 14 units at band 1), both outside the design rows at the corners that CI judges, and ff_hot_low still reaches 5.09 MHz. This table was not kept.
3. The proportional pump on the bias flatter over temperature that the fourth attempt at its pulse balance tried (doc/failures/cp_prop-pulse-balance-crossings.md), estimated in the model alone: each point's proportional unit current scaled by the ratio that the pump and filter benches measured with that bias (0.99 at tt, 0.80 at ss, 1.12 at ff, 0.66 at ff_hot_low, 0.81 at ss_passives_fast), the table designed again from tt, ss and ff without a floor. The corners keep the design rows (52.9°, 54.2° and 51.5°, at most 4.15 MHz), and ff_hot_low falls to 4.23 MHz, but its margin falls to 42.8° and ss_passives_fast's to 40.1°. The integral pump's current still doubles from cold to hot, so K_I·T over (K_p·T)² rises at the hot points, and the margin follows it. This was an estimate, not a model bench run, and the bias was not kept.

## Result

The table from tt, ss and ff with its floor of 10 units was kept, since it met the design rows where CI judges them; its floor is now 7 units (icp-table-ss-bandwidth.md). No table indexed by N and band holds both ff and ff_hot_low at N = 6, and a flatter proportional current alone moves the miss from the bandwidth to the margin. The next step is a unit current for both pumps that rises less with temperature, so that K_p·T and K_I·T stay in proportion and the band marks what is left of the corner. The crossing misses stay in signoff/pending with their best figures.

## With the table as shipped

The table as shipped, with its floor at 7 units, fails two rows of the specification in the sampled loop model on block figures taken at points of supply and temperature outside CI (the pumps' pulse-mode units, K_VCO at the lock point of the band picked with v_int at v_mid, the filter from its admittances):

- bandwidth_high fails at ff and 125 °C at both supplies with injection at N = 6, and at 1.26 V without injection too; at tt, 1.26 V and 125 °C the bandwidth with injection reaches 5 MHz at N = 10. The cause is the one above.
- phase_margin fails at ss, 1.14 V and -40 °C with injection off at N = 8 to 10, worst at N = 10; N = 6 and 7 hold. The proportional pump's unit in pulse mode is much smaller there than with its output held, a far wider gap than at tt; N = 10 locks band 0 low on v_int, where K_VCO is small; and the table gives band 0 its floor of 7 units. So K_p·T is small against K_I·T. The table was designed at tt, ss (1.14 V, 125 °C) and ff (1.26 V, -40 °C), and the model bench gives no figure at this point, so no bench showed it.

No attempt has been made at either yet; both stand in signoff/pending.
