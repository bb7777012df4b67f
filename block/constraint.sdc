current_design picsel_slice

# CLOCKS
set clk0_period 2.5
set clk1_period 4.1
create_clock -name clk0 -period $clk0_period [get_ports CLK0]
create_clock -name clk1 -period $clk1_period [get_ports CLK1]

# SWITCHED CLOCKS
# Y of clock_switch carries CLK0 while S is low and CLK1 while S is high, so each source gets its
# own generated clock there.
create_generated_clock -name clk0_switched -combinational -add \
  -source [get_pins clock_switch/CLK0] -master_clock clk0 [get_pins clock_switch/Y]
create_generated_clock -name clk1_switched -combinational -add \
  -source [get_pins clock_switch/CLK1] -master_clock clk1 [get_pins clock_switch/Y]

# CLOCK GROUPS
# CLK0 and CLK1 are unrelated, and only one of them is on Y at a time.
set_clock_groups -asynchronous -group {clk0 clk0_switched} -group {clk1 clk1_switched}
set_clock_groups -physically_exclusive -group clk0_switched -group clk1_switched

# CLOCK GATING
# GATE of clock_gate is checked against the rising CLK with the setup and hold of picsel_icg_1's
# Liberty, which marks it clock_gating_integrated_cell "latch_posedge". OpenSTA takes that check
# for an integrated gate in place of set_clock_gating_check, and write_sdc drops the command after
# synthesis, so it is not given here.

# INPUTS
# EN reaches the counter only through the latch synchroniser.
set_false_path -from [get_ports EN]

# SEL is synchronised inside clock_switch, whose Liberty has no check on S. SEL's only timed arc
# is the select of clock_mux, whose clock may glitch as SEL moves, so no path from SEL is timed.
set_false_path -from [get_ports SEL]

# The two-flop reset synchroniser takes the release of RESET_B at any phase of the switched clock.
set_false_path -from [get_ports RESET_B] -to [get_pins {reset_first/RESET_B reset_second/RESET_B}]

set_input_delay [expr 0.2 * $clk0_period] -clock clk0 [get_ports RESET_B]
set_input_delay [expr 0.2 * $clk1_period] -clock clk1 -add_delay [get_ports RESET_B]

# OUTPUTS
set_output_delay [expr 0.2 * $clk0_period] -clock clk0 [get_ports {COUNT* MUX_COUNT* CPL_Q*}]
set_output_delay [expr 0.2 * $clk1_period] -clock clk1 -add_delay [get_ports {COUNT* MUX_COUNT* CPL_Q*}]
