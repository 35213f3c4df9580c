"""Noise measurement of the ring (and of the pump into the loop capacitor): the math that turns
simulated charge kicks and .noise spectra into the model's noise parameters.

ngspice has no periodic noise analysis and its devices are silent in transient, so what this
gives is an estimate built of two simulated parts (the approach of the impulse sensitivity
function, "A General Theory of Phase Noise in Electrical Oscillators", sections II to IV):

1. Timing sensitivity h_j(phase) (s/C) of ring node j: a small charge q injected into node j at
   a phase of the free-running cycle moves every later edge by dt = h_j(phase) q once the kick's
   amplitude disturbance has died out, read against an unkicked copy of the ring in the same
   transient (kick_shifts). Phases are fractions of the period, counted from the reference
   copy's own edge (the ring's FB falling edge).
2. Noise current densities of the devices at the node, at a few phases of the cycle: the ring
   frozen with its switching nodes held by sources at their voltages of that phase, .noise gives
   each device's contribution to the short-circuit current of each held node (one-sided, A^2/Hz),
   which is fitted as white + flicker, S(f) = a + b / f (fit_white_flicker).

From them, for devices d (independent) and held nodes j, with a device's contributions to two
nodes taken in phase (the same sign; a device reaches one switching node in all but the shared
bias mirror):
    white:   sigma_T^2 = sum_d 1/2 int_0^T (sum_j h_j(t) sqrt(a_dj(t)))^2 dt
             (the period's variance; one-sided a, so a white current of density a moves the edge
             by a variance a / 2 per second of its weight h^2),
    flicker: the period deviation u(t) has the two-sided density S_u(f) = k_u / |f|,
             k_u = sum_d 1/2 (int_0^T sum_j h_j(t) sqrt(b_dj(t)) dt)^2
             (a slow noise current sqrt(b(t)) xi(t), xi one-sided 1/f, moves each period by
             xi int h sqrt(b) dt: the effective ISF of a cyclostationary source).
(period_noise). The model (ibrim.model) carries sigma_T as sigma_stage = sigma_T / sqrt(stages)
and k_u as a period deviation constant over each reference cycle.

Units: seconds, coulombs, amperes, hertz. Inputs that are missing, garbled or out of order
raise ValueError; nothing here returns a default.
"""
import math

import numpy as np


