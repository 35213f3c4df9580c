"""Known answers of the model's realignment terms (ibrim.model: realign_run, step_response with
rho, mu and x0, the loop's and the output's transfers, the wake) and of the model bench's
reading of the capture runs (_realign)."""
import functools
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from ibrim import model as m

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
T = m.T_REF
approx = functools.partial(pytest.approx, abs=0)


def linear_ring(n=10, k_t=0.9e-9, v0=0.6):
    """A ring whose frequency is linear in VCTRL, N x f_ref at v0, with K_T = -dT/dVCTRL = k_t
    there."""
    f0 = n * m.F_REF
    slope = k_t * f0 ** 2
    return m.MeasuredRing([v0 - 0.1, v0 + 0.1], [f0 - 0.1 * slope, f0 + 0.1 * slope])


def icp_for(b, n, k_t=0.9e-9, c=3e-12):
    return b * c / (n * k_t)


def old_step_response(ring, v0, n, icp, intervals, c):
    """The model's recursion before the realignment terms (kept here as the reference)."""
    v, out = v0, []
    for rk in intervals:
        e = rk - n / ring.f(v)
        out.append(e)
        v = v - (icp / c) * e
    return np.array(out)


# --- rho = 1, mu = 0 is the model before

@pytest.mark.parametrize("start_err", [0.0, 40 * PS])
def test_rho_one_mu_zero_is_the_old_recursion(start_err):
    ring, n, c = linear_ring(), 10, 3e-12
    icp = icp_for(0.3, n)
    v0 = 0.6 + start_err / (n * 0.9e-9)
    rng = np.random.default_rng(3)
    r = T + rng.normal(0, 20 * PS, 300)
    new = m.step_response(ring, v0, n, icp, r, c)
    old = old_step_response(ring, v0, n, icp, r, c)
    assert np.max(np.abs(new - old)) < 1e-18
    assert np.max(np.abs(old)) > 10 * PS                 # the comparison is not of zeros
    run = m.realign_run(ring, v0, n, icp, r, c)
    assert np.array_equal(run["x"], run["e"])            # x = e with a clean replacement
    assert not run["lost"].any()


def test_h_ref_general_form_reduces_to_the_one_pole():
    f = m.transfer_grid(points=501)
    one = m.h_ref(f, 0.3)
    # rho + mu = 1 gives a = 0 again, through the general branch
    gen = m.h_ref(f, 0.3, rho=1.3, mu=-0.3)
    assert np.max(np.abs(gen - one)) < 1e-12
    # a != 0 changes it
    assert np.max(np.abs(m.h_ref(f, 0.3, rho=1.2, mu=0.0) - one)) > 0.05


# --- the step with over-correction

def test_step_with_over_correction_known_answers():
    ring, n, c = linear_ring(), 10, 3e-12
    b = 0.16
    icp = icp_for(b, n)
    rho, mu, x0 = 1.22, -0.1, 4 * PS
    a = 1 - rho - mu
    d = 150 * PS
    r = np.full(80, T)
    r[5] += d
    e = m.step_response(ring, 0.6, n, icp, r, c, rho=rho, mu=mu, x0=x0)
    # from a settled loop: the offset at the pump's zero (0), so e = rho (0 - x0) before the step
    assert e[4] == approx(-rho * x0, rel=1e-4)
    de = e - e[4]
    assert de[5] == approx(rho * d, rel=0.01)             # the step's cycle: rho x the step
    assert de[6] == approx(rho * (a - b) * d, rel=0.03)   # the echo: (a - beta) rho Delta
    # a factor 2 in rho, or the echo's sign, would be far off
    assert abs(de[6] - rho * (a + b) * d) > 10 * PS
    # it settles back to its value before the step (the restart keeps no phase)
    assert abs(de[-1]) < 0.5 * PS
    # the poles of the linear loop: roots of z^2 - (1 + a - beta) z + a
    p = sorted(m.loop_poles(b, rho, mu).real)
    assert np.prod(p) == approx(a, rel=1e-9)
    assert sum(p) == approx(1 + a - b, rel=1e-9)


def test_loop_poles_and_stability():
    # a = 0.2, beta = 0.3: z^2 - 0.9 z + 0.2 = (z - 0.5)(z - 0.4)
    p = sorted(m.loop_poles(0.3, rho=0.8, mu=0.0).real)
    assert p == [approx(0.4, rel=1e-9), approx(0.5, rel=1e-9)]
    m.check_loop(1.9)
    with pytest.raises(ValueError):
        m.check_loop(2.1)
    # a = -0.5 (rho + mu = 1.5): D(-1) = 2 + 2a - beta > 0 needs beta < 1
    m.check_loop(0.9, rho=1.5, mu=0.0)
    with pytest.raises(ValueError):
        m.check_loop(1.1, rho=1.5, mu=0.0)
    for rho, mu in ((1.0, 1.0), (0.5, -0.6), (float("nan"), 0.0), (-1.0, 1.5)):
        with pytest.raises(ValueError):
            m.check_loop(0.2, rho=rho, mu=mu)


