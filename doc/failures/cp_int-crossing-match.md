# cp_int: up/dn match at the hot, low-supply crossings

## What failed

At two corner crossings of benches/crossings.toml the pump bench missed pump_match (5 %). The worst point of each pump is given below (pump bench, schematic, runs build/cross_base/spec/pump/ff_hot_low and build/cross_base/spec/pump/ss_passives_fast). The steering change of cp_int-pulse-balance.md leaves these figures unchanged (run build/cross_fix).

| crossing | pump | icp | worst | where |
|---|---|---|---|---|
| ff_hot_low (ff, 1.14 V, 125 C, bcs) | cp_prop | 8 | +12.2 % | v_prop 0.3 V |
| ff_hot_low | cp_prop | 15 | +12.7 % | v_prop 0.3 V |
| ff_hot_low | cp_int | 15 | +6.6 % | v_int 0.3 V |
| ss_passives_fast (ss, 1.14 V, 125 C, res and cap bcs) | cp_int | 15 | +7.6 % | v_int 0.3 V |
| ss_passives_fast | cp_int | 15 | -5.6 % | v_int 0.9 V |
| ss_passives_fast | cp_prop | 15 | +5.8 % | v_prop 0.3 V |

## Cause

The fast resistors raise the bias current. i_int_unit is 1.67 uA at ff_hot_low and 1.56 uA at ss_passives_fast, against 1.02 uA at tt and 1.21 uA at ss, so icp = 15 asks cp_int for 23 to 25 uA where its devices were sized for 18 uA. At v_int = 0.3 V the DN self-cascode then runs out of Vds (dn 23.2 uA against up 24.8 uA at ff_hot_low), and at 0.9 V the UP copy does the same at ss_passives_fast. Between 0.4 V and 0.8 V cp_int stays within 2 %.

cp_prop's miss is of another kind. Its DN current rises steadily with v_prop, from 46.2 uA at 0.3 V to 50.9 uA at 0.9 V at icp = 8, while UP stays between 50.9 and 52.2 uA. The DN sink loses output resistance at 125 C and 1.14 V, most likely because the 0.13u cascode switch MNSP no longer holds dn_src at this current.

Neither miss comes from the switch drive, so the pulse-balance fix does not mend them.

## Still open

Both are left unmet. cp_int needs either a bias current that tracks the resistor corner less, or about 40 % more width in Mup and in the DN self-cascode (more gate load on i_bias and bias_n). cp_prop needs a longer or wider cascode switch, which would upset its tuned pulse balance, so it is left to a change of cp_prop.

## Later

cp_int's DN self-cascode and UP switches were widened (commit cc18ada), and cp_prop's cascode levels were set at its diodes' own Vgs (commit e62af0d). The match is now 4.35 % at ff_hot_low and 4.95 % at ss_passives_fast (pump_dc bench, schematic, run build/cross_dc5). pump-match-supply-temperature.md has the attempts and the figures at every point.
