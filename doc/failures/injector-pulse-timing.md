# Injector: pulse edge moves with x0, and fine bit 0 adds no delay

## What failed

The spe bench's table run (schematic, nominal devices, tt) measured the delay from ref to the delay line's edge and from there to the pulse for one trim code a reference cycle, with the ring starved. Three things came out that the trim relies on:

| finding | tt | ss | ff |
|---|---|---|---|
| delay line edge to pulse, spread over 15 cycles | 78 to 110 ps | see the runs | see the runs |
| step of fine bit 0 at the delay line | -1.5 ps | 23 ps | 6 ps |
| pulse delay at code 0, first cycle after an idle start against the last of 15 cycles | 603 and 632 ps | | |

The duty bench also found the pulse delay 2 to 4 ps apart for an injected edge 40 ps before and 40 ps after the ring's own edge.

## Cause

The pulse node drives the pull-down switch, whose gate couples to x0, so the pulse edge depends on where x0 is when the pulse starts. Bit 0 switches the smallest fine capacitor through a 0.3 µm switch, and its step is lost against the other loads of the fine node at tt. The first pulse after the reference has been idle comes early while the delay line's bias recovers from the idle state.

## Fix

Open. The spe bench takes every code's delay at the delay line's edge and adds the mean edge-to-pulse delay, so the table is not spoiled by the state of x0. The fine bank's bit 0 needs a larger switch or unit, because the logic's binary search assumes that every fine bit adds delay.
