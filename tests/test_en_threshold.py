"""Tests of the enable-threshold sweep's measurement (benches/dev/en_threshold.py): the OUT edges
before REF's next rise and the delay after it, and the threshold picked from a sweep."""
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("en_threshold", ROOT / "benches/dev/en_threshold.py")
et = importlib.util.module_from_spec(spec)
spec.loader.exec_module(et)

REF = 0.525e-9 + 10e-9 * np.arange(3)   # REF rising edges at mid-rail, as in the loop deck


def test_a_ring_that_waits_has_no_edge_before_the_next_rise_and_its_delay():
    out = REF[1] + 575.5e-12 + 0.97e-9 * np.arange(4)
    n, lat = et.outcome(REF, out)
    assert n == 0
    assert lat == pytest.approx(575.5e-12, abs=1e-15)


def test_a_ring_started_at_its_enable_counts_its_early_edges():
    out = np.array([6.19e-9, 7.27e-9, 8.28e-9, 9.3e-9, 10.53e-9, 11.6e-9])
    n, lat = et.outcome(REF, out)
    assert n == 4
    assert lat == pytest.approx(10.53e-9 - REF[1], abs=1e-15)


def test_no_edge_after_the_rise_or_no_second_rise_fails():
    with pytest.raises(ValueError):
        et.outcome(REF, np.array([6.2e-9, 7.2e-9]))
    with pytest.raises(ValueError):
        et.outcome(REF[:1], np.array([11.1e-9]))


def test_the_threshold_is_the_least_t_from_which_every_larger_one_waits():
    ts = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 1.0, 4.5]
    assert et.threshold(ts, [False, False, False, False, True, True, True, True]) == 0.4
    # a wait below a start at EN does not count: the threshold is above the last start
    assert et.threshold(ts, [False, True, False, False, False, True, True, True]) == 0.5
    # the order of the sweep does not matter
    assert et.threshold(ts[::-1], [True, True, True, True, False, False, False, False]) == 0.4


def test_a_sweep_whose_largest_t_starts_at_en_has_no_threshold():
    assert et.threshold([0.3, 0.5], [True, False]) is None


def test_a_garbled_sweep_fails():
    with pytest.raises(ValueError):
        et.threshold([0.1, 0.2], [True])
    with pytest.raises(ValueError):
        et.threshold([], [])
