# ------------------------------------------------------------------------
# constraint.sdc   clocks, ports and derate of the logic
# ------------------------------------------------------------------------

current_design levelgear_logic

# ---------------------------------------------------------------- clocks
# clk_fb is timed at its shortest cycle, ratio 5 with the ring at 1 GHz.
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name clk_fb  -period 5.0  [get_ports clk_fb]
set_clock_groups -asynchronous -group {clk_ref} -group {clk_fb}

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- port loads
# Every port meets a sky130_fd_sc_hd__buf_2 on the analog side.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ---------------------------------------------------------------- reference domain ports
set_input_delay  4.0 -clock clk_ref [get_ports {we addr[*] wdata[*]}]
set_output_delay 4.0 -clock clk_ref [get_ports {rdata[*] lock gear[*] band[*] preset[*] preset_en enable narrow code[*]}]

# ---------------------------------------------------------------- feedback domain ports
# The window detector settles win, rise and seq 3 to 4 ns after each feedback edge.
set_input_delay  -max 4.0 -clock clk_fb [get_ports {win rise seq}]
set_input_delay  -min 3.0 -clock clk_fb [get_ports {win rise seq}]
set_output_delay 1.0 -clock clk_fb [get_ports {p[*] both_edges}]

# ---------------------------------------------------------------- resets
# por_n and rst_n enter only through the reset synchronisers.
set_false_path -from [get_ports {por_n rst_n}]
