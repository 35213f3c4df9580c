"""Known answers for the capture bench's reading of a realignment sweep (benches/capture_bench.py)."""
import numpy as np
import pytest

from benches.capture_bench import captured_cycles, ref_edges

T0 = 1.0e-9
N = 6


def synthetic(d, lag=0.75e-9, start_lag=0.65e-9, jump=None, memory=0.0):
    """A ring of period T0 realigned by REF: cycle k's REF edge comes d[k-1] after the ring's own
    Nth edge would (lag subtracted); its replaced edge comes ``lag + memory * d[k-1]`` after it
    (the ring's memory of its last half period), or, for the cycle in ``jump`` = (k, extra),
    ``extra`` later still (an edge the reference did not make)."""
    r0 = 2e-9
    t_ref = [r0]
    t_out = [r0 + start_lag]
    for k, dk in enumerate(d, start=1):
        last = t_out[-1]
        t_out += [last + i * T0 for i in range(1, N)]
        own = t_out[-1] + T0
        r = own - lag + dk
        t_ref.append(r)
        extra = jump[1] if jump and jump[0] == k else 0.0
        t_out.append(r + lag + memory * dk + extra)
    t_out += [t_out[-1] + i * T0 for i in range(1, N)]
    return np.array(t_out), np.array(t_ref)


def test_errors_recovered_both_signs():
    d = [0, 0, 0, 30e-12, 60e-12, 30e-12, -15e-12]
    t_out, t_ref = synthetic(d, memory=0.2)
    cyc = captured_cycles(t_out, t_ref, N, d)
    assert len(cyc) == len(d)
    for (e, ok), dk in zip(cyc, d):
        assert ok
        assert e == pytest.approx(dk * 1.2, abs=0.1e-12)


def test_lost_cycle_ends_the_list():
    d = [0, 0, 0, 30e-12, 60e-12, 90e-12]
    t_out, t_ref = synthetic(d, jump=(5, 20e-12))
    cyc = captured_cycles(t_out, t_ref, N, d)
    assert [ok for _, ok in cyc] == [True, True, True, True, False]


def test_held_edge_moving_with_the_step_is_lost_both_sides():
    # an early edge held to the window's opening: the output edge stops following REF, so the
    # lag grows by the whole step (-30 ps of REF -> +30 ps of lag); a late one passed at the
    # window's close the same way, the other sign
    for sign in (+1, -1):
        d = [0, 0, 0, sign * 30e-12, sign * 60e-12]
        t_out, t_ref = synthetic(d, jump=(5, -sign * 30e-12))
        assert [ok for _, ok in captured_cycles(t_out, t_ref, N, d)][-1] is False
        t_out, t_ref = synthetic(d, jump=(5, -sign * 10e-12))
        assert all(ok for _, ok in captured_cycles(t_out, t_ref, N, d))


def test_lead_cycles_use_the_fixed_tolerance():
    d = [0, 0, 0]
    t_out, t_ref = synthetic(d, jump=(3, 8e-12))
    assert all(ok for _, ok in captured_cycles(t_out, t_ref, N, d))
    t_out, t_ref = synthetic(d, jump=(3, 12e-12))
    assert [ok for _, ok in captured_cycles(t_out, t_ref, N, d)][-1] is False


def test_missing_edge_is_not_captured():
    d = [0, 0, 0, 30e-12, 60e-12]
    t_out, t_ref = synthetic(d)
    j = np.argmin(np.abs(t_out - (t_ref[4] - 2.5 * T0)))
    t_out = np.delete(t_out, j)
    cyc = captured_cycles(t_out, t_ref, N, d)
    assert cyc[-1][1] is False
    assert len(cyc) <= 4


def test_ref_edges_cumulative():
    e = ref_edges(2e-9, 6e-9, [0.0, 30e-12, -30e-12])
    assert np.allclose(np.diff(np.concatenate(([2e-9], e))), [6e-9, 6.03e-9, 5.97e-9])


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        captured_cycles(np.array([]), np.array([1e-9, 2e-9]), N, [0.0])
    t_out, t_ref = synthetic([0, 0, 0])
    with pytest.raises(ValueError):
        captured_cycles(t_out, t_ref, N, [0.0, 0.0])
