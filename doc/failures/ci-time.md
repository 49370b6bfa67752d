# CI time: the sign-off of signoff/maupil.toml runs far past 40 minutes

## What failed

`.ci/run` on a clean clone of commit d3cc256 took 1:21:01 of wall time, 27,932 s of user time and 159 s of system time (`/usr/bin/time -v`, empty HOME, 8 cores), and ended SIGNOFF FAIL, although the model bench and the loop bench, which calls the model bench's block runs, failed within seconds at every corner on a deck error (fixed in commit b73b56e). The project's own CI of the next commit did not finish within its 7200 s. The specification part of `signoff run` took 3851 s and its faults 903 s. Summed run times of that CI run, by bench (the seconds between each run's command and its log's last write, every run sharing the 8 cores):

| bench | runs | seconds in all |
|---|---|---|
| spe | 19 (tt, ss, ff and 16 mismatch samples at tt) | 10,971 |
| duty | 19 | 8,860 |
| ring | 12 | 4,190 |
| injection | 3 | 1,556 |
| pump | 3 | 1,081 |
| flow | 1 | 853 |
| logic | 1 | 505 |
| pump_dc | 12 | 482 |
| bringup | 3 | 121 |

One mismatch sample (12 at tt) took 930 s in the spe bench and had not finished after signoff's 30 minutes in the duty bench: its tuning runs took 363 and 845 CPU seconds, where the nominal runs take 44 and 124.

## Measured cost of each bench

`signoff sim signoff/maupil.toml BENCH --corner tt --samples 0` on commit b73b56e, six benches at a time on the otherwise idle 8-core machine (user time of the whole command):

| bench | CPU s at tt | longest runs |
|---|---|---|
| spe | 504 | spe_free 278 (the injector table, 29 reference cycles of 7 ns at 50 ps steps), spe_walk 110, spe_detector 48 |
| duty | 350 | duty_tuning_1 102, n6_duty 55 |
| ring | 1230 for its 4 points | ring_fine 205 to 208 a point |
| injection | 488 | sweep1 208, sweep0 112 |
| model | 1645, cut off at 30 minutes | model_ring_tuning 455, injection trims 303 and sweeps 467, model_ring_mid 238 |
| loop | 2653, cut off at 60 minutes in its loop run | the model bench's block runs (about 1300), spe_free 344, timing 429, settle 265, start 187 |

The same spe and duty benches on commit e024558 on this machine took 281 s (duty) and 432 s (spe, of which spe_free 232 s), against 96 s and 174 s for the whole benches in the README's CPU table from the CI run of commit cb3b181 on another machine. So most of the growth over that table is this machine's slower runs, and the aim's changes add about a quarter to the duty bench and a sixth to the spe bench. The model and loop benches grew by more: the model bench now runs the spe bench's free run and walk for the samplers' decision point and the injection bench's whole sweep, and the loop bench runs all of the model bench's blocks again.

With the model and loop benches working, the specification part needs some 41,000 CPU seconds on this machine: more than 85 minutes on 8 cores even with no idle core, and the loop bench alone runs over an hour at a corner.

## Time step

The time-step cap is not a free lever. The spe bench's free run with its step cap doubled (step_scale = 2, deck run by hand in a copy of the run folder) moved x0's falling edges by 1 to 32 ps over nine ring periods and the table's pulses by -6 to +37 ps; with the cap halved (step_scale = 0.5) they moved by -0.5 to -8 ps and by -7 to -15 ps. So the injector table's delays at the 50 ps cap are not converged to better than about a fine step, and the spread between codes moves by some 8 ps. Doubling the cap halves model_ring_tuning (455 to 226 to 233 s) and the loop's timing run (429 to 216 to 229 s), with band rates 0.1 to 0.3% lower. None of these settings was changed.

## Fix so far

- The long-R_p fault ran the whole model bench again at every corner, about 4,900 CPU seconds. It is now aimed at the filter bench (the model bench's pump deck alone, 5 s for three corners) and its prop_resistor row, which it fails at 70.1 to 88.7 kOhm against 6 to 10 kOhm.
- Under the injector arm-phase fault the injection bench exited without a figure at ss and one more corner, because its correction at zero error came from a fixed +/-15 ps window that held too few distinct errors. It now comes from the least slope's own window at zero, and the logged curves of that run give least slopes of -0.022, -0.033 and -0.032 at tt, ss and ff under the fault (row at least 0.03), so the fault is caught.
- The model bench's time-out is 60 minutes and the loop bench's 120, the time that they need on this machine, so their rows give a figure; this lengthens the CI run further.

## Still open

The CI time is not fixed. The next steps, in order of the time they save: run the model bench's block runs once a corner for both the model and loop benches (about 1,300 CPU seconds a corner run twice now), take the model's samplers and injection curve from shorter runs, shorten the spe bench's injector table (about 230 of its 280 s, times 19 runs) and check its time-step convergence, and bound the slow mismatch sample's tuning runs.
