# Divider current in power-down

## What failed

With the ring parked low and the bias off, the divider alone drew 40 µA at tt and 25 °C at its operating point, four times the whole core's 10 µA in power-down (an exploration deck with each block on its own supply, the ring's nodes held at vss, schematic netlists). With its clock held high instead it drew 60 µA.

## Cause

The divider is a chain of true single-phase clocked cells. With the clock at rest, each cell's output stage has both of its paths off (the PMOS gated by the precharged s2, the NMOS foot by the clock), so the output floats. Leakage settles it near mid-rail, and the next cell, whose clock it is, and the static gates that read it conduct through their mid-rail crossing. Either clock level leaves such nodes.

## Fix

The divider gets a pd input, and a 0.15 µm NMOS on each cell output (fo1, fo2, fo3, mo1, mo2, mo3 and rt) holds it low in power-down. With x2 low every cell's clock is low, s1 and s2 are then driven and the output stage's PMOS is off, so nothing fights the pull-downs and fb rests low. The divider then draws leakage alone. The injector's reference input was gated in the same change, because its buffers and retiming clock drew 24 µA from the running reference.
