"""Tests of the step fit (ibrim.measure.one_pole_fit, a diagnostic), the step error in its two
parts (ibrim.measure.step_error_parts, step_error_pct, step_window, larger_step_error) and the model's phase-step
response (ibrim.model.step_response) on sequences with known answers."""
import numpy as np
import pytest

from ibrim import model as m
from ibrim.measure import (larger_step_error, one_pole_fit, step_error_parts, step_error_pct,
                           step_window)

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
    # (the swapped intervals give a = -0.92 and a residual of ~96 ps: no fit of the loop)
    e, r = one_pole(0.17, 150 * PS)
    fit = one_pole_fit(e, 2 * T - r)
    assert abs(fit["a"] - 0.83) > 0.1
    assert fit["rms_s"] > 10 * PS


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


def step(beta, delta=150 * PS, k_step=4, cycles=30, e_os=0.0):
    """Errors of a one-pole loop (pole 1 - beta) from lock, REF late by delta from k_step on."""
    e, _ = one_pole(beta, delta, k_step=k_step, cycles=cycles, e_os=e_os)
    return e


TAU = -1 / np.log(0.84)          # the model's tau at beta = 0.16: 5.74 cycles, window 4 .. 22


def test_the_window_rounds_up_to_three_tau():
    assert step_window(4, TAU) == (4, 4 + 18)        # 3 tau = 17.2 -> 18 cycles past the step
    assert step_window(1, 2.0) == (1, 7)             # exactly 3 tau = 6 is not rounded up
    assert step_window(2, 2.01) == (2, 9)
    for bad in ((0, TAU), (1.5, TAU), (4, 0.0), (4, np.nan), (4, -1.0)):
        with pytest.raises(ValueError):
            step_window(*bad)


def test_equal_responses_read_zero():
    e = step(0.16)
    assert step_error_pct(e, e.copy(), 4, TAU) == pytest.approx(0.0, abs=1e-9)


def test_each_response_is_taken_from_its_cycle_before_the_step():
    # the transistor loop settled 20 ps off the model's point: the offset does not count
    e = step(0.16)
    assert step_error_pct(e + 20 * PS, e, 4, TAU) == pytest.approx(0.0, abs=1e-9)


def test_the_sign_of_the_pole_is_seen():
    # a = -0.84 (beta 1.84) against +0.84 (beta 0.16): the same |a|, so one-pole time constants
    # agree (the old figure read 0 %); the whole responses differ by about their own size
    em, et = step(0.16), step(1.84)
    pct = step_error_pct(et, em, 4, TAU)
    assert pct > 100
    d_m = em[4:23] - em[3]
    d_t = et[4:23] - et[3]
    want = 100 * np.sqrt(np.mean((d_t - d_m) ** 2)) / np.sqrt(np.mean(d_m ** 2))
    assert pct == pytest.approx(want, rel=1e-12)


def test_an_alternating_mode_reads_its_share_of_the_response():
    em = step(0.16)
    d_m = em[4:23] - em[3]
    rms_m = np.sqrt(np.mean(d_m ** 2))
    assert rms_m == pytest.approx(35.9 * PS, abs=0.2 * PS)    # the 150 ps step over 19 cycles
    alt = np.zeros_like(em)
    alt[4:] = (-1.0) ** np.arange(em.size - 4)
    # a mode a tenth of the response's rms reads 10 %
    assert step_error_pct(em + 0.1 * rms_m * alt, em, 4, TAU) == pytest.approx(10.0, rel=1e-9)
    # a mode of a tenth of the step (15 ps) reads 15 / 35.9 = 42 %; 5 and 10 ps read in
    # proportion (the one-pole comparison jumped from 20 % to 944 % there)
    assert step_error_pct(em + 15 * PS * alt, em, 4, TAU) == pytest.approx(41.8, abs=0.3)
    p5 = step_error_pct(em + 5 * PS * alt, em, 4, TAU)
    p10 = step_error_pct(em + 10 * PS * alt, em, 4, TAU)
    assert p10 == pytest.approx(2 * p5, rel=1e-9)
    assert p5 == pytest.approx(13.9, abs=0.2)


def test_a_factor_of_two_in_beta_and_the_step_own_cycle_are_seen():
    # beta twice or half the model's: the whole response reads 18.8 % and 11.7 %, both under the
    # row's 20 % (the step's own cycle, equal in both, holds most of the response's rms); the
    # settling part (cycles k + 2 on) reads 45.9 % and 37.1 %: the row's largest part misses
    em = step(0.16)
    up, down = step_error_parts(step(0.32), em, 4, TAU), step_error_parts(step(0.08), em, 4, TAU)
    assert up["whole"] == pytest.approx(18.8, abs=0.1)
    assert down["whole"] == pytest.approx(11.7, abs=0.1)
    assert up["settling"] == pytest.approx(45.9, abs=0.1)
    assert down["settling"] == pytest.approx(37.1, abs=0.1)
    for parts in (up, down):
        assert larger_step_error(*parts.values()) > 20
    # 30 % more gain reads 17.2 % in the settling: a figure that can pass
    assert step_error_parts(step(0.208), em, 4, TAU)["settling"] == pytest.approx(17.2, abs=0.1)
    # the step's own cycle 40 ps larger, the rest equal: 40 / sqrt(19) ps over 35.9 ps in the
    # whole response, nothing in the settling
    et = em.copy()
    et[4] += 40 * PS
    parts = step_error_parts(et, em, 4, TAU)
    assert parts["whole"] == pytest.approx(100 * 40 / np.sqrt(19) / 35.9, rel=0.01)
    assert parts["settling"] == pytest.approx(0.0, abs=1e-9)
    assert step_error_pct(et, em, 4, TAU) == parts["whole"]


