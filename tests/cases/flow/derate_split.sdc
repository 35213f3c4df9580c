# made for tests/test_flow_report.py: cell delays 6 % late and early, but 4 % late on the
# clock's rise; net delays 10 % (not cell delays) -> 4 %
current_design ibrim_ctrl
create_clock -name clk_ref -period 10.0000 [get_ports {clk_ref}]
set_timing_derate -cell_delay -early 0.9400
set_timing_derate -cell_delay -late 1.0600
set_timing_derate -cell_delay -late -clock -rise 1.0400
set_timing_derate -net_delay -early 0.9000
set_timing_derate -net_delay -late 1.1000
