# The logic's timing contract in the flow

The stock OpenROAD flow of ibrim_ctrl (flow/run_flow.py, the command bench `flow`) timed the
logic's crossings and ring_en against relations that do not exist, left two endpoints untimed,
and its bench read only the worst slacks and the router's violations. What failed, why, and
what changed (flow/ibrim_ctrl.sdc, flow/run_flow.py, flow/flow_report.py,
flow/retimer_setup.py).

## What failed

Each was seen in a run of the whole flow on rtl/ibrim_ctrl.sv of commit 32fcbba (the
lost-reference watchdog in the div32 domain) with the SDC of that commit and the new bench
script (`python3 flow/run_flow.py` in a copy of the tree with the old SDC put back, 22 Dec), or
in an OpenSTA session, slow corner, on the routed design of the final run below (T1 to T7 under
Sessions).

1. **Hold across the div32 crossing, against a relation that does not exist.** clk_ref and
   div32 had no clock groups, so OpenSTA timed hold (and setup) from div32 into clk_ref at the
   two clocks' nearest edges, although div32 has no phase relation to clk_ref. The flow's hold
   repair put a delay cell (sg13g2_dlygate4sd3_1) in front of each of the eight first
   synchroniser flops of the Gray count (u_cnt.gray_s1[0..7]/D): 8 of 8 in that run, 8 of 8 in
   a run on the RTL of commit bc5c275. With the fix: 0 of 8 (the final run), and the old SDC
   on that routed design fails hold there by 0.133 ns (T1).
2. **Paths between the clocks timed at the clocks' edges.** With the watchdog, the div32 flop
   u_refwd.ref_lost reaches reg_rdata[0] (and lock and clk_en) through gates: with no groups
   that path was timed from div32's edge at 37.5 ns to clk_ref's at 40 ns less 2 ns outside,
   and failed by 1.164 ns at the slow corner and 0.260 ns at the fast one
   (setup_slack_slow_ns = -1.163899, setup_slack_fast_ns = -0.260394; the rows flow_setup_slow
   and flow_setup_fast fail). The path has no such relation to meet.
3. **ring_en against the wrong edge.** Every output was timed 2 ns before the next rising edge
   of clk_ref, 7.9 ns after the launch with the uncertainty. ring_en goes to the IP's enable
   retimer (ibrim_selcnt's ENI), which samples it at REF's falling edge: at 40 % duty 4.0 ns
   after the rise. A ring_en path 3 ns slower than the routed one (its output buffer's delay
   derated to 3.06 ns from 0.18 in a session, T3) passed the old contract with +4.032 ns and fails
   the new one by 0.768 ns: the retimer would take it a REF cycle late.
4. **Unconstrained endpoints, passed unseen.** The false path from the ports early and standby
   left the D pins of their first synchroniser flops (u_sync_early.s1, u_sync_standby.s1) with
   no timed path at all: OpenSTA's check_setup lists 2 unconstrained endpoints at both corners.
   The bench did not look; it now fails on them (the run above: exit 1, "corner slow:
   check_setup: 2 unconstrained_endpoints").

## The fixes

- **Clock groups.** `set_clock_groups -asynchronous` between clk_ref and div32. In this
  OpenSTA, asynchronous groups drop every path between them, set_max_delay on those paths
  included: a path delay is timed only when its launching and capturing clocks share a group.
  With plain groups a Gray bit's path of 10.1 ns passes unseen (T2: "No paths found", worst
  slack +2.109 ns); with these constraints it fails by 0.317 ns. So the
  groups carry `-allow_paths`, hold is cut both ways between the clocks (set_false_path -hold),
  and every path between them is bounded by a set_max_delay: one that the bounds don't name
  would still be timed at the clocks' edges, never dropped.
- **The crossings' bounds** (`-ignore_clock_latency`, this OpenSTA's `-datapath_only`): the Gray
  count's bits into u_cnt.gray_s1*/D within 10.0 ns, one clk_ref period: the sampled word is one
  of two adjacent counts while the bits' arrivals differ by less than one div32 period (12.5 ns
  at the fastest), and 10 ns leaves 2.5 ns for the two clock trees' skew over the eight bits
  (left out of the bound) and the flops' setup and hold. Every other path between the clocks
  (the watchdog's toggle and its clear into div32, its flag into clk_ref and its gate on lock,
  clk_en and reg_rdata) carries one bit into or past a synchroniser, where only latency counts:
  10.0 ns as well.
