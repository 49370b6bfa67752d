# Loop: no settled lock at ss

## What failed

At ss (1.14 V, 125 °C) the transistor loop holds 8 output cycles in every reference cycle, but the phase error settles near -48 ps and its last ten cycles still drift 2.6 ps from the ten before, against 2 ps for a settled lock (loop bench, ss, schematic). The row lock stays on the pending list.

## Cause

Not yet fixed. The trim is chosen for fb aligned with ref, while at ss the detector and pump offset puts fb about 48 ps early (tt: 19 ps). The pumps' up and dn currents part by up to 14% at ss (cp_prop) and the detector's reset pulse is 275 ps there, so injection and the detector pull towards points 48 ps apart and the integral path settles slowly between them.

## Fix

Open. The logic's trim search on the samplers will aim the injected edge at the loop's own lock point, and the proportional pump's current match at the corners needs the cascoded switch drive noted for cp_prop.
