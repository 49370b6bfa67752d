# Injector: duty bench lost its operating point at one sample

## What failed

With the sharpened samplers, the duty bench at tt sample 14 found no operating point for its free-running deck at N = 10 (duty bench, schematic, commit 6b22421: gmin stepping and source stepping failed, then the transient operating point stopped on "timestep too small" at node band3). The same sample ran before the samplers changed. The other 15 samples and the nominal run gave min_pct 47.98 to 50.43% and max_pct 48.48 to 51.24%, within the 45 to 55% of duty_low and duty_high.

## Cause

The injector's new inverters on x0, x1 and the sampler clock add nodes to the operating point, and this sample's circuit no longer converged with five gmin steps. The circuit itself is sound: the same deck converges with more gmin steps.

## Fix

The duty decks now take ten gmin steps. With `option gminsteps=10 noopiter` in benches/duty_free.cir and benches/duty.cir, sample 14 ran through and gave min_pct 49.69% and max_pct 50.36% (duty bench script run by hand with sample 14's header and netlist, schematic, 88.5 CPU s). The whole duty bench was not rerun on this change outside CI.

In the CI run of commit b066829 the ten gmin steps found every other sample, but sample 16 at N = 10 lost its operating point the same way (gmin and source stepping failed, then the transient operating point). Its free-running deck, rerun by hand with `option rshunt=1e12` added (a 1 pS conductance from every node to ground, as the tuning and pump decks now take for the cold crossing), found the operating point and ran through in 13 CPU seconds. The duty decks now take that option as well. The 16 samples were not run again outside CI on this change.
