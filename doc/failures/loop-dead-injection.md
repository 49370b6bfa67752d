# Loop: the transistor check passes with the pulse off the switch

## What failed

The loop bench's transistor check asks for 8 output cycles in every reference cycle, a first correction towards the lock point and a last error no larger than the first. The pumps alone give all three. With the ring's pull-down switch held off while the injector still cuts its pulse (tests/faults/pulse_off_switch.patch, applied to a copy), the loop bench at tt still gave locked = 1, with the step falling from 61.2 to 15.5 ps over 10 cycles, a spur of -62.85 dBc and 5.516 mW (transistor runs of the loop bench on the patched copy of commit f001091, with the block, settling and timing runs of the unpatched run at tt, which the patch does not reach, extracted ring).

## Cause

No figure of the lock check depends on the pulse reaching the switch, because the step's decay comes from the proportional path as well. The model comparison fitted a start offset of -357 ppm, which took up most of the missing correction, and step_error_pct came out at 21.91%, over its 20% row by less than 2%.

## Fix

The loop run now starts settled and holds two sampling cycles, and pulse_correction_ps measures the pulse's own correction in them. In a sampling cycle the switch is held off, so the ring misses the advance that the pulse gives, and fb minus ref steps later by that advance. The figure is that step less the step across the cycle before, so a ring that drifts alike in every cycle, as one without a working pulse does, gives zero. Its row (pulse_correction, at least 2 ps at every corner) takes the least correction that the measured injection curves give within the static error's ±40 ps, 2.0 ps at tt at -38 ps (2.7 ps at ss, 2.5 ps at ff).

| run | pulse correction at cycles 1 and 17 | pulse_correction_ps | injection curve at the static error |
|---|---|---|---|
| tt, pulse on the switch | 5.16 and 5.05 ps | 5.10 | 4.18 ps at -6.1 ps |
| tt, pulse off the switch | 1.65 and 0.22 ps | 0.94 | 4.86 ps at 2.7 ps |

The first run is the loop bench at tt on commit f001091, the second its transistor runs on the patched copy as above, both on the extracted ring. With the pulse off, fb minus ref still rises by 2.1 ps across the first sampling cycle and keeps rising by about 1 ps a cycle for five more. The start run's single cycle reads the ring's drift while the ring and v_prop are still leaving their operating point, so the loop run drifts for its first cycles, and this drift, not the pulse, gives the 1.65 ps. The row's margin over the fault is therefore 1.06 ps. A longer start run, read after v_prop has settled, would give a cleaner figure and is not built.

The fault runs the whole loop bench at every corner (about 1900 to 2300 CPU seconds each on the shared machine), so it is not a [[fault]] of signoff/maupil.toml. Run it by hand on a copy with the patch applied.
