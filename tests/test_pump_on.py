"""Known answers for the PFD's both-on time (ibrim.pfd.pulse_pairs and both_on_width), its reading
in the capture runs (benches/capture_bench.py, pump_on) and its check before the noise runs'
pump takes it (benches/noise_runs.py, pump_on_time), on synthetic UP and DN records."""
import math
import types

import numpy as np
import pytest

from benches import capture_bench as cb
from benches import noise_runs as nr
from ibrim import pfd

PS = 1e-12
VDD = 1.2
EDGE = 40 * PS          # 0-100 % ramps of the synthetic pulses (their VDD/2 crossings at mid-ramp)


def pulses(t, spans, vdd=VDD, edge=EDGE):
    """A record high between each (rise, fall) of ``spans`` (their VDD/2 crossings, s), with
    linear ramps of ``edge``; low elsewhere."""
    v = np.zeros_like(t)
    for r, f in spans:
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        dn = np.clip(((f + edge / 2) - t) / edge, 0, 1)
        v = np.maximum(v, vdd * np.minimum(up, dn))
    return v


# three cycles 6 ns apart, REF edges at 2, 8, 14 ns, the PFD's pulses ~0.3 ns after each:
# cycle 0 DIV 40 ps late (UP first), cycle 1 DIV 5 ps late, cycle 2 DIV 12 ps early (DN first)
T_REF = np.array([2e-9, 8e-9, 14e-9, 20e-9])
UP = [(2.3e-9, 2.3e-9 + 515 * PS), (8.3e-9, 8.3e-9 + 500 * PS), (14.312e-9, 14.312e-9 + 478 * PS)]
DN = [(2.34e-9, 2.34e-9 + 474 * PS), (8.305e-9, 8.305e-9 + 490 * PS), (14.3e-9, 14.3e-9 + 492 * PS)]


def record(step=1 * PS, up=UP, dn=DN, t_end=21e-9):
    t = np.arange(0, t_end, step)
    return t, pulses(t, up), pulses(t, dn)


def windows(lead=1e-9):
    return T_REF[:-1] - lead, T_REF[1:] - lead


def test_pulse_pairs_read_each_window_s_rise_and_width():
    t, u, d = record()
    p = pfd.pulse_pairs(t, u, d, VDD / 2, *windows())
    assert p.shape == (3, 4)
    want = np.array([[r, f - r, rd, fd - rd] for (r, f), (rd, fd) in zip(UP, DN)])
    np.testing.assert_allclose(p, want, rtol=0, atol=0.01 * PS)


def test_both_on_width_takes_the_cycle_nearest_zero_offset():
    t, u, d = record()
    w, off, k = pfd.both_on_width(t, u, d, VDD / 2, *windows())
    # cycle 1: offset +5 ps (DN's rise less UP's), mean of 500 and 490 ps
    assert k == 1
    assert off == pytest.approx(5 * PS, abs=0.01 * PS)
    assert w == pytest.approx(495 * PS, abs=0.01 * PS)
    # the sign: UP and DN swapped read the offset of the other sign, the same mean
    w2, off2, k2 = pfd.both_on_width(t, d, u, VDD / 2, *windows())
    assert k2 == 1 and off2 == pytest.approx(-5 * PS, abs=0.01 * PS)
    assert w2 == pytest.approx(495 * PS, abs=0.01 * PS)
    # a coarse, uneven grid (the capture runs' 20 ps step): within 1 ps
    rng = np.random.default_rng(3)
    tc = np.cumsum(rng.uniform(2 * PS, 20 * PS, 2_500_000))
    tc = tc[tc < 21e-9]
    wc, _, kc = pfd.both_on_width(tc, pulses(tc, UP), pulses(tc, DN), VDD / 2, *windows())
    assert kc == 1 and wc == pytest.approx(495 * PS, abs=1 * PS)


def _cycles_of(offsets_ps, widths_ps):
    """UP and DN pulses of the three cycles: DN's rise offsets_ps after UP's (UP at 0.3 ns after
    the REF edge), both widths_ps wide."""
    up, dn = [], []
    for r, o, w in zip(T_REF[:3], offsets_ps, widths_ps):
        u = r + 0.3e-9
        up.append((u, u + w * PS))
        dn.append((u + o * PS, u + o * PS + w * PS))
    return up, dn


@pytest.mark.parametrize("offsets, k", [((4.0, -20.0, 35.0), 0), ((35.0, -20.0, -4.0), 2),
                                        ((-30.0, 7.0, 22.0), 1)])
def test_both_on_width_takes_the_nearest_first_middle_or_last(offsets, k):
    up, dn = _cycles_of(offsets, (470.0, 480.0, 490.0))
    t, u, d = record(up=up, dn=dn)
    w, off, kk = pfd.both_on_width(t, u, d, VDD / 2, *windows())
    assert kk == k
    assert off == pytest.approx(offsets[k] * PS, abs=0.01 * PS)
    assert w == pytest.approx((470.0 + 10 * k) * PS, abs=0.01 * PS)


