#!/usr/bin/env python3
"""The agreement bench: the model against the transistor loop on a phase step of the reference,
150 ps late and 150 ps early, each from a settled loop.

Run from the project's root as `python3 benches/agreement_bench.py` (signoff runs it once for
each corner, at N = 10). It reads SIGNOFF_HEADER, SIGNOFF_NETLIST (every cell), SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_RATIO (10 when unset), and prints `name = number` lines.

1. The model's parameters at this corner, by the model bench's own block runs
   (benches/model_bench.py, steps 1 to 4): the band that the logic's search finds at ibrim_lpf's
   preset, the ring's lock VCTRL and f(VCTRL) about it (K_T), the pump's Icp at the logic's
   code for that band (the RTL's ICP_TABLE, ICP_BAND0 on band 0), also set on the loop deck's
   code pins, the loop node's capacitance C; beta = N K_T Icp / C, and the model's settling
   time constant tau = -1 / ln|1 - beta| reference cycles (the envelope |1 - beta|^k).
   The window of each step is its cycle and the M = ceil(3 tau) cycles after it
   (ibrim.measure.step_window).
2. The transistor loop: benches/loop.sp (ibrim_core, every block as transistors, its sources,
   loads, options and time step, and its start: the pump settled with PEN high from the
   operating point, as the logic's PUMP_PREP leaves it, and EN as the logic's ring_en flop puts
   it, a clock-to-Q after REF's edge at T_ISSUE, passed by the select counter's enable retimer in
   REF's low half, so that the parked ring starts from the next REF edge, the launch at T_FIRST:
   benches/loop.sp), with the band and
   pump code of step 1, VCTRL preset at the ring's lock VCTRL plus the loop's own offset by
   corner (LOOP_OFFSET_V, below), and REF in place of the deck's pulse: 100 MHz edges (50 ps,
   through 50 ohm), in three runs.
   - The launch run (beside step 1's capture runs, which it does not need): REF's launch edge
     alone (the parked ring starts from it), to 1.3 reference periods: DIV's rise in the first
     window (the ring's own edge at the mux, through its replica) less the REF-to-REFD delay on
     the launch edge places REF's first realigning edge where REFD and DIV coincide. (The
     launch's first periods are long: the window opens after
     the first FB edge, and the parked ring's nodes settle; a REF edge a period after the launch
     came ~300 ps early at tt at the lock VCTRL, beyond the early capture range.)
   - Two step runs, one for each step, side by side (two ngspice processes, one thread each):
     the launch edge, that first edge and every reference period after it. Edges 1 .. K1 - 1
     settle the loop from the preset; edges K1 on come DELTA late (the late run) or DELTA early
     (the early run), to edge K1 + M; each run ends 3 ns after that edge. Each step thus starts
     from the loop settled from its preset. The two runs take five cycles a corner more CPU
     than the one run of both steps until 20 Dec (K1 = 8, the early step after the late step's
     window and four more cycles) and about half its time.
3. Settled before each step: VCTRL sampled VSAMPLE before each REF edge (the pump idle, the ring
   at the same phase of its cycle; the step's own edge is sampled VSAMPLE before the place that
   the period gives it, not before its moved edge) at edges K1 - 5 .. K1 of each run moves by
   at most SETTLE_V (max - min of the six samples, five cycles); the bench prints both figures
   and fails, printing no step_error_pct, where one is above it.
4. The responses: the realignment errors at CLKOUT (ibrim.measure.realignment_displacements,
   as the loop bench reads them) of cycles 1 .. K1 + M of each run, and the model's errors for
   the same reference intervals from its own lock point (ibrim.model.step_response on the ring's
   measured f(VCTRL), with the realignment's terms, its measured curve (the capture runs' grid
   with this bench's own points at the steps' offsets, step_points) and its capture range
   (Realign.capture: a cycle outside it is lost, in the settling before the intervals as in
   them); its first interval is T_ref, where the transistor run's holds the launch's own
   delay). For each step, ibrim.measure.step_error_parts: each response less its
   own value in the cycle before the step, 100 x rms(e_t - e_m) / rms(e_m) over the whole
   window (the whole response) and over its cycles from k + 2 on, k the step's cycle (the
   settling, where the loop's gain sets the response), printed as step_whole_late_pct,
   step_settling_late_pct, step_whole_early_pct and step_settling_early_pct.

   step_error_pct = the largest of the four (ibrim.measure.larger_step_error)

Diagnostics (`* ` lines): the model's parameters, the VCTRL samples, each step's errors (both,
each less its cycle before) and percentage, one-pole fits e_{k+1} = a e_k + b of each response
after the step's cycle (ibrim.measure.one_pole_fit), and the CPU of the ngspice runs.

It exits non-zero, printing no step_error_pct, when a simulation fails, a cycle in a window or
before it lacks its N output periods (an edge lost outside the capture range), or the loop is
not settled before a step.
"""
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from ibrim import deck, measure, model as m, wave  # noqa: E402
import model_bench as mb  # noqa: E402

