# Loop bench: the transistor step response against the model

## What failed

In the two-run form's transistor run (17 reference cycles from a 46 ps step, schematic), the phase error fell from +44 ps through the lock point and stayed near -30 ps at tt and ff and -46 ps at ss, where the settling run's lock point was -1.5 to -2.8 ps. The model, started settled and given the same step, decays to its lock point without an undershoot, so step_error_pct was 54% at tt, 98% at ss and 60% at ff against the 20% that model_agreement allows (loop bench runs before the plant took the measured ring edge for the trim search).

## Cause

Not settled yet. The undershoot holds for the whole run, as a frequency residue of about 3 ps a cycle would under K_p·T near 0.09. The start corrects v_int by the timing run's frequency error over its measured gain, good to about 0.03%, and the injection's advance at the trim's early target enters the settling run as a fixed frequency rise, while the transistor run's own static error came out -2.5 ps (tt) to -24 ps (ff), where the pull-down advances the ring less. The model starts from its own settled state and carries neither residue.

## Fix

### Attempt one

The model was started settled with its own trim at the early target and given the same step. See above.

### Attempt two

The model now starts from the transistor run's own state. It runs with the logic's trim and the parameters that the logic's search was given, with the pulse held off in the same cycles as the transistor run, and with the ring's frequency error at the step that reproduces the transistor run's first change of phase error (`model.start_offset`, from two runs of the model since that change is linear in a small error). Both sequences are compared cycle for cycle from the first error, each from its own lock point. Before, the transistor's second error was set against the model's first. In the transistor deck, v_int was set for the injection's advance at the static error that the trim gives by the open-loop tables, rather than at the early target.

| corner | step (ps) | start offset (ppm) | step_error_pct | last error from the lock point (ps) |
|---|---|---|---|---|
| tt | 48.3 | +529 | 21.5 | -13.5 |
| ss | 46.5 | +293 | 3.5 | -13.4 |
| ff | 43.3 | +555 | 8.9 | -24.9 |

These come from the loop bench on commit 9b91ccd (schematic and model). At tt the model still falls faster in cycles 2 to 5 and ends 6 to 10 ps below the transistors.

The runs showed where the start offset comes from. With the reference held off, the loop deck's ring ran 1500 ppm (tt) and 1150 ppm (ff) faster than the timing run's rate predicted for the corrected v_int. Each reference edge also slows the ring for about 3 ns, some 2 ps a period, through the injector's shared starving bias. The timing run's rate includes that slowing, and the held-off rate does not. The transistor run's own sampling-cycle error (+8.5 ps at -17 ps from the lock point at tt, -15.4 ps at -25 ps at ff) puts the static error at lock within 2 ps of the logic's figure (26.4 ps at tt, 12.5 ps at ff), where the tables gave 38.3 and 20.7 ps.

### Attempt three

v_int is set for the advance at the logic's static error. A short start run of the transistor deck with the reference held off then gives the ring's rate there, and v_int moves again so that it matches the timing run's rate away from the reference edges, scaled by the first correction. The injector's retiming flops are preset, so the first cycle has its pulse (see loop-transistor-start.md).

A first run at tt without the preset (commit ff68305) showed that the held-off rate overcorrects. The start offset went from +529 to -348 ppm, step_error_pct fell to 15.8%, but the first cycle, still without its pulse, moved the error away from the lock point, so lock missed there. With the preset (commit 741b49c) the results are these.

| corner | step (ps) | start offset (ppm) | step_error_pct | last error from the lock point (ps) | locked |
|---|---|---|---|---|---|
| tt | 46.3 | -454 | 7.2 | +22.9 | 1 |
| ss | 47.1 | -1320 | 13.8 | +81.2 | 0 |
| ff | 46.3 | +104 | 3.9 | -5.8 | 1 |

These come from the loop bench on commit 741b49c (schematic and model). The model followed the transistors within 14% of the step at every corner. At ss, though, the held-off rate moved v_int down by 3.6 mV, the ring started 1320 ppm slow, and the error grew from +46 ps to +80 ps, so lock missed. The held-off rate overcorrects by a share that differs from corner to corner (about 0.4 of the correction at tt, 0.8 at ss, none at ff), so it was dropped again.

### Final form

The bench keeps the retiming preset and the advance at the logic's static error, sets v_int from the timing run's rate alone, and takes the first fb edge from the timing run (commit 23efc63).

| corner | step (ps) | start offset (ppm) | step_error_pct | last error from the lock point (ps) | locked |
|---|---|---|---|---|---|
| tt | 48.3 | +458 | 6.8 | -18.0 | 1 |
| ss | 46.4 | +482 | 9.2 | -17.6 | 1 |

ff was not rerun in this form. The start offset comes from the loop deck's ring running faster than the timing deck's at the same controls, which is not understood yet.

In the CI run of commit 9d3a4a9 (final form, schematic and model, with the quieter starving chain) step_error_pct was 13.0 at tt, 8.6 at ss and 5.9 at ff, with start offsets of +421, +407 and +234 ppm. The row is met at every corner. The start offset itself is still not understood.
