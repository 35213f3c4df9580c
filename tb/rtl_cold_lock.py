#!/usr/bin/env python3
"""The cold lock of one corner's point read from the logic: writes the measured plant's JSON,
builds ibrim_ctrl in Icarus and runs tb/test_cold_lock.py (cocotb) on it, and returns the run's
result.

Why: so that the model bench can give cold_lock_us as the time at which the RTL itself locks on
the point's measured plant (ibrim.plant.MeasuredPlant), with the lock detector's time-outs,
recalibrations and cal_fail in it.

run(point, workdir) takes the plant's parameters (ibrim.plant's docstring lists them), checks
them, and works in ``workdir`` (plant.json, cold_lock.json, cocotb/ with the build, its logs and
cocotb's results.xml). It returns tb/test_cold_lock.py's result (its docstring lists the keys and
outcomes), with cpu_s added: the CPU seconds (user + system) of the build and the simulation.
A missing or garbled parameter, a missing tool, a failed build or simulation, a failed case or a
missing or garbled result raises (ValueError for the parameters, RuntimeError for the rest).
Icarus and cocotb are found and run as tb/run_logic.py does (its tools, sources and top), one
simulation process a run. The bound is ``bound`` reference cycles (10000, 100 us, unless given)
for lock to rise or cal_fail, and a lock must hold ``hold`` cycles (600) to count.

By hand: `python3 tb/rtl_cold_lock.py plant.json [workdir]` prints the result as JSON (workdir
build/cold_lock unless given).
"""
import json
import resource
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
for _p in (str(TB), str(ROOT)):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import run_logic  # noqa: E402
from ibrim import plant as pl  # noqa: E402

TEST_MODULE = "test_cold_lock"
CASE = "cold_lock"
SEED = 20240601
BOUND = 10000          # reference cycles (100 us) for lock to rise or cal_fail
HOLD = 600             # reference cycles that a lock must hold (as the logic bench's cold lock)
LEAD = 3               # cycles from the start of the run (rst_n low) to its count's cycle 0
OUTCOMES = ("lock", "cal_fail", "bound", "cycle_slip")
# what a result must hold, and of which type (None: may be null)
RESULT_KEYS = {"outcome": str, "lock_cycle": (int, None), "lock_s": (float, None),
               "cal_fail": bool, "state": str, "status": int, "cycles": int, "t_ref": float,
               "n": int, "state_changes": list, "band_search_starts": list, "settle": list,
               "trim": list, "lockdet": list, "locked": list, "fail": list, "lol": list,
               "recalibrations": list, "band_found": int, "trim_found": int, "count": int,
               "lost_cycles": int, "starts": int, "error": (str, None)}


def _tools():
    """run_logic's check of Icarus and cocotb, with its exit turned into an exception."""
    try:
        return run_logic.tools()
    except SystemExit:
        raise RuntimeError("cold lock: Icarus or cocotb is missing (see the message above)") \
            from None


def _reason(path):
    """The error that a failed case wrote in its result, as ': reason', or ''."""
    try:
        why = json.loads(Path(path).read_text()).get("error")
    except (OSError, ValueError, AttributeError):
        return ""
    return f": {why}" if why else ""


def _check_result(res, path):
    if not isinstance(res, dict):
        raise RuntimeError(f"cold lock: {path} does not hold a result")
    missing = [k for k in RESULT_KEYS if k not in res]
    if missing:
        raise RuntimeError(f"cold lock: {path}: keys missing: {missing}")
    for k, want in RESULT_KEYS.items():
        types = want if isinstance(want, tuple) else (want,)
        v = res[k]
        ok = any((t is None and v is None)
                 or (t is int and isinstance(v, int) and not isinstance(v, bool))
                 or (t is float and isinstance(v, (int, float)) and not isinstance(v, bool))
                 or (t not in (None, int, float) and isinstance(v, t)) for t in types)
        if not ok:
            raise RuntimeError(f"cold lock: {path}: {k} = {v!r} is not {want}")
    if res["outcome"] not in OUTCOMES:
        raise RuntimeError(f"cold lock: {path}: outcome {res['outcome']!r}"
                           + (f" ({res.get('error')})" if res.get("error") else ""))
    if (res["outcome"] == "lock") != (res["lock_s"] is not None):
        raise RuntimeError(f"cold lock: {path}: outcome {res['outcome']} with lock_s "
                           f"{res['lock_s']!r}")
    if res["cal_fail"] != (res["outcome"] == "cal_fail"):
        raise RuntimeError(f"cold lock: {path}: cal_fail {res['cal_fail']} with outcome "
                           f"{res['outcome']}")
    if res["lock_s"] is not None and abs(res["lock_s"] - (res["lock_cycle"] + LEAD)
                                         * res["t_ref"]) > 1e-6 * res["t_ref"]:
        raise RuntimeError(f"cold lock: {path}: lock_s does not match lock_cycle")


