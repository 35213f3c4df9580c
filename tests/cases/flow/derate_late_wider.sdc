# made for tests/test_flow_report.py: late 7 %, early 5 % -> 5 %
current_design ibrim_ctrl
create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0700
