#!/usr/bin/env python3
"""Development probe: the pump's own dynamic offset with ideal UP and DN pulses.

The pump (cells/ibrim_pump.sp, or the file PUMP_CELL names) fed by ibrim_bias, OUT held at the
corner's VCTRL and I code (the points of benches/dev/pump_ratio.py); UP/UPB and DN/DNB
complementary ideal pulses of equal width W (the PFD's both-on time at that corner: 480.0 / 727.7
/ 336.5 ps at tt / ss / ff, the pfd_pulse bench's both_on_ps on the PFD with self-timed set
pulses, 4fe3f55; 485 / 734 / 340 ps on the PFD cell of 46421d8) and 40 ps edges; DN
starts dt = -20, 0, +20 ps after UP and ends with it (as the tri-state PFD's DN when DIV comes dt
after REF); five cycles of 10 ns, the last three averaged. Prints the net charge into OUT per
cycle (fC, UP positive) and the equivalent timing offset dt0 (ps) where the charge is zero, by a
line through the three shifts; T = 0. Stops when ngspice fails. Usage: python3
benches/dev/pump_pulse_offset.py [OUTDIR] [tt ss ff].
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dev"))
from pump_ratio import CORNERS, MOD, spinit  # noqa: E402

WIDTH = {"tt": 480.0e-12, "ss": 727.7e-12, "ff": 336.5e-12}
EDGE, PER, NCYC = 40e-12, 10e-9, 5


def pulses(vdd, t0, w, inv):
    lo, hi = (vdd, 0) if inv else (0, vdd)
    pts = [(0, lo)]
    for k in range(NCYC):
        a = 2e-9 + k * PER + t0
        pts += [(a, lo), (a + EDGE, hi), (a + EDGE + w, hi), (a + 2 * EDGE + w, lo)]
    pts.append((1, lo))
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in pts) + ")"


def deck(corner, dt):
    mos, pas, temp, vdd, vc, icode = CORNERS[corner]
    bits = [(icode >> k) & 1 for k in (2, 1, 0)]
    w = WIDTH[corner]
    return f"""* pump pulse offset at {corner}, dt {dt}
.lib {MOD}/cornerMOSlv.lib mos_{mos}
.lib {MOD}/cornerRES.lib res_{pas}
.lib {MOD}/cornerCAP.lib cap_{pas}
.temp {temp}
.param vdd={vdd}
.include {ROOT}/cells/ibrim_bias.sp
.include {os.environ.get("PUMP_CELL", ROOT / "cells/ibrim_pump.sp")}
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 up upb dn dnb ibias i2 i1 i0 0 0 0 0 0 vdd out ibrim_pump
Vout out 0 {vc}
Vup up 0 {pulses(vdd, 0, w, False)}
Vupb upb 0 {pulses(vdd, 0, w, True)}
Vdn dn 0 {pulses(vdd, dt, w - dt, False)}
Vdnb dnb 0 {pulses(vdd, dt, w - dt, True)}
Vi2 i2 0 {bits[0] * vdd}
Vi1 i1 0 {bits[1] * vdd}
Vi0 i0 0 {bits[2] * vdd}
.options method=trap
.control
tran 2p {2e-9 + NCYC * PER:.4e} 0 10p
wrdata q.txt i(vout)
quit
.endc
.end
"""


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/h/pump_pulse_offset")
    corners = sys.argv[2:] or list(CORNERS)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spinit()))
    for c in corners:
        qs = []
        for dt in (-20e-12, 0.0, 20e-12):
            d = out / f"{c}_{dt * 1e12:+.0f}"
            d.mkdir(parents=True, exist_ok=True)
            (d / "p.sp").write_text(deck(c, dt))
            (d / "q.txt").unlink(missing_ok=True)
            r = subprocess.run(["ngspice", "-b", "p.sp"], cwd=d, capture_output=True, env=env)
            if r.returncode != 0 or not (d / "q.txt").is_file():
                sys.exit(f"pump_pulse_offset.py: ngspice failed at {c}, dt {dt * 1e12:+.0f} ps "
                         f"(exit {r.returncode}); see {d}")
            a = np.loadtxt(d / "q.txt")
            t, i = a[:, 0], a[:, 1]
            q = []
            for k in range(2, NCYC):
                lo, hi = 2e-9 + k * PER - 1e-9, 2e-9 + (k + 1) * PER - 1e-9
                m = (t >= lo) & (t <= hi)
                q.append(float(np.sum(0.5 * (i[m][1:] + i[m][:-1]) * np.diff(t[m]))))
            qs.append(np.mean(q))
        dts = np.array([-20, 0, 20.0])
        g, c0 = np.polyfit(dts, qs, 1)
        print(f"{c}: W {WIDTH[c] * 1e12:.0f} ps; Q(dt = -20, 0, +20 ps) "
              + " ".join(f"{q / 1e-15:+.3f}" for q in qs)
              + f" fC; slope {g / 1e-15:.4f} fC/ps; zero at dt {-c0 / g:+.2f} ps")


if __name__ == "__main__":
    main()
