#!/usr/bin/env python3
"""Write ibrim's datasheet (docs/datasheet.md) from one sign-off run.

    python3 docs/datasheet.py RUN_FOLDER OUT.md [--ring-run FOLDER] [--root DIR]

`make datasheet RUN=build/signoff/ibrim` calls it. RUN_FOLDER is the folder of a run of
signoff/ibrim.toml: a whole `signoff run signoff/ibrim.toml` (build/signoff/ibrim, with its
report.json) or, while working, a `signoff sim` run of some of its benches (no report.json). The
generator reads:

- RUN/spec/table.md and RUN/spec/values.csv (signoff writes both): the rows the run judged, with
  their status, and every figure with the point (corner first) where it was taken;
- RUN/report.json, when present: the run's verdict and the text of each row that it did not meet;
- RUN/netlists/: which cells the run simulated extracted (NAME.spice) and which from their
  schematic (NAME.schematic.spice);
- RUN/spec/flow/*/command.log: the logic's cell area, as flow/run_flow.py prints it;
- signoff/ibrim.limits.toml (corners and rows), signoff/ibrim.toml (benches that no corner bears
  on), signoff/pending (rows that stand there);
- the ring's own run (default build/signoff/ibrim_ring, of signoff/ibrim_ring.toml): its drawn area
  (report.json's ibrim_ring.area_um2) and its row on the extracted ring alone, when present;
- cells/*.sp (the device sizes, for the area estimates), cells/ibrim_core.sp and
  rtl/ibrim_ctrl.sv (the ports), the README's block diagram, docs/plots/*.png.

A missing or garbled input (a table, a column, a row that does not parse, a row that matches no
row of the specification, a port with no description) makes it exit non-zero and write nothing.
A row of the specification that the run did not judge is listed as such, never left out.
"""
import argparse
import ast
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "docs/datasheet.py"


class DatasheetError(Exception):
    """An input is missing or cannot be read as it must be."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    return path.read_text()


# --- signoff's tables --------------------------------------------------------------------------

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(?P<word>met|missed|measured|not measured)(?P<schematic> on the schematic)?"
                    r"(?P<stretch> \(stretch\))?")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?inf|nan")


def _number(text, what):
    if not NUMBER.fullmatch(text.strip()):
        raise DatasheetError(f"{what}: {text!r} is not a number")
    return float(text)


def _cells(line, where):
    if not (line.startswith("| ") and line.endswith(" |")):
        raise DatasheetError(f"{where}: not a table line: {line!r}")
    return [cell.replace(r"\|", "|") for cell in line[2:-2].split(" | ")]


def read_table(path):
    """The rows of signoff's spec/table.md, as dicts of its eight columns (numbers as floats,
    None where the row was not measured), with the status split into word, schematic, stretch."""
    lines = [line for line in _read(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no header and separator lines")
    if _cells(lines[0], f"{path}:1") != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header | {' | '.join(TABLE_HEADER)} |")
    if lines[1].replace(" ", "") != "|---" * len(TABLE_HEADER) + "|":
        raise DatasheetError(f"{path}:2: not the header's separator line")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        where = f"{path}:{number}"
        cells = _cells(line, where)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} columns, not {len(TABLE_HEADER)}")
        row = dict(zip(TABLE_HEADER, cells))
        status = STATUS.fullmatch(row["Status"])
        if not status or status["word"] == "not measured" and status["schematic"]:
            raise DatasheetError(f"{where}: status {row['Status']!r} is not one of signoff's")
        row["word"], row["schematic"], row["stretch"] = status["word"], bool(status["schematic"]), bool(status["stretch"])
        measured = row["word"] != "not measured"
        for key in ("Worst", "Least", "Greatest"):
            if measured:
                row[key] = _number(row[key], f"{where}, column {key}")
            elif row[key]:
                raise DatasheetError(f"{where}: a row not measured holds a {key} of {row[key]!r}")
            else:
                row[key] = None
        if measured != bool(row["Where"]) or not row["Row"] or not row["Limit"]:
            raise DatasheetError(f"{where}: the row's name, limit or point is missing")
        if any(other["Row"] == row["Row"] for other in rows):
            raise DatasheetError(f"{where}: the row {row['Row']!r} stands twice")
        rows.append(row)
    return rows


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")


def read_values(path):
    """The figures of signoff's spec/values.csv: dicts of row, where, corner, point, value, unit
    and netlist."""
    text = _read(path)
    table = list(csv.reader(text.splitlines()))
    if not table or table[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for number, cells in enumerate(table[1:], 2):
        where = f"{path}:{number}"
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} columns, not {len(VALUES_HEADER)}")
        one = dict(zip(VALUES_HEADER, cells))
        one["value"] = _number(one["value"], f"{where}, column value")
        if not math.isfinite(one["value"]):
            raise DatasheetError(f"{where}: the value {cells[2]!r} is not a finite number")
        if one["netlist"] not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {one['netlist']!r} is not one of {', '.join(NETLISTS)}")
        words = one["where"].split(" ", 1)
        if not one["row"] or not words[0]:
            raise DatasheetError(f"{where}: no row name or no point")
        one["corner"], one["point"] = words[0], words[1] if len(words) > 1 else ""
        values.append(one)
    return values


# --- the specification ---------------------------------------------------------------------------

def read_limits(path):
    """(corners, rows) of a limits file: its [[corner]] and [[spec]] entries, in order."""
    try:
        data = tomllib.loads(_read(path))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    corners, rows = data.get("corner", []), data.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] entry")
    for corner in corners:
        if not all(key in corner for key in ("name", "process", "vdd", "temp")):
            raise DatasheetError(f"{path}: a [[corner]] lacks name, process, vdd or temp: {corner}")
    for row in rows:
        if not row.get("name") or not row.get("figure") or "." not in row["figure"]:
            raise DatasheetError(f"{path}: a [[spec]] lacks a name or a figure BENCH.NAME: {row}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: the [[spec]] {row['name']} has no min or max")
    return corners, rows


def limit_words(row):
    """The limit as signoff's table writes it ("at least 1, at most 8")."""
    return ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
                     if key in row)


def margin(row, value):
    """How far a value lies within the row's limits (negative: outside), as signoff takes it."""
    return min([sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row])


def worst(row, values):
    """The value of least margin (the first of equal ones)."""
    return min(values, key=lambda one: margin(row, one["value"]))


def no_corner_benches(config_path):
    """The benches of the configuration that no process corner bears on (no_corners), by name."""
    try:
        data = tomllib.loads(_read(config_path))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{config_path}: {exc}") from None
    return {bench["name"]: bench["no_corners"] for bench in data.get("bench", []) if bench.get("no_corners")}


