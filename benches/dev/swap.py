#!/usr/bin/env python3
"""Development view of the closed loop: benches/loop.sp with chosen blocks behavioural.

Writes a deck into an output folder that loads the kit's models for one corner, the behavioural
blocks (benches/dev/behav_blocks.sp), the transistor cells of the blocks that are not swapped,
and a copy of ibrim_core whose chosen instances use the *_bh views; then the body of
benches/loop.sp. It runs ngspice there and the loop's post script. No row reads this view.

    python3 benches/dev/swap.py --behav ring,selcnt,pfd --corner tt --out build/dev/run1 \
        [--param vctrl0=0.62 --param vb0=1]
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BLOCKS = ["bias", "ring", "selcnt", "prescaler", "pfd", "pump", "lpf", "sampler", "outbuf"]
CORNERS = {  # name: (process, vdd, temp, passives); the corners of the specification's limits
    "tt": ("tt", 1.2, 27, "typ"),
    "ss": ("ss", 1.14, 125, "wcs"),
    "ff": ("ff", 1.26, -40, "bcs"),
}


def header(corner: str) -> str:
    proc, vdd, temp, pas = CORNERS[corner]
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    cap = "typ" if pas == "typ" else pas
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{proc}",
        f".lib {models}/cornerRES.lib res_{pas}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {o}/psp103.osdi
osdi {o}/psp103_nqs.osdi
osdi {o}/r3_cmc.osdi
"""


def run_deck(out: pathlib.Path, name: str, deck: str, who: str) -> None:
    """Write `deck` as out/name with the kit's .spiceinit beside it and run ngspice there
    (run.log); stop with an error naming `who` when ngspice fails."""
    (out / name).write_text(deck)
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (out / ".spiceinit").write_text(SPICEINIT.format(o=osdi))
    with open(out / "run.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", name], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    if rc != 0:
        sys.exit(f"{who}: ngspice failed (exit {rc}); see {out / 'run.log'}")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--behav", default="", help="comma list of blocks to take as behavioural")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--out", required=True)
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE for the loop deck")
    args = ap.parse_args()
    behav = [b for b in args.behav.split(",") if b]
    for b in behav:
        if b not in BLOCKS:
            sys.exit(f"swap.py: unknown block {b!r}; blocks are {', '.join(BLOCKS)}")
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    core = (ROOT / "cells/ibrim_core.sp").read_text()
    for b in behav:
        core = re.sub(rf"\bibrim_{b}$", f"ibrim_{b}_bh", core, flags=re.M)
    body = (ROOT / "benches/loop.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".include cells/ibrim_core.sp\n", "")
    for p in args.param:
        name, value = p.split("=", 1)
        rest, n = re.subn(rf"(\.param[^\n]*\b{name}=)(\{{[^}}]*\}}|\S+)", rf"\g<1>{value}", rest)
        if n != 1:
            sys.exit(f"swap.py: parameter {name!r} is not on the deck's .param line")
    cells = "\n".join(f".include {ROOT}/cells/ibrim_{b}.sp" for b in BLOCKS if b not in behav)
    deck = "\n".join([
        f"{title} (development view; behavioural: {', '.join(behav) or 'none'}; corner {args.corner})",
        header(args.corner),
        f".include {ROOT}/benches/dev/behav_blocks.sp",
        cells,
        core,
        rest,
    ])
    run_deck(out, "loop.sp", deck, "swap.py")
    env = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_CORNER=args.corner)
    return subprocess.call([sys.executable, str(ROOT / "benches/loop_post.py")], env=env, cwd=ROOT)


if __name__ == "__main__":
    sys.exit(main())
