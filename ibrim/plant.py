"""The measured plant: ring, realignment, pump and sampler of one corner's point, stepped once a
reference cycle from the logic's controls, so that the RTL (rtl/ibrim_ctrl.sv) can close its loop
around the model bench's measured figures (tb/test_cold_lock.py).

Why: the model's cold lock (ibrim.model.cold_lock_time) adds the loop's settling to the logic's
fixed sequence; it does not run the logic's lock detector, its time-outs, recalibrations or
cal_fail. This plant lets the RTL itself do that, on the same recursion as
ibrim.model.realign_run, with every figure taken from the parameters (none invented).

States and equations, in the terms of ibrim.model's docstring (the realignment). One call of
MeasuredPlant.step is one reference cycle k, with the controls that the logic drives then
(ibrim.model.Controls):

  ring off (ring_en 0, or its first RETIME_CYCLES cycles high: the analog top's enable
  retimer passes ring_en to the ring at REF's next fall, so the ring launches on the REF edge
  after the one that ring_en followed, ibrim.model.RETIME_CYCLES):
                          no output edges (f_out = 0), no realignment, EARLY held.
  band search (ring_en 1, free_run 1; VCTRL preset, pump gated):
                          f_out = f_preset[band], the ring's free-running frequency at the
                          preset that the model bench measured for its SAR's trial bands; a band
                          that is not in that table raises ValueError (no figure there).
  loop closed (ring_en 1, free_run 0), on the lock band only (another band raises):
      T(v_k) = 1 / f(v_k)             f: MeasuredRing through the lock band's points
      O_k = P_(k-1) + N T(v_k) + m_(k-1) (+ startup_excess in the first cycle after a start)
      x_k = R_k - O_k                 the offset at the mux (> 0: the reference comes later)
      y_k = x_k - x0
      captured (capture_lo <= x_k <= capture_hi, and within the curve's outermost points,
                which the model does not extrapolate: realign_run's capture range):
                          e_k = E(x_k) - E(x0),  m_k = M(x_k) - M(x0),  P_k = O_k + e_k
                          (E, M: the measured curve, ibrim.model.RealignCurve)
      lost:               e_k = y_k,  m_k = 0,  P_k = O_k
      v_(k+1) = v_k - (icp_eff / c)(x_k - x_os(T_k))        with the pump on
      f_out = N / t_ref               (the select counter passes N edges a reference cycle)
    A start: the first closed cycle after a cycle that was not closed (the ring enabled, or the
    band search ending) starts the ring parked, as realign_run's start="parked": the reference
    edge before it is a replacement at zero displacement (P = R - x0, m = 0), and the first own
    edge comes startup_excess later than N periods put it.
  VCTRL: while vc_preset is high, v moves toward v_preset by 1 - exp(-t_ref / preset_tau) of
  its distance each reference cycle (the lpf's preset, a resistor and a diode on the loop
  capacitor, settles as one time constant: PRESET_TAU_S below); held while the pump is off;
  there is no clamp (as realign_run: the measured ring extrapolates its outer segments), and a
  ring frequency that falls to 0 or below raises ValueError. f_preset was measured at the
  preset only: a band-search cycle with the ring running while v lies more than PRESET_TOL
  (1 mV) from v_preset raises ValueError (the plant can't say what the ring counts there).

The trim and the sampler, from the pfd deck's trim run (ibrim.pfd): zeros[T + 16] is the
DIV - REFD at which the pump's charge is zero at code T (trim_zeros), mid the middle of the
sampler's decision bracket (decision_threshold: EARLY = 1 for DIV - REFD below it), x_q the offset
at the mux where the pump's charge is zero at T = 0. DIV - REFD falls as the offset x rises, with
slope -1 through the replicas, so

      x_os(T) = x_q - (zeros[T + 16] - zeros[16])          the pump's zero at code T
      EARLY_k = 1 when x_k > x_s,   x_s = x_q - (mid - zeros[16])

At the settled x = x_os(T) that gives EARLY = int(zeros[T + 16] < mid), the decision that
ibrim.pfd.sar_trim and trim_cal_fails take. The sampler is noiseless.

Choices:
  - A cycle slip (|x_k| reaching half a reference period, which the recursion does not hold) raises
    ibrim.model.CycleSlip, as realign_run does: the plant cannot say what the logic would see
    after it, so a run that meets one says so instead of going on.
  - Standby (cap_iso 1) raises ValueError: the plant has no droop figure (a cold lock never
    enters standby).
  - The ratio that the logic drives while the ring runs must give N = n, and the pump code while
    the pump is on with the loop closed must be icp_code (the code at which icp_eff was
    measured); either else raises ValueError.

Parameters (a dict; every key required, no other key allowed; ValueError on a missing, unknown,
non-finite or out-of-range one):
  n (6, 8 or 10), t_ref (s, 10e-9: the logic bench's clock), v_preset (V), f_preset ({band: Hz};
  JSON keys may be strings), band (the lock band), ring_v (V) and ring_f (Hz) (MeasuredRing),
  icp_code (0..7), icp_eff (A), c (F), rho, mu, x0 (s), curve_x, curve_e, curve_mx, curve_m (s;
  RealignCurve), capture_lo and capture_hi (s; an unbounded side is the string "-inf" or "inf",
  or a float infinity in a dict built in Python; JSON null is refused, as a missing figure),
  startup_excess (s), zeros (32 values, s), mid (s), x_q (s). Optional: preset_tau (s, the
  preset's time constant at the corner; PRESET_TAU_S when absent).
"""
import json
import math