- **ring_en against REF's fall.** clk_ref is REF; its duty is 50 % and is stated here as 40 to
  60 %. The clock's waveform puts the fall at 40 % (4.0 ns), the worse end for setup;
  `set_output_delay -max 0.8 -clock_fall` on ring_en: the retimer's setup, taken as
  0.3 ns (below), and 0.5 ns for the wire from the logic's pin to the IP's and REF's skew
  between the two pins (neither is drawn; an allowance, not a figure). Hold:
  `-min -2.0 -clock_fall` moves the waveform's fall before the launch (6 ns before it) to the
  60 % end (4 ns before it); no hold of the retimer is counted (its race is ENI changing
  within a gate delay of REF's fall, as its header says; not measured), and that relation
  leaves 4.3 to 4.8 ns (the final run). The other outputs keep the rising-edge contract, 2 ns
  outside.
- **early and standby**: set_max_delay 10.0 from the ports to their first flops (the ports'
  2 ns outside included) and set_false_path -hold from the ports, in place of the false path;
  rst_n keeps its false path.
- **The bench's checks.** Each corner's OpenSTA session also runs check_setup -verbose and
  report_check_types -max_slew -max_capacitance -max_fanout -violators, each between two
  marker lines, and prints OpenSTA's max slew and cap violation counts (not its fanout count,
  T6). flow_report.setup_checks and limit_violations read them (a line they can't read, a
  listing that doesn't match its count, rows that don't match a count, an unknown warning or a
  missing marker raises an error); the bench prints
  unconstrained_endpoints, max_slew_violations, max_cap_violations and max_fanout_violations
  (the larger of the two corners) and exits 1, with a message for each, when any is not 0 or
  check_setup warns of anything else. The derate is read back as before.

## The retimer's setup

`python3 flow/retimer_setup.py` (schematic, ngspice one thread a run, 22 Dec) puts copies of
ibrim_selcnt side by side, each with its own REF (as in the retimer bench) and ENI, ENI rising
s before REF's first fall or falling s before its second, on a 100 ps grid of s from -0.3 to
0.9 ns and then a 20 ps grid inside the step, and takes as an edge's setup the least s from
which on ENR's delay after the fall stays within 10 % of its delay at s = 3 ns. Its rule and
reading have pytest cases in tests/test_flow_report.py. Setup, ps (rise / fall), and the settled
delay after REF's fall, ns (rise / fall):

| cell | case | setup rise / fall | settled delay rise / fall |
|---|---|---|---|
| as of 177ab60 (before its clear) | tt, -40 C | 120 / -100 | 1.834 / 1.995 |
| | tt, 27 C | 120 / -120 | 2.151 / 2.328 |
| | tt, 125 C | 120 / -180 | 2.666 / 2.838 |
| | ss, -40 C | 180 / -100 | 2.257 / 2.449 |
| | ss, 125 C | 160 / -180 | 3.204 / 3.418 |
| as of c91c95b (with its clear RSTN) | ss, -40 C | 160 / 100 | 2.297 / 2.443 |
| | ss, 125 C | 160 / 100 | 3.195 / 3.369 |

- The settled delays of the first cell are the retimer bench's figures in that cell's header
  (3.203 / 3.418 ns at ss, 2.151 / 2.328 at tt, ...) to 1 ps, so the copies see what the bench
  sees.
