"""ibrim.gate and benches/outbuf_post.py (the output buffer's enable) on signals with known
answers, and on broken inputs."""
import importlib.util
import pathlib

import numpy as np
import pytest

from ibrim import gate
from test_measure import VDD, grid, printed_figures, pulses, run_post_script, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "outbuf_post.py"
PS = 1e-12
NS = 1e-9


def t_axis(t1, seed=3):
    return grid(0.0, t1, 0.5 * PS, 2 * PS, seed)


# ---------------------------------------------------------------- pulses

@pytest.mark.parametrize("short_first", [True, False])
def test_pulses_shortest_high_and_low_either_order(short_first):
    # a clock of 400 ps high / 600 ps low with one 120 ps high pulse and one 250 ps low gap
    rises = [1 * NS, 2 * NS, 3 * NS, 4 * NS]
    falls = [1.4 * NS, 2.4 * NS, 3.4 * NS, 4.4 * NS]
    if short_first:
        falls[0] = 1.12 * NS           # 120 ps high
        rises[3] = 3.65 * NS           # 250 ps low before it
    else:
        falls[3] = 4.12 * NS           # 120 ps high, the last pulse
        rises[1] = 1.65 * NS           # 250 ps low, the first gap
    t = t_axis(5.5 * NS)
    v = pulses(t, rises, falls)
    highs, lows = gate.pulses(t, v, VDD)
    assert highs.min() == pytest.approx(120 * PS, abs=1 * PS)
    assert lows.min() == pytest.approx(250 * PS, abs=1 * PS)
    assert highs.size == 4 and lows.size == 3


def test_pulses_garbled_input_fails():
    t = t_axis(2 * NS)
    v = pulses(t, [0.5 * NS], [1.0 * NS])
    with pytest.raises(ValueError):
        gate.pulses(t, v[:-1], VDD)
    v2 = v.copy()
    v2[10] = np.nan
    with pytest.raises(ValueError):
        gate.pulses(t, v2, VDD)
    with pytest.raises(ValueError):
        gate.pulses(t[::-1], v, VDD)


# ---------------------------------------------------------------- runts

def bump(t, t0, height, width=150 * PS, tau=15 * PS):
    """A smooth excursion from 0 to `height` (V) and back, starting near t0."""
    s = lambda e: 0.5 * (1 + np.tanh((t - e) / tau))
    return height * (s(t0) - s(t0 + width))


def test_runts_counted_rising_and_falling():
    t = t_axis(6 * NS)
    v = pulses(t, [1 * NS, 4 * NS], [1.5 * NS, 5 * NS])       # two whole pulses
    v = v + bump(t, 2.5 * NS, 0.5 * VDD)                       # a runt from low
    v = v - bump(t, 4.4 * NS, 0.5 * VDD)                       # a runt from high (inside pulse 2)
    n, at = gate.runts(t, v, VDD)
    assert n == 2
    assert at[0] == pytest.approx(2.5 * NS, abs=60 * PS)
    assert at[1] == pytest.approx(4.4 * NS, abs=60 * PS)


@pytest.mark.parametrize("height, count", [(0.79, 1), (0.81, 0), (0.19, 0), (0.21, 1)])
def test_runts_thresholds(height, count):
    t = t_axis(3 * NS)
    v = bump(t, 1 * NS, height * VDD, width=300 * PS)
    assert gate.runts(t, v, VDD)[0] == count


def test_runts_whole_clock_none_and_edge_start_fails():
    t = t_axis(5 * NS)
    v = pulses(t, [1 * NS, 2 * NS, 3 * NS], [1.5 * NS, 2.5 * NS, 3.5 * NS])
    assert gate.runts(t, v, VDD)[0] == 0
    with pytest.raises(ValueError):
        gate.runts(t, v + 0.5 * VDD * (t < 0.1 * NS), VDD)    # starts at mid-rail
    with pytest.raises(ValueError):
        gate.runts(t[: np.searchsorted(t, 1.0 * NS)], v[: np.searchsorted(t, 1.0 * NS)], VDD)


