# flow: the logic through the stock OpenROAD flow

`make flow` (or `python3 flow/run_flow.py`, the bench `flow` of signoff/ibrim.toml) takes
rtl/ibrim_ctrl.sv, top module ibrim_ctrl, through the stock OpenROAD flow (ORFS, in
`$FLOW_HOME`) on the ihp-sg13g2 platform, from synthesis to the routed and filled design, then
times the result once per corner and prints its figures. Everything it writes is in build/flow/
(or the folder given with `--work`).

| file | what it is |
| --- | --- |
| run_flow.py | the script: ORFS's `make clean_all` and `make` with `DESIGN_CONFIG=flow/config.mk`, `WORK_HOME=build/flow`, `NUM_CORES=2`; then one OpenSTA session per corner; then the figures and the checks |
| config.mk | the design's ORFS settings (below) |
| ibrim_ctrl.sdc | the constraints |
| retimer_setup.py | the enable retimer's setup against REF's fall, which the SDC's ring_en contract quotes (tests in tests/test_flow_report.py) |
| make_tracks.tcl, fastroute.tcl | routing tracks on the cells' grid, and the global router's layers |
| flow_report.py | the reader of the flow's reports (tests: tests/test_flow_report.py on tests/cases/flow/) |

`python3 flow/run_flow.py --sta-only` skips the flow and reads an earlier run's outputs again;
`--work DIR` and `--rtl FILE` are below.

## Settings

- Synthesis through the slang frontend (`SYNTH_HDL_FRONTEND = slang`).
- `CORNERS = slow fast`: the platform's sg13g2_stdcell_slow_1p08V_125C and
  sg13g2_stdcell_fast_1p32V_m40C Liberty; `HOLD_SLACK_MARGIN = 0.05` ns.
- `CORE_UTILIZATION = 35`, `PLACE_DENSITY = 0.65`.
- Clock tree: `CTS_CLUSTER_SIZE = 8` (the Liberty's fanout limit of 8 binds the tree too),
  `CTS_BUF_DISTANCE = 100`.
- Routing tracks on Metal1 to Metal5 at 0.48 um in x (the site's width) and 0.42 um in y (a ninth
  of the row), in place of the platform's track file; the global router's layers Metal2 to Metal5
  with their capacity reduced by 30 %.
- Fillers sg13g2_fill_1 and sg13g2_fill_2 only (no decap cells).

## Constraints (ibrim_ctrl.sdc)

- clk_ref at 10 ns (100 MHz), its fall at 4.0 ns: REF's duty is 50 % and is stated as 40 to 60 %,
  and the fall is timed at the earlier end; div32 as its own clock at 12.5 ns (up to about
  80 MHz, as the logic counts it); 0.1 ns of uncertainty on each.
- clk_ref and div32 in asynchronous clock groups, with `-allow_paths`: in this OpenSTA plain
  asynchronous groups drop every path between them, the crossings' set_max_delay included.
  Hold between the two clocks is cut both ways (set_false_path -hold), and every path between
  them is bounded by a set_max_delay with `-ignore_clock_latency` (OpenSTA's `-datapath_only`),
  so none is timed at a relation of the two clocks' edges and none is dropped:
  - the Gray count's crossing into its first synchroniser flops (`u_cnt.gray_s1*/D`, the leaf
    pins after synthesis; synthesis merges the top bits of the binary and the Gray count into
    one flop, u_cnt.bin_d[7], and naming the receiving pins covers it): 10.0 ns, one clk_ref
    period, so the bits' arrivals differ by less than div32's shortest period (12.5 ns) with
    2.5 ns left for the clock trees' skew and the flops' setup and hold;
  - every other path between the clocks (the lost-reference watchdog's toggle and clear into
    div32, its flag into clk_ref and onto lock, clk_en and reg_rdata): 10.0 ns, latency only.
- An on-chip-variation derate of 5 %: `set_timing_derate -early 0.95` and `-late 1.05`, on cell
  and net delays, in every step of the flow.
- Inputs timed against clk_ref with 2 ns (20 %) outside. Outputs against clk_ref's next rising
  edge with 2 ns outside, but for ring_en, which the IP's enable retimer samples at REF's fall:
  0.8 ns before clk_ref's fall (the retimer's setup, taken as 0.3 ns over the 160 ps that
  `python3 flow/retimer_setup.py` measured at ss, and 0.5 ns for the wire between the two pins
  and REF's skew there), and for hold against the fall before the launch at 60 % duty
  (`-min -2.0`).
- rst_n is a false path; early and standby, which the logic takes through two clk_ref flops,
  are bounded to their first flop within 10.0 ns (their 2 ns outside included), with no hold.

docs/notes/flow-timing-contract.md gives the reasons and what failed without each.

## Figures and how they are read

After the flow, each corner of `CORNERS` gets its own OpenSTA session (WORK/sta/CORNER.tcl
and .log): the routed design (6_final.odb), that corner's Liberty alone, the flow's final SDC
(6_final.sdc), the RCX parasitics (6_final.spef), propagated clocks; `write_sdc` writes the
constraints back as the session holds them (CORNER.sdc); `report_worst_slack -max` and `-min`;
`check_setup -verbose` and `report_check_types -max_slew -max_capacitance -max_fanout
-violators`, each between two marker lines; OpenSTA's slew and cap violation counts (its fanout
count crashes, signal 11, as soon as a pin is over its fanout limit, so the session leaves it
out). The flow's own
6_finish.rpt gives only the worst path over both corners together, hence one session per corner.

