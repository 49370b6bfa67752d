# PFD pulse width depends on phase error through slow gates

## What failed

After the outputs were gated with rst_b, the difference between the up and dn widths grew 1.37 times as fast as the phase error between ±50 ps at tt, instead of once.

## Cause

The gating NAND and its pass gate were too weak for their load, so the gate output was still settling toward ground when rst_b fell. The side whose clock edge came last was less settled and fell a few picoseconds earlier. The NAND that detected both flip-flops set also loaded the Q pins, and its Miller charge slowed the last Q edge.

## Fix

The gating NAND was widened (3 um NMOS, 2.4 um PMOS), and the detect NAND is now driven from Q_N through its own small inverters, so the Q pins carry only the gating NAND. The slope of up minus dn against the phase error is now 1.10, with a 3.9 ps offset. Most of the offset comes from the slower ref edge of the testbench.
