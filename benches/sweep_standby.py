#!/usr/bin/env python3
"""The long standby and drift sweep (`make sweep-standby`; the command bench `sweep_standby`; no
row reads it and CI does not run it): the model's wake after 1 us to 10 ms of standby while the
die's temperature moves, and once the transistor loop at the worst point.

Run from the project's root as `python3 benches/sweep_standby.py` (signoff runs it once for each
corner and `at` point: `signoff sim signoff/ibrim.toml sweep_standby --corner tt,ss,ff --at
temp=-40,125`). It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD,
SIGNOFF_CORNER and SIGNOFF_TEMP as the model bench does, at N = 10. With SIGNOFF_WAKE_STANDBY
(seconds) and SIGNOFF_WAKE_DRIFT (C a millisecond) set (`--at wake_standby=1e-2 --at
wake_drift=1`) it also runs the transistor loop at that case (step 5).

What it simulates (schematic cells, the ring's extraction; one ngspice thread a run):
  1. The calibration at the point's temperature T0: the model bench's block and capture runs
     (benches/model_bench.py: band search, lock VCTRL and K_T, Icp, the loop node's C, CP's
     standby level and capacitance, the realignment's terms and the parked start).
  2. At T0 - 10 C, T0 and T0 + 10 C (the header's .temp changed, nothing else): the standby
     leakage into VCTRL against VCTRL (ibrim_lpf with ISO high, the pump gated, the ring parked:
     the model bench's droop deck, its holding source swept by a DC sweep of 0 to VDD in 5 mV
     steps; CP's standby level read at each step), the pump's Icp at the lock VCTRL, and the
     ring's free-running frequency in the calibrated band at a set of VCTRL points (the lock
     pair's, and every wake VCTRL and drifted lock VCTRL that falls outside them, one more
     deck where needed: the model bench's ring transients). The ring's temperature coefficient
     at a fixed VCTRL is read from these three temperatures, point by point (printed at the
     lock VCTRL as ppm/C, each side).
  3. For each standby of STANDBYS and each drift of DRIFTS (C a millisecond: 0, +1, -1; the die
     sits at T0 + drift x standby at the wake, so 10 C away after 10 ms): VCTRL at ISO's release
     from dv/dt = I(v, T(t)) / C (I the leakage of step 2, piecewise linear in VCTRL and in
     temperature between the three), integrated by RK4 over DROOP_STEPS steps and checked
     against twice as many (within DROOP_CHECK); the ring, Icp and CP's level at the wake's
     temperature (piecewise linear between the three temperatures; the ring's realignment
     terms, its start-up and C are T0's); then ibrim.model.relock_wake (CP's charge share, the
     parked start, the capture range, 2000 reference cycles): relock_us, relock_freq_err_pct
     and relock_phase_err_ps (1 us after the wake), the frequency error at wake
     (f(v_wake) / (N f_ref) - 1 at the wake's temperature) against the capture range in
     frequency (capture_band: the first cycle's offset at the mux, x = g + x0 - start-up
     excess, g = T_ref - N / f, inside the model's capture range and half a reference
     period), the cycles lost, and the cycles whose offset lies beyond the measured reach (the
     outermost whole cycles of the capture runs, captured or held: beyond them the model's
     curve is extrapolated). The model bench's own form at 100 us (a constant droop rate, the
     leakage at the lock VCTRL) is printed beside the case without drift.
  4. A case whose wake the loop cannot take back (an offset beyond half a reference period,
     which the model does not hold: a cycle slip; no relock within the run; or the drifted
     lock VCTRL outside the control window, where the band no longer reaches 1 GHz) needs the
     logic's band search again (its loss of lock and a new calibration): for such cases the
     model's cold lock at the wake's temperature (the model bench's band search, lock point,
     Icp and C there, the logic's sequence and the loop's settling from the preset with T0's
     realignment terms; the trim search's outcome is not run) is printed beside.
  5. (SIGNOFF_WAKE_STANDBY and SIGNOFF_WAKE_DRIFT set) The loop bench's deck (benches/loop.sp,
     all transistors, the wake bench's deck: benches/wake_bench.py, wake_deck) at the wake's
     temperature (the header's .temp), in the calibrated band and pump code, started parked
     with VCTRL where step 3's droop leaves it and CP at its standby level there, for
     wake_bench.WAKE_CYCLES reference cycles; per cycle the realignment error at CLKOUT and the
     ring's frequency error, the model's beside them, and both relock times (every later cycle
     within 30 ps and 1 %).
It writes sweep.csv (one row a case) in SIGNOFF_DIR, prints the table as `* ` lines and the
point's summary as figures. It exits non-zero when a simulation fails, a measure finds no
event, the droop's integration does not converge, or the leakage sweep is garbled.

`python3 benches/sweep_standby.py collect DIR OUT.csv` gathers the sweep.csv files of a signoff
run in DIR into one table; `python3 benches/sweep_standby.py table OUT.csv` prints the record's
tables (markdown); `python3 benches/sweep_standby.py worst OUT.csv` prints the signoff
arguments of the worst case (the longest relock among the cases the loop takes back, a case
that needs the band search before any); `python3 benches/sweep_standby.py plot OUT.csv PNG CMD`
draws docs/plots/sweep_standby.png.
"""
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from ibrim import model as m  # noqa: E402

N = 10
STANDBYS = (1e-6, 1e-5, 1e-4, 1e-3, 1e-2)   # s
DRIFTS = (0.0, 1.0, -1.0)                   # C a millisecond
DT_MEAS = 10.0                              # C: the temperatures measured beside T0
LEAK_STEP = 0.005                           # V: the leakage sweep's step
DROOP_STEPS = 2000                          # RK4 steps of the droop's integration
DROOP_CHECK = 1e-5                          # V: the integration against twice the steps
POINT_MERGE = 0.004                         # V: a VCTRL within this of a measured one is not rerun
BEYOND_MARK = 3                             # the plot marks a case with this many cycles beyond
                                            # the measured reach (the parked start alone puts
                                            # one there at some points)
