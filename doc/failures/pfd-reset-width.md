# PFD reset width too long with the kit flip-flop

## What failed

In the first schematic, up and dn were buffered straight from the Q pins of the two sg13g2_dfrbp_1 flip-flops. At tt the reset pulse at the outputs was 512 ps with a three-inverter delay, and it would still have been about 430 ps with no delay at all. The window is 150 to 250 ps.

## Cause

The kit flip-flop needs about 280 ps from RESET_B falling to Q falling at tt with the PFD load, and the typical Liberty table gives 240 ps even at the smallest load. A reset loop that waits for Q to fall cannot be shorter than about 400 ps.

## Fix

Each output is gated with rst_b (up is Q and rst_b, built as a NAND that feeds the drivers), so the outputs fall about 150 ps after rst_b instead of waiting for the flip-flops. The flip-flops still reset behind the gate, and rst_b is released only after a Q_N has risen, so no state is lost. The reset width at the outputs is now set by the detect NAND, one delay inverter and the reset NOR, and it measures 188 ps at tt.

Note that rst_b stays low for about 500 ps in every cycle, and a clock edge inside that window is ignored. This only affects phase errors close to a full reference period.
