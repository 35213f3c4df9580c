"""Known answers for ibrim.realign on synthetic edge lists of a realigned ring."""
import numpy as np
import pytest

from ibrim import realign as ra

T0 = 1.0e-9
N = 6
L_OWN = 0.55e-9     # own edge at the mux (OWN's fall) ahead of its output edge
D_REFM = 0.05e-9    # REF to REFM


def ring(d, rep=lambda x: x, mem=lambda x: np.zeros(N - 1), start=(1.3e-9, 1.05e-9)):
    """Edges of a ring of period T0 realigned by REF.

    REF edge k comes N T0 + d[k-1] after REF edge k - 1 (cycle 1 is placed on the ring's own
    edge); the replaced output edge comes rep(x) after where the ring's own edge would be (x
    its offset at the mux); the N - 1 free periods after it are T0 + mem(x). ``start``: the
    first two periods after the launch (the start-up), the rest of the first cycle is T0."""
    r = [2e-9]
    out = [r[0] + L_OWN + D_REFM]                      # the launch's latency: lag at x = 0
    per = list(start) + [T0] * (N - 2 - len(start) + 1)
    for p in per:
        out.append(out[-1] + p)
    rep_idx, own_edges, offs = [], [], []
    own = out[-1] + T0                                 # the Nth own edge of cycle 1
    r.append(own - L_OWN - D_REFM)
    for k, dk in enumerate(d):
        if k:
            r.append(r[-1] + N * T0 + dk)
        x = r[-1] + D_REFM - (own - L_OWN)
        offs.append(x)
        own_edges.append(own)
        rep_idx.append(len(out))
        out.append(own + rep(x))
        m = mem(x)
        for i in range(N - 1):
            out.append(out[-1] + T0 + m[i])
        own = out[-1] + T0
    t_out = np.array(out)
    t_ref = np.array(r)
    t_refm = t_ref + D_REFM
    # OWN falls: each output edge's own edge at the mux, L_OWN ahead of it (free edges are the
    # ring's own); for a replaced edge, the own edge that the reference replaced
    t_own = t_out - L_OWN
    t_own[rep_idx] = np.array(own_edges) - L_OWN
    return t_out, t_ref, np.sort(t_own), t_refm, np.array(offs)


ALT = [0.0, 60e-12, 0.0, -60e-12, 0.0, 95e-12, 0.0, -95e-12, 0.0, 30e-12, 0.0]


def figures(c, x0=None):
    ok = c["whole"]
    x0 = ra.zero_offset(c["x"][ok], c["e"][ok]) if x0 is None else x0
    good = ok & np.all(np.isfinite(c["dev"]), axis=1)
    f = ra.realign_factor(c["x"][ok], c["e"][ok], x0)
    mem, slope = ra.realign_memory(c["x"][good], c["dev"][good], x0)
    return x0, f, mem, slope


def test_clean_replacement():
    t_out, t_ref, t_own, t_refm, offs = ring(ALT)
    c = ra.cycles(t_out, t_ref, t_own, t_refm, N, T0)
    assert np.allclose(c["x"], offs, atol=1e-15)
    # a clean replacement: the displacement is the offset (after cycle 1, whose free periods
    # hold the start-up)
    assert np.allclose(c["e"][1:], offs[1:], atol=1e-15)
    x0, f, mem, slope = figures({k: v[1:] for k, v in c.items()})
    assert x0 == pytest.approx(0.0, abs=1e-15)
    assert f == pytest.approx(1.0, abs=1e-9)
    assert mem == pytest.approx(0.0, abs=1e-16)
    assert slope == pytest.approx(0.0, abs=1e-9)


def test_factor_1_25_is_not_0_8():
    t_out, t_ref, t_own, t_refm, offs = ring(ALT, rep=lambda x: 1.25 * x + 2e-12)
    c = ra.cycles(t_out, t_ref, t_own, t_refm, N, T0)
    x0, f, _, _ = figures({k: v[1:] for k, v in c.items()})
    assert f == pytest.approx(1.25, rel=1e-6)
    assert x0 == pytest.approx(-2e-12 / 1.25, abs=1e-15)


