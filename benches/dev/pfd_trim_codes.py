#!/usr/bin/env python3
"""Development probe: the pump's zero (the realignment error at which its net charge is zero) at
many trim codes, one mismatch sample, on the deck of a pfd bench run.

benches/pfd.sp measures the charge at T = 0, +15 and -16 only and interpolates the other codes
(ibrim.pfd.trim_zeros). This probe takes a finished run folder of that bench (its run.sp header,
that is the corner, the mismatch seed and cells.spice with the extracted ring, and the operating
point), replaces the control block with a longer run of the same kind and measures each code:
REF edges 1 (warm-up, -44 ps), 2 and 3 (DIV - REFD = +16 / -16 ps at T = 0: the charge line),
then one realignment at each code of CODES with DIV - REFD asked at 0 ps (the trim switched 2 ns
after the edge before, as the bench does). A first transient switches the same code sequence with
the ring and PFD parked, so that each switch's own charge is taken out. For code T at realignment
k: zero(T) = Delta_k - Q_k / g in DIV - REFD, and its realignment error through the line
d = a + b Delta fitted over realignments 2.. (ibrim.pfd.displacement_fit).
Usage: python3 benches/dev/pfd_trim_codes.py RUN_FOLDER OUT_FOLDER (one ngspice thread).
"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dev"))
from pump_ratio import spinit  # noqa: E402
sys.path.insert(0, str(ROOT))
from ibrim import measure, pfd, wave  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
from pfd_post import switch_times  # noqa: E402  (the pfd bench's own reading of the trim switches)

CODES = [-16, -9, -2, -1, 0, 1, 2, 9, 15]
N_REAL = 3 + len(CODES) + 1        # the last edge only closes the last charge window
RATIO = 6
PS = 1e-12
SW_GAP = 6e-9                      # tran 1: one switch every 6 ns from 1 ns


def control(vdd_expr="@vdd[dc]"):
    src = (ROOT / "benches/pfd.sp").read_text()
    ctl = src[src.index(".control"):src.index(".end\n", src.index(".endc"))]
    seq = [0, 0, 0] + CODES + [CODES[-1]]          # tc[1..N_REAL]
    n = N_REAL
    tc = "\n".join(f"let tc[{k}] = {c}" for k, c in enumerate(seq, start=1) if c)
    ctl = ctl.replace("let r = vector(8) * 0", f"let r = vector({n + 2}) * 0")
    ctl = ctl.replace("while j < 8\n  let r[j] = 1 + j", f"while j < {n + 2}\n  let r[j] = 1 + j")
    ctl = re.sub(r"let tc = vector\(8\) \* 0\nlet tc\[4\] = 15\nlet tc\[5\] = -16\nlet tc\[6\] = -16",
                 f"let tc = vector({n + 2}) * 0\n" + tc, ctl)
    ctl = ctl.replace("while k < 7", f"while k < {n + 1}")
    ctl = ctl.replace("  if k < 6\n    if tc[k+1] ne tc[k]", f"  if k < {n}\n    if tc[k+1] ne tc[k]")
    ctl = ctl.replace("    let dnext = cest - (lo + hi) / 2", "    let dnext = cest")
    ctl = ctl.replace("let tc_stop = r[6] + 2 * tl", f"let tc_stop = r[{n}] + 2 * tl")
    ctl = ctl.replace("    tran 1p 80n 0 20p", "    tran 1p 130n 0 20p")
    # tran 1: the same code sequence, one switch every 6 ns, ring and PFD parked
    codes1 = [0] + CODES
    bits = []
    for b in range(5):
        pts = ["0", f"{(codes1[0] % 32 >> b) & 1}"]
        for i in range(1, len(codes1)):
            t = 1e-9 + (i - 1) * SW_GAP
            old, new = (codes1[i - 1] % 32 >> b) & 1, (codes1[i] % 32 >> b) & 1
            pts += [f"{t:.4e}", f"{old}", f"{t + 50e-12:.4e}", f"{new}"]
        pts += ["1", f"{(codes1[-1] % 32 >> b) & 1}"]
        vals = " ".join(f"{p}" if k % 2 == 0 else f"$&v{p}" for k, p in enumerate(pts))
        bits.append(vals.replace("$&v0", "0").replace("$&v1", "$&v1"))
    t_end = 1e-9 + len(CODES) * SW_GAP + 3e-9
    old1 = ctl[ctl.index("alter @vt4[pwl] = [ 0 0 10.1n"):ctl.index("wrdata pfd_trim.txt")]
    new1 = "".join(f"alter @vt{b}[pwl] = [ {bits[b]} ]\n" for b in (4, 3, 2, 1, 0))
    new1 += f"tran 1p {t_end * 1e9:.1f}n 0 100p\n"
    ctl = ctl.replace(old1, new1)
    ctl = ctl.replace("wrdata pfd_trim.txt i(vcap) v(t4) v(t3)",
                      "wrdata pfd_trim.txt i(vcap) v(t4) v(t3) v(t2) v(t1) v(t0)")
    return ctl


def codes_at(w, times, vdd):
    out = []
    for t in times:
        b = [int(float(np.interp(t, *w[n])) > vdd / 2) for n in ("t4", "t3", "t2", "t1", "t0")]
        out.append(-16 * b[0] + 8 * b[1] + 4 * b[2] + 2 * b[3] + b[4])
    return out


def analyse(d, vdd):
    names = ["ref", "refd", "div", "out", "early", "icap", "t4", "t3", "t2", "t1", "t0"]
    w = wave.read_wrdata(d / "pfd.txt", names)
    w1 = wave.read_wrdata(d / "pfd_trim.txt", ["icap", "t4", "t3", "t2", "t1", "t0"])
    half = vdd / 2
    t_ref = wave.crossings(*w["ref"], half, "rise")
    t_out = wave.crossings(*w["out"], half, "rise")
    period = float(np.median(np.diff(t_out)))
    lat = pfd.realignment_latency(t_out, t_ref[1:], period)
    t_e, dd = measure.realignment_displacements(t_out, t_ref[1:], RATIO, lat)
    t_pfd, delta = measure.realignment_errors(wave.crossings(*w["refd"], half, "rise"),
                                              wave.crossings(*w["div"], half, "rise"),
                                              RATIO * 1e-9)
    k_pfd = [int(np.argmin(np.abs(t_pfd - t))) for t in t_e]
    delta = delta[k_pfd]
    codes = codes_at(w, t_e, vdd)
    starts, stops = t_e[1:-1] - 1e-9, t_e[2:] - 1e-9     # realignments 2 .. N-1
    q = pfd.cycle_charges(*w["icap"], starts, stops)
    sw2, sw1 = switch_times(w, vdd), switch_times(w1, vdd)
    if len(sw2) != len(sw1):
        raise SystemExit(f"{len(sw2)} switches in tran 2, {len(sw1)} in tran 1")
    t1, i1 = w1["icap"]
    qsw = []
    for s2, s1 in zip(sw2, sw1):
        for k, (a, b) in enumerate(zip(starts, stops)):
            lo, hi = max(a, s2 - 0.5e-9), b
            if hi <= lo:
                continue
            lo1, hi1 = s1 + (lo - s2), min(s1 + (hi - s2), t1[-1])
            if hi1 - lo1 > 1e-12:
                x = pfd.cycle_charges(t1, i1, [lo1], [hi1])[0]
                q[k] -= x
                qsw.append(x)
    g, z0 = pfd.charge_line(delta[1:3], q[0:2])
    a, b, rms = pfd.displacement_fit(delta[1:], dd[1:])
    rows = []
    for k in range(3, N_REAL - 1):
        zk = delta[k] - q[k - 1] / g
        rows.append((codes[k], zk, a + b * zk))
    return {"rows": rows, "z0": (z0, a + b * z0), "g": g, "fit": (a, b, rms), "qsw": qsw,
            "delta": delta, "codes": codes}


def main():
    run, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    txt = (run / "run.sp").read_text()
    head = txt[:txt.index(".control")]
    head = head.replace(".include cells.spice", f".include {run.resolve()}/cells.spice")
    vdd = float(re.search(r"\.param vdd=(\S+)", head).group(1))
    (out / "trim_codes.sp").write_text(head + control() + ".end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spinit()))
    if not (out / "pfd.txt").exists():
        r = subprocess.run(["ngspice", "-b", "trim_codes.sp"], cwd=out, capture_output=True,
                           text=True, env=env)
        (out / "run.log").write_text(r.stdout + r.stderr)
    res = analyse(out, vdd)
    print(f"{run.name}: charge line g {res['g'] * PS / 1e-15:.5f} fC/ps, zero at T = 0 (charge "
          f"line) {res['z0'][0] / PS:.2f} ps in DIV - REFD, {res['z0'][1] / PS:.2f} ps as d; fit "
          f"d = {res['fit'][0] / PS:.2f} ps + {res['fit'][1]:.4f} Delta, rms {res['fit'][2] / PS:.2f} ps")
    print(f"{run.name}: trim switch charges (tran 1, fC): "
          + " ".join(f"{x / 1e-15:.3f}" for x in res["qsw"]))
    print(f"{run.name}: codes at the realignments {res['codes']}")
    prev = None
    for code, z, dz in res["rows"]:
        st = "" if prev is None else f"  step {(dz - prev[1]) / PS / (code - prev[0]):+.2f} ps/code"
        print(f"{run.name}: T {code:+3d}: zero {z / PS:8.2f} ps (DIV - REFD), d {dz / PS:8.2f} ps{st}")
        prev = (code, dz)


if __name__ == "__main__":
    main()