def _finite_1d(x, what, min_len=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < min_len:
        raise ValueError(f"{what}: need a 1-D array of {min_len} values or more")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: non-finite value")
    return a


def match_edges(t_ref, t_other, tol):
    """Pair each edge of a reference stream with the edge of another copy's stream nearest to it,
    where the two are each other's nearest and closer than ``tol`` (s). A kick that lands on a
    slow transition can make a short extra pair of crossings in the kicked copy; such edges (and
    any edge with no partner) are left out. Returns (reference times, differences other - ref)."""
    r = _finite_1d(t_ref, "reference edges", 1)
    o = _finite_1d(t_other, "edges", 1)
    if np.any(np.diff(r) <= 0) or np.any(np.diff(o) <= 0):
        raise ValueError("edges: times must rise")
    if not (math.isfinite(tol) and tol > 0):
        raise ValueError("tolerance must be positive")

    def nearest(a, b):
        i = np.clip(np.searchsorted(b, a), 1, b.size - 1) if b.size > 1 else np.zeros(a.size, int)
        if b.size > 1:
            left = np.abs(a - b[i - 1]) <= np.abs(a - b[i])
            i = np.where(left, i - 1, i)
        return i

    j = nearest(r, o)
    back = nearest(o[j], r)
    ok = (back == np.arange(r.size)) & (np.abs(o[j] - r) < tol)
    return r[ok], o[j][ok] - r[ok]


def kick_shifts(t_edges, diffs, fb_edges, t_kicks, t_end, q, settle=0.9, guard=0.0):
    """Timing sensitivity of kicks on one copy of a ring against an unkicked copy.

    ``t_edges``: times (s, rising) of the reference copy's edges, every node and direction
    together; ``diffs``: the kicked copy's time of the same edge less the reference's (s);
    ``fb_edges``: the reference's own edges, one a period (rising), for phase and period;
    ``t_kicks``: kick times (rising), ``t_end`` the end of the record, ``q`` the charge of each
    kick (C). Kick s's shift is diffs at the last edge before kick s + 1 (or t_end) less diffs
    at the last edge before kick s (edges within ``guard`` s before a kick count as after it);
    an edge counts as before a kick only if it comes before it in the kicked copy too (the
    reference's time plus diffs: the copy's edges move by the shifts so far), so that no edge
    read is moved by a kick that has begun; the first of the two must lie ``settle`` periods
    or more after the kick. Its phase is
    (t_s - t_b) / (t_b+1 - t_b), t_b the last fb edge before it. Returns (phases, h in s/C):
    a kick that delays the edges gives h > 0."""
    te = _finite_1d(t_edges, "edges", 2)
    de = _finite_1d(diffs, "differences", 2)
    fb = _finite_1d(fb_edges, "reference edges", 2)
    tk = _finite_1d(t_kicks, "kicks", 1)
    if de.shape != te.shape:
        raise ValueError("edges and differences differ in length")
    for name, x in (("edges", te), ("reference edges", fb), ("kicks", tk)):
        if np.any(np.diff(x) <= 0):
            raise ValueError(f"{name}: times must rise")
    if not (math.isfinite(q) and q != 0):
        raise ValueError("kicks: charge must be finite and non-zero")
    if not (math.isfinite(t_end) and t_end > tk[-1]):
        raise ValueError("the record must end after the last kick")
    nxt = np.append(tk[1:], t_end)
    phases = np.empty(tk.size)
    h = np.empty(tk.size)
    for s, (t, tn) in enumerate(zip(tk, nxt)):
        b = int(np.searchsorted(fb, t, side="right")) - 1
        if b < 0 or b + 1 >= fb.size:
            raise ValueError(f"kick {s}: not between two reference edges")
        period = fb[b + 1] - fb[b]
        i0 = int(np.searchsorted(te, t - guard)) - 1
        i1 = int(np.searchsorted(te, tn - guard)) - 1
        while i0 >= 0 and te[i0] + de[i0] >= t - guard:
            i0 -= 1
        while i1 >= 0 and te[i1] + de[i1] >= tn - guard:
            i1 -= 1
        if i0 < 0:
            raise ValueError(f"kick {s}: no edge before it")
        if i1 < 0 or te[i1] < t + settle * period:
            raise ValueError(f"kick {s}: no edge {settle} periods after it before the next "
                             f"kick")
        phases[s] = (t - fb[b]) / period
        h[s] = (de[i1] - de[i0]) / q
    return phases, h


def check_aim(phases, targets, tol):
    """How far kicks landed from the phases they aimed at (fractions of a period, distances
    taken around the period): returns the largest miss, and fails when it exceeds ``tol`` (a
    kick timed on a wrong edge or with a wrong period lands elsewhere on the node's
    sensitivity: a fast node's narrow peak is then sampled on its tail)."""
    p = _finite_1d(phases, "phases", 1)
    t = _finite_1d(targets, "targets", 1)
    if p.shape != t.shape:
        raise ValueError("phases and targets differ in length")
    if not (math.isfinite(tol) and tol > 0):
        raise ValueError("tolerance must be positive")
    miss = np.abs((p - t + 0.5) % 1.0 - 0.5)
    worst = int(np.argmax(miss))
    if miss[worst] > tol:
        raise ValueError(f"kick {worst} landed at phase {p[worst]:.4f}, aimed at "
                         f"{t[worst]:.4f} (miss {miss[worst]:.4f} of a period, at most {tol})")
    return float(miss[worst])


def periodic_interp(phases, values, grid):
    """Linear interpolation of samples at ``phases`` (fractions of a period, any order, in
    [0, 1)) onto ``grid``, wrapping around the period."""
    p = _finite_1d(phases, "phases", 2)
    v = _finite_1d(values, "values", 2)
    if p.shape != v.shape:
        raise ValueError("phases and values differ in length")
    if np.any(p < 0) or np.any(p >= 1):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(p)
    p, v = p[order], v[order]
    if np.any(np.diff(p) <= 0):
        raise ValueError("phases repeated")
    g = _finite_1d(grid, "grid", 1)
    return np.interp(g, np.concatenate(([p[-1] - 1], p, [p[0] + 1])),
                     np.concatenate(([v[-1]], v, [v[0]])))


def edge_profile(t, v, t1, t2, vdd):
    """Phases (fractions of the period t1..t2) of a node's rising and falling VDD/2 crossings in
    that period, and the 20-80 % durations of the two transitions (fractions of the period).
    Returns {'rise': (phase, duration), 'fall': (phase, duration)}; fails when the node does not
    cross both ways once in the period."""
    t = _finite_1d(t, "times", 3)
    v = _finite_1d(v, "values", 3)
    if t.shape != v.shape or np.any(np.diff(t) < 0):
        raise ValueError("times and values: unequal, or times falling")
    if not (t[0] <= t1 < t2 <= t[-1]):
        raise ValueError("the period lies outside the wave")
    period = t2 - t1
    out = {}
    for edge in ("rise", "fall"):
        up = edge == "rise"
        mid = _cross(t, v, vdd / 2, up)
        eps = 1e-6 * period
        mid = mid[(mid >= t1 - eps) & (mid < t2 - eps)]
        if mid.size != 1:
            raise ValueError(f"{mid.size} {edge} crossings in the period")
        # the 20 % and 80 % crossings of the same transition: the nearest ones around mid
        lo = _cross(t, v, 0.2 * vdd, up)
        hi = _cross(t, v, 0.8 * vdd, up)
        first, last = (lo, hi) if up else (hi, lo)
        a = first[first <= mid[0]]
        b = last[last >= mid[0]]
        if a.size == 0 or b.size == 0:
            raise ValueError(f"the {edge} transition is cut by the wave's ends")
        out[edge] = ((mid[0] - t1) / period, (b[0] - a[-1]) / period)
    return out


def _cross(t, v, level, up):
    high = v >= level
    i = np.flatnonzero((~high[:-1] & high[1:]) if up else (high[:-1] & ~high[1:]))
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def slope_isf(phases, h, wave_phase, slope, grid):
    """Timing sensitivity of a fast node from a few kicks and the node's own waveform: h is
    taken as a_r (-dv/dt) where the node rises and a_f (-dv/dt) where it falls (the shape of the
    impulse sensitivity of a ring's node; a charge on a rising node advances the edges), a_r and
    a_f fitted to the kicks by least squares. ``wave_phase``, ``slope``: dv/dt (V/s) against
    phase over one period (rising phases). Returns (h on ``grid``, the fit's rms residual over
    the largest |h| of the kicks)."""
    p = _finite_1d(phases, "phases", 2)
    hk = _finite_1d(h, "sensitivities", 2)
    wp = _finite_1d(wave_phase, "wave phases", 4)
    sl = _finite_1d(slope, "slope", 4)
    if p.shape != hk.shape or wp.shape != sl.shape or np.any(np.diff(wp) <= 0):
        raise ValueError("slope ISF: unequal lengths, or wave phases not rising")
    g = _finite_1d(grid, "grid", 1)

    def basis(x):
        s = np.interp(np.mod(x, 1.0), wp, sl, period=1.0)
        return np.column_stack((np.where(s > 0, -s, 0.0), np.where(s < 0, -s, 0.0)))

    a = basis(p)
    if np.linalg.matrix_rank(a) < 2:
        raise ValueError("slope ISF: the kicks miss a rising or a falling transition")
    coef, *_ = np.linalg.lstsq(a, hk, rcond=None)
    peak = np.max(np.abs(hk))
    if peak == 0:
        raise ValueError("slope ISF: every kick gave a zero shift")
    resid = float(np.sqrt(np.mean((a @ coef - hk) ** 2)) / peak)
    return basis(g) @ coef, resid


def fit_white_flicker(f, s):
    """Fit S(f) = a + b / f (one-sided density, any unit) to a spectrum, least squares in the
    relative error. a, b >= 0: a part that comes out negative is set to 0 and the other refitted.
    Returns (a, b). Fails on a garbled spectrum (length, order, non-finite, negative) and on an
    all-zero one (there is nothing to fit: a caller that can meet a silent source says so itself,
    as the noise runs do for a device that does not reach a held node)."""
    f = _finite_1d(f, "frequencies", 2)
    s = _finite_1d(s, "spectrum", 2)
    if f.shape != s.shape:
        raise ValueError("frequencies and spectrum differ in length")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(s < 0):
        raise ValueError("spectrum: negative density")
    if not np.any(s > 0):
        raise ValueError("spectrum: all zero, nothing to fit")
    w = 1.0 / np.maximum(s, s.max() * 1e-30)
    A = np.column_stack((np.ones_like(f), 1.0 / f)) * w[:, None]
    (a, b), *_ = np.linalg.lstsq(A, s * w, rcond=None)
    if a < 0 or b < 0:
        # one part only: the other is refitted alone
        a1 = float(np.sum(s * w * w) / np.sum(w * w))
        b1 = float(np.sum(s / f * w * w) / np.sum((w / f) ** 2))
        r_a = np.sum(((a1 - s) * w) ** 2)
        r_b = np.sum(((b1 / f - s) * w) ** 2)
        return (a1, 0.0) if r_a <= r_b else (0.0, b1)
    return float(a), float(b)


def period_noise(period, h_grid, white, flicker):
    """White period variance and flicker coefficient of the ring (module docstring).

    ``h_grid``: {node: h_j on a uniform phase grid of G points over one period (s/C)};
    ``white``, ``flicker``: {device: {node: one-sided density on the same grid}}: a_dj (A^2/Hz)
    and b_dj (A^2, S = b / f). Returns (sigma_T^2 in s^2, k_u in s^2, {device: (white part of
    sigma_T^2, flicker part of k_u)})."""
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period!r} is not positive")
    if not h_grid:
        raise ValueError("no node sensitivities")
    g = None
    for node, h in h_grid.items():
        h = _finite_1d(h, f"h of {node}", 4)
        if g is None:
            g = h.size
        elif h.size != g:
            raise ValueError("sensitivities on different grids")
    dt = period / g
    parts = {}
    for dev in set(white) | set(flicker):
        sw = np.zeros(g)
        sf = np.zeros(g)
        for dens, acc in ((white.get(dev, {}), sw), (flicker.get(dev, {}), sf)):
            for node, d in dens.items():
                if node not in h_grid:
                    raise ValueError(f"{dev}: node {node} has no sensitivity")
                d = _finite_1d(d, f"density of {dev} at {node}", g)
                if d.size != g or np.any(d < 0):
                    raise ValueError(f"density of {dev} at {node}: wrong grid or negative")
                acc += np.asarray(h_grid[node], dtype=float) * np.sqrt(d)
        parts[dev] = (0.5 * float(np.sum(sw ** 2)) * dt, 0.5 * (float(np.sum(sf)) * dt) ** 2)
    if not parts:
        raise ValueError("no noise densities")
    return (sum(p[0] for p in parts.values()), sum(p[1] for p in parts.values()), parts)


