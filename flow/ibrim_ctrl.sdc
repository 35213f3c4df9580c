# ibrim_ctrl: constraints for the stock OpenROAD flow (flow/config.mk). Ports and leaf pins only.
current_design ibrim_ctrl

# clk_ref: the 100 MHz reference; div32: the ring divided by 32, up to about 80 MHz, its own clock
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name div32 -period 12.5 [get_ports div32]
set_clock_uncertainty 0.1 [all_clocks]

# On-chip variation: cell and net delays 5 % slower on late paths, 5 % faster on early ones
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register-block inputs and the outputs are timed against clk_ref, 20 % of its period outside
set inputs [all_inputs -no_clocks]
set_input_delay 2.0 -clock clk_ref $inputs
set_output_delay 2.0 -clock clk_ref [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# rst_n (asserted at once, released through two clk_ref flops, and parked with div32 while the
# edge counter leaves reset), early and standby (each through two clk_ref flops) are asynchronous
set_false_path -from [get_ports {rst_n early standby}]

# The Gray count crosses from div32 into clk_ref at the first synchroniser flops: each bit's path
# within one div32 period, so the sampled word is at most one count off
set_max_delay 12.5 -from [get_clocks div32] -to [get_pins u_cnt.gray_s1*/D]
