#!/usr/bin/env python3
"""The model bench: measures the blocks at one corner with short ngspice runs, then runs the
discrete-time model (ibrim.model) and prints its figures as `name = number`.

Run from the project's root as `python3 benches/model_bench.py` (signoff runs it once for each
corner and `at` point). It reads SIGNOFF_HEADER (the kit's models at the corner, .temp, vdd),
SIGNOFF_NETLIST (the cells' netlists), SIGNOFF_DIR (its working folder), SIGNOFF_VDD,
SIGNOFF_RATIO (N = 6, 8 or 10; 10 when unset) and SIGNOFF_STANDBY (seconds; 100e-6 when unset).

Each point simulates what the rows that read it need (point_rows, capture_plan; its first
`* this point:` line says what it runs): bandwidth and peaking at every point; cold_lock at the
corner's own temperature without SIGNOFF_STANDBY (the wide capture plan, the trim run, the RTL's
cold lock), with jitter there at N = 10 (the noise runs); relock and its frequency and phase rows
at N = 10 with SIGNOFF_STANDBY set (the wide capture plan, the trim run, the droop and the wake).
Every deck is simulated by this point: no result is kept for, or read from, another point or
bench. A point at a temperature end that equals the corner's own (ff at -40 C, ss at 125 C)
cannot be told from the corner's own point and runs the same work.

What it simulates (every deck includes the header and the netlist; one ngspice thread each):
  1. Band search, as the logic does it: the ring free-running (SEL low, REF low, EN stepped high)
     at ibrim_lpf's VCTRL preset (an operating point of the lpf with PRE high, 0.61 to 0.67 V),
     a SAR over B3..B0, MSB first, one transient a trial (4): a trial keeps its bit (the
     slower half) when f >= N x 100 MHz; of the last band B that reached the target and B + 1 (both among the trials) the one nearer the target in frequency is
     chosen (the RTL compares DIV32 counts, integers, over 128 reference cycles: this bench
     compares the frequencies those counts estimate). A search that ends on band 0 counts band 0
     in a fifth transient. A band counted once in a run is not run again (at N = 6 and 8 the
     search at N = 10 of step 7 shares its first trials with this one).
  2. Lock VCTRL and K_T in the chosen band: transients at VCTRL = v -+ 25 mV about an estimate v
     of the VCTRL of N x 100 MHz; the lock VCTRL is interpolated between them, and the pair is
     run again about it (at most 3 pairs) until it lies within 25 mV of the pair's centre.
     K_T = -dT/dVCTRL from the pair's periods. f = 4 / (t(8th rising OUT edge) - t(4th)), as
     the ring bench reads it (over 8 periods until 20 Dec: docs/notes/ci-budget.md). Where the
     wake's VCTRL (the droop and CP's charge share, below) lies outside these points, one more
     transient measures f there, so that the wake runs on measured points.
  3. Icp: operating points of ibrim_pump fed by ibrim_bias, OUT held at the lock VCTRL, trim 0,
     UP on and DN off, then DN on and UP off; Icp = the mean of the two magnitudes.
  4. C: AC (1 MHz) at the lock VCTRL of ibrim_lpf (ISO low) with the pump's OUT on CP (EN high,
     UP and DN off) and the ring's VCTRL input (parked): C = -Im(I) / (2 pi f V).
  5. Standby droop, at the relock rows' points only: operating point of ibrim_lpf with ISO
     high, VCTRL held at the lock VCTRL, CP
     on the pump's OUT with EN low (bias on), the ring parked on VCTRL: the current the holding
     source gives is the leakage; rate = I / C (V/s, positive when VCTRL would rise). And
     standby's entry (entry_step), at the same points: a transient of the same blocks from
     VCTRL = CP = the capture runs' VCTRL (where the wake starts from) with the pump on at this
     point's code (T = 0, UP and DN off: the ring parked a reference cycle before, as the logic
     sequences it), in which PEN falls and ISO rises at a REF edge, each a flop's clock-to-Q
     later (TCQ, the corner's), through 100 ohm and two inverters; the step that the two edges
     leave on the isolated capacitor (VCTRL 3 ns after the REF edge less VCTRL at it, signed) is
     printed as entry_step_mv, and the droop starts from the lock VCTRL plus that step.
  6. Noise runs, at N = 10 and the corner's own temperature only, not at the standby points
     (benches/noise_runs.py, whose docstring has the details): at the band and the lock
     VCTRL, a short coarse run that sizes the next one, a run of one unkicked copy of the free
     ring (max step T/100, trap) that gives the ring's transitions and the edges the kicks are
     timed on, then one transient of two more copies on the same step taking 14 charge kicks
     of 1 fC in all (on the nodes of the ring's loop, read from the netlist: 4 on each slow
     node, one on each transition of a fast node; each must land within 0.005 of a period of
     its target): the kicks' edge shifts against the unkicked copy give the timing sensitivity
     of each node against phase; .noise of the ring frozen at 6 uniform phases of that cycle
     (the slow nodes) and at the fast nodes' transitions (that node), its loop nodes held by
     sources, gives each device's current noise at each node, fitted as white + flicker;
     .noise of the pump (fed by the bias) and lpf into the held VCTRL, idle and with UP and
     DN on (for the PFD's both-on time a cycle, read on UP and DN in the early capture run of
     step 7, which holds the PFD and pump: printed as pump_on_ps; the noise runs fail where it
     cannot be read).
     From them the ring's white period jitter (sigma_stage = sigma_T / sqrt(5)), its flicker as
     a period deviation k_u / |f|, and the pump's charge noise a cycle.
  7. The capture runs, at this ratio's band and the VCTRL where ring and counter run at this
     ratio's lock period (600, 800 or 1000 MHz; from the ring alone's lock VCTRL with K_T:
     capture_bench.seek_at_lock; the block list's realignment figures at N = 10) with the PFD
     and the pump (its bias, this point's code, T = 0) on the counter's REFD and DIV and the
     pump's OUT held at that VCTRL (_realign: benches/capture_bench.py, realign_runs, which fails
     when they cannot read a figure): the reference edge's offset at the mux stepped over a grid
     that reaches past the capture bench's limits on both sides: the realignment factor rho, the
     memory slope mu, the zero offset x0, the capture range, the held points' reach and the
     stalls beyond it, the measured curve (displacement and the next own edge's shift at each
     point, which the model's recursion takes, not extrapolated past its outermost points), the
     realign memory, the free period and the first periods after the parked start, and the
     charge that PFD and pump deliver each cycle against the offset (its slope -dQ/dx about
     its zero: the model's pump gain). Printed as `* ` lines and as realign_factor,
     realign_memory_ps, realign_pattern_ps, capture_early_ps, capture_late_ps. The plan: the
     full one (grid_plan, its late search points and the early end's fill runs) at the cold-lock
     and relock rows' points; at the points that only the bandwidth and peaking rows read, the
     narrow one (narrow_plan: the full plan's first cycles, its grid's points aimed within
     +-200 ps of zero, no search points, no fill runs; the full plan where its points fall short
     of the fits' window), whose capture range is its own reach, so capture_early_ps and
     capture_late_ps are not printed there. The two seeks at that VCTRL -+ 10 mV for the
     period gain with the counter's loads (realign_runs' kt_seeks, a diagnostic) are not run:
     no figure reads it. Until 21 Dec N = 6 and 8 borrowed the N = 10 band's terms, and the
     pump gain was the DC current of step 3.
     The loop's ring (loop_ring): the ring alone's points of step 2, measured DV above and below
     the capture runs' VCTRL too where they do not reach it, with every period scaled by the
     loads' factor that the capture runs' free period gives there; K_T is its slope at that
     VCTRL, where the loop settles.
  8. The trim search's outcome, at the cold-lock row's points (the corner's own temperature, no
     SIGNOFF_STANDBY) and at the relock rows' points (N = 10, SIGNOFF_STANDBY set): the pfd
     bench's deck (benches/pfd.sp) at this point's band, pump code and the capture runs' VCTRL,
     without mismatch (its counter at N = 6, as that bench runs it), read by
     benches/pfd_post.py's analyse: the pump's zero per trim code, the sampler's decision and the
     displacement fit. About 45 to 90 s of CPU a point.
Then the model (ibrim.model, its docstring has the equations): beta = N K_T q / C, q the
delivered charge per unit of offset and K_T the loop's ring's (step 7); the loop's stability with
rho and mu (its two poles); bw_mhz, the -3 dB frequency of the loop's transfer with rho and mu
(H_loop); peaking_db, the peak of the output's jitter transfer over all N edges of a reference
cycle (h_out, output_peaking_db); cold_lock_us, read from the logic itself (rtl_cold_lock: the
RTL in Icarus closes its loop around ibrim.plant.MeasuredPlant on this point's measured band
frequencies, loop ring, pump gain, C, realignment curve and capture range, start-up and trim run;
tb/rtl_cold_lock.py), the time at which the RTL's lock rises and holds, its LOCK_DETECT,
time-outs, recalibrations and cal_fail included; nan where it ends in cal_fail, a cycle slip or
its bound of 10000 cycles (100 us) with no lock; printed at the cold-lock row's points only;
relock_us, relock_freq_err_pct and relock_phase_err_ps (at the relock rows' points only) from
relock_wake: VCTRL at wake from standby's entry step, the droop and CP's charge share (CP at
its standby operating point), the parked start with the
measured first periods, the capture range (a cycle outside it is lost), the loop settling where
the pump's charge is zero at each of the background trim's two dither codes (ibrim.pfd.dither_pair
on step 8's points; the worse of the two figure by figure; at a point with no trim run the pump's
zero is taken at x0, and a trim run that ends in cal_fail prints nan), the logic's PUMP_PREP of
25 reference cycles and the enable retimer's one (ibrim.model.launch_cycles, VCTRL held) before
the ring starts counted in the relock and in the 1 us, read 1 us after the wake;
a wake that does not relock within the run prints relock_us as the run's length, a lower bound,
and says so. And at N = 10 rj_ps: the
integrated random jitter 1 to 50 MHz of the model's jitter budget (ibrim.model.rj_budget, with
the capture runs' rho and mu since 20 Dec; the clean replacement's figure is printed beside) fed by
step 6. rj_ps is an ESTIMATE: ngspice has no periodic noise analysis and its devices are silent in
transient, so it is built from simulated sensitivities and device noise (schematic), with the
model's assumptions (white noise per period, flicker as a period deviation constant over a
reference cycle, a clean reference). Its parts are printed as diagnostics, one name each:
sigma_stage_fs, rj_ring_ps (ring, white), rj_flicker_ps (ring, flicker), rj_pump_ps (pump, bias
and lpf), rj_noise_ps (the three together), rj_trim_ps (the background trim's probe at lock: one
code for one update every PROBE_PER + 1 updates, a deterministic pattern added in power into
rj_ps; ibrim.model.trim_probe_jitter on step 8's step per code), trim_spur_dbc and trim_spur_khz
(the probe's largest line as a sideband of the output), pump_on_ps (the PFD's both-on time a
cycle that the pump's part takes, read in step 7's early run); phase_noise.csv in SIGNOFF_DIR
holds L(f) by source (benches/plot_noise.py draws it).
14 kicks are a coarse sampling of the sensitivity: against dense development runs (228 kicks, the
same points) the bench read rj 0.4 % over them at tt and 4.5 % over at ff, and 3 % under (tt)
and 3 % over (ff) on the ring before its inverters fbr and fbo (docs/notes/noise-first-cut.md);
those runs had max step T/200 and read the fast nodes at the uniform phases too; the third cut
(T/100, the fast nodes at their crossings only) reads rj 1.8 / 2.0 / 0.7 % under that second
cut at tt / ss / ff on the drawn ring's extraction (dense runs not repeated).

It exits non-zero, printing no figure, when a simulation fails, a measure finds no event, or a
result is out of reach of the model (an unstable beta, no -3 dB point, a VCTRL off the band).
"""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ibrim import deck  # noqa: E402
from ibrim import model as m  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_runs  # noqa: E402

