"""The shipped cells hold no ideal resistor, capacitor or inductor.

The specification: "resistors and capacitors are the kit's where it has them". A resistor or
capacitor in a cell under cells/ is the kit's device, an X instance of rppd or cap_cmim, whose model
the kit supplies. The one primitive passive allowed is a wire-load estimate: a capacitor whose name
starts with Cw_. Any other R, C or L element in any subcircuit of a cell file is a find. The test
reads the element's name and letter only: it does not check that a Cw_ capacitor's value is a
wire's, nor any element other than R, C and L.
"""
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "passives"
WIRE_MARK = "cw_"

# the project's SPICE reader (the datasheet's: subcircuits, '+' continuations, comment lines)
_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "docs" / "datasheet.py")
ds = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ds)


def stray_passives(path):
    """(subcircuit, element name) of every R, C or L element in the file's subcircuits that is
    not a wire-load estimate (a capacitor named Cw_...), in file order. A missing file, a file
    with no subcircuit, an element outside one or a .subckt with no .ends fails."""
    subckts = ds.read_subckts(path)
    if not subckts:
        raise ds.DatasheetError(f"{path}: no .subckt")
    return [(name, words[0]) for name, (_, elements) in subckts.items() for words in elements
            if words[0][0].lower() in "rcl"
            and not (words[0][0].lower() == "c" and words[0].lower().startswith(WIRE_MARK))]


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
    assert stray_passives(CASES / "ideal_cap.sp") == [("t_dummy", "Cdum")]


def test_ideal_resistors_inductors_and_a_continued_capacitor_are_found():
    assert stray_passives(CASES / "ideal_rl.sp") == [("t_rl", "r1"), ("t_rl", "L1"), ("t_rl", "Rw_y"), ("t_rl", "C5")]


@pytest.mark.parametrize("name", ["no_subckt.sp", "unclosed.sp", "no_such_file.sp"])
def test_a_garbled_or_missing_cell_fails(name):
    with pytest.raises(ds.DatasheetError):
        stray_passives(CASES / name)


# --- the shipped cells --------------------------------------------------------------------------
def test_every_shipped_cell_has_only_kit_passives_and_wire_estimates():
    files = shipped_cells()
    assert ROOT / "cells" / "ibrim_core.sp" in files
    finds = {f.name: stray_passives(f) for f in files}
    assert {name: got for name, got in finds.items() if got} == {}
