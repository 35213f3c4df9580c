"""Known answers for the agreement bench's edge placement and its reading of the transistor
loop's errors (benches/agreement_bench.py: step_edges, transistor_errors), on a synthetic MDLL
output whose REF edges carry a known phase step and whose displacements are known."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import agreement_bench as ab  # noqa: E402

T = 10e-9
PS = 1e-12
N = ab.N_OF_BENCH
K1 = ab.K1
LATENCY = 650e-12     # REF edge to the CLKOUT edge it makes


def test_step_edges_place_the_step_from_k1_on():
    t1, k_last = ab.T_FIRST + T + 0.137e-9, K1 + 12
    for delta in (150 * PS, -150 * PS):
        e = np.array(ab.step_edges(t1, k_last, delta))
        assert e.size == k_last + 1
        assert e[0] == ab.T_FIRST and e[1] == t1
        r = np.diff(e)                    # r[k - 1]: the interval that ends with edge k
        np.testing.assert_allclose(r[1:K1 - 1], T, atol=1e-18)
        assert r[K1 - 1] == pytest.approx(T + delta, abs=1e-18)     # the step's own interval
        np.testing.assert_allclose(r[K1:], T, atol=1e-18)          # a step, not a pulse
        # a late step (delta > 0) puts edge K1 later than the period would
        assert (e[K1] - (t1 + (K1 - 1) * T)) == pytest.approx(delta, abs=1e-18)
    for bad in ((t1, K1, 0.0), (ab.T_FIRST, k_last, 0.0), (t1, k_last, float("nan"))):
        with pytest.raises(ValueError):
            ab.step_edges(*bad)


def mdll_output(t_ref, d):
    """CLKOUT's rising edges of an MDLL on REF edges ``t_ref`` (t_ref[0] the launch): cycle k's
    replaced edge LATENCY after t_ref[k], the N - 1 edges before it free-running with the period
    (r_k - d_k) / N (r_k the interval that ends with edge k), so that the period ending with the
    replaced edge is longer by d_k: the realignment error d_k; the ring runs on after the last."""
    out = [t_ref[0] + LATENCY]
    for k in range(1, len(t_ref)):
        p = (t_ref[k] - t_ref[k - 1] - d[k]) / N
        out += [out[-1] + j * p for j in range(1, N)]
        out.append(t_ref[k] + LATENCY)
    out += [out[-1] + j * (T - d[-1]) / N for j in range(1, N)]
    return np.array(out)


def step_case(delta, beta=0.3, e_os=-4 * PS, k_last=K1 + 12):
    """REF edges with the step from K1 on, and a one-pole response: e_os before the step, e_os +
    delta in the step's cycle, then e_os - beta delta (1 - beta)^(k - K1 - 1)."""
    t_ref = np.array(ab.step_edges(ab.T_FIRST + T + 0.2e-9, k_last, delta))
    d = np.full(k_last + 1, e_os)
    d[0] = 0.0
    d[K1] += delta
    k = np.arange(K1 + 1, k_last + 1)
    d[K1 + 1:] += -beta * delta * (1 - beta) ** (k - K1 - 1)
    return t_ref, d, k_last


@pytest.mark.parametrize("delta", [150 * PS, -150 * PS])
def test_transistor_errors_read_the_known_response_cycle_by_cycle(delta):
    t_ref, d, k_last = step_case(delta)
    e_t, lost = ab.transistor_errors(mdll_output(t_ref, d), t_ref, k_last)
    assert e_t.shape == (k_last,)
    # index k - 1 for REF edge k: the step's own cycle reads delta (its sign kept), the next
    # -beta delta; one cycle off would put the step a cycle early or late
    np.testing.assert_allclose(e_t, d[1:], atol=0.01 * PS)
    assert e_t[K1 - 1] - e_t[K1 - 2] == pytest.approx(delta, abs=0.01 * PS)
    assert lost == []


def test_transistor_errors_name_a_cycle_that_lost_an_edge():
    t_ref, d, k_last = step_case(150 * PS)
    clk = mdll_output(t_ref, d)
    # take out a free edge of cycle K1 + 2 (between the replaced edges of K1 + 1 and K1 + 2)
    j = np.argmin(np.abs(clk - (t_ref[K1 + 1] + LATENCY)))
    e_t, lost = ab.transistor_errors(np.delete(clk, j + 4), t_ref, k_last)
    assert K1 + 2 in lost and K1 + 1 not in lost
    assert np.isnan(e_t[K1 + 1]) and np.isfinite(e_t[K1])


def test_step_points_lie_about_both_steps_offsets():
    pts = ab.step_points(150 * PS, (-12 * PS, 4 * PS))
    assert pts == pytest.approx([-162 * PS, -146 * PS, 138 * PS, 154 * PS], abs=1e-18)
    # the bench's own: every point within the spread of -DELTA or +DELTA, both sides, early first
    pts = ab.step_points()
    half = len(pts) // 2
    assert all(abs(x + ab.DELTA) <= max(map(abs, ab.STEP_SPREAD)) + 1e-18 for x in pts[:half])
    assert all(abs(x - ab.DELTA) <= max(map(abs, ab.STEP_SPREAD)) + 1e-18 for x in pts[half:])
    for bad in ((0.0, (0.0,)), (-150 * PS, (0.0,)), (150 * PS, (80 * PS,)),
                (150 * PS, (float("nan"),))):
        with pytest.raises(ValueError):
            ab.step_points(*bad)


def test_the_bench_asks_the_capture_runs_for_its_step_points(monkeypatch):
    seen = []
    monkeypatch.setattr(ab.mb, "_realign", lambda *a, **kw: seen.append((a, kw)) or "ra")
    assert ab.realign_keywords("sp", 2, 0.59, 1e-9, 2) == "ra"
    assert seen == [(("sp", 2, 0.59, 1e-9, 2, ab.N_OF_BENCH), {"points": ab.step_points()})]
