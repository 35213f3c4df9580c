"""Static phase error after the trim search, from open-loop points of the pfd bench.

Each realignment of the bench gives one open-loop point: the offset ``Delta`` = DIV - REFD at the
PFD's and the sampler's inputs (s), the realignment error ``d`` realised on the ring's output
(s; ``measure.realignment_displacements``), the pump's net charge ``Q`` into the loop capacitor
over that reference cycle (C, positive = UP charge) at the trim code ``T`` that was on, and the
sampler's decision EARLY (1 = the replaced ring edge came first).

The PFD and the pump see ``Delta`` exactly, so Q is a line in ``Delta`` at each trim code, and
the sampler decides on ``Delta``; ``d`` follows ``Delta`` through the ring's mux and output,
which this module fits with a line over all the points.  The loop settles where Q = 0; the
controller's trim search (rtl/ibrim_ctrl.sv, state TRIM) picks the code from EARLY read at each
trial code's settling point.  Units: seconds and coulombs unless a name says otherwise.
"""
import numpy as np

from ibrim import wave

TRIM_MIN, TRIM_MAX = -16, 15
TR_VOTE = 16          # votes of one trial in rtl/ibrim_ctrl.sv (TR_VOTE)


def _vec(x, what, n_min=1):
    a = np.asarray(x, dtype=float).ravel()
    if a.size < n_min:
        raise ValueError(f"{what}: need at least {n_min} values, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: non-finite value")
    return a


def realignment_latency(t_out, t_ref, period):
    """REF-to-output latency (s) of the realignments: for each REF edge, the first output rising
    edge later than 0.2 ``period`` after it (the edge that the reference makes comes ~0.7 period
    after it at 1 GHz; the ones before and after it lie a period away), minus the REF edge; the
    median over the edges.  Raises ValueError if an edge has no output edge within
    [0.2, 1.2] ``period`` after it, or the latencies spread by more than 0.2 ``period``."""
    t_out = _vec(t_out, "output edges", 1)
    t_ref = _vec(t_ref, "REF edges", 1)
    if not period > 0:
        raise ValueError("period must be > 0 s")
    lat = []
    for r in t_ref:
        later = t_out[t_out > r + 0.2 * period]
        if later.size == 0 or later[0] > r + 1.2 * period:
            raise ValueError(f"no output edge within 0.2 to 1.2 periods after the REF edge at "
                             f"{r:.6e} s")
        lat.append(later[0] - r)
    lat = np.array(lat)
    if np.ptp(lat) > 0.2 * period:
        raise ValueError(f"REF-to-output latencies spread over {np.ptp(lat):.3e} s")
    return float(np.median(lat))


def cycle_charges(t, i, t_start, t_stop):
    """Charge (C) of the current ``i(t)`` (A) over each window [t_start[k], t_stop[k]] (s), by
    trapezoidal integration of the linearly interpolated waveform, window ends included.
    Raises ValueError on an empty window, one outside the data, or bad samples."""
    t = _vec(t, "time", 2)
    i = _vec(i, "current", 2)
    if t.shape != i.shape:
        raise ValueError("time and current differ in length")
    if np.any(np.diff(t) < 0):
        raise ValueError("time decreases")
    a = _vec(t_start, "window starts")
    b = _vec(t_stop, "window stops")
    if a.shape != b.shape:
        raise ValueError("window starts and stops differ in number")
    out = []
    for lo, hi in zip(a, b):
        if not hi > lo:
            raise ValueError(f"empty window [{lo}, {hi}] s")
        if lo < t[0] or hi > t[-1]:
            raise ValueError(f"window [{lo}, {hi}] s outside the data [{t[0]}, {t[-1]}] s")
        m = (t > lo) & (t < hi)
        tt = np.concatenate(([lo], t[m], [hi]))
        ii = np.concatenate(([np.interp(lo, t, i)], i[m], [np.interp(hi, t, i)]))
        out.append(float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))))
    return np.array(out)


def charge_line(delta, q):
    """Least-squares line Q = g (Delta - delta0) through points at one trim code.

    Returns ``(g, delta0)``: g (C/s) > 0 (a later DIV gives more UP charge) and the zero delta0
    (s).  Raises ValueError for fewer than two points, points at one Delta, or g <= 0 (a
    swapped UP/DN or a PFD outside its linear range)."""
    x = _vec(delta, "Delta", 2)
    y = _vec(q, "Q", 2)
    if x.shape != y.shape:
        raise ValueError("Delta and Q differ in length")
    if np.ptp(x) <= 0:
        raise ValueError("all points at one Delta: no slope")
    g, c = np.polyfit(x, y, 1)
    if not g > 0:
        raise ValueError(f"charge slope {g:.4g} C/s is not positive: UP and DN swapped, or the "
                         "points lie outside the PFD's linear range")
    return float(g), float(-c / g)


