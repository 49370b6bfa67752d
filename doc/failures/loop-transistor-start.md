# Loop bench: the transistor run's start with the logic in the run

## What failed

Four loop bench runs at tt (schematic) failed to start the transistor loop where the settling run left it.

1. With the logic in the run through d_cosim, the first phase error was -677 ps against +178 ps intended, and the loop settled one output period away (-1270 ps). d_cosim passes an output to the circuit only when it changes, so the codes stayed at the bridges' zeros (loop_en low, band 0, N = 0) until the first reference edge.
2. With the codes loaded at 1 ps, the first error was right (+46 ps), but the ring ran 2% fast and slowed over some 150 ns, and the error ran to -711 ps. The operating point still saw icp = 0, and the bias mirrors settle slowly after icp changes. The timing run also used icp = 8 against the loop's own code, which moves the ring by about 0.8%.
3. With the code nets preset and the timing run at the loop's icp, the error fell from +44 ps and settled near -30 ps at tt and -46 ps at ss, against a lock point near -2 ps. The logic's search ran on a plant whose ring edge sat 20 to 40 ps from where the timing run had measured it, so the trim put the injected edge 38 ps (tt) and 69 ps (ss) ahead of the ring's own edge, and the pull-down dragged the ring's phase by that much.

## Fix

The wrapper (benches/loop_logic.sv) holds every output low until a start input steps at 1 ps, and d_cosim takes a 1 ps delay, so the loaded codes reach the core within the first 50 ps. The code nets are preset in the operating point, a short start run of the same deck gives its own first fb edge, and the timing run uses the loop's icp. The plant for the logic's search takes the divider delay that puts its ring edge where the timing run found it.

## Still open at ff

With the plant given the measured ring edge, the search at ff chose trim 3/9 instead of 3/10. In that run the transistor ring's x0 edge sat about 450 ps from where the open-loop timing run had put it against fb, so the first injected edge landed mid-cycle and the phase error jumped from +44 to -413 ps (static error -280 ps), then recovered over the run. The run with 3/10 had held the count and corrected the step. The cause, a divider or start state at ff that differs between the timing deck and the transistor deck, is not found yet, and row lock stays open at ff.
