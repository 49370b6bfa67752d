# No operating point in power-down at ff, 1.26 V and 125 °C

## What failed

The power-down bench on the extracted ring at ff, 1.26 V and 125 °C found no operating point with the deck's own method, with gmin and source stepping, or with source stepping alone (signoff sim on commit 8085a69). The same bench gave its figures at tt, at ss and 125 °C and at ff and -40 °C on the extracted ring, and at tt, 1.26 V and 125 °C on the schematic.

## Cause

Not found yet. In power-down v_mid, v_int and v_prop float together, and most of the core's nodes are set by leakage alone, which is largest at this point.

## Fix

Not fixed yet. A first step is to read which node the stepping stalls on, and to try a nodeset of the floating nodes near mid-rail.
