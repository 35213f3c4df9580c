#!/usr/bin/env python3
"""Post script of benches/outbuf.sp: the output buffer's enable figures from its waveforms.

A runt, as this script counts it on OUT (CLKOUT), with lo = 10 % and hi = 90 % of VDD:
  - a partial pulse: an excursion of OUT from its rail that crosses lo (from the low rail) or hi
    (from the high rail) and turns back to the same rail without crossing the other level, so
    that it does not cross both lo and hi as a whole pulse does; its peak is its largest
    distance from the rail it left (OUT's highest value for one from the low rail, VDD less its
    lowest for one from the high rail);
  - a whole pulse that is too short: a high (low) pulse that runs between whole edges (from the
    low rail through lo and hi to the high rail, and back) whose width at VDD / 2 is less than
    RUNT_FRACTION (0.9) of IN's median high (low) time at VDD / 2 in the same copy.
  The parts of the record before OUT's first whole edge and after its last are not pulses; the
  record must start on a rail (at or below lo, or at or above hi), and an edge that the record's
  end cuts (OUT off a rail at the last sample) is left out.
  The fraction: a clock that loses a tenth of its high or low time at one pulse is a runt for a
  clock spine; the ring's own park cut its last pulse by about 5 % in the loop, and the buffer's
  whole pulses come within 5 % of IN's (its duty cycle and its first pulse after an enabling
  edge at 1.4 GHz), so 0.9 passes what a clean gate makes and catches a pulse cut by more than a
  tenth.

Reads gate.txt (ngspice wrdata of, in order, v(in1) v(out1) v(ck1) v(xg1.gb) v(in14) v(out14)
v(ck14) v(xg14.gb) v(outph) v(outpl) v(inea) v(outea) v(ena) v(ineb) v(outeb) v(enb) v(inra)
v(outra) v(ckra) v(inrb) v(outrb) v(ckrb)) in $SIGNOFF_DIR and prints, one `name = number` a
line, for each sweep:
  <p>runt_count         runts on OUT (above), all copies of the sweep
  <p>partial_peak_mv    the largest peak of a partial pulse, 0 when there is none
  <p>min_pulse_pct      the least whole pulse width, in % of IN's median width of the same level
  <p>min_high_ps, _low_ps  the shortest whole high and low pulse on OUT at VDD / 2
with the prefixes gate1g_ (Xg1, CKEN stepped at 1 GHz) and gate1g4_ (Xg14, at 1.4 GHz), which
also give
  on_cycles_min, _max   the ring cycle (IN rising edges counted from a CKEN rising edge) whose
                        pulse is OUT's first (ibrim.gate.edge_cycles)
  off_cycles_min, _max  the ring cycle, counted from a CKEN falling edge, whose pulse is OUT's
                        last (0: no pulse starts after the edge)
  settle_ps             longest time from IN's falling edge to the gate node gb within 10 % of
                        VDD of its new level
  settle_margin_ps      least time from that to IN's next rising edge
en1g_ (Xea and Xeb, EN's fall and rise swept with CKEN high), which also gives
  pulses_lost           IN rising edges (from 2 ns on, up to one period before the record's
                        end) with no OUT rising edge within 0.8 of a period after them
  en_falls, en_rises    EN's edges swept, and phases_max_gap_pct, the largest gap (% of the
                        period) between the phases of EN's falls in IN's period
and rst1g_ (Xra and Xrb, CKEN falling with EN, rising 1 ns after EN rises), which also gives
on_cycles and off_cycles as above. Then runt_count, partial_peak_mv and min_pulse_pct over the four
sweeps, and gate_off_high_mv and gate_off_low_mv (the highest OUT of Xph, EN and CKEN low with IN
parked high, and of Xpl, EN low with IN parked low and CKEN toggling). The cycle counts stop at
the first enable edge less than six IN periods before the record's end (OUT's first or last pulse
after it might fall beyond the record). Table lines (starting with '*') give the half periods,
the counts of edges and the runts' times. Any missing or garbled input stops it with a non-zero
exit and no figure.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from ibrim import gate, wave  # noqa: E402

NAMES = ["in1", "out1", "ck1", "gb1", "in14", "out14", "ck14", "gb14", "outph", "outpl",
         "inea", "outea", "ena", "ineb", "outeb", "enb", "inra", "outra", "ckra", "inrb",
         "outrb", "ckrb"]
RUNT_FRACTION = 0.9
LO, HI = 0.1, 0.9


# the waveform checks of the gate measurement (1-D, equal length, finite, time not decreasing)
_check = gate._check


def scan_pulses(t, v, vdd, lo=LO, hi=HI):
    """OUT's whole edges and partial pulses. A whole edge runs from a sample at or below
    lo * vdd to one at or above hi * vdd (rising) or back (falling) with no sample on a rail in
    between; its time is its VDD / 2 crossing (the last one in its direction inside the edge).
    A partial pulse leaves a rail and returns to the same rail. Returns (edges, partials):
    edges a list of (time, rising), partials a list of (start time, peak in V from the rail
    left, rising). Raises ValueError on a garbled record or one that starts or ends off a rail."""
    t, v = _check(t, v, "scan_pulses")
    if not (vdd > 0 and 0 < lo < 0.5 < hi < 1):
        raise ValueError(f"scan_pulses: need vdd > 0 and 0 < lo < 0.5 < hi < 1, got {vdd}, "
                         f"{lo}, {hi}")
    rail = np.where(v <= lo * vdd, -1, np.where(v >= hi * vdd, 1, 0))
    if rail[0] == 0 or rail[-1] == 0:
        raise ValueError(f"scan_pulses: the record starts or ends off a rail "
                         f"({v[0]:.4f} V, {v[-1]:.4f} V)")
    on = np.flatnonzero(rail != 0)
    gaps = np.flatnonzero(np.diff(on) > 1)
    edges, partials = [], []
    # a change of rail between two consecutive rail samples is an edge too (a step in one sample)
    steps = np.flatnonzero((np.diff(on) == 1) & (rail[on[1:]] != rail[on[:-1]]))
    spans = [(on[g], on[g + 1]) for g in gaps] + [(on[s], on[s + 1]) for s in steps]
    for a, b in sorted(spans):
        seg_t, seg_v = t[a:b + 1], v[a:b + 1]
        if rail[a] != rail[b]:
            rising = rail[a] < 0
            x = wave.crossings(seg_t, seg_v, vdd / 2, "rise" if rising else "fall")
            if x.size == 0:
                raise ValueError(f"scan_pulses: an edge at {t[a]:.6e} s with no VDD / 2 crossing")
            edges.append((float(x[-1]), bool(rising)))
        elif rail[a] < 0:
            partials.append((float(t[a]), float(np.max(seg_v)), True))
        else:
            partials.append((float(t[a]), float(vdd - np.min(seg_v)), False))
    return edges, partials


def whole_widths(edges):
    """Widths (s) of the whole high and low pulses between consecutive whole edges, with the
    start time of each: (highs, lows), each a list of (start, width)."""
    highs, lows = [], []
    for (ta, ra), (tb, rb) in zip(edges, edges[1:]):
        if ra == rb:
            raise ValueError(f"whole_widths: two {'rising' if ra else 'falling'} edges in a row "
                             f"at {ta:.6e} and {tb:.6e} s")
        (highs if ra else lows).append((ta, tb - ta))
    return highs, lows


def runt_figures(t_in, v_in, t_out, v_out, vdd, fraction=RUNT_FRACTION):
    """Runts on OUT against IN of the same copy (as the module docstring defines them): a dict
    of runt_count, partial_count, partial_peak_mv (0 when no partial pulse), min_pulse_pct,
    min_high_ps, min_low_ps, and runt_times (s, the starts of the runts, in order)."""
    in_high, in_low = gate.pulses(t_in, v_in, vdd)
    if in_high.size == 0 or in_low.size == 0:
        raise ValueError("IN has no whole high or low pulse")
    ref_high, ref_low = float(np.median(in_high)), float(np.median(in_low))
    t_out, v_out = _check(t_out, v_out, "runt_figures")
    on_rail = np.flatnonzero((v_out <= LO * vdd) | (v_out >= HI * vdd))
    if on_rail.size == 0:
        raise ValueError("OUT is never on a rail")
    last = on_rail[-1] + 1                  # an edge cut by the record's end is left out
    edges, partials = scan_pulses(t_out[:last], v_out[:last], vdd)
    highs, lows = whole_widths(edges)
    if not highs or not lows:
        raise ValueError("OUT has no whole high or low pulse")
    short = [s for s, w in highs if w < fraction * ref_high]
    short += [s for s, w in lows if w < fraction * ref_low]
    times = sorted(short + [s for s, _, _ in partials])
    ratio = min(min(w for _, w in highs) / ref_high, min(w for _, w in lows) / ref_low)
    return {"runt_count": len(times), "partial_count": len(partials),
            "partial_peak_mv": max((p for _, p, _ in partials), default=0.0) * 1e3,
            "min_pulse_pct": 100 * ratio,
            "min_high_ps": min(w for _, w in highs) * 1e12,
            "min_low_ps": min(w for _, w in lows) * 1e12,
            "runt_times": times}


def merge(parts):
    """Figures of several copies of one sweep: counts added, worst of the rest."""
    out = {"runt_count": sum(p["runt_count"] for p in parts),
           "partial_peak_mv": max(p["partial_peak_mv"] for p in parts),
           "min_pulse_pct": min(p["min_pulse_pct"] for p in parts),
           "min_high_ps": min(p["min_high_ps"] for p in parts),
           "min_low_ps": min(p["min_low_ps"] for p in parts),
           "runt_times": sorted(x for p in parts for x in p["runt_times"])}
    return out


def enable_edges(t_ck, v_ck, vdd, t_end, period):
    """The enable's edges at VDD / 2 as (time, rising), and the time from which nothing is
    counted: the first edge, rising or falling, less than six IN periods before t_end (OUT's first
    or last pulse after it might fall beyond the record), or t_end. Edges from that time on are
    left out. Raises ValueError when no rising or no falling edge is left."""
    h = vdd / 2
    t_on = wave.crossings(t_ck, v_ck, h, "rise")
    t_off = wave.crossings(t_ck, v_ck, h, "fall")
    late = np.concatenate([t_on, t_off])
    late = late[late >= t_end - 6 * period]
    cut = float(late.min()) if late.size else float(t_end)
    t_on, t_off = t_on[t_on < cut], t_off[t_off < cut]
    if t_on.size == 0 or t_off.size == 0:
        raise ValueError("the enable has no rising or no falling edge")
    return sorted([(float(x), True) for x in t_on] + [(float(x), False) for x in t_off]), cut


def cycle_figures(t_in, v_in, t_out, v_out, en, vdd, cut):
    """On and off cycles (ibrim.gate.edge_cycles) of the enable edges en, OUT's rising edges
    counted up to cut."""
    h = vdd / 2
    in_rise = wave.crossings(t_in, v_in, h, "rise")
    if in_rise.size < 2:
        raise ValueError("fewer than two IN edges")
    out_rise = wave.crossings(t_out, v_out, h, "rise")
    on, off = gate.edge_cycles(in_rise, en, out_rise[out_rise < cut])
    if on.size == 0 or off.size == 0:
        raise ValueError("no enable rising or falling edge to count from")
    return {"on_cycles_min": int(on.min()), "on_cycles_max": int(on.max()),
            "off_cycles_min": int(off.min()), "off_cycles_max": int(off.max())}


def gated_copy(w, key, vdd, period):
    """Xg1 or Xg14: CKEN stepped with EN high (waveforms in/out/ck/gb + key)."""
    t_in, v_in = w["in" + key]
    t_out, v_out = w["out" + key]
    t_ck, v_ck = w["ck" + key]
    t_gb, v_gb = w["gb" + key]
    f = runt_figures(t_in, v_in, t_out, v_out, vdd)
    en, cut = enable_edges(t_ck, v_ck, vdd, t_out[-1], period)
    f.update(cycle_figures(t_in, v_in, t_out, v_out, en, vdd, cut))
    h = vdd / 2
    settle, margin = gate.settle_times(t_gb, v_gb, vdd, wave.crossings(t_in, v_in, h, "fall"),
                                       wave.crossings(t_in, v_in, h, "rise"))
    if settle.size == 0:
        raise ValueError("the gate node gb never changes")
    f["settle_ps"] = float(settle.max()) * 1e12
    f["settle_margin_ps"] = float(margin.min()) * 1e12
    f["_edges"] = (sum(1 for _, r in en if r), sum(1 for _, r in en if not r))
    return f


def pulses_lost(t_in, v_in, t_out, v_out, vdd, period, t_from=2e-9):
    """IN rising edges from t_from up to a period before the record's end with no OUT rising
    edge within 0.8 of a period after them."""
    h = vdd / 2
    r_in = wave.crossings(t_in, v_in, h, "rise")
    r_out = wave.crossings(t_out, v_out, h, "rise")
    r_in = r_in[(r_in >= t_from) & (r_in < t_in[-1] - period)]
    if r_in.size == 0:
        raise ValueError("no IN rising edge to pair")
    k = np.searchsorted(r_out, r_in, side="right")
    nxt = np.where(k < r_out.size, r_out[np.minimum(k, r_out.size - 1)], np.inf)
    return int(np.count_nonzero(nxt - r_in > 0.8 * period))


def phase_gap_pct(t_edges, t_in_rise, period):
    """The largest gap (% of the period) between the phases of edges in IN's period, each phase
    taken from the last IN rising edge before the edge."""
    ph = []
    for x in t_edges:
        before = t_in_rise[t_in_rise <= x]
        if before.size == 0:
            raise ValueError(f"no IN rising edge before the edge at {x:.6e} s")
        ph.append(((x - before[-1]) / period) % 1.0)
    ph = np.sort(np.array(ph))
    if ph.size == 0:
        raise ValueError("no edge to place")
    gaps = np.diff(np.concatenate([ph, [ph[0] + 1.0]]))
    return 100 * float(gaps.max())


def en_sweep(w, vdd, period):
    """Xea and Xeb: EN's fall and rise swept with CKEN high."""
    parts, lost, falls, rises, fall_t = [], 0, 0, 0, []
    h = vdd / 2
    rise_in = []
    for key in ("ea", "eb"):
        t_in, v_in = w["in" + key]
        t_out, v_out = w["out" + key]
        t_en, v_en = w["en" + key[1]]
        parts.append(runt_figures(t_in, v_in, t_out, v_out, vdd))
        lost += pulses_lost(t_in, v_in, t_out, v_out, vdd, period)
        f = wave.crossings(t_en, v_en, h, "fall")
        r = wave.crossings(t_en, v_en, h, "rise")
        if f.size == 0 or r.size < 2:
            raise ValueError(f"EN of X{key} has no falling edge or fewer than two rising ones")
        falls += f.size
        rises += r.size - 1                 # the first rise, at the start, is not swept
        fall_t.append(f)
        rise_in.append(wave.crossings(t_in, v_in, h, "rise"))
    out = merge(parts)
    out["pulses_lost"] = lost
    out["en_falls"] = falls
    out["en_rises"] = rises
    gaps = [phase_gap_pct(ft, ri, period) for ft, ri in zip(fall_t, rise_in)]
    both = np.concatenate(fall_t)
    ref = rise_in[0]
    out["phases_max_gap_pct"] = phase_gap_pct(both, ref, period)
    out["_copy_gaps"] = gaps
    return out


