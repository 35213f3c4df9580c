#!/usr/bin/env python3
"""Development run: drift of the free-running ring's period at a fixed VCTRL (no row reads it).

Writes a deck for one corner and band into an output folder: ibrim_ring free-running (REF and SEL
low, EN stepped high), VCTRL held, OUT loaded with 10 fF and FB with 3 fF, OWN and REFM with 5 fF,
600 ns of trap with a 10 ps maximum step; runs ngspice there and prints the mean period over
windows of 20 periods at a few times, and the level of the band bank's node k3 (the bottom plate
of the MSB's capacitors, floating when B3 is low). A drift that lasts while every input is still
is a second state of the ring, beside VCTRL.

    python3 benches/dev/ring_drift.py --corner ss --band 0000 --vctrl 0.70 --out build/dev/drift
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.dev.swap import CORNERS, header, run_deck  # noqa: E402
from ibrim import wave  # noqa: E402

import numpy as np  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--band", default="0011", help="B3 B2 B1 B0 as four 0/1 digits")
    ap.add_argument("--vctrl", type=float, default=0.70)
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    if len(args.band) != 4 or set(args.band) - {"0", "1"}:
        sys.exit("ring_drift.py: --band takes four digits 0/1, B3 first")
    vdd = CORNERS[args.corner][1]
    b = [int(c) * vdd for c in args.band]
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    deck = f"""* ibrim ring drift (development view; corner {args.corner}, band {args.band})
{header(args.corner)}
.include {ROOT}/cells/ibrim_ring.sp
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {args.vctrl}
Vref ref 0 0
Vsel sel 0 0
Ven en_s 0 pwl(0 0 100p 0 140p {vdd})
Ren en_s en 100
Vb3 b3 0 {b[0]}
Vb2 b2 0 {b[1]}
Vb1 b1 0 {b[2]}
Vb0 b0 0 {b[3]}
Xdut vdd 0 vctrl ref sel en b3 b2 b1 b0 out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cown own 0 5f
Crefm refm 0 5f
.options method=trap
.tran 5p 600n 0 10p
.control
run
wrdata drift.txt v(out) v(xdut.xk2.k3)
.endc
.end
"""
    run_deck(out, "drift.sp", deck, "ring_drift.py")
    w = wave.read_wrdata(out / "drift.txt", ["out", "k3"])
    t_rise = wave.crossings(*w["out"], vdd / 2, "rise")
    p = np.diff(t_rise)
    if p.size < 60:
        sys.exit(f"ring_drift.py: only {p.size} periods in 600 ns")
    for j in [5, 20, 50, 100, 200, 300, 400, p.size - 20]:
        if j + 20 <= p.size:
            print(f"* periods {j}..{j + 19} (from {t_rise[j] * 1e9:.1f} ns): "
                  f"mean {p[j:j + 20].mean() * 1e12:.2f} ps")
    k3 = w["k3"][1]
    print(f"* k3: mean of the first 2000 samples {k3[:2000].mean():.3f} V, of the last 2000 "
          f"{k3[-2000:].mean():.3f} V; range of the last 5000 {k3[-5000:].min():.3f} to "
          f"{k3[-5000:].max():.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
