# Loop margins on the merged ring, injector and pumps

## What failed

With the final ring, injector and pumps together, the model bench gave pm_min_deg 44.40° at ff against 45° and bw_max_mhz 5.038 MHz at ss against 5 MHz (`signoff sim signoff/maupil.toml model --corner tt,ss,ff`, run build/pre, schematic and model). Each stream had met both rows on its own branch.

## Cause

At ff the worst margin is in the mode without injection at N = 10, with K_p·T 0.074 and K_I·T 0.0079. The proportional pump's pulse-mode current fell by about 6% with the pump changes for the match over supply and temperature, so K_I·T rose to 1.44 times (K_p·T)², well past the 0.7 that the plan allows. At ss the widest bandwidth is with injection on at N = 7 (β 0.085, K_p·T 0.124), where the integral path adds to g.

## Attempt 1: 35 pF

C_i went from 20 to 28 units of 1.25 pF (35 pF), which lowers K_I·T by 0.71 at every corner and leaves K_p·T and β as they are. The model on the measured parameters of run build/pre, with C_i scaled alone, gave 50.7° at ff and 4.85 MHz at ss. The model bench on the changed schematic then gave:

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg |
|---|---|---|---|
| ss | 2.975 | 4.846 | 63.33 |
| ff | 2.432 | 3.844 | 50.73 |

(run build/pre2, schematic and model). The loop bench at ss on that schematic then gave step_error_pct 20.89 against the 20% of model_agreement (locked, spur -55.41 dBc, run build/pre3), where it had given 18.21 with 25 pF (run build/pre). The weaker integral path moves the transistor loop further from the model at ss over its 17 cycles.

## Attempt 2: 30 pF

C_i is 24 units of 1.25 pF (30 pF). The model on the parameters of run build/pre, with C_i scaled alone, gives 47.8° at ff and 4.93 MHz at ss.
The model bench on that schematic gave 47.81° at ff and 4.927 MHz at ss (run build/pre5), but the loop bench at ss gave step_error_pct 20.46 (locked, run build/pre5), still beyond 20%.

## Attempt 3: 27.5 pF

C_i is 22 units of 1.25 pF (27.5 pF), the least that keeps the margin at ff with some room. The model bench gave pm_min_deg 46.13° at ff and bw_max_mhz 4.944 MHz at ss, and the loop bench at ss gave step_error_pct 16.87 (locked, spur -56.07 dBc), all met (run build/pre7, schematic and model). The agreement at ss does not move smoothly with C_i (18.21 at 25 pF, 16.87 at 27.5 pF, 20.46 at 30 pF, 20.89 at 35 pF), so its margin is uncertain. The trim lands 23 ps after the ring's own edge at ss in the transistor run (static_error_ps), where the pull-down barely acts, and a sampler decision point nearer the injected edge would give both rows more room (doc/failures/spe-residual-ss.md).
