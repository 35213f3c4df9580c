"""Known answers for standby's entry step in the model's wake (ibrim.model.wake_vctrl and
relock_wake's entry_step) and for the model bench's measure of it (benches/model_bench.py,
entry_step, its control lines run in ngspice on a known node)."""
import math
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from ibrim import model as m

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench as mb  # noqa: E402

PS = 1e-12


# --- the wake's VCTRL with the entry's step

def test_wake_vctrl_takes_the_entry_step_before_the_droop_and_the_share():
    # v_lock 0.6 V, the entry's step -0.7 mV, a droop of -10 V/s over 100 us (-1 mV), C 3 pF,
    # CP's 0.1 pF at 0.9 V: v_iso = 0.6 - 0.0007 - 0.001 = 0.5983 V, the share
    # (0.1 / 3)(0.9 - 0.5983) = 10.0567 mV, v_wake 0.6083567 V (typed in, not the formula)
    v_iso, share, v_wake = m.wake_vctrl(0.6, -10.0, 100e-6, 3e-12, 0.1e-12, 0.9,
                                        entry_step=-0.7e-3)
    assert v_iso == pytest.approx(0.5983, abs=1e-12)
    assert share == pytest.approx(0.0100566667, abs=1e-9)
    assert v_wake == pytest.approx(0.6083566667, abs=1e-9)
    # a factor of 2 on the step or its sign swapped moves v_wake by 0.68 or 1.35 mV
    for wrong in (-1.4e-3, +0.7e-3, -0.35e-3, 0.0):
        assert abs(m.wake_vctrl(0.6, -10.0, 100e-6, 3e-12, 0.1e-12, 0.9, wrong)[2]
                   - 0.6083566667) > 0.3e-3


def test_wake_vctrl_without_a_share_is_lock_plus_step_plus_droop():
    assert m.wake_vctrl(0.6, 0.0, 1e-3, 3e-12, entry_step=+2e-3) == pytest.approx(
        (0.602, 0.0, 0.602), abs=1e-15)
    assert m.wake_vctrl(0.6, 5.0, 100e-6, 3e-12, entry_step=-1e-3)[2] == pytest.approx(
        0.5995, abs=1e-15)
    # the default is no step (the callers that do not measure it)
    assert m.wake_vctrl(0.6, 0.0, 1e-3, 3e-12) == (0.6, 0.0, 0.6)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "-0.7e-3", True])
def test_a_garbled_entry_step_fails(bad):
    with pytest.raises(ValueError, match="entry_step"):
        m.wake_vctrl(0.6, 0.0, 100e-6, 3e-12, entry_step=bad)
    ring = types.SimpleNamespace(f=lambda v: 1e9)
    with pytest.raises(ValueError, match="entry_step"):
        m.relock_wake(ring, 0.6, 10, 1e-6, 3e-12, entry_step=bad)


def period_ring(n=10, k_t=0.5e-9, v0=0.6):
    """A ring whose period is linear in VCTRL, T = T_ref / N - k_t (v - v0)."""
    return types.SimpleNamespace(f=lambda v: 1.0 / (m.T_REF / n - k_t * (v - v0)))


@pytest.mark.parametrize("step", [-0.7e-3, +1.2e-3])
def test_relock_wake_starts_from_the_step(step):
    # rho = 1, mu = 0, a parked start from v_lock + step: the first offset is x_0 = N k_t step
    # (a lower VCTRL, a slower ring: the own edge later, the offset negative), -3.5 ps for
    # -0.7 mV and +6 ps for +1.2 mV at N = 10, k_t = 0.5 ns/V; then (1 - beta)^k
    n, k_t, c = 10, 0.5e-9, 3e-12
    icp = 0.5 * c / (n * k_t)
    w = m.relock_wake(period_ring(n, k_t), 0.6, n, icp, c, cycles=200, entry_step=step)
    assert w["v_iso"] == pytest.approx(0.6 + step, abs=1e-15)
    assert w["v_wake"] == pytest.approx(0.6 + step, abs=1e-15)
    assert w["entry_step"] == step
    want = {-0.7e-3: -3.5 * PS, 1.2e-3: 6.0 * PS}[step]
    assert w["first_x"] == pytest.approx(want, rel=1e-6)
    np.testing.assert_allclose(w["run"]["e"][:4], want * 0.5 ** np.arange(4), rtol=1e-6)
    # without the step the wake starts at zero offset
    w0 = m.relock_wake(period_ring(n, k_t), 0.6, n, icp, c, cycles=200)
    assert w0["first_x"] == pytest.approx(0.0, abs=1e-18)


