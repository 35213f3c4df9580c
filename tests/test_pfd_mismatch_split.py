"""Tests of benches/dev/pfd_mismatch_split.py: the model rewrite that keeps every draw, the
netlist edit by block, the figures read from a run and their spread, and (in ngspice, on the
kit's models) that a device keeps its draw when another is set nominal."""
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/dev"))
import pfd_mismatch_split as ms  # noqa: E402

G = ms.GATE


# --- the model rewrite

def test_rewrite_gated_draw():
    text = f"+ delvto='agauss(0, dvt_mm/sqrt(m*l*w*1e12), {G})'\n+ w='agauss(w, dw_mm, {G})'"
    out, n = ms.rewrite_models(text)
    assert n == 2
    assert out == (f"+ delvto='((0) + {G}*(agauss(0, dvt_mm/sqrt(m*l*w*1e12), 1) - (0)))'\n"
                   f"+ w='((w) + {G}*(agauss(w, dw_mm, 1) - (w)))'")


def test_rewrite_gauss_and_ungated():
    text = f"nsmm_rsh='gauss(1, 1, {G})' x='agauss(1, 0.1, 3)'"
    out, n = ms.rewrite_models(text)
    assert n == 1
    assert out == f"nsmm_rsh='((1) + {G}*(gauss(1, 1, 1) - (1)))' x='agauss(1, 0.1, 3)'"


def test_rewrite_unbalanced_fails():
    with pytest.raises(ms.SplitError):
        ms.rewrite_models(f"w='agauss(w, (dw_mm, {G})'")


def test_make_models_without_gate_fails(tmp_path):
    src = tmp_path / "kit"
    src.mkdir()
    (src / "a.lib").write_text("* nothing drawn here\n")
    with pytest.raises(ms.SplitError):
        ms.make_models(tmp_path / "out", src)


# --- the netlist edit by block

