# Injection correction stalls over 10 ps of error at ff

## What failed

At ff the measured correction of one pulse stopped rising from -14 to -5 ps of error (+4.69, +4.85 and +4.78 ps at -13.9, -9.2 and -4.6 ps), so the least slope from -25 to +40 ps was 0.018, against the injection_slope row's 0.03 (injection bench, extracted ring, ff, uncommitted bench code of commit 70a000e). The same stall showed with the sweep's time step held to 25, 10 and 5 ps around each pulse, so it is the circuit's. At tt and ss the curve rose throughout (least slope 0.064 at tt on commit 2299374, 0.048 at ss on commit 12f3609).

## Cause

The pulse is cut by two plain inverters and a third stage starved on the ring's n_starve, so its width follows gate speed and the ring's stage current. With the ring at 800 MHz the stage delay is about 208 ps at every corner, but the pulse was 158.6 ps wide at tt, 219.6 ps at ss and only 111.6 ps at ff (0.53 of a stage delay). x0 falls from 90% to 10% of vdd in about 400 ps at ff, so a narrow pulse samples only part of the stage's sensitivity along that fall, and the correction follows its uneven shape. Every wider pulse tried at ff rose more evenly.

## Attempts

Each attempt changed the width chain alone and was run with the injection bench (extracted ring, uncommitted).

| attempt | change | ff width, least slope | ss width, least slope | tt width, least slope |
|---|---|---|---|---|
| 1 | MNWS 8u to 5u | 142.7 ps, 0.035 | not run | not run |
| 2 | 2 kohm of rppd and a 24 fF MIM into the starved third stage | 201.9 ps, 0.051 | 384.4 ps, 0.034 | not run |
| 2b | as 2 with 1 kohm | 175.5 ps, 0.048 | 350.8 ps, 0.038 | 249.4 ps, 0.059 |
| 3 | 1 kohm and 24 fF into the second stage, MNWS 16u | 166.0 ps, 0.039 | 337.8 ps, 0.052 | not run |
| 4 | 10 kohm of rppd into the second stage, no capacitor | 192.2 ps, 0.045 | 325.5 ps, 0.040 | 249.8 ps, 0.062 (below) |

Attempt 1 widened the pulse too little at ff. Attempts 2 and 3 loaded a gate with the capacitor, so the added delay followed gate speed and the pulse grew by 130 to 160 ps at ss. At ss a pulse wider than about 1.5 stage delays still holds x0 low while it starts to rise, so the correction turns negative for errors below about -10 ps (-2.3 ps at -35 ps in attempt 2). Attempt 4 drives the second stage's gates through a 10 kohm rppd (RWD) without a capacitor, so the first stage sees little load, and it is kept.

## Fix

RWD (rppd, 0.5 µm by 19 µm) sits between width1 and the gates of MPW2 and MNW2, with a wire estimate CW210 on the new node width1_rc. No other device of the injector changed. The injection bench on commit afb1a52 (extracted ring) gave:

| corner | pulse width | width over a stage delay | least slope (window centre) |
|---|---|---|---|
| tt | 249.8 ps | 1.20 | 0.062 (-25 ps) |
| ss | 325.5 ps | 1.64 | 0.039 (-25 ps) |
| ff | 192.2 ps | 0.91 | 0.045 (-11 ps) |

Note that the pulse is now 1.6 stage delays wide at ss, where the correction of a pulse on a ring 35 ps early is -1 ps (a small retard) and the correction at zero error fell from +3.5 to about +1.1 ps. The slope, which sets the loop's β, held. A width that tracks the stage delay at every corner would need the bank's code in the width chain, which the injector does not have, so this is left open.
