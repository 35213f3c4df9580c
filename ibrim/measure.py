"""Lock, spur and power figures of the DLL from simulated waveforms.

Units: seconds, hertz, volts, amperes, watts unless a name says otherwise
(``_ps`` = picoseconds, ``_dbc`` = dB relative to the carrier).
"""
import numpy as np


def _edges(t_edges, what):
    t = np.asarray(t_edges, dtype=float)
    if t.ndim != 1:
        raise ValueError(f"{what} edge times must be a 1-D array")
    if t.size == 0:
        raise ValueError(f"no {what} rising edge")
    if not np.all(np.isfinite(t)):
        raise ValueError(f"{what} edge times contain non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{what} edge times are not strictly increasing")
    return t


def _wave(t, v, what):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"{what}: t and values must be 1-D, equal length, "
                         f">= 2 samples; got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{what}: non-finite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{what}: time decreases")
    return t, v


def _window(t, t_start, t_stop, what):
    if not t_stop > t_start:
        raise ValueError(f"{what}: empty window [{t_start}, {t_stop}] s")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"{what}: window [{t_start}, {t_stop}] s is outside "
                         f"the data [{t[0]}, {t[-1]}] s")


def realignment_errors(t_ref, t_div, period):
    """Per-cycle realignment error of the replaced edge.

    ``t_ref``, ``t_div``: rising-crossing times (s) of REF and DIV, e.g. from
    ``wave.crossings``.  Each DIV edge is paired with the REF edge within
    +-period/2 of it; DIV edges with no REF edge in reach (e.g. before the
    first REF edge) are dropped.  Error = t_div - t_ref, in seconds,
    positive when DIV is late.

    Returns ``(t_ref_edge, error_s)``.  Raises ValueError if an input is
    empty, nothing pairs, a DIV edge has two REF edges in reach, or two DIV
    edges pair with the same REF edge.
    """
    t_ref = _edges(t_ref, "REF")
    t_div = _edges(t_div, "DIV")
    if not period > 0:
        raise ValueError(f"period must be > 0 s, got {period}")
    half = period / 2
    lo = np.searchsorted(t_ref, t_div - half, side="left")
    hi = np.searchsorted(t_ref, t_div + half, side="right")
    count = hi - lo
    if np.any(count > 1):
        td = t_div[np.argmax(count > 1)]
        raise ValueError(f"ambiguous pairing: DIV edge at {td:.6e} s has "
                         f"more than one REF edge within +-period/2")
    paired = count == 1
    if not paired.any():
        raise ValueError("no DIV edge paired with a REF edge within "
                         "+-period/2")
    ref = t_ref[lo[paired]]
    dup = np.flatnonzero(np.diff(ref) == 0)
    if dup.size:
        raise ValueError(f"ambiguous pairing: two DIV edges pair with the "
                         f"REF edge at {ref[dup[0]]:.6e} s")
    return ref, t_div[paired] - ref