MAX_RING_PASSES = 3                         # ring decks that add VCTRL points, at most
CSV_FIELDS = ("corner", "temp0_c", "standby_s", "drift_c_per_ms", "temp_wake_c", "band",
              "v_lock_v", "v_iso_v", "v_wake_v", "v_lock_wake_v", "freq_err_wake_pct",
              "capture_lo_pct", "capture_hi_pct", "reach_lo_pct", "reach_hi_pct",
              "first_offset_ps", "lost", "beyond", "outside",
              "slip", "relock_us", "relocked", "relock_freq_err_pct", "relock_phase_err_ps",
              "band_search", "cold_lock_us", "why")


# --- analysis (tests/test_sweep_standby.py) ---------------------------------------------------

def header_at(text, temp):
    """The header ``text`` with its one `.temp` line set to ``temp`` (C). Fails (ValueError)
    when the header has no `.temp` line or more than one, or ``temp`` is not finite."""
    if not (isinstance(temp, (int, float)) and math.isfinite(temp)):
        raise ValueError(f"header: temperature {temp!r} is not a finite number")
    new, n = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M | re.I)
    if n != 1:
        raise ValueError(f"header: {n} '.temp' lines, one expected")
    return new


def interp_temp(temps, values, t):
    """``values`` (one a temperature of ``temps``, rising; each a number or an array) at
    temperature ``t``, piecewise linear; ``t`` outside the temperatures fails (ValueError)."""
    ts = np.asarray(temps, dtype=float)
    if ts.ndim != 1 or ts.size < 2 or np.any(np.diff(ts) <= 0) or len(values) != ts.size:
        raise ValueError("interp_temp: temperatures must rise, one value each")
    if not (math.isfinite(t) and ts[0] - 1e-9 <= t <= ts[-1] + 1e-9):
        raise ValueError(f"interp_temp: {t!r} C outside {ts[0]:g} .. {ts[-1]:g} C")
    i = int(min(max(np.searchsorted(ts, t) - 1, 0), ts.size - 2))
    w = (t - ts[i]) / (ts[i + 1] - ts[i])
    return (1 - w) * np.asarray(values[i], dtype=float) + w * np.asarray(values[i + 1], dtype=float)


class Leakage:
    """The standby leakage into VCTRL, I(v, T) (A, positive when VCTRL would rise), and CP's
    standby level, piecewise linear in VCTRL on each temperature's sweep and in temperature
    between them. ``sweeps``: {temp: (v, i, v_cp)} arrays over one rising VCTRL grid each."""

    def __init__(self, sweeps):
        if len(sweeps) < 2:
            raise ValueError("leakage: two temperatures or more")
        self.temps = sorted(sweeps)
        self.tab = []
        for t in self.temps:
            v, i, vcp = (np.asarray(x, dtype=float) for x in sweeps[t])
            if v.ndim != 1 or v.size < 2 or i.shape != v.shape or vcp.shape != v.shape:
                raise ValueError(f"leakage at {t:g} C: two points or more, of equal length")
            if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i)) and np.all(np.isfinite(vcp))):
                raise ValueError(f"leakage at {t:g} C: a value that is not a finite number")
            if np.any(np.diff(v) <= 0):
                raise ValueError(f"leakage at {t:g} C: VCTRL does not rise")
            self.tab.append((v, i, vcp))

    def _at(self, col, v, temp):
        vals = []
        for tab in self.tab:
            vg = tab[0]
            if not vg[0] <= v <= vg[-1]:
                raise ValueError(f"leakage: VCTRL {v:.4f} V outside the sweep "
                                 f"{vg[0]:.3f} .. {vg[-1]:.3f} V")
            vals.append(float(np.interp(v, vg, tab[col])))
        return float(interp_temp(self.temps, vals, temp))

    def current(self, v, temp):
        return self._at(1, v, temp)

    def v_cp(self, v, temp):
        return self._at(2, v, temp)


def droop(rate, v0, standby, steps=DROOP_STEPS):
    """VCTRL after ``standby`` seconds of dv/dt = rate(v, t) (V/s) from ``v0``: RK4 over
    ``steps`` equal steps. Fails (ValueError) on a negative standby or a count below 1."""
    if not (math.isfinite(standby) and standby >= 0):
        raise ValueError(f"droop: standby {standby!r}")
    if not (isinstance(steps, int) and steps >= 1):
        raise ValueError(f"droop: steps {steps!r}")
    h = standby / steps
    v, t = float(v0), 0.0
    for _ in range(steps):
        k1 = rate(v, t)
        k2 = rate(v + h * k1 / 2, t + h / 2)
        k3 = rate(v + h * k2 / 2, t + h / 2)
        k4 = rate(v + h * k3, t + h)
        v += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        t += h
    return v


def droop_checked(rate, v0, standby, steps=DROOP_STEPS, tol=DROOP_CHECK):
    """droop() with ``steps`` and with twice as many; fails (ValueError) when they differ by more
    than ``tol`` (V). Returns (v, difference)."""
    a = droop(rate, v0, standby, steps)
    b = droop(rate, v0, standby, 2 * steps)
    if not abs(a - b) <= tol:
        raise ValueError(f"droop: {steps} and {2 * steps} steps differ by {abs(a - b):.3g} V")
    return b, abs(a - b)


def freq_error(f_ring, n=N, f_ref=m.F_REF):
    """The ring's frequency error against N f_ref, signed (fraction; > 0: the ring is fast).
    It equals g / (T_ref - g) with g = T_ref - N / f, the model's frequency error."""
    if not (math.isfinite(f_ring) and f_ring > 0):
        raise ValueError(f"freq_error: {f_ring!r} Hz")
    return f_ring / (n * f_ref) - 1.0


def capture_band(capture, x0, excess, t_ref=m.T_REF):
    """The frequency errors at wake (signed fractions, freq_error's sign) whose first cycle lies
    inside ``capture`` (the model's range at the mux, s; an open side -inf or +inf) and within
    half a reference period (beyond it the model holds no cycle): after the parked start the
    first offset is x = g + x0 - excess (ibrim.model.realign_run, start 'parked'), so
    g = x - x0 + excess at each limit, and the error is g / (T_ref - g)."""
    lo, hi = capture
    if not (lo < hi) or math.isnan(lo) or math.isnan(hi):
        raise ValueError(f"capture_band: range {capture!r}")
    for name, x in (("x0", x0), ("excess", excess)):
        if not math.isfinite(x):
            raise ValueError(f"capture_band: {name} {x!r}")
    half = t_ref / 2
    out = []
    for x in (max(lo, -half), min(hi, half)):
        g = x - x0 + excess
        out.append(g / (t_ref - g))
    return tuple(out)


