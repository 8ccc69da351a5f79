# datum_inject_logic timing constraints (ps)

# clocks
create_clock -name fb_clk -period 2000 [get_ports fb_clk]
create_clock -name div16_clk -period 2000 [get_ports div16_clk]
create_clock -name ref_clk -period 2000 [get_ports ref_clk]
create_clock -name pclk -period 2000 [get_ports pclk]

# Every crossing between the four clocks is either a two-flop synchroniser, a
# bus held stable by a toggle handshake, or the Gray count read below.
set_clock_groups -asynchronous -group {fb_clk} -group {div16_clk} -group {ref_clk} -group {pclk}

# Loss-of-reference read. The reference's Gray count enters div16_clk through a
# single flop (ref_sample), because a second flop would add a div16 cycle and
# miss the 4-period flag at N = 18. The sample may go metastable, so its fan-out
# is held to 500 ps, which leaves at least 1.5 ns of the 2 ns cycle for it to
# resolve before the next edge. Synthesis renames the flops, so the paths are
# taken through the sample's nets, which keep their names.
set_max_delay 500 -through [get_nets -hierarchical *ref_sample*]
