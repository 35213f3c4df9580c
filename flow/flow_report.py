"""Reader of the stock OpenROAD flow's reports for ibrim_ctrl (flow/run_flow.py).

Each function takes the text of one report and returns its figure, or raises ReportError when
the report lacks the section or holds a line it can't read: a figure is never guessed.

    route_violations(text)  the detailed router's log (5_2_route.log): violations left after its
                            last iteration, which a 'Complete detail routing' line must follow
    derate_pct(text)        an SDC as OpenSTA's write_sdc writes it: the on-chip-variation derate
                            on cell delays, in %, the smaller of late - 1 and 1 - early
    worst_slacks(text)      an OpenSTA log with report_worst_slack -max and -min: (setup, hold) ns
    cell_usage(text)        report_cell_usage: (cells, area in um2) without the physical-only
                            cells (fillers, taps, end caps)
    setup_checks(text)      OpenSTA's check_setup -verbose between the session's own markers:
                            {what: count} for each kind it warns of (unconstrained endpoints,
                            unclocked register pins, ...), {} when it warns of none
    limit_violations(text)  report_check_types -violators between the session's own markers,
                            checked against its slew and cap counts: {'slew': n, 'cap': n,
                            'fanout': n}
"""
import math
import re


class ReportError(Exception):
    """A report is missing, lacks a section or holds a line that can't be read."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


# --- detailed routing ------------------------------------------------------------------------
_VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")


def route_violations(text):
    """Violations after the detailed router's last iteration (its last 'Number of violations')."""
    found, completed = [], False
    for line in text.splitlines():
        if "Number of violations" in line:
            match = _VIOLATIONS.search(line)
            if not match or not match.group(1).isdigit():
                raise ReportError(f"route log: can't read {line.strip()!r}")
            found.append(int(match.group(1)))
            completed = False
        elif "Complete detail routing" in line:
            completed = True
    if not found:
        raise ReportError("route log: no 'Number of violations' line (did detailed routing run?)")
    if not completed:
        raise ReportError("route log: detailed routing did not complete after its last count")
    return found[-1]


# --- derate ----------------------------------------------------------------------------------
_DERATE_TYPES = ("-cell_delay", "-net_delay", "-cell_check")


def derate_pct(text):
    """The OCV derate on cell delays, in %, from the set_timing_derate lines of an SDC.

    A line with no -cell_delay, -net_delay or -cell_check applies to cell and net delays; with
    no -early or -late to both; with no -data or -clock to both; with no -rise or -fall to both.
    Every combination of early/late, data/clock and rise/fall must be set for cell delays (a
    later line overrides an earlier one, as in SDC); the derate is the smallest margin among
    them: late values less 1 and 1 less early values.
    """
    values = {}
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        flags = {w for w in words[1:] if w.startswith("-")}
        rest = [w for w in words[1:] if not w.startswith("-")]
        known = set(_DERATE_TYPES) | {"-early", "-late", "-data", "-clock", "-rise", "-fall"}
        if flags - known or len(rest) != 1:
            # an unknown option, objects (a derate on some cells only) or no value
            raise ReportError(f"SDC: can't read {line!r}")
        value = _number(rest[0], f"SDC {line!r}")
        if value <= 0:
            raise ReportError(f"SDC: derate {value} in {line!r} is not a factor")
        types = flags & set(_DERATE_TYPES)
        if types and "-cell_delay" not in types:
            continue
        for el in [f for f in ("-early", "-late") if f in flags] or ["-early", "-late"]:
            for path in [f for f in ("-data", "-clock") if f in flags] or ["-data", "-clock"]:
                for tr in [f for f in ("-rise", "-fall") if f in flags] or ["-rise", "-fall"]:
                    values[(el, path, tr)] = value
    if not any(line.startswith("create_clock") for line in lines):
        raise ReportError("SDC: no create_clock line (not an SDC of this design)")
    missing = [" ".join(key) for key in
               [(el, p, t) for el in ("-early", "-late") for p in ("-data", "-clock")
                for t in ("-rise", "-fall")] if key not in values]
    if missing:
        raise ReportError("SDC: no cell-delay derate for " + ", ".join(missing))
    margins = [(v - 1.0) if key[0] == "-late" else (1.0 - v) for key, v in values.items()]
    return 100.0 * min(margins)