def realignment_displacements(t_clk, t_ref, ratio, latency, strict=True,
                              check_latency=True):
    """Per-cycle realignment error at the output clock (the mux's displacement).

    ``t_clk``: rising-crossing times (s) of the output clock (CLKOUT, or the
    ring's OUT); ``t_ref``: rising-crossing times (s) of REF; ``ratio``: N,
    the output periods in one reference period; ``latency`` (s): the delay
    from a REF edge to the output edge that it makes (the mux, the ring's
    stages and the buffers; ``start_latency`` gives it from a parked start).

    The replaced edge of a reference cycle is the output rising edge nearest
    to its REF edge plus ``latency``: the reference edge replaces the ring's
    own edge, so the output edge it makes always comes ``latency`` after it,
    whatever the error.  Its error is the period that ends with it, minus the
    mean of the N - 1 free-running periods before it (those that end with
    the N - 1 edges ahead of it): positive when the reference edge came later
    than the ring's own would have.

    REF edges whose replaced edge would lie past the last output edge are
    dropped (the end of a record).  Between the replaced edges of any two
    consecutive REF edges there must be exactly N output periods (the select
    counter counts N).  With ``strict`` a cycle that breaks this (a missing
    or extra edge) raises ValueError; without it, such cycles give no error
    and their REF edges are returned in ``broken``.  Empty or unordered
    inputs, a ratio below 2, a negative latency, or no cycle left to measure
    raise ValueError.  A cycle whose replaced edge has fewer than N output
    edges before it (the start) gives no error.  The latency's choice is
    checked (``_check_replaced_edge``): the same measure read at the output
    edges just before and just after the replaced ones must come out smaller,
    so a latency one output period off raises ValueError instead of reading a
    small error.  ``check_latency=False`` leaves that check out: for records
    whose REF edges are placed at offsets of their own, cycle by cycle, out to
    the capture range's limits (the capture runs), where the memory in the
    first free period after a replaced edge can exceed its displacement.

    Returns ``(t_ref_edge, error_s)``, or with ``strict=False``
    ``(t_ref_edge, error_s, broken)``.
    """
    t_clk = _edges(t_clk, "output clock")
    t_ref = _edges(t_ref, "REF")
    if int(ratio) != ratio or ratio < 2:
        raise ValueError(f"ratio must be an integer >= 2, got {ratio}")
    if not latency >= 0:
        raise ValueError(f"latency must be >= 0 s, got {latency}")
    n = int(ratio)
    inside = t_ref + latency <= t_clk[-1]
    t_ref = t_ref[inside]
    if t_ref.size == 0:
        raise ValueError("no REF edge has an output edge after it")
    j = np.argmin(np.abs(t_clk[:, None] - (t_ref + latency)[None, :]), axis=0)
    bad = np.flatnonzero(np.diff(j) != n) + 1
    if strict and bad.size:
        k = bad[0]
        raise ValueError(
            f"{j[k] - j[k - 1]} output periods between the replaced edges "
            f"after the REF edges at {t_ref[k - 1]:.6e} s and "
            f"{t_ref[k]:.6e} s, expected N = {n} (a missing or extra edge)")
    broken = t_ref[bad]
    keep = j >= n
    keep[bad] = False
    if not keep.any():
        raise ValueError(f"no reference cycle with {n} output edges ahead of "
                         "its replaced edge")
    if check_latency:
        _check_replaced_edge(t_clk, j, keep, n, latency)
    t_ref, j = t_ref[keep], j[keep]
    err = _displacement(t_clk, j, n)
    if strict:
        return t_ref, err
    return t_ref, err, broken


def _displacement(t_clk, j, n):
    """The period that ends with edge j, minus the mean of the N - 1 periods before it."""
    return (t_clk[j] - t_clk[j - 1]) - (t_clk[j - 1] - t_clk[j - n]) / (n - 1)


DISPLACEMENT_FLOOR = 10e-15   # s rms: below it the replaced edges do not stand out from the
                              # edges next to them (crossings are read to ~fs, the benches'
                              # records carry 10 ps rms or more)


