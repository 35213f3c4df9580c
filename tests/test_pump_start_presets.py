"""The pump_start bench runs the loop bench's trim code at each corner, and its header names
those codes: both read from the decks' .param lines (T4..T0, two's complement), with the corner
flags as the decks set them from the supply."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = {"tt": (0, 0), "ss": (1, 0), "ff": (0, 1)}          # (ss_c, ff_c)


def trim_params(text):
    """{'vt4': expr, ..., 'vt0': expr} from the deck's .param lines; every bit must be there."""
    out = {}
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            for name, val in re.findall(r"\b(vt[0-4])=(\{[^}]*\}|\S+)", line):
                out[name] = val.strip("{}")
    if sorted(out) != [f"vt{k}" for k in range(5)]:
        raise ValueError(f"trim bits missing: {sorted(out)}")
    return out


def code(params, corner):
    """The two's complement trim code of the bits at a corner."""
    ss_c, ff_c = CORNERS[corner]
    bits = []
    for k in (4, 3, 2, 1, 0):
        v = eval(params[f"vt{k}"], {"__builtins__": {}}, {"ss_c": ss_c, "ff_c": ff_c})
        if v not in (0, 1):
            raise ValueError(f"vt{k} = {v} at {corner}")
        bits.append(int(v))
    u = int("".join(map(str, bits)), 2)
    return u - 32 if bits[0] else u


def named_codes(text):
    """The codes that the pump_start header names: "the loop bench's (tt A, ss B, ff C"."""
    m = re.search(r"trim code is the loop bench's \(tt (-?\d+), ss (-?\d+), ff (-?\d+)", text)
    if not m:
        raise ValueError("the header names no trim codes")
    return dict(zip(("tt", "ss", "ff"), map(int, m.groups())))


def test_code_known_answers():
    p = {"vt4": "1", "vt3": "1", "vt2": "1", "vt1": "ss_c + ff_c", "vt0": "1 - ss_c - ff_c"}
    assert [code(p, c) for c in ("tt", "ss", "ff")] == [-3, -2, -2]
    assert code({"vt4": "0", "vt3": "0", "vt2": "1", "vt1": "0", "vt0": "1"}, "tt") == 5
    with pytest.raises(ValueError):
        trim_params(".param vt4=1 vt3=1 vt2=1 vt1=0\n")
    with pytest.raises(ValueError):
        named_codes("* the trim code is the loop's\n")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_pump_start_runs_the_loop_benchs_trim(corner):
    loop = (ROOT / "benches/loop.sp").read_text()
    start = (ROOT / "benches/pump_start.sp").read_text()
    want = code(trim_params(loop), corner)
    assert code(trim_params(start), corner) == want
    assert named_codes(start)[corner] == want
