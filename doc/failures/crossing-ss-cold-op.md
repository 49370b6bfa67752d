# Ring and pump benches: no operating point at ss, 1.14 V and -40 °C

## What failed

At the corner crossing ss, 1.14 V, -40 °C with the passives at wcs (`make crossings`, schematic), the ring and pump benches stopped before their first point: gmin stepping, source stepping and the transient operating point all failed, and the rppd resistors of the ring's control path reported NaN on their thermal nodes. The same deck converges at ss from 27 °C up, and at ff at -40 °C.

## Cause

Not proven, but the likely cause is that the sg13_lv devices are OSDI (PSP) models, which here seem to put no gmin across their junctions, so a node that reaches the rest of the circuit only through transistors that are off and through capacitors (the bank switches' inner nodes, the limiter stack of the pull-down) is tied to it by leakage alone. At ss and -40 °C that leakage is too small for the matrix to be solved. A 1 pS shunt on every node is enough for the solver to find the operating point, which supports that cause.

## Fix

The tuning deck, which the ring bench runs, and the pump deck add `option rshunt=1e12`, a 1 pS conductance from every node to ground (1 pA at 1 V, against bias currents of microamps). With it, the ring deck at that crossing converges and gives 211.8 to 1135.3 MHz over the 16 bands, every band at least 86% wide and the code-0 step 11.0% (the deck of commit 1987347 run by hand with the option added, schematic). The top of the range is 1.3% short of the project's own 15% margin row (1150 MHz) there, while the specification's 1000 MHz is met.

The pump deck with the same option gets further at that crossing (run of commit 9679c00 with the option added, schematic): its held-offset transient and the first DC sweeps at icp = 15 run, but a later DC sweep of the forced output finds no solution and every analysis after it fails, so the pump bench prints nothing there. That is still open.

## Cause found

The pump deck set `option gminsteps=20`, which selects ngspice's spice3 gmin stepping. That form steps the device gmin, which the OSDI transistor models ignore, so it failed in every analysis below about 50 °C (nine times in the pump bench at tt) and left source stepping alone to find the operating point. At ss, 1.14 V and -40 °C source stepping failed too, and the transient operating point that followed ended in NaN on every node. ngspice's default dynamic gmin stepping adds its conductance on every node diagonal and converges there in every analysis.

The pump deck and the new match deck (benches/pump_dc.cir) therefore leave gmin stepping at its default (commit b3d2765). The pump deck then runs at that crossing without the 1 pS shunt: hold 0.007 mV, pulse balance 11.0 % (cp_prop, against 10 %), run build/sim_sscold2 on the pumps of commit e29123b, schematic. The match deck keeps the shunt, since without it ss at -40 °C and 1.26 V stalled in its operating point (commit 243a53a). The ring's tuning deck and the duty, injection and jitter decks still select spice3 gmin stepping.

## With the pumps of commit 332c173

With cp_int and cp_prop changed for the match over supply and temperature (pump-match-supply-temperature.md), the pump deck without the shunt failed again at that crossing, in the operating point of its hold run (run build/cross_pump7a). With the shunt restored, the hold run and the v_mid operating point pass, but the pulse run's transient stops with a time step too small at node ref (run build/cross_pump8, commit of this note). The same deck gives every figure at ss (run build/sim_ss8, pulse balance 7.5 %), and the match deck gives 4.24 % at that crossing (run build/cross_dc5). The pulse run at ss, 1.14 V and -40 °C is still open.

