#!/usr/bin/env python3
"""Development run: ibrim_sampler alone, its decision against DIV - REF at its pins.

The sampler is driven by a REF clock (period 2 ns, 1 ns high) and DIV pulses (150 ps wide),
each through 100 ohm and with 4 fF on the pin, 40 ps ramps on both: one decision a reference
period, the DIV pulse offset from the REF edge by each value of OFFSETS_PS in turn (DIV - REF at
half the supply on the ideal sources). EARLY is read 0.9 ns after each REF edge; the first
decision (from the latches' start-up state) is left out. It prints the bracket of the decision
(the largest offset decided EARLY = 1, the smallest decided 0) and fails if the decisions are
not monotone. Per decision it also prints, from REF's mid-crossing at its pin: when EARLY
crossed half the supply (where it changed; the offsets alternate in sign, so EARLY flips at
almost every decision and the last flips are 0.5 ps from the threshold: the decision's
resolution time there), when the DIV side's dummy clear buffer (clrdum) fell (DIV's
falling-edge pulse, inside the decision window), and how long CLRB stayed below half the supply
at the clear (REF's falling-edge pulse). No clear margin is measured.

--seed N draws one mismatch sample (the kit's mismatch sections with .option seed=N);
--ref-load adds that many fF on REF's pin (to see the effect of a slower REF edge); --rs and
--cpin set both pins' source resistance and capacitance. Time step: at most 0.5 ps (--tmax),
trap, print step the same. The step is bounded because the arbiter's race is a few ps: at tt,
1 ps, 0.5 ps and 0.25 ps read the same bracket (-0.5 to 0 ps) and EARLY's times within 0.2 ps,
while at 2 ps (this probe's step until 21 Dec) ngspice stops with "Timestep too small" (trouble
with vdd#branch) at 19 ns, the decision at -3 ps. No row reads this run.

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
READ = 0.9e-9      # EARLY is read this long after each REF edge (start of its ramp), s
NODES = ["early", "refp", "divp", "clrdum", "clrb"]


def deck(corner: str, seed: int, ref_load_ff: float, tmax_ps: float, rs: float = 100.0,
         cpin_ff: float = 4.0) -> str:
    head = swap.header(corner)
    if seed:
        proc = swap.CORNERS[corner][0]
        head = head.replace(f"mos_{proc}\n", f"mos_{proc}_mismatch\n") + f"\n.option seed={seed}"
    pts = ["0 0"]
    for k, off in enumerate([OFFSETS_PS[0]] * FIRST + OFFSETS_PS):
        t = T0 + k * PER + off * 1e-12          # start of DIV's ramp (REF's at T0 + k PER)
        pts += [f"{t:.7e} 0", f"{t + RAMP:.7e} {{vdd}}", f"{t + RAMP + 110e-12:.7e} {{vdd}}",
                f"{t + 2 * RAMP + 110e-12:.7e} 0"]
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
        ".options method=trap",
        f".tran {tmax_ps}p {tstop:.6e} 0 {tmax_ps}p",
        ".control",
        "run",
        "wrdata early.txt v(early) v(refp) v(divp) v(xs.clrdum) v(xs.clrb)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def decisions(w: dict, vdd: float, n_first: int = FIRST, offsets=OFFSETS_PS) -> list:
    """One dict a decision (the first n_first left out) from the run's waves w ({node: (t, v)}
    for NODES): 'off' the offset asked (ps), 'pin' DIV - REF at the pins' half-supply rising
    crossings (ps), 'early' the bit read READ after the REF source's edge, 't_early' the last
    half-supply crossing of EARLY between REF's pin edge and the read, from REF's pin edge (ps;
    None if EARLY did not cross), 'n_early' the number of those crossings (more than one is a
    glitch), 't_dummy' clrdum's first fall after REF's pin edge (ps; None if none before the
    read) and 'clear_ps' the width of CLRB's low pulse before the next REF edge (ps).
    Raises ValueError for a missing node, a wrong count of edges or an unsettled EARLY."""
    for n in NODES:
        if n not in w:
            raise ValueError(f"sampler_pins: no wave {n!r}")
    n = len(offsets) + n_first
    t_r = wave.crossings(*w["refp"], vdd / 2)
    t_d = wave.crossings(*w["divp"], vdd / 2)
    if t_r.size != n or t_d.size != n:
        raise ValueError(f"sampler_pins: {t_r.size} REF and {t_d.size} DIV edges at the pins, "
                         f"{n} expected")
    t, v = w["early"]
    e_cross = np.sort(np.concatenate([wave.crossings(t, v, vdd / 2, "rise"),
                                      wave.crossings(t, v, vdd / 2, "fall")]))
    dum = wave.crossings(*w["clrdum"], vdd / 2, "fall")
    c_fall = wave.crossings(*w["clrb"], vdd / 2, "fall")
    c_rise = wave.crossings(*w["clrb"], vdd / 2, "rise")
    out = []
    for k, off in enumerate(offsets):
        j = k + n_first
        tr = t_r[j]
        t_read = T0 + j * PER + READ
        x = float(np.interp(t_read, t, v))
        if 0.1 * vdd < x < 0.9 * vdd:
            raise ValueError(f"sampler_pins: EARLY at {x:.3f} V after the offset {off} ps "
                             "(unsettled)")
        ec = e_cross[(e_cross > tr) & (e_cross < t_read)]
        dm = dum[(dum > tr) & (dum < t_read)]
        nxt = t_r[j + 1] if j + 1 < n else np.inf
        cf = c_fall[(c_fall > t_read) & (c_fall < nxt)]
        cr = c_rise[(c_rise > t_read) & (c_rise < nxt)]
        clear = (cr[0] - cf[0]) / 1e-12 if cf.size and cr.size and cr[0] > cf[0] else None
        out.append({"off": off, "pin": (t_d[j] - tr) / 1e-12, "early": int(x > vdd / 2),
                    "t_early": (ec[-1] - tr) / 1e-12 if ec.size else None,
                    "n_early": int(ec.size),
                    "t_dummy": (dm[0] - tr) / 1e-12 if dm.size else None,
                    "clear_ps": clear})
    return out


def bracket(ds: list) -> tuple:
    """(largest offset decided 1, smallest decided 0) from decisions(); raises ValueError if
    the offsets do not bracket the decision or the decisions are not monotone."""
    ones = [d["off"] for d in ds if d["early"]]
    zeros = [d["off"] for d in ds if not d["early"]]
    if not ones or not zeros:
        raise ValueError("sampler_pins: the offsets do not bracket the decision")
    lo, hi = max(ones), min(zeros)
    if not lo < hi:
        raise ValueError(f"sampler_pins: decisions not monotone (EARLY 1 at {lo} ps, 0 at {hi} ps)")
    return lo, hi


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(swap.CORNERS))
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--ref-load", type=float, default=0.0, help="extra fF on REF's pin")
    ap.add_argument("--tmax", type=float, default=0.5, help="max time step, ps")
    ap.add_argument("--rs", type=float, default=100.0, help="source resistance of both pins, ohm")
    ap.add_argument("--cpin", type=float, default=4.0, help="capacitance on each pin, fF")
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    swap.run_deck(out, "sampler_pins.sp", deck(args.corner, args.seed, args.ref_load, args.tmax,
                                               args.rs, args.cpin), "sampler_pins.py")
    vdd = swap.CORNERS[args.corner][1]
    try:
        ds = decisions(wave.read_wrdata(out / "early.txt", NODES), vdd)
        lo, hi = bracket(ds)
    except ValueError as e:
        sys.exit(str(e))
    f = lambda x: "   -   " if x is None else f"{x:7.1f}"
    print("* from REF's pin edge (ps): EARLY's crossing (if it changed), the dummy clear "
          "buffer's fall, CLRB's low width")
    for d in sorted(ds, key=lambda d: d["off"]):
        print(f"* DIV - REF {d['off']:6.1f} ps at the sources, {d['pin']:7.2f} ps at the pins: "
              f"EARLY {d['early']}; EARLY {f(d['t_early'])}"
              + (f" ({d['n_early']} crossings)" if d["n_early"] > 1 else "")
              + f", dummy {f(d['t_dummy'])}, CLRB low {f(d['clear_ps'])}")
    p1 = [d["pin"] for d in ds if d["early"]]
    p0 = [d["pin"] for d in ds if not d["early"]]
    print(f"at the pins: between {max(p1):.2f} and {min(p0):.2f} ps")
    print(f"decision between DIV - REF = {lo} and {hi} ps (corner {args.corner}, seed "
          f"{args.seed}, extra REF load {args.ref_load} fF, {args.rs} ohm, {args.cpin} fF, "
          f"max step {args.tmax} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