def cycles_beyond(x, reach):
    """How many of the offsets ``x`` (s) lie outside ``reach`` (the outermost offsets at which
    the capture runs measured a whole cycle, captured or held: beyond them the model's curve is
    an extrapolation, or an open side's assumption)."""
    lo, hi = reach
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise ValueError(f"cycles_beyond: reach {reach!r}")
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)):
        raise ValueError("cycles_beyond: an offset that is not a finite number")
    return int(np.count_nonzero((x < lo) | (x > hi)))


def ring_at(vs, f_by_temp, temps, temp):
    """The ring (ibrim.model.MeasuredRing) at ``temp``: at each VCTRL of ``vs`` the frequency
    piecewise linear between the measured temperatures (``f_by_temp``: one list a temperature
    of ``temps``, one entry a VCTRL)."""
    f = interp_temp(temps, [np.asarray(f_by_temp[t], dtype=float) for t in temps], temp)
    return m.MeasuredRing(list(vs), list(f))


def lock_vctrl(ring, n=N, f_ref=m.F_REF):
    """The VCTRL at which ``ring`` runs at N f_ref (its piecewise-linear curve inverted, the
    outermost segments' lines beyond its points)."""
    target = n * f_ref
    v, f = ring.v, ring.fv
    if target <= f[0]:
        i = 0
    elif target >= f[-1]:
        i = len(v) - 2
    else:
        i = int(np.searchsorted(f, target)) - 1
    return float(v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i]))


def tempco_ppm(f_by_temp, temps, j):
    """The ring's temperature coefficient at VCTRL point ``j`` (ppm/C) on each side of the middle
    temperature: (f(T+) / f(T0) - 1) / (T+ - T0) and (f(T0) / f(T-) - 1) / (T0 - T-), x 1e6."""
    t_lo, t0, t_hi = temps
    f_lo, f0, f_hi = (f_by_temp[t][j] for t in temps)
    return ((f0 / f_lo - 1) / (t0 - t_lo) * 1e6, (f_hi / f0 - 1) / (t_hi - t0) * 1e6)


def classify(lock_window, v_lock_wake, slip, relocked, lost):
    """Whether the logic's band search must run again, and why: a cycle slip (the wake's offset
    beyond half a reference period), no relock within the run, or a drifted lock VCTRL outside
    the control window ``lock_window`` (the band no longer reaches N f_ref). Cycles lost alone
    (the loop still relocks) do not. Returns (bool, the reasons joined by '; ', '' for none)."""
    why = []
    if slip:
        why.append("cycle slip at wake")
    elif not relocked:
        why.append("no relock within the run")
    if not lock_window[0] <= v_lock_wake <= lock_window[1]:
        why.append(f"lock VCTRL {v_lock_wake:.3f} V outside the window")
    if lost and not why:
        return False, f"{lost} cycle(s) lost, relocked"
    return bool(why), "; ".join(why)


def read_cases(path):
    """The rows of a sweep.csv (or the collected table) as dicts with numbers converted; a file
    without the CSV_FIELDS header or with a row that does not parse fails (ValueError)."""
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        if rd.fieldnames is None or tuple(rd.fieldnames) != CSV_FIELDS:
            raise ValueError(f"{path}: not a sweep table (header {rd.fieldnames!r})")
        rows = []
        for k, r in enumerate(rd, start=2):
            try:
                d = dict(r)
                for key in CSV_FIELDS:
                    if key in ("corner", "why"):
                        continue
                    if key in ("outside", "slip", "relocked", "band_search"):
                        if r[key] not in ("0", "1"):
                            raise ValueError(f"{key} {r[key]!r}")
                        d[key] = r[key] == "1"
                    elif key in ("band", "lost", "beyond"):
                        d[key] = int(r[key])
                    else:
                        d[key] = float(r[key])
            except (ValueError, TypeError) as exc:
                raise ValueError(f"{path}:{k}: {exc}") from None
            rows.append(d)
    if not rows:
        raise ValueError(f"{path}: no cases")
    return rows


def worst_case(rows):
    """The case for the transistor check: a case that needs the band search, the one with the
    largest |frequency error at wake|; otherwise the longest relock (a relock that the run did
    not reach counts as its length), ties to the larger |frequency error at wake|."""
    if not rows:
        raise ValueError("worst_case: no cases")
    search = [r for r in rows if r["band_search"]]
    if search:
        return max(search, key=lambda r: abs(r["freq_err_wake_pct"]))
    return max(rows, key=lambda r: (r["relock_us"], abs(r["freq_err_wake_pct"])))


def write_csv(path, rows):
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=CSV_FIELDS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (int(v) if isinstance(v, bool) else v) for k, v in r.items()})


# --- the bench --------------------------------------------------------------------------------

def _spice_at(mb, sp0, temp, tag):
    """A model bench Spice in the same folder with the header at ``temp``."""
    sp = mb.Spice()
    path = sp0.dir / f"header_{tag}.lib"
    path.write_text(header_at(sp0.header.read_text(), temp))
    sp.header = path
    return sp


def leak_sweep(mb, sp, band, code, v_lock, tag):
    """The droop deck (model bench, step 5) with its holding source swept 0 .. VDD."""
    from ibrim import wave
    body = mb.node_body(sp, band, code, v_lock, pen=0, iso=sp.vdd)
    fname = f"leak_{tag}.txt"
    ctl = [f"dc vhold 0 {sp.vdd:.4f} {LEAK_STEP}", f"wrdata {fname} i(vhold) v(cp)"]
    vals, why = sp.run(f"leak_{tag}", body, "\n".join(ctl), [])
    if vals is None:
        raise mb.BenchError(why)
    w = wave.read_wrdata(sp.dir / fname, ["i", "vcp"])
    v, i = w["i"]
    v2, vcp = w["vcp"]
    if v.size < 0.9 * sp.vdd / LEAK_STEP or not np.array_equal(v, v2):
        raise mb.BenchError(f"leak_{tag}: the sweep holds {v.size} points")
    return v, i, vcp


