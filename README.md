# Maupil

Maupil is the core clock multiplier of a many-core accelerator on IHP SG13G2. It multiplies a 100 MHz reference by N = 6 to 10 (800 MHz at N = 8) with a dual-path charge-pump PLL around a three-stage single-ended current-starved ring, on thin-oxide sg13_lv devices from 1.14 to 1.26 V and -40 to 125 °C. Once per reference cycle a short pulse cut from the reference edge turns on an NMOS pull-down on ring node x0, which resets the ring's accumulated phase error (pulse injection, as in *A Low Phase Noise CMOS Ring Oscillator Using Phase Modulation and Pulse Injection Techniques*, Section II).

```
 ref ──┬──────────────► pfd ──up/dn──► cp_int ──v_int──┐
       │                 ▲             cp_prop ─v_prop─┤
       │                 │fb                            ▼
       │               div ◄── x2 ── ring (x0 x1 x2, band[3:0]) ── x1 ──► buf ──► clk_out (200 fF)
       │                 │n[3:0]          ▲ pull-down on x0
       └──► injector ─── pulse ───────────┘
              │ trim[7:0], inj_en          bias ──► every block
              └─► late0, late1 ──► logic (clk = ref) ◄── fb
```

This is the first landing: every analog block exists as first-cut transistors and the whole loop locks at the typical corner with injection on. The logic, the model, the drawn injected ring, the bring-up code and the datasheet are not built yet.

## Results

Every figure below comes from the schematic with estimated wire loads, in the CI run of commit fdae33d (the whole `signoff run` on signoff/maupil.toml), at the corner that it names. tt is 1.2 V and 25 °C, and ss and ff are the corners of the specification. Rows that the table marks unmet or not built stand in signoff/pending.

| row | limit | figure | run | from |
|---|---|---|---|---|
| output range, low end (range_low) | at most 600 MHz | 396.1 MHz at tt, 329.7 at ss, 509.3 at ff | ring bench | schematic |
| output range, high end (range_high) | at least 1000 MHz | 1659.2 MHz at tt, 1188.0 at ss, 2301.5 at ff | ring bench | schematic |
| band overlap (band_overlap) | at least 10% | 79.5% at tt, 59.3% at ss, 85.6% at ff | ring bench | schematic |
| band width, own row (band_width) | at least 20% | 50.6% at tt, 26.4% at ss, 68.3% at ff | ring bench | schematic |
| widest band step, own row (band_step) | at most 16% | 10.1% at tt, 10.5% at ss, 9.4% at ff | ring bench | schematic |
| range with 15% to spare, own rows (range_margin_low, range_margin_high) | at most 522 MHz, at least 1150 MHz | met at tt, ss and ff (figures above) | ring bench | schematic |
| pump hold, own row (pump_hold) | at most 5 mV | 0.001 mV at tt, 0.002 at ss, 0.001 at ff | pump bench | schematic |
| lock on transistors at tt (lock_typical) | 1 | 1 | loop bench, transistor run | schematic |
| lock on transistors at every corner (lock) | 1 | 1 at tt, 0 at ss (unmet), 1 at ff | loop bench, transistor run | schematic |
| reference spur (reference_spur) | at most -30 dBc | -43.52 dBc at tt, -46.31 at ss, -43.60 at ff | loop bench, transistor run | schematic |
| power at 800 MHz (power) | at most 12 mW at tt | 1.762 mW at tt without the logic (1.624 at ss, 2.050 at ff) | loop bench, transistor run | schematic |
| share of the phase error removed a cycle | none | 0.386 at tt, 0.373 at ss, 0.381 at ff | loop bench, transistor run | schematic |
| static phase error at the detector | none | -19.6 ps at tt, -48.7 at ss, -9.0 at ff (fb early) | loop bench, transistor run | schematic |
| bandwidth, phase margin, lock time, jitter | spec rows | not built | model | model |
| model against transistors (model_agreement) | at most 20% | not built | loop bench with the model | model |
| duty cycle, static phase error with mismatch and at every corner | spec rows | not built | duty and spe benches | schematic |
| logic, flow and bring-up rows | spec rows | not built | logic, flow, bringup | RTL |

