# Logic: cal_fail with the ring's edge between two coarse units

## What failed

Where the fine range is shorter than a coarse step, the ring's edge can fall after the top fine code of one coarse unit and before the first code of the next. The logic-bench case dr19_edge_in_coarse_gap puts it there, with the first injector's figures at ff (fine step 7.2 ps, coarse step 247 ps, a 24 ps gap after coarse unit 1). The search read fine code 31 of unit 1 ahead of the edge and fine code 0 of unit 2 past it, went on through the later units and ended in FAIL with cal_fail set and injection off (logic bench, RTL of commit e9b5abb).

## Cause

The coarse step of the search only knew two answers: the edge inside this unit's fine range, or not. An edge in a gap belongs to neither unit.

## Fix

The search remembers that the last unit's top fine code read ahead. When the next unit's first code then reads past the edge, the edge is in the gap, so the fine search runs on the last unit, and VERIFY accepts fine code 31 as the last code ahead. The trim then ends at fine code 29 of the lower unit, early of the edge by the gap and two fine steps at most. In tracking, a probe of the unit above that finds no code ahead of the edge leaves the code where it is, so the trim does not swing between the two units. The case now locks at trim 0x3d with the injected edge 26.8 ps early and holds 14.1 to 31.7 ps over 6000 cycles of tracking. The injector's fine range now exceeds every coarse step (injector-fine-range.md), so the gap is a guard only.
