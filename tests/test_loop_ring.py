"""Tests of the model bench's loop ring (benches/model_bench.py: scaled_ring, period_gain,
loop_ring): the ring alone's points with the loads' factor on every period, and its period gain
where the loop settles, on rings with known answers."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import model_bench as mb  # noqa: E402
from ibrim import model as m  # noqa: E402


def periods(v):
    """A ring whose period falls 1.6 ns/V below 0.60 V and 0.8 ns/V above it (1 ns at 0.60 V)."""
    return 1e-9 - (1.6e-9 if v < 0.6 else 0.8e-9) * (v - 0.6)


def points(vs):
    return {v: 1 / periods(v) for v in vs}


class Ra:
    def __init__(self, vctrl, t_free):
        self.vctrl, self.t_free = vctrl, t_free


class NoSpice:
    """A stand-in for the bench's Spice that fails if a transient is asked for."""
    vdd = 1.2


def test_period_gain_on_a_linear_ring():
    ring = m.MeasuredRing([0.5, 0.7], [1 / periods(0.5), 1 / periods(0.7)])
    # the ring's f is linear between the two points: K_T = -dT/dV from 1 / f
    v = 0.6
    want = (1 / ring.f(v - 1e-4) - 1 / ring.f(v + 1e-4)) / 2e-4
    assert mb.period_gain(ring, v) == pytest.approx(want, rel=1e-12)
    assert mb.period_gain(ring, v) > 0


def test_scaled_ring_lengthens_every_period():
    pts = points([0.55, 0.6, 0.65])
    ring = mb.scaled_ring(pts, 0.01)
    for v in pts:
        assert 1 / ring.f(v) == pytest.approx(1.01 * periods(v), rel=1e-12)
    with pytest.raises(ValueError):
        mb.scaled_ring({0.6: 1e9}, 0.01)          # one point: no ring


def test_loop_ring_takes_the_slope_where_the_loop_settles(monkeypatch):
    # the loop settles at 0.62 V, beyond the ring alone's points (0.55 .. 0.625 V): a point DV
    # above it is measured (stubbed), so K_T there is the steeper side's 0.8 ns/V (times the
    # loads' factor), not the 1.6 ns/V of the segment below 0.6 V
    asked = []

    def ring_freqs(sp, band, vs, t_guess, tag):
        asked.extend(vs)
        return [1 / periods(v) for v in vs]
    monkeypatch.setattr(mb, "ring_freqs", ring_freqs)
    pts = points([0.55, 0.6, 0.625])
    lam_want = 0.008
    ra = Ra(0.62, (1 + lam_want) * periods(0.62))
    lam, ring, k = mb.loop_ring(NoSpice(), 2, 10, pts, ra)
    assert asked == [pytest.approx(0.62 + mb.DV)]
    alone = m.MeasuredRing(list(pts), list(pts.values()))      # pts now holds the new point
    assert lam == pytest.approx(ra.t_free * alone.f(0.62) - 1, rel=1e-12)
    assert lam == pytest.approx(lam_want, abs=1e-4)     # f is linear between points, T is not
    assert k == pytest.approx((1 + lam_want) * 0.8e-9, rel=0.02)   # f linear between points
    assert 1 / ring.f(0.62) == pytest.approx(ra.t_free, rel=1e-12)
    # points that already reach past both sides need no transient; a factor of 2 in the loads'
    # factor or a slope of the other segment would be seen
    asked.clear()
    pts = points([0.55, 0.6, 0.62 - mb.DV, 0.62 + mb.DV])
    ra = Ra(0.62, 1.004 * periods(0.62))
    lam, ring, k = mb.loop_ring(NoSpice(), 2, 10, pts, ra)
    alone = m.MeasuredRing(list(pts), list(pts.values()))
    assert asked == [] and lam == pytest.approx(ra.t_free * alone.f(0.62) - 1, rel=1e-12)
    assert lam == pytest.approx(0.004, abs=5e-4)
    assert k == pytest.approx(1.004 * 0.8e-9, rel=0.02)


def test_loop_ring_refuses_what_is_not_a_load(monkeypatch):
    monkeypatch.setattr(mb, "ring_freqs", lambda *a: pytest.fail("no transient expected"))
    pts = points([0.55, 0.6, 0.65])
    for ra in (Ra(0.6, 1.2 * periods(0.6)), Ra(math.nan, 1e-9), Ra(2.0, 1e-9)):
        with pytest.raises(mb.BenchError):
            mb.loop_ring(NoSpice(), 2, 10, dict(pts), ra)
