#!/usr/bin/env python3
"""Development probe: a model point's jitter budget again with another both-on time of the pump.

Reads one noise point's folder of the model bench (`signoff sim signoff/ibrim.toml model ...`:
the folder of the point at N = 10 and the corner's own temperature, which holds
pumpnoise_idle.dat, pumpnoise_on.dat and command.log), fits the pump's two spectra as the bench
does (ibrim.noise.fit_white_flicker), takes the figures the bench printed (beta, sigma_stage_fs,
k_u, rho, mu, the loop ring's K_T, C), and prints rj_ps and its parts (ibrim.model.rj_budget)
for each both-on time TAU_PS given (ps), as benches/model_bench.py's noise_estimate computes
them. The printed figures carry 4 or 5 digits, so the parts agree with the bench's to its last
digit at the point's own both-on time (pump_on_ps), which is printed first as the check.
Usage: python3 benches/dev/pump_on_recompute.py POINT_FOLDER [TAU_PS ...]
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ibrim import model as m  # noqa: E402
from ibrim import noise as nz  # noqa: E402
from ibrim import wave  # noqa: E402

NUM = r"([-+0-9.eE]+)"
FIELDS = {
    "beta": rf"^loop_beta = {NUM}$",
    "sigma_stage_fs": rf"^sigma_stage_fs = {NUM}$",
    "k_u": rf"flicker k_u {NUM} s\^2",
    "rho": rf"^realign_factor = {NUM}$",
    "mu": rf"^realign_mu = {NUM}$",
    "k_t_ns": rf"K_T there {NUM} ns/V",
    "c_pf": rf"loop node capacitance \(AC, 1 MHz\) {NUM} pF",
    "n": rf"^realign_ratio = {NUM}$",
    "pump_on_ps": rf"^pump_on_ps = {NUM}$",
    "rj_pump_ps": rf"^rj_pump_ps = {NUM}$",
}


def main(folder, taus):
    log = (folder / "command.log").read_text()
    v = {}
    for k, pat in FIELDS.items():
        mo = re.search(pat, log, re.M)
        if mo is None:
            sys.exit(f"{folder}/command.log: no {k} (not a noise point of the model bench?)")
        v[k] = float(mo.group(1))
    fit = {}
    for s in ("idle", "on"):
        f, x = wave.read_wrdata(folder / f"pumpnoise_{s}.dat")["onoise_spectrum"]
        fit[s] = nz.fit_white_flicker(f, x ** 2)
    gain = v["k_t_ns"] * 1e-9 / (v["c_pf"] * 1e-12)
    print(f"{folder}: the bench printed pump_on_ps {v['pump_on_ps']}, rj_pump_ps {v['rj_pump_ps']}")
    for tau in [v["pump_on_ps"] * 1e-12] + [t * 1e-12 for t in taus]:
        (a_i, b_i), (a_o, b_o) = fit["idle"], fit["on"]
        var_q, k_q = nz.charge_noise_per_cycle([(m.T_REF - tau, a_i, b_i), (tau, a_o, b_o)],
                                               m.F_REF)
        rj = m.rj_budget(int(v["n"]), v["beta"], v["sigma_stage_fs"] * 1e-15, v["k_u"],
                         gain * math.sqrt(var_q), gain ** 2 * k_q, rho=v["rho"], mu=v["mu"])
        print(f"both-on {tau * 1e12:.1f} ps: rj_ps {rj['total'] * 1e12:.4f}, ring white "
              f"{rj['ring_white'] * 1e12:.4f}, ring flicker {rj['ring_flicker'] * 1e12:.4f}, "
              f"pump {rj['vctrl'] * 1e12:.4f} (sigma_w {gain * math.sqrt(var_q) * 1e15:.3f} fs "
              f"a cycle)")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(Path(sys.argv[1]), [float(a) for a in sys.argv[2:]])
