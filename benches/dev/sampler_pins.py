#!/usr/bin/env python3
"""Development run: ibrim_sampler alone, its decision against DIV - REF at its pins.

The sampler is driven by a REF clock (period 2 ns, 1 ns high) and DIV pulses (150 ps wide),
each through 100 ohm and with 4 fF on the pin, 40 ps ramps on both: one decision a reference
period, the DIV pulse offset from the REF edge by each value of OFFSETS_PS in turn (DIV - REF at
half the supply on the ideal sources). EARLY is read 0.9 ns after each REF edge; the first decision (from the latches' start-up
state) is left out. It prints the
bracket of the decision (the largest offset decided EARLY = 1, the smallest decided 0) and
fails if the decisions are not monotone. --seed N draws one mismatch sample (the kit's mismatch
sections with .option seed=N); --ref-load adds that many fF on REF's pin (to see the effect of
a slower REF edge); --rs and --cpin set both pins' source resistance and capacitance. Max time step 2 ps (--tmax), trap. No row reads this run.

    python3 benches/dev/sampler_pins.py --corner tt --out build/dev/samp_tt [--seed 3]
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
import swap  # noqa: E402
from ibrim import wave  # noqa: E402

OFFSETS_PS = [-20, 20, -10, 10, -6, 6, -4, 4, -3, 3, -2, 2, -1, 1, -0.5, 0.5, 0]
FIRST = 1           # decisions before the first offset (the latches' start-up state), left out
T0 = 1e-9          # first REF edge (start of its ramp), s
PER = 2e-9         # REF period, s (REF high 1 ns: the decision takes ~0.45 ns)
RAMP = 40e-12      # 0-100 % ramps, s


def deck(corner: str, seed: int, ref_load_ff: float, tmax_ps: float, rs: float = 100.0,
         cpin_ff: float = 4.0) -> str:
    head = swap.header(corner)
    if seed:
        proc = swap.CORNERS[corner][0]
        head = head.replace(f"mos_{proc}\n", f"mos_{proc}_mismatch\n") + f"\n.option seed={seed}"
    pts = ["0 0"]
    for k, off in enumerate([OFFSETS_PS[0]] * FIRST + OFFSETS_PS):
        t = T0 + k * PER + off * 1e-12          # start of DIV's ramp (REF's at T0 + k PER)
        pts += [f"{t:.6e} 0", f"{t + RAMP:.6e} {{vdd}}", f"{t + RAMP + 110e-12:.6e} {{vdd}}",
                f"{t + 2 * RAMP + 110e-12:.6e} 0"]
    tstop = T0 + (FIRST + len(OFFSETS_PS)) * PER
    return "\n".join([
        f"* sampler decision at its pins (development run, corner {corner}, seed {seed})",
        head,
        f".include {swap.ROOT}/cells/ibrim_sampler.sp",
        "Vdd vdd 0 {vdd}",
        f"Vref rs 0 pulse(0 {{vdd}} {T0} {RAMP} {RAMP} {PER / 2 - RAMP} {PER})",
        f"Rr rs refp {rs}",
        "Vdiv ds 0 pwl(" + " ".join(pts) + ")",
        f"Rd ds divp {rs}",
        f"Cr refp 0 {cpin_ff + ref_load_ff}f",
        f"Cd divp 0 {cpin_ff}f",
        "xs vdd 0 refp divp early ibrim_sampler",
        "Ce early 0 10f",
        f".tran {min(1.0, tmax_ps)}p {tstop:.6e} 0 {tmax_ps}p",
        ".control",
        "run",
        "wrdata early.txt v(early) v(refp) v(divp)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(swap.CORNERS))
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--ref-load", type=float, default=0.0, help="extra fF on REF's pin")
    ap.add_argument("--tmax", type=float, default=2.0, help="max time step, ps")
    ap.add_argument("--rs", type=float, default=100.0, help="source resistance of both pins, ohm")
    ap.add_argument("--cpin", type=float, default=4.0, help="capacitance on each pin, fF")
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    swap.run_deck(out, "sampler_pins.sp", deck(args.corner, args.seed, args.ref_load, args.tmax, args.rs, args.cpin),
                  "sampler_pins.py")
    vdd = swap.CORNERS[args.corner][1]
    w = wave.read_wrdata(out / "early.txt", ["early", "refp", "divp"])
    t, v = w["early"]
    # DIV - REF as the pins see it (half-supply crossings), per decision
    t_r = wave.crossings(*w["refp"], vdd / 2)
    t_d = wave.crossings(*w["divp"], vdd / 2)
    if t_r.size != len(OFFSETS_PS) + FIRST or t_d.size != len(OFFSETS_PS) + FIRST:
        sys.exit(f"sampler_pins.py: {t_r.size} REF and {t_d.size} DIV edges at the pins")
    pin_off = (t_d - t_r)[FIRST:] / 1e-12
    early = []
    for k, off in enumerate(OFFSETS_PS):
        x = float(np.interp(T0 + (k + FIRST) * PER + 0.9e-9, t, v))
        if 0.1 * vdd < x < 0.9 * vdd:
            sys.exit(f"sampler_pins.py: EARLY at {x:.3f} V after the offset {off} ps (unsettled)")
        early.append(int(x > vdd / 2))
    for off, po, e in sorted(zip(OFFSETS_PS, pin_off, early)):
        print(f"* DIV - REF {off:6.1f} ps at the sources, {po:7.2f} ps at the pins: EARLY {e}")
    p1 = [p for p, e in zip(pin_off, early) if e]
    p0 = [p for p, e in zip(pin_off, early) if not e]
    ones = [o for o, e in zip(OFFSETS_PS, early) if e]
    zeros = [o for o, e in zip(OFFSETS_PS, early) if not e]
    if not ones or not zeros:
        sys.exit("sampler_pins.py: the offsets do not bracket the decision")
    lo, hi = max(ones), min(zeros)
    if not lo < hi:
        sys.exit(f"sampler_pins.py: decisions not monotone (EARLY 1 at {lo} ps, 0 at {hi} ps)")
    print(f"at the pins: between {max(p1):.2f} and {min(p0):.2f} ps" if p1 and p0 else "")
    print(f"decision between DIV - REF = {lo} and {hi} ps (corner {args.corner}, seed "
          f"{args.seed}, extra REF load {args.ref_load} fF, {args.rs} ohm, {args.cpin} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
