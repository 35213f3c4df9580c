# made for tests/test_flow_report.py: a derate on some instances only is no derate of the
# design: must fail
current_design ibrim_ctrl
create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]
set_timing_derate -early 0.9500 [get_cells {u_cnt.bin_d[0]$_DFF_PN0_}]
set_timing_derate -late 1.0500 [get_cells {u_cnt.bin_d[0]$_DFF_PN0_}]