import numpy as np

from ibrim import model as m

KEYS = ("n", "t_ref", "v_preset", "f_preset", "band", "ring_v", "ring_f", "icp_code", "icp_eff",
        "c", "rho", "mu", "x0", "curve_x", "curve_e", "curve_mx", "curve_m", "capture_lo",
        "capture_hi", "startup_excess", "zeros", "mid", "x_q")
OPTIONAL = ("preset_tau",)
N_ZEROS = m.TRIM_MAX - m.TRIM_MIN + 1
# The preset's time constant: ibrim_lpf's header gives the lpf bench's settling of VCTRL from
# 0.3 V to within 1 mV of the preset as 0.57 to 0.81 us over the corners and their temperature
# ends (0.58 / 0.76 / 0.44 us at tt / ss / ff); taken as one time constant from the slowest,
# 0.81 us for a step of 0.388 V (ss's preset 0.688 V less 0.3 V) to 1 mV: 0.81 us / ln(388).
PRESET_TAU_S = 0.81e-6 / math.log(0.388 / 1e-3)
PRESET_TOL = 1e-3          # V: the band search's counts hold within this of the preset


def _number(p, key):
    x = p[key]
    if isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise ValueError(f"plant: {key} = {x!r} is not a number")
    if not math.isfinite(x):
        raise ValueError(f"plant: {key} = {x!r} is not a finite number")
    return float(x)


def _positive(p, key):
    x = _number(p, key)
    if not x > 0:
        raise ValueError(f"plant: {key} = {x!r} is not positive")
    return x


def _integer(p, key, allowed):
    x = p[key]
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or int(x) not in allowed:
        raise ValueError(f"plant: {key} = {x!r} is not one of {min(allowed)}..{max(allowed)}"
                         if len(allowed) > 3 else f"plant: {key} = {x!r} is not one of "
                         f"{sorted(allowed)}")
    return int(x)


