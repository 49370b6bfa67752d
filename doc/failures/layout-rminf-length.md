# RMINF length in the drawn bias section

## What failed

The first LVS of the whole drawn cell failed on one device: xring/XRMINF is rhigh W 0.5 L 81.18 in the schematic and W 0.5 L 40 in the layout.

## Cause

The schematic's rhigh has b=1 (one bend), and the kit's model makes a bent resistor (b + 1) times l long plus the bend. The layout had drawn one straight 40 um bar. A bent PCell did not fit the gap between the MIM columns, and Magic's snake generator failed DRC there.

## Fix

RMINF is drawn as two straight 40.59 um segments in series, joined at their feet on Metal3, which LVS merges into one 81.18 um resistor.