def pending_keys(path):
    """The keys (first words) of signoff/pending's rows."""
    return [line.split()[0] for line in _read(path).splitlines() if line.strip() and not line.startswith("#")]


def judged(limits_rows, corners, table, values, name):
    """Each row of the specification with what the run gave it: a dict of spec, row (the table's
    line or None), values (its figures) and by_corner. A table line or a figure that matches no row
    of the specification, a limit that differs, or a worst that its figures do not give, fails."""
    corner_names = [corner["name"] for corner in corners]
    by_words = {}
    for spec in limits_rows:
        by_words[spec.get("about") or spec["name"]] = spec
    for line in table:
        spec = by_words.get(line["Row"])
        if spec is None:
            raise DatasheetError(f"table.md's row {line['Row']!r} is no row of the specification {name}")
        if line["Limit"] != limit_words(spec) or line["Unit"] != spec.get("unit", ""):
            raise DatasheetError(f"table.md's row {spec['name']}: limit {line['Limit']!r} {line['Unit']!r}, "
                                 f"the specification's {limit_words(spec)!r} {spec.get('unit', '')!r}")
    lines = {by_words[line["Row"]]["name"]: line for line in table}
    names = [spec["name"] for spec in limits_rows]
    for one in values:
        if one["row"] not in names:
            raise DatasheetError(f"values.csv's row {one['row']!r} is no row of the specification {name}")
        if one["row"] not in lines:
            raise DatasheetError(f"values.csv holds figures of {one['row']}, which table.md does not list")
        if one["corner"] not in corner_names:
            raise DatasheetError(f"values.csv's row {one['row']}: corner {one['corner']!r} is not one of "
                                 f"{', '.join(corner_names)}")
    result = []
    for spec in limits_rows:
        line = lines.get(spec["name"])
        mine = [one for one in values if one["row"] == spec["name"]]
        if line is not None:
            if line["word"] == "not measured" and mine:
                raise DatasheetError(f"{spec['name']}: table.md says not measured, values.csv holds figures")
            if line["word"] != "not measured":
                if not mine:
                    raise DatasheetError(f"{spec['name']}: table.md gives a figure, values.csv none")
                low = worst(spec, mine)
                numbers = [one["value"] for one in mine]
                for key, value in (("Worst", low["value"]), ("Least", min(numbers)), ("Greatest", max(numbers))):
                    if not _same(line[key], value):
                        raise DatasheetError(f"{spec['name']}: table.md's {key} {line[key]:g} is not "
                                             f"values.csv's {value:g}")
                if line["Where"] != low["where"]:
                    raise DatasheetError(f"{spec['name']}: table.md's worst is at {line['Where']!r}, "
                                         f"values.csv's at {low['where']!r}")
        by_corner = {corner: [one for one in mine if one["corner"] == corner] for corner in corner_names}
        result.append({"spec": spec, "row": line, "values": mine, "by_corner": by_corner})
    return result


def _same(printed, value):
    return float(f"{value:.5g}") == printed or math.isclose(printed, value, rel_tol=1e-4, abs_tol=1e-12)


# --- netlists, ports and areas -------------------------------------------------------------------

def run_netlists(run):
    """(extracted, schematic): the cells that the run simulated from their extraction and those
    simulated from their schematic, read from RUN/netlists/."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: not found (the run's netlists say which cells were extracted)")
    files = sorted(path.name for path in folder.glob("*.spice"))
    schematic = [name.removesuffix(".schematic.spice") for name in files if name.endswith(".schematic.spice")]
    extracted = [name.removesuffix(".spice") for name in files if not name.endswith(".schematic.spice")]
    if not files:
        raise DatasheetError(f"{folder}: holds no netlist")
    return extracted, schematic


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DatasheetError("a continuation line with no line before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    """The ports of .subckt NAME, in order, and their directions from .PININFO (I, O or B)."""
    text = _read(path)
    ports = None
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise DatasheetError(f"{path}: no .subckt {name}")
    info = {}
    for line in text.splitlines():
        if line.startswith("* .PININFO") or line.startswith(".PININFO"):
            for word in line.split(".PININFO", 1)[1].split():
                pin, _, kind = word.partition(":")
                if kind not in ("I", "O", "B"):
                    raise DatasheetError(f"{path}: .PININFO entry {word!r} is not PIN:I, PIN:O or PIN:B")
                info[pin] = kind
    if missing := [port for port in ports if port not in info]:
        raise DatasheetError(f"{path}: .PININFO gives no direction for {', '.join(missing)}")
    return [(port, info[port]) for port in ports]


def module_ports(path, name):
    """The ports of SystemVerilog module NAME (ANSI header): (name, direction, width)."""
    text = re.sub(r"//[^\n]*", "", _read(path))
    found = re.search(rf"\bmodule\s+{re.escape(name)}\b\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not found:
        raise DatasheetError(f"{path}: no module {name} with an ANSI port list")
    ports = []
    for item in found.group(2).split(","):
        words = item.strip()
        one = re.fullmatch(r"(input|output|inout)\s+(?:logic|wire|reg)?\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)", words)
        if not one:
            raise DatasheetError(f"{path}: the port {words!r} of {name} does not parse")
        width = abs(int(one[3]) - int(one[4])) + 1 if one[2] else 1
        ports.append((one[5], one[1], width, one[2] and f"[{one[3]}:{one[4]}]" or ""))
    return ports


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rsil", "rhigh")
CAPACITORS = ("cap_cmim",)


def spice_value(text, params, where):
    """A SPICE number (4u, 0.13u, 2meg) or a braced expression of the subcircuit's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            tree = ast.parse(text[1:-1], mode="eval")
        except SyntaxError:
            raise DatasheetError(f"{where}: {text!r} does not parse") from None
        return _evaluate(tree.body, params, where)
    one = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not one:
        raise DatasheetError(f"{where}: {text!r} is not a SPICE number")
    return float(one[1]) * SI.get(one[2], 1.0)


def _evaluate(node, params, where):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in params:
            raise DatasheetError(f"{where}: the parameter {node.id} has no value")
        return params[node.id]
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
        a, b = _evaluate(node.left, params, where), _evaluate(node.right, params, where)
        if isinstance(node.op, ast.Div):
            if b == 0:
                raise DatasheetError(f"{where}: a division by zero")
            return a / b
        return a + b if isinstance(node.op, ast.Add) else a - b if isinstance(node.op, ast.Sub) else a * b
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_evaluate(node.operand, params, where)
    raise DatasheetError(f"{where}: an expression this reader does not evaluate")


