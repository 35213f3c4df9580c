"""Waveform input (ngspice ``wrdata`` files) and threshold crossings.

Units: times in seconds, values in the file's units (V for v(), A for i()).
"""
from pathlib import Path

import numpy as np


def read_wrdata(path, names=None):
    """Read an ngspice ``wrdata`` text file into ``{name: (t, v)}``.

    The file holds one ``time value`` column pair per vector
    (``t v(ref) t v(div) ...``), whitespace-separated, one row per time point.
    Names come from a header line (written when ``set wr_vecnames`` is on:
    ``time v(ref) time v(div) ...``) or, if given, from ``names`` (one name
    per vector); an explicit ``names`` overrides a header.  Names are used as
    written.  ngspice may repeat a time point at a breakpoint, so equal
    consecutive times are accepted; a decreasing time is an error.

    Raises FileNotFoundError for a missing file and ValueError for an empty,
    ragged, odd-column, non-numeric or non-finite file, a bad header, a
    wrong number of names, or a decreasing time column.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    rows = [(n, line.split()) for n, line in
            enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not rows:
        raise ValueError(f"wrdata file is empty: {path}")

    header = None
    if not _is_numeric(rows[0][1]):
        if any(_is_numeric([x]) for x in rows[0][1]):
            raise ValueError(f"{path}:{rows[0][0]}: non-numeric token in a data row "
                             f"{' '.join(rows[0][1])!r} (a header holds names only)")
        header = rows.pop(0)[1]
    if not rows:
        raise ValueError(f"wrdata file has a header but no data rows: {path}")

    ncol = len(rows[0][1])
    if ncol % 2:
        raise ValueError(f"{path}: odd column count {ncol}; wrdata writes "
                         "(time, value) column pairs")
    data = np.empty((len(rows), ncol))
    for k, (lineno, tokens) in enumerate(rows):
        if len(tokens) != ncol:
            raise ValueError(f"{path}:{lineno}: {len(tokens)} columns, "
                             f"expected {ncol}")
        try:
            data[k] = [float(x) for x in tokens]
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric token in "
                             f"{' '.join(tokens)!r}") from None
        if not np.all(np.isfinite(data[k])):
            raise ValueError(f"{path}:{lineno}: non-finite value")

    nvec = ncol // 2
    if names is not None:
        names = list(names)
        if len(names) != nvec:
            raise ValueError(f"{path}: {len(names)} names given for "
                             f"{nvec} vectors")
    elif header is not None:
        if len(header) != ncol:
            raise ValueError(f"{path}: header has {len(header)} names for "
                             f"{ncol} columns")
        names = header[1::2]
    else:
        raise ValueError(f"{path}: no header line (set wr_vecnames) and "
                         "no names given")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: duplicate vector names {names}")

    if len(data) < 2:
        raise ValueError(f"{path}: fewer than 2 time points")
    out = {}
    for j, name in enumerate(names):
        t, v = data[:, 2 * j], data[:, 2 * j + 1]
        bad = np.flatnonzero(np.diff(t) < 0)
        if bad.size:
            lineno = rows[bad[0] + 1][0]
            raise ValueError(f"{path}:{lineno}: time decreases in the "
                             f"time column of {name}")
        if t[-1] <= t[0]:
            raise ValueError(f"{path}: time column of {name} does not advance")
        out[name] = (t, v)
    return out


def _is_numeric(tokens):
    try:
        [float(x) for x in tokens]
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge="rise"):
    """Times (s) at which ``v`` crosses ``level``, linearly interpolated.

    A sample at or above ``level`` counts as high.  ``edge='rise'`` returns the
    low-to-high transitions, ``edge='fall'`` the high-to-low ones.  Returns an
    empty array if there is none.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"t and v must be 1-D of equal length, got "
                         f"{t.shape} and {v.shape}")
    high = v >= level
    if edge == "rise":
        i = np.flatnonzero(~high[:-1] & high[1:])
    else:
        i = np.flatnonzero(high[:-1] & ~high[1:])
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def deck_vdd(run, decks, who):
    """The supply of a run (a string, as written), from the `.param vdd=` line of the first of
    ``decks`` (file names in the folder ``run``) that exists; for a post whose environment lacks
    SIGNOFF_VDD. Exits with a message naming ``who`` when no deck gives it."""
    for name in decks:
        deck = Path(run) / name
        if deck.is_file():
            for line in deck.read_text().splitlines():
                if line.lower().startswith(".param vdd="):
                    return line.split("=", 1)[1].split()[0]
    raise SystemExit(f"{who}: no SIGNOFF_VDD and no `.param vdd=` in the run's deck")

