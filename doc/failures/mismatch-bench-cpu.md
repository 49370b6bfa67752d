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

## Fix

Open. A larger cut needs fewer simulated nanoseconds: the ring's first 2 ns are simulated three times for each N (free, late and early), and only one injected reference cycle can be run for each sign of the error. Ways to shorten the spe bench are a stopped ring during the table run and a walk that stops once late0 has flipped.
