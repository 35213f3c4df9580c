#!/usr/bin/env python3
"""Development probe of the realignment (no row reads it): ibrim_ring with ibrim_selcnt (N = 6),
VCTRL held, REF edges placed at chosen offsets from the ring's own edge, alternating with cycles
at zero offset, so that each offset is taken from a settled phase. Prints, per REF edge, the
offset at the mux (REFM fall - OWN fall), the realignment error at OUT, the REF-to-OUT lag and
the free periods' deviations in the cycle after; then the slope of the error against the offset.

    python3 benches/dev/realign_probe.py --corner tt --band 3 --vctrl 0.6983 --out build/dev/rp \
        [--offsets -200,-100,-50,0,50,100,200] [--save m,n2,seld]
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import capture_bench as cb  # noqa: E402
from benches.model_bench import Spice  # noqa: E402
from ibrim import measure, wave  # noqa: E402

CORNERS = {"tt": ("tt", 1.2, 27, "typ"), "ss": ("ss", 1.14, 125, "wcs"),
           "ff": ("ff", 1.26, -40, "bcs")}


class DevSpice(Spice):
    def __init__(self, out, corner, temp=None, cells=None):
        proc, vdd, t, pas = CORNERS[corner]
        t = t if temp is None else temp
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
        out = out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        self.dir = out
        self.header = out / "header.spice"
        self.header.write_text("\n".join([
            f".lib {models}/cornerMOSlv.lib mos_{proc}", f".lib {models}/cornerRES.lib res_{pas}",
            f".lib {models}/cornerCAP.lib cap_{pas}", f".temp {t}", f".param vdd={vdd}"]) + "\n")
        self.netlist = out / "cells.spice"
        self.netlist.write_text("".join((Path(cells or ROOT / "cells") / f"{c}.sp").read_text()
                                        for c in ("ibrim_ring", "ibrim_selcnt", "ibrim_lpf")))
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                        "set numdgt=10\n" + "".join(
                                            f"osdi {p}\n" for p in sorted(osdi.glob("*.osdi"))))
        os.environ["SPICE_USERINIT_DIR"] = str(out)
        self.vdd = vdd
        self.runs = 0
        self.cpu = {}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vctrl", type=float, required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--offsets", default="0,50,-50,100,-100,150,-150,200,-200,250,-250")
    ap.add_argument("--save", default="")
    ap.add_argument("--reuse", action="store_true", help="analyse probe.txt of an earlier run")
    ap.add_argument("--cells", default=None, help="folder of the cell files (default cells/)")
    a = ap.parse_args()
    sp = DevSpice(Path(a.out), a.corner, a.temp, a.cells)
    t0 = 2e-9
    # the capture bench's seek (5 ps step): the free period and where cycle 1's REF edge belongs
    t_free, ref_to_mux, t_own_n, _ = cb.seek(sp, a.band, a.vctrl, t0, 5e-12)
    period = cb.N_CAP * t_free
    shift = t_own_n - ref_to_mux - (t0 + period)
    offs = [float(s) * 1e-12 for s in a.offsets.split(",")]
    # cycle 1 on the own edge, two more at zero, then each offset followed by two cycles at
    # zero (every realignment restarts the ring's phase, so a cycle's interval less N T0 is its
    # offset for a clean replacement)
    d = [shift, 0.0, 0.0]
    for o in offs:
        d += [o, 0.0, 0.0]
    edges = cb.ref_edges(t0, period, d)
    extra = [s for s in a.save.split(",") if s]
    names = ["ref", "out", "own", "refm"] + extra
    bits = [((a.band >> k) & 1) * sp.vdd for k in (3, 2, 1, 0)]
    body = cb.CAP_BODY.format(vdd=sp.vdd, v=a.vctrl, pwl=cb.ref_pwl(edges, t0, sp.vdd),
                              b3=bits[0], b2=bits[1], b1=bits[2], b0=bits[3],
                              div_loads=cb.DIV_EST)
    tstop = edges[-1] + 1.5e-9
    vec = " ".join(f"v({n})" if "." not in n else f"v({n})" for n in names)
    ctl = [f"tran 1p {tstop:.4e} 0 5p", f"wrdata probe.txt {vec}", "echo done = 1"]
    if not (a.reuse and (sp.dir / "probe.txt").is_file()):
        vals, why = sp.run("probe", body, "\n".join(ctl), ["done"])
        if vals is None:
            sys.exit(why)
    w = wave.read_wrdata(sp.dir / "probe.txt", [f"{k}_{n}" for k, n in enumerate(names)])
    w = {n: w[f"{k}_{n}"] for k, n in enumerate(names)}
    h = sp.vdd / 2
    t_ref = wave.crossings(*w["ref"], h, "rise")
    t_out = wave.crossings(*w["out"], h, "rise")
    own = wave.crossings(*w["own"], h, "fall")
    refm = wave.crossings(*w["refm"], h, "fall")
    t0f = period / cb.N_CAP
    lat = measure.start_latency(t_out, t_ref)
    t_e, err, broken = measure.realignment_displacements(t_out, t_ref, cb.N_CAP, lat, strict=False)
    print(f"corner {a.corner} band {a.band} vctrl {a.vctrl} T0 {t0f*1e12:.2f} ps")
    print(" k  d_ps    x_ps    e_ps   lag_ps  free-period deviations after (ps)")
    xs, es = [], []
    for k in range(1, t_ref.size):
        r = refm[np.argmin(np.abs(refm - t_ref[k]))]
        x = r - own[np.argmin(np.abs(own - r))]
        j = np.argmin(np.abs(t_out - (t_ref[k] + lat)))
        lag = t_out[j] - t_ref[k]
        i = np.flatnonzero(np.isclose(t_e, t_ref[k], rtol=0, atol=1e-15))
        e = err[i[0]] if i.size else float("nan")
        per = np.diff(t_out[j:j + cb.N_CAP])
        dev = (per - t0f) * 1e12
        print(f"{k:2d} {d[k-1]*1e12:6.1f} {x*1e12:7.2f} {e*1e12:7.2f} {lag*1e12:7.2f}  "
              + " ".join(f"{v:6.2f}" for v in dev))
        if k >= 4 and (k - 4) % 3 == 0:
            xs.append(x)
            es.append(e)
    xs, es = np.array(xs), np.array(es)
    sel = np.abs(xs) <= 105e-12
    if sel.sum() >= 3:
        p = np.polyfit(xs[sel], es[sel], 1)
        print(f"slope of e against x over |x| <= 100 ps: {p[0]:.4f} (intercept {p[1]*1e12:.2f} ps)")
    for xx, ee in zip(xs, es):
        print(f"   x {xx*1e12:8.2f}  e {ee*1e12:8.2f}  e-x {(ee-xx)*1e12:7.2f}")


if __name__ == "__main__":
    main()
