# Pull-down switch too strong for the injection target

## What failed

A pull-down switch of 1u/0.13u on x0 advanced the following edges by 43 ps for a ring 30 ps late at 800 MHz (beta 1.4), which over-corrects the phase every reference cycle. A 0.22u/0.13u switch alone then gave a share of 0.39 of the phase error removed a cycle in the first transistor loop at tt, against 0.12 to 0.24 for beta plus K_p T, and its strength followed the switch's own drive rather than the ring's current over the corners.

## Cause

The switch sinks several times the starved stage current, so it drives x0 through vdd/2 faster than the ring edge itself would have. A bare switch sets the injected charge by its own on-resistance, so beta moves with the corner and the band.

## Fix

The switch (1u/0.13u) now sits on a limiter NMOS whose gate is the ring's NMOS starving gate (n_starve), so the injected current is a fixed share of the stage current. A limiter of 1.5u/0.26u (0.15 of a stage's starving device) still removed 0.13 of a late error at tt and 0.17 at ss (slope from 0 to +110 ps, injection bench, schematic). At 0.75u/0.26u the late share was 0.091 at tt but 0.103 at ss. The limiter is now 0.7u/0.26u. The injection bench measures the correction of one pulse against the ring's error for both signs, and the small-signal beta is the slope of that curve from 0 to +80 ps (late) and from -80 to 0 ps (early). A pulse on an edge that is already on time still advances it by a few ps, because the pulse overlaps the ring's own transition.

| corner | band | beta late | beta early | correction at zero error | run |
|---|---|---|---|---|---|
| tt | 6 | 0.093 | 0.062 | 4.0 ps | injection bench, schematic |
| ss | 3 | 0.097 | -0.012 | 2.9 ps | injection bench, schematic |
| ff | 12 | 0.073 | 0.098 | 4.0 ps | injection bench, schematic |

Beta also scales with the band capacitance through the stage delay, so expect a somewhat weaker pull in slow bands.
