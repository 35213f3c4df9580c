"""Every make target that simulates draws the ring first.

Each bench of signoff/ibrim.toml simulates the drawn ring's extraction, so a target that runs
`signoff sim` or `signoff run` on a clean tree (no build/) must draw build/layout/ibrim_ring.gds
before it. The test runs `make -n` of every phony target in a scratch folder that holds only the
Makefile and the layout's two sources, and reads the dry run's command lines (quoted text left
out, so an echo that names signoff is not a run).
"""
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAW = "layout/ibrim_ring.py cells/ibrim_ring.sp build/layout/ibrim_ring.gds"
RUNS = re.compile(r"(^\s*|[;&|(]\s*|\b(do|then|else)\s+|\|\|\s*)signoff\s+(sim|run)\b")


def phony_targets(makefile):
    names = []
    for line in makefile.read_text().splitlines():
        if line.startswith(".PHONY:"):
            names += line.split(":", 1)[1].split()
    return names


def scratch_tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for rel in ("layout/ibrim_ring.py", "cells/ibrim_ring.sp"):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text("# stand-in for the dry run\n")
    return tmp_path


def dry_run(tree, target):
    out = subprocess.run(["make", "-n", "-C", str(tree), target], capture_output=True, text=True,
                         env={**os.environ, "MAKEFLAGS": ""})
    assert out.returncode == 0, f"make -n {target} failed: {out.stderr}"
    return out.stdout.splitlines()


def runs_signoff(line):
    return RUNS.search(re.sub(r'"[^"]*"', '""', line)) is not None


def first_index(lines, pred):
    return next((i for i, line in enumerate(lines) if pred(line)), None)


def check_target(lines):
    """None when the target simulates nothing or draws the ring first; else the reason."""
    run = first_index(lines, runs_signoff)
    if run is None:
        return None
    draw = first_index(lines, lambda line: DRAW in line)
    if draw is None:
        return "runs signoff without drawing the ring"
    if draw > run:
        return "draws the ring after its first signoff run"
    return None


def test_every_simulating_target_draws_the_ring_first(tmp_path):
    tree = scratch_tree(tmp_path)
    targets = phony_targets(tree / "Makefile")
    assert {"loop", "model", "agreement", "wake", "blocks", "sweep-standby", "test"} <= set(targets)
    simulating, wrong = [], {}
    for target in targets:
        lines = dry_run(tree, target)
        if first_index(lines, runs_signoff) is not None:
            simulating.append(target)
        reason = check_target(lines)
        if reason:
            wrong[target] = reason
    assert not wrong, wrong
    # the targets that simulate the ring are found as such (the reader sees their runs)
    assert {"loop", "model", "agreement", "wake", "blocks", "sweep-standby", "test"} <= set(simulating)
    assert "flow" not in simulating and "datasheet" not in simulating


def test_the_drawing_is_a_file_dependency(tmp_path):
    tree = scratch_tree(tmp_path)
    gds = tree / "build/layout/ibrim_ring.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("stand-in\n")
    (tree / "build/.deps").write_text("")
    later = time.time() + 10
    os.utime(gds, (later, later))
    assert not any(DRAW in line for line in dry_run(tree, "loop")), "redraws an up-to-date ring"
    netlist = tree / "cells/ibrim_ring.sp"
    os.utime(netlist, (later + 10, later + 10))
    assert any(DRAW in line for line in dry_run(tree, "loop")), "keeps a ring older than its netlist"


@pytest.mark.parametrize("lines, expected", [
    (["echo \"then signoff run on every configuration\""], None),
    (["signoff sim signoff/ibrim.toml loop"], "runs signoff without drawing the ring"),
    (["signoff sim x", f"python3 {DRAW}"], "draws the ring after its first signoff run"),
    ([f"python3 {DRAW}", "rc=0; signoff sim x || rc=1"], None),
    (["for c in a b; do echo x; signoff run $c; done"], "runs signoff without drawing the ring"),
])
def test_the_reader_on_known_dry_runs(lines, expected):
    assert check_target(lines) == expected
