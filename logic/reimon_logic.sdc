# reference clock
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# The ring bench's range_high at the fast corner and -40 C is 1125 MHz, and mon_clk is the
# ring divided by 8, so its shortest period is 7.11 ns.
create_clock -name mon_clk -period 7.1 [get_ports mon_clk]

# Gray count into the reference domain
# The bus is bounded rather than cut, so that the bits arrive within one mon_clk period of
# each other and the snapshot is never more than one count off. The bound ignores clock
# latency, since the two clocks have no phase relation that a tree could shift.
set_max_delay 7.1 -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks clk_ref]

# The counter's reset is released without a mon_clk synchroniser. The first increment after
# release changes one bit, so a late release costs one count at most.
set_false_path -from [get_clocks clk_ref] -to [get_clocks mon_clk]

# The clocks are asynchronous, so no hold check between them means anything, and a checked
# one makes the flow pad the Gray bus with hold cells.
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks mon_clk]

# asynchronous inputs, each behind a two-flop synchroniser
set_false_path -from [get_ports {above wide}]
set_false_path -from [get_ports rst_n]

# register bus, synchronous to clk_ref
set_input_delay 5.0 -clock clk_ref [get_ports {addr[*] wdata[*] we}]
set_output_delay 5.0 -clock clk_ref [get_ports {rdata[*] lock cal_error}]

# macro controls
set_output_delay 2.0 -clock clk_ref [get_ports {en_bias en_reg en_cp trim[*] tap_sel[*] tap_en preset band[*] ratio[*] restart rst}]

set_load 0.02 [all_outputs]
set_input_transition 0.2 [all_inputs]

# 5 % derate, early and late
set_timing_derate -late 1.05
set_timing_derate -early 0.95
