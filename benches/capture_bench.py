#!/usr/bin/env python3
"""The capture bench: the realignment figures (capture range, realignment factor, the ring's
memory after a replaced edge) and the period gain K_T at the band and VCTRL of lock, 1.0 GHz.

Run from the project's root as `python3 benches/capture_bench.py` (the command bench `capture`,
cells ibrim_ring and ibrim_selcnt, and ibrim_lpf for the band search's VCTRL preset; `make
blocks` runs it at a corner). It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD, as the model bench does. Definitions (ibrim.realign): the offset x of a reference
edge is REFM's fall minus the OWN fall nearest it (the replicas of the mux's two paths; x > 0
when the reference comes later than the ring's own edge); its displacement e is the
realignment error at OUT (the replaced period minus the mean of the N - 1 free periods,
ibrim.measure.realignment_displacements); the memory is the deviation from the free-running
period T0 of each free period in the cycle after a replaced edge. It prints:
  capture_early_ps, capture_late_ps  the earliest and the latest offset x whose reference edge
                    still made the replaced edge (ibrim.realign.capture_limits: walking outward
                    from x0 over the points sorted by offset, a point is captured while its
                    cycle holds N periods and its output edge follows the reference edge at
                    least half as fast as the offset moves, from the last captured point)
  realign_factor    the least-squares slope of e against x over |x - x0| <= 100 ps (x0: the
                    offset of zero displacement, interpolated)
  realign_memory_ps what one cycle's offset leaves in the next: for each free period after a
                    replaced edge, its spread (largest less smallest) over the captured points
                    of |x - x0| <= 100 ps; the largest such spread (ibrim.realign.
                    realign_memory; until 20 Dec the deviation of largest magnitude)
  realign_pattern_ps the part that does not move with the offset: each free period's deviation
                    from T0 at x0 (its line over the same points), the largest in magnitude,
                    sign kept (ibrim.realign.realign_pattern)
  replica_skew_ps   the error of the replicas that set the PFD's and the sampler's zero: OWN's
                    fall less n1's in the free cycles and REFM's less n2's on the reference
                    edges that the window took (medians), the larger in magnitude, sign kept,
                    of the two dense runs (ibrim.realign.replica_skew)
  memory_slope, zero_offset_ps, t_free_ps, band, lock_vctrl_v (the ring alone's), capture_vctrl_v
                    (where ring and counter run at the lock period: the sweeps' VCTRL),
                    k_t_ns_per_v beside them
What it simulates (schematic, one ngspice thread a run):
  1. The band search and the lock point of the model bench (benches/model_bench.py, steps 1 and
     2: the ring alone, free-running): band, lock VCTRL, K_T.
  2. realign_runs (below), the cheap version that the model bench calls: its figures are
     printed as `* ` lines beside the dense ones, so each run compares the two.
  3. The dense sweeps, ring with counter (N = 6), VCTRL held at the lock VCTRL, EN rising before
     REF's start edge (the parked start), at a 5 ps time step: a seek run (REF's start edge
     only: where the ring's own edge of cycle 1 reaches the mux, and its first periods), then
     two transients whose swept cycles each follow cycles near zero offset, so that each swept
     offset is taken from a settled phase: the late side d = +30 .. +390 ps in 30 ps steps,
     each followed by one cycle at +0.15 d (against the late edge's carry, so that it does not
     land early); the early side d = -20 .. -300 ps in 20 ps steps, each followed by two
     cycles at d = 0 (an early replacement moves the next own edge by up to ~500 ps at tt, the
     first cycle after it lands anywhere from +45 to -45 ps, the second near zero). REF's
     interval is N T0 + d: every realignment restarts the ring's phase. The fits
     take the cycles whose previous cycle lay at x >= -20 ps (an early replacement leaves a
     free period several ps long, which would enter the next cycle's displacement).
It writes capture_points.csv into SIGNOFF_DIR (one row a cycle: run, cycle, x, e, lag, captured,
the N - 1 free-period deviations after it), prints the per-cycle table as `* ` lines, and exits
non-zero: printing no figure when a simulation fails or an edge is missing; printing band, K_T,
T0, x0 and the capture limits first when the factor or the memory cannot be read (too few
captured points within 100 ps of x0, or none reaching x0 - 50 ps or x0 + 50 ps). A failure of
realign_runs is printed as a `* ` line and does not stop the dense sweeps.
"""
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ibrim import measure, realign, wave  # noqa: E402
from ibrim import model as m  # noqa: E402

