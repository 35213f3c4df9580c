#!/usr/bin/env python3
"""Post script of benches/loop.sp: the loop's figures from its waveforms.

Reads loop.txt (ngspice wrdata of v(ref), v(refd), v(div), v(clkout), v(vctrl), i(vdd)) in $SIGNOFF_DIR and
prints, one `name = number` a line:
  lock_error_ps   largest |realignment error| over the last 10 reference cycles
  lock_spread_ps  max minus min of the realignment error over those cycles
  spur_dbc        larger sideband at f0 +- f_ref of CLKOUT, over the last 20 reference periods
  power_mw        mean power from the IP's supply over the same window
  div_refd_ps     diagnostic only (no row reads it): DIV's rising edge minus REFD's (the PFD's two
                  inputs, the ring's own edge and the reference's, each through its replica of the
                  mux path), last cycle
The realignment error of a cycle is measured where it acts, on CLKOUT: the period that ends with
the edge that the reference replaced, minus the mean of the N - 1 free-running periods before it
(positive when the reference edge came later than the ring's own would have;
ibrim.measure.realignment_displacements). The replaced edge is the CLKOUT edge nearest to its REF
edge plus the REF-to-CLKOUT latency, read on the start. The bench starts as the logic does: REF's
first rising edge clocks the logic's ring_en, which the select counter's enable retimer passes in
REF's low half, and the parked ring is launched by the second REF edge (LAUNCH_EDGE); every
figure counts from it, and a CLKOUT edge before it (a ring that started at its enable, not at a
REF edge) stops the script. The latency's choice is checked: read at the CLKOUT edges just before and just after the
replaced ones, the same measure must come out smaller, so a latency one output period off (a
start whose first edge was lost) stops the script instead of reading a small error. A cycle
that does not hold N output periods (a start that lost an edge) is printed and left out; one
in the last 20 reference cycles stops the script. Edges are read at half the supply. It also
writes lock_cycles.csv (reference edge time, realignment error, DIV - REFD, VCTRL at that edge) for the
lock-transient plot. Any missing or garbled input stops it with a non-zero exit.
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
NAMES = ["ref", "refd", "div", "clkout", "vctrl", "isup"]
LAUNCH_EDGE = 1        # REF edge 0 clocks ring_en; edge 1 launches the parked ring


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD")
                or wave.deck_vdd(run, ("run.sp", "loop.sp"), "loop_post"))
    w = wave.read_wrdata(run / "loop.txt", NAMES)
    t_ref = wave.crossings(*w["ref"], vdd / 2, "rise")
    if t_ref.size <= LAUNCH_EDGE + 1:
        raise SystemExit(f"loop_post: {t_ref.size} REF edges; the start needs more than "
                         f"{LAUNCH_EDGE + 1}")
    t_ref = t_ref[LAUNCH_EDGE:]          # from the launch: the ring is parked before it
    t_refd = wave.crossings(*w["refd"], vdd / 2, "rise")
    t_div = wave.crossings(*w["div"], vdd / 2, "rise")
    t_clk = wave.crossings(*w["clkout"], vdd / 2, "rise")
    try:
        latency = measure.start_latency(t_clk, t_ref)
    except ValueError as exc:
        raise SystemExit(f"loop_post: {exc} (the launch is REF edge {LAUNCH_EDGE})") from None
    t_edge, err, broken = measure.realignment_displacements(t_clk, t_ref, RATIO, latency,
                                                            strict=False)
    # the lock figures and the spur read the last cycles: each must hold N output periods
    late = broken[broken > t_ref[-1] - (SPUR_CYCLES + 0.5) / F_REF]
    if late.size:
        raise SystemExit(f"loop_post: the cycle of the REF edge at {late[0]:.6e} s does not hold "
                         f"N = {RATIO} output periods (a missing or extra edge) in the last "
                         f"{SPUR_CYCLES} reference cycles")
    t_pfd, div_ref = measure.realignment_errors(t_refd, t_div, 1 / F_REF)
    lock = measure.lock_figures(err, LAST_LOCK)
    t_end = w["clkout"][0][-1]
    t_start = t_end - SPUR_CYCLES / F_REF
    spur = measure.spur_levels(*w["clkout"], F0, F_REF, t_start, t_end)
    p = measure.mean_power_w(*w["isup"], vdd, t_start, t_end)
    vc = np.interp(t_edge, *w["vctrl"])
    dr = _at_edges(t_edge, t_pfd, div_ref)
    with open(run / "lock_cycles.csv", "w") as f:
        f.write("t_ref_s,error_ps,div_ref_ps,vctrl_v\n")
        for a, b, c, d in zip(t_edge, err, dr, vc):
            f.write(f"{a:.6e},{b * 1e12:.4f},{c * 1e12:.4f},{d:.6f}\n")
    print(f"* REF-to-CLKOUT latency at the start: {latency * 1e12:.1f} ps")
    print(f"* cycles without N = {RATIO} output periods (left out; REF edges, ns): "
          + (" ".join(f"{t * 1e9:.3f}" for t in broken) or "none"))
    print("* realignment error at CLKOUT per reference cycle (ps): "
          + " ".join(f"{e * 1e12:.2f}" for e in err))
    print("* DIV - REFD per reference cycle (ps, diagnostic): "
          + " ".join(f"{e * 1e12:.2f}" for e in div_ref))
    print(f"* sidebands: lower {spur['lower_dbc']:.2f} dBc, upper {spur['upper_dbc']:.2f} dBc")
    print(f"lock_error_ps = {lock['lock_error_ps']:.4f}")
    print(f"lock_spread_ps = {lock['lock_spread_ps']:.4f}")
    print(f"spur_dbc = {max(spur['lower_dbc'], spur['upper_dbc']):.3f}")
    print(f"power_mw = {p * 1e3:.4f}")
    print(f"div_refd_ps = {div_ref[-1] * 1e12:.4f}")
    return 0


def _at_edges(t_edge, t_pfd, values):
    """values, paired with REFD edges t_pfd, at the REF edges t_edge: each REF edge takes the
    REFD edge nearest to it within half a reference period (REFD is REF through the replica of
    the mux's REF path, ~0.1 ns later); NaN where a cycle has none."""
    out = np.full(len(t_edge), np.nan)
    for i, t in enumerate(t_edge):
        k = np.argmin(np.abs(t_pfd - t))
        if abs(t_pfd[k] - t) < 0.5 / F_REF:
            out[i] = values[k]
    return out


if __name__ == "__main__":
    sys.exit(main())