def test_memory_after_late_edges_is_their_spread():
    def mem(x):
        m = np.zeros(N - 1)
        m[0] = 3e-12 if x > 0 else 0.0
        return m
    t_out, t_ref, t_own, t_refm, _ = ring(ALT, mem=mem)
    c = ra.cycles(t_out, t_ref, t_own, t_refm, N, T0)
    sub = {k: v[1:] for k, v in c.items()}
    x0, f, m, slope = figures(sub)
    assert m == pytest.approx(3e-12, abs=1e-16)
    assert slope > 0
    # the cycle after a late edge shows the +3 ps in its first free period, in no other
    late = sub["x"] > 1e-12
    rows = sub["dev"][late & np.all(np.isfinite(sub["dev"]), axis=1)]
    assert np.allclose(rows[:, 0], 3e-12, atol=1e-16)
    assert np.allclose(rows[:, 1:], 0, atol=1e-16)


def test_memory_is_the_largest_spread_of_a_free_period_in_both_orders():
    x = np.array([-60e-12, 0.0, 60e-12])
    # one free period spread over 8 ps (3 to -5), another over 2 ps: 8 ps, whichever column
    # and whichever end holds which
    for a, b in ((3e-12, -5e-12), (-5e-12, 3e-12)):
        for col, other in ((0, 2), (2, 0)):
            dev = np.zeros((3, 5))
            dev[0, col], dev[2, col] = a, b
            dev[0, other], dev[1, other] = 1e-12, -1e-12
            m, _ = ra.realign_memory(x, dev, 0.0)
            assert m == pytest.approx(8e-12, abs=1e-18)
    # a fixed pattern (every point the same) leaves no memory
    m, _ = ra.realign_memory(x, np.full((3, 5), 4e-12), 0.0)
    assert m == 0.0


def test_pattern_is_the_free_period_at_x0_in_both_orders():
    x = np.array([-80e-12, -40e-12, 0.0, 40e-12, 80e-12]) + 10e-12
    x0 = 10e-12
    # free period 0: +2 ps at x0 with a slope of 0.05; period 3: -0.5 ps flat
    for cols in ((0, 3), (3, 0)):
        dev = np.zeros((5, 5))
        dev[:, cols[0]] = 2e-12 + 0.05 * (x - x0)
        dev[:, cols[1]] = -0.5e-12
        assert ra.realign_pattern(x, dev, x0) == pytest.approx(2e-12, rel=1e-9)
        # the larger in magnitude wins, sign kept
        dev[:, cols[1]] = -3e-12
        assert ra.realign_pattern(x, dev, x0) == pytest.approx(-3e-12, rel=1e-9)
    # twice the pattern reads twice, and it is the spread's complement: a slope alone is no
    # pattern
    dev = np.zeros((5, 5))
    dev[:, 1] = 4e-12
    assert ra.realign_pattern(x, dev, x0) == pytest.approx(4e-12, rel=1e-9)
    dev[:, 1] = 0.05 * (x - x0)
    assert ra.realign_pattern(x, dev, x0) == pytest.approx(0.0, abs=1e-18)
    assert ra.realign_memory(x, dev, x0)[0] == pytest.approx(0.05 * 160e-12, rel=1e-9)
    with pytest.raises(ValueError):
        ra.realign_pattern(x[:2], dev[:2], x0)


def test_memory_slope_is_the_sum_per_offset():
    x = np.array([-80e-12, -40e-12, 0.0, 40e-12, 80e-12])
    dev = np.outer(x, [0.05, 0.02, 0.0, 0.0, 0.0])
    _, s = ra.realign_memory(x, dev, 0.0)
    assert s == pytest.approx(0.07, rel=1e-9)


def test_factor_window_and_span():
    x = np.array([-150e-12, -60e-12, 0.0, 60e-12, 150e-12])
    e = np.array([-300e-12, -75e-12, 0.0, 75e-12, 150e-12])    # the outer points are off-line
    assert ra.realign_factor(x, e, 0.0) == pytest.approx(1.25, rel=1e-9)
    with pytest.raises(ValueError):
        ra.realign_factor(x[:3], e[:3], 0.0)            # does not reach x0 + 50 ps
    with pytest.raises(ValueError):
        ra.realign_factor(x[[1, 3]], e[[1, 3]], 0.0)    # fewer than 3 points
    with pytest.raises(ValueError):
        ra.realign_factor(np.array([-40e-12, 0, 40e-12]), np.zeros(3), 0.0)   # span +-40 ps


def test_zero_offset_interpolates_and_rejects():
    assert ra.zero_offset([-50e-12, 50e-12], [-40e-12, 60e-12]) == pytest.approx(-10e-12)
    assert ra.zero_offset([50e-12, -50e-12], [60e-12, -40e-12]) == pytest.approx(-10e-12)
    with pytest.raises(ValueError):
        ra.zero_offset([10e-12, 50e-12], [5e-12, 60e-12])           # no sign change
    with pytest.raises(ValueError):
        ra.zero_offset([-50e-12, 0, 50e-12], [-1e-12, 1e-12, -1e-12])