N_CAP = 6                  # ratio of the capture runs (N1 N0 = 00)
T_START = 2e-9             # REF's start edge (EN rises 0.5 ns before)
PRE_EARLY = -20e-12        # a fit point's previous cycle must lie at x >= this (s)
MAX_TRIES = 2              # realign_runs: a start cycle that lands off is placed once more

# realign_runs: one transient at a 20 ps time step, after the seek (against 10 ps on the same
# netlists, tt / ss / ff: rho 1.1733 / 1.0201 / 1.3574 against 1.1746 / 1.0196 / 1.3727, x0 within
# 0.7 ps, the capture limits within 2.2 ps, the memory within 0.2 ps, T0 2.3 to 3.7 ps longer,
# the start-up's excess over T0 within 1.1 ps; 0.64 of the CPU; docs/notes/ci-budget.md).
# (d, role) a cycle, d the
# offset (s) from the ring's own edge that the cycle's REF interval N T0 + d aims at; the roles
# say what the cycle is for (the fits take their points by measured offset, see fit_points)
# Since 20 Dec the plan reaches out to the curve's ends: +150 ps (the agreement's late step) and
# +300 ps on the late side, and on the early side beyond -125 ps, where the dense sweeps lose
# their edges: the model reads the displacement curve through the captured points and the early
# limit at the last one before the first lost point (docs/notes/model-realignment.md). Since 21
# Dec (the drawn ring, whose dense sweeps lose their early edges beyond -135 to -190 ps) the early
# side beyond -125 ps is a 20 ps grid, -145, -165 and -185 ps (was -165 and -210): with -165 ps
# lost and -125 ps (-139.5 ps at the mux) the last captured point at ff, the model's early limit
# lay 50 ps inside the dense sweep's (docs/notes/ring-redesign.md, section 8)
CHEAP_STEP = 20e-12
CHEAP_PLAN = [(0.0, "start"), (10e-12, "zero"), (45e-12, "fit"), (85e-12, "fit"),
              (150e-12, "late"), (300e-12, "late"), (100e-12, "recover"), (-25e-12, "fit"),
              (30e-12, "buffer"), (-55e-12, "fit"), (30e-12, "buffer"), (-85e-12, "fit"),
              (30e-12, "buffer"), (-125e-12, "early"), (30e-12, "buffer"), (-145e-12, "early"),
              (30e-12, "buffer"), (-165e-12, "early"), (30e-12, "buffer"), (-185e-12, "early")]