# --- the output's jitter transfer: closed form against the recursion

def fitted_transfer(n, b, rho, mu, f, cycles=3000, skip=200, amp=0.5 * PS):
    """Run realign_run under a sinusoidal phase modulation of the reference at f and fit the
    component at f of all N edges' time errors by least squares (with a constant); return it
    over the reference's own complex amplitude."""
    ring, c = linear_ring(n), 3e-12
    icp = icp_for(b, n)
    k = np.arange(-1, cycles)
    t_k = (k + 1) * T                                    # the reference edges' ideal times
    phi = amp * np.sin(2 * np.pi * f * t_k + 0.3)
    r = T + np.diff(phi)
    run = m.realign_run(ring, 0.6, n, icp, r, c, rho=rho, mu=mu)
    j = np.arange(n)
    t_ideal = t_k[1:, None] + j[None, :] * T / n
    q = run["edges"] - (t_ideal - phi[0])                # R_k = t_k + phi_k - phi_(-1)
    t = t_ideal[skip:].ravel()
    y = q[skip:].ravel()
    w = 2 * np.pi * f * t
    A = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    (cc, cs, _), *_ = np.linalg.lstsq(A, y, rcond=None)
    # phi(t) = amp sin(w + 0.3) = Re(amp e^{j(0.3 - pi/2)} e^{jw}); q = Re((cc - j cs) e^{jw})
    return (cc - 1j * cs) / (amp * np.exp(1j * (0.3 - np.pi / 2)))


CASES = [(6, 0.2, 1.0, 0.0), (10, 0.342, 1.0, 0.0), (6, 0.5, 1.2, -0.1), (10, 0.2, 1.25, -0.26)]
FREQS = [1.3e6, 6.1e6, 12.7e6, 27.3e6, 44.9e6]


@pytest.mark.parametrize("n,b,rho,mu", CASES)
def test_output_transfer_closed_form_against_the_recursion(n, b, rho, mu):
    for f in FREQS:
        td = fitted_transfer(n, b, rho, mu, f)
        cf = complex(m.h_out(np.array([f]), n, b, rho, mu)[0])
        assert abs(td - cf) <= 0.02 * abs(cf), (f, td, cf)


def test_output_transfer_test_catches_a_factor_two_and_a_sign():
    n, b, rho, mu, f = 10, 0.2, 1.25, -0.26, 6.1e6
    td = fitted_transfer(n, b, rho, mu, f)
    for wrong in (m.h_out(np.array([f]), n, 2 * b, rho, mu)[0],
                  m.h_out(np.array([f]), n, b, rho, -mu)[0],
                  m.h_out(np.array([f]), n, b, 2 * rho - 1, mu)[0]):
        assert abs(td - wrong) > 0.02 * abs(wrong)


def test_output_peaking_known_points():
    # at f -> 0 the output follows the reference: H_out(0) = 1
    assert abs(m.h_out(np.array([0.0]), 8, 0.3)[0]) == approx(1.0, rel=1e-12)
    # rho = 1, mu = 0: beta = 0.342 (6.76 MHz of H_ref), N = 8 peaks above 1 dB; H_ref does not
    assert m.bw_closed_form(0.342) == approx(6.76e6, rel=2e-3)
    pk, f_pk = m.output_peaking_db(8, 0.342)
    assert 1.0 < pk < 1.1
    assert 10e6 < f_pk < 16e6
    f = m.transfer_grid()
    assert m.peaking_db(f, m.h_ref(f, 0.342)) == approx(0.0, abs=1e-9)
    # it grows with beta, and an over-correction without memory adds to it
    assert m.output_peaking_db(8, 0.1)[0] < m.output_peaking_db(8, 0.2)[0] < pk
    assert m.output_peaking_db(8, 0.342, rho=1.2)[0] > pk + 0.5
    with pytest.raises(ValueError):
        m.h_out(np.array([1e6]), 1, 0.2)


# --- the capture range