F_REF = m.F_REF
DV = 0.025                    # half step of the K_T pair (V)
MAX_PAIRS = 3
MAX_TRIES = 2                 # a transient that misses its edges runs once more, twice as long
REL_GAIN_GUESS = 0.9          # (df/dVCTRL) / f, 1/V, for the first estimate of the lock VCTRL
V_WINDOW = (0.3, 0.95)        # VCTRL that the bench accepts as a lock point (pump's window)

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Unable to open input file|failed!|^Undefined parameter", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchError(Exception):
    pass


def env(name, default=None):
    v = os.environ.get(name)
    if v is None or v == "":
        if default is None:
            raise BenchError(f"${name} is not set")
        return default
    return v


class Spice:
    def __init__(self):
        self.dir = Path(env("SIGNOFF_DIR"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise BenchError(f"{p} is missing")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.runs = 0
        self.cpu = {}             # CPU (user + system, s) of the ngspice runs, by deck name

    def cpu_line(self):
        """A `* ` line: the CPU of the ngspice runs, by kind of deck (the name less its
        trailing digits and band), largest first."""
        kinds = {}
        for name, t in self.cpu.items():
            k = re.sub(r"(_b\d+|\d+)$", "", name)
            kinds[k] = kinds.get(k, 0.0) + t
        return (f"* ngspice runs: {self.runs}, every one simulated here, "
                f"CPU (user + system) {sum(kinds.values()):.1f} s: "
                + ", ".join(f"{k} {t:.1f}" for k, t in sorted(kinds.items(), key=lambda kv: -kv[1])))

    def ngspice(self, name, text):
        """Write ``text`` as deck ``name``.sp in the run folder, run ngspice on it, keep its log
        as ``name``.log and return the log; a non-zero exit raises BenchError. Every deck is
        simulated: no result is kept for another point or bench."""
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)
        self.runs += 1
        # no wall-clock limit here: the runs are limited by count (steps, tries), and the
        # sign-off's bench time-out (minutes) bounds the whole bench
        r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        p = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.dir, capture_output=True,
                           text=True)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = self.cpu.get(name, 0.0) + (r1.ru_utime + r1.ru_stime
                                                    - r0.ru_utime - r0.ru_stime)
        log = p.stdout + p.stderr
        (self.dir / f"{name}.log").write_text(log)
        if p.returncode != 0:
            raise BenchError(f"ngspice {name}: exit {p.returncode} (see {name}.log)")
        return log

    def run(self, name, body, control, want):
        """Write deck ``name``.sp, run it, and return the values of the names in ``want``."""
        log = self.ngspice(name, f"* model bench: {name}\n.include {self.header}\n"
                           f".include {self.netlist}\n{body}\n.control\nset num_threads=1\n"
                           f"{control}\n.endc\n.end\n")
        bad = ERRORS.search(log)
        if bad:
            return None, f"ngspice {name}: '{bad.group(0).strip()}' (see {name}.log)"
        vals = {}
        for k, v in VALUE.findall(log):
            vals[k.lower()] = float(v)
        missing = [w for w in want if w not in vals]
        if missing:
            return None, f"ngspice {name}: no value for {missing} (see {name}.log)"
        return vals, None


RING_BODY = """Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {v}
Vref ref 0 0
Vsel sel 0 0
Ven en_s 0 pwl(0 0 100p 0 140p {{vdd}})
Ren en_s en 100
Vb3 b3 0 {b3}
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}
Xdut vdd 0 vctrl ref sel en b3 b2 b1 b0 out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cload_own own 0 5f
Cload_refm refm 0 5f
.options method=trap
.save v(out)"""


def ring_freqs(sp, band, vs, t_guess, tag):
    """Free-running frequency (Hz) of ``band`` at each VCTRL in ``vs``: one deck, one transient
    a point (max step T/50, 10.5 periods of the guess); a missed edge reruns the deck longer."""
    bits = [((band >> k) & 1) * sp.vdd for k in (3, 2, 1, 0)]
    for tries in range(MAX_TRIES):
        t = t_guess * (2 ** tries)
        tmax, tstop = t / 50, 0.3e-9 + 10.5 * t
        ctl = []
        for i, v in enumerate(vs):
            ctl += [f"alter vctrl dc = {v:.6f}", f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}",
                    f"meas tran ta{i} when v(out)={sp.vdd / 2} rise=4",
                    f"meas tran tb{i} when v(out)={sp.vdd / 2} rise=8", "destroy all"]
        body = RING_BODY.format(v=vs[0], b3=bits[0], b2=bits[1], b1=bits[2], b0=bits[3])
        vals, why = sp.run(f"{tag}_b{band}", body, "\n".join(ctl),
                           [f"t{x}{i}" for i in range(len(vs)) for x in "ab"])
        if vals is not None:
            fs = []
            for i in range(len(vs)):
                ta, tb = vals[f"ta{i}"], vals[f"tb{i}"]
                if not (0 < ta < tb):
                    raise BenchError(f"{tag} band {band}: edges out of order")
                fs.append(4 / (tb - ta))
            return fs
    raise BenchError(why)


PRESET_BODY = """Vdd vdd 0 {vdd}
Xlpf vdd 0 cp vctrl 0 pre ibrim_lpf
Vpre pre 0 {vdd}"""


def v_preset(sp):
    """The VCTRL preset of the band search at this corner (ibrim_lpf with PRE high, ISO low: an
    operating point), measured once a run."""
    if getattr(sp, "preset", None) is None:
        vals, why = sp.run("preset", PRESET_BODY.format(vdd=sp.vdd),
                           "op\nlet vpre = v(vctrl)\nprint vpre", ["vpre"])
        if vals is None:
            raise BenchError(why)
        if not V_WINDOW[0] < vals["vpre"] < V_WINDOW[1]:
            raise BenchError(f"preset: VCTRL {vals['vpre']:.3f} V outside the control window")
        sp.preset = vals["vpre"]
    return sp.preset


def f_at_preset(sp, band, target):
    """The free-running frequency of ``band`` at the preset, one transient a band and run: a
    later search in the same run (a bench that searches at two ratios) takes the bands that an
    earlier one counted from it (the same ring at the same VCTRL; its transient's guess, 10.5
    periods of 1 / (0.9 x target), is the first search's)."""
    done = sp.__dict__.setdefault("f_preset", {})
    if band not in done:
        done[band] = ring_freqs(sp, band, [v_preset(sp)], 1 / (0.9 * target), "search")[0]
    return done[band]


def band_search(sp, n):
    """The logic's SAR (module docstring, step 1). Returns (band, {band: f at the preset}, windows)."""
    target = n * F_REF
    f06 = {}
    base = 0
    for bit in (8, 4, 2, 1):
        trial = base | bit
        f06[trial] = f_at_preset(sp, trial, target)
        if f06[trial] >= target:
            base = trial
    windows = 4
    if base == 0:
        f06[0] = f_at_preset(sp, 0, target)
        windows = 5
        band = 0
    else:
        band = base
        if base < 15 and (base + 1) in f06 and target - f06[base + 1] < f06[base] - target:
            band = base + 1
    if band not in f06:
        raise BenchError(f"band search: band {band} was not counted")
    tol = target / 8
    if abs(f06[band] - target) > tol:
        raise BenchError(f"band search: band {band} runs {f06[band] / 1e6:.1f} MHz at the preset, "
                         f"more than 1/8 from {target / 1e6:.0f} MHz (the logic's cal_fail)")
    return band, f06, windows


def lock_point(sp, band, n, f06):
    """Lock VCTRL and K_T (module docstring, step 2). Returns (v_lock, K_T, points)."""
    target = n * F_REF
    v = v_preset(sp) + (target - f06) / (REL_GAIN_GUESS * f06)
    pts = {v_preset(sp): f06}
    for k in range(MAX_PAIRS):
        v = min(max(v, V_WINDOW[0] + DV), V_WINDOW[1] - DV)
        lo, hi = v - DV, v + DV
        f_lo, f_hi = ring_freqs(sp, band, [lo, hi], 1 / target, f"lock{k}")
        pts[lo], pts[hi] = f_lo, f_hi
        if not f_hi > f_lo:
            raise BenchError(f"band {band}: f does not rise with VCTRL near {v:.3f} V")
        v_lock = lo + (target - f_lo) * (hi - lo) / (f_hi - f_lo)
        if abs(v_lock - v) <= DV:
            k_t = (1 / f_lo - 1 / f_hi) / (hi - lo)
            if not V_WINDOW[0] <= v_lock <= V_WINDOW[1]:
                raise BenchError(f"band {band}: lock VCTRL {v_lock:.3f} V outside the window")
            # the search's point at the preset comes from a transient of another length: where
            # it lies within the last pair, the pair alone describes the ring there
            vp = v_preset(sp)
            if lo - DV / 2 < vp < hi + DV / 2 and len(pts) > 2:
                del pts[vp]
            return v_lock, k_t, pts
        v = v_lock
    raise BenchError(f"band {band}: lock VCTRL not found within {MAX_PAIRS} pairs")


