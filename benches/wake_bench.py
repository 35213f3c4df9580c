#!/usr/bin/env python3
"""The wake against the transistors: the model's relock after standby checked once on the loop.

Run from the project's root as `python3 benches/wake_bench.py` (the command bench `wake`, every
cell; `make wake CORNER=C`; no row reads it and CI does not run it). It reads SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD as the model bench does, at N = 10 and a standby of
SIGNOFF_STANDBY seconds (100e-6 when unset).

What it simulates (schematic, one ngspice thread a run):
  1. The model bench's block and capture runs at this corner (benches/model_bench.py: band search,
     lock VCTRL and K_T, Icp, C, the standby leakage and CP's standby level and capacitance, the
     realignment's terms), and the model's wake from them (ibrim.model.relock_wake): VCTRL
     isolated at the lock VCTRL plus the droop, CP at its standby operating point, the parked
     start, the capture range.
  2. The loop bench's deck (benches/loop.sp, all transistors, N = 10, its trim and pump presets)
     in the band of step 1, started parked with VCTRL at the droop's level and CP at its standby
     level (ISO low from the start, so the two share their charge as ISO's release does), then
     the logic's PUMP_PREP as its flops step it: PEN rising at the first REF edge plus a flop's
     clock-to-Q (half a cycle after ISO's release, where the logic has a whole cycle), EN (the
     logic's ring_en) a clock-to-Q after the REF edge PREP_CYC cycles later, which the select
     counter's enable retimer passes in REF's low half, so that the parked ring starts from the
     REF edge after it (the launch, as in benches/loop.sp); WAKE_CYCLES reference cycles from
     the launch.
Per reference cycle it prints the realignment error at CLKOUT (the block list's definition) and
the ring's frequency error (N times the mean free period against the reference period), the
model's for the same cycles beside them, and for each the first cycle from which every later one
is within 30 ps and 1 % (relock within the run), counted from the launch and from the wake (the
prep's PREP_CYC + 1 = 25 cycles and the retimer's one cycle before the launch added). It exits
non-zero when a run fails or an
edge is missing; it prints no row figure.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import model_bench as mb  # noqa: E402
import agreement_bench as ab  # noqa: E402
from ibrim import measure, wave  # noqa: E402
from ibrim import model as m  # noqa: E402

N = 10
WAKE_CYCLES = 30
T_FIRST = ab.T_FIRST


PREP_CYC = int(m.read_rtl_constants(ROOT / "rtl" / "ibrim_ctrl.sv")["PREP_CYC"])


def wake_deck(sp, band, code, v_iso, v_cp, edges, tstop, prep=PREP_CYC):
    """The loop deck (agreement_bench.loop_deck) with VCTRL and CP started apart (VCTRL at the
    droop's level, CP at its standby level) and the logic's prep: PEN rises at REF edge 0 plus
    the kit flop's clock-to-Q (tcq_r, benches/loop.sp: 0.287 / 0.429 / 0.195 ns at tt / ss / ff,
    its Liberty), EN (ring_en) at REF edge ``prep`` plus the same clock-to-Q, through the loop
    deck's 50 ohm; the enable retimer passes it in that cycle's low half, and the parked ring
    starts from REF edge ``prep`` + 1 (the launch; benches/loop.sp). ``edges`` are every REF
    rising edge (ramp starts) from edge 0. A line not found once raises BenchError."""
    if len(edges) <= prep + 1:
        raise mb.BenchError(f"wake deck: {len(edges)} REF edges, the prep needs more than "
                            f"{prep + 1}")
    deck = ab.loop_deck(sp, band, code, v_iso, edges, tstop)
    deck, n = re.subn(r"^\.ic .*$", f".ic v(xcore.vctrl)={v_iso:.6f} v(xcore.cp)={v_cp:.6f}",
                      deck, flags=re.M)
    if n != 1:
        raise mb.BenchError("benches/loop.sp: no single .ic line")
    t_pen = edges[0]
    t_en = edges[prep]
    for pat, line in ((r"^VPEN pen 0 .*$",
                       f"VPEN pen 0 pulse(0 {{vdd}} {{{t_pen:.6e} + tcq_r}} 50p 50p 1 2)"),
                      (r"^VEN en_src 0 .*$",
                       f"VEN en_src 0 pulse(0 {{vdd}} {{{t_en:.6e} + tcq_r}} 50p 50p 1 2)")):
        deck, n = re.subn(pat, line, deck, flags=re.M)
        if n != 1:
            raise mb.BenchError(f"benches/loop.sp: no single '{pat[1:9]}' source line")
    return deck.replace("* agreement bench:", "* wake bench:", 1)


def transistor_wake(sp, band, code, v_iso, v_cp, title=None):
    """The loop deck started parked from this wake (wake_deck: VCTRL at ``v_iso``, CP at
    ``v_cp``), WAKE_CYCLES reference cycles, and its errors at CLKOUT: returns (t_e, e_t, fe_t,
    broken, latency), the replaced edges' REF times, their realignment errors, each cycle's
    frequency error (N times the mean free period against T_ref, NaN where the cycle lacks its
    N - 1 free periods), the broken cycles' REF times and the REF-to-CLKOUT latency. ``title``
    replaces the deck's first words. A failed run or a missing REF edge raises BenchError."""
    edges = T_FIRST + m.T_REF * np.arange(PREP_CYC + 1 + WAKE_CYCLES + 1)
    tstop = edges[-1] + 0.6 * m.T_REF
    deck = wake_deck(sp, band, code, v_iso, v_cp, edges, tstop)
    if title:
        deck = deck.replace("* wake bench:", title, 1)
    log = sp.ngspice("wake", deck)
    bad = mb.ERRORS.search(log)
    if bad:
        raise mb.BenchError(f"ngspice wake: '{bad.group(0).strip()}' (see wake.log)")
    w = wave.read_wrdata(sp.dir / "loop.txt", ab.NAMES)
    h = sp.vdd / 2
    t_ref = ab.launch_edges(w, sp.vdd, "wake")   # from edge 0 (PEN's); the deck's T_ISSUE edge left out
    t_clk = wave.crossings(*w["clkout"], h, "rise")
    if t_ref.size != edges.size:
        raise mb.BenchError(f"wake: {t_ref.size} REF edges, {edges.size} expected")
    t_ref = t_ref[PREP_CYC + 1:]         # from the launch: the ring is parked through the prep
    lat = measure.start_latency(t_clk, t_ref)
    t_e, e_t, broken = measure.realignment_displacements(t_clk, t_ref, N, lat, strict=False)
    fe_t = []
    for t in t_e:
        j = np.argmin(np.abs(t_clk - (t + lat)))
        free = np.diff(t_clk[j - N:j]) if j >= N else np.array([])
        fe_t.append(abs(N * free.mean() - m.T_REF) / m.T_REF if free.size == N - 1 else np.nan)
    return t_e, e_t, np.array(fe_t), broken, lat


