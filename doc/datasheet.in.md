{{ generated }}

# Maupil datasheet

Maupil is a clock multiplier for IHP SG13G2. It multiplies a 100 MHz reference by an integer N from 6 to 10, which gives 600 MHz to 1.0 GHz in 100 MHz steps (800 MHz at N = 8). It is a dual-path charge-pump PLL around a three-stage single-ended current-starved ring with a 4-bit capacitor bank. Once per reference cycle a short pulse cut from the reference edge turns on an NMOS pull-down on ring node x0, which resets the ring's accumulated phase error (pulse injection). The analog core uses thin-oxide sg13_lv devices on one supply from 1.14 to 1.26 V, and it works from -40 to 125 °C. A small synchronous logic block on the reference clock picks the band, closes the loop, trims the injection timing with the switch held off, turns injection on and then keeps the trim tracking. It is controlled through eight-bit registers.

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

## Ports

### Analog core

The analog core is the subcircuit `maupil_core` in spice/core.spice. Its codes are driven by the logic, and its fb, late0 and late1 outputs go back to it.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, one domain for the core and the logic |
| ref | in | 100 MHz CMOS reference, also the logic's clock |
| clk_out | out | output clock, N times ref, rated into 200 fF |
| fb | out | output clock divided by N |
| late0, late1 | out | x0 and x1 sampled at the injection edge. late0 = 1 with late1 = 0 means that the ring's own falling edge at x0 comes after the injected edge. |
| n3 to n0 | in | divide ratio. The divider covers 4 to 15, and the logic allows 6 to 10. |
| band3 to band0 | in | capacitor bank code, 0 fastest |
| trim7 to trim0 | in | injection delay, coarse in trim7 to trim5 and fine in trim4 to trim0 |
| icp3 to icp0 | in | pump current in units |
| loop_en | in | 0 holds the detector in reset and v_int and v_prop at v_mid |
| inj_en | in | 1 lets the injection pulses reach the pull-down switch |
| pd | in | 1 powers the core down: the bias, the v_mid divider and the ring stop, x0, x1 and x2 are held low, the injector and the divider hold their inputs low, and clk_out and fb rest low |

### Drawn cell

The ring with its capacitor bank, the pull-down switch with its limiter, and the output buffer are drawn as one cell, `injected_ring`. Its ports are listed below in the order of its subcircuit. Inside the core it is driven by the pumps, the bias and the injector, and it drives the divider and the injector's samplers.

| port | direction | description |
|---|---|---|
| v_int | in | integral control voltage from cp_int |
| v_prop | in | proportional control voltage from cp_prop |
| i_ring | bias | bias current of the ring's start-up floor, from bias |
| band3 to band0 | in | capacitor bank code |
| pulse | in | injection pulse from the injector, the gate of the pull-down on x0 |
| x0, x1, x2 | out | ring nodes. x0 carries the pull-down, x1 drives the buffer and x2 the divider. |
| n_starve | out | the ring's NMOS starving gate, which sets the injector's pulse width |
| pg | out | the ring's PMOS starving gate |
| clk_out | out | buffered x1, rated into 200 fF |
| pd | in | power-down, high asserted: pg goes to vdd, n_starve to vss, the control transconductors and the floor are cut and x0, x1 and x2 are pulled low |
| vdd, vss | supply | as the core |

### Logic

The logic is the SystemVerilog module `maupil_logic` in rtl/. It runs on the rising edge of ref, except the fb edge counter, which counts in the fb domain and is captured on the falling edge of ref. rst_n resets every flop asynchronously.

| port | direction | description |
|---|---|---|
| clk | in | ref |
| rst_n | in | asynchronous reset, active low |
| fb, late0, late1 | in | from the analog core |
| sel, wr | in | register select and write. A write takes place on the rising clock edge while both are high. |
| addr[3:0] | in | register address |
| wdata[7:0] | in | write data |
| rdata[7:0] | out | read data, combinational from addr while sel is high and 0 otherwise |
| band[3:0], trim[7:0], icp[3:0], n[3:0] | out | codes to the analog core |
| loop_en, inj_en | out | loop and injection enables to the analog core |
| pd | out | power-down to the analog core, high in the sequencer's PD state |

The reset values of the registers are parameters of `maupil_logic`:

