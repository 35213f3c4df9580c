"""Tests of the model bench's ngspice runs (benches/model_bench.py, Spice.ngspice): every deck is
simulated, the same deck at another point or twice at one point included, and nothing is kept
for another run. ngspice is replaced by a stand-in that counts its runs."""
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import model_bench as mb  # noqa: E402


@pytest.fixture
def fake(monkeypatch):
    calls = []

    def run(cmd, cwd, capture_output, text):
        deck = Path(cmd[-1]).read_text()
        calls.append((cwd, deck))
        (Path(cwd) / "out.txt").write_text(f"wave of run {len(calls)}\n")
        code = 1 if "FAIL" in deck else 0
        return types.SimpleNamespace(returncode=code, stdout=f"value = {len(calls)}\n",
                                     stderr="")
    monkeypatch.setattr(mb.subprocess, "run", run)
    return calls


def spice(tmp_path, name):
    d = tmp_path / name
    d.mkdir()
    (d / "header.spice").write_text("* tt\n.temp 27\n")
    (d / "cells.spice").write_text(".subckt a 1 2\n.ends\n")
    sp = mb.Spice.__new__(mb.Spice)
    sp.dir, sp.header, sp.netlist = d, d / "header.spice", d / "cells.spice"
    sp.vdd, sp.runs, sp.cpu = 1.2, 0, {}
    return sp


def deck(sp, extra=""):
    return (f"* deck\n.include {sp.header}\n.include {sp.netlist}\nV1 1 0 1\n{extra}"
            f".control\nwrdata out.txt v(1)\n.endc\n.end\n")


def test_the_same_deck_at_two_points_is_simulated_at_each(fake, tmp_path):
    a, b = spice(tmp_path, "a"), spice(tmp_path, "b")
    log_a = a.ngspice("ring", deck(a))
    log_b = b.ngspice("ring", deck(b))
    assert len(fake) == 2 and (log_a, log_b) == ("value = 1\n", "value = 2\n")
    assert (b.dir / "out.txt").read_text() == "wave of run 2\n"
    assert (a.dir / "ring.log").read_text() == log_a and (b.dir / "ring.log").read_text() == log_b


def test_a_deck_run_twice_at_one_point_is_simulated_twice(fake, tmp_path):
    a = spice(tmp_path, "a")
    a.ngspice("ring", deck(a))
    a.ngspice("ring", deck(a))
    assert len(fake) == 2 and a.runs == 2
    assert "2, every one simulated here" in a.cpu_line()


def test_nothing_is_kept_outside_the_run_folder(fake, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    a = spice(tmp_path, "a")
    a.ngspice("ring", deck(a))
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a"]
    assert not hasattr(mb, "CACHE_DIR")


def test_a_failed_run_raises_and_keeps_its_log(fake, tmp_path):
    a = spice(tmp_path, "a")
    with pytest.raises(mb.BenchError, match="exit 1"):
        a.ngspice("ring", deck(a, "* FAIL\n"))
    assert (a.dir / "ring.log").read_text() == "value = 1\n"
