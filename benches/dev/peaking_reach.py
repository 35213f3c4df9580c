#!/usr/bin/env python3
"""Development probe: how far peaking_db can reach in the model (ibrim.model), no simulation.

    python3 benches/dev/peaking_reach.py

Prints, deterministically (about a minute of one thread):
(a) peaking_db (output_peaking_db, the block list's definition over all N edges) with no loop
    gain to speak of, beta = BETA_0 = 1e-4 (the model's transfers need beta > 0), against rho + mu
    at N = 6, 8 and 10, for three splits of one sum: mu = 0, mu = 0.02 (the size of the capture
    bench's memory slopes) and rho = mu;
(b) the largest rho + mu (mu = 0) at which beta_window (peaking_db <= 1 dB and bw_mhz within 1 to
    8 MHz) holds any beta, by bisection on rho, with beta_window's grid at STEP;
(c) the share of the factor's excess (rho + mu - 1, or rho - 1 where only rho was read) that the
    recorded attempts removed, the share that the ff, N = 6 point on band 15 needs, and that
    point's peaking at a few loop gains."""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ibrim import model as m  # noqa: E402

BETA_0 = 1e-4                 # the loop gain taken for beta -> 0
STEP = 0.002                  # beta_window's grid step in (b) (its default, 0.01, reads ~0.002 low)
RATIOS = (6, 8, 10)
SUMS = (1.00, 1.05, 1.12, 1.15, 1.20, 1.30, 1.40, 1.60, 1.71, 1.79, 1.80)
MU_SPLIT = 0.02
# (what, corner and point, before, after): realign_factor alone for attempt 2 (the development
# probe on the schematic), rho + mu for attempt 3 (the capture bench on the drawn extraction)
ATTEMPTS = (("attempt 2, rho", "tt, band 0010", 1.168, 1.066),
            ("attempt 2, rho", "ff, band 0110", 1.387, 1.174),
            ("attempt 3, rho + mu", "tt, 1 GHz band", 1.215, 1.114),
            ("attempt 3, rho + mu", "ss, 1 GHz band", 1.041, 1.011),
            ("attempt 3, rho + mu", "ff, 1 GHz band", 1.368, 1.203))
FF_BAND15 = (1.71, 1.79)      # rho + mu at ff, N = 6, band 15 (the CI run of ef3be2c)


def floor_peaking(n, total, mu=0.0, b=BETA_0):
    """peaking_db (dB) at ratio n, rho + mu = total split as rho = total - mu, loop gain b."""
    for name, x in (("total", total), ("mu", mu), ("b", b)):
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise ValueError(f"{name} = {x!r} is not a finite number")
    if not 0 < total < 2 or not b > 0:
        raise ValueError(f"rho + mu = {total!r}, beta = {b!r}: need 0 < rho + mu < 2, beta > 0")
    return m.output_peaking_db(n, b, total - mu, mu)[0]


def largest_sum(n, lo=1.1, hi=1.3, tol=1e-4, step=STEP):
    """The largest rho (mu = 0) at which m.beta_window(n, rho) is not empty, by bisection between
    lo (inside) and hi (outside). Returns (rho, the window there)."""
    if m.beta_window(n, lo, 0.0, step=step) is None or m.beta_window(n, hi, 0.0, step=step):
        raise ValueError(f"N = {n}: the window is not open at {lo} and shut at {hi}")
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if m.beta_window(n, mid, 0.0, step=step) is None:
            hi = mid
        else:
            lo = mid
    return lo, m.beta_window(n, lo, 0.0, step=step)


def excess_removed(before, after):
    """The share of the excess (before - 1) that a change to ``after`` removed."""
    if not (math.isfinite(before) and math.isfinite(after) and before > 1):
        raise ValueError(f"before = {before!r}, after = {after!r}: need a finite excess > 0")
    return (before - after) / (before - 1.0)


def main():
    print(f"(a) peaking_db (dB) at beta = {BETA_0:g}; columns at each N: mu = 0 / mu = "
          f"{MU_SPLIT} / rho = mu")
    print("rho+mu  " + "  ".join(f"{'N = ' + str(n):>22}" for n in RATIOS))
    for s in SUMS:
        cells = ["/".join(f"{floor_peaking(n, s, mu):6.3f}" for mu in (0.0, MU_SPLIT, s / 2))
                 for n in RATIOS]
        print(f"{s:6.2f}  " + "  ".join(f"{c:>22}" for c in cells))
    print(f"(b) the largest rho + mu (mu = 0) with any beta in beta_window (step {STEP})")
    reach = {}
    for n in RATIOS:
        reach[n], (b_lo, b_hi) = largest_sum(n)
        print(f"N = {n:2d}: rho + mu = {reach[n]:.4f}, beta {b_lo:.4f} to {b_hi:.4f} there")
    for n in RATIOS:
        win = m.beta_window(n, 1.195, 0.0)
        print(f"N = {n:2d}: beta_window at rho = 1.195 (default step): "
              + ("none" if win is None else f"{win[0]:.4f} to {win[1]:.4f}"))
    print("(c) share of the excess removed")
    for what, where, before, after in ATTEMPTS:
        print(f"{what:20s} {where:15s} {before:.3f} -> {after:.3f}: "
              f"{100 * excess_removed(before, after):5.1f} % removed")
    share_ff = excess_removed(1.368, 1.203)
    for s in FF_BAND15:
        need = excess_removed(s, reach[6])
        kept = 1 + (1 - share_ff) * (s - 1)
        print(f"ff, N = 6, band 15 at {s:.2f}: to {reach[6]:.4f} needs {100 * need:5.1f} % removed "
              f"({100 * (1 - need):4.1f} % kept); attempt 3's ff share would give {kept:.3f}, "
              f"{floor_peaking(6, kept):.2f} dB at beta -> 0 (was {floor_peaking(6, s):.2f})")
        print(f"ff, N = 6, band 15 at {s:.2f}: peaking_db at beta = 0.06 / 0.1 / 0.2: "
              + " / ".join(f"{floor_peaking(6, s, b=b):.2f}" for b in (0.06, 0.1, 0.2)) + " dB")


if __name__ == "__main__":
    main()