def read_subckts(path):
    """The subcircuits of a SPICE file: name -> (default parameters, element lines)."""
    subckts, current = {}, None
    for line in _logical_lines(_read(path)):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None or len(words) < 2:
                raise DatasheetError(f"{path}: a .subckt inside another, or with no name: {line!r}")
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = subckts[words[1]] = (defaults, [])
        elif key == ".ends":
            if current is None:
                raise DatasheetError(f"{path}: .ends with no .subckt")
            current = None
        elif key.startswith("."):
            raise DatasheetError(f"{path}: the control line {line!r} is not read here")
        elif current is None:
            raise DatasheetError(f"{path}: an element outside any subcircuit: {line!r}")
        else:
            current[1].append(words)
    if current is not None:
        raise DatasheetError(f"{path}: a .subckt with no .ends")
    return subckts


def device_areas(path, name, subckts=None, params=None, depth=0):
    """Drawn device area of subcircuit NAME, in um2, flattened: mos (the sum of W x L x m over the
    transistors), res (W x L of the resistors' bodies), cmim (W x L of the cap_cmim plates), and
    the counts of devices and of ideal capacitors (the wire-load estimates, which are no area)."""
    subckts = read_subckts(path) if subckts is None else subckts
    if name not in subckts or depth > 20:
        raise DatasheetError(f"{path}: no .subckt {name}" if depth <= 20 else f"{path}: {name} nests too deep")
    defaults, elements = subckts[name]
    where = f"{path}, .subckt {name}"
    scope = {key: spice_value(value, {}, where) for key, value in defaults.items()}
    scope.update(params or {})
    total = {"mos": 0.0, "res": 0.0, "cmim": 0.0, "devices": 0, "wire_caps": 0}
    for words in elements:
        element = words[0][0].upper()
        if element == "C":
            total["wire_caps"] += 1
            continue
        if element != "X":
            raise DatasheetError(f"{where}: element {words[0]} is neither a subcircuit (X) nor a wire-load capacitor (C)")
        positional = [word for word in words if "=" not in word]
        given = dict(word.split("=", 1) for word in words if "=" in word)
        model = positional[-1]
        count = spice_value(given.pop("m", "1"), scope, f"{where}, {words[0]}")
        if model in subckts:
            inner = {key: spice_value(value, scope, f"{where}, {words[0]}") for key, value in given.items()}
            sub = device_areas(path, model, subckts, inner, depth + 1)
            for key in total:
                total[key] += count * sub[key]
            continue
        if model not in MOS + RESISTORS + CAPACITORS:
            raise DatasheetError(f"{where}: {words[0]} is a {model}, whose area this reader does not know")
        if "w" not in given or "l" not in given:
            raise DatasheetError(f"{where}: {words[0]} has no w or no l")
        area = spice_value(given["w"], scope, where) * spice_value(given["l"], scope, where) * 1e12 * count
        total["mos" if model in MOS else "res" if model in RESISTORS else "cmim"] += area
        total["devices"] += count
    return total


# Area estimate of a block that is not drawn: LAYOUT_FACTOR times the drawn W x L of its
# transistors and resistor bodies, plus its cap_cmim plates times CMIM_FACTOR (spacing around
# the plates). The factors are stated assumptions, not fitted; the datasheet prints the same
# estimate for the drawn ring beside its drawn area.
LAYOUT_FACTOR = 10.0
CMIM_FACTOR = 1.2


def estimate(areas):
    return LAYOUT_FACTOR * (areas["mos"] + areas["res"]) + CMIM_FACTOR * areas["cmim"]


FLOW_AREA = re.compile(r"^\* ibrim_ctrl, stock OpenROAD flow on (?P<platform>\S+), .*: (?P<cells>\d+) cells, "
                       r"(?P<area>[\d.]+) um2 of cells \(less fillers and taps\)$", re.M)


def flow_area(log_path):
    """(cells, um2, platform) from the flow bench's log: the line flow/run_flow.py prints."""
    found = FLOW_AREA.findall(_read(log_path))
    if len(found) != 1:
        raise DatasheetError(f"{log_path}: {'no' if not found else 'more than one'} line of the logic's cell area")
    platform, cells, area = found[0]
    return int(cells), float(area), platform


def core_utilization(config_mk):
    found = re.findall(r"^export\s+CORE_UTILIZATION\s*\??=\s*([\d.]+)\s*$", _read(config_mk), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{config_mk}: no single CORE_UTILIZATION")
    return float(found[0])


MODEL_POINT = re.compile(r"^(?P<corner>[a-z]+)_ratio_(?P<ratio>\d+)(?:\.0)?(?:_standby_(?P<standby>[^_]+))?"
                         r"(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?$")
MODEL_FIGURES = ("realign_band", "pump_code", "loop_beta", "realign_factor", "realign_mu", "bw_mhz",
                 "peaking_db")


def model_points(run):
    """The loop gain at each point of the model bench in RUN/spec/model/POINT/command.log (the
    points without a standby, one a corner, ratio and temperature): a list of dicts with corner,
    ratio, temp (None at the corner's own), the figures of MODEL_FIGURES and beta_window_lo/hi
    (None where the log says there is no window). [] when the run has no model bench. A point
    folder whose name does not parse, a log that is missing or lacks one of the figures, or a
    figure that is not a number fails."""
    folder = Path(run) / "spec/model"
    if not folder.is_dir():
        return []
    points = []
    for d in sorted(folder.iterdir()):
        if not d.is_dir():
            continue
        mo = MODEL_POINT.match(d.name)
        if mo is None:
            raise DatasheetError(f"{d}: a model point folder whose name does not parse")
        if mo["standby"] is not None:
            continue
        log = _read(d / "command.log")
        figs = {}
        for name in MODEL_FIGURES + ("beta_window_lo", "beta_window_hi"):
            found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
            if len(found) > 1:
                raise DatasheetError(f"{d / 'command.log'}: {name} printed {len(found)} times")
            if not found:
                if name in MODEL_FIGURES:
                    raise DatasheetError(f"{d / 'command.log'}: no {name}")
                figs[name] = None
                continue
            figs[name] = _number(found[0], f"{d / 'command.log'}: {name}")
        if (figs["beta_window_lo"] is None) != (figs["beta_window_hi"] is None):
            raise DatasheetError(f"{d / 'command.log'}: one edge of the beta window without the other")
        points.append({"corner": mo["corner"], "ratio": int(mo["ratio"]),
                       "temp": float(mo["temp"]) if mo["temp"] is not None else None, **figs})
    return points


def read_report(path):
    """signoff's report.json: a dict with verdict, name and checks."""
    try:
        report = json.loads(_read(path))
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no verdict or no checks")
    return report


def readme_diagram(path):
    """The block diagram: the first fenced block under the README's '## Block diagram'."""
    text = _read(path)
    found = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.M | re.S)
    if not found:
        raise DatasheetError(f"{path}: no fenced block under '## Block diagram'")
    return found.group(1)


