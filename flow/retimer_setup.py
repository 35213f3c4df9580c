#!/usr/bin/env python3
"""The enable retimer's setup against REF's fall, for the SDC's falling-edge contract of ring_en.

The retimer (cells/ibrim_selcnt.sp: REF, ENI -> ENR) samples ENI, the logic's ring_en, at REF's
falling edge. Its header says when ENI is passed but gives no setup time, so this script
measures one on the schematic at tt (1.20 V), ss (1.14 V, passives wcs) and ff (1.26 V,
passives bcs), each at its own temperature (27, 125, -40 C) and at -40 and 125 C:

    python3 flow/retimer_setup.py [--out build/flow/retimer_setup] [--corners tt,ss,ff]
                                  [--cell cells/ibrim_selcnt.sp] [--only ss:125,tt:27]

Each run is one ngspice transient (one thread, 20 ns) of as many copies of ibrim_selcnt as it
has trials, each copy with its own REF (100 MHz, 50 % duty, 50 ps edges through 50 ohm into
2 fF, as in the retimer bench, first falling edge at 5.525 ns) and its own ENI (50 ps edges
through 50 ohm); ENR into 35 fF (the retimer bench's load) and the counter parked as in the
retimer bench. A trial is an edge and an offset s: ENI rises s before REF's first fall (ENI low
before), or falls s before REF's second fall (ENI high from the start); times at half the
supply. Its delay is ENR's change less that REF fall; an ENR change that did not come by the
end of the run counts as missed. An edge's setup is the least offset s of the grid from which
on (s and every larger offset) the delay stays within PUSHOUT (10 %) of the delay at
S_SETTLED (3 ns, well inside REF's 5 ns high half): a change that misses its fall comes a
REF period later or not in the run, and one that the cell passes after the fall (through its
open slave) comes later by about the lateness, so both fail the test. A first run on a
100 ps grid finds each edge's step, a second on a 20 ps grid inside it gives the setup.

It prints one `retimer_setup:` line a case and, as `name = number`, setup_ps (the largest
setup of all cases and both edges), with the case it comes from. It exits non-zero with no
figure when a run fails, a line can't be read, a settled trial finds no ENR change, or the
delays never settle.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "ibrim_selcnt.sp"
# corner: (process section, supply V, own temperature C, passives section)
CORNERS = {"tt": ("tt", 1.20, 27, "typ"), "ss": ("ss", 1.14, 125, "wcs"),
           "ff": ("ff", 1.26, -40, "bcs")}
TEMPS = (-40, 125)
PUSHOUT = 0.10
REF_FALL = {"rise": 5.525e-9, "fall": 15.525e-9}   # the REF fall each edge's trial aims at
S_SETTLED = 3.0e-9
COARSE = [round(-0.3e-9 + 0.1e-9 * i, 13) for i in range(13)]   # -0.3 .. 0.9 ns
COARSE_STEP, FINE_STEP = 0.1e-9, 0.02e-9
EDGES = ("rise", "fall")


class SetupError(Exception):
    """A run failed, a line can't be read, or the delays never settle."""


def cases(corners):
    """(corner, temperature) pairs: each corner at its own temperature and at TEMPS."""
    out = []
    for c in corners:
        if c not in CORNERS:
            raise SetupError(f"unknown corner {c!r}")
        out += [(c, t) for t in sorted({CORNERS[c][2], *TEMPS})]
    return out


# the cell's ports as the retimer bench ties them (the counter parked: CLK and FB low, N = 10,
# OWN and REFM high, FREE low, EN on ENR as in ibrim_core); RSTN, where the cell has one, high
TIES = {"VDD": "vdd", "VSS": "0", "CLK": "0", "FB": "0", "N1": "vdd", "N0": "0", "EN": "enr{k}",
        "SEL": "sel{k}", "DIV": "div{k}", "OWN": "vdd", "REFM": "vdd", "REFD": "refd{k}",
        "FREE": "0", "REF": "ref{k}", "ENI": "eni{k}", "ENR": "enr{k}", "RSTN": "vdd"}


