# Injector: starved width chain did not hold the pulse width over corners

## What failed
To narrow the spread of the pulse width over corners (plain inverters give about 180 ps at ss and 78 ps at ff), the width delay was made from a ramp starved by the i_bias mirror. Started from edge, the width still spread from 96 ps (ff) to 210 ps (ss). Started from fine_n, it shrank at ss to a 93 ps runt that peaked at 0.8 V.

## Cause
The ramp was limited by the turn-on of its PMOS switch and by the restoring inverter behind it, not by the mirror current, so the gate delays still set the width. Started one stage early, the ramp no longer tracked the edge path, and at ss the driver could not complete the pulse.

## Fix
The width chain is back to three plain inverters, tuned to 115 ps at tt. Because the width follows gate speed, the pulse is wider at ss and narrower at ff. The loop integration should check injection strength at those corners.
