#!/usr/bin/env python3
"""ibrim_ctrl through the stock OpenROAD flow (ORFS in $FLOW_HOME), ihp-sg13g2, and its figures.

Run from anywhere: `python3 flow/run_flow.py` (`make flow`, and the bench `flow` of
signoff/ibrim.toml). It

1. runs ORFS's make (synthesis to the routed, filled design) with flow/config.mk and
   flow/ibrim_ctrl.sdc on 2 threads, from scratch, in build/flow (make.log there);
2. times the routed design (6_final.odb, its SDC and the RCX parasitics) in one OpenSTA session
   per corner of the config's CORNERS, each with that corner's Liberty alone
   (build/flow/sta/CORNER.tcl, .log, and .sdc, the constraints as the session holds them);
3. prints, as `name = number`, read from those reports (flow/flow_report.py):

       route_violations      violations after detailed routing (5_2_route.log)
       derate_pct            the on-chip-variation derate on cell delays, % (the smaller of the
                             corners' sessions, read back from their write_sdc)
       setup_slack_CORNER_ns, hold_slack_CORNER_ns   worst slacks under that derate
       unconstrained_endpoints   endpoints that nothing times (OpenSTA's check_setup)
       max_slew_violations, max_cap_violations, max_fanout_violations   pins over the
                             Liberty's limits (report_check_types -violators' rows, the slew
                             and cap rows checked against OpenSTA's own counts)
                             (these four: the larger of the corners' sessions)

   and as `* ` lines the logic's cells and their area (less fillers and taps), each corner's
   counts and the time taken.

It exits non-zero, with no figure, when a tool fails or a report is missing or can't be read;
after its figures, with a message, when check_setup warns of anything (an unconstrained
endpoint, an unclocked register pin, a port with no delay, ...) or a limit count is not zero.
`--sta-only` skips step 1 and reads the outputs of an earlier run; `--work DIR` puts the run in
DIR in place of build/flow, and `--rtl FILE` takes FILE in place of rtl/ibrim_ctrl.sv (ORFS's
VERILOG_FILES on its command line).
"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_report  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
DESIGN = "ibrim_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 2
STA_TCL = """\
read_liberty {lib}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
write_sdc -no_timestamp {sta}/{corner}.sdc
puts "corner {corner}: [get_full_name [lindex [get_libs *] 0]]"
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_checks -path_delay max -to [get_ports ring_en] -digits 3
report_checks -path_delay min -to [get_ports ring_en] -digits 3
report_checks -path_delay max -from [get_clocks div32] -to [get_clocks clk_ref] -digits 3
report_checks -path_delay max -from [get_clocks clk_ref] -to [get_clocks div32] -digits 3
report_checks -path_delay min -from [get_clocks div32] -to [get_clocks clk_ref] -digits 3
report_checks -path_delay max -from [get_ports {{early standby}}] -digits 3
report_cell_usage
puts "{setup_begin}"
check_setup -verbose
puts "{setup_end}"
puts "{types_begin}"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "{types_end}"
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
"""
# (no sta::max_fanout_violation_count: in this OpenROAD it crashes, signal 11, as soon as a pin
# is over its fanout limit; the fanout figure is the count of report_check_types' rows)


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def orfs_make(flow_home, *targets, log=None, work=WORK, rtl=None):
    cmd = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
           f"WORK_HOME={work}", f"IBRIM_ROOT={ROOT}", f"NUM_CORES={THREADS}",
           *([f"VERILOG_FILES={rtl}"] if rtl else []), *targets]
    if log is None:
        done = subprocess.run(cmd, capture_output=True, text=True)
        if done.returncode:
            fail(f"{' '.join(cmd)} failed:\n{done.stderr}")
        return done.stdout
    with open(log, "w") as out:
        done = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        fail(f"ORFS make exited with status {done.returncode} (log {log}):\n{tail}")


def variables(flow_home, names):
    """The values that ORFS gives these variables with flow/config.mk (its print-NAME)."""
    text = orfs_make(flow_home, *[f"print-{n}" for n in names])
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(": ")
        if sep and name in names:
            found[name] = value.split()
    for name in names:
        if not found.get(name):
            fail(f"ORFS gives no value for {name}")
    return found


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def main(argv):
    ap = argparse.ArgumentParser(description="ibrim_ctrl through the stock OpenROAD flow")
    ap.add_argument("--sta-only", action="store_true",
                    help="skip the flow; time and read an earlier run's outputs again")
    ap.add_argument("--work", default=str(WORK),
                    help="the run's folder (default build/flow)")
    ap.add_argument("--rtl", default=None,
                    help="another copy of the RTL in place of rtl/ibrim_ctrl.sv (a committed "
                         "revision, say)")
    a = ap.parse_args(argv)
    work = Path(a.work).resolve()
    rtl = str(Path(a.rtl).resolve()) if a.rtl else None
    if rtl and not Path(rtl).is_file():
        fail(f"no RTL file {rtl}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail(f"FLOW_HOME ({flow_home!r}) is not an ORFS flow folder")
    corners = variables(flow_home, ["CORNERS"])["CORNERS"]
    libs = variables(flow_home, [f"{c.upper()}_LIB_FILES" for c in corners])
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    sta = work / "sta"

    start, cpu0 = time.time(), os.times()
    if not a.sta_only:
        work.mkdir(parents=True, exist_ok=True)
        orfs_make(flow_home, "clean_all", log=work / "clean.log", work=work, rtl=rtl)
        orfs_make(flow_home, log=work / "make.log", work=work, rtl=rtl)
    sta.mkdir(parents=True, exist_ok=True)
    slacks, derates, cells, checks, limits = {}, [], None, {}, {}
    for corner in corners:
        tcl, log = sta / f"{corner}.tcl", sta / f"{corner}.log"
        lib = " ".join(libs[f"{corner.upper()}_LIB_FILES"])
        tcl.write_text(STA_TCL.format(lib=lib, results=results, sta=sta, corner=corner,
                                      setup_begin=flow_report.SETUP_BEGIN,
                                      setup_end=flow_report.SETUP_END,
                                      types_begin=flow_report.TYPES_BEGIN,
                                      types_end=flow_report.TYPES_END))
        (sta / f"{corner}.sdc").unlink(missing_ok=True)
        with open(log, "w") as out:
            done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", str(THREADS),
                                   str(tcl)], stdout=out, stderr=subprocess.STDOUT)
        if done.returncode:
            fail(f"OpenSTA session for corner {corner} failed (log {log})")
        text = read(log)
        try:
            slacks[corner] = flow_report.worst_slacks(text)
            derates.append(flow_report.derate_pct(read(sta / f"{corner}.sdc")))
            cells = flow_report.cell_usage(text)
            checks[corner] = flow_report.setup_checks(text)
            limits[corner] = flow_report.limit_violations(text)
        except flow_report.ReportError as exc:
            fail(f"corner {corner}: {exc}")
    try:
        violations = flow_report.route_violations(read(logs / "5_2_route.log"))
    except flow_report.ReportError as exc:
        fail(str(exc))
    wall, cpu1 = time.time() - start, os.times()
    cpu = (cpu1.children_user - cpu0.children_user) + (cpu1.children_system - cpu0.children_system)

    print(f"* ibrim_ctrl, stock OpenROAD flow on {PLATFORM}, {THREADS} threads: {cells[0]} cells, "
          f"{cells[1]:.0f} um2 of cells (less fillers and taps)")
    print(f"* this run: wall time {wall / 60:.1f} min, CPU time of its tools {cpu / 60:.1f} min "
          "(user + sys)")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {round(min(derates), 6)}")
    for corner in corners:
        setup, hold = slacks[corner]   # as OpenSTA printed them, to 1 fs
        print(f"setup_slack_{corner}_ns = {setup}")
        print(f"hold_slack_{corner}_ns = {hold}")
    # the largest count of the corners' sessions; each corner's own on a `* ` line
    for corner in corners:
        print(f"* corner {corner}: unconstrained endpoints "
              f"{checks[corner].get('unconstrained_endpoints', 0)}, max slew / cap / fanout "
              f"violations {limits[corner]['slew']} / {limits[corner]['cap']} / "
              f"{limits[corner]['fanout']} (sta/{corner}.log)")
    try:
        figures = flow_report.check_figures(checks, limits)
    except flow_report.ReportError as exc:
        fail(str(exc))
    for name in flow_report.CHECK_FIGURES:
        print(f"{name} = {figures[name]}")
    failures = flow_report.check_failures(checks, limits)
    if failures:
        fail(f"the routed design fails its checks (logs in {sta}):\n  " + "\n  ".join(failures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
