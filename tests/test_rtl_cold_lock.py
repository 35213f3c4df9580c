"""Known answers of the RTL's cold lock on a measured plant (tb/rtl_cold_lock.py running
tb/test_cold_lock.py in Icarus): synthetic plants with numbers like the model bench's at tt
(tests/test_plant.py, synthetic), each run a few seconds. A lock at the logic's fixed sequence,
a lock after a lock-detection time-out and a recalibration, cal_fail at either end of the trim,
the bound, N = 8, a cycle slip, and a plant that refuses the logic's band: the figure that the
model bench takes from these runs must read the RTL's own sequence, time-outs and cal_fail. Needs
Icarus and cocotb: without them the runs raise, and the cases fail."""
import math
import sys
from pathlib import Path

import pytest

from ibrim import model as m
from test_plant import PS, synthetic

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import rtl_cold_lock  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
K = m.read_rtl_constants(ROOT / "rtl" / "ibrim_ctrl.sv")
BG_PER = K["BG_PER"]
WINDOW = K["BS_WAIT"] + K["BS_WIN"] + 1 + K["BS_DEC"]   # a band-search trial (138)
# PRESET_WAIT before every band search: the ring parked while VCTRL settles on its preset (an
# RTL localparam that ibrim.model.sequence_cycles may not count yet)
PRESET_CYC = int(dict(m._LOCALPARAM.findall((ROOT / "rtl" / "ibrim_ctrl.sv").read_text()))
                 ["PRESET_CYC"])
PRESET_AT = m.RESET_RELEASE + K["RST_CYC"] - 1        # PRESET_WAIT's first cycle (5)
BAND_AT = PRESET_AT + PRESET_CYC                      # the band search's first cycle (101)
SEQ = m.sequence_cycles(K, 4) + (0 if "PRESET_CYC" in m.RTL_CONSTANTS else PRESET_CYC)
TRIM_LEN = (m.TRIM_BITS + 1) * (K["TR_SETTLE"] + K["TR_VOTE"])
PREP = m.prep_cycles(K)                                # the pump's prep (PUMP_PREP, 25)
# the lock detector's time-out, from the RTL's own localparam (not among RTL_CONSTANTS)
LD_MAX = int(dict(m._LOCALPARAM.findall((ROOT / "rtl" / "ibrim_ctrl.sv").read_text()))["LD_MAX"])


def first(res, state):
    return [c for c, s in res["state_changes"] if s == state]


def test_lock_at_the_sequence(tmp_path):
    """The synthetic tt plant (beta 0.16): one calibration, each state entered at the cycle that
    the RTL's constants give, lock at the third background update, which is
    ibrim.model.sequence_cycles with PRESET_WAIT's 96 exactly (1078: PRESET_WAIT, four trials of
    138 cycles, each with the registered decision's cycle), and well within 15 us. The error
    over the 16
    cycles before lock lies between the curve's errors at the two codes of the dither (trim 3
    and 4: x_os 29.9 and 33.2 ps, e = 1.2 (x - 15 ps) = 17.9 and 21.8 ps)."""
    res = rtl_cold_lock.run(synthetic(), tmp_path)
    seq = SEQ
    assert res["outcome"] == "lock" and not res["cal_fail"]
    assert first(res, "PRESET_WAIT") == [PRESET_AT]
    assert first(res, "BAND_SEARCH") == [BAND_AT]
    assert first(res, "PUMP_PREP") == [BAND_AT + 4 * WINDOW]
    assert first(res, "SETTLE") == [BAND_AT + 4 * WINDOW + PREP]
    assert first(res, "TRIM") == [BAND_AT + 4 * WINDOW + PREP + K["SETTLE_CYC"]]
    assert first(res, "LOCK_DETECT") == [BAND_AT + 4 * WINDOW + PREP + K["SETTLE_CYC"]
                                         + TRIM_LEN]
    assert abs(res["lock_cycle"] - seq) <= 2 * BG_PER
    assert res["lock_cycle"] == seq == 1078
    assert res["lock_s"] == pytest.approx((seq + 3) * m.T_REF, abs=1e-12)
    assert res["lock_s"] < 15e-6
    assert res["recalibrations"] == [] and res["lol"] == []
    assert res["band_found"] == 6 and res["trim_found"] == 3
    assert 17.5 * PS < res["mean_e_before_lock_s"] < 22.2 * PS
    assert res["state"] == "LOCKED" and res["starts"] == 1 and res["lost_cycles"] == 0
    assert res["cpu_s"] > 0