| figure | read from |
| --- | --- |
| route_violations | the detailed router's log (5_2_route.log): the last `Number of violations`, which `Complete detail routing` must follow |
| derate_pct | each session's written-back SDC: the `set_timing_derate` lines that bear on cell delays, every combination of early/late, data/clock and rise/fall; the smallest of late - 1 and 1 - early, and the smaller of the two sessions |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | that corner's `worst slack max` and `worst slack min` |
| unconstrained_endpoints | check_setup's `unconstrained endpoints` count (its listing must match it), the larger of the sessions |
| max_slew_violations, max_cap_violations, max_fanout_violations | the rows of report_check_types under `max slew`, `max capacitance` and `max fanout` (the slew and cap rows must equal OpenSTA's counts), the larger of the sessions |
| `* ` cells and area | `report_cell_usage` in the sessions: the Total less the physical-only rows (fillers, taps) |

A missing report, a missing section or a line that can't be read makes the script exit non-zero
with no figure; so does a failing ORFS step or OpenSTA session. After its figures it exits
non-zero, with a message for each, when any of the four check figures is not 0 or check_setup
warns of anything else (a port with no delay, an unclocked register pin, a loop, ...).

`python3 flow/run_flow.py --work DIR --rtl FILE` runs the flow in DIR on FILE in place of
rtl/ibrim_ctrl.sv (a committed revision while the tree holds another, say).

## The enable retimer's setup (retimer_setup.py)

`python3 flow/retimer_setup.py [--out DIR] [--cell FILE]` measures the setup of ibrim_selcnt's
enable retimer against REF's fall on the schematic (ngspice, one thread, tt, ss and ff at their
own temperatures and at -40 and 125 C) and prints `setup_ps`; the SDC's ring_en contract quotes
it. No row reads it and `make flow` does not run it (about an hour and a half of one thread).

## The run of 22 Dec

`python3 flow/run_flow.py --work DIR --rtl FILE` on rtl/ibrim_ctrl.sv of commit d51aac8, on this
machine (8 cores, with other simulations beside it):

| figure | value |
| --- | --- |
| route_violations | 0 |
| derate_pct | 5.0 |
| setup_slack_slow_ns | +2.109 (ring_en against clk_ref's fall) |
| hold_slack_slow_ns | +0.308 |
| setup_slack_fast_ns | +2.662 (ring_en) |
| hold_slack_fast_ns | +0.073 |
| unconstrained_endpoints | 0 |
| max_slew_violations, max_cap_violations, max_fanout_violations | 0, 0, 0 |
| cells | 2,541 logic cells, 37,867 um2 (and 17,834 fillers, 63,333 um2) |

The clock tree is 70 clock buffers and 18 clock inverters; repair added 233 buffers, none of
them on the Gray count's crossing. The run took 7.4 minutes of wall time and 11.8 CPU-minutes
(user + sys) on 2 threads.
