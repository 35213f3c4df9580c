"""Known answers of the noise measurement math (ibrim.noise) on synthetic inputs."""
import functools
import math

import numpy as np
import pytest

from ibrim import noise as nz

approx = functools.partial(pytest.approx, abs=0)
T = 1e-9
Q = 2e-15


def _record(kicks, shifts, n_periods=40, t0=1e-9):
    """Edges of a reference copy (FB once a period plus two other streams) and the kicked
    copy's differences: each kick's shift appears on every edge 0.3 periods after it."""
    fb = t0 + T * np.arange(n_periods)
    te = np.sort(np.concatenate([fb, fb + 0.21 * T, fb + 0.55 * T]))
    d = np.zeros_like(te)
    for t, s in zip(kicks, shifts):
        d[te > t + 0.3 * T] += s
    return te, d, fb


def test_kick_shifts_known_answer_and_signs():
    kicks = 1e-9 + T * np.array([3.25, 4.6, 6.05, 7.9])
    shifts = [4e-12, -3e-12, 0.5e-12, -6e-12]
    te, d, fb = _record(kicks, shifts)
    ph, h = nz.kick_shifts(te, d, fb, kicks, 1e-9 + 20 * T, Q, settle=0.9)
    assert ph == approx([0.25, 0.6, 0.05, 0.9], abs=1e-9)
    # a kick that delays the edges has h > 0; h is the shift a coulomb
    assert h == approx(np.array(shifts) / Q, rel=1e-9)
    # twice the charge for the same shift: half the sensitivity
    _, h2 = nz.kick_shifts(te, d, fb, kicks, 1e-9 + 20 * T, 2 * Q, settle=0.9)
    assert h2 == approx(np.array(shifts) / (2 * Q), rel=1e-9)


def test_kick_shifts_needs_settling_and_clean_input():
    kicks = 1e-9 + T * np.array([3.25, 3.9])          # the second comes too soon
    te, d, fb = _record(kicks, [1e-12, 1e-12])
    with pytest.raises(ValueError):
        nz.kick_shifts(te, d, fb, kicks, 1e-9 + 20 * T, Q, settle=0.9)
    kicks = 1e-9 + T * np.array([3.25, 5.5])
    te, d, fb = _record(kicks, [1e-12, 1e-12])
    for bad in (dict(t_edges=te[::-1]), dict(diffs=d[:-1]), dict(q=0.0),
                dict(diffs=np.where(d == d, np.nan, 0)), dict(t_end=kicks[0])):
        args = dict(t_edges=te, diffs=d, fb_edges=fb, t_kicks=kicks, t_end=1e-9 + 20 * T, q=Q)
        args.update(bad)
        with pytest.raises(ValueError):
            nz.kick_shifts(**args)


def test_periodic_interp_wraps():
    g = nz.periodic_interp([0.25, 0.75], [1.0, 3.0], [0.0, 0.25, 0.5, 0.9])
    # at 0.0 halfway between 0.75 (3) and 1.25 (1): 2
    assert g == approx([2.0, 1.0, 2.0, 2.4], rel=1e-12)
    with pytest.raises(ValueError):
        nz.periodic_interp([0.25, 1.2], [1.0, 2.0], [0.5])
    with pytest.raises(ValueError):
        nz.periodic_interp([0.25, 0.25], [1.0, 2.0], [0.5])


def test_fit_white_flicker_known_answers():
    f = np.geomspace(1e3, 1e9, 7)
    a, b = nz.fit_white_flicker(f, 2e-23 + 3e-16 / f)
    assert (a, b) == (approx(2e-23, rel=1e-6), approx(3e-16, rel=1e-6))
    # white only, flicker only: the other part is 0
    assert nz.fit_white_flicker(f, np.full(7, 5e-24)) == (approx(5e-24, rel=1e-9), 0.0)
    a, b = nz.fit_white_flicker(f, 4e-17 / f)
    assert a == approx(0.0, abs=1e-30) and b == approx(4e-17, rel=1e-9)
    for s in (-1e-23 * np.ones(7), np.full(7, np.nan), np.ones(6)):
        with pytest.raises(ValueError):
            nz.fit_white_flicker(f, s)
    with pytest.raises(ValueError):
        nz.fit_white_flicker(f[::-1], 1e-23 * np.ones(7))


