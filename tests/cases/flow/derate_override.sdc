# made for tests/test_flow_report.py: a later line overrides an earlier one, as in SDC: 3 % late,
# then 8 % late; 6 % early -> 6 %
current_design ibrim_ctrl
create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]
set_timing_derate -late 1.0300
set_timing_derate -early 0.9400
set_timing_derate -late 1.0800
