"""Known answers for the capture bench's reading of its runs (benches/capture_bench.py): the
choice of the fit's and the capture walk's cycles and the figures from them, on synthetic
edge lists of a realigned ring (tests/test_realign.py's generator)."""
import numpy as np
import pytest

from benches import capture_bench as cb
from ibrim import realign as ra
from test_realign import N, T0, ring


def early_memory(x):
    """An early replacement shortens the next free period by 0.3 ps a ps (as the ring does at
    tt), a late one leaves nothing."""
    m = np.zeros(N - 1)
    m[0] = 0.3 * x if x < 0 else 0.0
    return m


def rep(x, f_late=1.2, f_early=1.3, early_lim=-90e-12, late_lim=250e-12):
    x = min(max(x, early_lim), late_lim)
    return (f_late if x >= 0 else f_early) * x


# a plan of the cheap kind, fixed here (the bench's own may move): start, late points, a late
# loss and its recovery, early points each after a late buffer cycle
PLAN = [0.0, 60e-12, 10e-12, 300e-12, 100e-12, -50e-12, 30e-12, -65e-12, 30e-12, -85e-12,
        30e-12, -125e-12]


def _offsets(run):
    return np.array([d for d, _ in run])


def test_grid_plan_spacing_reach_and_runs():
    """The plan at 1.0 GHz: a uniform 34 ps grid at half steps, the early side's outermost point
    at least 40 ps (and the margin) beyond -189.8 ps, the late side's beyond +405.8 ps, then the
    search points; the late run outward, the early run outward with a buffer before each early
    point but the first."""
    g = cb.grid_plan(1e-9)
    late, early = g["late"], g["early"]
    assert late[0] == (0.0, "start") and early[0] == (0.0, "start")
    grid_l = _offsets([c for c in late if c[1] == "late"])
    grid_e = _offsets([c for c in early if c[1] == "early"])
    assert np.allclose(np.diff(grid_l), 34e-12, rtol=0, atol=1e-18)
    assert np.allclose(np.diff(grid_e), -34e-12, rtol=0, atol=1e-18)
    assert 30e-12 <= cb.GRID_STEP <= 40e-12
    assert grid_l[0] == pytest.approx(17e-12) and grid_e[0] == pytest.approx(-17e-12)
    # six points within the fit's +-100 ps, none on zero
    both = np.concatenate((grid_l, grid_e))
    assert np.sum(np.abs(both) <= 100e-12) == 6 and np.all(both != 0)
    # the reach: the outermost grid point beyond the limit by GRID_BEYOND (early: and the
    # margin), the one before it not (the grid stops at the first point past it)
    assert grid_e[-1] <= -189.8e-12 - 40e-12 - cb.GRID_EARLY_MARGIN < grid_e[-2]
    assert grid_l[-1] >= 405.8e-12 + 40e-12 > grid_l[-2]
    assert grid_e[-1] == pytest.approx(-255e-12) and grid_l[-1] == pytest.approx(459e-12)
    # the search points: past the grid at twice the step
    search = _offsets([c for c in late if c[1] == "search"])
    assert search.size == cb.GRID_LATE_EXTRA
    assert np.allclose(np.diff(np.concatenate(([grid_l[-1]], search))), 68e-12, atol=1e-18)
    # the runs: the late run rises, every cycle after the start late; the early run alternates
    # early point and buffer, the buffer late, its early points falling
    assert np.all(np.diff(_offsets(late)) > 0)
    roles = [r for _, r in early[1:]]
    assert roles == ["early"] + ["buffer", "early"] * (grid_e.size - 1)
    assert all(d == cb.GRID_BUFFER > 0 for d, r in early if r == "buffer")


def test_grid_plan_is_the_same_at_every_period():
    """At 800 and 600 MHz the plan's grid is the 1.0 GHz plan's (the range is not scaled with
    the period: it cost 1.7 times the cycles at 600 MHz); at 800 MHz the whole plan is, and at
    600 MHz the late search goes on at twice the step until it reaches GRID_LATE_REACH of the
    period (0.45 x 1.667 ns = 750 ps: five search points, the last at +799 ps)."""
    base = cb.grid_plan(1e-9)
    assert cb.grid_plan(1.25e-9) == base
    for period in (1.25e-9, 1e-9 / 0.6):
        g = cb.grid_plan(period)
        assert g["early"] == base["early"]
        assert [c for c in g["late"] if c[1] != "search"] == [c for c in base["late"]
                                                               if c[1] != "search"]
        grid_l = _offsets([c for c in g["late"] if c[1] == "late"])
        assert np.allclose(np.diff(grid_l), 34e-12, atol=1e-18)
        assert grid_l[-1] >= 405.8e-12 + 40e-12 > grid_l[-2]
        search = _offsets([c for c in g["late"] if c[1] == "search"])
        assert np.allclose(np.diff(np.concatenate(([grid_l[-1]], search))), 68e-12, atol=1e-18)
        assert search[-1] >= cb.GRID_LATE_REACH * period > search[-2] or search.size == 2
    s6 = _offsets([c for c in cb.grid_plan(1e-9 / 0.6)["late"] if c[1] == "search"])
    assert s6.size == 5 and s6[-1] == pytest.approx(799e-12)
    # no reach asked: the two search points alone
    assert cb.grid_plan(1e-9 / 0.6, late_reach=0.0)["late"] == base["late"]
    # given limits: the reach follows them
    g = cb.grid_plan(1e-9, limits=(-100e-12, 200e-12), beyond=50e-12, early_margin=0.0,
                     late_extra=0, late_reach=0.0)
    e = _offsets([c for c in g["early"] if c[1] == "early"])
    l_ = _offsets([c for c in g["late"] if c[1] == "late"])
    assert e[-1] == pytest.approx(-153e-12) and l_[-1] == pytest.approx(255e-12)
    assert not [c for c in g["late"] if c[1] == "search"]
    for bad in (dict(period=0.3e-9), dict(period=3e-9), dict(period=float("nan")),
                dict(step=5e-12), dict(limits=(10e-12, 200e-12)), dict(beyond=-1e-12),
                dict(late_reach=-0.1), dict(late_reach=1.0)):
        with pytest.raises(ValueError):
            cb.grid_plan(**{"period": 1e-9, **bad})


def cycles(plan=PLAN, **kw):
    t_out, t_ref, t_own, t_refm, _ = ring(plan, rep=lambda x: rep(x, **kw), mem=early_memory)
    return ra.cycles(t_out, t_ref, t_own, t_refm, N, T0)