def test_both_on_width_is_the_width_not_the_gap_nor_twice_it():
    """A width read from a fall to the next rise (a swapped edge) or doubled would miss."""
    t, u, d = record()
    w, _, _ = pfd.both_on_width(t, u, d, VDD / 2, *windows())
    assert 490 * PS < w < 500 * PS
    # the complement (active-low pulses, high at the window's ends) holds no pulse: fails
    with pytest.raises(ValueError, match="none of the"):
        pfd.both_on_width(t, VDD - u, VDD - d, VDD / 2, *windows())


def test_a_window_without_one_whole_pulse_of_each_is_not_read():
    # cycle 1's UP cut by its window's end, cycle 2 with two DN pulses, cycle 0 without DN
    up = [UP[0], UP[1], UP[2]]
    dn = [DN[1], DN[2], (DN[2][1] + 300 * PS, DN[2][1] + 400 * PS)]
    t, u, d = record(up=up, dn=dn)
    p = pfd.pulse_pairs(t, u, d, VDD / 2, [1e-9, 7e-9, 13e-9], [3e-9, 8.5e-9, 19e-9])
    assert np.all(np.isnan(p))
    # nothing readable: fails; the nearest beyond `near`: fails, and passes with a wider near
    with pytest.raises(ValueError, match="none of the"):
        pfd.both_on_width(t, u, d, VDD / 2, [1e-9, 7e-9, 13e-9], [3e-9, 8.5e-9, 19e-9])
    t, u, d = record()
    with pytest.raises(ValueError, match="within 3 ps"):
        pfd.both_on_width(t, u, d, VDD / 2, *windows(), near=3 * PS)


def test_both_on_width_fails_on_a_garbled_record_or_windows():
    t, u, d = record(step=5 * PS)
    a, b = windows()
    bad_u = u.copy()
    bad_u[100] = np.nan
    for args in ((t, u[:-1], d, a, b), (t, bad_u, d, a, b), (t[::-1], u, d, a, b),
                 (t[:1], u[:1], d[:1], a, b), (t, u, d, a[:2], b), (t, u, d, b, a),
                 (t, u, d, a, b + 10e-9), (t, u, d, [], [])):
        with pytest.raises(ValueError):
            pfd.both_on_width(args[0], args[1], args[2], VDD / 2, args[3], args[4])
    with pytest.raises(ValueError):
        pfd.both_on_width(t, u, d, float("nan"), a, b)
    with pytest.raises(ValueError):
        pfd.both_on_width(t, u, d, VDD / 2, a, b, near=0.0)


def _cycles(whole=(True, True, True)):
    return {"t_ref": T_REF[:3].copy(), "whole": np.array(whole)}


def test_capture_runs_read_the_both_on_time_in_their_whole_cycles():
    t, u, d = record()
    x = {"up": (t, u), "dn": (t, d)}
    w, off = cb.pump_on(_cycles(), x, VDD)
    assert w == pytest.approx(495 * PS, abs=0.01 * PS) and off == pytest.approx(5 * PS, abs=0.01 * PS)
    # cycle 1 not whole: the nearest whole cycle with a next is cycle 0, 40 ps off: fails
    with pytest.raises(ValueError, match="within 25 ps"):
        cb.pump_on(_cycles((True, False, True)), x, VDD)
    # the supply sets the level: at half the supply's level the ramps cross 10 ps earlier and later
    w_lo, _ = cb.pump_on(_cycles(), x, 2 * VDD * 0.25)
    assert w_lo == pytest.approx(495 * PS + EDGE / 2, abs=0.01 * PS)
    for bad_x, vdd in (({"up": (t, u)}, VDD), ({}, VDD), ({"up": (t, u), "dn": (t[:-1], d[:-1])}, VDD),
                       (x, None), (x, float("nan")), (x, -1.2)):
        with pytest.raises(ValueError):
            cb.pump_on(_cycles(), bad_x, vdd)
    with pytest.raises(ValueError, match="no whole cycle"):
        cb.pump_on(_cycles((False, False, True)), x, VDD)


def test_noise_runs_take_the_both_on_time_or_fail():
    assert nr.pump_on_time({"pump_on_s": 485e-12, "pump_on_offset_s": 3e-12}) == (485e-12, 3e-12)
    for bad in ({}, {"pump_on_error": "no window"}, {"pump_on_s": float("nan"),
                                                       "pump_on_offset_s": 0.0},
                {"pump_on_s": 485e-12}, {"pump_on_s": 5e-9, "pump_on_offset_s": 0.0},
                {"pump_on_s": 1e-12, "pump_on_offset_s": 0.0},
                {"pump_on_s": True, "pump_on_offset_s": 0.0}, None):
        with pytest.raises(nr.NoiseError):
            nr.pump_on_time(bad)
    with pytest.raises(nr.NoiseError, match="no window"):
        nr.pump_on_time({"pump_on_error": "no window"})


