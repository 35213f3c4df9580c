#!/usr/bin/env python3
"""A development probe, not a bench: the model bench (benches/model_bench.py, main()) at one point
with its capture plan forced to "full" or "narrow" (model_bench.capture_plan replaced), so that
one point can be run with both plans and the figures compared. No row reads it and CI does not run
it. Every deck is simulated here; nothing is read from another run but its inputs: the kit's
header, the cells' netlist and the ngspice init folder of a `signoff sim` run at the same corner
and point.

    python3 benches/dev/plan_probe.py --point build/h/RUN/spec/model/tt_ratio_6.0_temp_-40 \
        --plan full --out build/h/probe_tt6m40_full

--point is a point's folder of that run (its header.spice, with the point's .temp, and its
cells.spice; the run's spice/ folder two levels up holds the ngspice init); --corner, --temp,
--ratio and --standby give the point's SIGNOFF_CORNER, SIGNOFF_TEMP, SIGNOFF_RATIO and
SIGNOFF_STANDBY (read from the header's first line where not given). The log (the bench's
printout) goes to OUT/command.log.
"""
import argparse
import contextlib
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_bench as mb  # noqa: E402


def point_env(point, corner=None, temp=None, ratio=None, standby=None):
    """The SIGNOFF_* variables of a point's folder of a `signoff sim` run of the model bench:
    its header's first line (`* CORNER ratio=N temp=T standby=S`) for what is not given, the
    corner's supply from signoff/ibrim.limits.toml. Raises ValueError where a value is missing."""
    point = Path(point).resolve()
    header, cells = point / "header.spice", point / "cells.spice"
    init = point.parents[2] / "spice"
    for p in (header, cells, init):
        if not p.exists():
            raise ValueError(f"{p} is missing")
    first = header.read_text().splitlines()[0]
    words = first.lstrip("* ").split()
    given = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    corner = corner or (words[0] if words else None)
    limits = tomllib.loads((ROOT / "signoff" / "ibrim.limits.toml").read_text())
    table = {c["name"]: c for c in limits.get("corner", [])}
    if corner not in table:
        raise ValueError(f"corner {corner!r} is not in signoff/ibrim.limits.toml")
    c = table[corner]
    temp = temp if temp is not None else given.get("temp", c["temp"])
    ratio = ratio if ratio is not None else given.get("ratio")
    standby = standby if standby is not None else given.get("standby", "")
    if ratio is None:
        raise ValueError(f"{header}: no ratio in its first line, and --ratio not given")
    if not re.search(rf"^\.temp\s+{re.escape(str(float(temp)).rstrip('0').rstrip('.'))}\b",
                     header.read_text(), re.M):
        raise ValueError(f"{header}: its .temp is not {temp}")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
            "SPICE_USERINIT_DIR": str(init), "SIGNOFF_CORNER": corner,
            "SIGNOFF_PROCESS": c.get("process", corner), "SIGNOFF_VDD": str(c["vdd"]),
            "SIGNOFF_TEMP": str(temp), "SIGNOFF_RATIO": str(ratio),
            "SIGNOFF_STANDBY": str(standby)}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--point", required=True)
    ap.add_argument("--plan", choices=("full", "narrow"), required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corner")
    ap.add_argument("--temp")
    ap.add_argument("--ratio")
    ap.add_argument("--standby")
    a = ap.parse_args()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    os.environ.update(point_env(a.point, a.corner, a.temp, a.ratio, a.standby))
    os.environ["SIGNOFF_DIR"] = str(out)
    chosen = mb.capture_plan

    def forced(rows):
        plan, why = chosen(rows)
        return a.plan, (f"forced by benches/dev/plan_probe.py, a development run; the point's "
                        f"own plan: {plan}")
    mb.capture_plan = forced
    os.chdir(ROOT)
    with open(out / "command.log", "w") as log, contextlib.redirect_stdout(log):
        try:
            mb.main()
        except (mb.BenchError, ValueError, OSError) as exc:
            print(f"model bench: {exc}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
