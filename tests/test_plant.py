"""Known answers of the measured plant (ibrim.plant.MeasuredPlant): its closed-loop errors against
ibrim.model.realign_run on the same figures, the trim and sampler mapping against
ibrim.pfd.sar_trim's decision, the band search's table, and the refusals of missing, garbled or
out-of-range parameters and controls. Fast: no simulator."""
import copy
import json
import math

import numpy as np
import pytest

from ibrim import model as m
from ibrim import pfd
from ibrim import plant as plant_mod
from ibrim.plant import KEYS, MeasuredPlant, params_json

PS = 1e-12


def synthetic(**over):
    """A plant with numbers like the model bench's at tt, N = 10 (its own choices, not measured
    figures): the lock band 6 runs 1.0 GHz at 0.59 V with 600 MHz/V; the SAR's trial bands 8, 4,
    6 and 7 at the 0.60 V preset (6 % a band); C 2.3 pF, icp_eff 60 uA at code 2; rho 1.2,
    mu 0.03, x0 +15 ps, a straight curve over -180 .. +400 ps and that capture range; trim zeros a
    ramp of -3.3 ps a code with zeros[16] = +10 ps; the sampler's decision at -1.6 ps (between
    the zeros of codes 3 and 4, +0.1 and -3.2 ps); x_q +20 ps."""
    rho, mu = 1.2, 0.03
    xs = [-180 * PS, 400 * PS]
    p = {
        "n": 10, "t_ref": 10e-9, "v_preset": 0.60,
        "f_preset": {str(b): 1.006e9 * 1.06 ** (6 - b) for b in (8, 4, 6, 7)},
        "band": 6, "ring_v": [0.45, 0.59, 0.75],
        "ring_f": [1e9 + 600e6 * (v - 0.59) for v in (0.45, 0.59, 0.75)],
        "icp_code": 2, "icp_eff": 60e-6, "c": 2.3e-12,
        "rho": rho, "mu": mu, "x0": 15 * PS,
        "curve_x": xs, "curve_e": [rho * x for x in xs],
        "curve_mx": xs, "curve_m": [mu * x for x in xs],
        "capture_lo": -180 * PS, "capture_hi": 400 * PS, "startup_excess": 30 * PS,
        "zeros": [10 * PS - 3.3 * PS * (i - 16) for i in range(32)], "mid": -1.6 * PS,
        "x_q": 20 * PS,
    }
    p.update(over)
    return p


def ctl(band=6, trim=0, ring_en=1, pump_en=1, free_run=0, vc_preset=0, ratio=2, icp=2,
        cap_iso=0):
    return m.Controls(band=band, ratio=ratio, icp=icp, trim=trim, ring_en=ring_en,
                      pump_en=pump_en, cap_iso=cap_iso, free_run=free_run, vc_preset=vc_preset)


SEARCH = dict(pump_en=0, free_run=1, vc_preset=1)


def run_closed(plant, cycles, trim=0, search_band=6):
    """One band-search cycle (VCTRL preset), then ``cycles`` closed-loop cycles at ``trim``."""
    plant.step(ctl(band=search_band, trim=trim, **SEARCH))
    out = [plant.step(ctl(trim=trim)) for _ in range(cycles)]
    return out


def reference(p, cycles, trim=0, capture=None, v0=None):
    plant = MeasuredPlant(p)
    ring = m.MeasuredRing(p["ring_v"], p["ring_f"])
    curve = m.RealignCurve(p["curve_x"], p["curve_e"], p["curve_mx"], p["curve_m"], p["x0"],
                           p["rho"], p["mu"])
    return m.realign_run(ring, p["v_preset"] if v0 is None else v0, p["n"], p["icp_eff"],
                         np.full(cycles, m.T_REF), p["c"], p["rho"], p["mu"], p["x0"],
                         plant.x_os(trim), start="parked", startup_excess=p["startup_excess"],
                         capture=plant.capture if capture is None else capture, curve=curve)


@pytest.mark.parametrize("trim", [0, 7, -16])
def test_errors_equal_realign_run(trim):
    p = synthetic()
    plant = MeasuredPlant(p)
    cyc = run_closed(plant, 300, trim)
    ref = reference(p, 300, trim)
    e = np.array([c.e for c in cyc])
    assert np.max(np.abs(e - ref["e"])) <= 1e-18
    assert np.max(np.abs(np.array([c.v for c in cyc]) - ref["v"])) <= 1e-12
    # the run moves: the first error is the start's, tens of ps, and it settles at x_os(T)
    assert abs(ref["e"][0]) > 20 * PS
    assert plant.x == pytest.approx(plant.x_os(trim), abs=1e-15)
    assert all(c.f_out == 10 * m.F_REF for c in cyc)


