# Duty cycle on the final ring

## What failed

On the final ring, injector and pumps the duty bench's nominal figures rose from about 49.5% to 51.3 to 52.4% at tt, 51.0 to 52.7% at ss and 51.2 to 51.9% at ff (`signoff sim signoff/maupil.toml duty --corner tt,ss,ff --samples 0`, run build/pre, schematic). With mismatch at ss (`make mismatch-corners`, same circuits) sample 8 reached 56.04% against the 55% of duty_high, and sample 2 54.88%.

## Cause

The ring's larger, longer starving heads (the starving chain's change for the jitter row) slow the rising edge of x1 against its falling edge, so x1 stays high longer, and the buffer's second stage, sized with P/N 2.8 to null the earlier ring's duty change, passed that on.

## Fix

MP2, the buffer's second PMOS, goes from 5 to 3.5 µm (P/N 1.9), which lowers that stage's trip point and shortens the high time. The duty bench at tt then gave 49.53 to 50.02% (run build/dutyA, schematic), and 2.8 µm gave 47.70 to 48.81% (a copy of the tree, not kept). The first stage, which loads x1 like the divider's input loads x2, is unchanged.
