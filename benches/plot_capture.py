#!/usr/bin/env python3
"""Draw the realignment's displacement against the offset at the mux, three corners on one plot.

Usage: python3 benches/plot_capture.py RUN_DIR_TT RUN_DIR_SS RUN_DIR_FF OUT.png [CAPTION]

Each RUN_DIR is the folder of one capture bench run (`signoff sim signoff/ibrim.toml capture
--corner C`, e.g. build/signoff/ibrim.sim.capture/spec/capture/tt): its capture_points.csv (the
dense sweeps' cycles: offset x = REFM - OWN, displacement e at OUT) and its command.log (the
figures capture_early_ps, capture_late_ps, realign_factor, and the corner's line). Points of the
dense sweeps are drawn (the start cycles left out), the capture limits as dotted lines, and
e = x as a guide. The caption (default: the runs' command) goes under the title. A missing
file, a missing figure or an empty table fails (exit 1).
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIG = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.M)


def read_run(d):
    d = Path(d)
    log = (d / "command.log").read_text()
    figs = {k: float(v) for k, v in FIG.findall(log)}
    for k in ("capture_early_ps", "capture_late_ps", "realign_factor"):
        if k not in figs:
            raise ValueError(f"{d}/command.log: no figure {k}")
    head = re.search(r"^\* capture bench: corner (\w+), ([0-9.]+) V, ([-0-9.]+) C", log, re.M)
    if not head:
        raise ValueError(f"{d}/command.log: no corner line")
    pts = {}
    with open(d / "capture_points.csv", newline="") as fh:
        for row in csv.DictReader(fh):
            if row["run"] not in ("late", "early") or row["cycle"] == "1":
                continue
            if row["whole"] != "1" or row["displacement_ps"] == "nan":
                continue
            pts.setdefault(row["run"], []).append((float(row["offset_ps"]),
                                                   float(row["displacement_ps"])))
    if not pts:
        raise ValueError(f"{d}/capture_points.csv: no points of the dense sweeps")
    return head.groups(), figs, pts


def main(argv):
    if len(argv) not in (5, 6):
        print(__doc__, file=sys.stderr)
        return 1
    runs = [read_run(d) for d in argv[1:4]]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    lo, hi = 0.0, 0.0
    for ((corner, vdd, temp), figs, pts), col in zip(runs, ("C0", "C3", "C2")):
        xs = [p for side in pts.values() for p in side]
        xs.sort()
        lo, hi = min(lo, xs[0][0]), max(hi, xs[-1][0])
        ax.plot([p[0] for p in xs], [p[1] for p in xs], ".", color=col, ms=4,
                label=f"{corner} ({vdd} V, {temp} C): capture {figs['capture_early_ps']:.0f} to "
                      f"{figs['capture_late_ps']:.0f} ps, factor {figs['realign_factor']:.3f}")
        for k in ("capture_early_ps", "capture_late_ps"):
            ax.axvline(figs[k], color=col, ls=":", lw=1)
    ax.plot([lo, hi], [lo, hi], "k-", lw=0.6, alpha=0.5, label="e = x (a clean replacement)")
    ax.set_xlabel("offset at the mux x = REFM - OWN (ps)")
    ax.set_ylabel("displacement at OUT e (ps)")
    cap = argv[5] if len(argv) == 6 else "signoff sim signoff/ibrim.toml capture --corner tt|ss|ff"
    ax.set_title("Realignment: displacement against offset (schematic, ring and counter, N = 6)\n"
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
