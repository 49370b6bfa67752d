# Loop: the closed-loop static error read during the step

## What failed

Until commit e024558 the loop bench read the static phase error in a closed loop only once, in the sampling cycle of its transistor run, which was reference cycle 15 of a 50 ps step. At tt that reading put the ring's own x0 edge 29.2 ps before the injected edge (loop bench, tt, commit e024558, extracted ring), where the spe bench gives -14.7 ps (CI run of cb3b181) and the logic's search on the loop bench's own tables -8.1 ps. The phase error then lay 19 ps below the settling run's lock point of 7.4 ps (fb minus ref 57, 47, 37 ... -14, -12 ps), so the reading neither confirmed nor refuted the spe figure. The CI run of e024558 gave 29.2, 1.9 and 46.9 ps before the injected edge at tt, ss and ff.

## Cause

The step had not died away by cycle 15, and the transistor loop never started settled. The model, fitted to the first cycle of that run, put the start's frequency error at +397 ppm (4 ps a reference cycle). The loop holds such a drift as a phase offset of about the drift over the share of an error that it takes back a cycle (0.14 at tt in the model), up to some 28 ps, and the integral path removes it over hundreds of cycles. The timing run's rate alone can't set v_int that closely, because the loop deck's ring runs some 400 ppm from the timing deck's at the same controls.

## Fix

The bench now runs the whole transistor loop twice. A start run of two reference edges gives the first cycle's drift, which moves v_int through the timing run's gain, and the first error, which moves the reference. The loop run then starts settled, with the logic's window counter placed so that cycles 1 and 17 are sampling cycles, and takes its 50 ps step only at edge 18.

| attempt | start | drift in the start run | fb minus ref at cycles 1 and 17 | static error at cycles 1 and 17 | run |
|---|---|---|---|---|---|
| 1 | v_int from the start run, v_prop at the settling run's mean over its last cycle | -3.96 ps a cycle | 7.4 and 10.1 ps | -5.6 and -4.4 ps | loop bench, tt, commit 98112d3 |
| 2 | as 1, v_prop started where R_p relaxes it to the settling run's level at a reference edge | -3.48 ps a cycle | 7.1 and 8.4 ps | -6.1 and -6.1 ps | loop bench, tt, commit 5432292 (the block, settling and timing runs of attempt 1 reused) |

Both runs are on the extracted ring. In attempt 1 the error climbed to 16.2 ps after the first sampling cycle, about 9 ps above the lock point, before it came back. The deck runs 11 ns before its first reference edge with no pump acting, and R_p relaxes v_prop towards v_mid meanwhile, from 599.03 mV to 599.63 mV at tt against 599.35 mV at the settling run's reference edges. The start run read the faster ring as drift, so v_int came out low. In attempt 2 the excursion is 7.3 ps, the skipped pulse's 5.2 ps and about 2 ps more before the loop takes it back, and the two sampling cycles agree within 1.3 ps. The same run with the pulse held off the switch drifts about 2 ps a cycle from the first sampling cycle on (loop-dead-injection.md), so part of that excursion is the start's own drift, which the start run's single cycle does not read.

With the reference step moved to edge 18 (commit f001091) the bench ran at every corner (loop bench, tt, ss and ff, extracted ring):

| corner | drift in the start run | fb minus ref at cycles 1 and 17 | static error at cycles 1 and 17 | closed_static_ps | spe figure | difference |
|---|---|---|---|---|---|---|
| tt | -3.48 ps a cycle | 7.1 and 8.4 ps | -6.1 and -6.1 ps | -6.06 | -14.92 | 8.86 |
| ss | +5.32 ps a cycle | 16.7 and 15.4 ps | -24.7 and -26.3 ps | -25.48 | -16.39 | 9.09 |
| ff | -2.37 ps a cycle | 7.2 and 10.6 ps | -26.8 and -28.2 ps | -27.49 | -16.07 | 11.42 |

