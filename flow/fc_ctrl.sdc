# fc_ctrl constraints, ns and pF
current_design fc_ctrl

# 500 kHz chop clock
create_clock -name clk -period 2000 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [get_ports {PH_L EN_L NQ_L NB_L NS_L}]

# fc_ls and fc_notch have no clock: PH_L and EN_L feed fc_ls's level shifter and enable, and
# NQ_L, NB_L and NS_L fc_notch's (hv gates and the wire, about 20 fF each). Every path to
# them, from CLK or from an input, must end within 20 ns, so a chop edge or a notch edge
# follows its clock edge closely and no output waits on a slow path.
set_output_delay 0 -clock clk [get_ports {PH_L EN_L NQ_L NB_L NS_L}]
set_max_delay 20 -to [get_ports {PH_L EN_L NQ_L NB_L NS_L}]

# EN and RST_N clear the divider asynchronously, EN, RST_N, NE, TM1 and TM0 clear the notch's
# flip-flops asynchronously, and TM1, TM0 and NE are static mode inputs set while the clock
# is stopped or before it starts. None of them is timed against CLK, and a
# release of EN or RST_N near a clock edge only moves the first chop edge by one clock
# period. Their paths, to the outputs and to the divider's clear, are bounded to 20 ns with
# no hold check.
set_input_delay 0 -clock clk [get_ports {EN RST_N TM1 TM0 NE}]
set_max_delay 20 -from [get_ports {EN RST_N TM1 TM0 NE}]
set_false_path -hold -from [get_ports {EN RST_N TM1 TM0 NE}]
