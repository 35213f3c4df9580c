#!/usr/bin/env python3
"""Post script of benches/loop.sp: the loop's figures from its waveforms.

Reads loop.txt (ngspice wrdata of v(ref), v(div), v(clkout), v(vctrl), i(vdd)) in $SIGNOFF_DIR and
prints, one `name = number` a line:
  lock_error_ps   largest |realignment error| over the last 10 reference cycles
  lock_spread_ps  max minus min of the realignment error over those cycles
  spur_dbc        larger sideband at f0 +- f_ref of CLKOUT, over the last 20 reference periods
  power_mw        mean power from the IP's supply over the same window
The realignment error of a cycle is DIV's rising edge minus REF's (DIV late = positive), both at
half the supply. It also writes lock_cycles.csv (reference edge time, error, VCTRL at that edge)
for the lock-transient plot. Any missing or garbled input stops it with a non-zero exit.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from ibrim import measure, wave  # noqa: E402

F_REF = 100e6          # reference frequency (Hz)
RATIO = 10             # N of this bench
F0 = RATIO * F_REF     # output frequency (Hz)
LAST_LOCK = 10         # reference cycles that the lock figures read
SPUR_CYCLES = 20       # reference periods of the spur and power window
NAMES = ["ref", "div", "clkout", "vctrl", "isup"]


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD") or _deck_vdd(run))
    w = wave.read_wrdata(run / "loop.txt", NAMES)
    t_ref = wave.crossings(*w["ref"], vdd / 2, "rise")
    t_div = wave.crossings(*w["div"], vdd / 2, "rise")
    t_edge, err = measure.realignment_errors(t_ref, t_div, 1 / F_REF)
    lock = measure.lock_figures(err, LAST_LOCK)
    t_end = w["clkout"][0][-1]
    t_start = t_end - SPUR_CYCLES / F_REF
    spur = measure.spur_levels(*w["clkout"], F0, F_REF, t_start, t_end)
    p = measure.mean_power_w(*w["isup"], vdd, t_start, t_end)
    vc = np.interp(t_edge, *w["vctrl"])
    with open(run / "lock_cycles.csv", "w") as f:
        f.write("t_ref_s,error_ps,vctrl_v\n")
        for a, b, c in zip(t_edge, err, vc):
            f.write(f"{a:.6e},{b * 1e12:.4f},{c:.6f}\n")
    print("* realignment error per reference cycle (ps): "
          + " ".join(f"{e * 1e12:.2f}" for e in err))
    print(f"* sidebands: lower {spur['lower_dbc']:.2f} dBc, upper {spur['upper_dbc']:.2f} dBc")
    print(f"lock_error_ps = {lock['lock_error_ps']:.4f}")
    print(f"lock_spread_ps = {lock['lock_spread_ps']:.4f}")
    print(f"spur_dbc = {max(spur['lower_dbc'], spur['upper_dbc']):.3f}")
    print(f"power_mw = {p * 1e3:.4f}")
    return 0


def _deck_vdd(run: pathlib.Path) -> str:
    """The supply of the run, from the deck's `.param vdd=` line when the environment lacks it."""
    for name in ("run.sp", "loop.sp"):
        deck = run / name
        if deck.is_file():
            for line in deck.read_text().splitlines():
                if line.lower().startswith(".param vdd="):
                    return line.split("=", 1)[1].split()[0]
    raise SystemExit("loop_post: no SIGNOFF_VDD and no `.param vdd=` in the run's deck")


if __name__ == "__main__":
    sys.exit(main())
