"""Known answers of the decks' parameter replacer (ibrim.deck) and of the benches' decks under
it: benches/pfd.sp for the model bench's trim run, benches/loop.sp for the agreement bench."""
import re
import sys
from pathlib import Path

import pytest

from ibrim import deck

ROOT = Path(__file__).resolve().parents[1]
for _p in (ROOT, ROOT / "benches"):
    if str(_p) not in sys.path:
        sys.path.insert(0, str(_p))

import agreement_bench as ab  # noqa: E402
import model_bench as mb  # noqa: E402


def params_of(text):
    """name -> value of every assignment on the deck's .param lines (as the replacer sees them)."""
    out = {}
    for line in text.split("\n"):
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                assert name not in out, name
                out[name] = value
    return out


def test_a_braced_and_a_plain_value_are_replaced():
    text = ("* title\n.param a={1 + b} b=2 c={b*vdd}\nV1 n1 0 {a*vdd}\n"
            ".param d=0.5\n")
    out = deck.set_params(text, {"a": 3, "b": "0.25", "d": 0.75})
    assert out == ("* title\n.param a=3 b=0.25 c={b*vdd}\nV1 n1 0 {a*vdd}\n"
                   ".param d=0.75\n")
    # a braced expression in place of a plain value, and the other way round
    out = deck.set_params(text, {"d": "{1 - ss_c}", "a": "1"})
    assert ".param d={1 - ss_c}\n" in out and ".param a=1 b=2 c={b*vdd}\n" in out


def test_the_order_of_the_names_on_a_line_does_not_matter():
    # the band bits written MSB last and MSB first take the same values
    for line in (".param vb2={ff_c} vb1={1 - ss_c} vb0=0 vb3=0",
                 ".param vb3=0 vb2={ff_c} vb1={1 - ss_c} vb0=0"):
        out = deck.set_params(line + "\n", {"vb3": 1, "vb2": 0, "vb1": 1, "vb0": 1})
        assert params_of(out) == {"vb3": "1", "vb2": "0", "vb1": "1", "vb0": "1"}


def test_a_parameter_on_two_lines_fails():
    text = ".param vb0=0\n.param vb1=1 vb0={ff_c}\n"
    with pytest.raises(ValueError, match=r"vb0 is assigned 2 times.*lines 1, 2"):
        deck.set_params(text, {"vb0": 1})
    with pytest.raises(ValueError, match="vb0 is assigned 2 times"):
        deck.set_params(".param vb0=0 vb0=1\n", {"vb0": 1})


def test_a_missing_parameter_fails():
    text = ".param vb1=1\nVB0 b0 0 {vb0*vdd}\n* .param vb0=0\n"
    # on a source line and in a comment it is not a parameter
    with pytest.raises(ValueError, match="parameter vb0 is on no .param line"):
        deck.set_params(text, {"vb0": 1})
    # the other parameters set before it do not hide the failure
    with pytest.raises(ValueError, match="vb0"):
        deck.set_params(text, {"vb1": 0, "vb0": 1})


def test_a_name_that_is_a_suffix_or_prefix_of_another_is_not_hit():
    text = ".param xvb0=1 vb0x=2 vb0=3\n"
    assert deck.set_params(text, {"vb0": 7}) == ".param xvb0=1 vb0x=2 vb0=7\n"
    with pytest.raises(ValueError, match="vb0 is on no .param line"):
        deck.set_params(".param xvb0=1 vb0x=2\n", {"vb0": 7})
    # nor a name compared in an expression, nor one on a line that only starts like .param
    text = ".param q={vb0==1 ? 1 : 0} vb0=0\n.parameter vb0=5\n"
    assert deck.set_params(text, {"vb0": 1}) == ".param q={vb0==1 ? 1 : 0} vb0=1\n" \
        ".parameter vb0=5\n"


def test_a_continuation_line_and_the_case_of_the_card():
    text = ".PARAM a=1\n+ vb0=0 b=2\nV1 n 0 1\n+ vb0=9\n"
    # the '+' line after .param is part of it; the '+' line after a source is not
    assert deck.set_params(text, {"vb0": 1}) == ".PARAM a=1\n+ vb0=1 b=2\nV1 n 0 1\n+ vb0=9\n"


@pytest.mark.parametrize("values", [{"a": ""}, {"a": "1 2"}, {"a": float("nan")},
                                    {"a": True}, {"a": None}, {"a": "x=1"}, {"a b": 1},
                                    {"a": "{1 + }}"}])
def test_a_garbled_value_or_name_fails(values):
    with pytest.raises(ValueError):
        deck.set_params(".param a=1\n", values)