At ss the phase error settles near -48 ps, but its last ten cycles drift 2.6 ps from the ten before, against the 2 ps that the lock decision allows, so the row lock stays open. The share of the error removed a cycle puts the closed-loop bandwidth with injection near 7.9 MHz by g/(z - 1 + g), above the 5 MHz limit, so the loop gains and the injection strength are to be redesigned with the model.

The plots come from the `make typical` run at tt on the schematic, on the circuits of commit fdae33d: the tuning of every band against v_int, and the transistor loop's phase error and v_int after the 200 ps step with injection on.

![Ring tuning at tt](doc/plots/tuning_tt.png) ![Lock transient at tt](doc/plots/lock_tt.png)

## Requirements

Sign-off needs the `signoff` command on your PATH. It is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list. The build also needs ngspice 45, xschem, make and Python 3.11 with venv, and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk). The Python packages (numpy, matplotlib, pytest) are installed into build/venv by the make targets.

## Commands

Install the Python packages, netlist the schematics, and run the ring and the loop at the typical corner with their plots (doc/plots):

    make typical

Run the tests, which are the whole sign-off run on signoff/maupil.toml followed by the unit tests of the measurement code:

    make test

`make bringup` runs the bring-up order at tt (see below). `.ci/run` installs what it needs, builds from source and calls `make test`.

## Design

| cell | function | first cut |
|---|---|---|
| pfd | tristate phase-frequency detector | two sg13g2_dfrbp_1, a NAND and a reset delay. Each output is gated by the shared reset, so up and dn fall one gate after reset (188 ps reset pulse at tt). loop_en low holds both flops in reset. |
| cp_int | integral pump and C_i | current steering into 20 pF of cap_cmim. The dump node follows v_int through a follower built from two complementary pairs. loop_en low steers both currents into the dump and holds v_int at v_mid. |
| cp_prop | proportional pump and filter | current steering into 4 kΩ of rppd to v_mid with 3 pF across it. The dump node follows v_mid. |
| ring | oscillator, bank, injection switch | three current-starved inverters with L = 0.26 µm starving devices, a replica V-to-I (K_prop about 0.4 K_int) and a 20 µA floor current, a 4-bit binary cap_cmim bank on every node, and a 0.22 µm pull-down on x0 |
| injector | pulse generator, trim, samplers | a starved ramp with seven 0.25 ns coarse units and 31 fine units of about 10.6 ps, a NAND3 edge cutter giving a 115 ps pulse, nine flops that retime trim and inj_en on the falling edge of ref, and two samplers on x0 and x1 |
| div | divider 4 to 15 | three TSPC 2/3 cells in a modulus chain with range extension, behind an input inverter on x2 |
| bias | references | a constant-gm core with cascoded mirrors, icp-scaled outputs for both pumps (1 µA and 8 µA a unit), 20 µA for the ring and the injector, and v_mid from an rppd divider with 6.2 pF |
| buf | output buffer | four tapered inverters from x1 into 200 fF |

The schematics are in cells/, one xschem file a cell with the reason for each size beside its device, edited in xschem or as text and netlisted by make. spice/core.spice connects the cells, and behav/ holds the behavioural stand-ins. The benches are plain ngspice decks written and run by benches/bench.py, and maupil/ holds the measurement code.

### Ports

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V, one domain |
| ref | in | 100 MHz CMOS reference |
| clk_out | out | output clock into 200 fF |
| fb | out | divided clock |
| late0, late1 | out | x0 and x1 sampled at the injection edge |
| n[3:0] | in | divide ratio |
| band[3:0] | in | capacitor bank code, 0 fastest |
| trim[7:0] | in | injection delay, coarse in [7:5], fine in [4:0] |
| icp[3:0] | in | pump current in units |
| loop_en | in | 0 holds the detector in reset and v_int and v_prop at v_mid |
| inj_en | in | 1 lets pulses reach the pull-down switch |

## Benches

The benches are command benches of signoff/maupil.toml. Each includes the corner's header and the netlist of its cells from signoff, feeds clocks through 200 Ω with 50 ps edges and codes through 1 kΩ, and loads clk_out with 200 fF of the kit's cparasitic. Every run uses one ngspice thread.

