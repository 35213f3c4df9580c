"""Tests of benches/dev/sampler_pins.py's reading of a run (decisions, bracket) on synthetic
waves with known answers."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches/dev"))
import sampler_pins as sp  # noqa: E402

VDD = 1.2
PS = 1e-12
OFFS = [-10, 10, -2, 2, 0]                  # ps, as asked
FIRST = 1
N = len(OFFS) + FIRST
T = np.arange(0, sp.T0 + N * sp.PER, 0.5 * PS)


def edge(t0, rise=True, tau=10 * PS):
    s = 0.5 * (1 + np.tanh((T - t0) / tau))
    return s if rise else 1 - s


def waves(bits, t_early=400, t_dummy=None, clear=300, div_shift=0.0):
    """REF mid-crossings at T0 + j PER + 20 ps; DIV's at REF's + offset (+ div_shift, ps);
    EARLY takes bits[j] t_early ps after REF's mid-crossing; CLRB low for `clear` ps from REF's
    fall + 200 ps; clrdum falls t_dummy ps after REF's edge (for 50 ps) if given."""
    ref = np.zeros_like(T)
    div = np.zeros_like(T)
    early = np.full_like(T, VDD * bits[0])
    clrb = np.full_like(T, VDD)
    dum = np.full_like(T, VDD)
    prev = bits[0]
    for j, off in enumerate([OFFS[0]] * FIRST + OFFS):
        tr = sp.T0 + j * sp.PER + 20 * PS
        ref += VDD * (edge(tr) - edge(tr + 1e-9))
        td = tr + (off + div_shift) * PS
        div += VDD * (edge(td) - edge(td + 150 * PS))
        b = bits[j]
        if b != prev:
            early += VDD * (b - prev) * edge(tr + t_early * PS)
            prev = b
        tc = tr + 1e-9 + 200 * PS
        clrb -= VDD * (edge(tc) - edge(tc + clear * PS))
        if t_dummy is not None:
            dum -= VDD * (edge(tr + t_dummy * PS) - edge(tr + (t_dummy + 50) * PS))
    return {"early": (T, early), "refp": (T, ref), "divp": (T, div), "clrdum": (T, dum),
            "clrb": (T, clrb)}


BITS = [1, 1, 0, 1, 0, 0]                   # start-up decision, then -10, 10, -2, 2, 0 ps


def test_decisions_known_answer():
    ds = sp.decisions(waves(BITS, t_early=430, t_dummy=180), VDD, FIRST, OFFS)
    assert [d["early"] for d in ds] == BITS[FIRST:]
    np.testing.assert_allclose([d["pin"] for d in ds], OFFS, atol=0.05)
    # EARLY changed at every decision but the first (1 -> 1) and the last (0 -> 0)
    assert ds[0]["t_early"] is None and ds[-1]["t_early"] is None
    np.testing.assert_allclose([d["t_early"] for d in ds[1:-1]], 430, atol=0.5)
    assert [d["n_early"] for d in ds] == [0, 1, 1, 1, 0]
    np.testing.assert_allclose([d["t_dummy"] for d in ds], 180, atol=0.5)
    np.testing.assert_allclose([d["clear_ps"] for d in ds], 300, atol=0.5)
    assert sp.bracket(ds) == (-2, 0)


def test_div_late_is_positive_and_no_dummy():
    ds = sp.decisions(waves(BITS, div_shift=3.0), VDD, FIRST, OFFS)
    np.testing.assert_allclose([d["pin"] for d in ds], np.array(OFFS) + 3.0, atol=0.05)
    assert all(d["t_dummy"] is None for d in ds)


def test_not_monotone_fails():
    ds = sp.decisions(waves([1, 1, 0, 0, 1, 0]), VDD, FIRST, OFFS)  # -2 -> 0, +2 -> 1
    with pytest.raises(ValueError, match="monotone"):
        sp.bracket(ds)


def test_no_bracket_fails():
    ds = sp.decisions(waves([1, 1, 1, 1, 1, 1]), VDD, FIRST, OFFS)
    with pytest.raises(ValueError, match="bracket"):
        sp.bracket(ds)


def test_missing_node_or_edge_fails():
    w = waves(BITS)
    del w["clrb"]
    with pytest.raises(ValueError, match="clrb"):
        sp.decisions(w, VDD, FIRST, OFFS)
    w = waves(BITS)
    t, v = w["divp"]
    w["divp"] = (t, np.where(t > sp.T0 + 3 * sp.PER, 0.0, v))   # the DIV pulses stop
    with pytest.raises(ValueError, match="edges"):
        sp.decisions(w, VDD, FIRST, OFFS)


def test_unsettled_early_fails():
    w = waves(BITS)
    t, v = w["early"]
    k = 3
    t_read = sp.T0 + k * sp.PER + sp.READ
    w["early"] = (t, np.where(np.abs(t - t_read) < 50 * PS, VDD / 2, v))
    with pytest.raises(ValueError, match="unsettled"):
        sp.decisions(w, VDD, FIRST, OFFS)
