Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and who worked concrete cases through it by hand. A second reading of the plan followed later. The table keeps each finding that held, with the fix that the design carries and the test or run that covers it. Where the covering part is not built yet, the row says so, and that part is on the pending list (signoff/pending). A third reading followed the first transistor loop.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - With loop_en low only v_int was held, so the detector and the proportional pump kept a type-I loop running during band search, and the search could end a whole band away.
     - loop_en low holds the detector in reset, steers both pumps into their dump nodes whatever up and dn do, and holds v_int and v_prop at v_mid. A lock time-out sets cal_fail.
     - Row pump_hold (pump bench, loop_en low, up held high, icp = 15, every corner). Logic-bench case dr1_live_offset, with a live detector offset during band search.
   * - DR2
     - high
     - A linear 4-bit bank with 15% bands leaves a gap between bands 0 and 1, and a count against 32 keeps the band on one side of the target.
     - Every band at least 20% wide and the widest step below 16%. The search ends by counting both neighbouring codes and keeping the nearer.
     - Rows range_low, range_high, band_overlap, band_width and band_step (ring bench, every corner). Logic-bench case dr2_between_bands, with the target between two bands.
   * - DR3
     - high
     - The end codes were judged at v_mid, so a target reachable only beyond v_mid at code 0 or 15 ended in cal_fail.
     - At code 0 or 15 the loop is still closed, and cal_fail is set only after the lock time-out.
     - Logic-bench cases dr3_beyond_mid_code0, dr3_beyond_mid_code15 and cannot_calibrate (cal_fail, row calibration_failure_case).
   * - DR4
     - high
     - The needed injection delay spans about 640 ps over N and corners, more than a 500 ps trim, and a wide search can settle on the rising edge of x0.
     - A 3-bit coarse delay of 0.25 ns steps ahead of the 5-bit fine trim of 10 ps steps, and a second sampler on x1 that marks the falling edge of x0.
     - The injector carries both. Logic-bench case dr4_rising_edge_start. The spe bench runs the logic's search on each sample's measured tables at N = 8; its rows are not met (the samplers' decision point, on the pending list).
   * - DR5
     - medium
     - Eight windows of 16 counts bound the slip only to one cycle in 128, so trim could start with the phase still far from settled.
     - A SETTLE wait after count lock, and a repeated last trim decision.
     - Logic-bench case dr5_slowest_loop (the settled edge lands 1.2 fine steps after the chosen code).
   * - DR6
     - high
     - At lock fb is aligned with ref, so a synchroniser sampling the fb counter on the ref edge reads it while it changes, and lock is slow and lost falsely.
     - The count is captured on the falling edge of ref before the synchroniser.
     - Logic-bench case dr6_fb_near_ref (1000 windows, no false lost). The flow's constraint waits for the flow, which is not built.
   * - DR7
     - high
     - A trim frozen after lock opens about 54 ps of static phase error over a 60 K warm-up.
     - The samplers keep running and the fine trim tracks, applied on the falling edge of ref, which the injector retimes.
     - The loop bench steps the trim once a reference cycle and requires exactly one pulse in each cycle. Logic-bench case dr7_delay_ramp around the model (static error held at 8.8 to 31.1 ps).
   * - DR8
     - medium
     - The top of the range had no room for the slow corner and wiring loss.
     - The schematic with estimated wire loads aims at 400 MHz to 1.6 GHz at tt and covers 600 to 1000 MHz with 15% to spare at ss and ff.
     - Rows range_margin_low and range_margin_high (ring bench, every corner). The extracted ring is not drawn yet.
   * - DR9
     - high
     - The injection strength had no budget, although duty and spur both scale with it.
     - β from 0.2 to 0.5 over corners and bands, the trim aimed at an injected edge up to 20 ps early, and a 1% duty margin.
     - The pull-down switch is sized for that range on the ring's own bench. The injection bench measures the correction for both signs at tt, ss and ff in the 800 MHz band, and the duty bench injects at ±40 ps at N = 6, 8 and 10 (rows duty_low, duty_high and their corner rows).
   * - DR10
     - high
     - Injection slows the settling of a frequency error to microseconds, so a short transistor run reads the spur low, and settling on transistors would take hours.
     - The loop bench settles on a behavioural ring and divider fitted at the corner, then runs the transistors from the settled state with a phase error until it settles.
     - The loop bench (rows lock_typical, lock, reference_spur, power). Row lock_time from the logic's RTL around the model at each corner.
   * - DR11
     - high
     - Closed-loop spe and duty benches at 16 seeds, three N and three corners would take about 9.6 CPU-hours.
     - spe and duty become short open-loop decks with the logic's search run on the measured tables.
     - The CPU time of every bench is in the README, and the duty and spe benches are short open-loop decks.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R2.1
     - high
     - With injection on, each reference cycle removes β + K_p·T of the phase error, so the closed-loop bandwidth is near 5.5 MHz at β = 0.2 and 15 MHz at β = 0.5, above the 5 MHz limit, while a bandwidth computed without injection passes.
     - The model must compute the bandwidth rows with injection on, and β and the proportional gain must be budgeted together (β + K_p·T below about 0.25 at every corner and N). This conflicts with the planned β of 0.2 to 0.5 and reopens the loop design.
     - The case held on the first transistor loop (0.39 of the error removed a cycle at tt). The redesign puts β near 0.09 (injection bench, schematic, 0.093 late and 0.062 early at tt) and K_p·T near 0.09 at icp = 10, and the model bench's bandwidth rows, which take the worst of both modes over N = 6 to 10, cover it at every corner.
   * - R2.2
     - high
     - Tracking that reaches an end of the fine trim has no action, so a cold drift after a hot lock leaves the injected edge 130 ps early, or jumps it by 310 ps on a wrap, with STATUS still LOCKED.
     - At an end of the fine trim, the trim hands over to the neighbouring coarse unit with injection on (DR13 shows why a re-search with injection off fails).
     - Logic-bench case r22_dr13_fine_ends, which drifts past both ends and holds the static error within ±40 ps.
   * - R2.3
     - high
     - Two wrong window counts in a row never occur for frequency errors below 0.5/16, so a loop that slips cycles at 2% is never flagged lost.
     - Accumulate the difference of fb and reference edges from lock, and set lost when it reaches 2.
     - Logic-bench case r23_frequency_error at 0.5% and 2% of both signs (lost set 3.1 µs after a 0.5% error). The planted fault tests/faults/logic_difference_cleared.patch clears the difference in every window, and the logic bench catches it.
   * - R2.4
     - high
     - Tracking samples with the switch on settle at the samplers' threshold rather than the early target, where the pull-down can no longer correct, while the model applies β to both signs.
     - Take tracking samples with the switch off and the trim moved later by the early offset, and give the model the correction measured for both signs of phase error.
     - Logic-bench case r24_one_sided, in which tracking keeps the injected edge early. The model takes the correction that the injection bench measures on transistors for both signs of error at each corner (at tt, 7.7 ps for a ring 40 ps late and 1.2 ps for one 40 ps early).

Third review
------------

After the first transistor loop, the revised plan (injection budget, tracking, loss of lock, manual mode, the logic in the transistor run, CPU budget) was read once more with the specification, the limits, the plan and the measured results.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR12
     - high
     - With K_p·T near 0.01 and K_I·T = 0.0035 the loop without injection (count lock, SETTLE, trim search) has 6° of phase margin and settles half a band step only after 22.6 µs.
     - K_p·T at least 0.07 at the weakest corner, K_I·T below 0.7·(K_p·T)², β of 0.05 to 0.1. R_p is 8 kΩ with 4 µA a unit and C_i 25 pF, and the pull-down has a limiter on the ring's NMOS starving bias.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin, the worst of both modes over N = 6 to 10 at every corner, and lock_time from the logic's RTL around the model.
   * - DR13
     - high
     - Turning injection off at a fine-trim end releases the integral path's offset and swings the edge by +51 and -22 ps while the search decides.
     - Injection stays on and the trim hands over to the neighbouring coarse unit in one update, with the neighbour probed in the sampling cycles as the fine code nears an end. No trim decision in the first 200 cycles after injection is turned off.
     - Logic-bench case r22_dr13_fine_ends (drift past both fine ends, static error held within ±40 ps). The injection bench applies trim changes (0 to 255, 63 to 64, 32 to 31) after the falling edge of ref and counts no runt or double pulse at tt, ss and ff.
   * - DR14
     - high
     - The RTL leaves reset with loop_en low, so a manual-mode start loses the settled state in the transistor run.
     - The d_cosim wrapper of the loop bench (benches/loop_logic.sv) loads CTRL, DIV, BAND, TRIM and ICP by reset, so loop_en is high before the first reference edge. The loss monitor skips the window in progress at reset, so a preset start sets no false lost.
     - The loop bench's log gives loop_en and inj_en at the first time point, and the reset test checks the preset start.
   * - DR15
     - medium
     - The CPU budget was spent by three benches, and 10-cycle halves with a sampling cycle never pass a 2 ps settle test.
     - Settling is judged on windows of 16 cycles that start at a sampling cycle (the cycle without a pulse). The mismatch benches are short open-loop decks.
     - The loop bench's lock decision, and the CPU time of every bench in the README.
   * - DR16
     - medium
     - Tracking by one step every 16 samples has no dead band, so the code toggles every 256 cycles.
     - Sampling cycles alternate one and two fine steps later, and the trim moves only when both agree.
     - Logic-bench case dr16_edge_between (code held for 10 000 cycles). The model bench's jitter estimate counts the skipped reset of the sampling cycle and the trim moves (about 1 ps and under 0.01 ps rms at tt in the CI run of commit 9d3a4a9, model).

Fourth review
-------------

The landing that met every built row at tt, ss and ff was read once more against the whole supply and temperature range, with mismatch at ss and with the drawn ring in view. The range rows and the pump match now hold at -40 and 125 °C and at 1.14 and 1.26 V at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR17
     - high
     - Over supply and temperature the ring gave f_min 696.0 MHz at ff, 1.26 V and 125 °C and f_max 1123.9 MHz at ss, 1.14 V and -40 °C. The floor current, which follows the constant-gm bias, carried most of the ring's current at the bottom of every band (669 of 950 µA into pg at ff, 1.26 V, 125 °C and v_int = 0.3 V).
     - The floor is cut from 20 to 5 units of i_min, so the V-to-I sets the bottom of every band, and the V-to-I is 1.5 times stronger so that the top at ss, 1.14 V and -40 °C stays above 1150 MHz. The slowest band needed no more capacitance.
     - Rows range_low, range_high and band_overlap, and the ring's own rows band_width, band_step, range_margin_low and range_margin_high, at -40 and 125 °C and 1.14 and 1.26 V at every corner (ring bench, on the extracted ring since the ring was drawn). range_high_drawn on the drawn cell alone (signoff/maupil_ring.toml, 1202.7 MHz at worst in the CI run of commit 49b04d9).
   * - DR18
     - high
     - The jitter estimate of 6.9 ps at tt held 6.2 ps from the ring's starving chain, and the noise decks read the bare ring's devices by name.
     - The chain's PMOS side has three times the length and area, and the n_starve branch three times pg's current. The noise deck holds pg and n_starve of one ring copy at a free copy's levels and reads the whole noise current into x0, and the chain is counted once from n_starve, with no device read by name.
     - Rows jitter and jitter_stretch (model bench, every corner, estimate). The chain still gives about 3 ps of the estimate rather than 1 ps; a quieter n_starve needs its own bias for the limiter and the injector's width stage (doc/failures/jitter-bias-noise.md).
   * - DR19
     - high
     - At ff the fine trim spanned 223 ps against coarse steps of 219 to 247 ps, so an injected edge could fall between two coarse units.
     - The fine units hang on the coarse ramp, so both share one current and one trip point and their ratio is set by capacitors. The logic takes the lower coarse unit's top fine codes when the edge falls in a gap.
     - Row fine_coarse_ratio (model bench, every corner, least fine range over every coarse step, at least 1.15). The four supply and temperature points of ss and ff were run outside CI (doc/failures/injector-fine-range.md). Logic-bench case dr19_edge_in_coarse_gap, with a 24 ps gap between two coarse units.
   * - DR20
     - medium
     - The duty and spe benches held band codes from earlier schematic runs, which a changed or extracted ring would run below the target frequency.
     - Each bench picks its band from its own tuning run with the logic's nearest-band rule and times its probes from the tuned period. The loop bench takes N as one parameter that its runs and the logic's search follow.
     - Rows duty_low, duty_high, static_phase_error and their corner rows, on the extracted ring.
   * - DR21
     - high
     - The static phase error after trim was 20.1 ps at ss against -5.7 ps at tt, and 3 of 16 mismatch samples at ss passed 40 ps.
     - The sampler clock's replica stage is widened so that it no longer runs late of the sharpened data path at ss, the fine step is a share of the coarse step, and the spe table reads each code in its second cycle. The spe bench walks in the band nearest 800 MHz, because the decision point follows the slope of the ring's edge. On the schematic ring the nominal residual was -17.9 ps at tt, -12.9 ps at ss and -11.9 ps at ff. On the extracted ring it is -14.7 ps at tt, -16.4 ps at ss and -16.1 ps at ff (CI run of commit 49b04d9), so ss and ff now lie just outside the ±15 ps wanted (doc/failures/spe-residual-ss.md).
     - Row static_phase_error_corners (spe bench, every corner) and static_phase_error (16 samples at tt). make mismatch-corners at ss and ff, recorded in the README.
   * - DR22
     - medium
     - cp_prop's up and dn currents differed by 12.7% at ff, 1.14 V and 125 °C and cp_int's by 7.6% at ss with fast passives, and at ss, 1.14 V and -40 °C the pump bench found no DC solution.
     - cp_prop's cascode levels sit at the diodes' own gate voltage and cp_int's dn copy and up switches have the headroom for 25 µA at 125 °C. The pump decks use ngspice's own gmin stepping, because the stepping they had asked for is ignored by the kit's compiled models and left source stepping alone at ss and -40 °C.
     - Row pump_match on the pump DC bench at -40 and 125 °C and 1.14 and 1.26 V at every corner. The crossings with the passives against the transistors were run outside CI (make crossings).
   * - DR23
     - medium
     - A whole CI run took 47 minutes on another machine of the same kind, and the range over supply and temperature adds nine ring runs.
     - The ring bench times its points from a probe of bands 0 and 15 and reads the rate over fewer periods, the spe detector sweep and walk are shorter, and the pump match is a DC bench of a few CPU seconds a point.
     - The README's table of CPU time per bench, and the whole run's wall, user and system time.

Fifth review
------------

After the whole specification was built, the design was read again as before tape-out, on a whole CI run on a clean clone (commit e024558), its logs and netlists, and the plan for the modes, the aim and the ICP table was worked through by hand. The findings below are those that the design covers. DR27, DR31, DR32, DR34 and DR35 belong to later work on the modes and frequency hops.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR24
     - high
     - The trim left the injected edge after the ring's own edge at every corner (nominal residual -14.7, -16.4 and -16.1 ps at tt, ss and ff), because the samplers decided 31 to 41 ps before the injected edge, and the model took beta at a fixed +10 ps.
     - The samplers are latch pairs whose masters close on a clock delayed by an rppd and cap_cmim stage, so they decide near the injected edge and the search's rule of one fine step early leaves the ring's edge 0 to 15 ps late. The model takes beta at the residual that the logic's search ends on around the plant.
     - Own row static_phase_error_aim (spe bench, nominal, 0 to +15 ps at tt, ss and ff) and injection_slope (injection bench, least slope of the correction from -25 to +40 ps at least 0.03 at every corner). Rows static_phase_error and static_phase_error_corners.
   * - DR25
     - medium
     - The loop bench's transistor check passed with the pulse never reaching the switch, since the pumps alone hold the count and correct a step.
     - The loop bench runs the transistor loop settled through two sampling cycles and reads the phase step that the skipped pulse leaves out. The injection bench times its injected edges from the delay line, so a pulse path held off still gives a curve, with a slope near zero.
     - Own row pulse_correction (loop bench, at least 2 ps at every corner). Fault tests/faults/injector_arm_phase.patch (the arm gate on en_q) fails the own row pulse_width of the short pulse bench (0 ps against at least 80), and gives a least slope near zero in the injection bench. tests/faults/pulse_off_switch.patch fails pulse_correction when run by hand (0.94 ps at tt), and is not a CI fault because it reruns the loop bench at every corner.
   * - DR26
     - medium
     - One reference cycle in 16 is a sampling cycle without a pulse, and the skipped reset drifts the phase by about 5 ps, which makes a family of sidebands at multiples of f_ref/16 that no run measured.
     - The model runs the plant locked with the pull-down held off in one cycle of 16, traces the ring's excess phase over whole periods of 16 cycles, and takes each sideband from its Fourier coefficient (maupil/model.py, sampling_sidebands).
     - Own row sampling_spur (model bench, largest sideband of the family at 800 MHz, at most -40 dBc at tt, ss and ff). tests/test_model.py checks the sideband reading on known phase modulation and the family's absence without the skip.
   * - DR27
     - medium
     - No bench powered the core up. Every deck started from an operating point with vdd at its final value, so the constant-gm bias's zero-current state, its start-up branch and the ring's floor behind its 1.35 µs filter were never exercised.
     - The power_up bench ramps vdd from 0 in 1 µs and in 100 µs and wakes the core from power-down, and times the bias current, v_mid and the ring running from 90% of the supply or pd falling.
     - Own rows power_up_ss_cold and power_up_ff_hot (at most 6 µs, the logic's 600-cycle bias wait). make crossings runs the bench at the four crossings. v_int's slow approach to v_mid after a cold ramp at ss and -40 °C binds no row and is recorded in doc/failures/power-up-vint-hold.md.
   * - DR28
     - medium
     - fb carried 4 fF and late0 and late1 their schematic estimate, while the logic puts a clock buffer and some 500 µm of wire on them.
     - tools/logic_loads.py prints the logic's input pins and wire on fb, late0 and late1 from the flow's DEF and Liberty, and spice/core.spice carries them (108 fF on fb, 70 fF on late0 and late1). The divider's output stage is four times wider.
     - The model, loop, spe, duty and ring benches, which include the loads through spice/core.spice. make div-load checks the divider's edge into the load outside CI.
   * - DR29
     - medium
     - ICP was 10 units at every corner, so K_p·T spread with the corner: 45.7° of margin at ff and N = 9 without injection, while the best code for ff alone was 13 and for ss 7.
     - The logic takes ICP from a table by N and by the band that the search ends on, which marks the corner at a given N. tools/icp_table.py designs it from the model bench's parameters at tt, ss and ff, giving each corner's band the code from 7 units up that keeps its margin and bandwidth farthest inside the design rows and interpolating between; 7 units is the floor because the integral node's leakage at ss moves the lock point by its charge over the pump current (10 units until the power-down devices moved the trim's residual at ss to where the injection's correction is steeper). The model, the RTL and the bring-up code hold the same table, and ICP reads the live code.
     - Own rows phase_margin_design (at least 50°), bandwidth_design_low and bandwidth_design_high (1.0 to 4.5 MHz) on the model bench, over N and both modes at tt, ss and ff. Logic-bench case icp_from_band and the table checks in dr3_beyond_mid_code0 and dr3_beyond_mid_code15 (bands 0 and 15). make crossings runs the model bench at the four crossings; the band does not see temperature, and the misses there are recorded in doc/failures/icp-table-crossings.md and signoff/pending.
   * - DR30
     - medium
     - The proportional pump's pulse balance at ff, 1.14 V, 125 °C and at ss with fast passives stayed above its own 10% row after three attempts, and the recorded next step, a pump bias whose current rises less with temperature, was not tried.
     - A fourth attempt tried that bias (doc/failures/cp_prop-pulse-balance-crossings.md).
     - make crossings with the pump bench; the two crossing rows stay in signoff/pending with their best figures.
   * - DR31
     - high
     - With pg at vdd and n_starve at vss a three-stage ring has no static state and keeps running on leakage, so the buffer, the divider and the samplers conduct through their mid-rail crossings.
     - In power-down the ring's starving gates are driven off, its control transconductors and floor are cut, and a small pull-down alike on x0, x1 and x2 parks the ring low. The divider holds its cells' outputs low and the injector its reference input.
     - Own rows power_down_supply_typical (at most 10 µA at tt), power_down_supply_range (at most 100 µA), power_down_nodes and power_down_outputs with their range rows, on the power_down bench at every corner at -40 and 125 °C and 1.14 and 1.26 V. The fault bias_divider_switch_phase.patch fails power_down_supply_typical.
   * - DR33
     - high
     - The samplers' decision point moved by up to 25 ps between mismatch samples at ss, so a nominal residual of 15 to 25 ps would put samples past 40 ps.
     - The nominal residual lies 0 to 15 ps, and the samplers' input stages are latches with twice the kit flop's input stage, whose output no longer depends on the last reading.
     - Row static_phase_error (16 samples at tt). make mismatch-corners at ss and ff, recorded in the README.
   * - DR35
     - medium
     - pd set while LOCKED stops fb, so lost fired, band search ran on a stopped ring and the sequencer ended in FAIL when pd was released. A DIV write during pd did the same.
     - PD is a sequencer state entered from any state, in which lost is disarmed and a DIV write only latches N. Leaving it goes to BIAS, whose wait neither a DIV write nor a restart cuts.
     - Logic-bench cases pd_locked, pd_coarse, pd_band_search, pd_div_write and pd_wake_div_write. The case of pd during a frequency hop waits for the hop, which is not built yet. Row wake_time on the model bench, bring-up cases power_down_locked and wake_locked.
   * - DR36
     - medium
     - The trim search took the first ring edge after the injector's base delay and ended at code 1 of 255 at ss with N = 10, where tracking can't follow a drift past the end of the range.
     - The search keeps the ring edge with the most room to both ends of the range, and tracking at an end moves to the same ring edge one output period away.
     - Logic-bench cases dr36_bottom_n10, dr36_top_n10, dr36_bottom_n6, dr36_top_n6 and dr36_search_room.
   * - DR37
     - high
     - No closed-loop run confirmed the static phase error. The loop bench's one sampling cycle came at cycle 15 of a 50 ps step, 16 to 21 ps from the settled lock point.
     - A start run of two reference edges corrects v_int and the reference's place, the transistor loop then runs settled through two sampling cycles, beside a second run that steps the reference after the first sampling cycle, and the loop bench computes the spe bench's figure with the spe bench's own functions. The spe bench hands the plant the divider delay that puts x0's edge where its walk finds it.
     - Own rows closed_static (within ±40 ps) and closed_spe_difference (at most 10 ps) on the loop bench at every corner.
   * - DR38
     - medium
     - On other mismatch seed draws the spe and duty benches stalled or lost their operating point in some samples and gave no figure.
     - Every ngspice run is bounded by a count of time points, and a run that stops early or fails runs again with another operating-point method or transient setting before it fails.
     - tests/test_runner.py. Other seed draws of the spe and duty benches at ss and ff, recorded in the README.
