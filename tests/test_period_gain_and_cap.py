"""Known answers for the period gain K_T (ibrim.model's RingTable.k_t and beta, the model bench's
lock_point and period_gain, the capture bench's loaded_k_t) on synthetic rings with a known
slope, and for the loop capacitance C as the model bench computes it (loop_cap, cp_cap: the AC
current into a held node, run in ngspice on a known capacitor)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import capture_bench as cb  # noqa: E402
import model_bench as mb  # noqa: E402
from ibrim import model as m  # noqa: E402

V0, F0 = 0.6, 1e9


def linear_f_table(slope=0.8e9, vs=(0.4, 0.5, 0.6, 0.7, 0.8)):
    """Every band's f linear in VCTRL, f = F0 (1 - 0.02 band) + slope (v - V0): K_T = slope / f^2
    at every v."""
    vs = np.array(vs)
    f = np.array([F0 * (1 - 0.02 * b) + slope * (vs - V0) for b in range(m.N_BANDS)])
    return m.RingTable(vs, f)


@pytest.mark.parametrize("band", [0, 7, 15])
@pytest.mark.parametrize("v", [0.45, 0.6, 0.73])
def test_ring_table_k_t_is_the_period_slope(band, v):
    slope = 0.8e9
    t = linear_f_table(slope)
    f = F0 * (1 - 0.02 * band) + slope * (v - V0)
    # a higher VCTRL runs the ring faster: K_T = -dT/dV = slope / f^2 > 0 (0.8 ns/V at 1 GHz)
    assert t.k_t(band, v) == pytest.approx(slope / f ** 2, rel=1e-6)
    # beta = N K_T Icp / C: 10 x 0.8 ns/V x 60 uA / 3 pF = 0.16 at 1 GHz
    assert m.beta(t, band, v, 10, 60e-6, 3e-12) == pytest.approx(
        10 * slope / f ** 2 * 60e-6 / 3e-12, rel=1e-6)


def test_ring_table_k_t_at_the_table_end_and_twice_the_slope():
    t1, t2 = linear_f_table(0.8e9), linear_f_table(1.6e9)
    # at the last point the difference is one-sided (held inside the table): still the slope
    f_end = F0 + 0.8e9 * 0.2
    assert t1.k_t(0, 0.8) == pytest.approx(0.8e9 / f_end ** 2, rel=1e-3)
    assert t2.k_t(0, V0) == pytest.approx(2 * t1.k_t(0, V0), rel=1e-9)


def test_period_gain_of_a_measured_ring_is_its_slope():
    ring = m.MeasuredRing([0.5, 0.7], [F0 - 0.1 * 0.8e9, F0 + 0.1 * 0.8e9])
    assert mb.period_gain(ring, V0) == pytest.approx(0.8e9 / F0 ** 2, rel=1e-6)
    assert mb.period_gain(ring, 0.65) == pytest.approx(0.8e9 / (F0 + 0.04e9) ** 2, rel=1e-6)


class _Sp:
    vdd = 1.2
    preset = 0.62                     # v_preset's measured value, read once a run


@pytest.mark.parametrize("k_t", [0.5e-9, 1.0e-9])
def test_lock_point_reads_k_t_from_the_pair_s_periods(monkeypatch, k_t):
    # a ring whose period is linear in VCTRL, T = 1 ns - k_t (v - 0.63 V): the pair's secant
    # (1 / f_lo - 1 / f_hi) / (hi - lo) is k_t exactly, and the lock VCTRL (1 GHz) is 0.63 V
    def ring_freqs(sp, band, vs, t_guess, tag):
        return [1 / (1e-9 - k_t * (v - 0.63)) for v in vs]
    monkeypatch.setattr(mb, "ring_freqs", ring_freqs)
    v_lock, got, pts = mb.lock_point(_Sp(), 3, 10, 1 / (1e-9 - k_t * (0.62 - 0.63)))
    assert got == pytest.approx(k_t, rel=1e-9)
    assert v_lock == pytest.approx(0.63, abs=1e-3)     # f interpolated linearly in the pair
    assert all(abs(f - 1 / (1e-9 - k_t * (v - 0.63))) < 1e-3 for v, f in pts.items())


def test_loaded_k_t_both_orders_and_factor():
    # free periods 1.005 / 0.995 ns at -+10 mV: 0.5 ns/V; the pair swapped is no period gain
    assert cb.loaded_k_t(1.005e-9, 0.995e-9, 10e-3) == pytest.approx(0.5e-9, rel=1e-9)
    assert cb.loaded_k_t(1.005e-9, 0.995e-9, 5e-3) == pytest.approx(1.0e-9, rel=1e-9)
    with pytest.raises(ValueError, match="not a positive period gain"):
        cb.loaded_k_t(0.995e-9, 1.005e-9, 10e-3)


# --- the loop capacitance, in ngspice on a known node

class _CapSpice(mb.Spice):
    """The bench's Spice, with the deck's body (ring, pump, lpf: the kit's devices) replaced by a
    known node: the holding source (the bench's own line, kept) on ``c`` farads, so that the
    control lines under test (the AC run and its formula) run unchanged in ngspice."""

    def __init__(self, folder, c):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text("* no kit\n")
        (folder / "cells.spice").write_text("* no cells\n")
        self.dir, self.header = folder, folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.vdd, self.runs, self.cpu = 1.2, 0, {}
        self.c = c

    def run(self, name, body, control, want):
        held = [ln for ln in body.splitlines() if re.match(r"^V(hold|cp) ", ln)]
        ac = [ln for ln in held if " ac 1" in ln]
        assert len(ac) == 1, held
        node = ac[0].split()[1]
        known = "\n".join(held) + f"\nCknown {node} 0 {self.c:.6e}\nRbig {node} 0 1e12"
        if node == "cp":              # cp_cap: VCTRL held too, with no path to CP
            known += "\nRiso vctrl 0 1e12"
        return super().run(name, known, control, want)


@pytest.mark.parametrize("c", [3e-12, 1.5e-12, 4.4e-12])
def test_loop_cap_reads_a_known_capacitor(tmp_path, monkeypatch, c):
    sp = _CapSpice(tmp_path / "run", c)
    assert mb.loop_cap(sp, 3, 2, 0.6) == pytest.approx(c, rel=1e-6)
    assert mb.cp_cap(sp, 3, 2, 0.6, 0.9) == pytest.approx(c, rel=1e-6)


def test_loop_cap_fails_outside_a_loop_capacitor(tmp_path, monkeypatch):
    for c in (0.3e-12, 30e-12):
        with pytest.raises(mb.BenchError, match="is not a loop capacitor"):
            mb.loop_cap(_CapSpice(tmp_path / f"run{c}", c), 3, 2, 0.6)
