#!/usr/bin/env python3
"""Development probe (no row reads it): how the fastest band's fast end of the drawn ring moves
with its wiring. Takes the run folder of a ring-bench point of signoff/ibrim_ring.toml (its
cells.spice, the extracted ibrim_ring, and run.sp, whose first lines are the corner's header),
scales the extracted capacitors (all of them, or those on chosen nets), can drop the fixed
2 x 2 um cap_cmim of each bank, and runs one point a variant: band 0 at VCTRL = 0.85 V with the
ring bench's loads, f over the 4th to the 8th rising edge of OUT (as benches/ring.sp reads it).

    python3 benches/dev/wiring_scale.py RUN_FOLDER OUT_FOLDER NAME:SCALE[:NET=SCALE,...][:nofixed] ...

e.g. `... build/signoff/ibrim_ring/spec/ring/ss_temp_125 build/dev/ws all:1 half:0.5 \
mux:1:n1=0.3,n2=0.3,m=0.3,fbi=0.3 lean:0.4:nofixed`. SPICE_USERINIT_DIR must name a folder with
signoff's .spiceinit (build/signoff/ibrim_ring/spice after a signoff run). One ngspice thread a
variant, run one after another; prints `NAME f_mhz`.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

CAP = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")
DECK = """.include {cells}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 0.85
Vref ref 0 0
Vsel sel 0 0
Ven en_s 0 pwl(0 0 100p 0 140p {{vdd}})
Ren en_s en 100
Xdut vdd 0 vctrl ref sel en 0 0 0 0 out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cload_own own 0 5f
Cload_refm refm 0 5f
.options method=trap
.control
set num_threads=1
tran 20p 14n 0 20p
meas tran ta when v(out)={vth} rise=4
meas tran tb when v(out)={vth} rise=8
let f_mhz = 4e-6 / (tb - ta)
print f_mhz
.endc
.end
"""


def scaled(cells, scale, nets, nofixed):
    out = []
    for line in cells.splitlines():
        m = CAP.match(line)
        if m:
            a, b = m.group(2), m.group(3)
            s = nets.get(a, nets.get(b, scale))
            line = f"{m.group(1)} {a} {b} {float(m.group(4)) * s:.6e}"
        if nofixed and "cap_cmim l=2u w=2u" in line:
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    run, out = Path(argv[0]), Path(argv[1])
    cells = (run / "cells.spice").read_text()
    head = (run / "run.sp").read_text().splitlines(True)
    header = "".join(l for l in head[:12] if not l.startswith(".include cells"))
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", header, re.M).group(1))
    out.mkdir(parents=True, exist_ok=True)
    for spec in argv[2:]:
        parts = spec.split(":")
        name, scale = parts[0], float(parts[1])
        nets, nofixed = {}, False
        for p in parts[2:]:
            if p == "nofixed":
                nofixed = True
            else:
                nets.update({k: float(v) for k, v in (kv.split("=") for kv in p.split(","))})
        (out / f"{name}_cells.spice").write_text(scaled(cells, scale, nets, nofixed))
        deck = out / f"{name}.sp"
        deck.write_text(header + DECK.format(cells=f"{name}_cells.spice", vth=vdd / 2))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(os.environ["SPICE_USERINIT_DIR"]).resolve()))
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=out, capture_output=True, text=True,
                           env=env)
        (out / f"{name}.log").write_text(p.stdout + p.stderr)
        m = re.search(r"^f_mhz\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
        if p.returncode != 0 or not m:
            raise SystemExit(f"{name}: no frequency (see {out / name}.log)")
        print(f"{name} {float(m.group(1)):.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
