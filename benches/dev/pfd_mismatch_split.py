#!/usr/bin/env python3
"""Split the pfd_pulse bench's mismatch spread by block: rerun each mismatch sample with the
mismatch of every device outside one block turned off (mm_ok = 0 on each other sg13_lv device,
the bench's own drivers and NORs included), and print the spread of the figures.

Usage (after `signoff sim signoff/ibrim.toml pfd_pulse --corner ss,ff --samples 10 --out RUN`):
    python3 benches/dev/pfd_mismatch_split.py RUN/spec/pfd_pulse OUT ss,ff [ibrim_pfd,ibrim_pump]
Each sample folder's run.sp and cells.spice are copied to OUT/<block>_<corner>_<k>/ with the
edit, and run there with ngspice (two at a time, one thread each).
"""
import os
import pathlib
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

FIGURES = ["offset0_ps", "updn_skew_ps", "flop_margin_ps", "both_on_ps"]


def keep_only(text, prefix):
    """The netlist with mm_ok=0 on every MOS device outside subcircuits named prefix*."""
    out, cur = [], None
    for line in text.split("\n"):
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            cur = m.group(1)
        elif re.match(r"\s*\.ends", line, re.I):
            cur = None
        elif (re.search(r"sg13_lv_(n|p)mos", line) and not line.lstrip().startswith(("*", "."))
              and not (cur and cur.startswith(prefix))):
            line += " mm_ok=0"
        out.append(line)
    return "\n".join(out)


def spiceinit(folder):
    root = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in sorted(root.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    src, out = pathlib.Path(sys.argv[1]).resolve(), pathlib.Path(sys.argv[2]).resolve()
    corners = sys.argv[3].split(",")
    blocks = sys.argv[4].split(",") if len(sys.argv) > 4 else ["ibrim_pfd", "ibrim_pump"]
    out.mkdir(parents=True, exist_ok=True)
    spiceinit(out)
    jobs = []
    for block in blocks:
        for c in corners:
            for s in sorted(src.glob(f"{c}_sample_*")):
                d = out / f"{block}_{c}_{s.name.rsplit('_', 1)[1]}"
                d.mkdir(exist_ok=True)
                for name in ("run.sp", "cells.spice"):
                    (d / name).write_text(keep_only((s / name).read_text(), block))
                jobs.append(d)

    def run(d):
        with open(d / "run.log", "w") as f:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT,
                           env=dict(os.environ, SPICE_USERINIT_DIR=str(out)), check=False)

    with ThreadPoolExecutor(2) as ex:
        list(ex.map(run, jobs))
    for block in blocks:
        for c in corners:
            vals = {k: [] for k in FIGURES}
            for d in sorted(out.glob(f"{block}_{c}_*")):
                text = (d / "run.log").read_text()
                for k in FIGURES:
                    m = re.search(rf"^{k} = (\S+)", text, re.M)
                    if m:
                        vals[k].append(float(m.group(1)))
            print(f"{block} alone, {c}: " + "  ".join(
                f"{k} n{len(v)} {min(v):.1f}..{max(v):.1f} sd {statistics.stdev(v):.1f}"
                for k, v in vals.items() if len(v) > 1))


if __name__ == "__main__":
    main()
