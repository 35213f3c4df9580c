#!/usr/bin/env python3
"""Development probe: the pfd bench without mismatch at one corner.

signoff runs benches/pfd.sp only as mismatch samples. This probe takes a finished run folder of
that bench at the wanted corner (its run.sp: the corner's header, the deck; its cells.spice: the
cells, the extracted ring among them), writes the same deck with the corner's model sections
without mismatch (mos_ff for mos_ff_mismatch, ...), runs it, and runs benches/pfd_post.py on it.
Usage: python3 benches/dev/pfd_nominal.py RUN_FOLDER OUT_FOLDER (one ngspice thread).
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/dev"))
from pump_ratio import spinit  # noqa: E402


def main():
    run, out = pathlib.Path(sys.argv[1]).resolve(), pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    txt = (run / "run.sp").read_text()
    txt = re.sub(r"^(\.lib \S+ \w+?)_mismatch$", r"\1", txt, flags=re.M)
    txt = re.sub(r"^\.option seed=\S+", ".option", txt, flags=re.M)
    txt = txt.replace(".include cells.spice", f".include {run}/cells.spice")
    (out / "run.sp").write_text(txt)
    vdd = re.search(r"^\.param vdd=(\S+)", txt, re.M).group(1)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spinit()), SIGNOFF_DIR=str(out),
               SIGNOFF_VDD=vdd)
    if not (out / "pfd.txt").exists():
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True,
                           env=env)
        (out / "run.log").write_text(r.stdout + r.stderr)
    r = subprocess.run([sys.executable, str(ROOT / "benches/pfd_post.py")], capture_output=True,
                       text=True, env=env, cwd=ROOT)
    (out / "post.log").write_text(r.stdout + r.stderr)
    print(r.stdout + r.stderr)


if __name__ == "__main__":
    main()
