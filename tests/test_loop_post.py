"""benches/loop_post.py on a synthetic loop run with known figures, and on broken runs."""
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from test_measure import PS, T_REF, VDD, grid, pulses, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "loop_post.py"


def run_post(folder, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("*"):
            name, value = line.split("=")
            out[name.strip()] = float(value)
    return out


def synthetic_run(folder, errors, i_mean=-4e-3, pm_index=0.0):
    """A loop run: REF, DIV late by `errors`, a 1 GHz CLKOUT with phase modulation at f_ref,
    VCTRL flat, and a supply current of mean i_mean (A, negative: delivered)."""
    n = len(errors)
    r = 2e-9 + T_REF * np.arange(n)
    d = r + np.asarray(errors)
    t = grid(0.0, r[-1] + T_REF - 1e-9, 1e-12, 4e-12, seed=7)
    phase = 2 * np.pi * 1e9 * t + pm_index * np.sin(2 * np.pi * t / T_REF)
    clk = VDD / 2 * (1 + np.tanh(4 * np.sin(phase)))
    isup = i_mean * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * t))
    vecs = [("ref", t, pulses(t, r, r + T_REF / 2)), ("div", t, pulses(t, d, d + 300e-12)),
            ("clkout", t, clk), ("vctrl", t, 0.6 + 0 * t), ("isup", t, isup)]
    write_wrdata(folder / "loop.txt", vecs, header=False)


def test_known_figures(tmp_path):
    err = np.concatenate((150 * PS * 0.6 ** np.arange(30), [4, -3, 2, -1, 0, 6, -2, 1, 0, 3]))
    err[30:] *= PS
    synthetic_run(tmp_path, err, i_mean=-4e-3, pm_index=2 * 10 ** (-40 / 20))
    res = run_post(tmp_path)
    assert res.returncode == 0, res.stderr
    f = figures(res.stdout)
    assert f["lock_error_ps"] == pytest.approx(6.0, abs=0.1)
    assert f["lock_spread_ps"] == pytest.approx(9.0, abs=0.1)
    assert f["power_mw"] == pytest.approx(4.8, rel=1e-3)
    # phase modulation of index 2*10^(-40/20): sidebands near -40 dBc (a square-ish clock)
    assert f["spur_dbc"] == pytest.approx(-40.0, abs=0.6)
    csv = np.loadtxt(tmp_path / "lock_cycles.csv", delimiter=",", skiprows=1)
    np.testing.assert_allclose(csv[:, 1], err / PS, atol=0.1)


def test_missing_waveforms_fail(tmp_path):
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "not found" in res.stderr


def test_garbled_waveforms_fail(tmp_path):
    (tmp_path / "loop.txt").write_text("0 0.0 0 1.2 0 x 0 0.6 0 -1e-3\n1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n")
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "non-numeric" in res.stderr
