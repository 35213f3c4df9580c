"""Known answers for the tuning-curve plot's reader (benches/plot_tuning.py, read_table)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import plot_tuning as pt  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tuning"


def table(skip=None, twice=None, bad=None):
    lines = ["OSDI(debug) a line the reader ignores", "* band   f (MHz) at VCTRL = 0.85 0.6 0.35 V"]
    for b in range(16):
        if b == skip:
            continue
        vals = f"{1000 - 40 * b} {900 - 40 * b} {800 - 40 * b}"
        if b == bad:
            vals = "1000 nan-ish 800"
        lines.append(f"* band {b} : {vals}")
        if b == twice:
            lines.append(f"* band {b} : {vals}")
    lines.append("* overlap of bands 0 and next: 56.4 %")
    return "\n".join(lines)


def test_a_table_is_read_in_order():
    vs, rows = pt.read_table(table())
    assert vs == [0.85, 0.6, 0.35]
    assert rows[0] == [1000, 900, 800]
    assert rows[15] == [400, 300, 200]
    assert sorted(rows) == list(range(16))


def test_the_committed_case_reads():
    vs, rows = pt.read_table((CASES / "ring_run.log").read_text())
    assert vs == [0.85, 0.6, 0.35]
    assert rows[0][0] == pytest.approx(1036.83)
    assert rows[15][2] == pytest.approx(213.992)


@pytest.mark.parametrize("text, what", [
    ("no table here", "no band table"),
    (table(skip=7), "missing"),
    (table(twice=3), "twice"),
    (table(bad=5), "not a number"),
    (table().replace("* band 9 : 640 540 440", "* band 9 : 640 540"), "values"),
    (table().replace("* band 2 : 920 820 720", "* band 2 : 920 -820 720"), "positive"),
])
def test_a_garbled_table_fails(text, what):
    with pytest.raises(ValueError, match=what):
        pt.read_table(text)


def test_a_missing_run_fails(tmp_path):
    assert pt.main(["plot_tuning.py", str(tmp_path / "o.png"), "cmd", str(tmp_path / "none")]) == 1
    assert not (tmp_path / "o.png").exists()
