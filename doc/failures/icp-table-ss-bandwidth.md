# Loop bandwidth at ss after power-down was added

## What failed

In the CI run of commit 6f5bc8c bandwidth_high gave 5.591 MHz at ss against the specification's 5 MHz, and bandwidth_design_high 4.5 MHz, at N = 6 and 8 with injection on. The same run gave 4.33 MHz at ss before power-down (CI run of 9b1ef4e).

## Cause

With injection on, the loop's gain a cycle is the proportional path's K_p·T plus the injection's correction β, the slope of the correction against the static error at the trim's residual. At ss the ICP table gave 10 units, its floor, at every N. The power-down devices moved the band picks and the injector's timing, and the trim search at ss now ends with the residual at about +21 ps (+15.8 ps before), where the correction curve in band 2 is steeper: β = 0.106 against 0.054 before, with 0.040 at +10 ps. K_p·T at 10 units is 0.10 to 0.12 at ss, so β added about 2.3 MHz. The residual lies one to two fine steps (15.9 ps at ss) past the samplers' decision point (doc/failures/spe-residual-ss.md), so it moves by up to a step with any change of the injector's or the ring's timing.

## Attempts

| attempt | change | ss bandwidth with injection, greatest over N | run |
|---|---|---|---|
| 1 | the design as built, bands one faster at ss and ff | 5.591 MHz at N = 6 and 8 (β 0.127, band 1 at N = 8) | CI run of commit 6f5bc8c |
| 2 | the ring's fixed capacitors cut to 1.56 µm, bands as before power-down | 5.284 MHz at N = 6 (β 0.106 at +20.7 ps) | `signoff sim signoff/maupil.toml model --corner ss,ff`, commit 0424d65 with the change |
| 3 | attempt 2 with the injector's flops cleared in power-down and the model bench sweeping tied bands; the ICP table's floor lowered from 10 to 7 units and the table designed again from the model bench's parameters at tt, ss and ff of those runs | 4.21 MHz at N = 6 (model on the recorded parameters, tools/icp_table.py); tt 2.74 to 4.08 MHz and 52.9°, ss 2.07 to 4.21 MHz and 54.9°, ff 3.28 to 4.34 MHz and 50.4° | `signoff sim signoff/maupil.toml model --corner tt` and `--corner ss,ff` on commit 0e10e45 |

## Fix

The table's floor is 7 units (maupil/model.py, ICP_LEAST), and tools/icp_table.py wrote the table again for the model, the RTL and the bring-up code from the parameters of attempt 3, which are now the recorded ones in tests/cases/icp_design. At ss the bands that the search ends on get 7 units at every N; with 10 units the floor held them above their best codes for ss alone (5, 6, 7, 7 and 7 at N = 6 to 10). The floor was 10 because the integral node's leakage at ss and 125 °C moves the lock point by its charge over the pump current (4.1 ps later at 8 units than at 10 in the loop bench's settling run, doc/failures/loop-closed-static.md). That shift stays: at ss the loop bench's settling run locks at 23.4 ps (fb minus ref) with 7 units, against 18.8 ps with 10 units before power-down, and the closed loop settles 31.62 ps after the injected edge, within closed_static's ±40 ps but 11.92 ps from the spe bench's figure against closed_spe_difference's 10 ps (doc/failures/loop-closed-spe-ss.md).