# ---------------------------------------------------------------- cycles

def test_edge_cycles_known_counts():
    in_rise = np.arange(0, 20) * NS
    delay = 250 * PS
    # enabled at 0.3 ns, OUT's first pulse from the IN edge at 2 ns (the second after it);
    # disabled at 10.7 ns, OUT's last pulse from the IN edge at 12 ns (the second after it)
    out_rise = np.arange(2, 13) * NS + delay
    on, off = gate.edge_cycles(in_rise, [(0.3 * NS, True), (10.7 * NS, False)], out_rise)
    assert list(on) == [2] and list(off) == [2]
    # a first pulse one cycle later and a last pulse one cycle earlier read 3 and 1
    out_rise = np.arange(3, 12) * NS + delay
    on, off = gate.edge_cycles(in_rise, [(0.3 * NS, True), (10.7 * NS, False)], out_rise)
    assert list(on) == [3] and list(off) == [1]


def test_edge_cycles_no_pulse_after_disable_is_zero_and_no_start_fails():
    in_rise = np.arange(0, 20) * NS
    on, off = gate.edge_cycles(in_rise, [(0.3 * NS, True), (10.7 * NS, False)],
                               np.arange(2, 10) * NS + 0.2 * NS)
    assert list(off) == [0]
    with pytest.raises(ValueError):
        gate.edge_cycles(in_rise, [(0.3 * NS, True), (10.7 * NS, False)],
                         np.arange(11, 15) * NS + 0.2 * NS)
    with pytest.raises(ValueError):
        gate.edge_cycles(in_rise, [(10.7 * NS, False), (0.3 * NS, True)], in_rise)


# ---------------------------------------------------------------- settling

def test_settle_times_known_ramp_both_ways():
    # IN falls at 0.5 + k ns, rises at k ns; gb steps up after the fall at 1.5 ns and down after
    # the fall at 4.5 ns, each a linear ramp of 200 ps starting 100 ps after the fall
    t = t_axis(7 * NS)
    in_fall = (np.arange(0, 7) + 0.5) * NS
    in_rise = np.arange(0, 8) * NS
    up = np.clip((t - 1.6 * NS) / (200 * PS), 0, 1)
    dn = np.clip((t - 4.6 * NS) / (200 * PS), 0, 1)
    gb = VDD * (up - dn)
    settle, margin = gate.settle_times(t, gb, VDD, in_fall, in_rise)
    # within 10 % of the rail: 90 % of the ramp, 280 ps after the fall; margin 500 - 280 ps
    np.testing.assert_allclose(np.sort(settle), [280 * PS, 280 * PS], atol=2 * PS)
    np.testing.assert_allclose(margin, [220 * PS, 220 * PS], atol=2 * PS)
    # a slower fall than rise is the one that reads
    dn2 = np.clip((t - 4.6 * NS) / (400 * PS), 0, 1)
    settle, margin = gate.settle_times(t, VDD * (up - dn2), VDD, in_fall, in_rise)
    assert settle.max() == pytest.approx(460 * PS, abs=2 * PS)
    assert margin.min() == pytest.approx(40 * PS, abs=2 * PS)


def test_settle_times_unsettled_fails():
    t = t_axis(3 * NS)
    gb = VDD * np.clip((t - 2.7 * NS) / (400 * PS), 0, 1)     # past mid-rail, not settled
    with pytest.raises(ValueError):
        gate.settle_times(t, gb, VDD, [0.5 * NS, 1.5 * NS, 2.5 * NS], [1 * NS, 2 * NS, 3 * NS])


# ---------------------------------------------------------------- the post's runt measure

def load_post():
    spec = importlib.util.spec_from_file_location("outbuf_post", POST)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


post = load_post()


