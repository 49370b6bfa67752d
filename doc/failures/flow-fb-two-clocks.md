# Flow: the tree builder stopped on the two fb clocks

## What failed

The first flow run stopped in clock tree synthesis with `[ERROR CTS-0114] Clock fb_search overlaps a previous clock.`

## Cause

The SDC puts two clocks on port fb, fb_lock (10 ns, in step with clk) and fb_search (4.7 ns, asynchronous), and the tree builder can't take two clocks on one pin.

## Fix

The SDC creates fb_search and its clock group only once `::clock_tree_built` is set. The flow's POST_CTS_TCL sets it and reads the SDC again before timing repair, so repair, routing and the final report see both clocks, and the flow bench sets it before it reads the SDC.
