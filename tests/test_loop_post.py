"""benches/loop_post.py on a synthetic loop run with known figures, and on broken runs."""
import pathlib
import re

import numpy as np
import pytest

from test_measure import (N_RATIO, PS, T_REF, VDD, clock_wave, grid, mdll_edges, printed_figures,
                          pulses, run_post_script, write_wrdata)

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "loop_post.py"


def run_post(folder, vdd=VDD):
    return run_post_script(POST, folder, vdd)


figures = printed_figures


def synthetic_run(folder, errors, div_offset=-32 * PS, i_mean=-4e-3, early_clk=None):
    """A loop run started as the bench starts it: REF edge 0 (2 ns) clocks the logic's ring_en and
    edge 1 launches the parked ring; a 1 GHz MDLL CLKOUT whose replaced edges are displaced by
    `errors` (s; errors[0] is the launch), REFD 110 ps after REF from the launch on (REFM is gated
    by the enable), DIV `div_offset` after REFD, VCTRL flat, and a supply current of mean i_mean
    (A, negative: delivered); `early_clk` (s) adds one CLKOUT pulse there (a ring started at its
    enable).  Returns the CLKOUT rising edges."""
    edges, r = mdll_edges(errors, t0=2e-9 + T_REF)
    if early_clk is not None:
        edges = np.concatenate(([early_clk], edges))
    t = grid(0.0, r[-1] + T_REF - 1e-9, 1e-12, 4e-12, seed=7)
    r_all = np.concatenate(([r[0] - T_REF], r))
    rd = r + 110e-12                     # REFD: REF through the replica of the mux's REF path
    d = rd + div_offset
    isup = i_mean * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * t))
    vecs = [("ref", t, pulses(t, r_all, r_all + T_REF / 2)),
            ("refd", t, pulses(t, rd, rd + T_REF / 2)),
            ("div", t, pulses(t, d, d + 300e-12)),
            ("clkout", t, clock_wave(edges, t)), ("vctrl", t, 0.6 + 0 * t), ("isup", t, isup)]
    write_wrdata(folder / "loop.txt", vecs, header=False)
    return edges, t[-1]


def ideal_spur_dbc(edges, t_start, t_stop, f0=1e9, f_ref=1 / T_REF):
    """Larger sideband of an ideal 0/1 clock (rising at `edges`, high for 0.5 ns), by its Fourier
    integral over [t_start, t_stop]: an answer that does not go through the code under test."""
    a = np.clip(edges, t_start, t_stop)
    b = np.clip(np.asarray(edges) + 0.5e-9, t_start, t_stop)
    amp = {}
    for f in (f0 - f_ref, f0, f0 + f_ref):
        w = 2 * np.pi * f
        amp[f] = abs(np.sum(np.exp(-1j * w * a) - np.exp(-1j * w * b)) / w)
    return 20 * np.log10(max(amp[f0 - f_ref], amp[f0 + f_ref]) / amp[f0])


def test_known_figures(tmp_path):
    err = np.concatenate(([0.0], 150 * PS * 0.6 ** np.arange(29),
                          [4, -3, 2, -1, 0, 6, -2, 1, 0, 3]))
    err[30:] *= PS
    edges, t_end = synthetic_run(tmp_path, err, i_mean=-4e-3)
    res = run_post(tmp_path)
    assert res.returncode == 0, res.stderr
    f = figures(res.stdout)
    assert f["lock_error_ps"] == pytest.approx(6.0, abs=0.1)
    assert f["lock_spread_ps"] == pytest.approx(9.0, abs=0.1)
    assert f["power_mw"] == pytest.approx(4.8, rel=1e-3)
    assert f["div_refd_ps"] == pytest.approx(-32.0, abs=0.1)
    expected = ideal_spur_dbc(edges, t_end - 20 * T_REF, t_end)
    assert -75 < expected < -50
    assert f["spur_dbc"] == pytest.approx(expected, abs=0.1)
    csv = np.loadtxt(tmp_path / "lock_cycles.csv", delimiter=",", skiprows=1)
    np.testing.assert_allclose(csv[:, 1], err[1:] / PS, atol=0.1)
    np.testing.assert_allclose(csv[:, 2], -32.0, atol=0.1)


def test_ring_started_before_the_launch_fails(tmp_path):
    # a CLKOUT edge 3 ns after REF edge 0 (the ring started at its enable, before the launch
    # edge): the post must stop, not read the start from it
    synthetic_run(tmp_path, np.full(40, 5 * PS), early_clk=2e-9 + 3e-9)
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "the ring was not parked" in res.stderr


