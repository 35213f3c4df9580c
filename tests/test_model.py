"""Known answers of the model's loop dynamics, jitter and timing (ibrim.model)."""
import functools
import math
import re

from pathlib import Path

import numpy as np
import pytest

from ibrim import model as m

PS = 1e-12
RTL = Path(__file__).resolve().parents[1] / "rtl" / "ibrim_ctrl.sv"
# no absolute tolerance by default: the figures here are picoseconds and picofarads
approx = functools.partial(pytest.approx, abs=0)


# --- beta, bandwidth and peaking

def test_beta_formula_and_a_factor_two():
    # N = 10, K_T = 0.85 ns/V, 60 uA, 3 pF: 10 x 0.85e-9 x 60e-6 / 3e-12 = 0.17
    assert m.loop_beta(10, 0.85e-9, 60e-6, 3e-12) == approx(0.17, rel=1e-12)
    assert m.loop_beta(10, 0.85e-9, 120e-6, 3e-12) == approx(0.34, rel=1e-12)
    for bad in ((10, -0.85e-9, 60e-6, 3e-12), (10, 0.85e-9, 60e-6, 0.0),
                (10, float("nan"), 60e-6, 3e-12), (10, "0.85e-9", 60e-6, 3e-12)):
        with pytest.raises(ValueError):
            m.loop_beta(*bad)


@pytest.mark.parametrize("b", [0.05, 0.2, 0.4, 0.8])
def test_bandwidth_against_the_closed_form(b):
    f = m.transfer_grid()
    bw = m.bandwidth_3db(f, m.h_ref(f, b))
    assert bw == approx(m.bw_closed_form(b), rel=1e-4)


def test_bandwidth_known_value_and_factor_two():
    # beta = 0.2: cos w = (1 + 0.64 - 0.08) / 1.6 = 0.975, f = acos(0.975) / (2 pi) x 100 MHz
    known = math.acos(0.975) / (2 * math.pi) * 100e6
    assert known == approx(3.5663e6, rel=1e-4)
    f = m.transfer_grid()
    assert m.bandwidth_3db(f, m.h_ref(f, 0.2)) == approx(known, rel=1e-4)
    # twice the gain gives a bandwidth far from the known one (not within 10 %)
    assert m.bandwidth_3db(f, m.h_ref(f, 0.4)) > 1.9 * known
    # the low-pass and the high-pass are not swapped: H_ref is 1 at DC, H_ring is 0
    assert abs(m.h_ref(0.0, 0.2)) == approx(1.0, rel=1e-12)
    assert abs(m.h_ring(0.0, 0.2)) == approx(0.0, abs=1e-15)
    fr = np.linspace(0, 50e6, 11)
    assert np.allclose(m.h_ref(fr, 0.3) + m.h_ring(fr, 0.3), 1.0)


def test_bandwidth_from_a_first_order_transfer():
    # an analog one-pole 1 / (1 + j f / fc) has its -3 dB point at fc
    f = np.linspace(0, 50e6, 50001)
    fc = 4e6
    assert m.bandwidth_3db(f, 1 / (1 + 1j * f / fc)) == approx(fc, rel=1e-5)


@pytest.mark.parametrize("b", [0.1, 0.5, 1.0])
def test_no_peaking_up_to_beta_one(b):
    f = m.transfer_grid()
    assert m.peaking_db(f, m.h_ref(f, b)) == approx(0.0, abs=1e-9)
    assert m.peaking_closed_form_db(b) == 0.0


def test_peaking_above_beta_one():
    # beta = 1.5: the peak at f_ref / 2 is beta / (2 - beta) = 3, 9.54 dB
    f = m.transfer_grid()
    assert m.peaking_db(f, m.h_ref(f, 1.5)) == approx(20 * math.log10(3), abs=1e-6)
    assert m.peaking_closed_form_db(1.5) == approx(9.5424, abs=1e-4)
    # it grows with beta
    assert m.peaking_db(f, m.h_ref(f, 1.7)) > m.peaking_db(f, m.h_ref(f, 1.5)) > 0


def test_peaking_picks_the_worst_in_both_orders():
    f = np.array([0.0, 1.0, 2.0, 3.0])
    assert m.peaking_db(f, [1.0, 2.0, 1.5, 0.5]) == approx(20 * math.log10(2))
    assert m.peaking_db(f, [1.0, 1.5, 2.0, 0.5]) == approx(20 * math.log10(2))


