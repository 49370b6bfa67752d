# Power-down and power-up

The core has one power-down input, `pd`, which is high in power-down. The logic drives it from its PD state, in which it also holds loop_en and inj_en low and keeps the band and trim codes. The reference keeps running. Each block that takes pd makes its own pd_b.

| Block | In power-down |
| --- | --- |
| bias | pgate is pulled to vdd and nbias to vss, so the constant-gm core and every output leg are off. The start-up pull-up MSU has its gate on pd, and nstart is held low, so MSI stays off. Both sides of the v_mid divider open. |
| injected_ring | pg goes to vdd, n_starve to vss, and x0, x1 and x2 are held low, so clk_out rests low. |
| injector | ref_n is held high, the state of ref low, so the ramp stays cleared and nothing behind the input switches with the reference. The nine retiming flops of the trim and inj_en are held cleared through their RESET_B, because with ref_clk still no edge sets them (doc/failures/power-down-metastable-flops.md); the first reference edge after the wake loads the codes again. |
| div | The output of every clocked cell is held low. With x2 low the cells' clocks are low, so fb rests low. |
| cp_int, cp_prop, pfd | No pd input. With loop_en low the pumps' hold switches tie v_int and v_prop to v_mid, and the three float together once the divider is open. |

With pd low the bias gives its former currents within 0.1% at every corner (0.09% at ff, 1.26 V and 125 °C, bias alone against its former netlist), and v_mid moves by less than 2 mV, because the divider's switches are matched at about 15 Ω each. The pump match bench's unit currents moved by 0.03% at most (tt, schematic). The injector's gated input moves its delay by -3.4 ps at tt, and the divider's pull-downs delay fb by 0.6 ps rising and 1.8 ps falling, both from the blocks alone against their former netlists.

The PFD keeps no pd input. Its reference buffer and flip-flop clock draw 3.4 µA at tt, most of what is left in power-down.

## Power-down bench

The power_down bench (`python3 benches/power.py down`, deck benches/power_down.cir) runs the whole maupil_core with the logic's loads in power-down, with the reset codes (band 8, trim 128, ICP 11, N = 8) and the reference at 100 MHz through 200 Ω. It runs 1 µs of the reference from an operating point, which ngspice solves with the reference low at the transient's first point, and the figures at the operating point come from that first point. Every node has a 10 GΩ shunt to vss, because v_mid, v_int, v_prop and the pumps' inner nodes are held by leakage alone in power-down and the operating point at ff, 1.26 V and 125 °C failed without it. The deck's last way, tried only when the others fail, takes 1 GΩ, which reads up to about 1 µA high (doc/failures/power-down-ff-hot-op.md).

| Figure | Meaning |
| --- | --- |
| supply_ua | supply current, the larger of its mean over the transient (supply_mean_ua) and its value at the operating point (supply_op_ua) |
| node_max_mv | largest magnitude of x0, x1 or x2 over both |
| output_swing_mv | larger swing of clk_out or fb over both, with their edge counts beside |

The supply current must be at most 10 µA at tt, 1.2 V and 25 °C and at most 100 µA at every corner, supply and temperature. The nodes must stay within 50 mV of vss, and clk_out and fb must swing by less than 50 mV.

| Point | supply_ua | node_max_mv | output_swing_mv |
| --- | --- | --- | --- |
| tt, 1.2 V, 25 °C | 4.04 | 0.0007 | 0.0000 |
| tt, 1.14 V, -40 °C | 3.80 | 0.0003 | 0.0000 |
| tt, 1.26 V, -40 °C | 4.17 | 0.0004 | 0.0000 |
| tt, 1.14 V, 125 °C | 7.73 | 0.070 | 0.0000 |
| tt, 1.26 V, 125 °C | 8.47 | 0.063 | 0.0000 |
| ss, 1.14 V, -40 °C | 3.55 | 0.0003 | 0.0000 |
| ss, 1.26 V, -40 °C | 3.77 | 0.0003 | 0.0000 |
| ss, 1.14 V, 125 °C | 4.75 | 0.039 | 0.0000 |
| ss, 1.26 V, 125 °C | 5.27 | 0.035 | 0.0000 |
| ff, 1.14 V, -40 °C | 3.70 | 0.0005 | 0.0000 |
| ff, 1.26 V, -40 °C | 4.19 | 0.0006 | 0.0000 |
| ff, 1.14 V, 125 °C | 16.90 | 0.176 | 0.0000 |
| ff, 1.26 V, 125 °C | 111.53 (operating point; 18.99 as the mean) | 0.159 | 0.0000 |

