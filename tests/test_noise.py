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
    # an all-zero spectrum has nothing to fit: no (0, 0)
    with pytest.raises(ValueError, match="all zero"):
        nz.fit_white_flicker(f, np.zeros(7))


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


def test_check_aim_known_answer_wraps_and_fails():
    # misses 0.002, 0.008 (across the period's end) and 0: the largest is returned
    assert nz.check_aim([0.10, 0.995, 0.5], [0.102, 0.003, 0.5], 0.01) == approx(0.008, rel=1e-9)
    # the worst is picked in either order of unequal misses
    assert nz.check_aim([0.995, 0.10], [0.003, 0.102], 0.01) == approx(0.008, rel=1e-9)
    assert nz.check_aim([0.30, 0.60], [0.304, 0.601], 0.01) == approx(0.004, rel=1e-9)
    assert nz.check_aim([0.60, 0.30], [0.601, 0.304], 0.01) == approx(0.004, rel=1e-9)
    # a miss over the tolerance fails (a kick 0.1 of a period late, as with a wrong period)
    with pytest.raises(ValueError):
        nz.check_aim([0.10, 0.995, 0.5], [0.102, 0.003, 0.5], 0.005)
    with pytest.raises(ValueError):
        nz.check_aim([0.25], [0.15], 0.005)
    for bad in (([0.1, np.nan], [0.1, 0.2], 0.01), ([0.1, 0.2], [0.1], 0.01),
                ([0.1], [0.1], 0.0), ([], [], 0.01)):
        with pytest.raises(ValueError):
            nz.check_aim(*bad)


def _start_up_edges(n=20, t0=1e-9):
    """FB edges of a ring whose period falls from 1.04 T to T over its first periods."""
    periods = T * (1 + 0.04 * 0.45 ** np.arange(n))
    return t0 + np.concatenate(([0.0], np.cumsum(periods)))


def test_kick_times_land_on_their_targets_on_the_references_own_edges():
    from benches.noise_runs import EDGE_GUARD, NoiseError, SETTLE, kick_times
    fb = _start_up_edges()
    period = np.diff(fb)
    # the loop's other edges at 0.21 and 0.55 of each period
    edges = np.sort(np.concatenate([fb, fb[:-1] + 0.21 * period, fb[:-1] + 0.55 * period]))
    plan = {"a": [(0.118, "m"), (0.35, "fb"), (0.675, "m"), (0.9, "a1")] * 3}
    times, t_end = kick_times(plan, fb, fb[2], edges=edges)
    tk = np.array([t for t, _ in times["a"]])
    b = np.searchsorted(fb, tk, side="right") - 1
    ph = (tk - fb[b]) / (fb[b + 1] - fb[b])
    assert nz.check_aim(ph, [p for p, _ in plan["a"]], 1e-9) < 1e-9
    # each kick comes EDGE_GUARD or more after the first edge SETTLE periods after the one
    # before (the edge its shift is read on), and the record's end likewise after the last
    last_p = fb[-1] - fb[-2]
    for t0, t1 in zip(tk, np.append(tk[1:], t_end)):
        read = edges[edges >= t0 + SETTLE * last_p][0]
        assert t1 >= read + EDGE_GUARD - 1e-18
    assert t_end == approx(edges[edges >= tk[-1] + SETTLE * last_p][0] + EDGE_GUARD, rel=1e-12)
    # the same plan timed on a short run's edges (5 edges, its last period 1 % long, then
    # continued with it) lands late on the true edges: the kicks miss their targets
    short = fb[:5] + np.array([0, 2, 5, 8, 11]) * 1e-12
    late, _ = kick_times(plan, short, fb[2], edge_phases=[0.0, 0.21, 0.55])
    late = np.array([t for t, _ in late["a"]])
    b = np.searchsorted(fb, late, side="right") - 1
    with pytest.raises(ValueError):
        nz.check_aim((late - fb[b]) / (fb[b + 1] - fb[b]), [p for p, _ in plan["a"]], 0.005)
    # neither edges nor their phases, or both: fails
    with pytest.raises(NoiseError):
        kick_times(plan, fb, fb[2])
    with pytest.raises(NoiseError):
        kick_times(plan, fb, fb[2], edges=edges, edge_phases=[0.0])


def test_kick_shifts_reads_no_edge_a_kick_has_begun_to_move():
    # the reference's edge 8 ps before the kick lags by 9 ps in the kicked copy (the shifts so
    # far): it comes after the kick has begun (5 ps before its time), so the edge before it is
    # read instead
    kicks = 1e-9 + T * np.array([3.25, 5.5])
    te, d, fb = _record(kicks, [2e-12, -1e-12])
    te = np.sort(np.append(te, kicks[0] - 8e-12))
    d = np.zeros_like(te)
    d[te > kicks[0] + 0.3 * T] += 2e-12
    d[te > kicks[1] + 0.3 * T] += -1e-12
    moved = np.flatnonzero(np.isclose(te, kicks[0] - 8e-12, rtol=0, atol=1e-15))[0]
    d[moved] = 9e-12                   # the copy's edge there comes 1 ps after the kick's time
    _, h = nz.kick_shifts(te, d, fb, kicks, 1e-9 + 20 * T, Q, settle=0.9, guard=5e-12)
    assert h == approx(np.array([2e-12, -1e-12]) / Q, rel=1e-9)
    # read naively (the moved edge as the one before the kick) the first shift would be wrong
    assert abs((2e-12 - d[moved]) / Q - h[0]) > 0.5 * abs(h[0])


