"""Known answers of the model's slow-noise inputs (ring flicker, charge on the loop capacitor)
and the jitter budget (ibrim.model), against a time-domain run of the model's recursion."""
import functools

import numpy as np
import pytest

from ibrim import model as m

approx = functools.partial(pytest.approx, abs=0)
N, B, F_REF = 10, 0.3, 100e6
F_OUT = N * F_REF


def _simulate(path, cycles=40000, sigma=1e-12, seed=3):
    """x at the output rate from a white input once a reference cycle: u_k adds to every
    period of cycle k ('period'), w_k steps the period offset after cycle k ('vctrl')."""
    rng = np.random.default_rng(seed)
    v = rng.normal(0.0, sigma, cycles)
    x = np.empty((cycles, N))
    d = 0.0
    j = np.arange(N)
    for k in range(cycles):
        if path == "period":
            x[k] = j * (d + v[k])
            d = (1 - B) * d - B * v[k]
        else:
            x[k] = j * d
            d = (1 - B) * d + v[k]
    return x.ravel()


def _psd(x, seg=2000):
    """Two-sided averaged periodogram (s^2/Hz) at the output rate."""
    n = x.size // seg
    xs = x[: n * seg].reshape(n, seg)
    win = np.hanning(seg)
    p = np.abs(np.fft.fft(xs * win, axis=1)) ** 2
    return np.fft.fftfreq(seg, 1 / F_OUT), p.mean(axis=0) / (F_OUT * np.sum(win ** 2))


@pytest.mark.parametrize("path", ["period", "vctrl"])
def test_cycle_noise_psd_against_the_recursion(path):
    f, p = _psd(_simulate(path))
    for lo in (2e6, 8e6, 30e6):
        sel = (f > lo) & (f < 1.5 * lo)
        ratio = np.median(p[sel] / m.cycle_noise_psd(f[sel], N, B, 1e-24, path))
        assert ratio == approx(1.0, abs=0.12)


def test_the_loop_removes_a_constant_period_error_and_holds_a_charge_step():
    f = np.array([1.0, 10.0])                 # Hz: far below the loop's bandwidth
    s_u = m.cycle_noise_psd(f, N, B, 1e-24, "period")
    assert np.all(s_u < 1e-24 * 1e-12)
    # a white w at f -> 0: x_j = j w / beta, |R(0)|^2 = (N (N - 1) / 2)^2
    s_w = m.cycle_noise_psd(f, N, B, 1e-24, "vctrl")
    known = 1e-24 / (N * F_OUT) * (N * (N - 1) / 2 / B) ** 2
    assert s_w == approx(known, rel=1e-6)
    # twice beta: a quarter of it
    assert m.cycle_noise_psd(f, N, 2 * B, 1e-24, "vctrl") == approx(known / 4, rel=1e-5)


def test_flicker_and_vctrl_inputs():
    f = np.geomspace(1e6, 50e6, 5)
    a = m.ring_flicker_psd(f, N, B, 1e-28)
    assert a == approx(m.cycle_noise_psd(f, N, B, F_REF * 1e-28 / f, "period"), rel=1e-12)
    b = m.vctrl_noise_psd(f, N, B, 2e-15, 1e-30)
    assert b == approx(m.cycle_noise_psd(f, N, B, 4e-30 + F_REF * 1e-30 / f, "vctrl"), rel=1e-12)
    for bad in (lambda: m.ring_flicker_psd(f, N, B, -1.0), lambda: m.vctrl_noise_psd(f, N, B, -1e-15),
                lambda: m.cycle_noise_psd(f, N, B, 1e-24, "ring"),
                lambda: m.cycle_noise_psd(f, N, 2.5, 1e-24, "period"),
                lambda: m.ring_flicker_psd(np.array([0.0, 1e6]), N, B, 1e-28)):
        with pytest.raises(ValueError):
            bad()


def test_rj_budget_parts_add_in_power():
    r = m.rj_budget(N, B, 0.1e-12, 1e-28, 5e-15, 0.0)
    parts = [r["ring_white"], r["ring_flicker"], r["vctrl"]]
    assert all(p > 0 for p in parts)
    assert r["total"] == approx(float(np.sqrt(np.sum(np.square(parts)))), rel=1e-3)
    assert r["ring_white"] == approx(m.ring_rj(N, B, 0.1e-12), rel=1e-6)
    r2 = m.rj_budget(N, B, 0.2e-12, 4e-28, 10e-15, 0.0)
    for k in ("ring_white", "ring_flicker", "vctrl"):
        assert r2[k] == approx(2 * r[k], rel=1e-6)


