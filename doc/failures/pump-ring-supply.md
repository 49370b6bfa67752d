# Pump bench operating point with the ring switched off

## What failed

The pump bench stopped at tt on the extracted ring: the operating point of its pulse run, taken with the ring's supply at 0 V to save time, failed by every method ngspice has ("trouble with node pfd_en").

## Cause

Not found. The schematic ring converged with its supply at 0 V; the extracted cell does not.

## Fix

The ring's supply goes to 0.3 V for the pulse run, below the devices' threshold, so the ring stays still and the operating point converges. The forced pump outputs do not see the ring either way.
