current_design scitap_logic

# 10 Mcps chip clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
# hold: one edge, no jitter
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
# receivers: the analog blocks' hvt inverters and their wiring
set_load 0.05 [all_outputs]

# samples, code and threshold change at clk's fall
set data_in [get_ports {sample_in[*] code[*] thresh_in[*]}]
set_input_delay -clock clk -clock_fall -max 5.0 $data_in
set_input_delay -clock clk -clock_fall -min 0.5 $data_in

# dec: the latch decides at clk's fall, held by 6 ns at ss_cold
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports dec]

# outputs settled 40 ns before the latch decides at clk's fall
set_output_delay -clock clk -clock_fall -max 40.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# pd and rst_n: asynchronous, release bounded
# the release reaches every clear pin within 10 ns, recovery time included
set async_in [get_ports {pd rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from $async_in -to [all_registers -async_pins]
# taps dumped within 10 ns of pd: the outputs' 40 ns counts too
set_max_delay 50.0 -ignore_clock_latency -from $async_in -to [all_outputs]
# no hold or removal from an asynchronous port
set_false_path -hold -from $async_in

# derate of the reported timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 1.5 [current_design]
