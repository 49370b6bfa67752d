# Loop: with the measured sampler offset the trim lands after the ring's own edge

## What failed

Once the model bench measured the samplers' decision point instead of typing 5 ps, the injected edge of the loop bench's transistor run at tt moved about 20 ps later, two fine steps. The logic's search on the loop bench's tables picked trim 1/24, and in the transistor run the ring's own x0 edge in the sampling cycle came 18.1 ps before the injected edge (static_error_ps = -18.1), where the CI run of commit 9d3a4a9 had it 2.3 ps after. A pull-down can only advance a late ring edge, so the plan wants the injected edge up to 20 ps early. The loop still locked (locked = 1, spur -54.89 dBc, power 4.236 mW), and model_agreement rose from 13.0% to 16.13% against its 20% limit (loop bench, tt, schematic, commit bd9857b).

## Cause

The samplers decide when the ring's own edge is some 14 ps ahead of the injected edge at tt (sampler_offset_ps -14.04 in the model bench, -13.55 in the spe bench, commit bd9857b), and the logic's search aims one fine step (about 10 ps) earlier than where late0 flips. With the typed +5 ps the plant put the flip 19 ps later than the transistors do, so the trim came out earlier and the error stayed hidden. The old run's trim code is not in its record, so the two steps are inferred from the 20 ps. At ss the decision point is -1.9 ps (spe bench, commit bd9857b).

## Fix

Open. The samplers belong to the injector and the target rule to the logic: either the samplers' decision point must move to the injected edge or later at every corner, or the search must aim earlier by the measured offset. Neither was changed here.
