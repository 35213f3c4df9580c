#!/usr/bin/env python3
# Development copy of the capture bench of commit 1c7b8f4 (seek, REF placement, deck body), kept for benches/dev/realign_probe.py; no row reads it.
"""The capture bench: the realignment's capture range and the period gain K_T at the band in use.

Run from the project's root as `python3 benches/capture_bench.py` (the command bench `capture`,
cells ibrim_ring and ibrim_selcnt, and ibrim_lpf for the band search's VCTRL preset; `make blocks`
runs it at a corner). It reads SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD, as the model bench does, and prints:
  capture_early_ps  the most negative realignment error (reference edge earlier than the ring's
                    own) whose reference edge still made the replaced edge
  capture_late_ps   the most positive one
  k_t_ns_per_v      K_T = -dT/dVCTRL at the lock VCTRL of 1.0 GHz, in the band that the logic's
                    search picks (N = 10), with band and lock_vctrl_v beside it
What it simulates (schematic, one ngspice thread a run):
  1. The band search and the lock point of the model bench (benches/model_bench.py, steps 1 and
     2: the ring alone, free-running): band, lock VCTRL, K_T.
  2. A seek run of ibrim_ring with ibrim_selcnt (N = 6), VCTRL held at the lock VCTRL, EN rising
     before REF's start edge (the parked start) and no second REF edge: the replica OWN gives
     the ring's own edge of cycle 1 at the mux, REFM the REF-to-mux delay (seek).
  3. Two transients of the same: REF's cycle 1 placed on that own edge, then each cycle k
     d_k after the ring's own Nth edge would come (its period N T0 + d_k, T0 the free period of
     the seek run; every realignment restarts the ring's phase, so the cycles are independent
     points while the edges are replaced): three cycles at d = 0 (the first also holds the
     ring's start-up), then d steps up in 30 ps steps (the late side) or down (the early side).
     N = 6 makes a point 6 ns long; the window and the mux do not depend on N.
Per cycle it reads, on OUT, the realignment error (ibrim.measure.realignment_displacements:
the replaced period minus the mean of the N - 1 free periods) and the replaced edge's lag after
its REF edge. A cycle is captured when it keeps N periods and that lag moves from the cycle
before's by at most half the step (captured_cycles): while the reference edge makes the output
edge the lag moves slowly, with the ring's memory of its last half period; an edge held to the
window's opening, or passed at its close, moves it as fast as the displacement. The range ends
at the first cycle of a side that is not captured; the figure is the realised error of the last
captured cycle. A side that captures every step to its end says so (the range reaches at least
that far). REFM - OWN, the displacement at the mux as the PFD's replicas see it, is printed
beside. It exits non-zero, printing no figure, when a simulation fails or an edge is missing.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.model_bench import BenchError, Spice, band_search, lock_point  # noqa: E402
from ibrim import measure, wave  # noqa: E402
from ibrim import model as m  # noqa: E402

N_CAP = 6                  # ratio of the capture runs (N1 N0 = 00)
STEP = 30e-12              # displacement step (s)
LATE_STEPS = 12            # 0 .. +360 ps
EARLY_STEPS = 18           # 0 .. -540 ps
LEAD_CYCLES = 3            # cycles at d = 0 after the start (the first holds the start-up)
CAPTURE_TOL = 10e-12       # lag change that still counts as the reference edge's (s)

CAP_BODY = """Vdd vdd 0 {vdd}
Vctrl vctrl 0 {v:.6f}
Vref ref_src 0 pwl({pwl})
Rref ref_src ref 50
Ven en 0 pwl(0 0 1.5n 0 1.55n {vdd})
Vb3 b3 0 {b3}
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}
Vn1 n1c 0 0
Vn0 n0c 0 0
xring vdd 0 vctrl ref sel en b3 b2 b1 b0 out fb own refm ibrim_ring
xsel vdd 0 out fb n1c n0c en sel div own refm refd 0 ibrim_selcnt
Cout out 0 10f
Cdiv div 0 8f
Crefd refd 0 8f
Cown own 0 2f
Crefm refm 0 2f
.options method=trap rshunt=1e12"""


def ref_edges(t0, period, d):
    """REF rising-edge times after the parked start at t0: cycle k comes period + d[k - 1]
    after cycle k - 1, so that, with period = N T0, its edge is d[k - 1] off the ring's own
    Nth edge after the last realignment (every realignment restarts the ring's phase)."""
    d = np.asarray(d, dtype=float)
    return t0 + np.cumsum(period + d)


def ref_pwl(edges, t0, vdd, high=3e-9, tr=50e-12):
    pts = [(0.0, 0.0)]
    for t in np.concatenate(([t0], edges)):
        pts += [(t - tr / 2, 0.0), (t + tr / 2, vdd), (t + high - tr / 2, vdd),
                (t + high + tr / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def captured_cycles(t_out, t_ref, n, d, tol=CAPTURE_TOL):
    """Per REF edge after the start: (error_s, captured) from the OUT rising edges.

    ``d`` holds each cycle's intended displacement (s; d[0] for cycle 1, the start's). The
    replaced edge of a cycle is the OUT edge nearest its REF edge plus the parked start's
    latency (ibrim.measure). While the reference edge makes the output edge, its lag after the
    REF edge moves slowly with the displacement (the ring's stages remember the half period
    before); once it does not (an early edge held to the window's opening, a late one passed
    by the window's close), the lag moves as fast as the displacement. So a cycle k >= 2 is
    captured when it holds N periods and its lag moved from cycle k - 1's by at most
    max(tol, |d[k] - d[k-1]| / 2). Cycle 1 holds the ring's start-up and is returned as
    captured if it holds N periods. The list ends at the first cycle that is not captured."""
    d = np.asarray(d, dtype=float)
    if d.size != t_ref.size - 1:
        raise ValueError(f"{d.size} displacements for {t_ref.size - 1} REF edges after the start")
    lat = measure.start_latency(t_out, t_ref)
    t_e, err, broken = measure.realignment_displacements(t_out, t_ref, n, lat, strict=False)
    j = np.argmin(np.abs(t_out[:, None] - (t_ref + lat)[None, :]), axis=0)
    lags = t_out[j] - t_ref
    out = []
    for i, t in enumerate(t_ref[1:], start=1):
        if t in broken:
            out.append((float("nan"), False))
            break
        k = np.flatnonzero(np.isclose(t_e, t, rtol=0, atol=1e-15))
        if k.size == 0:
            break                               # past the record's end
        ok = True
        if i >= 2:
            allowed = max(tol, abs(d[i - 1] - d[i - 2]) / 2)
            ok = bool(abs(lags[i] - lags[i - 1]) <= allowed)
        out.append((float(err[k[0]]), ok))
        if not ok:
            break
    return out


def run_ref(sp, tag, band, v, t0, edges, tstop):
    """One transient of ring and counter with REF rising at t0 and at ``edges``, to ``tstop``;
    returns the rising (REF, OUT) and falling (OWN, REFM) crossings."""
    bits = [((band >> k) & 1) * sp.vdd for k in (3, 2, 1, 0)]
    body = CAP_BODY.format(vdd=sp.vdd, v=v, pwl=ref_pwl(edges, t0, sp.vdd), b3=bits[0],
                           b2=bits[1], b1=bits[2], b0=bits[3])
    ctl = [f"tran 1p {tstop:.4e} 0 5p", f"wrdata {tag}.txt v(ref) v(out) v(own) v(refm)",
           "echo done = 1"]
    vals, why = sp.run(tag, body, "\n".join(ctl), ["done"])
    if vals is None:
        raise BenchError(why)
    w = wave.read_wrdata(sp.dir / f"{tag}.txt", ["ref", "out", "own", "refm"])
    h = sp.vdd / 2
    x = {"ref": wave.crossings(*w["ref"], h, "rise"), "out": wave.crossings(*w["out"], h, "rise"),
         "own": wave.crossings(*w["own"], h, "fall"), "refm": wave.crossings(*w["refm"], h, "fall")}
    if x["ref"].size != len(edges) + 1:
        raise BenchError(f"{tag}: {x['ref'].size} REF edges, expected {len(edges) + 1}")
    return x


def seek(sp, band, v, t0):
    """Where the first realignment's REF edge belongs. One run with REF's start edge only, so
    that the window of cycle 1 gets no reference edge and the ring's own Nth edge passes: OWN
    (the replica of the mux's ring path) falls when that edge reaches the mux, and REFM fell
    one REF-to-mux delay after the start edge. Returns (period, shift): N times the ring's free
    period before the window (read on OWN), and the offset from t0 + period of the REF edge
    whose REFM fall meets the Nth OWN fall."""
    p_guess = N_CAP / (10 * m.F_REF)
    x = run_ref(sp, "seek", band, v, t0, [], t0 + p_guess + 1.5e-9)
    own = x["own"][x["own"] > t0]                # the ring's own edges after the start
    if own.size < N_CAP or x["refm"].size < 1:
        raise BenchError(f"seek: {own.size} OWN edges after the start, {x['refm'].size} REFM")
    t_free = own[N_CAP - 1] - own[N_CAP - 2]
    ref_to_mux = x["refm"][0] - x["ref"][0]
    if not (0 < ref_to_mux < 0.3e-9 and 0.5e-9 < t_free < 2e-9):
        raise BenchError(f"seek: REF to REFM {ref_to_mux:.3e} s, free period {t_free:.3e} s")
    period = N_CAP * t_free
    return period, own[N_CAP - 1] - ref_to_mux - (t0 + period)


def mux_displacements(x):
    """Per REF edge after the start: REFM's fall minus the nearest OWN fall (s), the
    displacement at the mux as the replicas see it (what the PFD compares)."""
    own = x["own"]
    return [float(r - own[np.argmin(np.abs(own - r))]) for r in x["refm"][1:]] if own.size else []


def side(sp, tag, band, v, t0, period, shift, sign, steps):
    # cycle 1 comes `shift` off one period after the start (onto the ring's own edge); then, each
    # realignment restarting the ring's phase, cycle k's offset from cycle k - 1 is its
    # displacement: 0 for the lead cycles, then the sweep's steps
    d = [shift] + [0.0] * (LEAD_CYCLES - 1) + [sign * STEP * k for k in range(1, steps + 1)]
    edges = ref_edges(t0, period, d)
    x = run_ref(sp, tag, band, v, t0, edges, edges[-1] + 1.5e-9)
    cyc = captured_cycles(x["out"], x["ref"], N_CAP, d)
    mux = mux_displacements(x)
    if len(cyc) <= LEAD_CYCLES or not all(ok for _, ok in cyc[1:LEAD_CYCLES]):
        raise BenchError(f"{tag}: the cycles at zero displacement were not captured")
    good = [e for e, ok in cyc[1:] if ok]
    full = len(good) == len(d) - 1
    return good[-1], full, cyc, mux


def main():
    sp = Spice()
    n = 10
    band, f06, _ = band_search(sp, n)
    v_lock, k_t, _ = lock_point(sp, band, n, f06[band])
    t0 = 2e-9
    period, shift = seek(sp, band, v_lock, t0)
    late, late_full, late_c, late_m = side(sp, "late", band, v_lock, t0, period, shift, +1,
                                           LATE_STEPS)
    early, early_full, early_c, early_m = side(sp, "early", band, v_lock, t0, period, shift, -1,
                                               EARLY_STEPS)
    print(f"* capture bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {sp.vdd} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C; band {band}, VCTRL held at {v_lock:.4f} V, "
          f"N = {N_CAP}, steps of {STEP * 1e12:.0f} ps (schematic)")
    for name, c, mx in (("late", late_c, late_m), ("early", early_c, early_m)):
        print(f"* {name} side, realised errors at OUT (ps; cycle 1 holds the start-up): " + " ".join(
            f"{e * 1e12:.1f}{'' if ok else '(lost)'}" for e, ok in c))
        print(f"* {name} side, REFM - OWN at the mux (ps): " + " ".join(
            f"{e * 1e12:.1f}" for e in mx[:len(c)]))
    for name, full in (("late", late_full), ("early", early_full)):
        if full:
            print(f"* note: the {name} side captured every step: its range reaches at least "
                  "the figure printed")
    print(f"band = {band}")
    print(f"lock_vctrl_v = {v_lock:.4f}")
    print(f"k_t_ns_per_v = {k_t * 1e9:.4f}")
    print(f"capture_early_ps = {early * 1e12:.2f}")
    print(f"capture_late_ps = {late * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as e:
        print(f"capture bench: {e}", file=sys.stderr)
        sys.exit(1)