def capture_ring(early_lim, late_lim, f=1.2):
    """Replaced edge made by the reference within the limits; beyond, held to the window's
    opening (early) or passed at its close (late): it stops following the offset."""
    def rep(x):
        if x < early_lim:
            return f * early_lim
        if x > late_lim:
            return f * late_lim
        return f * x
    return rep


def test_capture_limits_both_sides():
    d = [0.0]
    for v in (40e-12, -40e-12, 80e-12, -80e-12, 120e-12, -120e-12, 160e-12, -160e-12,
              200e-12, -200e-12):
        d += [v, 0.0]
    for early_lim, late_lim in ((-90e-12, 170e-12), (-130e-12, 90e-12)):
        t_out, t_ref, t_own, t_refm, _ = ring(d, rep=capture_ring(early_lim, late_lim))
        c = ra.cycles(t_out, t_ref, t_own, t_refm, N, T0)
        # the swept points (each after a cycle near zero) and one zero cycle as the reference
        pts = [1] + [k for k in range(1, len(d)) if d[k] != 0.0]
        x = c["x"][pts]
        early, late, ef, lf, le, ll = ra.capture_limits(x, c["lag"][pts], c["whole"][pts], 0.0)
        assert early == pytest.approx(x[x >= early_lim].min(), abs=1e-15)
        assert late == pytest.approx(x[x <= late_lim].max(), abs=1e-15)
        assert le == pytest.approx(x[x < early_lim].max(), abs=1e-15)
        assert ll == pytest.approx(x[x > late_lim].min(), abs=1e-15)
        assert not ef and not lf
        # a side that captures every point says so
        inner = (x > early_lim) & (x < late_lim)
        full = ra.capture_limits(x[inner], c["lag"][pts][inner], c["whole"][pts][inner], 0.0)
        assert full[2] and full[3] and np.isnan(full[4]) and np.isnan(full[5])


def test_over_correction_is_still_captured():
    # an early edge that moves 1.8 times as fast as the reference still follows it
    x = np.array([0.0, -30e-12, -60e-12, -90e-12])
    lag = np.array([0.0, -9e-12, -18e-12, -42e-12])       # dlag/dx 0.3, 0.3, 0.8
    assert ra.capture_side(x, lag, np.ones(4, bool)) == 4
    lag[3] = -18e-12 + 30e-12                             # held: the output edge stands still
    assert ra.capture_side(x, lag, np.ones(4, bool)) == 3
    whole = np.ones(4, bool)
    whole[2] = False                                      # an extra or missing edge
    assert ra.capture_side(x, np.array([0.0, -9e-12, -18e-12, -27e-12]), whole) == 2


def test_missing_or_garbled_inputs_raise():
    t_out, t_ref, t_own, t_refm, _ = ring(ALT)
    with pytest.raises(ValueError):
        ra.cycles(t_out, t_ref, t_own, np.array([]), N, T0)
    with pytest.raises(ValueError):
        ra.cycles(t_out[::-1], t_ref, t_own, t_refm, N, T0)
    with pytest.raises(ValueError):
        ra.cycles(t_out, t_ref, t_own, t_refm[:-3], N, T0)        # REF edges with no REFM
    with pytest.raises(ValueError):
        ra.cycles(t_out, t_ref, t_own, t_refm, N, 0.0)
    with pytest.raises(ValueError):
        ra.cycles(t_out, t_ref[:1], t_own, t_refm, N, T0)
    bad = t_out.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        ra.cycles(bad, t_ref, t_own, t_refm, N, T0)
    with pytest.raises(ValueError):
        ra.realign_factor([0.0, np.nan, 1.0], [0.0, 0.0, 1.0], 0.0)
    with pytest.raises(ValueError):
        ra.realign_memory([0.0, 1e-12], np.zeros(2), 0.0)
    with pytest.raises(ValueError):
        ra.capture_side([0.0, 1e-12], [0.0, 0.0], [False, True])


