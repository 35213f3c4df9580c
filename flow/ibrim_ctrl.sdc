# ibrim_ctrl: constraints for the stock OpenROAD flow (flow/config.mk). Ports and leaf pins only.
current_design ibrim_ctrl

# clk_ref: the 100 MHz reference, REF itself (the same net that reaches the IP's REF pin). Its
# duty is 50 % and may be stated as 40 to 60 %: the waveform puts the fall at 40 % (4.0 ns), the
# earlier end, which is the worse one for ring_en's setup against the fall (below).
create_clock -name clk_ref -period 10.0 -waveform {0 4.0} [get_ports clk_ref]
# div32: the ring divided by 32, up to about 80 MHz, its own clock, asynchronous to clk_ref
create_clock -name div32 -period 12.5 [get_ports div32]
set_clock_uncertainty 0.1 [all_clocks]

# The two clocks have no phase relation. In this OpenSTA, asynchronous groups without
# -allow_paths drop every path between them, the set_max_delay on the Gray crossing below
# included (a path delay is timed only inside one clock group), so the groups allow paths; the
# hold relation between the clocks, which does not exist, is cut both ways, and each crossing is
# bounded by a set_max_delay (at the end). A path between the clocks that no bound named would
# still be timed at the clocks' edges, never dropped.
set_clock_groups -asynchronous -allow_paths -group [get_clocks clk_ref] -group [get_clocks div32]
set_false_path -hold -from [get_clocks div32] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div32]

# On-chip variation: cell and net delays 5 % slower on late paths, 5 % faster on early ones
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register-block inputs are timed against clk_ref, 20 % of its period outside
set inputs [all_inputs -no_clocks]
set_input_delay 2.0 -clock clk_ref $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# Every output but ring_en: against clk_ref's next rising edge, 2 ns (20 %) outside
set rise_outputs {}
foreach port [all_outputs] {
  if {[get_full_name $port] ne "ring_en"} { lappend rise_outputs $port }
}
set_output_delay 2.0 -clock clk_ref $rise_outputs

# ring_en goes to the IP's enable retimer (ibrim_selcnt's ENI), a static master-slave flop that
# samples it at REF's falling edge at the IP's pin. Setup: against the fall at 40 % duty, less
# the retimer's setup taken as 0.3 ns (measured: 160 ps for ENI rising, 100 ps falling, at ss,
# -40 and 125 C, `python3 flow/retimer_setup.py --only ss:-40,ss:125` on the schematic of
# cells/ibrim_selcnt.sp as of commit c91c95b: the least lead on REF's fall from which ENR's
# delay after it stays within 10 % of its settled value; at most 180 ps on the cell before its
# clear, commit 177ab60, at tt, -40 to 125 C, and ss, -40 and 125 C; the rest for the
# retimer's mismatch, not simulated), less 0.5 ns for the wire from this pin to the IP's and
# REF's skew between the two pins (neither is drawn): 0.8 ns before the fall. Hold: against
# the fall before the launching edge at 60 % duty, 4 ns before it: -min -2.0 moves the
# waveform's fall (6 ns before) there, with no hold of the retimer counted (its race is ENI
# changing within a gate delay of REF's fall, as its header says; no hold was measured), for
# which that relation leaves about 4 ns.
set_output_delay -max 0.8 -clock clk_ref -clock_fall [get_ports ring_en]
set_output_delay -min -2.0 -clock clk_ref -clock_fall [get_ports ring_en]
set_load 0.01 [all_outputs]

# rst_n: asserted at once, released through two clk_ref flops, and parked with div32 while the
# edge counter leaves reset: no clocked relation at all
set_false_path -from [get_ports rst_n]
# early and standby, asynchronous to clk_ref, each enter two clk_ref flops: the path to the first
# one within one clk_ref period (its 2 ns outside included), so each takes its synchroniser's two
# cycles and no more; no hold relation to clk_ref exists
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {early standby}] \
  -to [get_pins {u_sync_early.s1*/D u_sync_standby.s1*/D}]
set_false_path -hold -from [get_ports {early standby}]

# The Gray count crosses from div32 into clk_ref at the first synchroniser flops (u_cnt.gray_s1*,
# leaf pins after synthesis; synthesis merges the top bits of the binary and the Gray count into
# one flop, u_cnt.bin_d[7], and naming the receiving pins covers it). The sampled word is one of
# two adjacent counts when its bits' arrivals differ by less than one div32 period, 12.5 ns at
# the fastest: each bit's path, launching flop's clock-to-Q included and the clock trees left
# out (-ignore_clock_latency, this OpenSTA's -datapath_only), within 10.0 ns, one clk_ref period,
# which leaves 2.5 ns for the two trees' skew over the eight bits and the flops' setup and hold
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks div32] -to [get_pins u_cnt.gray_s1*/D]
# Every other path between the clocks carries one bit into a synchroniser or past one: the
# lost-reference watchdog's toggle into div32 and its clear (an asynchronous clear of div32
# flops), its flag into clk_ref, and the flag's gate on lock, clk_en and reg_rdata (2 ns outside
# included there). Only latency counts on them: each within one clk_ref period, datapath only,
# so a change takes its synchroniser's cycles and no more
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks div32] -to [get_clocks clk_ref]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div32]
