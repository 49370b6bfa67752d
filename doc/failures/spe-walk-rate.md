# spe bench: sampler walk stalled at 0.05%

## What failed

The walk set the reference 0.05% slow against the free ring's rate, which should move the injected edge 5 ps later against the ring's own x0 edge each reference cycle. On nominal devices (spe bench, schematic) the walk moved 30 ps a cycle the wrong way at ss and about 0.7 ps a cycle at ff, where it also wavered by 2 ps, so the decision point could not be bracketed.

## Cause

At ss the ring's period was taken from its first cycles, which are 0.35% short while its bias settles from the start of the run. At ff, with the period taken after the ring settled, the ring still ran 0.04% slower in the walk than in the free run, because the reference and the injector's delay line load the shared bias in the walk only. The ring's period also moves by about 1.5 ps from cycle to cycle under that load.

## Fix

The ring's period is taken after 4.2 ns, the reference runs 0.2% slow, and the decision point is taken as the gap between the samples that read late0 = 1 and those that read 0, so the walk no longer has to move evenly. Every run prints the step it reached (walk_step_ps). At tt this gives 9.5 to 10.9 ps a cycle over 15 mismatch samples (spe bench, schematic, run begun on commit 3955383).

The fix is not enough at ss. On nominal devices at ss (commit fd6bfdd) the walk still moved 1.3 ps a cycle the wrong way, from -49 to -39 ps with late0 at 1 throughout, so the ring ran about 0.2% slower in the walk than its free period taken between 4.2 and 7 ns. The ring's period is now measured under the walk's own load. The free run starts the reference at the walk's rate (a quarter of the divided rate, 0.2% slow) with the switch off, and takes the ring's mean period over about one reference cycle after the first. The walk then moves by 9.3 to 11 ps a cycle, the right way, at tt, ss and ff (spe bench, schematic, nominal devices, commit 27cb8f6: -9.95 ps at ss, -9.28 ps at ff).
