# flow: the logic through the stock OpenROAD flow

`make flow` (or `python3 flow/run_flow.py`, the bench `flow` of signoff/ibrim.toml) takes
rtl/ibrim_ctrl.sv, top module ibrim_ctrl, through the stock OpenROAD flow (ORFS, in
`$FLOW_HOME`) on the ihp-sg13g2 platform, from synthesis to the routed and filled design, then
times the result once per corner and prints its figures. Everything it writes is in build/flow/.

| file | what it is |
| --- | --- |
| run_flow.py | the script: ORFS's `make clean_all` and `make` with `DESIGN_CONFIG=flow/config.mk`, `WORK_HOME=build/flow`, `NUM_CORES=2`; then one OpenSTA session per corner; then the figures |
| config.mk | the design's ORFS settings (below) |
| ibrim_ctrl.sdc | the constraints |
| make_tracks.tcl, fastroute.tcl | routing tracks on the cells' grid, and the global router's layers |
| flow_report.py | the reader of the flow's reports (tests: tests/test_flow_report.py on tests/cases/flow/) |

`python3 flow/run_flow.py --sta-only` skips the flow and reads an earlier run's outputs again.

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

- clk_ref at 10 ns (100 MHz); div32 as its own clock at 12.5 ns (up to about 80 MHz, as the
  logic counts it); 0.1 ns of uncertainty on each.
- An on-chip-variation derate of 5 %: `set_timing_derate -early 0.95` and `-late 1.05`, on cell
  and net delays, in every step of the flow.
- Inputs and outputs timed against clk_ref with 2 ns (20 %) outside; rst_n, early and standby,
  which the logic takes through two clk_ref flops, are false paths.
- The Gray count's crossing from div32 into clk_ref: `set_max_delay 12.5` from the clock div32 to
  the D pins of the first synchroniser flops (`u_cnt.gray_s1*/D`, the leaf pins after synthesis),
  so each bit arrives within one div32 period. Synthesis merges the top bits of the binary and
  the Gray count into one flop (u_cnt.bin_d[7]); naming the receiving pins covers it.

## Figures and how they are read

After the flow, each corner of `CORNERS` gets its own OpenSTA session (build/flow/sta/CORNER.tcl
and .log): the routed design (6_final.odb), that corner's Liberty alone, the flow's final SDC
(6_final.sdc), the RCX parasitics (6_final.spef), propagated clocks; `write_sdc` writes the
constraints back as the session holds them (CORNER.sdc); `report_worst_slack -max` and `-min`.
The flow's own 6_finish.rpt gives only the worst path over both corners together, hence one
session per corner.

| figure | read from |
| --- | --- |
| route_violations | the detailed router's log (5_2_route.log): the last `Number of violations`, which `Complete detail routing` must follow |
| derate_pct | each session's written-back SDC: the `set_timing_derate` lines that bear on cell delays, every combination of early/late, data/clock and rise/fall; the smallest of late - 1 and 1 - early, and the smaller of the two sessions |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | that corner's `worst slack max` and `worst slack min` |
| `* ` cells and area | `report_cell_usage` in the sessions: the Total less the physical-only rows (fillers, taps) |

A missing report, a missing section or a line that can't be read makes the script exit non-zero
with no figure; so does a failing ORFS step or OpenSTA session.

## The run of 21 Dec

One run of `python3 flow/run_flow.py` on this machine (8 cores, with other simulations beside it):

| figure | value |
| --- | --- |
| route_violations | 0 (0 antenna violations) |
| derate_pct | 5.0 |
| setup_slack_slow_ns | +1.325 (clk_ref: the synchronised Gray count through the band search's compare to a flop) |
| hold_slack_slow_ns | +0.335 |
| setup_slack_fast_ns | +5.122 |
| hold_slack_fast_ns | +0.082 |
| cells | 1,900 logic cells, 26,106 um2 (and 13,029 fillers, 46,293 um2) |

The clock tree is 42 clock buffers and 21 clock inverters (1,192 um2); repair added 191 buffers.
The core is 72,398 um2 (die 93,168 um2). The run took 7.2 minutes of wall time and 11.2
CPU-minutes (user + sys) on 2 threads; a second one, through `signoff sim signoff/ibrim.toml
flow`, gave the same figures in 6.7 minutes and 10.5 CPU-minutes.