def run(point: dict, workdir: Path, bound: int = BOUND, hold: int = HOLD) -> dict:
    """The RTL's cold lock on the plant ``point`` (module docstring)."""
    for name, x in (("bound", bound), ("hold", hold)):
        if isinstance(x, bool) or not isinstance(x, int) or x <= 0:
            raise ValueError(f"cold lock: {name} = {x!r} is not a positive count of cycles")
    text = pl.params_json(point)              # raises ValueError on a missing or garbled one
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    plant_json = wd / "plant.json"
    plant_json.write_text(text)
    result = wd / "cold_lock.json"
    if result.exists():
        result.unlink()
    get_runner = _tools()
    sim_dir = wd / "cocotb"
    if sim_dir.exists():
        shutil.rmtree(sim_dir)
    sim_dir.mkdir()
    xml = sim_dir / "results.xml"
    runner = get_runner("icarus")
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        runner.build(sources=run_logic.RTL, hdl_toplevel=run_logic.TOP, build_dir=sim_dir,
                     always=True, timescale=("1ps", "1ps"), log_file=sim_dir / "build.log")
        runner.test(hdl_toplevel=run_logic.TOP, test_module=TEST_MODULE, build_dir=sim_dir,
                    test_dir=sim_dir, results_xml=str(xml), seed=SEED,
                    extra_env={"IBRIM_ROOT": str(ROOT), "IBRIM_COLD_LOCK_PLANT": str(plant_json),
                               "IBRIM_COLD_LOCK_RESULT": str(result),
                               "IBRIM_COLD_LOCK_BOUND": str(bound),
                               "IBRIM_COLD_LOCK_HOLD": str(hold)},
                    log_file=sim_dir / "sim.log")
    except SystemExit as exc:       # the runner exits when the case fails
        raise RuntimeError(f"cold lock: the case failed (exit {exc.code})"
                           + _reason(result) + f"; see {sim_dir / 'sim.log'}") from None
    except Exception as exc:  # a build error or a crash of the runner
        raise RuntimeError(f"cold lock: the build or simulation failed: {exc!r}; see "
                           f"{sim_dir}") from None
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = None
    if result.is_file():
        try:
            res = json.loads(result.read_text(), parse_constant=lambda c: float("nan"))
        except json.JSONDecodeError as exc:
            raise RuntimeError(f"cold lock: {result} can't be read: {exc}") from None
    if not xml.is_file():
        raise RuntimeError(f"cold lock: no result file {xml}")
    try:
        cases = list(ET.parse(xml).getroot().iter("testcase"))
    except ET.ParseError as exc:
        raise RuntimeError(f"cold lock: {xml} can't be read: {exc}") from None
    names = [tc.get("name") for tc in cases]
    if names != [CASE]:
        raise RuntimeError(f"cold lock: cases in {xml}: {names}, expected [{CASE!r}]")
    tc = cases[0]
    if tc.find("skipped") is not None:
        raise RuntimeError(f"cold lock: the case was skipped; see {sim_dir / 'sim.log'}")
    if tc.find("failure") is not None or tc.find("error") is not None:
        raise RuntimeError(f"cold lock: the case failed" + _reason(result)
                           + f"; see {sim_dir / 'sim.log'}")
    if res is None:
        raise RuntimeError(f"cold lock: no result {result}")
    _check_result(res, result)
    res["cpu_s"] = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    return res


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 tb/rtl_cold_lock.py plant.json [workdir]", file=sys.stderr)
        return 2
    try:
        point = json.loads(Path(argv[1]).read_text())
        wd = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "cold_lock"
        res = run(point, wd)
    except (ValueError, RuntimeError, OSError) as exc:
        print(f"cold lock: {exc}", file=sys.stderr)
        return 1
    print(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