def test_fit_points_skip_the_start_and_cycles_after_early_ones():
    c = cycles()
    k = cb.fit_points(c, cb.valid_points(c))
    assert 0 not in k
    assert np.all(c["x"][k - 1] >= cb.PRE_EARLY)
    after_early = [i for i in range(1, c["x"].size) if c["x"][i - 1] < cb.PRE_EARLY]
    assert after_early and not set(after_early) & set(k)


def test_figures_on_the_cheap_plan():
    c = cycles(early_lim=-75e-12)
    f = cb.figures([c])
    # the fit takes both slopes over +-100 ps: between the early 1.3 and the late 1.2
    assert 1.2 < f["realign_factor"] < 1.3
    # (interpolated across the kink between the two slopes: within 0.5 ps of the true zero)
    assert f["zero_offset_s"] == pytest.approx(0.0, abs=0.5e-12)
    # memory: the first free period's spread within +-100 ps, from 0 (late points) to the early
    # side's shortening at the earliest captured point (those beyond -75 ps are not the
    # reference's replacements)
    early_fit = c["x"][(c["x"] >= f["capture_early_s"]) & (c["x"] < 0)]
    assert f["realign_memory_s"] == pytest.approx(-0.3 * early_fit.min(), rel=1e-6)
    assert f["memory_slope"] > 0
    # the early limit: the points beyond -75 ps are held there. The walk reads it to within
    # one step: a point a little beyond (its edge moves 0.68 as fast as the offset from the
    # last captured point) still counts; the held -99 ps point (0 as fast) does not
    pts = np.sort(c["x"][cb.valid_points(c)])
    early = f["capture_early_s"]
    assert np.any(np.abs(pts - early) < 1e-15)
    assert -85e-12 <= early <= pts[pts >= -75e-12].min()
    assert not f["early_full"]
    assert f["first_lost_early_s"] == pytest.approx(pts[pts < early].max(), abs=1e-15)
    assert f["first_lost_early_s"] < -90e-12
    assert f["late_full"] and f["capture_late_s"] > 240e-12


def test_figures_swap_with_the_sides():
    # a steeper late side reads a larger factor than a steeper early side: not a fixed value
    hi = cb.figures([cycles(f_late=1.4, f_early=1.0)])["realign_factor"]
    lo = cb.figures([cycles(f_late=1.0, f_early=1.4)])["realign_factor"]
    assert hi > 1.1 and lo > 1.1 and hi != pytest.approx(lo, abs=0.01)


def test_a_narrow_early_range_fails_the_fit():
    # captured only to -25 ps: the first early point (-70 ps) is held, so the early side
    # ends at the cycle near zero and the fit cannot reach x0 - 50 ps
    with pytest.raises(ValueError):
        cb.figures([cycles(early_lim=-25e-12)])


def test_ref_edges_cumulative():
    e = cb.ref_edges(2e-9, 6e-9, [0.0, 30e-12, -30e-12])
    assert np.allclose(np.diff(np.concatenate(([2e-9], e))), [6e-9, 6.03e-9, 5.97e-9])


def test_garbled_cycles_fail():
    c = cycles()
    c["x"] = c["x"][:-1]
    with pytest.raises((ValueError, IndexError)):
        cb.figures([c])


def test_cycles_after_an_early_loss_are_left_out():
    c = cycles()
    # an early loss at cycle 6 (index 5): every cycle after it is not from a settled phase
    k = cb.valid_points(c, early=c["x"][5] + 1e-12)
    assert 0 not in k and 5 in k and k.max() == 5
    # a late loss restarts the ring at a defined edge: the cycles after it stay
    assert cb.valid_points(c).size == c["x"].size - 1
    # a cycle that does not hold N periods takes the cycles after it out too
    c["whole"][3] = False
    k = cb.valid_points(c)
    assert 3 in k and k.max() == 3


def test_plot_reads_a_run_and_fails_on_a_garbled_one(tmp_path):
    from benches import plot_capture as pc
    log = ("* capture bench: corner tt, 1.2 V, 27 C; band 3\ncapture_early_ps = -100.00\n"
           "capture_late_ps = 200.00\nrealign_factor = 1.2500\n")
    (tmp_path / "command.log").write_text(log)
    rows = ["run,cycle,offset_ps,displacement_ps,lag_ps,whole,dev1_ps",
            "late,1,0.5,-60.0,600.0,1,0.0", "late,2,50.0,62.5,612.5,1,0.0",
            "late,3,250.0,230.0,580.0,1,0.0", "early,1,0.5,-60.0,600.0,1,0.0",
            "early,2,-150.0,-110.0,640.0,1,0.0", "early,3,10.0,12.0,602.0,0,nan"]
    (tmp_path / "capture_points.csv").write_text("\n".join(rows) + "\n")
    (corner, _, _), figs, pts = pc.read_run(tmp_path)
    assert corner == "tt" and figs["realign_factor"] == 1.25
    # the start cycles are left out; beyond the limits a point is marked lost; the cycle after
    # the early loss is not the bench's
    def r(p):
        return [(round(float(a), 6), round(float(b), 6), bool(c)) for a, b, c in p]
    assert r(pts["late"]) == [(50.0, 62.5, True), (250.0, 230.0, False)]
    assert r(pts["early"]) == [(-150.0, -110.0, False)]
    (tmp_path / "command.log").write_text(log.replace("capture_late_ps", "late"))
    with pytest.raises(ValueError):
        pc.read_run(tmp_path)
    (tmp_path / "command.log").write_text(log)
    (tmp_path / "capture_points.csv").unlink()
    with pytest.raises(OSError):
        pc.read_run(tmp_path)


class _Sp:
    """A stand-in for the model bench's Spice: sweep() only hands it to run_ref."""


def _short_sweep(monkeypatch, whole, placed, d=None, **kw):
    """sweep() on a record of len(whole) cycles where ``placed`` were placed: run_ref and the
    readers of its crossings replaced by fixed answers."""
    n = len(whole)
    monkeypatch.setattr(cb, "run_ref", lambda *a, **k: {"ref": np.arange(placed + 1) * 6e-9,
                                                       "out": np.arange(6 * n + 6) * 1e-9,
                                                       "own": np.zeros(1), "refm": np.zeros(1)})
    monkeypatch.setattr(cb.measure, "start_latency", lambda out, ref: 0.0)
    monkeypatch.setattr(cb.realign, "free_period", lambda out, j, n_: 1e-9)
    monkeypatch.setattr(cb.realign, "cycles", lambda *a, **k: {
        "x": np.zeros(n), "whole": np.asarray(whole, bool)})
    s = (1e-9, 0.1e-9, 8e-9, np.ones(6) * 1e-9)
    return cb.sweep(_Sp(), "early", 3, 0.7, 2e-9, s, [0.0] * placed if d is None else d, 5e-12,
                    **kw)


