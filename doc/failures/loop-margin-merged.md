# Loop margins on the merged ring, injector and pumps

## What failed

With the final ring, injector and pumps together, the model bench gave pm_min_deg 44.40° at ff against 45° and bw_max_mhz 5.038 MHz at ss against 5 MHz (`signoff sim signoff/maupil.toml model --corner tt,ss,ff`, run build/pre, schematic and model). Each stream had met both rows on its own branch.

## Cause

At ff the worst margin is in the mode without injection at N = 10, with K_p·T 0.074 and K_I·T 0.0079. The proportional pump's pulse-mode current fell by about 6% with the pump changes for the match over supply and temperature, so K_I·T rose to 1.44 times (K_p·T)², well past the 0.7 that the plan allows. At ss the widest bandwidth is with injection on at N = 7 (β 0.085, K_p·T 0.124), where the integral path adds to g.

## Fix

C_i goes from 20 to 28 units of 1.25 pF (35 pF), which lowers K_I·T by 0.71 at every corner and leaves K_p·T and β as they are. The model on the measured parameters of run build/pre, with C_i scaled alone, gave 50.7° at ff and 4.85 MHz at ss. The model bench on the changed schematic then gave:

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg |
|---|---|---|---|
| ss | 2.975 | 4.846 | 63.33 |
| ff | 2.432 | 3.844 | 50.73 |

(run build/pre2, schematic and model). C_i takes 8,300 µm² more of cap_cmim.