T_ISSUE = 0.5e-9      # REF's first rising edge: it clocks the logic's ring_en (benches/loop.sp)
T_FIRST = 10.5e-9     # the next REF rising edge, which launches the parked ring (benches/loop.sp)
K1 = 10               # the step's first REF edge, late or early: edges 1 .. 9 settle the loop
                      # (since 21 Dec, with the pump settled from the start, as the logic's
                      # prep leaves it, K1 = 9 read 0.69 / 0.61 mV at ss / ff over edges 4 .. 9
                      # with the loop offsets of the runs before: the start's first realignment
                      # moves VCTRL by -0.6 to -1.4 mV and the loop's slow pole took it back);
                      # before: edges 1 .. 8 settle the loop
                      # from the launch (VCTRL dips by ~0.8 mV at edge 2 and recovers at ~0.1 mV
                      # a cycle, ss; the preset is the loop's settled VCTRL). Since 20 Dec each
                      # step has its own run from the preset: with K1 = 8 the ss run read
                      # 0.52 mV over edges 3 .. 8, against SETTLE_V (development run, `signoff
                      # sim signoff/ibrim.toml agreement --corner ss`; docs/notes/ci-budget.md,
                      # attempt 3); K1 was 10, then 8 while the early step followed the late
                      # step's window in the same run
DELTA = 150e-12       # the phase step: well inside the late capture range at every corner
                      # (+189 to +288 ps, docs/notes/capture-range.md); the early step meets the
                      # loop settled from its preset, as the late step does
# the capture runs read the model's curve at the step's own offsets too (realign_keywords,
# step_points): one point a run at each of +-DELTA about the model's settled offset, plus and less
# STEP_SPREAD, so that the curve is read where the step's cycle lands in the model and, within
# the spread, in the transistor loop (which settles a few ps off the model's offset: its pump's
# zero at the loop deck's trim). The grid's 34 ps left the step's cycle on a straight line
# between two points: at tt the early step's -150 ps lay between -139.0 and -175.3 ps, where the
# next own edge's shift read -9.3 and +170.3 ps and the line gave the model 45 ps against the
# transistors' 26 ps (the note "model_agreement, fourth attempt")
STEP_SPREAD = (-12e-12, -4e-12, 4e-12, 12e-12)
SETTLE_V = 0.5e-3     # settled: VCTRL moves by at most this over the five cycles before a step
SETTLE_CYCLES = 5
VSAMPLE = 2e-9        # VCTRL is sampled this long before each REF edge
EDGE = 50e-12         # REF's 10-90 % edges and high time as in the loop bench
HIGH = 4.95e-9
# VCTRL of the loop's lock point minus the ring-alone lock point of the same band (the ring
# bench's loads against the loop's, and the realigned cycle's own periods), by corner, plus the
# move of the start's first realignment, so that the loop starts where it settles after it: the
# development runs of 21 Dec with the pump settled from the start (`signoff sim
# signoff/ibrim.toml agreement --corner tt,ss,ff` and `... loop --corner tt,ss,ff`, the drawn
# ring's extraction, trims tt -4, ss -2, ff -2) settled at 593.7, 777.25 and 587.5 mV, that is
# 6.7, 31.55 and 4.8 mV over the ring-alone lock points 587.0, 745.7 and 582.7 mV that the block
# runs find (f over 4 periods), and the start moved VCTRL by -0.6, -1.4 and -0.55 mV in its first
# cycle: 7.3, 33.0 and 5.4 mV. Until 21 Dec: 8.1, 31.3 and 3.9 mV (the loop bench's runs of 21
# Dec, trims tt -3, ss +2, ff -11, no start move added); on the schematic with its wire-load
# estimates (20 Dec, trims -5, +4, -11) 16.4, 48.0 and 9.7 mV. The corners are told by their
# supply. The bench prints where the loop settled against this table (a `* ` line), so that a
# changed circuit shows.
LOOP_OFFSET_V = {"tt": 0.0073, "ss": 0.0330, "ff": 0.0054}
NAMES = ["ref", "refd", "div", "clkout", "vctrl", "isup"]


