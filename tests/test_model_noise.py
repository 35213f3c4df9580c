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
