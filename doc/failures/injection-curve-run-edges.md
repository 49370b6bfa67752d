# Injection correction: the dip at negative errors came from the bench

## What failed

The model bench's correction curve at ss fell from +12.7 ps at -53 ps to +2.7 ps at -21 ps, a negative slope where the trim's mismatch tail lies, and at tt it read +4.5 ps at -66 ps against +2.0 ps at -38 ps (model bench, extracted ring, commit e024558). Both of those high points were the first pulse of the sweep.

A dense sweep from -35 to +50 ps in 6 ps steps, split over two runs and a fill run so that several runs start afresh, showed the same thing at tt (injection bench, extracted ring, uncommitted): the first pulse of every run read about 2 ps above its neighbours, and the last pulse of every run about 0.4 ps below them, so the curve seemed to dip at each run's start.

## Cause

The ring comes out of its operating point with a period that is still rising for about 10 ns (1242.7, 1250.2, 1251.4, 1252.0 and 1252.2 ps in its first periods at tt, against 1252.8 ps later). The bench took one mean period for the whole run and compared the ring's phase before and after each pulse with it, so a pulse among the early edges was read with a phase offset of about 2 ps. The last pulse of a run had a reference cycle twice as long as the others, so the falling edge of ref, which clocks the retiming flops and moves the ring by a few tenths of a picosecond, fell among the edges after that pulse and nowhere else.

## Fix

Each pulse's correction is now the step of one straight line fitted to the two to four ring edges before the pulse and the first edges after it, so the line's slope is the ring's own period there. Every run's first pulse comes 10 ns or more after the start, and its edges before the pulse are taken after the reference edge that retimes the enable. Every reference cycle ends 1.5 ring periods after its pulse, among the edges that the fit leaves out. With these changes the curve rises with the error at every corner, and the points scatter by 0.12 ps rms about a cubic fit at tt, ss and ff.

| corner | correction at -32 ps | at 0 ps | at +50 ps | least slope, -25 to +40 ps | run |
|---|---|---|---|---|---|
| tt | +3.0 ps | +5.3 ps | +8.8 ps | 0.061 | injection bench, extracted ring, commit 12f3609 |
| ss | +1.5 ps | +3.5 ps | +7.9 ps | 0.048 | injection bench, extracted ring, commit 12f3609 |
| ff | +3.1 ps | +4.6 ps | +6.8 ps | 0.034 | injection bench, extracted ring, commit 12f3609 |

No negative slope remains at tt and ss. The sweep's runs hold their time step to 25 ps, and at ff, with a pulse of 112 ps, that moved each correction by up to 0.5 ps against a run with 5 ps steps, so every run now holds its step to 10 ps from 50 ps before to 250 ps after each planned pulse. The ff curve still stalls over about 10 ps of error with any step, which "Injection correction stalls over 10 ps of error at ff" covers.
