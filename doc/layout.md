# Injected ring layout

The drawn block `injected_ring` is one Magic Tcl script, layout/injected_ring.tcl. It places the kit's own device generators (`magic::gencell_makecell`) by explicit coordinates and wires them by hand, with no router. `make gds` runs it and writes build/gds/injected_ring.gds, and `make layout-png` draws doc/plots/injected_ring_layout.png from that GDS.

![Injected ring layout](plots/injected_ring_layout.png)

## Floor plan

The three ring stages are one cell, `ring_stage`, placed three times in a row at a pitch of 19.5 µm, so x0, x1 and x2 are driven through identical geometry. From the bottom, a stage holds its four band switches, the 4 × 4 grid of 2 µm cap_cmim units on a 3.9 µm pitch (groups of 8, 4, 2 and 1 on merged Metal5 bottom plates, one slot left free) with a fixed 1.56 µm unit to vss one pitch to its right, a channel for the ring tracks, the vss rail, the NMOS row (MNS, MNI), the pg and n_starve lines, the PMOS row (MPS, MPI) and the vdd rail. The inverter's output column runs straight down into the bank's free slot, where a via stack reaches the TopMetal1 strips that join the top plates over the bank.

Slot by slot, left to right, the stages are stage 3 (drives x0), stage 2 (x2) and stage 1 (x1). Each ring node has its own Metal3 track in the channel, and all three tracks span the same length, so every node carries the same wire and the same crossings. The tracks are 3.3 µm apart, because a coupling between two ring nodes acts about twice on the node.

Right of each inverter is a tap zone drawn alike in every slot: a 1 µm / 0.13 µm switch with its drain on the node, then a load inverter. x0 gets MNSW with its limiter MNLIM and the load MPLD0/MNLD0, x1 gets the dummy MNSWD1 and the buffer's first inverter MP1/MN1, and x2 gets the dummy MNSWD2 and MPLD2/MNLD2. The rest of the buffer (MP2 to MP4, MN2 to MN4) continues the device rows right of the last slot. The bias section, `ring_bias`, sits right of the buffer with its vdd pin on the vdd rail. It holds the starving chain (MPD and MPN as four alike blocks of 12 fingers of 10 µm at 0.78 µm, so the 1:3 copy uses the same fingers, and MND), the two V-to-I branches over their rppd resistors, and the floor (MPMIN, MPMINM, MNMIND, MNMIN and RMINF). The four 30 µm MIMs of the floor's filter lie over the whole section, so Metal5 and TopMetal1 carry no wiring there. RMINF is drawn as two 40.59 µm segments in series, because the schematic's one bend makes it 81.18 µm long.

The power-down devices are drawn where their nets already run. Each stage holds a 0.3 µm pull-down (MNXOFF) left of MNS in its NMOS row, with its drain on a 5 µm Metal4 jumper to the stage's input column, so each ring node gets one pull-down in the slot that reads it and the three are drawn alike. The pd line runs in Metal3 between the vss rail and n_starve from the cell's left edge, where its port is, over every stage into the bias section. Right of the buffer, the pd_b inverter (MPPDB, MNPDB) drives the pg pull-up MPPGOFF, which stands over the n_starve pull-down MNNSOFF in the same column. pd_b then steps down the gap before the bias section on Metal4 to the two switches under the bias section's vss band: MNPROPSW (6 fingers of 5 µm) under RPROP and MNINTSW (48 fingers of 5 µm) under RINT. Each resistor's bottom head drops to its switch's drains on a Metal2 plate, the guard ring keeps its own Metal1 tie to the band at the plate's left end, and the switch's sources return to the band on Metal3 up its right side. MNMINOFF (0.5 µm / 0.5 µm) shares MNMIN's tie rail, with its drain on MNMIN's gate row (min_f) and its gate on the end of the pd line.

| Item | Value |
| --- | --- |
| Rails | vdd 2 µm and vss 1.5 µm of Metal3 over the whole block, a second 1 µm vss rail under the band switches, joined at both ends of the ring |
| Ring tracks | Metal3, 0.24 µm wide, 3.3 µm apart |
| Bank | 15 units of 2 µm a node and a fixed 1.56 µm unit, top plates on TopMetal1, b0 reaches its switch on Metal4 |
| Ties | a substrate tie under each vss rail, an n-well tie under vdd |
| Power-down lines | pd on Metal3 at 29.35 to 29.65 µm over the whole width, pd_b on Metal3 at 28.5 to 28.8 µm from its inverter to the gap, then Metal4 |

## Checks

Run the layout checks from the repository's root:

```
make netlists gds
signoff run signoff/maupil_ring.toml --only drc,lvs,pex -v
signoff extract signoff/maupil_ring.toml
```

Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so `make gds` adds these layers with tools/gds_resistor_layers.py after Magic has written the GDS.

tests/faults/layout_open_via.patch is a planted layout fault: the bank's via stack starts one level too high, so the MIM top plates float off the ring nodes. DRC passes on it and LVS fails.
