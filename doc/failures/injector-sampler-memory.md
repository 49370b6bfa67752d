# Injector: samplers repeat their last reading near the decision point

## What failed

For ring edges near the decision point, the x0 sampler returns whatever it read in the cycle before. In a testbench of the injector alone with x0 replayed from the ring's recorded edge (schematic, sharpened samplers with MPCK2 at 0.3 µm and the clock chain of the first sizing), the x0 sampler at ss read late0 = 1 down to -55 ps when it came from 1, and read 0 up to +2 ps when it came from 0. At ff one position (-30 ps) read 1 or 0 depending on the previous cycle. In the first spe bench run at ss with the quarter-rate walk (schematic, nominal devices, before the walk set the flop's start), the walk started with the flop at 0 and read late0 = 0 from +34 ps down, so it found no decision point.

## Cause

In sg13g2_dfrbp_1 the slave's pass gate opens onto the master's output at the clock edge. When x0's sharp copy changes just before the clock, the master has not settled, and the slave's old charge pulls it back towards the previous reading through the master's keeper. The band where this decides is some tens of ps wide, wider at ss, because the flop's input stage is weak.

## Fix

The spe bench starts the walk's x0 sampler at late0 = 1 (an initial condition on the flop's slave node), so every walk comes down from above and measures the same edge of the band. This keeps the bench repeatable, but the logic's majority of 16 samples at one trim code still sees the band. Still open: clear the samplers' slave each cycle after the logic has taken late0 (a short RESET_B pulse after the reference's rising edge), or sample through a latch without a slave. Either needs the logic's hold time on late0 to be checked.