Every row comes from the CI run of commit c4be7a9, on the extracted ring with the other blocks' schematics. At ff, 1.26 V and 125 °C the operating point, found only in the deck's third way, held the injector's sampler latch XS1 balanced at mid-rail, so the row power_down_supply_range failed there. The deck now solves its operating point with the four sampler latches holding the low of the parked ring, and the same point gave 17.96 µA (13.98 µA at the operating point) and nodes within 0.16 mV (`signoff sim signoff/maupil.toml power_down --corner ff --at temp=125 --at vdd=1.26`, commit 0afa1e9; doc/failures/power-down-sampler-latch.md). The short run at tt gave 3.70 µA.

A run takes about 100 CPU seconds, most of it in the 200 reference edges, at each of which the whole core is evaluated some 20 times. A larger step cap does not help: with 5 ns the run reached its point limit halfway, since every edge's breakpoints cut the step, and a reference without breakpoints (a steep function of a sine) gave 1.17 µA against 4.04 µA at tt, its edges stepped over.

The power_down_short bench (`python3 benches/power.py down short`) runs the same deck for its operating point and the first two reference cycles, 20 ns, at tt alone, in about 15 CPU seconds, with its own row power_down_short_supply at 10 µA. The planted divider-switch fault (tests/faults/bias_divider_switch_phase.patch) is aimed at it, and gave 577.1 µA there (`signoff sim signoff/maupil.toml power_down_short --corner tt` on a patched copy, schematic).

## Power-up bench

The power_up bench (`python3 benches/power.py up`) makes three runs and reports the worst as settle_us:

| Run | Stimulus | Timed from |
| --- | --- | --- |
| ramp_1us | vdd from 0 to its value in 1 µs, pd low | vdd at 90% |
| ramp_100us | vdd from 0 to its value in 100 µs, pd low | vdd at 90% |
| wake | vdd up, pd from high at the operating point to low at 0.1 µs | pd falling |

A run has settled when three things hold from then to the end of the run:

| Figure | Settled when |
| --- | --- |
| bias_us | the bias current is within 5% of its final value |
| mid_us | v_mid over vdd is within 1% of its final ratio |
| ring_us | x1 swings below 25% and above 75% of vdd, both ways, in every 0.1 µs, and does not stop |

v_mid is judged as a fraction of the supply, because in the 100 µs ramp vdd still rises by a tenth for 10 µs after its 90% point, and the divider follows it. The ring is judged by its swing and not by a steady period, as the architecture (Modes) and the design review (DR27) ask. The band search counts the ring over 32 and 128 reference cycles and reads it within 1% only while it moves by less than about 1% a microsecond, so a drifting ring still matters there (doc/failures/power-up-vint-hold.md).

The final values come from a separate run of benches/power_up_bias.cir, the bias and both pumps alone, ramped in 1 µs and held at the full supply to 40 µs with a 20 ns step. The bias current and v_mid averaged over its last microsecond are the final values (final_current_ua, final_mid_v and final_ratio). Because that run starts from no supply too, a bias core left in its zero-current state gives a final current below 1 µA, which fails the bench. The same run gives v_int's settling, which binds no row:

| Figure | Meaning |
| --- | --- |
| vint_offset_mv | v_int less v_mid at 90% of the supply |
| vint_settle_us | time from 90% of the supply until v_int stays within 10 mV of v_mid |

settle_us must be at most 6 µs, the logic's 600-cycle bias wait, at ss, 1.14 V, -40 °C and at ff, 1.26 V, 125 °C. make crossings runs it at the other supply and temperature points.

The circuit is the core as the logic holds it in BIAS: the bias, both pumps and the drawn ring with its buffer, loop_en and inj_en low, band 8 and ICP 11, with the codes following the supply. The detector, the divider and the injector are left out, because they are static or only load the ring and the bias in this state, and each block costs time at every step of the ring. The injector's bias leg sinks through a sensing source, which gives the bias current.

