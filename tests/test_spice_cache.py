"""Tests of the model bench's run cache (benches/model_bench.py: deck_key, Spice.ngspice with
cache_get / cache_put): a deck run once is read back, with the files it wrote, and any change
that can change the run is a miss. ngspice is replaced by a stand-in that counts its runs."""
import subprocess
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
def fake(monkeypatch, tmp_path):
    monkeypatch.setattr(mb, "CACHE_DIR", tmp_path / "cache")
    calls = []

    def run(cmd, cwd, capture_output, text):
        deck = Path(cmd[-1]).read_text()
        calls.append(deck)
        (Path(cwd) / "out.txt").write_text(f"wave of run {len(calls)}\n")
        code = 1 if "FAIL" in deck else 0
        return types.SimpleNamespace(returncode=code, stdout=f"value = {len(calls)}\n",
                                     stderr="")
    monkeypatch.setattr(mb.subprocess, "run", run)
    return calls


def spice(tmp_path, name, header="* tt\n.lib x mos_tt\n.temp 27\n.param ratio=10\n",
          netlist=".subckt a 1 2\n.ends\n"):
    d = tmp_path / name
    d.mkdir()
    (d / "header.spice").write_text(header)
    (d / "cells.spice").write_text(netlist)
    sp = mb.Spice.__new__(mb.Spice)
    sp.dir, sp.header, sp.netlist = d, d / "header.spice", d / "cells.spice"
    sp.vdd, sp.runs, sp.cached, sp.cpu = 1.2, 0, 0, {}
    return sp


def deck(sp, extra=""):
    return (f"* deck\n.include {sp.header}\n.include {sp.netlist}\nV1 1 0 1\nXa 1 2 a\n{extra}"
            f".control\nwrdata {sp.dir}/out.txt v(1)\n.endc\n.end\n")


def test_a_deck_run_once_is_read_back_with_its_files(fake, tmp_path):
    a, b = spice(tmp_path, "a"), spice(tmp_path, "b")
    log_a = a.ngspice("ring", deck(a))
    log_b = b.ngspice("ring", deck(b))            # another run folder, the same deck
    assert len(fake) == 1 and log_a == log_b == "value = 1\n"
    assert (b.dir / "out.txt").read_text() == "wave of run 1\n"
    assert (b.dir / "ring.log").read_text() == log_a
    assert (a.cached, b.cached) == (0, 1)


def test_what_can_change_a_run_is_a_miss(fake, tmp_path):
    a = spice(tmp_path, "a")
    a.ngspice("ring", deck(a))
    # another temperature, another netlist, another deck line: each runs
    for k, (hdr, net, extra) in enumerate([
            ("* tt\n.lib x mos_tt\n.temp 125\n.param ratio=10\n", None, ""),
            (None, ".subckt a 1 2\nR1 1 2 1k\n.ends\n", ""),
            (None, None, "R9 1 0 1k\n")]):
        kw = {}
        if hdr:
            kw["header"] = hdr
        if net:
            kw["netlist"] = net
        sp = spice(tmp_path, f"m{k}", **kw)
        sp.ngspice("ring", deck(sp, extra))
    assert len(fake) == 4


def test_the_header_comment_and_an_unnamed_param_do_not_count(fake, tmp_path):
    a = spice(tmp_path, "a")
    a.ngspice("ring", deck(a))
    # the standby point's header: another comment and a .param that no deck line names
    b = spice(tmp_path, "b", header="* tt ratio=10 standby=0.0001\n.lib x mos_tt\n.temp 27\n"
                                    ".param ratio=10\n.param standby=0.0001\n")
    b.ngspice("ring", deck(b))
    assert len(fake) == 1
    # a .param that the deck names does count
    c = spice(tmp_path, "c", header="* tt\n.lib x mos_tt\n.temp 27\n.param ratio=8\n")
    c.ngspice("ring", deck(c, "B1 2 0 v={ratio}\n"))
    d = spice(tmp_path, "d", header="* tt\n.lib x mos_tt\n.temp 27\n.param ratio=10\n")
    d.ngspice("ring", deck(d, "B1 2 0 v={ratio}\n"))
    assert len(fake) == 3


def test_a_failed_run_is_not_kept(fake, tmp_path):
    a = spice(tmp_path, "a")
    for _ in range(2):
        with pytest.raises(mb.BenchError):
            a.ngspice("bad", deck(a, "* FAIL\n"))
    assert len(fake) == 2


def test_a_garbled_entry_is_a_miss(fake, tmp_path):
    a = spice(tmp_path, "a")
    a.ngspice("ring", deck(a))
    key = mb.deck_key(deck(a), a.dir)
    (mb.CACHE_DIR / key / "files.json").write_text("not json")
    b = spice(tmp_path, "b")
    b.ngspice("ring", deck(b))
    assert len(fake) == 2


def test_an_entry_that_lost_a_file_is_a_miss(fake, tmp_path):
    a = spice(tmp_path, "a")
    a.ngspice("ring", deck(a))
    key = mb.deck_key(deck(a), a.dir)
    (mb.CACHE_DIR / key / "files" / "out.txt").unlink()
    b = spice(tmp_path, "b")
    b.ngspice("ring", deck(b))
    assert len(fake) == 2 and (b.dir / "out.txt").read_text() == "wave of run 2\n"


NETLIST = (".subckt a 1 2\nXb 1 2 b w=1u\n.ends\n.subckt b 1 2\nR1 1 2 1k\n.ends\n"
           ".subckt c 1 2\nR1 1 2 2k\n.ends\n")


def test_a_subcircuit_the_deck_does_not_use_does_not_count(fake, tmp_path):
    # the deck uses a, and b through a; c (say, the pump under a deck of the ring alone) may
    # change without a run
    a = spice(tmp_path, "a", netlist=NETLIST)
    a.ngspice("ring", deck(a))
    b = spice(tmp_path, "b", netlist=NETLIST.replace("R1 1 2 2k", "R1 1 2 7k"))
    b.ngspice("ring", deck(b))
    assert len(fake) == 1 and b.cached == 1
    # a change in b, which a instantiates, or in a itself, is a miss
    c = spice(tmp_path, "c", netlist=NETLIST.replace("R1 1 2 1k", "R1 1 2 3k"))
    c.ngspice("ring", deck(c))
    d = spice(tmp_path, "d", netlist=NETLIST.replace("Xb 1 2 b w=1u", "Xb 1 2 b w=2u"))
    d.ngspice("ring", deck(d))
    assert len(fake) == 3
    # a deck that instantiates c (on a continuation line's end) counts c's change
    e = spice(tmp_path, "e", netlist=NETLIST)
    e.ngspice("pump", deck(e, "Xc 1\n+ 0 c\n"))
    f = spice(tmp_path, "f", netlist=NETLIST.replace("R1 1 2 2k", "R1 1 2 7k"))
    f.ngspice("pump", deck(f, "Xc 1\n+ 0 c\n"))
    assert len(fake) == 5


def test_the_used_subcircuits_are_found_through_the_hierarchy():
    contents = {"n": NETLIST}
    assert mb._used_subckts("Xa 1 2 a\n", contents) == {"a", "b"}
    assert mb._used_subckts("XC 1 2 C m=2\n", contents) == {"c"}
    assert mb._used_subckts("V1 1 0 1\n", contents) == set()
    with pytest.raises(mb.BenchError):
        mb._split_subckts(".subckt a 1 2\nR1 1 2 1k\n")