# --- words of the datasheet --------------------------------------------------------------------

FUNCTION = """\
ibrim is a recirculating multiplying delay-locked loop (MDLL) for the clock spine of a wide
stacked-memory PHY, on the SG13G2 1.2 V CMOS process (the ihp-sg13g2 kit). It takes a 100 MHz
reference (REF) and delivers 600, 800 or 1000 MHz on CLKOUT (N = 6, 8 or 10 ring cycles per
reference cycle, set by N1 N0), into 200 fF of clock spine. Every N cycles the ring oscillator's
own edge is replaced, inside the ring's NAND mux, by the clean reference edge, so ring jitter
stops accumulating; a tri-state PFD compares the two edges that meet at the mux, and a charge
pump (current set by I2..I0, offset trim T4..T0) integrates the error on one 3 pF cap_cmim that
tunes the ring (band B3..B0, a 4-bit switched cap_cmim bank). The loop has one pole, as the
single-rate discrete-time model of the recirculating DLL says (Jitter, Phase Noise and Spurs in
Frequency Multiplying Delay-locked Loops, section 5.3). The controller ibrim_ctrl (RTL, through
the stock OpenROAD flow) runs the band search on DIV32 (the output divided by 32), the trim from
the sampler's EARLY, lock and loss-of-lock detection, the register block, and standby, which
parks ring and pump, holds the band and trim codes and isolates the capacitor."""

# ibrim_core's ports, grouped as the table lists them: (ports, level, what it is, driven by / drives)
CORE_PINS = [
    ("VDD", "1.2 V supply (1.14 to 1.26 V)", "supply of every block", "the chip's 1.2 V supply"),
    ("VSS", "ground", "ground of every block", "the chip's ground"),
    ("REF", "1.2 V CMOS clock, 100 MHz", "reference: the mux's clean edge, and through the counter's replica "
     "gate (REFD) the PFD's and the sampler's reference", "the PHY's reference clock (outside the IP); also ibrim_ctrl.clk_ref"),
    ("CLKOUT", "1.2 V CMOS clock, 600 / 800 / 1000 MHz", "the output clock (ibrim_outbuf: an inverter, a NOR "
     "gate and two inverters; low while CKEN or EN is low, whole pulses from the second or third ring "
     "cycle after CKEN rises)",
     "drives up to 200 fF of clock spine"),
    ("DIV32", "1.2 V CMOS, the output / 32", "ibrim_prescaler's output (five TSPC divide-by-2 stages)", "drives ibrim_ctrl.div32"),
    ("EARLY", "1.2 V CMOS, held between decisions", "ibrim_sampler: high when the replaced ring edge came "
     "before the reference edge", "drives ibrim_ctrl.early"),
    ("B3 B2 B1 B0", "1.2 V CMOS, static", "band code, binary, 0000 the fastest band", "ibrim_ctrl.band[3:0]"),
    ("N1 N0", "1.2 V CMOS, static", "ratio: 00, 01, 10 for N = 6, 8, 10", "ibrim_ctrl.ratio[1:0]"),
    ("I2 I1 I0", "1.2 V CMOS, static", "pump current, Icp = 20 uA x (1 + I)", "ibrim_ctrl.icp[2:0]"),
    ("T4 T3 T2 T1 T0", "1.2 V CMOS, static", "pump offset trim, two's complement", "ibrim_ctrl.trim[4:0]"),
    ("EN", "1.2 V CMOS", "high runs ring, counter, prescaler and PFD; low parks them (sampled at REF's "
     "fall by the enable retimer in ibrim_selcnt, so that they change in REF's low half)", "ibrim_ctrl.ring_en"),
    ("ISO", "1.2 V CMOS", "high isolates the loop capacitor (standby)", "ibrim_ctrl.cap_iso"),
    ("FREE", "1.2 V CMOS", "high holds the counter's window shut: the ring runs free (band search)", "ibrim_ctrl.free_run"),
    ("PRE", "1.2 V CMOS", "high ties CP, and VCTRL through the isolation switch, to the lpf's preset "
     "(0.61 to 0.67 V over the corners)", "ibrim_ctrl.vc_preset"),
    ("PEN", "1.2 V CMOS", "the pump's enable", "ibrim_ctrl.pump_en"),
    ("CKEN", "1.2 V CMOS, asynchronous to the ring", "the output clock's enable: CLKOUT runs while it is "
     "high (retimed by two flops on the ring's falling edge inside ibrim_outbuf)", "ibrim_ctrl.clk_en"),
    ("RSTN", "1.2 V CMOS, asynchronous, active low", "clears the enable retimer at once: low parks ring, "
     "counter, prescaler, PFD and output buffer whatever REF does", "the chip's reset (also ibrim_ctrl.rst_n)"),
]

CTRL_PINS = {
    "clk_ref": ("the 100 MHz reference; every register but the edge counter runs on it", "the PHY's reference clock (REF)"),
    "rst_n": ("asynchronous active-low reset, released through two clk_ref flops", "the chip's reset; ibrim_core.RSTN"),
    "div32": ("the ring output divided by 32, counted in its own domain (Gray code) for the band search", "ibrim_core.DIV32"),
    "early": ("the sampler's decision, through two clk_ref flops", "ibrim_core.EARLY"),
    "standby": ("high parks the loop (standby), low wakes it; through two clk_ref flops", "the PHY's power control"),
    "reg_we": ("register write enable, synchronous to clk_ref", "the host's register bus"),
    "reg_addr": ("register address", "the host's register bus"),
    "reg_wdata": ("register write data", "the host's register bus"),
    "reg_rdata": ("register read data (combinational on reg_addr)", "the host's register bus"),
    "band": ("band code", "ibrim_core.B3..B0"),
    "ratio": ("ratio code (N = 6, 8, 10)", "ibrim_core.N1 N0"),
    "icp": ("pump current code", "ibrim_core.I2..I0"),
    "trim": ("offset trim code", "ibrim_core.T4..T0"),
    "ring_en": ("runs the ring, counter, prescaler and PFD, and lets the output buffer run", "ibrim_core.EN"),
    "pump_en": ("runs the pump", "ibrim_core.PEN"),
    "cap_iso": ("isolates the loop capacitor in standby", "ibrim_core.ISO"),
    "lock": ("lock detected", "the PHY (status; also register 0x5)"),
    "lol": ("loss of lock, sticky: high until written 1 to clear (register 0x5 bit 1)", "the PHY (status; also register 0x5)"),
    "cal_fail": ("calibration failed (band, trim, time-out or lock lost four times; register 0xB), sticky: high until written 1 to clear (register 0x5 bit 2)", "the PHY (status; also register 0x5)"),
    "free_run": ("the ring runs free, with no realignment (band search)", "ibrim_core.FREE"),
    "vc_preset": ("VCTRL held at its preset (band search)", "ibrim_core.PRE"),
    "clk_en": ("high only while locked: CLKOUT held low otherwise; falls a reference cycle before ring_en at standby", "ibrim_core.CKEN"),
}

