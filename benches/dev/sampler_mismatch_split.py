#!/usr/bin/env python3
"""Split the pfd bench's sampler decision by block: rerun each mismatch sample of a pfd run with
the mismatch of every MOS device outside one block turned off (mm_ok = 0; the same edit as
benches/dev/pfd_mismatch_split.py), run benches/pfd_post.py on it, and print per sample
sampler_delta_ps (the decision in DIV - REFD at the sampler's pins), fit_offset_ps (the
realignment error at DIV - REFD = 0, the paths from the pins to OUT) and sampler_d_ps.

    python3 benches/dev/sampler_mismatch_split.py RUN/spec/pfd OUT tt,ss,ff [BLOCK,BLOCK..] [SAMPLES] [-j N]

SPLIT_MODELS=DIR in the environment takes cornerMOSlv.lib from DIR (a copy of the kit's model
folder whose sg13g2_moslv_mismatch.lib has some sigmas set to 0). BLOCK is a subcircuit-name prefix (default ibrim_sampler, the whole cell); SAMPLES a comma list.
"""
import os
import pathlib
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from pfd_mismatch_split import keep_only, spiceinit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIG = ["static_phase_error_ps", "sampler_d_ps", "sampler_delta_ps", "fit_offset_ps"]


def run(d: pathlib.Path, corner: str) -> dict:
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, stdout=open(d / "run.log", "w"),
                   stderr=subprocess.STDOUT, check=False)
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    p = subprocess.run([sys.executable, str(ROOT / "benches/pfd_post.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    (d / "post.log").write_text(p.stdout + p.stderr)
    out = {}
    for line in p.stdout.splitlines():
        m = re.match(r"(\w+) = (\S+)", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("-j")]
    jobs_n = int(next((a[2:] for a in sys.argv[1:] if a.startswith("-j")), "2"))
    src, out = pathlib.Path(args[0]).resolve(), pathlib.Path(args[1]).resolve()
    corners = args[2].split(",")
    blocks = (args[3] if len(args) > 3 else "ibrim_sampler").split(",")
    pick = [int(k) for k in args[4].split(",")] if len(args) > 4 else None
    out.mkdir(parents=True, exist_ok=True)
    spiceinit(out)
    jobs = []
    for block, c in [(b, c) for b in blocks for c in corners]:
        for s in sorted(src.glob(f"{c}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1])):
            if pick and int(s.name.rsplit("_", 1)[1]) not in pick:
                continue
            d = out / f"{block}_{c}_{s.name.rsplit('_', 1)[1]}"
            d.mkdir(exist_ok=True)
            for name in ("run.sp", "cells.spice"):
                text = keep_only((s / name).read_text(), block)
                if os.environ.get("SPLIT_MODELS"):   # a model folder with edited mismatch sigmas
                    text = re.sub(r"\S+/(cornerMOSlv\.lib)", os.environ["SPLIT_MODELS"] + r"/\1", text)
                (d / name).write_text(text)
            (d / ".spiceinit").write_text((out / ".spiceinit").read_text())
            jobs.append((d, c, block))
    with ThreadPoolExecutor(jobs_n) as ex:
        res = list(ex.map(lambda j: run(j[0], j[1]), jobs))
    for block, c in [(b, c) for b in blocks for c in corners]:
        rows = [(d, r) for (d, cc, bb), r in zip(jobs, res) if cc == c and bb == block]
        for d, r in rows:
            print(d.name, " ".join(f"{k} {r.get(k, float('nan')):.2f}" for k in FIG))
        for k in FIG:
            v = [r[k] for _, r in rows if k in r]
            if len(v) > 1:
                print(f"{block} {c} {k}: min {min(v):.2f} max {max(v):.2f} sd {statistics.stdev(v):.2f} (of {len(v)})")


if __name__ == "__main__":
    main()