def cold_lock_at(mb, sp0, temp, ra, rtl, tag):
    """The model's cold lock at ``temp`` (module docstring, step 4). Returns (us, band, line)."""
    sp = _spice_at(mb, sp0, temp, tag)
    band, f06, windows = mb.band_search(sp, N)
    code = m.icp_code(rtl, N, band)
    v_lock, k_t, pts = mb.lock_point(sp, band, N, f06[band])
    i_up, i_dn = mb.pump_current(sp, code, v_lock)
    icp = (i_up + i_dn) / 2
    c = mb.loop_cap(sp, band, code, v_lock)
    ring = m.MeasuredRing(list(pts), list(pts.values()))
    k = m.settling_cycles(ring, mb.v_preset(sp), N, icp, c, rho=ra.rho, mu=ra.mu,
                          curve=ra.curve, capture=ra.capture())
    seq = m.sequence_cycles(rtl, windows)
    t = m.cold_lock_time(seq, k, rtl["SETTLE_CYC"])
    line = (f"cold lock at {temp:g} C: band {band} (trials " + ", ".join(
        f"B{b} {f / 1e6:.1f}" for b, f in f06.items()) + f" MHz at the preset "
        f"{mb.v_preset(sp):.3f} V), lock VCTRL {v_lock:.4f} V, sequence {seq} cycles + "
        f"settling {k} cycles" + ("" if math.isfinite(t) else " (past SETTLE_CYC: a miss)"))
    return t * 1e6, band, line, sp


def transistor_wake(mb, sp_w, band, code, v_iso, v_cp, wake_model, standby, drift, temp):
    """Step 5: the wake bench's deck at the wake's temperature, and its reading."""
    import wake_bench as wb
    cyc = wb.WAKE_CYCLES
    if wake_model is None:
        # the model slips at this wake (an offset beyond half a period): no errors beside
        e_m = np.full(cyc, np.nan)
        fe_m = np.full(cyc, np.nan)
    else:
        e_m = wake_model["run"]["e"][:cyc]
        g_m = wake_model["run"]["g"][:cyc]
        fe_m = np.abs(g_m / (m.T_REF - g_m))
    t_e, e_t, fe_t, broken, lat = wb.transistor_wake(sp_w, band, code, v_iso, v_cp,
                                                      "* standby sweep, wake:")
    k_t = wb.relock_cycle(e_t, np.nan_to_num(fe_t, nan=1.0))
    k_m = None if wake_model is None else wb.relock_cycle(e_m, fe_m)

    def when(k):
        return "not within the run" if k is None else f"{k * m.T_REF * 1e6:.2f} us"
    print(f"* transistor wake: corner {mb.env('SIGNOFF_CORNER', '?')}, calibrated at "
          f"{mb.env('SIGNOFF_TEMP', '?')} C, standby {standby:g} s with {drift:+g} C/ms, the "
          f"loop deck at {temp:g} C, band {band}, pump code {code}; VCTRL started at "
          f"{v_iso:.4f} V, CP at {v_cp:.4f} V; REF-to-CLKOUT latency {lat * 1e12:.1f} ps; cycles "
          "without N periods (REF edges, ns): " + (" ".join(f"{t * 1e9:.3f}" for t in broken)
                                                   or "none"))
    print("* cycle  transistor e_ps  freq_err_pct   model e_ps  freq_err_pct")
    for k in range(min(len(e_t), len(e_m))):
        print(f"* {k + 1:3d}  {e_t[k] * 1e12:10.2f}  {fe_t[k] * 100:10.4f}   "
              f"{e_m[k] * 1e12:10.2f}  {fe_m[k] * 100:10.4f}")
    print(f"* relock (every later cycle within 30 ps and 1 %): transistors {when(k_t)}, model "
          f"{when(k_m)} (from the launch, the REF edge that starts the ring after the logic's "
          f"prep of {wb.PREP_CYC} cycles of pump_en)")
    print(f"wake_relock_transistor_us = "
          f"{'nan' if k_t is None else f'{k_t * m.T_REF * 1e6:.3f}'}")
    if wake_model is None:
        print("* the model slips at this wake (an offset beyond half a period): no model errors")
    print(f"wake_relock_model_us = {'nan' if k_m is None else f'{k_m * m.T_REF * 1e6:.3f}'}")
    print(f"wake_lost_cycles = {len(broken)}")


