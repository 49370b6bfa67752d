# Loop: transistor run over 20 minutes at ff

## What failed

In the CI run of commit fdae33d, the loop bench's 60-cycle transistor run at ff took 1213 CPU s, over the 20 minutes allowed for one ngspice run (1122 s at tt, 1019 s at ss, schematic).

## Cause

The run needs 60 reference cycles because the integral path returns the step's charge on C_i with a tail of tens of cycles (see the note on the settling window). The phase errors of the same run at ff, cut to their first 50 cycles, fail the lock decision: the means of the two halves of the last 20 differ by 2.3 ps, against 2 ps allowed.

## Fix

Not fixed yet. The loop gains and the injection strength are to be redesigned together (K_p·T of at least 0.07, g = β + K_p·T from 0.12 to 0.24), which should settle the step in fewer cycles and shorten the run. The miss stands in signoff/pending as ci_single_run.