def _check_replaced_edge(t_clk, j, keep, n, latency):
    """The latency's choice of the replaced edges ``t_clk[j]`` checked: read at the output edge
    just before or just after each replaced edge instead, the same measure (``_displacement``)
    must come out smaller, rms over the cycles where both readings lie in whole cycles (``keep``:
    the cycle holds its N periods and N edges before its replaced edge; the edge after needs the
    next cycle whole too or the record's free-running end, the edge before the cycle before).
    At the replaced edge the measure is the displacement d; one edge later or earlier the
    displaced period is among the N - 1 free ones and, with d alike from cycle to cycle, it reads
    about -d / (N - 1), so a latency one output period off would read a small error; here it raises
    ValueError, as it does when either neighbour reads as much or more for another reason, when
    the picked edges read no more than DISPLACEMENT_FLOOR (no displacement to tell the replaced
    edge by) or when no cycle has a neighbour to compare with."""
    last = j.size - 1
    nxt = np.zeros(j.size, dtype=bool)            # the next cycle whole, or the record's end
    nxt[:-1] = keep[1:]
    nxt[last] = True
    prv = np.zeros(j.size, dtype=bool)
    prv[1:] = keep[:-1]
    checked = False
    for step, where, ok in ((-1, "before", keep & prv & (j - 1 - n >= 0)),
                            (1, "after", keep & nxt & (j + 1 < t_clk.size))):
        if not ok.any():
            continue
        checked = True
        rms_at = float(np.sqrt(np.mean(_displacement(t_clk, j[ok], n) ** 2)))
        rms_nb = float(np.sqrt(np.mean(_displacement(t_clk, j[ok] + step, n) ** 2)))
        if not (rms_nb < rms_at and rms_at > DISPLACEMENT_FLOOR):
            raise ValueError(
                f"the latency {latency:.6e} s does not pick the replaced edges: the output "
                f"edges one {where} them read {rms_nb * 1e12:.3f} ps rms of displacement, "
                f"the picked ones {rms_at * 1e12:.3f} ps (a latency one output period off, "
                f"or no displacement to tell the replaced edge by)")
    if not checked:
        raise ValueError("no output edge next to a replaced edge in whole cycles: the "
                         "latency's choice of the replaced edges can't be checked")


def start_latency(t_clk, t_ref):
    """REF-to-output latency (s) of a parked start: the first output rising edge
    minus the first REF rising edge, which launches the parked ring.  Raises
    ValueError if an output edge comes before the first REF edge (the ring was
    not parked) or there is no output edge after it."""
    t_clk = _edges(t_clk, "output clock")
    t_ref = _edges(t_ref, "REF")
    if t_clk[0] <= t_ref[0]:
        raise ValueError(f"output edge at {t_clk[0]:.6e} s before the first REF "
                         f"edge at {t_ref[0]:.6e} s: the ring was not parked")
    return float(t_clk[0] - t_ref[0])


def lock_figures(errors_s, last=10):
    """Lock figures over the last ``last`` realignment errors (s).

    Returns ``{'lock_error_ps': max |error|, 'lock_spread_ps': max - min}``,
    both in picoseconds.  Raises ValueError if there are fewer than ``last``
    errors or an error is not finite.
    """
    e = np.asarray(errors_s, dtype=float).ravel()
    if last < 1:
        raise ValueError(f"last must be >= 1, got {last}")
    if e.size < last:
        raise ValueError(f"fewer than {last} errors ({e.size}) for the "
                         "lock figures")
    e = e[-last:]
    if not np.all(np.isfinite(e)):
        raise ValueError("non-finite realignment error")
    return {"lock_error_ps": float(np.max(np.abs(e)) * 1e12),
            "lock_spread_ps": float((e.max() - e.min()) * 1e12)}


SIDEBAND_FLOOR = 1e-10        # sideband over carrier (-200 dBc), and carrier over the record's
                              # amplitude: below it a level is the DFT's rounding residue (~1e-15),
                              # not a line


