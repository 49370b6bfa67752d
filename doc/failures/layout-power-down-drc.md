# DRC on the first drawing of the power-down devices

## What failed

The first GDS with the power-down devices failed DRC on three shapes: the Metal2 and Metal3 pads of the two switch gate stacks under the bias section were under the 0.144 µm² minimum area (M2.d, M3.d), and the via1 pad of the pd_b jumper right of the buffer stood 0.2 µm from the n_starve pull-down's drain via, against 0.21 µm (M2.b). LVS matched on the same GDS.

## Cause

A single-cut stack on a 0.21 µm gate row leaves pads of about 0.3 by 0.31 µm on the middle metals. The jumper column had been placed 0.855 µm left of the device column, as in the inverter helper, but the drain here carries a via2 pad to n_starve at the jumper's via height.

## Fix

The gate stacks are drawn 0.55 µm wide, growing away from the switch so the foot plate keeps its spacing, and the pull-up and pull-down column moved 0.1 µm right of its jumper. DRC is clean after both.
