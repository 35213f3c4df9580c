#!/usr/bin/env python3
"""The agreement bench: the model against the transistor loop on the response to one phase step.

Run from the project's root as `python3 benches/agreement_bench.py` (signoff runs it once for
each corner, at N = 10). It reads SIGNOFF_HEADER, SIGNOFF_NETLIST (every cell), SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_RATIO (10 when unset), and prints `name = number` lines.

1. The model's parameters at this corner, by the model bench's own block runs
   (benches/model_bench.py, steps 1 to 4): the band that the logic's search finds at ibrim_lpf's
   preset, the ring's lock VCTRL and f(VCTRL) about it (K_T), the pump's Icp at the code of
   the RTL's ICP_TABLE, the loop node's capacitance C; beta = N K_T Icp / C.
2. The transistor loop: benches/loop.sp (ibrim_core, every block as transistors, its sources,
   loads, options and time step), with the band of step 1, VCTRL preset at the ring's lock
   VCTRL plus the loop's own offset by corner (LOOP_OFFSET_V, below), and REF in place of the
   deck's pulse: 100 MHz edges (50 ps, through 50 ohm), in two runs.
   - The launch run: REF's launch edge alone (the parked ring starts from it), to 1.3 reference
     periods: DIV's rise in the first window (the ring's own edge at the mux, through its
     replica) less the REF-to-REFD delay on the launch edge places REF's first realigning edge
     where REFD and DIV coincide. (The launch's first periods are long: the window opens after
     the first FB edge, and the parked ring's nodes settle; a REF edge a period after the launch
     came ~300 ps early at tt at the lock VCTRL, beyond the early capture range.)
   - The step run: the launch edge, that first edge, and every reference period after it, of
     which edge K_STEP and every later one come DELTA late: a phase step of the reference. The
     run ends 3 ns after edge K_LAST (about a quarter of the loop bench's 40 cycles).
3. The responses: the realignment errors at CLKOUT (ibrim.measure.realignment_displacements,
   as the loop bench reads them) of cycles K_STEP - 1 .. K_LAST, and the model's errors for
   the same reference intervals from its own lock point (ibrim.model.step_response on the
   ring's measured f(VCTRL)). The settling after the step's own cycle (REF edges K_STEP + 1 ..
   K_LAST) of each is fitted by the one-pole recursion e_{k+1} = a e_k + b
   (ibrim.measure.one_pole_fit); its settling time constant is tau = -1 / ln|a| reference cycles
   (a < 0: a response that rings, the model's form for beta > 1).

   step_error_pct = 100 |tau_model - tau_transistor| / tau_transistor

Diagnostics: beta_model, tau of each, the fits' a and residuals, the step's echo, and the
errors of both sequences. The preset offset puts the transistor loop near
its lock point before the step; the fit takes any residual of the start with it (a one-pole
loop's response after the step is one exponential whatever its state at the step).

It exits non-zero, printing no figure, when a simulation fails, a cycle of the fit lacks its N
output periods (an edge lost outside the capture range), or a fit finds no settling.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from ibrim import measure, model as m, wave  # noqa: E402
import model_bench as mb  # noqa: E402

T_FIRST = 5.5e-9      # first REF edge (launches the parked ring), as in benches/loop.sp
K_STEP = 2            # the first REF edge that comes late
K_LAST = 9            # the last REF edge whose cycle is measured
DELTA = 150e-12       # the phase step: well inside the late capture range at every corner
                      # (+189 to +288 ps, docs/notes/capture-range.md), and its echo in the
                      # next cycle (-beta x 150 ps, -20 to -30 ps) inside the early one
EDGE = 50e-12         # REF's 10-90 % edges and high time as in the loop bench
HIGH = 4.95e-9
# VCTRL of the loop's lock point minus the ring-alone lock point of the same band (the ring
# bench's loads against the loop's, and the realigned cycle's own periods): the CI loop runs of
# cec6de9 ended 16 / 38 / 10 mV above the model bench's ring-alone lock points (tt / ss / ff);
# with the ring of 19 Dec these offsets start the step run 4.1 / -14.5 / +6.9 ps from lock
# (agreement bench development runs). The corners are told by their supply.
LOOP_OFFSET_V = {"tt": 0.016, "ss": 0.038, "ff": 0.010}
NAMES = ["ref", "refd", "div", "clkout", "vctrl", "isup"]


def corner_by_supply(vdd):
    return "ss" if vdd < 1.17 else ("ff" if vdd > 1.23 else "tt")


def ref_pwl(vdd, edges):
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + EDGE + HIGH:.6e} {vdd}",
                f"{t + 2 * EDGE + HIGH:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def loop_deck(sp, band, v0, edges, tstop):
    """benches/loop.sp with its band, preset, stop time and REF source replaced."""
    body = (ROOT / "benches/loop.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".include cells/ibrim_core.sp\n", f".include {ROOT}/cells/ibrim_core.sp\n")
    bits = {f"vb{k}": (band >> k) & 1 for k in range(4)}
    values = {"tstop": f"{tstop:.6e}", "vctrl0": f"{v0:.6f}", **bits}
    for name, value in values.items():
        rest, n = re.subn(rf"(\.param[^\n]*\b{name}=)(\{{[^}}]*\}}|\S+)", rf"\g<1>{value}", rest)
        if n != 1:
            raise mb.BenchError(f"benches/loop.sp: parameter {name} is not on a .param line")
    rest, n = re.subn(r"^Vref ref_src 0 .*$", f"Vref ref_src 0 {ref_pwl(sp.vdd, edges)}", rest,
                      flags=re.M)
    if n != 1:
        raise mb.BenchError("benches/loop.sp: no 'Vref ref_src 0' source line")
    return (f"* agreement bench: {title.lstrip('* ')}, REF with a phase step\n"
            f".include {sp.header}\n.include {sp.netlist}\n{rest}")


def run_loop(sp, name, band, v0, edges, tstop):
    """Run the loop deck as NAME.sp; return its waveforms (ibrim.wave.read_wrdata)."""
    log = sp.ngspice(name, loop_deck(sp, band, v0, edges, tstop))
    bad = mb.ERRORS.search(log)
    if bad:
        raise mb.BenchError(f"ngspice {name}: '{bad.group(0).strip()}' (see {name}.log)")
    w = wave.read_wrdata(sp.dir / "loop.txt", NAMES)
    (sp.dir / "loop.txt").rename(sp.dir / f"{name}.txt")
    return w


def first_edge_at_coincidence(sp, w):
    """From the launch run (REF's launch edge only): the time at which REF's first realigning
    edge makes REFD coincide with DIV, the ring's own edge at the mux (through the replicas):
    DIV's rise in the first window, less the REF-to-REFD delay read on the launch edge."""
    t_ref = wave.crossings(*w["ref"], sp.vdd / 2, "rise")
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


def main():
    n = int(float(mb.env("SIGNOFF_RATIO", "10")))
    if n != N_OF_BENCH:
        raise mb.BenchError(f"SIGNOFF_RATIO = {n}: this bench runs the loop at N = {N_OF_BENCH}")
    rtl = m.read_rtl_constants(ROOT / "rtl" / "ibrim_ctrl.sv")
    code = rtl["ICP_TABLE"][n]
    sp = mb.Spice()
    corner = corner_by_supply(sp.vdd)

    # 1. the model's parameters
    band, f06, _ = mb.band_search(sp, n)
    v_lock, k_t, pts = mb.lock_point(sp, band, n, f06[band])
    i_up, i_dn = mb.pump_current(sp, code, v_lock)
    icp = (i_up + i_dn) / 2
    c = mb.loop_cap(sp, band, code, v_lock)
    beta = m.loop_beta(n, k_t, icp, c)

    # 2. the transistor loop: the launch alone, then the run with REF's first realigning edge
    # at coincidence and the phase step from edge K_STEP on
    v0 = v_lock + LOOP_OFFSET_V[corner]
    t1, d_r = first_edge_at_coincidence(
        sp, run_loop(sp, "launch", band, v0, [T_FIRST], T_FIRST + 1.3 * m.T_REF))
    edges = [T_FIRST] + [t1 + (k - 1) * m.T_REF + (DELTA if k >= K_STEP else 0.0)
                         for k in range(1, K_LAST + 1)]
    tstop = edges[K_LAST] + 3e-9
    w = run_loop(sp, "loop_step", band, v0, edges, tstop)
    t_ref = wave.crossings(*w["ref"], sp.vdd / 2, "rise")
    t_clk = wave.crossings(*w["clkout"], sp.vdd / 2, "rise")
    latency = measure.start_latency(t_clk, t_ref)
    t_edge, err, broken = measure.realignment_displacements(t_clk, t_ref, N_OF_BENCH, latency,
                                                            strict=False)
    if t_ref.size != K_LAST + 1:
        raise mb.BenchError(f"loop_step: {t_ref.size} REF edges, {K_LAST + 1} placed")
    # the cycles read: REF edges K_STEP - 1 .. K_LAST; the fits take K_STEP + 1 .. K_LAST (the
    # settling after the step's own cycle)
    want = t_ref[K_STEP - 1:]
    if broken.size and any(np.min(np.abs(broken - t)) < 1e-12 for t in want):
        raise mb.BenchError("loop_step: a cycle from the step on does not hold N output periods")
    idx = [int(np.argmin(np.abs(t_edge - t))) for t in want]
    if any(abs(t_edge[i] - t) > 1e-12 for i, t in zip(idx, want)):
        raise mb.BenchError("loop_step: a cycle from the step on has no realignment error")
    e_t = err[idx]
    r = np.diff(t_ref)[K_STEP - 2:]          # intervals ending with REF edges K_STEP - 1 ..

    # 3. the model's response to the same reference intervals, from its lock point
    ring = m.MeasuredRing(list(pts), list(pts.values()))
    # (its first interval is T_ref: the model starts at lock, where the transistor run's first
    # interval holds the launch's own delay)
    r_m = np.concatenate(([m.T_REF], r[1:]))
    e_m = m.step_response(ring, v_lock, n, icp, r_m, c)

    print(f"* agreement bench: corner {mb.env('SIGNOFF_CORNER', '?')} ({corner} by its supply), "
          f"{sp.vdd} V, {mb.env('SIGNOFF_TEMP', '?')} C, N = {n}")
    print(f"* model parameters (schematic block runs): band {band}, lock VCTRL {v_lock:.4f} V, "
          f"K_T {k_t * 1e9:.4f} ns/V, Icp {icp * 1e6:.2f} uA (code {code}), C {c * 1e12:.4f} pF")
    print(f"* transistor loop (benches/loop.sp, schematic): preset {v0:.4f} V; REF's first "
          f"realigning edge at {t1 * 1e9:.4f} ns (DIV and REFD at coincidence in the launch run, "
          f"REF to REFD {d_r * 1e12:.1f} ps), edges {K_STEP} .. {K_LAST} come "
          f"{DELTA * 1e12:.0f} ps late")
    print("* realignment errors, REF edges %d .. %d (ps): transistor %s; model %s" % (
        K_STEP - 1, K_LAST, " ".join(f"{x * 1e12:.2f}" for x in e_t),
        " ".join(f"{x * 1e12:.2f}" for x in e_m)))
    tail = np.full(K_LAST - K_STEP, m.T_REF)  # the intervals after the step's cycle
    fit_t = measure.one_pole_fit(e_t[2:], tail)
    fit_m = measure.one_pole_fit(e_m[2:], tail)
    pct = measure.step_error_pct(fit_m["tau_cycles"], fit_t["tau_cycles"])
    for who, fit in (("transistor", fit_t), ("model", fit_m)):
        print(f"* one-pole fit (REF edges {K_STEP + 1} .. {K_LAST}), {who}: a = {fit['a']:.4f} "
              f"(beta {1 - fit['a']:.4f}), settles at {fit['b_s'] / (1 - fit['a']) * 1e12:.2f} ps, "
              f"tau {fit['tau_cycles']:.3f} cycles, rms residual {fit['rms_s'] * 1e12:.3f} ps")
    # the step's echo: the change of the error from the step's cycle to the next, less the
    # interval's own change (-beta x the step's error in a one-pole loop)
    echo_t = e_t[2] - e_t[1] - (r[2] - r[1])
    echo_m = e_m[2] - e_m[1] - (r_m[2] - r_m[1])
    print(f"* the step's echo (error change after the step's cycle, less the interval's): "
          f"transistor {echo_t * 1e12:.2f} ps, model {echo_m * 1e12:.2f} ps")
    print(f"beta_model = {beta:.4f}")
    print(f"tau_model_cycles = {fit_m['tau_cycles']:.4f}")
    print(f"tau_loop_cycles = {fit_t['tau_cycles']:.4f}")
    print(f"step_error_pct = {pct:.3f}")
    print(f"* ngspice runs: {sp.runs}")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, ValueError, OSError) as exc:
        print(f"agreement bench: {exc}", file=sys.stderr)
        sys.exit(1)
