"""Tests of ibrim.wave and ibrim.measure on synthetic signals with known answers."""
import numpy as np
import pytest
from scipy.special import jv

from ibrim.measure import (lock_figures, mean_power_w, realignment_displacements,
                           realignment_errors, spur_dbc, spur_levels, start_latency)
from ibrim.wave import crossings, read_wrdata

T_REF = 10e-9       # 100 MHz reference period (s)
F_REF = 1 / T_REF
F0 = 1e9            # output clock (Hz)
VDD = 1.2           # supply (V)
PS = 1e-12


def grid(t0, t1, dt_min, dt_max, seed):
    """Non-uniform time points from t0 to at least t1 (random steps)."""
    rng = np.random.default_rng(seed)
    n = int((t1 - t0) / dt_min) + 2
    t = t0 + np.concatenate(([0.0], np.cumsum(rng.uniform(dt_min, dt_max, n))))
    return t[: np.searchsorted(t, t1) + 1]


def pulses(t, rises, falls, tau=15e-12):
    """0..VDD pulses with tanh edges (10-90 % ~ 33 ps) centred on the given times."""
    s = lambda e: 0.5 * (1 + np.tanh((t[:, None] - np.asarray(e)[None, :]) / tau))
    return VDD * (s(rises).sum(axis=1) - s(falls).sum(axis=1))


def ref_div(errors, seed=1):
    """Sampled REF and DIV waves; DIV rises `errors` (s) after each REF rise."""
    n = len(errors)
    r = 1e-9 + T_REF * np.arange(n)
    d = r + np.asarray(errors)
    t = grid(0.0, n * T_REF, 1e-12, 6e-12, seed)
    return t, pulses(t, r, r + T_REF / 2), pulses(t, d, d + 500e-12), r


def measured_errors(t, ref, div):
    return realignment_errors(crossings(t, ref, VDD / 2),
                              crossings(t, div, VDD / 2), T_REF)


def write_wrdata(path, vectors, header=True):
    """Write (name, t, v) vectors as ngspice's wrdata does (% .8e, t/value pairs)."""
    cols = [c for _, t, v in vectors for c in (t, v)]
    with open(path, "w") as f:
        if header:
            f.write("".join(f" {n:<15}" for name, _, _ in vectors
                            for n in ("time", name)) + "\n")
        np.savetxt(f, np.column_stack(cols), fmt="% .8e")


def run_post_script(post, folder, vdd=VDD):
    """Run a bench's post-processing script ``post`` on the run folder ``folder``, as signoff
    runs it (SIGNOFF_DIR, SIGNOFF_VDD); the finished process."""
    import os
    import subprocess
    import sys
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(post)], env=env, capture_output=True, text=True)


def printed_figures(stdout):
    """The `name = number` figures of a bench's output ({name: float}), `* ` lines left out."""
    out = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("*"):
            name, value = line.split("=", 1)
            out[name.strip()] = float(value)
    return out


# ---------------------------------------------------------------- timing

def test_constant_late_error():
    t, ref, div, r = ref_div(np.full(12, 37.3 * PS))
    t_ref, err = measured_errors(t, ref, div)
    np.testing.assert_allclose(t_ref, r, atol=0.1 * PS)
    np.testing.assert_allclose(err, 37.3 * PS, atol=0.1 * PS)


def test_early_edge_gives_negative_error():
    # A sign swap (+37.3) or a factor of 2 (-74.6) is far outside 0.1 ps.
    t, ref, div, _ = ref_div(np.full(12, -37.3 * PS), seed=2)
    _, err = measured_errors(t, ref, div)
    np.testing.assert_allclose(err, -37.3 * PS, atol=0.1 * PS)


def test_geometric_decay_and_lock_figures():
    true = 120 * PS * 0.7 ** np.arange(30)
    t, ref, div, _ = ref_div(true, seed=3)
    _, err = measured_errors(t, ref, div)
    np.testing.assert_allclose(err, true, atol=0.1 * PS)
    lf = lock_figures(err)
    assert lf["lock_error_ps"] == pytest.approx(true[20] / PS, abs=0.1)
    assert lf["lock_spread_ps"] == pytest.approx((true[20] - true[29]) / PS, abs=0.1)


