# made for tests/test_flow_report.py: a derate on net delays only, none on cell delays: must fail
current_design ibrim_ctrl
create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]
set_timing_derate -net_delay -early 0.9500
set_timing_derate -net_delay -late 1.0500