def test_a_lost_cycle_keeps_the_rings_phase():
    ring, n, c = linear_ring(), 10, 3e-12
    b = 0.2
    icp = icp_for(b, n)
    x0 = 2 * PS
    common = dict(start="parked", startup_excess=60 * PS, rho=1.0, mu=0.0, x0=x0)
    lost = m.realign_run(ring, 0.6, n, icp, np.full(30, T), c, capture=(-30 * PS, 200 * PS),
                         **common)
    kept = m.realign_run(ring, 0.6, n, icp, np.full(30, T), c, **common)
    x_first = x0 - 60 * PS                               # the start as a replacement at y = 0
    assert lost["x"][0] == approx(x_first, rel=1e-6)
    assert lost["lost"][0] and lost["lost"][1]
    assert lost["e"][0] == approx(x_first - x0, rel=1e-9)
    # lost: the offset carries, less the pump's correction: x_1 - x0 = (x_0 - x0) - beta x_0
    assert lost["x"][1] - x0 == approx((x_first - x0) - b * x_first, rel=0.02)
    # realigned: the restart removes it, x_1 - x0 = -beta x_0
    assert kept["x"][1] - x0 == approx(-b * x_first, rel=0.02)
    assert not kept["lost"].any()
    # the pull-in: later cycles come back into the range and are realigned
    assert not lost["lost"][-10:].any()


# --- the wake

def test_wake_with_nothing_added_is_the_simple_relock():
    ring, n, c = linear_ring(), 10, 3e-12
    b = 0.25
    icp = icp_for(b, n)
    e0, t_simple, fe, e1 = m.relock(n, 0.9e-9, b, 100.0, 100e-6)
    w = m.relock_wake(ring, 0.6, n, icp, c, rate=100.0, standby=100e-6)
    assert w["relock_s"] == approx(t_simple)
    assert w["first_x"] == approx(e0, rel=0.05)          # f linear in v, not T: a few %
    assert w["dv_share"] == 0.0
    assert w["phase_err_at"] < 1e-15 and w["freq_err_at"] < 1e-9


def period_ring(n=10, k_t=0.5e-9, v0=0.6):
    """A ring whose period is linear in VCTRL, T = T_ref / N - k_t (v - v0): the clean loop's
    offsets are then exactly geometric."""
    return types.SimpleNamespace(f=lambda v: 1.0 / (m.T_REF / n - k_t * (v - v0)))


def test_wake_relock_set_by_the_phase_or_by_the_frequency():
    # rho = 1, mu = 0, x0 = x_os = 0, a parked start: x_k = e_k = g_k = (1 - beta)^k g_0, the
    # frequency error |g / (T_ref - g)|. g_0 = N K dv = 200 ps, beta = 0.5: 200, 100, 50, 25 ps;
    # the phase (30 ps) holds from k = 3, the frequency (1 %: g <= 99 ps) from k = 2
    n, k_t, c = 10, 0.5e-9, 3e-12
    icp = 0.5 * c / (n * k_t)
    ring = period_ring(n, k_t)
    dv = 200 * PS / (n * k_t)
    w = m.relock_wake(ring, 0.6 + dv, n, icp, c, cycles=200)
    np.testing.assert_allclose(w["run"]["e"][:6], 200 * PS * 0.5 ** np.arange(6), rtol=1e-9)
    assert w["relock_s"] == approx(3 * T, rel=1e-12)
    # a frequency tolerance of 0.1 % (g <= ~10 ps): from k = 5 (6.25 ps; k = 4, 12.5 ps, fails)
    w = m.relock_wake(ring, 0.6 + dv, n, icp, c, cycles=200, freq_tol=1e-3)
    assert w["relock_s"] == approx(5 * T, rel=1e-12)
    # the prep's cycles come first in either
    w = m.relock_wake(ring, 0.6 + dv, n, icp, c, cycles=200, freq_tol=1e-3, prep=25)
    assert w["relock_s"] == approx(30 * T, rel=1e-12)


def test_wake_relock_set_by_the_frequency_with_a_small_realignment_factor():
    # rho = 0.25, mu = 0.75 (a = 1 - rho - mu = 0), x0 = x_os = 0, parked: the module
    # docstring's x_k = a x_(k-1) + g_k = g_k, g_(k+1) = (1 - beta) g_k, and the output's error
    # e_k = rho g_k, a quarter of the ring's. g_0 = 300 ps, beta = 0.3: g = 300, 210, 147, 102.9,
    # 72.0 ps; e = 75, 52.5, 36.8, 25.7 ps holds 30 ps from k = 3, the frequency (1 %: g <= 99 ps)
    # only from k = 4: the frequency sets the relock, at the default tolerances
    n, k_t, c, b = 10, 0.5e-9, 3e-12, 0.3
    icp = b * c / (n * k_t)
    g0 = 300 * PS
    w = m.relock_wake(period_ring(n, k_t), 0.6 + g0 / (n * k_t), n, icp, c, rho=0.25, mu=0.75,
                      cycles=200)
    g = g0 * 0.7 ** np.arange(6)
    np.testing.assert_allclose(w["run"]["e"][:6], 0.25 * g, rtol=1e-9)
    np.testing.assert_allclose(w["run"]["g"][:6], g, rtol=1e-9)
    assert w["relock_s"] == approx(4 * T, rel=1e-12)
    # with the frequency's tolerance eased to 1.1 %, the phase sets it: k = 3
    w = m.relock_wake(period_ring(n, k_t), 0.6 + g0 / (n * k_t), n, icp, c, rho=0.25, mu=0.75,
                      cycles=200, freq_tol=0.011)
    assert w["relock_s"] == approx(3 * T, rel=1e-12)


