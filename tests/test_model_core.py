"""Known answers of the discrete-time model's core (ibrim.model)."""
from pathlib import Path

import numpy as np
import pytest

from ibrim import model as m

CASES = Path(__file__).parent / "cases"
COLD = CASES / "ring_tt_temp_-40.txt"
HOT = CASES / "ring_tt_temp_125.txt"
PS = 1e-12

# band 3 of the -40 C table, between VCTRL = 0.6 V (917.678 MHz) and 0.725 V (1032 MHz)
F_06, F_0725 = 917.678e6, 1032e6


def closed(band=3, ratio=2, icp=2, trim=0):
    return m.Controls(band=band, ratio=ratio, icp=icp, trim=trim, ring_en=1, pump_en=1,
                      cap_iso=0, free_run=0, vc_preset=0)


def test_table_point_and_midpoint():
    t = m.read_ring_table(COLD)
    assert t.f(3, 0.725) == pytest.approx(F_0725, rel=1e-12)
    assert t.f(0, 0.85) == pytest.approx(1620.17e6, rel=1e-12)
    assert t.f(15, 0.35) == pytest.approx(342.059e6, rel=1e-12)
    assert t.f(3, 0.6625) == pytest.approx((F_06 + F_0725) / 2, rel=1e-12)
    assert t.period(3, 0.725) == pytest.approx(1 / F_0725, rel=1e-12)
    hot = m.read_ring_table(HOT)
    assert hot.f(7, 0.6) == pytest.approx(591.441e6, rel=1e-12)


def test_vctrl_held_inside_the_table():
    t = m.read_ring_table(COLD)
    assert t.f(3, 1.2) == pytest.approx(1127.95e6, rel=1e-12)
    assert t.f(3, 0.0) == pytest.approx(813.727e6, rel=1e-12)


def test_positive_error_lowers_vctrl():
    # 60 uA, 3 pF: 2e7 V/s; +10 ps of error with no offset -> 0.2 mV down
    assert m.vctrl_next(0.6, 10 * PS, 0.0, 60e-6, 3e-12) == pytest.approx(0.6 - 2e-4, abs=1e-12)
    assert m.vctrl_next(0.6, -10 * PS, 0.0, 60e-6, 3e-12) == pytest.approx(0.6 + 2e-4, abs=1e-12)
    # in the loop: a ring too fast (VCTRL above the settled point) gives e > 0, EARLY, and a
    # lower VCTRL on the next cycle
    t = m.read_ring_table(COLD)
    lp = m.Loop(t, v0=0.70)
    cy = lp.step(closed())
    assert cy.e > 0 and cy.early == 1 and lp.v < 0.70


def test_error_definition_and_trim_sign():
    assert m.realignment_error(1 / 1.01e9, 10) == pytest.approx(10e-9 - 10 / 1.01e9, rel=1e-12)
    # a more positive trim adds UP charge: a larger offset, and the loop settles later
    assert m.e_offset(-30 * PS, 2) == pytest.approx(-20 * PS, abs=1e-18)
    with pytest.raises(ValueError):
        m.e_offset(0.0, 16)
    assert m.trim_for(36 * PS, 0.0) == -7
    assert m.trim_for(-22 * PS, 0.0) == 4
    assert m.trim_for(200 * PS, 0.0) == -16


def hand_beta(v_star, icp):
    """beta from the table's numbers by hand: T = 1/f, f linear in VCTRL on the segment."""
    slope = (F_0725 - F_06) / 0.125                         # Hz/V
    f = F_06 + slope * (v_star - 0.6)
    k_t = slope / f**2                                      # -dT/dV, s/V
    return 10 * k_t * icp / 3e-12


def settle(table, e0, icp_code, steps=25):
    """Closed loop at band 3, N = 10, e_os = 0, started e0 from the settled point."""
    v_star = m.settled_vctrl(table, 3, 10, 0.0)
    # VCTRL giving the error e0: T = (T_ref - e0) / N
    v0 = table.vctrl_for(3, 10 / (1e-8 - e0))
    lp = m.Loop(table, v0=v0)
    es = [lp.step(closed(icp=icp_code)).e for _ in range(steps)]
    return v_star, np.array(es)


