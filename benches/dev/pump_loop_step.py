#!/usr/bin/env python3
"""Development probe: the step response of the pump's ratio loop (cells/ibrim_pump.sp).

The pump fed by ibrim_bias, OUT held by a source at the corner's VCTRL (as benches/dev/
pump_ratio.py), UP and DN idle; a 2 uA current step into the replica node xr at 50 ns (out again
at 550 ns). Prints, per corner and I code, the overshoot of pg and xr after each edge in % of the
step's settled change and the time to settle within 2 %. Usage: python3
benches/dev/pump_loop_step.py [OUTDIR]; one ngspice thread a run.
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dev"))
from pump_ratio import CORNERS, MOD, spinit  # noqa: E402


def deck(corner, icode):
    mos, pas, temp, vdd, vc, _ = CORNERS[corner]
    bits = [(icode >> k) & 1 for k in (2, 1, 0)]
    return f"""* pump ratio loop step at {corner}, I = {icode}
.lib {MOD}/cornerMOSlv.lib mos_{mos}
.lib {MOD}/cornerRES.lib res_{pas}
.lib {MOD}/cornerCAP.lib cap_{pas}
.temp {temp}
.param vdd={vdd}
.include {ROOT}/cells/ibrim_bias.sp
.include {os.environ.get("PUMP_CELL", ROOT / "cells/ibrim_pump.sp")}
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 0 vdd 0 vdd ibias i2 i1 i0 0 0 0 0 0 vdd out ibrim_pump
Vout out 0 {vc}
Vi2 i2 0 {bits[0] * vdd}
Vi1 i1 0 {bits[1] * vdd}
Vi0 i0 0 {bits[2] * vdd}
Istep 0 xpump.xr pwl(0 0 50n 0 50.5n 2u 550n 2u 550.5n 0)
.options method=trap
.control
tran 0.5n 1100n 0 0.5n
wrdata step.txt v(xpump.pg) v(xpump.xr)
quit
.endc
.end
"""


def metrics(t, v, t0, t1):
    base = np.interp(t0 - 1e-9, t, v)
    m = (t > t0) & (t < t1)
    fin = np.mean(v[(t > t1 - 50e-9) & (t < t1)])
    d = fin - base
    seg = v[m] - base
    over = 100 * (np.max(seg / d) - 1) if d != 0 else float("nan")
    err = np.abs(v[m] - fin) > 0.02 * abs(d)
    ts = t[m][np.nonzero(err)[0][-1]] - t0 if err.any() else 0.0
    return d, over, ts


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/h/pump_loop_step")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spinit()))
    for c in CORNERS:
        for icode in (0, 2, 5, 7):
            d = out / f"{c}_i{icode}"
            d.mkdir(parents=True, exist_ok=True)
            (d / "step.sp").write_text(deck(c, icode))
            subprocess.run(["ngspice", "-b", "step.sp"], cwd=d, capture_output=True, env=env)
            a = np.loadtxt(d / "step.txt")
            t, pg, xr = a[:, 0], a[:, 1], a[:, 3]
            row = []
            for name, v in (("pg", pg), ("xr", xr)):
                for t0, t1 in ((50e-9, 550e-9), (550e-9, 1100e-9)):
                    dv, ov, ts = metrics(t, v, t0, t1)
                    row.append(f"{name} {dv * 1e3:+.2f} mV over {ov:.0f} % ts {ts * 1e9:.0f} ns")
            print(f"{c} I={icode}: " + "; ".join(row))


if __name__ == "__main__":
    main()