def test_wake_charge_share_startup_and_a_row_that_fails():
    ring, n, c = linear_ring(), 10, 3e-12
    icp = icp_for(0.2, n)
    # CP (0.1 pF) at 1.0 V, VCTRL's side at 0.6 V: 0.1 / 3 x 0.4 V = 13.33 mV onto VCTRL
    w = m.relock_wake(ring, 0.6, n, icp, c, c_cp=0.1e-12, v_cp=1.0)
    assert w["dv_share"] == approx(0.4 / 30, rel=1e-9)
    assert w["v_wake"] == approx(0.6 + 0.4 / 30, rel=1e-9)
    # a higher VCTRL runs the ring fast: the reference comes later, x > 0
    assert w["first_x"] > 50 * PS
    # the start-up's long first periods move the first offset early by their excess
    w2 = m.relock_wake(ring, 0.6, n, icp, c, c_cp=0.1e-12, v_cp=1.0, startup_excess=48 * PS)
    assert w2["first_x"] == approx(w["first_x"] - 48 * PS, rel=1e-6)
    # a zero offset that leaves the settled error at rho (x_os - x0) = 40 ps: not relocked, and
    # the phase 1 us after the wake over 30 ps (the row can fail)
    w3 = m.relock_wake(ring, 0.6, n, icp, c, rho=1.0, x0=-40 * PS, cycles=300)
    assert w3["relock_s"] is None
    assert w3["phase_err_at"] == approx(40 * PS, rel=0.01)
    # lost cycles: while the cycles are lost the loop is the pump on one capacitor alone, which
    # does not damp (x_(k+1) = x_k + g_(k+1), g_(k+1) = g_k - beta x_k): here it swings through
    # the range and out again, and does not relock in the run
    w4 = m.relock_wake(ring, 0.6, n, icp, c, c_cp=0.1e-12, v_cp=1.0,
                       capture=(-30 * PS, 0.5 * w["first_x"]))
    assert w["relock_s"] is not None and w["lost"] == 0
    assert w4["lost"] >= 100 and w4["relock_s"] is None
    assert w4["phase_err_at"] > 30 * PS
    for bad in (dict(c_cp=0.1e-12), dict(standby=-1.0), dict(rate=float("nan")),
                dict(at=50e-6, cycles=200)):
        with pytest.raises(ValueError):
            m.relock_wake(ring, 0.6, n, icp, c, **bad)


def test_a_wake_beyond_the_last_measured_point_loses_its_cycle():
    ring, n, c = linear_ring(), 10, 3e-12
    icp = icp_for(0.2, n)
    w = m.relock_wake(ring, 0.6, n, icp, c, c_cp=0.1e-12, v_cp=1.0)
    assert w["first_x"] > 50 * PS
    # the sweep's late side ends at half the wake's first offset
    runs = dict(GOOD, realign_factor=1.0, memory_slope=0.0, zero_offset_s=0.0,
                capture_late_s=0.5 * w["first_x"], held_late_s=0.5 * w["first_x"],
                **curve_keys(1.0, 0.0, 0.0, -33e-12, 0.5 * w["first_x"], pattern=0.0))
    full = m.Realign.from_runs(dict(runs, late_full=True, stall_late=False))
    cut = m.Realign.from_runs(dict(runs, late_full=False, stall_late=True))
    kw = dict(c_cp=0.1e-12, v_cp=1.0)
    # the curve is not extrapolated: with every late point captured (no stall) or with a stall
    # after the last, the first cycle lies beyond the outermost point and is lost, the same way
    assert full.capture() == cut.capture() == (-33e-12, 0.5 * w["first_x"])
    for ra in (full, cut):
        w_cut = m.relock_wake(ring, 0.6, n, icp, c, capture=ra.capture(), **kw)
        assert w_cut["run"]["lost"][0] and w_cut["lost"] >= 1
        assert w_cut["relock_s"] is None or w_cut["relock_s"] > w["relock_s"]
    for bad in ((math.inf, 1.0), (-1.0, -math.inf), (0.0, float("nan")), (1.0, -1.0)):
        with pytest.raises(ValueError):
            m.realign_run(ring, 0.6, n, icp, np.full(5, T), c, capture=bad)


# --- the capture runs' dict

def curve_keys(rho, mu, x0, lo, hi, pattern=4e-12, points=7):
    """The curve's keys of a capture runs' dict whose points lie on the straight lines
    e = rho (x - x0) and m = mu (x - x0) + pattern, from lo to hi."""
    x = np.linspace(lo, hi, points)
    return {"curve_x_s": x, "curve_e_s": rho * (x - x0), "curve_mx_s": x,
            "curve_m_s": mu * (x - x0) + pattern}