def test_unstable_beta_fails():
    for b in (0.0, -0.1, 2.0, 2.5):
        with pytest.raises(ValueError):
            m.h_ref(1e6, b)


@pytest.mark.parametrize("kind", ["short", "nan", "unsorted", "lengths", "never_down",
                                  "zero_dc"])
def test_garbled_transfer_fails(kind):
    f = np.linspace(0, 50e6, 101)
    h = 1 / (1 + 1j * f / 4e6)
    if kind == "short":
        f, h = f[:2], h[:2]
    elif kind == "nan":
        h = h.copy()
        h[5] = np.nan
    elif kind == "unsorted":
        f = f[::-1]
    elif kind == "lengths":
        h = h[:-1]
    elif kind == "never_down":
        h = np.ones_like(f)
    elif kind == "zero_dc":
        h = h.copy()
        h[0] = 0
    with pytest.raises(ValueError):
        m.bandwidth_3db(f, h)


# --- jitter integration

def test_white_phase_noise_integration():
    # L = -100 dBc/Hz from 1 to 50 MHz at 1 GHz: sqrt(2 x 1e-10 x 49e6) / (2 pi 1e9) = 15.76 ps
    f = np.geomspace(0.5e6, 100e6, 400)
    l = np.full(f.shape, -100.0)
    known = math.sqrt(2 * 1e-10 * 49e6) / (2 * math.pi * 1e9)
    assert m.rms_jitter(f, l, 1e9, 1e6, 50e6) == approx(known, rel=1e-9)
    assert known == approx(15.755e-12, rel=1e-3)
    # 6 dB more noise: twice the jitter
    assert m.rms_jitter(f, l + 20 * math.log10(2), 1e9, 1e6, 50e6) == approx(2 * known,
                                                                                 rel=1e-9)


def test_sloped_phase_noise_integration():
    # L = 1e-8 (1 MHz / f)^2 rad^2/Hz: int_1M^50M = 1e-8 x 1e12 x (1/1e6 - 1/50e6) = 9.8e-3
    f = np.geomspace(1e6, 50e6, 20001)
    l = 10 * np.log10(1e-8 * (1e6 / f) ** 2)
    known = math.sqrt(2 * 9.8e-3) / (2 * math.pi * 1e9)
    assert m.rms_jitter(f, l, 1e9, 1e6, 50e6) == approx(known, rel=1e-4)


@pytest.mark.parametrize("kind", ["nan", "unsorted", "short_grid", "lengths", "band"])
def test_garbled_phase_noise_fails(kind):
    f = np.geomspace(1e6, 50e6, 50)
    l = np.full(f.shape, -100.0)
    f1, f2 = 1e6, 50e6
    if kind == "nan":
        l[3] = np.nan
    elif kind == "unsorted":
        f = f[::-1]
    elif kind == "short_grid":
        f2 = 80e6
    elif kind == "lengths":
        l = l[:-1]
    elif kind == "band":
        f1, f2 = 50e6, 1e6
    with pytest.raises(ValueError):
        m.rms_jitter(f, l, 1e9, f1, f2)


def test_ring_psd_parseval_with_the_loop_off():
    """With beta -> 0, the edge errors are a random walk reset every N periods: the spectrum's
    integral over the output's Nyquist band is the mean variance over the cycle's edges,
    sigma_T^2 (N - 1) / 2."""
    n, sigma = 10, 0.2 * PS
    f = np.linspace(-0.5e9, 0.5e9, 200001)
    s = m.ring_jitter_psd(f, n, 1e-6, sigma)
    known = m.RING_STAGES * sigma ** 2 * (n - 1) / 2
    assert np.trapezoid(s, f) == approx(known, rel=1e-3)


def test_ring_rj_scales_with_sigma_and_depends_on_beta():
    r1 = m.ring_rj(10, 0.2, 0.1 * PS)
    assert m.ring_rj(10, 0.2, 0.2 * PS) == approx(2 * r1, rel=1e-9)
    assert r1 > 0
    assert m.ring_rj(10, 0.2, 0.0) == approx(0.0, abs=1e-30)
    # the loop's correction adds jitter inside its bandwidth: a different beta, a different rj
    assert m.ring_rj(10, 0.4, 0.1 * PS) != approx(r1, rel=1e-3)
    with pytest.raises(ValueError):
        m.ring_rj(10, 0.2, float("nan"))


