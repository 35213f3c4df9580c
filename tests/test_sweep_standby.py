"""The standby sweep's analysis (benches/sweep_standby.py) on inputs with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import sweep_standby as ss  # noqa: E402
from ibrim import model as m  # noqa: E402


HEADER = ".lib x.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def test_header_at_sets_the_one_temp_line():
    out = ss.header_at(HEADER, 17)
    assert ".temp 17\n" in out and ".temp 27" not in out
    assert out.replace(".temp 17", ".temp 27") == HEADER
    assert ".temp -50\n" in ss.header_at(HEADER, -50.0)


@pytest.mark.parametrize("text", [".lib x.lib mos_tt\n", HEADER + ".temp 30\n"])
def test_header_at_fails_without_exactly_one_temp(text):
    with pytest.raises(ValueError):
        ss.header_at(text, 17)


def test_header_at_fails_on_a_temperature_that_is_not_a_number():
    with pytest.raises(ValueError):
        ss.header_at(HEADER, math.nan)


def test_interp_temp_is_linear_between_the_temperatures():
    assert ss.interp_temp((-10, 0, 10), [1.0, 2.0, 4.0], 5) == pytest.approx(3.0)
    assert ss.interp_temp((-10, 0, 10), [1.0, 2.0, 4.0], -5) == pytest.approx(1.5)
    assert ss.interp_temp((-10, 0, 10), [1.0, 2.0, 4.0], 10) == pytest.approx(4.0)
    arr = ss.interp_temp((0, 10), [np.array([0.0, 1.0]), np.array([10.0, 3.0])], 2.5)
    assert arr == pytest.approx([2.5, 1.5])


@pytest.mark.parametrize("t", [-10.5, 10.5, math.nan])
def test_interp_temp_fails_outside(t):
    with pytest.raises(ValueError):
        ss.interp_temp((-10, 0, 10), [1.0, 2.0, 4.0], t)


def test_interp_temp_fails_on_temperatures_that_do_not_rise():
    with pytest.raises(ValueError):
        ss.interp_temp((10, 0), [1.0, 2.0], 5)


def _leak(i_by_t):
    v = np.linspace(0, 1.2, 13)
    return ss.Leakage({t: (v, np.full_like(v, i), np.full_like(v, 0.9 + 0.01 * t))
                       for t, i in i_by_t.items()})


def test_leakage_reads_current_and_cp_in_vctrl_and_temperature():
    lk = _leak({0: 1e-12, 10: 3e-12})
    assert lk.current(0.55, 5) == pytest.approx(2e-12)
    assert lk.v_cp(0.55, 5) == pytest.approx(0.95)
    v = np.linspace(0, 1.2, 13)
    lk2 = ss.Leakage({0: (v, 1e-12 * v, v), 10: (v, 1e-12 * v, v)})
    assert lk2.current(0.65, 0) == pytest.approx(0.65e-12)


def test_leakage_fails_outside_the_sweep_and_on_garbled_input():
    lk = _leak({0: 1e-12, 10: 3e-12})
    with pytest.raises(ValueError):
        lk.current(1.3, 5)
    v = np.linspace(0, 1.2, 13)
    bad = np.full_like(v, 1e-12)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        ss.Leakage({0: (v, bad, v), 10: (v, v, v)})
    with pytest.raises(ValueError):
        ss.Leakage({0: (v[::-1], v, v), 10: (v, v, v)})
    with pytest.raises(ValueError):
        ss.Leakage({0: (v, v, v)})


def test_droop_constant_rate_keeps_its_sign():
    assert ss.droop(lambda v, t: 10.0, 0.6, 1e-3) == pytest.approx(0.61)
    assert ss.droop(lambda v, t: -10.0, 0.6, 1e-3) == pytest.approx(0.59)
    assert ss.droop(lambda v, t: 10.0, 0.6, 0.0) == pytest.approx(0.6)


def test_droop_settles_exponentially_toward_the_leakage_zero():
    # dv/dt = -(v - 0.9) / tau: v(t) = 0.9 + (v0 - 0.9) exp(-t / tau)
    tau = 2e-3
    v = ss.droop(lambda v, t: -(v - 0.9) / tau, 0.6, 1e-2)
    assert v == pytest.approx(0.9 - 0.3 * math.exp(-5), abs=1e-9)


def test_droop_follows_a_rate_that_moves_with_time():
    # dv/dt = a t (a temperature ramp of the leakage): v = v0 + a t^2 / 2
    assert ss.droop(lambda v, t: 1e4 * t, 0.6, 1e-2) == pytest.approx(0.6 + 0.5, rel=1e-9)


def test_droop_checked_fails_when_the_steps_do_not_converge():
    with pytest.raises(ValueError):
        ss.droop_checked(lambda v, t: -(v - 0.9) / 1e-7, 0.6, 1e-3, steps=20)
    v, diff = ss.droop_checked(lambda v, t: 10.0, 0.6, 1e-3)
    assert v == pytest.approx(0.61) and diff < 1e-12


def test_droop_fails_on_a_bad_count_or_standby():
    with pytest.raises(ValueError):
        ss.droop(lambda v, t: 0.0, 0.6, 1e-3, steps=0)
    with pytest.raises(ValueError):
        ss.droop(lambda v, t: 0.0, 0.6, -1e-3)


def test_freq_error_sign_and_size():
    assert ss.freq_error(1.01e9) == pytest.approx(0.01)
    assert ss.freq_error(0.98e9) == pytest.approx(-0.02)
    # it is the model's g / (T_ref - g)
    f = 1.013e9
    g = m.T_REF - ss.N / f
    assert ss.freq_error(f) == pytest.approx(g / (m.T_REF - g))
    with pytest.raises(ValueError):
        ss.freq_error(0.0)


def test_capture_band_limits():
    lo, hi = ss.capture_band((-200e-12, 300e-12), 10e-12, 50e-12)
    g_lo, g_hi = -160e-12, 340e-12
    assert lo == pytest.approx(g_lo / (m.T_REF - g_lo))
    assert hi == pytest.approx(g_hi / (m.T_REF - g_hi))
    # an open side stops at half a reference period
    lo2, hi2 = ss.capture_band((-math.inf, 300e-12), 10e-12, 50e-12)
    g = -m.T_REF / 2 + 40e-12
    assert lo2 == pytest.approx(g / (m.T_REF - g))
    assert hi2 == pytest.approx(hi)
    with pytest.raises(ValueError):
        ss.capture_band((300e-12, -200e-12), 0, 0)


def _linear_ring(f0=1e9, slope=1e9, v0=0.6):
    vs = [0.3, 0.6, 0.9, 1.2]
    return m.MeasuredRing(vs, [f0 + slope * (v - v0) for v in vs])


@pytest.mark.parametrize("side", [-1, 1])
def test_capture_band_matches_the_models_first_cycle(side):
    """A wake just inside the band loses no first cycle in the model; just outside, it does."""
    ring = _linear_ring()
    cap, x0, excess = (-150e-12, 200e-12), 5e-12, 40e-12
    lo, hi = ss.capture_band(cap, x0, excess)
    edge = hi if side > 0 else lo
    for inside, fe in ((True, edge - side * 2e-4), (False, edge + side * 2e-4)):
        f_wake = ss.N * m.F_REF * (1 + fe)
        v_wake = 0.6 + (f_wake - 1e9) / 1e9
        run = m.realign_run(ring, v_wake, ss.N, 20e-6, np.full(3, m.T_REF), 3e-12, 1.0, 0.0,
                            x0, start="parked", startup_excess=excess, capture=cap)
        assert bool(run["lost"][0]) is (not inside)


def test_ring_at_and_lock_vctrl():
    vs = [0.5, 0.7]
    f_by = {0: [0.9e9, 1.1e9], 10: [0.8e9, 1.0e9]}
    r5 = ss.ring_at(vs, f_by, (0, 10), 5)
    assert r5.f(0.5) == pytest.approx(0.85e9)
    assert ss.lock_vctrl(ss.ring_at(vs, f_by, (0, 10), 0)) == pytest.approx(0.6)
    assert ss.lock_vctrl(r5) == pytest.approx(0.65)
    # beyond the points: the outermost segment's line
    assert ss.lock_vctrl(ss.ring_at(vs, f_by, (0, 10), 10)) == pytest.approx(0.7)
    assert ss.lock_vctrl(ss.ring_at([0.5, 0.6], {0: [0.8e9, 0.9e9], 1: [0.8e9, 0.9e9]},
                                    (0, 1), 0)) == pytest.approx(0.7)


def test_tempco_ppm_each_side():
    f_by = {-10: [0.99e9], 0: [1.0e9], 10: [0.98e9]}
    lo, hi = ss.tempco_ppm(f_by, (-10, 0, 10), 0)
    assert lo == pytest.approx((1.0 / 0.99 - 1) / 10 * 1e6)
    assert hi == pytest.approx(-2000.0)


def test_classify():
    w = (0.3, 0.95)
    assert ss.classify(w, 0.6, False, True, 0) == (False, "")
    assert ss.classify(w, 0.6, False, True, 2) == (False, "2 cycle(s) lost, relocked")
    need, why = ss.classify(w, 0.6, True, False, 0)
    assert need and "slip" in why
    need, why = ss.classify(w, 0.6, False, False, 3)
    assert need and "no relock" in why
    need, why = ss.classify(w, 0.97, False, True, 0)
    assert need and "window" in why


def _row(**kw):
    r = {k: 0 for k in ss.CSV_FIELDS}
    r.update(corner="tt", why="", outside=False, slip=False, relocked=True, band_search=False)
    r.update(kw)
    return r


def test_csv_round_trip_and_worst_case(tmp_path):
    rows = [_row(standby_s=1e-3, relock_us=0.3, freq_err_wake_pct=0.2),
            _row(standby_s=1e-2, relock_us=0.5, freq_err_wake_pct=-0.4),
            _row(standby_s=1e-4, relock_us=0.5, freq_err_wake_pct=0.1)]
    p = tmp_path / "s.csv"
    ss.write_csv(p, rows)
    back = ss.read_cases(p)
    assert [r["standby_s"] for r in back] == [1e-3, 1e-2, 1e-4]
    assert ss.worst_case(back)["standby_s"] == 1e-2
    rows.append(_row(standby_s=1e-5, relock_us=math.nan, band_search=True,
                     freq_err_wake_pct=3.0, slip=True))
    rows.append(_row(standby_s=1e-6, relock_us=0.1, band_search=True, freq_err_wake_pct=-1.0))
    ss.write_csv(p, rows)
    w = ss.worst_case(ss.read_cases(p))
    assert w["standby_s"] == 1e-5 and w["slip"] is True


def test_read_cases_fails_on_garbled_input(tmp_path):
    p = tmp_path / "s.csv"
    p.write_text("corner,standby_s\ntt,1e-3\n")
    with pytest.raises(ValueError):
        ss.read_cases(p)
    ss.write_csv(p, [_row(standby_s=1e-3)])
    text = p.read_text().replace("1e-3", "abc").replace("0.001", "abc")
    p.write_text(text)
    with pytest.raises(ValueError):
        ss.read_cases(p)
    ss.write_csv(p, [_row(outside="maybe")])
    with pytest.raises(ValueError):
        ss.read_cases(p)
    ss.write_csv(p, [])
    with pytest.raises(ValueError):
        ss.read_cases(p)


def test_table_sets_the_three_drifts_side_by_side(tmp_path, capsys):
    base = dict(temp0_c=125.0, standby_s=1e-2, v_wake_v=0.9, relock_freq_err_pct=0.01,
                relock_phase_err_ps=1.0, capture_lo_pct=-30.0, capture_hi_pct=5.0)
    rows = [_row(drift_c_per_ms=0.0, freq_err_wake_pct=14.5, relock_us=7.5, lost=3, **base),
            _row(drift_c_per_ms=1.0, freq_err_wake_pct=15.2, relock_us=0.5, lost=0, **base),
            _row(drift_c_per_ms=-1.0, freq_err_wake_pct=13.4, relock_us=20.0, relocked=False,
                 band_search=True, cold_lock_us=9.76, why="no relock within the run", lost=7,
                 **base)]
    p = tmp_path / "s.csv"
    ss.write_csv(p, rows)
    ss.table(p)
    line = capsys.readouterr().out.splitlines()[2]
    assert "| +14.50 / +15.20 / +13.40 |" in line
    assert "| 7.50 / 0.50 / search |" in line
    assert "| 3 / 0 / 7 |" in line
    assert "0: relock over 1 us" in line and "-1: band search again" in line
    assert "cold lock 9.76 us" in line
    assert "beyond its measured points" not in line
    rows[0]["beyond"] = ss.BEYOND_MARK
    ss.write_csv(p, rows)
    ss.table(p)
    line = capsys.readouterr().out.splitlines()[2]
    assert f"| {ss.BEYOND_MARK} / 0 / 0 |" in line and "beyond its measured points" in line
    ss.write_csv(p, rows[:2])
    with pytest.raises(ValueError):
        ss.table(p)


def test_cycles_beyond_counts_both_sides():
    x = np.array([-300e-12, -100e-12, 0.0, 250e-12, 400e-12, 1e-9])
    assert ss.cycles_beyond(x, (-200e-12, 300e-12)) == 3
    assert ss.cycles_beyond(x, (-400e-12, 2e-9)) == 0
    with pytest.raises(ValueError):
        ss.cycles_beyond(x, (-math.inf, 300e-12))
    with pytest.raises(ValueError):
        ss.cycles_beyond(np.array([0.0, math.nan]), (-1e-10, 1e-10))
