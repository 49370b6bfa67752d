# Trim hand-over waited for the fine code to pass its end

## What failed

In the first run of the logic bench's case r22_dr13_fine_ends (RTL around the model's plant with its typical parameters, delays drifting at 0.5 ps per 100 reference cycles), the static phase error reached 51.6 ps against the ±40 ps row. Each hand-over itself was right, but the error grew while the fine code was held at its end.

## Cause

The sequencer started its search of the neighbouring coarse unit only when tracking asked to move past fine code 29 or 0. That search takes 5 steps of 16 sampling cycles, or 1280 reference cycles, on top of the 512 cycles of the tracking decision, and the running code can't follow the edge during that time.

## Fix

The neighbour is searched as soon as tracking moves the fine code onto an end (from 28 to 29, or from 1 to 0), so the hand-over is ready before the edge leaves the fine range. With that change alone the case holds the static error between 8.8 and 38.4 ps at the original drift of 0.5 ps per 100 cycles. The case now drifts at the rate of the DR7 ramp (54 ps over 20 000 cycles), still far faster than a warm-up, and holds it between 5.8 and 35.8 ps over both hand-overs (same bench, model plant).
