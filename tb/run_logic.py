#!/usr/bin/env python3
"""The logic bench: builds and runs the cocotb cases of ibrim_ctrl and the reset test in Icarus.

Run from the project's root: `python3 tb/run_logic.py`. It works in $SIGNOFF_DIR when that is
set, else in build/logic, and prints three figures as `name = number`:

    failures        cases of the cocotb bench that failed
    cases           cases that ran
    reset_unknowns  output bits of ibrim_ctrl unknown (X or Z) after reset in the reset test

It exits non-zero, printing no figure of the part that did not run, when Icarus or cocotb is
missing, a compilation or simulation fails, a case of the bench is missing from its results, or
a result file is missing or can't be read.
"""
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "ibrim_ctrl.sv"]
TB = ROOT / "tb"
TOP = "ibrim_ctrl"
TEST_MODULE = "test_ibrim_ctrl"
# every case of the bench: a case absent from the results is an error, never a pass
CASES = ["cold_lock_n6", "cold_lock_n8", "cold_lock_n10", "standby_wake", "pump_prep", "loss_of_lock",
         "registers", "cal_fail_band", "cal_fail_trim", "lock_detect_bounded", "trim_hold",
         "trim_drift", "cold_lock_noise", "trim_nearest", "count_window", "lock_rules",
         "recal_bounded", "overrides_restart", "clk_en_gate", "standby_droop", "standby_update",
         "ref_lost", "gross_lol", "restart_at_standby", "standby_twice", "standby_states",
         "standby_reset", "ratio_band_ovr", "reset_midrun", "lol_count_sat", "fail_cause_state",
         "preset_wait"]


def fail(msg):
    print(f"logic bench: {msg}", file=sys.stderr)
    sys.exit(1)


def work_dir():
    d = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/logic"
    d.mkdir(parents=True, exist_ok=True)
    return d.resolve()


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        fail(f"cocotb is not installed ({exc})")
    return get_runner


def run_cocotb(get_runner, wd):
    sim_dir = wd / "cocotb"
    if sim_dir.exists():
        shutil.rmtree(sim_dir)
    sim_dir.mkdir()
    results = sim_dir / "results.xml"
    for p in (str(TB), str(ROOT)):
        if p not in sys.path:
            sys.path.insert(0, p)
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=sim_dir, always=True,
                     timescale=("1ps", "1ps"), log_file=sim_dir / "build.log")
        runner.test(hdl_toplevel=TOP, test_module=TEST_MODULE, build_dir=sim_dir,
                    test_dir=sim_dir, results_xml=str(results), seed=20240601,
                    extra_env={"IBRIM_ROOT": str(ROOT)}, log_file=sim_dir / "sim.log")
    except SystemExit as exc:
        fail(f"the cocotb simulation failed (exit {exc.code}); see {sim_dir}")
    except Exception as exc:  # a build error or a crash of the runner
        fail(f"the cocotb build or simulation failed: {exc!r}; see {sim_dir}")
    if not results.is_file():
        fail(f"no result file {results}")
    try:
        root = ET.parse(results).getroot()
    except ET.ParseError as exc:
        fail(f"result file {results} can't be read: {exc}")
    outcome = {}
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if name is None:
            fail(f"a testcase with no name in {results}")
        bad = tc.find("failure") is not None or tc.find("error") is not None
        skipped = tc.find("skipped") is not None
        if skipped:
            fail(f"case {name} was skipped")
        outcome[name] = not bad
    missing = [c for c in CASES if c not in outcome]
    if missing:
        fail(f"cases missing from {results}: {missing}")
    extra = [c for c in outcome if c not in CASES]
    if extra:
        fail(f"cases in {results} that this script does not list: {extra}")
    return outcome


def run_reset_test(wd):
    rdir = wd / "reset"
    if rdir.exists():
        shutil.rmtree(rdir)
    rdir.mkdir()
    vvp = rdir / "reset_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb",
                           str(TB / "reset_tb.sv"), *map(str, RTL)],
                          capture_output=True, text=True, cwd=rdir)
    (rdir / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        fail(f"the reset test does not compile:\n{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=rdir)
    (rdir / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        fail(f"the reset test crashed (exit {sim.returncode}):\n{sim.stderr}")
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", sim.stdout, re.M)
    if len(found) != 1 or "reset test done" not in sim.stdout:
        fail(f"the reset test printed no single result:\n{sim.stdout}")
    return int(found[0])


def main():
    os.chdir(ROOT)
    get_runner = tools()
    wd = work_dir()
    outcome = run_cocotb(get_runner, wd)
    unknowns = run_reset_test(wd)
    for name in CASES:
        print(f"logic case {name}: {'pass' if outcome[name] else 'FAIL'}")
    print(f"failures = {sum(1 for c in CASES if not outcome[c])}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