def trim_charges(g, delta0, points):
    """Charge that trim codes +15 and -16 add per cycle, from points at those codes.

    ``points``: iterable of (T, Delta, Q) with T in {15, -16}; each gives
    dQ(T) = Q - g (Delta - delta0), averaged per code.  Returns ``(dq15, dqm16)`` (C).
    Raises ValueError if a code has no point or another code is given."""
    acc = {15: [], -16: []}
    for code, d, q in points:
        if int(code) not in acc:
            raise ValueError(f"trim point at code {code}: only +15 and -16 are used")
        acc[int(code)].append(q - g * (d - delta0))
    for code, v in acc.items():
        if not v:
            raise ValueError(f"no point at trim code {code}")
    return float(np.mean(acc[15])), float(np.mean(acc[-16]))


def trim_zeros(g, delta0, dq15, dqm16):
    """Delta (s) where Q = 0 at every trim code -16..15 (index T + 16).

    The UP bits T3..T0 add (T & 15)/15 of the charge of code +15 (binary-weighted copies of one
    unit); T4 adds the charge of code -16 (since 21 Dec the 16 UP units that T4 steers off the
    UP source, cells/ibrim_pump.sp; until then a DN copy).  A more positive charge moves the zero
    to a smaller Delta."""
    if not g > 0:
        raise ValueError("charge slope must be > 0")
    codes = np.arange(TRIM_MIN, TRIM_MAX + 1)
    dq = (codes & 15) / 15.0 * dq15 + (codes < 0) * dqm16
    return delta0 - dq / g


def decision_threshold(delta, early):
    """Bracket of the sampler's decision in Delta: EARLY = 1 for Delta below it.

    Returns ``(lo, hi)``: lo = the largest Delta decided EARLY = 1, hi = the smallest decided 0.
    Raises ValueError if the decisions are not monotone (an EARLY = 1 above an EARLY = 0), or
    either kind is missing (no bracket)."""
    x = _vec(delta, "Delta", 2)
    e = np.asarray(early).ravel()
    if e.shape != x.shape:
        raise ValueError("Delta and EARLY differ in length")
    if not np.all((e == 0) | (e == 1)):
        raise ValueError("EARLY must be 0 or 1")
    if not (e == 1).any() or not (e == 0).any():
        raise ValueError("the decisions do not bracket the sampler's threshold (all EARLY = "
                         f"{int(e[0])})")
    lo, hi = x[e == 1].max(), x[e == 0].min()
    if not lo < hi:
        raise ValueError(f"sampler decisions not monotone in Delta: EARLY = 1 at {lo:.4g} s, "
                         f"EARLY = 0 at {hi:.4g} s")
    return float(lo), float(hi)


def sar_trim(early_at):
    """The controller's calibration trim (rtl/ibrim_ctrl.sv, state TRIM) with a deterministic
    sampler: ``early_at(T)`` gives EARLY (0 or 1) at the settling point of code T.

    SAR over the trim in offset binary u = T + 16 from u = 10000: each trial keeps its bit unless
    EARLY is high (all TR_VOTE votes equal); of the final u and u + 1 the one whose vote lies
    nearer half is chosen (5-bit arithmetic as in the RTL; ties keep u).  Returns
    ``(T_final, trials)``, trials a list of (T, EARLY)."""
    half = TR_VOTE // 2
    u_try, o_keep, o_rej, trials = 0b10000, 0, 0, []
    for bit in range(4, -1, -1):
        e = int(early_at(u_try - 16))
        if e not in (0, 1):
            raise ValueError(f"EARLY at T = {u_try - 16} is {e}, not 0 or 1")
        trials.append((u_try - 16, e))
        ones = TR_VOTE * e
        keep = not (2 * ones > TR_VOTE)
        base = u_try if keep else u_try & ~(1 << bit)
        nk = ones if keep else o_keep
        nr = o_rej if keep else ones
        if keep:
            o_keep = ones
        else:
            o_rej = ones
        if bit:
            u_try = base | (1 << (bit - 1))
        else:
            up = (base != 0 and base != 31 and
                  ((nr - half) & 31) < ((half - nk) & 31))
            u_try = base + 1 if up else base
    return u_try - 16, trials


def _search_inputs(zeros, threshold):
    """The trim search's inputs checked: the zero of every code -16..15 and a bracket lo < hi.
    Returns (zeros, lo, hi)."""
    z = _vec(zeros, "trim zeros", TRIM_MAX - TRIM_MIN + 1)
    if z.size != TRIM_MAX - TRIM_MIN + 1:
        raise ValueError("need the zero of every code -16..15")
    lo, hi = threshold
    if not lo < hi:
        raise ValueError("threshold bracket must have lo < hi")
    return z, lo, hi


