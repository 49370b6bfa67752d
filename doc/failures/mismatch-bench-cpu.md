# Mismatch benches over their CPU budget

## What failed

Each sample of the duty and spe benches should take about 80 to 90 CPU seconds, since CI runs 19 samples of each. In the tt mismatch runs (schematic, one ngspice thread, other jobs on the machine) the duty bench took 84 to 150 s a sample (116 s on nominal devices) and the spe bench 174 to 300 s. The CI run of ebf7670 gave the duty bench 88 to 163 s a sample (1962 s for the 16 samples at tt) and 113 to 144 s at the corners with nominal devices.

## Cause

Both benches simulate the ring with its divider, buffer, injector and bias, about 700 transistors, and each time point costs 25 to 45 ms, so the cost follows the simulated time rather than the number of decks. The spe bench needs the injector table (15 reference cycles), the free ring and the sampler walk (9 reference cycles), all of them 10 ns long. The walk's rate is set by the reference offset, so its length can't be cut without coarser steps of the decision point. A short gmin stepping, needed for the operating point of some mismatch samples, adds a few seconds to every run.

The duty bench runs, for each of N = 6, 8 and 10, a free run and one injected run for each sign of the error. Its time step is set by the truncation error of the injector's and the ring's edges, not by the 25 ps step limit: a limit of 40 or 60 ps changed the transient time of one injected run by less than 10% (tt, n8). Each run also loads the deck (about 2.4 s) and finds its operating point (1.4 to 2.2 s).

## Attempts

1. The free run's reference edge now comes as soon as the ring's own edge after the aim point and two whole periods after settling allow (for a ring at 0.7 and 0.8 of N x 100 MHz), rather than at a fixed 5.4 ns, and the aim point moved from 2.2 to 2.0 ns. The free run now stops at 4.9 ns at N = 10 and 5.5 ns at N = 8 instead of 6.6 ns, and is unchanged at N = 6. A first try placed the edge one slow period after the aim point alone, and at N = 6 it left a single ring edge after settling in sample 1, so that run failed. The figures moved by at most 0.1 percentage point. The table gives the CPU time, which varies by up to 30% with the load on the machine.

| run (schematic, ngspice CPU s) | CI run of ebf7670 | `signoff sim` of commit 7b58b74 |
|---|---|---|
| tt, nominal devices | 143.5 | 123.1 |
| ss, nominal devices | 121.6 | 111.0 |
| ff, nominal devices | 112.7 | 118.3 |
| 16 samples at tt, sum | 1962 | 1751 |
| 16 samples at tt, range | 88 to 163 | 81 to 145 |

2. The operating points and deck loads were measured on the duty bench's own decks (decks of commit f88e2ca, tt and its samples, schematic, one ngspice thread): loading a deck takes 2.6 s, its operating point 4.8 s (the ten gmin steps fail in 1.8 s, then source stepping succeeds) and a reset 1.65 s. That is about 60 of the duty bench's 110 s. These ways to cut it were tried and dropped:

   | tried | result |
   |---|---|
   | source stepping alone, without the gmin steps | 1.8 s less for each operating point, and all 48 operating points of tt samples 1 to 16 at N = 6, 8 and 10 converged, but source stepping failed at ss sample 6 and ff sample 16 at N = 10 (ff then stopped in a failed transient operating point), where the gmin steps ahead of it succeed |
   | four gmin steps instead of ten | both of those operating points converged, but five steps had already failed for two tt samples before the 1 pS shunts were added, and the saving is about 1 s an operating point, so ten were kept |
   | the free run's 553 node voltages as .nodeset for the later runs, without noopiter | Newton still failed and fell back to gmin and source stepping, and the run took 28 s instead of 14.5 s |
   | one deck for the three free runs and one for the six injected runs | not built, since the reset that each N then needs costs 1.65 of the 2.6 s that a load costs |

3. The spe bench's steps were tried larger. A 40 ps step in the detector run took it from 35 to 20.5 s, but moved the balance from -15.17 to -17.20 ps and single charges by up to 0.1 fC (tt sample 1). A 40 ps step in the walk changed the ring's period against the free run's, so the walk moved 3 to 5 ps a cycle instead of 10 and never reached the decision point. Both were dropped. Table cycles timed for each code (1.9 ns high and 2 ns low for codes without a coarse unit, 2 ns low after up to four units) cut the table run by 30%, but moved the delays against the 7 ns cycles at tt on nominal devices by +19.5 ps at code 160, +9.9 ps at code 128 and -2.6 to -7.1 ps at code 0 and the fine bits (an uncommitted change on commit 1a81c17, against the run of commit 5280166), so that was dropped too.

4. Kept: the spe detector sweeps -120 to +120 ps in 40 ps steps, two cycles fewer (22.2 s against 27.2 s); the walk runs its reference at a third of the ring's rate, 0.27% slow, which keeps the 10 ps step (9.26 ps at tt) and takes the walk from 61.6 to 47.6 s and the free run 3 ns shorter; the duty bench times its probe from the ring's tuned rate at 0.95 rather than from 0.7 and 0.8 of the target. The band search that both benches now run on their own tuning (doc/failures/duty-spe-fixed-bands.md) costs about 11 s in the spe bench and 26 s in the duty bench, nearly all of it operating points, and eats the gain.

   | bench at tt, nominal devices (schematic, `signoff sim`, one thread, ngspice CPU s) | commit f88e2ca | commit bd9857b |
   |---|---|---|
   | duty | 110.3 (free runs 36.6, injected runs 73.7) | 129.3 (band search 26.6, free runs 30.3, injected runs 72.5) |
   | spe | 187.9 (detector 27.2, free and table 99.1, walk 61.6) | 178.9 (band search 10.6, detector 22.2, free and table 98.5, walk 47.6) |
   | duty, tt samples 1 and 2 | 134.4 and 106.2 | 131.2 and 125.1 |
   | spe, tt samples 1 and 2 | 206.6 and not run | 181.2 and 160.2 |

   The duty bench at tt on nominal devices took 121.9 s in a second run of commit bd9857b, so the runs vary by some 6% with the other jobs on the machine.

## Fix

Open. The duty bench spends over half of its time loading decks and finding operating points, and a larger cut needs fewer of them: one operating point for the free and both injected runs of each N, found once with gmin and source stepping and carried into the later runs. The spe bench's table run (about 80 s) needs shorter cycles whose delays are shown to match the 10 ns cycle's.
