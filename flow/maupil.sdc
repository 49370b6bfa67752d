# Maupil logic constraints

# Reference clock, 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]

# Feedback clock in lock. fb's rising edge is aligned with the rising edge of
# clk, so the Gray count launched by fb has half a period to reach the capture
# flops on the falling edge of clk.
create_clock -name fb_lock -period 10.0 [get_ports fb]

# Feedback clock during band search. fb then runs free up to f_max/6 (about
# 212 MHz), so the fb counter's own paths are timed at that rate as well. The
# tree builder stops on two clocks at one port (CTS-0114), so this clock is
# created once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name fb_search -period 4.7 -add [get_ports fb]

    # Treat the free-running fb as asynchronous to clk and to fb in lock. Its
    # capture into clk is a Gray code followed by a two-flop synchroniser,
    # and the two fb clocks never run together.
    set_clock_groups -asynchronous -group {clk fb_lock} -group {fb_search}
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Sampler inputs. The injector's samplers are clocked by a replica of the
# pulse edge, which follows the rising edge of ref by the injector delay
# (0.61 ns at code 0 at tt, under 4 ns at the longest trim at ss), and they
# add their own clock-to-output delay.
set_input_delay -clock clk -max 5.0 [get_ports {late0 late1}]
set_input_delay -clock clk -min 0.4 [get_ports {late0 late1}]

# Register bus inputs and reset. The host's register shim launches them from
# flops on the rising edge of clk, and 3 ns of the period is left to those
# flops and the wiring. The reset is released through the host's own
# synchroniser on clk.
set bus_inputs [get_ports {sel wr addr[*] wdata[*] rst_n}]
set_input_delay -clock clk -max 3.0 $bus_inputs
set_input_delay -clock clk -min 0.1 $bus_inputs

# Register bus output. The host captures rdata on the next rising edge of clk
# with the same 3 ns of its own.
set_output_delay -clock clk -max 3.0 [get_ports {rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {rdata[*]}]

# Codes retimed in the injector. Its flops take trim and inj_en on the falling
# edge of ref. The 1 ns covers their setup time and the injector's clock
# buffering, which also delays their hold by up to about 0.5 ns.
set retimed [get_ports {trim[*] inj_en}]
set_output_delay -clock clk -clock_fall -max 1.0 $retimed
set_output_delay -clock clk -clock_fall -min -0.5 $retimed

# Codes that act on the next rising edge of ref. The PFD's flops see
# loop_en's release as a reset at that edge, the divider loads n there, and
# the bank and pump switches must settle by then. 2 ns covers the flops'
# recovery time and the wiring. pd is timed with them, though the core takes
# microseconds to follow it.
set next_edge [get_ports {band[*] icp[*] n[*] loop_en pd}]
set_output_delay -clock clk -max 2.0 $next_edge
set_output_delay -clock clk -min 0.0 $next_edge
