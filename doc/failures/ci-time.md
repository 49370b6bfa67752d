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

## Fix on this machine

The project now runs on another machine of 8 cores (AMD EPYC, one thread a core), where the same benches run about twice as fast: on commit 304847f, `signoff sim signoff/maupil.toml BENCH --corner tt --samples 0`, up to six benches at a time, took 226 s (spe, of which spe_free 142), 168 s (duty), 456 s (ring, four points run side by side), 185 s (injection), 739 s (model: ring tuning 159, injector trims 122, injection sweeps 155, jitter runs 107, the short sampler run 64) and 1608 s (loop: the model's block runs 520, the spe bench's free run and walk 165, settle 96, timing 177, start 61, loop run 625) of user time. The loop bench, which had started some 150 to 300 s after the others in CI, would alone have taken some 30 minutes a corner.

- A run store (maupil/runcache.py) keeps once each ngspice run that two benches make alike, named by a hash of the deck and of every file that it reads. The model, loop, spe and injection benches now make the same runs at a corner: the model bench takes its samplers' decision point from the spe bench's own walk and its injection curve from the injection bench's own sweep when their band picks are its own, and the loop bench runs the spe bench's runs, the injection bench's sweep and the model bench's block runs side by side in three threads, each in a folder of its own, before its own runs. With the loop, model, spe and injection benches run at once at tt on commit 7a32f8c (`signoff sim`, four commands side by side), the model bench took 276 s of user time where it took 739 alone, and its figures moved by little: sampler decision point -15.54 against -13.84 ps (the spe bench's walk in place of the short one), bandwidth_high 4.401 against 4.451 MHz, lock time 24.02 against 22.69 µs, jitter 4.378 against 4.364 ps, the rest the same. The spe bench's figure was the same, 2.88 ps. The injection bench, whose cell list then differed from the others', shared nothing; its cell list is now theirs.
- The loop bench's transistor loop runs as two runs side by side: a settled run through two sampling cycles (19 edges) and a step run that is the same run up to the edge that closes the first sampling cycle and then steps (12 edges), in place of one run of 28 edges; the spe figure's detector run and search run beside them. The loop bench alone at tt on commit c0ca315 (it made every run itself, up to three at a time) took 1205 s of wall time where the single run took 1614 s, and 1889 s of user time. closed_static_ps 10.13 (10.09 in the single run), pulse_correction_ps 4.33 (4.51), closed_spe_difference_ps 7.25 (7.30), spur -50.13 dBc (-49.98), power 5.579 mW (5.578). step_error_pct rose from 3.64 to 8.16% (row at most 20%): the step now follows the first sampling cycle, where fb minus ref is still 8.2 ps on its way from the start (it falls from 14 to 4 ps over the settled run's window), and the model's fitted start offset is -180 ppm against +124 ppm. The bench now takes the step's own response as the step run less the settled run, cycle for cycle, since the two are the same run up to the step: on the same runs that gives 4.18% with a start offset of -44 ppm (the bench's compare_model run by hand on the logged phase errors and the run's loop_params.json).

The time step of the spe bench's table run was measured again on this machine (the tt deck of the spe bench run by hand in a copy of its folder): with the step cap at 25 ps in place of 50 ps the delay line's delays of the 14 read cycles moved by -4.5 to -16.4 ps (about -9 ps in common) and the run took 172 s in place of 142 s; at 100 ps they moved by -7.6 to +26.0 ps and it took 111 s. The table run is bound by its step cap (about 21 time points a ns, one per 48 ps), and each time point costs some 30 ms on the whole circuit, so neither a longer cap nor a shorter table is free. Nothing was changed there.

- The injector arm-phase fault is aimed at a short pulse bench (the injection bench's band pick and probe alone, about 50 CPU s a corner) and its own row pulse_width, and the flow takes 4 threads, since its rows come last in the sign-off's order and it runs in the idle tail.

## Result

`.ci/run` on a clean clone of commit 4407d02 (empty HOME, `/usr/bin/time -v`, nothing else on the machine) ended SIGNOFF PASS on both configurations in 2483 s of wall time, 16,020 s of user time and 100 s of system time: the specification part took 1991 s and the faults 409 s, of which the arm-phase fault, then aimed at injection_slope, took 403 s (the injection bench at three corners twice over on the two cores that each fault's run is given). On commit 230bfc6, with the pulse bench and the flow's 4 threads, it ended SIGNOFF PASS on both in 2320 s (38 minutes 40 seconds), 16,328 s of user time and 105 s of system time: specification part 2044 s, faults 209 s. The loop benches started 204 to 209 s into the specification part and ended after 1102 to 1348 s. The benches printed 15,498 CPU seconds in all, of which the 32 mismatch samples of the duty and spe benches took 6459.

## Faults on short benches

The pump-hold fault ran the whole pump bench, whose pulse run took 107 to 135 CPU s a corner under the fault, so the fault took 4 minutes on its two cores and was the faults' longest (CI run of da32d88, faults 245 s). The loss-monitor fault ran the whole logic bench (149 CPU s on one core). Each is now aimed at a short bench of its own: pump_hold, the pump deck's hold run alone (about 20 CPU s a corner), and loss, the logic bench's loss case alone (about 6 CPU s). The pump bench's pulse run gives the same balances without the hold run before it (5.79, 7.526 and 0.777% at tt, ss and ff). The model bench's own Python got faster too: each parameter set's tuning is fitted once (tools/icp_table.py designs the ICP table in 5 s, and the unit tests went from 49 s to 12 s). `.ci/run` on a clean clone of commit 9b1ef4e ended SIGNOFF PASS on both configurations in 2097 s (34 minutes 57 seconds), 14,977 s of user time and 98 s of system time: specification part 1942 s, faults 96 s.

## Still open

The margin was 80 s before the faults moved to short benches, and is 5 minutes in the CI run of 9b1ef4e. The largest parts left are the mismatch samples (6459 CPU s) and the loop bench (about 4800 CPU s over three corners with the runs that it makes for the others). The spe bench's table run is bound by its step cap, so a shorter table or fewer cycles a code is the next saving, once its time-step convergence is settled.

## Power-down

The CI run of commit c4be7a9, the first to run the power benches and every loop corner through, took 2722 s of wall time (45 minutes 22 seconds) and 18,560 s of user time, 5 minutes 22 seconds over the 40. The benches printed 17,886 CPU s against 14,556 in the run of 9b1ef4e: power_down 1813 (13 points of about 120 s each, one of 336 s), power_up 687, power_down_short 17, and the loop bench 5347 over its three corners against 4049, with the model bench about the same.

What was tried in this work, with the run of 6f5bc8c (44 minutes 48 seconds) as the start:

- The power-up bench's three runs go side by side in threads, so a point's wall time is its longest run's (177 s against 386 s at ff, 1.26 V and 125 °C, same figures), and the power rows stand first among the project's own rows, so their runs start before the short ones.
- The divider-switch fault runs a 20 ns power-down run at tt (17 CPU s) in place of the whole 1 µs bench (112 CPU s): the faults took 174 s against 189 s.
- The power-down operating point at ff, 1.14 V and 125 °C no longer needs its second and third ways (114 against 344 CPU s) since the retiming flops are cleared in power-down; the one at ff, 1.26 V and 125 °C still does (336 s in CI, 275 s through the bench with the sampler latches held).
- A longer step cap for the power-down transient does not help: every reference edge's breakpoints cut the step, and at 5 ns the run met its point limit halfway. A reference with no breakpoints (a steep function of a sine) stepped over edges and gave 1.17 µA against 4.04 µA at tt. Neither was kept.

Against that, the loop bench now runs through at ss and ff, and its timing run is 15 cycles longer (two quiet cycles and each probed code held two cycles). The cores were filled until about 2160 s into the 2503 s specification part; after that the power-down point at ff, 1.26 V and 125 °C ran alone.

Still open: about 2000 CPU s has to go for the run to end inside 40 minutes with some margin on this machine. The largest parts are the loop bench (5347 CPU s), the mismatch samples (5456 CPU s for spe and duty) and the power-down bench (1813 CPU s, 13 points that the specification asks for); none of them was cut here.