def spur_levels(t, v, f0, f_ref, t_start, t_stop, samples_per_period=1024,
                tol=1e-6):
    """Carrier and reference sidebands of the output clock ``v(t)``.

    The record [t_start, t_stop] (s) must hold an integer number of reference
    periods (within ``tol`` of a period) and ``f0`` (Hz) must be an integer
    multiple (>= 2) of ``f_ref`` (Hz); ValueError otherwise.  ``v`` is
    resampled uniformly at ``samples_per_period`` (>= 8) samples per output
    period by linear interpolation, its mean removed, and its DFT taken.
    For such a coherent record f0 and f0 +- f_ref fall exactly on DFT bins
    and the rectangular window (no window) leaks nothing into them, so no
    other window is applied.

    Resampling aliases the clock's harmonics k*f0 +- f_ref (k near
    ``samples_per_period``) onto the sidebands, and for a square clock the
    PM sidebands of harmonic k do not shrink with k until the edge rate
    limits them.  Hence the default of 1024: on a 1 GHz square clock with
    PM sidebands at -40.0 dBc and 10-90 % edges of about 7 ps, 64 samples
    per period read -34.4 dBc, 256 read -39.99 dBc.

    Returns ``{'carrier': peak amplitude at f0 (units of v),
    'lower_dbc': level at f0 - f_ref, 'upper_dbc': level at f0 + f_ref}``,
    sideband levels in dB relative to the carrier (20 log10 of the ratio).
    A carrier that is not finite or at most SIDEBAND_FLOOR of the record's
    largest |v - mean| (zero, or a rounding residue), and a sideband that is
    not finite or at most SIDEBAND_FLOOR of the carrier (a zero would read
    -inf dBc and pass a spur bound), raise ValueError.
    """
    t, v = _wave(t, v, "spur")
    if not (f_ref > 0 and f0 > 0):
        raise ValueError(f"f0 and f_ref must be > 0 Hz, got {f0}, {f_ref}")
    if samples_per_period < 8:
        raise ValueError(f"samples_per_period must be >= 8, got "
                         f"{samples_per_period}")
    _window(t, t_start, t_stop, "spur")
    n_ref = (t_stop - t_start) * f_ref
    if abs(n_ref - round(n_ref)) > tol or round(n_ref) < 1:
        raise ValueError(f"spur window holds {n_ref:.9g} reference periods, "
                         "not an integer number")
    mult = f0 / f_ref
    if abs(mult - round(mult)) > tol or round(mult) < 2:
        raise ValueError(f"f0/f_ref = {mult:.9g} is not an integer >= 2")
    n_ref, mult = round(n_ref), round(mult)
    n = n_ref * mult * int(samples_per_period)
    tu = t_start + np.arange(n) * ((t_stop - t_start) / n)
    x = np.interp(tu, t, v)
    x -= x.mean()
    spec = np.fft.rfft(x)
    amp = 2 * np.abs(spec[[n_ref * mult, n_ref * (mult - 1),
                           n_ref * (mult + 1)]]) / n
    if not (np.all(np.isfinite(amp)) and amp[0] > SIDEBAND_FLOOR * np.max(np.abs(x))):
        raise ValueError(f"no finite carrier at f0 = {f0} Hz (amplitude {amp[0]!r}: zero, a "
                         "rounding residue of the record or not finite)")
    rel = amp[1:] / amp[0]
    if not np.all(rel > SIDEBAND_FLOOR):
        raise ValueError(f"spur: a sideband at f0 -+ f_ref of {rel.min():.3g} of the carrier, "
                         f"at or below the method's floor {SIDEBAND_FLOOR:g} (no sideband to "
                         "read: a zero or a numerical residue, no level in dBc)")
    lower, upper = 20 * np.log10(rel)
    return {"carrier": float(amp[0]), "lower_dbc": float(lower),
            "upper_dbc": float(upper)}


def spur_dbc(t, v, f0, f_ref, t_start, t_stop, samples_per_period=1024):
    """The larger reference sideband (f0 - f_ref or f0 + f_ref) in dBc.

    See ``spur_levels`` for the arguments, checks and method.
    """
    s = spur_levels(t, v, f0, f_ref, t_start, t_stop, samples_per_period)
    return max(s["lower_dbc"], s["upper_dbc"])


def mean_power_w(t, i_supply, vdd, t_start, t_stop):
    """Mean power (W) delivered by the supply over [t_start, t_stop] (s).

    ``i_supply`` (A) is ngspice's source current, positive into the source's
    + terminal, so a supply delivering power has negative current; the power
    is -i * vdd (``vdd`` in V), averaged in time by trapezoidal integration
    of the linearly interpolated waveform, window ends included.  Raises
    ValueError on an empty window or one outside the data, and on a mean
    power that is not a finite number above zero (the supply takes power in,
    or delivers none: a swapped sign or a dead supply, never a figure).
    """
    t, i = _wave(t, i_supply, "power")
    _window(t, t_start, t_stop, "power")
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    ii = np.concatenate(([np.interp(t_start, t, i)], i[inside],
                         [np.interp(t_stop, t, i)]))
    p = -ii * vdd
    energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tt))
    mean = float(energy / (t_stop - t_start))
    if not (np.isfinite(mean) and mean > 0):
        raise ValueError(f"power: mean power {mean!r} W over [{t_start}, {t_stop}] s is not a "
                         "finite number above 0 (the supply must deliver power)")
    return mean