def test_round_trip_through_wrdata_file(tmp_path):
    true = np.array([80.0, -40.0, 20.0, -10.0, 5.0]) * PS
    t, ref, div, _ = ref_div(true, seed=4)
    t = t.copy()
    t[1000] = t[999]            # a repeated time point, as at a breakpoint
    f = tmp_path / "tran.txt"
    vecs = [("v(ref)", t, ref), ("v(div)", t, div), ("i(vdd)", t, -1e-3 + 0 * t)]
    write_wrdata(f, vecs)
    w = read_wrdata(f)
    assert list(w) == ["v(ref)", "v(div)", "i(vdd)"]
    _, err = measured_errors(*w["v(ref)"], w["v(div)"][1])
    np.testing.assert_allclose(err, true, atol=0.1 * PS)
    write_wrdata(f, vecs, header=False)
    w = read_wrdata(f, names=["ref", "div", "idd"])
    assert mean_power_w(*w["idd"], VDD, 1e-9, 40e-9) == pytest.approx(1.2e-3, rel=1e-6)


def test_ambiguous_pairing_raises():
    r = np.array([0.0, 10.0, 20.0]) * 1e-9
    with pytest.raises(ValueError, match="two DIV edges pair"):
        realignment_errors(r, [10.1e-9, 10.2e-9], T_REF)
    with pytest.raises(ValueError, match="more than one REF edge"):
        realignment_errors([0.0, 1e-9], [0.5e-9], T_REF)


def test_no_div_edge_raises():
    t, ref, _, _ = ref_div(np.zeros(12))
    flat = np.zeros_like(t)
    with pytest.raises(ValueError, match="no DIV rising edge"):
        measured_errors(t, ref, flat)
    with pytest.raises(ValueError, match="no DIV edge paired"):
        realignment_errors([0.0, 10e-9], [30e-9], T_REF)


def test_crossings_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.25), [0.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, edge="fall"), [2.75])
    with pytest.raises(ValueError, match="edge must be 'rise' or 'fall'"):
        crossings(t, v, 0.5, edge="rising")


# ---------------------------------------------------------------- lock figures

@pytest.mark.parametrize("order", [1, -1])
def test_lock_figures_worst_first_or_last(order):
    last10 = np.array([-8.0, 1, 2, 3, 4, 5, 6, 7, 0.5, 1.5])[::order] * PS
    errors = np.concatenate(([100 * PS], last10))   # older errors are ignored
    lf = lock_figures(errors)
    assert lf["lock_error_ps"] == pytest.approx(8.0)
    assert lf["lock_spread_ps"] == pytest.approx(15.0)


def test_lock_figures_too_few_errors():
    with pytest.raises(ValueError, match="fewer than 10 errors"):
        lock_figures(np.ones(9) * PS)


# ---------------------------------------------------------------- spur

T0, T1 = 3e-9, 3e-9 + 10 * T_REF       # 10 reference periods


def clock(phase_index=0.0, am_index=0.0, square=False, seed=5):
    """1 GHz clock with sinusoidal PM and AM at f_ref, non-uniformly sampled."""
    t = grid(0.0, 110e-9, 2e-12, 6e-12, seed)
    wr = 2 * np.pi * F_REF * t
    c = np.cos(2 * np.pi * F0 * t + phase_index * np.sin(wr))
    if square:                      # square-ish wave, 10-90 % edges ~ 7 ps
        c = np.tanh(c / 0.02)
    return t, 0.6 * (1 + am_index * np.cos(wr)) * c + 0.6


def test_spur_phase_modulation_sine():
    beta = 0.02                     # J1/J0 = -40.0 dBc
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    s = spur_levels(*clock(beta), F0, F_REF, T0, T1)
    assert expected == pytest.approx(-40.0, abs=0.01)
    assert s["lower_dbc"] == pytest.approx(expected, abs=0.05)
    assert s["upper_dbc"] == pytest.approx(expected, abs=0.05)
    assert s["carrier"] == pytest.approx(0.6 * jv(0, beta), rel=1e-3)
    assert spur_dbc(*clock(beta), F0, F_REF, T0, T1) == pytest.approx(expected, abs=0.05)


def test_spur_phase_modulation_square():
    beta = 0.02                     # fundamental sidebands: J1/J0, as for a sine
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    got = spur_dbc(*clock(beta, square=True), F0, F_REF, T0, T1)
    assert got == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("beta,larger", [(0.03, "upper"), (-0.03, "lower")])