def ports(text):
    """The port names on the cell file's `.subckt ibrim_selcnt` line (and its '+' lines)."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "ibrim_selcnt":
            names = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            names = [n for n in names if "=" not in n]
            unknown = [n for n in names if n not in TIES]
            if unknown or not names:
                raise SetupError(f"ibrim_selcnt: ports {unknown} have no tie here")
            return names
    raise SetupError("no .subckt ibrim_selcnt line in the cell file")


def deck(corner, temp, trials, cell=CELL):
    """The ngspice deck of one run: a copy of the cell for each trial (edge, s)."""
    pins = ports(Path(cell).read_text())
    proc, vdd, _, pas = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"* retimer setup: corner {corner}, {temp} C, {len(trials)} trials",
             f".lib {models}/cornerMOSlv.lib mos_{proc}",
             f".lib {models}/cornerRES.lib res_{pas}",
             f".lib {models}/cornerCAP.lib cap_{pas}",
             f".temp {temp}", f".param vdd={vdd}", f".include {Path(cell).resolve()}",
             "Vdd vdd 0 {vdd}",
             "Vref ref_src 0 pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)"]
    for k, (edge, s) in enumerate(trials):
        # ENI's mid-rail crossing at REF_FALL - s; the 50 ps edge starts 25 ps before it
        t0 = REF_FALL[edge] - s - 25e-12
        lo, hi = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
        lines += [f"Rref{k} ref_src ref{k} 50", f"Cref{k} ref{k} 0 2f",
                  f"Veni{k} eni_src{k} 0 pwl(0 {lo} {t0:.6e} {lo} {t0 + 50e-12:.6e} {hi})",
                  f"Reni{k} eni_src{k} eni{k} 50",
                  f"Xsc{k} " + " ".join(TIES[p].format(k=k) for p in pins) + " ibrim_selcnt",
                  f"Cenr{k} enr{k} 0 35f"]
    lines += [".options rshunt=1e12", ".tran 1p 20n 0 5p", ".control", "set num_threads=1",
              "run", "let vth = @vdd[dc] / 2"]
    for k, (edge, _) in enumerate(trials):
        nth = 1 if edge == "rise" else 2
        # a falling trial's ENR change after 11 ns: ENR rose first, at REF's first fall
        enr = "rise=1" if edge == "rise" else "fall=1 from=11n"
        lines += [f"let rf_{k} = -1", f"let en_{k} = -1",
                  f"meas tran rf_{k} when v(ref{k})=$&vth fall={nth}",
                  f"meas tran en_{k} when v(enr{k})=$&vth {enr}",
                  f"echo retimer_trial {k} $&rf_{k} $&en_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_TRIAL = re.compile(r"^retimer_trial (\d+) (\S+) (\S+)\s*$")


def parse(log, count):
    """{k: delay in s} from the deck's `retimer_trial` lines; math.inf where ENR did not change
    in the run. Every trial needs its line and its REF fall."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("retimer_trial"):
            continue
        m = _TRIAL.match(line)
        if not m:
            raise SetupError(f"can't read {line.strip()!r}")
        try:
            k, rf, en = int(m.group(1)), float(m.group(2)), float(m.group(3))
        except ValueError:
            raise SetupError(f"can't read {line.strip()!r}") from None
        if k in found or not 0 <= k < count:
            raise SetupError(f"trial {k} unexpected or twice")
        if rf <= 0:
            raise SetupError(f"trial {k}: no REF fall ({line.strip()!r})")
        found[k] = en - rf if en > 0 else math.inf
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise SetupError(f"no line for trials {missing}")
    return found