def bench():
    import model_bench as mb
    rtl = m.read_rtl_constants(ROOT / "rtl" / "ibrim_ctrl.sv")
    corner = mb.env("SIGNOFF_CORNER")
    t0 = float(mb.env("SIGNOFF_TEMP"))
    wake_sb = os.environ.get("SIGNOFF_WAKE_STANDBY", "")
    wake_dr = os.environ.get("SIGNOFF_WAKE_DRIFT", "")
    if (wake_sb == "") != (wake_dr == ""):
        raise mb.BenchError("SIGNOFF_WAKE_STANDBY and SIGNOFF_WAKE_DRIFT: both or neither")
    wake_case = None if wake_sb == "" else (float(wake_sb), float(wake_dr))
    if wake_case is not None and not (wake_case[0] in STANDBYS and wake_case[1] in DRIFTS):
        raise mb.BenchError(f"wake case {wake_case}: not among the sweep's cases")

    # 1. calibration at T0
    sp = mb.Spice()
    band, f06, windows = mb.band_search(sp, N)
    code = m.icp_code(rtl, N, band)
    v_lock, k_t, pts = mb.lock_point(sp, band, N, f06[band])
    i_up, i_dn = mb.pump_current(sp, code, v_lock)
    icp0 = (i_up + i_dn) / 2
    c = mb.loop_cap(sp, band, code, v_lock)
    i_leak0, v_cp0 = mb.standby_leak(sp, band, code, v_lock)
    c_cp = mb.cp_cap(sp, band, code, v_lock, v_cp0)
    ra = mb._realign(sp, band, v_lock, k_t)
    excess = ra.startup_excess(N)

    # 2. the three temperatures
    temps = (t0 - DT_MEAS, t0, t0 + DT_MEAS)
    sps = {t0: sp}
    for t, tag in ((temps[0], "lo"), (temps[2], "hi")):
        sps[t] = _spice_at(mb, sp, t, tag)
    tags = {temps[0]: "lo", t0: "mid", temps[2]: "hi"}
    sweeps, icp = {}, {}
    for t in temps:
        sweeps[t] = leak_sweep(mb, sps[t], band, code, v_lock, tags[t])
        if t == t0:
            icp[t] = icp0
        else:
            u, d = mb.pump_current(sps[t], code, v_lock)
            icp[t] = (u + d) / 2
    leak = Leakage(sweeps)

    # 3a. the droop for every case (needs no ring)
    cases = []
    for sb in STANDBYS:
        for dr in DRIFTS:
            tw = t0 + dr * 1e3 * sb

            def rate(v, t, dr=dr):
                return leak.current(v, t0 + dr * 1e3 * t) / c
            v_iso, diff = droop_checked(rate, v_lock, sb)
            cases.append({"standby_s": sb, "drift": dr, "tw": tw, "v_iso": v_iso,
                          "droop_diff": diff, "v_cp": leak.v_cp(v_iso, tw)})

    # 2b. the ring at the three temperatures on the VCTRL points that the cases need
    vs = sorted(pts)
    f_by = {}
    t_guess = 1 / (N * m.F_REF)
    for t in temps:
        f_by[t] = mb.ring_freqs(sps[t], band, vs, t_guess, f"ring_{tags[t]}0")
    for npass in range(1, MAX_RING_PASSES + 1):
        want = []
        for cs in cases:
            ring = ring_at(vs, f_by, temps, cs["tw"])
            v_share = cs["v_iso"] + (c_cp / c) * (cs["v_cp"] - cs["v_iso"])
            for v in (v_share, lock_vctrl(ring)):
                if (min(vs) - POINT_MERGE < v < max(vs) + POINT_MERGE
                        or any(abs(v - x) < POINT_MERGE for x in want)):
                    continue
                if not 0.05 < v < sp.vdd:
                    raise mb.BenchError(f"a case needs the ring at {v:.3f} V")
                want.append(round(v, 4))
        if not want:
            break
        if npass == MAX_RING_PASSES:
            raise mb.BenchError(f"ring points still missing after {MAX_RING_PASSES} passes: "
                                f"{want}")
        for t in temps:
            f_new = mb.ring_freqs(sps[t], band, want, t_guess, f"ring_{tags[t]}{npass}")
            merged = dict(zip(vs, f_by[t]))
            merged.update(zip(want, f_new))
            f_by[t] = [merged[v] for v in sorted(merged)]
        vs = sorted(set(vs) | set(want))

    # 3b. the wake of every case
    cap = ra.capture()
    band_lo, band_hi = capture_band(cap, ra.x0, excess)
    meas_lo, meas_hi = capture_band((ra.capture_early, ra.capture_late), ra.x0, excess)
    reach = (ra.held_early, ra.held_late)
    reach_lo, reach_hi = capture_band(reach, ra.x0, excess)
    rows, colds, wake_models = [], {}, {}
    for cs in cases:
        ring = ring_at(vs, f_by, temps, cs["tw"])
        icp_w = float(interp_temp(temps, [icp[t] for t in temps], cs["tw"]))
        sb = cs["standby_s"]
        v_lw = lock_vctrl(ring)
        rate_eff = (cs["v_iso"] - v_lock) / sb
        slip, wake, why_slip = False, None, ""
        try:
            wake = m.relock_wake(ring, v_lock, N, icp_w, c, rate=rate_eff, standby=sb,
                                 c_cp=c_cp, v_cp=cs["v_cp"], startup_excess=excess,
                                 capture=cap, cycles=2000, prep=m.launch_cycles(rtl),
                                 **ra.keywords())
        except ValueError as exc:
            slip, why_slip = True, str(exc)
        v_wake = cs["v_iso"] + (c_cp / c) * (cs["v_cp"] - cs["v_iso"])
        fe = freq_error(ring.f(v_wake))
        relocked = wake is not None and wake["relock_s"] is not None
        lost = 0 if wake is None else wake["lost"]
        outside = slip or not band_lo <= fe <= band_hi or lost > 0
        need, why = classify(mb.V_WINDOW, v_lw, slip, relocked, lost)
        if not mb.V_WINDOW[0] <= v_wake <= mb.V_WINDOW[1]:
            why = "; ".join(x for x in (why, f"VCTRL at wake {v_wake:.3f} V outside the "
                                        f"control window") if x)
        cold = math.nan
        if need:
            key = round(cs["tw"], 6)
            if key not in colds:
                colds[key] = cold_lock_at(mb, sp, cs["tw"], ra, rtl, f"cold{len(colds)}")
            cold = colds[key][0]
        if wake is not None:
            wake_models[(sb, cs["drift"])] = (wake, cs)
        rows.append({
            "corner": corner, "temp0_c": t0, "standby_s": sb, "drift_c_per_ms": cs["drift"],
            "temp_wake_c": round(cs["tw"], 4), "band": band, "v_lock_v": round(v_lock, 5),
            "v_iso_v": round(cs["v_iso"], 5), "v_wake_v": round(v_wake, 5),
            "v_lock_wake_v": round(v_lw, 5), "freq_err_wake_pct": round(fe * 100, 4),
            "capture_lo_pct": round(band_lo * 100, 4), "capture_hi_pct": round(band_hi * 100, 4),
            "reach_lo_pct": round(reach_lo * 100, 4), "reach_hi_pct": round(reach_hi * 100, 4),
            "first_offset_ps": round((wake["first_x"] if wake else math.nan) * 1e12, 2),
            "lost": lost, "beyond": -1 if wake is None else cycles_beyond(wake["run"]["x"], reach),
            "outside": outside, "slip": slip,
            "relock_us": round((wake["relock_s"] if relocked else 2000 * m.T_REF) * 1e6, 4)
            if wake is not None else math.nan,
            "relocked": relocked,
            "relock_freq_err_pct": round(wake["freq_err_at"] * 100, 4) if wake else math.nan,
            "relock_phase_err_ps": round(wake["phase_err_at"] * 1e12, 3) if wake else math.nan,
            "band_search": need, "cold_lock_us": round(cold, 4),
            "why": why + (f" ({why_slip})" if why_slip else "")})
    write_csv(sp.dir / "sweep.csv", rows)

    # the printout
    j0 = int(np.argmin(np.abs(np.array(vs) - v_lock)))
    tc = tempco_ppm(f_by, temps, j0)
    print(f"* standby sweep: corner {corner}, {sp.vdd} V, calibrated at {t0:g} C, N = {N}; band "
          f"{band}, lock VCTRL {v_lock:.4f} V, K_T {k_t * 1e9:.4f} ns/V, Icp {icp0 * 1e6:.2f} uA "
          f"({', '.join(f'{t:g} C {icp[t] * 1e6:.2f}' for t in temps)} uA), C {c * 1e12:.4f} pF, "
          f"CP {c_cp * 1e15:.1f} fF (schematic block runs, the ring extracted)")
    print(f"* the model bench's droop at the lock VCTRL: {i_leak0 * 1e12:.2f} pA, "
          f"{i_leak0 / c:.4g} V/s; the leakage sweep at the lock VCTRL: " + ", ".join(
              f"{t:g} C {leak.current(v_lock, t) * 1e12:.2f} pA (CP at {leak.v_cp(v_lock, t):.3f} V)"
              for t in temps))
    zero = []
    for t in temps:
        v, i, _ = sweeps[t]
        s = np.nonzero(np.diff(np.sign(i)))[0]
        zero.append(f"{t:g} C " + (", ".join(f"{v[k] + (v[k + 1] - v[k]) * i[k] / (i[k] - i[k + 1]):.3f}"
                                              for k in s) or "none") + " V")
    print("* the leakage's zero (where VCTRL would come to rest in a long standby): "
          + "; ".join(zero))
    print(f"* ring band {band} (f in MHz at " + ", ".join(f"{t:g}" for t in temps) + " C): "
          + "; ".join(f"{v:.4f} V " + " / ".join(f"{f_by[t][j] / 1e6:.1f}" for t in temps)
                      for j, v in enumerate(vs)))
    print(f"* the ring's temperature coefficient at a fixed VCTRL ({vs[j0]:.4f} V, nearest the "
          f"lock VCTRL): {tc[0]:+.1f} ppm/C from {temps[0]:g} to {t0:g} C, {tc[1]:+.1f} ppm/C from "
          f"{t0:g} to {temps[2]:g} C")
    print(f"* capture range at wake (the model's, at the mux: "
          f"{cap[0] * 1e12:.1f} to {cap[1] * 1e12:.1f} ps, with half a period as the limit of "
          f"an open side; start-up excess {excess * 1e12:.1f} ps, x0 {ra.x0 * 1e12:.2f} ps) as "
          f"a frequency error at wake: {band_lo * 100:+.3f} to {band_hi * 100:+.3f} %; the "
          f"measured capture points ({ra.capture_early * 1e12:.1f} to "
          f"{ra.capture_late * 1e12:.1f} ps): {meas_lo * 100:+.3f} to {meas_hi * 100:+.3f} %; the "
          f"measured reach (the outermost whole cycles, captured or held: {reach[0] * 1e12:.1f} to "
          f"{reach[1] * 1e12:.1f} ps): {reach_lo * 100:+.3f} to {reach_hi * 100:+.3f} %")
    print(f"* droop integration: RK4, {DROOP_STEPS} and {2 * DROOP_STEPS} steps, largest "
          f"difference {max(cs['droop_diff'] for cs in cases) * 1e6:.3f} uV")
    print("* standby_s drift_C/ms T_wake_C v_iso_V v_wake_V v_lock_wake_V fe_wake_% first_x_ps "
          "lost beyond_reach relock_us fe_1us_% pe_1us_ps band_search cold_lock_us why")
    for r in rows:
        print(f"* {r['standby_s']:g} {r['drift_c_per_ms']:+g} {r['temp_wake_c']:g} "
              f"{r['v_iso_v']:.4f} {r['v_wake_v']:.4f} {r['v_lock_wake_v']:.4f} "
              f"{r['freq_err_wake_pct']:+.3f} {r['first_offset_ps']:.1f} {r['lost']} {r['beyond']} "
              f"{r['relock_us']:.3f}{'' if r['relocked'] else '+'} {r['relock_freq_err_pct']:.4f} "
              f"{r['relock_phase_err_ps']:.3f} {int(r['band_search'])} {r['cold_lock_us']:.3f} "
              f"{r['why'] or '-'}")
    for key, (t, b, line, _) in sorted(colds.items()):
        print(f"* {line}: {t:.3f} us")
    # the model bench's own form at its 100 us (a constant droop rate, the leakage at the lock
    # VCTRL; the ring on the same points at T0), beside the sweep's case without drift
    ref = m.relock_wake(ring_at(vs, f_by, temps, t0), v_lock, N, icp0, c, rate=i_leak0 / c,
                        standby=100e-6, c_cp=c_cp, v_cp=v_cp0, startup_excess=excess,
                        capture=cap, cycles=2000, prep=m.launch_cycles(rtl), **ra.keywords())
    r100 = next(r for r in rows if r["standby_s"] == 100e-6 and r["drift_c_per_ms"] == 0)
    t_ref_form = ("not within the run" if ref["relock_s"] is None
                  else f"{ref['relock_s'] * 1e6:.3f} us")
    print(f"* at 100 us without drift, the model bench's form (a constant droop rate of "
          f"{i_leak0 / c:.4g} V/s, CP at {v_cp0:.3f} V): VCTRL at wake {ref['v_wake']:.4f} V, "
          f"relock {t_ref_form}, "
          f"{ref['lost']} cycle(s) lost, {ref['freq_err_at'] * 100:.4f} % and "
          f"{ref['phase_err_at'] * 1e12:.3f} ps at 1 us; the sweep's (the leakage against VCTRL): "
          f"{r100['v_wake_v']:.4f} V, {r100['relock_us']:.3f} us, {r100['lost']} lost")
    ok = [r for r in rows if not r["band_search"]]
    print(f"sweep_relock_worst_us = {max(r['relock_us'] for r in ok):.4f}" if ok
          else "sweep_relock_worst_us = nan")
    print(f"sweep_relock_over_1us = {sum(1 for r in rows if not r['relock_us'] <= 1.0)}")
    print(f"sweep_outside_capture = {sum(1 for r in rows if r['outside'])}")
    print(f"sweep_beyond_reach = {sum(1 for r in rows if r['beyond'] != 0)}")
    print(f"sweep_band_search = {sum(1 for r in rows if r['band_search'])}")
    print(f"sweep_freq_err_wake_max_pct = {max(abs(r['freq_err_wake_pct']) for r in rows):.4f}")

    # 5. the transistor loop at one case
    if wake_case is not None:
        sb, dr = wake_case
        cs = next(x for x in cases if x["standby_s"] == sb and x["drift"] == dr)
        tw = cs["tw"]
        if tw in sps:
            sp_w = sps[tw]
        else:
            sp_w = _spice_at(mb, sp, tw, "wake")
        wake = None
        if (sb, dr) in wake_models:
            wake = m.relock_wake(ring_at(vs, f_by, temps, tw), v_lock, N,
                                 float(interp_temp(temps, [icp[t] for t in temps], tw)), c,
                                 rate=(cs["v_iso"] - v_lock) / sb, standby=sb, c_cp=c_cp,
                                 v_cp=cs["v_cp"], startup_excess=excess, capture=cap,
                                 cycles=2000, at=0.0, **ra.keywords())
        transistor_wake(mb, sp_w, band, code, cs["v_iso"], cs["v_cp"], wake, sb, dr, tw)
    runs = sum(s.runs for s in sps.values()) + sum(x[3].runs for x in colds.values())
    cpu = sum(sum(s.cpu.values()) for s in sps.values()) + sum(sum(x[3].cpu.values())
                                                               for x in colds.values())
    print(f"* ngspice runs: {runs}, CPU (user + system) {cpu:.1f} s")