def test_spur_asymmetric_picks_larger(beta, larger):
    m = 0.01                        # AM adds m/2 (J0 + J2) to both sidebands
    am = m / 2 * (jv(0, beta) + jv(2, beta))
    up = 20 * np.log10(abs(jv(1, beta) + am) / jv(0, beta))
    lo = 20 * np.log10(abs(-jv(1, beta) + am) / jv(0, beta))
    t, v = clock(beta, am_index=m)
    s = spur_levels(t, v, F0, F_REF, T0, T1)
    assert s["upper_dbc"] == pytest.approx(up, abs=0.05)
    assert s["lower_dbc"] == pytest.approx(lo, abs=0.05)
    assert max(up, lo) - min(up, lo) > 5          # really asymmetric (~6 dB)
    assert max(up, lo) == (up if larger == "upper" else lo)
    assert spur_dbc(t, v, F0, F_REF, T0, T1) == pytest.approx(max(up, lo), abs=0.05)


def test_spur_factor_two_is_six_db():
    t = grid(0.0, 110e-9, 2e-12, 6e-12, seed=6)
    tone = lambda a: (np.cos(2 * np.pi * F0 * t)
                      + a * np.cos(2 * np.pi * (F0 + F_REF) * t + 0.3))
    one = spur_dbc(t, tone(0.005), F0, F_REF, T0, T1)
    two = spur_dbc(t, tone(0.010), F0, F_REF, T0, T1)
    assert one == pytest.approx(20 * np.log10(0.005), abs=0.05)
    assert two - one == pytest.approx(20 * np.log10(2), abs=0.05)
    # scaling the whole clock leaves the level relative to the carrier unchanged
    assert spur_dbc(t, 3 * tone(0.005), F0, F_REF, T0, T1) == pytest.approx(one, abs=1e-6)


def test_spur_zero_or_non_finite_sideband_or_carrier_fails():
    # sampled where spur_levels resamples (1024 points an output period), so that a clean
    # carrier's sidebands are zero but for the DFT's rounding (-inf or ~-300 dBc)
    n = 10 * 10 * 1024
    t = T0 + np.arange(n + 2) * ((T1 - T0) / n)
    tone = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="no sideband to read"):
        spur_levels(t, tone, F0, F_REF, T0, T1)
    with pytest.raises(ValueError, match="no sideband to read"):
        spur_dbc(t, tone, F0, F_REF, T0, T1)
    # a carrier too large for the DFT (inf) and none at all
    big = 1e308 * (tone + 0.005 * np.cos(2 * np.pi * (F0 + F_REF) * t))
    with pytest.raises(ValueError, match="no finite carrier"), \
            np.errstate(over="ignore", invalid="ignore"):
        spur_levels(t, big, F0, F_REF, T0, T1)
    with pytest.raises(ValueError, match="no finite carrier"):
        spur_levels(t, 0.005 * np.cos(2 * np.pi * (F0 + F_REF) * t), F0, F_REF, T0, T1)
    # one sideband, the other zero: fails too (its -inf would not be the larger, but it is no
    # level); with both it reads
    one = tone + 0.005 * np.cos(2 * np.pi * (F0 + F_REF) * t)
    with pytest.raises(ValueError, match="no sideband to read"):
        spur_levels(t, one, F0, F_REF, T0, T1)
    both = one + 0.002 * np.cos(2 * np.pi * (F0 - F_REF) * t)
    s = spur_levels(t, both, F0, F_REF, T0, T1)
    assert s["upper_dbc"] == pytest.approx(20 * np.log10(0.005), abs=0.05)
    assert s["lower_dbc"] == pytest.approx(20 * np.log10(0.002), abs=0.05)


def test_spur_non_integer_window_raises():
    t, v = clock(0.02)
    with pytest.raises(ValueError, match="not an integer number"):
        spur_dbc(t, v, F0, F_REF, T0, T1 + 0.25 * T_REF)
    with pytest.raises(ValueError, match="not an integer >= 2"):
        spur_dbc(t, v, 1.05e9, F_REF, T0, T1)
    with pytest.raises(ValueError, match="outside the data"):
        spur_dbc(t, v, F0, F_REF, T0 + 100e-9, T1 + 100e-9)


# ---------------------------------------------------------------- power

