# Bias output currents shifted by the power-down pull-down

## What failed

The first power-down devices in the bias took 0.25% off every output current at ff, 1.26 V and 125 °C with pd low (the bias alone against the former netlist, outputs held at 0.6 V). At tt and 25 °C the shift was 0.001%.

## Cause

nbias was pulled to vss by one 0.5 µm / 0.5 µm NMOS. Off with its gate at vss and its drain at nbias, it leaked 17 nA at ff and 125 °C, taken from the 8 µA of the core's diode. Its width and its drain area made little difference, and a longer channel alone gave 0.19%.

## Fix

The pull-down is two 0.5 µm / 2 µm NMOS in series (MNDB and MNDB2), and the pgate pull-up MPDG is 2 µm long. The shift is now 0.09% at ff, 1.26 V and 125 °C, and 0.03% in the pump match bench's unit currents at tt and 125 °C.
