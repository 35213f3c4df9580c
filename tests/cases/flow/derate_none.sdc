# made for tests/test_flow_report.py: an SDC with no derate: must fail
current_design ibrim_ctrl
create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]