def test_a_short_record_passes_only_after_a_lost_cycle(monkeypatch):
    # 4 of 5 cycles in the record, cycle 3 lost its edge: accepted where asked for
    c, _, _ = _short_sweep(monkeypatch, [1, 1, 0, 1], 5, short_after_loss=True)
    assert c["placed"] == 5 and c["x"].size == 4
    # the same record without the flag fails, and so does a short record with no lost cycle
    with pytest.raises(RuntimeError):
        _short_sweep(monkeypatch, [1, 1, 0, 1], 5)
    with pytest.raises(RuntimeError):
        _short_sweep(monkeypatch, [1, 1, 1, 1], 5, short_after_loss=True)
    # a record with more cycles than placed fails whatever the flag
    with pytest.raises(RuntimeError):
        _short_sweep(monkeypatch, [1, 0, 1, 1, 1, 1], 5, short_after_loss=True)


def test_a_short_record_passes_after_early_aims_alone(monkeypatch):
    # the record ends before the last cycle, aimed at -210 ps: accepted with short_early
    d = [0.0, 30e-12, -125e-12, 30e-12, -210e-12]
    c, _, _ = _short_sweep(monkeypatch, [1, 1, 1, 1], 5, d=d, short_early=True)
    assert c["placed"] == 5 and c["x"].size == 4
    # the narrow plan's end: the buffer cycle after an early point aimed beyond -100 ps is
    # missing (the ring stalled after that point): accepted, and mark_unreadable then pads it as
    # unreadable, which early_loss takes as the point's loss
    d = [0.0, -125e-12, 30e-12, -187e-12, cb.GRID_BUFFER]
    c, _, _ = _short_sweep(monkeypatch, [1, 1, 1, 1], 5, d=d, short_early=True)
    assert c["placed"] == 5 and c["x"].size == 4
    # a missing cycle aimed late that is not such a buffer, a buffer after a point near zero,
    # a cycle aimed near zero, or a buffer without short_early, still fails
    for bad, kw in (([0.0, 30e-12, -125e-12, -210e-12, 60e-12], {"short_early": True}),
                    ([0.0, 30e-12, -125e-12, -50e-12, cb.GRID_BUFFER], {"short_early": True}),
                    ([0.0, 30e-12, -125e-12, 30e-12, -50e-12], {"short_early": True}),
                    ([0.0, -125e-12, 30e-12, -187e-12, cb.GRID_BUFFER], {})):
        with pytest.raises(RuntimeError):
            _short_sweep(monkeypatch, [1, 1, 1, 1], 5, d=bad, **kw)


def _cyc(x, whole):
    n = len(x)
    return {"x": np.array(x) * 1e-12, "e": np.where(whole, 1.1 * np.array(x) * 1e-12, np.nan),
            "lag": np.zeros(n), "whole": np.array(whole, bool),
            "dev": np.zeros((n, N - 1)), "t_ref": np.arange(n) * 6e-9, "j": np.arange(n) * N}


def test_unreadable_cycles_are_lost_on_their_aimed_side():
    aims = np.array([0, 30, -125, 30, -165, 30, -210]) * 1e-12
    # cycle 5 (aimed -165 ps) reads +808 ps and is not whole: the ring stalled after an early
    # loss; cycle 7 is missing from the record's end
    c = _cyc([1.5, 40, -164.8, 190, 808, -268, -120], [1, 1, 1, 1, 0, 1, 1])
    c = {k: v[:6] if k not in ("t_ref", "j") else v[:6] for k, v in c.items()}
    out = cb.mark_unreadable(c, aims, 1.0e-9)
    assert out["placed"] == 7 and out["unreadable"] == [4, 6]
    # beyond every measured early offset (-268 ps, the garbled cycle after the loss), lost
    assert out["x"][4] == pytest.approx(-269e-12, abs=1e-18)
    assert out["x"][6] == pytest.approx(-269e-12, abs=1e-18)
    assert not out["whole"][4] and not out["whole"][6]
    assert np.isnan(out["e"][4]) and np.all(np.isnan(out["dev"][6]))
    # a readable lost cycle (-180 ps, not whole, within half a period) keeps its offset
    c2 = _cyc([1.5, 40, -180], [1, 1, 0])
    out2 = cb.mark_unreadable(c2, aims[:3], 1.0e-9)
    assert out2["unreadable"] == [] and out2["x"][2] == pytest.approx(-180e-12)
    # a late-aimed unreadable cycle goes to the late side
    c3 = _cyc([1.5, -700, 20], [1, 0, 1])
    out3 = cb.mark_unreadable(c3, np.array([0, 300, 30]) * 1e-12, 1.0e-9)
    assert out3["x"][1] == pytest.approx(300e-12) and not out3["whole"][1]
    with pytest.raises(ValueError):
        cb.mark_unreadable(_cyc([1, 2, 3], [1, 1, 1]), aims[:2], 1.0e-9)


def test_the_walk_ends_at_an_unreadable_early_cycle():
    """The capture walk on a record whose early loss read as a late offset: after marking, the
    early side ends at its last captured point and the late side stays full."""
    plan = [0.0, 10e-12, 45e-12, 85e-12, 300e-12, 100e-12, -25e-12, 30e-12, -55e-12, 30e-12,
            -85e-12, 30e-12, -125e-12]
    c = cycles(plan, early_lim=-200e-12)
    n = c["x"].size
    c["x"][-1], c["whole"][-1], c["e"][-1] = 790e-12, False, np.nan
    raw = cb.figures([c])
    assert raw["early_full"] and not raw["late_full"]      # the misreading this guards
    out = cb.mark_unreadable(c, plan[:n], T0)
    f = cb.figures([out])
    assert f["late_full"] and not f["early_full"]
    assert f["first_lost_early_s"] < f["capture_early_s"] < -80e-12


def test_the_seek_moves_vctrl_to_another_period(monkeypatch):
    """seek_at_lock at 800 MHz: VCTRL moved by (T0 - 1.25 ns) / K_T, the period and the code
    handed to both seeks."""
    seen = []

    def fake_seek(sp, band, v, t0, step, tag="seek", period=None, code=None):
        seen.append((v, period, code))
        return (1.260e-9 - 0.5e-9 * (v - 0.6), 0.1e-9, 8e-9, np.ones(6) * 1.25e-9)
    monkeypatch.setattr(cb, "seek", fake_seek)
    v1, s = cb.seek_at_lock(_Sp(), 2, 0.6, 0.5e-9, 20e-12, "seek_cheap", period=1.25e-9, code=3)
    assert v1 == pytest.approx(0.62, abs=1e-9) and s[0] == pytest.approx(1.25e-9, abs=1e-15)
    assert seen == [(0.6, 1.25e-9, 3), (pytest.approx(0.62), 1.25e-9, 3)]