# --- the model bench's measure, on a known node in ngspice

class _EntrySpice(mb.Spice):
    """The bench's Spice with the entry deck's blocks (pump, lpf, ring, the inverters: the kit's
    devices) replaced by a known node: the bench's own ISO and PEN sources, .ic, .options and
    .save lines kept, each source through 100 ohm onto a node that couples into VCTRL (3 pF to
    ground) through c_iso and c_pen. The step is then VDD (c_iso - c_pen) / C_total when PEN
    falls as ISO rises, VDD c_iso / C_total when PEN stays high."""

    def __init__(self, folder, c_iso=10e-15, c_pen=4e-15, pen_src=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text("* no kit\n")
        (folder / "cells.spice").write_text("* no cells\n")
        self.dir, self.header = folder, folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.vdd, self.runs, self.cpu = 1.2, 0, {}
        self.c_iso, self.c_pen, self.pen_src = c_iso, c_pen, pen_src
        self.bodies = []

    def run(self, name, body, control, want):
        self.bodies.append(body)
        keep = [ln for ln in body.splitlines()
                if re.match(r"^(Viso|Vpen|\.ic|\.options|\.save) ", ln)]
        assert len(keep) == 5, keep
        if self.pen_src is not None:
            keep = [self.pen_src if ln.startswith("Vpen ") else ln for ln in keep]
        c_rest = 3e-12 - self.c_iso - self.c_pen
        known = "\n".join(keep) + (
            f"\nRiso iso_s iso 100\nRpen pen_s pen 100\nCisoin iso vctrl {self.c_iso:.6e}"
            f"\nCpenin pen vctrl {self.c_pen:.6e}\nCv vctrl 0 {c_rest:.6e}"
            "\nRbig vctrl 0 1e15\nRcp cp 0 1e6")
        return super().run(name, known, control, want)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_entry_step_reads_a_known_charge(tmp_path, corner):
    sp = _EntrySpice(tmp_path / "run")
    step, t_iso, t_pen = mb.entry_step(sp, 3, 2, 0.6, corner)
    # 1.2 V x (10 - 4) fF / 3 pF = +2.4 mV: ISO's rise couples up, PEN's fall down
    assert step == pytest.approx(2.4e-3, rel=2e-3)
    # the edges at the corner's clock-to-Q after the REF edge (the 40 ps ramp's middle, and the
    # 100 ohm into the few fF): ISO's rise and PEN's fall, each to within 5 ps
    t_r, t_f = mb.TCQ[corner]
    assert t_iso == pytest.approx(t_r + 20 * PS, abs=5 * PS)
    assert t_pen == pytest.approx(t_f + 20 * PS, abs=5 * PS)
    assert "ibrim_pump" in sp.bodies[0] and "ibrim_lpf" in sp.bodies[0]


def test_entry_step_with_pen_held_is_iso_alone(tmp_path):
    sp = _EntrySpice(tmp_path / "run")
    step, _, t_pen = mb.entry_step(sp, 3, 2, 0.6, "tt", pen_falls=False)
    assert step == pytest.approx(4.0e-3, rel=2e-3)
    assert math.isnan(t_pen)


def test_entry_step_sign_follows_the_larger_coupling(tmp_path):
    # PEN's coupling larger than ISO's: the step is negative, 1.2 V x (3 - 9) fF / 3 pF
    sp = _EntrySpice(tmp_path / "run", c_iso=3e-15, c_pen=9e-15)
    step, _, _ = mb.entry_step(sp, 3, 2, 0.6, "ff")
    assert step == pytest.approx(-2.4e-3, rel=2e-3)


def test_entry_step_fails_on_an_unknown_corner(tmp_path):
    sp = _EntrySpice(tmp_path / "run")
    with pytest.raises(mb.BenchError, match="clock-to-Q"):
        mb.entry_step(sp, 3, 2, 0.6, "?")
    assert sp.runs == 0


def test_entry_step_fails_when_pen_does_not_fall(tmp_path):
    # PEN held at VDD by a DC source: its measure finds no falling edge, and the bench stops
    sp = _EntrySpice(tmp_path / "run", pen_src="Vpen pen_s 0 1.2")
    with pytest.raises(mb.BenchError):
        mb.entry_step(sp, 3, 2, 0.6, "tt")
