"""The cold lock read from the logic itself: ibrim_ctrl (Icarus, through cocotb) closes its loop
around the measured plant of one corner's point (ibrim.plant.MeasuredPlant), from reset, and the
run's outcome is written as JSON.

Why: the model bench's first cold-lock figure adds the loop's settling to the logic's fixed
sequence, and so can't see the lock detector's time-outs, the recalibrations or cal_fail; here
the RTL runs them all on the model bench's measured figures.

Harness: the logic bench's (tb/test_ibrim_ctrl.py, its Bench, imported): rst_n low for three
reference cycles, then released; at every falling clk_ref edge the bench reads the logic's
outputs, steps the plant one reference cycle, drives EARLY and toggles DIV32 at the plant's
f_out / 32 (1 ps resolution). Cycles are counted as that bench counts them, from rst_n's release
(count below), so a lock at the end of the logic's fixed sequence reads
ibrim.model.sequence_cycles (1078 with four band-search windows). At N = 6 and 8 the RATIO
register is written just after the release, in RESET, as the logic bench does.

Inputs (environment): IBRIM_COLD_LOCK_PLANT, the plant's JSON (MeasuredPlant.from_json);
IBRIM_COLD_LOCK_RESULT, where the result is written; IBRIM_COLD_LOCK_BOUND, the bound in
reference cycles for lock to rise or cal_fail; IBRIM_COLD_LOCK_HOLD, the reference cycles that a
lock must hold to count. A missing or garbled one fails the case.

Outcomes (the result's "outcome"):
  lock        lock rose at or before the bound (lock_cycle) and held for the hold cycles; lock_s
              is the time of the clk_ref edge at which it rose, from the start of the run (t = 0,
              rst_n low for the first three cycles): (lock_cycle + 3) t_ref; the last rise if
              an earlier one fell
  cal_fail    cal_fail rose (the state FAIL); no lock
  bound       the bound passed with no lock held and no cal_fail: neither, and lock_s is null
  cycle_slip  the plant's recursion slipped a cycle (ibrim.model.CycleSlip): the plant can't say
              what follows, lock_s is null
  plant_error the plant refused a control or its parameters (ValueError): the case fails
The result also holds the cycles of every state change, of every band-search start, SETTLE,
TRIM, LOCK_DETECT, LOCKED and FAIL entry, of every lol rise, the recalibrations (each band search
after the first, with what ended the calibration before it), the band, trim and count the logic
found (BAND_FOUND, TRIM_FOUND, COUNT, read at the end), STATUS, the trim pins' code at every
change, and the plant's lost cycles and parked starts. The case fails on a plant error or a
result that does not hold together; the other outcomes are measurements.
"""
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge

ROOT = Path(os.environ.get("IBRIM_ROOT", Path(__file__).resolve().parents[1]))
for _p in (str(ROOT), str(Path(__file__).resolve().parent)):
    if _p not in sys.path:
        sys.path.insert(0, _p)

from ibrim import model as m  # noqa: E402
from ibrim.plant import MeasuredPlant  # noqa: E402
import test_ibrim_ctrl as ctrl  # noqa: E402

STATE_NAMES = {ctrl.S_RESET: "RESET", ctrl.S_BAND: "BAND_SEARCH", ctrl.S_SETTLE: "SETTLE",
               ctrl.S_TRIM: "TRIM", ctrl.S_LOCKDET: "LOCK_DETECT", ctrl.S_LOCKED: "LOCKED",
               ctrl.S_STANDBY: "STANDBY", ctrl.S_FAIL: "FAIL", ctrl.S_PREP: "PUMP_PREP",
               ctrl.S_PRESET: "PRESET_WAIT"}
ENV = ("IBRIM_COLD_LOCK_PLANT", "IBRIM_COLD_LOCK_RESULT", "IBRIM_COLD_LOCK_BOUND",
       "IBRIM_COLD_LOCK_HOLD")