# --- the noise with the realignment terms (rho, mu)

def _impulse_response(n, b, rho, mu, inject, cycles=3000):
    """Every output edge's error after one input, in time order (an independent time-domain
    run of the edge recursion): ``inject`` is 'stage i' (one period of cycle 0, i = 1 .. N),
    'period' (every period of cycle 0) or 'vctrl' (a step of the period offset after cycle 0).
    Per cycle k: replaced edge a_k = (1 - rho) O_k, memory m_k = -mu O_k, period offset
    d_k = d_(k-1) - (beta / N) O_k (+ the step), free edges a_k + m_k + j d_k, next own edge
    O_(k+1) = a_k + m_k + N d_k (+ the input's direct part in cycle 0)."""
    kind, *arg = inject.split()
    j = np.arange(n)
    # cycle 0: the direct part alone (the state before it is zero)
    if kind == "stage":
        direct = (j >= int(arg[0])).astype(float)
        o, d = 1.0, 0.0
    elif kind == "period":
        direct = j.astype(float)
        o, d = float(n), 0.0
    else:
        direct = np.zeros(n)
        o, d = 0.0, 1.0
    out = [direct]
    for _ in range(cycles):
        a = (1 - rho) * o
        mem = -mu * o
        d = d - (b / n) * o
        out.append(np.concatenate(([a], a + mem + np.arange(1, n) * d)))
        o = a + mem + n * d
    return np.concatenate(out)


def _impulse_energy(n, b, rho, mu, inject):
    return float(np.sum(_impulse_response(n, b, rho, mu, inject) ** 2))


@pytest.mark.parametrize("rho, mu", [(1.3, 0.0), (1.17, -0.02), (0.85, 0.05)])
def test_noise_with_the_realignment_terms_at_single_frequencies(rho, mu):
    """The spectra at single frequencies against the DFT of the time-domain responses."""
    n, b, sig = 8, 0.25, 1e-13
    f_out = n * F_REF
    f = np.array([0.7e6, 3.1e6, 11.3e6, 37e6])
    t = np.arange(n * 3001)
    ph = np.exp(-2j * np.pi * np.outer(f, t) / f_out)
    want = sum(np.abs(ph @ _impulse_response(n, b, rho, mu, f"stage {i}")) ** 2
               for i in range(1, n + 1)) * m.RING_STAGES * sig ** 2 / (n * f_out)
    got = m.ring_jitter_psd(f, n, b, sig, rho=rho, mu=mu)
    assert got == approx(want, rel=1e-6)
    for path in ("period", "vctrl"):
        want = np.abs(ph @ _impulse_response(n, b, rho, mu, path)) ** 2 * 1e-24 / (n * f_out)
        assert m.cycle_noise_psd(f, n, b, 1e-24, path, rho=rho, mu=mu) == approx(want, rel=1e-6)


@pytest.mark.parametrize("rho, mu", [(1.0, 0.0), (1.3, 0.0), (1.17, -0.02), (0.85, 0.05)])
def test_noise_with_the_realignment_terms_parseval(rho, mu):
    """The spectrum's integral over the output's Nyquist band is the mean variance over the
    cycle's N edges: (1 / N) sum of each input's impulse energy, times its variance."""
    n, b = 8, 0.25
    f = np.linspace(-F_OUT * 8 / N / 2, F_OUT * 8 / N / 2, 400001)
    f_out = n * F_REF
    sig = 1e-13
    s = m.ring_jitter_psd(f, n, b, sig, rho=rho, mu=mu)
    known = m.RING_STAGES * sig ** 2 * sum(
        _impulse_energy(n, b, rho, mu, f"stage {i}") for i in range(1, n + 1)) / n
    assert np.trapezoid(s, f) == approx(known, rel=2e-3)
    for path in ("period", "vctrl"):
        s = m.cycle_noise_psd(f, n, b, 1e-24, path, rho=rho, mu=mu)
        # a white input once a cycle: density sigma^2 a cycle, f_ref of band a cycle
        known = 1e-24 * _impulse_energy(n, b, rho, mu, path) / n * (F_REF / f_out) * f_out / F_REF
        assert np.trapezoid(s, f) == approx(known, rel=2e-3)