def trim_cal_fails(zeros, threshold):
    """The logic's cal_fail at the end of its calibration trim (rtl/ibrim_ctrl.sv, state TRIM):
    the search ends on +15 with EARLY still low (pushing up) or on -16 with EARLY still high
    (pushing down), so the trim range does not reach the sampler's decision.

    ``zeros``: ``trim_zeros``; ``threshold``: ``(lo, hi)`` from ``decision_threshold``.  The
    search runs with the decision at each end of the bracket (EARLY = 1 when the code's zero
    lies below it, as ``static_phase_error``); True when it fails at either end (the bracket is
    the bench's resolution, and the worse end is taken).  Returns ``(fails, codes)``, codes the
    final T at lo and at hi."""
    z, lo, hi = _search_inputs(zeros, threshold)
    fails, codes = False, []
    for s in (lo, hi):
        code, _ = sar_trim(lambda T: int(z[T + 16] < s))
        e = int(z[code + 16] < s)          # the final vote on the chosen code
        fails |= (code == TRIM_MAX and e == 0) or (code == TRIM_MIN and e == 1)
        codes.append(code)
    return bool(fails), tuple(codes)


def settle_error(delta_final, fit):
    """Realignment error (s) at which the loop settles: the line ``fit = (a, b)``,
    d = a + b Delta, at the final code's zero."""
    a, b = fit
    return a + b * delta_final


def displacement_fit(delta, d):
    """Line d = a + b Delta (s) through the bench's points; returns ``(a, b, rms residual)``.
    Raises ValueError for fewer than three points or b >= 0 (a later DIV must mean an earlier
    reference edge against the ring's own, d falling)."""
    x = _vec(delta, "Delta", 3)
    y = _vec(d, "d", 3)
    if x.shape != y.shape:
        raise ValueError("Delta and d differ in length")
    if np.ptp(x) <= 0:
        raise ValueError("all points at one Delta")
    b, a = np.polyfit(x, y, 1)
    if not b < 0:
        raise ValueError(f"d rises with Delta (slope {b:.3g}): DIV and REFD swapped?")
    res = y - (a + b * x)
    return float(a), float(b), float(np.sqrt(np.mean(res ** 2)))


def static_phase_error(zeros, threshold, fit):
    """The trim search on the points and the error where the loop settles.

    ``zeros``: ``trim_zeros`` (Delta of Q = 0 per code); ``threshold``: ``(lo, hi)`` from
    ``decision_threshold``; ``fit``: (a, b) of d = a + b Delta.  The search runs with the
    threshold at each end of its bracket (EARLY = 1 when the code's zero lies below it); the
    figure is the larger absolute settling error of the two (the bracket's width is the bench's
    resolution).  Returns a dict: error (s), codes (T at lo, at hi), d_s (s, the threshold's
    midpoint as a realignment error), cover (s, the trim range's margin around the threshold
    in d: min(d_s - d(-16), d(+15) - d_s), negative when the range does not reach it)."""
    z, lo, hi = _search_inputs(zeros, threshold)
    codes, errs = [], []
    for s in (lo, hi):
        code, _ = sar_trim(lambda T: int(z[T + 16] < s))
        codes.append(code)
        errs.append(settle_error(z[code + 16], fit))
    d_s = settle_error(0.5 * (lo + hi), fit)
    d_lo, d_hi = settle_error(z[0], fit), settle_error(z[-1], fit)
    cover = min(d_s - d_lo, d_hi - d_s)
    return {"error": float(max(abs(e) for e in errs)), "codes": tuple(codes),
            "d_s": float(d_s), "cover": float(cover)}


def dither_pair(zeros, threshold, fit):
    """The two adjacent codes between which the logic's background trim toggles at lock, and
    the realignment error at which the loop settles at each (the dither that the relock's phase
    error carries). The search's code at the threshold's midpoint, T_f (sar_trim with EARLY = 1
    where a code's zero lies below the midpoint), is one; the other is its neighbour on the far
    side of the decision d_s: T_f + 1 when the loop's error at T_f lies at or below d_s (a higher
    code raises the error), T_f - 1 when above it; at an end of the range the pair is the two
    codes at that end. ``zeros``, ``threshold`` and ``fit`` as static_phase_error's. Returns
    {'codes': (T_a, T_b), 'errors': (e_a, e_b) in s, 'd_s': s}, T_a < T_b."""
    z, lo, hi = _search_inputs(zeros, threshold)
    mid = 0.5 * (lo + hi)
    t_f, _ = sar_trim(lambda T: int(z[T + 16] < mid))
    d_s = settle_error(mid, fit)
    if settle_error(z[t_f + 16], fit) <= d_s:
        pair = (t_f, t_f + 1) if t_f < 15 else (14, 15)
    else:
        pair = (t_f - 1, t_f) if t_f > -16 else (-16, -15)
    return {"codes": pair, "errors": tuple(float(settle_error(z[t + 16], fit)) for t in pair),
            "d_s": float(d_s)}


