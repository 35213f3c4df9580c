"""The output buffer's enable, read from waveforms: pulse widths, runts, the cycles from an
enable edge to the output's first and last pulse, and the gate node's settling.

Every function takes sampled waveforms (time in s, volts) and raises ValueError on an input that
it can't read (empty, unequal lengths, unordered time, non-finite values, a record that starts or
ends inside an edge, an enable edge with no output reaction to pair with); none returns a figure
for such an input.
"""
import numpy as np

from ibrim import wave


def _check(t, v, what):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"{what}: time and value must be 1-D of equal length")
    if t.size < 2:
        raise ValueError(f"{what}: fewer than 2 time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{what}: non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{what}: time decreases")
    return t, v


def pulses(t, v, vdd):
    """Widths (s) of the whole high and low pulses of a clock at vdd / 2: a high pulse runs from
    a rising crossing to the next falling one, a low pulse from a falling crossing to the next
    rising one; the parts before the first crossing and after the last are not pulses. Returns
    (high_widths, low_widths), each an array (possibly empty)."""
    t, v = _check(t, v, "pulses")
    if not vdd > 0:
        raise ValueError(f"pulses: vdd must be > 0, got {vdd}")
    up = wave.crossings(t, v, vdd / 2, "rise")
    dn = wave.crossings(t, v, vdd / 2, "fall")
    edges = sorted([(x, 1) for x in up] + [(x, 0) for x in dn])
    highs, lows = [], []
    for (ta, ka), (tb, kb) in zip(edges, edges[1:]):
        if ka == kb:
            raise ValueError(f"pulses: two {'rising' if ka else 'falling'} crossings in a row "
                             f"at {ta:.6e} and {tb:.6e} s")
        (highs if ka else lows).append(tb - ta)
    return np.array(highs), np.array(lows)


def runts(t, v, vdd, lo=0.2, hi=0.8):
    """Count of runts: excursions from below lo * vdd that cross it and turn back below it
    without reaching hi * vdd, and from above hi * vdd that cross it and turn back above it
    without reaching lo * vdd. The record must start and end outside (lo, hi) * vdd (a record
    that starts or ends inside an edge can't be read). Returns (count, times of the runts' starts)."""
    t, v = _check(t, v, "runts")
    if not (vdd > 0 and 0 < lo < hi < 1):
        raise ValueError(f"runts: need vdd > 0 and 0 < lo < hi < 1, got {vdd}, {lo}, {hi}")
    vl, vh = lo * vdd, hi * vdd
    if vl < v[0] < vh:
        raise ValueError(f"runts: the record starts inside an edge ({v[0]:.4f} V)")
    if vl < v[-1] < vh:
        raise ValueError(f"runts: the record ends inside an edge ({v[-1]:.4f} V)")
    state = "low" if v[0] <= vl else "high"
    out = False          # inside an excursion from the state's level
    start = 0.0
    found = []
    for x, y in zip(t, v):
        if state == "low":
            if y >= vh:
                state, out = "high", False
            elif y > vl and not out:
                out, start = True, x
            elif y <= vl and out:
                out = False
                found.append(start)
        else:
            if y <= vl:
                state, out = "low", False
            elif y < vh and not out:
                out, start = True, x
            elif y >= vh and out:
                out = False
                found.append(start)
    return len(found), np.array(found)


def edge_cycles(t_in_rise, t_en, t_out_rise):
    """Ring cycles from each enable edge to the output's first or last pulse, counted in IN
    rising edges (each makes one output pulse, a buffer delay later; the delay must be under an
    IN period). ``t_en`` is a list of (time, rising) enable edges in order. For a rising edge the
    count is the IN rising edges after it up to the output's first rising edge after it (the
    ring cycle whose pulse is the output's first); for a falling edge, those up to the output's
    last rising edge before the next enable edge or the record's end (the cycle whose pulse is
    the last), 0 when no output pulse starts after it. A rising edge with no output rising edge
    before the next enable edge raises ValueError. Returns (on_counts, off_counts) as integer
    arrays."""
    t_in_rise = np.sort(np.asarray(t_in_rise, dtype=float))
    t_out_rise = np.sort(np.asarray(t_out_rise, dtype=float))
    if t_in_rise.size == 0:
        raise ValueError("edge_cycles: no IN rising edge")
    if len(t_en) == 0:
        raise ValueError("edge_cycles: no enable edge")
    times = [float(x) for x, _ in t_en]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("edge_cycles: enable edges not in order")
    on, off = [], []
    for k, (tc, rising) in enumerate(t_en):
        tn = times[k + 1] if k + 1 < len(times) else np.inf
        r = t_out_rise[(t_out_rise > tc) & (t_out_rise < tn)]
        if rising:
            if r.size == 0:
                raise ValueError(f"edge_cycles: no output rising edge after the enable's rising "
                                 f"edge at {tc:.6e} s")
            on.append(int(np.count_nonzero((t_in_rise > tc) & (t_in_rise <= r[0]))))
        else:
            off.append(0 if r.size == 0 else
                       int(np.count_nonzero((t_in_rise > tc) & (t_in_rise <= r[-1]))))
    return np.array(on, dtype=int), np.array(off, dtype=int)


def settle_times(t, v_gate, vdd, t_in_fall, t_in_rise, tol=0.1):
    """For each change of the gate node (a crossing of vdd / 2), the time from the IN falling
    edge before it to the gate's arrival within tol * vdd of its new rail, and the time from
    that arrival to IN's next rising edge (the margin). A change with no IN falling edge before
    it, or one that does not reach its rail before the record ends, raises ValueError. Returns
    (settle, margin) as arrays (empty when the gate never changes)."""
    t, v = _check(t, v_gate, "settle_times")
    t_in_fall = np.sort(np.asarray(t_in_fall, dtype=float))
    t_in_rise = np.sort(np.asarray(t_in_rise, dtype=float))
    settle, margin = [], []
    for rising in (True, False):
        for tc in wave.crossings(t, v, vdd / 2, "rise" if rising else "fall"):
            after = t >= tc
            near = (v >= (1 - tol) * vdd) if rising else (v <= tol * vdd)
            idx = np.flatnonzero(after & near)
            if idx.size == 0:
                raise ValueError(f"settle_times: the gate's change at {tc:.6e} s does not "
                                 f"settle before the record ends")
            ts = t[idx[0]]
            before = t_in_fall[t_in_fall <= tc]
            if before.size == 0:
                raise ValueError(f"settle_times: no IN falling edge before the gate's change "
                                 f"at {tc:.6e} s")
            nxt = t_in_rise[t_in_rise > before[-1]]
            if nxt.size == 0:
                raise ValueError(f"settle_times: no IN rising edge after {before[-1]:.6e} s")
            settle.append(ts - before[-1])
            margin.append(nxt[0] - ts)
    return np.array(settle), np.array(margin)