def test_the_seek_moves_vctrl_to_the_lock_period(monkeypatch):
    """seek_at_lock: one seek at the ring alone's lock point, then VCTRL moved by
    (T0 - T_LOCK) / K_T (a period 10 ps long at K_T = 0.5 ns/V asks 20 mV more) and the seek
    run there; no K_T, no move; a move out of the window or a bad K_T fails."""
    seen = []

    def fake_seek(sp, band, v, t0, step, tag="seek", period=None, code=None):
        assert period == 1e-9 and code is None
        seen.append(v)
        return (1.010e-9 - 0.5e-9 * (v - 0.6), 0.1e-9, 8e-9, np.ones(6) * 1e-9)
    monkeypatch.setattr(cb, "seek", fake_seek)
    v1, s = cb.seek_at_lock(_Sp(), 2, 0.6, 0.5e-9, 20e-12, "seek_cheap")
    assert v1 == pytest.approx(0.62, abs=1e-9) and seen == [0.6, pytest.approx(0.62)]
    assert s[0] == pytest.approx(1.0e-9, abs=1e-15)
    seen.clear()
    v1, s = cb.seek_at_lock(_Sp(), 2, 0.6, None, 20e-12, "seek_cheap")
    assert v1 == 0.6 and seen == [0.6]
    for bad_v, bad_k in ((0.6, 0.02e-9), (0.6, -0.5e-9), (0.6, float("nan")), (0.3, 0.01e-9)):
        with pytest.raises(RuntimeError):
            cb.seek_at_lock(_Sp(), 2, bad_v, bad_k, 20e-12, "seek_cheap")


# --- the pump's charge a cycle

G = 70e-6                   # charge slope of the synthetic pump (A: C a second of offset)
Z = 12e-12                  # its zero (s)


def pump_record(t_ref, x, g=G, z=Z, i_on=60e-6, at=0.3e-9, tail=None, sign=1.0):
    """A synthetic record of the pump's net current: after each REF edge, a pulse of i_on (UP,
    positive) or -i_on (DN) whose width gives the charge -g (x - z) of that cycle's offset,
    drawn with vertical edges (two samples at each edge's time); ``tail`` (s after the edge)
    moves the second cycle's pulse there instead."""
    pts = [(t_ref[0] - 2e-9, 0.0)]
    for k, (r, xx) in enumerate(zip(t_ref, x)):
        q = -g * (xx - z)
        w = abs(q) / i_on
        a = r + (at if tail is None or k != 1 else tail)
        v = sign * np.sign(q) * i_on
        pts += [(a, 0.0), (a, v), (a + w, v), (a + w, 0.0)]
    pts.append((t_ref[-1] + 2e-9, 0.0))
    t, i = np.array(pts).T
    return t, i


def test_charge_fit_known_answers():
    x = np.arange(-150e-12, 151e-12, 19e-12)
    q = -G * (x - Z)
    g, z, rms = cb.charge_fit(x, q)
    assert g == pytest.approx(G, rel=1e-9) and z == pytest.approx(Z, abs=1e-16)
    assert rms < 1e-21
    # a pump at twice the current reads twice the slope, the zero unmoved
    g2, z2, _ = cb.charge_fit(x, 2 * q)
    assert g2 == pytest.approx(2 * G, rel=1e-9) and z2 == pytest.approx(Z, abs=1e-16)
    # the fit takes the points within 100 ps of the zero only: a pump that saturates beyond
    # (the charge flat past +-110 ps about z) reads the same slope
    sat = -G * np.clip(x - Z, -110e-12, 110e-12)
    assert cb.charge_fit(x, sat)[0] == pytest.approx(G, rel=1e-9)
    # a garbled point far off (a cycle a period late: +600 ps, +63 fC) does not move the fit
    gx, gq = np.append(x, 600e-12), np.append(q, 63e-15)
    g4, z4, _ = cb.charge_fit(gx, gq)
    assert g4 == pytest.approx(G, rel=1e-9) and z4 == pytest.approx(Z, abs=1e-16)
    # noise: the slope within its standard error, the rms read back
    rng = np.random.default_rng(3)
    n = rng.normal(0, 0.05e-15, x.size)
    g3, z3, rms3 = cb.charge_fit(x, q + n)
    assert g3 == pytest.approx(G, rel=0.02) and z3 == pytest.approx(Z, abs=2e-12)
    assert 0.01e-15 < rms3 < 0.1e-15


@pytest.mark.parametrize("far", [-600e-12, 600e-12])
def test_charge_fit_takes_the_zero_nearest_zero_offset_on_either_side(far):
    # a second sign change far off, on the late or the early side (a garbled cycle's charge of
    # the other sign beyond the last point): the zero read is the one nearest zero offset
    x = np.arange(-150e-12, 151e-12, 19e-12)
    q = -G * (x - Z)
    gx = np.append(x, [far, far + np.sign(far) * 20e-12])
    gq = np.append(q, [-np.sign(far) * 63e-15, np.sign(far) * 63e-15])
    assert np.count_nonzero(np.diff(np.sign(gq[np.argsort(gx)])) != 0) == 2
    g, z, _ = cb.charge_fit(gx, gq)
    assert g == pytest.approx(G, rel=1e-9) and z == pytest.approx(Z, abs=1e-16)


def test_larger_skew_in_both_orders():
    a, b = (-5e-12, 2e-12, -5e-12), (3e-12, 3e-12, 1e-12)
    assert cb.larger_skew([a, b]) == a
    assert cb.larger_skew([b, a]) == a
    c = (6e-12, 6e-12, -1e-12)
    assert cb.larger_skew([a, c]) == c and cb.larger_skew([c, a]) == c
    for bad in ([a], [], [a, (np.nan, 0.0, 0.0)], [a, (1e-12, 0.0)]):
        with pytest.raises(ValueError):
            cb.larger_skew(bad)


