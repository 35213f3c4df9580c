#!/usr/bin/env python3
"""Development sweep (no row reads it): how soon after REF's fall the parked ring's enable may rise.

Takes the deck and netlist of a loop bench run (`signoff sim signoff/ibrim.toml loop --corner tt
--out RUN` leaves RUN/spec/loop/tt/run.sp and cells.spice: every cell, the drawn ring's
extraction) and, for another corner, the header of any signoff run at that corner (the lines of
its run.sp up to `.include cells.spice`: models, .temp and the supply). In a copy of the deck the
enable retimer is bypassed: its ENR drives a node of its own, and the core's enable net (enr: the
EN of ring, counter, prescaler, PFD and output buffer) is tied to the EN pin, which a source
drives through the deck's 50 ohm with 50 ps edges. For each delay t the enable's mid-rail rise
comes t after REF's first falling edge (5.525 ns at mid-rail; REF rises at 0.525, 10.525 ns, ...),
and the deck runs 16 ns from the same operating point as the loop bench (ring parked, VCTRL at
its preset). One ngspice thread a run.

For each t it prints the ring's OUT rising edges before REF's second rising edge (10.525 ns) and
the delay from that edge to OUT's first rise after it. The ring waits for REF's next rise (the
start the loop is built for) when there is no OUT edge before that REF edge and its first OUT rise
follows it by the REF-to-OUT delay of a replaced edge. The threshold printed is the least t of
the sweep from which on every larger t waits.

Usage: python3 benches/dev/en_threshold.py LOOPRUN/spec/loop/tt OUTDIR [--header RUN.sp]
       [--t 0,0.2,...]   (t in ns)
"""
import argparse
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ibrim import wave  # noqa: E402

NODES = ["ref", "en", "xcore.out", "clkout"]
T_FALL = 5.525e-9     # REF's first falling edge at mid-rail (the loop bench's REF)
T_NEXT = 10.525e-9    # REF's next rising edge at mid-rail


def threshold_deck(run_sp: str, t_ns: float, header: str | None) -> str:
    """The loop bench's deck with the retimer bypassed and EN rising t_ns after REF's fall."""
    d = run_sp
    if header is not None:
        k = d.index(".include cells.spice")
        d = header + d[k:]
        vdd = re.search(r"^\.param vdd=(\S+)$", header, flags=re.M)
        if vdd is None:
            raise SystemExit("en_threshold: the header has no '.param vdd=' line")
        d = re.sub(r"^\.param vdd=\S+$", f".param vdd={vdd.group(1)}", d, flags=re.M)
    subs = [(r"tstop=411n", "tstop=16n"),
            (r"^VEN en_src 0 .*$",
             f"VEN en_src 0 pulse(0 {{vdd}} {T_FALL - 25e-12 + t_ns * 1e-9:.6e} 50p 50p 1 2)"),
            (r"^(xselcnt .* REF EN )enr( RSTN ibrim_selcnt)$", r"\1enr_rt\2\nVtie_en EN enr 0"),
            (r"^wrdata loop\.txt .*$", "wrdata thr.txt " + " ".join(f"v({n})" for n in NODES))]
    for pat, rep in subs:
        d, n = re.subn(pat, rep, d, flags=re.M | re.I)
        if n != 1:
            raise SystemExit(f"en_threshold: '{pat}' found {n} times in the loop deck")
    return d


def outcome(t_ref, t_out):
    """(OUT rises before REF's next rise, delay of the first OUT rise after it) from the REF
    rising edges and OUT's rising edges of one run (seconds)."""
    nxt = t_ref[t_ref > T_NEXT - 0.1e-9]
    if nxt.size == 0:
        raise ValueError("no REF rise at the second edge")
    before = t_out[t_out < nxt[0]]
    after = t_out[t_out >= nxt[0]]
    if after.size == 0:
        raise ValueError("no OUT rise after REF's second edge")
    return before.size, after[0] - nxt[0]


def threshold(ts, waits):
    """The least t from which on every larger t of the sweep waits (None if the largest does not
    wait). ts need not be sorted; waits[i] belongs to ts[i]."""
    if len(ts) != len(waits) or not ts:
        raise ValueError("threshold: the sweep's times and outcomes differ in number, or are none")
    thr = None
    for t, w in sorted(zip(ts, waits), reverse=True):
        if not w:
            break
        thr = t
    return thr


def run_one(args):
    src, out, t_ns, header = args
    wd = out / f"t{t_ns:.3f}"
    wd.mkdir(parents=True, exist_ok=True)
    shutil.copy(src / "cells.spice", wd / "cells.spice")
    shutil.copy(src.parents[2] / "spice" / ".spiceinit", wd / ".spiceinit")
    (wd / "thr.sp").write_text(threshold_deck((src / "run.sp").read_text(), t_ns, header))
    with open(wd / "thr.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", "thr.sp"], cwd=wd, stdout=log,
                             stderr=subprocess.STDOUT)
    if rc != 0:
        raise SystemExit(f"en_threshold: ngspice exit {rc} (see {wd / 'thr.log'})")
    w = wave.read_wrdata(wd / "thr.txt", NODES)
    vdd = float(np.max(w["ref"][1]))
    t_ref = wave.crossings(*w["ref"], vdd / 2, "rise")
    t_en = wave.crossings(*w["en"], vdd / 2, "rise")
    t_out = wave.crossings(*w["xcore.out"], vdd / 2, "rise")
    if t_en.size != 1:
        raise SystemExit(f"en_threshold: t = {t_ns} ns: {t_en.size} EN rises")
    n_before, lat = outcome(t_ref, t_out)
    return t_ns, (t_en[0] - T_FALL) * 1e9, n_before, lat * 1e12, t_out[:3] * 1e9


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("loop_run")
    ap.add_argument("out")
    ap.add_argument("--header", help="a run.sp of another corner, for its header lines")
    ap.add_argument("--t", default="0,0.1,0.2,0.3,0.4,0.5,0.6,0.8,1.0,1.5,3.0,4.5")
    ap.add_argument("-j", type=int, default=1, help="runs at once (one thread each)")
    a = ap.parse_args()
    src, out = pathlib.Path(a.loop_run), pathlib.Path(a.out)
    header = None
    if a.header:
        h = pathlib.Path(a.header).read_text()
        header = h[:h.index(".include cells.spice")]
        print("* header: " + " | ".join(x for x in header.splitlines()
                                         if x.startswith((".temp", ".param vdd", ".lib"))
                                         and "MOSlv" in x or x.startswith((".temp", ".param"))))
    ts = [float(x) for x in a.t.split(",")]
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        res = list(ex.map(run_one, [(src, out, t, header) for t in ts]))
    waits = []
    for t_ns, t_meas, n_before, lat_ps, first in res:
        ok = n_before == 0
        waits.append(ok)
        print(f"t = {t_ns:.3f} ns (EN {t_meas:.3f} ns after REF's fall): OUT rises before REF's "
              f"next rise {n_before}, first OUT rise {lat_ps:.1f} ps after that REF rise "
              f"({'waits' if ok else 'starts at EN'}); OUT's first rises "
              f"{' '.join(f'{x:.3f}' for x in first)} ns")
    thr = threshold([r[0] for r in res], waits)
    if thr is None:
        print("threshold: none of the sweep waits at its largest t")
        return 1
    below = [r[0] for r, w in zip(res, waits) if not w and r[0] < thr]
    print(f"threshold_ns = {thr:.3f} (every t >= it waits; the largest t that starts at EN: "
          f"{max(below) if below else 'none in the sweep'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