# --- cold lock and relock

def test_sequence_cycles_of_the_rtl():
    k = m.read_rtl_constants(RTL)
    expect = (2 + k["RST_CYC"] + k["PRESET_CYC"] + 4 * (k["BS_WAIT"] + k["BS_WIN"] + 1 + k["BS_DEC"])
              + k["PREP_CYC"] + 1
              + k["SETTLE_CYC"] + 6 * (k["TR_SETTLE"] + k["TR_VOTE"]) + 3 * k["BG_PER"] - 1)
    assert m.sequence_cycles(k) == expect
    const = {"RST_CYC": 4, "PRESET_CYC": 96, "BS_WAIT": 8, "BS_WIN": 128, "BS_DEC": 1, "PREP_CYC": 24,
             "SETTLE_CYC": 64, "TR_SETTLE": 24, "TR_VOTE": 16, "BG_PER": 32, "LD_REV": 2,
             "PROBE_PER": 16}
    assert m.sequence_cycles(const) == 1078                # the logic bench's cold lock
    assert m.sequence_cycles(const, windows=5) == 1216     # and on band 0
    assert m.sequence_cycles({**const, "BS_DEC": 0}) == 1074  # without the decision's register
    assert k["PROBE_PER"] == 16 and k["BG_PER"] == 32
    assert m.prep_cycles(const) == 25
    with pytest.raises(ValueError):
        m.sequence_cycles(const, windows=3)
    for bad in (0, -1, 2.5, True, "24"):
        with pytest.raises((ValueError, TypeError)):
            m.prep_cycles({**const, "PREP_CYC": bad})
    assert set(k["ICP_TABLE"]) == {6, 8, 10}
    assert set(k["ICP_BAND0"]) == {6, 8, 10}


def test_icp_code_by_band(tmp_path):
    """Band 0 takes ICP_BAND0, every other band ICP_TABLE; the three ratios are told apart (the
    tables' positions [8:6], [5:3], [2:0] are N = 10, 8, 6), and a table that is missing fails."""
    text = RTL.read_text()
    text = re.sub(r"ICP_TABLE\s*=\s*\{[^}]*\}", "ICP_TABLE = {3'd1, 3'd2, 3'd3}", text)
    text = re.sub(r"ICP_BAND0\s*=\s*\{[^}]*\}", "ICP_BAND0 = {3'd4, 3'd6, 3'd7}", text)
    p = tmp_path / "ctrl.sv"
    p.write_text(text)
    k = m.read_rtl_constants(p)
    assert [m.icp_code(k, n, 0) for n in (10, 8, 6)] == [4, 6, 7]
    assert [m.icp_code(k, n, b) for n in (10, 8, 6) for b in (1, 15)] == [1, 1, 2, 2, 3, 3]
    for bad in ((7, 1), (10, -1), (10, 16), (10, 1.0)):
        with pytest.raises(ValueError):
            m.icp_code(k, *bad)
    p.write_text(re.sub(r"localparam\s+logic\s*\[8:0\]\s*ICP_BAND0[^;]*;", "", text))
    with pytest.raises(ValueError):
        m.read_rtl_constants(p)


def test_rtl_constants_missing_fails(tmp_path):
    p = tmp_path / "ctrl.sv"
    p.write_text("localparam int RST_CYC = 4;\n")
    with pytest.raises(ValueError):
        m.read_rtl_constants(p)


