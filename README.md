# Maupil

Maupil is the core clock multiplier of a many-core accelerator on IHP SG13G2. It multiplies a 100 MHz reference by N = 6 to 10 (800 MHz at N = 8) with a dual-path charge-pump PLL around a three-stage single-ended current-starved ring, on thin-oxide sg13_lv devices from 1.14 to 1.26 V and -40 to 125 °C. Once per reference cycle a short pulse cut from the reference edge turns on an NMOS pull-down on ring node x0, which resets the ring's accumulated phase error (pulse injection, as in *A Low Phase Noise CMOS Ring Oscillator Using Phase Modulation and Pulse Injection Techniques*, Section II). A sequencer in SystemVerilog picks the band, closes the loop, trims the injection timing with the switch held off, turns injection on and then keeps the trim tracking.

```
 ref ──┬──────────────► pfd ──up/dn──► cp_int ──v_int──┐
       │                 ▲             cp_prop ─v_prop─┤
       │                 │fb                            ▼
       │               div ◄── x2 ── ring (x0 x1 x2, band[3:0]) ── x1 ──► buf ──► clk_out (200 fF)
       │                 │n[3:0]          ▲ pull-down on x0 through a limiter on n_starve
       └──► injector ─── pulse ───────────┘
              │ trim[7:0], inj_en          bias ──► every block
              └─► late0, late1 ──► logic (clk = ref) ◄── fb
```

Every analog block exists as transistors, the logic as RTL, and the loop model in Python. The injected ring (the ring with its capacitor bank, the pull-down switch with its limiter, and the output buffer) is drawn in Magic, checked and extracted, and every bench simulates its extraction. The logic goes through the stock OpenROAD flow, C bring-up code runs the power-up sequence against the logic and the model, and doc/datasheet.md reports every row. The CI run of commit c4be7a9, the first with power-down, ends SIGNOFF PASS on signoff/maupil_ring.toml (the drawn cell) and SIGNOFF FAIL on signoff/maupil.toml (every row of the specification at tt, ss and ff, the range rows, the pump match and the power-down supply at -40 and 125 °C and 1.14 and 1.26 V at every corner, and the five planted faults, all caught), and it took 45 minutes 22 seconds, over the project's 40. It failed power_down_supply_range at one point, from a sampler latch balanced at mid-rail in the operating point, which the deck now avoids (Power-down), and static_phase_error, whose mismatch sample 12 gave no figure; the own rows closed_spe_difference and static_phase_error_aim miss at ss and ff and stand in signoff/pending with their attempts (Open items). The CI run of commit 9b1ef4e, before power-down, ended SIGNOFF PASS on both. The pump current comes from a table by N and band (Logic). Outside CI, cp_prop's pulse balance misses its own row at two corner crossings; static_phase_error fails at ss with mismatch; and with the ICP table as shipped the loop model fails bandwidth_high at ff and 125 °C at both supplies and the phase margin at ss, 1.14 V and -40 °C for N = 8 to 10 (Corner crossings). signoff/pending lists them.

## Results

Every figure below comes from the CI run of commit c4be7a9 (`.ci/run` on a clean clone, the whole `signoff run` on signoff/maupil_ring.toml and signoff/maupil.toml, which ended SIGNOFF FAIL on the latter), at the corner that it names; a row not met there says so. In every bench the injected ring is its extracted layout (capacitance only) and the other blocks are their schematics with estimated wire loads, so "extracted ring" in the last column means both; tt is 1.2 V and 25 °C, and ss and ff are the corners of the specification. The rows marked "12 points" run at -40 and 125 °C and at 1.14 and 1.26 V at each of tt, ss and ff, and the figure is the worst of the 12. A row that is not met or not built stands in signoff/pending with its reason.

| row | limit | figure | run | from |
|---|---|---|---|---|
| output range, low end (range_low) | at most 600 MHz, 12 points | 467.1 at ff, 1.26 V, 125 °C (tt 317.4, ss 214.6 at their worst points) | ring bench | extracted ring |
| output range, high end (range_high) | at least 1000 MHz, 12 points | 1203.3 at ss, 1.14 V, 125 °C (tt 1551.7, ff 2013.7 at their worst points) | ring bench | extracted ring |
| drawn cell alone, high end (range_high_drawn) | at least 1000 MHz, 12 points | 1203.3 at ss, 1.14 V, 125 °C | ring bench alone, signoff/maupil_ring.toml | extracted layout |
| band overlap (band_overlap) | at least 10%, 12 points | 78.5 at ff, 1.14 V, 125 °C (tt 81.4, ss 84.4) | ring bench | extracted ring |
| narrowest band, own row (band_width) | at least 20%, 12 points | 54.3 at ff, 1.14 V, 125 °C | ring bench | extracted ring |
| widest band step, own row (band_step) | at most 16%, 12 points | 13.9 at ss, 1.26 V, -40 °C | ring bench | extracted ring |
| range with 15% to spare, own rows (range_margin_low, range_margin_high) | at most 522 MHz, at least 1150 MHz, 12 points | 467.1 and 1203.3 (the figures of range_low and range_high) | ring bench | extracted ring |
| pump hold, own row (pump_hold) | at most 5 mV | 0.007 at tt, 0.008 at ss, 0.008 at ff | pump_hold bench | extracted ring |
| pump up/dn match over 0.3 to 0.9 V, own row (pump_match) | at most 5%, 12 points | 4.35 at ff, 1.14 V, 125 °C (tt 3.85, ss 4.31 at their worst points) | pump_dc bench | extracted ring |
| pump pulse-mode balance, own row (pump_pulse_balance) | at most 10% | 5.79 at tt, 7.53 at ss, 0.77 at ff | pump bench | extracted ring |
| bandwidth, least over N and both modes (bandwidth_low) | at least 0.7 MHz | 2.74 at tt, 2.07 at ss, 3.28 at ff | model bench, ICP from the table | model |
| bandwidth, greatest over N and both modes (bandwidth_high) | at most 5 MHz | 4.08 at tt, 4.21 at ss, 4.34 at ff | model bench, ICP from the table | model |
| phase margin, least over N and both modes (phase_margin) | at least 45° | 52.9 at tt, 54.9 at ss, 50.4 at ff | model bench, ICP from the table | model |
| design rows of the ICP table, own rows (phase_margin_design; bandwidth_design_low, bandwidth_design_high) | at least 50°; 1.0 to 4.5 MHz | the figures of the three rows above | model bench | model |
| sampling-cycle sideband at a multiple of f_ref/16, own row (sampling_spur) | at most -40 dBc | -49.13 at tt, -49.19 at ss, -47.77 at ff | model bench, the plant locked with one pulse in 16 held off | model |
| lock time, greatest over N (lock_time) | at most 40 µs | 23.01 at tt, 21.87 at ss, 21.84 at ff | model bench, the logic's RTL around the plant | model |
| jitter, 10 kHz to 50 MHz at 800 MHz (jitter, jitter_stretch) | at most 8 ps rms (6 stretch) | 4.56 at tt, 4.67 at ss, 3.59 at ff | model bench, estimate from simulated sensitivities and device noise | model |
| fine trim range over the largest coarse step, own row (fine_coarse_ratio) | at least 1.15 | 1.61 at tt, 1.48 at ss, 1.56 at ff | model bench | extracted ring |
| lock at tt (lock_typical) and at every corner (lock) | 1 | 1 at tt, 1 at ss, 1 at ff | loop bench, two-run form | extracted ring |
| reference spur (reference_spur) | at most -30 dBc | -51.5 at tt, -48.9 at ss, -51.0 at ff | loop bench, last 8 transistor cycles | extracted ring |
| power at 800 MHz (power) | at most 12 mW at tt | 5.54 at tt, without the logic | loop bench, last 8 transistor cycles | extracted ring |
| model against transistors (model_agreement) | at most 20% | 4.70 at tt, 0.69 at ss, 3.12 at ff | loop bench | extracted ring and model |
| duty cycle, shortest (duty_low) | at least 45% | 49.55 to 51.19 over 16 of 16 samples at tt | duty bench, mismatch | extracted ring |
| duty cycle, longest (duty_high) | at most 55% | 50.10 to 51.63 over 16 of 16 samples at tt | duty bench, mismatch | extracted ring |
| duty cycle, nominal devices (duty_low_corners, duty_high_corners) | 45 to 55% | 50.34 at tt, 49.38 at ss, 50.47 at ff (shortest); 50.80 at tt, 49.99 at ss, 50.90 at ff (longest) | duty bench | extracted ring |
| static phase error after trim (static_phase_error) | within ±40 ps | -9.92 to 18.82 over 15 of 16 samples at tt; sample 12 gave no figure (not met, Open items); the row also fails at ss with mismatch, outside CI (Corner crossings) | spe bench, mismatch, the logic's search | extracted ring |
| static phase error after trim, nominal devices (static_phase_error_corners) | within ±40 ps | 2.74 at tt, 19.70 at ss, -7.24 at ff | spe bench, the logic's search | extracted ring |
| logic bench failures (logic_bench) | 0 | 0 | logic bench | RTL around the model |
| loss-of-lock case failures, own row (loss_detection) | 0 | 0 | loss bench | RTL around the model |
| calibration failure flagged (calibration_failure_case) | 1 | 1 | logic bench | RTL around the model |
| unknown outputs after reset (reset_unknowns) | 0 | 0 | reset test | RTL |
| route and antenna violations (flow_route, flow_antenna) | 0 | 0 and 0 | flow bench | logic layout from the flow |
| derate (flow_derate) | at least 5% | 5.00, read back from the timer | flow bench | logic layout from the flow |
| setup slack at slow and fast (setup_slack_slow, setup_slack_fast) | at least 0 ns | 1.311 and 1.625 | flow bench | logic layout from the flow |
| hold slack at slow and fast (hold_slack_slow, hold_slack_fast) | at least 0 ns | 0.259 and 0.108 | flow bench | logic layout from the flow |
| bring-up failures (bringup) | 0 | 0 at tt, ss and ff, 6 cases each | bringup bench | C on the RTL around the model |
| bring-up ends locked (bringup_lock) | 1 | 1 at tt, ss and ff | bringup bench | C on the RTL around the model |
| nominal static phase error after trim, own row (static_phase_error_aim) | 0 to +15 ps | 2.74 at tt, 19.70 at ss, -7.24 at ff (not met at ss and ff, Open items) | spe bench, the logic's search | extracted ring |
| least slope of the injection's correction from -25 to +40 ps, own row (injection_slope) | at least 0.03 | 0.0690 at tt, 0.0553 at ss, 0.0599 at ff | injection bench (its runs from the run store, made by the loop bench) | extracted ring |
| injected pulse width, own row (pulse_width) | at least 80 ps | 251.2 at tt, 326.0 at ss, 192.4 at ff | pulse bench (its runs from the run store) | extracted ring |
| proportional resistor R_p, own row (prop_resistor) | 6 to 10 kΩ | 7.88 at tt, 8.84 at ss, 7.04 at ff | filter bench | schematic |
| settled closed-loop static error, own row (closed_static) | within ±40 ps | 1.40 at tt, 31.62 at ss, -13.21 at ff | loop bench, settled run | extracted ring |
| closed loop against the spe bench's figure, own row (closed_spe_difference) | at most 10 ps | 1.34 at tt, 11.92 at ss, 5.97 at ff (not met at ss, Open items) | loop bench | extracted ring |
| the pulse's own correction in the transistor loop, own row (pulse_correction) | at least 2 ps | 3.79 at tt, 5.58 at ss, 3.37 at ff | loop bench, settled run | extracted ring |
| power-down supply current at tt, own row (power_down_supply_typical) | at most 10 µA | 4.04 at tt | power_down bench, the larger of the mean over 1 µs and the operating point | extracted ring |
| power-down supply current, own row (power_down_supply_range) | at most 100 µA, 12 points | 111.53 at ff, 1.26 V, 125 °C, the operating point's, with an injector sampler latch balanced at mid-rail, and 18.99 as the mean over 1 µs there (not met in this run; the deck now solves the operating point with the latches holding, Power-down); next 16.90 at ff, 1.14 V, 125 °C | power_down bench | extracted ring |
| power-down short run, own row (power_down_short_supply) | at most 10 µA | 3.70 at tt | power_down_short bench | extracted ring |
| ring nodes in power-down, own rows (power_down_nodes, power_down_nodes_range) | at most 50 mV | 0.0007 at tt; 0.176 at ff, 1.14 V, 125 °C over 12 points | power_down bench | extracted ring |
| clk_out and fb in power-down, own rows (power_down_outputs, power_down_outputs_range) | swing at most 50 mV | 0.0000 at tt and at every point | power_down bench | extracted ring |
| power-up, own rows (power_up_ss_cold, power_up_ff_hot) | at most 6 µs | 0.294 at ss, 1.14 V, -40 °C; 0.311 at ff, 1.26 V, 125 °C | power_up bench | extracted ring |
| wake from power-down to LOCKED, own row (wake_time) | at most 40 µs | 22.98 at tt, 21.86 at ss, 21.86 at ff | model bench, the logic's RTL around the plant | model |