# The plots in docs/plots/, each with what it shows, the command that drew it, the run it was
# drawn from and the source of its figures, as the README gives them.
PLOTS = [
    ("lock_tt.png", "Lock transient at typical: realignment error per reference cycle at CLKOUT, and VCTRL",
     "`python3 benches/plot_lock.py RUN_FOLDER docs/plots/lock_tt.png COMMAND` (`make loop` draws it)",
     "the loop bench of a CI run, `signoff run signoff/ibrim.toml`, corner tt (1.0 GHz, N = 10; the run is named in the plot)",
     "all transistors (the closed loop): schematic blocks, the drawn ring's extraction"),
    ("phase_noise_tt.png", "Phase noise by source at 1.0 GHz, N = 10: ring white and flicker, pump, total",
     "`python3 benches/plot_noise.py RUN_FOLDER docs/plots/phase_noise_tt.png`",
     "the model bench's point tt, N = 10 (`signoff sim signoff/ibrim.toml model --corner tt --at ratio=10`)",
     "model estimate from simulated sensitivities and device noise, schematic blocks and the drawn ring's extraction"),
    ("capture.png", "Realignment: displacement at OUT against the offset at the mux, tt, ss, ff",
     "`python3 benches/plot_capture.py RUN_TT RUN_SS RUN_FF docs/plots/capture.png CAPTION`",
     "`signoff sim signoff/ibrim.toml capture --corner tt,ss,ff`, each run build/signoff/ibrim.sim.capture/spec/capture/C",
     "the drawn ring's extraction with the counter and lpf as schematics, VCTRL held where ring and counter run at 1.0 GHz"),
    ("sweep_standby.png", "Standby and drift sweep: frequency error at wake and relock against standby, each corner at both temperature ends",
     "`python3 benches/sweep_standby.py plot build/sweep-standby/sweep.csv docs/plots/sweep_standby.png COMMAND` (`make sweep-standby` draws it)",
     "`make sweep-standby` (docs/sweep-standby.md)",
     "model (relock_wake on the block runs: schematic blocks, the drawn ring's extraction)"),
    ("tuning.png", "The ring's tuning curves by band: f against VCTRL for bands 0 to 15, each corner at both temperature ends",
     "`python3 benches/plot_tuning.py docs/plots/tuning.png COMMAND RUN_FOLDER ...`",
     "the ring bench, `signoff sim signoff/ibrim.toml ring --corner tt,ss,ff` (its six run folders)",
     "the drawn ring's extraction"),
    ("ring_layout.png", "The drawn ring and its mux (the logic rows on the left, the capacitor arrays on the right)",
     "`python3 layout/plot_layout.py build/layout/ibrim_ring.gds docs/plots/ring_layout.png`",
     "the GDS of `make layout` (layout/ibrim_ring.py)", "drawn layout (no simulation)"),
]


# --- the datasheet -----------------------------------------------------------------------------

def fmt(value):
    return f"{value:.5g}"


def source_of(spec, netlist_words, extracted, no_corners):
    """Where a row's figure comes from, in the datasheet's words."""
    bench = spec["figure"].split(".")[0]
    if bench in no_corners or bench in ("logic", "flow"):
        return {"logic": "RTL (cocotb on Icarus, against the model's plant)",
                "flow": "routed logic (stock OpenROAD flow)"}.get(bench, f"the project's command {bench}")
    if netlist_words == {"schematic"}:
        analog = "schematic blocks" + (f", {' '.join(extracted)} extracted" if extracted else "")
    elif netlist_words and netlist_words <= {"configured", "layout"}:
        analog = "extracted layout" if extracted or netlist_words == {"layout"} else "configured netlists"
    elif not netlist_words:
        analog = "schematic blocks" + (f", {' '.join(extracted)} extracted" if extracted else "")
    else:
        analog = "mixed: " + ", ".join(sorted(netlist_words))
    if bench == "model":
        if spec["figure"] == "model.rj_ps":
            return f"model estimate from simulated sensitivities and device noise (block runs: {analog})"
        return f"model (fed by block runs: {analog})"
    if bench == "agreement":
        return f"model against the transistor loop ({analog})"
    return analog


def status_of(entry, pending, config_name):
    spec, row = entry["spec"], entry["row"]
    stands = any(fnmatch.fnmatchcase(f"{config_name}:spec:{spec['name']}", key) for key in pending)
    if row is None:
        word = "not judged in this run"
    else:
        word = {"measured": "measured (no limit)"}.get(row["word"], row["word"])
        if row["stretch"]:
            word += " (stretch, gates nothing)"
    return word + ("; pending (signoff/pending)" if stands else "")


def corner_cell(entry, corner, no_corner_row):
    spec, row, mine = entry["spec"], entry["row"], entry["by_corner"][corner]
    runs_there = not spec.get("corners") or corner in spec["corners"]
    if not mine:
        if not runs_there:
            return "-"
        if row is None:
            return "not judged"
        return "not measured" if row["word"] == "not measured" else "not in this run"
    low = worst(spec, mine)
    text = fmt(low["value"])
    if no_corner_row:
        return text + " (n/c)"
    numbers = [one["value"] for one in mine]
    detail = [low["point"]] if low["point"] and len(mine) > 1 else []
    if len(mine) > 1:
        kind = "samples" if all(one["point"].startswith("sample ") for one in mine) else "points"
        detail.append(f"{len(mine)} {kind}, {fmt(min(numbers))} to {fmt(max(numbers))}")
    elif low["point"]:
        detail.append(low["point"])
    return text + (f" ({'; '.join(detail)})" if detail else "")