def test_charge_fit_fails_on_a_swapped_sign_and_garbled_points():
    x = np.arange(-150e-12, 151e-12, 19e-12)
    q = -G * (x - Z)
    with pytest.raises(ValueError, match="swapped"):
        cb.charge_fit(x, -q)                      # UP and DN swapped
    with pytest.raises(ValueError, match="sign"):
        cb.charge_fit(x, np.abs(q) + 1e-15)       # no zero
    for bx, bq in ((x[:-1], q), (np.where(x > 0, np.nan, x), q), (x, np.full_like(q, np.nan)),
                   (x[:2], q[:2]), (np.zeros(5), np.arange(5.0))):
        with pytest.raises(ValueError):
            cb.charge_fit(bx, bq)
    # points on one side of the zero only: no sign change, no zero
    one = Z + np.arange(5e-12, 151e-12, 19e-12)
    with pytest.raises(ValueError, match="sign"):
        cb.charge_fit(one, -G * (one - Z))
    # the spread: points that hold the zero and spread over 80 ps pass, over 60 ps do not; a
    # zero near the end of the points (a weak pump's, far from zero offset) passes where they
    # hold it (Icp / 16: the points reached 96 ps below the zero and 16 ps above)
    for pts, ok in (([Z - 10e-12, Z + 20e-12, Z + 75e-12], True),
                    ([Z - 10e-12, Z + 20e-12, Z + 50e-12], False),
                    ([Z - 96e-12, Z - 60e-12, Z - 25e-12, Z + 16e-12], True)):
        pts = np.array(pts)
        if ok:
            assert cb.charge_fit(pts, -G * (pts - Z))[0] == pytest.approx(G, rel=1e-9)
        else:
            with pytest.raises(ValueError, match="spread"):
                cb.charge_fit(pts, -G * (pts - Z))


def test_cycle_charges_take_each_cycle_in_its_own_window():
    t_ref = 2e-9 + 6e-9 * np.arange(6)
    x = np.array([0, 40, -60, 90, -20, 10]) * 1e-12
    t, i = pump_record(t_ref, x)
    q, clean = cb.cycle_charges(t, i, t_ref)
    # each window is the cycle's own (distinct charges: a window shifted by an edge would read
    # its neighbour's); the last edge has no next one
    assert np.all(clean[:-1]) and not clean[-1] and np.isnan(q[-1])
    assert np.allclose(q[:-1], -G * (x[:-1] - Z), rtol=0, atol=0.002e-15)
    # the sign: a current of the other sign reads the other charge
    q_neg, _ = cb.cycle_charges(t, -i, t_ref)
    assert np.allclose(q_neg[:-1], G * (x[:-1] - Z), rtol=0, atol=0.002e-15)
    # a pulse across a window's end (1 ns before the next edge) leaves both cycles unclean
    t2, i2 = pump_record(t_ref, x, tail=6e-9 - 1e-9 - 0.05e-12)
    q2, clean2 = cb.cycle_charges(t2, i2, t_ref)
    assert not clean2[1] and not clean2[2] and clean2[0] and clean2[3]
    # a record that ends before a window does: that cycle not clean
    cut = t < t_ref[3] - 1.5e-9
    _, clean3 = cb.cycle_charges(t[cut], i[cut], t_ref)
    assert list(clean3) == [True, True, False, False, False, False]


def test_cycle_charges_fail_on_a_garbled_record():
    t_ref = 2e-9 + 6e-9 * np.arange(4)
    t, i = pump_record(t_ref, np.zeros(4))
    for bt, bi, br in ((t, i[:-1], t_ref), (t, np.where(t > 5e-9, np.nan, i), t_ref),
                       (t[::-1], i, t_ref), (t, i, t_ref[::-1]), (t, i, np.array([])),
                       (t[:1], i[:1], t_ref)):
        with pytest.raises(ValueError):
            cb.cycle_charges(bt, bi, br)


def test_cut_after_loss_and_loaded_k_t():
    c = _cyc([1.5, 40, 80, 120, 160, 200], [1, 1, 1, 0, 1, 1])
    out = cb.cut_after_loss(c)
    assert out["x"].size == 4 and not out["whole"][-1] and out["cut"] == 2
    assert out["t_ref"].size == 4 and out["dev"].shape[0] == 4
    assert cb.cut_after_loss(_cyc([1, 2, 3], [1, 1, 1]))["x"].size == 3
    # a start cycle that is not whole does not cut (the start is placed again)
    assert cb.cut_after_loss(_cyc([1, 2, 3], [0, 1, 1]))["x"].size == 3
    # -dT/dV: 1.010 ns at -10 mV and 0.990 ns at +10 mV is 1 ns/V; reversed or flat fails
    assert cb.loaded_k_t(1.010e-9, 0.990e-9, 10e-3) == pytest.approx(1e-9, rel=1e-9)
    for lo, hi in ((0.990e-9, 1.010e-9), (1e-9, 1e-9), (float("nan"), 1e-9)):
        with pytest.raises(ValueError):
            cb.loaded_k_t(lo, hi, 10e-3)


def test_check_code():
    assert cb.check_code(None) is None and cb.check_code(5) == 5
    for bad in (-1, 8, 2.0, True, "2"):
        with pytest.raises(ValueError):
            cb.check_code(bad)
    body = cb.cap_body(1.2, 2, 0.6, "0 0", code=5)
    assert "xpfd vdd 0 refd div en" in body and "Vcp cp 0 0.600000" in body
    assert "Vi2 i2 0 1.2" in body and "Vi1 i1 0 0" in body and "Vi0 i0 0 1.2" in body
    assert "Cdiv div 0 8f" not in body
    plain = cb.cap_body(1.2, 2, 0.6, "0 0")
    assert "xpfd" not in plain and "Cdiv div 0 8f" in plain and "Crefd refd 0 8f" in plain