# --- collect, worst, plot ---------------------------------------------------------------------

def collect(run_dir, out):
    files = sorted(Path(run_dir).glob("spec/sweep_standby/*/sweep.csv"))
    if not files:
        raise ValueError(f"{run_dir}: no spec/sweep_standby/*/sweep.csv")
    rows = []
    for f in files:
        rows += read_cases(f)
    rows.sort(key=lambda r: (("tt", "ss", "ff").index(r["corner"]) if r["corner"] in
                             ("tt", "ss", "ff") else 9, r["temp0_c"], r["standby_s"],
                             r["drift_c_per_ms"]))
    write_csv(out, rows)
    print(f"sweep-standby: {len(rows)} cases from {len(files)} points into {out}")


def worst_args(path):
    r = worst_case(read_cases(path))
    print(f"--corner {r['corner']} --at temp={r['temp0_c']:g} --at wake_standby={r['standby_s']:g} "
          f"--at wake_drift={r['drift_c_per_ms']:g}")


def plot(path, png, cmd):
    """Two panels against standby, one line a point (corner and calibration temperature) and
    drift: the signed frequency error at wake, with the narrowest late side of the capture
    range; the relock (a case outside the capture range crossed), and for a case that needs the
    band search the model's cold lock there instead (a star)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = read_cases(path)
    fig, axes = plt.subplots(1, 2, figsize=(9.5, 3.9))
    order = ("tt", "ss", "ff")
    points = sorted({(r["corner"], r["temp0_c"]) for r in rows},
                    key=lambda p: (order.index(p[0]) if p[0] in order else 9, p[1]))
    colours = dict(zip(points, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    styles = {0.0: ("-", "o", "no drift"), 1.0: ("--", "^", "+1 C/ms"),
              -1.0: (":", "v", "-1 C/ms")}
    for p in points:
        for dr, (ls, mk, _) in styles.items():
            sel = sorted((r for r in rows if (r["corner"], r["temp0_c"]) == p
                          and r["drift_c_per_ms"] == dr), key=lambda r: r["standby_s"])
            if not sel:
                continue
            x = [r["standby_s"] for r in sel]
            axes[0].plot(x, [r["freq_err_wake_pct"] for r in sel], ls=ls, marker=mk, ms=3.5,
                         color=colours[p], lw=1)
            y = [r["cold_lock_us"] if r["band_search"] else r["relock_us"] for r in sel]
            axes[1].plot(x, y, ls=ls, marker=mk, ms=3.5, color=colours[p], lw=1)
            for xi, yi, r in zip(x, y, sel):
                if r["band_search"]:
                    axes[1].plot([xi], [yi], marker="*", ms=11, color="k", mfc="none", lw=0)
                elif r["outside"]:
                    axes[1].plot([xi], [yi], marker="x", ms=7, color="k", lw=0)
                if r["beyond"] >= BEYOND_MARK:
                    axes[0].plot([xi], [r["freq_err_wake_pct"]], marker="o", ms=9, mfc="none",
                                 color="k", lw=0)
    hi = min(r["capture_hi_pct"] for r in rows)
    lo = max(r["capture_lo_pct"] for r in rows)
    axes[0].axhline(hi, color="grey", lw=0.8)
    axes[0].text(1.2e-6, hi + 2.0, f"grey: the late side of capture (narrowest), {hi:+.2f} %;\n"
                 f"the early side from {lo:+.1f} %", fontsize=6.5, color="grey")
    axes[0].axhline(0, color="k", lw=0.5)
    axes[1].axhline(1.0, color="grey", lw=0.8)
    axes[1].text(1.2e-6, 0.8, "relock limit, 1 us", fontsize=7, color="grey")
    for ax in axes:
        ax.set_xscale("log")
        ax.set_xlabel("standby (s)")
        ax.grid(True, which="both", lw=0.3)
    axes[1].set_yscale("log")
    axes[0].set_ylabel("frequency error at wake (%, + fast)")
    axes[1].set_ylabel("relock (us)")
    handles = [plt.Line2D([], [], color=colours[p], lw=1.5, label=f"{p[0]} {p[1]:g} C")
               for p in points]
    handles += [plt.Line2D([], [], color="k", ls=ls, marker=mk, ms=3.5, lw=1, label=lab)
                for ls, mk, lab in styles.values()]
    handles.append(plt.Line2D([], [], color="k", marker="x", lw=0, label="cycles lost"))
    handles.append(plt.Line2D([], [], color="k", marker="*", mfc="none", ms=9, lw=0,
                              label="band search again: cold lock"))
    axes[1].legend(handles=handles, fontsize=6, loc="upper left", ncol=2)
    axes[0].legend(handles=[plt.Line2D([], [], color="k", marker="o", mfc="none", ms=8, lw=0,
                                       label=f"{BEYOND_MARK} cycles or more beyond the "
                                       "measured points")],
                   fontsize=6, loc="upper left")
    fig.suptitle("Standby and drift sweep, the model (ibrim.model.relock_wake on schematic "
                 "block runs, the ring's extraction), N = 10", fontsize=8.5)
    fig.text(0.01, 0.005, cmd, fontsize=6.5, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 0.95))
    fig.savefig(png, dpi=110)
    print(f"sweep-standby: drawn {png}")


def _num(x, fmt):
    return "-" if isinstance(x, float) and math.isnan(x) else format(x, fmt)


def table(path):
    """The record's tables (markdown) from the collected CSV: one row a point and standby, the
    three drifts side by side; then every case."""
    rows = read_cases(path)
    by = {}
    for r in rows:
        by.setdefault((r["corner"], r["temp0_c"], r["standby_s"]), {})[r["drift_c_per_ms"]] = r
    out = ["| corner | T0 (C) | standby | VCTRL at wake (V) | freq. error at wake (%), drift "
           "0 / +1 / -1 C/ms | relock (us), 0 / +1 / -1 | freq. error at 1 us (%), worst | "
           "phase error at 1 us (ps), worst | cycles lost, 0 / +1 / -1 | cycles beyond the "
           "measured reach, 0 / +1 / -1 | outcome |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, t0, sb), d in by.items():
        cs = [d[k] for k in (0.0, 1.0, -1.0) if k in d]
        if len(cs) != 3:
            raise ValueError(f"{path}: {corner} {t0:g} C {sb:g} s: not the three drifts")

        def rel(r):
            if r["band_search"]:
                return "search"
            return _num(r["relock_us"], ".2f") + ("" if r["relocked"] else "+")
        outcome = []
        for r, name in zip(cs, ("0", "+1", "-1")):
            if r["band_search"]:
                outcome.append(f"{name}: band search again ({r['why']}), cold lock "
                               f"{_num(r['cold_lock_us'], '.2f')} us")
            elif r["relock_us"] > 1.0:
                outcome.append(f"{name}: relock over 1 us")
        if any(r["outside"] for r in cs) and not outcome:
            outcome.append("cycles lost, relocked within 1 us")
        if any(r["beyond"] >= BEYOND_MARK for r in cs):
            outcome.append(f"the model beyond its measured points ({BEYOND_MARK} cycles or more)")
        fe1 = max((r["relock_freq_err_pct"] for r in cs), key=lambda x: -1 if math.isnan(x) else x)
        pe1 = max((r["relock_phase_err_ps"] for r in cs), key=lambda x: -1 if math.isnan(x) else x)
        out.append(f"| {corner} | {t0:g} | {sb * 1e6:g} us | {cs[0]['v_wake_v']:.4f} | "
                   + " / ".join(f"{r['freq_err_wake_pct']:+.2f}" for r in cs) + " | "
                   + " / ".join(rel(r) for r in cs) + f" | {_num(fe1, '.4f')} | "
                   f"{_num(pe1, '.2f')} | " + " / ".join(str(r["lost"]) for r in cs) + " | "
                   + " / ".join("-" if r["beyond"] < 0 else str(r["beyond"]) for r in cs) + " | "
                   + ("; ".join(outcome) or "met") + " |")
    print("\n".join(out))
    print()
    print("| corner | T0 (C) | standby (s) | drift (C/ms) | T at wake (C) | VCTRL isolated / at "
          "wake (V) | lock VCTRL there (V) | freq. error at wake (%) | capture (%) | first "
          "offset (ps) | lost | beyond the reach | relock (us) | at 1 us (%, ps) | band search | "
          "note |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        print(f"| {r['corner']} | {r['temp0_c']:g} | {r['standby_s']:g} | "
              f"{r['drift_c_per_ms']:+g} | {r['temp_wake_c']:g} | {r['v_iso_v']:.4f} / "
              f"{r['v_wake_v']:.4f} | {r['v_lock_wake_v']:.4f} | {r['freq_err_wake_pct']:+.3f} | "
              f"{r['capture_lo_pct']:+.1f} .. {r['capture_hi_pct']:+.2f} | "
              f"{_num(r['first_offset_ps'], '.1f')} | {r['lost']} | "
              f"{'-' if r['beyond'] < 0 else r['beyond']} | "
              f"{_num(r['relock_us'], '.2f')}{'' if r['relocked'] else '+'} | "
              f"{_num(r['relock_freq_err_pct'], '.4f')}, {_num(r['relock_phase_err_ps'], '.2f')}"
              f" | {'yes, cold lock ' + _num(r['cold_lock_us'], '.2f') + ' us' if r['band_search'] else 'no'} | "
              f"{r['why'] or '-'} |")


def main(argv):
    if len(argv) >= 2 and argv[1] == "collect" and len(argv) == 4:
        collect(argv[2], argv[3])
    elif len(argv) >= 2 and argv[1] == "worst" and len(argv) == 3:
        worst_args(argv[2])
    elif len(argv) >= 2 and argv[1] == "table" and len(argv) == 3:
        table(argv[2])
    elif len(argv) >= 2 and argv[1] == "plot" and len(argv) == 5:
        plot(argv[2], argv[3], argv[4])
    elif len(argv) == 1:
        bench()
    else:
        raise ValueError("usage: sweep_standby.py [collect DIR OUT.csv | worst CSV | "
                         "table CSV | plot CSV PNG CMD]")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as exc:
        print(f"standby sweep: {exc}", file=sys.stderr)
        sys.exit(1)
    except Exception as exc:  # the model bench's BenchError
        if type(exc).__name__ != "BenchError":
            raise
        print(f"standby sweep: {exc}", file=sys.stderr)
        sys.exit(1)