def test_errors_equal_realign_run_with_lost_cycles():
    """A start whose first own edge comes 250 ps late (beyond the early limit of -180 ps): the
    first two cycles lost, then captured; still realign_run's errors, cycle by cycle."""
    p = synthetic(v_preset=0.59, startup_excess=250 * PS, x0=0.0)
    plant = MeasuredPlant(p)
    cyc = run_closed(plant, 400)
    ref = reference(p, 400)
    assert list(np.nonzero(ref["lost"])[0]) == [0, 1]
    assert cyc[0].e == pytest.approx(-250 * PS, abs=1e-18)      # lost: e = y = x - x0
    assert np.max(np.abs(np.array([c.e for c in cyc]) - ref["e"])) <= 1e-18
    assert plant.lost_cycles == int(ref["lost"].sum())


def test_capture_beyond_the_curve():
    """No capture limit given ("-inf", "inf"): the range the recursion holds ends at the curve's
    outermost points (-180 .. +400 ps, not extrapolated), as realign_run takes it; a start 250 ps
    late is lost there, as with the range given."""
    p = synthetic(v_preset=0.59, startup_excess=250 * PS, x0=0.0, capture_lo="-inf",
                  capture_hi="inf")
    plant = MeasuredPlant(p)
    assert plant.capture == (-180 * PS, 400 * PS)
    cyc = run_closed(plant, 200)
    ref = reference(p, 200, capture=(-math.inf, math.inf))
    assert list(np.nonzero(ref["lost"])[0]) == [0, 1]
    assert np.max(np.abs(np.array([c.e for c in cyc]) - ref["e"])) <= 1e-18


def test_start_excess_and_sign():
    """The first closed cycle after the band search starts parked (the reference edge before
    it a replacement at zero displacement, P = R - x0): with the ring exactly at N f_ref (the
    preset at the lock VCTRL) its offset is x0 - startup_excess (the own edge late: the
    reference comes earlier), its error the curve's there; a ring that is too fast gives a
    positive offset."""
    p = synthetic(v_preset=0.59, startup_excess=25 * PS)
    plant = MeasuredPlant(p)
    c0 = run_closed(plant, 1)[0]
    assert plant.x == pytest.approx(15 * PS - 25 * PS, abs=1e-18)
    assert c0.e == pytest.approx(1.2 * (-10 * PS - 15 * PS), abs=1e-18)
    assert c0.early == 0
    fast = MeasuredPlant(synthetic(v_preset=0.60, startup_excess=0.0))
    run_closed(fast, 1)
    # N T = 10 / 1.006 GHz: the own edge 59.64 ps early, on top of x0
    assert fast.x == pytest.approx(15 * PS + 1e-8 - 10 / 1.006e9, abs=1e-18)
    assert fast.x > 70 * PS


def test_restart_parks_again():
    """Band search, closed loop, band search again, closed loop: the second start is parked
    again (realign_run's errors from the start, not a continuation)."""
    p = synthetic(preset_tau=1e-9)
    plant = MeasuredPlant(p)
    run_closed(plant, 50, trim=3)
    # the logic's PRESET_WAIT: the ring parked while VCTRL settles on the preset
    for _ in range(120):
        plant.step(ctl(ring_en=0, pump_en=0, free_run=1, vc_preset=1))
    cyc = run_closed(plant, 60)
    ref = reference(p, 60)
    assert np.max(np.abs(np.array([c.e for c in cyc]) - ref["e"])) <= 1e-18
    assert plant.starts == 2
    # the ring enabled from off (ring_en rising, no band search between) is a start too, one
    # cycle after ring_en rose (the enable retimer: the ring launches on the REF edge after the
    # one that ring_en followed), with no edge and no realignment in that cycle
    plant.step(ctl(ring_en=0, pump_en=0))
    first = plant.step(ctl())
    assert plant.starts == 2 and first.f_out == 0.0 and first.e is None
    second = plant.step(ctl())
    assert plant.starts == 3 and second.f_out > 0 and second.e is not None


