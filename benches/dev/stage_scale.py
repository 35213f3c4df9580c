#!/usr/bin/env python3
"""Development aid (no row reads it): a copy of the drawn ring's extraction with the starved
stages' devices resized in place, for benches/dev/realign_probe.py --cells. Every device of
inv2 (FB; its source nodes xs2_sn, xs2_sp) and of inv1 (a1; xs1_sn, xs1_sp) has its width and
its diffusion areas and perimeters scaled, nmos side and pmos side apart (the drawing's wiring
is kept as extracted).

    python3 benches/dev/stage_scale.py EXTRACTED OUTDIR KN2 KP2 [KN1 KP1] [--keep-mpf]

EXTRACTED: an extracted ibrim_ring netlist (build/h/<run>/netlists/ibrim_ring.spice of
`signoff run signoff/ibrim_ring.toml`); OUTDIR gets ibrim_ring.sp and copies of
cells/ibrim_selcnt.sp and cells/ibrim_lpf.sp. --keep-mpf leaves the fixed pmos (gate on VSS).
"""
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def scaled(line, k):
    def one(m):
        return f"{m.group(1)}={float(m.group(2)) * k:.6g}{m.group(3)}"
    return re.sub(r"\b(w|ad|as|pd|ps)=([0-9.e+-]+)([a-z]*)", one, line)


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    keep_mpf = "--keep-mpf" in sys.argv
    src, out = Path(args[0]), Path(args[1])
    kn2, kp2 = float(args[2]), float(args[3])
    kn1, kp1 = (float(args[4]), float(args[5])) if len(args) > 5 else (1.0, 1.0)
    stages = {("FB", "xs2_sn"): kn2, ("xs2_sn", "VSS"): kn2, ("FB", "xs2_sp"): kp2,
              ("xs2_sp", "VDD"): kp2, ("a1", "xs1_sn"): kn1, ("xs1_sn", "VSS"): kn1,
              ("a1", "xs1_sp"): kp1, ("xs1_sp", "VDD"): kp1}
    lines, n = [], 0
    for line in src.read_text().splitlines():
        w = line.split()
        if line.startswith("X") and len(w) > 5 and w[5].startswith("sg13_lv_"):
            for pair, k in stages.items():
                nmos_pair = pair[1] in ("VSS",) or pair[1].endswith("_sn")
                if {w[1], w[3]} == set(pair) and (w[5] == "sg13_lv_nmos") == nmos_pair:
                    if not (keep_mpf and w[5] == "sg13_lv_pmos" and w[2] == "VSS"):
                        line, n = scaled(line, k), n + 1
                    break
        lines.append(line)
    out.mkdir(parents=True, exist_ok=True)
    (out / "ibrim_ring.sp").write_text("\n".join(lines) + "\n")
    for c in ("ibrim_selcnt", "ibrim_lpf"):
        shutil.copy(ROOT / "cells" / f"{c}.sp", out / f"{c}.sp")
    print(f"{n} devices resized into {out / 'ibrim_ring.sp'}")


if __name__ == "__main__":
    main()
