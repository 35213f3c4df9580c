#!/usr/bin/env python3
"""Development run: the free ring's period after a VCTRL step (no row reads it).

Writes a deck for one corner and band into an output folder: ibrim_ring free-running (REF and SEL
low, EN stepped high at 1 ns), OUT loaded with 10 fF and FB with 3 fF, VCTRL held at --v0 and
stepped to --v1 at 100 ns, 300 ns of trap with a 10 ps maximum step; runs ngspice there and
prints the mean period over 5 ns windows before and after the step. A period that keeps moving
after the step, with every input still, is a slow state of the ring beside VCTRL.

    python3 benches/dev/ring_vstep.py --corner ss --band 0000 --v0 0.757 --v1 0.720 \
        --out build/dev/vstep
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.dev.swap import CORNERS, header, run_deck  # noqa: E402
from ibrim import wave  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    ap.add_argument("--band", default="0000", help="B3 B2 B1 B0 as four 0/1 digits")
    ap.add_argument("--v0", type=float, default=0.757)
    ap.add_argument("--v1", type=float, default=0.720)
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    vdd = CORNERS[args.corner][1]
    b = [int(c) * vdd for c in args.band]
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    deck = f"""* ibrim ring after a VCTRL step (development view; corner {args.corner})
{header(args.corner)}
.include {ROOT}/cells/ibrim_ring.sp
Vdd vdd 0 {vdd}
Vc vctrl 0 pwl(0 {args.v0} 100n {args.v0} 100.5n {args.v1})
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})
Vb3 b3 0 {b[0]}
Vb2 b2 0 {b[1]}
Vb1 b1 0 {b[2]}
Vb0 b0 0 {b[3]}
xring vdd 0 vctrl 0 0 en b3 b2 b1 b0 out fb own refm ibrim_ring
Cl out 0 10f
Cf fb 0 3f
.options method=trap
.tran 1p 300n 0 10p
.control
run
wrdata vstep.txt v(out)
.endc
.end
"""
    run_deck(out, "vstep.sp", deck, "ring_vstep.py")
    w = wave.read_wrdata(out / "vstep.txt", ["out"])
    t = wave.crossings(*w["out"], vdd / 2, "rise")
    p, tm = np.diff(t), t[1:]
    for a in (20, 60, 95, 102, 110, 120, 140, 170, 200, 240, 290):
        m = (tm > a * 1e-9) & (tm < (a + 5) * 1e-9)
        if not m.any():
            sys.exit(f"ring_vstep.py: no period in the window from {a} ns")
        print(f"* {a:4d} to {a + 5} ns: mean period {np.mean(p[m]) * 1e12:9.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