def test_trim_mapping_matches_sar_trim():
    """At the loop's settled x = x_os(T) the plant's EARLY is ibrim.pfd.sar_trim's decision
    int(zeros[T + 16] < mid), for every T; run closed at each code until settled."""
    zeros = [10 * PS - 3.3 * PS * (i - 16) + (0.4 * PS if i % 3 else -0.2 * PS)
             for i in range(32)]
    for mid in (0.0, 31 * PS, -45 * PS):
        p = synthetic(zeros=zeros, mid=mid)
        lam = [int(zeros[t + 16] < mid) for t in range(-16, 16)]
        assert 0 < sum(lam) < 32 or mid == -45 * PS
        for t in range(-16, 16):
            plant = MeasuredPlant(p)
            assert plant.early_of(plant.x_os(t)) == lam[t + 16]
            cyc = run_closed(plant, 600, t)
            assert plant.x == pytest.approx(plant.x_os(t), abs=1e-16)
            assert cyc[-1].early == lam[t + 16], (mid, t)
        # and so the logic's search on the plant ends where sar_trim ends on the lambda
        plant = MeasuredPlant(p)
        code, _ = pfd.sar_trim(lambda T: plant.early_of(plant.x_os(T)))
        assert code == pfd.sar_trim(lambda T: int(zeros[T + 16] < mid))[0]


def test_trim_direction():
    """A more positive code raises the pump's zero by one step of the ramp (3.3 ps here): the
    sign of ibrim.model's trim (a more positive T raises the settled error)."""
    plant = MeasuredPlant(synthetic())
    assert plant.x_os(0) == pytest.approx(20 * PS, abs=1e-20)
    assert plant.x_os(1) - plant.x_os(0) == pytest.approx(3.3 * PS, abs=1e-20)
    assert plant.x_os(-16) == pytest.approx(20 * PS - 16 * 3.3 * PS, abs=1e-20)
    # the decision: x_q - (mid - zeros[16]) = 20 - (-1.6 - 10) ps
    assert plant.x_s == pytest.approx(31.6 * PS, abs=1e-20)
    assert plant.early_of(31.61 * PS) == 1 and plant.early_of(31.59 * PS) == 0


def test_preset_time_constant():
    """VCTRL under vc_preset: one time constant, v_k = vp + (v0 - vp) exp(-k T / tau); the
    default tau is the lpf bench's slowest (0.81 us from 0.3 V to 1 mV: tau = 0.136 us)."""
    assert plant_mod.PRESET_TAU_S == pytest.approx(0.81e-6 / math.log(388), rel=1e-12)
    assert 0.13e-6 < plant_mod.PRESET_TAU_S < 0.14e-6
    for tau in (None, 50e-9):
        p = synthetic() if tau is None else synthetic(preset_tau=tau)
        t = plant_mod.PRESET_TAU_S if tau is None else tau
        plant = MeasuredPlant(p)
        plant.v = 0.30
        vs = [plant.step(ctl(ring_en=0, pump_en=0, free_run=1, vc_preset=1)).v
              for _ in range(40)]
        want = [0.60 + (0.30 - 0.60) * math.exp(-k * 10e-9 / t) for k in range(40)]
        assert vs == pytest.approx(want, abs=1e-12)
    # not a jump: after one cycle VCTRL is still far from the preset (a factor of 2 in tau moves
    # the 10th cycle's value by more than 10 mV)
    plant = MeasuredPlant(synthetic())
    plant.v = 0.30
    v1 = plant.step(ctl(ring_en=0, pump_en=0, free_run=1, vc_preset=1))
    assert plant.v < 0.33 and v1.v == 0.30


def test_band_search_off_the_preset_raises():
    """A band-search cycle with the ring running while VCTRL is more than 1 mV off the preset
    (the count would not be f_preset's) raises; within 1 mV it counts f_preset."""
    plant = MeasuredPlant(synthetic())
    plant.v = 0.6 + 1.5e-3
    with pytest.raises(ValueError, match="off the preset"):
        plant.step(ctl(band=8, **SEARCH))
    plant = MeasuredPlant(synthetic())
    plant.v = 0.6 - 0.9e-3
    assert plant.step(ctl(band=8, **SEARCH)).f_out == pytest.approx(1.006e9 * 1.06 ** -2)
    # the ring parked under the preset: no check (nothing is counted)
    plant = MeasuredPlant(synthetic())
    plant.v = 0.2
    assert plant.step(ctl(ring_en=0, pump_en=0, free_run=1, vc_preset=1)).f_out == 0.0


def test_band_search_table():
    plant = MeasuredPlant(synthetic())
    for b in (8, 4, 6, 7):
        c = plant.step(ctl(band=b, **SEARCH))
        assert c.f_out == pytest.approx(1.006e9 * 1.06 ** (6 - b))
        assert c.e is None and c.v == 0.60
    assert plant.div32_rate(1e9) == pytest.approx(31.25e6)
    with pytest.raises(ValueError, match="band 5"):
        plant.step(ctl(band=5, **SEARCH))
    # ring off: no edges
    assert plant.step(ctl(ring_en=0, pump_en=0, free_run=1, vc_preset=1)).f_out == 0.0