GOOD = {"capture_early_s": -33e-12, "capture_late_s": 189e-12, "realign_factor": 1.22,
        "realign_memory_s": 9e-12, "memory_slope": -0.1, "zero_offset_s": 3e-12,
        "t_free_s": 1000e-12, "early_full": False, "late_full": False,
        "startup_periods_s": [1037e-12, 1011e-12, 1000e-12, 1000e-12, 1000e-12, 1000e-12],
        "held_early_s": -33e-12, "held_late_s": 189e-12, "stall_early": True, "stall_late": True,
        **curve_keys(1.22, -0.1, 3e-12, -33e-12, 189e-12)}


def test_realign_from_runs():
    ra = m.Realign.from_runs(GOOD)
    assert (ra.rho, ra.mu, ra.x0) == (1.22, -0.1, 3e-12)
    # the capture runs keep the memory's sign; the model holds its size
    assert m.Realign.from_runs(dict(GOOD, realign_memory_s=-9e-12)).memory == 9e-12
    assert ra.capture() == (-33e-12, 189e-12)
    kw = ra.keywords()
    assert {k: kw[k] for k in ("rho", "mu", "x0")} == {"rho": 1.22, "mu": -0.1, "x0": 3e-12}
    assert isinstance(kw["curve"], m.RealignCurve)
    assert ra.startup_excess(10) == approx(48e-12, rel=1e-9)
    assert ra.startup_excess(6) == approx(48e-12, rel=1e-9)
    short = dict(GOOD, startup_periods_s=[1037e-12, 1011e-12])
    assert m.Realign.from_runs(short).startup_excess(10) == approx(48e-12, rel=1e-9)
    # a side with no stall ends at its outermost measured point too (the curve is not
    # extrapolated); a side where one came keeps its outermost whole point
    assert m.Realign.from_runs(dict(GOOD, stall_late=False)).capture() == (-33e-12, 189e-12)
    assert m.Realign.from_runs(dict(GOOD, stall_early=False)).capture() == (-33e-12, 189e-12)
    # the range is never wider than the curve's points
    narrow = dict(GOOD, **curve_keys(1.22, -0.1, 3e-12, -20e-12, 150e-12))
    assert m.Realign.from_runs(narrow).capture() == (-20e-12, 150e-12)
    # held points beyond the early limit: the limit is the outermost of them
    held = dict(GOOD, held_early_s=-80e-12, **curve_keys(1.22, -0.1, 3e-12, -80e-12, 189e-12))
    assert m.Realign.from_runs(held).capture() == (-80e-12, 189e-12)
    assert m.Realign.from_runs(held).capture_early == -33e-12


@pytest.mark.parametrize("change", [
    {"realign_factor": None}, {"memory_slope": float("nan")}, {"startup_periods_s": []},
    {"startup_periods_s": [1e-9, -1e-9]}, {"capture_early_s": 10e-12},
    {"capture_late_s": -50e-12}, {"realign_factor": 2.5}, {"t_free_s": 0.0},
    {"realign_memory_s": float("inf")}, {"late_full": 1}, {"early_full": "yes"}, "missing",
    "missing_flag", {"stall_early": 0}, {"held_early_s": float("nan")},
    {"held_early_s": -20e-12}, {"held_late_s": 100e-12}])
def test_realign_garbled_runs_fail(change):
    d = dict(GOOD)
    if change == "missing":
        del d["zero_offset_s"]
    elif change == "missing_flag":
        del d["late_full"]
    else:
        d.update(change)
    with pytest.raises(ValueError):
        m.Realign.from_runs(d)
    with pytest.raises(ValueError):
        m.Realign.from_runs([GOOD])


# --- the model bench's reading of the capture runs (_realign)