def bits_src(prefix, code, width, vdd):
    return "\n".join(f"V{prefix}{k} {prefix.lower()}{k} 0 {((code >> k) & 1) * vdd}"
                     for k in range(width))


PUMP_BODY = """Vdd vdd 0 {{vdd}}
Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 up upb dn dnb ibias i2 i1 i0 t4 t3 t2 t1 t0 en out ibrim_pump
Vout out 0 {v}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
{icode}
{tcode}"""


def pump_current(sp, code, v):
    body = PUMP_BODY.format(v=f"{v:.6f}", vdd=sp.vdd, icode=bits_src("I", code, 3, sp.vdd),
                            tcode=bits_src("T", 0, 5, sp.vdd))
    ctl = ["op", "let iup = i(vout)", "print iup",
           f"alter vup dc = 0", f"alter vupb dc = {sp.vdd}",
           f"alter vdn dc = {sp.vdd}", "alter vdnb dc = 0",
           "op", "let idn = i(vout)", "print idn", "print v(ibias)"]
    vals, why = sp.run("pump", body, "\n".join(ctl), ["iup", "idn"])
    if vals is None:
        raise BenchError(why)
    i_up, i_dn = vals["iup"], vals["idn"]
    # UP sources current into OUT (into the holding source's + terminal), DN sinks it
    if not (i_up > 0 and i_dn < 0):
        raise BenchError(f"pump: UP {i_up:g} A, DN {i_dn:g} A: wrong signs")
    return i_up, -i_dn


# the pump (with its bias and the PFD's outputs held off), the lpf and the parked ring with its
# loads: the part that the node and standby-entry decks share
PUMP_LPF_RING = """Xbias vdd 0 ibias ibrim_bias
Xpump vdd 0 up upb dn dnb ibias i2 i1 i0 t4 t3 t2 t1 t0 pen cp ibrim_pump
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xlpf vdd 0 cp vctrl iso 0 ibrim_lpf
Xring vdd 0 vctrl 0 0 0 {b3} {b2} {b1} {b0} out fb own refm ibrim_ring
Cload_out out 0 10f
Cload_fb fb 0 3f
Cload_own own 0 5f
Cload_refm refm 0 5f
"""

NODE_BODY = """Vdd vdd 0 {{vdd}}
""" + PUMP_LPF_RING + """Vpen pen 0 {pen}
Viso iso 0 {iso}
Vhold vctrl 0 dc {v} ac 1
{icode}
{tcode}"""


def node_body(sp, band, code, v, pen, iso):
    b = [((band >> k) & 1) * sp.vdd for k in (3, 2, 1, 0)]
    return NODE_BODY.format(vdd=sp.vdd, v=f"{v:.6f}", pen=pen, iso=iso, b3=b[0], b2=b[1],
                            b1=b[2], b0=b[3], icode=bits_src("I", code, 3, sp.vdd),
                            tcode=bits_src("T", 0, 5, sp.vdd))


def loop_cap(sp, band, code, v):
    body = node_body(sp, band, code, v, pen=sp.vdd, iso=0)
    ctl = ["ac lin 1 1e6 1e6", "let cnode = -imag(i(vhold)) / (2 * pi * 1e6)", "print cnode"]
    vals, why = sp.run("cap", body, "\n".join(ctl), ["cnode"])
    if vals is None:
        raise BenchError(why)
    c = vals["cnode"]
    if not 0.5e-12 < c < 20e-12:
        raise BenchError(f"cap: {c:g} F is not a loop capacitor")
    return c


def standby_leak(sp, band, code, v):
    body = node_body(sp, band, code, v, pen=0, iso=sp.vdd)
    ctl = ["op", "let ileak = i(vhold)", "print ileak", "let vcp = v(cp)", "print vcp"]
    vals, why = sp.run("droop", body, "\n".join(ctl), ["ileak", "vcp"])
    if vals is None:
        raise BenchError(why)
    # with the holding source gone, VCTRL moves at i(vhold) / C (module docstring, step 5)
    return vals["ileak"], vals["vcp"]


def cp_cap(sp, band, code, v, v_cp):
    """Capacitance of the CP node in standby (AC at 1 MHz, CP held at its standby voltage)."""
    body = node_body(sp, band, code, v, pen=0, iso=sp.vdd)
    hold = f"Vhold vctrl 0 dc {v:.6f} ac 1"
    if hold not in body:
        raise BenchError("cpcap: the deck's holding source was not found")
    body = body.replace(hold, f"Vhold vctrl 0 dc {v:.6f}\nVcp cp 0 dc {v_cp:.6f} ac 1")
    ctl = ["ac lin 1 1e6 1e6", "let ccp = -imag(i(vcp)) / (2 * pi * 1e6)", "print ccp"]
    vals, why = sp.run("cpcap", body, "\n".join(ctl), ["ccp"])
    if vals is None:
        raise BenchError(why)
    return vals["ccp"]


# The clock-to-Q of the logic's flops (the kit's sg13g2_dfrbp_1, its Liberty at a 97 ps clock
# slew and 23 fF: rise, fall at typ / slow / fast; the clock tree's insertion delay not included),
# by corner, for standby's entry (entry_step); the lpf and pump_start benches take the same
TCQ = {"tt": (0.287e-9, 0.262e-9), "ss": (0.429e-9, 0.398e-9), "ff": (0.195e-9, 0.182e-9)}
ENTRY_EDGE = 5e-9             # the entry's REF edge in its transient (s)
ENTRY_READ = 3e-9             # the step is read this long after the REF edge (s)
ENTRY_MAXSTEP = 5e-12         # the transient's largest time step (s): at tt, -40 C (band 3,
                              # I = 2, 0.595 V) 20 / 10 / 5 / 2 / 1 ps gave -0.987 / -0.952 /
                              # -0.942 / -0.939 / -0.939 mV (development runs of entry_step)

ENTRY_BODY = """Vdd vdd 0 {vdd}
""" + PUMP_LPF_RING + """Viso iso_s 0 pwl(0 0 {tiso:.4e} 0 {tiso2:.4e} {vdd})
Riso iso_s iso_r 100
Xiso1 vdd 0 iso_r iso_m ibrim_mbe_inv1
Xiso2 vdd 0 iso_m iso ibrim_mbe_inv2
Vpen pen_s 0 pwl(0 {vdd} {tpen:.4e} {vdd} {tpen2:.4e} {pen_end})
Rpen pen_s pen_r 100
Xpen1 vdd 0 pen_r pen_m ibrim_mbe_inv1
Xpen2 vdd 0 pen_m pen ibrim_mbe_inv2
.subckt ibrim_mbe_inv1 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_mbe_inv1
.subckt ibrim_mbe_inv2 VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends ibrim_mbe_inv2
.ic v(vctrl)={v} v(cp)={v}
.options method=trap
.save v(vctrl) v(iso) v(pen)
{icode}
{tcode}"""


def entry_step(sp, band, code, v, corner, pen_falls=True):
    """Standby's entry (module docstring, step 5): the step that ISO's rising edge and PEN's
    falling one, at the same REF edge a reference cycle after ring_en fell (the ring parked, the
    PFD idle: UP and DN off), leave on the isolated capacitor, from VCTRL = CP = ``v`` with the
    pump on at ``code`` (T = 0). Each edge is a flop's clock-to-Q (TCQ at ``corner``) after the
    REF edge, an ideal 40 ps edge through 100 ohm and two inverters, as in the lpf bench. Returns
    (step in V, signed: VCTRL 3 ns after the REF edge less VCTRL at it, and the two edges' times
    at VDD / 2 after the REF edge, s). ``pen_falls`` False holds PEN high: ISO's edge alone."""
    if corner not in TCQ:
        raise BenchError(f"entry: no clock-to-Q for corner {corner!r} (TCQ has {sorted(TCQ)})")
    t_r, t_f = TCQ[corner]
    b = [((band >> k) & 1) * sp.vdd for k in (3, 2, 1, 0)]
    body = ENTRY_BODY.format(vdd=sp.vdd, v=f"{v:.6f}", b3=b[0], b2=b[1], b1=b[2], b0=b[3],
                             tiso=ENTRY_EDGE + t_r, tiso2=ENTRY_EDGE + t_r + 40e-12,
                             tpen=ENTRY_EDGE + t_f, tpen2=ENTRY_EDGE + t_f + 40e-12,
                             pen_end=0 if pen_falls else sp.vdd,
                             icode=bits_src("I", code, 3, sp.vdd),
                             tcode=bits_src("T", 0, 5, sp.vdd))
    half = sp.vdd / 2
    ctl = [f"tran 2p {ENTRY_EDGE + ENTRY_READ + 1e-9:.4e} 0 {ENTRY_MAXSTEP:.4e}",
           f"meas tran tiso when v(iso)={half} rise=1",
           f"meas tran vbefore find v(vctrl) at={ENTRY_EDGE:.4e}",
           f"meas tran vafter find v(vctrl) at={ENTRY_EDGE + ENTRY_READ:.4e}"]
    want = ["tiso", "vbefore", "vafter"]
    if pen_falls:
        ctl.append(f"meas tran tpen when v(pen)={half} fall=1")
        want.append("tpen")
    name = "entry" if pen_falls else "entryiso"
    vals, why = sp.run(name, body, "\n".join(ctl), want)
    if vals is None:
        raise BenchError(why)
    t_iso = vals["tiso"] - ENTRY_EDGE
    t_pen = vals["tpen"] - ENTRY_EDGE if pen_falls else math.nan
    if not 0 < t_iso < ENTRY_READ or (pen_falls and not 0 < t_pen < ENTRY_READ):
        raise BenchError(f"entry: ISO at {t_iso * 1e12:.1f} ps, PEN at {t_pen * 1e12:.1f} ps "
                         f"after the REF edge: not between it and the read")
    if abs(vals["vbefore"] - v) > 0.01:
        raise BenchError(f"entry: VCTRL {vals['vbefore']:.4f} V at the REF edge, not near the "
                         f"start {v:.4f} V")
    return vals["vafter"] - vals["vbefore"], t_iso, t_pen