# --- the PFD's both-on time, from a record of its outputs UP and DN

BOTH_ON_NEAR = 25e-12   # the window read lies within this of zero offset at the PFD (s): the
                        # pfd_pulse bench's mean width rises by 0.5 ps at -+10 ps and by 9.5 ps
                        # at -+40 ps at tt (benches/pfd_pulse.sp on the cells of 46421d8)


def pulse_pairs(t, up, dn, level, starts, stops):
    """The UP and DN pulses of each window [starts[k], stops[k]] (s) of a record of the PFD's
    outputs: ``t`` (s), ``up`` and ``dn`` (V) sampled on it, crossings of ``level`` (V: VDD / 2)
    linearly interpolated. Returns an array of rows (UP's rise, UP's width, DN's rise, DN's
    width), s, one a window; a row is NaN where the window does not hold exactly one whole pulse
    of each: the output low at both of the window's ends, one rise inside it and one fall after
    that rise. Raises ValueError on a garbled record (fewer than 2 samples, lengths that differ,
    a value that is not finite, time that decreases), a level that is not finite, windows that
    differ in number, are empty or lie outside the record."""
    t = _vec(t, "time", 2)
    u = _vec(up, "UP", 2)
    d = _vec(dn, "DN", 2)
    if not (t.shape == u.shape == d.shape):
        raise ValueError("time, UP and DN differ in length")
    if np.any(np.diff(t) < 0):
        raise ValueError("time decreases")
    if not np.isfinite(level):
        raise ValueError(f"level {level!r} is not a finite number")
    a = _vec(starts, "window starts")
    b = _vec(stops, "window stops")
    if a.shape != b.shape:
        raise ValueError("window starts and stops differ in number")
    edges = {}
    for name, v in (("up", u), ("dn", d)):
        edges[name] = (wave.crossings(t, v, level, "rise"), wave.crossings(t, v, level, "fall"))
    out = np.full((a.size, 4), np.nan)
    for k, (lo, hi) in enumerate(zip(a, b)):
        if not hi > lo:
            raise ValueError(f"empty window [{lo}, {hi}] s")
        if lo < t[0] or hi > t[-1]:
            raise ValueError(f"window [{lo}, {hi}] s outside the record [{t[0]}, {t[-1]}] s")
        row = []
        for name, v in (("up", u), ("dn", d)):
            rise, fall = edges[name]
            r = rise[(rise > lo) & (rise < hi)]
            f = fall[(fall > lo) & (fall < hi)]
            ends_low = np.all(np.interp([lo, hi], t, v) < level)
            if not (ends_low and r.size == 1 and f.size == 1 and f[0] > r[0]):
                break
            row += [r[0], f[0] - r[0]]
        else:
            out[k] = row
    return out


def both_on_width(t, up, dn, level, starts, stops, near=BOTH_ON_NEAR):
    """The PFD's both-on time as the pfd_pulse bench (benches/pfd_pulse.sp) defines both_on_ps:
    the mean of UP's and DN's widths at ``level`` (V: VDD / 2) near zero offset, here in the
    window (pulse_pairs: ``t``, ``up``, ``dn``, ``starts``, ``stops``) whose offset at the PFD,
    DN's rise less UP's rise (> 0 when the reference came first: DIV - REF), lies nearest zero,
    within ``near`` (s). Returns (width, that offset, the window's index), s. Raises ValueError
    on a garbled record or windows (pulse_pairs), when no window holds a pair of pulses, or when
    none lies within ``near`` of zero offset."""
    if not (np.isfinite(near) and near > 0):
        raise ValueError(f"near {near!r} is not a positive number")
    p = pulse_pairs(t, up, dn, level, starts, stops)
    ok = np.flatnonzero(np.isfinite(p[:, 0]))
    if ok.size == 0:
        raise ValueError(f"none of the {p.shape[0]} windows holds one whole UP and one whole DN "
                         "pulse")
    off = p[ok, 2] - p[ok, 0]
    j = int(np.argmin(np.abs(off)))
    if abs(off[j]) > near:
        raise ValueError(f"no window with UP and DN pulses lies within {near * 1e12:.0f} ps of "
                         f"zero offset at the PFD (the nearest {off[j] * 1e12:+.1f} ps)")
    k = int(ok[j])
    return float(0.5 * (p[k, 1] + p[k, 3])), float(off[j]), k