def corner_by_supply(vdd):
    return "ss" if vdd < 1.17 else ("ff" if vdd > 1.23 else "tt")


def ref_pwl(vdd, edges):
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + EDGE + HIGH:.6e} {vdd}",
                f"{t + 2 * EDGE + HIGH:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def loop_params(band, code, v0, tstop):
    """The named parameters that the step runs give benches/loop.sp: the stop time tstop (s),
    the VCTRL preset vctrl0 (V), the band bits vb3 .. vb0 and the pump code's bits vi2 .. vi0
    (0 or 1). A band outside 0 .. 15, a code outside 0 .. 7 or a time or VCTRL that is not a
    finite number raises ValueError."""
    return {"tstop": deck.number("tstop", tstop, ".6e"), "vctrl0": deck.number("vctrl0", v0, ".6f"),
            **deck.bit_params("vb", band, 4), **deck.bit_params("vi", code, 3)}


def loop_deck(sp, band, code, v0, edges, tstop, wave_file="loop.txt"):
    """benches/loop.sp with its band, pump code, preset and stop time (loop_params, set on its
    .param lines by ibrim.deck.set_params) and its REF source replaced, its waveforms written to
    ``wave_file``. A parameter or line not found once raises BenchError."""
    body = (ROOT / "benches/loop.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".include cells/ibrim_core.sp\n", f".include {ROOT}/cells/ibrim_core.sp\n")
    try:
        rest = deck.set_params(rest, loop_params(band, code, v0, tstop))
    except ValueError as exc:
        raise mb.BenchError(f"benches/loop.sp: {exc}") from None
    rest, n = re.subn(r"^Vref ref_src 0 .*$",
                      f"Vref ref_src 0 {ref_pwl(sp.vdd, [T_ISSUE] + list(edges))}", rest, flags=re.M)
    if n != 1:
        raise mb.BenchError("benches/loop.sp: no 'Vref ref_src 0' source line")
    rest, n = re.subn(r"^\.control\n", ".control\nset num_threads=1\n", rest, flags=re.M)
    if n != 1:
        raise mb.BenchError("benches/loop.sp: no single .control line")
    rest, n = re.subn(r"^wrdata loop\.txt ", f"wrdata {wave_file} ", rest, flags=re.M)
    if n != 1:
        raise mb.BenchError("benches/loop.sp: no single 'wrdata loop.txt' line")
    return (f"* agreement bench: {title.lstrip('* ')}, REF with phase steps\n"
            f".include {sp.header}\n.include {sp.netlist}\n{rest}")


def start_loops(sp, runs):
    """Start loop decks side by side, one ngspice process (one thread) each: ``runs`` is a list
    of (name, band, code, v0, edges, tstop); each deck is NAME.sp, its log NAME.log, its
    waveforms NAME.txt. Returns the handles for finish_loops."""
    procs = []
    for name, band, code, v0, edges, tstop in runs:
        deck = sp.dir / f"{name}.sp"
        deck.write_text(loop_deck(sp, band, code, v0, edges, tstop, f"{name}.txt"))
        (sp.dir / f"{name}.txt").unlink(missing_ok=True)
        log = open(sp.dir / f"{name}.log", "w")
        procs.append((name, log, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=sp.dir,
                                                  stdout=log, stderr=subprocess.STDOUT)))
        sp.runs += 1
    return procs


