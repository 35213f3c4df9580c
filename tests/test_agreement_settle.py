"""Known answers for the agreement bench's settling check (benches/agreement_bench.py,
vctrl_spread): VCTRL sampled VSAMPLE before REF edges K1 - 5 .. K1, the step's own edge at the
place that the reference's period gives it."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import agreement_bench as ab  # noqa: E402
import model_bench as mb  # noqa: E402

T = 10e-9            # the reference period
T_RING = 1e-9        # the ring's period: its kickback on VCTRL repeats at it
DELTA = 150e-12


def record(ramp=0.0):
    """A VCTRL record: 0.6 V, a ripple of +-0.2 mV at the ring's period (the ring's own edges do
    not move with REF's step), plus ``ramp`` V a reference period."""
    t = np.arange(0, 200e-9, 1e-12)
    return t, 0.6 + 0.2e-3 * np.sin(2 * np.pi * t / T_RING + 0.3) + ramp * t / T


def edges(step, k1=9, count=12):
    """REF edges 0 .. count - 1 every T from 5.5 ns, edges k1 on ``step`` off their place."""
    return np.array([5.5e-9 + k * T + (step if k >= k1 else 0.0) for k in range(count)])


@pytest.mark.parametrize("step", [DELTA, -DELTA])
def test_the_steps_edge_is_sampled_at_its_place(step):
    t, v = record()
    vs, spread = ab.vctrl_spread(t, v, edges(step), 9, step)
    assert vs.size == ab.SETTLE_CYCLES + 1
    assert spread == pytest.approx(0.0, abs=1e-9)
    # sampled before the moved edge, the same record reads the ripple's 150 ps of phase
    _, moved = ab.vctrl_spread(t, v, edges(step), 9)
    assert moved > 0.1e-3


def test_a_moving_vctrl_is_seen_in_both_orders():
    """A ramp of 0.1 mV a cycle reads 0.5 mV over five cycles, rising or falling."""
    for ramp in (0.1e-3, -0.1e-3):
        t, v = record(ramp)
        _, spread = ab.vctrl_spread(t, v, edges(DELTA), 9, DELTA)
        assert spread == pytest.approx(0.5e-3, rel=1e-3)


def test_a_wrong_sign_of_the_step_is_seen():
    t, v = record()
    _, spread = ab.vctrl_spread(t, v, edges(DELTA), 9, -DELTA)
    assert spread > 0.1e-3


def test_samples_outside_the_record_or_too_few_cycles_fail():
    t, v = record()
    with pytest.raises(mb.BenchError):
        ab.vctrl_spread(t[:50000], v[:50000], edges(DELTA), 9, DELTA)
    with pytest.raises(mb.BenchError):
        ab.vctrl_spread(t, v, edges(DELTA), 4, DELTA)