def clock(t, period, t0=0.2 * NS, high=None, until=None):
    """A 0..VDD clock of `period` from t0 (high for `high`, default half), rises and falls
    listed; stops (low) after `until`."""
    high = period / 2 if high is None else high
    end = t[-1] - period if until is None else until
    rises = np.arange(t0, end, period)
    return list(rises), list(rises + high)


def train(t, period=1 * NS, delay=250 * PS):
    """IN and OUT of a clean buffer: OUT is IN a delay later."""
    r, f = clock(t, period)
    return (pulses(t, r, f), pulses(t, [x + delay for x in r], [x + delay for x in f]),
            r, f)


def test_runts_clean_train_none():
    t = t_axis(12 * NS)
    v_in, v_out, _, _ = train(t)
    f = post.runt_figures(t, v_in, t, v_out, VDD)
    assert f["runt_count"] == 0 and f["partial_peak_mv"] == 0
    assert f["min_high_ps"] == pytest.approx(500, abs=2)
    assert f["min_low_ps"] == pytest.approx(500, abs=2)
    assert f["min_pulse_pct"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("kind", ["cut", "partial", "dip", "gap"])
def test_runts_one_at_a_known_place(kind):
    # a clean 1 GHz train with one pulse spoilt near 5.45 ns: cut to 200 ps, replaced by a
    # partial rise to 0.6 VDD, a partial dip to 0.4 VDD inside a high pulse, or the low pulse
    # after it cut to 200 ps
    t = t_axis(12 * NS)
    r, f = clock(t, 1 * NS)
    d = 250 * PS
    orr, off = [x + d for x in r], [x + d for x in f]
    k = 5                                      # IN's pulse from 5.2 ns: OUT from 5.45 ns
    extra = 0
    if kind == "cut":
        off[k] = orr[k] + 200 * PS
    elif kind == "partial":
        del orr[k], off[k]
        extra = bump(t, 5.45 * NS, 0.6 * VDD)
    elif kind == "dip":
        extra = -bump(t, 5.45 * NS + 100 * PS, 0.6 * VDD, width=100 * PS)
    else:
        orr[k + 1] = off[k] + 200 * PS
        # (the runt is the low gap, from 5.95 ns; the high pulse after it is 700 ps long)
    v_out = pulses(t, orr, off) + extra
    fig = post.runt_figures(t, pulses(t, r, f), t, v_out, VDD)
    assert fig["runt_count"] == 1, fig
    at = 5.95 * NS if kind == "gap" else 5.45 * NS
    assert fig["runt_times"][0] == pytest.approx(at, abs=120 * PS)
    if kind in ("partial", "dip"):
        assert fig["partial_peak_mv"] == pytest.approx(0.6 * VDD * 1e3, abs=15)
        assert fig["min_pulse_pct"] == pytest.approx(100, abs=0.5)
    else:
        assert fig["partial_peak_mv"] == 0
        assert fig["min_pulse_pct"] == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("higher_first", [True, False])
def test_runts_two_partials_worst_picked(higher_first):
    t = t_axis(12 * NS)
    r, f = clock(t, 1 * NS, until=4.5 * NS)
    a, b = (0.7, 0.3) if higher_first else (0.3, 0.7)
    v_out = pulses(t, r, f) + bump(t, 6.2 * NS, a * VDD) + bump(t, 8.2 * NS, b * VDD)
    r_in, f_in = clock(t, 1 * NS)
    fig = post.runt_figures(t, pulses(t, r_in, f_in), t, v_out, VDD)
    assert fig["runt_count"] == 2
    assert fig["partial_peak_mv"] == pytest.approx(0.7 * VDD * 1e3, abs=15)
    np.testing.assert_allclose(fig["runt_times"], [6.2 * NS, 8.2 * NS], atol=100 * PS)


@pytest.mark.parametrize("shorter_first", [True, False])
def test_runts_two_short_pulses_shortest_picked(shorter_first):
    t = t_axis(12 * NS)
    r, f = clock(t, 1 * NS)
    f = list(f)
    w1, w2 = (150 * PS, 300 * PS) if shorter_first else (300 * PS, 150 * PS)
    f[3], f[7] = r[3] + w1, r[7] + w2
    fig = post.runt_figures(t, pulses(t, *clock(t, 1 * NS)), t, pulses(t, r, f), VDD)
    assert fig["runt_count"] == 2
    assert fig["min_high_ps"] == pytest.approx(150, abs=2)
    assert fig["min_pulse_pct"] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("width_ps, count", [(455, 0), (445, 1), (250, 1)])
def test_runts_width_threshold_against_in(width_ps, count):
    # IN high 500 ps: 0.9 of it is 450 ps; a pulse of half IN's width (a factor of 2) is a runt
    t = t_axis(8 * NS)
    r, f = clock(t, 1 * NS)
    f2 = list(f)
    f2[3] = r[3] + width_ps * PS
    fig = post.runt_figures(t, pulses(t, r, f), t, pulses(t, r, f2), VDD)
    assert fig["runt_count"] == count


@pytest.mark.parametrize("height, count", [(0.89, 1), (0.11, 1), (0.09, 0)])
def test_runts_partial_levels(height, count):
    # a lone excursion from the low rail: to 0.89 VDD a runt (never 90 %), to 0.11 a runt
    # (past 10 %), to 0.09 none
    t = t_axis(8 * NS)
    r, f = clock(t, 1 * NS, until=2.5 * NS)
    v = pulses(t, r, f) + bump(t, 5 * NS, height * VDD, width=300 * PS)
    fig = post.runt_figures(t, pulses(t, *clock(t, 1 * NS)), t, v, VDD)
    assert fig["runt_count"] == count
    assert fig["partial_count"] == count


def test_scan_pulses_edges_known_and_bad_records_fail():
    t = t_axis(6 * NS)
    v = pulses(t, [1 * NS, 3 * NS], [2 * NS, 4.5 * NS])
    edges, partials = post.scan_pulses(t, v, VDD)
    assert [r for _, r in edges] == [True, False, True, False]
    np.testing.assert_allclose(np.array([x for x, _ in edges]) / NS, [1, 2, 3, 4.5], atol=2e-3)
    assert partials == []
    with pytest.raises(ValueError):
        post.scan_pulses(t, v + 0.5 * VDD * (t < 0.1 * NS), VDD)      # starts off a rail
    i = np.searchsorted(t, 1.0 * NS)
    with pytest.raises(ValueError):
        post.scan_pulses(t[:i], v[:i], VDD)                            # ends inside an edge
    v2 = v.copy()
    v2[100] = np.nan
    with pytest.raises(ValueError):
        post.scan_pulses(t, v2, VDD)
    with pytest.raises(ValueError):
        post.scan_pulses(t[::-1], v, VDD)
    with pytest.raises(ValueError):
        post.scan_pulses(t, v[:-1], VDD)


def test_runt_figures_no_whole_pulse_fails():
    t = t_axis(6 * NS)
    v_in = pulses(t, *clock(t, 1 * NS))
    with pytest.raises(ValueError):
        post.runt_figures(t, v_in, t, np.zeros_like(t), VDD)          # OUT never pulses
    with pytest.raises(ValueError):
        post.runt_figures(t, np.zeros_like(t), t, v_in, VDD)          # IN never pulses


def test_pulses_lost_and_phase_gap_known():
    t = t_axis(12 * NS)
    r, f = clock(t, 1 * NS)
    d = 250 * PS
    orr = [x + d for k, x in enumerate(r) if k != 6]
    off = [x + d for k, x in enumerate(f) if k != 6]
    v_in = pulses(t, r, f)
    assert post.pulses_lost(t, v_in, t, pulses(t, orr, off), VDD, 1 * NS) == 1
    assert post.pulses_lost(t, v_in, t, pulses(t, [x + d for x in r], [x + d for x in f]),
                            VDD, 1 * NS) == 0
    rise = np.array(r)
    # edges at phases 0.1, 0.35, 0.6 of the period: the largest gap 0.5 (0.6 back to 1.1)
    edges = [2.2 * NS + 0.1 * NS, 4.2 * NS + 0.35 * NS, 6.2 * NS + 0.6 * NS]
    assert post.phase_gap_pct(edges, rise, 1 * NS) == pytest.approx(50, abs=0.5)


# ---------------------------------------------------------------- the post script

def gated_copy(t, period, ck_edges, delay=250 * PS, lag=2, t0=0.2 * NS):
    """IN, OUT, CKEN and gb of an ideal enable: the pulse of IN rising edge k passes when CKEN
    was high at IN falling edge k - lag (the flops), gb = NOT q2, changing 100 ps after a fall."""
    n = int(t[-1] / period) + 1
    in_r = np.arange(n) * period + t0
    in_f = in_r + period / 2
    ck_r = [x for x, up in ck_edges if up]
    ck_f = [x for x, up in ck_edges if not up]
    ck_at = lambda x: sum(1 for a in ck_r if a < x) > sum(1 for b in ck_f if b < x)
    q = [ck_at(f) for f in in_f]
    on = [k for k in range(lag, n) if q[k - lag]]
    out_r = [in_r[k] + delay for k in on if in_f[k] + delay < t[-1] - 0.2 * NS]
    out_f = [in_f[k] + delay for k in on if in_f[k] + delay < t[-1] - 0.2 * NS]
    gb_r = [in_f[k - 1] + 100 * PS for k in range(lag, n) if not q[k - lag] and q[k - lag - 1]]
    gb_f = [in_f[k - 1] + 100 * PS for k in range(lag, n) if q[k - lag] and not q[k - lag - 1]]
    v_in = pulses(t, in_r, in_f)
    v_out = pulses(t, out_r, out_f)
    v_ck = pulses(t, ck_r, ck_f)
    v_gb = VDD - pulses(t, gb_f, gb_r)
    return v_in, v_out, v_ck, v_gb


T_END = 48 * NS


def en_wave(t, off):
    """EN of the sweep copies: low at the start, high from 0.1 ns, then low for 10 1/16 ns and
    high for 6 1/16 ns, from 5 ns + off, three times."""
    falls = [5 * NS + off + k * 16.125 * NS for k in range(3)]
    rises = [0.1 * NS] + [x + 10.0625 * NS for x in falls]
    return pulses(t, rises, falls), falls, rises


def write_gate(folder, garble=None):
    t = grid(0.0, T_END, 1 * PS, 3 * PS, 5)
    a = gated_copy(t, 1 * NS, [(4.3 * NS, True), (14.1 * NS, False), (20.6 * NS, True),
                              (30.2 * NS, False)])
    b = gated_copy(t, 1 / 1.4e9, [(3.3 * NS, True), (12.1 * NS, False), (18.6 * NS, True),
                                 (27.2 * NS, False)])
    zero = np.zeros_like(t) + 2e-6
    vecs = [("v(in1)", t, a[0]), ("v(out1)", t, a[1]), ("v(ck1)", t, a[2]), ("v(xg1.gb)", t, a[3]),
            ("v(in14)", t, b[0]), ("v(out14)", t, b[1]), ("v(ck14)", t, b[2]),
            ("v(xg14.gb)", t, b[3]), ("v(outph)", t, zero), ("v(outpl)", t, zero + 1e-3)]
    # EN swept with CKEN high: OUT is IN a delay later throughout
    for key, off in (("a", 0.0), ("b", 0.0625 * NS)):
        v_in, v_out, _, _ = train(t)
        v_en, _, _ = en_wave(t, off)
        vecs += [(f"v(ine{key})", t, v_in), (f"v(oute{key})", t, v_out), (f"v(en{key})", t, v_en)]
    # CKEN falling with EN and rising 1 ns after it
    for key, off in (("a", 0.0), ("b", 0.0625 * NS)):
        _, falls, rises = en_wave(t, off)
        ck = [(1.0 * NS, True)] + sorted([(x, False) for x in falls]
                                         + [(x + 1 * NS, True) for x in rises[1:]])
        v_in, v_out, v_ck, _ = gated_copy(t, 1 * NS, ck)
        vecs += [(f"v(inr{key})", t, v_in), (f"v(outr{key})", t, v_out),
                 (f"v(ckr{key})", t, v_ck)]
    if garble == "column":
        vecs = vecs[:-1]
    if garble == "runt":
        vecs[1] = ("v(out1)", t, a[1] + bump(t, 16.2 * NS, 0.5 * VDD))
    if garble == "en_runt":
        i = [n for n, _, _ in vecs].index("v(outeb)")
        _, tt, v = vecs[i]
        vecs[i] = ("v(outeb)", tt, v - bump(tt, 21.5 * NS, 0.7 * VDD, width=100 * PS))
    if garble == "nan":
        a1 = a[1].copy()
        a1[500] = np.nan
        vecs[1] = ("v(out1)", t, a1)
    write_wrdata(folder / "gate.txt", vecs)


def run_post(folder):
    return run_post_script(POST, folder, VDD)


figures = printed_figures


def test_post_known_figures(tmp_path):
    write_gate(tmp_path)
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    for p in ("gate1g_", "gate1g4_", "en1g_", "rst1g_"):
        assert f[p + "runt_count"] == 0 and f[p + "partial_peak_mv"] == 0
    assert f["runt_count"] == 0 and f["partial_peak_mv"] == 0
    assert f["gate1g_min_high_ps"] == pytest.approx(500, abs=2)
    assert f["gate1g4_min_high_ps"] == pytest.approx(357.1, abs=2)
    assert f["gate1g_min_low_ps"] == pytest.approx(500, abs=2)
    assert f["min_pulse_pct"] == pytest.approx(100, abs=0.6)
    # CKEN at 4.3 ns: sampled by IN's fall at 4.7 ns, passed from the IN edge at 6.2 ns (2nd)
    assert f["gate1g_on_cycles_min"] == 2 and f["gate1g_on_cycles_max"] == 2
    assert 1 <= f["gate1g_off_cycles_min"] <= f["gate1g_off_cycles_max"] <= 2
    # gb: a tanh edge (tau 15 ps) centred 100 ps after IN's fall, within 10 % of its rail
    # tau * atanh(0.8) = 16.5 ps after its centre
    assert f["gate1g_settle_ps"] == pytest.approx(116.5, abs=3)
    assert f["gate1g_settle_margin_ps"] == pytest.approx(500 - f["gate1g_settle_ps"], abs=1)
    assert f["en1g_pulses_lost"] == 0
    assert f["en1g_en_falls"] == 6 and f["en1g_en_rises"] == 6
    # falls at phases 0.8, 0.925, 0.05 (a) and 0.8625, 0.9875, 0.1125 (b): the gap 0.1125 to 0.8
    assert f["en1g_phases_max_gap_pct"] == pytest.approx(68.75, abs=0.5)
    # CKEN falls at 5 ns + k 16.125 ns (phase 0.8 + k/8) and rises at 16.0625 ns + ...
    assert 1 <= f["rst1g_off_cycles_min"] <= f["rst1g_off_cycles_max"] <= 2
    assert 2 <= f["rst1g_on_cycles_min"] <= f["rst1g_on_cycles_max"] <= 3
    assert f["gate_off_high_mv"] == pytest.approx(0.002, abs=1e-4)
    assert f["gate_off_low_mv"] == pytest.approx(1.002, abs=1e-3)


def test_post_counts_a_runt(tmp_path):
    write_gate(tmp_path, garble="runt")
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f["gate1g_runt_count"] == 1 and f["runt_count"] == 1
    assert f["gate1g_partial_peak_mv"] == pytest.approx(600, abs=15)
    assert "* gate1g_runts at (ns): 16.1" in r.stdout or "* gate1g_runts at (ns): 16.2" in r.stdout


def test_post_counts_a_runt_in_the_en_sweep(tmp_path):
    # a dip to 0.3 VDD inside OUT's high pulse of 21.45 to 21.95 ns in Xeb: one runt, 840 mV
    write_gate(tmp_path, garble="en_runt")
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f["en1g_runt_count"] == 1 and f["runt_count"] == 1
    assert f["gate1g_runt_count"] == 0 and f["rst1g_runt_count"] == 0
    assert f["en1g_partial_peak_mv"] == pytest.approx(840, abs=15)
    assert f["partial_peak_mv"] == pytest.approx(840, abs=15)


@pytest.mark.parametrize("garble", ["column", "missing", "nan"])
def test_post_garbled_or_missing_fails(tmp_path, garble):
    if garble != "missing":
        write_gate(tmp_path, garble=garble)
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert not figures(r.stdout)


def test_enable_edges_late_edges_cut_the_count():
    # CKEN rises at 2.3 ns, falls at 8.1 ns, rises again 3 periods before the end (17.2 ns of
    # 20 ns) and falls at 19 ns: those two and everything after the first of them are left out,
    # and the off count of the fall at 8.1 ns sees no pulse from the rise at 17.2 ns
    t = t_axis(20 * NS)
    v_ck = pulses(t, [2.3 * NS, 17.2 * NS], [8.1 * NS, 19 * NS])
    en, cut = post.enable_edges(t, v_ck, VDD, t[-1], 1 * NS)
    assert [r for _, r in en] == [True, False]
    assert cut == pytest.approx(17.2 * NS, abs=2 * PS)
    in_r = [0.2 * NS + k * NS for k in range(20)]
    v_in = pulses(t, in_r, [x + 0.5 * NS for x in in_r])
    out_r = [x + 0.25 * NS for x in in_r if 4.15 * NS <= x <= 9.25 * NS or x >= 19.15 * NS]
    v_out = pulses(t, out_r, [x + 0.5 * NS for x in out_r if x + 0.5 * NS < t[-1]])
    c = post.cycle_figures(t, v_in, t, v_out, en, VDD, cut)
    assert c["on_cycles_min"] == 2 and c["off_cycles_max"] == 2
    # a late falling edge alone also cuts: CKEN falling 2 periods before the end is left out
    en2, cut2 = post.enable_edges(t, pulses(t, [2.3 * NS, 12 * NS], [8.1 * NS, 18 * NS]), VDD,
                                  t[-1], 1 * NS)
    assert [r for _, r in en2] == [True, False, True] and cut2 == pytest.approx(18 * NS, abs=2 * PS)
    with pytest.raises(ValueError):
        post.enable_edges(t, pulses(t, [16 * NS], [17 * NS]), VDD, t[-1], 1 * NS)


def test_runt_figures_edge_cut_by_the_end_left_out():
    # the record ends inside OUT's last rising edge: left out, no runt; the strict scan fails
    t = t_axis(6.2 * NS)
    r, f = clock(t, 1 * NS, until=5.9 * NS)
    orr = [x + 250 * PS for x in r] + [6.2 * NS]       # a rise centred on the last sample
    off = [x + 250 * PS for x in f]
    v_out = pulses(t, orr, off)
    fig = post.runt_figures(t, pulses(t, r, f), t, v_out, VDD)
    assert fig["runt_count"] == 0 and fig["partial_peak_mv"] == 0
    with pytest.raises(ValueError):
        post.scan_pulses(t, v_out, VDD)