def finish_loops(sp, procs):
    """Wait for the runs of start_loops and return their waveforms (ibrim.wave.read_wrdata) in
    the same order; any run that exits non-zero or logs an error raises BenchError (after all
    have ended)."""
    bad = []
    for name, log, p in procs:
        code = p.wait()
        log.close()
        text = (sp.dir / f"{name}.log").read_text(errors="replace")
        found = mb.ERRORS.search(text)
        if code != 0 or found:
            bad.append(f"ngspice {name}: " + (f"'{found.group(0).strip()}'" if found
                                              else f"exit {code}") + f" (see {name}.log)")
    if bad:
        raise mb.BenchError("; ".join(bad))
    return [wave.read_wrdata(sp.dir / f"{name}.txt", NAMES) for name, *_ in procs]


def launch_edges(w, vdd, who):
    """REF's rising edges of a loop deck's run (loop_deck) from the launch on: the first, at
    T_ISSUE, clocks the logic's ring_en and is left out. A run whose first edge is not there
    raises BenchError."""
    t = wave.crossings(*w["ref"], vdd / 2, "rise")
    if t.size < 1 or abs(t[0] - T_ISSUE) > 0.5e-9:
        raise mb.BenchError(f"{who}: no REF edge at {T_ISSUE:.2e} s (the one that clocks ring_en)")
    return t[1:]


def first_edge_at_coincidence(sp, w):
    """From the launch run (REF's launch edge only): the time at which REF's first realigning
    edge makes REFD coincide with DIV, the ring's own edge at the mux (through the replicas):
    DIV's rise in the first window, less the REF-to-REFD delay read on the launch edge."""
    t_ref = launch_edges(w, sp.vdd, "launch run")
    t_refd = wave.crossings(*w["refd"], sp.vdd / 2, "rise")
    t_div = wave.crossings(*w["div"], sp.vdd / 2, "rise")
    if t_ref.size != 1 or t_refd.size < 1:
        raise mb.BenchError(f"launch run: {t_ref.size} REF and {t_refd.size} REFD edges, "
                            "one of each expected")
    d_r = t_refd[0] - t_ref[0]
    if not 0 < d_r < 1e-9:
        raise mb.BenchError(f"launch run: REF to REFD {d_r:.3e} s")
    late = t_div[t_div > t_ref[0] + 0.5 * m.T_REF]
    if late.size != 1:
        raise mb.BenchError(f"launch run: {late.size} DIV edges in the first window, one expected")
    t1 = late[0] - d_r
    if abs(t1 - t_ref[0] - m.T_REF) > 0.1 * m.T_REF:
        raise mb.BenchError(f"launch run: the ring's first window at {t1:.4e} s is more than "
                            "0.1 reference period off")
    return t1, d_r


N_OF_BENCH = 10


