# Tuning deck operating point on the extracted ring

## What failed

On the extracted ring the tuning deck (benches/loop_tuning.cir) stopped at -40 °C: "Transient op failed, timestep too small, trouble with node n3" at tt, 1.14 and 1.26 V, and a time step too small at 19.4 ns in band 15 at ff, 1.14 V, -40 °C. Every rerun stopped in the same place, because the ring bench reran a stopped point unchanged.

## Cause

The deck goes straight to source stepping, which fails at -40 °C with the extracted cell. ngspice's own order (direct, then gmin stepping, then source stepping) converges there, but costs about 50 s a point at 25 °C, where direct and gmin stepping both fail before source stepping succeeds (12.8 s against 111.4 s for two points, duty tuning deck at tt): the duty bench's tuning took 445 s for seven points.

## Fix

Each point starts from source stepping, and a run that stops is run again with gmin stepping (parameter op_gmin). The ring bench reruns a stopped point at half its longest time step as well. Both cold points at tt and the ff point now finish (ring bench, commit bb09d87).