def _model_bench():
    for p in (ROOT, ROOT / "benches"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    import model_bench
    return model_bench


def test_realign_fails_without_the_capture_runs(monkeypatch):
    mb = _model_bench()
    monkeypatch.setitem(sys.modules, "capture_bench", types.ModuleType("capture_bench"))
    with pytest.raises(mb.BenchError, match="realign_runs"):
        mb._realign(None, 3, 0.7, 0.9e-9)


def test_realign_passes_the_runs_through_and_checks_them(monkeypatch):
    mb = _model_bench()
    mod = types.ModuleType("capture_bench")
    mod.BenchError = type("OtherBenchError", (Exception,), {})
    seen = []

    def runs(sp, band, v_lock, k_t, code=None, period=None, plan=None, kt_seeks=None):
        seen.append((sp, band, v_lock, k_t, code, period, plan, kt_seeks))
        return dict(GOOD)
    mod.realign_runs = runs
    monkeypatch.setitem(sys.modules, "capture_bench", mod)
    ra = mb._realign("sp", 3, 0.7, 0.9e-9)
    assert seen == [("sp", 3, 0.7, 0.9e-9, None, pytest.approx(1e-9), "full", False)]
    assert ra.rho == 1.22
    # the pump code, the ratio's lock period and the plan reach the runs (N = 8: 1.25 ns)
    mb._realign("sp", 3, 0.7, 0.9e-9, 2, 8, plan="narrow")
    assert seen[-1] == ("sp", 3, 0.7, 0.9e-9, 2, pytest.approx(1.25e-9), "narrow", False)
    # the seeks for the loaded K_T only where asked for
    mb._realign("sp", 3, 0.7, 0.9e-9, kt_seeks=True)
    assert seen[-1][-1] is True
    # a caller's points reach the runs; without them the runs are called as the model bench
    # calls them (no points keyword)
    got = []
    mod.realign_runs = lambda sp, band, v, k, **kw: got.append(kw) or dict(GOOD)
    mb._realign("sp", 3, 0.7, 0.9e-9, 2, 10, points=[-150e-12, 150e-12])
    mb._realign("sp", 3, 0.7, 0.9e-9, 2, 10)
    assert got[0]["points"] == [-150e-12, 150e-12] and "points" not in got[1]
    mod.realign_runs = lambda sp, band, v, k, **kw: dict(GOOD, realign_factor=float("nan"))
    with pytest.raises(mb.BenchError):
        mb._realign("sp", 3, 0.7, 0.9e-9)

    def broken(sp, band, v, k, **kw):
        raise mod.BenchError("seek: no edge")
    mod.realign_runs = broken
    with pytest.raises(mb.BenchError, match="seek"):
        mb._realign("sp", 3, 0.7, 0.9e-9)


# --- the measured curve (RealignCurve)

def test_a_straight_curve_is_the_straight_recursion():
    ring, n, c = linear_ring(), 10, 3e-12
    icp = icp_for(0.2, n)
    rho, mu, x0 = 1.22, -0.05, 3 * PS
    k = curve_keys(rho, mu, x0, -200 * PS, 300 * PS, pattern=4 * PS)
    cv = m.RealignCurve(k["curve_x_s"], k["curve_e_s"], k["curve_mx_s"], k["curve_m_s"], x0,
                        rho, mu)
    r = np.full(40, T)
    r[5] += 150 * PS
    r[20] -= 150 * PS
    a = m.step_response(ring, 0.6, n, icp, r, c, rho, mu, x0)
    b = m.step_response(ring, 0.6, n, icp, r, c, rho, mu, x0, curve=cv)
    assert np.max(np.abs(a - b)) < 1e-18
    # the pattern (the part at x0) does not enter: e(x0) = m(x0) = 0
    assert cv.e(x0) == approx(0.0) and abs(cv.m(x0)) < 1e-24


def test_the_curve_sets_the_large_offsets_and_rho_the_small():
    ring, n, c = linear_ring(), 10, 3e-12
    icp = icp_for(0.2, n)
    rho, mu, x0 = 1.2, 0.0, 0.0
    # the displacement follows rho within +-100 ps and a slope of 1.6 beyond +100 ps
    x = np.array([-200, -100, -50, 0, 50, 100, 200, 300]) * PS
    e = np.where(x > 100 * PS, 1.2 * 100 * PS + 1.6 * (x - 100 * PS), 1.2 * x)
    cv = m.RealignCurve(x, e, x, np.zeros_like(x), x0, rho, mu)
    assert cv.e(150 * PS) == approx(120 * PS + 80 * PS, rel=1e-9)
    assert cv.e(-150 * PS) == approx(-180 * PS, rel=1e-9)
    # beyond the outermost point the curve is not extrapolated
    for xb in (400 * PS, -300 * PS):
        with pytest.raises(ValueError, match="not extrapolated"):
            cv.e(xb)
    r = np.full(30, T)
    r[5] += 150 * PS
    straight = m.step_response(ring, 0.6, n, icp, r, c, rho, mu, x0)
    curved = m.step_response(ring, 0.6, n, icp, r, c, rho, mu, x0, curve=cv)
    assert straight[5] == approx(1.2 * 150 * PS, rel=0.01)
    assert curved[5] == approx(200 * PS, rel=0.01)
    # a small step stays on rho's part of the curve: the two agree
    r2 = np.full(30, T)
    r2[5] += 40 * PS
    assert np.max(np.abs(m.step_response(ring, 0.6, n, icp, r2, c, rho, mu, x0)
                         - m.step_response(ring, 0.6, n, icp, r2, c, rho, mu, x0, curve=cv))) < 1e-16


def test_the_curves_memory_moves_the_next_own_edge():
    ring, n, c = linear_ring(), 10, 3e-12
    rho, mu, x0 = 1.0, 0.0, 0.0
    x = np.array([-100, 0, 100, 200]) * PS
    shift = np.array([0.0, 0.0, 0.0, 20.0]) * PS          # 20 ps more at +200 ps alone
    cv = m.RealignCurve(x, x, x, shift, x0, rho, mu)
    r = np.full(6, T)
    r[2] += 200 * PS
    run = m.realign_run(ring, 0.6, n, 0.0, r, c, rho, mu, x0, curve=cv)
    ref = m.realign_run(ring, 0.6, n, 0.0, r, c, rho, mu, x0)
    # with no pump the next cycle's offset is moved earlier by the shift of the own edge
    assert run["x"][3] - ref["x"][3] == approx(-20 * PS, rel=1e-6)
    assert run["edges"][2][1] - ref["edges"][2][1] == approx(20 * PS, rel=1e-6)


def test_a_step_beyond_the_capture_range_loses_its_cycle():
    ring, n, c = linear_ring(), 10, 3e-12
    icp = icp_for(0.2, n)
    rho, mu, x0 = 1.0, 0.0, 0.0
    r = np.full(30, T)
    r[5] -= 150 * PS
    held = m.step_response(ring, 0.6, n, icp, r, c, rho, mu, x0, capture=(-200 * PS, math.inf))
    lost = m.step_response(ring, 0.6, n, icp, r, c, rho, mu, x0, capture=(-120 * PS, math.inf))
    assert held[5] == approx(-150 * PS, rel=0.01)
    # lost: the ring's own edge passes, its phase carries, and the next cycle is off too
    assert lost[5] == approx(-150 * PS, rel=0.01)
    assert abs(lost[6]) > 100 * PS > abs(held[6])


@pytest.mark.parametrize("bad", ["nan", "short", "one_offset", "x0_out", "length"])
def test_a_garbled_curve_fails(bad):
    x = np.array([-100, 0, 100]) * PS
    e = 1.1 * x
    args = [x, e, x, 0 * x, 0.0, 1.1, 0.0]
    if bad == "nan":
        args[1] = np.array([np.nan, 0, 1e-10])
    elif bad == "short":
        args[0] = args[1] = np.array([0.0])
    elif bad == "one_offset":
        args[2] = np.zeros(3)
    elif bad == "x0_out":
        args[4] = 150 * PS
    elif bad == "length":
        args[3] = np.zeros(2)
    with pytest.raises(ValueError):
        m.RealignCurve(*args)


def test_the_curve_in_the_runs_dict():
    # points at one offset are averaged
    cv = m.RealignCurve([0.0, 0.0, 1e-10], [1e-12, 3e-12, 1.2e-10], [0.0, 1e-10], [0.0, 0.0],
                        0.0, 1.2, 0.0)
    assert cv.ev[0] == approx(2e-12, rel=1e-12)
    for key in m.Realign.CURVE:
        d = dict(GOOD)
        del d[key]
        with pytest.raises(ValueError, match="missing"):
            m.Realign.from_runs(d)
    # a curve point beyond the held points' reach is refused
    with pytest.raises(ValueError, match="outside the held points' reach"):
        m.Realign.from_runs(dict(GOOD, **curve_keys(1.22, -0.1, 3e-12, -60e-12, 189e-12)))
    ra = m.Realign.from_runs(GOOD)
    ring, n, c = linear_ring(), 10, 3e-12
    # a curve of another x0 is refused by the recursion
    with pytest.raises(ValueError, match="curve"):
        m.realign_run(ring, 0.6, n, 1e-6, np.full(3, T), c, ra.rho, ra.mu, 0.0, curve=ra.curve)


def test_a_step_onto_held_points_restarts_the_ring_from_the_held_edge():
    """Past the early limit the edge waits at the window's opening (held points, e about
    constant): the step's cycle reads the held displacement, not the step, and the next cycle
    starts from the held edge; a stall there instead loses the cycle and carries the phase."""
    ring, n, c = linear_ring(), 10, 3e-12
    icp = icp_for(0.2, n)
    rho, mu, x0 = 1.0, 0.0, 0.0
    x = np.array([-200, -170, -130, -100, 0, 100, 300]) * PS
    e = np.array([-128, -125, -120, -100, 0, 100, 300]) * PS    # held beyond -130 ps
    cv = m.RealignCurve(x, e, x, np.zeros_like(x), x0, rho, mu)
    r = np.full(30, T)
    r[5] -= 150 * PS
    held = m.step_response(ring, 0.6, n, icp, r, c, rho, mu, x0, curve=cv)
    lost = m.step_response(ring, 0.6, n, icp, r, c, rho, mu, x0, curve=cv,
                           capture=(-130 * PS, math.inf))
    assert held[5] == approx(-122.5 * PS, rel=0.02)
    # the next cycle starts from the held edge, 27.5 ps after the reference, and the pump's
    # answer to the offset (-150 ps) shortens the ring's N periods by beta x 150 = 30 ps:
    # -27.5 + 30 = +2.5 ps
    assert held[6] == approx(2.5 * PS, abs=1 * PS)
    # a stall: the ring's phase carries, -150 + 30 = -120 ps
    assert lost[5] == approx(-150 * PS, rel=0.01)
    assert lost[6] == approx(-120 * PS, abs=8 * PS)


def test_the_relock_frequency_criterion_is_seen_and_can_miss():
    ring, n, c = linear_ring(), 10, 3e-12
    icp = icp_for(0.2, n)
    kw = dict(c_cp=0.1e-12, v_cp=1.0)
    w = m.relock_wake(ring, 0.6, n, icp, c, **kw)
    # the frequency error of each cycle is |g_k| / (T_ref - g_k), g_k the interval less N periods
    g = w["run"]["g"]
    assert w["freq_err_at"] == approx(abs(g[100]) / (T - g[100]), rel=1e-12)
    # a tighter frequency tolerance alone moves the relock later
    assert m.relock_wake(ring, 0.6, n, icp, c, freq_tol=1e-3, **kw)["relock_s"] > w["relock_s"]
    # with almost no pump the ring keeps the wake's frequency error: 13.3 mV of charge share at
    # K_T = 0.9 ns/V is 12 ps a period, 1.2 % at 1 us after the wake, over the row's 1 %
    weak = m.relock_wake(ring, 0.6, n, 1e-12, c, **kw)
    assert weak["freq_err_at"] == approx(0.012, rel=0.03)
    assert weak["freq_err_at"] > 0.01 and weak["relock_s"] is None


def test_realign_from_runs_takes_the_delivered_charge():
    ra = m.Realign.from_runs(GOOD)
    assert math.isnan(ra.q_slope) and ra.period == 1e-9
    runs = dict(GOOD, charge_slope_a=70e-6, charge_zero_s=-4e-12, charge_fit_rms_c=0.1e-15,
                k_t_loaded_s_per_v=1.7e-9, period_s=1.25e-9)
    ra = m.Realign.from_runs(runs)
    assert (ra.q_slope, ra.q_zero, ra.q_rms) == (70e-6, -4e-12, 0.1e-15)
    assert (ra.k_t_seek, ra.period) == (1.7e-9, 1.25e-9)
    # a slope of the wrong sign (the pump's charge rising with the offset), a missing part of
    # the charge's keys, a figure that is not a number and a period off the ratios all fail
    for bad in (dict(runs, charge_slope_a=-70e-6), dict(runs, charge_slope_a=0.0),
                {k: v for k, v in runs.items() if k != "charge_zero_s"},
                dict(runs, charge_fit_rms_c=float("nan")), dict(runs, charge_slope_a="70e-6"),
                dict(runs, period_s=10e-9), dict(runs, k_t_loaded_s_per_v=float("nan"))):
        with pytest.raises(ValueError):
            m.Realign.from_runs(bad)


def test_wake_counts_the_pump_prep():
    """The logic's PUMP_PREP comes between the wake and the ring's start: relock counts its
    cycles (25 more), the figures 1 us after the wake are the ring's at cycle 100 - 25, and a
    prep that is not a whole number of cycles fails."""
    ring, n, c = linear_ring(), 10, 3e-12
    b = 0.1
    icp = icp_for(b, n)
    w0 = m.relock_wake(ring, 0.6, n, icp, c, rate=100.0, standby=100e-6)
    w = m.relock_wake(ring, 0.6, n, icp, c, rate=100.0, standby=100e-6, prep=25)
    assert w["relock_s"] == approx(w0["relock_s"] + 25 * m.T_REF, rel=1e-12)
    at = m.relock_wake(ring, 0.6, n, icp, c, rate=100.0, standby=100e-6, at=75 * m.T_REF)
    assert w["phase_err_at"] == approx(at["phase_err_at"], rel=1e-12)
    assert w["freq_err_at"] == approx(at["freq_err_at"], rel=1e-12)
    # the ring settles, so the figures read 25 cycles earlier in its run are larger
    assert w["phase_err_at"] > w0["phase_err_at"]
    for bad in (-1, 2.5, True, "25"):
        with pytest.raises(ValueError):
            m.relock_wake(ring, 0.6, n, icp, c, rate=100.0, standby=100e-6, prep=bad)
    with pytest.raises(ValueError):       # 1 us is not after a prep of 120 cycles
        m.relock_wake(ring, 0.6, n, icp, c, rate=100.0, standby=100e-6, prep=120)
