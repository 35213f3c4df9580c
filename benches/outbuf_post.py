#!/usr/bin/env python3
"""Post script of benches/outbuf.sp: the output buffer's enable figures from its waveforms.

Reads gate.txt (ngspice wrdata of v(in1) v(out1) v(ck1) v(xg1.gb) v(in14) v(out14) v(ck14)
v(xg14.gb) v(outph) v(outpl)) in $SIGNOFF_DIR and prints, one `name = number` a line, for the
1 GHz copy (prefix gate1g_) and the 1.4 GHz copy (prefix gate1g4_):
  min_high_ps, min_low_ps   shortest whole high and low pulse on OUT at VDD / 2 over the run
  runts                     OUT excursions across 20 % of VDD that turn back before 80 %, or
                            across 80 % that turn back before 20 % (ibrim.gate.runts)
  on_cycles_min, _max       the ring cycle (IN rising edges counted from a CKEN rising edge)
                            whose pulse is OUT's first (ibrim.gate.edge_cycles)
  off_cycles_min, _max      the ring cycle, counted from a CKEN falling edge, whose pulse is
                            OUT's last (0: no pulse starts after the edge)
  settle_ps                 longest time from IN's falling edge to the gate node gb within 10 %
                            of VDD of its new level
  settle_margin_ps          least time from that to IN's next rising edge
and, for the copies with EN low, gate_off_high_mv and gate_off_low_mv (the highest OUT over the
run with IN parked high and low). Table lines (starting with '*') give the half periods and the
counts of CKEN edges. Any missing or garbled input stops it with a non-zero exit and no figure.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from ibrim import gate, wave  # noqa: E402

NAMES = ["in1", "out1", "ck1", "gb1", "in14", "out14", "ck14", "gb14", "outph", "outpl"]
COPIES = (("gate1g_", "1", 1e-9), ("gate1g4_", "14", 1 / 1.4e9))


def copy_figures(w, key, vdd, period):
    """The enable's figures of one copy (its waveforms in w under in/out/ck/gb + key)."""
    t_in, v_in = w["in" + key]
    t_out, v_out = w["out" + key]
    t_ck, v_ck = w["ck" + key]
    t_gb, v_gb = w["gb" + key]
    h = vdd / 2
    in_fall = wave.crossings(t_in, v_in, h, "fall")
    in_rise = wave.crossings(t_in, v_in, h, "rise")
    if in_fall.size < 2 or in_rise.size < 2:
        raise ValueError("fewer than two IN edges")
    t_on = wave.crossings(t_ck, v_ck, h, "rise")
    t_off = wave.crossings(t_ck, v_ck, h, "fall")
    if t_on.size == 0 or t_off.size == 0:
        raise ValueError("CKEN has no rising or no falling edge")
    en = sorted([(x, True) for x in t_on] + [(x, False) for x in t_off])
    highs, lows = gate.pulses(t_out, v_out, vdd)
    if highs.size == 0 or lows.size == 0:
        raise ValueError("OUT has no whole high or low pulse")
    n_runt, _ = gate.runts(t_out, v_out, vdd)
    on, off = gate.edge_cycles(in_rise, en, wave.crossings(t_out, v_out, h, "rise"))
    if on.size == 0 or off.size == 0:
        raise ValueError("no CKEN rising or falling edge to count from")
    settle, margin = gate.settle_times(t_gb, v_gb, vdd, in_fall, in_rise)
    if settle.size == 0:
        raise ValueError("the gate node gb never changes")
    return {"min_high_ps": highs.min() * 1e12, "min_low_ps": lows.min() * 1e12,
            "runts": n_runt, "on_cycles_min": on.min(), "on_cycles_max": on.max(),
            "off_cycles_min": off.min(), "off_cycles_max": off.max(),
            "settle_ps": settle.max() * 1e12, "settle_margin_ps": margin.min() * 1e12,
            "_edges": (on.size, off.size), "_half": period / 2 * 1e12}


def main() -> int:
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD")
                or wave.deck_vdd(run, ("run.sp", "outbuf.sp"), "outbuf_post"))
    try:
        w = wave.read_wrdata(run / "gate.txt", NAMES)
        figs = [(prefix, copy_figures(w, key, vdd, period)) for prefix, key, period in COPIES]
        parked = {}
        for name, key in (("gate_off_high_mv", "outph"), ("gate_off_low_mv", "outpl")):
            t, v = w[key]
            if not np.all(np.isfinite(v)):
                raise ValueError(f"{key}: non-finite sample")
            parked[name] = float(np.max(v)) * 1e3
    except (OSError, ValueError) as exc:
        print(f"ERROR: outbuf_post: {exc}")
        return 1
    for prefix, f in figs:
        print(f"* {prefix}: half period {f['_half']:.1f} ps; CKEN rising edges {f['_edges'][0]}, "
              f"falling edges {f['_edges'][1]}")
    for prefix, f in figs:
        for k, v in f.items():
            if not k.startswith("_"):
                print(f"{prefix}{k} = {v:.4f}" if isinstance(v, float) else f"{prefix}{k} = {v}")
    for k, v in parked.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