def one_pole_fit(errors_s, intervals_s):
    """Fit of the one-pole recursion to a sequence of realignment errors (the step fit).

    ``errors_s``: realignment errors e_0 .. e_M (s) of consecutive reference cycles;
    ``intervals_s``: the reference intervals r_0 .. r_M (s) that end with the same cycles' REF
    edges (r_k = t_REF,k - t_REF,k-1). A one-pole loop obeys

        e_{k+1} = a e_k + b + (r_{k+1} - r_k),     a = 1 - beta,

    (the reference's own step enters through its interval: a REF edge that comes Delta late
    adds Delta to its cycle's error and takes it from the next one). The fit is least squares
    of y_k = e_{k+1} - (r_{k+1} - r_k) on e_k, k = 0 .. M - 1, with a constant b.

    The settling time constant is tau = -1 / ln|a| reference cycles: for 0 < a < 1 the error
    settles monotonically, for -1 < a < 0 (beta > 1) it rings, alternating in sign, inside an
    envelope |a|^k (the model's own form for 1 < beta < 2).

    Returns ``{'a': a, 'b_s': b, 'tau_cycles': -1 / ln|a|, 'rms_s': the fit's rms residual}``.
    Raises ValueError on inputs of unequal length, fewer than 4 errors, non-finite values, e_k
    that do not vary (nothing to fit), or a fitted |a| >= 1 (no settling) or below 1e-6 (no time
    constant to give).
    """
    e = np.asarray(errors_s, dtype=float)
    r = np.asarray(intervals_s, dtype=float)
    if e.ndim != 1 or r.shape != e.shape:
        raise ValueError(f"step fit: errors and intervals must be 1-D of equal length, got "
                         f"{e.shape} and {r.shape}")
    if e.size < 4:
        raise ValueError(f"step fit: {e.size} errors, at least 4 needed")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(r))):
        raise ValueError("step fit: non-finite error or interval")
    x = e[:-1]
    y = e[1:] - np.diff(r)
    if np.ptp(x) <= 1e-15:
        raise ValueError("step fit: the errors do not move (no step to fit)")
    design = np.vstack([x, np.ones_like(x)]).T
    (a, b), *_ = np.linalg.lstsq(design, y, rcond=None)
    if not 1e-6 <= abs(a) < 1:
        raise ValueError(f"step fit: a = {a:.4f}, not a one-pole settling (1e-6 <= |a| < 1)")
    res = y - (a * x + b)
    return {"a": float(a), "b_s": float(b), "tau_cycles": float(-1 / np.log(abs(a))),
            "rms_s": float(np.sqrt(np.mean(res ** 2)))}


def step_window(k_step, tau_model):
    """The cycles that step_error_pct compares: indices k_step .. k_step + M, with
    M = ceil(3 tau_model) (tau_model in reference cycles), so that the window reaches at least
    three of the model's settling time constants past the step's cycle (a tolerance of 1e-9
    cycle keeps an exact 3 tau from rounding up). Returns (first, last) inclusive.
    Raises ValueError on a k_step below 1 (there must be a cycle before the step) or a
    tau_model that is not positive and finite."""
    if int(k_step) != k_step or k_step < 1:
        raise ValueError(f"step index {k_step!r}: an integer >= 1 (the cycle before it is the "
                         "reference)")
    if not (isinstance(tau_model, (int, float, np.integer, np.floating)) and np.isfinite(tau_model)
            and tau_model > 0):
        raise ValueError(f"tau_model = {tau_model!r} is not a positive finite time constant")
    m = int(np.ceil(3 * tau_model - 1e-9))
    return int(k_step), int(k_step) + max(m, 1)