def by_ref_edge(t_ref, t_e, e, fe):
    """Errors and frequency errors by cycle k = 1 .. len(t_ref) - 1, cycle k the one whose
    replaced edge belongs to REF edge k (``t_ref`` the placed REF edges, edge 0 the launch):
    a cycle that ``t_e`` (the replaced edges' REF times) does not hold is nan. A replaced edge
    more than a tenth of a period from every REF edge raises BenchError."""
    n = len(t_ref) - 1
    e_k, fe_k = np.full(n, np.nan), np.full(n, np.nan)
    for t, x, f in zip(t_e, e, fe):
        k = int(np.argmin(np.abs(t_ref - t)))
        if abs(t_ref[k] - t) > 0.1 * m.T_REF or k == 0:
            raise mb.BenchError(f"wake: a replaced edge at {t:.4e} s belongs to no REF edge")
        e_k[k - 1], fe_k[k - 1] = x, f
    return e_k, fe_k


def relock_cycle(e, fe, phase_tol=m.RELOCK_PHASE, freq_tol=m.RELOCK_FREQ):
    """The first index from which every later cycle is within both tolerances; None if the
    last one is not."""
    ok = (np.abs(e) <= phase_tol) & (fe <= freq_tol)
    bad = np.nonzero(~ok)[0]
    if bad.size == 0:
        return 0
    return None if bad[-1] == len(e) - 1 else int(bad[-1] + 1)