def test_step_settles_as_one_minus_beta_to_the_k():
    t = m.read_ring_table(COLD)
    e0 = 2 * PS
    v_star, es = settle(t, e0, icp_code=2)
    assert 0.6 < v_star < 0.725                             # on the segment of hand_beta
    b = hand_beta(v_star, 60e-6)
    assert m.beta(t, 3, v_star, 10, m.icp_amps(2)) == pytest.approx(b, rel=1e-4)
    k = np.arange(len(es))
    pred = e0 * (1 - b) ** k
    assert es[0] == pytest.approx(e0, rel=1e-9)
    assert np.max(np.abs(es - pred)) < 2e-3 * e0


def test_factor_two_in_icp_is_caught(monkeypatch):
    """The settling test above would catch a pump current off by a factor 2."""
    t = m.read_ring_table(COLD)
    e0 = 2 * PS
    v_star, es_ok = settle(t, e0, icp_code=2)
    b = hand_beta(v_star, 60e-6)
    pred = e0 * (1 - b) ** np.arange(len(es_ok))
    monkeypatch.setattr(m, "ICP_UNIT", 2 * m.ICP_UNIT)
    assert m.icp_amps(2) == pytest.approx(120e-6)
    _, es_bad = settle(t, e0, icp_code=2)
    assert np.max(np.abs(es_bad - pred)) > 10 * 2e-3 * e0


def test_icp_codes():
    assert m.icp_amps(0) == pytest.approx(20e-6)
    assert m.icp_amps(2) == pytest.approx(60e-6)
    assert m.icp_amps(7) == pytest.approx(160e-6)
    with pytest.raises(ValueError):
        m.icp_amps(8)


def test_settles_at_the_offset():
    t = m.read_ring_table(COLD)
    lp = m.Loop(t, e_pfd=-30 * PS, v0=0.6)
    for _ in range(300):
        cy = lp.step(closed(trim=2))
    assert cy.e == pytest.approx(-20 * PS, abs=1e-3 * PS)


def test_positive_trim_raises_vctrl_and_the_settled_error():
    """The trim's sign and its reason: one code more adds UP charge, so the loop settles at a
    higher VCTRL (a faster ring) and at an error one trim step (5 ps) larger."""
    t = m.read_ring_table(COLD)
    settled = []
    for trim in (0, 1):
        lp = m.Loop(t, e_pfd=-30 * PS, v0=0.6)
        for _ in range(300):
            cy = lp.step(closed(trim=trim))
        settled.append((cy.e, lp.v))
    (e0, v0), (e1, v1) = settled
    assert e1 - e0 == pytest.approx(m.TRIM_STEP, abs=1e-3 * PS)
    assert v1 > v0
    assert t.f(3, v1) > t.f(3, v0)


def test_offset_drift():
    """e_pfd drifts by ``drift`` a cycle; the one-pole loop follows it with a lag of
    drift / beta (from e_{k+1} = (1 - beta) e_k + beta e_os,k and e_os,k+1 = e_os,k + drift)."""
    t = m.read_ring_table(COLD)
    drift = 0.01 * PS                                   # 1 ps per 100 cycles
    lp = m.Loop(t, e_pfd=-30 * PS, drift=drift, v0=0.6)
    for _ in range(600):
        cy = lp.step(closed(trim=2))
    assert lp.e_pfd == pytest.approx(-30 * PS + 600 * drift, abs=1e-6 * PS)
    e_os_last = -30 * PS + 599 * drift + 2 * m.TRIM_STEP   # the offset of the last cycle
    b = m.beta(t, 3, m.settled_vctrl(t, 3, 10, cy.e), 10, m.icp_amps(2))
    lag = drift / b
    assert 0.02 * PS < lag < 0.1 * PS
    assert cy.e == pytest.approx(e_os_last - lag, abs=0.05 * lag)
    # no drift: no lag
    lp = m.Loop(t, e_pfd=-30 * PS, v0=0.6)
    for _ in range(600):
        cy = lp.step(closed(trim=2))
    assert lp.e_pfd == -30 * PS and cy.e == pytest.approx(-20 * PS, abs=1e-3 * PS)


def test_sampler_offset_and_seeded_noise():
    t = m.read_ring_table(COLD)
    v_star = m.settled_vctrl(t, 3, 10, 0.0)
    lp = m.Loop(t, v0=v_star, sampler_offset=1 * PS)
    assert lp.step(m.Controls(3, 2, 2, 0, 1, 0, 0, 0, 0)).early == 0    # e = 0 < offset
    lp = m.Loop(t, v0=v_star, sampler_offset=-1 * PS)
    assert lp.step(m.Controls(3, 2, 2, 0, 1, 0, 0, 0, 0)).early == 1
    runs = []
    for _ in range(2):
        lp = m.Loop(t, v0=v_star, noise_rms=3 * PS, seed=7)
        runs.append([lp.step(m.Controls(3, 2, 2, 0, 1, 0, 0, 0, 0)).early for _ in range(200)])
    assert runs[0] == runs[1]
    assert 60 < sum(runs[0]) < 140


