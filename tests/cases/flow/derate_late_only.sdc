# made for tests/test_flow_report.py: a late derate with no early one: must fail
current_design ibrim_ctrl
create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]
set_timing_derate -late 1.0500