def main():
    standby = float(mb.env("SIGNOFF_STANDBY", "100e-6"))
    rtl = m.read_rtl_constants(ROOT / "rtl" / "ibrim_ctrl.sv")
    sp = mb.Spice()
    band, f06, _ = mb.band_search(sp, N)
    code = m.icp_code(rtl, N, band)       # the logic's pump code on this band
    v_lock, k_t, pts = mb.lock_point(sp, band, N, f06[band])
    i_up, i_dn = mb.pump_current(sp, code, v_lock)
    icp = (i_up + i_dn) / 2
    c = mb.loop_cap(sp, band, code, v_lock)
    i_leak, v_cp = mb.standby_leak(sp, band, code, v_lock)
    c_cp = mb.cp_cap(sp, band, code, v_lock, v_cp)
    # the model bench's model (benches/model_bench.py): the pump gain from the charge that PFD
    # and pump deliver, the loop ring and its lock VCTRL where ring and counter run at 1.0 GHz
    ra = mb._realign(sp, band, v_lock, k_t, code, N)
    if not (np.isfinite(ra.q_slope) and ra.q_slope > 0):
        raise mb.BenchError("capture runs: no delivered charge")
    q_eff = ra.q_slope
    _, ring, _ = mb.loop_ring(sp, band, N, pts, ra)
    rate = i_leak / c
    # standby's entry step on the isolated capacitor at the VCTRL where the wake starts (the
    # model bench's entry_step: PEN's fall and ISO's rise at one REF edge, the pump on and idle)
    step, _, _ = mb.entry_step(sp, band, code, ra.vctrl, mb.env("SIGNOFF_CORNER"))
    print(f"entry_step_mv = {1e3 * step:.4f}")
    wake = m.relock_wake(ring, ra.vctrl, N, q_eff, c, rate=rate, standby=standby, c_cp=c_cp,
                         v_cp=v_cp, entry_step=step, startup_excess=ra.startup_excess(N), capture=ra.capture(),
                         cycles=WAKE_CYCLES + 1, at=0.0, **ra.keywords())
    e_m = wake["run"]["e"][:WAKE_CYCLES]
    g_m = wake["run"]["g"][:WAKE_CYCLES]
    fe_m = np.abs(g_m / (m.T_REF - g_m))

    t_e, e_t, fe_t, broken, lat = transistor_wake(sp, band, code, wake["v_iso"], v_cp)
    # the transistors' cycles by REF edge (cycle k is the replaced edge at REF edge k, edge 0
    # the launch): a cycle without its N periods is a gap (nan), so that both columns stay
    # cycle by cycle where cycles are lost
    e_t, fe_t = by_ref_edge(T_FIRST + m.T_REF * np.arange(PREP_CYC + 1,
                                                           PREP_CYC + 1 + WAKE_CYCLES + 1),
                            t_e, e_t, fe_t)
    k_t_relock = relock_cycle(np.nan_to_num(e_t, nan=1.0), np.nan_to_num(fe_t, nan=1.0))
    k_m_relock = relock_cycle(e_m, fe_m)

    prep = m.launch_cycles(rtl)           # the prep and the enable retimer's cycle: to the launch

    def when(k):
        return ("not within the run" if k is None else f"{k * m.T_REF * 1e6:.2f} us from the "
                f"launch, {(k + prep) * m.T_REF * 1e6:.2f} us from the wake")
    print(f"* wake bench: corner {mb.env('SIGNOFF_CORNER', '?')}, {sp.vdd} V, "
          f"{mb.env('SIGNOFF_TEMP', '?')} C, N = {N}, standby {standby:g} s; band {band}, lock "
          f"VCTRL {v_lock:.4f} V (ring alone; the loop's {ra.vctrl:.4f} V), K_T "
          f"{k_t * 1e9:.4f} ns/V, Icp {icp * 1e6:.2f} uA (the model's pump gain, the delivered "
          f"charge, {q_eff * 1e6:.2f} uA), C {c * 1e12:.4f} pF (schematic block runs)")
    print(f"* standby: droop rate {rate:.4g} V/s, VCTRL isolated at {wake['v_iso']:.4f} V; CP at "
          f"{v_cp:.4f} V ({c_cp * 1e15:.1f} fF); the model's VCTRL at wake {wake['v_wake']:.4f} V")
    print(f"* realignment terms (capture runs): rho {ra.rho:.4f}, mu {ra.mu:.4f}, x0 "
          f"{ra.x0 * 1e12:.2f} ps, capture {ra.capture_early * 1e12:.1f} to "
          f"{ra.capture_late * 1e12:.1f} ps")
    print(f"* transistor loop: REF-to-CLKOUT latency at the start {lat * 1e12:.1f} ps; cycles "
          "without N periods (REF edges, ns): "
          + (" ".join(f"{t * 1e9:.3f}" for t in broken) or "none"))
    print("* cycle  transistor e_ps  freq_err_pct   model e_ps  freq_err_pct")
    for k in range(min(len(e_t), len(e_m))):
        print(f"* {k + 1:3d}  {e_t[k] * 1e12:10.2f}  {fe_t[k] * 100:10.4f}   "
              if np.isfinite(e_t[k]) else f"* {k + 1:3d}  {'(no N periods)':>22s}   ", end="")
        print(f"{e_m[k] * 1e12:10.2f}  {fe_m[k] * 100:10.4f}")
    print(f"* relock (every later cycle within 30 ps and 1 %): transistors {when(k_t_relock)}, "
          f"model {when(k_m_relock)} (the launch is the REF edge that starts the ring, {prep} "
          f"cycles after ISO's release: the logic's PUMP_PREP)")
    lost_t = int(np.count_nonzero(~np.isfinite(e_t)))
    lost_m = int(wake["lost"])
    print(f"* cycles lost (no N periods, or outside the capture range): transistors {lost_t}, "
          f"model {lost_m}")
    print(f"wake_relock_transistor_us = "
          f"{'nan' if k_t_relock is None else f'{(k_t_relock + prep) * m.T_REF * 1e6:.3f}'}")
    print(f"wake_relock_model_us = "
          f"{'nan' if k_m_relock is None else f'{(k_m_relock + prep) * m.T_REF * 1e6:.3f}'}")
    print(f"* ngspice runs: {sp.runs}")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, ValueError, OSError) as exc:
        print(f"wake bench: {exc}", file=sys.stderr)
        sys.exit(1)
