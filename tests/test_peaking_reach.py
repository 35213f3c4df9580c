"""Known answers of benches/dev/peaking_reach.py (peaking_db's reach in the model): the peaking
with beta -> 0 against rho + mu, its split between rho and mu, the largest rho + mu with a loop
gain in beta_window, and the share of the excess removed."""
import sys
from pathlib import Path

import numpy as np
import pytest

from ibrim import model as m

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "benches" / "dev") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches" / "dev"))
import peaking_reach as pr  # noqa: E402


def peaking_beta0(n, rho, mu, points=20001):
    """peaking_db at beta = 0 in closed form, apart from the model: H_y = (z - 1) / (z - a),
    a = 1 - rho - mu, H_p = 0, so Q_0 = 1 + (rho - 1) H_y and Q_j = 1 + (rho + mu - 1) H_y."""
    f = np.linspace(0.0, m.F_REF / 2, points)
    z = np.exp(2j * np.pi * f / m.F_REF)
    hy = (z - 1) / (z - (1 - rho - mu))
    w = 2 * np.pi * f / m.F_REF
    free = sum(np.exp(-1j * w * j / n) for j in range(1, n))
    h = ((1 + (rho - 1) * hy) + (1 + (rho + mu - 1) * hy) * free) / n
    return 20 * np.log10(np.max(np.abs(h)) / np.abs(h[0]))


def test_beta0_peaking_matches_the_closed_form():
    for n, s in ((6, 1.2), (8, 1.4), (10, 1.8), (6, 1.6)):
        assert pr.floor_peaking(n, s) == pytest.approx(peaking_beta0(n, s, 0.0), abs=0.01)
    assert pr.floor_peaking(6, 1.2) == pytest.approx(0.750, abs=0.005)
    assert pr.floor_peaking(8, 1.8) == pytest.approx(15.24, abs=0.01)


def test_beta0_peaking_is_about_zero_at_one_and_rises_with_the_sum():
    for n in pr.RATIOS:
        assert 0 <= pr.floor_peaking(n, 1.0) < 1e-3
        p = [pr.floor_peaking(n, s) for s in np.arange(1.1, 1.91, 0.05)]
        assert np.all(np.diff(p) > 0)
    assert pr.floor_peaking(6, 1.3) == pytest.approx(2.151, abs=0.005)


def test_the_split_at_one_sum():
    # the loop (h_ref, bw_mhz) reads rho + mu alone, exactly
    f = m.transfer_grid(points=2001)
    assert np.max(np.abs(m.h_ref(f, 0.1, rho=1.2, mu=0.0) - m.h_ref(f, 0.1, rho=1.18, mu=0.02))) \
        < 1e-12
    # peaking_db: a memory slope of the capture bench's size moves it by hundredths of a dB
    for n in pr.RATIOS:
        for s in (1.2, 1.4, 1.8):
            d = pr.floor_peaking(n, s) - pr.floor_peaking(n, s, 0.02)
            assert 0 < d < 0.02
            assert d == pytest.approx(peaking_beta0(n, s, 0.0) - peaking_beta0(n, s - 0.02, 0.02),
                                      abs=2e-3)
    # the replaced edge reads rho alone: half the sum as memory lowers it by tenths at N = 6
    split = pr.floor_peaking(6, 1.2) - pr.floor_peaking(6, 1.2, 0.6)
    assert split == pytest.approx(0.146, abs=0.01)


def test_largest_sum_with_a_window():
    s, (lo, hi) = pr.largest_sum(8, tol=1e-3, step=0.01)
    assert 1.19 < s < 1.20 and 0.07 < lo < hi < 0.09
    assert m.beta_window(8, s + 0.01, 0.0) is None


def test_excess_removed():
    assert pr.excess_removed(1.215, 1.114) == pytest.approx(0.4698, abs=1e-4)
    assert pr.excess_removed(1.368, 1.203) == pytest.approx(0.4484, abs=1e-4)
    assert pr.excess_removed(1.2, 1.3) == pytest.approx(-0.5)


@pytest.mark.parametrize("args", [(6, 0.0), (6, -0.2), (6, 2.0), (6, 1.2, 0.0, -0.1),
                                  (6, 1.2, 0.0, 0.0), (6, float("nan")), (6, 1.2, 1.2),
                                  (6, "1.2")])
def test_a_garbled_point_fails(args):
    with pytest.raises(ValueError):
        pr.floor_peaking(*args)


@pytest.mark.parametrize("args", [(1.0, 0.9), (0.9, 1.0), (float("nan"), 1.0), (1.2, float("inf"))])
def test_a_garbled_excess_fails(args):
    with pytest.raises(ValueError):
        pr.excess_removed(*args)


def test_largest_sum_fails_on_a_bracket_that_does_not_hold_the_edge():
    with pytest.raises(ValueError):
        pr.largest_sum(8, lo=1.25, hi=1.3, step=0.01)