def test_missing_output_edge_breaks_the_cycle():
    t_out, t_ref, t_own, t_refm, _ = ring(ALT)
    c = ra.cycles(t_out, t_ref, t_own, t_refm, N, T0)
    k = 4
    j = c["j"][k]
    t2 = np.delete(t_out, j - 2)                          # a free edge of cycle k lost
    c2 = ra.cycles(t2, t_ref, t_own, t_refm, N, T0)
    assert not c2["whole"][k]
    assert np.isnan(c2["e"][k])
    assert np.all(np.isnan(c2["dev"][k - 1]))             # the cycle before: its next is broken
    assert c2["whole"][k - 1] and c2["whole"][k + 2]


def test_zero_offset_noisy_crossings_take_the_line():
    x = np.array([-60e-12, -2e-12, -1e-12, 1e-12, 60e-12])
    e = np.array([-75e-12, 0.3e-12, -0.4e-12, 1.2e-12, 75e-12])   # two points swapped by noise
    x0 = ra.zero_offset(x, e)
    assert -2e-12 < x0 < 1e-12


def test_free_period_is_the_last_free_period():
    def mem(x):
        return np.array([5e-12, 2e-12, 1e-12, 0.0, 0.0])         # dies away before the window
    t_out, t_ref, t_own, t_refm, _ = ring(ALT, mem=mem)
    c = ra.cycles(t_out, t_ref, t_own, t_refm, N, T0)
    assert ra.free_period(t_out, c["j"], N) == pytest.approx(T0, abs=1e-16)
    with pytest.raises(ValueError):
        ra.free_period(t_out, c["j"][:1], N)


def test_fit_weights_offsets_not_points():
    # a cluster of points near zero on a steeper early side does not pull the slope: the fit is
    # uniform over the offsets covered
    xl = np.linspace(0, 100e-12, 5)
    xe = np.linspace(-100e-12, 0, 5)[:-1]
    x = np.concatenate((xe, xl, np.full(20, 2e-12)))
    e = np.where(x < 0, 1.4 * x, 1.1 * x)
    even = ra.realign_factor(np.concatenate((xe, xl)), np.concatenate((1.4 * xe, 1.1 * xl)), 0.0)
    assert ra.realign_factor(x, e, 0.0) == pytest.approx(even, abs=0.01)
    # and in both orders of the sides the slope lies between them
    assert 1.1 < even < 1.4
    e2 = np.where(x < 0, 1.1 * x, 1.4 * x)
    assert 1.1 < ra.realign_factor(x, e2, 0.0) < 1.4


def _replica_edges(own_minus_n1, refm_minus_n2, t0=1e-9, n=6, cycles=5, x=20e-12):
    """Synthetic replica edges: OWN falls every t0; every nth own edge is replaced (REFM falls
    x after it, n1 held until 300 ps later); n1 falls own_minus_n1 before OWN in the free
    cycles, n2 falls refm_minus_n2 before REFM."""
    own = np.arange(n * cycles) * t0 + 1e-9
    sel = (np.arange(own.size) % n) == n - 1
    n1 = np.where(sel, own + 300e-12, own - own_minus_n1)
    refm = own[sel] + x
    n2 = refm - refm_minus_n2
    return own, n1, refm, n2


def test_replica_skew_known_answer_and_the_larger_of_the_two():
    own, n1, refm, n2 = _replica_edges(2e-12, -5e-12)
    skew, s_own, s_ref = ra.replica_skew(own, n1, refm, n2, 1e-9)
    assert s_own == pytest.approx(2e-12, abs=1e-16)      # OWN after n1: positive
    assert s_ref == pytest.approx(-5e-12, abs=1e-16)     # REFM before n2: negative
    assert skew == pytest.approx(-5e-12, abs=1e-16)      # the larger magnitude, sign kept
    # the other order of magnitudes
    own, n1, refm, n2 = _replica_edges(6e-12, -5e-12)
    skew, s_own, s_ref = ra.replica_skew(own, n1, refm, n2, 1e-9)
    assert skew == pytest.approx(6e-12, abs=1e-16)
    # the selected cycles' held n1 (300 ps late) never enters the free cycles' median
    assert s_own == pytest.approx(6e-12, abs=1e-16)


def test_replica_skew_needs_pairs_and_good_edges():
    own, n1, refm, n2 = _replica_edges(2e-12, -5e-12)
    with pytest.raises(ValueError):                       # no n2 near any REFM fall
        ra.replica_skew(own, n1, refm, n2 + 400e-12, 1e-9)
    with pytest.raises(ValueError):                       # a garbled edge list
        ra.replica_skew(own[::-1], n1, refm, n2, 1e-9)
    with pytest.raises(ValueError):
        ra.replica_skew(own, n1, refm, n2, 0.0)