| parameter | default | register |
|---|---|---|
| CTRL_RESET | {{ rtl maupil_logic CTRL_RESET }} | CTRL |
| DIV_RESET | {{ rtl maupil_logic DIV_RESET }} | DIV |
| BAND_RESET | {{ rtl maupil_logic BAND_RESET }} | BAND |
| TRIM_RESET | {{ rtl maupil_logic TRIM_RESET }} | TRIM |
| ICP_RESET | {{ rtl maupil_logic ICP_RESET }} | ICP |
| SETTLE_RESET | {{ rtl maupil_logic SETTLE_RESET }} | SETTLE |

## Registers

Addresses 7 to 15 read 0 and ignore writes. Reset values below are those of the default parameters.

| addr | name | bits | reset | description |
|---|---|---|---|---|
| 0 | CTRL | [0] start, [1] restart, [2] allow_inj, [3] track, [4] manual, [5] pd | {{ rtl maupil_logic CTRL_RESET }} | Setting start runs the sequencer, and clearing it stops the sequencer. restart is a strobe that restarts band search and reads 0. allow_inj lets injection on, track keeps the trim tracking and the loss detection running, and manual bypasses the sequencer. pd powers the block down. |
| 1 | DIV | [3:0] N | {{ rtl maupil_logic DIV_RESET }} | A write of 6 to 10 is taken and restarts the sequence from band search. Any other value sets STATUS.err and is not taken. |
| 2 | STATUS | [3:0] state, [4] lock, [5] lost, [6] cal_fail, [7] err | 0x01 | lost and err are sticky, and a write of 1 to the bit clears them. state is BIAS after reset with the default CTRL. |
| 3 | BAND | [3:0] band | {{ rtl maupil_logic BAND_RESET }} | Reads the live band code. A written value is used in manual mode. |
| 4 | TRIM | [7:0] trim | {{ rtl maupil_logic TRIM_RESET }} | As BAND, for the trim code |
| 5 | ICP | [3:0] icp | {{ rtl icp after reset }} | Reads the live pump units. A written value is used in manual mode. Outside manual mode the sequencer takes the ICP table's entry for N and the band of the cycle before, so after reset the read gives the entry for the reset N and band. |
| 6 | SETTLE | [7:0] settle | {{ rtl maupil_logic SETTLE_RESET }} | wait after count lock, in units of 16 reference cycles |

The state codes are 0 IDLE, 1 BIAS, 2 BAND, 3 PAIR, 4 COUNT_LOCK, 5 SETTLE, 6 COARSE, 7 FINE, 8 VERIFY, 9 LOCKED, 10 FAIL, 11 MANUAL and 12 PD.

## Operation

After reset the sequencer waits {{ rtl maupil_sequencer BIAS_CYCLES }} reference cycles ({{ rtl maupil_sequencer BIAS_CYCLES us }}) for the bias, which the ring's start-up floor filter needs. It then searches the band with loop_en low, closes the loop and declares count lock after 8 windows of 16 cycles with exactly 16 fb edges each. lock is set from then on. It waits SETTLE, trims the injection with the pulse running and the switch held off, sets inj_en when allow_inj is set and enters LOCKED. In LOCKED one reference cycle in 16 is a sampling cycle with the switch held off, in which the trim is moved towards the ring's own edge when track is set.

The fb count is compared with the reference in every window of 16 cycles from lock. lost is set when the accumulated difference reaches 2 or when one window is off by 2, and injection is then turned off and band search starts again. If count lock is not reached within {{ rtl maupil_sequencer LOCK_TIMEOUT }} cycles ({{ rtl maupil_sequencer LOCK_TIMEOUT us }}) of the loop closing, or the trim search ends at either end of its range, cal_fail is set and the state is FAIL, with the loop closed and injection off.

In manual mode the written BAND, TRIM and ICP codes drive the core, the loop is closed, inj_en follows allow_inj, and tracking and loss detection run if track is set.

### Power-up sequence

The bring-up code starts the block in this order:

1. Hold rst_n low with ref running, then release it. The logic leaves reset in BIAS, with loop_en and inj_en low.
2. Wait for the bias before the first register write. The logic's own BIAS state lasts {{ rtl maupil_sequencer BIAS_CYCLES us }}, and a write to DIV or CTRL.restart ends it at once, so wait at least that long to avoid a band search on a bias that has not settled.
3. Write N to DIV.
4. Read STATUS. If err is set, N was not taken. Clear err by writing 0x80 to STATUS and report the error.
5. Write CTRL with start, allow_inj and track set (0x0D).
6. Poll STATUS until the state reads LOCKED (9), or until cal_fail is set. The lock bit is set from count lock onwards, before the trim, so it is not enough on its own. Bound the number of polls so that they cover at least 40 µs, the lock time that the specification allows, and treat the end of the count as a failure.
7. While the block runs, read STATUS from time to time. If lost is set, the logic has already turned injection off and restarted band search. Clear lost by writing 0x20 to STATUS and poll again as in step 6. After cal_fail, write CTRL with restart set (0x0F) to try again.

