# spe bench, mismatch at ss on the third seed draw: a sample with no figure and a sample past 40 ps

## What failed

`signoff sim signoff/maupil.toml duty spe --corner ss,ff --samples 16 --seed 2 -j 8` on commit 230bfc6 (extracted ring, seeds 20001 to 20016), outside CI:

- Sample 20003 at ss gave no figure. Its spe_free run failed its transient in all three ways that the runner tries (trap at the step cap, trap at half the cap, gear at half the cap), each with ngspice's 'singular matrix' at node xosc.xinjected_ring.net_110_01_n6_48 of the extracted ring.
- Sample 20012 at ss gave after_trim_ps = 44.88, past ±40 ps. Its samplers decided at +15.51 ps, 25 ps from the nominal -9.55 ps at ss, where the samplers were to hold their spread within ±20 ps. The next samples were 33.91 ps (decision point +6.67 ps) and 28.58 ps.

The other 62 samples of that draw at ss and ff gave figures within ±40 ps and 45 to 55%, as did all 128 samples of the draws with seed 0 and seed 1 (README, Corner crossings). CI runs the samples of static_phase_error at tt alone, so neither sample fails in CI, but sample 20012 means that the specification's static_phase_error (within ±40 ps with mismatch) is not met at ss.

## Cause

Not analysed yet. The residual follows the samplers' decision point one for one, and the nominal residual at ss (14.17 ps) lies near the top of its 0 to 15 ps aim, so a sample whose samplers decide 25 ps late lands past 40 ps. The singular matrix is at one node of the extracted ring's stage 6 area, in a run whose ring is starved for the table.

## Fix

Open. Both stand in signoff/pending, sample 20012 under static_phase_error. The next attempts: a fourth way for a transient that fails on a singular matrix (rshunt on the ring's nodes, or a smaller first step), and samplers whose decision point spreads less at ss, or an aim that leaves more room at ss.