| bench | what it runs | figures |
|---|---|---|
| ring | the ring with its divider, buffer, the injector's two sampler flops and the bias, every band at v_int = 0.3 and 0.9 V, and bands 0 and 1 at v_mid | f_min_mhz, f_max_mhz, overlap_min_pct, band_width_min_pct, code0_step_pct |
| pump | bias, both pumps and the ring as their load, with loop_en low, up held high and icp = 15 | hold_mv |
| loop | the band search and the tuning of the chosen band on transistors, the settling run, the open-loop timing run, then the whole transistor loop | locked, spur_dbc, power_mw, correction_per_cycle, cpu_transistor_s |

The loop bench works in four steps, each a deck of its own.

1. It searches the band code at v_mid as the logic will, then measures the chosen band at five values of v_int and two of v_prop.
2. The settling run puts a behavioural ring and divider (behav/osc.spice, a tuning table and a divider delay from step 1) in place of the transistor ring, divider and buffer, keeps the detector, the pumps and the bias on transistors, and runs 100 reference cycles from the v_int that the table puts at 800 MHz. Injection is left out of this run, because the behavioural ring takes none, so the settled v_int is where injection moves no charge once the trim is aligned.
3. The open-loop timing run holds v_int and v_prop at their settled values on the transistor ring, divider and injector. It measures the ring frequency, the time from each rising edge of fb to the next falling edge of x0, and the injector's delay for each coarse code and each fine bit. v_int is then moved by the measured frequency error over K_int, and the trim code is chosen so the injected edge comes 10 ps before the ring's own edge when fb is aligned with ref.
4. The transistor run starts from the settled codes and voltages with the reference 200 ps early against the divider's first edge, injection on, for 60 reference cycles.

The loop counts as locked when every one of the last 20 reference cycles holds exactly 8 output cycles and the phase error (fb rising minus ref rising) has settled: each of the last 20 errors lies within 5 ps of their mean, and the means of their two halves differ by at most 2 ps. The spur is the larger of the sidebands at 700 and 900 MHz against the carrier, from a rectangular transform of clk_out over those 20 cycles. The power is the mean supply power over the same window. correction_per_cycle is the median share of the remaining phase error that each cycle removes after the step.

## Bring-up

The loop was first closed at tt on behavioural stand-ins of every block (behav/), and the blocks were then swapped to transistors one at a time while the loop kept locking. `make bringup` repeats the order with the settling-run deck. Each step runs 300 reference cycles from a v_int 20 mV below the value that the fitted tuning table puts at 800 MHz, with the ring, the divider and the injector behavioural. A step counts as locked when the last 20 phase errors lie within 20 ps of their mean and the means of their two halves differ by at most 20 ps. The last step is the loop bench's transistor run, in which every block is on transistors.

The table gives the `make bringup` run at tt on the schematic, and the whole loop from the `make typical` run, both on the circuits of commit fdae33d.

| step | blocks on transistors | locked | settled v_int (V) | last phase error (ps) | CPU s |
|---|---|---|---|---|---|
| behavioural | none | 1 | 0.6315 | -2 | 1.3 |
| pfd | detector | 1 | 0.6315 | 0 | 146 |
| pumps | detector, both pumps | 1 | 0.6317 | -6 | 209 |
| bias | detector, both pumps, bias | 1 | 0.6302 | 24 | 474 |
| whole loop (loop bench) | every block, injection on | 1 | 0.6374 at the end of the run | -19.6 | 962 |

## CPU time

The whole CI run of commit fdae33d (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 1816 s of wall time and 101 CPU-minutes. The table gives the ngspice CPU seconds of each bench in that run, one thread a run, as each bench prints them (cpu_s). Benches at different corners run in parallel.

| bench | tt | ss | ff |
|---|---|---|---|
| ring | 393 | 360 | 425 |
| pump | 12 | 12 | 15 |
| loop, block runs and settling run | 456 | 445 | 574 |
| loop, transistor run (60 reference cycles) | 1122 | 1019 | 1213 |

The transistor run at ff took 1213 CPU s, 13 s over the 20 minutes allowed for one ngspice run. Cut to its first 50 cycles, the same run's phase errors at ff no longer pass the settling test, so the run can't simply be shortened with the present loop gains. This stands in signoff/pending until the loop gains are redesigned.

## Open items

Everything that is not met or not built yet is listed, with its reason, in signoff/pending, which CI prints.
