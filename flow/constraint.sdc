# hokku-clock logic: timing constraints for the stock flow and for
# flow/timing.tcl. ASAP7's Liberty is in ps and fF.

# CLOCKS
# ref: the 400 MHz reference. fdiv: the divider's output, its own clock,
# asynchronous to ref; the fastest the ring can give over N = 6: band 31 at
# ff_cold with vint and vprop at vdd, the pumps' rails, 7.335 GHz (run FT, a
# hand ring deck; 7.166 GHz at the window's top, run C5): 818 ps (R31).
create_clock -name ref  -period 2500 [get_ports ref_clock]
create_clock -name fdiv -period 818  [get_ports fdiv]
set_clock_uncertainty 50 [all_clocks]
# 5 % on every delay: late paths slower, early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# CROSSING fdiv -> ref (rtl/fdiv_counter.sv): the Gray count is sampled on
# ref's falling edge; its bits must arrive within one fdiv period of each
# other, so the path from the Gray register to the sample has a data-path
# maximum of one fdiv period, 818 ps, and no hold check. Nothing crosses from
# ref into fdiv.
set_max_delay 818 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref]
set_false_path -from [get_clocks ref] -to [get_clocks fdiv]

# PORTS
# reset_n asserts asynchronously; its release reaches the ref domain through
# the two-stage synchroniser in pll_control, and the fdiv counter is released
# while fdiv is parked (run low).
set_false_path -from [get_ports reset_n]
# The register interface is written from a ref-timed bus; the outputs are
# static levels into the analog blocks, each read by an INVx1-sized input.
set_input_delay  500 -clock ref [get_ports {addr[*] wdata[*] we}]
set_output_delay 500 -clock ref [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {addr[*] wdata[*] we reset_n}]
set_load 2 [all_outputs]