def spec_table(entries, corners, extracted, no_corners, pending, config_name):
    names = [corner["name"] for corner in corners]
    lines = ["| Row (the specification's words) | Limit | " + " | ".join(names) + " | Margin | Source | Status |",
             "|---" * (len(names) + 5) + "|"]
    notes = []
    for entry in entries:
        spec = entry["spec"]
        bench = spec["figure"].split(".")[0]
        no_corner_row = bench in no_corners
        unit = spec.get("unit", "")
        limit = limit_words(spec) + (f" {unit}" if unit else "")
        cells = [corner_cell(entry, corner, no_corner_row) for corner in names]
        if entry["values"]:
            low = worst(spec, entry["values"])
            room = margin(spec, low["value"]) + 0.0   # no "-0"
            where = low["where"] if len(entry["values"]) > 1 else ""
            mark = f"{room:+.4g} {unit}".strip() + (f" (at {where})" if where and not no_corner_row else "")
        else:
            mark = "-"
        netlists = {one["netlist"] for one in entry["values"]}
        source = source_of(spec, netlists, extracted, no_corners) if entry["values"] else "-"
        about = (spec.get("about") or spec["name"]).replace("|", r"\|")
        lines.append("| " + " | ".join([about, limit, *cells, mark, source, status_of(entry, pending, config_name)]) + " |")
        if no_corner_row and entry["values"]:
            notes.append(bench)
    return lines, sorted(set(notes))


def _git_commit(root):
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return head + (" (with uncommitted changes)" if dirty else "")