def test_mean_power_pulse_train():
    i0, ip, tr, tw, tp = 2e-3, 5e-3, 50e-12, 200e-12, 1e-9
    k = np.arange(40)[:, None] * tp     # trapezoid pulse corners per period
    corners = (k + np.array([0.1e-9, 0.1e-9 + tr, 0.1e-9 + tr + tw,
                             0.1e-9 + 2 * tr + tw])).ravel()
    level = np.tile([0.0, 1.0, 1.0, 0.0], 40)
    t = np.sort(np.concatenate((grid(0.0, 40e-9, 5e-12, 40e-12, seed=7),
                                corners, corners[5:6])))   # one repeated point
    i = -(i0 + ip * np.interp(t, corners, level))           # supply delivers
    t_start = 3.37e-9
    expected = VDD * (i0 + ip * (tw + tr) / tp)             # 20 whole pulse periods
    got = mean_power_w(t, i, VDD, t_start, t_start + 20 * tp)
    assert got == pytest.approx(expected, rel=1e-3)
    # the supply taking power in (a swapped sign) is no figure
    with pytest.raises(ValueError, match="not a finite number above 0"):
        mean_power_w(t, -i, VDD, t_start, t_start + 20 * tp)


@pytest.mark.parametrize("i_value,vdd", [(1e-3, VDD), (0.0, VDD), (-1e-3, float("nan")),
                                         (-1e-3, -VDD), (-1e-3, float("inf"))])
def test_mean_power_negative_zero_or_non_finite_fails(i_value, vdd):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="not a finite number above 0"):
        mean_power_w(t, i_value + 0 * t, vdd, 1e-9, 9e-9)
    assert mean_power_w(t, -1e-3 + 0 * t, VDD, 1e-9, 9e-9) == pytest.approx(1.2e-3, rel=1e-12)


def test_mean_power_empty_window_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="empty window"):
        mean_power_w(t, -np.ones_like(t), VDD, 0.5e-9, 0.5e-9)


# ---------------------------------------------------------------- file errors

def write(tmp_path, text):
    f = tmp_path / "w.txt"
    f.write_text(text)
    return f


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="wrdata file not found"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(ValueError, match="wrdata file is empty"):
        read_wrdata(write(tmp_path, text))


@pytest.mark.parametrize("text,names,match", [
    ("0 1 0\n1 2 1\n", ["a"], "odd column count 3"),
    ("0 1 0 2\n1 2 1 x3\n", ["a", "b"], r"w.txt:2: non-numeric token"),
    ("0 1\n2 1\n1 1\n", ["a"], r"w.txt:3: time decreases"),
    ("0 1 0 2\n1 2 1\n", ["a", "b"], r"w.txt:2: 3 columns, expected 4"),
    ("0 1\n1 nan\n", ["a"], "non-finite"),
    ("0 1\n1 1\n", None, "no header line"),
    (" time v(a) time\n0 1\n1 2\n", None, "header has 3 names for 2 columns"),
    (" time v(a)\n", None, "header but no data rows"),
])
def test_garbled_file(tmp_path, text, names, match):
    with pytest.raises(ValueError, match=match):
        read_wrdata(write(tmp_path, text), names=names)


def test_names_count_mismatch(tmp_path):
    with pytest.raises(ValueError, match="2 names given for 1 vectors"):
        read_wrdata(write(tmp_path, "0 1\n1 2\n"), names=["a", "b"])


def test_repeated_time_allowed(tmp_path):
    w = read_wrdata(write(tmp_path, " time v(a)\n0 1\n1 2\n1 3\n2 4\n"))
    np.testing.assert_array_equal(w["v(a)"][0], [0, 1, 1, 2])
    np.testing.assert_array_equal(w["v(a)"][1], [1, 2, 3, 4])


# ---------------------------------------------------------------- displacement at the output

N_RATIO = 10
LATENCY = 420e-12    # REF edge to the replaced output edge (s)


