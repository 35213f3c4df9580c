#!/usr/bin/env python3
"""Development probe: the pump's static UP/DN ratio at the loop's operating points, and its trim.

For each corner (tt, ss, ff; no mismatch) the pump (cells/ibrim_pump.sp) fed by ibrim_bias, OUT
held by a source, UP or DN held on (as benches/pump.sp): Iup, Idn and Iup/Idn - 1 at the loop's
VCTRL and I code (those of benches/pfd.sp: tt 0.595 V I = 010, ss 0.777 V I = 101, ff 0.587 V
I = 010) for T = 0, and the UP current at every trim code -16..15 (in % of Idn at T = 0).
Usage: python3 benches/dev/pump_ratio.py [OUTDIR] [tt ss ff]; one ngspice thread a run. The
start-up file (.spiceinit with the kit's OSDI models) is written to build/h/spinit.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
MOD = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {  # mos, passives, temp, vdd, VCTRL, I code
    "tt": ("tt", "typ", 27, 1.20, 0.595, 2),
    "ss": ("ss", "wcs", 125, 1.14, 0.777, 5),
    "ff": ("ff", "bcs", -40, 1.26, 0.587, 2),
}


def spinit():
    """The folder of an ngspice start-up file like signoff's (one thread, the kit's OSDI models),
    written to build/h/spinit if it is not there; returns it (for SPICE_USERINIT_DIR)."""
    folder = ROOT / "build/h/spinit"
    f = folder / ".spiceinit"
    if not f.exists():
        folder.mkdir(parents=True, exist_ok=True)
        osdi = sorted(pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
                      .glob("*.osdi"))
        f.write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                "set numdgt=10"] + [f"osdi {x}" for x in osdi]) + "\n")
    return folder


def deck(corner):
    mos, pas, temp, vdd, vc, icode = CORNERS[corner]
    bits = [(icode >> k) & 1 for k in (2, 1, 0)]
    return f"""* pump ratio probe at {corner}
.lib {MOD}/cornerMOSlv.lib mos_{mos}
.lib {MOD}/cornerRES.lib res_{pas}
.lib {MOD}/cornerCAP.lib cap_{pas}
.temp {temp}
.param vdd={vdd}
.include {ROOT}/cells/ibrim_bias.sp
.include {os.environ.get("PUMP_CELL", ROOT / "cells/ibrim_pump.sp")}
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 up upb dn dnb ibias i2 i1 i0 t4 t3 t2 t1 t0 en out ibrim_pump
Vout out 0 {vc}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vi2 i2 0 {bits[0] * vdd}
Vi1 i1 0 {bits[1] * vdd}
Vi0 i0 0 {bits[2] * vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
set num_threads=1
let v1 = {vdd}
alter vdn dc = v1
alter vdnb dc = 0
dc vout 0.3 0.95 0.005
let idn = -i(vout)
print idn > dn_sweep.txt
destroy all
op
let i0 = -i(vout)
echo "IDN0 $&i0"
destroy all
alter vdn dc = 0
alter vdnb dc = v1
alter vup dc = v1
alter vupb dc = 0
dc vout 0.3 0.95 0.005
let iup = i(vout)
print iup > up_sweep.txt
destroy all
let t = -16
while t < 16
  let u = t
  if u < 0
    let u = u + 32
  end
  let b4 = floor(u / 16)
  let b3 = floor(u / 8) - 2 * floor(u / 16)
  let b2 = floor(u / 4) - 2 * floor(u / 8)
  let b1 = floor(u / 2) - 2 * floor(u / 4)
  let b0 = u - 2 * floor(u / 2)
  alter vt4 dc = b4 * v1
  alter vt3 dc = b3 * v1
  alter vt2 dc = b2 * v1
  alter vt1 dc = b1 * v1
  alter vt0 dc = b0 * v1
  op
  let iu = i(vout)
  echo "TRIM $&t $&iu"
  destroy all
  let t = t + 1
end
quit
.endc
.end
"""


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/h/pump_ratio")
    corners = sys.argv[2:] or list(CORNERS)
    for c in corners:
        d = out / c
        d.mkdir(parents=True, exist_ok=True)
        (d / "probe.sp").write_text(deck(c))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(spinit()))
        r = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=d, capture_output=True, text=True,
                           env=env)
        (d / "run.log").write_text(r.stdout + r.stderr)
        m = re.search(r"IDN0\s+(\S+)", r.stdout)
        idn = float(m.group(1))
        trim = {int(float(a)): float(b) for a, b in re.findall(r"TRIM\s+(\S+)\s+(\S+)", r.stdout)}
        vc = CORNERS[c][4]
        up = trim[0]
        # the sweeps: ratio over VCTRL +- 0.1 V
        def sweep(name):
            vals = []
            for line in (d / name).read_text().splitlines():
                f = line.split()
                if len(f) == 3 and f[0].isdigit():
                    vals.append((float(f[1]), float(f[2])))
            return vals
        su, sd = sweep("up_sweep.txt"), sweep("dn_sweep.txt")
        rat = " ".join(f"{v:.3f}:{100 * (iu / idd - 1):+.2f}" for (v, iu), (_, idd) in zip(su, sd)
                       if abs(v - vc) < 0.101 and round(v * 1000) % 25 == 0)
        steps = [100 * (trim[t + 1] - trim[t]) / idn for t in range(-16, 15)]
        print(f"{c}: VCTRL {vc} V  Idn {idn * 1e6:.2f} uA  Iup(T=0) {up * 1e6:.2f} uA  "
              f"Iup/Idn - 1 {100 * (up / idn - 1):+.2f} %")
        print(f"{c}: ratio (%) over VCTRL: {rat}")
        print(f"{c}: trim steps (% of Idn) -16..15: " + " ".join(f"{s:.2f}" for s in steps))
        print(f"{c}: Iup(-16) {100 * (trim[-16] / idn - 1):+.2f} %  Iup(15) {100 * (trim[15] / idn - 1):+.2f} %")


if __name__ == "__main__":
    main()
