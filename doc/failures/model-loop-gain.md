# Model: loop bandwidth and phase margin at icp = 8

## What failed

With every N at icp = 8, the model bench's sampled loop put the closed-loop bandwidth at 5.95 to 9.29 MHz and the phase margin at 37.9° at tt (4.62 to 7.72 MHz and 38.3° at ss), against the specification's 0.7 to 5 MHz and 45°. Both figures come from the model on parameters measured on the schematic by the model bench, with the typed injection stand-in (0.2 of a late error removed a cycle).

## Cause

R_p returns v_prop to v_mid, and the ring senses v_prop against ground. Every charge that the proportional pump moves therefore ends on the v_mid node, which the bias holds only through its resistor divider and its capacitor (16.0 kΩ with 6.2 pF at tt, measured at 10 MHz). The node relaxes with a time constant near 100 ns, so it adds a second proportional term about four times the R_p term (R_mid/R_p), spread over ten reference cycles. That term raises the bandwidth and its lag takes the phase margin below 45° without injection. The pumps in pulse mode also move about 37% more charge per picosecond of phase error than their held currents (1.39 µA and 9.05 µA a unit against 1.01 µA and 7.66 µA at tt).

The transistor loop shows the same slow term: after the 200 ps step its phase error undershoots by about 50 ps near cycle 10 and recovers over 20 cycles, which the model reproduces only with the v_mid node included.

## Fix

The ICP table now takes icp = 1 at every N, which is the code that keeps tt and ss farthest inside the rows (1.09 to 4.45 MHz and at least 55.6° with the stand-in β). This leaves little integral gain (K_I·T near 0.0006), so lock is slower. The lasting fix is in the circuits, where v_mid must be held at a low impedance for the proportional pump's current (see the note on cp_prop and v_mid), after which the table can be designed again from the measured gains.