def mdll_edges(displacements, ratio=N_RATIO, t0=5.5e-9, latency=LATENCY):
    """Output rising edges of a recirculating MDLL and its REF edges.

    Cycle k's replaced edge comes `latency` after REF edge k; the N - 1 edges before it run free
    with period P_k = (T_REF - d_k) / N, so the period that ends with the replaced edge is
    P_k + d_k: the ring's own edge would have come d_k earlier.  displacements[0] is the start
    (no free edges before the first REF edge); N - 1 free edges follow the last replaced one.
    """
    r = t0 + T_REF * np.arange(len(displacements))
    edges = [r[0] + latency]
    for k in range(1, len(r)):
        p = (T_REF - displacements[k]) / ratio
        edges += [edges[-1] + m * p for m in range(1, ratio)]
        edges.append(r[k] + latency)
    p = (T_REF - displacements[-1]) / ratio        # the ring runs on to the end of the record
    edges += [edges[-1] + m * p for m in range(1, ratio)]
    return np.array(edges), r


def clock_wave(edges, t, duty_period=1e-9):
    """0..VDD clock sampled at t: rises at `edges`, falls half a nominal period later."""
    return pulses(t, edges, np.asarray(edges) + duty_period / 2)


def measured_displacements(edges, r, seed=11, ratio=N_RATIO, latency=LATENCY):
    t = grid(r[0] - 1e-9, edges[-1] + 1e-9, 1e-12, 5e-12, seed)
    clk = clock_wave(edges, t)
    ref = pulses(t, r, r + T_REF / 2)
    return realignment_displacements(crossings(t, clk, VDD / 2),
                                     crossings(t, ref, VDD / 2), ratio, latency)


def test_displacement_known_late_and_decay():
    d = np.concatenate(([0.0], 90 * PS * 0.8 ** np.arange(14)))
    d[5] = 23.7 * PS
    edges, r = mdll_edges(d)
    t_ref, got = measured_displacements(edges, r)
    np.testing.assert_allclose(t_ref, r[1:], atol=0.1 * PS)   # the start cycle gives none
    np.testing.assert_allclose(got, d[1:], atol=0.1 * PS)     # 2x or a swapped sign is far off


@pytest.mark.parametrize("latency", [0.95e-9, 1.3e-9])
def test_displacement_latency_near_or_past_a_period(latency):
    # the replaced edge comes after the ring's next own edge would: found by the latency
    d = np.array([0.0, 40.0, -20.0, 10.0, -5.0, 2.5]) * PS
    edges, r = mdll_edges(d, latency=latency)
    assert start_latency(edges, r) == pytest.approx(latency, abs=1e-15)
    _, got = measured_displacements(edges, r, seed=14, latency=latency)
    np.testing.assert_allclose(got, d[1:], atol=0.1 * PS)
    with pytest.raises(ValueError, match="a missing or extra edge"):
        measured_displacements(edges, r, seed=14, latency=latency - 0.5e-9)


@pytest.mark.parametrize("off", [-1, 1])
def test_displacement_latency_one_period_off_fails(off):
    # 25 ps every cycle: one output period late or early, the edge read would be a free one and
    # the displaced period one of the N - 1 before it: the error -25 / 9 = -2.78 ps; must raise
    lat = 1.3e-9
    d = np.full(12, 25 * PS)
    edges, r = mdll_edges(d, latency=lat)
    _, got = measured_displacements(edges, r, seed=15, latency=lat)
    np.testing.assert_allclose(got, 25 * PS, atol=0.1 * PS)
    with pytest.raises(ValueError, match="does not pick the replaced edges"):
        realignment_displacements(edges, r, N_RATIO, lat + off * 1e-9, strict=False)
    # left out on request (the capture runs), the latency one period off reads a small error
    _, small, _ = realignment_displacements(edges, r, N_RATIO, lat + off * 1e-9, strict=False,
                                            check_latency=False)
    np.testing.assert_allclose(small[1:-1], -25 * PS / 9, atol=0.1 * PS)


def test_displacement_latency_a_late_first_edge_fails():
    # the parked start's first output edge lost (a runt): start_latency comes a period late
    d = np.concatenate(([0.0], 60 * PS * 0.7 ** np.arange(12)))
    edges, r = mdll_edges(d)
    lat = start_latency(edges[1:], r)
    assert lat == pytest.approx(LATENCY + (T_REF - d[1]) / N_RATIO, abs=1e-15)
    with pytest.raises(ValueError, match="does not pick the replaced edges"):
        realignment_displacements(edges[1:], r, N_RATIO, lat, strict=False)


