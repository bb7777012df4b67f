current_design picsel_slice

# CLOCKS
set clk0_period 2.5
set clk1_period 4.1
create_clock -name clk0 -period $clk0_period [get_ports CLK0]
create_clock -name clk1 -period $clk1_period [get_ports CLK1]

# picsel_mux2i_1 passes one clock at a time.
set_clock_groups -logically_exclusive -group clk0 -group clk1

# CLOCK GATING
# GATE of clock_gate is checked against the rising CLK with the setup and hold of picsel_icg_1's
# Liberty, which marks it clock_gating_integrated_cell "latch_posedge". OpenSTA takes that check
# for an integrated gate in place of set_clock_gating_check, and write_sdc drops the command after
# synthesis, so it is not given here.

# INPUTS
# EN reaches the counter only through the latch synchroniser.
set_false_path -from [get_ports EN]

# SEL moves only while both clocks are stopped; picsel_clksw_1 is the glitch-free select.
set_false_path -from [get_ports SEL]

set_input_delay [expr 0.2 * $clk0_period] -clock clk0 [get_ports RESET_B]
set_input_delay [expr 0.2 * $clk1_period] -clock clk1 -add_delay [get_ports RESET_B]

# OUTPUTS
set_output_delay [expr 0.2 * $clk0_period] -clock clk0 [get_ports COUNT*]
set_output_delay [expr 0.2 * $clk1_period] -clock clk1 -add_delay [get_ports COUNT*]