def test_bits_and_numbers():
    assert deck.bit_params("vb", 2, 4) == {"vb3": 0, "vb2": 0, "vb1": 1, "vb0": 0}
    assert deck.bit_params("vi", 5, 3) == {"vi2": 1, "vi1": 0, "vi0": 1}
    assert list(deck.bit_params("vb", 11, 4)) == ["vb3", "vb2", "vb1", "vb0"]
    for bad in (16, -1, 2.0, True, "3"):
        with pytest.raises(ValueError):
            deck.bit_params("vb", bad, 4)
    assert deck.number("vc", 0.6470004, ".6f") == "0.647000"
    assert deck.number("tstop", 4.06e-7, ".6e") == "4.060000e-07"
    for bad in (float("nan"), float("inf"), "0.6", None):
        with pytest.raises(ValueError, match="vc"):
            deck.number("vc", bad, ".6f")


# --- the benches' decks

PFD = (ROOT / "benches" / "pfd.sp").read_text()
LOOP = (ROOT / "benches" / "loop.sp").read_text()


def test_pfd_deck_takes_every_parameter_of_the_trim_run():
    for band in range(16):
        for code in range(8):
            values = mb.pfd_params(band, code, 0.7123456)
            assert set(values) == {"vc", "vb3", "vb2", "vb1", "vb0", "vi2", "vi1", "vi0"}
            got = params_of(deck.set_params(PFD, values))
            assert got["vc"] == "0.712346"
            assert [int(got[f"vb{k}"]) for k in (3, 2, 1, 0)] == [(band >> k) & 1
                                                                  for k in (3, 2, 1, 0)]
            assert [int(got[f"vi{k}"]) for k in (2, 1, 0)] == [(code >> k) & 1 for k in (2, 1, 0)]
    for bad in ((16, 2, 0.6), (2, 8, 0.6), (2, 2, float("nan"))):
        with pytest.raises(ValueError):
            mb.pfd_params(*bad)


def test_loop_deck_takes_every_parameter_of_the_agreement_bench():
    values = ab.loop_params(6, 5, 0.6512345, 2.345e-7)
    assert set(values) == {"tstop", "vctrl0", "vb3", "vb2", "vb1", "vb0", "vi2", "vi1", "vi0"}
    got = params_of(deck.set_params(LOOP, values))
    assert got["tstop"] == "2.345000e-07" and got["vctrl0"] == "0.651235"
    assert [got[f"vb{k}"] for k in (3, 2, 1, 0)] == ["0", "1", "1", "0"]
    assert [got[f"vi{k}"] for k in (2, 1, 0)] == ["1", "0", "1"]
    for band in range(16):
        for code in range(8):
            deck.set_params(LOOP, ab.loop_params(band, code, 0.6, 1e-7))


@pytest.mark.parametrize("text", [PFD, LOOP], ids=["pfd", "loop"])
def test_the_parameters_drive_the_decks_sources(text):
    """Each band bit and pump code bit source reads its parameter times vdd, so that setting the
    parameter sets the pin."""
    for name, node in [(f"VB{k}", f"b{k}") for k in range(4)] + [(f"VI{k}", f"i{k}")
                                                                 for k in range(3)]:
        lines = [ln for ln in text.split("\n") if ln.split()[:1] == [name]]
        assert lines == [f"{name} {node} 0 {{{name.lower()}*vdd}}"], name


def test_pfd_deck_keeps_its_operating_point_by_corner():
    """The pfd bench's own values by corner (its header: tt band 0010, I = 010, 0.595 V; ss band
    0000, I = 101, 0.777 V; ff band 0110, I = 010, 0.587 V), read from its .param lines."""
    got = params_of(PFD)
    for corner, (ss_c, ff_c), band, code, vc in (("tt", (0, 0), 0b0010, 0b010, 0.595),
                                                 ("ss", (1, 0), 0b0000, 0b101, 0.777),
                                                 ("ff", (0, 1), 0b0110, 0b010, 0.587)):
        def ev(word):
            return eval(word.strip("{}"), {}, {"ss_c": ss_c, "ff_c": ff_c})
        assert ev(got["vc"]) == pytest.approx(vc, abs=1e-12), corner
        assert [ev(got[f"vb{k}"]) for k in (3, 2, 1, 0)] == [(band >> k) & 1
                                                             for k in (3, 2, 1, 0)], corner
        assert [ev(got[f"vi{k}"]) for k in (2, 1, 0)] == [(code >> k) & 1
                                                          for k in (2, 1, 0)], corner


def test_the_benches_raise_their_error_on_a_deck_without_a_parameter(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "pfd.sp").write_text(PFD.replace("vb3=0 ", ""))
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    with pytest.raises(mb.BenchError, match="trim run: benches/pfd.sp: parameter vb3 is on no"):
        mb.trim_search(None, 2, 2, 0.65)
    (tmp_path / "benches" / "loop.sp").write_text(LOOP.replace(" vi1={1 - ss_c}", ""))
    monkeypatch.setattr(ab, "ROOT", tmp_path)
    with pytest.raises(mb.BenchError, match="benches/loop.sp: parameter vi1 is on no"):
        ab.loop_deck(None, 2, 2, 0.65, [5.5e-9], 1e-7)
