#!/usr/bin/env python3
"""Post script of benches/pfd.sp: the static phase error after the trim search, one sample.

Reads pfd.txt (tran 2: v(ref), v(refd), v(div), v(out), v(early), i(vcap), v(t4)..v(t0)) and
pfd_trim.txt (tran 1: i(vcap), v(t4), v(t3)) in $SIGNOFF_DIR, and prints, one `name = number`
a line:
  static_phase_error_ps  |realignment error| at which the loop settles after the controller's
                         trim search (the larger of the two ends of the sampler's bracket)
  sampler_d_ps           the sampler's decision as a realignment error (middle of its bracket)
  sampler_bracket_ps     the bracket's width in DIV - REFD (the search's resolution)
  sampler_delta_ps       the sampler's decision in DIV - REFD at its pins (middle of the bracket)
  trim_code              the code the search ends on (with the bracket's middle)
  pfd_zero_t0_ps         realignment error where the pump's net charge is zero at T = 0
  pfd_zero_t0_delta_ps   the same in DIV - REFD
  trim_step_ps           mean realignment error per trim code over 0..+15
  trim_cover_ps          margin of the trim range around the sampler's decision (min of
                         d_s - d0(-16) and d0(+15) - d_s); negative = the range does not reach it
  charge_slope_fc_per_ps the pump's net charge per ps of DIV - REFD at T = 0
  fit_offset_ps,         the line d = a + b (DIV - REFD) over the points (a in ps, b), and its
  fit_slope, fit_rms_ps  rms residual
Lines starting with '*' list the points.

The points (see benches/pfd.sp for the run): realignments 1..6 (the deck's REF edges 1..6;
edge 0 launches the ring; 1 is the warm-up, left out of every fit); Delta = DIV - REFD of each,
d the realignment error on OUT (ibrim.measure.realignment_displacements, with the REF-to-OUT
latency of the realignments, ibrim.pfd.realignment_latency), EARLY read 1.6 and 1.75 ns after
the REF edge (both settled and equal; a decision near its threshold resolves late), the trim
code read at the edge. Q of realignments 2..5 is the charge through Vcap from 1 ns before its
REF edge to 1 ns before the next; the trim switch that falls in a window is taken out with the
charge that tran 1 measured for the same switch over the same span after it. Q at T = 0
(realignments 2, 3) gives the line Q(Delta); realignment 4 (T = +15) and 5 (T = -16) give the
trim's charges (ibrim.pfd). EARLY of realignments 1..6 gives the sampler's bracket in Delta;
d = a + b Delta is fitted over realignments 2..6. Any missing or garbled input, a failed check
or a trim range that does not reach the sampler stops the script with a non-zero exit.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from ibrim import measure, pfd, wave  # noqa: E402

RATIO = 6                    # N of this bench
N_REAL = 6                   # realignments after the launch
LEAD = 1e-9                  # a charge window starts this long before its REF edge
EARLY_AT = 1.75e-9           # EARLY is read this long after the REF edge (and 0.15 ns before)
CODES = [0, 0, 0, 15, -16, -16]   # trim code of realignments 1..6 (as benches/pfd.sp sets)
NAMES = ["ref", "refd", "div", "out", "early", "icap", "t4", "t3", "t2", "t1", "t0"]
PS = 1e-12


class PostError(Exception):
    """A missing or garbled input, or a failed check, of one run."""


def codes_at(w, times, vdd):
    """Trim code (two's complement) on the pins at each time; every bit must sit within 10 % of
    a rail there."""
    out = []
    for t in times:
        bits = []
        for name in ("t4", "t3", "t2", "t1", "t0"):
            v = float(np.interp(t, *w[name]))
            if 0.1 * vdd < v < 0.9 * vdd:
                raise PostError(f"trim bit {name} at {v:.3f} V at {t:.4e} s")
            bits.append(int(v > vdd / 2))
        out.append(-16 * bits[0] + 8 * bits[1] + 4 * bits[2] + 2 * bits[3] + bits[4])
    return out


def switch_times(w, vdd):
    """Times of the trim switches (a crossing of any bit at half the supply), merged within
    0.2 ns."""
    ts = sorted(float(x) for name in ("t4", "t3", "t2", "t1", "t0")
                for e in ("rise", "fall") for x in wave.crossings(*w[name], vdd / 2, e))
    out = []
    for t in ts:
        if not out or t - out[-1] > 0.2e-9:
            out.append(t)
    return out


def analyse(run, vdd):
    """The points of one run of benches/pfd.sp in folder ``run`` (its pfd.txt and pfd_trim.txt)
    and the trim search on them. Returns a dict: ``lines`` (the `* ` lines), ``cover`` (s, the
    trim range's margin around the sampler's decision; negative when the range does not reach
    it: the logic's cal_fail), ``code`` (the code that the search ends on at the bracket's
    middle), ``error`` (s, the static phase error), ``d0`` (s, the zero at T = 0), ``d_s`` (s,
    the decision), ``step`` (s, a code's step), ``zeros`` and ``bracket`` (ibrim.pfd's
    trim_zeros and decision_threshold), ``fit`` ((a, b) of d = a + b Delta), ``figures`` (name, value) in the order printed (empty when the cover is
    negative). A missing or garbled input or a failed check raises PostError."""
    try:
        return _analyse(run, vdd)
    except (ValueError, OSError) as exc:
        raise PostError(str(exc)) from None


def _analyse(run, vdd):
    w = wave.read_wrdata(run / "pfd.txt", NAMES)
    w1 = wave.read_wrdata(run / "pfd_trim.txt", ["icap", "t4", "t3"])
    half = vdd / 2
    t_ref = wave.crossings(*w["ref"], half, "rise")
    t_out = wave.crossings(*w["out"], half, "rise")
    if t_ref.size != N_REAL + 1:
        raise PostError(f"{t_ref.size} REF edges, expected {N_REAL + 1}")
    # the latency of the realignments themselves (the launch from the parked state is slower)
    period = float(np.median(np.diff(t_out)))
    latency = pfd.realignment_latency(t_out, t_ref[1:], period)
    t_e, d = measure.realignment_displacements(t_out, t_ref[1:], RATIO, latency)
    if t_e.size != N_REAL or np.any(np.abs(t_e - t_ref[1:]) > 1e-15):
        raise PostError(f"{t_e.size} realignments measured, expected {N_REAL}")
    t_pfd, delta = measure.realignment_errors(wave.crossings(*w["refd"], half, "rise"),
                                              wave.crossings(*w["div"], half, "rise"),
                                              RATIO * 1e-9)
    if t_pfd.size != N_REAL:
        raise PostError(f"{t_pfd.size} DIV - REFD pairs, expected {N_REAL}")
    # REFD of the launch has no DIV; pair each realignment with its REFD edge
    k_pfd = [int(np.argmin(np.abs(t_pfd - t))) for t in t_e]
    if any(abs(t_pfd[k] - t) > 0.5e-9 for k, t in zip(k_pfd, t_e)):
        raise PostError("a realignment has no DIV - REFD pair")
    delta = delta[k_pfd]
    early = []
    for t in t_e:
        v0 = float(np.interp(t + EARLY_AT - 0.15e-9, *w["early"]))
        v1 = float(np.interp(t + EARLY_AT, *w["early"]))
        if not (min(v0, v1) > 0.9 * vdd or max(v0, v1) < 0.1 * vdd):
            raise PostError(f"EARLY not settled after the REF edge at {t:.4e} s "
                            f"({v0:.3f} V, {v1:.3f} V)")
        early.append(int(v1 > half))
    early = np.array(early)
    codes = codes_at(w, t_e, vdd)
    if codes != CODES:
        raise PostError(f"trim codes {codes} at the realignments, expected {CODES}")

    # charge windows of realignments 2..5 and the trim switches' own charge (tran 1)
    starts, stops = t_e[1:5] - LEAD, t_e[2:6] - LEAD
    q = pfd.cycle_charges(*w["icap"], starts, stops)
    sw2 = switch_times(w, vdd)
    sw1 = switch_times({"t4": w1["t4"], "t3": w1["t3"], "t2": w1["t3"], "t1": w1["t3"],
                        "t0": w1["t3"]}, vdd)
    if len(sw2) != 2 or len(sw1) != 2:
        raise PostError(f"{len(sw2)} trim switches in tran 2, {len(sw1)} in tran 1, "
                        "expected 2 each (0 -> +15, +15 -> -16)")
    t1, i1 = w1["icap"]
    for s2, s1 in zip(sw2, sw1):
        for k, (a, b) in enumerate(zip(starts, stops)):
            lo, hi = max(a, s2 - 0.5e-9), b
            if hi <= lo:
                continue
            # tran 1 holds 9 ns after each switch; beyond that its tail is a few nA
            lo1, hi1 = s1 + (lo - s2), min(s1 + (hi - s2), t1[-1])
            if hi1 - lo1 > 1e-12:
                q[k] -= pfd.cycle_charges(t1, i1, [lo1], [hi1])[0]

    pts_d, pts_q, pts_c = delta[1:5], q, CODES[1:5]
    g, z0 = pfd.charge_line(pts_d[:2], pts_q[:2])
    dq15, dqm16 = pfd.trim_charges(g, z0, [(c, x, y) for c, x, y in
                                           zip(pts_c[2:], pts_d[2:], pts_q[2:])])
    zeros = pfd.trim_zeros(g, z0, dq15, dqm16)
    a, b, rms = pfd.displacement_fit(delta[1:], d[1:])
    bracket = pfd.decision_threshold(delta, early)
    res = pfd.static_phase_error(zeros, bracket, (a, b))
    mid = 0.5 * (bracket[0] + bracket[1])
    code_mid, _ = pfd.sar_trim(lambda T: int(zeros[T + 16] < mid))
    d0 = pfd.settle_error(zeros[16], (a, b))
    step = (pfd.settle_error(zeros[-1], (a, b)) - d0) / 15

    lines = []
    for k in range(N_REAL):
        qs = f"{q[k - 1] / 1e-15:8.3f} fC" if 1 <= k <= 4 else "       -   "
        lines.append(f"* realignment {k + 1}: REF {t_e[k] * 1e9:8.3f} ns  T {codes[k]:3d}  "
                     f"DIV-REFD {delta[k] / PS:7.2f} ps  d {d[k] / PS:7.2f} ps  "
                     f"EARLY {early[k]}  Q {qs}")
    lines.append(f"* sampler bracket in DIV - REFD: {bracket[0] / PS:.2f} .. "
                 f"{bracket[1] / PS:.2f} ps; trim codes at its ends {res['codes'][0]}, "
                 f"{res['codes'][1]}")
    lines.append("* zero of Q per code (DIV - REFD, ps), -16..15: "
                 + " ".join(f"{x / PS:.1f}" for x in zeros))
    lines.append(f"* trim charges: +15 {dq15 / 1e-15:.3f} fC, -16 {dqm16 / 1e-15:.3f} fC")
    lines.append(f"* REF-to-OUT latency of the realignments: {latency / PS:.1f} ps")
    figures = []
    if res["cover"] >= 0:
        figures = [("static_phase_error_ps", f"{res['error'] / PS:.4f}"),
                   ("sampler_d_ps", f"{res['d_s'] / PS:.4f}"),
                   ("sampler_bracket_ps", f"{(bracket[1] - bracket[0]) / PS:.4f}"),
                   ("sampler_delta_ps", f"{mid / PS:.4f}"),
                   ("trim_code", f"{code_mid}"),
                   ("pfd_zero_t0_ps", f"{d0 / PS:.4f}"),
                   ("pfd_zero_t0_delta_ps", f"{z0 / PS:.4f}"),
                   ("trim_step_ps", f"{step / PS:.4f}"),
                   ("trim_cover_ps", f"{res['cover'] / PS:.4f}"),
                   ("charge_slope_fc_per_ps", f"{g * PS / 1e-15:.5f}"),
                   ("fit_offset_ps", f"{a / PS:.4f}"),
                   ("fit_slope", f"{b:.4f}"),
                   ("fit_rms_ps", f"{rms / PS:.4f}")]
    return {"lines": lines, "cover": res["cover"], "code": code_mid, "error": res["error"],
            "d0": d0, "d_s": res["d_s"], "step": step, "zeros": zeros, "bracket": bracket,
            "fit": (a, b), "figures": figures}


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD")
                or wave.deck_vdd(run, ("run.sp", "pfd.sp"), "pfd_post"))
    try:
        out = analyse(run, vdd)
    except PostError as exc:
        raise SystemExit(f"pfd_post: {exc}") from None
    for line in out["lines"]:
        print(line)
    if out["cover"] < 0:
        print(f"trim_cover_ps = {out['cover'] / PS:.3f}")
        raise SystemExit("pfd_post: the trim range -16..+15 does not reach the sampler's "
                         f"decision (margin {out['cover'] / PS:.2f} ps): calibration fails")
    for name, value in out["figures"]:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