def _array(p, key, size=None):
    x = p[key]
    if isinstance(x, (str, bytes, dict)) or x is None:
        raise ValueError(f"plant: {key} = {x!r} is not a list of numbers")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"plant: {key} is not a list of numbers") from None
    if a.ndim != 1 or a.size < 2 or (size is not None and a.size != size):
        raise ValueError(f"plant: {key}: {a.size if a.ndim == 1 else a.shape} values, expected "
                         f"{size if size is not None else 'two or more'}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"plant: {key}: a value that is not a finite number")
    return a


def _limit(p, key, sign):
    """A capture limit: a finite number, or the infinity of its own side (sign -1 for the early
    limit, +1 for the late one) as the string '-inf' / 'inf' or a float infinity."""
    x = p[key]
    inf = "inf" if sign > 0 else "-inf"
    if isinstance(x, str):
        if x != inf:
            raise ValueError(f"plant: {key} = {x!r}: a string may only be {inf!r}")
        return sign * math.inf
    if isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise ValueError(f"plant: {key} = {x!r} is not a number or {inf!r}")
    if math.isnan(x) or x == -sign * math.inf:
        raise ValueError(f"plant: {key} = {x!r}")
    return float(x)


class MeasuredPlant:
    """The per-cycle plant (module docstring). ``step(controls)`` advances one reference cycle
    and returns an ibrim.model.Cycle (e: the realignment error at the output, None with no
    realignment; early; f_out, the output edge rate that DIV32 divides; v, VCTRL of the
    cycle). After a step, ``x`` is the cycle's offset at the mux (None with no realignment) and
    ``lost`` whether it lay outside the capture range; ``cycles`` counts the steps, ``lost_cycles``
    the lost ones, ``starts`` the parked starts."""

    def __init__(self, params):
        if not isinstance(params, dict):
            raise ValueError(f"plant: the parameters are a {type(params).__name__}, not a dict")
        missing = [k for k in KEYS if k not in params]
        if missing:
            raise ValueError(f"plant: parameters missing: {missing}")
        extra = [k for k in params if k not in KEYS and k not in OPTIONAL]
        if extra:
            raise ValueError(f"plant: unknown parameters: {extra}")
        p = params
        self.n = _integer(p, "n", {6, 8, 10})
        self.t_ref = _positive(p, "t_ref")
        if not math.isclose(self.t_ref, m.T_REF, rel_tol=1e-9):
            raise ValueError(f"plant: t_ref = {self.t_ref!r}: the logic's reference period is "
                             f"{m.T_REF!r} s")
        self.v_preset = _number(p, "v_preset")
        fp = p["f_preset"]
        if not isinstance(fp, dict) or not fp:
            raise ValueError(f"plant: f_preset = {fp!r} is not a non-empty {{band: Hz}} table")
        self.f_preset = {}
        for b, f in fp.items():
            band = int(b) if isinstance(b, str) and b.isdigit() else b
            if isinstance(band, bool) or not isinstance(band, (int, np.integer)) \
                    or not 0 <= band < m.N_BANDS:
                raise ValueError(f"plant: f_preset: band {b!r} is not 0..15")
            if int(band) in self.f_preset:
                raise ValueError(f"plant: f_preset: band {band} given twice")
            self.f_preset[int(band)] = _positive({"f_preset": f}, "f_preset")
        self.band = _integer(p, "band", set(range(m.N_BANDS)))
        self.ring = m.MeasuredRing(_array(p, "ring_v"), _array(p, "ring_f"))
        self.icp_code = _integer(p, "icp_code", set(range(8)))
        self.icp_eff = _positive(p, "icp_eff")
        self.c = _positive(p, "c")
        self.rho, self.mu, self.x0 = _number(p, "rho"), _number(p, "mu"), _number(p, "x0")
        m._check_realign(self.rho, self.mu)
        self.curve = m.RealignCurve(_array(p, "curve_x"), _array(p, "curve_e"),
                                    _array(p, "curve_mx"), _array(p, "curve_m"),
                                    self.x0, self.rho, self.mu)
        self.capture_given = (_limit(p, "capture_lo", -1), _limit(p, "capture_hi", +1))
        # the range that the recursion holds: the given one within the curve's outermost points
        # (the curve is not extrapolated), as realign_run takes it
        cv = self.curve
        self.capture = (max(self.capture_given[0], float(cv.x[0]), float(cv.mx[0])),
                        min(self.capture_given[1], float(cv.x[-1]), float(cv.mx[-1])))
        if not self.capture[0] < self.x0 < self.capture[1]:
            raise ValueError(f"plant: the capture range {self.capture!r} does not hold x0 "
                             f"{self.x0!r}")
        self.startup_excess = _number(p, "startup_excess")
        self.zeros = _array(p, "zeros", N_ZEROS)
        self.mid = _number(p, "mid")
        self.x_q = _number(p, "x_q")
        self.x_s = self.x_q - (self.mid - self.zeros[16])
        self.preset_tau = (_positive(p, "preset_tau") if "preset_tau" in p else PRESET_TAU_S)
        self.k_pre = 1.0 - math.exp(-self.t_ref / self.preset_tau)
        self.params = dict(params)
        # state
        self.v = self.v_preset
        self.early = 0
        self.closed = False       # the last cycle ran with the loop closed
        # cycles in a row with ring_en high (the enable retimer); a new plant is taken as enabled
        # already, and a cycle with ring_en low parks it until ring_en has passed the retimer
        self.en_run = m.RETIME_CYCLES + 1
        self.p_rel = 0.0          # P_(k-1) - R_(k-1): the last replaced edge against its reference
        self.m_prev = 0.0
        self.x = None
        self.lost = False
        self.cycles = 0
        self.lost_cycles = 0
        self.starts = 0

    @classmethod
    def from_json(cls, path):
        """The plant of a JSON file of parameters; NaN and Infinity literals are refused."""
        def refuse(name):
            raise ValueError(f"plant: {path}: the literal {name} is not a figure")
        with open(path) as fh:
            try:
                params = json.load(fh, parse_constant=refuse)
            except json.JSONDecodeError as exc:
                raise ValueError(f"plant: {path} is not JSON: {exc}") from None
        return cls(params)

    # ---- the trim and the sampler
    def x_os(self, trim):
        """The offset at the mux (s) where the pump's charge is zero at trim code ``trim``."""
        if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) \
                or not m.TRIM_MIN <= trim <= m.TRIM_MAX:
            raise ValueError(f"plant: trim {trim!r} is not an integer -16..15")
        return self.x_q - (float(self.zeros[trim + 16]) - float(self.zeros[16]))

    def early_of(self, x):
        """The sampler's decision at offset ``x`` (1: the ring's replaced edge came first)."""
        return int(x > self.x_s)

    # ---- one reference cycle
    def step(self, ctl):
        n = m.ratio_n(ctl.ratio)
        if ctl.cap_iso:
            raise ValueError("plant: standby (cap_iso) is not modelled: no droop figure")
        if ctl.ring_en and n != self.n:
            raise ValueError(f"plant: the logic drives N = {n} with the ring on; the plant's "
                             f"figures are for N = {self.n}")
        v = self.v
        # the ring runs once ring_en has passed the enable retimer
        self.en_run = self.en_run + 1 if ctl.ring_en else 0
        ring_on = self.en_run > m.RETIME_CYCLES
        closed = bool(ring_on and not ctl.free_run)
        e, x, lost = None, None, False
        if not ring_on:
            f_out = 0.0
        elif ctl.free_run:
            if abs(v - self.v_preset) > PRESET_TOL:
                raise ValueError(f"plant: the band search runs the ring on band {ctl.band} at "
                                 f"VCTRL {v:.4f} V, {abs(v - self.v_preset) * 1e3:.1f} mV off "
                                 f"the preset {self.v_preset:.4f} V (cycle {self.cycles}): "
                                 "f_preset holds the preset only")
            if ctl.band not in self.f_preset:
                raise ValueError(f"plant: the band search drives band {ctl.band}, which the "
                                 f"model bench did not count (f_preset has "
                                 f"{sorted(self.f_preset)})")
            f_out = self.f_preset[ctl.band]
        else:
            if ctl.band != self.band:
                raise ValueError(f"plant: the loop closes on band {ctl.band}; the plant's ring "
                                 f"is band {self.band}")
            if not self.closed:
                # a start: parked, as realign_run's start="parked"
                self.p_rel, self.m_prev = -self.x0, 0.0
                excess = self.startup_excess
                self.starts += 1
            else:
                excess = 0.0
            f = self.ring.f(v)
            if f <= 0:
                raise ValueError(f"plant: the ring's frequency fell to {f!r} Hz at {v!r} V")
            own_rel = self.p_rel + self.n * (1.0 / f) + self.m_prev + excess - self.t_ref
            x = -own_rel
            if abs(x) >= m.T_REF / 2:
                raise m.CycleSlip(f"plant: an offset of {x:g} s in cycle {self.cycles}: beyond "
                                  "half a reference period, a cycle slip the model does not hold")
            lost = not (self.capture[0] <= x <= self.capture[1])
            if lost:
                e, self.p_rel, self.m_prev = x - self.x0, own_rel, 0.0
                self.lost_cycles += 1
            else:
                e = self.curve.e(x)
                self.p_rel, self.m_prev = own_rel + e, self.curve.m(x)
            self.early = self.early_of(x)
            f_out = self.n / self.t_ref
        if ctl.vc_preset:
            v_next = v + (self.v_preset - v) * self.k_pre
        elif closed and ctl.pump_en:
            if ctl.icp != self.icp_code:
                raise ValueError(f"plant: the pump runs at code {ctl.icp}; icp_eff was measured "
                                 f"at code {self.icp_code}")
            v_next = v - (self.icp_eff / self.c) * (x - self.x_os(ctl.trim))
        else:
            v_next = v
        self.v = v_next
        self.closed = closed
        self.x, self.lost = x, lost
        self.cycles += 1
        return m.Cycle(e=e, early=self.early, f_out=f_out, v=v)

    def div32_rate(self, f_out):
        """DIV32's rate (Hz) at output edge rate ``f_out``."""
        return f_out / m.PRESCALE


def params_json(params):
    """The parameters as JSON text that MeasuredPlant.from_json reads back: numpy values as
    plain numbers, an infinite capture limit as the string '-inf' or 'inf'. Checks them first
    (MeasuredPlant raises on a missing or garbled one)."""
    MeasuredPlant(params)

    def plain(x):
        if isinstance(x, dict):
            return {str(k): plain(v) for k, v in x.items()}
        if isinstance(x, (list, tuple, np.ndarray)):
            return [plain(v) for v in x]
        if isinstance(x, (np.integer,)):
            return int(x)
        if isinstance(x, (float, np.floating)):
            x = float(x)
            if math.isinf(x):
                return "inf" if x > 0 else "-inf"
            return x
        return x
    return json.dumps(plain(params), indent=1, allow_nan=False)