def test_controls_refused():
    plant = MeasuredPlant(synthetic())
    plant.step(ctl(**SEARCH))
    with pytest.raises(ValueError, match="band 7"):
        plant.step(ctl(band=7))
    plant = MeasuredPlant(synthetic())
    with pytest.raises(ValueError, match="N = 8"):
        plant.step(ctl(ratio=1, **SEARCH))
    plant = MeasuredPlant(synthetic())
    plant.step(ctl(**SEARCH))
    with pytest.raises(ValueError, match="code 5"):
        plant.step(ctl(icp=5))
    with pytest.raises(ValueError, match="standby"):
        plant.step(ctl(cap_iso=1, ring_en=0, pump_en=0))


def test_cycle_slip_raises():
    """A ring far too slow (preset at 0.30 V: 826 MHz against 1 GHz) and no capture limit: the
    offset runs past half a reference period within the first cycles, CycleSlip, as
    realign_run raises it."""
    p = synthetic(v_preset=0.30, ring_v=[0.29, 0.31], ring_f=[100e6, 110e6],
                  capture_lo="-inf", capture_hi="inf")
    with pytest.raises(m.CycleSlip):
        reference(p, 20)
    plant = MeasuredPlant(p)
    with pytest.raises(m.CycleSlip):
        run_closed(plant, 20)


@pytest.mark.parametrize("key", KEYS)
def test_missing_key_raises(key):
    p = synthetic()
    del p[key]
    with pytest.raises(ValueError, match=key):
        MeasuredPlant(p)


@pytest.mark.parametrize("key,value", [
    ("n", 7), ("n", 10.0), ("n", True), ("t_ref", 12e-9), ("v_preset", math.nan),
    ("v_preset", "0.6"), ("f_preset", {}), ("f_preset", {"x": 1e9}), ("f_preset", {"3": -1.0}),
    ("f_preset", {"16": 1e9}), ("band", 16), ("ring_v", [0.5]), ("ring_f", [1e9, math.inf, 1.1e9]),
    ("icp_code", 8), ("icp_eff", 0.0), ("icp_eff", -60e-6), ("c", math.inf), ("rho", math.nan),
    ("mu", 1.5), ("x0", None), ("curve_x", [0.0, 1e-10, math.nan]), ("curve_e", "0 1"),
    ("capture_lo", None), ("capture_lo", "inf"), ("capture_hi", "-inf"), ("capture_hi", math.nan),
    ("capture_lo", 20 * PS), ("startup_excess", math.inf), ("zeros", [0.0] * 31),
    ("zeros", [0.0] * 31 + [math.nan]), ("mid", None), ("x_q", math.nan),
    ("preset_tau", 0.0), ("preset_tau", -1e-7), ("preset_tau", math.nan), ("preset_tau", "1e-7"),
])
def test_garbled_key_raises(key, value):
    with pytest.raises(ValueError):
        MeasuredPlant(synthetic(**{key: value}))


def test_unknown_key_and_not_a_dict():
    with pytest.raises(ValueError, match="unknown"):
        MeasuredPlant(synthetic(icp=60e-6))
    with pytest.raises(ValueError):
        MeasuredPlant([1, 2])


def test_json_round_trip_and_literals(tmp_path):
    p = synthetic(capture_lo=-math.inf, capture_hi=math.inf)
    text = params_json(p)
    assert '"-inf"' in text and '"inf"' in text
    path = tmp_path / "plant.json"
    path.write_text(text)
    plant = MeasuredPlant.from_json(path)
    assert plant.capture_given == (-math.inf, math.inf)
    assert plant.capture == (-180 * PS, 400 * PS)         # within the curve's points
    ref = MeasuredPlant(p)
    a, b = run_closed(plant, 50), run_closed(ref, 50)
    assert [c.e for c in a] == [c.e for c in b]
    bad = json.loads(text)
    bad["mid"] = "NaN"
    path.write_text(json.dumps(bad).replace('"NaN"', "NaN"))
    with pytest.raises(ValueError, match="NaN"):
        MeasuredPlant.from_json(path)
    path.write_text(text[:-20])
    with pytest.raises(ValueError, match="not JSON"):
        MeasuredPlant.from_json(path)
    with pytest.raises(ValueError):
        params_json(synthetic(zeros=[0.0] * 3))


def test_parameters_not_shared():
    """The plant keeps its own copy: a caller's later change does not move it."""
    p = synthetic()
    plant = MeasuredPlant(p)
    q = copy.deepcopy(p)
    p["ring_f"][1] = 2e9
    assert MeasuredPlant(q).ring.f(0.59) == plant.ring.f(0.59) == pytest.approx(1e9)
