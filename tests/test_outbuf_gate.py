"""ibrim.gate and benches/outbuf_post.py (the output buffer's enable) on signals with known
answers, and on broken inputs."""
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


# ---------------------------------------------------------------- the post script

def gated_copy(t, period, ck_edges, delay=250 * PS, lag=2):
    """IN, OUT, CKEN and gb of an ideal enable: the pulse of IN rising edge k passes when CKEN
    was high at IN falling edge k - lag (the flops), gb = NOT q2, changing 100 ps after a fall."""
    n = int(t[-1] / period) + 1
    in_r = np.arange(n) * period + 0.2 * NS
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


def write_gate(folder, garble=None):
    t = grid(0.0, 40 * NS, 1 * PS, 3 * PS, 5)
    a = gated_copy(t, 1 * NS, [(4.3 * NS, True), (14.1 * NS, False), (20.6 * NS, True),
                              (30.2 * NS, False)])
    b = gated_copy(t, 1 / 1.4e9, [(3.3 * NS, True), (12.1 * NS, False), (18.6 * NS, True),
                                 (27.2 * NS, False)])
    zero = np.zeros_like(t) + 2e-6
    vecs = [("v(in1)", t, a[0]), ("v(out1)", t, a[1]), ("v(ck1)", t, a[2]), ("v(xg1.gb)", t, a[3]),
            ("v(in14)", t, b[0]), ("v(out14)", t, b[1]), ("v(ck14)", t, b[2]),
            ("v(xg14.gb)", t, b[3]), ("v(outph)", t, zero), ("v(outpl)", t, zero + 1e-3)]
    if garble == "column":
        vecs = vecs[:-1]
    if garble == "runt":
        vecs[1] = ("v(out1)", t, a[1] + bump(t, 16.2 * NS, 0.5 * VDD))
    write_wrdata(folder / "gate.txt", vecs)


def run_post(folder):
    return run_post_script(POST, folder, VDD)


figures = printed_figures


def test_post_known_figures(tmp_path):
    write_gate(tmp_path)
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f["gate1g_runts"] == 0 and f["gate1g4_runts"] == 0
    assert f["gate1g_min_high_ps"] == pytest.approx(500, abs=2)
    assert f["gate1g4_min_high_ps"] == pytest.approx(357.1, abs=2)
    assert f["gate1g_min_low_ps"] == pytest.approx(500, abs=2)
    # CKEN at 4.3 ns: sampled by IN's fall at 4.7 ns, passed from the IN edge at 6.2 ns (2nd)
    assert f["gate1g_on_cycles_min"] == 2 and f["gate1g_on_cycles_max"] == 2
    assert 1 <= f["gate1g_off_cycles_min"] <= f["gate1g_off_cycles_max"] <= 2
    # gb: a tanh edge (tau 15 ps) centred 100 ps after IN's fall, within 10 % of its rail
    # tau * atanh(0.8) = 16.5 ps after its centre
    assert f["gate1g_settle_ps"] == pytest.approx(116.5, abs=3)
    assert f["gate1g_settle_margin_ps"] == pytest.approx(500 - f["gate1g_settle_ps"], abs=1)
    assert f["gate_off_high_mv"] == pytest.approx(0.002, abs=1e-4)
    assert f["gate_off_low_mv"] == pytest.approx(1.002, abs=1e-3)


def test_post_counts_a_runt(tmp_path):
    write_gate(tmp_path, garble="runt")
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert figures(r.stdout)["gate1g_runts"] == 1


@pytest.mark.parametrize("garble", ["column", "missing"])
def test_post_garbled_or_missing_fails(tmp_path, garble):
    if garble != "missing":
        write_gate(tmp_path, garble=garble)
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert not figures(r.stdout)
