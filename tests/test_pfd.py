"""Tests of ibrim.pfd (the pfd bench's static phase error) on synthetic points with known answers."""
import numpy as np
import pytest

from ibrim import pfd

PS = 1e-12
FC = 1e-15
G = 0.06 * FC / PS          # 60 uA: 0.06 fC of net charge per ps of DIV - REFD


# ---------------------------------------------------------------- charges

def test_cycle_charges_constant_and_pulse():
    t = np.linspace(0, 10e-9, 2001)
    i = np.full_like(t, 2e-6)
    i[(t >= 4e-9) & (t <= 4.5e-9)] += 60e-6      # a 0.5 ns, 60 uA pulse: +30 fC
    q = pfd.cycle_charges(t, i, [1e-9, 3e-9], [3.9e-9, 6e-9])
    # 2 uA x 2.9 ns = 5.8 fC; 2 uA x 3 ns + 30 fC (the grid puts the pulse edges within 5 ps)
    np.testing.assert_allclose(q, [5.8 * FC, 36 * FC], rtol=0.01)


def test_cycle_charges_sign_follows_current():
    t = np.linspace(0, 1e-9, 101)
    q = pfd.cycle_charges(t, -3e-6 * np.ones_like(t), [0.0], [1e-9])
    assert q[0] == pytest.approx(-3 * FC, rel=1e-9)