def test_the_realignment_terms_move_the_jitter():
    n, b, sig = 10, 0.2, 0.1e-12
    clean = m.rj_budget(n, b, sig, 0.0, 0.0)["total"]
    over = m.rj_budget(n, b, sig, 0.0, 0.0, rho=1.35, mu=0.015)["total"]
    under = m.rj_budget(n, b, sig, 0.0, 0.0, rho=0.8)["total"]
    # rho = 1, mu = 0 is the budget before the terms, exactly
    assert m.rj_budget(n, b, sig, 0.0, 0.0, rho=1.0, mu=0.0)["total"] == clean
    # an over-correcting replacement carries part of the ring's error past the reference edge
    assert over > clean and under != approx(clean, rel=1e-3)
    with pytest.raises(ValueError):
        m.rj_budget(n, b, sig, 0.0, 0.0, rho=2.5)


def _loop_closed_form(f, n, b, f_ref=F_REF):
    """The loop term of ring_jitter_psd with a clean replacement (rho = 1, mu = 0), from the
    module docstring's H_d: -(beta / N) R(w) / (W - (1 - beta)), R(w) = sum_{j=1..N-1} j e^{-j w j},
    w = 2 pi f / f_out, W = e^{j w N}."""
    w = 2 * np.pi * np.asarray(f) / (n * f_ref)
    j = np.arange(1, n)
    r = np.exp(-1j * np.outer(w, j)) @ j
    return -(b / n) * r / (np.exp(1j * w * n) - (1 - b))


@pytest.mark.parametrize("n", [6, 8, 10])
@pytest.mark.parametrize("b", [0.05, 0.3, 1.0, 1.7])
def test_ring_jitter_psd_loop_term_known_answers(n, b):
    sigma = 40e-15
    f_out = n * F_REF
    st2 = m.RING_STAGES * sigma ** 2
    # f -> 0: the direct part of edge j from period i is 1 for j >= i (N - i edges), the loop's
    # -(N - 1) / 2 for every edge whatever beta (R(0) = N (N - 1) / 2, H_d(1) = -1 / N), so
    # S_x(0) = sigma_T^2 / (N f_out) sum_k (k - (N - 1) / 2)^2 = sigma_T^2 (N^2 - 1) / (12 f_out);
    # a loop term twice as large reads 2 (2N - 1) / (N + 1) times that, of the other sign or
    # none more still
    s0 = m.ring_jitter_psd(np.array([1.0]), n, b, sigma)[0]
    assert s0 == pytest.approx(st2 * (n * n - 1) / (12 * f_out), rel=0.01)
    # the loop term itself at mid frequencies, and the whole spectrum from it
    f = np.array([0.3e6, 2e6, 13e6, 49e6])
    loop = _loop_closed_form(f, n, b)
    np.testing.assert_allclose(m._noise_loop_part(f, n, b, 1.0, 0.0, 1.0, 0.0, F_REF), loop,
                               rtol=0.01)
    w = 2 * np.pi * f / f_out
    total = sum(np.abs(np.exp(-1j * np.outer(w, np.arange(i, n))).sum(axis=1) + loop) ** 2
                for i in range(1, n + 1))
    np.testing.assert_allclose(m.ring_jitter_psd(f, n, b, sigma), st2 * total / (n * f_out),
                               rtol=0.01)


def test_ring_jitter_psd_open_loop_limit():
    # beta -> 0: the loop term vanishes and the spectrum is the accumulation alone
    n, sigma = 8, 40e-15
    f = np.array([2e6, 13e6, 49e6])
    w = 2 * np.pi * f / (n * F_REF)
    direct = sum(np.abs(np.exp(-1j * np.outer(w, np.arange(i, n))).sum(axis=1)) ** 2
                 for i in range(1, n + 1))
    np.testing.assert_allclose(m.ring_jitter_psd(f, n, 1e-9, sigma),
                               m.RING_STAGES * sigma ** 2 * direct / (n * n * F_REF), rtol=1e-6)