def step_edges(t1, k_last, delta):
    """REF's rising edges of a step run: the launch edge T_FIRST (it starts the parked ring),
    REF's first realigning edge ``t1`` (edge 1) and one every reference period after it to edge
    ``k_last``, edges K1 on moved by ``delta`` (s: > 0 late, < 0 early). Returns k_last + 1
    times (s). Raises ValueError on a k_last that leaves no cycle after K1 or a t1 that is not
    after the launch."""
    if not (isinstance(k_last, (int, np.integer)) and k_last > K1):
        raise ValueError(f"step edges: k_last = {k_last!r}, after K1 = {K1} expected")
    if not (np.isfinite(t1) and t1 > T_FIRST and np.isfinite(delta)):
        raise ValueError(f"step edges: t1 = {t1!r} s, delta = {delta!r} s")
    return [T_FIRST] + [t1 + (k - 1) * m.T_REF + (delta if k >= K1 else 0.0)
                        for k in range(1, k_last + 1)]


def transistor_errors(t_clk, t_ref, k_last):
    """The transistor loop's realignment errors at CLKOUT (ibrim.measure.realignment_displacements,
    the latency read on the parked start) of cycles 1 .. k_last, index k - 1 for REF edge k
    (``t_ref[k]``; t_ref[0] the launch), NaN where a cycle has none; and the cycles from the
    step's cycle before (K1 - 1) on that hold no error or do not hold N output periods (a list of
    k). Returns (errors in s, lost)."""
    latency = measure.start_latency(t_clk, t_ref)
    t_edge, err, broken = measure.realignment_displacements(t_clk, t_ref, N_OF_BENCH, latency,
                                                            strict=False)
    # the transistor's errors of cycles 1 .. k_last (index k - 1 for REF edge k); every
    # cycle from the step's cycle before on must hold its N periods and its error
    e_t = np.full(k_last, np.nan)
    for k in range(1, k_last + 1):
        i = int(np.argmin(np.abs(t_edge - t_ref[k]))) if t_edge.size else -1
        if i >= 0 and abs(t_edge[i] - t_ref[k]) < 1e-12:
            e_t[k - 1] = err[i]
    lost = [k for k in range(K1 - 1, k_last + 1)
            if not np.isfinite(e_t[k - 1])
            or (broken.size and np.min(np.abs(broken - t_ref[k])) < 1e-12)]
    return e_t, lost


