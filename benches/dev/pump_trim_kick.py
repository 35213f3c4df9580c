#!/usr/bin/env python3
"""Development probe: how fast the pump's UP current follows a trim switch (cells/ibrim_pump.sp).

The pump fed by ibrim_bias, OUT held at the corner's VCTRL (benches/dev/pump_ratio.py's points, its
I code), UP held on and DN idle; the trim switches at 20 ns from T = 0 to +15, at 120 ns from +15
to -16 and at 220 ns from -16 back to 0 (50 ps edges, as benches/pfd.sp). Prints the UP current's
error against its settled value (mean over the last 20 ns of each step) 2, 4, 6, 10 and 30 ns
after each switch, in % of the T = 0 current. Usage: python3 benches/dev/pump_trim_kick.py
[OUTDIR] [tt ss ff]; one ngspice thread a run.
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dev"))
from pump_ratio import CORNERS, MOD, spinit  # noqa: E402

SW = (20e-9, 120e-9, 220e-9)


def deck(corner):
    mos, pas, temp, vdd, vc, icode = CORNERS[corner]
    bits = [(icode >> k) & 1 for k in (2, 1, 0)]
    lo = f"pwl(0 0 20n 0 20.05n {vdd} 120n {vdd} 120.05n 0 1 0)"
    hi = f"pwl(0 0 120n 0 120.05n {vdd} 220n {vdd} 220.05n 0 1 0)"
    return f"""* pump trim switch at {corner}
.lib {MOD}/cornerMOSlv.lib mos_{mos}
.lib {MOD}/cornerRES.lib res_{pas}
.lib {MOD}/cornerCAP.lib cap_{pas}
.temp {temp}
.param vdd={vdd}
.include {ROOT}/cells/ibrim_bias.sp
.include {os.environ.get("PUMP_CELL", ROOT / "cells/ibrim_pump.sp")}
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 vdd 0 0 vdd ibias i2 i1 i0 t4 t3 t2 t1 t0 vdd out ibrim_pump
Vout out 0 {vc}
Vi2 i2 0 {bits[0] * vdd}
Vi1 i1 0 {bits[1] * vdd}
Vi0 i0 0 {bits[2] * vdd}
Vt4 t4 0 {hi}
Vt3 t3 0 {lo}
Vt2 t2 0 {lo}
Vt1 t1 0 {lo}
Vt0 t0 0 {lo}
.options method=trap
.control
tran 10p 320n 0 20p
wrdata kick.txt i(vout) v(xpump.pg)
quit
.endc
.end
"""


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/h/pump_trim_kick")
    corners = sys.argv[2:] or list(CORNERS)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spinit()))
    for c in corners:
        d = out / c
        d.mkdir(parents=True, exist_ok=True)
        (d / "kick.sp").write_text(deck(c))
        subprocess.run(["ngspice", "-b", "kick.sp"], cwd=d, capture_output=True, env=env)
        a = np.loadtxt(d / "kick.txt")
        t, i = a[:, 0], a[:, 1]
        i0 = np.mean(i[(t > 0) & (t < 19e-9)])
        row = []
        for k, s in enumerate(SW):
            end = SW[k + 1] if k + 1 < len(SW) else 320e-9
            fin = np.mean(i[(t > end - 20e-9) & (t < end)])
            errs = [100 * (np.interp(s + x, t, i) - fin) / i0 for x in (2e-9, 4e-9, 6e-9, 10e-9, 30e-9)]
            row.append(f"at {s * 1e9:.0f} ns: step {100 * (fin - np.interp(s - 1e-9, t, i)) / i0:+.2f} %, "
                       "error after 2/4/6/10/30 ns " + " ".join(f"{e:+.2f}" for e in errs))
        print(f"{c}: " + "; ".join(row))


if __name__ == "__main__":
    main()