def test_too_few_ref_edges_fail(tmp_path):
    # the ring_en edge and the launch alone: no cycle to read
    synthetic_run(tmp_path, np.full(40, 5 * PS))
    w = np.loadtxt(tmp_path / "loop.txt")
    w = w[w[:, 0] < 2e-9 + 1.5 * T_REF]
    np.savetxt(tmp_path / "loop.txt", w, fmt="% .8e")
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "REF edges; the start needs more than 2" in res.stderr


def test_constant_displacement_spur(tmp_path):
    # 30 ps of displacement every cycle: near 20 log10(f0 x 30 ps) = -30.5 dBc
    err = np.full(40, 30 * PS)
    edges, t_end = synthetic_run(tmp_path, err)
    res = run_post(tmp_path)
    assert res.returncode == 0, res.stderr
    f = figures(res.stdout)
    assert f["lock_error_ps"] == pytest.approx(30.0, abs=0.1)
    assert f["lock_spread_ps"] == pytest.approx(0.0, abs=0.1)
    expected = ideal_spur_dbc(edges, t_end - 20 * T_REF, t_end)
    assert expected == pytest.approx(20 * np.log10(1e9 * 30 * PS), abs=1.5)
    assert f["spur_dbc"] == pytest.approx(expected, abs=0.1)


def test_missing_waveforms_fail(tmp_path):
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "not found" in res.stderr


def test_garbled_waveforms_fail(tmp_path):
    (tmp_path / "loop.txt").write_text("0 0.0 0 1.2 0 1.2 0 x 0 0.6 0 -1e-3\n"
                                       "1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n")
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "non-numeric" in res.stderr


def test_lost_edge_in_the_last_cycles_fails(tmp_path):
    err = np.full(40, 5 * PS)
    edges, _ = synthetic_run(tmp_path, err)
    # the same run with one CLKOUT edge taken out in cycle 30: the post must stop
    w = np.loadtxt(tmp_path / "loop.txt")
    t = w[:, 0]
    clk = clock_wave(np.delete(edges, 30 * N_RATIO + 4), t)
    w[:, 7] = clk
    np.savetxt(tmp_path / "loop.txt", w, fmt="% .8e")
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "does not hold N = 10 output periods" in res.stderr


def test_latency_one_period_off_fails(tmp_path):
    # 25 ps every cycle, and the parked start's first CLKOUT edge lost: the latency read on the
    # start is one output period late, which would read -2.78 ps and pass; the post must stop
    err = np.full(40, 25 * PS)
    edges, _ = synthetic_run(tmp_path, err)
    w = np.loadtxt(tmp_path / "loop.txt")
    w[:, 7] = clock_wave(edges[1:], w[:, 0])
    np.savetxt(tmp_path / "loop.txt", w, fmt="% .8e")
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "does not pick the replaced edges" in res.stderr


@pytest.mark.parametrize("i_mean", [4e-3, 0.0])
def test_negative_or_zero_power_fails(tmp_path, i_mean):
    # a supply that takes power in (a swapped sign) or delivers none must stop the post
    synthetic_run(tmp_path, np.full(40, 5 * PS), i_mean=i_mean)
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "not a finite number above 0" in res.stderr


def sidebands(stdout):
    line = next(x for x in stdout.splitlines() if x.startswith("* sidebands:"))
    lo, up = (float(v) for v in re.findall(r"(-?[\d.]+) dBc", line))
    return lo, up


@pytest.mark.parametrize("m_am, larger", [(0.04, "upper"), (-0.04, "lower")])
def test_spur_takes_the_larger_sideband_in_both_orders(tmp_path, m_am, larger):
    # 30 ps of displacement every cycle (PM sidebands near -30 dBc) and AM of 4 % at f_ref in
    # quadrature: the AM adds to one sideband and takes from the other (by ~12 dB), its sign
    # says which
    synthetic_run(tmp_path, np.full(40, 30 * PS))
    w = np.loadtxt(tmp_path / "loop.txt")
    w[:, 7] *= 1 + m_am * np.cos(2 * np.pi / T_REF * w[:, 0] + np.pi / 2)
    np.savetxt(tmp_path / "loop.txt", w, fmt="% .8e")
    res = run_post(tmp_path)
    assert res.returncode == 0, res.stderr
    lo, up = sidebands(res.stdout)
    assert abs(up - lo) > 10
    assert (up > lo) is (larger == "upper")
    assert figures(res.stdout)["spur_dbc"] == pytest.approx(max(lo, up), abs=0.01)