@pytest.mark.parametrize("start, stop", [([2e-9], [1e-9]), ([0.0], [20e-9]), ([-1e-9], [1e-9])])
def test_cycle_charges_bad_window_raises(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        pfd.cycle_charges(t, np.zeros_like(t), start, stop)


def test_cycle_charges_garbled_input_raises():
    t = np.linspace(0, 10e-9, 11)
    i = np.zeros_like(t)
    i[3] = np.nan
    with pytest.raises(ValueError):
        pfd.cycle_charges(t, i, [0.0], [1e-9])
    with pytest.raises(ValueError):
        pfd.cycle_charges(t[::-1], np.zeros_like(t), [0.0], [1e-9])


# ---------------------------------------------------------------- the charge line and the trim

def test_charge_line_known_zero():
    delta = np.array([-12.0, 20.0]) * PS
    q = G * (delta - 5.0 * PS)
    g, z = pfd.charge_line(delta, q)
    assert g == pytest.approx(G, rel=1e-9)
    assert z == pytest.approx(5.0 * PS, abs=1e-3 * PS)


def test_charge_line_swapped_sign_or_one_point_raises():
    delta = np.array([-12.0, 20.0]) * PS
    with pytest.raises(ValueError):
        pfd.charge_line(delta, -G * delta)           # UP and DN swapped
    with pytest.raises(ValueError):
        pfd.charge_line([1 * PS], [0.0])
    with pytest.raises(ValueError):
        pfd.charge_line([1 * PS, 1 * PS], [0.0, 1 * FC])


def test_trim_charges_and_zeros():
    z0 = 5.0 * PS
    u = 2.0 * PS * G                 # one UP unit moves the zero by 2 ps
    q4 = -35.0 * PS * G              # the DN copy moves it by +35 ps
    pts = [(15, 3 * PS, G * (3 * PS - z0) + 15 * u),
           (-16, -7 * PS, G * (-7 * PS - z0) + q4),
           (-16, 9 * PS, G * (9 * PS - z0) + q4)]
    dq15, dqm16 = pfd.trim_charges(G, z0, pts)
    assert dq15 == pytest.approx(15 * u, rel=1e-9)
    assert dqm16 == pytest.approx(q4, rel=1e-9)
    z = pfd.trim_zeros(G, z0, dq15, dqm16)
    assert z.size == 32
    assert z[16] == pytest.approx(z0)                    # T = 0
    assert z[16 + 15] == pytest.approx(z0 - 30 * PS)     # T = +15: more UP, smaller Delta
    assert z[0] == pytest.approx(z0 + 35 * PS)           # T = -16
    assert z[16 - 1] == pytest.approx(z0 + 35 * PS - 30 * PS)   # T = -1 = -16 + 15


def test_trim_charges_missing_code_raises():
    with pytest.raises(ValueError):
        pfd.trim_charges(G, 0.0, [(15, 0.0, 1 * FC)])
    with pytest.raises(ValueError):
        pfd.trim_charges(G, 0.0, [(15, 0.0, 1 * FC), (-16, 0.0, -1 * FC), (3, 0.0, 0.0)])


# ---------------------------------------------------------------- the sampler and the search

def test_decision_threshold_bracket():
    delta = np.array([-44.6, 0.0, 16.0, -16.0, 8.0, 4.0, 6.0]) * PS
    early = np.array([1, 1, 0, 1, 0, 1, 0])
    lo, hi = pfd.decision_threshold(delta, early)
    assert lo == pytest.approx(4.0 * PS)
    assert hi == pytest.approx(6.0 * PS)


def test_decision_threshold_not_monotone_or_unbracketed_raises():
    with pytest.raises(ValueError):
        pfd.decision_threshold(np.array([1.0, 2.0, 3.0]) * PS, [1, 0, 1])
    with pytest.raises(ValueError):
        pfd.decision_threshold(np.array([1.0, 2.0]) * PS, [1, 1])
    with pytest.raises(ValueError):
        pfd.decision_threshold(np.array([1.0, 2.0]) * PS, [1, 2])


def linear_zeros(z0_ps=10.0, step_ps=2.0):
    return (z0_ps - step_ps * np.arange(-16, 16)) * PS


@pytest.mark.parametrize("s_ps, final", [(3.5, 3), (-100.0, 15), (100.0, -16), (10.5, -1),
                                         (9.5, 0)])
def test_sar_trim_ends_on_the_largest_code_below_the_threshold(s_ps, final):
    z = linear_zeros()
    code, trials = pfd.sar_trim(lambda T: int(z[T + 16] < s_ps * PS))
    assert code == final
    assert trials[0][0] == 0                       # the first trial is T = 0
    assert len(trials) == 5


def test_sar_trim_rejects_bad_early():
    with pytest.raises(ValueError):
        pfd.sar_trim(lambda T: 2)


def test_displacement_fit():
    delta = np.array([-16.0, 16.0, 0.0, 8.0, 4.0]) * PS
    d = 2 * PS - 0.8 * delta
    a, b, rms = pfd.displacement_fit(delta, d)
    assert a == pytest.approx(2 * PS, abs=1e-6 * PS)
    assert b == pytest.approx(-0.8, rel=1e-9)
    assert rms < 1e-6 * PS
    with pytest.raises(ValueError):
        pfd.displacement_fit(delta, 0.8 * delta)       # d rising with Delta: a swap
    with pytest.raises(ValueError):
        pfd.displacement_fit(delta[:2], d[:2])


def test_static_phase_error_known_answer():
    # zero of Q at 10 - 2 T ps; d = -5 ps - Delta; sampler between 3 and 4 ps: both ends give
    # T = 3, whose zero is 4 ps, i.e. d = -9 ps
    res = pfd.static_phase_error(linear_zeros(), (3.0 * PS, 4.0 * PS), (-5 * PS, -1.0))
    assert res["codes"] == (3, 3)
    assert res["error"] == pytest.approx(9 * PS, abs=1e-6 * PS)
    assert res["d_s"] == pytest.approx(-8.5 * PS, abs=1e-6 * PS)
    # d(-16) = -5 - 42 = -47 ps, d(+15) = -5 + 20 = 15 ps
    assert res["cover"] == pytest.approx(23.5 * PS, abs=1e-6 * PS)


def test_static_phase_error_takes_the_worse_end_and_flags_no_cover():
    # a bracket straddling the zero of T = 3 (4.0 ps): at s = 3.9 ps the search ends on T = 3
    # (d = -9 ps); at s = 4.1 ps EARLY is high at T = 3, so it ends on T = 2 (zero 6 ps,
    # d = -11 ps): the figure is the worse, 11 ps
    res = pfd.static_phase_error(linear_zeros(), (3.9 * PS, 4.1 * PS), (-5 * PS, -1.0))
    assert res["codes"] == (3, 2)
    assert res["error"] == pytest.approx(11 * PS, abs=1e-6 * PS)
    far = pfd.static_phase_error(linear_zeros(), (-60 * PS, -59 * PS), (-5 * PS, -1.0))
    assert far["cover"] < 0
    assert far["codes"] == (15, 15)


@pytest.mark.parametrize("a_ps, worse, other", [(-5.0, 11.0, 9.0), (25.0, 21.0, 19.0)])
def test_static_phase_error_takes_the_worse_end_in_both_orders(a_ps, worse, other):
    # the bracket of the test above ends on T = 3 at lo and T = 2 at hi (zeros 4 and 6 ps);
    # d = a - Delta: with a = -5 ps they settle at -9 / -11 ps (hi worse), with a = +25 ps at
    # +21 / +19 ps (lo worse): the figure is the worse end either way, never the other
    res = pfd.static_phase_error(linear_zeros(), (3.9 * PS, 4.1 * PS), (a_ps * PS, -1.0))
    assert res["codes"] == (3, 2)
    assert res["error"] == pytest.approx(worse * PS, abs=1e-6 * PS)
    assert res["error"] != pytest.approx(other * PS, abs=0.5 * PS)


@pytest.mark.parametrize("lo_ps, hi_ps, cover_ps", [
    (3.0, 4.0, 23.5),        # mid 3.5 ps: d_s - d(-16) = 38.5, d(+15) - d_s = 23.5 (the +15 side)
    (29.5, 30.5, 12.0),      # mid 30 ps: 12 on the -16 side, 50 on the +15 side
])
def test_static_phase_error_cover_is_the_nearer_end_in_both_orders(lo_ps, hi_ps, cover_ps):
    # zeros 10 - 2 T ps (-16: 42 ps, +15: -20 ps), d = -5 ps - Delta
    res = pfd.static_phase_error(linear_zeros(), (lo_ps * PS, hi_ps * PS), (-5 * PS, -1.0))
    assert res["cover"] == pytest.approx(cover_ps * PS, abs=1e-6 * PS)


def test_decision_threshold_in_any_order_of_the_points():
    delta = np.array([-9.0, -3.0, 1.0, 2.0, 6.0]) * PS
    early = np.array([1, 1, 1, 0, 0])
    for order in (np.arange(5), np.arange(5)[::-1], np.array([3, 0, 4, 2, 1])):
        lo, hi = pfd.decision_threshold(delta[order], early[order])
        assert (lo, hi) == (pytest.approx(1.0 * PS), pytest.approx(2.0 * PS))


@pytest.mark.parametrize("lo_ps, hi_ps, fails, codes", [
    (3.0, 4.0, False, (3, 3)),          # inside: the search ends on T = 3
    (-19.5, -19.0, False, (14, 14)),    # above +15's zero (-20 ps): EARLY high at +15, met
    (-21.0, -20.5, True, (15, 15)),     # below +15's zero: at +15 EARLY still low, pushing up
    (-20.5, -19.5, True, (15, 14)),     # straddles it: the worse end (lo) still pushes up
    (-60.0, -59.0, True, (15, 15)),     # far beyond +15
    (41.0, 41.5, False, (-16, -16)),    # below -16's zero (42 ps): EARLY low at -16, met
    (42.5, 43.0, True, (-16, -16)),     # above it: at -16 EARLY still high, pushing down
    (41.5, 42.5, True, (-16, -16)),     # straddles it: the worse end (hi) still pushes down
])
def test_trim_cal_fails_at_either_end_of_the_range(lo_ps, hi_ps, fails, codes):
    # zero of Q at 10 - 2 T ps: T = +15 at -20 ps, T = -16 at 42 ps
    got, got_codes = pfd.trim_cal_fails(linear_zeros(), (lo_ps * PS, hi_ps * PS))
    assert got is fails
    assert got_codes == codes
    # where the bracket lies clear of an end's zero, static_phase_error's cover agrees
    if not lo_ps < -20.0 < hi_ps and not lo_ps < 42.0 < hi_ps:
        cover = pfd.static_phase_error(linear_zeros(), (lo_ps * PS, hi_ps * PS),
                                       (-5 * PS, -1.0))["cover"]
        assert (cover < 0) is fails


def test_trim_cal_fails_rejects_garbled_input():
    with pytest.raises(ValueError):
        pfd.trim_cal_fails(linear_zeros()[:31], (0.0, 1 * PS))
    with pytest.raises(ValueError):
        pfd.trim_cal_fails(linear_zeros(), (2 * PS, 1 * PS))
    with pytest.raises(ValueError):
        pfd.trim_cal_fails(np.full(32, np.nan), (0.0, 1 * PS))


def test_realignment_latency():
    per = 1e-9
    ref = np.array([7.5, 13.5, 19.5]) * 1e-9
    out = np.concatenate([r + 0.67e-9 + per * np.arange(-5, 1) for r in ref])
    assert pfd.realignment_latency(np.sort(out), ref, per) == pytest.approx(0.67e-9, abs=1e-15)
    with pytest.raises(ValueError):
        pfd.realignment_latency(np.sort(out), ref + 3e-9, per)      # no edge in reach
    with pytest.raises(ValueError):
        pfd.realignment_latency(np.array([1e-9]), [], per)


def test_dither_pair_straddles_the_decision():
    # zeros 10 - 2 T ps, d = -5 ps - Delta: the error at code T is -15 + 2 T ps; a decision
    # between 3 and 4 ps of Delta (d_s = -8.5 ps) puts the search on T = 3 (-9 ps) and the
    # dither's other code on T = 4 (-7 ps)
    res = pfd.dither_pair(linear_zeros(), (3.0 * PS, 4.0 * PS), (-5 * PS, -1.0))
    assert res["codes"] == (3, 4)
    assert res["errors"][0] == pytest.approx(-9 * PS, abs=1e-6 * PS)
    assert res["errors"][1] == pytest.approx(-7 * PS, abs=1e-6 * PS)
    assert res["d_s"] == pytest.approx(-8.5 * PS, abs=1e-6 * PS)
    # a trim that steps backwards at its carry (T = 0's zero 3 ps below the line, at 7 ps): a
    # decision at 9.5 ps ends the search on T = -1 (zero 12 ps, d = -17 ps) and the dither
    # toggles to T = 0 (d = -12 ps), across d_s = -14.5 ps
    z = linear_zeros()
    z[16] -= 3 * PS
    res = pfd.dither_pair(z, (9.0 * PS, 10.0 * PS), (-5 * PS, -1.0))
    assert res["codes"] == (-1, 0)
    assert res["errors"][0] == pytest.approx(-17 * PS, abs=1e-6 * PS)
    assert res["errors"][1] == pytest.approx(-12 * PS, abs=1e-6 * PS)
    assert res["errors"][0] <= res["d_s"] <= res["errors"][1]
    # at the range's end the pair is the two end codes
    far = pfd.dither_pair(linear_zeros(), (-60 * PS, -59 * PS), (-5 * PS, -1.0))
    assert far["codes"] == (14, 15)
    far = pfd.dither_pair(linear_zeros(), (60 * PS, 61 * PS), (-5 * PS, -1.0))
    assert far["codes"] == (-16, -15)
    with pytest.raises(ValueError):
        pfd.dither_pair(linear_zeros()[:10], (3.0 * PS, 4.0 * PS), (-5 * PS, -1.0))