# the command bench's dense sweeps, at a 5 ps time step
DENSE_STEP = 5e-12
LATE_D = [30e-12 * k for k in range(1, 14)]          # +30 .. +390 ps
EARLY_D = [-20e-12 * k for k in range(1, 16)]        # -20 .. -300 ps
LATE_CARRY = 0.15          # the zero cycle after a late point d is placed at +0.15 d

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
.options method=trap rshunt=1e12 gminsteps=0"""
# gminsteps=0: the operating point goes from Newton's first tries straight to source stepping,
# where ngspice ends up anyway after both its gmin steppings fail on this deck (about 2,400
# Newton iterations, 5 s of CPU a run, against about 200 and 0.4 s; the same node voltages
# within 0.1 nV at tt, and every seek and capture deck of a CI run's 33 model points converged
# in at most 326 iterations, 20 Dec)


def _error(sp):
    """The BenchError class of the caller's bench (the module that made ``sp``), so that a
    bench which imports this one catches what it raises."""
    return getattr(sys.modules[type(sp).__module__], "BenchError", RuntimeError)


def _cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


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


def run_ref(sp, tag, band, v, t0, edges, tstop, step):
    """One transient of ring and counter with REF rising at t0 and at ``edges``, to ``tstop``,
    at a largest time step ``step``; returns the rising (REF, OUT) and falling (OWN, REFM, and
    the mux's own paths n1 and n2, for the replica skew) crossings."""
    bits = [((band >> k) & 1) * sp.vdd for k in (3, 2, 1, 0)]
    body = CAP_BODY.format(vdd=sp.vdd, v=v, pwl=ref_pwl(edges, t0, sp.vdd), b3=bits[0],
                           b2=bits[1], b1=bits[2], b0=bits[3])
    ctl = [f"tran {step / 5:.3e} {tstop:.4e} 0 {step:.3e}",
           f"wrdata {tag}.txt v(ref) v(out) v(own) v(refm) v(xring.n1) v(xring.n2)",
           "echo done = 1"]
    vals, why = sp.run(tag, body, "\n".join(ctl), ["done"])
    if vals is None:
        raise _error(sp)(why)
    w = wave.read_wrdata(sp.dir / f"{tag}.txt", ["ref", "out", "own", "refm", "n1", "n2"])
    h = sp.vdd / 2
    x = {"ref": wave.crossings(*w["ref"], h, "rise"), "out": wave.crossings(*w["out"], h, "rise"),
         "own": wave.crossings(*w["own"], h, "fall"), "refm": wave.crossings(*w["refm"], h, "fall"),
         "n1": wave.crossings(*w["n1"], h, "fall"), "n2": wave.crossings(*w["n2"], h, "fall")}
    if x["ref"].size != len(edges) + 1:
        raise _error(sp)(f"{tag}: {x['ref'].size} REF edges, expected {len(edges) + 1}")
    return x


def seek(sp, band, v, t0, step, tag="seek"):
    """Where cycle 1's REF edge belongs, and the ring's first periods. One run with REF's start
    edge only, so that the window of cycle 1 gets no reference edge: OWN (the replica of the
    mux's ring path) falls each time the ring's own edge reaches the mux, REFM fell one
    REF-to-mux delay after the start edge. Returns (t_free, ref_to_mux, t_own_n, startup): the
    period ending with the (N - 1)th own edge (an estimate of T0 for placing REF: the Nth
    period is longer by the window's opening, ~1.7 ps at tt), the REF-to-REFM delay,
    the Nth own edge's time at the mux, and the N periods at the mux from the start edge's REFM
    fall to the Nth own edge (the first from REFM's fall to the first own edge)."""
    # long enough for N_CAP periods of the ring at the lock point of 1.0 GHz, where every
    # capture run is taken, and its longer first periods after the parked start (up to ~1.12 ns
    # at ff); the ring waits at the mux after the Nth own edge
    p_guess = N_CAP * 1.25e-9
    x = run_ref(sp, tag, band, v, t0, [], t0 + 1.15 * p_guess + 0.6e-9, step)
    if x["refm"].size < 1:
        raise _error(sp)("seek: no REFM fall")
    r0 = x["refm"][0]
    own = x["own"][x["own"] > r0]                # the ring's own edges after the start
    if own.size < N_CAP:
        raise _error(sp)(f"seek: {own.size} OWN falls after the start, {N_CAP} expected")
    t_free = own[N_CAP - 2] - own[N_CAP - 3]
    ref_to_mux = r0 - x["ref"][0]
    if not (0 < ref_to_mux < 0.3e-9 and 0.5e-9 < t_free < 2e-9):
        raise _error(sp)(f"seek: REF to REFM {ref_to_mux:.3e} s, free period {t_free:.3e} s")
    startup = np.diff(np.concatenate(([r0], own[:N_CAP])))
    return t_free, ref_to_mux, own[N_CAP - 1], startup


T_LOCK = 1e-9              # the ring's period at the lock point of 1.0 GHz (s)


def seek_at_lock(sp, band, v, k_t, step, tag):
    """The seek at the VCTRL where ring and counter run at the lock period: a seek run at ``v``
    (the ring alone's lock point), then, with ``k_t`` (the ring's period gain, s/V), VCTRL moved
    by (t_free - T_LOCK) / k_t and the seek run again there; the counter's inputs on OUT and FB
    slow the ring (the seek read T0 0.7 to 1.0 % long at the ring alone's lock point, 20 Dec), so
    that the ring alone's lock point lies below the loop's. Without ``k_t`` the one seek at v.
    Returns (VCTRL of the seek used, its seek tuple)."""
    s = seek(sp, band, v, T_START, step, tag)
    if k_t is None:
        return v, s
    if not (isinstance(k_t, (int, float, np.floating)) and np.isfinite(k_t) and k_t > 0):
        raise _error(sp)(f"seek: K_T {k_t!r} is not a positive period gain")
    v1 = v + (s[0] - T_LOCK) / k_t
    if not V_HOLD[0] <= v1 <= V_HOLD[1]:
        raise _error(sp)(f"seek: the lock period needs VCTRL {v1:.4f} V, outside "
                         f"{V_HOLD[0]} .. {V_HOLD[1]} V (from {v:.4f} V, T0 {s[0] * 1e12:.2f} ps)")
    return v1, seek(sp, band, v1, T_START, step, tag + "_lock")


V_HOLD = (0.3, 0.95)       # VCTRL that seek_at_lock accepts (the model bench's control window)


def sweep(sp, tag, band, v, t0, s, d, step, short_after_loss=False, short_early=False):
    """One transient: cycle 1's REF edge on the ring's own edge (from the seek ``s``), then
    cycle k at offset d[k - 1] from the ring's phase after cycle k - 1. Returns the cycles
    (ibrim.realign.cycles) with the run's T0 and the crossings. A record that holds fewer
    cycles than placed raises, unless ``short_after_loss`` and a cycle that lost its edge (not
    whole) came before the missing ones (the ring may stall after it, and no cycle after a
    lost one enters a figure: valid_points), or unless ``short_early`` and every missing cycle
    was aimed beyond EARLY_UNREAD_AIM (mark_unreadable takes them as lost); the cycles dict then
    holds ``placed``."""
    t_free, ref_to_mux, t_own_n, _ = s
    period = N_CAP * t_free
    first = t_own_n - ref_to_mux + d[0]
    edges = first + np.concatenate(([0.0], np.cumsum(period + np.asarray(d[1:]))))
    x = run_ref(sp, tag, band, v, t0, edges, edges[-1] + 2.2e-9, step)
    lat = measure.start_latency(x["out"], x["ref"])
    j = np.argmin(np.abs(x["out"][:, None] - (x["ref"][1:] + lat)[None, :]), axis=0)
    t0_run = realign.free_period(x["out"], j, N_CAP)
    c = realign.cycles(x["out"], x["ref"], x["own"], x["refm"], N_CAP, t0_run)
    if c["x"].size != len(d):
        short = c["x"].size < len(d)
        if not (short and ((short_after_loss and not np.all(c["whole"]))
                           or (short_early and all(dd <= EARLY_UNREAD_AIM
                                                   for dd in d[c["x"].size:])))):
            raise _error(sp)(f"{tag}: {c['x'].size} cycles measured, {len(d)} placed")
    c["placed"] = len(d)
    return c, t0_run, x


EARLY_UNREAD_AIM = -100e-12   # a cycle aimed beyond this may end the record (the ring stalls)


def mark_unreadable(c, aims, t_free):
    """The cycles of a run whose offset cannot be read, taken as lost on the side they were
    aimed at. A cycle is unreadable when it does not hold N periods and its measured offset lies
    beyond half a free period (the ring's own edge did not come within half a period of the
    reference edge: after an early loss the ring may stall, and OWN's nearest fall is then an
    edge of another period), or when it is missing from the record's end (placed, with no
    replaced edge before the record ends). Each is given an offset 1 ps beyond every measured
    offset on its aimed side, and stays not whole (so the capture walk ends there, and no figure
    reads it). ``aims``: the offsets the cycles were aimed at (s), one a placed cycle. Returns a
    new cycles dict with ``placed`` entries and ``unreadable`` (their indices)."""
    n = c["x"].size
    placed = len(aims)
    if n > placed:
        raise ValueError(f"mark_unreadable: {n} cycles measured, {placed} placed")
    out = {k: np.array(c[k], dtype=float if k != "whole" else bool) for k in
           ("x", "e", "lag", "whole", "dev")}
    pad = placed - n
    out["x"] = np.concatenate((out["x"], np.full(pad, np.nan)))
    out["e"] = np.concatenate((out["e"], np.full(pad, np.nan)))
    out["lag"] = np.concatenate((out["lag"], np.full(pad, np.nan)))
    out["whole"] = np.concatenate((out["whole"], np.zeros(pad, bool)))
    out["dev"] = np.vstack((out["dev"], np.full((pad, out["dev"].shape[1]), np.nan)))
    bad = [k for k in range(placed)
           if k >= n or (not out["whole"][k] and abs(out["x"][k]) > t_free / 2)]
    readable = np.setdiff1d(np.arange(placed), bad)
    for k in bad:
        side = np.sign(aims[k]) or 1.0
        xs = out["x"][readable]
        xs = xs[np.sign(xs) == side]
        edge = (np.max(np.abs(xs)) if xs.size else abs(aims[k])) + 1e-12
        out["x"][k] = side * max(edge, abs(aims[k]))
        out["whole"][k] = False
        out["e"][k] = np.nan
        out["lag"][k] = np.nan
        out["dev"][k] = np.nan
    out["placed"] = placed
    out["unreadable"] = bad
    for k in ("t_ref", "j"):
        if k in c:
            out[k] = c[k]
    return out


class FigureError(ValueError):
    """A realignment figure that cannot be read; ``partial`` holds the figures that were
    (capture limits, x0), for a report, not as a result."""

    def __init__(self, msg, partial):
        super().__init__(msg)
        self.partial = partial


def valid_points(c, early=-np.inf):
    """Indices of the cycles taken from a settled phase: not the start's, each after a cycle
    that restarted the ring at a defined edge. A cycle is a bad restart when it does not hold N
    periods, when it is an early loss (x < ``early``, the early capture limit: its edge, held
    to the window's opening, leaves the ring and the counter's window far off and the cycles
    after it garbled), or when it is itself not valid; a late loss (passed at the window's
    close) restarts the ring at a defined edge."""
    valid = np.zeros(c["x"].size, bool)
    bad_prev = not c["whole"][0]
    for k in range(1, c["x"].size):
        valid[k] = not bad_prev
        bad_prev = (not valid[k]) or (not c["whole"][k]) or c["x"][k] < early
    return np.flatnonzero(valid)


def fit_points(c, valid, x0_guess=0.0):
    """Of the indices ``valid``, those that hold N periods and whose previous cycle lay at
    x >= x0 + PRE_EARLY (an early replacement lengthens or shortens the next free periods by
    several ps, which would enter this cycle's displacement)."""
    k = np.asarray(valid, dtype=int)
    k = k[k >= 1]
    ok = c["whole"][k] & c["whole"][k - 1] & (c["x"][k - 1] >= x0_guess + PRE_EARLY)
    return k[ok]


def figures(cs):
    """The realignment figures from a list of cycle dicts (one a transient). Returns a dict:
    zero_offset_s, realign_factor, realign_memory_s, memory_slope, capture_early_s,
    capture_late_s, capture flags, the first offsets lost, how far the held points reach
    beyond each limit (held_early_s, held_late_s: the outermost point on each side whose cycle
    still held N periods, captured or held, walking outward to the first that did not) and
    whether such a stall came beyond (stall_early, stall_late), and the curve (curve_x_s and
    curve_e_s: the offsets and displacements of the points the fits take, held ones included;
    curve_mx_s and curve_m_s: the points whose free periods were read, and the sum of those
    periods' deviations, the next own edge's shift). Raises ValueError on cycle
    dicts whose arrays differ in length or where x0 or the capture limits cannot be read, and
    FigureError (a ValueError holding the figures read) where the factor or the memory
    cannot (too few captured points within +-100 ps of x0, or not reaching x0 -+ 50 ps)."""
    for c in cs:
        n = c["x"].size
        if any(np.shape(c[k])[0] != n for k in ("e", "lag", "whole", "dev")):
            raise ValueError("figures: a cycle list whose arrays differ in length")
    pre = [fit_points(c, valid_points(c)) for c in cs]
    fx = np.concatenate([c["x"][k] for c, k in zip(cs, pre)])
    fe = np.concatenate([c["e"][k] for c, k in zip(cs, pre)])
    near = np.abs(fx) <= realign.FIT_HALF
    x0 = realign.zero_offset(fx[near], fe[near])
    # the capture limits and the points from a settled phase, found together: an early loss
    # garbles the cycles after it, which must not enter the walk; repeated until the early
    # limit stands (it moves outward as the points behind a first, garbled, limit come back)
    early = -np.inf
    for _ in range(sum(c["x"].size for c in cs) + 1):
        val = [valid_points(c, early) for c in cs]
        cx = np.concatenate([c["x"][k] for c, k in zip(cs, val)])
        cl = np.concatenate([c["lag"][k] for c, k in zip(cs, val)])
        cw = np.concatenate([c["whole"][k] for c, k in zip(cs, val)])
        lim = realign.capture_limits(cx, cl, cw, x0)
        if lim[0] == early:
            break
        early = lim[0]
    else:
        raise ValueError("figures: the capture limits do not settle")
    early, late, ef, lf, le, ll = lim
    fk = [fit_points(c, k, x0) for c, k in zip(cs, val)]
    fx = np.concatenate([c["x"][k] for c, k in zip(cs, fk)])
    fe = np.concatenate([c["e"][k] for c, k in zip(cs, fk)])
    out = {"zero_offset_s": x0, "capture_early_s": early, "capture_late_s": late,
           "early_full": ef, "late_full": lf, "first_lost_early_s": le,
           "first_lost_late_s": ll}
    # beyond each limit: the held points (their cycle still holds N periods, its edge held to
    # the window's opening, and the ring restarts from it), outward to the first point that
    # does not (a stall: its edge lost, the cycles after it garbled)
    cx = np.concatenate([c["x"][k] for c, k in zip(cs, val)])
    cw = np.concatenate([c["whole"][k] for c, k in zip(cs, val)])
    reach = {}
    for side, lim_x, outward in (("early", early, -1.0), ("late", late, 1.0)):
        beyond = np.flatnonzero(outward * (cx - lim_x) > 0)
        beyond = beyond[np.argsort(outward * cx[beyond])]
        held = lim_x
        stall = False
        for i in beyond:
            if not cw[i]:
                stall = True
                break
            held = cx[i]
        reach[side] = held
        out[f"held_{side}_s"] = float(held)
        out[f"stall_{side}"] = stall
    errors = []
    inside = (fx >= early) & (fx <= late)
    within = (fx >= reach["early"]) & (fx <= reach["late"])
    out["curve_x_s"], out["curve_e_s"] = fx[within], fe[within]
    try:
        out["realign_factor"] = realign.realign_factor(fx[inside], fe[inside], x0)
    except ValueError as exc:
        errors.append(str(exc))
    mx, md = [], []
    for c, k in zip(cs, val):
        k = k[np.all(np.isfinite(c["dev"][k]), axis=1) & (c["x"][k] >= reach["early"])
              & (c["x"][k] <= reach["late"])]
        mx.append(c["x"][k])
        md.append(c["dev"][k])
    mx, md = np.concatenate(mx), np.concatenate(md)
    out["curve_mx_s"] = mx
    out["curve_m_s"] = md.sum(axis=1)
    cap = (mx >= early) & (mx <= late)
    try:
        out["realign_memory_s"], out["memory_slope"] = realign.realign_memory(
            mx[cap], md[cap], x0)
        out["realign_pattern_s"] = realign.realign_pattern(mx[cap], md[cap], x0)
    except ValueError as exc:
        errors.append(str(exc))
    if errors:
        raise FigureError("; ".join(errors), out)
    return out


def realign_runs(sp, band, v_lock, k_t=None):
    """The realignment figures at ``band`` and VCTRL held at ``v_lock`` (V), cheaply: a seek run
    and one transient of ring and counter (N = 6) at a 20 ps time step, 20 cycles (CHEAP_PLAN:
    a start cycle on the ring's own edge; +10, +45, +85 ps; +150 and +300 ps for the late side
    (the mux holds a late edge out to +374 ps or more) and +100 ps to recover from them; then
    the early side, each point after a buffer cycle at +30 ps (an early replacement lengthens or
    shortens the next free periods by up to ~30 ps and moves the next own edge; the buffer lands
    late, where that does no harm, and its own replacement leaves the next cycle clean, its carry
    moving it ~10 ps earlier): -25, -55, -85 ps for the fit, then -125, -145, -165 and -185 ps, last,
    outward to the early limit (a lost early point garbles the cycles after it, which enter no
    figure; the record may end there); the fit's points so lie about evenly on both sides of
    x0). ``sp`` is benches.model_bench.Spice (header, netlist, vdd, run folder). With ``k_t``
    (s/V) the runs are taken at the VCTRL where ring and counter run at the lock period
    (seek_at_lock), returned as vctrl_v; without it at ``v_lock``.

    Returns a dict, seconds unless named: capture_early_s, capture_late_s (the extreme
    captured offsets x; early_full / late_full say the side captured every point it had),
    realign_factor, realign_memory_s, memory_slope (dimensionless: s of the next own edge per
    s of offset), zero_offset_s (x0), t_free_s (T0, the median last free period of the run's
    cycles), startup_periods_s (the first N = 6 periods after the parked start, from the seek
    run's first cycle, at the mux: REFM's fall of the start edge to the first own edge (OWN's
    fall), then own edge to own edge, to the 6th), cpu_s (the CPU time of its ngspice runs),
    cycles (the run's ibrim.realign.cycles dict), plan, the curve (figures: curve_x_s,
    curve_e_s, curve_mx_s, curve_m_s), and the replica skew (ibrim.realign.replica_skew over the
    run: replica_skew_s, replica_skew_own_s, replica_skew_ref_s). A start cycle that is not whole or
    lands more than 60 ps off zero is placed once more from the first run's own edge. Raises
    the caller's BenchError when a run fails, and FigureError (a ValueError whose ``partial``
    holds what was read: the capture limits and x0 where they were, T0, the start-up periods,
    the CPU and the cycles) when a figure cannot be read."""
    cpu0 = _cpu()
    t0 = T_START
    v_lock, s = seek_at_lock(sp, band, v_lock, k_t, CHEAP_STEP, "seek_cheap")
    d = [dd for dd, _ in CHEAP_PLAN]
    for tries in range(MAX_TRIES):
        c, t_free, x = sweep(sp, f"realign{tries}", band, v_lock, t0, s, d, CHEAP_STEP,
                             short_after_loss=True, short_early=True)
        c = mark_unreadable(c, d, t_free)
        if c["whole"][0] and abs(c["x"][0]) <= 60e-12:
            break
        # place cycle 1 by the offset it had: shift the own edge by it
        s = (s[0], s[1], s[2] - c["x"][0], s[3])
    else:
        raise _error(sp)(f"realign_runs: the start cycle landed at {c['x'][0] * 1e12:.1f} ps "
                         f"(whole: {bool(c['whole'][0])}) in {MAX_TRIES} tries")
    try:
        f = figures([c])
        f["replica_skew_s"], f["replica_skew_own_s"], f["replica_skew_ref_s"] = \
            realign.replica_skew(x["own"], x["n1"], x["refm"], x["n2"], t_free)
    except ValueError as exc:
        pts = ", ".join(f"{a * 1e12:.1f} {b * 1e12:.1f} {int(w)}"
                        for a, b, w in zip(c["x"], c["e"], c["whole"]))
        msg = f"realign_runs: {exc}; cycles (x, e in ps, whole): {pts}"
        part = dict(getattr(exc, "partial", {}), t_free_s=t_free,
                    startup_periods_s=[float(p) for p in s[3]], cpu_s=_cpu() - cpu0,
                    cycles=c)
        raise FigureError(msg, part) from None
    f.update({"t_free_s": t_free, "startup_periods_s": [float(p) for p in s[3]],
              "cpu_s": _cpu() - cpu0, "cycles": c, "plan": CHEAP_PLAN, "vctrl_v": v_lock})
    return f


def dense_runs(sp, band, v_lock, k_t=None):
    """The command bench's sweeps (module docstring, step 3): the seek, then the late and the
    early transient at a 5 ps time step, at the VCTRL of seek_at_lock. Returns ([(name,
    cycles)], T0, seek, VCTRL, (replica skew, [each run's (skew, own, ref)])): a run whose
    replica skew cannot be read raises ValueError."""
    t0 = T_START
    v_lock, s = seek_at_lock(sp, band, v_lock, k_t, DENSE_STEP, "seek")
    runs = []
    late = [0.0, 0.0]
    for dd in LATE_D:
        late += [dd, LATE_CARRY * dd]
    early = [0.0, 0.0]
    for dd in EARLY_D:
        early += [dd, 0.0, 0.0]
    t_free, skews = [], []
    for name, d in (("late", late), ("early", early)):
        c, tf, x = sweep(sp, name, band, v_lock, t0, s, d, DENSE_STEP, short_after_loss=True)
        runs.append((name, c))
        t_free.append(tf)
        skews.append(realign.replica_skew(x["own"], x["n1"], x["refm"], x["n2"], tf))
    # the replica skew: the larger in magnitude of the two runs' (each run's own and reference
    # parts printed)
    skew = max(skews, key=lambda k: abs(k[0]))
    return runs, float(np.mean(t_free)), s, v_lock, (skew, skews)


def write_points(path, runs):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["run", "cycle", "offset_ps", "displacement_ps", "lag_ps", "whole"]
                   + [f"dev{i}_ps" for i in range(1, N_CAP)])
        for name, c in runs:
            for k in range(c["x"].size):
                w.writerow([name, k + 1, f"{c['x'][k] * 1e12:.3f}", f"{c['e'][k] * 1e12:.3f}",
                            f"{c['lag'][k] * 1e12:.3f}", int(c["whole"][k])]
                           + [f"{v * 1e12:.3f}" for v in c["dev"][k]])