class PlantLoop:
    """The measured plant in the place of the logic bench's model (Bench.loop): step and
    div32_rate as ibrim.model.Loop's. A plant that raises is kept as ``error`` (with the cycle),
    and from then on the ring is taken as off (no DIV32 edges), so that the run can end and
    say so."""
    e_pfd = None       # the logic bench's trace reads it; the measured plant has no such figure

    def __init__(self, plant):
        self.plant = plant
        self.error = None
        self.error_cycle = None

    def step(self, c):
        if self.error is None:
            try:
                return self.plant.step(c)
            except ValueError as exc:        # CycleSlip is a ValueError too
                self.error = exc
                self.error_cycle = self.plant.cycles + 1
        return m.Cycle(e=None, early=0, f_out=0.0, v=math.nan)

    def div32_rate(self, f_out):
        return self.plant.div32_rate(f_out)


def _env_count(name):
    v = os.environ[name]
    if not v.strip().isdigit() or int(v) <= 0:
        raise ValueError(f"{name} = {v!r} is not a positive count of cycles")
    return int(v)


def count(x):
    """The cycle of a trace entry as the logic bench counts it: an event that the bench reads
    at the c-th falling clk_ref edge after rst_n's release (trace cycle c; it came at the rising
    edge half a cycle before) is at cycle c - 1. In that count the logic's fixed sequence locks
    at ibrim.model.sequence_cycles (1078), as the logic bench's cold-lock cases read it."""
    return x["cycle"] - 1


def write_result(path, result):
    tmp = Path(str(path) + ".part")
    tmp.write_text(json.dumps(result, indent=1, allow_nan=False))
    tmp.replace(path)


def summary(trace):
    """State changes and the cycles of each kind of entry, from the bench's trace."""
    changes, lol = [], []
    prev_state, prev_lol = None, 0
    for x in trace:
        if x["state"] != prev_state:
            changes.append((count(x), x["state"]))
            prev_state = x["state"]
        if x["lol"] and not prev_lol:
            lol.append(count(x))
        prev_lol = x["lol"]
    entries = {name: [c for c, s in changes if s == st] for st, name in STATE_NAMES.items()}
    recal = []
    for i, (c, s) in enumerate(changes):
        if s == ctrl.S_BAND and i > 0 and c != entries["BAND_SEARCH"][0]:
            # the state that the new calibration left (before its PRESET_WAIT)
            j = i - 1
            while j > 0 and changes[j][1] == ctrl.S_PRESET:
                j -= 1
            before = changes[j][1]
            why = {ctrl.S_LOCKDET: "lock detection timed out", ctrl.S_LOCKED: "loss of lock"}
            recal.append({"cycle": c, "after": why.get(before, STATE_NAMES.get(before, "?"))})
    return changes, entries, lol, recal


def trim_changes(trace):
    """[cycle, code] at every change of the trim pins (and the first cycle)."""
    out, prev = [], None
    for x in trace:
        if x["c"].trim != prev:
            out.append([count(x), x["c"].trim])
            prev = x["c"].trim
    return out


