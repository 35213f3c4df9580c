#!/usr/bin/env python3
"""Development aid: which pump codes put the loop gain inside its window at every model point.

    python3 benches/dev/icp_choice.py RUN_FOLDER

RUN_FOLDER holds spec/model/POINT/command.log (a `signoff run` or `signoff sim` of the model
bench). For each point it reads the ratio, band, pump code I, beta (the '* model: beta = ' line or
loop_beta) and rho and mu (realign_factor, and mu from realign_mu or the 'a = 1 - rho - mu' line),
and takes beta at another code as beta (1 + I') / (1 + I) (the delivered charge scales with Icp:
an approximation, which the next run checks). For each ratio it lists the codes, for the bands
other than 0000 (the logic's ICP_TABLE) and for band 0000 (ICP_BAND0), at which every point of
that ratio lies inside ibrim.model.beta_window, with the least margin (the log distance to the
nearer edge) of each."""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ibrim import model as m  # noqa: E402


def read_point(log):
    text = log.read_text()

    def fig(name):
        mo = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        return float(mo.group(1)) if mo else None
    n, band, rho = fig("realign_ratio"), fig("realign_band"), fig("realign_factor")
    b = fig("loop_beta")
    if b is None:
        mo = re.search(r"^\* model: beta = ([0-9.]+)", text, re.M)
        b = float(mo.group(1)) if mo else None
    code = fig("pump_code")
    if code is None:
        mo = re.search(r"^\* pump code I = (\d)", text, re.M)
        code = float(mo.group(1)) if mo else None
    mu = fig("realign_mu")
    if mu is None:
        mo = re.search(r"a = 1 - rho - mu = (-?[0-9.]+)", text)
        mu = 1.0 - rho - float(mo.group(1)) if mo else None
    if None in (n, band, rho, b, code, mu):
        raise SystemExit(f"{log}: a figure is missing")
    return {"n": int(n), "band": int(band), "code": int(code), "beta": b, "rho": rho, "mu": mu}


def main(run):
    pts = []
    for log in sorted(Path(run).glob("spec/model/*/command.log")):
        if "_standby_" in log.parent.name:
            continue
        p = read_point(log)
        p["name"] = log.parent.name
        p["window"] = m.beta_window(p["n"], p["rho"], p["mu"])
        pts.append(p)
    for n in (6, 8, 10):
        group = [p for p in pts if p["n"] == n]
        for fast in (False, True):
            sub = [p for p in group if (p["band"] == 0) == fast]
            if not sub:
                continue
            print(f"N = {n}, {'band 0000 (ICP_BAND0)' if fast else 'bands above 0000 (ICP_TABLE)'}:")
            for code in range(8):
                margins = []
                for p in sub:
                    b = p["beta"] * (1 + code) / (1 + p["code"])
                    w = p["window"]
                    margins.append(-math.inf if w is None else
                                   min(math.log(b / w[0]), math.log(w[1] / b)))
                worst = min(margins)
                tag = "all inside" if worst >= 0 else f"{sum(x < 0 for x in margins)} outside"
                print(f"  I = {code}: least margin {worst:+.3f} (log), {tag}")
            for p in sub:
                w = p["window"]
                print(f"    {p['name']}: band {p['band']}, I = {p['code']}, beta {p['beta']:.4f}, "
                      f"rho {p['rho']:.4f}, mu {p['mu']:.4f}, window "
                      + ("none" if w is None else f"{w[0]:.4f} .. {w[1]:.4f}"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
