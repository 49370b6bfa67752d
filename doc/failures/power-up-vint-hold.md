# v_int closes slowly on v_mid after a cold power-up

## What failed

In the power-up bench at ss, 1.14 V and -40 °C, with vdd ramped from 0 in 1 µs and loop_en low, x1's period was still falling by about 4% a microsecond 6.5 µs after vdd reached 90%, against the logic's 6 µs bias wait. It was 2.76 ns then on the schematic and 3.37 ns on the extracted ring (commit 8085a69). The bias current had settled within 5% by 90% of the supply and v_mid within 1% 0.3 µs later.

The bench then required a steady period, which the power-up row does not ask. The row (Modes in the architecture, DR27 in the design review) asks for the bias current, v_mid and the ring running within the bias wait, and the bench now judges exactly that (doc/power.md). The band search measures the ring's frequency itself. Both power-up rows are met with the ring drifting, so this note records an open finding that binds no row.

## Cause

v_int lags v_mid. While the supply ramps, cp_int's hold switch (a transmission gate of 0.5/0.13 µm devices, on while loop_en is low) conducts little, so v_int starts well below v_mid at 90% of the supply. It then closes on v_mid through the switch and the 27.5 pF integrating capacitor with a time constant of about 3.4 µs at ss and -40 °C, which puts the switch near 120 kΩ with v_int near mid-rail. The ring's current follows v_int through MNINT, so its frequency drifts with it.

The bench prints the lag from its 40 µs run of the bias and pumps alone (commit 1b447c2, extracted ring, schematic bias and pumps):

| Point | vint_offset_mv at 90% | vint_settle_us (within 10 mV) |
| --- | --- | --- |
| ss, 1.14 V, -40 °C | -326 | 10.3 |
| ff, 1.26 V, 125 °C | -152 | 0.45 |

At ss and -40 °C v_int is still more than 10 mV from v_mid when the bias wait ends, so the band search starts on a ring that is still speeding up.

## Fix

Not fixed yet. The next step is a wider hold switch in cp_int or a precharge of v_int to v_mid while the logic waits in BIAS. A switch four times wider would bring the time constant near 0.9 µs, but its off-state leakage between v_int and v_mid grows with its width, and that leakage discharges the integrating node while the loop runs. A precharge device costs the same leakage on v_int unless it is stacked or switched off with a low gate drive. Either must be weighed against the pump_hold row and the static phase error before it is drawn.
