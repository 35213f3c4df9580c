"""Named parameters of the benches' ngspice decks.

set_params(text, values) replaces the value of each named parameter on the deck's .param lines
(a .param line and the '+' lines that continue it), whatever the order of the names on those
lines: `name=value`, the value a braced expression `{...}`, a quoted one `'...'` or a plain
word. A name is matched whole (vb0 does not hit xvb0 or vb0x) and only where it is assigned
(`name=`, not `name==` in an expression). A parameter that sits on no .param line, or is
assigned more than once, raises ValueError naming it: the bench would otherwise run a deck
whose operating point is not the one it asked for.
"""
import math
import numbers
import re

_VALUE = r"(\{[^}\n]*\}|'[^'\n]*'|[^\s=]+)"
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _statements(lines):
    """Indices of the deck's lines that belong to .param statements (the .param line and the
    '+' continuation lines after it)."""
    out, in_param = [], False
    for i, line in enumerate(lines):
        s = line.lstrip()
        if s.startswith("+"):
            if in_param:
                out.append(i)
            continue
        in_param = s[:6].lower() == ".param" and (len(s) == 6 or s[6:7].isspace())
        if in_param:
            out.append(i)
    return out


def _text(name, value):
    if isinstance(value, bool) or not isinstance(value, (str, numbers.Real)):
        raise ValueError(f"parameter {name}: value {value!r} is not a string or a number")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if isinstance(value, numbers.Real):
        if not math.isfinite(value):
            raise ValueError(f"parameter {name}: value {value!r} is not a finite number")
        return repr(float(value))
    v = value.strip()
    if not v:
        raise ValueError(f"parameter {name}: an empty value")
    if not (re.fullmatch(r"\{[^}\n]*\}|'[^'\n]*'", v) or re.fullmatch(r"[^\s={}']+", v)):
        raise ValueError(f"parameter {name}: value {value!r} is neither a word nor a braced or "
                         "quoted expression")
    return v


def set_params(text, values):
    """``text`` with each parameter of ``values`` (name -> value: a string, an int or a float)
    given its value on the deck's .param lines. Raises ValueError naming the parameter when it
    is on no .param line or assigned more than once there, or when a name or value is not one
    that a .param line can hold."""
    lines = text.split("\n")
    idx = _statements(lines)
    for name, value in values.items():
        if not (isinstance(name, str) and _NAME.fullmatch(name)):
            raise ValueError(f"parameter name {name!r} is not a deck parameter's name")
        new = _text(name, value)
        rx = re.compile(rf"(?<![\w.]){re.escape(name)}(\s*=(?!=)\s*){_VALUE}", re.I)
        hits = [(i, mt) for i in idx for mt in rx.finditer(lines[i])]
        if not hits:
            raise ValueError(f"parameter {name} is on no .param line")
        if len(hits) > 1:
            where = ", ".join(str(i + 1) for i, _ in hits)
            raise ValueError(f"parameter {name} is assigned {len(hits)} times on .param lines "
                             f"(lines {where}), expected once")
        i, mt = hits[0]
        line = lines[i]
        lines[i] = line[:mt.start(2)] + new + line[mt.end(2):]
    return "\n".join(lines)


def bit_params(prefix, value, width):
    """The bits of the code ``value`` as named parameters, MSB first: prefix + str(k) -> bit k
    (0 or 1), k = width - 1 .. 0 (bit_params("vb", 2, 4): vb3 0, vb2 0, vb1 1, vb0 0). A value
    that is not an integer in 0 .. 2**width - 1 raises ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) \
            or not 0 <= value < 2 ** width:
        raise ValueError(f"{prefix}: code {value!r} is not an integer in 0 .. {2 ** width - 1}")
    return {f"{prefix}{k}": (int(value) >> k) & 1 for k in range(width - 1, -1, -1)}


def number(name, value, fmt):
    """``value`` as a deck's word in the format ``fmt`` (".6f": the benches' VCTRL, ".6e": a
    stop time); a value that is not a finite number raises ValueError naming the parameter."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value):
        raise ValueError(f"parameter {name}: value {value!r} is not a finite number")
    return format(value, fmt)