def test_settling_of_a_linear_ring():
    """With f linear in VCTRL and a small step the loop settles as (1 - beta)^k."""
    f0, slope, n, icp, c = 1e9, 0.85e9, 10, 60e-6, 3e-12
    ring = m.MeasuredRing([0.5, 0.7], [f0 + slope * (0.5 - 0.6), f0 + slope * (0.7 - 0.6)])
    v_star = 0.6
    b = n * (slope / f0 ** 2) * icp / c
    e0 = 50 * PS
    v0 = v_star + e0 / (n * slope / f0 ** 2)              # error e0 at the start
    k = m.settling_cycles(ring, v0, n, icp, c, tol=1 * PS)
    expect = math.ceil(math.log(1 / 50) / math.log(1 - b))
    assert abs(k - expect) <= 1
    # a pump twice as strong settles in about half the cycles
    k2 = m.settling_cycles(ring, v0, n, 2 * icp, c, tol=1 * PS)
    assert k2 < 0.6 * k
    # an error that is not a number is never settled: a pump current of nan fails (the ring
    # refuses a VCTRL that is not a number), and so does a tolerance of nan
    with pytest.raises(ValueError):
        m.settling_cycles(ring, v0, n, float("nan"), c, tol=1 * PS, limit=50)
    with pytest.raises(ValueError, match="settling"):
        m.settling_cycles(ring, v0, n, icp, c, tol=float("nan"), limit=50)


def test_cold_lock_within_and_past_the_settle_bound():
    # 953 cycles of sequence and 30 of settling within SETTLE's 64: 9.83 us
    assert m.cold_lock_time(953, 30, 64) == approx(983 * m.T_REF, rel=1e-12)
    assert m.cold_lock_time(953, 64, 64) == approx(1017 * m.T_REF, rel=1e-12)
    # one cycle past the bound: the cold lock fails (nan), whatever the sequence's length
    assert math.isnan(m.cold_lock_time(953, 65, 64))
    assert math.isnan(m.cold_lock_time(0, 291, 64))
    for bad in ((953.5, 30, 64), (953, -1, 64), (953, 30, None), (True, 1, 64)):
        with pytest.raises(ValueError):
            m.cold_lock_time(*bad)
    # the trim search's outcome: a search that ends in cal_fail fails the cold lock, however
    # short its settling; one that reaches the sampler's decision leaves the time as it was
    assert math.isnan(m.cold_lock_time(953, 30, 64, cal_fail=True))
    assert m.cold_lock_time(953, 30, 64, cal_fail=False) == approx(983 * m.T_REF, rel=1e-12)
    for bad in (None, 1, "no"):
        with pytest.raises(ValueError):
            m.cold_lock_time(953, 30, 64, cal_fail=bad)


def test_relock_known_answer():
    # N = 10, K_T = 1 ns/V, 10 mV of droop: e0 = 100 ps; beta = 0.25: 0.75^k x 100 ps <= 30 ps
    # first at k = 5 (23.7 ps); frequency error 23.7 ps / 10 ns < 1 %
    e0, t_relock, fe, e1 = m.relock(10, 1e-9, 0.25, -100.0, 100e-6)
    assert e0 == approx(-100 * PS, rel=1e-12)
    assert t_relock == approx(5 * m.T_REF)
    assert e1 == approx(100 * PS * 0.75 ** 100, rel=1e-9)
    assert fe == approx(e1 / (m.T_REF + e1), rel=1e-6)
    # twice the droop: later
    _, t2, _, _ = m.relock(10, 1e-9, 0.25, -200.0, 100e-6)
    assert t2 == approx(7 * m.T_REF)                # 0.75^7 x 200 = 26.7 ps
    # the frequency criterion binds when the error is large in frequency but not in phase
    _, t0, _, _ = m.relock(10, 1e-9, 0.25, 0.0, 100e-6)
    assert t0 == 0.0


def test_relock_frequency_or_phase_sets_the_time():
    # e0 = -100 ps, beta = 0.25: |e_k| = 100 x 0.75^k ps. The phase (30 ps) first holds at k = 5;
    # a frequency tolerance of 0.08 % (|e| <= ~8 ps) first at k = 9 (7.5 ps; k = 8: 10.0 ps):
    # there the frequency sets the time, not the phase
    _, t_phase, _, _ = m.relock(10, 1e-9, 0.25, -100.0, 100e-6)
    _, t_freq, _, _ = m.relock(10, 1e-9, 0.25, -100.0, 100e-6, freq_tol=8e-4)
    assert t_phase == approx(5 * m.T_REF) and t_freq == approx(9 * m.T_REF)
    # and the phase sets it when its tolerance is the tighter: 5 ps at k = 11 (4.2 ps)
    _, t_tight, _, _ = m.relock(10, 1e-9, 0.25, -100.0, 100e-6, freq_tol=8e-4, phase_tol=5e-12)
    assert t_tight == approx(11 * m.T_REF)


