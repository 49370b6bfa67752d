# Loop bench: the transistor run's start with the logic in the run

## What failed

Four loop bench runs at tt (schematic) failed to start the transistor loop where the settling run left it.

1. With the logic in the run through d_cosim, the first phase error was -677 ps against +178 ps intended, and the loop settled one output period away (-1270 ps). d_cosim passes an output to the circuit only when it changes, so the codes stayed at the bridges' zeros (loop_en low, band 0, N = 0) until the first reference edge.
2. With the codes loaded at 1 ps, the first error was right (+46 ps), but the ring ran 2% fast and slowed over some 150 ns, and the error ran to -711 ps. The operating point still saw icp = 0, and the bias mirrors settle slowly after icp changes. The timing run also used icp = 8 against the loop's own code, which moves the ring by about 0.8%.
3. With the code nets preset and the timing run at the loop's icp, the error fell from +44 ps and settled near -30 ps at tt and -46 ps at ss, against a lock point near -2 ps. The logic's search ran on a plant whose ring edge sat 20 to 40 ps from where the timing run had measured it, so the trim put the injected edge 38 ps (tt) and 69 ps (ss) ahead of the ring's own edge, and the pull-down dragged the ring's phase by that much.

## Fix

The wrapper (benches/loop_logic.sv) holds every output low until a start input steps at 1 ps, and d_cosim takes a 1 ps delay, so the loaded codes reach the core within the first 50 ps. The code nets are preset in the operating point, a short start run of the same deck gives its own first fb edge, and the timing run uses the loop's icp. The plant for the logic's search takes the divider delay that puts its ring edge where the timing run found it.

## The miss at ff

With the plant given the measured ring edge, the search at ff chose trim 3/9 instead of 3/10. In that run (CI run of ebf7670, schematic) the first phase error was +44 ps as intended, but the second was -413 ps, the first reference cycle held 9 output cycles, and the error recovered only to -276 ps by the end (static error -280 ps), so row lock missed. The ring's x0 edge sat about 450 ps from where the open-loop timing run had put it against fb.

### Cause

The detector's up flop came out of the operating point set at ff. Both flops of the PFD (sg13g2_dfrbp_1) are bistable at the operating point, which the loop deck solves with loop_en high and no clock edge, so either state is a solution, and at ff the solver picked up = 1. The proportional pump then drove v_prop from 0.629 V to 0.805 V and v_int up by 4 mV before the first fb edge at 10.5 ns reset the detector, and the ring's period fell from 1259 ps to 1168 ps over those 10 ns. The short start run had the same fault, so its first fb edge was right but the ring behind it was running 7% fast. The timing deck has no detector and was not affected. A rerun of the same deck and files with ref held off (ff, schematic) confirmed it: with the flops cleared, up stayed low, v_prop held 0.630 V and the ring's period held 1249 to 1250 ps.

### Fix

The transistor deck clears both detector flops in its `.ic` (Q is node net5 in the kit's cell, and the dn flop's master, net4, too, since fb is high at the start and its slave follows the master). In the chip the logic holds loop_en low at power-up, which keeps the detector in reset, so the cleared state is the one the loop closes from. With the start fixed, the first fb edge of the transistor deck falls within 2 to 4 ps of the timing run's first edge scaled to the corrected frequency (CI run of ebf7670 at tt and ss, and the rerun at ff), so the start run was dropped and the bench takes the reference's delay from the timing run.

With the flops cleared, the run at ff on commit 9b91ccd held 8 output cycles in every reference cycle, and the phase error fell from +41 ps to -27 ps over the 17 cycles, so lock was met there. The spur was -49.3 dBc (loop bench, ff, schematic).

## The first cycle without a pulse

In the same set of runs (commit 9b91ccd) lock missed at ss, because the error rose from +45 ps to +46 ps in the first cycle. The first cycle had no injection pulse at every corner. The injector retimes inj_en and the trim on the falling edge of ref, and the reference starts low, so the retiming flops keep the states that the operating point gave them, and inj_en came out low. The ring, whose v_int is set for the injection's advance a cycle, then fell behind by that advance (6.9 ps at ss), more than the proportional path recovered from the 46 ps step.

The transistor deck now presets the injector's nine retiming flops to inj_en high and the loaded trim, as in a loop that has run. A short run at ff confirmed the pulse in the first cycle and the flops' states.

With both presets (commit 741b49c), every corner's first cycle has its pulse and every cycle 8 output cycles. The first correction moved the error towards the lock point at ff (+44 to +36 ps) and tt (+44 to +41 ps). At ss the error rose from +46 to +52 ps, because that run's v_int left the ring 1320 ppm slow (see loop-model-agreement.md). In the final form (commit 23efc63) the ss run's first correction took the error from +45 to +34 ps and lock was met there.


The CI run of commit 9d3a4a9 (schematic, with the quieter starving chain) locked at tt, ss and ff, with the ring's own edge 2.3, 6.6 and 5.4 ps after the injected one in the sampling cycle.