NOISE_RATIO = 10              # the jitter rows' ratio: the noise runs run there only


def point_rows(n, standby_set, temp, own_temp):
    """The rows of signoff/ibrim.limits.toml that read this point (ratio ``n``, SIGNOFF_STANDBY
    set or not, SIGNOFF_TEMP ``temp``, the corner's own temperature ``own_temp``), as flags:
    bandwidth and peaking at every point; cold_lock at the corner's own temperature without
    standby; jitter there too at N = 10; relock (and its frequency and phase rows) at N = 10
    with the standby set. A point at a temperature end that equals the corner's own (ff at
    -40 C, ss at 125 C) cannot be told from the corner's own point, and does the same work."""
    if not (isinstance(temp, (int, float)) and math.isfinite(temp)
            and math.isfinite(own_temp)):
        raise BenchError(f"the point's temperature {temp!r} or the corner's {own_temp!r} is not "
                         "a number: the point's rows cannot be told")
    own = not standby_set and temp == own_temp
    return {"bandwidth": True, "peaking": True, "cold_lock": own,
            "jitter": own and n == NOISE_RATIO, "relock": standby_set and n == NOISE_RATIO}


# the narrow plan's points are aimed within this of zero (capture_bench.narrow_plan, NARROW_HALF)
NARROW_HALF_PS = 200


def capture_plan(rows):
    """The capture runs' plan for a point's ``rows`` (point_rows): "full" where a row reads the
    wide capture range and curve (the cold lock, from the preset: its first offsets reach +412
    and +668 ps at ss, N = 6; the wake from the standby's droop: its first cycles land at -251
    to +440 ps in the CI run of 0afe403), "narrow" where only the small-signal rows read the
    point (bandwidth, peaking: rho and mu about x0, the delivered charge's slope, the loop's
    K_T). Returns (plan, the reason, for the log)."""
    if rows["cold_lock"]:
        return "full", "the cold lock reads the wide capture range and curve"
    if rows["relock"]:
        return "full", ("the wake from the droop lands beyond the narrow plan (-251 to +440 ps "
                        "in the CI run of 0afe403)")
    return "narrow", (f"only the small-signal rows read this point: the full plan's first "
                      f"cycles, its grid's points aimed within +-{NARROW_HALF_PS} ps of zero, no "
                      f"search points, no fill runs")


def point_line(rows, plan, why):
    """The `* ` line that says what this point simulates, and why."""
    read = [k for k in ("bandwidth", "peaking", "cold_lock", "jitter", "relock") if rows[k]]
    return (f"* this point: rows {', '.join(read)}; capture plan {plan} ({why}); trim run "
            + ("yes" if rows["cold_lock"] or rows["relock"] else "no")
            + "; RTL cold lock " + ("yes" if rows["cold_lock"] else "no")
            + "; noise runs " + ("yes" if rows["jitter"] else "no")
            + "; standby droop, CP's share and the wake " + ("yes" if rows["relock"] else "no"))


def _realign(sp, band, v_lock, k_t, code=None, n=NOISE_RATIO, keep=None, plan="full",
             kt_seeks=False, points=None):
    """The realignment's parameters at this band and VCTRL, at the lock period of ratio ``n``, with
    the PFD and pump at code ``code`` in the runs (their delivered charge against the offset):
    the capture runs of the capture bench (benches/capture_bench.py, realign_runs(sp, band,
    v_lock, k_t, code=, period=) -> dict with capture_early_s,
    capture_late_s, realign_factor, realign_memory_s, memory_slope, zero_offset_s, t_free_s,
    startup_periods_s), checked by ibrim.model.Realign.from_runs. A missing function, a run that
    fails or a dict that does not hold the figures raises BenchError (no default takes their
    place). ``keep``: a dict that takes the runs' whole dict (the PFD's both-on time for the noise
    runs: pump_on_s). ``plan``: the capture runs' plan, "full" or "narrow" (capture_plan).
    ``kt_seeks``: the two seeks for the period gain with the counter's loads (realign_runs'
    k_t_loaded_s_per_v), off unless asked for: no figure reads it (the loop's K_T is
    loop_ring's), so the model's points do not run them. ``points``: offsets (s) at which the
    capture runs read the curve beside their grid (realign_runs' points; the agreement bench's
    step offsets), None for none."""
    try:
        import capture_bench
        runs = capture_bench.realign_runs
    except (ImportError, AttributeError) as exc:
        raise BenchError(f"capture runs: benches/capture_bench.py has no realign_runs ({exc}); "
                         "the model's realignment terms cannot be measured") from None
    try:
        kw = {} if points is None else {"points": points}
        d = runs(sp, band, v_lock, k_t, code=code, period=1 / (n * F_REF), plan=plan,
                 kt_seeks=kt_seeks, **kw)
    except (getattr(capture_bench, "BenchError", BenchError), ValueError) as exc:
        raise BenchError(f"capture runs: {exc}") from None
    if keep is not None:
        keep.update(d)
    try:
        return m.Realign.from_runs(d)
    except ValueError as exc:
        raise BenchError(str(exc)) from None


def scaled_ring(pts, lam):
    """The ring as the loop runs it: the ring alone's measured points ``pts`` ({VCTRL: Hz}) with
    every period longer by the factor 1 + ``lam`` (the counter's and the PFD's loads on OUT, FB,
    DIV and REFD, measured where the loop settles)."""
    return m.MeasuredRing(list(pts), [f / (1 + lam) for f in pts.values()])


def period_gain(ring, v, dv=1e-4):
    """K_T = -dT/dVCTRL (s/V) of a MeasuredRing at v (central difference)."""
    return (1 / ring.f(v - dv) - 1 / ring.f(v + dv)) / (2 * dv)


def loop_ring(sp, band, n, pts, ra):
    """The ring of the model's recursion and its period gain where the loop settles: at the
    capture runs' VCTRL (ra.vctrl, where ring and counter run at this ratio's period), the ring
    alone is measured DV above it too where its points do not reach that far (so that the slope
    there is a measured one: at ss the loop's VCTRL lay beyond the lock pair, where the band's
    slope falls), and its periods are scaled by the loads' factor 1 + lam, lam = t_free / T_alone
    - 1 at that VCTRL (t_free the capture runs' free period with the counter's loads). Returns
    (lam, the scaled ring, K_T of the scaled ring at ra.vctrl)."""
    v_c = ra.vctrl
    if not (math.isfinite(v_c) and V_WINDOW[0] <= v_c <= V_WINDOW[1] - DV):
        raise BenchError(f"loop ring: the capture runs' VCTRL {v_c!r} is not in the window")
    for v in (v_c + DV, v_c - DV):
        if not min(pts) - DV / 2 <= v <= max(pts) + DV / 2:
            pts[v] = ring_freqs(sp, band, [v], 1 / (n * F_REF), "looppt")[0]
    alone = m.MeasuredRing(list(pts), list(pts.values()))
    lam = ra.t_free * alone.f(v_c) - 1
    if not -0.05 < lam < 0.05:
        raise BenchError(f"loop ring: the loads' factor {lam:+.4f} is not a load's")
    ring = scaled_ring(pts, lam)
    return lam, ring, period_gain(ring, v_c)


def pfd_params(band, code, v):
    """The operating point that the trim run gives benches/pfd.sp, as its named parameters: vc
    (VCTRL, V), the band bits vb3 .. vb0 and the pump code's bits vi2 .. vi0 (0 or 1). A band
    outside 0 .. 15, a code outside 0 .. 7 or a VCTRL that is not a finite number raises
    ValueError."""
    return {"vc": deck.number("vc", v, ".6f"), **deck.bit_params("vb", band, 4),
            **deck.bit_params("vi", code, 3)}


def trim_search(sp, band, code, v):
    """The trim search's outcome at this point (module docstring, step 8): the pfd bench's deck
    (benches/pfd.sp: the ring at a held VCTRL, the counter at N = 6, the PFD on its REFD and DIV,
    the pump with its bias, the lpf, the sampler; open-loop realignments at T = 0, +15 and -16 and
    a bisection of the sampler's decision) at this point's band, pump code and VCTRL ``v``
    (pfd_params, set on the deck's .param lines by ibrim.deck.set_params), without mismatch, read
    by benches/pfd_post.py's analyse, and the logic's search on its points
    (ibrim.pfd.trim_cal_fails). Returns (cal_fail, the analysis' dict, the final codes at the
    bracket's ends). A parameter not found once on the deck's .param lines, a failed run or a
    garbled result raises BenchError."""
    import pfd_post
    from ibrim import pfd
    text = (ROOT / "benches" / "pfd.sp").read_text()
    try:
        text = deck.set_params(text, pfd_params(band, code, v))
    except ValueError as exc:
        raise BenchError(f"trim run: benches/pfd.sp: {exc}") from None
    title, rest = text.split("\n", 1)
    if ".control\n" not in rest:
        raise BenchError("trim run: benches/pfd.sp has no .control block")
    rest = rest.replace(".control\n", ".control\nset num_threads=1\n", 1)
    log = sp.ngspice("trim", f"{title}\n.include {sp.header}\n.include {sp.netlist}\n{rest}")
    bad = ERRORS.search(log)
    if bad:
        raise BenchError(f"ngspice trim: '{bad.group(0).strip()}' (see trim.log)")
    try:
        out = pfd_post.analyse(sp.dir, sp.vdd)
        fails, codes = pfd.trim_cal_fails(out["zeros"], out["bracket"])
    except (pfd_post.PostError, ValueError) as exc:
        raise BenchError(f"trim run: {exc}") from None
    return fails, out, codes