### Power-down and wake

To power the block down, set pd in CTRL and keep its other bits (0x2D while running). The sequencer enters PD (12) two cycles after the write from any state, and pd takes priority over start, manual, restart and lost. In PD the pd output is high, loop_en and inj_en are low, and lock and cal_fail read 0. band, trim and ICP keep their last codes, and v_int and v_prop are held at v_mid. The lock monitor is off, so lost is not set while the ring is stopped. A write to DIV in PD sets the new N without a restart.

To wake the block, clear pd (write 0x0D). The sequencer then waits {{ rtl maupil_sequencer BIAS_CYCLES }} reference cycles ({{ rtl maupil_sequencer BIAS_CYCLES us }}) in BIAS for the bias core, v_mid and the ring's floor filter. Neither a DIV write nor a restart ends this wait early, and a change of start or manual made during it acts when it ends. The whole sequence then runs as after reset, so you poll for LOCKED as in step 6 of the power-up, with the bound counted from the write that clears pd. The wake time is a row of the results below.

In power-down the bias core and its start-up branch are off, the v_mid divider is open, the ring's starving gates are driven off and its floor is cut, and x0, x1 and x2 are held low, so clk_out and fb rest low. The injector holds its reference input low and the divider holds its cells' outputs low, so the running reference reaches only the detector's input. The supply current, the levels of x0 to x2, the rest of clk_out and fb, and the bias, v_mid and the ring coming up after a supply ramp or a wake are rows of the results below (power_down_* and power_up_*). v_int and v_prop float with v_mid while the divider is open, so after a long power-down they may start from a level away from v_mid and close on it through the integrating pump's hold switch during the bias wait and the band search.

## Plots

The plots are in doc/plots.

![Ring tuning at tt](plots/tuning_tt.png)

The ring's output frequency in each of the 16 bands against v_int from 0.3 to 0.9 V at tt, 1.2 V and 25 °C. The left panel is the ring's schematic and the right panel its extracted layout, both from the ring bench of a `make typical` run on the circuits and layout of commit 49b04d9. The grey band marks 600 MHz to 1.0 GHz.

![Lock transient at tt](plots/lock_tt.png)

The transistor loop with injection on at tt, from the loop bench of a `make typical` run on the extracted ring. The upper panel shows the phase error (fb against ref) after a 50 ps step cycle by cycle, and the lower panel shows v_int.

![Phase noise by source at tt](plots/phase_noise.png)

The estimated phase noise at 800 MHz at tt by source, with the free-running ring and bias for comparison. It is drawn by tools/plot_phase_noise.py from the model bench's record at tt in the CI run of commit 49b04d9. It is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis.

![Injected ring layout](plots/injected_ring_layout.png)

The drawn cell injected_ring, 142.9 × 67.2 µm, drawn by `make layout-png` from the GDS that `make gds` writes. The three ring stages with their capacitor banks are on the left and the bias section with the floor's filter capacitors is on the right.

## Results

Every figure below comes from the {{ run }}. {{ verdicts }} The figure at each corner is the worst of the row's points there, with the supply and temperature or the mismatch sample where it was found. The margin is the distance of the worst figure from the limit, positive when the row is met. A row with no figure at a corner is not bound there.

The last column gives where each figure comes from. A figure that benches/model.py computes from the loop model (bandwidth, phase margin, lock time and jitter) comes from the model, whose parameters the same bench measured on the circuits at that corner. A figure measured on circuits comes from the extracted ring when the netlists of its runs hold the extraction of the drawn cell injected_ring with the other blocks as schematics, and the logic rows come from the RTL. Note that signoff's own table calls every figure of signoff/maupil.toml schematic, because that configuration is of kind models, although each of its benches that lists injected_ring simulates the extraction. The jitter figure is an estimate from simulated sensitivities and device noise.

### Rows of the specification

{{ specification_rows }}

### Rows of the design

These rows are the design's own, kept with margin so that a change that would move a row of the specification shows first here.

{{ own_rows }}

### Figures that do not bind

{{ figures }}

Rows that are not met or not measured stand in signoff/pending with their reasons, which are given above.
