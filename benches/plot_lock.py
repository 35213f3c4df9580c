#!/usr/bin/env python3
"""Draw the lock transient of one loop run: realignment error per reference cycle, and VCTRL.

    python3 benches/plot_lock.py RUN_FOLDER OUT.png "COMMAND THAT MADE THE RUN"

RUN_FOLDER holds lock_cycles.csv, written by benches/loop_post.py. The caption names the command
and says where the figure comes from (the transistor loop: schematic blocks, the drawn ring's
extraction).
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main() -> int:
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, out, command = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    csv = run / "lock_cycles.csv"
    if not csv.is_file():
        sys.exit(f"plot_lock: {csv} not found (the run left no lock transient)")
    data = np.loadtxt(csv, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 4:
        sys.exit(f"plot_lock: {csv} holds no lock transient")
    cycle = np.arange(1, data.shape[0] + 1)
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    a.plot(cycle, data[:, 1], "o-", ms=3, label="at CLKOUT (the rows read it)")
    a.plot(cycle, data[:, 2], ".:", ms=3, color="0.5", label="DIV - REF (diagnostic)")
    a.axhline(0, color="0.6", lw=0.8)
    a.axvspan(cycle[-10] - 0.5, cycle[-1] + 0.5, color="0.9", zorder=0)
    a.set_ylabel("realignment error (ps)")
    a.legend(fontsize=7)
    b.plot(cycle, data[:, 3], "o-", ms=3, color="C1")
    b.set_ylabel("VCTRL at REF edge (V)")
    b.set_xlabel("reference cycle (100 MHz)")
    fig.suptitle("ibrim lock transient, 1.0 GHz, N = 10 (all transistors: schematic blocks, "
                 "the ring extracted)", fontsize=10)
    fig.text(0.01, 0.01, f"run: {command}; shaded: the 10 cycles the lock rows read",
             fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 0.97))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