def test_prescaler_rates_free_run_and_realigned():
    t = m.read_ring_table(COLD)
    lp = m.Loop(t, v0=0.5)
    free = m.Controls(band=3, ratio=2, icp=2, trim=0, ring_en=1, pump_en=0, cap_iso=0,
                      free_run=1, vc_preset=1)
    cy = lp.step(free)
    # the plant's preset is 0.6 V, a point of the table: band 3's 917.678 MHz
    f_pre = F_06
    assert cy.f_out == pytest.approx(f_pre, rel=1e-12) and lp.v == pytest.approx(0.6)
    assert lp.div32_rate(cy.f_out) == pytest.approx(f_pre / 32, rel=1e-12)
    cy = lp.step(closed(ratio=0))
    assert cy.f_out == pytest.approx(600e6, rel=1e-12)
    assert m.preset_count(t, 3) == pytest.approx(f_pre * 1.28e-6 / 32, rel=1e-12)
    assert [m.count_target(n) for n in (6, 8, 10)] == [24, 32, 40]


def test_standby_droop():
    t = m.read_ring_table(COLD)
    lp = m.Loop(t, v0=0.6)
    sb = m.Controls(band=3, ratio=2, icp=2, trim=0, ring_en=0, pump_en=0, cap_iso=1,
                    free_run=0, vc_preset=0)
    for _ in range(10000):                                   # 100 us
        cy = lp.step(sb)
    assert cy.f_out == 0.0
    assert lp.v == pytest.approx(0.6 - 1e-3, abs=1e-9)


BAD_TABLES = ["no_head", "short_row", "bad_number", "missing_band", "not_monotonic",
              "stray_line"]


def garbled(kind):
    lines = COLD.read_text().splitlines()
    if kind == "no_head":
        return "\n".join(l for l in lines if "VCTRL" not in l)
    if kind == "short_row":
        return "\n".join(l.rsplit(" ", 1)[0] if l.startswith("* band 5 ") else l for l in lines)
    if kind == "bad_number":
        return "\n".join(l.replace("917.678", "917,678") for l in lines)
    if kind == "missing_band":
        return "\n".join(l for l in lines if not l.startswith("* band 9 "))
    if kind == "not_monotonic":
        return "\n".join(l.replace("1385.79", "1085.79") for l in lines)
    if kind == "stray_line":
        return "\n".join(lines + ["1 2 3"])
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", BAD_TABLES)
def test_garbled_table_fails(tmp_path, kind):
    p = tmp_path / "ring.txt"
    p.write_text(garbled(kind) + "\n")
    with pytest.raises(ValueError):
        m.read_ring_table(p)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        m.read_ring_table(tmp_path / "absent.txt")


def test_ring_runs_a_cycle_after_ring_en_rises():
    """The enable retimer (RETIME_CYCLES = 1): after a cycle with ring_en low, the first cycle
    with it high has no edge and no realignment, and the VCTRL holds; the next one runs. A
    retimer of two cycles, or none, would fail here."""
    assert m.RETIME_CYCLES == 1
    t = m.read_ring_table(COLD)
    lp = m.Loop(t, v0=0.70)
    off = m.Controls(band=3, ratio=2, icp=2, trim=0, ring_en=0, pump_en=1, cap_iso=0,
                     free_run=0, vc_preset=0)
    assert lp.step(off).f_out == 0.0
    first = lp.step(closed())
    assert first.f_out == 0.0 and first.e is None and lp.v == 0.70
    second = lp.step(closed())
    assert second.f_out > 0 and second.e is not None and lp.v != 0.70
    # the band search's free run waits the same cycle
    free = m.Controls(band=3, ratio=2, icp=2, trim=0, ring_en=1, pump_en=0, cap_iso=0,
                      free_run=1, vc_preset=0)
    lp.step(off)
    assert lp.step(free).f_out == 0.0 and lp.step(free).f_out > 0
    assert m.launch_cycles({"PREP_CYC": 24}) == 26
