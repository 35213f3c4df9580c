#!/usr/bin/env python3
"""Development probe: start-up of the pump's ratio loop (cells/ibrim_pump.sp) from its extremes.

The pump fed by ibrim_bias, OUT held at the corner's VCTRL (benches/dev/pump_ratio.py's points),
UP and DN idle, every I code 0..7; a transient with uic from (a) every node at 0 V and the supply
ramped 0 -> vdd in 100 ns, (b) the supply on, the replica node xr and the replica's pmos drain at
vdd and pg at 0 V. Prints xr - OUT and pg at 2 us, and the value the operating point gives.
Usage: python3 benches/dev/pump_loop_start.py [OUTDIR]; one ngspice thread a run.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dev"))
from pump_ratio import CORNERS, MOD, spinit  # noqa: E402


def deck(corner, icode, case):
    mos, pas, temp, vdd, vc, _ = CORNERS[corner]
    bits = [(icode >> k) & 1 for k in (2, 1, 0)]
    src = f"pwl(0 0 100n {vdd})" if case == "a" else f"{vdd}"
    ic = "" if case == "a" else f".ic v(xpump.xr)={vdd} v(xpump.nur)={vdd} v(xpump.pg)=0"
    return f"""* pump ratio loop start-up at {corner}, I = {icode}, case {case}
.lib {MOD}/cornerMOSlv.lib mos_{mos}
.lib {MOD}/cornerRES.lib res_{pas}
.lib {MOD}/cornerCAP.lib cap_{pas}
.temp {temp}
.param vdd={vdd}
.include {ROOT}/cells/ibrim_bias.sp
.include {os.environ.get("PUMP_CELL", ROOT / "cells/ibrim_pump.sp")}
Vdd vdd 0 {src}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 0 vdd 0 vdd ibias i2 i1 i0 0 0 0 0 0 vdd out ibrim_pump
Vout out 0 {vc}
Vi2 i2 0 {bits[0] * vdd}
Vi1 i1 0 {bits[1] * vdd}
Vi0 i0 0 {bits[2] * vdd}
{ic}
.options method=trap
.control
op
let x0 = v(xpump.xr) - v(out)
echo "OP $&x0"
destroy all
tran 1n 2u 0 2n uic
let x1 = v(xpump.xr)[length(v(xpump.xr)) - 1] - {vc}
let p1 = v(xpump.pg)[length(v(xpump.pg)) - 1]
echo "END $&x1 $&p1"
quit
.endc
.end
"""


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/h/pump_loop_start")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spinit()))
    for c in CORNERS:
        row = []
        for icode in range(8):
            for case in "ab":
                d = out / f"{c}_i{icode}{case}"
                d.mkdir(parents=True, exist_ok=True)
                (d / "start.sp").write_text(deck(c, icode, case))
                r = subprocess.run(["ngspice", "-b", "start.sp"], cwd=d, capture_output=True,
                                   text=True, env=env)
                m0 = re.search(r"OP\s+(\S+)", r.stdout)
                m1 = re.search(r"END\s+(\S+)\s+(\S+)", r.stdout)
                if not (m0 and m1):
                    row.append(f"I{icode}{case}: failed")
                    continue
                row.append(f"I{icode}{case}: op {1e3 * float(m0.group(1)):+.1f} "
                           f"end {1e3 * float(m1.group(1)):+.1f} mV")
        print(f"{c}: " + "; ".join(row))


if __name__ == "__main__":
    main()