The model's figures come from the model on parameters that the model bench measured at the same corner, on the extracted ring and the other blocks' schematics. The jitter figure is an estimate: the ring's impulse sensitivity and device noise, the starving chain's and the pumps' noise are simulated, and the rest is estimated from them (see Model). The five planted faults are caught in that run (faults 4 of 4 on signoff/maupil.toml in 96 s, 1 of 1 on signoff/maupil_ring.toml). The layout fault (tests/faults/layout_open_via.patch, the bank's via stack starting one level too high, so the MIM top plates float off the ring nodes) fails lvs on signoff/maupil_ring.toml. In signoff/maupil.toml the injector's arm gate on the wrong phase of the enable (tests/faults/injector_arm_phase.patch) fails the pulse bench's pulse_width (Injection bench, below). R_p drawn ten times too long (tests/faults/cp_prop_rp_long.patch, the copy's netlists written again after the patch) failed bandwidth_high (8.37 MHz at ff) in the CI run of cb3b181; it is now aimed at the filter bench's prop_resistor row, which it fails at 70.1 to 88.7 kΩ against 6 to 10 kΩ (`signoff sim signoff/maupil.toml filter --corner tt,ss,ff --samples 0` on a patched copy of commit fefd38b, schematic; 5 s in all), the integrating pump's hold switch on the wrong phase of loop_en (tests/faults/cp_int_hold_phase.patch) fails pump_hold (393 mV at tt), and the count difference cleared in every window (tests/faults/logic_difference_cleared.patch) fails loss_detection. The last two are aimed at short benches of their own: pump_hold is the pump deck's hold run alone (the pump_hold bench, about 20 CPU s a corner, where the whole pump bench took 107 to 135 CPU s a corner under the fault and 4 minutes on the fault's two cores in the CI run of da32d88), and loss_detection is the logic bench's loss case alone (the loss bench, about 6 CPU s, where the whole logic bench took 149 CPU s under the fault). On patched copies of commit d7ca24f the pump_hold bench at tt, ss and ff gave 393.4 mV at worst in 46 s of wall time on two cores, and the loss bench gave one failure in 6 s. No fault reruns the model bench.

The tuning plot comes from a `make typical` run at tt on the circuits and layout of commit 49b04d9: the ring's tuning at 1.2 V and 25 °C on the schematic beside the extraction (the ring bench). The lock plot comes from the loop bench at tt on commit c0ca315 (`signoff sim signoff/maupil.toml loop --corner tt --samples 0` with MAUPIL_PLOTS set, extracted ring): its settled run and its step run. It was drawn again from that run's waves by the bench's own plot_lock after its title was shortened, so the curves are that run's. The phase noise plot is drawn by tools/plot_phase_noise.py from the model bench's record at tt in the CI run of 49b04d9 (the CI run of cb3b181 gave the same model figures), and the layout plot by `make layout-png` from the GDS that `make gds` writes.

![Ring tuning at tt](doc/plots/tuning_tt.png) ![Lock transient at tt](doc/plots/lock_tt.png) ![Phase noise by source at tt](doc/plots/phase_noise.png) ![Injected ring layout](doc/plots/injected_ring_layout.png)

## Requirements

Sign-off needs the `signoff` command on your PATH, with Magic, netgen and KLayout for the drawn cell's checks. It is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list. The build also needs ngspice 45 (with its d_cosim and ivlng libraries), xschem, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (their flow folder), gcc, make and Python 3.11 with venv, and the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk). The Python packages (numpy, scipy, control, matplotlib, cocotb, pytest) are installed into build/venv by the make targets.

## Commands

Run the tests, which are the logic's lint and synthesis, the sign-off runs on signoff/maupil_ring.toml (the drawn cell) and signoff/maupil.toml (the whole design) and the unit tests:

    make test

Every bench simulates the extraction of the drawn cell injected_ring, so `make test` needs build/gds/injected_ring.gds. While you design without it, run single benches with `signoff sim CONFIG BENCH --schematic`, or give the design targets below `SCHEMATIC=1` (for example `make typical SCHEMATIC=1`).

| target | what it runs |
|---|---|
| `make test` | `make lint synth`, `signoff run signoff/maupil_ring.toml`, `signoff run signoff/maupil.toml`, then pytest on tests/ |
| `make unit` | pytest on tests/ alone |
| `make flow` | the logic through the OpenROAD flow into build/flow (`FLOW_CORES`, default 3) |
| `make lint`, `make synth` | Verilator lint with -Wall, Yosys synthesis with read_slang; both fail on a warning or a latch |
| `make gds` | the drawn cell's GDS in build/gds from layout/injected_ring.tcl |
| `make layout-png` | the layout plot in doc/plots from that GDS |
| `make typical` | the ring at tt on the schematic and on the extraction, and the loop at tt, with their plots in doc/plots |
| `make bringup` | the bring-up order at tt (see below) |
| `make bringup-code` | the C bring-up program in build/bringup_code (see Bring-up code) |
| `make mismatch-corners` | the 16 mismatch samples of the duty and spe benches at ss and ff, outside CI |
| `make crossings` | the ring, pump, pump_hold, pump_dc and model benches at the corner crossings, outside CI (`CROSSINGS_JOBS`, default 4) |
| `make div-load` | the divider into the logic's load on fb at tt and at ss and ff at -40 and 125 °C, outside CI (see Loads of the logic) |
| `make datasheet` | doc/datasheet.md from a finished sign-off run, whose project root or build folder is DATASHEET_FROM (default this clone) and whose name in the tables is DATASHEET_RUN |

`.ci/run` installs what it needs, builds from source and calls `make test`.

## Design

| cell | function | design |
|---|---|---|
| pfd | tristate phase-frequency detector | two sg13g2_dfrbp_1, a NAND and a reset delay; each output is gated by the shared reset. loop_en low holds both flops in reset. |
| cp_int | integral pump and C_i | current steering into 30 pF of cap_cmim (1 µA a unit). The dump node follows v_int. loop_en low steers both currents into the dump and holds v_int at v_mid. The source and sink nodes carry 0.49 pF each, so the dump switch's hand-over doesn't pull them, and short pulses move the same charge either way. The dn copy and the up switches have the headroom for 25 µA at 125 °C, so the up and dn currents match within 5% from 0.3 to 0.9 V over the whole supply and temperature range. |
| cp_prop | proportional pump and filter | current steering into R_p = 8 kΩ of rppd to v_mid with C_p = 1.5 pF across it (4 µA a unit). The switches are driven as cascodes through full-swing skewed gates and strong inverters, so a source or sink always has a path and short pulses move the same charge either way. The cascode levels sit at the diodes' own gate voltage, which keeps both current sources in saturation at 125 °C and 1.14 V. |
| ring | oscillator, bank, injection switch | three current-starved inverters and a replica V-to-I (MNINT 30 µm / 0.5 µm on 0.8 square of rppd, MNPROP 7 µm / 0.5 µm on 4 squares). The floor current that lets the ring start is 5 units of i_min, filtered at about 120 kHz (0.25 MΩ of rhigh and 5.4 pF), so the V-to-I sets the bottom of every band and the range no longer follows the constant-gm bias. The starving chain's PMOS side is 0.78 µm long (MPD 120 µm, MPN 360 µm, heads 60 µm) and the n_starve branch carries three times pg's current, which keeps the chain's flicker noise low. A 4-bit binary bank of 2 µm cap_cmim units (6.3 fF) and a fixed 1.56 µm unit sit on every node, and a 1 µm / 0.13 µm pull-down on x0 is in series with a 0.7 µm / 0.26 µm limiter whose gate is the ring's own NMOS starving bias (n_starve), so the injected charge follows the stage current. pg and n_starve are ports, so the noise bench can hold them. |
| injector | pulse generator, trim, samplers | a starved ramp with seven coarse units of about 0.25 ns (trim[7:5]) and 31 fine units (trim[4:0]) that hang on the same ramp, so the fine range is a fixed share of the coarse step (at least 1.15 times it) at every corner. The ramp's comparator trips near 0.45 V, so the fine switches keep their drive at ss, -40 °C and 1.14 V. An edge cutter whose width stage is a starved inverter on n_starve follows, with nine flops that retime trim and inj_en on the falling edge of ref, and two samplers that read sharpened copies of x0 and x1 (two inverters each, trip point at vdd/2) on a clock delayed by a copy of those inverters |
| div | divider 4 to 15 | three TSPC 2/3 cells in a modulus chain with range extension, behind an input inverter on x2, and a 16 µm / 8 µm output stage for the logic's load on fb |
| bias | references | a constant-gm core with cascoded mirrors, icp-scaled outputs for both pumps, 20 µA for the ring and the injector, and v_mid from a 1 kΩ + 1 kΩ rppd divider with 6.2 pF, stiff enough that the proportional pump's current returns with a 3 ns time constant |
| buf | output buffer | four tapered inverters from x1 into 200 fF |
| injected_ring | the drawn cell | ring and buf, drawn together. Its ports are v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 n_starve pg clk_out vdd vss, in that order. The benches instantiate it in place of ring and buf and probe only its ports, so they run unchanged on its flat extraction. |

The schematics are in cells/, one xschem file a cell with the reason for each size beside its device, edited in xschem or as text and netlisted by make. The ring and buffer schematics carry no estimated wire loads, because the drawn cell's extraction gives them. spice/core.spice connects the cells and holds the estimated wires between them, and behav/ holds the behavioural stand-ins. The benches are ngspice decks in benches/, each run by a short script that writes its parameter file and measures what it wrote. maupil/ holds the measurement code and the model, and rtl/ the logic.

### Loads of the logic

fb, late0 and late1 leave the analog core for the logic, and spice/core.spice loads them with what the logic's layout puts on them (subcircuit logic_loads). maupil_core instantiates it, and so does every bench deck that runs the divider or the samplers outside maupil_core (the spe, tuning, drawn-cell and loop timing decks). Each net carries the input pins of the logic's cells on it, at their capacitance in the kit's typ_1p20V_25C Liberty, and its wire. The wire is the routed length inside the logic on its most used layer, plus a run from the logic's port to the analog core, which is assumed as long as one side of the logic's die until the floor plan exists. Both are turned into capacitance with the flow platform's wire figure for their layer (setRC.tcl, 0.169 fF/µm on Metal2 and 0.183 fF/µm on Metal3), and every load is the kit's cparasitic. The figures come from `make flow` on commit e024558:

| net | input pins | pins | wire in the logic | run to the core | total |
|---|---|---|---|---|---|
| fb | sg13g2_buf_16 A, the root of fb's clock tree | 17.05 fF | 154.1 µm on Metal2, 26.06 fF | 354.8 µm on Metal3, 64.86 fF | 107.97 fF |
| late0 | sg13g2_dlygate4sd3_1 A, a hold buffer | 1.50 fF | 20.3 µm on Metal3, 3.71 fF | 354.8 µm on Metal3, 64.86 fF | 70.07 fF |
| late1 | sg13g2_dlygate4sd3_1 A, a hold buffer | 1.50 fF | 20.3 µm on Metal3, 3.71 fF | 354.8 µm on Metal3, 64.86 fF | 70.07 fF |

The assumed run is most of every load. The flow's own extraction of the same run (6_final.spef) gives 13.9 fF for fb's wire inside the logic and 2.3 fF for late0's, about half the setRC figure, so the table errs on the heavy side. fb also carries 4 fF of wire to the detector in maupil_core.

tools/logic_loads.py prints the table from a finished flow run, and with `--spice` the lines of logic_loads. Run it after `make flow` as `build/venv/bin/python tools/logic_loads.py`, and paste its lines into spice/core.spice whenever the logic or its flow changes. tests/test_logic_loads.py checks that core.spice holds exactly the lines that it prints for tests/fixtures/logic_loads.def, a cut of that run's DEF, so the fixture must be cut again from the new run too.

The divider's output stage was resized for this load (doc/failures/div-output-logic-load.md). The div_load bench (benches/div_load.py, configuration benches/loads.toml, `make div-load`) drives the divider from x2 at 800 MHz with N = 8 into the detector and the logic's load, and prints fb's delay from x2 and its 20 to 80% edges beside those of the fb source of the detector benches (50 ps edges through 200 Ω). It took 60 to 90 CPU seconds a corner. On commit 32f22d5:

| corner | fb delay from x2 | fb rise | fb fall | detector benches' source |
|---|---|---|---|---|
| tt | 313.4 ps | 48.3 ps | 51.4 ps | 30.2 ps |
| ss, 1.14 V, -40 °C | 427.9 ps | 63.5 ps | 67.4 ps | 30.1 ps |
| ss, 1.14 V, 125 °C | 446.1 ps | 72.0 ps | 77.0 ps | 30.1 ps |
| ff, 1.26 V, -40 °C | 227.4 ps | 33.1 ps | 36.8 ps | 30.3 ps |
| ff, 1.26 V, 125 °C | 245.1 ps | 38.6 ps | 44.9 ps | 30.3 ps |

The samplers' flops (sg13g2_dfrbp_1) drive late0 and late1 into 71 fF with the injector's own wire. At a 0.1 ns clock edge the kit's slow Liberty (slow_1p08V_125C) gives 0.63 ns from clock to output at that load, against 0.35 ns at the 4.8 fF of the earlier estimate, and a 0.45 ns rise. The flow's SDC allows the samplers 5 ns from the rising edge of ref. In the spe bench at ss on commit 32f22d5 the injector's longest code (224 plus the fine range) comes to about 3.4 ns, which leaves almost 1 ns for the samplers' clock after the pulse, so the samplers are unchanged.

The spe and model benches at tt with nominal devices, on the extracted ring, before the loads (commit e024558) and after them with the resized stage (commit 32f22d5), and the spe bench at ss:

| figure | tt before | tt after | ss after |
|---|---|---|---|
| divider_delay_ps (spe) | 348.4 | 403.2 | 550.3 |
| x0_to_fb_ps (spe) | 115.6 | 170.4 | 307.0 |
| sampler_offset_ps (spe) | -36.42 | -36.58 | -41.93 |
| after_trim_ps (spe) | -14.71 | -22.41 | -13.98 (-16.4 in the CI run of cb3b181) |
| divider delay from x2 (model, median of 7) | 367.2 ps | 421.2 ps | |
| bw_min_mhz, bw_max_mhz (model) | 2.788, 4.382 | 2.789, 4.300 | |
| pm_min_deg (model) | 53.31 | 53.30 | |
| jitter_ps, lock_us (model) | 4.445, 20.22 | 4.476, 20.41 | |

The loop bench at tt on the circuits of commit 32f22d5 locked (locked = 1), with a spur of -58.77 dBc, 5.542 mW and a model agreement of 6.38% (-52.8 dBc, 5.52 mW and 14.5% in the CI run of cb3b181), in 1769 CPU seconds on the shared machine. Before the loads fb carried only the divider's own 1.1 fF in the spe and tuning decks, so the divider delay there is the unloaded one. The residual after trim lies between the samplers' decision point plus one fine step and plus two (doc/failures/spe-residual-ss.md), about -24 to -11 ps at tt, and the longer divider delay moved it within that window. The spe runs took 466 and 338 CPU seconds (user time of `signoff sim`) at tt before and after and 308 at ss, and the model runs 1159 and 967, on a machine shared with other runs.

### Drawn cell

injected_ring is drawn by one Magic Tcl script, layout/injected_ring.tcl, with the kit's device generators placed and wired by explicit coordinates (`make gds`, which also adds the resistor marker layers that Magic leaves out). doc/layout.md describes the floor plan. The three stages are one cell placed three times, each ring node has its own Metal3 track of the same length, and the switch, its dummies and the load inverters load x0, x1 and x2 alike. In the CI run of commit 49b04d9, signoff/maupil_ring.toml gives:

| figure | value |
|---|---|
| area | 9600 µm² (142.9 × 67.2 µm) |
| wiring capacitance, whole cell | 546.1 fF |
| wiring capacitance on x0, x1, x2 | 21.4, 21.3, 21.7 fF (extracted netlist, coupling counted on both nets) |
| drc | no violation in the kit's KLayout deck |
| lvs | 104 devices and 16 ports match |
| range_high_drawn, worst of 12 points | 1202.7 MHz at ss, 1.14 V, 125 °C |

The extraction first missed the ring's own band_step row (17.3% at ss), because the drawn ring runs faster at its fastest band than the schematic with estimated wire loads. A fixed MIM on each node (1.8 µm then, 1.56 µm since the power-down devices added 1.3 fF to each node) and 2 µm bank units (2.1 µm before) spend part of the spare top on the step (doc/failures/ring-step-extracted.md).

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
| pd | in | 1 powers the core down |

### Power-down

When the logic's pd output is high the analog core stops drawing current. The bias core is held off with pgate at vdd and nbias at vss, its start-up branch is cut, and both sides of the v_mid divider open. In the drawn cell pg goes to vdd and n_starve to vss, switches under RINT and RPROP cut the control transconductors, the floor's gate is pulled low, and a small pull-down alike on x0, x1 and x2 parks the ring low, because a three-stage ring with its starvers off keeps running on leakage. The divider holds its cells' outputs low and the injector its reference input, so clk_out and fb rest low and the running reference reaches only the detector's input. The pumps lose their current with the bias, and with loop_en low their hold switches tie v_int and v_prop to v_mid, so the three float together. doc/power.md and doc/ring_power_down.md give each device and its size.

With pd low the bias gives its former currents within 0.1% and v_mid moves by less than 2 mV. The node pull-downs and their wiring add about 1.3 fF to each ring node, which made the ring about 2.5% slower at the top of its range and moved the band search one band faster at ss and ff, away from the bands that the ICP table and the trim were centred on. The fixed capacitor on each node is therefore 1.56 µm where it was 1.8 µm, which gives the 1.3 fF back: range_high at ss, 1.14 V and 125 °C is 1203.3 MHz in the CI run of c4be7a9 (1202.7 MHz before power-down in the CI run of 9b1ef4e, 1172.5 MHz with the pull-downs alone in the CI run of 6f5bc8c; ring bench, extracted ring). The injector's nine retiming flops are cleared in power-down, because with ref_clk still no edge sets them and the power-down bench's operating point had found them balanced at mid-rail (doc/failures/power-down-metastable-flops.md). The trim's residual at ss still lies at about +20 ps, where the injection's correction is steeper, so the ICP table's floor is 7 units where it was 10 (Logic), and the nominal residual misses its own 0 to 15 ps at ss and ff (Open items).

Two benches cover it. The power_down bench runs the whole core in power-down with the reference running, an operating point and 1 µs, at every corner at -40 and 125 °C and 1.14 and 1.26 V and at tt's own point. The power_up bench ramps vdd from 0 in 1 µs and in 100 µs and wakes the core from power-down, and times the bias current, v_mid and the ring running from 90% of the supply or pd falling, at ss, 1.14 V, -40 °C and ff, 1.26 V, 125 °C in CI and at the four crossings with `make crossings`. Their figures are in Results. After a cold ramp at ss and -40 °C v_int starts 326 mV below v_mid and takes 10.3 µs to come within 10 mV of it through the integrating pump's hold switch, so the ring is still speeding up when band search starts. No row binds this, and the power_up bench prints it as vint_settle_us (doc/failures/power-up-vint-hold.md). The power_down_short bench runs the same deck's operating point and first two reference cycles at tt in about 15 CPU seconds, and the planted divider-switch fault is aimed at it. In the CI run of c4be7a9 the supply current was 4.04 µA at tt, 1.2 V and 25 °C and at most 16.90 µA at the other points but one: at ff, 1.26 V and 125 °C the operating point, found only in the deck's last way, held the injector's sampler latch XS1 balanced at mid-rail and read 111.53 µA (18.99 µA as the mean), so power_down_supply_range failed. The deck now solves its operating point with the four sampler latches holding the low of the parked ring, and that point gave 17.96 µA (`signoff sim signoff/maupil.toml power_down --corner ff --at temp=125 --at vdd=1.26`, commit 0afa1e9; doc/failures/power-down-sampler-latch.md). The ring nodes stayed within 0.18 mV of vss and clk_out and fb did not move at any point. The power-up figures were 0.294 µs at ss, 1.14 V, -40 °C and 0.311 µs at ff, 1.26 V, 125 °C against the 6 µs bias wait, and the model's wake from power-down to LOCKED 22.98, 21.86 and 21.86 µs at tt, ss and ff (Results).

## Logic

The logic (rtl/, top module `maupil_logic`) runs on ref. After reset it waits 6 µs for the bias (the ring's floor filter), searches the band with loop_en low (a binary search of 8-cycle waits and 32-cycle counts, then the two neighbouring codes over 128 cycles each, keeping the one nearer to 128), closes the loop, declares count lock after 8 windows of 16 cycles with exactly 16 fb edges, waits SETTLE, trims the injection with the pulse running and the switch held off, and sets inj_en. fb is counted by a Gray counter in the fb domain, captured on the falling edge of ref and synchronised by two flops.

The coarse and fine delay together span more than one output period at every N, so one to three falling edges of x0 lie inside the trim range. The trim search steps through all eight coarse units on 16-sample majorities and notes each unit whose fine range holds an edge. An edge in a gap between two coarse units counts for the lower unit, which then ends on its top fine codes. The search then runs the binary fine search (the last decision repeated) in the noted unit nearest the middle of the range, and also in the unit at the same distance from the other end when that one holds an edge too, and keeps the code with the most room to both ends. When no unit holds an edge, the search sets cal_fail.

In LOCKED, one cycle in 16 is a sampling cycle with the switch held off and the trim one or two fine steps later. The fine code moves one step only when both majorities agree. When it nears either end of its coarse unit, the neighbouring unit is probed in the sampling cycles, and the trim hands over to it in one update with injection on. At the ends of the whole range there is no neighbouring unit, so the trim moves to the same ring edge one output period away instead. The sampling cycles scan the coarse units upwards from unit 1 for the next edge when tracking moves the code onto fine code 0 of unit 0 or asks to go below it. They scan downwards from unit 6 for the previous edge when tracking moves the code onto fine code 29 of unit 7, or as soon as the edge lies past the first sampling point of that code, because the sampling points sit one and two steps above the running code and the top code keeps a fine step less room than code 0. The scan takes 4 samples a coarse unit and the fine search of the unit it finds 8 samples a bit, so that the code waits at the end for as short a time as possible, and the trim then hands over in one update with injection on. A scan that finds no edge leaves the code where it is, and the next tracking decision starts another. No trim decision is taken in the first 200 cycles after injection is turned off. The fb count difference is accumulated from lock, and lost is set when it reaches 2 or when one window is off by 2, which turns injection off and restarts the band search. The window in progress at reset or arming is skipped, so a preset start sets no false lost. A lock timeout of 2048 cycles from loop close sets cal_fail, and the loop stays closed with injection off.

| addr | register | fields |
|---|---|---|
| 0 | CTRL | bit 0 start, bit 1 restart (strobe, reads 0), bit 2 allow_inj, bit 3 track, bit 4 manual, bit 5 pd; reset 0x0D |
| 1 | DIV | N in [3:0]; 6 to 10 is taken and restarts the sequence, another value sets err and is not taken |
| 2 | STATUS | [3:0] state, [4] lock, [5] lost (sticky, write 1 to clear), [6] cal_fail, [7] err (sticky, write 1 to clear) |
| 3 | BAND | band code; written value used in manual mode, reads the live code |
| 4 | TRIM | trim code; as BAND |
| 5 | ICP | pump units; written value used in manual mode, reads the live code, which outside manual mode is the ICP table's entry for N and the band one reference cycle earlier (after reset 11, the entry for N = 8 and band 8) |
| 6 | SETTLE | wait after count lock in units of 16 cycles, reset 40 |

State codes are 0 IDLE, 1 BIAS, 2 BAND, 3 PAIR, 4 COUNT_LOCK, 5 SETTLE, 6 COARSE, 7 FINE, 8 VERIFY, 9 LOCKED, 10 FAIL, 11 MANUAL and 12 PD. The reset values of CTRL, DIV, BAND, TRIM and ICP are parameters of `maupil_logic`, which the transistor loop bench uses to start in manual mode with the codes loaded.

### Power-down

Setting CTRL.pd moves the sequencer to PD from any state, ahead of start, manual, a restart and lost. In PD the logic's pd output to the analog core is high (from a flop), loop_en and inj_en are low, lock and cal_fail are cleared, and band, trim and ICP keep their last codes. The lock monitor is disarmed with lock, so the stopped ring can't set lost. A DIV write in PD only latches N. Clearing CTRL.pd goes to BIAS, whose 600-cycle wait is never cut short after a power-down, because the bias core, v_mid and the ring's floor filter start from zero. A DIV write during that wait only latches N, and a change of start or manual acts once the wait has ended. The sequence then runs as after reset, from band search to LOCKED. The BIAS state after reset keeps its former behaviour, in which a DIV write or a restart starts band search at once.

The logic bench covers power-down with these cases. Each ends LOCKED with no cal_fail and lost never set, and checks the state codes and loop_en, inj_en and pd on the way: PD from the third cycle after the CTRL write with the codes held and no fb edge, then at least 600 cycles of BIAS with pd low, then band search. In each case the plant's ring restarts with its floor filter settling from zero (1.35 µs).

| case | set-up |
|---|---|
| pd_locked | pd for 5 µs while LOCKED, with STATUS (state 12, lock low) and CTRL (pd set) read back in PD |
| pd_coarse | pd for 3 µs during the coarse trim search |
| pd_band_search | pd for 3 µs in the middle of band search at N = 10 |
| pd_div_write | a DIV write of 10 in PD, while locked at 8 before, so the wake locks at 10 |
| pd_wake_div_write | a DIV write of 6 100 cycles into the bias wait after PD, which must not cut the wait |

The model bench's RTL run goes on after lock at every N to 3 µs of power-down and the wake, and wake_us is the longest time from pd falling to LOCKED with injection on (row wake_time, at most 40 µs, the specification's lock time). On the model bench's recorded parameters in tests/cases/icp_design (CI run of da32d88, extracted ring), `benches/logic.py lock` gave 26.35 µs at tt (N = 6), 21.86 µs at ss and 21.86 µs at ff, against lock times from reset of 24.02, 21.68 and 21.84 µs. The whole model bench at tt (`signoff sim signoff/maupil.toml model --corner tt` on commit bcac695, extracted ring) gave the same 26.35 µs for wake_us and 24.02 µs for lock_us. The wake adds about 5 CPU seconds a corner to the RTL run's 14.

ICP comes from a table indexed by N and by the band code. At a given N the band that the search ends on marks the corner (at N = 8 band 2 at ss, 5 at tt and 12 at ff), and K_p·T follows the corner through the proportional pump's current and R_p: with 10 units at every corner it ran from 0.074 at ff to 0.101 at ss at N = 8, which left 45.7° of margin at ff. The table gives each corner's own band the code from 7 units up that keeps that corner's margin and bandwidth, both modes, farthest inside the project's design rows (at least 50° and 1.0 to 4.5 MHz), and interpolates along the band code between those bands, holding the end codes beyond them. It never goes below 7 units, because the integral node's leakage at ss and 125 °C needs a net pump charge a cycle, which moves the lock point by that charge over the pump current: with 8 units the loop bench's settling run put the lock point 4.1 ps later than with 10, and the static phase error with it (doc/failures/loop-closed-static.md). The floor was 10 units until the ring gained its power-down devices; since then the trim's residual at ss lies at about +21 ps, where the injection's correction is steeper, and 10 units gave 5.28 MHz with injection at ss and N = 6 against the specification's 5 MHz (doc/failures/icp-table-ss-bandwidth.md). tools/icp_table.py designs the table from the model bench's parameters at tt, ss and ff and prints it for the model (maupil/model.py), the RTL (rtl/maupil_sequencer.sv) and the bring-up code (bringup/maupil_regs.h); the tests hold all three to the design from the recorded parameters in tests/cases/icp_design (model bench, signoff sim runs on the circuits of commit 0e10e45, extracted ring).

The table in pump units, as `python3 tools/icp_table.py tests/cases/icp_design/params_{tt,ss,ff}.json` prints it and as the model, the RTL and the bring-up code hold it:

| N | band 0 to 15 |
|---|---|
| 6 | 7 7 7 7 7 7 8 8 9 9 9 10 10 10 11 11 |
| 7 | 7 7 7 7 8 8 9 9 10 10 11 11 12 12 13 13 |
| 8 | 7 7 7 8 8 9 10 10 11 12 13 13 14 14 14 14 |
| 9 | 7 7 8 9 10 11 11 12 12 13 13 13 13 13 13 13 |
| 10 | 7 8 9 10 11 12 12 13 14 14 14 14 14 14 14 14 |

On those parameters the same run of the tool gives, from the model, 2.74 to 4.08 MHz and 52.9° at tt, 2.07 to 4.21 MHz and 54.9° at ss, and 3.28 to 4.34 MHz and 50.4° at ff, over N and both modes; the model bench gave the same figures in the CI run of c4be7a9 (Results). ff is the narrow corner: its integral share K_I·T is high against (K_p·T)², so the code that brings its margin to 50° brings its bandwidth with injection near 4.5 MHz, and no code gives both more room. The band does not see temperature, while both pumps' currents about double from -40 to 125 °C, so at supply and temperature points outside CI the table does not hold every row (Corner crossings).

## Logic flow

The logic goes through the stock OpenROAD flow scripts in `$FLOW_HOME` on their ihp-sg13g2 platform, from synthesis to the final GDS. flow/run.sh runs them with flow/config.mk and flow/maupil.sdc, and every result goes under the work folder, so `$FLOW_HOME` is only read. ORFS reads the SystemVerilog through its slang frontend (`SYNTH_HDL_FRONTEND = slang`), which calls the read_slang built into Yosys. The flow's `make lvs` fails as installed, so it is not run.

Run the flow by hand into build/flow with

    make flow

The flow bench (benches/flow.py, bench `flow` in signoff/maupil.toml) runs the same script in its own folder and then judges the finished layout. It reads the route violations from the detailed router's DRC report and checks them against the router's log, runs check_antennas on the final database, and times the final database with the flow's extracted parasitics in two openroad sessions, one with the slow Liberty alone and one with the fast Liberty alone. It measures the derate that the timer applied as the ratio of one register path's delay with and without the SDC's derates. Run it alone with

    PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/maupil.toml flow --out build/flowsim

The flow repairs timing at both Liberty corners of the kit's standard cells, slow_1p08V_125C and fast_1p32V_m40C (`CORNERS = slow fast`), and synthesis maps to typ_1p20V_25C. Clock tree repair is replaced by a POST_CTS_TCL that reads the SDC again with the tree built, because the second fb clock can only be created then.

| clock | port | period | use |
|---|---|---|---|
| clk | clk | 10 ns | the reference, every register but the fb counter. The Gray capture is on its falling edge. |
| fb_lock | fb | 10 ns | fb in lock, in step with clk, so the Gray count has half a period to reach the capture flops |
| fb_search | fb | 4.7 ns | fb running free during band search (f_max/6, about 212 MHz), asynchronous to clk and fb_lock, created once the tree is built |

Every cell and net delay is derated by 5% early and late. The port delays follow the analog core and the host, and the SDC gives the reason for each. The samplers' late0 and late1 arrive up to 5 ns after the rising edge of clk, trim and inj_en must reach the injector's retiming flops 1 ns before the falling edge, and band, icp, n and loop_en must settle 2 ns before the next rising edge. The register bus has 3 ns on each side of the logic.

| figure | value |
|---|---|
| cells (fill left out) | 2240, of which 255 are flops |
| standard-cell area | 33,334 µm² |
| core area | 101,352 µm² (30% utilisation) |
| route violations, antenna violations | 0, 0 |
| derate read back | 5.00% |
| setup slack, slow and fast | 1.371 ns, 1.689 ns |
| hold slack, slow and fast | 0.323 ns, 0.106 ns |
| flow wall time and CPU time | 204 s and 309 s on 2 cores, in CI beside the other benches |

The figures come from the CI run of commit cb3b181, in which the flow took 204 s of wall time and 309 s of CPU time on 2 cores beside the ngspice benches. Run alone (`signoff run --only spec` on a configuration that holds the locked limits and the flow bench alone, commit 9107381) it took 162 s and 270 s, with the same figures. The same flow with 3 cores (`signoff sim`) took 144 s of wall time and 289 s of CPU time, with the same layout and slack. The bench gave the flow 2 cores (`MAUPIL_FLOW_CORES`) while it ran beside the ngspice benches, because more threads only add CPU time in the detailed router, which takes three quarters of the flow. In the CI run of commit 4407d02 its rows came last in the sign-off's order, and it started 1734 s into the 1989 s of the specification part, with most cores idle, and ended it; it now takes 4. The worst setup path at the slow corner is the bus read from addr to rdata, and the worst hold path at the fast corner ends at a sequencer register.

pd leaves the logic with band, icp, n and loop_en and is timed as they are. With power-down added (commit 0d0345b, `signoff sim signoff/maupil.toml flow` with MAUPIL_FLOW_CORES=2 on an otherwise busy machine), the flow gave 2806 cells and 39,977 µm² of standard cells in a core of 122,356 µm², 0 route and antenna violations, setup slack of 1.454 and 1.677 ns and hold slack of 0.335 and 0.130 ns at slow and fast, in 304 s of wall time and 511 s of CPU time.

## Model

maupil/model.py holds the loop's parameters (`Params`, saved as JSON by the model bench), a plant stepped once a reference cycle (`Plant`, which the logic bench closes around the RTL) and the sampled loop in z. The plant carries the ring's tuning per band, the detector's lock point, both pumps with their pulse-mode currents, the proportional filter with the v_mid node, the divider delay, the injector's delay for every trim code, the samplers at the decision point that the model bench measures with the spe bench's walk in the band that N = 8 picks, and the measured one-sided injection correction. The z-domain loop gives the closed-loop bandwidth and the open-loop phase margin at every N in both modes: injection off, a type-II loop with shares K_p·T and K_I·T a cycle, and injection on, with the slope β of the measured correction added. β is the slope of a straight line fitted to the curve's points within 9 ps of the residual that the logic's trim search ends on in the plant at N = 8 (`benches/logic.py lock`, stored as trim_residual in the parameters), so it is taken where the loop runs. A parameter file without trim_residual takes +10 ps. The bandwidth and margin rows take the worst of both modes over N = 6 to 10. maupil/noise.py holds the jitter estimate. The ring's impulse sensitivity comes from 20 charge kicks of 2 fC on x0 in one transient, and its device noise from .noise at frozen points along the cycle, with pg and n_starve of that ring held at a free copy's levels, so the stage noise leaves the starving chain out and no device is read by name. The starving chain's noise is counted once, from n_starve, and the pumps' output noise and the bias come from their own .noise runs. The divider and the detector are counted as ring-stage transitions, and the injector's delay line, the skipped reset of the sampling cycle and the trim moves are estimated from the measured bias noise and the loop model. The bench's log marks each of these as an estimate. Each source is folded through its own transfer in the sampled loop with injection on and integrated from 10 kHz to 50 MHz.

## Benches

Every bench includes the corner's header and the netlist of its cells from signoff, feeds clocks through 200 Ω with 50 ps edges and codes through 1 kΩ, and loads clk_out with 200 fF of the kit's cparasitic. Every ngspice run uses one thread.

| bench | what it runs | figures |
|---|---|---|
| ring | the ring with its divider, buffer, the injector's samplers and the bias, at -40 and 125 °C and 1.14 and 1.26 V at every corner: a probe of bands 0 and 15 times the points, then bands 0 and 1 at v_mid and every band at v_int = 0.3 and 0.9 V (benches/loop_tuning.cir, each point from its own operating point, its rate read from both edge senses over about two periods at 28 steps a period) | f_min_mhz, f_max_mhz, overlap_min_pct, band_width_min_pct, code0_step_pct |
| ring, drawn cell alone (signoff/maupil_ring.toml, `ring.py --alone`) | the drawn cell in maupil_osc with the divider's and the bias's schematic netlists from build/netlist, the samplers' loads and the wires of spice/core.spice, as in the ring bench, at -40 and 125 °C and 1.14 and 1.26 V at every corner: band 0 at v_int = 0.9 V and v_prop at v_mid, probed and then run as the ring bench's fine points (benches/ring_alone.cir). On the schematic it gives the ring bench's f_max_mhz, so on the extraction the two differ by the cell's wiring alone. | f_max_mhz |
| pump | bias, detector and both pumps with the ring as their load (benches/pump_circuit.cir): the charge of detector pulses at fb - ref of ±20 and ±40 ps, with the detector started from reset and steps of at most 5 ps | pulse_balance_pct |
| pump_hold | the same circuit with loop_en low, up held high and icp = 15 for 100 ns (benches/pump_hold.cir, `benches/pump.py hold`) | hold_mv |
| pump_dc | bias, both pumps and the drawn ring, at -40 and 125 °C and 1.14 and 1.26 V at every corner: DC sweeps of both forced outputs from 0.3 to 0.9 V in 25 mV steps, idle, with up held and with dn held, at icp = 8 and 15 | match_pct |
| model | the pumps, the ring's bands at v_mid and the tuning of the bands that N = 6 to 10 pick and of a neighbour that lies nearly as near N f_ref (doc/failures/model-band-tie.md), the detector's charge balance, the injector's delay at every coarse code and at fine codes 31 and 255, the samplers' decision point in the band that N = 8 picks (the spe bench's own free run and walk), and the injection correction on transistors with the injection bench's sweep (benches/injection.py); then the logic's RTL around the plant from reset to LOCKED at every N, which gives the lock time and the trim's residual, and on to 3 µs of power-down and the wake to LOCKED again, which gives the wake time; the model at every N in both modes with β at that residual and ICP from the table at the band picked, the sidebands of the sampling cycle, and the jitter estimate (benches/jitter.py) | bw_min_mhz, bw_max_mhz, pm_min_deg, lock_us, wake_us, jitter_ps, fine_coarse_ratio_min, trim_residual_ps, sampling_spur_dbc |
| filter | the model bench's pump deck alone (benches/model_pump.cir): both pumps' unit currents at icp = 8 and the filter's R_p, C_p and C_i from the admittances of v_prop and v_int at 10 MHz with the pumps off, in seconds a corner | r_prop_kohm, c_prop_pf, c_int_pf, i_int_unit_ua, i_prop_unit_ua, prop_step_mv |
| pulse | the injection bench's band pick and probe alone: one injected pulse at the base trim code after a reference edge that only retimes the enable, about 50 CPU s a corner; its runs are the injection bench's in the run store | width_ps (row pulse_width, at least 80 ps, the lower end of the architecture's 80 to 150 ps at 800 MHz), width_per_stage_delay, injector_delay_ps |
| injection | the ring, injector, divider and bias in the band that a binary search picks for 800 MHz (free runs with ref held low), one probe pulse for the injector's delay and width, then the correction of one pulse against the ring's error from -35 to +50 ps in about 6 ps steps (see Injection bench) | slope_min, the curve, pulse_width_ps, injector_delay_ps, unclean_pulses |
| loop | the model bench's block runs, the settling run, the open-loop timing run, the logic's trim search, a start run and then two runs of the transistor loop with the logic in the run side by side, one settled through two sampling cycles and one stepped after the first, the model from the step, and the spe bench's figure from its own functions | locked, spur_dbc, power_mw, step_error_pct, closed_static_ps, closed_spe_difference_ps, pulse_correction_ps |
| duty | the ring, injector and buffer with the bias and divider, in the bands that its own tuning run picks for N = 6, 8 and 10 (the logic's nearest-band rule), free-running first, then injected 40 ps before and after the ring's own edge, with every probe timed from the tuned period | min_pct, max_pct |
| spe | the band that its own tuning run picks for N = 8, the detector's charge balance, the divider delay, the injector's coarse codes and fine bits (each code held two cycles and read in the second), and the samplers' decision point from a walk of x0 past the pulse with the switch off; then the logic's RTL searches the trim on those tables | after_trim_ps, before_trim_ps |
| power_down | the whole core with the logic's loads in power-down (benches/power_down.cir, `benches/power.py down`): the operating point and 1 µs with the reference running at 100 MHz, at -40 and 125 °C and 1.14 and 1.26 V at every corner and at tt's own point (doc/power.md) | supply_ua, node_max_mv, output_swing_mv |
| power_down_short | the same deck's operating point and first two reference cycles alone, at tt (`benches/power.py down short`), about 15 CPU s, aimed at by the divider-switch fault | supply_ua |
| power_up | the bias, both pumps and the drawn ring ramped from no supply in 1 µs and in 100 µs and woken from power-down, the three runs side by side after a 40 µs run of the bias for its final values (benches/power_up.cir, benches/power_up_bias.cir, `benches/power.py up`), at ss, 1.14 V, -40 °C and ff, 1.26 V, 125 °C | settle_us, vint_settle_us |
| logic | cocotb on Icarus: the RTL closed around the model's plant, one case for each review finding that the logic covers | failures, cal_fail_flagged |
| loss | the logic bench's case r23_frequency_error alone (`benches/logic.py --case r23_frequency_error`) | failures |
| reset | Icarus: every output of `maupil_logic` after reset, and after a preset start | unknown_outputs |
| bringup | the C bring-up program against the RTL around the model's plant, over the pipe shim (see Bring-up code) | failures, locked, cases |

### Bounded runs

Every ngspice run of the benches goes through `run()` in maupil/spice.py, which bounds it by counts and runs it again another way when it does not finish. Each transient in a deck is preceded by `stop after N`, where N is ten times its stop time over its own step cap; the spe and duty decks take 1.04 to 1.2 times that ratio, so a run that reaches N is crawling, and ngspice ends it and reports the limit met. ngspice's fallback after a failed operating point, a transient operating point bounded in simulated time only, is left out of every deck (`optran 1 1 1 0 1n 0`), so an operating point either converges within its method's iteration counts or fails at once. A run is unfinished when its log shows the limit met or a numerical failure (an operating point that failed, a time step too small, a singular matrix, an iteration limit), or when a table that the deck names in its `echo table NAME stop T limit N` line ends before T. The runner then writes attempt.spice, which every deck includes, and runs the deck again. An operating point that failed moves to the next method and a transient that failed to the next setting, keeping the other part:

| step | operating point | transient |
|---|---|---|
| 1 | the deck's own options | trap at the deck's step cap |
| 2 | direct, then dynamic gmin and source stepping (itl1 = 100, itl2 = 1000), 1 pS on every node | trap at half the step cap |
| 3 | source stepping alone (itl1 = itl2 = 1000), 1 pS on every node | gear at half the step cap |

A run that no way finishes fails with SimulationError, which lists every attempt, and a deck error (an unknown subcircuit, a missing vector, a refused limit) fails at once. The tuning deck's gmin retry and the duty decks' own retry are the second operating point method, and the ring bench runs its stopped points again the next way. Each attempt's log is kept beside the first as NAME_retryK.log.

### Injection bench

The injection bench measures the advance (correction) that one injected pulse gives the ring against the ring's error, the ring's own falling edge of x0 minus the injected edge (positive when the ring is late). The model and loop benches run the same sweep for the model's curve.

1. A binary search of free runs with ref held low picks the band nearest 800 MHz at v_mid, and its run gives the ring's own edges.
2. A probe run gives the delay from the reference source to the delay line's edge and on to the pulse, and the pulse width.
3. A coarse run places 5 pulses for errors of -35 to +37 ps, one every 5 ring periods, and a second run the other 10 targets, placed from the corrections that the first measured. A fill run adds points wherever a window of the least slope holds fewer than three. Each run's first pulse comes 10 ns after the start, because the ring's period still drifts before then.
4. Each injected edge is timed from the delay line's edge plus the mean delay on to the pulse, or to the cutter's replica when no pulse comes, so a pulse path held off still gives a curve. Each correction is the step of a straight line fitted to the ring's edges before and after the pulse.

slope_min is the least slope of straight-line fits over windows 24 ps wide, centred every 1 ps from -25 to +40 ps. The points scatter by about 0.12 ps rms, which a 15 ps window of two or three points would turn into 0.02 to 0.03 of slope. Its row (injection_slope) asks for at least 0.03 at every corner. These figures come from `signoff sim signoff/maupil.toml injection` at tt, ss and ff on commit 12f3609, extracted ring.

| corner | band | pulse width | correction at -32, 0 and +50 ps | slope_min (window centre) | CPU s |
|---|---|---|---|---|---|
| tt | 5 | 158.6 ps | +3.0, +5.3, +8.8 ps | 0.061 (-22 ps) | 319 |
| ss | 1 | 219.6 ps | +1.5, +3.5, +7.9 ps | 0.048 (-12 ps) | 340 |
| ff | 12 | 111.6 ps | +3.1, +4.6, +6.8 ps | 0.034 (-10 ps) | 344 |

The injector's arm gate planted on en_q in place of en_qn (tests/faults/injector_arm_phase.patch) leaves no pulse with injection on. The CI fault aims it at the pulse bench's row pulse_width (below), which catches it in about a minute a corner: on a patched copy of commit 4407d02 the pulse bench at tt gave a width of 0 ps against at least 80 ps (`signoff sim signoff/maupil.toml pulse --corner tt --samples 0`), and 250.0, 326.9 and 192.3 ps at tt, ss and ff without it (44.8, 55.1 and 48.5 CPU s). The fault was aimed at injection_slope before, where the injection bench under it gives a least slope near zero; in the CI run of commit 4407d02 that fault took 403 s of the faults' 409, the injection bench at three corners twice over on the two cores that each fault's run is given. In the CI run of commit d3cc256 the faulted bench gave no figure at ss and one more corner, because its correction at zero error came from a fixed ±15 ps window that held too few distinct errors; it now comes from the least slope's own window at zero, and the curves logged in that run give least slopes of -0.022, -0.033 and -0.032 at tt, ss and ff under the fault. The bench without the fault on commit 4a5ef76 (`signoff sim signoff/maupil.toml injection --corner tt,ss,ff --samples 0`, extracted ring) gives slope_min 0.0656, 0.0415 and 0.0559 and a correction at zero error of 3.86, 2.35 and 5.11 ps at tt, ss and ff, with pulses 250, 327 and 192 ps wide, 920 CPU s for the three corners.

### Loop bench

The loop bench uses the specification's two-run form at every corner, because the transistor loop needs about 110 reference cycles to settle from a phase step after the gain redesign (over 30 minutes a corner).

1. It takes the corner's parameters from the model bench's block runs and the band that N picks. N is one parameter of the bench (8 in CI), which every run and the logic's search follow. At N = 8 three parts run side by side, each in a folder and a thread of its own: the spe bench's band pick, free run with its whole trim table and walk; the injection bench's band pick, probe and sweep; and the model bench's block runs, which take their samplers' decision point from that walk and their injection curve from that sweep when the bands agree. These are the same runs, deck for deck, as the spe, injection and model benches make at the corner, so the run store (below) keeps each once.
2. The settling run puts a behavioural ring and divider (behav/osc.spice, the band's measured tuning and divider delay) in place of the transistor ring, divider and buffer, keeps the detector, the pumps and the bias on transistors, and runs 100 reference cycles. The injection's measured advance a cycle at the early target enters as the matching rise of the behavioural ring's frequency, so the settled state is one that injection doesn't move. It gives the lock point (fb minus ref), v_int, and v_prop both over the last cycle and at the last reference edge.
3. The open-loop timing run holds the settled controls on the transistor ring, divider and injector, measures the ring's frequency and its gain over a 20 mV step of v_int, the time from fb to the ring's own x0 edge, and the injector's delay for each coarse code and each fine bit. v_int is then moved by the frequency error over the measured gain, so that the ring runs slow by the injection's advance at the logic's static error.
4. The logic's own search (`benches/logic.py search`) runs on those tables at the settling run's lock point and gives the band and trim codes.
5. The start run is the whole transistor loop for two reference edges. The logic runs in manual mode with allow_inj and track set and every code loaded by reset (benches/loop_logic.sv through d_cosim), with the code nets preset in the operating point, both detector flops cleared and the injector's retiming flops preset to inj_en high and the loaded trim, so the first cycle has its pulse. The reference is placed at the lock point against the timing run's first fb edge. No pump acts before that edge, and R_p relaxes v_prop towards v_mid meanwhile, so v_prop starts where it reaches the settling run's level at a reference edge. The first cycle's change of fb minus ref, less the share of the first error that the model's loop takes back in one cycle, is the ring's drift. v_int moves by that drift over the timing run's gain, and the reference by the first error's distance from the lock point.
6. Two loop runs start again from that corrected state, side by side, with the logic's window counter placed by the wrapper (parameter PHASE = 14), so reference cycles 1 and 17 are sampling cycles. The settled run ends after edge 18, which ends the second sampling cycle. The step run is the same run up to edge 2, which ends the first sampling cycle; that edge and every later one come 50 ps early, and it ends after edge 11. Up to edge 2 the two runs are one run, so in both the step follows a sampling cycle, as it did in the single run of 28 edges, with the step at edge 18, that the bench made before commit c0ca315; the two take 19 reference cycles of wall time.

The settled run gives the closed-loop static error, the mean of the ring's own x0 falling edge less the injected edge over the two sampling cycles, and the pulse's own correction. A skipped pulse leaves out the advance that the pulse gives, so fb minus ref steps by that advance across a sampling cycle. pulse_correction_ps is that step less the step across the cycle before, the mean of both sampling cycles. A ring that drifts alike in every cycle gives zero, as a loop whose pulse never reaches the switch would, apart from the start's own drift (below). The bench prints beside it the correction that the measured injection curve gives at the static error (pulse_predicted_ps), and shows that the start was settled by the change of the static error and of fb minus ref from the first sampling cycle to the second (closed_change_ps, closed_fb_change_ps).

At N = 8 the bench computes the spe bench's nominal figure beside the loop runs with the spe bench's own functions: its detector run, the injector table and walk of step 1, and the logic's search on them (spe_after_trim_ps), the same figure as the spe bench's own. closed_spe_difference_ps is the magnitude of the closed-loop static error less that figure.

The loop counts as locked when the settling run's v_int moves by at most 0.5 mV over its last 60 cycles, every transistor cycle holds exactly 8 output cycles, and from the step run's edge 2 on the first correction moves the phase error towards the settling run's lock point and the last error is no farther from that lock point than the first. The spur and the power are taken over the settled run's last 8 reference cycles. The model then runs from the step (the logic's trim, the same held-off cycles and the same step, with its start frequency error fitted from the first cycle after the step), and step_error_pct is the largest difference between the two phase-error sequences over the 10 cycles from the step, cycle for cycle, as a share of the step. The transistors' sequence is the step run less the settled run, cycle for cycle: the two are the same run up to the step, so the start's own settling, which both carry, drops out. On the tt runs of commit c0ca315 that gives 4.18% (model start offset -44 ppm; the bench's compare_model run by hand on the logged phase errors), where the step run taken from the settled run's lock point gave 8.16% in the run (-180 ppm), the start's settling then still under way (fb minus ref falls from 14 to 4 ps over the settled run's window). The single run of 28 edges before it gave 3.64%.

The loop bench at N = 8 on commit f001091 (`signoff sim signoff/maupil.toml loop --corner tt,ss,ff`, extracted ring, spe figure from the spe bench's functions in the same run) gave these figures.

| figure | tt | ss | ff |
|---|---|---|---|
| static error at cycles 1 and 17 (ps) | -6.1, -6.1 | -24.7, -26.3 | -26.8, -28.2 |
| closed_static_ps (row closed_static, within ±40 ps) | -6.06 | -25.48 | -27.49 |
| fb minus ref at cycles 1 and 17 (ps) | 7.1, 8.4 | 16.7, 15.4 | 7.2, 10.6 |
| spe_after_trim_ps | -14.92 | -16.39 | -16.07 |
| closed_spe_difference_ps (row closed_spe_difference, at most 10 ps) | 8.86 | 9.09 | 11.42, missed |
| pulse correction at cycles 1 and 17 (ps) | 5.16, 5.05 | 4.61, 1.78 | 4.18, 2.13 |
| pulse_correction_ps (row pulse_correction, at least 2 ps) | 5.10 | 3.20 | 3.16 |
| pulse_predicted_ps | 4.18 | 4.17 | 3.01 |
| step_error_pct (model_agreement) | 1.99 | 10.59 | 4.70 |
| start offset of the model (ppm) | +16 | +6 | -10 |
| spur_dbc, power_mw | -48.22, 5.515 | -58.08, 4.695 | -51.61, 7.459 |

Before this form the only closed-loop reading was the sampling cycle at cycle 15 of the step, 29.2, 1.9 and 46.9 ps before the injected edge at tt, ss and ff (CI run of e024558), and the model's start offset was +397 ppm at tt. After the skipped pulse fb minus ref climbs a few ps further for some cycles before the loop takes it back, up to 14.4 ps at tt, 24.1 ps at ss and 12.1 ps at ff, so the settled part is judged at its two sampling cycles. The start run reads a single cycle while the ring and v_prop are still leaving their operating point, and the loop run drifts by up to about 2 ps a cycle over its first cycles (plain with the pulse off the switch, below). A start run read after a few cycles would remove that, and is not built.

The spe figure misses the closed loop by 11.42 ps at ff. The model's plant places x0's falling edge a sixth of a period after x2 rises, where the spe bench's walk shows it 23 to 27 ps later at every corner, and the spe bench hands the plant its divider delay from x2 (doc/failures/loop-closed-static.md). signoff/pending holds the row.

The row pulse_correction takes the least correction of the three corners' injection curves within the static error's ±40 ps (2.0 ps, tt at -38 ps). With the pulse held off the switch (tests/faults/pulse_off_switch.patch on a copy, run by hand, because the loop bench costs too much for a [[fault]] at every corner) the figure was 0.94 ps at tt, and lock, the spur and the power were still met (doc/failures/loop-dead-injection.md).

## Corner crossings

The range rows and the pump match run in CI at -40 and 125 °C and at 1.14 and 1.26 V at every corner. The crossings of the passives against the transistors, and the pump bench's hold and pulse balance beyond the corners, were run once outside CI (`make crossings`, benches/crossings.toml) with the ring, pump and pump_dc benches, on the extracted ring and the circuits of commit 49b04d9 (the pump_dc runs with the drawn ring on the common supply, before its supply was held at 0.3 V in that bench, which the forced outputs don't see). The crossings are not met everywhere, and each miss is listed in signoff/pending.

| crossing | process, supply, temperature, passives | ring bench | pump_dc bench | pump bench |
|---|---|---|---|---|
| ss_cold | ss, 1.14 V, -40 °C, wcs | f_min 96.1 MHz, f_max 1204.8 MHz, overlap 94.7%, narrowest band 288.0% | match 4.24% | hold 0.007 mV, pulse balance 8.47% |
| ff_hot_low | ff, 1.14 V, 125 °C, bcs | f_min 437.3 MHz, f_max 2021.9 MHz, overlap 78.6%, narrowest band 54.0% | match 4.35% | hold 0.007 mV, pulse balance 12.51% (pump_pulse_balance missed) |
| ss_passives_fast | ss, 1.14 V, 125 °C, bcs | f_min 248.0 MHz, f_max 1270.5 MHz, overlap 84.9%, narrowest band 79.8% | match 4.95% | hold 0.009 mV, pulse balance 10.48% (pump_pulse_balance missed) |
| ff_passives_slow | ff, 1.26 V, -40 °C, wcs | f_min 214.5 MHz, f_max 2269.2 MHz, overlap 89.8%, narrowest band 172.1% | match 2.91% | hold 0.007 mV, pulse balance 1.07% |

The model bench ran at the crossings with the ICP table of commit 54f7320, which held 10 units or more where the table as shipped holds 7 or more (`signoff sim benches/crossings.toml model --corner ss_cold,ff_hot_low,ss_passives_fast,ff_passives_slow -j 4`, commit 54f7320, extracted ring; model figures on parameters measured at the crossing):

| crossing | bandwidth, both modes and every N | phase margin | jitter | sampling-cycle sideband | lock time | trim's residual |
|---|---|---|---|---|---|---|
| ss_cold | no figure: the spe free run found no pulse in the reference cycle of trim code 24 (commit e602534) | | | | | |
| ff_hot_low | 3.60 to 5.86 MHz (bandwidth_high and the design row missed) | 58.2° | 3.53 ps | -45.96 dBc | 22.69 µs | 10.79 ps |
| ss_passives_fast | 2.20 to 4.77 MHz (the design row missed) | 44.4° at N = 9 (phase_margin and the design row missed) | 3.90 ps | -51.72 dBc | 22.69 µs | -1.75 ps |
| ff_passives_slow | 2.75 to 4.06 MHz | 56.0° | 4.13 ps | -45.19 dBc | 22.88 µs | 22.21 ps |

The band that the search ends on does not see temperature, and both pumps' unit currents about double from -40 to 125 °C (the proportional unit is 3.03 µA at ff and 6.81 µA at ff_hot_low), so at ff_hot_low the table's code is too high and at ss_passives_fast, where N = 9 ends on a band whose gain at its lock voltage is low, too low. With 10 units everywhere the same parameters give 5.47 MHz and 44.4°, so neither crossing held before the table either. Three attempts are recorded in doc/failures/icp-table-crossings.md, and the misses stay in signoff/pending. The next step is a unit current for both pumps that rises less with temperature.

With the ICP table as shipped the loop model fails two rows of the specification at points of supply and temperature outside CI. bandwidth_high fails at ff and 125 °C at both supplies, 1.14 V (ff_hot_low) and 1.26 V, and at tt, 1.26 V and 125 °C the bandwidth with injection reaches the 5 MHz limit. phase_margin fails at ss, 1.14 V and -40 °C with injection off for N = 8 to 10, where the model bench itself gives no figure (ss_cold above), and the table was designed at tt, ss and ff alone. doc/failures/icp-table-crossings.md gives the cases and their causes, and both stand in signoff/pending.

The power_up bench runs at the crossings as well (`signoff sim benches/crossings.toml power_up`, commit 1b447c2, extracted ring, first windows of 0.6 µs and the rule of x1 below 10% and above 90% of the supply; the bench now asks for 25% and 75%, the swing on which the buffer's input switches fully, because the starved node need not reach the rails, doc/failures/power-up-x1-swing-ff-hot.md). Each figure is the time from 90% of the supply, or pd falling, to the bias current within 5%, v_mid within 1% and the ring running, against 6 µs:

| crossing | 1 µs ramp | 100 µs ramp | wake | v_int within 10 mV of v_mid |
|---|---|---|---|---|
| ss_cold | 0.294 µs | 0.037 µs | 0.203 µs | 10.3 µs |
| ff_hot_low | 0.201 µs | 0.009 µs | 0.329 µs | 0.61 µs |
| ss_passives_fast | 0.222 µs | 0.013 µs | 0.309 µs | 1.85 µs |
| ff_passives_slow | 0.277 µs | 0.009 µs | 0.397 µs | 0.81 µs |

The duty, spe and loop benches were not run at the crossings. Three attempts at cp_prop's pulse balance at the two hot crossings (stiffer cascode levels, wider dn drivers, stronger drivers) each broke another corner or made the crossing worse. A fourth, a bias for cp_prop whose current rises less with temperature, met ff_hot_low (6.34%) but left ss_passives_fast at 10.16% and pump_match at 4.999% at ss and -40 °C. The pumps and the bias were left as they are (doc/failures/cp_prop-pulse-balance-crossings.md).

The 16 mismatch samples of the duty and spe benches were run at ss and ff on the extracted ring, on commit c0ca315, for two draws of seeds: the draw that CI uses at tt (`make mismatch-corners`, that is `signoff sim signoff/maupil.toml duty spe --corner ss,ff --seed 0`, seeds 1 to 16) and another (`--seed 1`, seeds 10001 to 10016), each with `-j 4`, the two side by side. Every one of the 128 samples gave a figure:

| draw | corner | after_trim_ps (spe) | duty cycle, shortest and longest | runs run again another way |
|---|---|---|---|---|
| seed 0 | ss | 10.13 to 26.13 ps, 16 of 16 | 47.878 to 51.366%, 16 of 16 | 8 |
| seed 0 | ff | -12.20 to 14.62 ps, 16 of 16 | 49.357 to 52.259%, 16 of 16 | 4 |
| seed 1 | ss | 6.92 to 32.12 ps, 16 of 16 | 47.597 to 51.003%, 16 of 16 | 0 |
| seed 1 | ff | -17.96 to 13.85 ps, 16 of 16 | 48.752 to 52.051%, 16 of 16 | 0 |
| seed 2 | ss | 2.11 to 44.88 ps, 15 of 16 | 47.871 to 51.358%, 16 of 16 | 4 |
| seed 2 | ff | -15.91 to 18.88 ps, 16 of 16 | 49.443 to 52.468%, 16 of 16 | 0 |

A third draw (`--seed 2`, seeds 20001 to 20016) was run on commit 230bfc6 with `-j 8` (1546 s of wall time, 11,619 s of user time). Two of its spe samples at ss miss: sample 20003 gave no figure, its spe_free run failing its transient with a singular matrix at a node of the extracted ring in all three ways that the runner tries, and sample 20012 gave 44.88 ps, its samplers deciding at +15.51 ps, 25 ps from the nominal -9.55 ps. So static_phase_error (within ±40 ps with mismatch) is not met at ss. CI runs the row's samples at tt alone, so neither sample fails there; both stand in signoff/pending, the second under static_phase_error itself (doc/failures/spe-mismatch-ss-seed2.md). In the draws of seed 0 and seed 1 every sample is within ±40 ps and 45 to 55%. The nominal figures in the same runs were 14.17 ps (ss) and 4.92 ps (ff), so mismatch moved the residual by -7 to +18 ps at ss and by -23 to +10 ps at ff. In the draws of seed 0 and seed 1 the runs that ran again were duty runs whose operating point failed (n10_duty_free at ss, duty_tuning_0 at ff) and that found it with the runner's next way. The longest bench took 587 CPU seconds (a duty sample at ff). The seed 0 command took 3439 s of wall time and 13,111 s of user time, the seed 1 command 2831 s and 11,121 s.

## Bring-up

The loop was first closed at tt on behavioural stand-ins of every block (behav/), and the blocks were then swapped to transistors one at a time while the loop kept locking. `make bringup` repeats the order with the settling-run deck. The table gives the `make bringup` run at tt on the schematic, on the circuits of commit 24b5c4d, which took 1158 CPU seconds in all.

| step | blocks on transistors | locked | settled v_int (V) | last phase error (ps) | CPU s |
|---|---|---|---|---|---|
| behavioural | none | 1 | 0.5816 | 0 | 1.4 |
| pfd | detector | 1 | 0.5816 | 0 | 193 |
| pumps | detector, both pumps | 1 | 0.5820 | 4 | 351 |
| bias | detector, both pumps, bias | 1 | 0.5820 | 3 | 485 |

## Bring-up code

bringup/ holds the C power-up sequence that the host runs on the logic's register bus. It reaches the hardware only through the three functions of bringup/maupil_shim.h, so a real bus replaces the pipe shim without a change to the sequence. Given N as its only argument, the program powers the block up in these steps:

1. It writes CTRL = 0x00, which stops the sequencer with the loop open and injection off, and clears lost and err (STATUS = 0xA0).
2. It waits 600 reference cycles for the bias. Stopping the sequencer cuts the logic's own bias wait short, so the program waits as long as the logic does.
3. It writes DIV = N and reads STATUS. If err is set, N was refused and the program stops.
4. It reads DIV back.
5. It writes CTRL = 0x0D (start, allow_inj and track).
6. It polls STATUS after every 128 reference cycles. LOCKED (state 9 with lock set) must hold for 8 polls in a row, cal_fail ends the run, and lost (sticky) is cleared and followed by CTRL = 0x0F (restart) at most twice. 64 polls in one attempt without an outcome are a time-out.
7. It reads BAND, TRIM and ICP. TRIM is the live code, which in a sampling cycle is the code being sampled rather than the running code. Once locked, ICP must be the ICP table's entry for N and the band read, from the program's own copy of the table in bringup/maupil_regs.h, which tools/icp_table.py writes with the RTL's.

Given `down`, it powers the block down (`maupil_power_down`): it reads CTRL, writes it back with pd set, waits 4 cycles and reads STATUS and DIV. The state must read PD (12) with lock low, or the outcome is a readback failure. Given `wake`, it wakes the block (`maupil_wake`): it reads DIV, the N latched through power-down, clears lost, writes CTRL = 0x0D, which clears pd with the sequencer running, and then polls and reads the codes as in steps 6 and 7, with no restart. The logic's own 6 µs bias wait comes first, inside the 64 polls.

Every outcome has its own exit code and one report line on stderr:

| exit | outcome | report |
|---|---|---|
| 0 | locked | `maupil: locked: N = 8, band = 7, trim = 0x34, polls = 18, restarts = 0` |
| 0 | powered down (`down`) | `maupil: powered down: N = 8, status = 0x0c` |
| 1 | link failure (garbled or missing answer) | `maupil: link: garbled answer "4x5" to "R 2"` |
| 2 | N refused | `maupil: refused: N = 11, status = 0x80` |
| 3 | cal_fail | `maupil: cal_fail: N = 8, status = 0x4a, band = 0, trim = 0x80, polls = 20, restarts = 0` |
| 4 | time-out | `maupil: time-out: N = 8, status = 0x04, polls = 64, restarts = 0` |
| 5 | lost beyond its restarts | `maupil: lost: N = 8, status = 0x39, polls = 3, restarts = 2` |
| 6 | DIV read back wrong, or ICP once locked not the table's entry | `maupil: readback: N = 9, DIV = 9, band = 7, ICP = 11, ICP expected = 12` |
| 7 | bad argument | `maupil: usage: maupil_bringup N (0 to 255) \| down \| wake` |

The pipe shim (bringup/maupil_shim_pipe.c) writes one request line on stdout for each access and waits for one answer line on stdin. Numbers are decimal, and any other answer, or none, ends the program with exit 1.

| request | meaning | answer |
|---|---|---|
| `R addr` | read a register | its value, 0 to 255 |
| `W addr value` | write a register | `ok` |
| `D cycles` | wait this many reference cycles | `ok`, once they have passed |

You build the program with `make bringup-code` (gcc with -O2 -Wall -Wextra -Werror -std=c11) and run it as `build/bringup_code/maupil_bringup 8`, with something on the other end of the pipe that answers as above. The Python side of the protocol is maupil/bringup.py.

The bringup bench (benches/bringup.py, cases in tests/logic/bringup_cases.py) builds the program, runs the logic's RTL in Icarus around the model's plant at its typical parameters, and serves the program's requests from a cocotb test. A read or a write takes two reference cycles, and a wait runs the RTL and the plant for its cycles. Each case checks the exit code, the report and the state that the RTL ends in.

| case | set-up | expected |
|---|---|---|
| lock_n6, lock_n8, lock_n10 | N = 6, 8 and 10 | exit 0, no restart, RTL in LOCKED at that N |
| refused_n | N = 11 | exit 2, err set, N kept at 8, sequencer idle |
| cal_fail | ring at 0.3 of its speed, so no band reaches the target | exit 3, RTL in FAIL |
| restart_after_lost | a 2% frequency error from the first LOCKED cycle until lost is set | exit 0 with one restart, RTL in LOCKED |
| power_down_locked | power-up at N = 8, then `down` | both exit 0, RTL in PD for 500 cycles with pd high, loop_en, inj_en and lock low, lost never set |
| wake_locked | as power_down_locked, then `wake` | exit 0, no restart, RTL in LOCKED at N = 8, lost never set |

The bench prints failures (failed checks over every case), locked (1 when the three lock cases, the restart case and the wake case end locked), cases and cpu_s. The locked rows run it at tt, ss and ff, although no corner bears on it. In the CI run of commit cb3b181 every case passed at every corner (failures = 0, locked = 1), and each corner's run took 7.6 to 8.8 CPU seconds. In the run `signoff sim signoff/maupil.toml bringup` on commit df29a6f the locked cases ended after 2958 to 3088 reference cycles (4522 with the restart). tests/test_bringup.py runs the program against a scripted register file for every outcome, and the protocol parser and the results reader against the inputs in tests/cases, in under a second.

## CPU time

### Run store

The model, loop, spe and injection benches make some of the same ngspice runs at a corner: the loop bench takes the model bench's block runs, the spe bench's free run, walk and detector run, and the injection bench's sweep, and the model bench takes its samplers from the spe bench's walk and its injection curve from the injection bench's sweep. maupil/runcache.py keeps such a run once, under build/run_cache. A run is named by a hash of its deck and of every file that the deck names, read again (include lines, and quoted paths such as the compiled logic that d_cosim loads), without comment lines and with each include line's file read in its place, so each bench's own copy of the same header and cells gives the same name; kit files are named by their path. A bench that makes a run that is in the store takes its log and tables, and its log says so with the store's name and the first run's CPU time; a bench that asks for a run that another is making waits for it. The corner, supply, temperature and mismatch seed are in the header, so a mismatch sample or another corner is another run, and a planted fault, which runs in a copy of the project, has a store of its own. tests/test_runcache.py checks that a second bench takes the first one's run and files, that a changed include, deck, quoted file or cell makes a new run, that comment lines and each bench's own copy of the same files do not, and that a missing include or a garbled or short entry fails.


The table gives the CPU seconds of each bench in the CI run of commit c4be7a9 (`.ci/run` on a clean clone with an empty HOME, 8 cores of an AMD EPYC, one thread a core), as each bench prints them (cpu_s: ngspice's CPU time of the runs that the bench made itself, Icarus for the logic, loss and bring-up benches, and OpenROAD and Yosys for the flow). A run that a bench took from the run store counts 0 there and counts in the bench that made it, so the spe, injection and pulse benches at the corners, whose runs the loop bench had made, show 0, and the model and loop benches split their shared block runs by which reached each first. Benches at different corners, points and samples run in parallel; the loop bench runs up to three decks at a time in threads of its own. The ring and pump_dc benches run at four supply and temperature points a corner, and their columns give the least and greatest of the four.

| bench | tt | ss | ff | mismatch samples at tt |
|---|---|---|---|---|
| ring (4 points a corner) | 100 to 239, 557 in all | 106 to 203, 618 in all | 107 to 114, 441 in all |  |
| ring, drawn cell alone (signoff/maupil_ring.toml, 12 points) | 107 in all |  |  |  |
| pump | 99 | 111 | 97 |  |
| pump_hold | 31 | 30 | 33 |  |
| pump_dc (4 points a corner) | 6 to 13 | 7 to 153 | 7 to 10 |  |
| filter | 2 | 2 | 3 |  |
| model | 552 | 179 | 363 |  |
| loop (its own runs, the spe runs, the injection sweep and the block runs that it made first) | 1596 | 1835 | 1916 |  |
| loop, transistor runs (start, settled and step) | 812 | 637 | 968 |  |
| duty | 138 | 122 | 127 | 116 to 166 a sample, 2384 for 16 |
| spe | 0 (run store) | 0 | 0 | 192 to 217 a sample, 3072 for 16 (sample 12 stopped after its table run) |
| injection | 0 (run store) | 0 | 0 |  |
| pulse | 0 (run store) | 0 | 0 |  |
| power_down (tt's own point and 4 points a corner) | 113 to 133, 624 in all | 116 to 127, 496 in all | 115 to 336, 693 in all |  |
| power_down_short | 17 |  |  |  |
| power_up (one point a corner) |  | 250 | 437 |  |
| logic | 150 |  |  |  |
| loss | 7 |  |  |  |
| reset | 0 |  |  |  |
| bringup | 22 | 22 | 21 |  |
| flow (4 threads) | 581 |  |  |  |

The benches of signoff/maupil.toml printed 17,886 CPU seconds in all. `/usr/bin/time -v` around the whole `.ci/run` gave 2722 s of wall time (45 minutes 22 seconds), 18,560 s of user time and 125 s of system time: over the project's 40 minutes. The specification part of `signoff run` on signoff/maupil.toml took 2503 s (57 of 61 items) and its five faults 174 s, and signoff/maupil_ring.toml 18 s and 3 s. Against the run of 9b1ef4e (14,556 CPU s) the power benches add 1830 (power_down, 13 points, one of which, at ff, 1.26 V and 125 °C, ran its operating point three ways in 336 s and ended the specification part), 687 (power_up) and 17, and the loop bench's three corners 1300 more, of which the open-loop timing run's two added quiet cycles and each probed trim code held for two cycles (doc/failures/loop-timing-window.md, doc/failures/loop-trim-table-hold.md) and the runs that it now makes before the model bench are part. In that run the benches started in the order of their rows and filled the 8 cores until about 2160 s into the 2503 s. The run of 6f5bc8c, before this work on the loop and the power benches' order, took 44 minutes 48 seconds with the loop bench stopping early at ss and ff; there the power-up runs came last and alone ended the specification part. Ways to bring the whole run back inside 40 minutes are not chosen yet (doc/failures/ci-time.md).

The final commit of this work, 56ed0a7, which after 9b1ef4e changes only the documents, the datasheet generator's list of model figures and bench sources, and the crossings target, ran `.ci/run` twice on clean clones. The first ended SIGNOFF PASS on both configurations but took 2770 s of wall time (46 minutes 10 seconds) and 20,074 s of user time: every bench printed about a third more CPU time than in the run of 9b1ef4e (the loop bench 2424 s at tt against 1331), while a short bench run alone afterwards gave its usual time, so the machine itself ran slower during that run. The second, with nothing else running, ended SIGNOFF PASS on both in 2205 s (36 minutes 45 seconds), 16,000 s of user time and 102 s of system time (specification part 2050 s, faults 90 s), with every figure of report.json the same as in the run of 9b1ef4e. Commit 5ad2119, which after it only has the jitter bench take its lock trim from the model's own function (the same codes on the recorded parameters), ran `.ci/run` once more on a clean clone: SIGNOFF PASS on both configurations, every figure the same, but 2404 s of wall time (40 minutes 4 seconds, 4 s over the 40 minutes), 17,083 s of user time and 111 s of system time (specification part 2211 s, faults 137 s). The loop bench printed 1924, 1486 and 1743 CPU s at ff, ss and tt against 1528, 1190 and 1331 in the run of 9b1ef4e for the same runs, so the machine ran slower again; the CI time stays within 40 minutes only on a machine as fast as the one of the 9b1ef4e run.

The CI runs before this one: commit da32d88 took 2304 s of wall time (38 minutes 24 seconds), 15,914 s of user time and 101 s of system time, with the specification part in 1984 s and the faults in 245 s; commit 230bfc6 2320 s; commit 4407d02 2483 s (41 minutes 23 seconds), when the injector arm-phase fault, then aimed at injection_slope, ran the injection bench at three corners twice over. doc/failures/ci-time.md gives the measurements behind the CI time.

## Release check

`signoff run --release` was run once on each configuration, in the clean clone of the CI run of commit cb3b181 after that run. signoff/maupil_ring.toml ended SIGNOFF PASS (drc, lvs, pex, spec and the layout fault, 16 s), and signoff/maupil.toml ended SIGNOFF PASS (spec 39 of 39 items in 1578 s, faults 3 of 3 caught in 984 s, 42 minutes 43 seconds of wall time in all). Both reports carry release = true.

## Injection aim

The samplers are latch pairs (sg13g2_dlhq_1 masters and slaves) whose masters close on a clock delayed by an rppd and cap_cmim stage, so they decide near the injected edge. The logic's search keeps its rule of one fine step before the flip, which leaves the ring's own edge after the injected edge. The spe bench hands the model's plant the divider delay that puts x0's falling edge where its own walk finds it (a sixth of the ring period plus the measured x0 to fb time), because the extracted ring's x0 falls some 25 ps later than a sixth of a period after x2 rises.

The spe bench on commit d3cc256 (`signoff sim signoff/maupil.toml spe --corner tt,ss,ff --samples 0`, extracted ring, nominal devices) gives:

| corner | samplers' decision point | fine step | after_trim_ps |
|---|---|---|---|
| tt | -15.54 ps | 12.80 ps | 2.88 |
| ss | -9.55 ps | 15.86 ps | 14.17 |
| ff | -8.23 ps | 11.23 ps | 4.92 |

The residual only takes values on the grid of fine steps, so it moves by whole steps as the decision point moves. The logic's search run again on those tables with the decision point shifted gives the same residuals for shifts from -4 to +2 ps at every corner, so the aim holds within that margin. Three mismatch samples at tt of the same circuits (an interrupted run of the 16-sample row) gave 11.91, -6.63 and 1.31 ps. An earlier form of the samplers (the same latch pairs, before the logic's loads and the spe bench's divider delay were in) gave 5.88 to 50.57 ps over 12 of 16 samples at ss, so the spread at ss still exceeds the +/-20 ps wanted; make mismatch-corners was not run on the final circuits.

## Open items

The whole CI run took 45 minutes 22 seconds on commit c4be7a9, 5 minutes 22 seconds over its 40, where the run of 9b1ef4e before power-down took 34 minutes 57 seconds (CPU time; doc/failures/ci-time.md). That run also failed power_down_supply_range at ff, 1.26 V and 125 °C, since fixed in the deck and run again at that point alone (Power-down), and static_phase_error, whose mismatch sample 12 at tt gave no figure because the spe bench read fine bit 1 below bit 0 (signoff/pending, no attempt yet; doc/failures/spe-sample12-fine-step.md). The own rows static_phase_error_aim (19.70 ps at ss, -7.24 ps at ff) and closed_spe_difference (11.92 ps at ss) miss after their recorded attempts and stand in signoff/pending; the second is the price of the ICP table's floor of 7 units, which keeps bandwidth_high at ss within the specification (doc/failures/loop-closed-spe-ss.md). A DR35 case for pd arriving during a hop waits for the hop mode. After a cold ramp at ss and -40 °C v_int takes 10.3 µs to close on v_mid, which no row binds. static_phase_error is not met at ss with mismatch: on a third seed draw at ss one spe sample gave 44.88 ps, its samplers deciding 25 ps from nominal, and another gave no figure (Corner crossings; doc/failures/spe-mismatch-ss-seed2.md). The spe bench's injector table moves by about -9 ps in common (-4.5 to -16.4 ps) when its time step is halved, so its time-step convergence is still to be shown. Everything that is not met or not built yet is listed, with its reason, in signoff/pending, which CI prints. It holds the two crossing rows of cp_prop's pulse balance, which are run outside CI and stay unmet after four recorded attempts, and the loop model's misses: with the ICP table as shipped bandwidth_high at ff and 125 °C at both supplies and the phase margin at ss, 1.14 V and -40 °C for N = 8 to 10, where the model bench gives no figure, and with the table of commit 54f7320 the phase margin at ss_passives_fast (see Corner crossings). It also holds the spe sample of the third seed draw at ss that gave no figure. The transistor loop's static error is not settled by its second sampling cycle: a longer run at ss fell from 28.9 to 5.0 ps over three sampling cycles, and a loop settled at its lock point would sit about 9.5 ps from the spe figure at ss, because the spe bench's detector run holds v_int with a source and so leaves out the integral node's leakage (doc/failures/loop-closed-static.md).
