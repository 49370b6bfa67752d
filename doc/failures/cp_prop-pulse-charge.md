# cp_prop: short UP pulses delivered less charge than DN pulses

## What failed

With equal NAND sizes on the up and dn gating (N 0.6u, P 1.0u), a 200 ps up pulse delivered 11.3 fC into v_prop and a 200 ps dn pulse 13.6 fC. At lock this left a -0.9 mV offset on v_prop and 0.8 mV of ripple.

## Cause

The PMOS switch MPSP has its source at about 0.85 V, so it conducts only while its gate is below about 0.4 V. The NAND output falls slowly (series NMOS) and rises quickly, so MPSP opened late and closed early. The NMOS switch from the NOR sees the mirror image and came out close to the input width. The integral pump uses the same gating, so you can expect the same error there.

## Fix

The up NAND is skewed to N 1.1u and P 0.5u (the input load on up stays 1.6u). Charge per pulse is now 13.50 fC (UP) against 13.55 fC (DN) for 200 ps and 67.1 fC against 67.0 fC for 1 ns. The lock offset fell to -0.02 mV and the ripple to 0.22 mV peak to peak.

The skewed up NAND was removed with the switch drivers of cp_prop-pulse-balance.md, and the charge of short pulses is now checked by the pump bench's pulse run.