def setup_of(offsets, delays, settled, pushout=PUSHOUT):
    """The least offset s such that s and every larger offset give a delay after REF's fall and
    within pushout of settled; raises SetupError when the largest offset itself fails."""
    if len(offsets) != len(delays) or not offsets:
        raise SetupError("offsets and delays differ in number")
    if not 0 < settled < math.inf:
        raise SetupError(f"settled delay {settled} is not a change after REF's fall")
    best = None
    for s, d in sorted(zip(offsets, delays), reverse=True):
        if 0 < d <= settled * (1 + pushout):
            best = s
        else:
            break
    if best is None:
        raise SetupError("no offset passes (the delays never settle)")
    return best


def run(out, corner, temp, trials, cell, tag):
    name = f"{corner}_{'m' if temp < 0 else ''}{abs(temp)}C_{tag}"
    path = out / f"{name}.sp"
    path.write_text(deck(corner, temp, trials, cell))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=out, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(out)})
    log = done.stdout + done.stderr
    (out / f"{name}.log").write_text(log)
    if done.returncode:
        raise SetupError(f"ngspice {name}: exit {done.returncode} (see {out / name}.log)")
    return parse(log, len(trials))


def setups(grids, delays):
    """{edge: (setup, settled delay)} from grids {edge: offsets} and the delays of the trials
    in the order trials_of(grids) gives them."""
    result, k = {}, 0
    for edge in EDGES:
        n = len(grids[edge])
        settled = delays[k + n]
        result[edge] = (setup_of(grids[edge], [delays[k + i] for i in range(n)], settled),
                        settled)
        k += n + 1
    return result


def trials_of(grids):
    """Each edge's offsets, then its settled trial."""
    return [(edge, s) for edge in EDGES for s in grids[edge] + [S_SETTLED]]


def measure(out, corner, temp, cell=CELL):
    """{edge: (setup, settled delay)} in seconds for one corner and temperature."""
    coarse = {edge: COARSE for edge in EDGES}
    first = setups(coarse, run(out, corner, temp, trials_of(coarse), cell, "coarse"))
    fine = {}
    for edge in EDGES:
        s_c = first[edge][0]
        if s_c == COARSE[0]:
            raise SetupError(f"{corner} {temp} C, ENI {edge}: the grid's first offset passes")
        n = int(round(COARSE_STEP / FINE_STEP))
        fine[edge] = [round(s_c - COARSE_STEP + FINE_STEP * i, 13) for i in range(1, n + 1)]
    return setups(fine, run(out, corner, temp, trials_of(fine), cell, "fine"))


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "flow" / "retimer_setup"))
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--only", default="",
                    help="some of the cases, as corner:temp,... (to share a run over processes)")
    ap.add_argument("--cell", default=str(CELL),
                    help="the cell file (default cells/ibrim_selcnt.sp)")
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                    "set numdgt=10\n" + "".join(
                                        f"osdi {p}\n" for p in sorted(osdi.glob("*.osdi"))))
    worst = None
    try:
        todo = cases(a.corners.split(","))
        if a.only:
            want = [(c, int(t)) for c, t in (w.split(":") for w in a.only.split(","))]
            if any(w not in todo for w in want):
                raise SetupError(f"--only {a.only}: not among the cases {todo}")
            todo = want
        for corner, temp in todo:
            got = measure(out, corner, temp, a.cell)
            print(f"retimer_setup: {corner} {temp} C: setup rise {got['rise'][0] * 1e12:.0f} ps,"
                  f" fall {got['fall'][0] * 1e12:.0f} ps (settled delay "
                  f"{got['rise'][1] * 1e9:.3f} / {got['fall'][1] * 1e9:.3f} ns)", flush=True)
            for edge in EDGES:
                if worst is None or got[edge][0] > worst[0]:
                    worst = (got[edge][0], f"{corner} {temp} C, ENI {edge}")
    except SetupError as exc:
        print(f"retimer_setup: ERROR: {exc}", file=sys.stderr)
        return 1
    print(f"* the largest setup: {worst[1]}")
    print(f"setup_ps = {worst[0] * 1e12:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
