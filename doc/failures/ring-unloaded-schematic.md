# Band step and phase margin on the ring without wire loads

## What failed

With the estimated wire loads taken out of the ring and buffer schematics, two rows are missed on the schematic at tt (`signoff sim signoff/maupil.toml ring pump pump_dc model loop duty spe --corner tt --schematic --samples 0`, commit e43738b):

| row | limit | schematic without wire loads | CI run of 4721ad7, with estimated loads |
|---|---|---|---|
| band_step | at most 16% | 18.60 to 20.39% over the four supply and temperature points at tt, 19.73% at 1.2 V and 25 °C, 23.96% at ss, 1.14 V and -40 °C | 12.8% at worst |
| phase_margin | at least 45° | 41.8° at tt | 52.9° at tt |

Every other row run at tt is met, and f_max rose to 2847.8 to 3459.8 MHz at tt (1708.3 MHz before).

## Cause

The estimated loads were fixed capacitance on x0, x1 and x2. Without them the bank's step is a larger share of each node's load, so band 0 runs further above band 1, and the ring's gain in MHz/V rises (K_int 1322 MHz/V in band 9 at tt), which raises the loop gain at the fixed 10 pump units.

## Fix

None on the schematic. The schematic without wiring is no longer the circuit that is signed off: the drawn cell's extraction gives the wiring back, and both rows are judged on it once build/gds/injected_ring.gds is built. If either row is still missed on the extraction, the bank's least significant unit or the pump units are the parameters to move.