def main():
    from benches.model_bench import BenchError, Spice, band_search, lock_point
    sp = Spice()
    cpu0 = _cpu()
    band, f06, _ = band_search(sp, 10)
    v_lock, k_t, _ = lock_point(sp, band, 10, f06[band])
    cpu_lock = _cpu() - cpu0
    try:
        cheap, cheap_err = realign_runs(sp, band, v_lock, k_t), None
    except FigureError as exc:
        cheap, cheap_err = exc.partial, str(exc)
    cpu1 = _cpu()
    runs, t_free, s, v_run, (skew, skews) = dense_runs(sp, band, v_lock, k_t)
    cpu_dense = _cpu() - cpu1
    write_points(sp.dir / "capture_points.csv", runs + [("realign_runs", cheap["cycles"])])
    try:
        f, f_err = figures([c for _, c in runs]), None
    except FigureError as exc:
        f, f_err = exc.partial, str(exc)
    print(f"* capture bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {sp.vdd} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C; band {band}, VCTRL held at {v_run:.4f} V (the ring and counter at the lock period; the ring alone's lock point {v_lock:.4f} V), "
          f"N = {N_CAP} (schematic)")
    print(f"* seek (5 ps step): REF to REFM {s[1] * 1e12:.1f} ps; first periods at the mux "
          "(ps): " + " ".join(f"{p * 1e12:.1f}" for p in s[3]))
    print("* per cycle (dense sweeps, 5 ps step): run cycle x_ps e_ps lag_ps whole "
          "dev_ps (the free periods after it, minus T0)")
    for name, c in runs:
        if c["x"].size < c["placed"]:
            print(f"* {name}: {c['x'].size} of {c['placed']} placed cycles in the record (the "
                  f"ring stalled after a cycle that lost its edge; no cycle after a lost one "
                  f"enters a figure)")
        for k in range(c["x"].size):
            print(f"* {name} {k + 1} {c['x'][k] * 1e12:.1f} {c['e'][k] * 1e12:.1f} "
                  f"{c['lag'][k] * 1e12:.1f} {int(c['whole'][k])} "
                  + " ".join(f"{v * 1e12:.2f}" for v in c["dev"][k]))
    for side, full, lost in (("early", f["early_full"], f["first_lost_early_s"]),
                             ("late", f["late_full"], f["first_lost_late_s"])):
        print(f"* {side} side: " + ("every point captured: the range reaches at least the "
                                    "figure" if full else
                                    f"first point not captured at {lost * 1e12:.1f} ps")
              + f"; held points (N periods, the edge held) out to {f[f'held_{side}_s'] * 1e12:.1f}"
              + " ps, " + ("then a stall (the model's limit)" if f[f"stall_{side}"] else
                           "no stall (no limit in the model)"))

    def opt(d, k, scale, fmt, unit=""):
        return format(d[k] * scale, fmt) + unit if k in d else "not read"
    full = [f" ({k} side full)" for k in ("early", "late") if cheap.get(f"{k}_full")]
    print(f"* realign_runs ({CHEAP_STEP * 1e12:.0f} ps step, {len(CHEAP_PLAN)} cycles, the model "
          f"bench's): capture "
          f"{opt(cheap, 'capture_early_s', 1e12, '.1f')} / "
          f"{opt(cheap, 'capture_late_s', 1e12, '.1f', ' ps')}{''.join(full)}, factor "
          f"{opt(cheap, 'realign_factor', 1, '.4f')}, memory "
          f"{opt(cheap, 'realign_memory_s', 1e12, '.2f', ' ps')}, pattern "
          f"{opt(cheap, 'realign_pattern_s', 1e12, '.2f', ' ps')}, memory slope "
          f"{opt(cheap, 'memory_slope', 1, '.4f')}, x0 {opt(cheap, 'zero_offset_s', 1e12, '.2f', ' ps')}, "
          f"T0 {opt(cheap, 't_free_s', 1e12, '.2f', ' ps')}, CPU {cheap['cpu_s']:.1f} s")
    if cheap_err:
        print(f"* realign_runs failed: {cheap_err}")
    print("* replica skew (OWN's fall less n1's in the free cycles, REFM's less n2's on the "
          "reference edges the window took; medians): " + "; ".join(
              f"{name} run {sk[1] * 1e12:+.2f} / {sk[2] * 1e12:+.2f} ps"
              for (name, _), sk in zip(runs, skews))
          + f"; realign_runs {opt(cheap, 'replica_skew_own_s', 1e12, '+.2f')} / "
          f"{opt(cheap, 'replica_skew_ref_s', 1e12, '+.2f', ' ps')}")
    print(f"* CPU: band search and lock point {cpu_lock:.1f} s, realign_runs "
          f"{cheap['cpu_s']:.1f} s, dense sweeps {cpu_dense:.1f} s")
    print(f"band = {band}")
    print(f"lock_vctrl_v = {v_lock:.4f}")
    print(f"capture_vctrl_v = {v_run:.4f}")
    print(f"k_t_ns_per_v = {k_t * 1e9:.4f}")
    print(f"t_free_ps = {t_free * 1e12:.3f}")
    print(f"zero_offset_ps = {f['zero_offset_s'] * 1e12:.2f}")
    print(f"capture_early_ps = {f['capture_early_s'] * 1e12:.2f}")
    print(f"capture_late_ps = {f['capture_late_s'] * 1e12:.2f}")
    if f_err:
        # the capture limits are printed; the figures that could not be read are not
        raise ValueError(f"dense sweeps: {f_err}")
    print(f"memory_slope = {f['memory_slope']:.4f}")
    print(f"realign_factor = {f['realign_factor']:.4f}")
    print(f"realign_memory_ps = {f['realign_memory_s'] * 1e12:.2f}")
    print(f"realign_pattern_ps = {f['realign_pattern_s'] * 1e12:.2f}")
    print(f"replica_skew_ps = {skew[0] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    from benches.model_bench import BenchError
    try:
        sys.exit(main())
    except (BenchError, ValueError) as e:
        print(f"capture bench: {e}", file=sys.stderr)
        sys.exit(1)
