"""The realignment figures from edge times: offset at the mux, displacement at the output,
the realignment factor, the ring's memory and pattern after a replaced edge and the capture
limits.

Inputs are numpy arrays of crossing times (s, e.g. from ``ibrim.wave.crossings``): the rising
edges of REF and of the output clock (the ring's OUT, or CLKOUT), and the falling edges of the
ring's replicas OWN (falls when the ring's own edge reaches the mux, whatever SEL is) and REFM
(falls when the reference edge reaches it). The first REF edge is the parked start's launch.

Definitions (one reference cycle k, REF edges after the launch):
  x_k    the offset at the mux: REFM's fall of REF edge k minus the OWN fall nearest it;
         positive when the reference comes later than the ring's own edge.
  e_k    the realignment error (displacement) at the output: the period that ends with the
         replaced edge minus the mean of the N - 1 free periods before it
         (ibrim.measure.realignment_displacements).
  lag_k  the replaced output edge minus REF edge k.
  dev_k  the N - 1 free periods that follow the replaced edge (the cycle after), each less the
         ring's free-running period T0.
Units are seconds throughout (slopes are dimensionless).
"""
import numpy as np

from ibrim import measure
from ibrim.measure import _edges  # the edge-time checks of the measurement code

FIT_HALF = 100e-12      # the fit's half width about x0 (s)
FIT_SPAN = 50e-12       # the fit's points must reach x0 -+ this (s)
CAPTURE_TOL = 10e-12    # lag change that a captured edge may always show (s)


