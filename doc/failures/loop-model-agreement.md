# Loop bench: the transistor step response against the model

## What failed

In the two-run form's transistor run (17 reference cycles from a 46 ps step, schematic), the phase error fell from +44 ps through the lock point and stayed near -30 ps at tt and ff and -46 ps at ss, where the settling run's lock point was -1.5 to -2.8 ps. The model, started settled and given the same step, decays to its lock point without an undershoot, so step_error_pct was 54% at tt, 98% at ss and 60% at ff against the 20% that model_agreement allows (loop bench runs before the plant took the measured ring edge for the trim search).

## Cause

Not settled yet. The undershoot holds for the whole run, as a frequency residue of about 3 ps a cycle would under K_p·T near 0.09. The start corrects v_int by the timing run's frequency error over its measured gain, good to about 0.03%, and the injection's advance at the trim's early target enters the settling run as a fixed frequency rise, while the transistor run's own static error came out -2.5 ps (tt) to -24 ps (ff), where the pull-down advances the ring less. The model starts from its own settled state and carries neither residue.

## Fix

Open. The next step is to start the model from the transistor run's own state (its first errors give the frequency residue) and to settle the behavioural run with the correction at the static error that the trim gives rather than at the early target.