The sampling cycles agree within 1.6 ps at every corner, and fb minus ref within 3.4 ps. The closed-loop static error is within ±40 ps everywhere, but the spe figure misses it by 11.42 ps at ff.

## The spe figure

The spe bench's nominal figure differs from the closed loop by 9 to 11 ps, with the sign changing between the corners. Most of that comes from the model's plant, which places x0's falling edge a sixth of a period after x2 rises. In the spe bench's walk x0 falls 23 to 27 ps later than that (233, 244 and 239 ps after x2 at tt, ss and ff, against 209, 221 and 212 ps), so the spe bench's tables put the ring's edge that much early, and the searches land on codes one to three fine steps apart (59, 17 and 114 in the spe bench, 60, 19 and 117 in the loop bench). The detector's balance adds up to 6 ps (the spe bench's detector at icp 8 against the settling run's lock point at icp 10: 8.91 and 7.37 ps at tt, 11.78 and 17.58 ps at ss, 10.20 and 7.21 ps at ff). The walk also measures fb against x0 directly (x0_to_fb_ps), and a divider delay taken from it, a sixth of the period plus that time, lies within 0.8 to 4.4 ps of the one that the loop bench's timing run gives.

The fix is open, because it lies in the spe bench and the model's plant: the spe bench should hand the plant the divider delay that puts its x0 edge where the walk finds it, as the loop bench does with its timing run. The row closed_spe_difference stands in signoff/pending until then.

## Since the fix

The spe bench now hands the plant the divider delay that puts its x0 edge where the walk finds it (commit 33e7760). The project's CI run of commit d2c032b ran the loop bench at tt, ss and ff and reported that nothing failed under the pending row closed_spe_difference, so the row met its 10 ps at every corner and came out of signoff/pending. The part of that run's output on record gives no figures; the README's results table gives them from the final CI run.

## With the ICP table

The first ICP table by N and band gave 8 units at ss, where the bench had run with 10. The loop bench at ss on commit e602534 (`signoff sim signoff/maupil.toml loop model --corner ss,ff -j 4`, extracted ring) then gave closed_static_ps 24.61 and closed_spe_difference_ps 10.44, over the row's 10 ps. The settling run's lock point moved from 18.8 ps (CI run of da32d88, 10 units) to 22.9 ps, and the static error at the two sampling cycles from 24.9 and 11.6 ps to 28.9 and 20.3 ps. The shift follows the pump current as 1/ICP: the integral node needs a net charge a cycle at ss and 125 °C (leakage, about 27 nA by that reading), which the spe bench's detector run does not see, because it holds v_int with a source.

A longer settled run with a third sampling cycle at cycle 33 (commit 2e527ff, loop bench at tt, ss and ff) showed that the loop has not settled by cycle 17. fb minus ref falls from 22.6 ps to 4.1 ps over 33 cycles at ss and from 8.5 to -3.0 ps at tt, and the static error at the three sampling cycles is 28.9, 20.3 and 5.0 ps at ss and 14.0, 8.5 and 1.2 ps at tt. The pulse at the first sampling cycle corrects more than the held frequency offset that the start assumes, and the integral path takes some hundreds of cycles to bring fb minus ref back to its lock point. Judged on cycles 17 and 33 the difference came to 1.53 ps at ss and 1.93 ps at tt, but with the static error moving by 15.3 and 7.3 ps between them, so that form was not kept. The static error less fb minus ref is 0.6 and 0.9 ps at cycles 17 and 33 at ss, so a loop settled at the settling run's lock point would sit near 23.7 ps at ss, about 9.5 ps from the spe figure, and near 12 ps at tt, about 9.2 ps from it.

The ICP table now holds 10 units or more, so tt and ss run as before and the row is met as in the CI run of da32d88. The spe bench's detector run with v_int held, which leaves out the integral node's own load, and a transistor loop run long enough to settle are open.
