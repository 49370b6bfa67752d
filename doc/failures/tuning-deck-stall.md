# Tuning deck: a point stalls in its operating point

## What failed

In `make mismatch-corners` the duty bench's band search stalled at ff samples 9 and 11 (schematic, the circuits of this landing). Its second tuning run wrote the first point (band 8 at v_mid) and then spent over 12 CPU minutes on the operating point of the second (band 9), and the runs were stopped by hand.

## Cause

Every point of benches/loop_tuning.cir runs in one ngspice session, and each point's operating point was searched from the state that the last point's transient left. From that state source stepping failed at ff sample 9, and the transient operating point that ngspice falls back to did not finish. The same point run alone (band 9 as the only point of a fresh run, hand-made copy of that sample's deck) found its operating point by source stepping at once.

## Fix

Each point now starts with `reset`, which parses the circuit afresh, and the options that reset drops (no gmin stepping, the 1 pS node shunt, the output digits) are set again after it. The deck of ff sample 9 with that change ran all six points to the end (hand-made copy, schematic). The reset costs under 2 CPU seconds a point.