# --- slacks ----------------------------------------------------------------------------------
_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def worst_slacks(text):
    """(setup, hold) worst slack in ns from one session's report_worst_slack -max and -min."""
    found = {"max": [], "min": []}
    for line in text.splitlines():
        if line.startswith("worst slack"):
            match = _WORST.match(line)
            if not match:
                raise ReportError(f"STA log: can't read {line.strip()!r}")
            found[match.group(1)].append(_number(match.group(2), f"STA log {line.strip()!r}"))
    for kind, values in found.items():
        if len(values) != 1:
            raise ReportError(f"STA log: {len(values)} 'worst slack {kind}' lines, not one")
    return found["max"][0], found["min"][0]


# --- cells -----------------------------------------------------------------------------------
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell", "Well tie cell", "Antenna cell")
_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\S+)\s*$")


def cell_usage(text):
    """(cells, area um2) of report_cell_usage's Total less its physical-only rows."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise ReportError(f"cell report: {len(starts)} 'Cell type report' sections, not one")
    rows = {}
    for line in lines[starts[0] + 1:]:
        match = _ROW.match(line)
        if not match:
            if not line.strip() or not line.startswith(" "):
                break
            raise ReportError(f"cell report: can't read {line.strip()!r}")
        name = match.group(1)
        rows[name] = (int(match.group(2)), _number(match.group(3), f"cell report {name!r}"))
        if name == "Total":
            break
    if "Total" not in rows:
        raise ReportError("cell report: no Total row")
    count, area = rows.pop("Total")
    if sum(c for c, _ in rows.values()) != count:
        raise ReportError("cell report: the rows do not add up to the Total")
    for name in PHYSICAL_ONLY:
        if name in rows:
            count -= rows[name][0]
            area -= rows[name][1]
    if count <= 0:
        raise ReportError("cell report: no logic cells")
    return count, area


# --- check_setup -----------------------------------------------------------------------------
SETUP_BEGIN = "ibrim: check_setup begin"
SETUP_END = "ibrim: check_setup end"
_SETUP_WARN = re.compile(r"^Warning: There (is|are) (\d+) (.+?)\.\s*$")
# check_setup's kinds (singular and plural as OpenSTA prints them), each to one name
SETUP_KINDS = {
    "unconstrained endpoint": "unconstrained_endpoints",
    "input port missing set_input_delay": "inputs_without_input_delay",
    "output port missing set_output_delay": "outputs_without_output_delay",
    "unclocked register/latch pin": "unclocked_register_pins",
    "register/latch pin with multiple clocks": "register_pins_with_multiple_clocks",
    "combinational loop in the design": "combinational_loops",
    "generated clock not connected to a clock source": "unconnected_generated_clocks",
}
_PLURAL = {"endpoints": "endpoint", "ports": "port", "pins": "pin", "loops": "loop",
           "clocks": "clock"}


def _setup_kind(words):
    singular = " ".join(_PLURAL.get(w, w) for w in words.split())
    return SETUP_KINDS.get(singular)


def setup_checks(text):
    """{name: count} of check_setup -verbose's warnings between SETUP_BEGIN and SETUP_END.

    Each warning is 'Warning: There is/are N <kind>.' followed by its N pins (or, for loops,
    the loops' pins); for every kind but loops the listed lines must number N. A line before
    the first warning, an unknown kind or a missing marker raises ReportError."""
    lines = text.splitlines()
    begins = [i for i, line in enumerate(lines) if line.strip() == SETUP_BEGIN]
    ends = [i for i, line in enumerate(lines) if line.strip() == SETUP_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ReportError(f"STA log: {len(begins)} '{SETUP_BEGIN}' and {len(ends)} "
                          f"'{SETUP_END}' lines, not one of each in order")
    found, current, listed = {}, None, 0

    def close():
        if current and current != "combinational_loops" and listed != found[current]:
            raise ReportError(f"check_setup: {found[current]} {current} announced, "
                              f"{listed} listed")

    for line in lines[begins[0] + 1:ends[0]]:
        if not line.strip():
            continue
        if line.startswith("Warning:"):
            match = _SETUP_WARN.match(line)
            kind = _setup_kind(match.group(3)) if match else None
            if not kind:
                raise ReportError(f"check_setup: can't read {line.strip()!r}")
            if kind in found:
                raise ReportError(f"check_setup: {kind} twice")
            close()
            current, listed = kind, 0
            found[kind] = int(match.group(2))
            if found[kind] == 0:
                raise ReportError(f"check_setup: a warning of no {kind}: {line.strip()!r}")
        elif current is None:
            raise ReportError(f"check_setup: can't read {line.strip()!r}")
        else:
            listed += 1
    close()
    return found


# --- slew, capacitance and fanout limits -----------------------------------------------------
TYPES_BEGIN = "ibrim: check_types begin"
TYPES_END = "ibrim: check_types end"
_TYPES_SECTIONS = {"max slew": "slew", "max capacitance": "cap", "max fanout": "fanout"}
# pin, limit, value, slack (OpenSTA leaves a fanout slack of -1 blank), "(VIOLATED)"
_TYPES_ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s+\(VIOLATED\)\s*$")
_LIMIT = re.compile(r"^max (slew|cap|fanout) violation count (\S+)\s*$")


def limit_violations(text):
    """{'slew': n, 'cap': n, 'fanout': n}: the rows of report_check_types -max_slew
    -max_capacitance -max_fanout -violators between TYPES_BEGIN and TYPES_END, each kind's rows
    under its 'max slew' / 'max capacitance' / 'max fanout' heading (a kind with no heading has
    none). The session's 'max slew violation count N' and 'max cap violation count N' lines,
    one each, must agree with the rows (this OpenROAD's fanout count crashes when a pin is over
    its limit, so the session leaves it out; a fanout count line, where one is given, must agree
    too). A line that can't be read, a missing marker or count line, or a disagreement raises
    ReportError."""
    lines = text.splitlines()
    begins = [i for i, line in enumerate(lines) if line.strip() == TYPES_BEGIN]
    ends = [i for i, line in enumerate(lines) if line.strip() == TYPES_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ReportError(f"STA log: {len(begins)} '{TYPES_BEGIN}' and {len(ends)} "
                          f"'{TYPES_END}' lines, not one of each in order")
    rows, kind = {"slew": 0, "cap": 0, "fanout": 0}, None
    seen = set()
    for line in lines[begins[0] + 1:ends[0]]:
        stripped = line.strip()
        if not stripped or (kind and (stripped.startswith("Pin ") or set(stripped) == {"-"})):
            continue
        if stripped in _TYPES_SECTIONS:
            kind = _TYPES_SECTIONS[stripped]
            if kind in seen:
                raise ReportError(f"check types: '{stripped}' twice")
            seen.add(kind)
            continue
        match = _TYPES_ROW.match(line)
        if not kind or not match:
            raise ReportError(f"check types: can't read {stripped!r}")
        for field, what in zip(match.groups()[1:], ("limit", "value", "slack")):
            if field is not None:
                _number(field, f"check types {what} in {stripped!r}")
        rows[kind] += 1
    counts = {}
    for line in lines:
        if line.startswith("max ") and "violation count" in line:
            match = _LIMIT.match(line)
            if not match or not match.group(2).isdigit():
                raise ReportError(f"STA log: can't read {line.strip()!r}")
            if match.group(1) in counts:
                raise ReportError(f"STA log: 'max {match.group(1)} violation count' twice")
            counts[match.group(1)] = int(match.group(2))
    for kind in ("slew", "cap"):
        if kind not in counts:
            raise ReportError(f"STA log: no 'max {kind} violation count' line")
    for kind, n in counts.items():
        if n != rows[kind]:
            raise ReportError(f"STA log: {n} max {kind} violations counted, {rows[kind]} "
                              "listed by report_check_types")
    return rows


# --- the checks' figures ---------------------------------------------------------------------
CHECK_FIGURES = ("unconstrained_endpoints", "max_slew_violations", "max_cap_violations",
                 "max_fanout_violations")


def check_figures(checks, limits):
    """The four check figures, each the largest over the corners: checks and limits map each
    corner to setup_checks' and limit_violations' answers (the same corners in both)."""
    if not checks or set(checks) != set(limits):
        raise ReportError(f"check figures: corners {sorted(checks)} and {sorted(limits)}")
    out = {"unconstrained_endpoints": max(c.get("unconstrained_endpoints", 0)
                                          for c in checks.values())}
    for kind in ("slew", "cap", "fanout"):
        out[f"max_{kind}_violations"] = max(lim[kind] for lim in limits.values())
    return out


def check_failures(checks, limits):
    """One message for each check_setup warning and each non-zero limit count, by corner."""
    out = []
    for corner in sorted(checks):
        out += [f"corner {corner}: check_setup: {n} {kind}"
                for kind, n in checks[corner].items()]
        out += [f"corner {corner}: {n} max {kind} violations"
                for kind, n in limits[corner].items() if n]
    return out