The 1 µs ramp runs the whole circuit from vdd = 0, so the start-up branch and the ring's floor behind its 1.35 µs filter are in it. The ring runs for most of a 100 µs ramp, and to follow it would take hours, so the slow ramp runs in two parts. benches/power_up_bias.cir ramps the bias and the pumps alone to 90% with a 50 ns step, and every node voltage at its end is carried as an initial condition into benches/power_up.cir, where the ring starts from its operating point and the supply goes on to its final value. Each ring run has a 100 ps step and lasts 0.6 µs past its start for the 1 µs ramp, 0.4 µs for the 100 µs ramp and 0.9 µs for the wake, whose v_mid takes up to 0.5 µs. A run that has not settled 0.2 µs before its end runs again for 4.5 µs. A run that has not settled by then fails, so the bench can show settling within about 4.3 µs and not up to the full 6 µs. The bench prints each run's CPU seconds and their sum (cpu_s). A run already in signoff's run store counts as 0 s. After the final run the three runs go side by side, each in a thread of the bench and a folder of its own, so a point's wall time is its longest run's: at ff, 1.26 V and 125 °C 177 s against 386 s one after another, with the same figures (settle_us 0.311, 413 CPU seconds; `signoff sim signoff/maupil.toml power_up --corner ff --at temp=125 --at vdd=1.26` on the circuits of commit 34ee6f7 with the change, extracted ring, against the CI run of commit 6f5bc8c).

## Power-up results

The figures below come from signoff sim runs on the extracted ring with the schematic bias and pumps, with a 100 ps step. The ff row is from commit 0ecc60d with the present windows. The other points are from commit 1b447c2, whose first windows were 0.6 µs for all three runs, and the ss row gave the same figures again at commit 0ecc60d in 198 CPU seconds.

| Point | ramp_1us | ramp_100us | wake | settle_us | vint_settle_us | cpu_s |
| --- | --- | --- | --- | --- | --- | --- |
| ss, 1.14 V, -40 °C (row) | 0.294 | 0.037 | 0.203 | 0.294 | 10.3 | 190 |
| ff, 1.26 V, 125 °C (row) | 0.181 | 0.008 | 0.521 | 0.521 | 0.45 | 367 |
| ss_cold, 1.14 V, -40 °C | 0.294 | 0.037 | 0.203 | 0.294 | 10.3 | 192 |
| ff_hot_low, 1.14 V, 125 °C | 0.201 | 0.009 | 0.329 | 0.329 | 0.61 | 351 |
| ss_passives_fast, 1.14 V, 125 °C | 0.222 | 0.013 | 0.309 | 0.309 | 1.85 | 274 |
| ff_passives_slow, 1.26 V, -40 °C | 0.277 | 0.009 | 0.397 | 0.397 | 0.81 | 348 |

In the CI run of commit c4be7a9, with the three runs side by side, the row points gave settle_us 0.294 µs at ss, 1.14 V, -40 °C and 0.311 µs at ff, 1.26 V, 125 °C, in 250 and 437 CPU seconds. The crossing rows come from `signoff sim benches/crossings.toml power_up`, the row points from `signoff sim signoff/maupil.toml power_up` at each row's corner, supply and temperature. cpu_s here adds the time of the runs that signoff's run store served. The bias current is within 5% of its final value at 90% of the supply in every ramp but the 1 µs ramp at ss_passives_fast (0.128 µs), and the ring runs within 0.06 µs in every run but the ff row's wake. v_mid sets settle_us everywhere but at the ff row, where x1's top stays under 90% of the supply for more than 0.1 µs about 0.5 µs after the wake (90.1% at most in that span).

At ss and -40 °C v_int is still 326 mV below v_mid at 90% of the supply and takes 10.3 µs to come within 10 mV, so the ring runs at the bias wait's end but its frequency still drifts. This binds no row (doc/failures/power-up-vint-hold.md).

At ff, 1.26 V and 125 °C x1's top is close to the 90% bound once the ring's floor filter has charged. A 4.5 µs wake run (the rerun at commit 1b447c2, because the wake had not settled 0.2 µs before the end of its 0.6 µs window) showed x1 between 0.09 and 1.131 to 1.134 V from 1.25 µs after pd falling on, against 1.134 V for 90% of the supply, while the 0.6 µs and 0.9 µs runs still see 1.15 V (91.8% at the end of the 1 µs ramp's run). The ring keeps running, but a run long enough for the floor to settle finds no full swing by this rule, so the row's margin at this point is nil.
