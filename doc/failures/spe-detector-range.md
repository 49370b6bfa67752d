# spe bench: detector sweep too narrow for mismatch at ss

## What failed

`make mismatch-corners` on commit e0d7149 (the 16 samples of the duty and spe benches at ss and ff, schematic) gave no spe figure for samples 8, 9, 13 and 15 at ss and sample 8 at ff. Each stopped with "net charge changes sign 0 times": at ss sample 8 the integral pump's charge a cycle ran from -1.57 fC at fb - ref = -60 ps to -0.35 fC at +40 ps, so its balance point lay near +70 ps, beyond the sweep.

## Cause

The sweep had been cut from -100 to +60 ps to -60 to +40 ps to save CPU time, and mismatch in the detector and the integral pump moves the balance point further than that at ss.

## Fix

The sweep was first widened to -60 to +120 ps in 30 ps steps. In the CI run of commit b066829, tt sample 13 then put its balance below the sweep (0.05 fC at -60 ps, 0.47 fC at 0), near -66 ps, so the sweep now reads -120 to +120 ps in 30 ps steps, three cycles more than the cut sweep. The charge is close to linear in the offset (0.012 fC a ps at ss sample 8), so the coarser step costs little accuracy. The 16 samples at ss and ff were not run again on this change.

## Operating point and walk range on the final circuits

`make mismatch-corners` on the final ring, injector and pumps (schematic) lost six spe samples. At ff sample 4 the detector deck found no operating point: its `option gminsteps=5` selects ngspice's older gmin stepping, which the compiled transistor models ignore, and the transient operating point after it failed. The deck now leaves gmin stepping at its dynamic default, and that sample's deck then ran to the end (hand-made copy). At ss samples 3, 6, 7, 13 and 14 late0 read 1 over the whole walk, from +30 to -45 ps, because the samplers on the final ring decide 25 to 40 ps before the injected edge with nominal devices. The walk now takes 14 cycles, down to about -80 ps.