def _pump_run(tmp_path, spectra):
    """A stand-in for the noise runs' ngspice (sp.run, sp.dir, sp.vdd) that writes the pump's
    two spectra (V/rtHz, 1 V = 1 A) as wrdata does."""
    f = np.geomspace(1e3, 1e9, 13)
    for state, dens in spectra.items():
        rows = "\n".join(f" {x:.8e}  {math.sqrt(d):.8e}" for x, d in zip(f, dens(f)))
        (tmp_path / f"pumpnoise_{state}.dat").write_text(
            " frequency        onoise_spectrum\n" + rows + "\n")
    body = "Vhold a 0 0\nVup b 0 0\nVupb c 0 0\nVdn d 0 0\nVdnb e 0 0\n"
    sp = types.SimpleNamespace(dir=tmp_path, vdd=1.2, run=lambda *a: ({"pumpnoise_done": 1}, ""))
    return nr.pump_noise(sp, body)


def test_pump_noise_fits_each_state_and_fails_on_an_all_zero_spectrum(tmp_path):
    got = _pump_run(tmp_path, {"idle": lambda f: 1e-28 + 0 * f,
                               "on": lambda f: 4e-23 + 1e-16 / f})
    assert got["idle"] == (pytest.approx(1e-28, rel=1e-6), pytest.approx(0.0, abs=1e-40))
    assert got["on"] == (pytest.approx(4e-23, rel=1e-6), pytest.approx(1e-16, rel=1e-6))
    with pytest.raises(nr.NoiseError, match="pumpnoise_on.dat: spectrum: all zero"):
        _pump_run(tmp_path, {"idle": lambda f: 1e-28 + 0 * f, "on": lambda f: 0 * f})


def test_device_fit_takes_a_silent_device_as_zero_and_fits_the_others():
    f = np.geomspace(1e3, 1e9, 7)
    assert nr.device_fit(f, np.zeros(7), "d at n") == (0.0, 0.0)
    a, b = nr.device_fit(f, 2e-23 + 3e-16 / f, "d at n")
    assert (a, b) == (pytest.approx(2e-23, rel=1e-6), pytest.approx(3e-16, rel=1e-6))
    for bad in (np.full(7, np.nan), -np.ones(7), np.ones(6)):
        with pytest.raises(nr.NoiseError, match="d at n"):
            nr.device_fit(f, bad, "d at n")


PUMP = {"idle": (1e-28, 0.0), "on": (4e-23, 1e-16)}


def test_pump_charge_known_answer():
    # idle for 9.8 ns, both on for 0.2 ns: white sum tau a / 2, flicker (sum tau sqrt(b))^2 / 2
    var, k = nr.pump_charge(PUMP, 0.2e-9, 100e6)
    assert var == pytest.approx(9.8e-9 * 1e-28 / 2 + 0.2e-9 * 4e-23 / 2, rel=1e-12)
    assert k == pytest.approx((0.2e-9 * 1e-8) ** 2 / 2, rel=1e-12)
    # the states' durations follow tau: the on state's share doubles with it
    var2, k2 = nr.pump_charge(PUMP, 0.4e-9, 100e6)
    assert var2 == pytest.approx(9.6e-9 * 1e-28 / 2 + 0.4e-9 * 4e-23 / 2, rel=1e-12)
    assert k2 == pytest.approx(4 * k, rel=1e-12)
    # idle and on swapped would read another answer
    var_s, _ = nr.pump_charge({"idle": PUMP["on"], "on": PUMP["idle"]}, 0.2e-9, 100e6)
    assert var_s > 10 * var


@pytest.mark.parametrize("pump,tau", [
    ({"idle": (1e-28, 0.0)}, 0.2e-9),                                # a state missing
    ({**PUMP, "up": (1e-23, 0.0)}, 0.2e-9),                          # an extra state
    ({"idle": (1e-28, 0.0), "on": (-4e-23, 1e-16)}, 0.2e-9),         # negative
    ({"idle": (1e-28, -1e-20), "on": (4e-23, 1e-16)}, 0.2e-9),
    ({"idle": (1e-28, 0.0), "on": (float("nan"), 1e-16)}, 0.2e-9),   # garbled
    ({"idle": (1e-28, 0.0), "on": (4e-23, 1e-16, 0.0)}, 0.2e-9),
    ({"idle": (1e-28, 0.0), "on": "4e-23 1e-16"}, 0.2e-9),
    ({"idle": (1e-28, 0.0), "on": (True, 1e-16)}, 0.2e-9),
    ({"idle": (1e-28, 0.0), "on": (0.0, 0.0)}, 0.2e-9),              # silent
    (None, 0.2e-9),
    (PUMP, -1e-12), (PUMP, 11e-9), (PUMP, float("nan")), (PUMP, None),
])
def test_pump_charge_fails_on_a_missing_negative_or_garbled_share(pump, tau):
    with pytest.raises(nr.NoiseError):
        nr.pump_charge(pump, tau, 100e6)
