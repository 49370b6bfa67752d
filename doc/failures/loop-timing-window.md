# Loop bench: too few divider edges in the open-loop run

## What failed

In the CI run of commit 6f5bc8c the loop bench stopped at ss and at ff with "too few divider edges in the open-loop run", so lock, reference_spur, model_agreement, closed_static, closed_spe_difference and pulse_correction gave no value at those corners.

## Cause

The open-loop timing run takes the divider's phase against the ring from the fb edges between 3 ns and 2 ns before the step of v_int halfway through its quiet cycles, and it needs two of them. With 6 quiet cycles that window was 18.5 ns long, less than two fb periods for an fb below 108 MHz. At ss the ring ran band 1 at 822 MHz with N = 8, an fb period of about 10 ns; the edges came at 11.368 and 21.507 ns and the window closed at 21.500 ns. The power-down devices had slowed the ring by about 2.5%, and the search picked band 1 in place of band 2, so the run had passed before only because its fb edges fell a little earlier.

## Fix

The run now has 8 quiet cycles (benches/loop.py, TIMING_CYCLES), so the window is 28.5 ns long and holds two fb periods down to an fb of 70 MHz, whatever the band pick. The run is two reference cycles longer, about 20 CPU seconds a corner.
