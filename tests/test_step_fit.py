"""Tests of the step fit (ibrim.measure.one_pole_fit, step_error_pct) and the model's phase-step
response (ibrim.model.step_response) on sequences with known answers."""
import numpy as np
import pytest

from ibrim import model as m
from ibrim.measure import one_pole_fit, step_error_pct

T = 10e-9
PS = 1e-12


def one_pole(beta, delta, k_step=3, cycles=12, e0=0.0, e_os=-15 * PS):
    """e_{k+1} = (1 - beta) e_k + beta e_os + (r_{k+1} - r_k) with a REF edge delta late at
    k_step (the reference's intervals r)."""
    r = np.full(cycles, T)
    r[k_step] += delta
    e = [e0]
    for k in range(cycles - 1):
        e.append((1 - beta) * e[-1] + beta * e_os + (r[k + 1] - r[k]))
    return np.array(e), r


def test_recovers_beta_and_tau():
    e, r = one_pole(0.17, 150 * PS)
    fit = one_pole_fit(e, r)
    assert fit["a"] == pytest.approx(0.83, abs=1e-9)
    assert fit["tau_cycles"] == pytest.approx(-1 / np.log(0.83), rel=1e-9)
    assert fit["b_s"] == pytest.approx(0.17 * -15 * PS, abs=1e-18)
    assert fit["rms_s"] < 1e-18


def test_the_step_shape():
    # a REF edge 150 ps late: +150 ps in its cycle, -beta x 150 ps in the next (from lock)
    e, r = one_pole(0.2, 150 * PS, e_os=0.0)
    assert e[3] == pytest.approx(150 * PS)
    assert e[4] == pytest.approx(-30 * PS)
    assert e[5] == pytest.approx(-24 * PS)


def test_a_ringing_loop_has_a_negative_pole():
    # beta = 1.5: the error alternates in sign inside 0.5^k; tau = 1 / ln 2 cycles
    e, r = one_pole(1.5, 150 * PS)
    fit = one_pole_fit(e[4:], r[4:])
    assert fit["a"] == pytest.approx(-0.5, abs=1e-9)
    assert fit["tau_cycles"] == pytest.approx(1 / np.log(2), rel=1e-9)


def test_a_factor_of_two_in_beta_is_seen():
    e1, r = one_pole(0.1, 150 * PS)
    e2, _ = one_pole(0.2, 150 * PS)
    t1, t2 = one_pole_fit(e1, r)["tau_cycles"], one_pole_fit(e2, r)["tau_cycles"]
    assert t1 == pytest.approx(9.49, abs=0.01) and t2 == pytest.approx(4.48, abs=0.01)


def test_the_interval_enters_with_its_sign():
    # the step read with its sign swapped (a late edge taken as early) gives no such pole
    e, r = one_pole(0.17, 150 * PS)
    try:
        a = one_pole_fit(e, 2 * T - r)["a"]
    except ValueError:
        return
    assert abs(a - 0.83) > 0.1


def test_noise_moves_the_fit_little():
    rng = np.random.default_rng(4)
    e, r = one_pole(0.17, 150 * PS)
    fit = one_pole_fit(e + rng.normal(0, 0.5 * PS, e.size), r)
    assert fit["a"] == pytest.approx(0.83, abs=0.02)


@pytest.mark.parametrize("bad", ["short", "nan", "length", "flat", "unstable"])
def test_bad_inputs_fail(bad):
    e, r = one_pole(0.17, 150 * PS)
    if bad == "short":
        e, r = e[:3], r[:3]
    elif bad == "nan":
        e = e.copy()
        e[5] = np.nan
    elif bad == "length":
        r = r[:-1]
    elif bad == "flat":
        e, r = np.zeros(8), np.full(8, T)
    elif bad == "unstable":
        e, r = one_pole(2.5, 150 * PS)
    with pytest.raises(ValueError):
        one_pole_fit(e, r)


def test_step_error_pct_over_the_transistor_one():
    assert step_error_pct(5.0, 4.0) == pytest.approx(25.0)
    assert step_error_pct(4.0, 5.0) == pytest.approx(20.0)
    for bad in ((0.0, 4.0), (4.0, -1.0), (np.nan, 4.0)):
        with pytest.raises(ValueError):
            step_error_pct(*bad)


def test_model_step_response_matches_the_linear_loop():
    # a ring with K_T = 0.9 ns/V about 1 GHz at 0.6 V; beta = N K_T Icp / C
    v = np.array([0.55, 0.6, 0.65])
    f = 1.0 / (1e-9 + 0.9e-9 * (0.6 - v))
    ring = m.MeasuredRing(v, f)
    icp, c, n = 60e-6, 3e-12, 10
    beta = n * 0.9e-9 * icp / c
    r = np.full(12, T)
    r[3] += 100 * PS
    e = m.step_response(ring, 0.6, n, icp, r, c)
    assert e[2] == pytest.approx(0.0, abs=1e-15)
    assert e[3] == pytest.approx(100 * PS, rel=1e-6)
    assert e[4] == pytest.approx(-beta * 100 * PS, rel=0.02)
    assert one_pole_fit(e[2:], r[2:])["a"] == pytest.approx(1 - beta, abs=0.01)
    with pytest.raises(ValueError):
        m.step_response(ring, 0.6, n, icp, [T, -T], c)