def charge_noise_per_cycle(states, f_ref):
    """Charge noise that a source delivers into the loop capacitor in one reference cycle.

    ``states``: [(duration in s, a, b)], the source's short-circuit current density
    S(f) = a + b / f (one-sided, A^2/Hz) in each state of the cycle (e.g. pump idle, pump's UP
    and DN both on), durations summing to at most 1 / f_ref. Returns (sigma_q^2 in C^2, k_q in C^2
    per cycle: the per-cycle charge sequence's flicker density, f_ref k_q / |f| in C^2 per unit
    of normalised frequency): white: sum tau a / 2; flicker: a slow current with two-sided
    density b / (2 |f|) delivers tau of it, (sum tau sqrt(b))^2 / 2."""
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise ValueError("f_ref must be positive")
    if not states:
        raise ValueError("no states")
    total = 0.0
    var = 0.0
    amp = 0.0
    for tau, a, b in states:
        for name, x in (("duration", tau), ("a", a), ("b", b)):
            if not (math.isfinite(x) and x >= 0):
                raise ValueError(f"state {name} {x!r} is not a finite number >= 0")
        total += tau
        var += tau * a / 2
        amp += tau * math.sqrt(b)
    if total > 1 / f_ref * (1 + 1e-9):
        raise ValueError("states last longer than a reference cycle")
    return var, amp ** 2 / 2
