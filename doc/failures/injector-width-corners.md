# Injector: starved width chain did not hold the pulse width over corners

## What failed
To narrow the spread of the pulse width over corners (plain inverters give about 180 ps at ss and 78 ps at ff), the width delay was made from a ramp starved by the i_bias mirror. Started from edge, the width still spread from 96 ps (ff) to 210 ps (ss). Started from fine_n, it shrank at ss to a 93 ps runt that peaked at 0.8 V.

## Cause
The ramp was limited by the turn-on of its PMOS switch and by the restoring inverter behind it, not by the mirror current, so the gate delays still set the width. Started one stage early, the ramp no longer tracked the edge path, and at ss the driver could not complete the pulse.

## Fix
The width chain is back to three plain inverters, tuned to 115 ps at tt. Because the width follows gate speed, the pulse is wider at ss and narrower at ff. The loop integration should check injection strength at those corners.

## Second attempt: a stage starved like the ring

The width is now cut on the ring's own starving bias. The ring exports its NMOS starving gate (n_starve), and the third stage of the width chain falls through an NMOS on that gate, so the part of the width that this stage sets follows the stage current over corners and bands.

1. With the starving NMOS at 2u/0.26u the pulse was 266 ps wide at tt, and at 4u/0.26u 179 ps (injection bench, schematic), both above the 80 to 150 ps wanted at 800 MHz.
2. With a single starved stage in place of the three, the cut came before the cutter had fully switched, and every pulse was a runt that never reached 0.9 vdd at tt, ss and ff.
3. The three stages were kept and the starving NMOS widened to 8u/0.26u.

| corner | band at 800 MHz | pulse width | share of a stage delay | run |
|---|---|---|---|---|
| tt | 6 | 138.6 ps | 0.68 | injection bench, schematic |
| ss | 3 | 193.9 ps | 0.90 | injection bench, schematic |
| ff | 12 | 101.2 ps | 0.49 | injection bench, schematic |

The two plain stages and the cutter still take about 90 ps at tt and follow gate speed, so the width is not yet a fixed share of a stage delay. Because the measured beta holds within its 0.05 to 0.1 target at every corner (ring-injection-strength.md), this is left as it is. Trim changes applied just after the falling edge of ref (full swings and both coarse hand-overs) gave one clean pulse in every cycle at every corner.