SETTLING_FROM = 2            # the settling part starts this many cycles after the step's


def _step_inputs(e_transistor, e_model, k_step, tau_model):
    et = np.asarray(e_transistor, dtype=float)
    em = np.asarray(e_model, dtype=float)
    if et.ndim != 1 or em.shape != et.shape:
        raise ValueError(f"step error: transistor and model errors must be 1-D of equal length, "
                         f"got {et.shape} and {em.shape}")
    first, last = step_window(k_step, tau_model)
    if last >= et.size:
        raise ValueError(f"step error: {et.size} cycles, the window needs cycles {first - 1} .. "
                         f"{last} (tau_model {tau_model:.3f} cycles)")
    if last < first + SETTLING_FROM:
        raise ValueError(f"step error: a window of {last - first + 1} cycles holds no settling "
                         f"part (cycles from k + {SETTLING_FROM} on)")
    if not (np.all(np.isfinite(et)) and np.all(np.isfinite(em))):
        raise ValueError("step error: a non-finite realignment error")
    return et[first:last + 1] - et[first - 1], em[first:last + 1] - em[first - 1]


def _pct(dt, dm, what):
    rms_m = float(np.sqrt(np.mean(dm ** 2)))
    if not rms_m > 1e-15:
        raise ValueError(f"step error: the model's {what} does not move (no step)")
    return float(100 * np.sqrt(np.mean((dt - dm) ** 2)) / rms_m)


def step_error_parts(e_transistor, e_model, k_step, tau_model):
    """The agreement of the transistor loop with the model on one phase step of the reference,
    in its two parts (the block list's step_error_pct).

    ``e_transistor``, ``e_model``: realignment errors (s) of the same consecutive reference
    cycles (the same REF intervals), one a cycle; ``k_step``: the index k of the step's cycle
    (the first cycle whose REF edge is displaced); ``tau_model``: the model's settling time
    constant in reference cycles. Each response is taken less its own value in the cycle before
    the step (index k - 1), over the cycles k .. k + ceil(3 tau_model) (``step_window``). Returns
    {'whole': ..., 'settling': ...}, each 100 x rms(d_t - d_m) / rms(d_m) over its cycles, d_t
    and d_m the two responses so taken: 'whole' over every cycle of the window (it sees the sign
    of a pole, an added mode and the step's own cycle), 'settling' over the same cycles from
    k + 2 on (SETTLING_FROM), where the loop's gain sets the response and not the realignment of
    the step's cycle and its echo in the next.

    Raises ValueError on arrays that are not 1-D, of unequal length, too short for the window,
    a window with no settling part, a non-finite value, and on a model response (whole or
    settling) that does not move.
    """
    dt, dm = _step_inputs(e_transistor, e_model, k_step, tau_model)
    return {"whole": _pct(dt, dm, "response"),
            "settling": _pct(dt[SETTLING_FROM:], dm[SETTLING_FROM:], "settling")}


def step_error_pct(e_transistor, e_model, k_step, tau_model):
    """The whole-response part of step_error_parts (every cycle of the window)."""
    return step_error_parts(e_transistor, e_model, k_step, tau_model)["whole"]


def larger_step_error(*pcts):
    """step_error_pct of the row: the largest of the steps' parts (the whole response and the
    settling of the 150 ps late and the 150 ps early step: four figures). Two figures or more,
    each finite and >= 0 (ValueError otherwise)."""
    if len(pcts) < 2:
        raise ValueError(f"step error: {len(pcts)} figure(s), two or more expected")
    for k, v in enumerate(pcts):
        if isinstance(v, bool) or not (isinstance(v, (int, float, np.integer, np.floating))
                                       and np.isfinite(v) and v >= 0):
            raise ValueError(f"step error, figure {k + 1} = {v!r}: not a finite figure >= 0")
    return float(max(pcts))