def _mock_runs(monkeypatch, icp=True, garble=None, lost_below=-200e-12, mem=None):
    """realign_runs on synthetic runs: the seeks give T0 = 1 ns at the lock VCTRL and 1 ns/V
    about it, each transient is tests/test_realign.py's ring on the plan (the early side held
    beyond -170 ps, its cycles beyond ``lost_below`` lost), with a pump of slope G and zero Z
    on the offsets (pump_record); ``garble`` garbles that record."""
    calls = []

    def fake_seek(sp, band, v, t0, step, tag="seek", period=None, code=None):
        calls.append((tag, v, period, code))
        return (1e-9 - 1e-9 * (v - 0.6), 0.1e-9, 8e-9, np.full(N, 1e-9))

    def fake_sweep(sp, tag, band, v, t0, s, d, step, short_after_loss=False,
                   short_early=False, code=None, tail=2.2e-9, short_any=False):
        t_out, t_ref, t_own, t_refm, _ = ring(d, rep=lambda x: rep(x, early_lim=-170e-12),
                                              mem=early_memory if mem is None else mem)
        c = ra.cycles(t_out, t_ref, t_own, t_refm, N, T0)
        lost = c["x"] < lost_below
        c["whole"][lost] = False
        c["e"][lost] = np.nan
        c["dev"][lost] = np.nan
        c["placed"] = len(d)
        calls.append((tag, v, tail, code))
        x = {"own": t_own, "n1": t_own, "refm": t_refm, "n2": t_refm}
        if code is not None and icp:
            t, i = pump_record(c["t_ref"], c["x"])
            if garble == "nan":
                i[len(i) // 2] = np.nan
            if garble == "sign":
                i = -i
            x["icp"] = (t, i)
        return c, T0, x
    monkeypatch.setattr(cb, "seek", fake_seek)
    monkeypatch.setattr(cb, "sweep", fake_sweep)
    monkeypatch.setattr(cb.realign, "replica_skew", lambda *a, **k: (0.0, 0.0, 0.0))
    return calls


def test_realign_runs_reads_the_charge_on_synthetic_runs(monkeypatch):
    calls = _mock_runs(monkeypatch)
    f = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2)
    assert f["charge_slope_a"] == pytest.approx(G, rel=1e-6)
    assert f["charge_zero_s"] == pytest.approx(Z, abs=0.01e-12)
    assert f["charge_fit_rms_c"] < 1e-19
    assert np.all(np.diff(f["charge_x_s"]) >= 0) and f["charge_x_s"].size == f["charge_q_c"].size
    assert np.allclose(f["charge_q_c"], -G * (f["charge_x_s"] - Z), atol=0.002e-15)
    # the start cycles and the early run's cycles after its loss have no charge point
    assert f["charge_x_s"].min() > -200e-12
    # the loaded K_T from the seeks at VCTRL -+ 10 mV (1 ns/V here), at the lock VCTRL
    assert f["k_t_loaded_s_per_v"] == pytest.approx(1e-9, rel=1e-9)
    assert f["vctrl_v"] == pytest.approx(0.6, abs=1e-12) and f["period_s"] == 1e-9
    tags = [t for t, *_ in calls]
    assert tags == ["seek_cheap", "seek_cheap_lock", "seek_kt_lo", "seek_kt_hi",
                    "realign_late0", "realign_early0", "realign_fill0_0", "realign_fill1_0",
                    "realign_fill2_0"]
    # the seeks, the late run and the fill runs without the PFD, the early run with it
    assert all(cd is None and p == 1e-9 for _, _, p, cd in calls[:4])
    assert calls[4][3] is None and calls[5][3] == 2 and all(c[3] is None for c in calls[6:])
    fill = [d * 1e12 for run, d, _ in f["plan"] if run.startswith("fill")]
    assert f["plan_d_s"] == [d * 1e12 for run in ("late", "early")
                             for d, _ in cb.grid_plan(1e-9)[run]] + fill
    # both sides measured: the early side ends in its stall; every key of the model's reader
    assert f["stall_early"] and not f["early_full"]
    from ibrim import model as m
    ra_ = m.Realign.from_runs(f)
    assert ra_.capture()[0] == f["held_early_s"] < -150e-12


def test_realign_runs_without_a_code_has_no_charge(monkeypatch):
    calls = _mock_runs(monkeypatch)
    f = cb.realign_runs(_Sp(), 2, 0.6, 1e-9)
    assert not [k for k in f if k.startswith("charge_")]
    assert f["k_t_loaded_s_per_v"] == pytest.approx(1e-9, rel=1e-9)
    assert [t for t, *_ in calls][:4] == ["seek_cheap", "seek_cheap_lock", "seek_kt_lo",
                                          "seek_kt_hi"]
    assert {"capture_early_s", "realign_factor", "cycles", "plan", "cpu_s"} <= set(f)


def test_realign_runs_fails_on_a_missing_or_garbled_charge_record(monkeypatch):
    for kw in (dict(icp=False), dict(garble="nan"), dict(garble="sign")):
        _mock_runs(monkeypatch, **kw)
        with pytest.raises(ValueError):
            cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2)
    _mock_runs(monkeypatch)
    for bad in (8, -1, 1.5):
        with pytest.raises(ValueError):
            cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=bad)


def test_realign_runs_at_800_mhz_scale_the_seeks_and_the_runs(monkeypatch):
    """At a period of 1.25 ns the seeks get that period, the runs the plan at it and a tail
    after their last REF edge 1.25 times as long."""
    calls = _mock_runs(monkeypatch)
    # the synthetic ring runs at 1 ns whatever the period: it takes the 1 ns plan
    asked = []
    monkeypatch.setattr(cb, "grid_plan", lambda period: asked.append(period) or GRID_1NS)
    f = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2, period=1.25e-9)
    assert asked == [1.25e-9]
    seeks = [c for c in calls if c[0].startswith("seek")]
    runs = [c for c in calls if c[0].startswith("realign")]
    assert [p for _, _, p, _ in seeks] == [1.25e-9] * 4
    assert [t for _, _, t, _ in runs] == [pytest.approx(2.75e-9)] * 5
    assert f["period_s"] == 1.25e-9
    # VCTRL moved to where the (synthetic) ring runs at 1.25 ns: 1 ns/V, 250 ps longer
    assert f["vctrl_v"] == pytest.approx(0.35, abs=1e-9)


GRID_1NS = cb.grid_plan(1e-9)


def test_early_loss_takes_the_point_before_a_lost_buffer():
    aims = np.array([0, -19, 30, -57, 30, -95, 30, -133]) * 1e-12
    # the buffer after -95 ps (index 6) lost its count: the -95 ps point is the loss, cut there
    c = _cyc([1.5, -3, 50, -43, 60, -208, 38, 10], [1, 1, 1, 1, 1, 1, 0, 1])
    out = cb.early_loss(c, aims, 1e-9)
    assert out["x"].size == 6 and not out["whole"][5] and np.isnan(out["e"][5])
    assert out["x"][5] == pytest.approx(-208e-12) and np.all(out["whole"][:5])
    assert c["whole"][5]                                   # the input is left as it was
    # a buffer that holds N periods but lags a period off the start (the count lost): the same
    c3 = _cyc([1.5, -3, 50, -43, 60, -194, 312, 287], [1, 1, 1, 1, 1, 1, 1, 0])
    c3["lag"] = np.array([586, 583, 591, 573, 592, 461, 1085, 301]) * 1e-12
    out3 = cb.early_loss(c3, aims, 1e-9)
    assert out3["x"].size == 6 and not out3["whole"][5] and np.all(out3["whole"][:5])
    # a buffer 0.05 period off the start's lag is not (a late buffer's lag moves a little)
    c3["lag"][6] = 636e-12
    c3["whole"][7] = True
    c3["e"][7] = 1.1 * c3["x"][7]
    assert cb.early_loss(c3, aims, 1e-9)["x"].size == 8
    # but one whose displacement has the other sign than its offset is garbled
    c3["e"][6] = -0.4e-9
    out4 = cb.early_loss(c3, aims, 1e-9)
    assert out4["x"].size == 6 and not out4["whole"][5]
    # near zero either sign passes
    c5 = _cyc([1.5, -3, 15, -43], [1, 1, 1, 1])
    c5["e"][2] = -2e-12
    assert cb.early_loss(c5, aims[:4], 1e-9)["x"].size == 4
    # an early point lost itself: cut after it, the point before untouched
    c2 = _cyc([1.5, -3, 50, -43, 60, -208, 38], [1, 1, 1, 1, 1, 0, 1])
    out2 = cb.early_loss(c2, aims[:7], 1e-9)
    assert out2["x"].size == 6 and not out2["whole"][5] and out2["whole"][4]
    # no loss: nothing cut
    assert cb.early_loss(_cyc([1.5, -3, 50], [1, 1, 1]), aims[:3], 1e-9)["x"].size == 3