def test_relock_bad_input_fails():
    with pytest.raises(ValueError):
        m.relock(10, 1e-9, 0.25, float("nan"), 100e-6)
    with pytest.raises(ValueError):
        m.relock(10, 1e-9, 2.5, -100.0, 100e-6)
    with pytest.raises(ValueError):
        m.relock(10, 1e-9, 0.25, -1e4, 100e-6)             # 1 V of droop: beyond a period


def test_settling_holds_the_capture_range():
    """A start 2.6 % slow (about -260 ps a reference cycle) on a curve whose early end
    over-corrects (slope 3 beyond -100 ps): with the range that the capture runs measured (a
    stall beyond -120 ps), the cycles beyond it are lost (the ring's own edge passes) until the
    loop's correction pulls the ring in, and the loop settles. Without a range given the curve's
    own outermost point (-120 ps) bounds it the same way (the curve is not extrapolated), so the
    count is the same. Where every offset lies inside the range the range changes nothing."""
    f0, slope, n, icp, c = 1e9, 0.85e9, 10, 60e-6, 3e-12
    ring = m.MeasuredRing([0.4, 0.8], [f0 + slope * (0.4 - 0.6), f0 + slope * (0.8 - 0.6)])
    x = np.array([-120.0, -100.0, -50.0, 0.0, 50.0, 100.0, 400.0]) * PS
    e = np.array([-160.0, -100.0, -50.0, 0.0, 50.0, 100.0, 400.0]) * PS
    cv = m.RealignCurve(x, e, x, np.zeros_like(x), 0.0, 1.0, 0.0)
    cap = (-120 * PS, math.inf)
    v0 = 0.6 - 0.03
    run = m.realign_run(ring, v0, n, icp, np.full(8, m.T_REF), c, curve=cv, capture=cap)
    assert run["lost"][:3].all() and run["x"][1] < run["x"][0] < -120 * PS   # lost, drifting
    k_cap = m.settling_cycles(ring, v0, n, icp, c, tol=1 * PS, curve=cv, capture=cap)
    k_all = m.settling_cycles(ring, v0, n, icp, c, tol=1 * PS, curve=cv)
    assert 0 < k_cap < 200 and k_cap == k_all
    v1 = 0.6 - 0.002
    assert (m.settling_cycles(ring, v1, n, icp, c, tol=1 * PS, curve=cv, capture=cap)
            == m.settling_cycles(ring, v1, n, icp, c, tol=1 * PS, curve=cv))


def test_beta_window_edges_are_the_bandwidth_and_the_peaking():
    # rho = 1, mu = 0: the low edge is where the one-pole loop's bandwidth is 1 MHz
    # (bw_closed_form), the high edge where the output's peaking reaches 1 dB
    lo, hi = m.beta_window(10)
    assert abs(m.bw_closed_form(lo) - 1e6) < 0.01e6
    assert m.bw_closed_form(lo * 0.97) < 1e6 < m.bw_closed_form(lo * 1.03)
    pk = lambda b: m.output_peaking_db(10, b, points=4001)[0]
    assert pk(hi - 0.002) <= 1.0 < pk(hi + 0.002)
    assert 0.30 < hi < 0.34 and 0.05 < lo < 0.07


def test_beta_window_shrinks_with_the_realignment_factor_and_closes():
    w1 = m.beta_window(8, 1.02, 0.03)
    w2 = m.beta_window(8, 1.10, 0.03)
    assert w2[1] < w1[1] - 0.05 and w2[0] > w1[0]
    assert m.beta_window(8, 1.20, 0.03) is None
    # a tighter peaking bound narrows it; a looser bandwidth floor widens it downward
    assert m.beta_window(8, 1.02, 0.03, peak_max=0.5)[1] < w1[1]
    assert m.beta_window(8, 1.02, 0.03, bw_lo=0.5e6)[0] < w1[0] / 1.5


def test_beta_window_refuses_a_bad_realignment():
    with pytest.raises(ValueError):
        m.beta_window(10, -1.0, 0.0)
    with pytest.raises(ValueError):
        m.beta_window(10, 1.0, float("nan"))
