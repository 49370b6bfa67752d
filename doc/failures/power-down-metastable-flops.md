# Power-down operating point with the retiming flops at mid-rail

## What failed

After the ring's fixed capacitors were changed, the power-down bench at tt, 1.2 V and 25 °C gave 394.26 µA at its operating point, against 0.17 µA in the CI run of commit 6f5bc8c, and failed power_down_supply_typical (`signoff sim signoff/maupil.toml power_down --corner tt`, extracted ring). At ff, 1.14 V and 125 °C the operating point had already failed in the deck's first two ways in that CI run, which cost 344 s for one point at the end of the sign-off.

## Cause

The operating point printed with every node showed the injector's nine retiming flops (trim and inj_en) with their master latch balanced at mid-rail (0.59 V on both storage nodes) and every stage behind it drawing crowbar current. In power-down the reference input is gated and ref_clk stands still, so no clock edge sets the flops; their RESET_B was tied to vdd, so nothing else did either. A real latch falls to one side at once, but the solver's source stepping ramps both sides of the latch alike and may end on the balanced solution. Which solution it ends on depends on the order of the nodes in the netlist, so a change of the extracted ring moved it.

## Fix

The flops' RESET_B is now pd_b (cells/injector.sch), so in power-down they rest cleared, at trim 0 with inj_en low, and the first reference edge after the wake loads the codes again; while the core runs, pd_b is high as vdd was. With that change the bench gave 4.042 µA at tt (0.159 µA at its operating point) and the four supply and temperature points at tt 3.80 to 8.47 µA (`signoff sim signoff/maupil.toml power_down --corner tt`), and at ff, 1.14 V and 125 °C it found its operating point in the deck's first way, in 113.8 CPU seconds, and gave 16.90 µA.