def test_fill_plan_places_the_points_between_the_limit_and_the_loss():
    plans = cb.fill_plan(-132.7e-12, -198.1e-12, 13e-12)
    assert len(plans) == 3 and all([r for _, r in p] == ["start", "fill", "buffer"] for p in plans)
    assert all(p[2][0] == cb.GRID_BUFFER for p in plans)
    aims = [p[1][0] for p in plans]
    # a quarter, a half and three quarters of the 65.4 ps gap, each aimed 13 ps earlier
    assert aims == pytest.approx([(-132.7 - 16.35 - 13) * 1e-12, (-132.7 - 32.7 - 13) * 1e-12,
                                  (-132.7 - 49.05 - 13) * 1e-12], abs=1e-15)
    assert all(p[0] == (0.0, "start") for p in plans)
    # a gap below FILL_MIN_GAP, or an end that is not a number: nothing to fill
    assert cb.fill_plan(-132.7e-12, -140e-12, 0.0) is None
    assert cb.fill_plan(-132.7e-12, float("nan"), 0.0) is None
    assert cb.fill_plan(-132.7e-12, -float("inf"), 0.0) is None
    # the ends swapped, or no point: refused
    with pytest.raises(ValueError):
        cb.fill_plan(-198.1e-12, -132.7e-12, 0.0)
    with pytest.raises(ValueError):
        cb.fill_plan(-132.7e-12, -198.1e-12, 0.0, points=0)


def test_realign_runs_fill_reads_the_early_end_finer(monkeypatch):
    """The synthetic ring is captured to about -170 ps (held beyond, lost beyond -200 ps): the
    grid's early end reads the limit only at its own points; the fill runs' points lie about the
    gap between the grid's limit and its first lost point, at least one inside it, and the limit
    does not move inward."""
    _mock_runs(monkeypatch)
    monkeypatch.setattr(cb, "FILL_POINTS", 3)
    f = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2)
    # the same runs without the fill (no gap is wide enough)
    _mock_runs(monkeypatch)
    monkeypatch.setattr(cb, "FILL_MIN_GAP", 1.0)
    g = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2)
    assert not [r for r, *_ in g["plan"] if r.startswith("fill")]
    assert not [k for k in g["cycles"] if k.startswith("fill")]
    lo, hi = g["first_lost_early_s"], g["capture_early_s"]
    filled = [f["cycles"][f"fill{k}"]["x"][1] for k in range(3)]
    # the placement carries a few ps, so the points land about the gap, at least one inside it;
    # the limit never moves inward
    assert all(lo - 20e-12 < x < hi + 20e-12 for x in filled)
    assert any(lo < x < hi for x in filled)
    assert lo - 5e-12 <= f["capture_early_s"] <= hi
    # a fill point's free periods are read (its buffer cycle holds them): the model's curve of
    # next-edge shifts takes fill points, and reaches past the grid's limit
    from ibrim import model as m
    ra_ = m.Realign.from_runs(f)
    assert any(np.any(np.abs(ra_.curve.mx - x) < 1e-15) for x in filled)
    assert ra_.curve.mx[0] < hi


def test_a_fill_run_that_ends_before_its_buffer_takes_its_point_as_lost(monkeypatch):
    # a fill run (start, a point near the early limit, a buffer cycle): the ring stalled after the
    # point, so the record holds two of three cycles; sweep accepts it with short_any, or with
    # short_early (the buffer after a point aimed beyond -100 ps, as at the narrow plan's end),
    # not with short_after_loss alone, and mark_unreadable with early_loss then take the point
    # as lost (its buffer never came)
    d = [0.0, -160e-12, cb.GRID_BUFFER]
    with pytest.raises(RuntimeError):
        _short_sweep(monkeypatch, [1, 1], 3, d=d, short_after_loss=True)
    c, _, _ = _short_sweep(monkeypatch, [1, 1], 3, d=d, short_after_loss=True, short_early=True)
    assert c["placed"] == 3 and c["x"].size == 2
    c, _, _ = _short_sweep(monkeypatch, [1, 1], 3, d=d, short_after_loss=True, short_any=True)
    assert c["placed"] == 3 and c["x"].size == 2
    c = _cyc([1.5, -158], [1, 1])
    out = cb.early_loss(cb.mark_unreadable(c, np.array(d), 1.0e-9), np.array(d), 1.0e-9)
    assert not out["whole"][1] and out["x"][1] == pytest.approx(-158e-12)
    assert out["whole"][0]


# --- the narrow plan (narrow_plan, narrow_reach, realign_runs with plan="narrow")

def test_narrow_plan_is_a_prefix_of_the_full_plan():
    full, nar = cb.grid_plan(1e-9), cb.narrow_plan()
    assert [round(d * 1e12, 6) for d, _ in nar["late"]] == [0, 17, 51, 85, 119, 153, 187]
    assert [r for _, r in nar["late"]] == ["start"] + ["late"] * 6
    # the early run: each point followed by its buffer cycle, the last one too
    assert [round(d * 1e12, 6) for d, _ in nar["early"]] == [
        0, -17, 30, -51, 30, -85, 30, -119, 30, -153, 30, -187, 30]
    for run in ("late", "early"):
        assert full[run][:len(nar[run])] == nar[run], run
    # no search point, and the full plan's reach is wider on both sides
    assert "search" not in {r for _, r in nar["late"]}
    assert min(d for d, _ in full["early"]) < -187e-12 and max(d for d, _ in full["late"]) > 187e-12
    # a narrower half width takes fewer points; one that holds no point, or a wide one, fails
    assert [round(d * 1e12) for d, _ in cb.narrow_plan(half=100e-12)["late"]] == [0, 17, 51, 85]
    for bad in (dict(half=10e-12), dict(half=400e-12), dict(step=5e-12)):
        with pytest.raises(ValueError):
            cb.narrow_plan(**bad)


def _reach_cycles(late_x, early_x, early_dev_ok=None):
    def c(xs, ok):
        xs = np.asarray(xs, dtype=float) * 1e-12
        dev = np.zeros((xs.size, N - 1))
        if ok is not None:
            dev[~np.asarray(ok, bool)] = np.nan
        return {"x": xs, "whole": np.ones(xs.size, bool), "dev": dev}
    return {"late": c(late_x, None), "early": c(early_x, early_dev_ok)}


