# Ring still drifting after the bias wait at ss and -40 °C

## What failed

In the power-up bench at ss, 1.14 V and -40 °C, with vdd ramped from 0 in 1 µs and loop_en low, x1's period was still falling by about 4% a microsecond 6.5 µs after vdd reached 90%, against the logic's 6 µs bias wait, after which the band search counts the ring. It was 2.76 ns then on the schematic and 3.37 ns on the extracted ring (commit 8085a69). The bias current had settled within 5% by 90% of the supply and v_mid within 1% 0.3 µs later.

## Cause

v_int lags v_mid. While the supply ramps, cp_int's hold switch (a transmission gate on while loop_en is low) conducts little, so v_int is 0.17 V at 90% of the supply against v_mid's 0.50 V (0.57 V once the supply is up). It then closes on v_mid through the switch and the 27.5 pF integrating capacitor with a time constant of about 3.4 µs, which puts the switch near 120 kΩ with v_int near mid-rail at this corner. The ring's current follows v_int through MNINT, so its frequency drifts with it.

## Fix

Not fixed yet. A stronger hold switch in cp_int, a precharge of v_int to v_mid while the logic waits in BIAS, or a longer bias wait would each do it. The power-up rows stay pending until one is chosen.
