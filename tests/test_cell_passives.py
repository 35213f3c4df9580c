"""The shipped cells hold no ideal resistor, capacitor or inductor.

The specification: "resistors and capacitors are the kit's where it has them". A resistor or
capacitor in a cell under cells/ is the kit's device, an X instance of rppd or cap_cmim, whose model
the kit supplies. The one primitive passive allowed is a wire-load estimate: a capacitor whose name
starts with Cw_. Any other R, C or L element in any subcircuit of a cell file is a find. The test
reads the element's name and letter only: it does not check that a Cw_ capacitor's value is a
wire's, nor any element other than R, C and L.
"""
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "passives"
WIRE_MARK = "cw_"


def logical_lines(text):
    """(first physical line number, text) of each element or control line: comment lines and
    inline comments (';', ' $') dropped, '+' continuation lines joined to the line before."""
    out = []
    for number, raw in enumerate(text.split("\n"), start=1):
        line = raw.split(";", 1)[0].split(" $", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError(f"line {number}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def stray_passives(path):
    """(line number, element name) of every R, C or L element in the file's subcircuits that is
    not a wire-load estimate (a capacitor named Cw_...). A file with no subcircuit, an element
    outside one or a .subckt with no .ends fails."""
    text = Path(path).read_text()
    finds, inside, subckts = [], None, 0
    for number, line in logical_lines(text):
        name = line.split()[0]
        key = name.lower()
        if key == ".subckt":
            if inside is not None:
                raise ValueError(f"{path}, line {number}: a .subckt inside .subckt {inside}")
            inside, subckts = line.split()[1], subckts + 1
        elif key == ".ends":
            if inside is None:
                raise ValueError(f"{path}, line {number}: .ends with no .subckt")
            inside = None
        elif key.startswith("."):
            continue
        elif inside is None:
            raise ValueError(f"{path}, line {number}: an element outside any subcircuit: {name}")
        elif key[0] in "rcl" and not (key[0] == "c" and key.startswith(WIRE_MARK)):
            finds.append((number, name))
    if inside is not None:
        raise ValueError(f"{path}: .subckt {inside} has no .ends")
    if subckts == 0:
        raise ValueError(f"{path}: no .subckt")
    return finds


def shipped_cells():
    """Every cell file under cells/, after checking that each library cell of the sign-off
    configuration is one of them."""
    config = tomllib.loads((ROOT / "signoff" / "ibrim.toml").read_text())
    pattern = config["library"]["schematic"]
    files = sorted((ROOT / "cells").glob("*.sp"))
    for cell in config["library"]["cells"]:
        assert ROOT / pattern.format(cell=cell) in files, f"the library cell {cell} has no file"
    return files


# --- the reader, on inputs with known answers ---------------------------------------------------
def test_kit_devices_and_marked_estimates_are_no_find():
    assert stray_passives(CASES / "ok.sp") == []


def test_an_ideal_dummy_capacitor_is_found():
    assert stray_passives(CASES / "ideal_cap.sp") == [(6, "Cdum")]


def test_ideal_resistors_inductors_and_a_continued_capacitor_are_found():
    assert stray_passives(CASES / "ideal_rl.sp") == [(5, "r1"), (6, "L1"), (7, "Rw_y"), (8, "C5")]


@pytest.mark.parametrize("name", ["no_subckt.sp", "unclosed.sp", "no_such_file.sp"])
def test_a_garbled_or_missing_cell_fails(name):
    with pytest.raises((ValueError, OSError)):
        stray_passives(CASES / name)


# --- the shipped cells --------------------------------------------------------------------------
def test_every_shipped_cell_has_only_kit_passives_and_wire_estimates():
    files = shipped_cells()
    assert ROOT / "cells" / "ibrim_core.sp" in files
    finds = {f.name: stray_passives(f) for f in files}
    assert {name: got for name, got in finds.items() if got} == {}
