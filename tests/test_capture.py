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


def test_cheap_plan_starts_on_zero_and_ends_early():
    d = [v for v, _ in cb.CHEAP_PLAN]
    assert d[0] == 0.0 and cb.CHEAP_PLAN[0][1] == "start"
    first_early = min(i for i, v in enumerate(d) if v < 0)
    assert all(v <= 100e-12 for v in d[first_early:])      # no late sweep after the early one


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
    # a missing cycle aimed late, or near zero, still fails
    for bad in ([0.0, 30e-12, -125e-12, -210e-12, 30e-12], [0.0, 30e-12, -125e-12, 30e-12, -50e-12]):
        with pytest.raises(RuntimeError):
            _short_sweep(monkeypatch, [1, 1, 1, 1], 5, d=bad, short_early=True)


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


def test_the_seek_moves_vctrl_to_the_lock_period(monkeypatch):
    """seek_at_lock: one seek at the ring alone's lock point, then VCTRL moved by
    (T0 - T_LOCK) / K_T (a period 10 ps long at K_T = 0.5 ns/V asks 20 mV more) and the seek
    run there; no K_T, no move; a move out of the window or a bad K_T fails."""
    seen = []

    def fake_seek(sp, band, v, t0, step, tag="seek"):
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