def test_the_settling_part_starts_two_cycles_after_the_step():
    # a difference in cycle k + 1 (the echo) counts in the whole response only; one in k + 2
    # counts in both; the settling's rms is that of the model's cycles k + 2 .. k + M
    em = step(0.16)
    et = em.copy()
    et[5] += 10 * PS
    assert step_error_parts(et, em, 4, TAU)["settling"] == pytest.approx(0.0, abs=1e-9)
    et = em.copy()
    et[6] += 10 * PS
    d_m = em[6:23] - em[3]
    want = 100 * np.sqrt(10 ** 2 / 17) * PS / np.sqrt(np.mean(d_m ** 2))
    assert step_error_parts(et, em, 4, TAU)["settling"] == pytest.approx(want, rel=1e-9)


def test_a_factor_of_two_in_beta_misses_with_the_realignment_terms():
    # the model's recursion with rho 1.2, mu 0.03 (a ring of 0.9 ns/V at 1 GHz, C 3 pF, N 10):
    # the loop gain halved or doubled reads 35.4 % and 38.3 % in the settling part, 8.8 % and
    # 15.3 % in the whole response; rho 1.35 in place of 1.2 reads 108.5 % in the settling
    v = np.array([0.55, 0.6, 0.65])
    ring = m.MeasuredRing(v, 1.0 / (1e-9 + 0.9e-9 * (0.6 - v)))
    n, c = 10, 3e-12
    icp = 0.16 * c / (n * 0.9e-9)

    def resp(i, rho=1.2):
        r = np.full(40, T)
        r[8] += 150 * PS
        return m.step_response(ring, 0.6, n, i, r, c, rho=rho, mu=0.03, x0=5 * PS)

    tau = -1 / np.log(max(abs(m.loop_poles(0.16, 1.2, 0.03))))
    em = resp(icp)
    half, double = (step_error_parts(resp(k * icp), em, 8, tau) for k in (0.5, 2.0))
    assert half["settling"] == pytest.approx(35.4, abs=0.2)
    assert double["settling"] == pytest.approx(38.3, abs=0.2)
    assert half["whole"] == pytest.approx(8.8, abs=0.2)
    assert double["whole"] == pytest.approx(15.3, abs=0.2)
    assert step_error_parts(resp(icp, rho=1.35), em, 8, tau)["settling"] == pytest.approx(
        108.5, abs=0.5)


def test_only_the_window_counts():
    # a difference after the window (cycle 23 on) does not count; one in it (cycle 22) does
    em = step(0.16)
    et = em.copy()
    et[23:] += 50 * PS
    assert step_error_pct(et, em, 4, TAU) == pytest.approx(0.0, abs=1e-9)
    et[22] += 50 * PS
    assert step_error_pct(et, em, 4, TAU) > 10


def test_an_early_step_reads_as_a_late_one():
    em, et = step(0.16, -150 * PS), step(0.32, -150 * PS)
    assert step_error_pct(et, em, 4, TAU) == pytest.approx(
        step_error_pct(step(0.32), step(0.16), 4, TAU), rel=1e-9)


@pytest.mark.parametrize("bad", ["short", "nan_t", "nan_m", "length", "flat", "2d"])
def test_bad_step_inputs_fail(bad):
    em, et = step(0.16), step(0.32)
    k = 4
    if bad == "short":
        em, et = em[:22], et[:22]                 # the window needs index 22
    elif bad == "nan_t":
        et[10] = np.nan
    elif bad == "nan_m":
        em[0] = np.nan
    elif bad == "length":
        et = et[:-1]
    elif bad == "flat":
        em = np.zeros_like(em)
    elif bad == "2d":
        em, et = em.reshape(2, -1), et.reshape(2, -1)
    with pytest.raises(ValueError):
        step_error_pct(et, em, k, TAU)


def test_the_largest_of_the_four_parts():
    import itertools
    for order in itertools.permutations((12.0, 30.0, 7.5, 19.0)):
        assert larger_step_error(*order) == 30.0
    assert larger_step_error(12.0, 30.0) == 30.0
    assert larger_step_error(30.0, 12.0) == 30.0
    for bad in ((np.nan, 1.0), (1.0, np.inf), (-1.0, 2.0), (2.0, None), (5.0,), (),
                (1.0, 2.0, True), (1.0, 2.0, "3")):
        with pytest.raises(ValueError):
            larger_step_error(*bad)


def test_a_window_with_no_settling_part_fails():
    em = step(0.16)
    with pytest.raises(ValueError):
        step_error_parts(em, em, 4, 0.3)          # M = 1: cycles k and k + 1 only
    assert step_error_parts(em, em, 4, 0.7)["settling"] == pytest.approx(0.0, abs=1e-9)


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

