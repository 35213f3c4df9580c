"""Known answers for ibrim.model.trim_probe_lines and trim_probe_jitter (the background trim's
probe at lock as lines of the output's edge-time error)."""
import math

import numpy as np
import pytest

from ibrim import model as m


def test_slow_line_is_the_held_step_times_the_cycle_average():
    # a pattern so long that its first line sits far below the loop's bandwidth: the loop holds
    # the offset (X = p (N - 1) / (2 N) at f -> 0, rho = 1, mu = 0); the fundamental of a pulse
    # of B cycles in L has |P_1| = (step / L) |sin(pi B / L) / sin(pi / L)|
    n, step, per, bg = 10, 2e-12, 4000, 3
    f, x = m.trim_probe_lines(n, 0.2, step, per, bg)
    length = (per + 1) * bg
    p1 = step / length * abs(math.sin(math.pi * bg / length) / math.sin(math.pi / length))
    assert f[0] == pytest.approx(m.F_REF / length)
    assert x[0] == pytest.approx(p1 * (n - 1) / (2 * n), rel=1e-3)
    # and twice the step gives twice the line
    _, x2 = m.trim_probe_lines(n, 0.2, 2 * step, per, bg)
    assert x2[0] == pytest.approx(2 * x[0], rel=1e-12)


def test_lines_above_the_bandwidth_fall():
    # the loop's low-pass: the output's line over the input's, |X_m| / |P_m|, is near the held
    # (N - 1) / (2 N) well below the bandwidth and far smaller at 48 MHz
    n, step, per, bg = 10, 1e-12, 1, 32                 # L = 64, lines every 1.5625 MHz
    f, x = m.trim_probe_lines(n, 0.1, step, per, bg)
    p = np.zeros((per + 1) * bg)
    p[:bg] = step
    pm = np.abs(np.fft.fft(p) / p.size)[1:p.size // 2 + 1]
    assert f[30] == pytest.approx(48.4375e6)           # an odd line (the even ones are zero)
    assert x[30] / pm[30] < (x[0] / pm[0]) / 5


def _rj_spur(f, x, f_out, f1=1e6, f2=50e6):
    inside = (f >= f1) & (f <= f2)
    k = int(np.argmax(x))
    return (math.sqrt(2 * np.sum(x[inside] ** 2)), 20 * math.log10(2 * math.pi * f_out * x[k]),
            f[k])


def test_jitter_and_spur_from_the_lines():
    n, b, step, per, bg = 8, 0.25, 3e-12, 16, 32
    one = _rj_spur(*m.trim_probe_lines(n, b, step, per, bg), n * m.F_REF)
    alt = _rj_spur(*m.trim_probe_lines(n, b, step, per, bg, alternate=True), n * m.F_REF)
    r = m.trim_probe_jitter(n, b, step, per, bg)
    # the worse of the two patterns, figure by figure
    assert r["rj"] == pytest.approx(max(one[0], alt[0]), rel=1e-12)
    assert r["spur_dbc"] == pytest.approx(max(one[1], alt[1]), rel=1e-12)
    assert r["spur_hz"] == pytest.approx(one[2] if one[1] > alt[1] else alt[2])
    assert r["period_s"] == pytest.approx((per + 1) * bg / m.F_REF)
    # the band counts: a band that leaves lines out reads less
    assert m.trim_probe_jitter(n, b, step, per, bg, f1=10e6)["rj"] < r["rj"]
    # a rarer probe: less jitter and a lower spur
    rare = m.trim_probe_jitter(n, b, step, 4 * per, bg)
    assert rare["rj"] < r["rj"] and rare["spur_dbc"] < r["spur_dbc"]


def test_alternating_probes_have_no_mean_and_half_the_line_spacing():
    n, step, per, bg = 10, 2e-12, 3, 4                  # L = 16 cycles, the pattern 32
    f1, x1 = m.trim_probe_lines(n, 0.2, step, per, bg)
    f2, x2 = m.trim_probe_lines(n, 0.2, step, per, bg, alternate=True)
    assert f1[0] == pytest.approx(m.F_REF / 16) and f2[0] == pytest.approx(m.F_REF / 32)
    assert len(x2) == 16
    # the even lines of the alternating pattern are the lines of +step - step in 16: zero
    assert np.all(x2[1::2] < 1e-9 * x2.max())
    # and its odd lines hold the power: Parseval of the input pattern through the loop gain
    p = np.zeros(32)
    p[:bg], p[16:16 + bg] = step, -step
    pm = np.fft.fft(p) / 32
    gain = np.abs(m._cycle_gain(f2, n, 0.2, "vctrl", m.F_REF))
    assert x2 == pytest.approx(np.abs(pm[1:17]) * 0.2 / n * gain / n, rel=1e-9, abs=1e-30)


def test_every_other_update_is_the_old_dither_and_larger():
    # probes on one side with probe_per = 1: one code for one update in two, the square wave of
    # a dither between two codes; its fundamental, 1.5625 MHz, is the largest line and in band
    rj, _, f_top = _rj_spur(*m.trim_probe_lines(10, 0.2, 3e-12, 1, 32), 1e9)
    h = m.trim_probe_jitter(10, 0.2, 3e-12, 16, 32)
    assert f_top == pytest.approx(1.5625e6)
    assert rj > 1.5 * h["rj"]


@pytest.mark.parametrize("kw", [dict(step=0.0), dict(step=-1e-12), dict(step=float("nan")),
                                dict(probe_per=0), dict(bg_per=2.5), dict(b=2.5)])
def test_bad_inputs_fail(kw):
    args = dict(n=10, b=0.2, step=3e-12, probe_per=16, bg_per=32)
    args.update(kw)
    with pytest.raises(ValueError):
        m.trim_probe_lines(**args)
