#!/usr/bin/env python3
"""Development probe: the spread of the pump's static UP/DN ratio under mismatch.

As benches/dev/pump_ratio.py (the pump fed by ibrim_bias, OUT held at the corner's VCTRL and I
code, T = 0), with the kit's mismatch sections and seeds 1..N: Iup/Idn - 1 with UP held on, then
DN held on (two operating points a seed). Prints mean and sd over the seeds in %, and the sd as
ps of the PFD's both-on time (UP and DN both on for it every cycle, so a ratio error e moves the
net charge by e x Icp x that time): 480.0 / 727.7 / 336.5 ps at tt / ss / ff, the pfd_pulse
bench's both_on_ps on the PFD with self-timed set pulses (`signoff sim signoff/ibrim.toml
pfd_pulse --corner tt,ss,ff`, no mismatch, 22 Dec; the PFD before it: 509 / 720 / 369 ps).
PUMP_CELL selects another cell file. Usage: python3 benches/dev/pump_ratio_mc.py OUTDIR N [tt ss
ff]; one ngspice thread a run. A run whose output lacks either current stops the script.
"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dev"))
from pump_ratio import CORNERS, MOD, spinit  # noqa: E402

T_ON = {"tt": 480.0e-12, "ss": 727.7e-12, "ff": 336.5e-12}


def deck(corner, seed):
    mos, pas, temp, vdd, vc, icode = CORNERS[corner]
    bits = [(icode >> k) & 1 for k in (2, 1, 0)]
    cell = os.environ.get("PUMP_CELL", ROOT / "cells/ibrim_pump.sp")
    return f"""* pump ratio under mismatch at {corner}, seed {seed}
.lib {MOD}/cornerMOSlv.lib mos_{mos}_mismatch
.lib {MOD}/cornerRES.lib res_{pas}_mismatch
.lib {MOD}/cornerCAP.lib cap_{pas}_mismatch
.option seed={seed}
.temp {temp}
.param vdd={vdd}
.include {ROOT}/cells/ibrim_bias.sp
.include {cell}
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 up upb dn dnb ibias i2 i1 i0 0 0 0 0 0 vdd out ibrim_pump
Vout out 0 {vc}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vi2 i2 0 {bits[0] * vdd}
Vi1 i1 0 {bits[1] * vdd}
Vi0 i0 0 {bits[2] * vdd}
.control
op
let iu = i(vout)
echo "IUP $&iu"
destroy all
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
let id = -i(vout)
echo "IDN $&id"
quit
.endc
.end
"""


def main():
    out, n = pathlib.Path(sys.argv[1]), int(sys.argv[2])
    corners = sys.argv[3:] or list(CORNERS)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spinit()))
    for c in corners:
        r_all = []
        for seed in range(1, n + 1):
            d = out / f"{c}_{seed}"
            d.mkdir(parents=True, exist_ok=True)
            (d / "mc.sp").write_text(deck(c, seed))
            r = subprocess.run(["ngspice", "-b", "mc.sp"], cwd=d, capture_output=True, text=True,
                               env=env)
            mu, md = re.search(r"IUP\s+(\S+)", r.stdout), re.search(r"IDN\s+(\S+)", r.stdout)
            if not (mu and md):
                sys.exit(f"ERROR: {d}: no IUP or IDN in the run's output\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
            iu, idn = float(mu.group(1)), float(md.group(1))
            if not (iu > 0 and idn > 0):
                sys.exit(f"ERROR: {d}: IUP {iu} A, IDN {idn} A (a current off or of the wrong sign)")
            r_all.append(100 * (iu / idn - 1))
        a = np.array(r_all)
        print(f"{c}: Iup/Idn - 1 over seeds 1..{n}: mean {a.mean():+.2f} %, sd {a.std(ddof=1):.2f} % "
              f"({a.std(ddof=1) / 100 * T_ON[c] * 1e12:.1f} ps of the both-on time); "
              + " ".join(f"{x:+.2f}" for x in a))


if __name__ == "__main__":
    main()
