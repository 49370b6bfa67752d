# Ring power-down

When pd is high, the drawn ring cell stops its current and parks its nodes low, as Maupil architecture, section Modes, asks. A local inverter makes pd_b from pd. pd_b pulls pg to vdd and opens a switch at the vss end of each control resistor, RINT and RPROP. pd pulls n_starve to vss, MNMIN's gate (min_f) to vss, and each of x0, x1 and x2 to vss. With pg at vdd and n_starve at vss every starver is off, and the node pull-downs hold the ring against the starvers' leakage, so x1 and x2 stop toggling clk_out and the divider (Design review of the architecture, DR31).

v_int and v_prop keep their levels through power-down, so MNINT and MNPROP would still conduct from pg, which now sits at vdd. The switches under RINT and RPROP stop that current without touching the control nodes. A switch in series with a source resistor adds its on-resistance to the degeneration, so each is sized to a small share of its resistor.

## Devices

Every device below is in cells/ring.sch, with the reason for its size beside it, and is drawn in layout/injected_ring.tcl (see Injected ring layout, Floor plan).

| device | W / L (µm) | gate | drain | size |
|---|---|---|---|---|
| MPPDB, MNPDB | 1 / 0.13, 0.5 / 0.13 | pd | pd_b | charge the switch gates (about 0.6 pF) in a few ns |
| MPPGOFF | 1 / 0.13 | pd_b | pg | holds pg at vdd against leakage once the sinks are cut; off, it leaks 15 nA at ff and 125 °C against 0.9 mA in MPD |
| MNNSOFF | 1 / 0.13 | pd | n_starve | holds n_starve at vss against MPN's leakage |
| MNINTSW | 240 / 0.13, 48 fingers | pd_b | RINT's foot | about 3.8 Ω at ss, 125 °C and 1 mA, 1.6% of RINT's 240 Ω |
| MNPROPSW | 30 / 0.13, 6 fingers | pd_b | RPROP's foot | about 31 Ω at ss and 125 °C, under 3% of RPROP's 1.17 kΩ |
| MNMINOFF | 0.5 / 0.5 | pd | min_f | the long channel keeps its leakage off the filtered node |
| MNXOFF0, MNXOFF1, MNXOFF2 | 0.3 / 0.13 | pd | x0, x1, x2 | alike on the three nodes, about 0.3 fF each, and still far stronger than the leakage |

## Normal operation

With pd low the ring works as before, with two small changes: the switches add their on-resistance to RINT and RPROP, and the node pull-downs and their wiring add about 1.3 fF to each ring node (0.96 fF of it extracted wiring, of which 0.3 fF is to the pd line). The added load weighs most in band 0, so the top of the range moves most.

The table compares the ring bench on the extracted cell before the power-down devices (CI run of commit 9b1ef4e, as given under Results in the project overview) with the same bench on commit ee6688c (`signoff sim signoff/maupil.toml ring --corner tt,ss,ff`, extracted ring). Each figure is the worst of the four supply and temperature points of its corner.

| row | limit | corner | before | after |
|---|---|---|---|---|
| range_low | at most 600 MHz | tt | 318.6 | 314.7 |
| | | ss | 214.5 | 212.7 |
| | | ff | 470.7 | 461.7 |
| range_high | at least 1000 MHz | tt | 1554.8 | 1516.4 |
| | | ss | 1202.7 | 1172.5 |
| | | ff | 2021.3 | 1971.0 |
| band_overlap | at least 10% | tt | 81.5 | 81.9 |
| | | ss | 84.6 | 84.8 |
| | | ff | 78.5 | 79.1 |

range_margin_high (at least 1150 MHz) takes the figure of range_high, so its margin at ss, 1.14 V and 125 °C is now 2.0%. The drawn cell's own row, range_high_drawn, gives 1172.5 MHz at the same point in `signoff run signoff/maupil_ring.toml` on commit ee6688c.

The top of the range falls by 2.5% at every corner, and the bottom by 0.8 to 1.9%. band_width and band_step do not get worse (54.9% and 13.5% at their worst points, against 53.8% and 13.9%).

The fixed capacitor on each node (CFIX0 to CFIX2) is now 1.56 µm where it was 1.8 µm, about 3.9 fF in place of 5.2 fF, which gives back the 1.3 fF that the pull-down and its wiring add, so the bands are again those that the ICP table and the trim were centred on. In the CI run of commit c4be7a9 range_high gave 1203.3 MHz at ss, 1.14 V and 125 °C (1551.7 at tt and 2013.7 at ff at their worst points), range_low 467.1 MHz at ff, 1.26 V and 125 °C, band_overlap 78.5% and band_step 13.9% at their worst points, and the drawn cell alone in signoff/maupil_ring.toml 1203.3 MHz; drc and lvs pass. The gain table below is from before the capacitors changed.

The tuning gain falls by less than the frequency, because most of the change is the added node load, which scales a whole band, and the switch under RINT takes only about 0.5% off the current at the top. The table gives the gain over v_int from 0.3 to 0.9 V from the ring bench's band tables at 1.14 V and 125 °C on the extracted cell, before (commit b87ac9c, `signoff sim signoff/maupil.toml ring --corner tt,ss --at vdd=1.14 --at temp=125`) and after (the run of commit ee6688c above). The loop and model benches take the gain from their own measurements.

| corner | band 0 (MHz/V) | band 7 (MHz/V) | band 15 (MHz/V) |
|---|---|---|---|
| tt | 1076 to 1056 (-1.9%) | 669 to 661 (-1.1%) | 460 to 456 (-0.8%) |
| ss | 966 to 946 (-2.1%) | 560 to 553 (-1.3%) | 377 to 373 (-1.0%) |

## Power-down and power-up

The figures below come from a transient of the extracted cell (commit ee6688c) with the divider's schematic and the logic's loads on fb, outside the benches: the ring runs in band 12 with v_int and v_prop at vdd/2, pd rises at 200 ns and i_ring's 20 µA stops with it, and the state is read from 1.0 to 1.5 µs (the current from 1.2 µs).

| figure | tt, 1.2 V, 25 °C | ff, 1.26 V, 125 °C |
|---|---|---|
| cell supply current | 22 nA | 3.4 µA |
| highest of x0, x1, x2 | 0.006 mV | 0.16 mV |
| pg | vdd less 0.03 mV | vdd less 2.9 mV |
| n_starve | 0.001 mV | 0.26 mV |
| clk_out and fb | static | static |

Note that the divider is outside the cell and is not stopped by pd. In the same runs its supply current was 14.5 µA at tt and 164 µA at ff, 1.26 V and 125 °C with x2 parked low, which the core's power-down rows must cover.

When pd falls, the V-to-I currents return at once and the ring restarts from all three nodes low. In a second transient of the same cell at tt, started in power-down with pd released at 50 ns, clk_out gives its first rising edge 6.5 ns later and fb follows 19 ns after the release. min_f comes back through RMINF with the floor filter's 1.35 µs time constant, so the floor's gate is within 1.2% of its level after the 6 µs bias wait.