def reset_sweep(w, vdd, period):
    """Xra and Xrb: CKEN falling with EN, rising 1 ns after EN rises."""
    parts, cyc = [], []
    for key in ("ra", "rb"):
        t_in, v_in = w["in" + key]
        t_out, v_out = w["out" + key]
        t_ck, v_ck = w["ck" + key]
        parts.append(runt_figures(t_in, v_in, t_out, v_out, vdd))
        en, cut = enable_edges(t_ck, v_ck, vdd, t_out[-1], period)
        cyc.append(cycle_figures(t_in, v_in, t_out, v_out, en, vdd, cut))
    out = merge(parts)
    out["on_cycles_min"] = min(c["on_cycles_min"] for c in cyc)
    out["on_cycles_max"] = max(c["on_cycles_max"] for c in cyc)
    out["off_cycles_min"] = min(c["off_cycles_min"] for c in cyc)
    out["off_cycles_max"] = max(c["off_cycles_max"] for c in cyc)
    return out


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD")
                or wave.deck_vdd(run, ("run.sp", "outbuf.sp"), "outbuf_post"))
    try:
        w = wave.read_wrdata(run / "gate.txt", NAMES)
        sweeps = [("gate1g_", gated_copy(w, "1", vdd, 1e-9)),
                  ("gate1g4_", gated_copy(w, "14", vdd, 1 / 1.4e9)),
                  ("en1g_", en_sweep(w, vdd, 1e-9)),
                  ("rst1g_", reset_sweep(w, vdd, 1e-9))]
        parked = {}
        for name, key in (("gate_off_high_mv", "outph"), ("gate_off_low_mv", "outpl")):
            t, v = w[key]
            _check(t, v, key)
            parked[name] = float(np.max(v)) * 1e3
    except (OSError, ValueError) as exc:
        print(f"ERROR: outbuf_post: {exc}")
        return 1
    g1, g14, en, rst = (f for _, f in sweeps)
    print(f"* gate1g_: half period 500.0 ps; CKEN rising edges {g1['_edges'][0]}, falling edges "
          f"{g1['_edges'][1]}")
    print(f"* gate1g4_: half period {0.5e12 / 1.4e9:.1f} ps; CKEN rising edges "
          f"{g14['_edges'][0]}, falling edges {g14['_edges'][1]}")
    print(f"* en1g_: EN's falls {en['en_falls']}, rises {en['en_rises']}; largest gap between "
          f"the falls' phases in each copy {en['_copy_gaps'][0]:.1f} / {en['_copy_gaps'][1]:.1f} "
          f"% of the period")
    for name, f in (("gate1g_", g1), ("gate1g4_", g14), ("en1g_", en), ("rst1g_", rst)):
        if "runt_times" in f and f["runt_times"]:
            print(f"* {name}runts at (ns): "
                  + " ".join(f"{x * 1e9:.3f}" for x in f["runt_times"]))
    for prefix, f in sweeps:
        for k, v in f.items():
            if k.startswith("_") or k in ("runt_times", "partial_count"):
                continue
            print(f"{prefix}{k} = {v:.4f}" if isinstance(v, float) else f"{prefix}{k} = {v}")
    print(f"runt_count = {sum(f['runt_count'] for _, f in sweeps)}")
    print(f"partial_peak_mv = {max(f['partial_peak_mv'] for _, f in sweeps):.4f}")
    print(f"min_pulse_pct = {min(f['min_pulse_pct'] for _, f in sweeps):.4f}")
    for k, v in parked.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
