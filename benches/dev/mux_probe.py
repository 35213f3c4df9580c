#!/usr/bin/env python3
"""Development run: the delays of the ring's mux paths and of their replicas (no row reads it).

Writes a deck for one corner into an output folder: ibrim_ring with ibrim_selcnt, the prescaler
and the output buffer (200 fF on CLKOUT, 8 fF on DIV and REFD for the PFD's and the sampler's
inputs, 2 fF of wire on OWN and REFM), REF at 100 MHz through 50 ohm, VCTRL held by a source,
N = 10, 66 ns of trap with a 5 ps maximum step; runs ngspice there and prints, from the waveforms,
the delays from fbi and REF to the mux's NAND3 outputs n1 and n2 and to their replicas OWN and
REFM, from n1 and n2 to the mux output m, and from OWN and REFM to DIV and REFD, with the 20-80 %
edge times. It shows whether the replicas keep the timing of the mux's own paths; it does not
need the ring to be realigned (VCTRL is held, not locked).

    python3 benches/dev/mux_probe.py --corner tt --vctrl 0.722 --out build/dev/probe
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.dev.swap import CORNERS, header, run_deck  # noqa: E402
from ibrim import measure, wave  # noqa: E402

NAMES = ["ref", "n1", "n2", "own", "refm", "m", "div", "refd", "fbi", "clkout", "fb", "sel"]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--vctrl", type=float, default=0.722)
    ap.add_argument("--band", default="0011", help="B3 B2 B1 B0 as four 0/1 digits")
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    vdd = CORNERS[args.corner][1]
    b = [int(c) * vdd for c in args.band]
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cells = "\n".join(f".include {ROOT}/cells/ibrim_{c}.sp"
                      for c in ("ring", "selcnt", "prescaler", "outbuf"))
    deck = f"""* ibrim mux probe (development view; corner {args.corner})
{header(args.corner)}
{cells}
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 5.5n 50p 50p 4.95n 10n)
Rref ref_src ref 50
Vc vctrl 0 {args.vctrl}
VEN en 0 pulse(0 {vdd} 4.5n 50p 50p 1 2)
Vb3 b3 0 {b[0]}
Vb2 b2 0 {b[1]}
Vb1 b1 0 {b[2]}
Vb0 b0 0 {b[3]}
Vn1 n1c 0 {vdd}
Vn0 n0c 0 0
xring vdd 0 vctrl ref sel en b3 b2 b1 b0 out fb own refm ibrim_ring
* the retimer's RSTN (the chip's reset; the retimer's ENR is unused here): low at the operating
* point, high from 0.15 ns on, through 50 ohm
VRSTN rstn_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Rrstn rstn_src rstn 50
xsel vdd 0 out fb n1c n0c en sel div own refm refd 0 ref en enr_unused rstn ibrim_selcnt
xpre vdd 0 out en d32 ibrim_prescaler
xob vdd 0 out clkout vdd en ibrim_outbuf
Cl clkout 0 200f
Cd div 0 8f
Cr refd 0 8f
Cw1 own 0 2f
Cw2 refm 0 2f
.options rshunt=1e12
.tran 1p 66n 0 5p
.control
run
wrdata probe.txt v(ref) v(xring.n1) v(xring.n2) v(own) v(refm) v(xring.m) v(div) v(refd) v(xring.fbi) v(clkout) v(fb) v(sel)
.endc
.end
"""
    run_deck(out, "probe.sp", deck, "mux_probe.py")
    w = wave.read_wrdata(out / "probe.txt", NAMES)

    def cross(name, edge, level=0.5):
        return wave.crossings(*w[name], level * vdd, edge)

    def lags(a, b, reach=300e-12):
        """For each time in a, the first time of b within [a - 20 ps, a + reach)."""
        got = []
        for x in a:
            k = np.searchsorted(b, x - 20e-12)
            if k < len(b) and b[k] - x < reach:
                got.append(b[k] - x)
        if not got:
            sys.exit("mux_probe.py: an edge pair was not found")
        return np.array(got) * 1e12

    pairs = [("fbi rise -> n1 fall", ("fbi", "rise"), ("n1", "fall")),
             ("fbi rise -> OWN fall", ("fbi", "rise"), ("own", "fall")),
             ("REF rise -> n2 fall", ("ref", "rise"), ("n2", "fall")),
             ("REF rise -> REFM fall", ("ref", "rise"), ("refm", "fall")),
             ("n1 fall -> m rise", ("n1", "fall"), ("m", "rise")),
             ("n2 fall -> m rise", ("n2", "fall"), ("m", "rise")),
             ("OWN fall -> DIV rise", ("own", "fall"), ("div", "rise")),
             ("REFM fall -> REFD rise", ("refm", "fall"), ("refd", "rise"))]
    for label, a, b in pairs:
        d = lags(cross(*a), cross(*b))
        print(f"* {label}: {' '.join(f'{x:.2f}' for x in d[-6:])} ps (last of {d.size})")
    for name, edge in [("fbi", "rise"), ("ref", "rise"), ("n1", "fall"), ("n2", "fall"),
                       ("own", "fall"), ("refm", "fall")]:
        first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        t_end = cross(name, edge, last)[-1]
        t_start = cross(name, edge, first)
        t_start = t_start[t_start < t_end][-1]
        print(f"* {name} {edge} 20-80 %: {(t_end - t_start) * 1e12:.1f} ps (last edge)")
    # the realignment error of each reference cycle where it is read (CLKOUT, as the loop bench
    # reads it) and at the mux output m, beside DIV - REFD at the PFD's inputs
    t_ref = cross("ref", "rise")
    for name in ("clkout", "m"):
        t_clk = cross(name, "rise")
        lat = measure.start_latency(t_clk, t_ref)
        _, err = measure.realignment_displacements(t_clk, t_ref, 10, lat)
        print(f"* realignment error at {name}: {' '.join(f'{x * 1e12:.2f}' for x in err)} ps")
        j = np.argmin(np.abs(t_clk[:, None] - (t_ref + lat)[None, :]), axis=0)
        j = j[j >= 10]
        per = np.diff(t_clk)
        for k in j[-2:]:
            print(f"* {name} periods ending with the replaced edge at {t_clk[k] * 1e9:.3f} ns: "
                  + " ".join(f"{x * 1e12:.1f}" for x in per[k - 10:k]) + " ps")
    d = cross("div", "rise")
    r = cross("refd", "rise")
    print("* DIV - REFD: " + " ".join(f"{(x - r[np.argmin(np.abs(r - x))]) * 1e12:.2f}" for x in d)
          + " ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