@cocotb.test()
async def cold_lock(dut):
    """ibrim_ctrl from reset on the measured plant: lock (held), cal_fail, the bound or a cycle
    slip, with the cycles of every state change; written to IBRIM_COLD_LOCK_RESULT."""
    missing = [k for k in ENV if not os.environ.get(k)]
    assert not missing, f"environment missing: {missing}"
    out = Path(os.environ["IBRIM_COLD_LOCK_RESULT"])
    try:
        bound = _env_count("IBRIM_COLD_LOCK_BOUND")
        hold = _env_count("IBRIM_COLD_LOCK_HOLD")
        plant = MeasuredPlant.from_json(os.environ["IBRIM_COLD_LOCK_PLANT"])
    except (ValueError, OSError) as exc:
        write_result(out, {"outcome": "plant_error", "error": str(exc)})
        raise AssertionError(f"the plant's parameters: {exc}") from None
    loop = PlantLoop(plant)
    b = ctrl.Bench(dut, ctrl.COLD)
    b.loop = loop
    await b.start()
    if plant.n != 10:
        await b.write(ctrl.A_RATIO, ctrl.RATIO_CODE[plant.n])

    rise = None          # cycle of the present lock's rise (the bench's count)
    rise_ps = None       # simulation time of its clk_ref edge (ps, from the start of the run)
    outcome = None
    seen = 0
    fail_cycle = None
    edges = 0
    end = None           # the trace cycle at which the run ended
    while outcome is None:
        await FallingEdge(dut.clk_ref)
        edges += 1
        # the plant's task steps once a cycle; a task that stopped would leave the trace short
        assert edges <= bound + hold + 16, \
            f"the plant stepped {len(b.trace)} cycles in {edges}: its task stopped"
        for x in b.trace[seen:]:
            end = x["cycle"]
            if loop.error is not None and x["cycle"] >= loop.error_cycle:
                outcome = "cycle_slip" if isinstance(loop.error, m.CycleSlip) else "plant_error"
                end = x["cycle"] - 1
                break
            if x["cal_fail"]:
                outcome, fail_cycle = "cal_fail", count(x)
                break
            if x["lock"]:
                if rise is None:
                    rise, rise_ps = count(x), b.fall_ps[x["cycle"]] - ctrl.T_REF_PS // 2
                if rise <= bound and count(x) - rise >= hold:
                    outcome = "lock"
                    break
            else:
                rise = None
            if count(x) >= bound and (rise is None or rise > bound):
                outcome = "bound"
                break
        seen = len(b.trace)
    last = end
    error, error_cycle = (loop.error, loop.error_cycle) \
        if outcome in ("cycle_slip", "plant_error") else (None, None)
    regs = {}
    for name, addr in (("band_found", ctrl.A_BAND_FOUND), ("trim_found", ctrl.A_TRIM_FOUND),
                       ("count", ctrl.A_COUNT), ("status", ctrl.A_STATUS),
                       ("trim_now", ctrl.A_TRIM_NOW)):
        regs[name] = await b.read(addr)
    trace = [x for x in b.trace if x["cycle"] <= last]
    changes, entries, lol, recal = summary(trace)
    lock_cycle = rise if outcome == "lock" else None
    es = [x["e"] for x in trace if lock_cycle is not None and count(x) <= lock_cycle
          and x["e"] is not None][-16:]
    result = {
        "outcome": outcome,
        "lock_cycle": lock_cycle,
        "lock_s": None if lock_cycle is None else rise_ps * 1e-12,
        "cal_fail": outcome == "cal_fail",
        "cal_fail_cycle": fail_cycle,
        "state": STATE_NAMES[regs["status"] >> 4],
        "status": regs["status"],
        "cycles": max(0, last - 1),
        "bound_cycles": bound,
        "hold_cycles": hold,
        "t_ref": plant.t_ref,
        "n": plant.n,
        "state_changes": [[c, STATE_NAMES[s]] for c, s in changes],
        "band_search_starts": entries["BAND_SEARCH"],
        "settle": entries["SETTLE"],
        "trim": entries["TRIM"],
        "lockdet": entries["LOCK_DETECT"],
        "locked": entries["LOCKED"],
        "fail": entries["FAIL"],
        "lol": lol,
        "recalibrations": recal,
        "band_found": regs["band_found"],
        "trim_found": ctrl.signed5(regs["trim_found"]),
        "trim_now": ctrl.signed5(regs["trim_now"]),
        "count": regs["count"],
        "mean_e_before_lock_s": sum(es) / len(es) if len(es) == 16 else None,
        "trim_changes": trim_changes(trace),
        "lost_cycles": plant.lost_cycles,
        "starts": plant.starts,
        "error": None if error is None else str(error),
        "error_cycle": None if error_cycle is None else error_cycle - 1,
    }
    write_result(out, result)
    dut._log.info("cold lock: %s at cycle %s; state changes %s; recalibrations %s",
                  outcome, lock_cycle if outcome == "lock" else fail_cycle or last,
                  result["state_changes"], recal)
    assert outcome != "plant_error", f"the plant refused the logic's controls: {error}"
    if outcome == "lock":
        assert result["state"] == "LOCKED" and regs["status"] & 0b0101 == 0b0001, \
            f"lock held, but STATUS {regs['status']:#04x}"
        assert entries["LOCKED"] and entries["LOCKED"][-1] == lock_cycle, \
            f"lock at cycle {lock_cycle}, LOCKED entered at {entries['LOCKED']}"
        assert regs["band_found"] == plant.band, \
            f"BAND_FOUND {regs['band_found']}, the plant's band {plant.band}"
    if outcome == "cal_fail":
        assert result["state"] == "FAIL" and regs["status"] & 0b0101 == 0b0100, \
            f"cal_fail, but STATUS {regs['status']:#04x}"
        assert not entries["LOCKED"] or lol, "cal_fail after a lock with no lol"