def test_lock_after_a_time_out(tmp_path):
    """A slow loop (icp_eff 8 uA: beta 0.021) with the sampler's decision 0.1 ps above code 3's
    zero (mid 0): the background trim and the slow loop cycle over five codes (1 .. 5), which is
    no lock, and the lock detection times out after LD_MAX cycles; the new calibration closes
    SETTLE on the code the time-out left (+1, where the first had 0: the one state that a
    recalibration carries), its trim search goes the other way and its lock detection sees a
    dither over three codes: lock in the second calibration, past 15 us. (A known answer of this
    plant: 7 uA locks in the first calibration and 8.5 uA ends in cal_fail.)"""
    res = rtl_cold_lock.run(synthetic(icp_eff=8e-6, mid=0.0), tmp_path)
    assert res["outcome"] == "lock"
    assert res["lock_s"] > 15e-6
    assert res["recalibrations"] == [{"cycle": first(res, "BAND_SEARCH")[1],
                                      "after": "lock detection timed out"}]
    ld = first(res, "LOCK_DETECT")
    assert len(ld) == 2 and first(res, "BAND_SEARCH")[1] == ld[0] + LD_MAX + PRESET_CYC
    assert first(res, "PRESET_WAIT")[1] == ld[0] + LD_MAX
    assert 0 < res["lock_cycle"] - ld[1] < LD_MAX and (res["lock_cycle"] - ld[1]) % BG_PER == 0
    # two calibrations, each with PRESET_WAIT's 96, its prep of 25 and four band-search trials
    # of 138 cycles (2663 before PRESET_WAIT; 2655 before the band decision was registered)
    assert res["lock_cycle"] == 2663 + 2 * PRESET_CYC
    # the second SETTLE ran on the code the time-out left, not on 0
    settle2 = first(res, "SETTLE")[1]
    trim_then = [t for c, t in res["trim_changes"] if c <= settle2 + 1][-1]
    assert trim_then == 1
    assert res["lol"] == [] and res["starts"] == 2


@pytest.mark.parametrize("mid,end", [(-60 * PS, 15), (70 * PS, -16)])
def test_cal_fail_beyond_the_trim(tmp_path, mid, end):
    """The sampler's decision beyond the trim's reach (the zeros span +62.8 .. -39.5 ps): the
    trim search ends at +15 still pushing up (mid -60 ps) or at -16 still pushing down (+70 ps):
    cal_fail at the end of the first trim search, no lock detection, no lock."""
    res = rtl_cold_lock.run(synthetic(mid=mid), tmp_path)
    assert res["outcome"] == "cal_fail" and res["cal_fail"]
    assert res["lock_s"] is None and res["lock_cycle"] is None
    assert res["state"] == "FAIL" and res["status"] & 0b0101 == 0b0100
    assert res["trim_found"] == end and res["trim_now"] == end
    assert res["cal_fail_cycle"] == first(res, "TRIM")[0] + TRIM_LEN
    assert first(res, "LOCK_DETECT") == [] and first(res, "LOCKED") == []


def test_bound_is_not_a_lock(tmp_path):
    """A bound of 700 cycles, before the sequence can end: neither lock nor cal_fail, reported
    as the bound."""
    res = rtl_cold_lock.run(synthetic(), tmp_path, bound=700)
    assert res["outcome"] == "bound"
    assert res["lock_s"] is None and not res["cal_fail"] and res["cycles"] >= 700
    assert res["cycles"] <= 700 + 2


def test_ratio_8(tmp_path):
    """N = 8: the RATIO register written in RESET, the plant at 800 MHz (every frequency of the
    synthetic plant x 0.8, the pump at the N = 8 code 3): lock at the sequence, as at N = 10."""
    p = synthetic(n=8, icp_code=3)
    p["f_preset"] = {b: 0.8 * f for b, f in p["f_preset"].items()}
    p["ring_f"] = [0.8 * f for f in p["ring_f"]]
    res = rtl_cold_lock.run(p, tmp_path)
    assert res["outcome"] == "lock" and res["n"] == 8
    assert res["lock_cycle"] == SEQ
    assert res["band_found"] == 6


def test_band_outside_the_table_raises(tmp_path):
    """The model bench counted no band 4; the logic's SAR tries it: the plant has no figure
    there, and the run raises with the plant's reason."""
    p = synthetic()
    del p["f_preset"]["4"]
    with pytest.raises(RuntimeError, match="band 4"):
        rtl_cold_lock.run(p, tmp_path)


def test_garbled_point_raises(tmp_path):
    p = synthetic()
    del p["mid"]
    with pytest.raises(ValueError, match="mid"):
        rtl_cold_lock.run(p, tmp_path)
    with pytest.raises(ValueError):
        rtl_cold_lock.run(synthetic(icp_eff=math.nan), tmp_path)
    with pytest.raises(ValueError):
        rtl_cold_lock.run(synthetic(), tmp_path, bound=0)
    assert not (tmp_path / "cocotb").exists()


def test_cycle_slip_is_reported(tmp_path):
    """A closed loop that the recursion can't hold (the lock band's ring at 105 MHz about the
    0.60 V preset, no capture limit): the offset passes half a reference period in the first
    closed cycles, the plant raises ibrim.model.CycleSlip, and the run reports it (no lock, no
    cal_fail) with the cycle, in SETTLE's first cycles."""
    res = rtl_cold_lock.run(synthetic(ring_v=[0.59, 0.61], ring_f=[100e6, 110e6],
                                      capture_lo="-inf", capture_hi="inf"), tmp_path)
    assert res["outcome"] == "cycle_slip"
    assert res["lock_s"] is None and not res["cal_fail"]
    assert "cycle slip" in res["error"]
    settle = first(res, "SETTLE")[0]
    assert settle <= res["error_cycle"] <= settle + 4
