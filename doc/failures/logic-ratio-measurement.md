# Coarse-to-fine ratio can't be measured by the start-up search

## What failed

The plan has the start-up search find the flip code at two neighbouring coarse units to measure the coarse-to-fine ratio for the hand-over. With the typical injector (fine step 10.6 ps, 32 fine codes, coarse step 250 ps, model parameters), the fine range of a coarse unit reaches only about 80 ps into its neighbour. The ring's edge lies in both ranges only when it sits in that overlap, which happens for about a third of lock points. Elsewhere the neighbour holds no flip to find.

## Cause

The fine range (329 ps) covers one coarse step with little to spare, which the static phase error budget asks for, but two coarse units share only the overlap.

## Fix

The ratio is measured where it is needed. When the fine code reaches an end, the edge lies in the overlap by construction, and the sequencer runs a binary search over the neighbour's fine code in the sampling cycles, with injection left on. The hand-over then moves to the neighbour's code one step ahead of its flip in one update, and tracking takes any residue.