def test_period_noise_known_answers():
    g = 100
    h = {"x": np.full(g, 2e-9)}                       # s/C
    white = {"d1": {"x": np.full(g, 4e-23)}}           # A^2/Hz, one-sided
    flick = {"d1": {"x": np.full(g, 9e-17)}}           # A^2 (S = b / f)
    s2, ku, parts = nz.period_noise(T, h, white, flick)
    # white: 1/2 h^2 a T; flicker: 1/2 (h sqrt(b) T)^2
    assert s2 == approx(0.5 * (2e-9) ** 2 * 4e-23 * T, rel=1e-12)
    assert ku == approx(0.5 * (2e-9 * math.sqrt(9e-17) * T) ** 2, rel=1e-12)
    # a sensitivity of changing sign (zero mean) cancels the flicker, not the white part
    h2 = {"x": np.where(np.arange(g) < g // 2, 2e-9, -2e-9)}
    s2b, kub, _ = nz.period_noise(T, h2, white, flick)
    assert s2b == approx(s2, rel=1e-12) and kub == approx(0.0, abs=1e-40)
    # one device on two nodes adds in phase (4x), two devices add in power (2x)
    hh = {"x": np.full(g, 2e-9), "y": np.full(g, 2e-9)}
    one = nz.period_noise(T, hh, {"d": {"x": white["d1"]["x"], "y": white["d1"]["x"]}}, {})[0]
    two = nz.period_noise(T, hh, {"d": {"x": white["d1"]["x"]}, "e": {"y": white["d1"]["x"]}},
                          {})[0]
    assert one == approx(4 * s2, rel=1e-12) and two == approx(2 * s2, rel=1e-12)
    with pytest.raises(ValueError):
        nz.period_noise(T, h, {"d1": {"z": np.ones(g)}}, {})
    with pytest.raises(ValueError):
        nz.period_noise(T, h, {"d1": {"x": -np.ones(g)}}, {})


def test_charge_noise_per_cycle():
    var, k = nz.charge_noise_per_cycle([(9.8e-9, 1e-28, 0.0), (0.2e-9, 4e-23, 1e-16)], 100e6)
    assert var == approx(9.8e-9 * 1e-28 / 2 + 0.2e-9 * 4e-23 / 2, rel=1e-12)
    assert k == approx((0.2e-9 * 1e-8) ** 2 / 2, rel=1e-12)
    with pytest.raises(ValueError):
        nz.charge_noise_per_cycle([(11e-9, 1e-28, 0.0)], 100e6)
    with pytest.raises(ValueError):
        nz.charge_noise_per_cycle([(1e-9, -1e-28, 0.0)], 100e6)


def test_match_edges_drops_a_glitch_pair_and_keeps_the_shift():
    ref = np.array([1.0, 2.0, 3.0, 4.0]) * T
    # the kicked copy: 3 ps later from the second edge on, and a short extra pair near 2.3 T
    other = np.array([1.0, 2.0 + 0.003, 2.30, 2.31, 3.003, 4.003]) * T
    t, d = nz.match_edges(ref, other, 0.1 * T)
    assert t == approx(ref, rel=1e-12)
    assert d == approx([0.0, 0.003 * T, 0.003 * T, 0.003 * T], abs=1e-18)
    # an edge farther than the tolerance has no partner
    t, d = nz.match_edges(ref, np.array([1.0, 2.5, 3.0, 4.0]) * T, 0.1 * T)
    assert t == approx(ref[[0, 2, 3]], rel=1e-12)
    with pytest.raises(ValueError):
        nz.match_edges(ref[::-1], other, 0.1 * T)


def _square_wave(period=T, n=3, rise=0.05, dt=1e-13):
    """A node that rises at 0.25 and falls at 0.75 of each period, linear ramps of ``rise``
    periods (0 to 1.2 V)."""
    t = np.arange(0.0, n * period, dt)
    ph = (t / period) % 1.0
    up = np.clip((ph - 0.25) / rise + 0.5, 0, 1)
    down = np.clip((ph - 0.75) / rise + 0.5, 0, 1)
    return t, 1.2 * (up - down)


def test_edge_profile_known_answer():
    t, v = _square_wave()
    prof = nz.edge_profile(t, v, T, 2 * T, 1.2)
    assert prof["rise"][0] == approx(0.25, abs=1e-4)
    assert prof["fall"][0] == approx(0.75, abs=1e-4)
    # 20 % to 80 % of a 0.05-period ramp: 0.03 of a period
    assert prof["rise"][1] == approx(0.03, abs=1e-4)
    assert prof["fall"][1] == approx(0.03, abs=1e-4)
    with pytest.raises(ValueError):
        nz.edge_profile(t, np.full_like(t, 0.3), T, 2 * T, 1.2)      # no crossing
    with pytest.raises(ValueError):
        nz.edge_profile(t, v, 2.5 * T, 3.5 * T, 1.2)                 # past the wave's end


def test_slope_isf_recovers_the_scales_and_the_signs():
    t, v = _square_wave(n=1)
    ph = t / T
    slope = np.gradient(v, t)
    # a node that rises: a charge kick advances the edges (h < 0) in the rising ramp
    a_r, a_f = 2e-20, 3e-20                       # s/C per V/s
    def true(p):
        s = np.interp(p, ph, slope)
        return np.where(s > 0, -a_r * s, -a_f * s)
    kp = np.array([0.24, 0.26, 0.74, 0.76])
    g = np.linspace(0.005, 0.995, 199)
    hg, resid = nz.slope_isf(kp, true(kp), ph, slope, g)
    assert resid == approx(0.0, abs=1e-9)
    assert hg == approx(true(g), rel=1e-6, abs=1e-30)
    assert np.all(hg[(g > 0.23) & (g < 0.27)] < 0) and np.all(hg[(g > 0.73) & (g < 0.77)] > 0)
    # kicks that miss the falling ramp cannot fix its scale
    with pytest.raises(ValueError):
        nz.slope_isf(np.array([0.24, 0.26, 0.4]), np.array([-1e-9, -1e-9, 0.0]), ph, slope, g)


def _ring_text(extra=""):
    return f"""
.subckt inv Y A VDD VSS
.ends inv
.subckt nand2 Y A B VDD VSS
.ends nand2
.subckt ibrim_ring VDD VSS FB SEL
x0 fbi FB VDD VSS inv
x1 n1 fbi sel VDD VSS nand2
x2 m n1 n2 VDD VSS nand2
x3 a1 m VDD VSS inv
x4 FB a1 VDD VSS inv
{extra}
.ends ibrim_ring
"""


def test_ring_loop_takes_the_shortest_loop():
    from benches.noise_runs import ring_loop
    assert ring_loop(_ring_text()) == ["fb", "fbi", "n1", "m", "a1"]
    # the reference path's release: fbi -> rel -> seld -> n2 -> m, a longer loop through FB
    longer = "x5 rel fbi rw VDD VSS nand2\nx6 seld selx rel VDD VSS nand2\nx7 n2 ref seld VDD VSS nand2"
    assert ring_loop(_ring_text(longer)) == ["fb", "fbi", "n1", "m", "a1"]


def test_ring_loop_two_shortest_fail():
    from benches.noise_runs import NoiseError, ring_loop
    twin = "x5 n2 fbi sel VDD VSS nand2"          # a second loop of the same length
    with pytest.raises(NoiseError):
        ring_loop(_ring_text(twin))