- The rise is a step: ENI 20 ps later than the setup came out a REF period late. The first
  cell's negative fall setups are its clear by ENI low, which passed a late ENI fall through the
  open slave (the cell's header as of c91c95b says so); the second cell holds a late fall off to the
  next fall, and its fall setup is 100 ps.
- The SDC takes 0.3 ns: 160 ps measured on the cell as committed, and the rest for mismatch
  (not simulated) and the cases not run.
- Not run: ff on either cell, and tt on the second (about 13 minutes of one thread a
  case; the cell with its clear was committed while they ran, and its slowest corner was run).

## Sessions on the routed design

On the routed design of the final run (6_final.odb, its SPEF, the slow Liberty alone,
propagated clocks), each with the SDC of commit 32fcbba ("old"), the new one ("new") and the new
one with plain asynchronous groups ("plain": no -allow_paths, no hold cut):

| session | old | new | plain |
|---|---|---|---|
| T1: hold from div32 to clk_ref | u_cnt.gray_d[4] to gray_s1[4], -0.133 ns (VIOLATED) | No paths found | No paths found |
| T2: u_cnt.gray_d[2]'s cell delay derated 40 times (its clock-to-Q 10.12 ns) | +2.329 ns against 12.5 ns | -0.317 ns against 10.0 ns (VIOLATED) | No paths found; worst slack +2.109 |
| T3: output39 (ring_en's buffer) derated 18 times (3.06 ns) | +4.032 ns, against the rise at 10 ns less 2 | -0.768 ns, against the fall at 4.0 ns less 0.8 (VIOLATED) | -0.768 ns |

- T4, unconstrained endpoints: the reversal run above, 2 at each corner (old); 0 in the final
  run (new).
- T5: max transition 0.2 ns and max capacitance 0.01 pF set on the design in a session:
  OpenSTA's counts 3106 and 909, and report_check_types -violators lists as many rows under
  "max slew" and "max capacitance".
- T6: set_max_fanout 4 on the inputs, then sta::max_fanout_violation_count: OpenROAD crashes
  (signal 11); with the slow Liberty's default_max_fanout set to 2, the same. So the session
  counts fanout from report_check_types' rows and does not call that count.
- T7: the bench's own session (flow/run_flow.py's script, build/.../sta/slow.tcl) with the slow
  Liberty's default_max_fanout set to 2: flow_report reads 824 fanout violations, 0 slew and
  0 cap, and the bench's failure list is "corner slow: 824 max fanout violations". OpenSTA
  prints a fanout slack of -1 as a blank; the reader takes rows with a blank slack.

## The run

`python3 flow/run_flow.py --work build/helper-flow/flow-final --rtl <rtl/ibrim_ctrl.sv of
commit d51aac8>` (the RTL then committed; d51aac8 changes only comments from 32fcbba), 22 Dec,
on this machine with other simulations beside it, 2 threads, then `--sta-only` again after the
reader's last change (the same figures):

| figure | value |
| --- | --- |
| route_violations | 0 |
| derate_pct | 5.0 |
| setup_slack_slow_ns | +2.109466 (ring_en against clk_ref's fall) |
| hold_slack_slow_ns | +0.307616 |
| setup_slack_fast_ns | +2.661897 (ring_en) |
| hold_slack_fast_ns | +0.072847 |
| unconstrained_endpoints | 0 |
| max_slew_violations, max_cap_violations, max_fanout_violations | 0, 0, 0 |
| cells | 2,541 logic cells, 37,867 um2 |

Other paths in the sessions (slow / fast): ring_en's hold +4.781 / +4.291 ns; the watchdog's
flag to reg_rdata[0] +6.433 / +7.354 ns; the clk_ref to div32 crossing (ref_lost_q to
u_refwd.ref_lost's clear) +8.776 / +9.491 ns; early to its first flop +7.649 / +7.861 ns; hold
from div32 to clk_ref: no paths. 7.4 minutes of wall time and 11.8 CPU-minutes. A trial run on
32fcbba before the SDC's last comments gave the same figures, and so did the bench through
signoff, `signoff sim signoff/ibrim.toml flow --corner tt` on the tree of commit b04eac6 (RTL of
d51aac8): rows flow_routed, flow_derate, flow_setup_slow, flow_hold_slow, flow_setup_fast and
flow_hold_fast met.

## Not done

- The retimer's hold at REF's fall was not measured; the contract relies on the 4 ns that the
  hold relation leaves.
- The wire from the logic's ring_en pin to the IP's ENI and REF's skew between the two pins are
  an allowance of 0.5 ns: neither is drawn.
- The crossings are bounded as paths; the synchronisers' metastability (mean time between
  failures) is not computed.
- The retimer's setup was not measured at ff, nor at tt on the cell with its clear.
- The watchdog's clear is an asynchronous clear of div32 flops from clk_ref: its recovery is
  bounded at 10 ns like the other crossings; whether its release may meet a div32 edge is the
  RTL's claim ("a D of 0"), not checked here.
