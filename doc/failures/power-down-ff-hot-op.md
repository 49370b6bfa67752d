# No operating point in power-down at ff, 1.26 V and 125 °C

## What failed

The power-down bench on the extracted ring at ff, 1.26 V and 125 °C found no operating point with the deck's own method, with gmin and source stepping, or with source stepping alone (signoff sim on commit 8085a69, and again on commit 5deb7a2 in 475 CPU seconds for the three ways). The same bench gave its figures at tt, at ss and 125 °C and at ff and -40 °C on the extracted ring, and at tt, 1.26 V and 125 °C on the schematic.

## Cause

In power-down v_mid, v_int and v_prop float together, and the pumps' inner nodes (up_source, dump, v_cn and their neighbours) are set by leakage alone, which is largest at this point. The last iterations of the failed runs moved those nodes by a few tenths of a millivolt without settling. The deck put a 1 TΩ shunt on every node, which is too weak to steady a node that only leakage holds.

## Fix

The deck now puts 10 GΩ on every node (`option rshunt=1e10`). The core has fewer than 2,000 nodes, so the shunts can add at most 0.25 µA to the supply current, and only add to it. The same deck run by hand at this point found the operating point in 39 CPU seconds and gave 14.06 µA there and 17.66 µA as the transient's mean. The bench also no longer solves the operating point twice: its figures at the operating point come from the transient's first row, which ngspice solves at time 0 before the reference's first edge. With both changes, `signoff sim signoff/maupil.toml power_down --corner ff --at temp=125 --at vdd=1.26` on commit 0122262 gave 18.33 µA, nodes within 0.16 mV of vss and both outputs static, in 143 CPU seconds on a machine busy with other runs.

At ff, 1.14 V and 125 °C the 10 GΩ shunt was not enough in the deck's own way or with gmin and source stepping (`signoff sim signoff/maupil.toml power_down --corner ss,ff` on commit 5ae0b8e). The deck's last way, source stepping alone, now takes 1 GΩ. By hand at that point it converged and gave 17.37 µA as the mean and 14.14 µA at the operating point. The same 1 GΩ at tt, 1.2 V and 25 °C added 0.33 µA to the mean (4.39 against 4.06 µA) and 0.78 µA at the operating point, so a figure from the last way can read up to about 1 µA high, never low.