def _show(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


# What a locked loop follows inside the operating conditions (fixed text; its figures are the
# ring bench's runs that it names and the standby sweep's record).
BAND_HELD = (
    "The band is chosen at each calibration and then held; VCTRL follows a later change of "
    "temperature and supply only within that band's reach. A band chosen at -40 C and 1.2 V "
    "(typical, N = 10: band 3, the logic's search in the model bench, table below) does not reach "
    "1.0 GHz at 125 C and 1.14 V: there band 3 runs at 930.5, 955.8 and 966.3 MHz at VCTRL 0.85, "
    "0.95 (the top of the model bench's window) and 1.0 V, against 1010.8 MHz at 0.85 V at 125 C and "
    "1.2 V (the ring bench on the drawn ring's extraction with the bench's loads, `signoff sim "
    "signoff/ibrim.toml ring --corner tt --at temp=125 --at vdd=1.14` and `--at temp=125`, 23 Dec; "
    "the 0.95 and 1.0 V points from a copy of the first run's deck). Such a change meets the logic's "
    "loss-of-lock rule: a new calibration, with CLKOUT low through it (the logic's rule; that case "
    "was not simulated end to end). The one drift that a run shows the held band following: 10 C "
    "either way from a calibration at either end of the range, at each corner's own supply, N = 10, "
    "where the calibrated band's lock VCTRL lay at 0.578 to 0.756 V, inside the model bench's window "
    "(0.3 to 0.95 V), in every case of the long standby and drift sweep (docs/sweep-standby.md: "
    "`make sweep-standby`, the run of 21 Dec, the model of that time, not rerun since); no drift "
    "of the supply was run.")


def generate(run, root=ROOT, ring_run=None, commit=None, out_name="docs/datasheet.md"):
    """The datasheet's text from the run folder RUN (every input read and checked first)."""
    run, root = Path(run), Path(root)
    ring_run = Path(ring_run) if ring_run is not None else root / "build/signoff/ibrim_ring"
    limits_path, config_path = root / "signoff/ibrim.limits.toml", root / "signoff/ibrim.toml"
    config_name = limits_path.name.removesuffix(".limits.toml")
    corners, limits_rows = read_limits(limits_path)
    table = read_table(run / "spec/table.md")
    values = read_values(run / "spec/values.csv")
    entries = judged(limits_rows, corners, table, values, config_name)
    no_corners = no_corner_benches(config_path)
    pending = pending_keys(root / "signoff/pending")
    report = read_report(run / "report.json") if (run / "report.json").exists() else None
    if report is not None and report.get("name") != config_name:
        raise DatasheetError(f"{run / 'report.json'}: a run of {report.get('name')!r}, not of signoff/{config_name}.toml")
    analog_rows = [entry for entry in entries if entry["values"] and entry["spec"]["figure"].split(".")[0] not in no_corners]
    extracted, schematic = run_netlists(run) if analog_rows else ([], [])

    # the drawn ring's own run
    ring = {"area": None, "lines": None, "report": None}
    if ring_run.is_dir():
        ring["report"] = read_report(ring_run / "report.json")
        area = ring["report"].get("figures", {}).get("ibrim_ring.area_um2")
        if area is not None and not isinstance(area, (int, float)):
            raise DatasheetError(f"{ring_run / 'report.json'}: ibrim_ring.area_um2 is not a number")
        ring["area"] = area
        ring_corners, ring_rows = read_limits(root / "signoff/ibrim_ring.limits.toml")
        ring_entries = judged(ring_rows, ring_corners, read_table(ring_run / "spec/table.md"),
                              read_values(ring_run / "spec/values.csv"), "ibrim_ring")
        ring_extracted, _ = run_netlists(ring_run)
        ring["lines"], _ = spec_table(ring_entries, ring_corners, ring_extracted, {}, pending, "ibrim_ring")

    # ports, areas, flow, plots, diagram
    core_ports = subckt_ports(root / "cells/ibrim_core.sp", "ibrim_core")
    ctrl_ports = module_ports(root / "rtl/ibrim_ctrl.sv", "ibrim_ctrl")
    grouped = [port for group in CORE_PINS for port in group[0].split()]
    if sorted(grouped) != sorted(name for name, _ in core_ports) or len(set(grouped)) != len(grouped):
        raise DatasheetError("ibrim_core's ports (cells/ibrim_core.sp) and the pin table's differ: "
                             f"{' '.join(name for name, _ in core_ports)} against {' '.join(grouped)}")
    if sorted(CTRL_PINS) != sorted(name for name, *_ in ctrl_ports):
        raise DatasheetError("ibrim_ctrl's ports (rtl/ibrim_ctrl.sv) and the pin table's differ: "
                             f"{' '.join(name for name, *_ in ctrl_ports)} against {' '.join(CTRL_PINS)}")
    cell_names = sorted(path.stem for path in (root / "cells").glob("ibrim_*.sp") if path.stem != "ibrim_core")
    if not cell_names:
        raise DatasheetError(f"{root / 'cells'}: no cell")
    areas = {name: device_areas(root / "cells" / f"{name}.sp", name) for name in cell_names}
    flow_rows = [entry for entry in entries if entry["spec"]["figure"].startswith("flow.")]
    flow = None
    if any(entry["values"] for entry in flow_rows):
        logs = sorted((run / "spec/flow").glob("*/command.log"))
        if len(logs) != 1:
            raise DatasheetError(f"{run / 'spec/flow'}: {len(logs)} flow logs, not one (the flow rows are in the run)")
        flow = (*flow_area(logs[0]), logs[0])
    utilization = core_utilization(root / "flow/config.mk")
    diagram = readme_diagram(root / "README.md")
    plots = sorted(path.name for path in (root / "docs/plots").glob("*.png"))
    listed = [plot[0] for plot in PLOTS]
    if sorted(listed) != plots:
        raise DatasheetError(f"docs/plots holds {', '.join(plots) or 'nothing'}; the generator lists "
                             f"{', '.join(listed)}: every plot needs its line, every line its plot")

    # --- the text
    out = []
    shown = _show(run, root)
    whole = report is not None
    if whole:
        made = f"`signoff run signoff/{config_name}.toml`, verdict SIGNOFF {report['verdict']}"
    else:
        made = "a `signoff sim` run of some of the benches of signoff/ibrim.toml (no report.json: not a sign-off)"
    out += ["# ibrim datasheet", "",
            f"Generated by `python3 {GENERATOR} {shown} {out_name}` (`make datasheet RUN={shown}`) "
            f"from the run in {shown}: {made}." + (f" Generated at commit {commit}." if commit else ""),
            "Do not edit: edit the generator and run it again. Every figure of the specification's table "
            "below is from that run unless its line says otherwise.", ""]

    out += ["## Function", "", FUNCTION, "", "## Block diagram", "", "(As in the README.)", "", "```", diagram, "```", ""]

    out += ["## Pins", "", "### ibrim_core (cells/ibrim_core.sp, the analog top)", "",
            "| Pin | Direction | Level | What it is | Driven by / drives |", "|---|---|---|---|---|"]
    kinds = {"I": "input", "O": "output", "B": "supply"}
    direction = dict(core_ports)
    for ports, level, what, driver in CORE_PINS:
        words = ports.split()
        dirs = {direction[port] for port in words}
        if len(dirs) != 1:
            raise DatasheetError(f"the pins {ports} of ibrim_core have mixed directions")
        label = ports if len(words) < 3 else f"{words[0]}..{words[-1]}"
        out.append(f"| {label} | {kinds[dirs.pop()]} | {level} | {what} | {driver} |")
    out += ["", "### ibrim_ctrl (rtl/ibrim_ctrl.sv, the logic)", "",
            "Standard cells of the kit's ihp-sg13g2 platform, 1.2 V CMOS; timed at its slow (1.08 V, 125 C) "
            "and fast (1.32 V, -40 C) corners with a 5 % derate (flow/README.md).", "",
            "| Port | Direction | Width | What it is | Driven by / drives |", "|---|---|---|---|---|"]
    for name, way, width, bits in ctrl_ports:
        what, driver = CTRL_PINS[name]
        out.append(f"| {name}{bits} | {way} | {width} | {what} | {driver} |")
    out.append("")

    vdds = [corner["vdd"] for corner in corners]
    nominal = next((corner for corner in corners if corner["process"] == "tt"), corners[0])["vdd"]
    spread = max(abs(vdd - nominal) for vdd in vdds) / nominal * 100
    temps = [corner["temp"] for corner in corners]
    for spec in limits_rows:
        at = spec.get("at", {}).get("temp", [])
        temps += at if isinstance(at, list) else [at]
    out += ["## Operating conditions", "",
            f"Supply {nominal:g} V +-{spread:.3g} % ({min(vdds):g} to {max(vdds):g} V), temperature "
            f"{min(temps):g} to {max(temps):g} C. Corners (signoff/ibrim.limits.toml's [[corner]] entries; "
            "rows that turn on temperature also run at both ends of the range at each corner). "
            "Reference REF: 100 MHz, duty cycle 40 to 60 % (the retimer bench's events at both ends, "
            "schematic: every change of the enable retimer's ENR inside REF's low half, its least "
            "margin 0.63 ns before REF's next rise at ss, 125 C, 60 %):", "",
            "| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors | Bipolars |",
            "|---|---|---|---|---|---|---|"]
    for corner in corners:
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                   f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} | {corner.get('hbt', 'typical')} |")
    out += ["", BAND_HELD, ""]

    lines, no_corner_notes = spec_table(entries, corners, extracted, no_corners, pending, config_name)
    unjudged = [entry["spec"]["name"] for entry in entries if entry["row"] is None]
    out += ["## Specification", "",
            f"Every row of the specification (signoff/ibrim.limits.toml), as the run in {shown} judged it. "
            "Each corner's cell gives the worst figure at that corner (the least margin to the limit), the point "
            "where it was taken, and the spread when the row runs at several points (temperatures, ratios, "
            "mismatch samples) there; the margin is the worst over all corners (positive: within the limit). "
            "Status is signoff's (table.md's Status column): met, missed, or not measured (the run gave no figure; "
            "a failure); a row that stands on signoff/pending says so; a row that this run did not judge is "
            "listed as not judged."]
    if extracted:
        out[-1] += (f" In this run {', '.join(extracted)} was simulated from its extraction (capacitance only) and "
                    f"{', '.join(schematic) or 'no other cell'} from their schematics, so signoff's \"on the "
                    f"schematic\" means schematic blocks with the extracted {', '.join(extracted)}; the model's rows "
                    "are the discrete-time model fed by those block runs.")
    out += ["", *lines, ""]
    notes = ["-: the row does not run at that corner (its own corners, with its reason, in signoff/ibrim.limits.toml)."]
    for bench in no_corner_notes:
        notes.append(f"n/c: no process corner bears on the bench {bench} ({no_corners[bench]}); signoff files its "
                     "figure under the first corner.")
    if unjudged:
        notes.append(f"Not judged in this run: {', '.join(unjudged)}.")
    notes.append("Random jitter (the jitter rows) is an estimate from simulated sensitivities and device noise "
                 "(ngspice has no periodic noise analysis and its devices are silent in transient); the lock "
                 "spread and the spur are from a noiseless transient and are deterministic, not random jitter.")
    if report is not None:
        items = {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])}
        for entry in entries:
            if entry["row"] is not None and entry["row"]["word"] != "met" and entry["spec"]["name"] in items:
                notes.append(f"{entry['spec']['name']}, as the run's report gives it: {items[entry['spec']['name']].get('text', '')}")
        faults = report["checks"].get("faults", {}).get("items", [])
        if faults:
            notes.append("Planted faults (the run's faults check): " + "; ".join(
                f"{item.get('name')} {'caught' if item.get('status') == 'pass' else 'not caught'}" for item in faults) + ".")
    out += [f"- {note}" for note in notes] + [""]

    out += ["### The drawn ring alone", ""]
    if ring["lines"] is None:
        out += [f"Not read: {_show(ring_run, root)} (a run of signoff/ibrim_ring.toml) is not there.", ""]
    else:
        verdict = ring["report"]["verdict"]
        out += [f"`signoff run signoff/ibrim_ring.toml` in {_show(ring_run, root)} (verdict SIGNOFF {verdict}): "
                "DRC, LVS and extraction of the drawn ring, and its row on the extracted ring alone:", "",
                *ring["lines"], ""]

    # the loop gain at each model point
    points = model_points(run)
    out += ["### The loop gain at each model point", ""]
    if not points:
        out += ["Not in this run: it holds no model bench.", ""]
    else:
        out += [f"The model bench in {shown} (RUN/spec/model/POINT/command.log, points without standby), from the "
                "block and capture runs of that point: the band the logic's search picks, the pump code of the "
                "logic's table, the loop gain beta = N K_T q / C (q the charge that PFD and pump deliver a cycle per "
                "unit of offset, K_T the loop ring's), the window of beta in which peaking_db is at most 1 dB and "
                "bw_mhz within 1 to 8 MHz at that point's realignment factor rho and memory slope mu "
                "(ibrim.model.beta_window), bw_mhz and peaking_db. A model figure, not a transistor one.", "",
                "| Corner | Temp (C) | N | Band | I | beta | beta window | rho | mu | bw (MHz) | peaking (dB) |",
                "|---|---|---|---|---|---|---|---|---|---|---|"]
        for pt in sorted(points, key=lambda q: (q["corner"], q["temp"] if q["temp"] is not None else 1e9,
                                                q["ratio"])):
            temp = "corner's own" if pt["temp"] is None else f"{pt['temp']:g}"
            if pt["beta_window_lo"] is None:
                window = "none"
            else:
                inside = pt["beta_window_lo"] <= pt["loop_beta"] <= pt["beta_window_hi"]
                window = (f"{pt['beta_window_lo']:.3f} .. {pt['beta_window_hi']:.3f}"
                          + ("" if inside else " (outside)"))
            out.append(f"| {pt['corner']} | {temp} | {pt['ratio']} | {pt['realign_band']:.0f} | {pt['pump_code']:.0f} | "
                       f"{pt['loop_beta']:.3f} | {window} | {pt['realign_factor']:.3f} | {pt['realign_mu']:.3f} | "
                       f"{pt['bw_mhz']:.2f} | {pt['peaking_db']:.2f} |")
        out.append("")

    # area
    total = 0.0
    out += ["## Area", "",
            f"The blocks that are not drawn are estimated from their devices (cells/*.sp, flattened): {LAYOUT_FACTOR:g} "
            f"times the drawn W x L of their transistors and resistor bodies (a stated layout factor for contacts, "
            f"spacing and wiring, not fitted), plus {CMIM_FACTOR:g} times their cap_cmim plate area. The wire-load "
            "estimates (ideal capacitors) carry no area. The ring's line sets the same rule beside its drawn area: "
            "the other blocks' estimates may be low by as much.", "",
            "| Block | Devices | Transistors W x L (um2) | Resistors W x L (um2) | cap_cmim (um2) | Area (um2) | How |",
            "|---|---|---|---|---|---|---|"]
    for name in cell_names:
        a = areas[name]
        guess = estimate(a)
        if name == "ibrim_ring":
            if ring["area"] is not None:
                area, how = ring["area"], (f"drawn (report.json of {_show(ring_run, root)}, ibrim_ring.area_um2); "
                                           f"the estimate's rule gives {guess:.0f} um2 here, {ring['area'] / guess:.2g} "
                                           "times less than drawn")
            else:
                area, how = guess, "not read from a layout (no run of signoff/ibrim_ring.toml); estimate"
        else:
            area, how = guess, "estimate"
        total += area
        out.append(f"| {name} | {a['devices']:.0f} | {a['mos']:.1f} | {a['res']:.1f} | {a['cmim']:.1f} | {area:.0f} | {how} |")
    analog = total
    if flow is not None:
        cells, cell_area, platform, log = flow
        out.append(f"| ibrim_ctrl | {cells} cells | - | - | - | {cell_area:.0f} | the flow's cell area, less fillers and taps "
                   f"({platform}; {_show(log, root)}); at the flow's CORE_UTILIZATION of {utilization:g} % its core is "
                   f"about {cell_area / utilization * 100:.0f} um2 |")
        total += cell_area
        out += ["", f"Total: {total:.0f} um2 (the analog blocks {analog:.0f}, the logic's cells {cell_area:.0f}); an "
                "estimate, as its lines say, with no floorplan of the IP as a whole.", ""]
    else:
        out.append("| ibrim_ctrl | - | - | - | - | not in this run | the flow bench did not run in it |")
        out += ["", f"Total of the analog blocks: {analog:.0f} um2 (an estimate, as its lines say); the logic's area "
                "is not in this run, so no total with it is given.", ""]

    # power
    power = next((entry for entry in entries if entry["spec"]["figure"] == "loop.power_mw"), None)
    typical = next((corner["name"] for corner in corners if corner["process"] == "tt"), corners[0]["name"])
    out += ["## Power", ""]
    text = "No run gives the power by block: the loop bench reads only the IP's total supply power."
    if power is not None and power["by_corner"].get(typical):
        one = worst(power["spec"], power["by_corner"][typical])
        source = source_of(power["spec"], {one["netlist"]}, extracted, no_corners)
        text += (f" Total at {typical}, 1.0 GHz, N = 10: {fmt(one['value'])} {power['spec'].get('unit', '')} "
                 f"(the loop bench in {shown}, {source}: the mean power from the IP's supply over the closed loop's "
                 "last 20 reference periods, benches/loop_post.py).")
    else:
        text += f" The total at {typical} is not in this run."
    out += [text, ""]

    # plots
    out += ["## Plots", "",
            "Each plot was drawn from its own run (not necessarily the run above); its line names the command "
            "that drew it, the run and the source of its figures.", ""]
    for name, what, command, made_by, source in PLOTS:
        out += [f"**{what}.** Drawn by {command} from {made_by}; {source}.", "", f"![{what}](plots/{name})", ""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("run", help="the run's folder (build/signoff/ibrim for a whole signoff run)")
    parser.add_argument("out", help="the datasheet to write (docs/datasheet.md)")
    parser.add_argument("--ring-run", help="the run of signoff/ibrim_ring.toml (default build/signoff/ibrim_ring)")
    parser.add_argument("--root", default=str(ROOT), help="the project's root")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        text = generate(args.run, root, args.ring_run, _git_commit(root), _show(args.out, root))
    except DatasheetError as exc:
        print(f"datasheet: {exc}; nothing written", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out} written from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
