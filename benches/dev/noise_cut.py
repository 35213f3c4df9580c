#!/usr/bin/env python3
"""Development probe: the model bench's noise runs (benches/noise_runs.py) again at one noise
point, with their CPU by run and rj, for cuts of the runs' cost compared side by side.

Reads one noise point's folder of the model bench (`signoff sim signoff/ibrim.toml model ...`:
the point at N = 10 and the corner's own temperature, which holds header.spice, cells.spice,
prerun.sp, pumpnoise.sp and command.log), runs noise_runs.measure again in OUT_FOLDER on the
same header, netlist, band, lock VCTRL and pump deck and the run's ngspice start-up file (no
run cache: every deck is simulated),
and prints the CPU of each ngspice run and rj_noise_ps with its parts, as
benches/model_bench.py's noise_estimate computes them from the figures that the bench printed
(loop_beta, realign_factor, realign_mu, the loop ring's K_T, C, pump_on_ps). rj_ps adds the
point's printed rj_trim_ps in power, as the bench does.

Options (each a cut tried; none changes benches/noise_runs.py; without them, its own settings):
  --klu         the transient decks (prerun, reference, kicks) with .options klu (never the
                .noise decks: KLU breaks .noise)
  --steps N     noise_runs.STEPS_PER_PERIOD = N
  --phases N    noise_runs.FROZEN_PHASES = N
  --fast-uniform 0|1   noise_runs.FAST_UNIFORM: 1 reads a fast node's noise at the uniform
                phases too, as the second cut did (with --steps 200: the second cut's runs)
Usage: python3 benches/dev/noise_cut.py POINT_FOLDER OUT_FOLDER [options]
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench as mb  # noqa: E402
import noise_runs  # noqa: E402
from ibrim import model as m  # noqa: E402

NUM = r"([-+0-9.eE]+)"
FIELDS = {
    "beta": rf"^loop_beta = {NUM}$",
    "rho": rf"^realign_factor = {NUM}$",
    "mu": rf"^realign_mu = {NUM}$",
    "k_t_ns": rf"K_T there {NUM} ns/V",
    "c_pf": rf"loop node capacitance \(AC, 1 MHz\) {NUM} pF",
    "n": rf"^realign_ratio = {NUM}$",
    "pump_on_ps": rf"^pump_on_ps = {NUM}$",
    "rj_ps": rf"^rj_ps = {NUM}$",
    "rj_noise_ps": rf"^rj_noise_ps = {NUM}$",
    "rj_trim_ps": rf"^rj_trim_ps = {NUM}$",
}
TRANSIENTS = ("prerun", "reference", "kicks")


class Spice(mb.Spice):
    """The model bench's runner (it keeps no run cache and times every run), with KLU optional in
    the transient decks."""

    klu = False

    def ngspice(self, name, text):
        if self.klu and name in TRANSIENTS:
            if ".options method=trap" not in text:
                raise SystemExit(f"{name}: no '.options method=trap' line to add klu to")
            text = text.replace(".options method=trap", ".options method=trap klu", 1)
        try:
            return super().ngspice(name, text)
        except mb.BenchError as exc:
            raise SystemExit(str(exc)) from None

def point(folder):
    """(figures, band, v_lock, pump body) of a noise point's folder."""
    log = (folder / "command.log").read_text()
    v = {}
    for k, pat in FIELDS.items():
        mo = re.search(pat, log, re.M)
        if mo is None:
            sys.exit(f"{folder}/command.log: no {k} (not a noise point of the model bench?)")
        v[k] = float(mo.group(1))
    pre = (folder / "prerun.sp").read_text()
    mo = re.search(r"^Vctrl vctrl 0 ([-+0-9.eE]+)$", pre, re.M)
    if mo is None:
        sys.exit(f"{folder}/prerun.sp: no Vctrl line")
    v_lock = float(mo.group(1))
    bits = {}
    for k in (3, 2, 1, 0):
        mo = re.search(rf"^Vb{k} b{k} 0 ([-+0-9.eE]+)$", pre, re.M)
        if mo is None:
            sys.exit(f"{folder}/prerun.sp: no Vb{k} line")
        bits[k] = float(mo.group(1)) > 0
    band = sum(1 << k for k, on in bits.items() if on)
    deck = (folder / "pumpnoise.sp").read_text()
    mo = re.search(r"^\.include [^\n]*\n\.include [^\n]*\n(.*)\n" + re.escape(noise_runs.PUMP_HOLD)
                   + r"\n\.control\n", deck, re.S | re.M)
    if mo is None:
        sys.exit(f"{folder}/pumpnoise.sp: its body cannot be read")
    return v, band, v_lock, mo.group(1)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--klu", action="store_true")
    ap.add_argument("--steps", type=int)
    ap.add_argument("--phases", type=int)
    ap.add_argument("--fast-uniform", type=int, choices=(0, 1))
    a = ap.parse_args()
    v, band, v_lock, pump_body = point(a.folder)
    if a.steps:
        noise_runs.STEPS_PER_PERIOD = a.steps
    if a.fast_uniform is not None:
        noise_runs.FAST_UNIFORM = bool(a.fast_uniform)
    if a.phases:
        noise_runs.FROZEN_PHASES = a.phases
    a.out.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(a.out.resolve())
    os.environ["SIGNOFF_HEADER"] = str((a.folder / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((a.folder / "cells.spice").resolve())
    hdr = (a.folder / "header.spice").read_text()
    mo = re.search(r"^\.param vdd=([-+0-9.eE]+)$", hdr, re.M)
    if mo is None:
        sys.exit(f"{a.folder}/header.spice: no .param vdd")
    os.environ["SIGNOFF_VDD"] = mo.group(1)
    # ngspice's start-up file (the kit's OSDI models) as signoff wrote it for the run: the run's
    # folder is the point's folder's third parent (RUN/spec/model/POINT), its spice/.spiceinit
    init = a.folder.resolve().parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        sys.exit(f"{init}/.spiceinit is missing (not a point folder of a signoff run?)")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    sp = Spice()
    sp.klu = a.klu
    r = noise_runs.measure(sp, band, v_lock, int(v["n"]), m.F_REF, pump_body)
    tau = v["pump_on_ps"] * 1e-12
    var_q, k_q = noise_runs.pump_charge(r["pump"], tau, m.F_REF)
    gain = v["k_t_ns"] * 1e-9 / (v["c_pf"] * 1e-12)
    rj = m.rj_budget(int(v["n"]), v["beta"], math.sqrt(r["sigma_t2"] / m.RING_STAGES), r["k_u"],
                     gain * math.sqrt(var_q), gain ** 2 * k_q, rho=v["rho"], mu=v["mu"])
    rj_all = math.hypot(rj["total"], v["rj_trim_ps"] * 1e-12)
    cpu = sp.cpu
    print(f"{a.folder.name}: band {band}, VCTRL {v_lock:.6f} V; klu {a.klu}, steps "
          f"{noise_runs.STEPS_PER_PERIOD}, phases {noise_runs.FROZEN_PHASES}, fast nodes at the uniform phases "
          f"{noise_runs.FAST_UNIFORM}; {r['kicks']} kicks")
    print(f"cpu {sum(cpu.values()):.1f} s: " + ", ".join(f"{k} {t:.1f}" for k, t in cpu.items()))
    print(f"sigma_T {math.sqrt(r['sigma_t2']) * 1e15:.1f} fs, k_u {r['k_u']:.4g} s^2; rj ring "
          f"white {rj['ring_white'] * 1e12:.4f}, flicker {rj['ring_flicker'] * 1e12:.4f}, pump "
          f"{rj['vctrl'] * 1e12:.4f} ps; rj_noise_ps {rj['total'] * 1e12:.4f} (bench "
          f"{v['rj_noise_ps']}), rj_ps {rj_all * 1e12:.4f} (bench {v['rj_ps']})")


if __name__ == "__main__":
    main()
