#!/usr/bin/env python3
"""Development probe (no row reads it): the loop's park and wake through the enable retimer.

Takes the deck and netlist of a loop bench run (`signoff sim signoff/ibrim.toml loop --corner C
--out RUN` leaves RUN/spec/loop/C/run.sp and cells.spice: every cell, the drawn ring's
extraction) and runs it for 100 ns with the logic's standby and wake as its flops put them:
ring_en (EN) rises a clock-to-Q after REF edge 0 (as in the loop bench), clk_en (CKEN) falls a
clock-to-Q after REF edge 4 (a reference cycle before ring_en, as the logic drops it), EN falls a
clock-to-Q after REF edge 5 and rises again a clock-to-Q after REF edge 8 (the wake; CKEN stays
low). REF edge k rises at 0.5 + 10 k ns. One ngspice thread.

Prints: the retimed enable's edges (ENR, xcore.enr); the ring's OUT pulses about the park (the
shortest high and low pulse from 3 ns before ENR falls, and OUT's last edge); CLKOUT's last
rising edge; the select counter's state (Q1..Q5, ENF, ENC) and the prescaler's stage outputs at
75 ns, in the park; the REF-to-OUT latency of the first start (REF edge 1) and of the wake (REF
edge 9), and the first period after each.

Usage: python3 benches/dev/park_probe.py RUN/spec/loop/C OUTDIR
"""
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ibrim import wave  # noqa: E402

NODES = ["ref", "en", "xcore.enr", "xcore.out", "clkout", "cken", "xcore.xselcnt.q1",
         "xcore.xselcnt.q2", "xcore.xselcnt.q3", "xcore.xselcnt.q4", "xcore.xselcnt.q5",
         "xcore.xselcnt.enf", "xcore.xselcnt.enc", "xcore.xpresc.p1", "div32"]


def main() -> int:
    src, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(src / "cells.spice", out / "cells.spice")
    spinit = src.parents[2] / "spice" / ".spiceinit"
    shutil.copy(spinit, out / ".spiceinit")
    d = (src / "run.sp").read_text()
    subs = [(r"tstop=411n", "tstop=100n"),
            (r"^VEN en_src 0 .*$", "VEN en_src 0 pulse(0 {vdd} {0.5n + tcq_r} 50p 50p 49.95n 80n)"),
            (r"^VCKEN cken 0 .*$", "VCKEN cken_src 0 pulse({vdd} 0 {40.5n + tcq_r} 50p 50p 1 2)\n"
                                   "Rcken cken_src cken 50"),
            (r"^wrdata loop\.txt .*$", "wrdata park.txt " + " ".join(f"v({n})" for n in NODES))]
    for pat, rep in subs:
        d, n = re.subn(pat, rep, d, flags=re.M)
        if n != 1:
            raise SystemExit(f"park_probe: '{pat}' found {n} times in {src / 'run.sp'}")
    (out / "park.sp").write_text(d)
    with open(out / "park.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", "park.sp"], cwd=out, stdout=log,
                             stderr=subprocess.STDOUT)
    if rc != 0:
        raise SystemExit(f"park_probe: ngspice exit {rc} (see {out / 'park.log'})")
    w = wave.read_wrdata(out / "park.txt", NODES)
    vdd = float(np.max(w["ref"][1]))
    h = vdd / 2
    x = {n: (wave.crossings(*w[n], h, "rise"), wave.crossings(*w[n], h, "fall")) for n in NODES}
    enr_r, enr_f = x["xcore.enr"]
    print(f"ENR rises (ns): {' '.join(f'{t * 1e9:.3f}' for t in enr_r)}; "
          f"falls: {' '.join(f'{t * 1e9:.3f}' for t in enr_f)}")
    o_r, o_f = x["xcore.out"]
    t_park = enr_f[0]
    ev = np.sort(np.concatenate([o_r, o_f]))
    near = ev[(ev > t_park - 3e-9)]
    widths = np.diff(near)
    kinds = ["high" if t in o_r else "low" for t in near[:-1]]
    hi = [wd for wd, k in zip(widths, kinds) if k == "high"]
    lo = [wd for wd, k in zip(widths, kinds) if k == "low"]
    print(f"OUT from 3 ns before ENR's fall: shortest high {min(hi) * 1e12:.1f} ps, shortest low "
          f"{min(lo) * 1e12:.1f} ps; last edge before the wake at "
          f"{ev[ev < 80e-9][-1] * 1e9:.3f} ns (ENR fell at {t_park * 1e9:.3f} ns)")
    print(f"OUT's lowest level after its last edge before the wake: "
          f"{np.max(w['xcore.out'][1][(w['xcore.out'][0] > ev[ev < 80e-9][-1] + 0.2e-9) & (w['xcore.out'][0] < 85e-9)]):.4f} V (max)")
    c_r, _ = x["clkout"]
    print(f"CLKOUT's last rising edge {c_r[-1] * 1e9:.3f} ns; CKEN fell at "
          f"{x['cken'][1][0] * 1e9:.3f} ns")
    t_s = 75e-9
    state = {n.split(".")[-1]: float(np.interp(t_s, *w[n])) for n in NODES[6:]}
    print("in the park at 75 ns (V): " + ", ".join(f"{k} {v:.3f}" for k, v in state.items()))
    r_r, _ = x["ref"]
    for k in (1, 9):
        first = o_r[o_r > r_r[k]][:2]
        print(f"start at REF edge {k} ({r_r[k] * 1e9:.3f} ns): OUT's first rise "
              f"{(first[0] - r_r[k]) * 1e12:.1f} ps after it, first period "
              f"{(first[1] - first[0]) * 1e12:.1f} ps; OUT edges between REF edges {k - 1} and "
              f"{k}: {int(np.sum((o_r > r_r[k - 1]) & (o_r < r_r[k])))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