def test_narrow_reach_needs_both_sides_past_the_window():
    x0 = 2e-12
    assert cb.narrow_reach(_reach_cycles([0, 60, 115], [0, -50, 40, -110]), x0) is None
    # the late side short of x0 + 100 + 10 ps
    why = cb.narrow_reach(_reach_cycles([0, 60, 111], [0, -50, 40, -110]), x0)
    assert "late run reached 111.0" in why and "early" not in why
    # the early side's outermost point without its free periods does not count
    why = cb.narrow_reach(_reach_cycles([0, 60, 115], [0, -50, 40, -140], [1, 1, 1, 0]), x0)
    assert "early run's points" in why and "-50.0" in why
    # the window moves with x0: the same points fall short on the early side at x0 = +5 ps
    assert "early" in cb.narrow_reach(_reach_cycles([0, 60, 125], [0, -50, 40, -104]), 5e-12)


def test_realign_runs_narrow_runs_the_narrow_plan_without_fills(monkeypatch):
    calls = _mock_runs(monkeypatch)
    f = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2, plan="narrow")
    tags = [t for t, *_ in calls]
    assert tags == ["seek_cheap", "seek_cheap_lock", "seek_kt_lo", "seek_kt_hi",
                    "realign_late0", "realign_early0"]
    assert f["plan_kind"] == "narrow" and "narrow_fallback" not in f
    nar = cb.narrow_plan()
    assert f["plan_d_s"] == [d * 1e12 for run in ("late", "early") for d, _ in nar[run]]
    # the same fits as the full plan's on this ring, and every point captured on both sides
    full = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2)
    for k in ("realign_factor", "zero_offset_s", "memory_slope", "charge_slope_a"):
        assert f[k] == pytest.approx(full[k], rel=1e-6, abs=1e-15), k
    assert f["late_full"] and not full["late_full"]
    assert f["capture_late_s"] < full["capture_late_s"]
    with pytest.raises(ValueError):
        cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2, plan="wide")


def test_realign_runs_narrow_falls_back_to_the_full_plan(monkeypatch):
    calls = _mock_runs(monkeypatch)
    orig = cb.narrow_plan
    # points aimed within +-90 ps only: the late run reaches +85 ps, short of x0 + 110 ps
    monkeypatch.setattr(cb, "narrow_plan", lambda: orig(half=90e-12))
    f = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2, plan="narrow")
    tags = [t for t, *_ in calls]
    assert tags[4:8] == ["realign_late0", "realign_early0", "realign_late_full0",
                         "realign_early_full0"]
    assert f["plan_kind"] == "full" and "late run reached" in f["narrow_fallback"]
    assert f["plan_d_s"][:len(cb.grid_plan(1e-9)["late"])] == [
        d * 1e12 for d, _ in cb.grid_plan(1e-9)["late"]]


def test_realign_runs_without_the_kt_seeks(monkeypatch):
    calls = _mock_runs(monkeypatch)
    f = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2, plan="narrow", kt_seeks=False)
    assert [t for t, *_ in calls] == ["seek_cheap", "seek_cheap_lock", "realign_late0",
                                      "realign_early0"]
    assert "k_t_loaded_s_per_v" not in f
    from ibrim import model as m
    assert np.isnan(m.Realign.from_runs(f).k_t_seek)


def test_point_plan_aims_each_point_by_its_sides_carry():
    plans = cb.point_plan([-150e-12, -138e-12, 150e-12], 13e-12, -2e-12)
    assert len(plans) == 3
    assert all([r for _, r in p] == ["start", "point", "buffer"] for p in plans)
    assert all(p[0] == (0.0, "start") and p[2] == (cb.GRID_BUFFER, "buffer") for p in plans)
    # an early point aimed by the early run's carry, a late one by the late run's (not swapped)
    assert [p[1][0] for p in plans] == pytest.approx([-163e-12, -151e-12, 152e-12], abs=1e-18)
    assert cb.point_plan([], 0.0, 0.0) == []
    for bad in (([float("nan")], 0.0, 0.0), ([-150e-12], float("inf"), 0.0),
                ([-400e-12], 0.0, 0.0), ([600e-12], 0.0, 0.0)):
        with pytest.raises(ValueError):
            cb.point_plan(*bad)


def kinked_memory(x):
    """The next own edge's shift after a replacement: none down to -140 ps, then 2 ps a ps
    beyond (the ring's memory turns up near the early limit)."""
    m = np.zeros(N - 1)
    m[0] = -2.0 * (x + 140e-12) if x < -140e-12 else 0.0
    return m


def test_realign_runs_points_read_the_curve_where_the_grid_does_not(monkeypatch):
    """The synthetic ring's memory turns up at -140 ps, between the grid's points at -119 and
    -153 ps: the grid's straight line puts about twice the ring's shift at -145 ps; a point run
    there reads it; points beyond the fit's +-100 ps change neither x0, the factor nor the capture
    range."""
    _mock_runs(monkeypatch, mem=kinked_memory)
    g = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2)
    calls = _mock_runs(monkeypatch, mem=kinked_memory)
    f = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2, points=[-145e-12, 150e-12])
    from ibrim import model as m
    cg, cf = m.Realign.from_runs(g).curve, m.Realign.from_runs(f).curve
    truth = -2.0 * (-145e-12 + 140e-12)                  # 10 ps
    assert abs(cg.m(-145e-12) - truth) > 5e-12
    assert cf.m(-145e-12) == pytest.approx(truth, abs=0.5e-12)
    # the points' runs: one a point, start, point, buffer, after the grid's runs and the fill's
    tags = [t for t, *_ in calls]
    assert tags[-2:] == ["realign_point0_0", "realign_point1_0"]
    pts = [(run, role) for run, _, role in f["plan"] if run.startswith("point")]
    assert pts == [(f"point{k}", r) for k in range(2) for r in ("start", "point", "buffer")]
    assert [f["cycles"][f"point{k}"]["x"][1] for k in range(2)] == pytest.approx(
        [-145e-12, 150e-12], abs=3e-12)
    for key in ("zero_offset_s", "realign_factor", "capture_early_s", "capture_late_s"):
        assert f[key] == pytest.approx(g[key], abs=1e-15)
    # no points, or none asked for: the grid's runs alone (the model bench's)
    calls = _mock_runs(monkeypatch, mem=kinked_memory)
    h = cb.realign_runs(_Sp(), 2, 0.6, 1e-9, code=2, points=[])
    assert not [t for t, *_ in calls if "point" in t]
    assert h["plan"] == g["plan"]
