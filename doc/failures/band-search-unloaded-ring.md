# Band search on the ring without wire loads

## What failed

Once the ring and buffer lost their estimated wire loads, the duty bench at tt stopped with "band search still open after 4 tuning runs" (`signoff sim signoff/maupil.toml duty --corner tt --schematic --samples 0`, on commit e43738b). The loop and spe benches, which search for N = 8 alone, still found band 9.

## Cause

The search scaled the whole typical table by one median ratio of measured to typical rates. Without the wire loads the bank is a larger share of each stage's load, so the tuning changed shape as well as scale. Band 0 ran at 1.73 times the table (2414 MHz at v_mid) and band 15 at 1.01 times (516 MHz). The guess for N = 6 landed on band 15, and the search then walked one code a run towards band 13, which took one run more than the four allowed.

## Fix

Each band that has not been run is estimated from the typical table, scaled by the ratio at the nearest band that has (common.band_estimate). Every round guesses again from those estimates and runs the guess with its neighbour on the target's side. On the same tuning the search ends in three runs, with bands 13, 9 and 6 for N = 6, 8 and 10, which are the nearest of all 16. The duty bench then met both corner rows at tt on the schematic (49.79 to 50.21%). tests/test_benches.py holds the search on that tuning and on one at half its rate.