def test_kick_plan_starts_at_the_first_phase_and_keeps_every_kick():
    from benches.noise_runs import kick_plan
    loop = ["fb", "fbi", "n1", "m", "a1"]
    fast = {"fbi": (0.065, 0.577), "n1": (0.628, 0.108), "m": (0.148, 0.665)}
    plan = kick_plan(loop, fast, first=0.30)
    kicks = sorted(k for c in plan.values() for k in c)
    # 4 on each slow node, one at -0.02 of each crossing of a fast node: 14
    assert len(kicks) == 14
    assert sorted(p for p, n in kicks if n == "m") == approx([0.128, 0.645], abs=1e-12)
    assert sorted(p for p, n in kicks if n == "fb") == approx([0.0, 0.25, 0.5, 0.75], abs=1e-12)
    for c in plan.values():
        ph = [p for p, _ in c]
        # the first kick is the one at or next after 0.30; then each next in phase
        assert min(((p - 0.30) % 1.0) for p in ph) == approx((ph[0] - 0.30) % 1.0, abs=1e-12)
        steps = [(b - a) % 1.0 for a, b in zip(ph, ph[1:])]
        assert sum(steps) < 1.0 + 1e-9


def test_phase_at_known_answer_and_kick_start():
    from benches.noise_runs import NoiseError, WARM_PERIODS, _kick_start, _phase_at
    fb = np.array([1.0, 2.1, 3.1]) * T
    assert _phase_at(fb, 1.55 * T) == approx(0.5, rel=1e-12)
    assert _phase_at(fb, 2.6 * T) == approx(0.5, rel=1e-12)
    assert _phase_at(fb, 3.35 * T) == approx(0.25, rel=1e-12)      # continued, last period
    with pytest.raises(NoiseError):
        _phase_at(fb, 0.5 * T)
    assert _kick_start(fb, T) == approx(max(140e-12 + WARM_PERIODS * T, 1.01 * T), rel=1e-12)
    # a ring whose first FB edge comes late: the kicks wait for it
    assert _kick_start(np.array([2.5, 3.5]) * T, T) == approx(2.51 * T, rel=1e-12)
    with pytest.raises(NoiseError):
        _kick_start([1e-9], T)


def _flat_ring_text(drop=None):
    """An extracted ring: devices only, the schematic's net names."""
    devs = [("X0", "fbi", "FB"), ("X1", "n1", "fbi"), ("X2", "m", "n1"), ("X3", "a1", "m"),
            ("X4", "FB", "a1")]
    lines = "\n".join(f"{n} {d} {g} VSS VSS sg13_lv_nmos w=1u l=0.13u" for n, d, g in devs
                      if d != drop)
    return f".subckt ibrim_ring VDD VSS FB SEL\n{lines}\nC0 a1 VSS 1f\n.ends ibrim_ring\n"


def test_ring_loop_of_a_flat_extraction_comes_from_the_schematic(tmp_path):
    from benches.noise_runs import NoiseError, ring_loop
    sch = tmp_path / "ibrim_ring.sp"
    sch.write_text(_ring_text())
    assert ring_loop(_flat_ring_text(), sch) == ["fb", "fbi", "n1", "m", "a1"]
    # an extraction that lacks one of the schematic's loop nets fails
    with pytest.raises(NoiseError):
        ring_loop(_flat_ring_text(drop="m").replace(" m ", " mx "), sch)


def test_frozen_points_read_a_fast_node_at_its_crossings_only():
    from benches.noise_runs import NoiseError, frozen_points
    loop = ["fb", "fbi", "n1", "m", "a1"]
    fast = {"fbi": None, "m": None}
    prof = {"fbi": {"rise": (0.12, 0.03), "fall": (0.62, 0.04)},
            "m": {"rise": (0.81, 0.02), "fall": (0.30, 0.03)},
            "fb": {"rise": (0.5, 0.2), "fall": (0.0, 0.2)}}
    pts = frozen_points(loop, fast, prof, phases=4, fast_uniform=False)
    # four uniform phases with the slow nodes (n1 is not fast here), then each fast node's own
    # rising and falling crossings, that node alone (unequal phases: a swapped edge shows)
    assert [p for p, _ in pts[:4]] == approx([0.125, 0.375, 0.625, 0.875], rel=1e-12)
    assert all(r == ["fb", "n1", "a1"] for _, r in pts[:4])
    assert pts[4:] == [(0.12, ["fbi"]), (0.62, ["fbi"]), (0.81, ["m"]), (0.30, ["m"])]
    # with fast_uniform every node is read at the uniform phases, as the second cut did
    both = frozen_points(loop, fast, prof, phases=4, fast_uniform=True)
    assert all(r == loop for _, r in both[:4]) and both[4:] == pts[4:]
    assert len(frozen_points(loop, {}, prof, phases=6, fast_uniform=False)) == 6
    # garbled inputs fail: a fast node outside the loop or with no crossing, too few phases,
    # every node fast
    for args in ((loop, {"x9": None}, prof, 4, False), (loop, {"n1": None}, prof, 4, False),
                 (loop, {"fbi": None}, {"fbi": {"rise": (0.1, 0.03)}}, 4, False),
                 (loop, fast, prof, 1, False), (loop, fast, prof, 2.5, False),
                 (["fbi", "m"], fast, prof, 4, False)):
        with pytest.raises(NoiseError):
            frozen_points(*args)
