Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and who worked concrete cases through it by hand. A second reading of the plan followed later. The table keeps each finding that held, with the fix that the design carries and the test or run that covers it. Where the covering part is not built yet, the row says so, and that part is on the pending list (signoff/pending).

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
     - Row pump_hold (pump bench, loop_en low, up held high, icp = 15, every corner). The logic-bench case with a live detector offset during band search is not built yet.
   * - DR2
     - high
     - A linear 4-bit bank with 15% bands leaves a gap between bands 0 and 1, and a count against 32 keeps the band on one side of the target.
     - Every band at least 20% wide and the widest step below 16%. The search ends by counting both neighbouring codes and keeping the nearer.
     - Rows range_low, range_high, band_overlap, band_width and band_step (ring bench, every corner). The loop bench picks its band by a binary search that ends on the nearer neighbour. The logic-bench case is not built yet.
   * - DR3
     - high
     - The end codes were judged at v_mid, so a target reachable only beyond v_mid at code 0 or 15 ended in cal_fail.
     - At code 0 or 15 the loop is still closed, and cal_fail is set only after the lock time-out.
     - Logic-bench cases, not built yet.
   * - DR4
     - high
     - The needed injection delay spans about 640 ps over N and corners, more than a 500 ps trim, and a wide search can settle on the rising edge of x0.
     - A 3-bit coarse delay of 0.25 ns steps ahead of the 5-bit fine trim of 10 ps steps, and a second sampler on x1 that marks the falling edge of x0.
     - The injector carries both. The loop bench measures the delay of every coarse code and fine bit at its corner. The spe bench and the logic-bench case are not built yet.
   * - DR5
     - medium
     - Eight windows of 16 counts bound the slip only to one cycle in 128, so trim could start with the phase still far from settled.
     - A SETTLE wait after count lock, and a repeated last trim decision.
     - Logic-bench case, not built yet.
   * - DR6
     - high
     - At lock fb is aligned with ref, so a synchroniser sampling the fb counter on the ref edge reads it while it changes, and lock is slow and lost falsely.
     - The count is captured on the falling edge of ref before the synchroniser.
     - Logic-bench case and the flow's constraint, not built yet.
   * - DR7
     - high
     - A trim frozen after lock opens about 54 ps of static phase error over a 60 K warm-up.
     - The samplers keep running and the fine trim tracks, applied on the falling edge of ref, which the injector retimes.
     - The loop bench steps the trim once a reference cycle and requires exactly one pulse in each cycle. The model and logic case with a delay ramp is not built yet.
   * - DR8
     - medium
     - The top of the range had no room for the slow corner and wiring loss.
     - The schematic with estimated wire loads aims at 400 MHz to 1.6 GHz at tt and covers 600 to 1000 MHz with 15% to spare at ss and ff.
     - Rows range_margin_low and range_margin_high (ring bench, every corner). The extracted ring is not drawn yet.
   * - DR9
     - high
     - The injection strength had no budget, although duty and spur both scale with it.
     - β from 0.2 to 0.5 over corners and bands, the trim aimed at an injected edge up to 20 ps early, and a 1% duty margin.
     - The pull-down switch is sized for that range on the ring's own bench. β per corner and band from the model bench and the duty bench are not built yet.
   * - DR10
     - high
     - Injection slows the settling of a frequency error to microseconds, so a short transistor run reads the spur low, and settling on transistors would take hours.
     - The loop bench settles on a behavioural ring and divider fitted at the corner, then runs the transistors from the settled state with a phase error until it settles.
     - The loop bench (rows lock_typical, lock, reference_spur, power). The lock_time row from the model is not built yet.
   * - DR11
     - high
     - Closed-loop spe and duty benches at 16 seeds, three N and three corners would take about 9.6 CPU-hours.
     - spe and duty become short open-loop decks with the logic's search run on the measured tables.
     - The CPU time of every bench is in the README. The spe and duty benches are not built yet.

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
     - The case holds. The loop bench's transistor run at tt removes 0.39 of the phase error each cycle (schematic, CI run of commit fdae33d), which gives about 7.9 MHz by g/(z - 1 + g). The model's bandwidth rows are not built yet, and the case stays open on the pending list.
   * - R2.2
     - high
     - Tracking that reaches an end of the fine trim has no action, so a cold drift after a hot lock leaves the injected edge 130 ps early, or jumps it by 310 ps on a wrap, with STATUS still LOCKED.
     - At an end of the fine trim, tracking turns injection off, reruns the coarse and fine search and turns injection on again.
     - Logic-bench case drifting past both ends, not built yet.
   * - R2.3
     - high
     - Two wrong window counts in a row never occur for frequency errors below 0.5/16, so a loop that slips cycles at 2% is never flagged lost.
     - Accumulate the difference of fb and reference edges from lock, and set lost when it reaches 2.
     - Logic-bench cases at 0.5% and 2% of both signs, not built yet.
   * - R2.4
     - high
     - Tracking samples with the switch on settle at the samplers' threshold rather than the early target, where the pull-down can no longer correct, while the model applies β to both signs.
     - Take tracking samples with the switch off and the trim moved later by the early offset, and give the model the correction measured for both signs of phase error.
     - The case holds for the correction's sign. On the ring's own design runs at tt, a pulse 30 ps before the ring's edge removed 0.40 of it (band 7), and a pulse 30 ps after it advanced the ring by a further 5.7 ps. The logic change and the model's two-sided correction are not built yet.