COLD_BANDS = 4                # bands that the RTL's search may try beyond the bench's own trials


def rtl_cold_lock(sp, n, band, f06, ring, code, q_eff, c, ra, trim_out):
    """The cold lock read from the logic (module docstring, the cold lock): the RTL in Icarus
    (tb/rtl_cold_lock.py, tb/test_cold_lock.py) closes its loop around ibrim.plant.MeasuredPlant
    on this point's measured figures: the band search's frequencies at the preset (``f06``, the
    bands counted), the loop's ring on ``band`` (``ring``, a MeasuredRing), the delivered charge
    per unit offset ``q_eff`` and C, the realignment's terms and capture range, the start-up's
    excess, and the trim run's pump zeros per code and the sampler's decision (``trim_out``,
    benches/pfd_post.py's analysis). Where the RTL's search (which compares DIV32 counts) tries a
    band that the bench's (which compares frequencies) did not count, that band is counted at
    the preset and the run made again, up to COLD_BANDS times. Returns (the plant's parameters,
    the run's result). A failed build or run, or a garbled result, raises BenchError."""
    from ibrim import pfd as pfd_mod
    point = {"n": n, "t_ref": m.T_REF, "v_preset": v_preset(sp),
             "f_preset": {str(b): float(f) for b, f in f06.items()}, "band": band,
             "ring_v": [float(v) for v in ring.v], "ring_f": [float(f) for f in ring.fv],
             "icp_code": code, "icp_eff": float(q_eff), "c": float(c),
             "rho": ra.rho, "mu": ra.mu, "x0": ra.x0,
             "curve_x": [float(x) for x in ra.curve.x], "curve_e": [float(x) for x in ra.curve.ev],
             "curve_mx": [float(x) for x in ra.curve.mx],
             "curve_m": [float(x) for x in ra.curve.mv],
             "capture_lo": ra.capture()[0], "capture_hi": ra.capture()[1],
             "startup_excess": ra.startup_excess(n),
             "zeros": [float(z) for z in trim_out["zeros"]],
             "mid": float(0.5 * (trim_out["bracket"][0] + trim_out["bracket"][1])),
             "x_q": float(ra.x0 + pfd_mod.settle_error(trim_out["zeros"][16], trim_out["fit"])
                          / ra.rho)}
    try:
        return point, _rtl_run(sp, n, f06, point, "cold_lock")
    except (RuntimeError, ValueError) as exc:
        raise BenchError(f"cold lock: {exc}") from None


def _rtl_run(sp, n, f06, point, tag, bound=None):
    """tb/rtl_cold_lock.py's run on ``point``; where the RTL's band search (which compares DIV32
    counts) tries a band that the bench's (which compares frequencies) did not count, that band
    is counted at the preset and the run made again, up to COLD_BANDS times. Returns the run's
    result; an error that is not of that kind raises it (RuntimeError or ValueError)."""
    sys.path.insert(0, str(ROOT / "tb"))
    try:
        import rtl_cold_lock as rcl
    except ImportError as exc:
        raise BenchError(f"cold lock: tb/rtl_cold_lock.py cannot be imported ({exc})") from None
    kw = {} if bound is None else {"bound": bound}
    for _ in range(COLD_BANDS + 1):
        try:
            return rcl.run(point, sp.dir / tag, **kw)
        except (RuntimeError, ValueError) as exc:
            found = re.search(r"drives band (\d+), which the model bench did not count", str(exc))
            if not found or str(int(found.group(1))) in point["f_preset"]:
                raise
            b = int(found.group(1))
            f06[b] = f_at_preset(sp, b, n * F_REF)
            point["f_preset"][str(b)] = float(f06[b])
    raise BenchError(f"cold lock: the RTL's search tried more than {COLD_BANDS} bands that the "
                     "bench's did not")


# the band probe's bound: past the band search (4 or 5 windows) and the prep, where the loop
# closes (at cycle 721 after 5 windows, 583 after 4)
PROBE_CYCLES = 800


def rtl_band(sp, n, f06, band, code_of):
    """The band that the logic's own search chooses on the frequencies at the preset (the RTL in
    Icarus, tb/rtl_cold_lock.py, to PROBE_CYCLES cycles, past its band search): its search
    compares DIV32 counts over 128 reference cycles, integers (one edge is 2.5 % at N = 10), where
    the bench's SAR compares the frequencies those counts estimate, so near a band's edge the two
    may choose neighbouring bands; the loop runs on the logic's. The plant of this probe has the
    bench's band (``band``) and stand-in loop figures (only its band search is read); a loop that
    closes on another band stops it, and that band is the logic's. ``code_of(b)`` is the logic's
    pump code on band b. Returns the logic's band."""
    fp = f06[band]
    xs = [-500e-12, 0.0, 500e-12]
    point = {"n": n, "t_ref": m.T_REF, "v_preset": v_preset(sp),
             "f_preset": {str(b): float(f) for b, f in f06.items()}, "band": band,
             "ring_v": [v_preset(sp) - 0.05, v_preset(sp) + 0.05],
             "ring_f": [0.95 * fp, 1.05 * fp], "icp_code": code_of(band), "icp_eff": 1e-6,
             "c": 3e-12, "rho": 1.0, "mu": 0.0, "x0": 0.0, "curve_x": xs, "curve_e": xs,
             "curve_mx": xs, "curve_m": [0.0, 0.0, 0.0], "capture_lo": -500e-12,
             "capture_hi": 500e-12, "startup_excess": 0.0,
             "zeros": [10e-12 - 3e-12 * t for t in range(-16, 16)], "mid": 0.0, "x_q": 0.0}
    try:
        res = _rtl_run(sp, n, f06, point, "band_probe", bound=PROBE_CYCLES)
    except (RuntimeError, ValueError) as exc:
        found = re.search(r"the loop closes on band (\d+); the plant's ring is band", str(exc))
        if not found:
            raise BenchError(f"band probe: {exc}") from None
        return int(found.group(1))
    if res["outcome"] == "cal_fail":
        raise BenchError(f"band probe: the logic's band search ends in cal_fail on the bench's "
                         f"frequencies ({res.get('state_changes')})")
    return band


def cold_line(res):
    """The cold lock's `* ` line: the RTL run's outcome and its states."""
    out = res["outcome"]
    head = {"lock": f"lock at cycle {res['lock_cycle']} ({res['lock_s'] * 1e6:.3f} us)"
                    if res.get("lock_s") is not None else "lock",
            "cal_fail": "cal_fail", "cycle_slip": f"a cycle slip ({res.get('error')})",
            "bound": f"no lock or cal_fail within {res['cycles']} cycles"}.get(out, out)
    recal = res.get("recalibrations") or []
    return (f"* cold lock from the RTL (Icarus, tb/test_cold_lock.py, on this point's measured "
            f"plant, ibrim.plant): {head}; band found {res['band_found']}, trim found "
            f"{res['trim_found']}, {len(recal)} recalibration(s)"
            + (" at cycles " + ", ".join(str(r.get("cycle")) for r in recal) if recal else "")
            + f", {res['lost_cycles']} cycle(s) lost, states: "
            + " ".join(f"{name}@{cyc}" for cyc, name in res["state_changes"][:24])
            + f"; CPU {res.get('cpu_s', float('nan')):.1f} s")


def curve_line(ra):
    """The measured curve that the model's recursion takes (ibrim.model.RealignCurve), as one
    line: each captured point's offset and displacement less its value at x0, and the next own
    edge's shift less its value at x0 (ps)."""
    cv = ra.curve
    return ("measured curve (the recursion's e(x) and m(x), piecewise linear through the "
            "captured and held points, the outermost segments' lines beyond them): x / e (ps) "
            + ", ".join(
                f"{x * 1e12:.1f} {cv.e(x) * 1e12:+.1f}" for x in cv.x)
            + "; x / m (ps) " + ", ".join(f"{x * 1e12:.1f} {cv.m(x) * 1e12:+.2f}"
                                          for x in cv.mx))


def corner_temp(corner):
    """The temperature (C) of a corner of the specification (signoff/ibrim.limits.toml)."""
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ibrim.limits.toml").read_text())
    for c in limits.get("corner", []):
        if c.get("name") == corner:
            return float(c["temp"])
    raise BenchError(f"corner {corner!r} is not in signoff/ibrim.limits.toml")