def _points(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape[:1] != x.shape:
        raise ValueError(f"{what}: offsets and values of unequal length ({x.shape}, {y.shape})")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: non-finite point")
    return x, y


def cycles(t_out, t_ref, t_own, t_refm, n, t0, max_mux_delay=0.3e-9):
    """Per REF edge after the launch: offset, displacement, lag and the deviations after it.

    ``n``: the ratio N (output periods a reference period); ``t0``: the ring's free-running
    period (s); ``max_mux_delay``: the largest REF-to-REFM delay accepted (a REF edge with no
    REFM fall within it raises). The replaced edge is the output edge nearest the REF edge plus
    the launch's latency (ibrim.measure.start_latency), as realignment_displacements takes it.

    Returns a dict of arrays, one entry a REF edge after the launch (REF edges whose replaced
    edge lies past the record's end are left out): ``t_ref``, ``x``, ``e`` (NaN where the cycle
    does not hold N periods or has no N output edges before its replaced edge), ``lag``,
    ``whole`` (e is defined), ``dev`` (K x (N - 1), NaN rows where the N - 1 periods after the
    replaced edge are not all there or the next cycle is not whole), and ``j`` (the replaced
    edge's index in t_out). Raises ValueError on empty, unordered or non-finite inputs, N < 2,
    T0 <= 0, or a REF edge with no REFM fall or no OWN fall at all."""
    t_out = _edges(t_out, "output clock")
    t_ref = _edges(t_ref, "REF")
    t_own = _edges(t_own, "OWN")
    t_refm = _edges(t_refm, "REFM")
    if int(n) != n or n < 2:
        raise ValueError(f"N must be an integer >= 2, got {n}")
    n = int(n)
    if not (np.isfinite(t0) and t0 > 0):
        raise ValueError(f"T0 must be a positive period, got {t0}")
    if t_ref.size < 2:
        raise ValueError("no REF edge after the launch")
    lat = measure.start_latency(t_out, t_ref)
    # the runs place each cycle's REF edge at an offset of its own, out to the capture range's
    # limits, where the first free period's memory can exceed the displacement: the check of the
    # latency's choice against the neighbouring edges (measure._check_replaced_edge) does not
    # hold there and is left out
    te, err, broken = measure.realignment_displacements(t_out, t_ref, n, lat, strict=False,
                                                        check_latency=False)
    refs = t_ref[1:][t_ref[1:] + lat <= t_out[-1]]
    if refs.size == 0:
        raise ValueError("no REF edge after the launch has an output edge after it")
    j = np.argmin(np.abs(t_out[:, None] - (refs + lat)[None, :]), axis=0)
    k_n = refs.size
    x = np.empty(k_n)
    e = np.full(k_n, np.nan)
    dev = np.full((k_n, n - 1), np.nan)
    for k, r in enumerate(refs):
        later = t_refm[(t_refm > r) & (t_refm <= r + max_mux_delay)]
        if later.size != 1:
            raise ValueError(f"REF edge at {r:.6e} s: {later.size} REFM falls within "
                             f"{max_mux_delay:.2e} s after it, one expected")
        x[k] = later[0] - t_own[np.argmin(np.abs(t_own - later[0]))]
        hit = np.flatnonzero(np.abs(te - r) < 1e-15)
        if hit.size:
            e[k] = err[hit[0]]
    whole = np.isfinite(e)
    for k in range(k_n):
        nxt_ok = k + 1 >= k_n or (j[k + 1] - j[k] == n and not np.any(np.abs(broken - refs[k + 1]) < 1e-15))
        if whole[k] and nxt_ok and j[k] + n - 1 < t_out.size:
            dev[k] = np.diff(t_out[j[k]:j[k] + n]) - t0
    return {"t_ref": refs, "x": x, "e": e, "lag": t_out[j] - refs, "whole": whole,
            "dev": dev, "j": j}


def zero_offset(x, e, noise=10e-12):
    """x0, the offset of zero displacement, interpolated linearly between the two
    offset-adjacent points whose displacements bracket zero (a displacement of exactly zero
    counts as positive). Where the displacement changes sign more than once (points closer
    than their scatter), the crossings must lie within ``noise`` of each other and x0 is their
    median. Raises ValueError with fewer than 2 points, no sign change, or crossings spread
    wider than ``noise``."""
    x, e = _points(x, e, "zero offset")
    if x.size < 2:
        raise ValueError(f"zero offset: {x.size} points, at least 2 needed")
    o = np.argsort(x)
    x, e = x[o], e[o]
    pos = e >= 0
    br = np.flatnonzero(pos[:-1] != pos[1:])
    if br.size == 0:
        raise ValueError("zero offset: the displacement does not change sign over the points")
    z = x[br] - e[br] * (x[br + 1] - x[br]) / (e[br + 1] - e[br])
    if np.ptp(z) > noise:
        raise ValueError(f"zero offset: the displacement crosses zero {br.size} times, over "
                         f"{np.ptp(z) * 1e12:.1f} ps of offset")
    return float(np.median(z))


def free_period(t_out, j, n):
    """T0, the ring's free-running period: the median, over the cycles, of the last free
    period before each replaced edge (the period that ends one edge ahead of it: N - 1 periods
    after the last replacement, where its memory has died away, and before the window opens).
    ``j``: the replaced edges' indices in t_out (cycles() gives them); the first is the start's
    cycle and is left out. Raises ValueError with fewer than 2 cycles or an index < 2."""
    t_out = _edges(t_out, "output clock")
    j = np.asarray(j, dtype=int)
    if j.ndim != 1 or j.size < 2:
        raise ValueError("free period: at least 2 replaced edges are needed")
    j = j[1:]
    if np.any(j < 2) or np.any(j >= t_out.size):
        raise ValueError("free period: a replaced edge without two edges ahead of it")
    return float(np.median(t_out[j - 1] - t_out[j - 2]))


def _window(x, x0, half, span, what):
    sel = np.abs(x - x0) <= half
    if sel.sum() < 3:
        raise ValueError(f"{what}: {int(sel.sum())} points within {half * 1e12:.0f} ps of x0, "
                         "at least 3 needed")
    lo, hi = x[sel].min(), x[sel].max()
    if lo > x0 - span or hi < x0 + span:
        raise ValueError(f"{what}: the points span {(lo - x0) * 1e12:.1f} to "
                         f"{(hi - x0) * 1e12:.1f} ps about x0, at least -+{span * 1e12:.0f} "
                         "ps needed")
    return sel


def _slope(x, y):
    """Weighted least-squares slope of y on x (with a constant): _line's slope."""
    return _line(x, y)[0]


def _line(x, y):
    """Weighted least-squares line of y on x, (slope, intercept), each point weighted by the
    offset it stands for: half the gap to each neighbour in offset (the two end points half
    their one gap), so that the fit is uniform over the offsets the points cover and a cluster
    of points (cycles near zero, say) does not outweigh the rest. Two points at one offset
    share its weight."""
    o = np.argsort(x, kind="stable")
    xs = x[o]
    ext = np.concatenate(([xs[0]], xs, [xs[-1]]))
    w_sorted = (ext[2:] - ext[:-2]) / 2
    # points at one offset share the weight of that offset
    _, inv, cnt = np.unique(xs, return_inverse=True, return_counts=True)
    w_sorted = w_sorted / cnt[inv] if np.any(cnt > 1) else w_sorted
    if not np.all(w_sorted >= 0) or w_sorted.sum() <= 0:
        raise ValueError("fit: the points do not spread in offset")
    w = np.empty_like(w_sorted)
    w[o] = w_sorted
    sw = np.sqrt(w)
    a = np.vstack([x * sw, sw]).T
    (s, b), *_ = np.linalg.lstsq(a, y * sw, rcond=None)
    return float(s), float(b)


def realign_factor(x, e, x0, half=FIT_HALF, span=FIT_SPAN):
    """The least-squares slope of the displacement e against the offset x (with a constant),
    over the points with |x - x0| <= half, each weighted by the offset it stands for (_slope). Raises ValueError with fewer than 3 such points or
    when they do not reach x0 - span and x0 + span."""
    x, e = _points(x, e, "realign factor")
    sel = _window(x, x0, half, span, "realign factor")
    return _slope(x[sel], e[sel])


def _free_periods(x, dev, x0, half, span, what):
    x, dev = _points(x, dev, what)
    if dev.ndim != 2 or dev.shape[1] < 1:
        raise ValueError(f"{what}: one row of free-period deviations a point is needed")
    sel = _window(x, x0, half, span, what)
    return x[sel], dev[sel]


def realign_memory(x, dev, x0, half=FIT_HALF, span=FIT_SPAN):
    """What one cycle's offset leaves in the next (the block list's realign_memory), over the
    points with |x - x0| <= half.

    ``dev``: one row a point, the deviations from T0 of the free periods in the cycle after
    the replaced edge (s), one column a free period. Returns (memory, slope): memory is, for
    each free period, its spread over the points (largest less smallest), the largest such
    spread (s, >= 0); slope is the least-squares slope, against x, of each row's sum (how far
    the next own edge moves per unit offset), weighted as in realign_factor. Raises ValueError
    with fewer than 3 points within the window or when they do not reach x0 -+ span."""
    xs, d = _free_periods(x, dev, x0, half, span, "realign memory")
    return float(np.max(d.max(axis=0) - d.min(axis=0))), _slope(xs, d.sum(axis=1))


def realign_pattern(x, dev, x0, half=FIT_HALF, span=FIT_SPAN):
    """The part of the free periods after a replaced edge that does not move with the offset
    (the block list's realign_pattern): each free period's deviation from T0 at the offset of
    zero displacement x0, read from its weighted least-squares line over |x - x0| <= half (as
    realign_factor's), and of those the one of largest magnitude, sign kept (s). Raises
    ValueError as realign_memory does."""
    xs, d = _free_periods(x, dev, x0, half, span, "realign pattern")
    at_x0 = []
    for j in range(d.shape[1]):
        s, b = _line(xs, d[:, j])
        at_x0.append(s * x0 + b)
    at_x0 = np.array(at_x0)
    return float(at_x0[np.argmax(np.abs(at_x0))])


def capture_side(x, lag, whole, tol=CAPTURE_TOL):
    """Walk one side of a sweep outward and return the number of leading points captured.

    ``x``, ``lag``, ``whole``: the points of one side in the order of the walk, the first a
    reference point near x0 (captured by assumption; it must be whole). A point is captured
    when it holds N periods and the replaced edge follows the reference edge at least half as
    fast as the offset moves from the last captured point p: with dx = x - x_p and
    dlag = lag - lag_p, dlag / dx >= -1/2 (the output edge moves by dx + dlag, at least dx / 2),
    or |dlag| <= tol for a small step. An edge held to the window's opening or passed at its
    close does not follow the reference edge: its dlag / dx is about -1. The walk ends at the
    first point not captured."""
    x = np.asarray(x, dtype=float)
    lag = np.asarray(lag, dtype=float)
    whole = np.asarray(whole, dtype=bool)
    if not (x.ndim == 1 and lag.shape == x.shape and whole.shape == x.shape) or x.size == 0:
        raise ValueError("capture: offsets, lags and flags must be 1-D of one non-zero length")
    if not whole[0] or not (np.isfinite(x[0]) and np.isfinite(lag[0])):
        raise ValueError("capture: the reference point does not hold N periods")
    p = 0
    for k in range(1, x.size):
        if not (whole[k] and np.isfinite(x[k]) and np.isfinite(lag[k])):
            return k
        dx, dl = x[k] - x[p], lag[k] - lag[p]
        if not (abs(dl) <= tol or (abs(dx) > 0 and dl / dx >= -0.5)):
            return k
        p = k
    return x.size


def capture_limits(x, lag, whole, x0, tol=CAPTURE_TOL):
    """The earliest and latest captured offsets (s) of a set of points, each taken from a
    settled phase. The points are sorted by offset; from the point nearest x0 (the reference,
    which must be whole) each side is walked outward (capture_side) to its first point not
    captured. Returns (early, late, early_full, late_full, first_lost_early, first_lost_late):
    the full flags say that a side captured every point it had (its range reaches at least
    that far), the first_lost values are the offsets of the first points not captured (NaN
    when none)."""
    x = np.asarray(x, dtype=float)
    lag = np.asarray(lag, dtype=float)
    whole = np.asarray(whole, dtype=bool)
    if not (x.ndim == 1 and lag.shape == x.shape and whole.shape == x.shape) or x.size < 2:
        raise ValueError("capture: at least 2 points with offsets, lags and flags")
    if not np.all(np.isfinite(x)):
        raise ValueError("capture: non-finite offset")
    o = np.argsort(x)
    x, lag, whole = x[o], lag[o], whole[o]
    r = int(np.argmin(np.abs(x - x0)))
    out = []
    for idx in (np.arange(r, -1, -1), np.arange(r, x.size)):
        m = capture_side(x[idx], lag[idx], whole[idx], tol)
        out.append((x[idx[m - 1]], m == idx.size,
                    x[idx[m]] if m < idx.size else float("nan")))
    (early, ef, le), (late, lf, ll) = out
    return float(early), float(late), ef, lf, float(le), float(ll)


def replica_skew(t_own, t_n1, t_refm, t_n2, t0, min_pairs=3):
    """The error of the replicas that set the PFD's and the sampler's zero (s).

    ``t_own``, ``t_n1``: falling edges of OWN (the replica of the mux's ring path) and of n1
    (the mux's ring path); ``t_refm``, ``t_n2``: falling edges of REFM and of n2 (the
    reference's path and its replica); ``t0`` the ring's free period. In a free-running cycle
    OWN's fall less the fall of n1 nearest it: every OWN fall more than half a period from any
    REFM fall (so not a selected cycle, where n1 is held) whose nearest n1 fall lies within a
    quarter period; their median. On a reference edge REFM's fall less the n2 fall nearest it,
    for every REFM fall with an n2 fall within a quarter period (a reference edge that the
    window took); their median. Returns (skew, own_skew, ref_skew): skew the one of larger
    magnitude, sign kept. Raises ValueError when either kind has fewer than ``min_pairs``
    pairs, or on bad edge lists."""
    own, n1 = _edges(t_own, "OWN"), _edges(t_n1, "n1")
    refm, n2 = _edges(t_refm, "REFM"), _edges(t_n2, "n2")
    if not t0 > 0:
        raise ValueError(f"replica skew: free period {t0!r} must be > 0")

    def nearest(a, b):
        i = np.clip(np.searchsorted(b, a), 1, b.size - 1) if b.size > 1 else np.zeros(a.size, int)
        cand = np.stack([b[np.clip(i - 1, 0, b.size - 1)], b[i]])
        k = np.argmin(np.abs(cand - a[None, :]), axis=0)
        return cand[k, np.arange(a.size)]

    free = own[np.min(np.abs(own[:, None] - refm[None, :]), axis=1) > t0 / 2]
    d_own = free - nearest(free, n1) if free.size else np.array([])
    d_own = d_own[np.abs(d_own) < t0 / 4]
    d_ref = refm - nearest(refm, n2)
    d_ref = d_ref[np.abs(d_ref) < t0 / 4]
    for what, d in (("OWN - n1 in free cycles", d_own), ("REFM - n2 on reference edges", d_ref)):
        if d.size < min_pairs:
            raise ValueError(f"replica skew: {d.size} pairs of {what}, at least {min_pairs} "
                             "needed")
    s_own, s_ref = float(np.median(d_own)), float(np.median(d_ref))
    return (s_own if abs(s_own) >= abs(s_ref) else s_ref), s_own, s_ref
