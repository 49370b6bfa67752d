# False lost at a manual-mode start from preset codes

## What failed

The transistor loop bench starts the RTL in manual mode with allow_inj and track set, from the reset values of its parameters, so loss detection runs from the first reference edge. In the reset test (Icarus, fb locked 2 ns after ref from reset), STATUS.lost was set within the first window.

## Cause

The fb count reaches the window counter through the capture flop, the two-flop synchroniser and the difference register, three reference cycles in all. The window in progress at reset therefore counted 13 edges, which is off by more than one and sets lost at once.

## Fix

The loss monitor skips the window in progress at reset, and likewise when it is armed at lock or when loss detection is switched on. The reset test now runs the preset start for 200 cycles and fails on a lost.