def noise_estimate(sp, band, code, v_lock, n, k_t, c, b, ra, ra_runs, probe):
    """Random jitter, an estimate (module docstring, step 6): the noise runs (noise_runs.py),
    then the model's jitter budget with the realignment terms of ``ra`` (rho, mu) and the PFD's
    both-on time that the capture runs read (``ra_runs``, their dict: noise_runs.pump_on_time).
    rj_ps adds in power the background trim's probe at lock (``probe``: its step at the mux
    'step' (s), the RTL's PROBE_PER and BG_PER, and 'source', what the step was read from;
    ibrim.model.trim_probe_jitter), a deterministic pattern, not noise; its largest line is
    printed as trim_spur_dbc. Writes phase_noise.csv (L(f) by source) in SIGNOFF_DIR."""
    try:
        tau, tau_off = noise_runs.pump_on_time(ra_runs)
        r = noise_runs.measure(sp, band, v_lock, n, F_REF,
                               node_body(sp, band, code, v_lock, pen=sp.vdd, iso=0))
    except noise_runs.NoiseError as exc:
        raise BenchError(f"noise runs: {exc}") from None
    if len(r["loop"]) != m.RING_STAGES:
        raise BenchError(f"noise runs: the ring's loop has {len(r['loop'])} stages, the model "
                         f"{m.RING_STAGES}")
    sigma_stage = math.sqrt(r["sigma_t2"] / m.RING_STAGES)
    try:
        var_q, k_q = noise_runs.pump_charge(r["pump"], tau, F_REF)
    except noise_runs.NoiseError as exc:
        raise BenchError(f"noise runs: {exc}") from None
    (a_i, b_i), (a_o, b_o) = r["pump"]["idle"], r["pump"]["on"]
    gain = k_t / c                      # period step (s) a coulomb on the loop capacitor
    sigma_w, k_w = gain * math.sqrt(var_q), gain ** 2 * k_q
    rj = m.rj_budget(n, b, sigma_stage, r["k_u"], sigma_w, k_w, rho=ra.rho, mu=ra.mu)
    rj_clean = m.rj_budget(n, b, sigma_stage, r["k_u"], sigma_w, k_w)["total"]
    tp = m.trim_probe_jitter(n, b, probe["step"], probe["probe_per"], probe["bg_per"],
                             rho=ra.rho, mu=ra.mu)
    rj_all = math.hypot(rj["total"], tp["rj"])
    f_out = n * F_REF
    with open(sp.dir / "phase_noise.csv", "w") as fh:
        fh.write(f"# model bench, corner {env('SIGNOFF_CORNER', '?')}, N = {n}, band {band}, "
                 f"VCTRL {v_lock:.4f} V; L(f) in dBc/Hz by source, an estimate from simulated "
                 f"sensitivities and device noise, schematic\n")
        fh.write(f"# rj_ps {rj['total'] * 1e12:.4f} ring_white {rj['ring_white'] * 1e12:.4f} "
                 f"ring_flicker {rj['ring_flicker'] * 1e12:.4f} pump {rj['vctrl'] * 1e12:.4f} "
                 f"pump_on_ps {tau * 1e12:.1f} trim_probe {tp['rj'] * 1e12:.4f} (rj_ps with it "
                 f"{rj_all * 1e12:.4f}; the rows below are the noise alone)\n")
        fh.write("f_hz,ring_white,ring_flicker,pump,total\n")
        tot = rj["s_ring_white"] + rj["s_ring_flicker"] + rj["s_vctrl"]
        cols = [rj["s_ring_white"], rj["s_ring_flicker"], rj["s_vctrl"], tot]
        for i, f in enumerate(rj["f"]):
            if i % 20 == 0 or i == len(rj["f"]) - 1:
                fh.write(f"{f:.6e}," + ",".join(
                    f"{10 * math.log10(max((2 * math.pi * f_out) ** 2 * x[i], 1e-300)):.3f}"
                    for x in cols) + "\n")
    st = sorted(r["by_stage"].items(), key=lambda kv: -kv[1][0])
    lines = [
        f"* noise runs (an estimate: ngspice has no periodic noise analysis and its devices are "
        f"silent in transient): {r['kicks']} charge kicks of {noise_runs.KICK_Q * 1e15:g} fC on "
        f"the loop nodes {', '.join(r['loop'])} against an unkicked copy, each within "
        f"{noise_runs.KICK_AIM:g} of a period of its target (fast nodes, sensitivity from their "
        f"slope, one scale a transition: " + (", ".join(
            k + (f" fit residual {v * 100:.0f} %" if v > 1e-6 else "")
            for k, v in r["fast"].items()) or "none") +
        f"); .noise at {r['phases']} frozen phases (devices read carry >= "
        f"{r['share_read'] * 100:.1f} %)",
        f"* ring: free period {r['period'] * 1e12:.2f} ps, white period jitter "
        f"{math.sqrt(r['sigma_t2']) * 1e15:.1f} fs rms (sigma_stage {sigma_stage * 1e15:.1f} fs), "
        f"flicker k_u {r['k_u']:.4g} s^2; white shares by stage: " + ", ".join(
            f"{k} {w / r['sigma_t2'] * 100:.1f} %" for k, (w, _) in st[:5]),
        f"* pump, bias and lpf into VCTRL: idle {math.sqrt(a_i) * 1e15:.3g} fA/rtHz, UP and DN on "
        f"{math.sqrt(a_o) * 1e12:.3g} pA/rtHz white (flicker b {b_o:.3g} A^2) for "
        f"{tau * 1e12:.1f} ps a cycle (the PFD's both-on time, read on UP and DN in the early "
        f"capture run: the mean of their widths at VDD/2 in its cycle nearest zero offset at the "
        f"PFD, {tau_off * 1e12:+.1f} ps there): sigma_w {sigma_w * 1e15:.3f} fs a cycle",
        f"* rj 1 to 50 MHz: ring white {rj['ring_white'] * 1e12:.4f} ps, ring flicker "
        f"{rj['ring_flicker'] * 1e12:.4f} ps, pump {rj['vctrl'] * 1e12:.4f} ps; total (the "
        f"model's estimate, with rho {ra.rho:.4f} and mu {ra.mu:.4f}) {rj['total'] * 1e12:.4f} "
        f"ps ({rj_clean * 1e12:.4f} ps with a clean replacement, rho = 1, mu = 0)",
        f"* the trim's probe at lock (ibrim.model.trim_probe_jitter; the RTL's hold: one code "
        f"for one update of {probe['bg_per']} cycles every {probe['probe_per'] + 1} updates, "
        f"{tp['period_s'] * 1e6:.2f} us apart, the worse of probes on one side and on "
        f"alternating sides): a step of {probe['step'] * 1e12:.3f} ps "
        f"at the mux ({probe['source']}), {tp['rj'] * 1e12:.4f} ps rms of edge-time error "
        f"within 1 to 50 MHz, its largest line {tp['spur_dbc']:.2f} dBc at "
        f"{tp['spur_hz'] / 1e3:.1f} kHz; deterministic, added in power: rj_ps "
        f"{rj_all * 1e12:.4f} ps"]
    figures = [("rj_ps", f"{rj_all * 1e12:.4f}"),
               ("rj_noise_ps", f"{rj['total'] * 1e12:.4f}"),
               ("rj_trim_ps", f"{tp['rj'] * 1e12:.4f}"),
               ("trim_spur_dbc", f"{tp['spur_dbc']:.2f}"),
               ("trim_spur_khz", f"{tp['spur_hz'] / 1e3:.1f}"),
               ("sigma_stage_fs", f"{sigma_stage * 1e15:.2f}"),
               ("rj_ring_ps", f"{rj['ring_white'] * 1e12:.4f}"),
               ("rj_flicker_ps", f"{rj['ring_flicker'] * 1e12:.4f}"),
               ("rj_pump_ps", f"{rj['vctrl'] * 1e12:.4f}"),
               ("pump_on_ps", f"{tau * 1e12:.1f}")]
    return {"lines": lines, "figures": figures}



def print_wake(wake, excess, n, ra):
    """The wake's `* ` line: its first offset, the cycles lost, the first errors."""
    wake_run = wake["run"]
    run_e = wake_run["e"]
    print(f"* wake: first offset {wake['first_x'] * 1e12:.2f} ps at the mux (start-up "
          f"{excess * 1e12:.2f} ps late over the first {min(n, len(ra.startup_periods))} periods), "
          f"{wake['lost']} cycle(s) lost outside the capture range; errors of the first cycles "
          f"(ps): " + " ".join(f"{x * 1e12:.1f}{'(lost)' if l else ''}"
                               for x, l in zip(run_e[:8], wake_run["lost"][:8]))
          + (f"; not relocked within {len(run_e)} cycles: relock_us is that limit, a lower "
             f"bound" if wake["relock_s"] is None else ""))