def test_displacement_latency_unchecked_without_displacement_fails():
    edges, r = mdll_edges(np.zeros(8))
    with pytest.raises(ValueError, match="does not pick the replaced edges"):
        realignment_displacements(edges, r, N_RATIO, LATENCY)
    # no output edge after the last replaced one and none in whole cycles before: no check
    edges, r = mdll_edges(np.full(2, 10 * PS))
    with pytest.raises(ValueError, match="can't be checked"):
        realignment_displacements(edges[:N_RATIO + 1], r, N_RATIO, LATENCY)


def test_start_latency_needs_a_parked_start():
    edges, r = mdll_edges(np.zeros(3))
    with pytest.raises(ValueError, match="the ring was not parked"):
        start_latency(np.concatenate(([r[0] - 1e-9], edges)), r)


def test_displacement_early_reference_is_negative():
    d = np.full(8, -37.3 * PS)
    edges, r = mdll_edges(d)
    _, got = measured_displacements(edges, r, seed=12)
    np.testing.assert_allclose(got, -37.3 * PS, atol=0.1 * PS)


def test_displacement_other_ratio():
    d = np.array([0.0, 12.0, -6.0, 3.0, 55.0]) * PS
    edges, r = mdll_edges(d, ratio=6)
    _, got = measured_displacements(edges, r, seed=13, ratio=6)
    np.testing.assert_allclose(got, d[1:], atol=0.1 * PS)
    with pytest.raises(ValueError, match="expected N = 8"):
        measured_displacements(edges, r, seed=13, ratio=8)


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_displacement_missing_or_extra_edge(change):
    edges, r = mdll_edges(np.full(8, 10 * PS))
    if change == "missing":
        edges = np.delete(edges, 34)
    else:
        edges = np.sort(np.append(edges, (edges[34] + edges[35]) / 2))
    with pytest.raises(ValueError, match="a missing or extra edge"):
        realignment_displacements(edges, r, N_RATIO, LATENCY)


def test_displacement_bad_inputs():
    edges, r = mdll_edges(np.zeros(4))
    with pytest.raises(ValueError, match="no output clock rising edge"):
        realignment_displacements([], r, N_RATIO, LATENCY)
    with pytest.raises(ValueError, match="no REF rising edge"):
        realignment_displacements(edges, [], N_RATIO, LATENCY)
    with pytest.raises(ValueError, match="not strictly increasing"):
        realignment_displacements(edges[::-1], r, N_RATIO, LATENCY)
    with pytest.raises(ValueError, match="ratio must be an integer >= 2"):
        realignment_displacements(edges, r, 1, LATENCY)
    with pytest.raises(ValueError, match="latency must be >= 0"):
        realignment_displacements(edges, r, N_RATIO, -1e-12)
    with pytest.raises(ValueError, match="no reference cycle"):
        realignment_displacements(edges[:5], r[:1], N_RATIO, LATENCY)


def test_displacement_non_strict_leaves_out_broken_cycles():
    d = np.full(10, 15 * PS)
    edges, r = mdll_edges(d)
    edges = np.delete(edges, 14)             # cycle 2 loses an edge (its REF edge is r[2])
    with pytest.raises(ValueError, match="a missing or extra edge"):
        realignment_displacements(edges, r, N_RATIO, LATENCY)
    t_ref, got, broken = realignment_displacements(edges, r, N_RATIO, LATENCY, strict=False)
    np.testing.assert_allclose(broken, [r[2]])
    assert r[2] not in t_ref and r[3] in t_ref
    np.testing.assert_allclose(got[t_ref > r[3] - 1e-12], 15 * PS, atol=0.1 * PS)


def test_deck_vdd_reads_the_first_deck_and_fails_without_one(tmp_path):
    from ibrim import wave
    (tmp_path / "loop.sp").write_text("* t\n.param vdd=1.14\n")
    assert wave.deck_vdd(tmp_path, ("run.sp", "loop.sp"), "t") == "1.14"
    (tmp_path / "run.sp").write_text("* t\n.PARAM VDD=1.26 other=1\n")
    assert wave.deck_vdd(tmp_path, ("run.sp", "loop.sp"), "t") == "1.26"
    (tmp_path / "run.sp").write_text("* no supply\n")
    (tmp_path / "loop.sp").unlink()
    with pytest.raises(SystemExit):
        wave.deck_vdd(tmp_path, ("run.sp", "loop.sp"), "t")
