"""Single-rate discrete-time model of the recirculating DLL (MDLL).

The model follows "Jitter, Phase Noise and Spurs in Frequency Multiplying Delay-locked Loops",
section 5.3: one state per reference cycle. Every N ring cycles the reference edge replaces the
ring's own edge, so the realignment error of reference cycle k depends only on the ring's
period in that cycle, and the charge pump integrates that error on one capacitor:

    T_k     = T(band, v_k)                        ring period at VCTRL v_k (band table, below)
    e_k     = T_ref - N * T_k                     realignment error; > 0 when the reference edge
                                                  comes later than the ring's own edge would have
                                                  (the ring is too fast)
    e_os    = e_pfd + trim * trim_step            static offset of PFD and pump (s); a more
                                                  positive trim adds UP charge
    v_{k+1} = v_k - (Icp / C) * (e_k - e_os)      a positive error lowers VCTRL (slower ring)

Linearised about the settled point, with K_T = -dT/dVCTRL (> 0: a higher VCTRL gives a faster
ring),

    e_{k+1} = (1 - beta) * e_k + beta * e_os,     beta = N * K_T * Icp / C,

a one-pole loop: an error step settles as (1 - beta)^k, and the loop settles at e = e_os.

The trim's sign: e_os = e_pfd + T x trim_step, so a more positive trim code T raises the settled
error. The reason: a more positive T adds UP charge each cycle, which raises VCTRL; the ring runs
faster, its own edge comes earlier, so the reference edge comes later against it, and the loop
settles where the error is larger by one trim step a code. The logic's trim search follows from
it: EARLY high (the error above the sampler's threshold) asks for a lower T.

Further parts of the model:
- Ring: f(band, VCTRL) by linear interpolation in a band table of 16 bands x VCTRL points (the
  tables that the ring bench prints); VCTRL is held inside the table's range (the model does
  not extrapolate).
- Sampler: early_k = 1 when e_k + n_k > sampler_offset (the ring's own edge came before the
  reference edge); n_k is optional Gaussian noise, from a fixed seed.
- Prescaler: DIV32 runs at f_out / 32. With realignment on, the select counter lets exactly N
  output edges through each reference cycle, so f_out = N * f_ref; with the ring running free
  (free_run), f_out is the ring's own frequency.
- Standby: while the capacitor is isolated (cap_iso), VCTRL droops at a constant rate (V/s);
  with vc_preset, VCTRL is tied to the preset voltage.
- Drift: the PFD and pump offset e_pfd may drift at a constant rate (s per reference cycle):
  reference cycle k of a Loop uses e_pfd + k x drift.

Loop dynamics, jitter and timing (the functions after the plant, used by the model bench):
- The loop's transfer without the realignment terms (rho = 1, mu = 0: H_loop below). The ring's
  phase as the loop moves it, theta (the sum of its period corrections), trails the reference by
  d_k = r_k - theta_k, d_{k+1} = (1 - beta) d_k - (s_{k+1} - s_k) + (r_{k+1} - r_k), s_k the sum
  of the ring's own period errors over a reference cycle and r_k the reference edge's time
  error. So
      H_ring(z) = (z - 1) / (z - (1 - beta))       ring to that error (high-pass)
      H_ref(z)  = 1 - H_ring(z) = beta / (z - (1 - beta))
                                                   reference to the ring's phase (one pole)
  |H_ref|^2 = beta^2 / (1 - 2 (1 - beta) cos(w) + (1 - beta)^2), w = 2 pi f / f_ref. For
  0 < beta <= 1 it falls monotonically from 1 at w = 0: no peaking. For 1 < beta < 2 the pole
  1 - beta is negative and |H_ref| peaks at w = pi (f_ref / 2): beta / (2 - beta) > 1, which grows
  with beta (3, 9.5 dB, at beta = 1.5). beta >= 2 is unstable. bw_mhz is the -3 dB frequency of
  H_ref (with rho and mu: H_loop) on a grid up to f_ref / 2 (bandwidth_3db); peaking_db is read
  on the output's transfer H_out, not on H_ref (its peaking is 0 for beta <= 1, so it could not
  fail: peaking_closed_form_db keeps it as a check of H_ref).
- Random jitter, an estimate. Each of the ring's RING_STAGES stages adds an independent period
  error of sigma_stage rms every period (a parameter; its value comes from a noise measurement),
  so a period has sigma_T = sigma_stage sqrt(RING_STAGES). Edge j = 1 .. N - 1 of reference cycle
  k sits at x_kj = sum_{i<=j} n_ki + j d_k (accumulated, reset at realignment: x_k0 = 0, the
  reference's edge), and the loop moves the period by d_{k+1} = (1 - beta) d_k - (beta / N) S_k,
  S_k = sum_{i<=N} n_ki (the realignment error's part from the ring, e_k = -(S_k + N d_k)). The
  time-averaged spectrum of the output's edge-time error (ring_jitter_psd) is
      S_x(f) = sigma_T^2 / (N f_out) sum_{i=1..N} |sum_{j=i..N-1} e^{-j w j}
                                                   + H_d(W) sum_{j=1..N-1} j e^{-j w j}|^2,
  w = 2 pi f / f_out, W = e^{j w N}, H_d(W) = -(beta / N) W^-1 / (1 - (1 - beta) W^-1) (s^2/Hz,
  two-sided), so L(f) = (2 pi f_out)^2 S_x(f); rj is sqrt(2 int_f1^f2 L df) / (2 pi f_out)
  (rms_jitter), 1 to 50 MHz. The reference is taken as clean.
- Slow noise, an estimate too. Two more inputs, one value a reference cycle each: u_k, a
  deviation of every period of cycle k (the ring's flicker noise, taken as constant over a
  reference cycle: valid for offsets well below f_ref), and w_k, a step of the period offset
  after cycle k (noise charge q_k that the pump and the loop filter put on the capacitor:
  w_k = K_T q_k / C). Then x_kj = sum_{i<=j} n_ki + j (d_k + u_k), e_k = -(S_k + N (d_k + u_k))
  and d_{k+1} = (1 - beta) d_k - (beta / N) S_k - beta u_k + w_k, so with
  G(W) = W^-1 / (1 - (1 - beta) W^-1) and R(w) = sum_{j=1..N-1} j e^{-j w j} (cycle_noise_psd)
      S_x(f) = Phi(f) / (N f_out) |c(W) R(w)|^2,   c = 1 - beta G (u), c = G (w),
  Phi the input's density a cycle (s^2 per unit of normalised frequency: sigma^2 for a white
  input of variance sigma^2, f_ref k / |f| for a flicker input of two-sided density k / |f|).
  The loop removes a constant u entirely (c(1) = 0) and holds a constant w at d = w / beta.
  The three inputs are independent; their spectra add (rj_budget).
  With the realignment terms (rho, mu; _noise_loop_part): the replaced edge of cycle k lies at
  (1 - rho) O_k against the reference, O_k the own edge's error, and the free edges after it at
  a O_k + j d_k (a = 1 - rho - mu); O_(k+1) = a O_k + N d_k + v_k and
  d_(k+1) = d_k - (beta / N) O_(k+1) + w_k, v_k the input's part in the own edge (n_ki: 1, u_k:
  N). Each input's edges are then its direct part in its own cycle plus
      L(z) = (1 - rho) O + sum_{j=1..N-1} (a O + j d) e^{-j w j},
      O = ((z - 1) v + N w) / D(z),   d = ((z - a) w - (beta / N) z v) / D(z),
  with the loop's D(z) = (z - a)(z - 1) + beta z; rho = 1, mu = 0 give the forms above.
- Cold lock: the logic's sequence in reference cycles from the RTL's constants
  (sequence_cycles), plus the loop's settling from the band's preset point (VCTRL = V_PRESET) to
  within the lock tolerance (settling_cycles, the nonlinear loop on a measured f(VCTRL)).
- Relock after standby, the simple form (relock): VCTRL drifts by dv = rate x standby; at wake
  e_0 = N K_T dv, removed as e_k = (1 - beta)^k e_0, frequency error e_k / (T_ref - e_k). It
  leaves out the wake's own parts, so the bench uses relock_wake: (1) VCTRL at wake: the step
  that standby's entry leaves on the isolated capacitor (entry_step: ISO's rising edge with
  PEN's falling one at the same REF edge, a reference cycle after ring_en fell, as the lpf bench
  and the model bench measure it), the droop dv from there, then the charge that CP shares when
  ISO lets go: CP (c_cp) sat at v_cp in standby, VCTRL's side at
  v_iso = v_lock + entry_step + dv (C - c_cp, C the loop node with CP, as the bench measures
  it), so v_wake = v_iso + (c_cp / C)(v_cp - v_iso); (2) the ring's first periods after EN: the ring
  starts from a reference edge (taken as a replacement at zero displacement, y = 0) and its
  first periods are the capture runs' startup_periods_s, so the first own edge comes
  startup_excess = sum_i (startup_i - t_free) later than N T(v_wake) would put it; (3) the
  capture range, as above. Then realign_run over `cycles` reference cycles; relock is the first
  cycle from which every cycle is realigned, |e| <= 30 ps and the ring's frequency error
  |g_k / (T_ref - g_k)| <= 1 %; the logic's PUMP_PREP (prep_cycles: 25 reference cycles from
  the wake to ring_en, VCTRL held) and the analog top's enable retimer (RETIME_CYCLES: ring_en
  reaches the ring at REF's next fall, so the ring launches on the REF edge after the one that
  ring_en followed) come first: launch_cycles, 26 in all, so relock counts them and the figures
  1 us after the wake are read at the ring's cycle 100 - 26. A run that does not relock within
  its cycles says so (relock_s None).
- Phase step (the agreement bench): the reference's interval r_k in place of T_ref in
  realign_run (step_response, from the loop settled by settle_state; both hold the capture
  range where one is given); with rho = 1, mu = 0 a REF edge Delta late gives e = Delta in its
  cycle and -beta Delta in the next, then the same (1 - beta)^k settling; with rho > 1 the step's
  cycle reads rho Delta and the next (a - beta) rho Delta, the over-correction's echo.

The realignment (realign_run; the agreement bench, the model bench's bandwidth, peaking and wake):
the mux does not replace the ring's edge cleanly. Per reference cycle k, with times at the mux:
    R_k                       the reference edge (R_k = R_{k-1} + r_k, r_k the reference interval)
    O_k = P_{k-1} + N T(v_k) + m_{k-1}
                              the ring's own Nth edge after the last replaced edge P_{k-1}
    x_k = R_k - O_k           the offset: what the PFD compares through its replicas (> 0: the
                              reference comes later)
    y_k = x_k - x0            the offset less x0, the offset of zero displacement
    P_k = O_k + rho y_k       the replaced edge: its displacement against the own edge is rho y_k
    e_k = rho y_k             the realignment error at the output (blocks' definition)
    m_k = mu y_k              the memory: the next own edge moves by mu y_k through the free
                              periods after the replaced edge (the model puts it in the first one)
    v_{k+1} = v_k - (Icp / C) (x_k - x_os)
                              the pump on the offset (x_os: the offset at which its charge is zero)
rho is the capture runs' realign_factor, mu their memory_slope, x0 their zero_offset. Eliminating
P and O (g_k = r_k - N T(v_k), the reference interval less the ring's N periods):
    with a = 1 - rho - mu,
    x_k - x0 = a (x_{k-1} - x0) + g_k,     e_k = rho (x_k - x0).
rho = 1, mu = 0, x0 = 0 (a = 0) give x_k = e_k = r_k - N T(v_k): the model before the realignment
terms, exactly. Linearised (p_k = N T(v_k) - T_ref, p_{k+1} = p_k + beta (x_k - x_os), phi_k the
reference edge's time error, z = exp(j 2 pi f / f_ref), D(z) = (z - a)(z - 1) + beta z):
    H_y(z)    = (z - 1)^2 / D             reference phase to the offset y
    H_p(z)    = beta (z - 1) / D          to the period sum's error p
    H_own(z)  = 1 - H_y = ((1 - a)(z - 1) + beta z) / D
                                          to the ring's own Nth edge O_k (its restart included)
    H_loop(z) = beta z / D                to the ring's phase as the loop moves it: the sum of
                                          its period corrections, theta_k - theta_{k-1} = p_k
                                          (O_k with the realignment's jumps taken out)
The loop is stable when both roots of D lie inside the unit circle (loop_poles): for a = 0 that
is 0 < beta < 2; the realignment alone needs |a| < 1, 0 < rho + mu < 2. bw_mhz is the -3 dB
frequency of H_loop (h_ref with rho and mu; for rho = 1, mu = 0 it is beta / (z - (1 - beta)), the
loop's one pole). H_own itself has no -3 dB point: the own edge restarts from the replaced edge,
so it follows the reference's phase, one cycle late, at every frequency.
The output's jitter transfer (h_out; peaking_db): the N edges of cycle k are the replaced edge P_k
and the free edges P_k + m_k + j T(v_{k+1}), j = 1 .. N - 1, so their time errors against the
ideal (k + j / N) T_ref are, in z,
    Q_0 = H_own + rho H_y                 (the replaced edge carries the reference through rho)
    Q_j = Q_0 + mu H_y + (j / N) z H_p    (the free edges carry the loop's period correction)
and the time-averaged component at f of the edge errors over all N edges (the least-squares
amplitude of a tone at f fitted to every edge, for 0 < f < f_ref / 2) is
    H_out(f) = (1 / N) sum_{j=0..N-1} Q_j exp(-j 2 pi f j T_ref / N),   H_out(0) = 1.
peaking_db is max |H_out| over 0 < f <= f_ref / 2 (H_out is continuous there), over H_out(0). With
rho = 1, mu = 0 it peaks at every beta > 0 (0.33 dB at beta = 0.1, 1.04 dB at beta = 0.342 and
N = 8, 1.52 dB at 0.5), where H_loop peaks only for beta > 1: the free edges add the loop's
correction of the period on top of the reference's timing that the replaced edge carries.
The capture range: an offset x_k outside [capture_early, capture_late] loses the cycle's
realignment: the model lets the ring's own edge pass (P_k = O_k, no memory) and reports the
cycle's error as x_k - x0 (how far the output lies from where the reference would put it), and
the pump still acts on x_k (the PFD compares the reference with the ring's own edge whether or
not the mux took it). So the ring keeps its phase, the offset carries into the next cycle
(x_{k+1} - x0 = (x_k - x0) + g_{k+1}), and the loop pulls it back into the range. Why: past the
late limit the window closes before the reference edge comes, and past the early limit the
reference edge is not taken, or taken late, and the ring's own edge passes at the window's close
(the capture bench's runs). The model does not hold that last delay (a long period up to the
window's close), which moves the phase further early: it is optimistic there. The limits are
measured, not the ends of a sweep: the capture runs' plan is a grid that reaches past the
capture bench's limits, so that each side ends in a stall. The model does not extrapolate the
measured curve: an offset beyond the outermost measured point of either side loses its cycle
(Realign.capture), and on a side where the runs met no stall (the plan fell short of the limit)
the bench says so.
The measured curve (RealignCurve; realign_run's ``curve``): in place of the straight rho y_k and
mu y_k, the capture runs' own points, piecewise linear in x between them,
    e_k = E(x_k) - E(x0),     m_k = M(x_k) - M(x0),     P_k = O_k + e_k,
E the measured displacement and M the measured shift of the next own edge (the sum of the free
periods' deviations after the replaced edge) at each captured point; not beyond the outermost
point (the curve is not extrapolated). Beyond the capture limits the capture runs
hold two kinds of point: held ones, whose cycle still holds N periods (the reference edge came
before the window opened, the edge waited at the opening and the ring restarts from it: its
displacement no longer follows the offset), and stalls, which do not (the edge made a runt, the
ring's phase carries and the cycles after it are garbled). The curve takes the held points; an
offset beyond the outermost whole point of a side where a stall came next is lost (the capture
range above: Realign.capture), and so is one beyond the outermost point of a side with no
stall. The linearised transfers above
keep the fitted rho and mu (the curve's slope about x0).

Units: seconds, hertz, volts, amperes, farads.
"""
from dataclasses import dataclass
import math
import re

