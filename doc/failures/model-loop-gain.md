# Model: loop bandwidth and phase margin

## What failed

The model bench computes the closed-loop bandwidth and the open-loop phase margin from parameters that it measures on the schematic at the corner. Every figure below comes from the model on those parameters.

| attempt | circuits | icp at every N | β | tt | ss | ff |
|---|---|---|---|---|---|---|
| 1 | before the injection limiter | 8 | stand-in | 5.86 to 9.16 MHz, 38.0° | 4.62 to 7.72 MHz, 38.3° | 6.79 to 10.21 MHz, 38.6° |
| 2 | before the injection limiter | 1 | stand-in | 1.39 to 4.43 MHz, 55.7° | 1.10 to 4.18 MHz, 56.2° | 1.57 to 4.63 MHz, 57.4° |
| 3 | with the injection limiter and cascoded pump switches | 1 | measured | 0.89 to 2.17 MHz, 56.8° | 0.61 to 1.93 MHz, 54.3° | 0.62 to 1.71 MHz, 19.9° |
| 4 | with the injection limiter and cascoded pump switches | 2 | measured | 1.57 to 2.75 MHz, 55.4° | 1.07 to 2.34 MHz, 54.9° | 0.93 to 1.98 MHz, 26.4° |

The specification asks for 0.7 to 5 MHz and at least 45° at every corner and N, in both modes. Attempt 4 is the model on the parameters that the bench wrote in attempt 3, with the table of attempt 4. At ff no code reaches 45°: the best margin is 36.6° at icp = 12 to 15, where tt's bandwidth reaches 7.3 to 8.5 MHz.

## Cause

R_p returns v_prop to v_mid, and the ring senses v_prop against ground. Every charge that the proportional pump moves therefore ends on the v_mid node, which the bias holds only through its resistor divider and its capacitor (16.0 kΩ with 6.2 pF at tt, measured at 10 MHz). The node relaxes with a time constant near 100 ns, so it adds a second proportional term about four times the R_p term, spread over ten reference cycles. That term raised the bandwidth and took the margin below 45° in attempt 1. The transistor loop shows the same slow term: after its 200 ps step the phase error undershoots by about 50 ps near cycle 10 and recovers over 20 cycles, which the model reproduces only with the v_mid node included.

With the cascoded switches of the proportional pump, the pump moves charge in pulse mode only when fb is late. Its slope is 4.1 µA with fb early against 66 µA with fb late at ss (38.7 µA held), because the dn branch does not turn on within a detector pulse of a few hundred picoseconds. The plant has one unit current for both signs, so the bench takes the slope of a line through all five offsets, and its figures for this circuit are a symmetric stand-in for a lopsided pump.

## Fix

Attempt 2 took icp = 1 at every N, which kept tt, ss and ff inside both rows with the typed β. With the measured β (0.085 to 0.090 at the early target) the table now takes icp = 2 at every N, designed on tt and ss, where the proportional pump still works with fb early. The phase margin at ff stays unmet until the circuit is mended. The lasting fixes are in the circuits: v_mid must be held at a low impedance for the proportional pump's current (see the note on cp_prop and v_mid), and the proportional pump's dn branch must switch within the detector's reset pulse.