def main():
    n = int(float(env("SIGNOFF_RATIO", "10")))
    if n not in (6, 8, 10):
        raise BenchError(f"SIGNOFF_RATIO = {n}: N is 6, 8 or 10")
    standby_set = os.environ.get("SIGNOFF_STANDBY", "") != ""
    standby = float(env("SIGNOFF_STANDBY", "100e-6"))
    rtl = m.read_rtl_constants(ROOT / "rtl" / "ibrim_ctrl.sv")
    corner = env("SIGNOFF_CORNER", "?")
    temp = float(env("SIGNOFF_TEMP", "nan"))
    rows = point_rows(n, standby_set, temp, corner_temp(corner))
    cold_point, relock_point, run_noise = rows["cold_lock"], rows["relock"], rows["jitter"]
    plan, plan_why = capture_plan(rows)
    sp = Spice()
    print(point_line(rows, plan, plan_why))

    band, f06, windows = band_search(sp, n)
    # the loop runs on the band that the logic's own search chooses (rtl_band)
    band_sar = band
    band = rtl_band(sp, n, f06, band, lambda b: m.icp_code(rtl, n, b))
    code = m.icp_code(rtl, n, band)       # the logic's pump code on this band
    v_lock, k_t, pts = lock_point(sp, band, n, f06[band])
    i_up, i_dn = pump_current(sp, code, v_lock)
    icp = (i_up + i_dn) / 2
    c = loop_cap(sp, band, code, v_lock)
    if relock_point:
        # the standby's droop and CP's charge share: the wake's, at the relock rows' points only
        i_leak, v_cp = standby_leak(sp, band, code, v_lock)
        rate = i_leak / c
        c_cp = cp_cap(sp, band, code, v_lock, v_cp)

    # the realignment's terms are the block list's realignment figures, at the band and VCTRL of
    # lock at this ratio's period (600, 800 or 1000 MHz), with the PFD and the pump at this
    # point's code in the runs: their delivered charge per unit of offset is the model's pump
    # gain (until 21 Dec the pump's DC current, and N = 6 and 8 borrowed the N = 10 band's terms)
    ra_runs = {}
    ra = _realign(sp, band, v_lock, k_t, code, n, keep=ra_runs, plan=plan)
    if ra_runs.get("narrow_fallback"):
        print(f"* capture plan: the narrow plan fell short ({ra_runs['narrow_fallback']}); the "
              "full plan was run too, and its figures are taken")
    plan = ra_runs.get("plan_kind", plan)
    if not (math.isfinite(ra.q_slope) and ra.q_slope > 0):
        raise BenchError("capture runs: no delivered charge (the PFD and pump were not in the runs)")
    q_eff = ra.q_slope
    lam, ring, k_loop = loop_ring(sp, band, n, pts, ra)
    v_loop = ra.vctrl
    if relock_point:
        # standby's entry step on the isolated capacitor, at the VCTRL where the wake starts
        step, t_iso, t_pen = entry_step(sp, band, code, v_loop, corner)

    b = m.loop_beta(n, k_loop, q_eff, c)
    try:
        m.check_loop(b, ra.rho, ra.mu)
    except ValueError as exc:
        raise BenchError(f"beta = {b:.3f}, rho = {ra.rho:.3f}, mu = {ra.mu:.3f}: {exc}") from None
    f = m.transfer_grid()
    h = m.h_ref(f, b, rho=ra.rho, mu=ra.mu)
    bw = m.bandwidth_3db(f, h)
    pk, f_pk = m.output_peaking_db(n, b, ra.rho, ra.mu)
    pk_clean, _ = m.output_peaking_db(n, b)
    # the model's own settling from the preset (a diagnostic since the cold lock is the RTL's)
    try:
        k_settle = m.settling_cycles(ring, v_preset(sp), n, q_eff, c, rho=ra.rho, mu=ra.mu,
                                     curve=ra.curve, capture=ra.capture())
    except ValueError as exc:
        k_settle = f"none ({exc})"
    seq = m.sequence_cycles(rtl, windows)
    # the trim search's outcome (step 8) at the cold-lock row's points (the corner's own
    # temperature, no standby), where the RTL's cold lock runs on it, and at the relock rows'
    # points (N = 10 after a set standby), where the wake settles at the pump's zero of the
    # trim's two dither codes
    trim = None
    cold, cold_res = math.nan, None
    if cold_point or relock_point:
        # the VCTRL where ring and counter run at this ratio's period: the capture runs' seek
        v_trim = ra.vctrl
        cal_fail, trim_out, trim_codes = trim_search(sp, band, code, v_trim)
        trim = (v_trim, cal_fail, trim_out, trim_codes)
        if cold_point:
            _, cold_res = rtl_cold_lock(sp, n, band, f06, ring, code, q_eff, c, ra, trim_out)
            if cold_res["outcome"] == "lock":
                cold = cold_res["lock_s"]
    excess = ra.startup_excess(n)
    # the pump's zero at the wake: the offset at the mux where the loop settles at each of the
    # background trim's two dither codes (ibrim.pfd.dither_pair on the trim run's points; the
    # realignment error d there taken to the offset through the curve's slope about x0,
    # x_os = x0 + d / rho, within the +-100 ps over which rho is fitted); without a trim run
    # (no relock row here) the pump's zero is taken at x0
    dither = None
    x_os_list = [0.0]
    if trim is not None and not trim[1]:
        from ibrim import pfd as pfd_mod
        dither = pfd_mod.dither_pair(trim[2]["zeros"], trim[2]["bracket"], trim[2]["fit"])
        x_os_list = [ra.x0 + d / ra.rho for d in dither["errors"]]

    def wake_one(ring_now, x_os, with_step=True):
        s_in = step if with_step else 0.0
        try:
            return m.relock_wake(ring_now, v_loop, n, q_eff, c, rate=rate, standby=standby,
                                 c_cp=c_cp, v_cp=v_cp, startup_excess=excess,
                                 capture=ra.capture(), x_os=x_os, prep=m.launch_cycles(rtl),
                                 entry_step=s_in, **ra.keywords())
        except m.CycleSlip as exc:
            v_iso, share, v_wake = m.wake_vctrl(v_loop, rate, standby, c, c_cp, v_cp, s_in)
            return {"v_iso": v_iso, "v_wake": v_wake, "dv_share": share, "run": None,
                    "relock_s": None, "freq_err_at": math.nan, "phase_err_at": math.nan,
                    "slip": str(exc)}

    def wake_of(ring_now, with_step=True):
        """The model's wake at each of the pump's zeros in x_os_list (the dither's two codes),
        the worse of them figure by figure: the latest relock (None, not relocked, when either
        is), the larger errors 1 us after the wake; the run printed is the one of the larger
        phase error. Where its recursion slips a cycle (m.CycleSlip), the wake's VCTRL with no
        run, relock_s None and nan errors at 1 us: the model cannot say that this wake relocks,
        so a row that reads it fails. ``with_step`` False leaves standby's entry step out (the
        wake as the model had it before the step, printed as a diagnostic)."""
        ws = [wake_one(ring_now, x, with_step) for x in x_os_list]
        slips = [w for w in ws if w["run"] is None]
        if slips:
            return slips[0]
        worst = max(ws, key=lambda w: w["phase_err_at"])
        out = dict(worst)
        out["relock_s"] = (None if any(w["relock_s"] is None for w in ws)
                           else max(w["relock_s"] for w in ws))
        out["freq_err_at"] = max(w["freq_err_at"] for w in ws)
        out["phase_err_at"] = max(w["phase_err_at"] for w in ws)
        out["each"] = ws
        return out

    wake, wake_point, wake_run = None, None, None
    if relock_point:
        wake = wake_of(ring)
        # the wake's VCTRL within the ring's measured points: where the droop and the charge share
        # leave it outside them, the ring is measured there too and the wake run again on it
        wake_point = None
        if not min(pts) <= wake["v_wake"] <= max(pts):
            wake_point = wake["v_wake"]
            if not V_WINDOW[0] <= wake_point <= V_WINDOW[1]:
                raise BenchError(f"wake: VCTRL {wake_point:.3f} V outside the control window")
            pts[wake_point] = ring_freqs(sp, band, [wake_point], 1 / (n * F_REF), "wakept")[0]
            ring = scaled_ring(pts, lam)
            wake = wake_of(ring)
        wake_run = wake["run"]
        # the same wake without the entry's step (a diagnostic, on the same ring)
        wake_nostep = wake_of(ring, with_step=False)
        if wake_run is None:
            t_relock = math.nan           # a cycle slip: printed as nan, with the reason
        elif wake["relock_s"] is None:
            t_relock = len(wake_run["e"]) * m.T_REF
        else:
            t_relock = wake["relock_s"]
        # the simple form (droop alone, rho = 1, no capture range), printed beside
        e0_simple, t_simple, _, _ = m.relock(n, k_loop, b, rate, standby)

    print(f"* model bench: corner {env('SIGNOFF_CORNER', '?')}, {sp.vdd} V, "
          f"{env('SIGNOFF_TEMP', '?')} C, N = {n}, "
          + (f"standby {standby:g} s" if standby_set else "SIGNOFF_STANDBY unset"))
    print("* measured (schematic block runs at this corner, through $SIGNOFF_HEADER and "
          "$SIGNOFF_NETLIST):")
    print(f"* band search: trials at {v_preset(sp):.3f} V " + ", ".join(
        f"B{k} {v / 1e6:.1f} MHz" for k, v in f06.items()) + f"; band {band} chosen by the "
        f"logic's search (the RTL on these frequencies"
        + ("" if band == band_sar else f"; the bench's SAR on the frequencies chose {band_sar}")
        + f"), {windows} windows")
    print(f"* ring band {band}: " + ", ".join(f"{v:.3f} V {fv / 1e6:.1f} MHz"
                                           for v, fv in sorted(pts.items()))
          + ("" if wake_point is None else f" (the point at {wake_point:.3f} V measured for the "
             "wake's VCTRL, which lay outside the others)"))
    print(f"* lock VCTRL {v_lock:.4f} V, K_T {k_t * 1e9:.4f} ns/V "
          f"(df/dV {k_t * (n * F_REF) ** 2 / 1e6:.0f} MHz/V)")
    print(f"* pump code I = {code} (the logic's code on band {band}: ICP_TABLE, ICP_BAND0 on "
          f"band 0): UP {i_up * 1e6:.2f} uA, DN {i_dn * 1e6:.2f} uA "
          f"at {v_lock:.3f} V, Icp {icp * 1e6:.2f} uA (the DC current; the model's pump gain is "
          f"the charge that PFD and pump deliver, below)")
    print(f"* loop node capacitance (AC, 1 MHz) {c * 1e12:.4f} pF")
    if not relock_point:
        print("* standby, CP's charge share and the wake not simulated: no relock row reads this "
              "point (the relock rows' points are N = 10 with SIGNOFF_STANDBY set)")
    else:
        print(f"* standby's entry (PEN falls and ISO rises a flop's clock-to-Q after a REF edge, "
              f"ISO at VDD / 2 {t_iso * 1e12:.1f} ps and PEN {t_pen * 1e12:.1f} ps after it, the "
              f"pump on at I = {code}, T = 0, UP and DN off, from {v_loop:.4f} V): the isolated "
              f"VCTRL steps {step * 1e3:.4f} mV")
        print(f"* standby: leakage into VCTRL {i_leak * 1e12:.2f} pA at {v_lock:.3f} V (CP at "
              f"{v_cp:.3f} V), rate {rate:.4g} V/s, VCTRL moves {rate * standby * 1e3:.3f} mV")
        print(f"* CP in standby: {c_cp * 1e15:.1f} fF at {v_cp:.3f} V (its operating point "
              f"with the "
              f"pump gated, taken as reached by the wake: CP's drift over the standby was not "
              f"simulated); at ISO's release it shares {wake['dv_share'] * 1e3:.2f} mV onto VCTRL "
              f"(c_cp / C of CP's {v_cp:.3f} V less VCTRL's {wake['v_iso']:.4f} V); VCTRL at wake "
              f"{wake['v_wake']:.4f} V")
    print(f"* realignment (capture runs at band {band}, VCTRL {ra.vctrl:.4f} V, where ring and "
          f"counter run at the lock period of {1e-6 / ra.period:.0f} MHz (the ring alone's lock "
          f"point {v_lock:.4f} V), the PFD and pump at code {code} in the runs): "
          f"realign_factor {ra.rho:.4f}, memory_slope {ra.mu:.4f}, zero offset "
          f"{ra.x0 * 1e12:.2f} ps, capture range {ra.capture_early * 1e12:.1f} to "
          f"{ra.capture_late * 1e12:.1f} ps at the mux"
          + "".join(f" ({side} side: every point captured, at least that far)"
                    for side, full in (("early", ra.early_full), ("late", ra.late_full)) if full)
          + "; held points to " + f"{ra.held_early * 1e12:.1f} / {ra.held_late * 1e12:.1f} ps, "
          + ", ".join(f"{side} side: " + ("a stall beyond, lost there" if st else
                                          "no stall: the plan fell short of the limit, and the "
                                          "model loses a cycle beyond its outermost point")
                      for side, st in (("early", ra.stall_early), ("late", ra.stall_late)))
          + ", the model's range "
          + " to ".join(f"{x * 1e12:.1f}" for x in ra.capture()) + " ps"
          + f", realign_memory {ra.memory * 1e12:.2f} ps, realign_pattern "
          f"{ra.pattern * 1e12:.2f} ps, "
          f"free period {ra.t_free * 1e12:.2f} ps, first periods after the parked start "
          + " ".join(f"{t * 1e12:.1f}" for t in ra.startup_periods) + " ps")
    print(f"* {curve_line(ra)}")
    print(f"* the loop's pump gain: the charge that PFD and pump deliver a cycle per unit of "
          f"offset, -dQ/dx = {q_eff * 1e6:.2f} uA ({q_eff / icp:.3f} x Icp; zero at "
          f"{ra.q_zero * 1e12:.2f} ps, fit rms {ra.q_rms * 1e15:.3f} fC; capture runs at T = 0); "
          f"the loop's ring: the ring alone's points with the loads' factor 1 + {lam:.5f} on "
          f"every period (the capture runs' free period at {ra.vctrl:.4f} V), K_T there "
          f"{k_loop * 1e9:.4f} ns/V (the ring alone at its lock point {k_t * 1e9:.4f} ns/V"
          + (f"; the seeks with the counter's loads {ra.k_t_seek * 1e9:.4f} ns/V"
             if math.isfinite(ra.k_t_seek) else "") + f"); beta = N K_T q / C = {b:.4f} "
          f"(with Icp and the ring alone's K_T it would be "
          f"{m.loop_beta(n, k_t, icp, c):.4f})")
    poles = m.loop_poles(b, ra.rho, ra.mu)
    print(f"* model loop with the realignment: a = 1 - rho - mu = {1 - ra.rho - ra.mu:.4f}, poles "
          + ", ".join(f"{p:.4f}" for p in poles) + f"; output transfer peaks at "
          f"{f_pk / 1e6:.2f} MHz ({pk_clean:.4f} dB with rho = 1, mu = 0)")
    if relock_point:
        if wake_run is None:
            print(f"* wake: the model's recursion slips a cycle ({wake['slip']}): no relock; "
                  "relock_us, relock_freq_err_pct and relock_phase_err_ps print nan")
        else:
            print_wake(wake, excess, n, ra)
        if dither is None:
            print("* wake: the pump's zero taken at x0 (no trim run at this point"
                  + (", or its calibration fails" if trim is not None else "")
                  + "): the relock figures leave out the static phase error and the trim's dither")
        else:
            print(f"* wake at the pump's zero of each of the background trim's dither codes T = "
                  f"{dither['codes'][0]} and {dither['codes'][1]} (the loop settles at d = "
                  + " and ".join(f"{d * 1e12:.2f}" for d in dither["errors"])
                  + f" ps, the sampler's decision {dither['d_s'] * 1e12:.2f} ps; x_os "
                  + " and ".join(f"{x * 1e12:.2f}" for x in x_os_list) + " ps at the mux): "
                  + "; ".join(f"T = {t}: relock "
                              + ("none" if w["relock_s"] is None
                                 else f"{w['relock_s'] * 1e6:.3f} us")
                              + f", at 1 us {w['freq_err_at'] * 100:.4f} % and "
                                f"{w['phase_err_at'] * 1e12:.3f} ps"
                              for t, w in zip(dither["codes"], wake.get("each", [])))
                  + "; the figures are the worse of the two")
        w0 = wake_nostep
        print("* wake without the entry's step (the model before it, the same runs): VCTRL at "
              f"wake {w0['v_wake']:.4f} V, relock "
              + ("none" if w0["relock_s"] is None else f"{w0['relock_s'] * 1e6:.4f} us")
              + f", at 1 us {w0['freq_err_at'] * 100:.4f} % and "
              f"{w0['phase_err_at'] * 1e12:.3f} ps")
        print(f"* wake, simple form (droop alone, rho = 1, no capture range): e0 "
              f"{e0_simple * 1e12:.2f} ps, relock {t_simple * 1e6:.4f} us")
    print(f"* model: beta = {b:.4f}; the RTL's fixed sequence {seq} cycles; the model's own "
          f"settling from {v_preset(sp):.3f} V to within {m.LOCK_TOL * 1e12:.1f} ps: {k_settle} "
          f"cycles (a diagnostic: the cold lock is read from the RTL)")
    if cold_res is not None:
        print(cold_line(cold_res))
    if trim is not None:
        v_trim, cal_fail, out, codes = trim
        print(f"* trim search (benches/pfd.sp's deck at band {band}, pump code I = {code}, VCTRL "
              f"{v_trim:.4f} V, counter at N = 6, no mismatch; benches/pfd_post.py's analysis): "
              f"the pump's zero at T = 0 {out['d0'] * 1e12:.2f} ps, the sampler's decision "
              f"{out['d_s'] * 1e12:.2f} ps, a code's step {out['step'] * 1e12:.2f} ps, the range's "
              f"margin {out['cover'] * 1e12:.2f} ps; the logic's search ends on T = {codes[0]} "
              f"and {codes[1]} (the bracket's ends)"
              + (f", static phase error {out['error'] * 1e12:.2f} ps" if not cal_fail else
                 ": cal_fail, the trim range does not reach the sampler's decision; "
                 + ("the RTL's own search on these points ends in cal_fail too" if cold_point
                    else
                    "the loop never locks, so there is no wake to relock from: relock_us, "
                    "relock_freq_err_pct and relock_phase_err_ps print nan")))
        for line in out["lines"]:
            print(f"*   trim run:{line[1:]}")
    # the noise runs: at N = 10 (the jitter rows' ratio) and the corner's own temperature (the
    # jitter rows have no temperature ends), not at the standby points: no row reads rj_ps at
    # the other points, and each noise run costs about 35 s of CPU
    noise = None
    if run_noise:
        # the trim's probe: a code's step of the trim run at this point (the pump's zero per
        # code in DIV - REFD, the offset that the PFD sees); where the trim run ends in cal_fail
        # (no lock, so no hold) the model's nominal step TRIM_STEP, the larger
        if trim is not None and not trim[1] and trim[2]["step"] > 0:
            p_step, p_src = trim[2]["step"], "the trim run's step per code, in DIV - REFD"
        else:
            p_step, p_src = m.TRIM_STEP, "the model's nominal TRIM_STEP: no trim run's step here"
        probe = {"step": abs(p_step), "probe_per": rtl["PROBE_PER"], "bg_per": rtl["BG_PER"],
                 "source": p_src}
        noise = noise_estimate(sp, band, code, v_lock, n, k_loop, c, b, ra, ra_runs, probe)
    if plan == "narrow":
        print(f"* capture_early_ps and capture_late_ps not printed: the narrow plan reaches "
              f"{ra.held_early * 1e12:.1f} / {ra.held_late * 1e12:.1f} ps, not the limits")
    if not cold_point:
        print("* cold_lock_us not printed: the RTL's cold lock runs at the corner's own "
              "temperature and without SIGNOFF_STANDBY only, where the cold-lock row reads it")
    if noise is None:
        print(f"* rj_ps not printed: the noise runs run at N = {NOISE_RATIO}, at the corner's "
              f"own temperature and without SIGNOFF_STANDBY only")
    else:
        for line in noise["lines"]:
            print(line)
    # the loop gain against its window at this point's rho and mu (ibrim.model.beta_window:
    # peaking_db at most 1 dB and bw_mhz within 1 to 8 MHz)
    win = m.beta_window(n, ra.rho, ra.mu)
    if win is None:
        print(f"* loop gain: beta = {b:.4f} at pump code I = {code}; no beta meets peaking_db <= 1 "
              f"dB with bw_mhz within 1 to 8 MHz at rho = {ra.rho:.4f}, mu = {ra.mu:.4f}")
    else:
        where = ("inside" if win[0] <= b <= win[1] else
                 "below" if b < win[0] else "above")
        print(f"* loop gain: beta = {b:.4f} at pump code I = {code}, {where} its window "
              f"{win[0]:.4f} .. {win[1]:.4f} (peaking_db <= 1 dB and bw_mhz within 1 to 8 MHz at "
              f"rho = {ra.rho:.4f}, mu = {ra.mu:.4f}: ibrim.model.beta_window)")
    print(f"realign_ratio = {n}")
    print(f"realign_band = {band}")
    print(f"pump_code = {code}")
    print(f"loop_beta = {b:.4f}")
    if win is not None:
        print(f"beta_window_lo = {win[0]:.4f}")
        print(f"beta_window_hi = {win[1]:.4f}")
    print(f"realign_factor = {ra.rho:.4f}")
    print(f"realign_mu = {ra.mu:.4f}")
    print(f"realign_memory_ps = {ra.memory * 1e12:.3f}")
    if math.isfinite(ra.pattern):
        print(f"realign_pattern_ps = {ra.pattern * 1e12:.3f}")
    if math.isfinite(ra.replica_skew):
        print(f"replica_skew_ps = {ra.replica_skew * 1e12:.2f}")
    if plan == "full":
        print(f"capture_early_ps = {ra.capture_early * 1e12:.2f}")
        print(f"capture_late_ps = {ra.capture_late * 1e12:.2f}")
    print(f"bw_mhz = {bw / 1e6:.4f}")
    print(f"peaking_db = {pk:.4f}")
    if cold_point:
        print(f"cold_lock_us = {cold * 1e6:.4f}" if math.isfinite(cold) else "cold_lock_us = nan")
    if relock_point:
        print(f"entry_step_mv = {step * 1e3:.4f}")
    if relock_point and (wake_run is None or (trim is not None and trim[1])):
        print("relock_us = nan\nrelock_freq_err_pct = nan\nrelock_phase_err_ps = nan")
    elif relock_point:
        print(f"relock_us = {t_relock * 1e6:.4f}")
        # 1 us after the wake the residue is printed to 1e-4 % and 1e-3 ps
        print(f"relock_freq_err_pct = {round(wake['freq_err_at'] * 100, 4):.4f}")
        print(f"relock_phase_err_ps = {round(wake['phase_err_at'] * 1e12, 3):.3f}")
    if noise is not None:
        for name, value in noise["figures"]:
            print(f"{name} = {value}")
    print(sp.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(1)