CELLS = """* cells
.subckt blk_a VDD VSS A Y
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
Xi VDD VSS A Y blk_a_inv wn=1u
.ends blk_a
.subckt blk_a_inv VDD VSS A Y wn=0.5u
XMN Y A VSS VSS sg13_lv_nmos w={wn}
+ l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt blk_b VDD VSS A Y
XR A Y VSS rppd w=0.5u l=5u
XC Y VSS cap_cmim w=10u l=10u
.ends blk_b
.subckt unused VDD VSS A
XMU A A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""
RUN = """* run
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.include cells.spice
Xa vdd 0 in mid blk_a
Xb vdd 0 mid out blk_b
.control
let jend = 7
xlabel = 1
.endc
"""
GROUPS = {"a": ["blk_a"], "b": ["blk_b"]}


def device_lines(text):
    return {ln.split()[0]: ln for ln in text.split("\n") if ln.startswith("X") and
            any(d in ln for d in ("sg13_lv", "rppd", "cap_cmim"))}


def test_groups_take_whole_subtrees():
    g = ms.groups_of([RUN, CELLS], GROUPS)
    assert g == {"a": {"blk_a", "blk_a_inv"}, "b": {"blk_b"}}


def test_edit_keeps_one_block():
    g = ms.groups_of([RUN, CELLS], GROUPS)
    lines = device_lines(ms.edit(CELLS, g["a"]))
    assert not lines["XM1"].endswith("mm_ok=0")
    assert not lines["XMN"].endswith("mm_ok=0")           # its continuation joined
    assert "l=0.13u" in lines["XMN"]
    assert lines["XR"].endswith("mm_ok=0") and lines["XC"].endswith("mm_ok=0")
    lines = device_lines(ms.edit(CELLS, g["b"]))
    assert lines["XM1"].endswith("mm_ok=0") and lines["XMP"].endswith("mm_ok=0")
    assert not lines["XR"].endswith("mm_ok=0")


def test_edit_none_and_all():
    lines = device_lines(ms.edit(CELLS, set()))
    assert all(ln.endswith("mm_ok=0") for ln in lines.values())
    assert ms.edit(CELLS, None).count("mm_ok") == 0


def test_edit_models_and_sweep():
    out = ms.edit(RUN, None, "/tmp/m", cut_sweep=True)
    assert ".lib /tmp/m/cornerMOSlv.lib mos_tt_mismatch" in out
    assert ".include /tmp/m/sg13g2_bondpad.lib" in out and "/opt/pdk" not in out
    with pytest.raises(ms.SplitError):                # a kit model file it cannot move
        ms.edit(RUN + ".include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/x.inc\n", None, "/tmp/m")
    assert "let jend = 0" in out and "let jend = 7" not in out
    with pytest.raises(ms.SplitError):
        ms.edit(RUN.replace("let jend = 7", ""), None, "/tmp/m", cut_sweep=True)


def test_shared_subckt_fails():
    with pytest.raises(ms.SplitError):
        ms.groups_of([RUN, CELLS], {"a": ["blk_a"], "b": ["blk_b", "blk_a_inv"]})


def test_device_outside_every_block_fails():
    with pytest.raises(ms.SplitError):
        ms.groups_of([RUN, CELLS], {"a": ["blk_a"]})
    with pytest.raises(ms.SplitError):
        ms.groups_of([RUN + "XM9 a b 0 0 sg13_lv_nmos w=1u\n", CELLS], GROUPS)


def test_unknown_subckt_or_block_fails():
    with pytest.raises(ms.SplitError):
        ms.groups_of([RUN + "Xz a b nothing_here\n", CELLS], GROUPS)
    with pytest.raises(ms.SplitError):
        ms.groups_of([RUN, CELLS], {**GROUPS, "c": ["blk_c"]})


# --- figures and spread

LOG = "* a table line\nupdn_skew_ps = -3.25\noffset0_ps = 12.5\nboth_on_ps = 480.0\n"


def test_figures_read():
    assert ms.figures(LOG) == {"updn_skew_ps": -3.25, "offset0_ps": 12.5, "both_on_ps": 480.0}


@pytest.mark.parametrize("log", [LOG.replace("offset0_ps = 12.5\n", ""),
                                 LOG.replace("-3.25", "-3.2x"),
                                 LOG.replace("480.0", "nan"),
                                 "ERROR: pfd_pulse bench: no edge\n" + LOG, ""])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(ms.SplitError):
        ms.figures(log)


def test_spread_known_answer_both_orders():
    for v in ([2.0, 10.0, 6.0], [10.0, 6.0, 2.0]):
        n, mean, sd = ms.spread(v)
        assert (n, mean) == (3, 6.0)
        assert sd == pytest.approx(4.0)          # sample sd (n - 1): not 3.27
    with pytest.raises(ms.SplitError):
        ms.spread([1.0])


# --- the draws, in ngspice on the kit's models

DECK = """* three nmos with mismatch
.lib {lib}/cornerMOSlv.lib mos_tt_mismatch
.option seed=3
Vd d 0 0.6
Vg g 0 0.6
XA d g 0 0 sg13_lv_nmos w=1u l=0.13u{a}
XB d2 g 0 0 sg13_lv_nmos w=1u l=0.13u
Vd2 d2 0 0.6
XC d3 g 0 0 sg13_lv_nmos w=1u l=0.13u
Vd3 d3 0 0.6
.control
op
print i(vd) i(vd2) i(vd3)
.endc
.end
"""


NESTED = """* three nmos with mismatch, each in a subcircuit
.lib {lib}/cornerMOSlv.lib mos_tt_mismatch
.option seed=3
.subckt ca d g
XM d g 0 0 sg13_lv_nmos w=1u l=0.13u{a}
.ends
.subckt cb d g
XM d g 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
Vd d 0 0.6
Vg g 0 0.6
XA d g ca
XB d2 g cb
Vd2 d2 0 0.6
XC d3 g cb
Vd3 d3 0 0.6
.control
op
print i(vd) i(vd2) i(vd3)
.endc
.end
"""


def currents(folder, lib, a, deck=DECK):
    (folder / "t.sp").write_text(deck.format(lib=lib, a=a))
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    vals = dict(__import__("re").findall(r"(i\(vd\d?\)) = (\S+)", r.stdout))
    assert set(vals) == {"i(vd)", "i(vd2)", "i(vd3)"}, r.stdout + r.stderr
    return [float(vals[k]) for k in ("i(vd)", "i(vd2)", "i(vd3)")]


def test_draws_kept_with_the_rewritten_models(tmp_path):
    ms.spiceinit(tmp_path)
    ms.make_models(tmp_path / "models")
    kit = ms.KIT_MODELS
    full = currents(tmp_path, kit, "")
    # the kit's own models: B takes A's draw when A is nominal (the reason for the rewrite)
    kit_off = currents(tmp_path, kit, " mm_ok=0")
    assert kit_off[1] == pytest.approx(full[0], rel=1e-9)
    assert not math.isclose(kit_off[1], full[1], rel_tol=1e-4)
    # the rewritten models: the same draws with every device on, B and C keep theirs
    same = currents(tmp_path, tmp_path / "models", "")
    assert same == pytest.approx(full, rel=1e-9)
    off = currents(tmp_path, tmp_path / "models", " mm_ok=0")
    assert off[1:] == pytest.approx(full[1:], rel=1e-9)
    assert off[0] == pytest.approx(kit_off[0], rel=1e-9)        # A nominal in both
    assert not math.isclose(off[0], full[0], rel_tol=1e-4)


def test_draws_kept_inside_subcircuits(tmp_path):
    """A device inside a subcircuit at mm_ok = 0 still makes its draws."""
    ms.spiceinit(tmp_path)
    ms.make_models(tmp_path / "models")
    full = currents(tmp_path, ms.KIT_MODELS, "", NESTED)
    same = currents(tmp_path, tmp_path / "models", "", NESTED)
    assert same == pytest.approx(full, rel=1e-9)
    off = currents(tmp_path, tmp_path / "models", " mm_ok=0", NESTED)
    assert off[1:] == pytest.approx(full[1:], rel=1e-9)
    assert not math.isclose(off[0], full[0], rel_tol=1e-4)


def test_draws_kept_with_a_kit_file_included_after(tmp_path):
    """The case that failed: a file of the kit's model folder included after the corner
    section (as signoff's run.sp includes sg13g2_bondpad.lib) makes ngspice read the kit's own
    mismatch models; the edit moves that include to the copy too."""
    ms.spiceinit(tmp_path)
    ms.make_models(tmp_path / "models")
    bond = f".include {ms.KIT_MODELS}/sg13g2_bondpad.lib\n"
    deck = NESTED.replace(".option seed=3\n", bond + ".option seed=3\n")
    full = currents(tmp_path, ms.KIT_MODELS, "", deck)
    edited = ms.edit(deck.format(lib=ms.KIT_MODELS, a=" mm_ok=0"), None, tmp_path / "models")
    (tmp_path / "t.sp").write_text(edited)
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    vals = dict(__import__("re").findall(r"(i\(vd\d?\)) = (\S+)", r.stdout))
    off = [float(vals[k]) for k in ("i(vd)", "i(vd2)", "i(vd3)")]
    assert off[1:] == pytest.approx(full[1:], rel=1e-9)
    assert not math.isclose(off[0], full[0], rel_tol=1e-4)