import numpy as np

F_REF = 100e6                 # reference frequency (Hz)
T_REF = 1.0 / F_REF           # reference period (s)
C_LOOP = 3e-12                # loop capacitor (F)
ICP_UNIT = 20e-6              # pump current unit: Icp = ICP_UNIT * (1 + I)
TRIM_STEP = 5e-12             # static offset moved by one trim step (s)
TRIM_MIN, TRIM_MAX = -16, 15  # trim code, two's complement T[4:0]
V_PRESET = 0.6                # VCTRL preset (V) of the logic's plant (the analog preset, a diode's
                              # Vgs in ibrim_lpf, is 0.61 to 0.67 V at tt, ss and ff)
DROOP = 1e-3 / 100e-6         # default standby droop of VCTRL (V/s): 1 mV in 100 us
PRESCALE = 32                 # DIV32 = ring output / 32
N_BANDS = 16
RATIO_N = {0: 6, 1: 8, 2: 10}  # ratio code R[1:0] -> N


def ratio_n(code):
    """N for the ratio code (00 -> 6, 01 -> 8, 10 -> 10)."""
    if code not in RATIO_N:
        raise ValueError(f"ratio code {code!r} is not 0, 1 or 2")
    return RATIO_N[code]


def icp_amps(code):
    """Pump current (A) for the code I[2:0]: 20 uA x (1 + I)."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 7):
        raise ValueError(f"icp code {code!r} is not an integer 0..7")
    return ICP_UNIT * (1 + int(code))


def e_offset(e_pfd, trim, trim_step=TRIM_STEP):
    """Static offset e_os (s) of PFD and pump with the trim code applied."""
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise ValueError(f"trim {trim} outside {TRIM_MIN}..{TRIM_MAX}")
    return e_pfd + trim * trim_step


def realignment_error(period, n, t_ref=T_REF):
    """e = T_ref - N * T (s)."""
    return t_ref - n * period


def vctrl_next(v, e, e_os, icp, c=C_LOOP):
    """One reference cycle of pump and capacitor: v - (Icp / C) * (e - e_os)."""
    return v - (icp / c) * (e - e_os)


class RingTable:
    """Ring frequency against band and VCTRL, from a band table.

    ``vctrl``: the table's VCTRL points (V); ``f_hz``: array of shape (16, len(vctrl)).
    """

    def __init__(self, vctrl, f_hz, source="table"):
        v = np.asarray(vctrl, dtype=float)
        f = np.asarray(f_hz, dtype=float)
        if v.ndim != 1 or v.size < 2:
            raise ValueError(f"{source}: need at least two VCTRL points")
        if f.shape != (N_BANDS, v.size):
            raise ValueError(f"{source}: table shape {f.shape}, expected ({N_BANDS}, {v.size})")
        if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and np.all(f > 0)):
            raise ValueError(f"{source}: non-finite or non-positive entries")
        order = np.argsort(v)
        v, f = v[order], f[:, order]
        if np.any(np.diff(v) <= 0):
            raise ValueError(f"{source}: repeated VCTRL points")
        if np.any(np.diff(f, axis=1) <= 0):
            raise ValueError(f"{source}: frequency does not rise with VCTRL in every band")
        if np.any(np.diff(f, axis=0) >= 0):
            raise ValueError(f"{source}: frequency does not fall from band 0 to band 15")
        self.vctrl = v
        self.f_hz = f
        self.source = source
        self.v_min = float(v[0])
        self.v_max = float(v[-1])

    def scaled(self, factor):
        """The same table with every frequency multiplied by ``factor``."""
        return RingTable(self.vctrl, self.f_hz * factor, f"{self.source} x {factor}")

    def clamp(self, v):
        return min(max(v, self.v_min), self.v_max)

    def f(self, band, v):
        """Ring frequency (Hz) of ``band`` at VCTRL ``v`` (held inside the table's range)."""
        if not 0 <= band < N_BANDS:
            raise ValueError(f"band {band} outside 0..15")
        return float(np.interp(self.clamp(v), self.vctrl, self.f_hz[band]))

    def period(self, band, v):
        return 1.0 / self.f(band, v)

    def k_t(self, band, v, dv=1e-4):
        """K_T = -dT/dVCTRL (s/V), central difference of the interpolated period."""
        lo, hi = self.clamp(v - dv), self.clamp(v + dv)
        return -(self.period(band, hi) - self.period(band, lo)) / (hi - lo)

    def vctrl_for(self, band, f):
        """VCTRL at which ``band`` runs at ``f`` (Hz), or None outside the table's range."""
        row = self.f_hz[band]
        if not row[0] <= f <= row[-1]:
            return None
        return float(np.interp(f, row, self.vctrl))


_HEAD = re.compile(r"^\*\s*band\s+f\s*\(MHz\)\s*at\s*VCTRL\s*=\s*(.+?)\s*V\s*$")
_ROW = re.compile(r"^\*\s*band\s+(\d+)\s*:\s*(.+?)\s*$")


def read_ring_table(path):
    """Read a band table as the ring bench prints it (MHz at the VCTRL points of its head line).

    Fails (ValueError, or OSError for a missing file) on a file with no head line, a missing,
    repeated or short band row, a number that does not parse, or a table that is not monotonic.
    """
    vctrl = None
    rows = {}
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            line = line.strip()
            m = _HEAD.match(line)
            if m:
                if vctrl is not None:
                    raise ValueError(f"{path}:{lineno}: second head line")
                try:
                    vctrl = [float(x) for x in m.group(1).split()]
                except ValueError as exc:
                    raise ValueError(f"{path}:{lineno}: bad VCTRL points: {exc}") from None
                continue
            m = _ROW.match(line)
            if m:
                if vctrl is None:
                    raise ValueError(f"{path}:{lineno}: band row before the head line")
                band = int(m.group(1))
                try:
                    vals = [float(x) for x in m.group(2).split()]
                except ValueError as exc:
                    raise ValueError(f"{path}:{lineno}: bad number: {exc}") from None
                if len(vals) != len(vctrl):
                    raise ValueError(f"{path}:{lineno}: {len(vals)} values, "
                                     f"expected {len(vctrl)}")
                if band in rows or not 0 <= band < N_BANDS:
                    raise ValueError(f"{path}:{lineno}: band {band} repeated or out of range")
                rows[band] = vals
                continue
            if line and not line.startswith("*"):
                raise ValueError(f"{path}:{lineno}: not a comment or a band row: {line!r}")
    if vctrl is None:
        raise ValueError(f"{path}: no head line '* band f (MHz) at VCTRL = ... V'")
    missing = [b for b in range(N_BANDS) if b not in rows]
    if missing:
        raise ValueError(f"{path}: bands missing: {missing}")
    f = np.array([rows[b] for b in range(N_BANDS)]) * 1e6
    return RingTable(vctrl, f, source=str(path))


def beta(table, band, v, n, icp, c=C_LOOP):
    """Loop gain per reference cycle, beta = N * K_T * Icp / C, at ``band`` and VCTRL ``v``."""
    return n * table.k_t(band, v) * icp / c


def settled_vctrl(table, band, n, e_os, t_ref=T_REF):
    """VCTRL at which the loop settles (e = e_os), or None if the band can't reach it."""
    return table.vctrl_for(band, n / (t_ref - e_os))


@dataclass
class Controls:
    """The logic's outputs that the plant reads, one reference cycle."""
    band: int
    ratio: int
    icp: int
    trim: int           # signed, -16..15
    ring_en: int
    pump_en: int
    cap_iso: int
    free_run: int
    vc_preset: int


@dataclass
class Cycle:
    """What one reference cycle gives: error (s, None with no realignment), EARLY, the output
    edge rate f_out (Hz) that DIV32 divides, and VCTRL at the cycle's start."""
    e: object
    early: int
    f_out: float
    v: float


class Loop:
    """The loop around the logic: ring, pump and capacitor, sampler and prescaler.

    ``step(controls)`` advances one reference cycle; the ring runs from the second cycle of
    ring_en high (the enable retimer, RETIME_CYCLES). ``ring_scale`` multiplies every ring
    frequency (a ring that jumps in frequency, or one that can't reach its target); ``drift``
    (s per reference cycle) is added to ``e_pfd`` after every cycle.
    """

    def __init__(self, table, e_pfd=0.0, sampler_offset=0.0, noise_rms=0.0, seed=1,
                 droop=DROOP, c=C_LOOP, trim_step=TRIM_STEP, v0=V_PRESET, v_preset=V_PRESET,
                 t_ref=T_REF, drift=0.0):
        self.table = table
        self.e_pfd = e_pfd
        self.drift = drift
        self.sampler_offset = sampler_offset
        self.noise_rms = noise_rms
        self.rng = np.random.default_rng(seed)
        self.droop = droop
        self.c = c
        self.trim_step = trim_step
        self.v = table.clamp(v0)
        self.v_preset = v_preset
        self.t_ref = t_ref
        self.ring_scale = 1.0
        self.early = 0
        # cycles in a row with ring_en high (the enable retimer); a new loop is taken as enabled
        # already, and a cycle with ring_en low parks it until ring_en has passed the retimer
        self.en_run = RETIME_CYCLES + 1

    def f_ring(self, band, v):
        return self.ring_scale * self.table.f(band, v)

    def step(self, ctl):
        n = ratio_n(ctl.ratio)
        if ctl.vc_preset:
            self.v = self.v_preset
        v = self.v
        e = None
        # the ring runs once ring_en has passed the enable retimer (RETIME_CYCLES)
        self.en_run = self.en_run + 1 if ctl.ring_en else 0
        if self.en_run <= RETIME_CYCLES:
            f_out = 0.0
        elif ctl.free_run:
            f_out = self.f_ring(ctl.band, v)
        else:
            e = realignment_error(1.0 / self.f_ring(ctl.band, v), n, self.t_ref)
            noise = self.rng.normal(0.0, self.noise_rms) if self.noise_rms > 0 else 0.0
            self.early = 1 if e + noise > self.sampler_offset else 0
            f_out = n / self.t_ref
        if ctl.vc_preset:
            v_next = self.v_preset
        elif ctl.cap_iso:
            v_next = v - self.droop * self.t_ref
        elif ctl.pump_en and e is not None:
            e_os = e_offset(self.e_pfd, ctl.trim, self.trim_step)
            v_next = vctrl_next(v, e, e_os, icp_amps(ctl.icp), self.c)
        else:
            v_next = v
        self.v = self.table.clamp(v_next)
        self.e_pfd += self.drift
        return Cycle(e=e, early=self.early, f_out=f_out, v=v)

    def div32_rate(self, f_out):
        return f_out / PRESCALE


def preset_count(table, band, n_window=128, t_ref=T_REF, scale=1.0):
    """Ideal DIV32 edge count (real number) of ``band`` at the VCTRL preset over a window of
    ``n_window`` reference cycles."""
    return scale * table.f(band, V_PRESET) * n_window * t_ref / PRESCALE


def count_target(n, n_window=128):
    """DIV32 edges over a window of ``n_window`` reference cycles at N x f_ref (4 x N for 128)."""
    return n * n_window // PRESCALE


def trim_for(e_pfd, sampler_offset, trim_step=TRIM_STEP):
    """Trim code whose e_os lies nearest the sampler offset (clipped to the code range)."""
    t = math.floor((sampler_offset - e_pfd) / trim_step + 0.5)
    return max(TRIM_MIN, min(TRIM_MAX, t))


# ---------------------------------------------------------------------------------------------
# Loop dynamics, jitter and timing (see the module's docstring for the equations)

RING_STAGES = 5               # inverting stages in the ring's loop (mux, two starved, inv0)
RESET_RELEASE = 2             # clk_ref cycles of the reset release (two flops) before RESET
TRIM_BITS = 5                 # trim code T[4:0]: 5 SAR trials, then one more vote
RTL_CONSTANTS = ("RST_CYC", "PRESET_CYC", "BS_WAIT", "BS_WIN", "BS_DEC", "PREP_CYC", "SETTLE_CYC",
                 "TR_SETTLE", "TR_VOTE", "BG_PER", "LD_REV", "PROBE_PER")
LOCK_TOL = TRIM_STEP / 2      # the loop's settling before the trim: within half a trim step
RELOCK_FREQ = 0.01            # relock: frequency error within 1 %
RELOCK_PHASE = 30e-12         # and realignment error within 30 ps


def loop_beta(n, k_t, icp, c=C_LOOP):
    """beta = N K_T Icp / C (K_T = -dT/dVCTRL in s/V, Icp in A, C in F)."""
    for name, x in (("n", n), ("k_t", k_t), ("icp", icp), ("c", c)):
        if not (isinstance(x, (int, float, np.integer, np.floating)) and math.isfinite(x)
                and x > 0):
            raise ValueError(f"{name} = {x!r} is not a positive finite number")
    return n * k_t * icp / c


def _check_beta(b):
    if not (isinstance(b, (int, float, np.integer, np.floating)) and 0 < b < 2):
        raise ValueError(f"beta = {b!r}: the one-pole loop is stable only for 0 < beta < 2")


def _check_realign(rho, mu):
    for name, x in (("rho", rho), ("mu", mu)):
        if not (isinstance(x, (int, float, np.integer, np.floating)) and math.isfinite(x)):
            raise ValueError(f"{name} = {x!r} is not a finite number")
    if not rho > 0:
        raise ValueError(f"rho = {rho!r}: the realignment factor must be positive")
    if not 0 < rho + mu < 2:
        raise ValueError(f"rho + mu = {rho + mu!r}: the realignment's own recursion "
                         f"x_k - x0 = (1 - rho - mu)(x_(k-1) - x0) + ... is stable only for "
                         f"0 < rho + mu < 2")


def loop_poles(b, rho=1.0, mu=0.0):
    """Roots of D(z) = (z - a)(z - 1) + beta z, a = 1 - rho - mu (module docstring, the
    realignment): the poles of the loop with the realignment terms."""
    if not (isinstance(b, (int, float, np.integer, np.floating)) and math.isfinite(b) and b > 0):
        raise ValueError(f"beta = {b!r} is not a positive finite number")
    _check_realign(rho, mu)
    a = 1.0 - rho - mu
    return np.roots([1.0, -(1.0 + a - b), a])


def check_loop(b, rho=1.0, mu=0.0):
    """Fails (ValueError) unless the loop with beta, rho and mu is stable (both poles inside the
    unit circle); for rho = 1, mu = 0 that is 0 < beta < 2."""
    if rho == 1.0 and mu == 0.0:
        _check_beta(b)
        return
    poles = loop_poles(b, rho, mu)
    if np.max(np.abs(poles)) >= 1.0:
        raise ValueError(f"beta = {b!r}, rho = {rho!r}, mu = {mu!r}: poles "
                         f"{', '.join(f'{p:.4g}' for p in poles)}; the loop is unstable")


def _z_and_d(f, b, rho, mu, f_ref):
    check_loop(b, rho, mu)
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    a = 1.0 - rho - mu
    return z, (z - a) * (z - 1.0) + b * z, a


def h_ref(f, b, f_ref=F_REF, rho=1.0, mu=0.0):
    """The loop's transfer from the reference's phase to the ring's phase as the loop moves it
    (H_loop = beta z / D(z) of the module docstring; beta / (z - (1 - beta)) for rho = 1,
    mu = 0), z = exp(j 2 pi f / f_ref). bw_mhz is its -3 dB frequency."""
    if rho == 1.0 and mu == 0.0:
        _check_beta(b)
        z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
        return b / (z - (1.0 - b))
    z, d, _ = _z_and_d(f, b, rho, mu, f_ref)
    return b * z / d


def h_own(f, b, rho=1.0, mu=0.0, f_ref=F_REF):
    """Reference phase to the ring's own Nth edge at the mux, its restart from the replaced edge
    included: ((1 - a)(z - 1) + beta z) / D(z). A diagnostic: it has no -3 dB point."""
    z, d, a = _z_and_d(f, b, rho, mu, f_ref)
    return ((1.0 - a) * (z - 1.0) + b * z) / d


def h_offset(f, b, rho=1.0, mu=0.0, f_ref=F_REF):
    """Reference phase to the offset at the mux less x0, y_k: (z - 1)^2 / D(z)."""
    z, d, _ = _z_and_d(f, b, rho, mu, f_ref)
    return (z - 1.0) ** 2 / d


def h_out(f, n, b, rho=1.0, mu=0.0, f_ref=F_REF):
    """The output's jitter transfer (module docstring, the realignment): the time-averaged
    component at f of the time errors of all N output edges of each reference cycle, per unit of
    the reference's phase modulation at f,
        H_out = (1 / N) sum_{j=0..N-1} Q_j exp(-j 2 pi f j T_ref / N),
        Q_0 = H_own + rho H_y,   Q_j = Q_0 + mu H_y + (j / N) z H_p   (j >= 1),
    H_y = (z - 1)^2 / D, H_p = beta (z - 1) / D, H_own = 1 - H_y. H_out(0) = 1."""
    if not (isinstance(n, (int, np.integer)) and n >= 2):
        raise ValueError(f"n = {n!r} is not an integer >= 2")
    z, d, a = _z_and_d(f, b, rho, mu, f_ref)
    hy = (z - 1.0) ** 2 / d
    hp = b * (z - 1.0) / d
    q0 = (1.0 - hy) + rho * hy
    w = 2 * np.pi * np.asarray(f, dtype=float) / f_ref
    total = q0 * 1.0 + 0j
    for j in range(1, n):
        total = total + (q0 + mu * hy + (j / n) * z * hp) * np.exp(-1j * w * j / n)
    return total / n


def output_peaking_db(n, b, rho=1.0, mu=0.0, f_ref=F_REF, points=20001):
    """peaking_db as the block list defines it: max |H_out| over 0 < f <= f_ref / 2 over its
    value as f -> 0 (H_out(0) = 1), on a grid of ``points`` from 0 to f_ref / 2. Returns
    (peaking in dB, the frequency of the peak in Hz)."""
    f = transfer_grid(f_ref, points)
    h = h_out(f, n, b, rho, mu, f_ref)
    mag = np.abs(h)
    i = int(np.argmax(mag[1:])) + 1
    return peaking_db(f, h), float(f[i])


def _window_ok(n, b, rho, mu, peak_max, bw_lo, bw_hi, f_ref, points):
    """Whether beta ``b`` lies in the loop gain's window: stable, peaking_db at most
    ``peak_max`` and the loop's -3 dB bandwidth within ``bw_lo`` .. ``bw_hi`` (Hz)."""
    try:
        check_loop(b, rho, mu)
    except ValueError:
        return False
    f = transfer_grid(f_ref, points)
    try:
        bw = bandwidth_3db(f, h_ref(f, b, f_ref, rho, mu))
    except ValueError:
        return False
    pk, _ = output_peaking_db(n, b, rho, mu, f_ref, points)
    return pk <= peak_max and bw_lo <= bw <= bw_hi


def beta_window(n, rho=1.0, mu=0.0, peak_max=1.0, bw_lo=1e6, bw_hi=8e6, f_ref=F_REF,
                points=4001, step=0.01, tol=1e-4):
    """The window of the loop gain beta at ratio ``n`` with the realignment terms rho and mu:
    the betas whose output jitter transfer peaks by at most ``peak_max`` dB (output_peaking_db)
    and whose loop bandwidth (bandwidth_3db of h_ref, as the model bench reads bw_mhz) lies in
    ``bw_lo`` .. ``bw_hi`` Hz (the specification's 1 to 8 MHz). Returns (lo, hi), each edge found
    on a grid of ``step`` over 0 < beta < 2 and then to within ``tol`` by bisection, or None when
    no beta qualifies. Raises ValueError when the qualifying betas on the grid are not one
    interval, or on a bad rho or mu."""
    _check_realign(rho, mu)
    grid = np.arange(step, 2.0, step)
    ok = np.array([_window_ok(n, float(b), rho, mu, peak_max, bw_lo, bw_hi, f_ref, points)
                   for b in grid])
    idx = np.flatnonzero(ok)
    if idx.size == 0:
        return None
    if idx[-1] - idx[0] + 1 != idx.size:
        raise ValueError(f"beta window at N = {n}, rho = {rho}, mu = {mu}: the betas that "
                         "qualify are not one interval")

    def edge(inside, outside):
        while abs(outside - inside) > tol:
            mid = 0.5 * (inside + outside)
            if _window_ok(n, mid, rho, mu, peak_max, bw_lo, bw_hi, f_ref, points):
                inside = mid
            else:
                outside = mid
        return inside
    lo = grid[idx[0]]
    lo = edge(lo, grid[idx[0] - 1] if idx[0] > 0 else 0.0)
    hi = edge(grid[idx[-1]], grid[idx[-1] + 1] if idx[-1] + 1 < grid.size else 2.0)
    return float(lo), float(hi)


def h_ring(f, b, f_ref=F_REF):
    """Ring-to-realignment-error transfer (z - 1) / (z - (1 - beta)) = 1 - h_ref."""
    _check_beta(b)
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    return (z - 1.0) / (z - (1.0 - b))


def _check_transfer(f, h):
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(h))
    if f.ndim != 1 or f.size < 3 or mag.shape != f.shape:
        raise ValueError("transfer: need equal 1-D arrays of frequency and H, 3 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(mag))):
        raise ValueError("transfer: non-finite frequency or H")
    if np.any(np.diff(f) <= 0) or f[0] < 0:
        raise ValueError("transfer: frequencies must rise from 0 or above")
    if mag[0] <= 0:
        raise ValueError("transfer: |H| at the first frequency is 0")
    return f, mag


def bandwidth_3db(f, h):
    """-3 dB frequency of a low-pass transfer H sampled at rising frequencies f: the first
    point where |H| falls below |H(f[0])| / sqrt(2), interpolated linearly in dB between grid
    points. f[0] must lie well inside the pass band. Fails (ValueError) when |H| never falls
    that far on the grid."""
    f, mag = _check_transfer(f, h)
    db = 20 * np.log10(np.maximum(mag / mag[0], 1e-300))
    below = np.nonzero(db < -10 * math.log10(2))[0]
    if below.size == 0:
        raise ValueError("transfer: |H| never falls 3 dB below its first point on the grid")
    i = below[0]
    if i == 0:
        raise ValueError("transfer: the first point is already 3 dB down")
    target = -10 * math.log10(2)
    return float(f[i - 1] + (target - db[i - 1]) * (f[i] - f[i - 1]) / (db[i] - db[i - 1]))


def peaking_db(f, h):
    """Peaking of a transfer: 20 log10(max |H| / |H(f[0])|), >= 0 dB."""
    _, mag = _check_transfer(f, h)
    return float(20 * np.log10(np.max(mag) / mag[0]))


def transfer_grid(f_ref=F_REF, points=20001):
    """Frequencies for the loop's transfer: 0 to f_ref / 2 (the reference-rate Nyquist)."""
    return np.linspace(0.0, f_ref / 2, points)


def bw_closed_form(b, f_ref=F_REF):
    """-3 dB frequency of H_ref in closed form: |H|^2 = 1/2 at
    cos(w) = (1 + a^2 - 2 beta^2) / (2 a), a = 1 - beta (None when there is no such w)."""
    _check_beta(b)
    a = 1.0 - b
    if a == 0:
        return None
    c = (1 + a * a - 2 * b * b) / (2 * a)
    if not -1 <= c <= 1:
        return None
    return math.acos(c) / (2 * math.pi) * f_ref


def peaking_closed_form_db(b):
    """Peaking of H_ref: 0 dB for 0 < beta <= 1, 20 log10(beta / (2 - beta)) for 1 < beta < 2."""
    _check_beta(b)
    return 0.0 if b <= 1 else 20 * math.log10(b / (2 - b))


def rms_jitter(f, l_dbc, f0, f1, f2):
    """rms time jitter (s) from single-sideband phase noise L(f) (dBc/Hz) of a carrier at f0:
    sqrt(2 int_f1^f2 L df) / (2 pi f0), trapezoids in linear L on the grid, the band's ends
    interpolated (log-log). The grid must cover f1 to f2."""
    f = np.asarray(f, dtype=float)
    l = np.asarray(l_dbc, dtype=float)
    if f.ndim != 1 or f.shape != l.shape or f.size < 2:
        raise ValueError("phase noise: need equal 1-D arrays of frequency and L, 2 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(l))):
        raise ValueError("phase noise: non-finite frequency or L")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("phase noise: frequencies must be positive and rising")
    if not (0 < f1 < f2) or f0 <= 0:
        raise ValueError("phase noise: need 0 < f1 < f2 and f0 > 0")
    if f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise ValueError(f"phase noise: grid {f[0]:g}..{f[-1]:g} Hz does not cover {f1:g}..{f2:g}")
    inner = (f > f1) & (f < f2)
    ends = np.interp(np.log([f1, f2]), np.log(f), l)
    ff = np.concatenate(([f1], f[inner], [f2]))
    ll = np.concatenate(([ends[0]], l[inner], [ends[1]]))
    lin = 10 ** (ll / 10)
    area = float(np.sum((lin[1:] + lin[:-1]) / 2 * np.diff(ff)))
    return math.sqrt(2 * area) / (2 * math.pi * f0)


def _noise_loop_part(f, n, b, rho, mu, v_in, w_in, f_ref):
    """The loop's part of the output's edge errors (module docstring, the noise with the
    realignment terms), time-averaged at f: an input that puts ``v_in`` into the next own edge
    and ``w_in`` into the next period offset, in the cycle where it occurs, gives
        O = ((z - 1) v + N w) / D(z),   d = ((z - a) w - (beta / N) z v) / D(z)
    (O the own edge's error, d the period offset; d from (z - 1) d = w - (beta / N) z O), with
    D(z) = (z - a)(z - 1) + beta z, a = 1 - rho - mu, z = e^{j 2 pi f / f_ref}, and
        L = (1 - rho) O + sum_{j=1..N-1} (a O + j d) e^{-j om j},   om = 2 pi f / f_out
    (the replaced edge at (1 - rho) O, the free edges after it at a O + j d)."""
    _check_beta(b)
    _check_realign(rho, mu)
    f = np.asarray(f, dtype=float)
    f_out = n * f_ref
    om = 2 * np.pi * f / f_out
    z = np.exp(1j * om * n)
    a = 1 - rho - mu
    dz = (z - a) * (z - 1) + b * z
    o = ((z - 1) * v_in + n * w_in) / dz
    d = ((z - a) * w_in - (b / n) * z * v_in) / dz
    j = np.arange(1, n)
    ph = np.exp(-1j * np.outer(np.atleast_1d(om), j))
    part = (1 - rho) * o + (a * o) * ph.sum(axis=1).reshape(np.shape(om)) \
        + d * (ph @ j).reshape(np.shape(om))
    return part


def ring_jitter_psd(f, n, b, sigma_stage, f_ref=F_REF, stages=RING_STAGES, rho=1.0, mu=0.0):
    """Time-averaged two-sided spectrum S_x(f) (s^2/Hz) of the output's edge-time error from the
    ring's per-stage period jitter sigma_stage (s rms per stage per period), accumulated over the
    N - 1 free-running periods and reset at realignment, with the loop's correction (beta) and
    the realignment terms rho and mu (rho = 1, mu = 0: a clean replacement)."""
    _check_beta(b)
    if not (isinstance(n, (int, np.integer)) and n >= 2):
        raise ValueError(f"n = {n!r} is not an integer >= 2")
    if not (math.isfinite(sigma_stage) and sigma_stage >= 0):
        raise ValueError(f"sigma_stage = {sigma_stage!r} is not a finite number >= 0")
    f = np.asarray(f, dtype=float)
    f_out = n * f_ref
    w = 2 * np.pi * f / f_out
    j = np.arange(n)                                    # output edges j = 0 .. N-1 (0: reference)
    ph = np.exp(-1j * np.outer(w, j))                   # e^{-j w j}
    # the loop's part: the period's error reaches the own edge (v = 1) and, through the pump, the
    # later periods; the same for every period i of the cycle
    loop = _noise_loop_part(f, n, b, rho, mu, 1.0, 0.0, f_ref)
    total = np.zeros(f.shape)
    for i in range(1, n + 1):                           # period i of the cycle
        g = ph[:, i:].sum(axis=1) + loop                # edges j >= i see n_i directly
        total += np.abs(g) ** 2
    sigma_t2 = stages * sigma_stage ** 2
    return sigma_t2 * total / (n * f_out)


def ring_rj(n, b, sigma_stage, f1=1e6, f2=50e6, f_ref=F_REF, points=2001):
    """Integrated random jitter (s rms, f1 to f2) of the output from the ring's per-stage period
    jitter: an estimate, as good as sigma_stage."""
    f = np.geomspace(f1, f2, points)
    s = ring_jitter_psd(f, n, b, sigma_stage, f_ref)
    f_out = n * f_ref
    l_dbc = 10 * np.log10(np.maximum((2 * np.pi * f_out) ** 2 * s, 1e-300))
    return rms_jitter(f, l_dbc, f_out, f1, f2)


_LOCALPARAM = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", re.M)
_ICP_TABLES = ("ICP_TABLE", "ICP_BAND0")


def _icp_line(name):
    return re.compile(r"^\s*localparam\s+logic\s*\[8:0\]\s*" + name + r"\s*=\s*"
                      r"\{\s*3'd(\d)\s*,\s*3'd(\d)\s*,\s*3'd(\d)\s*\}\s*;", re.M)


def read_rtl_constants(path):
    """The sequencer's constants (RTL_CONSTANTS) and the pump-code tables ICP_TABLE and ICP_BAND0
    ({N: code} each) from ibrim_ctrl.sv. Fails (ValueError) when one is missing."""
    text = open(path).read()
    found = {name: int(v) for name, v in _LOCALPARAM.findall(text)}
    missing = [name for name in RTL_CONSTANTS if name not in found]
    if missing:
        raise ValueError(f"{path}: constants missing: {missing}")
    for name in _ICP_TABLES:
        m = _icp_line(name).search(text)
        if not m:
            raise ValueError(f"{path}: no {name} line")
        found[name] = {10: int(m.group(1)), 8: int(m.group(2)), 6: int(m.group(3))}
    return found


def icp_code(k, n, band):
    """The pump code that the logic puts on I[2:0] with the loop closed on ``band`` at ratio N,
    from the RTL tables ``k`` (read_rtl_constants): ICP_BAND0[N] on band 0, ICP_TABLE[N] on
    the others."""
    if n not in (6, 8, 10):
        raise ValueError(f"n = {n!r} is not 6, 8 or 10")
    if not (isinstance(band, (int, np.integer)) and 0 <= band < N_BANDS):
        raise ValueError(f"band = {band!r} is not 0..{N_BANDS - 1}")
    return k["ICP_BAND0" if band == 0 else "ICP_TABLE"][n]


def prep_cycles(k):
    """Reference cycles of the logic's PUMP_PREP (RTL constant PREP_CYC): the capacitor joins in
    its first cycle, pump_en rises in its second and ring_en PREP_CYC cycles after that, so the
    ring starts PREP_CYC + 1 cycles after the capacitor joined (after the band search, or at
    the wake from standby)."""
    p = k["PREP_CYC"]
    if not (isinstance(p, (int, np.integer)) and not isinstance(p, bool) and p >= 1):
        raise ValueError(f"PREP_CYC = {p!r} is not a whole number of cycles >= 1")
    return int(p) + 1


# The enable retimer in ibrim_selcnt (cells/ibrim_selcnt.sp): the logic's ring_en, which changes
# a clock-to-Q after a REF rising edge, is sampled at REF's next falling edge and reaches the
# ring, counter, prescaler, PFD and output buffer about 1.5 to 3.2 ns later, inside REF's low half;
# the ring therefore launches on the REF edge after the one that ring_en followed, one reference
# cycle later than ring_en's own cycle (docs/notes/loop-start-retimer.md).
RETIME_CYCLES = 1


def launch_cycles(k):
    """Reference cycles from the capacitor joining (after the band search, or at the wake from
    standby) to the ring's launch: the logic's prep (prep_cycles) and the enable retimer's cycle
    (RETIME_CYCLES)."""
    return prep_cycles(k) + RETIME_CYCLES


def sequence_cycles(k, windows=4):
    """The logic's cold-lock sequence in reference cycles, from the RTL constants ``k``:
    RESET_RELEASE + RST_CYC + PRESET_CYC + windows (BS_WAIT + BS_WIN + 1 + BS_DEC)
    + (PREP_CYC + 1) + SETTLE_CYC + (TRIM_BITS + 1)(TR_SETTLE + TR_VOTE) + (1 + LD_REV) BG_PER - 1
    (PRESET_CYC the wait with the ring parked for the lpf's preset before the band search; 4
    windows, 5 when the band search ends on band 0; BS_DEC the cycle of the registered window
    count before each band decision). With the preset's wait of 96, the pump's prep of 24 and
    the registered decision: 2 + 4 + 96 + 4 x 138 + 25 + 64 + 6 x 40 + 3 x 32 - 1 = 1078."""
    if windows not in (4, 5):
        raise ValueError(f"windows = {windows!r}: the band search counts 4 or 5 windows")
    return (RESET_RELEASE + k["RST_CYC"] + k["PRESET_CYC"]
            + windows * (k["BS_WAIT"] + k["BS_WIN"] + 1 + k["BS_DEC"])
            + prep_cycles(k) + k["SETTLE_CYC"] + (TRIM_BITS + 1) * (k["TR_SETTLE"] + k["TR_VOTE"])
            + (1 + k["LD_REV"]) * k["BG_PER"] - 1)


def cold_lock_time(sequence, settle, bound, t_ref=T_REF, cal_fail=False):
    """The cold lock (s): the logic's sequence of ``sequence`` reference cycles plus the loop's
    ``settle`` cycles of settling from the preset, when that settling lies within the logic's
    SETTLE state of ``bound`` cycles; nan when it runs past it (the trim search, which starts
    after SETTLE and votes EARLY on a loop it takes as settled, would start on a loop still
    settling: the cold lock fails). ``cal_fail``: the trim search's outcome, True when it ends
    in the logic's cal_fail (the trim range does not reach the sampler's decision,
    ibrim.pfd.trim_cal_fails): the cold lock then fails too (nan). Fails (ValueError) on counts
    that are not non-negative integers or a cal_fail that is not a bool."""
    for name, x in (("sequence", sequence), ("settle", settle), ("bound", bound)):
        if not (isinstance(x, (int, np.integer)) and not isinstance(x, bool) and x >= 0):
            raise ValueError(f"cold lock: {name} = {x!r} is not a count of cycles")
    if not isinstance(cal_fail, bool):
        raise ValueError(f"cold lock: cal_fail = {cal_fail!r} is not True or False")
    if settle > bound or cal_fail:
        return math.nan
    return (sequence + settle) * t_ref


class MeasuredRing:
    """Ring frequency of one band against VCTRL, piecewise linear through measured points
    (extrapolated linearly beyond the outer points)."""

    def __init__(self, vctrl, f_hz):
        v = np.asarray(vctrl, dtype=float)
        f = np.asarray(f_hz, dtype=float)
        if v.ndim != 1 or v.size < 2 or f.shape != v.shape:
            raise ValueError("measured ring: need two points or more")
        if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and np.all(f > 0)):
            raise ValueError("measured ring: non-finite or non-positive entries")
        order = np.argsort(v)
        v, f = v[order], f[order]
        if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
            raise ValueError("measured ring: VCTRL repeated, or f not rising with VCTRL")
        self.v, self.fv = v, f

    def f(self, v):
        if not math.isfinite(v):
            raise ValueError(f"measured ring: VCTRL {v!r} is not a finite number")
        if v <= self.v[0]:
            i = 0
        elif v >= self.v[-1]:
            i = len(self.v) - 2
        else:
            i = int(np.searchsorted(self.v, v)) - 1
        slope = (self.fv[i + 1] - self.fv[i]) / (self.v[i + 1] - self.v[i])
        return float(self.fv[i] + slope * (v - self.v[i]))


def settling_cycles(ring, v0, n, icp, c=C_LOOP, tol=LOCK_TOL, t_ref=T_REF, limit=2000,
                    rho=1.0, mu=0.0, curve=None, capture=None):
    """Reference cycles of the closed loop v_{k+1} = v_k - (Icp / C) e_k, e_k = T_ref - N / f(v_k)
    (with rho and mu, and the measured curve where given, read about x0 = 0: step_response's
    recursion, x0 = 0), from VCTRL v0 until |e_k| <= tol (and stays there to the limit).
    ``capture``: the range that the recursion holds (Realign.capture, in measured offsets), a
    cycle outside it lost (the ring's own edge passes, and the offset grows until the
    loop's correction brings it back); None holds every offset. Fails (ValueError) when it does
    not settle within ``limit`` cycles; an error that is not a number is never settled."""
    if curve is not None:
        # the same points about x0 = 0, as the straight terms are taken here (the offsets, and
        # so the capture range, are the measured ones)
        curve = RealignCurve(curve.x, curve.ev, curve.mx, curve.mv, 0.0, rho, mu)
    es = np.abs(realign_run(ring, v0, n, icp, np.full(limit, t_ref), c, rho, mu,
                            curve=curve, capture=capture)["e"])
    out = np.nonzero(~(es <= tol))[0]
    if out.size and out[-1] == limit - 1:
        raise ValueError(f"settling: |e| still above {tol:g} s after {limit} cycles")
    return 0 if out.size == 0 else int(out[-1] + 1)


class RealignCurve:
    """The measured realignment curve (module docstring, the measured curve): the displacement
    E(x) and the next own edge's shift M(x) at the capture runs' captured and held points,
    piecewise linear between them and not extrapolated past the outermost point on either side
    (an offset there raises: the recursion loses a cycle beyond it, Realign.capture). Points
    at one offset are averaged. e(x) and m(x) return the values less those at x0 (so
    e(x0) = m(x0) = 0, as with the straight rho y and mu y). rho and mu are kept for the
    recursion's check that the curve belongs to its terms."""

    def __init__(self, x, e, mx, m, x0, rho, mu):
        self.x, self.ev = self._table(x, e, "displacement")
        self.mx, self.mv = self._table(mx, m, "memory")
        for name, v in (("x0", x0), ("rho", rho), ("mu", mu)):
            if not (isinstance(v, (int, float, np.integer, np.floating)) and math.isfinite(v)):
                raise ValueError(f"realign curve: {name} = {v!r} is not a finite number")
        if not (self.x[0] <= x0 <= self.x[-1]):
            raise ValueError(f"realign curve: x0 {x0!r} outside the displacement's points "
                             f"{self.x[0]!r} .. {self.x[-1]!r}")
        self.x0, self.rho, self.mu = float(x0), float(rho), float(mu)
        self.e0 = self._at(self.x, self.ev, x0)
        self.m0 = self._at(self.mx, self.mv, x0)

    @staticmethod
    def _table(x, y, what):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or y.shape != x.shape or x.size < 2:
            raise ValueError(f"realign curve: {what}: two points or more, of equal length")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError(f"realign curve: {what}: a point that is not a finite number")
        ux, inv = np.unique(x, return_inverse=True)
        if ux.size < 2:
            raise ValueError(f"realign curve: {what}: the points do not spread in offset")
        uy = np.bincount(inv, weights=y) / np.bincount(inv)
        return ux, uy

    @staticmethod
    def _at(xs, ys, x):
        """The piecewise-linear curve at x, inside its outermost points; an offset beyond them
        raises ValueError (the curve is not extrapolated: the recursion's capture range ends at
        the outermost points, Realign.capture, and a cycle beyond is lost)."""
        if not math.isfinite(x):
            raise ValueError(f"realign curve: offset {x!r} is not a finite number")
        if x < xs[0] or x > xs[-1]:
            raise ValueError(f"realign curve: offset {x * 1e12:.2f} ps beyond the measured points "
                             f"{xs[0] * 1e12:.2f} .. {xs[-1] * 1e12:.2f} ps (not extrapolated)")
        return float(np.interp(x, xs, ys))

    def e(self, x):
        """The displacement at offset x, less its value at x0 (s)."""
        return self._at(self.x, self.ev, x) - self.e0

    def m(self, x):
        """The next own edge's shift at offset x, less its value at x0 (s)."""
        return self._at(self.mx, self.mv, x) - self.m0


@dataclass
class Realign:
    """The realignment's parameters (the capture runs at this corner): rho, the realign_factor;
    mu, the memory_slope; x0, the zero_offset (s); capture_early and capture_late (s), the
    offsets at the mux beyond which the reference edge no longer makes the replaced edge; t_free
    (s), the ring's free period in those runs; startup_periods (s), its first periods after the
    parked start at the lock VCTRL; memory (s), realign_memory: the largest spread of a free
    period after a replaced edge over the offsets (printed, not used by the recursion); pattern
    (s), realign_pattern, the free periods' fixed part at x0 (printed; nan where the runs did not
    give it); early_full and late_full, whether
    that side of the capture runs captured every point it had (printed: the capture range
    reaches at least that far); held_early and held_late (s), the outermost point of each side
    whose cycle still held N periods (captured or held), and stall_early and stall_late, whether
    a stall came beyond it (capture() takes its limits from these); curve, the measured curve
    (RealignCurve) through the captured and held points, which realign_run takes in place of the
    straight rho y and mu y; vctrl (V), the VCTRL at which the capture runs were taken
    (printed; nan where the runs did not give it); replica_skew (s), the replicas' error
    (ibrim.realign.replica_skew; printed; nan where the runs did not give it); q_slope (A), the
    PFD and pump's delivered charge a cycle per unit of offset, -dQ/dx about its zero, q_zero (s)
    that zero and q_rms (C) the fit's residual (nan where the runs had no PFD and pump); k_t_seek
    (s/V), the ring's period gain with the counter's loads from the seeks (printed beside the
    model's; nan where not given); period (s), the lock period of the runs."""
    rho: float
    mu: float
    x0: float
    capture_early: float
    capture_late: float
    t_free: float
    startup_periods: tuple
    memory: float
    early_full: bool = False
    late_full: bool = False
    pattern: float = math.nan
    curve: RealignCurve = None
    held_early: float = -math.inf
    held_late: float = math.inf
    stall_early: bool = False
    stall_late: bool = False
    vctrl: float = math.nan
    replica_skew: float = math.nan
    q_slope: float = math.nan
    q_zero: float = math.nan
    q_rms: float = math.nan
    k_t_seek: float = math.nan
    period: float = 1e-9

    CHARGE = ("charge_slope_a", "charge_zero_s", "charge_fit_rms_c")

    KEYS = ("capture_early_s", "capture_late_s", "realign_factor", "realign_memory_s",
            "memory_slope", "zero_offset_s", "t_free_s", "early_full", "late_full",
            "startup_periods_s")
    FLAGS = ("early_full", "late_full")
    CURVE = ("curve_x_s", "curve_e_s", "curve_mx_s", "curve_m_s")
    REACH = ("held_early_s", "held_late_s", "stall_early", "stall_late")

    @classmethod
    def from_runs(cls, d):
        """From the dict that the capture runs return (KEYS). Fails (ValueError) on a missing
        key, a value that is not a finite number, an empty or non-positive start-up period, a
        capture range that does not hold x0 (early < x0 < late), a realignment whose own
        recursion is unstable, a free period outside 0.2 to 5 ns, a capture flag that is not
        a bool, or a curve (CURVE: the captured points' offsets and displacements, and the
        offsets and next own edge shifts of those whose free periods were read) that
        RealignCurve refuses or whose points lie outside the capture range."""
        if not isinstance(d, dict):
            raise ValueError(f"capture runs: a {type(d).__name__}, not a dict")
        missing = [k for k in cls.KEYS + cls.CURVE + cls.REACH if k not in d]
        if missing:
            raise ValueError(f"capture runs: keys missing: {missing}")
        for k in cls.FLAGS + cls.REACH[2:]:
            if not isinstance(d[k], (bool, np.bool_)):
                raise ValueError(f"capture runs: {k} = {d[k]!r} is not a bool")
        vals = {}
        for k in cls.KEYS[:-1]:
            if k in cls.FLAGS:
                continue
            x = d[k]
            if not (isinstance(x, (int, float, np.integer, np.floating)) and math.isfinite(x)):
                raise ValueError(f"capture runs: {k} = {x!r} is not a finite number")
            vals[k] = float(x)
        sp = np.asarray(d["startup_periods_s"], dtype=float)
        if sp.ndim != 1 or sp.size == 0 or not np.all(np.isfinite(sp)) or np.any(sp <= 0):
            raise ValueError(f"capture runs: startup_periods_s = {d['startup_periods_s']!r}")
        if not 0.2e-9 < vals["t_free_s"] < 5e-9:
            raise ValueError(f"capture runs: t_free_s = {vals['t_free_s']!r}")
        if not vals["capture_early_s"] < vals["zero_offset_s"] < vals["capture_late_s"]:
            raise ValueError("capture runs: the capture range does not hold the zero offset: "
                             f"{vals['capture_early_s']!r} .. {vals['capture_late_s']!r}, "
                             f"x0 {vals['zero_offset_s']!r}")
        _check_realign(vals["realign_factor"], vals["memory_slope"])
        curve = RealignCurve(d["curve_x_s"], d["curve_e_s"], d["curve_mx_s"], d["curve_m_s"],
                             vals["zero_offset_s"], vals["realign_factor"], vals["memory_slope"])
        charge = {}
        if any(k in d for k in cls.CHARGE):
            # the PFD and pump's delivered charge against the offset, where the runs had them
            for k in cls.CHARGE:
                x = d.get(k)
                if not (isinstance(x, (int, float, np.integer, np.floating)) and math.isfinite(x)):
                    raise ValueError(f"capture runs: {k} = {x!r} is not a finite number")
                charge[k] = float(x)
            if not charge["charge_slope_a"] > 0:
                raise ValueError(f"capture runs: charge_slope_a = {charge['charge_slope_a']!r}: "
                                 "the pump's charge does not fall as the offset rises (a swapped "
                                 "sign or no pump)")
        for k in ("k_t_loaded_s_per_v", "period_s"):
            x = d.get(k, 1e-9 if k == "period_s" else math.nan)
            if not (isinstance(x, (int, float, np.integer, np.floating))
                    and (math.isfinite(x) or (k != "period_s" and k not in d))):
                raise ValueError(f"capture runs: {k} = {x!r} is not a finite number")
        period = float(d.get("period_s", 1e-9))
        if not 0.5e-9 <= period <= 2e-9:
            raise ValueError(f"capture runs: period_s = {period!r}")
        lo, hi = d["held_early_s"], d["held_late_s"]
        for k, v in (("held_early_s", lo), ("held_late_s", hi)):
            if not (isinstance(v, (int, float, np.integer, np.floating)) and math.isfinite(v)):
                raise ValueError(f"capture runs: {k} = {v!r} is not a finite number")
        if not (lo <= vals["capture_early_s"] and vals["capture_late_s"] <= hi):
            raise ValueError(f"capture runs: the held points' reach {lo!r} .. {hi!r} does not "
                             "hold the capture range")
        if curve.x[0] < lo or curve.x[-1] > hi or curve.mx[0] < lo or curve.mx[-1] > hi:
            raise ValueError("capture runs: a curve point outside the held points' reach "
                             f"{lo!r} .. {hi!r}")
        return cls(rho=vals["realign_factor"], mu=vals["memory_slope"], x0=vals["zero_offset_s"],
                   capture_early=vals["capture_early_s"], capture_late=vals["capture_late_s"],
                   t_free=vals["t_free_s"], startup_periods=tuple(float(x) for x in sp),
                   memory=abs(vals["realign_memory_s"]), early_full=bool(d["early_full"]),
                   late_full=bool(d["late_full"]),
                   pattern=float(d.get("realign_pattern_s", math.nan)), curve=curve,
                   held_early=float(lo), held_late=float(hi),
                   stall_early=bool(d["stall_early"]), stall_late=bool(d["stall_late"]),
                   vctrl=float(d.get("vctrl_v", math.nan)),
                   replica_skew=float(d.get("replica_skew_s", math.nan)),
                   q_slope=charge.get("charge_slope_a", math.nan),
                   q_zero=charge.get("charge_zero_s", math.nan),
                   q_rms=charge.get("charge_fit_rms_c", math.nan),
                   k_t_seek=float(d.get("k_t_loaded_s_per_v", math.nan)), period=period)

    def keywords(self):
        """The keywords of step_response and realign_run: rho, mu, x0 and the curve."""
        return {"rho": self.rho, "mu": self.mu, "x0": self.x0, "curve": self.curve}

    def capture(self):
        """The range that the model's recursion holds (s): on each side the outermost measured
        point whose cycle still held N periods (captured or held), within the curve's points; a
        cycle beyond it is lost. On a side where the capture runs met a stall that is the
        measured limit; on a side with none (stall_early or stall_late False) the runs did not
        reach the limit, and the model, which does not extrapolate the curve past its outermost
        point, takes a cycle beyond it as lost too (the bench says so: a plan that reaches the
        stall on both sides measures the range)."""
        lo, hi = self.held_early, self.held_late
        if self.curve is not None:
            lo = max(lo, self.curve.x[0], self.curve.mx[0])
            hi = min(hi, self.curve.x[-1], self.curve.mx[-1])
        return (float(lo), float(hi))

    def startup_excess(self, n):
        """How much later than N free periods the first own edge after the parked start comes:
        sum of (startup period - t_free) over the first min(N, len) periods."""
        if not (isinstance(n, (int, np.integer)) and n >= 2):
            raise ValueError(f"n = {n!r} is not an integer >= 2")
        sp = np.asarray(self.startup_periods[:n])
        return float(np.sum(sp - self.t_free))


class CycleSlip(ValueError):
    """realign_run's offset reached half a reference period: the ring's edge has slipped a whole
    reference cycle against REF, which the recursion does not hold (the logic would see a loss of
    lock)."""


def wake_vctrl(v_lock, rate, standby, c, c_cp=0.0, v_cp=None, entry_step=0.0):
    """VCTRL at the wake (relock_wake): v_iso = v_lock + entry_step + rate x standby (the
    capacitor isolated at v_lock takes standby's entry step, signed, and droops from there), the
    charge share of CP at ISO's release (c_cp / C)(v_cp - v_iso), and v_wake = v_iso + that
    share. Returns (v_iso, share, v_wake), in V."""
    if not (isinstance(entry_step, (int, float, np.integer, np.floating))
            and not isinstance(entry_step, bool) and math.isfinite(entry_step)):
        raise ValueError(f"wake: entry_step = {entry_step!r} is not a finite number")
    v_iso = v_lock + entry_step + rate * standby
    share = (c_cp / c) * (v_cp - v_iso) if c_cp > 0 else 0.0
    return v_iso, share, v_iso + share


def realign_run(ring, v0, n, icp, intervals, c=C_LOOP, rho=1.0, mu=0.0, x0=0.0, x_os=0.0,
                start="held", startup_excess=0.0, capture=None, curve=None):
    """The model's recursion with the realignment terms (module docstring, the realignment), on
    the measured ring: per reference interval r_k of ``intervals``,

        O_k = P_(k-1) + N / f(v_k) + m_(k-1) (+ startup_excess in cycle 0)
        x_k = R_k - O_k,  y_k = x_k - x0
        captured (x_k inside ``capture``, or capture None):
            P_k = O_k + rho y_k,  m_k = mu y_k,  e_k = rho y_k
        lost:  P_k = O_k,  m_k = 0,  e_k = y_k
        v_(k+1) = v_k - (Icp / C)(x_k - x_os)

    (with ``curve``, a RealignCurve at this x0: captured, e_k = curve.e(x_k), m_k = curve.m(x_k)
    and P_k = O_k + e_k; the capture range is then at most the curve's outermost points, which
    are not extrapolated)

    from VCTRL v0. ``start``: "held", the state before cycle 0 is the offset the realignment
    holds with v held at v0 (x - x0 = (T_ref - N / f(v0)) / (rho + mu); with v0 the lock point
    and x_os = 0 that is a settled loop; rho = 1, mu = 0 need no state); "parked", the ring
    starts from the reference edge before cycle 0 as a replacement at zero displacement (y = 0),
    its first own edge ``startup_excess`` late. Returns a dict of arrays, one entry a cycle:
    x (offset at the mux), e (realignment error at the output), g (r_k - N / f(v_k)), v (VCTRL
    of the cycle's periods), lost (bool), ref (R_k, R before cycle 0 at 0) and edges (cycles x N:
    the replaced edge, then the N - 1 free edges after it, the memory in the first free period)."""
    r = np.asarray(intervals, dtype=float)
    if r.ndim != 1 or r.size == 0 or not np.all(np.isfinite(r)) or np.any(r <= 0):
        raise ValueError("realign run: intervals must be a non-empty 1-D array of positive times")
    _check_realign(rho, mu)
    for name, x in (("x0", x0), ("x_os", x_os), ("startup_excess", startup_excess)):
        if not (isinstance(x, (int, float, np.integer, np.floating)) and math.isfinite(x)):
            raise ValueError(f"realign run: {name} = {x!r} is not a finite number")
    if capture is not None:
        lo, hi = capture
        if math.isnan(lo) or math.isnan(hi) or not lo < hi or lo == math.inf or hi == -math.inf:
            raise ValueError(f"realign run: capture range {capture!r}")
    if curve is not None and not (isinstance(curve, RealignCurve) and curve.x0 == x0
                                  and curve.rho == rho and curve.mu == mu):
        raise ValueError("realign run: a curve that is not a RealignCurve of this x0, rho and mu")
    if curve is not None:
        # the curve is not extrapolated: an offset beyond its outermost points loses its cycle
        span = (max(curve.x[0], curve.mx[0]), min(curve.x[-1], curve.mx[-1]))
        capture = span if capture is None else (max(capture[0], span[0]),
                                                min(capture[1], span[1]))
    if start == "held":
        f0 = ring.f(v0)
        if f0 <= 0:
            raise ValueError("realign run: the ring's frequency at v0 is not positive")
        y_prev = (T_REF - n / f0) / (rho + mu)
        p_prev = -(x0 + y_prev) + rho * y_prev       # R_(-1) = 0: O = -x, P = O + rho y
        m_prev = mu * y_prev
    elif start == "parked":
        p_prev, m_prev = -x0, 0.0                    # the start as a replacement at y = 0
    elif start == "settled":
        pre = settle_state(ring, v0, n, icp, c, rho, mu, x0, x_os, curve, capture)
        v0, p_prev, m_prev = pre["v"], pre["p"], pre["m"]
    else:
        raise ValueError(f"realign run: start {start!r} is not 'held', 'parked' or 'settled'")
    v = v0
    ref = 0.0
    out = {k: [] for k in ("x", "e", "g", "v", "lost", "ref", "edges")}
    for k, rk in enumerate(r):
        f = ring.f(v)
        if f <= 0:
            raise ValueError("realign run: the ring's frequency fell to 0")
        period = 1.0 / f
        ref += rk
        own = p_prev + n * period + m_prev + (startup_excess if k == 0 else 0.0)
        x = ref - own
        if abs(x) >= T_REF / 2:
            raise CycleSlip(f"realign run: an offset of {x:g} s in cycle {k}: beyond half a "
                            "reference period, a cycle slip the model does not hold")
        y = x - x0
        lost = capture is not None and not (capture[0] <= x <= capture[1])
        if lost:
            p, mem, e = own, 0.0, y
        elif curve is not None:
            e = curve.e(x)
            p, mem = own + e, curve.m(x)
        else:
            p, mem, e = own + rho * y, mu * y, rho * y
        v_next = v - (icp / c) * (x - x_os)
        f_next = ring.f(v_next)
        if f_next <= 0:
            raise ValueError("realign run: the ring's frequency fell to 0")
        t_next = 1.0 / f_next
        edges = [p] + [p + mem + j * t_next for j in range(1, n)]
        for key, val in (("x", x), ("e", e), ("g", rk - n * period), ("v", v), ("lost", lost),
                         ("ref", ref), ("edges", edges)):
            out[key].append(val)
        p_prev, m_prev, v = p, mem, v_next
    res = {k: np.array(val) for k, val in out.items()}
    res["lost"] = res["lost"].astype(bool)
    return res


SETTLE_LIMIT = 20000          # reference cycles that settle_state may run
SETTLE_TOL = 1e-16            # s: the offset's change over a cycle that counts as settled


def settle_state(ring, v0, n, icp, c=C_LOOP, rho=1.0, mu=0.0, x0=0.0, x_os=0.0, curve=None,
                 capture=None):
    """The loop settled from v0: realign_run's recursion at T_ref intervals from the state held
    at v0, until the offset moves by less than SETTLE_TOL over a cycle and lies within it of
    x_os. ``curve`` and ``capture`` as realign_run's: a cycle whose offset lies outside the
    capture range is lost (the ring's own edge passes, no memory), and the loop's correction
    brings the offset back; None holds every offset. Returns {'v', 'p', 'm', 'cycles'}: VCTRL,
    the last replaced edge (the reference edge at 0) and the memory, the state that realign_run's
    start 'settled' continues from. Fails (ValueError) when it does not settle within
    SETTLE_LIMIT cycles, or when the recursion does (a cycle slip)."""
    run = realign_run(ring, v0, n, icp, np.full(SETTLE_LIMIT, T_REF), c, rho, mu, x0, x_os,
                      capture=capture, curve=curve)
    x = run["x"]
    ok = (np.abs(np.diff(x)) < SETTLE_TOL) & (np.abs(x[1:] - x_os) < SETTLE_TOL)
    idx = np.nonzero(ok)[0]
    if idx.size == 0:
        raise ValueError(f"settle: the loop does not settle within {SETTLE_LIMIT} cycles")
    k = int(idx[0]) + 1
    ref = run["ref"][k]
    v_next = run["v"][k] - (icp / c) * (x[k] - x_os)
    return {"v": float(v_next), "p": float(run["edges"][k][0] - ref),
            "m": float(mu * (x[k] - x0) if curve is None else curve.m(x[k])), "cycles": k + 1}


def step_response(ring, v0, n, icp, intervals, c=C_LOOP, rho=1.0, mu=0.0, x0=0.0, curve=None,
                  capture=None):
    """The model's realignment errors at the output under given reference intervals (a phase
    step is one interval of T_ref + Delta). With rho = 1, mu = 0, x0 = 0 and no curve it is
    the recursion from v0 itself (v0: the settled point for a step from lock),

        e_k = r_k - N / f(v_k),     v_{k+1} = v_k - (Icp / C) e_k;

    with the realignment terms, realign_run from the loop settled near v0 (settle_state: x at
    the pump's zero, VCTRL moved from v0 by what the zero offset asks), so that a step starts
    from a settled loop. ``curve`` and ``capture`` as realign_run's (the measured curve and the
    capture range; an offset outside the range loses its cycle, in the settling before the
    intervals as in them; None holds every offset). Returns the errors e_k (s), one a
    reference interval of ``intervals``."""
    clean = rho == 1.0 and mu == 0.0 and x0 == 0.0 and curve is None
    return realign_run(ring, v0, n, icp, intervals, c, rho, mu, x0,
                       start="held" if clean else "settled", curve=curve,
                       capture=capture)["e"]


def relock_wake(ring, v_lock, n, icp, c=C_LOOP, rate=0.0, standby=0.0, c_cp=0.0, v_cp=None,
                startup_excess=0.0, capture=None, rho=1.0, mu=0.0, x0=0.0, x_os=0.0,
                curve=None, at=1e-6, freq_tol=RELOCK_FREQ, phase_tol=RELOCK_PHASE, cycles=2000,
                prep=0, entry_step=0.0):
    """Relock after ``standby`` seconds (module docstring, relock after standby): VCTRL at wake
    v_wake = v_iso + (c_cp / C)(v_cp - v_iso), v_iso = v_lock + entry_step + rate x standby
    (``entry_step``, V, signed: the step that standby's entry leaves on the isolated capacitor,
    wake_vctrl); then realign_run from the parked start (its first own edge ``startup_excess``
    late) over ``cycles`` reference cycles with the capture range. Returns a dict: v_iso,
    v_wake, dv_share, entry_step (V), first_x (s, the first cycle's offset), lost (cycles
    lost), relock_s (the start of the first cycle from which every cycle is realigned and
    within both tolerances; None when the run does not get there), freq_err_at (fraction) and
    phase_err_at (s, |e|) at ``at`` after the wake, and run (realign_run's dict). ``prep``:
    reference cycles from the wake (the capacitor joined) to the ring's start, the logic's
    PUMP_PREP (prep_cycles), in which VCTRL holds (the pump on, the PFD held); relock_s and
    the figures at ``at`` count from the wake, so they hold them. A cycle slip in the run
    raises CycleSlip (a ValueError)."""
    for name, x in (("rate", rate), ("standby", standby), ("c_cp", c_cp),
                    ("entry_step", entry_step)):
        if not (isinstance(x, (int, float, np.integer, np.floating)) and math.isfinite(x)):
            raise ValueError(f"relock: {name} = {x!r} is not a finite number")
    if standby < 0 or c_cp < 0 or not c > c_cp:
        raise ValueError(f"relock: standby {standby!r}, c_cp {c_cp!r}, C {c!r}")
    if c_cp > 0 and (v_cp is None or not math.isfinite(v_cp)):
        raise ValueError("relock: c_cp given without a finite v_cp")
    if not (isinstance(prep, (int, np.integer)) and not isinstance(prep, bool) and prep >= 0):
        raise ValueError(f"relock: prep = {prep!r} is not a whole number of cycles >= 0")
    k_at = int(round(at / T_REF)) - int(prep)
    if not 0 <= k_at < cycles:
        raise ValueError(f"relock: {at!r} s is not inside the run of {cycles} cycles after "
                         f"a prep of {prep} cycles")
    v_iso, share, v_wake = wake_vctrl(v_lock, rate, standby, c, c_cp, v_cp, entry_step)
    run = realign_run(ring, v_wake, n, icp, np.full(cycles, T_REF), c, rho, mu, x0, x_os,
                      start="parked", startup_excess=startup_excess, capture=capture,
                      curve=curve)
    e, g, lost = run["e"], run["g"], run["lost"]
    fe = np.abs(g / (T_REF - g))
    ok = (~lost) & (np.abs(e) <= phase_tol) & (fe <= freq_tol)
    bad = np.nonzero(~ok)[0]
    if bad.size == 0:
        k_relock = 0
    elif bad[-1] == cycles - 1:
        k_relock = None
    else:
        k_relock = int(bad[-1] + 1)
    return {"v_iso": v_iso, "v_wake": v_wake, "dv_share": share, "entry_step": entry_step,
            "first_x": float(run["x"][0]),
            "lost": int(np.count_nonzero(lost)),
            "relock_s": None if k_relock is None else (k_relock + int(prep)) * T_REF,
            "freq_err_at": float(fe[k_at]), "phase_err_at": float(abs(e[k_at])), "run": run}


def relock(n, k_t, b, rate, standby, t_ref=T_REF, at=1e-6, freq_tol=RELOCK_FREQ,
           phase_tol=RELOCK_PHASE, limit=100000):
    """Relock after ``standby`` seconds with VCTRL drifting at ``rate`` (V/s, signed).
    Returns (e_0, relock time in s, |frequency error| at ``at`` as a fraction, |realignment
    error| at ``at`` in s): e_0 = N K_T dv, e_k = (1 - beta)^k e_0, frequency error
    e_k / (T_ref - e_k); relock is the first cycle from which both stay within their tolerances."""
    _check_beta(b)
    if not (math.isfinite(rate) and math.isfinite(standby) and standby >= 0):
        raise ValueError("relock: rate and standby must be finite, standby >= 0")
    e0 = n * k_t * rate * standby
    if abs(e0) >= t_ref:
        raise ValueError(f"relock: a wake error of {e0:g} s is beyond a reference period")

    def err(k):
        e = (1 - b) ** k * e0
        return e, abs(e / (t_ref - e))

    k = 0
    while True:
        e, fe = err(k)
        if abs(e) <= phase_tol and fe <= freq_tol:
            break
        k += 1
        if k > limit:
            raise ValueError("relock: no relock within the limit")
    k_at = int(round(at / t_ref))
    e_at, fe_at = err(k_at)
    return e0, k * t_ref, fe_at, abs(e_at)


def _cycle_gain(f, n, b, path, f_ref, rho=1.0, mu=0.0):
    _check_beta(b)
    if not (isinstance(n, (int, np.integer)) and n >= 2):
        raise ValueError(f"n = {n!r} is not an integer >= 2")
    if path not in ("period", "vctrl"):
        raise ValueError(f"path {path!r} is not 'period' or 'vctrl'")
    f = np.asarray(f, dtype=float)
    if path == "vctrl":
        return _noise_loop_part(f, n, b, rho, mu, 0.0, 1.0, f_ref)
    # a period deviation u of the whole cycle: j u on edge j directly, N u into the own edge
    w = 2 * np.pi * f / (n * f_ref)
    j = np.arange(1, n)
    ramp = (np.exp(-1j * np.outer(np.atleast_1d(w), j)) @ j).reshape(np.shape(w))
    return ramp + _noise_loop_part(f, n, b, rho, mu, float(n), 0.0, f_ref)


def cycle_noise_psd(f, n, b, phi, path, f_ref=F_REF, rho=1.0, mu=0.0):
    """Two-sided spectrum S_x(f) (s^2/Hz) of the output's edge-time error from an input once a
    reference cycle (module docstring, slow noise): ``path`` 'period' (u_k, added to every
    period of the cycle) or 'vctrl' (w_k, a step of the period offset after the cycle); ``phi``
    its density a cycle (s^2 per unit of normalised frequency, scalar or one value a frequency)."""
    phi = np.asarray(phi, dtype=float)
    if not (np.all(np.isfinite(phi)) and np.all(phi >= 0)):
        raise ValueError("phi must be finite and >= 0")
    gain = _cycle_gain(f, n, b, path, f_ref, rho, mu)
    return phi * np.abs(gain) ** 2 / (n * n * f_ref)


def ring_flicker_psd(f, n, b, k_u, f_ref=F_REF, rho=1.0, mu=0.0):
    """S_x(f) from the ring's flicker noise: a period deviation of two-sided density k_u / |f|
    (s^2/Hz), constant over each reference cycle."""
    if not (math.isfinite(k_u) and k_u >= 0):
        raise ValueError(f"k_u = {k_u!r} is not a finite number >= 0")
    f = np.asarray(f, dtype=float)
    if np.any(f == 0):
        raise ValueError("flicker: f = 0 has no finite density")
    return cycle_noise_psd(f, n, b, f_ref * k_u / np.abs(f), "period", f_ref, rho, mu)


def vctrl_noise_psd(f, n, b, sigma_w, k_w=0.0, f_ref=F_REF, rho=1.0, mu=0.0):
    """S_x(f) from noise charge on the loop capacitor: per-cycle steps w_k = K_T q_k / C of the
    period offset, white with rms ``sigma_w`` (s) plus flicker of density f_ref k_w / |f|."""
    for name, x in (("sigma_w", sigma_w), ("k_w", k_w)):
        if not (math.isfinite(x) and x >= 0):
            raise ValueError(f"{name} = {x!r} is not a finite number >= 0")
    f = np.asarray(f, dtype=float)
    if k_w > 0 and np.any(f == 0):
        raise ValueError("flicker: f = 0 has no finite density")
    phi = sigma_w ** 2 + (f_ref * k_w / np.abs(f) if k_w > 0 else 0.0)
    return cycle_noise_psd(f, n, b, phi, "vctrl", f_ref, rho, mu)


def psd_rj(f, s_x, f_out, f1=1e6, f2=50e6):
    """rms jitter (s) of a two-sided edge-error spectrum S_x (s^2/Hz) on the grid f, f1 to f2:
    L = (2 pi f_out)^2 S_x, rms_jitter."""
    s_x = np.asarray(s_x, dtype=float)
    if np.any(s_x < 0) or not np.all(np.isfinite(s_x)):
        raise ValueError("spectrum: negative or non-finite")
    l_dbc = 10 * np.log10(np.maximum((2 * np.pi * f_out) ** 2 * s_x, 1e-300))
    return rms_jitter(f, l_dbc, f_out, f1, f2)


def trim_probe_lines(n, b, step, probe_per, bg_per, f_ref=F_REF, rho=1.0, mu=0.0,
                     alternate=False):
    """The lines of the output's edge-time error from the background trim's probe at lock.

    In hold the logic (ibrim_ctrl) keeps the trim on one code and, when nothing moves, probes
    the next code for one update of ``bg_per`` reference cycles every (``probe_per`` + 1) x
    ``bg_per`` cycles. The pump's zero then moves by ``step`` (s, at the mux: a code's step in
    the realignment error over rho) for bg_per cycles out of L = (probe_per + 1) bg_per: a
    periodic pattern p_k. It enters the loop as a step of the period offset,
    w_k = (beta / N) p_k (d_(k+1) = d_k - (beta / N)(O_(k+1) - p_k), the module docstring's slow
    noise), so its line m, at f_m = m f_ref / L, has the edge-time amplitude
        X_m = (beta / N) P_m G_w(f_m) / N,   P_m = (1 / L) sum_k p_k e^{-j 2 pi m k / L},
    G_w the 'vctrl' path's gain (_cycle_gain, time-averaged over the N edges of a cycle; at
    f -> 0 a held w gives X = p (N - 1) / (2 N) with rho = 1, mu = 0). With ``alternate`` the
    probes alternate sides (the logic's hold when the zero sits on h): +step, then -step
    L cycles later, a pattern of 2 L cycles. Returns (f_m, |X_m|) for m = 1 .. floor(length / 2)
    (two-sided: each line has its twin at -f_m)."""
    for name, x in (("probe_per", probe_per), ("bg_per", bg_per)):
        if not (isinstance(x, (int, np.integer)) and x >= 1):
            raise ValueError(f"{name} = {x!r} is not an integer >= 1")
    if not (isinstance(step, (int, float, np.integer, np.floating)) and math.isfinite(step)
            and step > 0):
        raise ValueError(f"step = {step!r} is not a positive finite number")
    _check_beta(b)
    length = (probe_per + 1) * bg_per * (2 if alternate else 1)
    p = np.zeros(length)
    p[:bg_per] = step
    if alternate:
        p[length // 2:length // 2 + bg_per] = -step
    pm = np.fft.fft(p) / length
    m_idx = np.arange(1, length // 2 + 1)
    f_m = m_idx * f_ref / length
    gain = _cycle_gain(f_m, n, b, "vctrl", f_ref, rho, mu)
    x_m = np.abs((b / n) * pm[m_idx] * gain / n)
    return f_m, x_m


def trim_probe_jitter(n, b, step, probe_per, bg_per, f1=1e6, f2=50e6, f_ref=F_REF, rho=1.0,
                      mu=0.0):
    """The trim's probe at lock (trim_probe_lines) as jitter and spur, the worse of its two
    patterns (probes on one side, and alternating sides): {'rj': rms edge-time error (s) of the
    lines within f1..f2, sqrt(2 sum |X_m|^2), the twins counted, the larger of the two;
    'spur_dbc': the largest line of either as a phase-modulation sideband of the output,
    20 log10(2 pi f_out |X_m|) (the small-angle sideband of a two-sided line), at 'spur_hz',
    over every line up to half the pattern's sample rate; 'period_s': the probes' spacing
    (probe_per + 1) bg_per / f_ref; 'alternate': which pattern gave rj}. Deterministic, not
    random: rj_ps adds it in power to the noise's estimate."""
    f_out = n * f_ref
    best = None
    for alt in (False, True):
        f_m, x_m = trim_probe_lines(n, b, step, probe_per, bg_per, f_ref, rho, mu, alt)
        inside = (f_m >= f1) & (f_m <= f2)
        rj = math.sqrt(2 * float(np.sum(x_m[inside] ** 2)))
        k = int(np.argmax(x_m))
        one = {"rj": rj, "spur_dbc": 20 * math.log10(2 * math.pi * f_out * x_m[k]),
               "spur_hz": float(f_m[k]), "alternate": alt}
        if best is None:
            best = one
        else:
            if one["spur_dbc"] > best["spur_dbc"]:
                best["spur_dbc"], best["spur_hz"] = one["spur_dbc"], one["spur_hz"]
            if one["rj"] > best["rj"]:
                best["rj"], best["alternate"] = one["rj"], alt
    best["period_s"] = (probe_per + 1) * bg_per / f_ref
    return best


def rj_budget(n, b, sigma_stage, k_u, sigma_w, k_w=0.0, f1=1e6, f2=50e6, f_ref=F_REF,
              points=2001, rho=1.0, mu=0.0):
    """Integrated jitter (s rms, f1 to f2) by source and in all: {'ring_white', 'ring_flicker',
    'vctrl', 'total'}, and the grid and spectra {'f', 's_ring_white', 's_ring_flicker',
    's_vctrl'} (two-sided, s^2/Hz), with the realignment terms rho and mu. An estimate, as good
    as its inputs."""
    f = np.geomspace(f1, f2, points)
    f_out = n * f_ref
    s = {"s_ring_white": ring_jitter_psd(f, n, b, sigma_stage, f_ref, rho=rho, mu=mu),
         "s_ring_flicker": ring_flicker_psd(f, n, b, k_u, f_ref, rho, mu),
         "s_vctrl": vctrl_noise_psd(f, n, b, sigma_w, k_w, f_ref, rho, mu)}
    out = {k[2:]: psd_rj(f, v, f_out, f1, f2) for k, v in s.items()}
    out["total"] = psd_rj(f, sum(s.values()), f_out, f1, f2)
    out["f"] = f
    out.update(s)
    return out
