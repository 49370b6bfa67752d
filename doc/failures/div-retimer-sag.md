# div: retimer output sags while fb is held high

## What failed

The TSPC flop that retimes mo2 onto the input clock holds its output (rt) high for two or three input cycles. At every clock edge inside that pulse, rt sagged from 1.2 V to about 0.77 V at tt 2.5 GHz, N = 15. The output buffer still switched cleanly, but the margin to its threshold was about 0.2 V.

## Cause

When the clock rises, the clocked NMOS of stage 3 turns on before the precharged stage-2 node (rt_s2) has discharged, so stage 3 pulls rt down until rt_s2 falls. The divide and modulus flops do not see this, because their outputs are never high across two edges.

## Fix

Stage 2 of the retimer has 1.5u NMOS, so rt_s2 falls faster, and the stage-3 pull-down is 0.4u. The sag is now about 0.16 V at tt and ff at 2.5 GHz. Only the fb falling edge is slower, and you can ignore it because the PFD uses the rising edge.
