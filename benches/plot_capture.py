#!/usr/bin/env python3
"""Draw the realignment's displacement against the offset at the mux, three corners on one plot.

Usage: python3 benches/plot_capture.py RUN_DIR_TT RUN_DIR_SS RUN_DIR_FF OUT.png [CAPTION]

Each RUN_DIR is the folder of one capture bench run (`signoff sim signoff/ibrim.toml capture
--corner C`, e.g. build/signoff/ibrim.sim.capture/spec/capture/tt): its capture_points.csv (the
dense sweeps' cycles: offset x = REFM - OWN, displacement e at OUT) and its command.log (the
figures capture_early_ps, capture_late_ps and, where the run read it, realign_factor, and the
corner's line). The cycles that
the bench takes (ibrim's capture bench: from a settled phase, the start cycles and those after
an early loss left out) are drawn, dots where captured and crosses beyond the capture limits,
the limits as dotted lines, and e = x as a guide. The caption (default: the runs' command) goes under the title. A missing
file, a missing capture limit or an empty table fails (exit 1).
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from benches.capture_bench import valid_points  # noqa: E402

FIG = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.M)


def read_run(d):
    d = Path(d)
    log = (d / "command.log").read_text()
    figs = {k: float(v) for k, v in FIG.findall(log)}
    for k in ("capture_early_ps", "capture_late_ps"):
        if k not in figs:
            raise ValueError(f"{d}/command.log: no figure {k}")
    head = re.search(r"^\* capture bench: corner (\w+), ([0-9.]+) V, ([-0-9.]+) C", log, re.M)
    if not head:
        raise ValueError(f"{d}/command.log: no corner line")
    rows = {}
    with open(d / "capture_points.csv", newline="") as fh:
        for row in csv.DictReader(fh):
            if row["run"] in ("late", "early"):
                rows.setdefault(row["run"], []).append(row)
    if not rows:
        raise ValueError(f"{d}/capture_points.csv: no points of the dense sweeps")
    lo, hi = figs["capture_early_ps"], figs["capture_late_ps"]
    pts = {}
    for run, rr in rows.items():
        rr.sort(key=lambda r: int(r["cycle"]))
        c = {"x": np.array([float(r["offset_ps"]) for r in rr]) * 1e-12,
             "whole": np.array([r["whole"] == "1" for r in rr])}
        e = np.array([float(r["displacement_ps"]) for r in rr])
        # the cycles that the bench took (from a settled phase), captured or not
        k = valid_points(c, (lo - 0.006) * 1e-12)
        k = k[c["whole"][k] & np.isfinite(e[k])]
        x = c["x"][k] * 1e12
        pts[run] = [(xi, ei, lo - 0.006 <= xi <= hi + 0.006) for xi, ei in zip(x, e[k])]
    return head.groups(), figs, pts


def main(argv):
    if len(argv) not in (5, 6):
        print(__doc__, file=sys.stderr)
        return 1
    runs = [read_run(d) for d in argv[1:4]]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    lo, hi = 0.0, 0.0
    for ((corner, vdd, temp), figs, pts), col in zip(runs, ("C0", "C3", "C2")):
        xs = sorted(p for side in pts.values() for p in side)
        lo, hi = min(lo, xs[0][0]), max(hi, xs[-1][0])
        cap = [p for p in xs if p[2]]
        ax.plot([p[0] for p in cap], [p[1] for p in cap], ".", color=col, ms=4,
                label=f"{corner} ({vdd} V, {temp} C): capture {figs['capture_early_ps']:.0f} to "
                      f"{figs['capture_late_ps']:.0f} ps, factor "
                      + (f"{figs['realign_factor']:.3f}" if "realign_factor" in figs
                         else "not read"))
        lost = [p for p in xs if not p[2]]
        ax.plot([p[0] for p in lost], [p[1] for p in lost], "x", color=col, ms=4)
        for k in ("capture_early_ps", "capture_late_ps"):
            ax.axvline(figs[k], color=col, ls=":", lw=1)
    ax.plot([lo, hi], [lo, hi], "k-", lw=0.6, alpha=0.5, label="e = x (a clean replacement)")
    ax.set_xlabel("offset at the mux x = REFM - OWN (ps)")
    ax.set_ylabel("displacement at OUT e (ps)")
    cap = argv[5] if len(argv) == 6 else "signoff sim signoff/ibrim.toml capture --corner tt|ss|ff"
    ax.set_title("Realignment: displacement against offset (the drawn ring extracted, the counter, N = 6)\n"
                 + cap, fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, loc="upper left")
    fig.tight_layout()
    fig.savefig(argv[4])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError) as e:
        print(f"plot_capture: {e}", file=sys.stderr)
        sys.exit(1)