def cpu_children():
    """CPU (s, user plus system) of the finished child processes (the ngspice runs)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def vctrl_spread(t_v, v, t_ref, k, step=0.0):
    """VCTRL samples VSAMPLE before REF edges k - SETTLE_CYCLES .. k, and their max - min. Edge
    k is the step's, ``step`` (s) off its place in the reference's period: its sample is taken
    VSAMPLE before that place, so that every sample finds the ring at the same phase of its
    cycle (VCTRL carries the ring's gate kickback; on the drawn ring's extraction at ss a sample
    150 ps off the period read 0.26 mV off, against SETTLE_V of 0.5 mV)."""
    if k - SETTLE_CYCLES < 1:
        raise mb.BenchError(f"settle check at edge {k}: fewer than {SETTLE_CYCLES} cycles before it")
    ts = t_ref[k - SETTLE_CYCLES:k + 1] - VSAMPLE
    ts[-1] -= step
    if ts[0] < t_v[0] or ts[-1] > t_v[-1]:
        raise mb.BenchError(f"settle check at edge {k}: samples outside the record")
    vs = np.interp(ts, t_v, v)
    return vs, float(vs.max() - vs.min())


def ps(xs):
    return " ".join(f"{x * 1e12:.2f}" for x in xs)


def fit_line(who, e, lo, hi):
    """A one-pole fit of errors e[lo .. hi] (constant reference intervals there), as a `* ` line;
    a fit that finds no settling is said so (a diagnostic, no figure)."""
    seg = np.asarray(e[lo:hi + 1])
    try:
        f = measure.one_pole_fit(seg, np.full(seg.size, m.T_REF))
    except ValueError as exc:
        return f"* one-pole fit, {who}: none ({exc})"
    return (f"* one-pole fit, {who}: a = {f['a']:.4f}, tau {f['tau_cycles']:.3f} cycles, "
            f"rms residual {f['rms_s'] * 1e12:.3f} ps")


# The model's realignment keywords (rho, mu, x0 of ibrim.model.step_response), measured by the
# capture bench at this corner (benches.capture_bench.realign_runs). Until they are in, the model
# runs without them: this is the one place where they are passed.
def step_points(delta=DELTA, spread=STEP_SPREAD):
    """The offsets (s) at which this bench's capture runs read the curve beside their grid: the
    early and the late step's offsets about the model's settled offset (-delta and +delta), each
    plus every value of ``spread``, early ones first. Raises ValueError on a step that is not a
    positive number or a spread wider than half the step."""
    if not (isinstance(delta, (int, float)) and np.isfinite(delta) and delta > 0):
        raise ValueError(f"step points: step {delta!r}")
    if not all(np.isfinite(d) and abs(d) < delta / 2 for d in spread):
        raise ValueError(f"step points: spread {spread!r} for a step of {delta!r}")
    return [side * delta + d for side in (-1.0, 1.0) for d in spread]


def realign_keywords(sp, band, v_lock, k_t, code):
    """The model's realignment terms (rho, mu, x0, the curve, the capture range) and the PFD and
    pump's delivered charge at this band and pump code, from the model bench's capture runs
    (benches/capture_bench.py, realign_runs, through model_bench._realign) at the VCTRL where
    ring and counter run at the lock period (from v_lock with the period gain k_t), with this
    bench's own points at the steps' offsets (step_points) beside the grid."""
    return mb._realign(sp, band, v_lock, k_t, code, N_OF_BENCH, points=step_points())


def main():
    n = int(float(mb.env("SIGNOFF_RATIO", "10")))
    if n != N_OF_BENCH:
        raise mb.BenchError(f"SIGNOFF_RATIO = {n}: this bench runs the loop at N = {N_OF_BENCH}")
    rtl = m.read_rtl_constants(ROOT / "rtl" / "ibrim_ctrl.sv")
    sp = mb.Spice()
    corner = corner_by_supply(sp.vdd)

    # 1. the model's parameters
    band, f06, _ = mb.band_search(sp, n)
    code = m.icp_code(rtl, n, band)       # the logic's pump code on this band
    v_lock, k_t, pts = mb.lock_point(sp, band, n, f06[band])
    i_up, i_dn = mb.pump_current(sp, code, v_lock)
    icp = (i_up + i_dn) / 2
    c = mb.loop_cap(sp, band, code, v_lock)
    # 2, first part: the launch run needs only the band, the code and the preset, so it runs
    # beside the capture runs (which give the model's pole, and so the step runs' length)
    v0 = v_lock + LOOP_OFFSET_V[corner]
    launch = start_loops(sp, [("launch", band, code, v0, [T_FIRST], T_FIRST + 1.3 * m.T_REF)])
    try:
        ra = realign_keywords(sp, band, v_lock, k_t, code)
    except BaseException:
        for _, log, p in launch:
            p.wait()
            log.close()
        raise
    (w_launch,) = finish_loops(sp, launch)
    realign = ra.keywords()
    # the model's loop gain from what the blocks deliver where the loop settles: the PFD and
    # pump's charge per unit of offset (the capture runs) and the ring's period gain with its
    # loads at the capture runs' VCTRL (model_bench.loop_ring)
    if not (np.isfinite(ra.q_slope) and ra.q_slope > 0):
        raise mb.BenchError("capture runs: no delivered charge (the PFD and pump were not in the "
                            "runs)")
    q_eff = ra.q_slope
    lam, ring, k_loop = mb.loop_ring(sp, band, n, pts, ra)
    beta = m.loop_beta(n, k_loop, q_eff, c)
    if not 0 < beta < 2 or beta == 1:
        raise mb.BenchError(f"beta = {beta:.4f}: the model has no settling time constant")
    # the model's settling time constant: its slowest pole with the realignment terms
    pole = float(np.max(np.abs(m.loop_poles(beta, ra.rho, ra.mu))))
    if not 0 < pole < 1:
        raise mb.BenchError(f"the model's slowest pole {pole:.4f} is outside (0, 1): no settling "
                            "time constant")
    tau_m = -1 / np.log(pole)
    _, k_last = measure.step_window(K1, tau_m)
    w = k_last - K1                      # M = ceil(3 tau_m)
    cpu_blocks = cpu_children()

    # 2. the transistor loop: after the launch, two runs side by side, each with REF's first
    # realigning edge at coincidence and its step from edge K1 on
    t1, d_r = first_edge_at_coincidence(sp, w_launch)
    steps = {"late": DELTA, "early": -DELTA}
    edges = {name: step_edges(t1, k_last, d) for name, d in steps.items()}
    tstop = {name: e[k_last] + 3e-9 for name, e in edges.items()}
    waves = dict(zip(steps, finish_loops(sp, start_loops(
        sp, [(f"loop_{name}", band, code, v0, edges[name], tstop[name]) for name in steps]))))
    cpu_step = cpu_children() - cpu_blocks

    print(f"* agreement bench: corner {mb.env('SIGNOFF_CORNER', '?')} ({corner} by its supply), "
          f"{sp.vdd} V, {mb.env('SIGNOFF_TEMP', '?')} C, N = {n}")
    print(f"* model parameters (schematic block runs): band {band}, lock VCTRL {v_lock:.4f} V, "
          f"K_T {k_t * 1e9:.4f} ns/V (ring alone), Icp {icp * 1e6:.2f} uA (code {code}, DC), "
          f"C {c * 1e12:.4f} pF; the loop's pump gain, the charge PFD and pump deliver per unit "
          f"of offset, {q_eff * 1e6:.2f} uA ({q_eff / icp:.3f} x Icp), the loop's ring with the "
          f"loads' factor 1 + {lam:.5f}, K_T {k_loop * 1e9:.4f} ns/V at {ra.vctrl:.4f} V; "
          f"beta {beta:.4f}, tau {tau_m:.3f} cycles, window M = ceil(3 tau) = {w} cycles; "
          f"realignment keywords rho {ra.rho:.4f}, mu {ra.mu:.4f}, x0 {ra.x0 * 1e12:.2f} ps "
          f"(capture runs), slowest pole {pole:.4f}; the model's capture range "
          + " to ".join(f"{x * 1e12:.1f}" for x in ra.capture()) + " ps")
    print(f"* {mb.curve_line(ra)}")
    print(f"* transistor loop (benches/loop.sp, schematic): preset {v0:.4f} V; REF's first "
          f"realigning edge at {t1 * 1e9:.4f} ns (DIV and REFD at coincidence in the launch run, "
          f"REF to REFD {d_r * 1e12:.1f} ps); in each of two runs side by side, edges {K1} .. "
          f"{k_last} come {DELTA * 1e12:.0f} ps late (loop_late) or early (loop_early)")
    dvs, pcts, lost_all = {}, {}, []
    for name, wv in waves.items():
        t_ref = launch_edges(wv, sp.vdd, f"loop_{name}")
        t_clk = wave.crossings(*wv["clkout"], sp.vdd / 2, "rise")
        if t_ref.size != k_last + 1:
            raise mb.BenchError(f"loop_{name}: {t_ref.size} REF edges, {k_last + 1} placed")
        e_t, lost = transistor_errors(t_clk, t_ref, k_last)
        lost_all += [f"{name} {k}" for k in lost]
        r = np.diff(t_ref)               # r[k - 1]: the interval that ends with REF edge k
        # 3. the model's response to the same reference intervals, from its lock point
        r_m = np.concatenate(([m.T_REF], r[1:]))
        e_m = m.step_response(ring, ra.vctrl, n, q_eff, r_m, c, capture=ra.capture(),
                              **realign)
        # 4. settled before the step
        t_v, v_v = wv["vctrl"]
        _, dvs[name] = vctrl_spread(t_v, v_v, t_ref, K1, steps[name])
        vs_all = np.interp(t_ref[1:] - VSAMPLE, t_v, v_v)
        print(f"* {name} run: VCTRL {VSAMPLE * 1e9:.0f} ns before REF edges 1 .. {k_last} (mV): "
              + " ".join(f"{x * 1e3:.2f}" for x in vs_all))
        print(f"* {name} run: realignment errors, REF edges 1 .. {k_last} (ps): transistor "
              f"{ps(e_t)}")
        print(f"* {name} run: realignment errors, REF edges 1 .. {k_last} (ps): model {ps(e_m)}")
        v_set = float(np.interp(t_ref[K1] - VSAMPLE, t_v, v_v))
        print(f"* {name} run: the loop's VCTRL before the step: {v_set:.5f} V, the ring-alone "
              f"lock point + {(v_set - v_lock) * 1e3:.2f} mV (LOOP_OFFSET_V here: "
              f"{LOOP_OFFSET_V[corner] * 1e3:.1f} mV)")
        lo, hi = K1 - 2, k_last - 1      # array indices: the cycle before .. the window's end
        seg_t, seg_m = e_t[lo:hi + 1], e_m[lo:hi + 1]
        if np.all(np.isfinite(seg_t)):
            pcts[name] = measure.step_error_parts(seg_t, seg_m, 1, tau_m)
            print(f"* {name} step (REF edges {K1} on), errors less the cycle before (edge "
                  f"{K1 - 1}), edges {K1} .. {k_last} (ps): transistor {ps(seg_t[1:] - seg_t[0])}")
            print(f"* {name} step, model {ps(seg_m[1:] - seg_m[0])}")
            print(fit_line(f"{name} step, transistor, edges {K1 + 1} .. {k_last}", e_t, K1,
                           k_last - 1))
            print(fit_line(f"{name} step, model, edges {K1 + 1} .. {k_last}", e_m, K1,
                           k_last - 1))
            print(f"* {name} step: step error, whole response {pcts[name]['whole']:.3f} %, "
                  f"settling (edges {K1 + 2} .. {k_last}) {pcts[name]['settling']:.3f} %")
    print(f"settle_vctrl_late_mv = {dvs['late'] * 1e3:.4f}")
    print(f"settle_vctrl_early_mv = {dvs['early'] * 1e3:.4f}")
    print(f"* ngspice CPU (user + system, s): block and capture runs with the launch beside them "
          f"{cpu_blocks:.1f}, "
          f"step runs {cpu_step:.1f} (two side by side, "
          + " and ".join(f"{t * 1e9:.1f}" for t in tstop.values()) + f" ns), total "
          f"{cpu_children():.1f}; {sp.runs} runs")
    if lost_all:
        raise mb.BenchError(f"the cycles of REF edges {lost_all} hold no realignment error "
                            "(not N output periods: an edge lost outside the capture range)")
    unsettled = [f"{name} step {dv * 1e3:.3f} mV" for name, dv in dvs.items()
                 if not dv <= SETTLE_V]
    if unsettled:
        raise mb.BenchError(f"the loop is not settled before the {', '.join(unsettled)} "
                            f"(VCTRL over the {SETTLE_CYCLES} cycles before it; at most "
                            f"{SETTLE_V * 1e3:.1f} mV)")
    print(f"beta_model = {beta:.4f}")
    print(f"tau_model_cycles = {tau_m:.4f}")
    parts = [pcts[name][part] for name in ("late", "early") for part in ("whole", "settling")]
    for name in ("late", "early"):
        for part in ("whole", "settling"):
            print(f"step_{part}_{name}_pct = {pcts[name][part]:.3f}")
    print(f"step_error_pct = {measure.larger_step_error(*parts):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, ValueError, OSError) as exc:
        print(f"agreement bench: {exc}", file=sys.stderr)
        sys.exit(1)
