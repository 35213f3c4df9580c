#!/usr/bin/env python3
"""The capture bench: the realignment figures (capture range, realignment factor, the ring's
memory after a replaced edge) and the period gain K_T at the band and VCTRL of lock, 1.0 GHz.

Run from the project's root as `python3 benches/capture_bench.py` (the command bench `capture`,
cells ibrim_ring and ibrim_selcnt, and ibrim_lpf for the band search's VCTRL preset; `make
blocks` runs it at a corner). It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD, as the model bench does. Definitions (ibrim.realign): the offset x of a reference
edge is REFM's fall minus the OWN fall nearest it (the replicas of the mux's two paths; x > 0
when the reference comes later than the ring's own edge); its displacement e is the
realignment error at OUT (the replaced period minus the mean of the N - 1 free periods,
ibrim.measure.realignment_displacements); the memory is the deviation from the free-running
period T0 of each free period in the cycle after a replaced edge. It prints:
  capture_early_ps, capture_late_ps  the earliest and the latest offset x whose reference edge
                    still made the replaced edge (ibrim.realign.capture_limits: walking outward
                    from x0 over the points sorted by offset, a point is captured while its
                    cycle holds N periods and its output edge follows the reference edge at
                    least half as fast as the offset moves, from the last captured point)
  realign_factor    the least-squares slope of e against x over |x - x0| <= 100 ps (x0: the
                    offset of zero displacement, interpolated)
  realign_memory_ps what one cycle's offset leaves in the next: for each free period after a
                    replaced edge, its spread (largest less smallest) over the captured points
                    of |x - x0| <= 100 ps; the largest such spread (ibrim.realign.
                    realign_memory; until 20 Dec the deviation of largest magnitude)
  realign_pattern_ps the part that does not move with the offset: each free period's deviation
                    from T0 at x0 (its line over the same points), the largest in magnitude,
                    sign kept (ibrim.realign.realign_pattern)
  replica_skew_ps   the error of the replicas that set the PFD's and the sampler's zero: OWN's
                    fall less n1's in the free cycles and REFM's less n2's on the reference
                    edges that the window took (medians), the larger in magnitude, sign kept,
                    of the two dense runs (ibrim.realign.replica_skew)
  memory_slope, zero_offset_ps, t_free_ps, band, lock_vctrl_v (the ring alone's), capture_vctrl_v
                    (where ring and counter run at the lock period: the sweeps' VCTRL),
                    k_t_ns_per_v beside them
What it simulates (schematic, one ngspice thread a run):
  1. The band search and the lock point of the model bench (benches/model_bench.py, steps 1 and
     2: the ring alone, free-running): band, lock VCTRL, K_T.
  2. realign_runs (below), the cheap version that the model bench calls (two transients on a
     uniform grid of offsets, grid_plan; here without the PFD and pump, which the model bench's
     runs can add with a pump code): its figures are printed as `* ` lines beside the dense
     ones, so each run compares the two.
  3. The dense sweeps, ring with counter (N = 6), VCTRL held at the lock VCTRL, EN rising before
     REF's start edge (the parked start), at a 5 ps time step: a seek run (REF's start edge
     only: where the ring's own edge of cycle 1 reaches the mux, and its first periods), then
     two transients whose swept cycles each follow cycles near zero offset, so that each swept
     offset is taken from a settled phase: the late side d = +30 .. +390 ps in 30 ps steps,
     each followed by one cycle at +0.15 d (against the late edge's carry, so that it does not
     land early); the early side d = -20 .. -300 ps in 20 ps steps, each followed by two
     cycles at d = 0 (an early replacement moves the next own edge by up to ~500 ps at tt, the
     first cycle after it lands anywhere from +45 to -45 ps, the second near zero). REF's
     interval is N T0 + d: every realignment restarts the ring's phase. The fits
     take the cycles whose previous cycle lay at x >= -20 ps (an early replacement leaves a
     free period several ps long, which would enter the next cycle's displacement).
It writes capture_points.csv into SIGNOFF_DIR (one row a cycle: run, cycle, x, e, lag, captured,
the N - 1 free-period deviations after it; realign_runs' two runs as realign_runs_late and
realign_runs_early), prints the per-cycle table as `* ` lines, and exits
non-zero: printing no figure when a simulation fails or an edge is missing; printing band, K_T,
T0, x0 and the capture limits first when the factor or the memory cannot be read (too few
captured points within 100 ps of x0, or none reaching x0 - 50 ps or x0 + 50 ps). A failure of
realign_runs is printed as a `* ` line and does not stop the dense sweeps.
"""
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ibrim import measure, realign, wave  # noqa: E402
from ibrim import model as m  # noqa: E402

N_CAP = 6                  # ratio of the capture runs (N1 N0 = 00)
T_START = 2e-9             # REF's start edge (EN rises 0.5 ns before)
PRE_EARLY = -20e-12        # a fit point's previous cycle must lie at x >= this (s)
MAX_TRIES = 2              # realign_runs: a start cycle that lands off is placed once more

# realign_runs: two transients at a 20 ps time step, after the seeks (against 10 ps on the same
# netlists, tt / ss / ff, with the plan of 20 Dec: rho 1.1733 / 1.0201 / 1.3574 against 1.1746 /
# 1.0196 / 1.3727, x0 within 0.7 ps, the capture limits within 2.2 ps, the memory within 0.2 ps,
# T0 2.3 to 3.7 ps longer, the start-up's excess over T0 within 1.1 ps; 0.64 of the CPU;
# docs/notes/ci-budget.md).
CHEAP_STEP = 20e-12
# The plan (grid_plan): a uniform grid of offsets over the realignment's range, from the command
# bench's own limits (its dense sweeps on the drawn ring's extraction, 21 Dec: capture_early_ps
# tt / ss / ff -181.8 / -135.2 / -189.8, capture_late_ps +405.8 / +393.6 / +386.4; the late
# figures are the dense late sweep's outermost point, every one captured), the outermost of them
# at 1.0 GHz, scaled with the period, and reaching GRID_BEYOND beyond each at least, so that each
# side ends in a lost cycle where the ring has one and the model's capture range is measured on
# both sides. The points lie at (k + 1/2) GRID_STEP, so that six of them fall within the fit's
# +-100 ps about x0 (+-17, +-51, +-85 ps), none on it; the placement moves a point by -20 to +18
# ps (the REF interval's T0 from the seek, and the carry of the cycle before), and the outer two
# still lie within the fit's window (at 38 ps, +-95 ps, they fell out of it on one side or the
# other, and the factor read the one side's slope: 1.301 at ff, 1.0 GHz, in a development run of
# realign_runs on the extraction, 21 Dec, against 1.347 from the command bench's dense sweeps,
# `signoff sim signoff/ibrim.toml capture --corner ff`). 34 ps, not 30, for the CPU: 8 early
# points (and 7 buffer cycles) pass -244.8 ps, 14 late points +445.8 ps (the note "The capture
# runs' grid", section "The plan").
GRID_STEP = 34e-12
GRID_LIMITS = (-189.8e-12, 405.8e-12)     # the outermost dense limits at 1.0 GHz (s)
GRID_BEYOND = 40e-12                      # the plan reaches at least this beyond each (s)
GRID_PERIOD = 1e-9                        # the period that GRID_LIMITS were read at (s)
# the early points land up to ~14 ps later than aimed (+13 to +14 ps at tt, -19 to +4 ps at ff,
# development runs of realign_runs on the extraction, 21 Dec): the early side's reach takes this
# margin more, so that its outermost point still lies GRID_BEYOND beyond the limit
GRID_EARLY_MARGIN = 15e-12
# the late side: the mux waits for a late edge (the note on the realignment window, "The fix
# kept"); a development run of 21 Dec (sweep() at tt and ff on the extraction, 20 ps step, late
# aims +35 to +735 ps in 35 ps steps, no PFD) captured every point to +744 ps at tt (the lag
# within 1.1 ps) and to +603 ps at ff, held beyond (x 637 to 653 ps for aims +665 to +735 ps),
# with no lost cycle: past the grid, GRID_LATE_EXTRA more points at twice the step look for the
# late side's stall, and where there is none the late side is measured out to them
GRID_LATE_EXTRA = 2
# ... and at a longer period, as many more of those search points as reach GRID_LATE_REACH of the
# period: at 600 MHz (N = 6) the plan's late end at +595 ps fell short of the late limit (every
# point captured), and the model, which loses a cycle beyond its outermost point, lost the
# cold lock's first cycles at ss, N = 6 (the preset 8.5 % fast, the first offsets +412 and
# +668 ps) and swung through lost cycles into a cycle slip, where a late limit of +700 ps or more
# pulls in with no cycle lost (the measured plant of the clean-clone CI run of 3b1f8d5, stepped
# by hand, 22 Dec); at 1.0 GHz and 800 MHz the two search points already reach it
GRID_LATE_REACH = 0.45
GRID_BUFFER = 30e-12       # the buffer cycle after an early point (lands late, see realign_runs)
# The early end, finer (fill_plan): the grid reads the early limit only to within its step (34 ps,
# 65 ps where a point between was garbled), and a reference edge that lands between the last
# captured point and the first lost one was lost in the model whatever the transistors did (the
# agreement bench's early step at ff, 21 Dec: the model lost the step's cycle at -150 ps, beyond
# its limit at -132.7 ps with the first lost point at -198.1 ps, where the transistors realigned
# it). realign_runs therefore runs FILL_POINTS more short transients of ring and counter where
# the early run ended in a loss, each a start cycle, one point between the two and a buffer
# cycle (which holds the point's free periods: the model's curve takes no point without them), so that the
# limit and the curve at the early end are read to within a fraction of that gap. One run a
# point: in one run the buffer cycle after a point near the limit lands late by more than 100 ps
# and carries the next point 30 to 50 ps off its aim (a development run at ff, 21 Dec: aimed
# -151 ps, landed -199 ps), while a point right after the start lands as the early run's first
# point does (its measured offset less its aim).
FILL_POINTS = 3
FILL_MIN_GAP = 12e-12      # a gap narrower than this (s) is not filled
# Points at given offsets (point_plan; realign_runs' ``points``): a caller that needs the curve
# read where its own cycles land (the agreement bench: the phase step's offsets, +-150 ps from the
# settled offset, where the grid's 34 ps leaves the next own edge's shift to a straight line
# between two points; at tt on the extraction the early step's cycle reached -150 ps between the
# grid's points at -139.0 and -175.3 ps, which read -9.3 and +170.3 ps of shift, and the line gave
# 45 ps where the transistor loop's cycle showed 26 ps) runs one short transient a point, as the
# fill runs: a start cycle, the point and a buffer cycle at +GRID_BUFFER that holds its free
# periods (and enters no figure). The model bench passes none and pays nothing.


def grid_plan(period=GRID_PERIOD, step=GRID_STEP, limits=GRID_LIMITS, beyond=GRID_BEYOND,
              early_margin=GRID_EARLY_MARGIN, late_extra=GRID_LATE_EXTRA,
              late_reach=GRID_LATE_REACH):
    """The capture plan of realign_runs at ``period`` (s): {"late": [(d, role)], "early": [(d,
    role)]}, one transient each, d the offset (s) that the cycle's REF interval N T0 + d aims at.
    The grid: offsets (k + 1/2) ``step`` for integers k, over the range ``limits`` (s, read at
    GRID_PERIOD; the same offsets at every period: the mux's window is timed from the ring's own
    edge, and a range scaled with the period cost 1.7 times the cycles at 600 MHz, 21 Dec), out to
    the first grid point ``beyond`` beyond each end (the early end ``early_margin`` more); then
    ``late_extra`` late points ("search") at twice the step past the late end, and more of them
    until the last reaches ``late_reach`` x ``period``. The late run: a start
    cycle on the ring's own edge, then every late point outward (each realignment restarts the
    ring's phase, and a late point's carry into the next cycle is a few ps). The early run: a
    start cycle, then the early points outward, each after a buffer cycle at +GRID_BUFFER (an
    early replacement moves the next own edge; a fit point's previous cycle must lie at x >= x0
    - 20 ps), the lost ones last. Raises ValueError on a period outside 0.5 to 2.5 ns, a step
    outside 10 to 100 ps, limits that do not hold 0 or a negative reach."""
    if not (isinstance(period, (int, float, np.floating)) and 0.5e-9 <= period <= 2.5e-9):
        raise ValueError(f"grid plan: period {period!r} s outside 0.5 .. 2.5 ns")
    if not 10e-12 <= step <= 100e-12:
        raise ValueError(f"grid plan: step {step!r} s outside 10 .. 100 ps")
    lo, hi = limits
    if not lo < 0 < hi:
        raise ValueError(f"grid plan: limits {limits!r} do not hold 0")
    if beyond < 0 or early_margin < 0 or late_extra < 0 or not 0 <= late_reach < 1:
        raise ValueError("grid plan: a negative reach, or a late reach outside 0 .. 1 period")
    scale = 1.0
    e_end = (lo - beyond - early_margin) * scale
    l_end = (hi + beyond) * scale
    n_e = int(np.ceil(-e_end / step - 0.5 - 1e-9))
    n_l = int(np.ceil(l_end / step - 0.5 - 1e-9))
    early = [-(k + 0.5) * step for k in range(n_e + 1)]
    late = [(k + 0.5) * step for k in range(n_l + 1)]
    search = [late[-1] + 2 * step * scale * (k + 1) for k in range(late_extra)]
    while (search[-1] if search else late[-1]) < late_reach * period:
        search.append((search[-1] if search else late[-1]) + 2 * step * scale)
    plan_late = ([(0.0, "start")] + [(d, "late") for d in late]
                 + [(d, "search") for d in search])
    plan_early = [(0.0, "start")]
    for k, d in enumerate(early):
        if k:
            plan_early.append((GRID_BUFFER, "buffer"))
        plan_early.append((d, "early"))
    return {"late": plan_late, "early": plan_early}


# The narrow plan (narrow_plan): for points that only the small-signal rows read (bandwidth and
# peaking: rho and mu over +-100 ps of x0, the delivered charge's slope about its zero, the
# loop's K_T), the full plan's first cycles: the grid's points aimed within NARROW_HALF of zero
# (+-17 .. +-187 ps at the 34 ps step), the early run ending on the buffer cycle after its last
# point (which holds that point's free periods), with no search points and no fill runs. Each of
# its runs is a prefix of the full plan's, cycle for cycle. 200 ps, not 120: the placement lands
# the points off their aims (the late points at 0.68 of their aim at ff, 125 C, N = 6; every
# point about +55 ps late at ss, -40 C, N = 10, in the CI run of 0afe403), and with the points
# aimed within +-120 ps the fits' +-100 ps about x0 lost points that the full plan has (rho
# 1.6447 for 1.6077 at ff, 125 C, N = 6; no memory at ss, -40 C, N = 10: those runs' records cut
# to the narrower plan's cycles). Its capture range is only the plan's reach (every point
# captured): the model loses a cycle beyond its outermost points, as it does beyond the full
# plan's. Where its measured points do not reach NARROW_MARGIN beyond the fits' window on either
# side, realign_runs runs the full plan (and says so).
NARROW_HALF = 200e-12
NARROW_MARGIN = 10e-12


def narrow_plan(step=GRID_STEP, half=NARROW_HALF):
    """The narrow plan of realign_runs: {"late": [(d, role)], "early": [(d, role)]} as grid_plan
    gives them, with only the grid's points (k + 1/2) ``step`` aimed within ``half`` of zero: the
    late run a start cycle, then those late points outward; the early run a start cycle, then
    those early points outward, each followed by a buffer cycle at +GRID_BUFFER (the last one
    too, so that the last point's free periods are read). Each run is a prefix of grid_plan's.
    Raises ValueError on a step outside 10 to 100 ps or a half width that holds no grid point or
    is more than 300 ps (the plan is meant for the fits about zero)."""
    if not 10e-12 <= step <= 100e-12:
        raise ValueError(f"narrow plan: step {step!r} s outside 10 .. 100 ps")
    if not 0.5 * step <= half <= 300e-12:
        raise ValueError(f"narrow plan: half width {half!r} s holds no grid point or is over "
                         "300 ps")
    k_max = int(np.floor(half / step - 0.5 + 1e-9))
    pts = [(k + 0.5) * step for k in range(k_max + 1)]
    plan_late = [(0.0, "start")] + [(d, "late") for d in pts]
    plan_early = [(0.0, "start")]
    for d in pts:
        plan_early += [(-d, "early"), (GRID_BUFFER, "buffer")]
    return {"late": plan_late, "early": plan_early}


def narrow_reach(cs, x0, half=None, margin=NARROW_MARGIN):
    """Whether the narrow plan's runs reach past the fits' window on both sides: the late run's
    outermost whole cycle at x0 + half + margin or beyond, and the early run's outermost whole
    early cycle whose free periods were read at x0 - half - margin or beyond (``half``:
    ibrim.realign.FIT_HALF unless given). ``cs``: {"late": cycles, "early": cycles} as cut.
    Returns None where they do, else the reason (for the log)."""
    half = realign.FIT_HALF if half is None else half
    late, early = cs["late"], cs["early"]
    lx = np.asarray(late["x"], dtype=float)[np.asarray(late["whole"], bool)]
    ok = np.asarray(early["whole"], bool) & np.all(np.isfinite(early["dev"]), axis=1)
    ex = np.asarray(early["x"], dtype=float)[ok]
    why = []
    if not (lx.size and np.nanmax(lx) >= x0 + half + margin):
        why.append(f"the late run reached {np.nanmax(lx) * 1e12 if lx.size else float('nan'):.1f}"
                   f" ps, short of {(x0 + half + margin) * 1e12:.1f}")
    if not (ex.size and np.nanmin(ex) <= x0 - half - margin):
        why.append(f"the early run's points with their free periods reached "
                   f"{np.nanmin(ex) * 1e12 if ex.size else float('nan'):.1f} ps, short of "
                   f"{(x0 - half - margin) * 1e12:.1f}")
    return "; ".join(why) or None


# the command bench's dense sweeps, at a 5 ps time step
DENSE_STEP = 5e-12
LATE_D = [30e-12 * k for k in range(1, 14)]          # +30 .. +390 ps
EARLY_D = [-20e-12 * k for k in range(1, 16)]        # -20 .. -300 ps
LATE_CARRY = 0.15          # the zero cycle after a late point d is placed at +0.15 d

CAP_BODY = """Vdd vdd 0 {vdd}
Vctrl vctrl 0 {v:.6f}
Vref ref_src 0 pwl({pwl})
Rref ref_src ref 50
Ven en 0 pwl(0 0 1.5n 0 1.55n {vdd})
Vb3 b3 0 {b3}
Vb2 b2 0 {b2}
Vb1 b1 0 {b1}
Vb0 b0 0 {b0}
Vn1 n1c 0 0
Vn0 n0c 0 0
xring vdd 0 vctrl ref sel en b3 b2 b1 b0 out fb own refm ibrim_ring
* the retimer's RSTN (the chip's reset; the retimer's ENR is unused here): low at the operating
* point, high from 0.15 ns on, through 50 ohm
VRSTN rstn_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Rrstn rstn_src rstn 50
xsel vdd 0 out fb n1c n0c en sel div own refm refd 0 ref en enr_unused rstn ibrim_selcnt
Cout out 0 10f
{div_loads}
Cown own 0 2f
Crefm refm 0 2f
.options method=trap rshunt=1e12"""
DIV_EST = """Cdiv div 0 8f
Crefd refd 0 8f"""
# realign_runs with a pump code: the PFD on the counter's REFD and DIV (EN: the ring's and the
# counter's), the sampler beside it as in ibrim_core, ibrim_bias and ibrim_pump (EN high, trim
# T = 0) with its OUT held at VCTRL by Vcp (as benches/pfd.sp's Vcap holds ibrim_lpf's CP): the
# current through Vcp is the pump's net current into the loop capacitor, positive for UP (it
# would raise VCTRL). DIV and REFD carry these blocks and ibrim_core's wire estimates in place
# of the 8 fF estimates.
PFD_LOADS = """Cw_div div 0 4f
Cw_refd refd 0 4f
xpfd vdd 0 refd div en up upb dn dnb ibrim_pfd
xsamp vdd 0 refd div early ibrim_sampler
xbias vdd 0 ibias ibrim_bias
xpump vdd 0 up upb dn dnb ibias i2 i1 i0 t4 t3 t2 t1 t0 pen cp ibrim_pump
Vcp cp 0 {v:.6f}
Vpen pen 0 {vdd}
{icode}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Cearly early 0 10f
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Cw_ibias ibias 0 5f"""
# No KLU here: with it (about 5 % less CPU on these decks) the seek's operating point failed at
# ss, -40 C, N = 10 after standby ("timestep too small", node ref) in the clean-clone CI run of
# 545b9c8 (22 Dec), where the default solver had converged at every point.
# ngspice's own operating-point sequence (gmin stepping, then source stepping). Until 22 Dec these
# decks set gminsteps=0 (straight to source stepping, cheaper on the decks of 20 Dec); with the
# enable retimer on REF and the PFD's self-timed set pulses, the transient's operating point
# then failed ("timestep too small", node ref) in the early run at tt, -40 C, N = 10 and ss,
# -40 C, N = 8 and 10 in the clean-clone CI run of dda988c, and a 3 ns run of those decks
# converges with the default sequence (about 2.5 s for the operating point with the models'
# load, the same as with gminsteps=0 and KLU).


def _error(sp):
    """The BenchError class of the caller's bench (the module that made ``sp``), so that a
    bench which imports this one catches what it raises."""
    return getattr(sys.modules[type(sp).__module__], "BenchError", RuntimeError)


def _cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def ref_edges(t0, period, d):
    """REF rising-edge times after the parked start at t0: cycle k comes period + d[k - 1]
    after cycle k - 1, so that, with period = N T0, its edge is d[k - 1] off the ring's own
    Nth edge after the last realignment (every realignment restarts the ring's phase)."""
    d = np.asarray(d, dtype=float)
    return t0 + np.cumsum(period + d)


def ref_pwl(edges, t0, vdd, high=3e-9, tr=50e-12):
    pts = [(0.0, 0.0)]
    for t in np.concatenate(([t0], edges)):
        pts += [(t - tr / 2, 0.0), (t + tr / 2, vdd), (t + high - tr / 2, vdd),
                (t + high + tr / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def check_code(code):
    """A pump code: None (no PFD or pump in the runs) or an integer 0 .. 7; else ValueError."""
    if code is None:
        return None
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 7:
        raise ValueError(f"pump code {code!r} is not an integer 0 .. 7")
    return int(code)


def cap_body(vdd, band, v, pwl, code=None):
    """The deck of the capture runs: ring and counter (CAP_BODY), and with a pump code the PFD,
    the sampler, the bias and the pump into Vcp (PFD_LOADS)."""
    bits = [((band >> k) & 1) * vdd for k in (3, 2, 1, 0)]
    code = check_code(code)
    if code is None:
        loads = DIV_EST
    else:
        icode = "\n".join(f"Vi{k} i{k} 0 {((code >> k) & 1) * vdd}" for k in (2, 1, 0))
        loads = PFD_LOADS.format(v=v, vdd=vdd, icode=icode)
    return CAP_BODY.format(vdd=vdd, v=v, pwl=pwl, b3=bits[0], b2=bits[1], b1=bits[2],
                           b0=bits[3], div_loads=loads)


def run_ref(sp, tag, band, v, t0, edges, tstop, step, code=None):
    """One transient of ring and counter with REF rising at t0 and at ``edges``, to ``tstop``,
    at a largest time step ``step``; returns the rising (REF, OUT) and falling (OWN, REFM, and
    the mux's own paths n1 and n2, for the replica skew) crossings, and with a pump ``code``
    (cap_body) the current through Vcp as "icp": (t, i), and the PFD's outputs as "up" and
    "dn": (t, v) (the PFD's both-on time: pump_on)."""
    body = cap_body(sp.vdd, band, v, ref_pwl(edges, t0, sp.vdd), code)
    vecs = "v(ref) v(out) v(own) v(refm) v(xring.n1) v(xring.n2)"
    names = ["ref", "out", "own", "refm", "n1", "n2"]
    if code is not None:
        vecs += " i(vcp) v(up) v(dn)"
        names += ["icp", "up", "dn"]
    ctl = [f"tran {step / 5:.3e} {tstop:.4e} 0 {step:.3e}",
           f"wrdata {tag}.txt {vecs}",
           "echo done = 1"]
    vals, why = sp.run(tag, body, "\n".join(ctl), ["done"])
    if vals is None:
        raise _error(sp)(why)
    w = wave.read_wrdata(sp.dir / f"{tag}.txt", names)
    h = sp.vdd / 2
    x = {"ref": wave.crossings(*w["ref"], h, "rise"), "out": wave.crossings(*w["out"], h, "rise"),
         "own": wave.crossings(*w["own"], h, "fall"), "refm": wave.crossings(*w["refm"], h, "fall"),
         "n1": wave.crossings(*w["n1"], h, "fall"), "n2": wave.crossings(*w["n2"], h, "fall")}
    if x["ref"].size != len(edges) + 1:
        raise _error(sp)(f"{tag}: {x['ref'].size} REF edges, expected {len(edges) + 1}")
    if code is not None:
        x.update({k: w[k] for k in ("icp", "up", "dn")})
    return x


def seek(sp, band, v, t0, step, tag="seek", period=None, code=None):
    """Where cycle 1's REF edge belongs, and the ring's first periods. One run with REF's start
    edge only, so that the window of cycle 1 gets no reference edge: OWN (the replica of the
    mux's ring path) falls each time the ring's own edge reaches the mux, REFM fell one
    REF-to-mux delay after the start edge. Returns (t_free, ref_to_mux, t_own_n, startup): the
    period ending with the (N - 1)th own edge (an estimate of T0 for placing REF: the Nth
    period is longer by the window's opening, ~1.7 ps at tt), the REF-to-REFM delay,
    the Nth own edge's time at the mux, and the N periods at the mux from the start edge's REFM
    fall to the Nth own edge (the first from REFM's fall to the first own edge). ``period``: the
    period (s) that the ring runs near (T_LOCK when None); ``code``: the deck's pump code
    (cap_body)."""
    # long enough for N_CAP periods of the ring at the lock period (1.0 GHz for the command
    # bench), and its longer first periods after the parked start (up to ~1.12 periods at ff);
    # the ring waits at the mux after the Nth own edge
    period = T_LOCK if period is None else period
    p_guess = N_CAP * 1.25 * period
    x = run_ref(sp, tag, band, v, t0, [], t0 + 1.15 * p_guess + 0.6e-9, step, code)
    if x["refm"].size < 1:
        raise _error(sp)("seek: no REFM fall")
    r0 = x["refm"][0]
    own = x["own"][x["own"] > r0]                # the ring's own edges after the start
    if own.size < N_CAP:
        raise _error(sp)(f"seek: {own.size} OWN falls after the start, {N_CAP} expected")
    t_free = own[N_CAP - 2] - own[N_CAP - 3]
    ref_to_mux = r0 - x["ref"][0]
    if not (0 < ref_to_mux < 0.3e-9 and 0.5 * period < t_free < 2 * period):
        raise _error(sp)(f"seek: REF to REFM {ref_to_mux:.3e} s, free period {t_free:.3e} s")
    startup = np.diff(np.concatenate(([r0], own[:N_CAP])))
    return t_free, ref_to_mux, own[N_CAP - 1], startup


T_LOCK = 1e-9              # the ring's period at the lock point of 1.0 GHz (s)


def seek_at_lock(sp, band, v, k_t, step, tag, period=T_LOCK, code=None):
    """The seek at the VCTRL where ring and counter run at the lock period ``period`` (s): a seek
    run at ``v`` (the ring alone's lock point), then, with ``k_t`` (the ring's period gain, s/V),
    VCTRL moved by (t_free - period) / k_t and the seek run again there; the counter's inputs on
    OUT and FB slow the ring (the seek read T0 0.7 to 1.0 % long at the ring alone's lock point,
    20 Dec), so that the ring alone's lock point lies below the loop's. Without ``k_t`` the one
    seek at v. ``code``: the decks' pump code (cap_body). Returns (VCTRL of the seek used, its
    seek tuple)."""
    kw = {"period": period, "code": code}
    s = seek(sp, band, v, T_START, step, tag, **kw)
    if k_t is None:
        return v, s
    if not (isinstance(k_t, (int, float, np.floating)) and np.isfinite(k_t) and k_t > 0):
        raise _error(sp)(f"seek: K_T {k_t!r} is not a positive period gain")
    v1 = v + (s[0] - period) / k_t
    if not V_HOLD[0] <= v1 <= V_HOLD[1]:
        raise _error(sp)(f"seek: the lock period needs VCTRL {v1:.4f} V, outside "
                         f"{V_HOLD[0]} .. {V_HOLD[1]} V (from {v:.4f} V, T0 {s[0] * 1e12:.2f} ps)")
    return v1, seek(sp, band, v1, T_START, step, tag + "_lock", **kw)


V_HOLD = (0.3, 0.95)       # VCTRL that seek_at_lock accepts (the model bench's control window)


def sweep(sp, tag, band, v, t0, s, d, step, short_after_loss=False, short_early=False,
          code=None, tail=2.2e-9, short_any=False):
    """One transient: cycle 1's REF edge on the ring's own edge (from the seek ``s``), then
    cycle k at offset d[k - 1] from the ring's phase after cycle k - 1. Returns the cycles
    (ibrim.realign.cycles) with the run's T0 and the crossings. A record that holds fewer
    cycles than placed raises, unless ``short_after_loss`` and a cycle that lost its edge (not
    whole) came before the missing ones (the ring may stall after it, and no cycle after a
    lost one enters a figure: valid_points), or unless ``short_early`` and every missing cycle
    was aimed beyond EARLY_UNREAD_AIM (mark_unreadable takes them as lost), or unless
    ``short_any`` (the fill runs: a fill point near the early limit may stall the ring before its
    buffer cycle's replaced edge, and mark_unreadable and early_loss then take the point as lost);
    the cycles dict then holds ``placed``. ``code``: the deck's pump code (cap_body; the crossings then hold
    "icp"). ``tail``: how long the run goes on after the last REF edge (s; its replaced edge
    and the periods after it)."""
    t_free, ref_to_mux, t_own_n, _ = s
    period = N_CAP * t_free
    first = t_own_n - ref_to_mux + d[0]
    edges = first + np.concatenate(([0.0], np.cumsum(period + np.asarray(d[1:]))))
    kw = {} if code is None else {"code": code}
    x = run_ref(sp, tag, band, v, t0, edges, edges[-1] + tail, step, **kw)
    lat = measure.start_latency(x["out"], x["ref"])
    j = np.argmin(np.abs(x["out"][:, None] - (x["ref"][1:] + lat)[None, :]), axis=0)
    t0_run = realign.free_period(x["out"], j, N_CAP)
    c = realign.cycles(x["out"], x["ref"], x["own"], x["refm"], N_CAP, t0_run)
    if c["x"].size != len(d):
        short = c["x"].size < len(d)
        missing = list(d[c["x"].size:])
        # the narrow plan's last cycle is the buffer of an early point near the limit: the ring
        # may stall after that point before the buffer's replaced edge, as after a fill point
        # (mark_unreadable and early_loss then take the point as lost)
        if (short_early and missing and len(d) >= 2 and missing[-1] == GRID_BUFFER
                and d[-2] <= EARLY_UNREAD_AIM):
            missing = missing[:-1]
        if not (short and (short_any or (short_after_loss and not np.all(c["whole"]))
                           or (short_early and all(dd <= EARLY_UNREAD_AIM
                                                   for dd in missing)))):
            raise _error(sp)(f"{tag}: {c['x'].size} cycles measured, {len(d)} placed")
    c["placed"] = len(d)
    return c, t0_run, x


EARLY_UNREAD_AIM = -100e-12   # a cycle aimed beyond this may end the record (the ring stalls)


def mark_unreadable(c, aims, t_free):
    """The cycles of a run whose offset cannot be read, taken as lost on the side they were
    aimed at. A cycle is unreadable when it does not hold N periods and its measured offset lies
    beyond half a free period (the ring's own edge did not come within half a period of the
    reference edge: after an early loss the ring may stall, and OWN's nearest fall is then an
    edge of another period), or when it is missing from the record's end (placed, with no
    replaced edge before the record ends). Each is given an offset 1 ps beyond every measured
    offset on its aimed side, and stays not whole (so the capture walk ends there, and no figure
    reads it). ``aims``: the offsets the cycles were aimed at (s), one a placed cycle. Returns a
    new cycles dict with ``placed`` entries and ``unreadable`` (their indices)."""
    n = c["x"].size
    placed = len(aims)
    if n > placed:
        raise ValueError(f"mark_unreadable: {n} cycles measured, {placed} placed")
    out = {k: np.array(c[k], dtype=float if k != "whole" else bool) for k in
           ("x", "e", "lag", "whole", "dev")}
    pad = placed - n
    out["x"] = np.concatenate((out["x"], np.full(pad, np.nan)))
    out["e"] = np.concatenate((out["e"], np.full(pad, np.nan)))
    out["lag"] = np.concatenate((out["lag"], np.full(pad, np.nan)))
    out["whole"] = np.concatenate((out["whole"], np.zeros(pad, bool)))
    out["dev"] = np.vstack((out["dev"], np.full((pad, out["dev"].shape[1]), np.nan)))
    bad = [k for k in range(placed)
           if k >= n or (not out["whole"][k] and abs(out["x"][k]) > t_free / 2)]
    readable = np.setdiff1d(np.arange(placed), bad)
    for k in bad:
        side = np.sign(aims[k]) or 1.0
        xs = out["x"][readable]
        xs = xs[np.sign(xs) == side]
        edge = (np.max(np.abs(xs)) if xs.size else abs(aims[k])) + 1e-12
        out["x"][k] = side * max(edge, abs(aims[k]))
        out["whole"][k] = False
        out["e"][k] = np.nan
        out["lag"][k] = np.nan
        out["dev"][k] = np.nan
    out["placed"] = placed
    out["unreadable"] = bad
    for k in ("t_ref", "j"):
        if k in c:
            out[k] = c[k]
    return out


class FigureError(ValueError):
    """A realignment figure that cannot be read; ``partial`` holds the figures that were
    (capture limits, x0), for a report, not as a result."""

    def __init__(self, msg, partial):
        super().__init__(msg)
        self.partial = partial


def valid_points(c, early=-np.inf):
    """Indices of the cycles taken from a settled phase: not the start's, each after a cycle
    that restarted the ring at a defined edge. A cycle is a bad restart when it does not hold N
    periods, when it is an early loss (x < ``early``, the early capture limit: its edge, held
    to the window's opening, leaves the ring and the counter's window far off and the cycles
    after it garbled), or when it is itself not valid; a late loss (passed at the window's
    close) restarts the ring at a defined edge."""
    valid = np.zeros(c["x"].size, bool)
    bad_prev = not c["whole"][0]
    for k in range(1, c["x"].size):
        valid[k] = not bad_prev
        bad_prev = (not valid[k]) or (not c["whole"][k]) or c["x"][k] < early
    return np.flatnonzero(valid)


def fit_points(c, valid, x0_guess=0.0):
    """Of the indices ``valid``, those that hold N periods and whose previous cycle lay at
    x >= x0 + PRE_EARLY (an early replacement lengthens or shortens the next free periods by
    several ps, which would enter this cycle's displacement)."""
    k = np.asarray(valid, dtype=int)
    k = k[k >= 1]
    ok = c["whole"][k] & c["whole"][k - 1] & (c["x"][k - 1] >= x0_guess + PRE_EARLY)
    return k[ok]


def figures(cs):
    """The realignment figures from a list of cycle dicts (one a transient). Returns a dict:
    zero_offset_s, realign_factor, realign_memory_s, memory_slope, capture_early_s,
    capture_late_s, capture flags, the first offsets lost, how far the held points reach
    beyond each limit (held_early_s, held_late_s: the outermost point on each side whose cycle
    still held N periods, captured or held, walking outward to the first that did not) and
    whether such a stall came beyond (stall_early, stall_late), and the curve (curve_x_s and
    curve_e_s: the offsets and displacements of the points the fits take, held ones included;
    curve_mx_s and curve_m_s: the points whose free periods were read, and the sum of those
    periods' deviations, the next own edge's shift). Raises ValueError on cycle
    dicts whose arrays differ in length or where x0 or the capture limits cannot be read, and
    FigureError (a ValueError holding the figures read) where the factor or the memory
    cannot (too few captured points within +-100 ps of x0, or not reaching x0 -+ 50 ps)."""
    for c in cs:
        n = c["x"].size
        if any(np.shape(c[k])[0] != n for k in ("e", "lag", "whole", "dev")):
            raise ValueError("figures: a cycle list whose arrays differ in length")
    pre = [fit_points(c, valid_points(c)) for c in cs]
    fx = np.concatenate([c["x"][k] for c, k in zip(cs, pre)])
    fe = np.concatenate([c["e"][k] for c, k in zip(cs, pre)])
    near = np.abs(fx) <= realign.FIT_HALF
    x0 = realign.zero_offset(fx[near], fe[near])
    # the capture limits and the points from a settled phase, found together: an early loss
    # garbles the cycles after it, which must not enter the walk; repeated until the early
    # limit stands (it moves outward as the points behind a first, garbled, limit come back)
    early = -np.inf
    for _ in range(sum(c["x"].size for c in cs) + 1):
        val = [valid_points(c, early) for c in cs]
        cx = np.concatenate([c["x"][k] for c, k in zip(cs, val)])
        cl = np.concatenate([c["lag"][k] for c, k in zip(cs, val)])
        cw = np.concatenate([c["whole"][k] for c, k in zip(cs, val)])
        lim = realign.capture_limits(cx, cl, cw, x0)
        if lim[0] == early:
            break
        early = lim[0]
    else:
        raise ValueError("figures: the capture limits do not settle")
    early, late, ef, lf, le, ll = lim
    fk = [fit_points(c, k, x0) for c, k in zip(cs, val)]
    fx = np.concatenate([c["x"][k] for c, k in zip(cs, fk)])
    fe = np.concatenate([c["e"][k] for c, k in zip(cs, fk)])
    out = {"zero_offset_s": x0, "capture_early_s": early, "capture_late_s": late,
           "early_full": ef, "late_full": lf, "first_lost_early_s": le,
           "first_lost_late_s": ll}
    # beyond each limit: the held points (their cycle still holds N periods, its edge held to
    # the window's opening, and the ring restarts from it), outward to the first point that
    # does not (a stall: its edge lost, the cycles after it garbled)
    cx = np.concatenate([c["x"][k] for c, k in zip(cs, val)])
    cw = np.concatenate([c["whole"][k] for c, k in zip(cs, val)])
    reach = {}
    for side, lim_x, outward in (("early", early, -1.0), ("late", late, 1.0)):
        beyond = np.flatnonzero(outward * (cx - lim_x) > 0)
        beyond = beyond[np.argsort(outward * cx[beyond])]
        held = lim_x
        stall = False
        for i in beyond:
            if not cw[i]:
                stall = True
                break
            held = cx[i]
        reach[side] = held
        out[f"held_{side}_s"] = float(held)
        out[f"stall_{side}"] = stall
    errors = []
    inside = (fx >= early) & (fx <= late)
    within = (fx >= reach["early"]) & (fx <= reach["late"])
    out["curve_x_s"], out["curve_e_s"] = fx[within], fe[within]
    try:
        out["realign_factor"] = realign.realign_factor(fx[inside], fe[inside], x0)
    except ValueError as exc:
        errors.append(str(exc))
    mx, md = [], []
    for c, k in zip(cs, val):
        k = k[np.all(np.isfinite(c["dev"][k]), axis=1) & (c["x"][k] >= reach["early"])
              & (c["x"][k] <= reach["late"])]
        mx.append(c["x"][k])
        md.append(c["dev"][k])
    mx, md = np.concatenate(mx), np.concatenate(md)
    out["curve_mx_s"] = mx
    out["curve_m_s"] = md.sum(axis=1)
    cap = (mx >= early) & (mx <= late)
    try:
        out["realign_memory_s"], out["memory_slope"] = realign.realign_memory(
            mx[cap], md[cap], x0)
        out["realign_pattern_s"] = realign.realign_pattern(mx[cap], md[cap], x0)
    except ValueError as exc:
        errors.append(str(exc))
    if errors:
        raise FigureError("; ".join(errors), out)
    return out


CHARGE_LEAD = 1e-9          # a cycle's charge window opens this long before its REF edge (s)
CHARGE_QUIET = 0.5e-6       # a clean window: the pump's net current below this at its ends (A)
CHARGE_HALF = 100e-12       # the charge fit's half width about the charge's zero (s)
CHARGE_SPAN = 40e-12        # its points must reach the zero -+ this (s)
KT_STEP = 10e-3             # the loaded K_T: seeks at the run's VCTRL -+ this (V)


def cycle_charges(t, i, t_ref, lead=CHARGE_LEAD, quiet=CHARGE_QUIET):
    """The pump's net charge of each reference cycle: for REF edge k of ``t_ref`` (s, the cycles'
    REF edges in order), the charge of the current ``i(t)`` (A, positive when it would raise
    VCTRL) from ``lead`` before edge k to ``lead`` before edge k + 1 (benches/pfd_post.py's
    windows; ibrim.pfd.cycle_charges). A window is clean when it lies within the record and the
    current at both its ends is below ``quiet`` in magnitude (no PFD or pump event crosses its
    ends); the last edge's window (no next edge) is not. Returns (q, clean): q (C, NaN where not
    clean) and the flags. Raises ValueError on a garbled record (pfd.cycle_charges' checks) or
    REF edges out of order."""
    from ibrim import pfd
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    r = np.asarray(t_ref, dtype=float)
    if (t.ndim != 1 or t.size < 2 or t.shape != i.shape or not np.all(np.isfinite(t))
            or not np.all(np.isfinite(i))):
        raise ValueError("cycle charges: a record of time and current of one length, finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("cycle charges: the record's time decreases")
    if r.ndim != 1 or r.size == 0 or not np.all(np.isfinite(r)) or np.any(np.diff(r) <= 0):
        raise ValueError("cycle charges: the REF edges must be finite and rising")
    q = np.full(r.size, np.nan)
    clean = np.zeros(r.size, bool)
    for k in range(r.size - 1):
        lo, hi = r[k] - lead, r[k + 1] - lead
        if lo < t[0] or hi > t[-1]:
            continue
        ends = np.interp([lo, hi], t, i)
        if np.all(np.abs(ends) < quiet):
            q[k] = pfd.cycle_charges(t, i, [lo], [hi])[0]
            clean[k] = True
    return q, clean


def charge_fit(x, q, half=CHARGE_HALF, span=CHARGE_SPAN):
    """The pump's charge per cycle against the offset: the least-squares line Q = -g (x - z)
    over the points within ``half`` of its zero z (found with it: from the sign change of the
    charge nearest zero offset, the selection is repeated until it stands, at most once a point;
    a garbled point far off does not move it). Returns
    (g, z, rms): g = -dQ/dx (A; > 0 for a working loop: a later reference edge, x > 0, means a
    fast ring, and the pump takes charge off), z (s), the rms residual (C). Raises ValueError
    with points that are not finite or differ in number, a charge that does not change sign,
    fewer than 3 points within ``half`` of z, points that do not hold z between them or spread
    over less than 2 ``span``, or g <= 0
    (UP and DN swapped, or a sign error)."""
    x = np.asarray(x, dtype=float)
    q = np.asarray(q, dtype=float)
    if x.ndim != 1 or x.shape != q.shape or not (np.all(np.isfinite(x))
                                                  and np.all(np.isfinite(q))):
        raise ValueError("charge fit: offsets and charges must be finite, one of each a point")
    if x.size < 3 or np.ptp(x) <= 0:
        raise ValueError(f"charge fit: {x.size} points, at least 3 at different offsets needed")
    # the first zero: the sign change of the charge nearest zero offset, interpolated
    o = np.argsort(x, kind="stable")
    xs, qs = x[o], q[o]
    br = np.flatnonzero((qs[:-1] >= 0) != (qs[1:] >= 0))
    if br.size == 0:
        raise ValueError("charge fit: the charge does not change sign over the points")
    zs = xs[br] - qs[br] * (xs[br + 1] - xs[br]) / (qs[br + 1] - qs[br])
    z = zs[np.argmin(np.abs(zs))]
    sel = None
    for _ in range(x.size + 1):
        new = np.abs(x - z) <= half
        if sel is not None and np.array_equal(new, sel):
            break
        sel = new
        if sel.sum() < 3:
            raise ValueError(f"charge fit: {int(sel.sum())} points within "
                             f"{half * 1e12:.0f} ps of the zero, at least 3 needed")
        b, a = np.polyfit(x[sel], q[sel], 1)
        if not b < 0:
            raise ValueError(f"charge fit: the charge rises with the offset ({-b:.4g} A) "
                             "about its zero: UP and DN swapped, or a sign error")
        z = -a / b
    else:
        raise ValueError("charge fit: the selection about the zero does not settle")
    xs = x[sel]
    # the points must hold the zero between them and spread over 2 x span (not -+span each
    # side: a pump whose zero lies far from zero offset, a weak one, keeps its points on one side
    # of the plan's grid; with Icp / 16 the zero lay 80 to 100 ps late, 21 Dec)
    if not (xs.min() < z < xs.max()) or xs.max() - xs.min() < 2 * span:
        raise ValueError(f"charge fit: the points span {(xs.min() - z) * 1e12:.1f} to "
                         f"{(xs.max() - z) * 1e12:.1f} ps about the zero: they must hold it "
                         f"and spread over at least {2 * span * 1e12:.0f} ps")
    rms = float(np.sqrt(np.mean((q[sel] - (a + b * xs)) ** 2)))
    return float(-b), float(z), rms


def charge_points(c, icp, early, late):
    """The charge points of one run: the cycles (cycles dict ``c``, REF edges in c["t_ref"]) that
    are whole, taken from a settled phase (valid_points with the early limit ``early``) and whose
    charge window is clean (cycle_charges on ``icp`` = (t, i)). Returns (x, q, captured): the
    measured offsets, the charges and whether each lies within ``early`` .. ``late``."""
    if icp is None:
        raise ValueError("charge points: the run has no record of the pump's current")
    n = len(c["t_ref"])
    q, clean = cycle_charges(icp[0], icp[1], c["t_ref"])
    k = valid_points(dict(c, x=c["x"][:n], whole=c["whole"][:n]), early)
    k = k[c["whole"][k] & clean[k]]
    x = c["x"][k]
    return x, q[k], (x >= early) & (x <= late)


def pump_on(c, x, vdd, lead=CHARGE_LEAD):
    """The PFD's both-on time in a run with the PFD and pump: ibrim.pfd.both_on_width (the mean
    of UP's and DN's widths at VDD / 2 in the cycle nearest zero offset at the PFD, as the
    pfd_pulse bench defines both_on_ps) on the run's records "up" and "dn" (run_ref, ``x``) over
    the windows of its whole cycles (cycles dict ``c``, REF edges in c["t_ref"]: from ``lead``
    before a cycle's REF edge to ``lead`` before the next, cycle_charges' windows), at supply
    ``vdd`` (V). Returns (width, the offset at the PFD there), s. Raises ValueError when the run
    has no record of UP or DN, the supply is not a positive number, the two records differ in
    time, no whole cycle has a next, or
    both_on_width fails (no such cycle within ibrim.pfd.BOTH_ON_NEAR of zero, a garbled record)."""
    from ibrim import pfd
    if "up" not in x or "dn" not in x:
        raise ValueError("the run has no record of the PFD's UP and DN")
    if not (isinstance(vdd, (int, float, np.floating)) and np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not a positive number")
    (t, up), (t_dn, dn) = x["up"], x["dn"]
    if np.shape(t) != np.shape(t_dn) or not np.array_equal(t, t_dn):
        raise ValueError("the records of UP and DN differ in time")
    r = np.asarray(c["t_ref"], dtype=float)
    whole = np.asarray(c["whole"], bool)[:r.size]
    k = np.flatnonzero(whole[:-1])
    if k.size == 0:
        raise ValueError("no whole cycle with a next one to read UP and DN in")
    width, off, _ = pfd.both_on_width(t, up, dn, vdd / 2, r[k] - lead, r[k + 1] - lead)
    return width, off


def cut_after_loss(c):
    """The cycles of a run up to its first lost cycle after the start (not whole), that one
    included: no cycle after a lost one enters a figure. A new cycles dict (``placed`` kept,
    ``t_ref`` and ``j`` cut alike)."""
    n = c["x"].size
    lost = np.flatnonzero(~np.asarray(c["whole"], bool)[1:])
    m = n if lost.size == 0 else int(lost[0]) + 2
    out = dict(c)
    for k in ("x", "e", "lag", "whole", "dev", "t_ref", "j"):
        if k in c:
            out[k] = np.asarray(c[k])[:m]
    out["cut"] = n - m
    return out


BUFFER_LAG = 0.1            # a buffer cycle whose lag is off the start's by this much (periods)
BUFFER_NEAR = 20e-12        # a buffer within this of zero may read a displacement of either sign


def early_loss(c, aims, t_free):
    """The early run's cycles up to its first lost one: the first cycle after the start that is
    not whole, or a garbled buffer cycle (aimed late): one whose replaced edge lags its REF edge
    more than BUFFER_LAG of the free period ``t_free`` (s) away from the start cycle's lag, or
    whose displacement has the other sign than its offset (beyond BUFFER_NEAR of zero). Such a
    buffer holds N periods but its edge is a period off (the counter lost a count): at tt,
    125 C, 1.0 GHz, a buffer after a -194 ps point read x +312 ps, e -362 ps, lag 1085 ps
    against the start's 586 ps; at ss, 125 C, 800 MHz, after -241 ps, x +600 ps, e -587 ps, lag
    951 ps against 731 ps (the model bench's runs of 21 Dec; the buffers that were not garbled lay
    within 23 ps of the start's lag). Where that cycle is a buffer after an early point, the early
    point is taken as lost (its replacement garbled the ring: whole False, e and the free periods
    NaN, its offset kept); the cycles after it are cut (cut_after_loss). ``aims``: the offsets
    the cycles were aimed at, one a placed cycle."""
    whole = np.asarray(c["whole"], bool)
    lag = np.asarray(c["lag"], dtype=float)
    n = whole.size
    off = np.zeros(n, bool)
    x = np.asarray(c["x"], dtype=float)
    e = np.asarray(c["e"], dtype=float)
    for k in range(1, n):
        garbled = not (abs(lag[k] - lag[0]) <= BUFFER_LAG * t_free
                       and (abs(x[k]) <= BUFFER_NEAR or e[k] * x[k] > 0))
        off[k] = (not whole[k]) or (aims[k] > 0 and garbled)
    lost = np.flatnonzero(off)
    out = {key: (np.array(v, copy=True) if isinstance(v, np.ndarray) else v)
           for key, v in c.items()}
    if lost.size == 0:
        return cut_after_loss(out)
    k = int(lost[0])
    if aims[k] > 0 and k >= 2 and aims[k - 1] < 0:
        k -= 1
    out["whole"][k] = False
    out["e"][k] = np.nan
    out["dev"][k] = np.nan
    return cut_after_loss(out)


def loaded_k_t(t_lo, t_hi, dv):
    """-dT/dVCTRL (s/V) from the free periods ``t_lo`` at VCTRL - dv and ``t_hi`` at VCTRL + dv
    (a centred difference). Raises ValueError when it is not positive and finite."""
    k = (t_lo - t_hi) / (2 * dv)
    if not (np.isfinite(k) and k > 0):
        raise ValueError(f"loaded K_T {k!r} s/V from periods {t_lo!r} and {t_hi!r} s over "
                         f"-+{dv * 1e3:.0f} mV: not a positive period gain")
    return float(k)


def fill_plan(captured, lost, shift, points=None, min_gap=None):
    """The early end's fill runs (FILL_POINTS): ``points`` offsets evenly between the last
    captured early offset ``captured`` and the first lost one ``lost`` (s, measured), outward,
    each aimed ``shift`` (s: the early run's first point's measured offset less its aim, the
    placement's carry after a start cycle) earlier than it is to land, and followed by a buffer
    cycle at +GRID_BUFFER (it holds the point's free periods, which give its next own edge's
    shift, and a garbled buffer marks the point lost, as in the early run). Returns the plans,
    one a run: [[(0, "start"), (d, "fill"), (GRID_BUFFER, "buffer")], ...], or None when the
    gap is narrower than ``min_gap``
    or an input is not a finite number. Raises ValueError when ``lost`` is not earlier than
    ``captured`` or ``points`` is below 1."""
    points = FILL_POINTS if points is None else points
    min_gap = FILL_MIN_GAP if min_gap is None else min_gap
    vals = (captured, lost, shift)
    if not all(isinstance(v, (int, float, np.floating)) and np.isfinite(v) for v in vals):
        return None
    if points < 1:
        raise ValueError(f"fill plan: {points} points")
    if not lost < captured:
        raise ValueError(f"fill plan: the first lost offset {lost!r} is not earlier than the "
                         f"last captured one {captured!r}")
    gap = captured - lost
    if gap < min_gap:
        return None
    return [[(0.0, "start"), (captured - gap * k / (points + 1) - shift, "fill"),
             (GRID_BUFFER, "buffer")] for k in range(1, points + 1)]


def point_plan(aims, shift_early, shift_late):
    """The runs of realign_runs' ``points``: one a point, [(0, "start"), (d, "point"),
    (GRID_BUFFER, "buffer")], d the offset that the point is to land at (s, from ``aims``) less
    the placement's carry after a start cycle on its side (``shift_early`` for an offset below
    zero, ``shift_late`` otherwise: the early or the late run's first point's measured offset
    less its aim), in the order of ``aims``. Returns [] for no aims. Raises ValueError on an aim
    or a shift that is not a finite number, or an aim beyond half the grid's reach on either side
    (GRID_LIMITS with GRID_BEYOND: the plan holds the grid's range, no more)."""
    vals = list(aims) + [shift_early, shift_late]
    if not all(isinstance(v, (int, float, np.floating)) and np.isfinite(v) for v in vals):
        raise ValueError(f"point plan: aims {list(aims)!r}, shifts {shift_early!r}, "
                         f"{shift_late!r}: each a finite number")
    lo, hi = GRID_LIMITS[0] - GRID_BEYOND, GRID_LIMITS[1] + GRID_BEYOND
    bad = [a for a in aims if not lo <= a <= hi]
    if bad:
        raise ValueError(f"point plan: aims {bad!r} s outside the grid's range {lo!r} .. {hi!r}")
    return [[(0.0, "start"), (a - (shift_early if a < 0 else shift_late), "point"),
             (GRID_BUFFER, "buffer")] for a in aims]


def _point_runs(sp, band, v_lock, t0, s, plans, period, tag, keep_buffer=True):
    """Short runs of ring and counter on ``plans`` (fill_plan's or point_plan's runs), each run,
    placed and cut as a fill run: a start cycle that lands off is placed once more from its own
    edge; the record may end early (a point near the early limit may stall the ring), its
    unreadable cycles are lost on their aimed side (mark_unreadable) and it is cut at its first
    loss (early_loss). Without ``keep_buffer`` each run's cycles are then cut after its point
    (its buffer cycle has given the point's free periods and its garbling, and enters no figure:
    after a late point it would enter the fit about x0). Returns [(cycles, T0, crossings)], one
    a run."""
    runs = []
    for k, plan in enumerate(plans):
        d = [dd for dd, _ in plan]
        s_run = s
        for tries in range(MAX_TRIES):
            c, t_free, x = sweep(sp, f"realign_{tag}{k}_{tries}", band, v_lock, t0, s_run, d,
                                 CHEAP_STEP, short_after_loss=True, short_early=True,
                                 tail=2.2e-9 * period / T_LOCK, short_any=True)
            c = mark_unreadable(c, d, t_free)
            if c["whole"][0] and abs(c["x"][0]) <= 60e-12:
                break
            s_run = (s_run[0], s_run[1], s_run[2] - c["x"][0], s_run[3])
        else:
            raise _error(sp)(f"realign_runs: {tag} run {k}'s start cycle landed at "
                             f"{c['x'][0] * 1e12:.1f} ps (whole: {bool(c['whole'][0])}) in "
                             f"{MAX_TRIES} tries")
        c = early_loss(c, d, t_free)
        if not keep_buffer:
            c = dict(c)
            for key in ("x", "e", "lag", "whole", "dev", "t_ref", "j"):
                if key in c:
                    c[key] = np.asarray(c[key])[:2]
        runs.append((c, t_free, x))
    return runs


def _fill_run(sp, band, v_lock, t0, s, early_plan, c_early, f, period):
    """realign_runs' fill runs (FILL_POINTS) after an early run whose capture walk ended in a
    lost point (figures ``f``: capture_early_s, first_lost_early_s): the plans of fill_plan, the
    aims shifted by the early run's first point's placement (its measured offset less its aim in
    ``early_plan``), each run and cut as the early run is. Returns ([(cycles, T0, crossings)],
    [plan]), one a run, or None where there is nothing to fill (the early side captured every
    point, the gap is narrow, or the early run's first point was not read)."""
    if f["early_full"] or c_early["x"].size < 2 or early_plan[1][1] != "early":
        return None
    if not c_early["whole"][1]:
        return None
    fplans = fill_plan(f["capture_early_s"], f["first_lost_early_s"],
                       c_early["x"][1] - early_plan[1][0])
    if fplans is None:
        return None
    runs = _point_runs(sp, band, v_lock, t0, s, fplans, period, "fill")
    return runs, fplans


def realign_runs(sp, band, v_lock, k_t=None, code=None, period=T_LOCK, plan="full",
                 kt_seeks=True, points=None):
    """The realignment figures at ``band`` and VCTRL held at ``v_lock`` (V), cheaply: the seeks
    and two transients of ring and counter (N = 6) at a 20 ps time step, on the plan of
    grid_plan at ``period`` (s; T_LOCK, 1.0 GHz, unless given): the late run (a start cycle,
    then the late grid outward; the record cut after its first lost cycle, if any:
    cut_after_loss) and the early run (a start cycle, then the early grid outward, each point
    after a buffer cycle at +30 ps; its record cut at the first lost cycle, an early point whose
    next cycle lost its count taken as lost: early_loss; no cycle after a lost one enters a
    figure). With ``points`` (offsets, s) one short run a point after them (point_plan,
    _point_runs: the curve read at a caller's own offsets). ``sp`` is benches.model_bench.Spice
    (header, netlist, vdd, run folder). With ``k_t``
    (s/V) the runs are taken at the VCTRL where ring and counter run at ``period``
    (seek_at_lock), returned as vctrl_v; without it at ``v_lock``. Two more seeks at vctrl_v -+
    10 mV give the ring's period gain with the counter's loads there. With a pump ``code``
    (0 .. 7) the early run's deck also holds the PFD on the counter's REFD and DIV, the sampler,
    the bias and the pump at that code and T = 0, its OUT held at VCTRL (cap_body): that run's
    cycles lie on both sides of zero (its early points, and its buffer cycles, which land late),
    where the charge is fitted. The seeks and the late run keep the 8 fF estimates on DIV and
    REFD: the counter's outputs do not load the ring (at tt, 1.0 GHz, on the extraction, 21 Dec:
    a late run with the blocks and one without read the displacement at the same offset within
    0.3 ps, the lag within 0.4 ps and T0 within 0.02 ps; the figures of realign_runs with the
    blocks in the early run and without, rho within 0.0001, x0 within 0.01 ps), and they cost
    half the CPU a cycle that the blocks' run does.

    Returns a dict, seconds unless named: capture_early_s, capture_late_s (the extreme
    captured offsets x; early_full / late_full say the side captured every point it had),
    realign_factor, realign_memory_s, memory_slope (dimensionless: s of the next own edge per
    s of offset), zero_offset_s (x0), t_free_s (T0, the mean of the two runs' median last free
    periods), startup_periods_s (the first N = 6 periods after the parked start, from the seek
    run's first cycle, at the mux: REFM's fall of the start edge to the first own edge (OWN's
    fall), then own edge to own edge, to the 6th), cpu_s (the CPU time of its ngspice runs),
    cycles ({"late": , "early": } the runs' ibrim.realign.cycles dicts, as cut), plan (the
    (run, d, role) of every placed cycle), plan_d_s (the plan's offsets d in ps, in that order),
    period_s, vctrl_v, k_t_loaded_s_per_v (-dT/dVCTRL at vctrl_v, a centred difference of the
    seeks' periods), the curve (figures: curve_x_s, curve_e_s, curve_mx_s, curve_m_s), the held
    points' reach and the stalls (figures), and the replica skew (ibrim.realign.replica_skew,
    the larger in magnitude of the two runs': replica_skew_s, replica_skew_own_s,
    replica_skew_ref_s). With ``code`` also: charge_x_s and charge_q_c (the offset and the pump's
    net charge, C, positive when it would raise VCTRL, of each whole cycle of the early run from
    a settled phase whose charge window is clean: charge_points, cycle_charges; sorted by
    offset), charge_slope_a (charge_fit's g = -dQ/dx, A, over the captured points within 100 ps
    of the charge's zero), charge_zero_s (that zero, at T = 0), charge_fit_rms_c, and the PFD's
    both-on time in the early run (pump_on) as pump_on_s and pump_on_offset_s (the offset at the
    PFD of the cycle it was read in), or where it cannot be read pump_on_error (the reason; the
    model bench's noise runs fail on it, the other figures do not need it). A start
    cycle that is not whole or lands more than 60 ps off zero is placed once more from the run's
    own edge. Raises the caller's BenchError when a run fails or the seeks' period gain is not
    positive, and FigureError (a ValueError whose ``partial`` holds what was read: the capture
    limits and x0 where they were, T0, the start-up periods, vctrl_v, the CPU) when a figure
    cannot be read; ValueError on a bad code or period.

    ``plan``: "full", grid_plan at ``period`` and the fill runs; or "narrow", narrow_plan (the
    grid's points within NARROW_HALF of zero) with no fill runs, for points that only the
    small-signal rows read; the dict then holds plan_kind "narrow", and its capture limits are
    the plan's reach (early_full and late_full where every point was captured). Where the narrow
    plan's points do not reach past the fits' window on both sides (narrow_reach) or a figure
    cannot be read on them, the full plan is run as well and taken: plan_kind "full" and
    narrow_fallback (the reason). Any other value raises ValueError. ``kt_seeks``: False leaves
    out the two seeks at vctrl_v -+ 10 mV and k_t_loaded_s_per_v (a diagnostic that no figure of
    the model bench reads: the loop's K_T is the ring alone's, scaled by the loads' factor)."""
    code = check_code(code)
    if plan not in ("full", "narrow"):
        raise ValueError(f"realign_runs: plan {plan!r} is not 'full' or 'narrow'")
    kind = plan
    plan = grid_plan(period) if kind == "full" else narrow_plan()
    cpu0 = _cpu()
    t0 = T_START
    v_lock, s = seek_at_lock(sp, band, v_lock, k_t, CHEAP_STEP, "seek_cheap", period=period)
    out = {"period_s": float(period), "vctrl_v": v_lock, "plan_kind": kind}
    if kt_seeks:
        t_kt = [seek(sp, band, v_lock + dv, t0, CHEAP_STEP, f"seek_kt_{name}",
                     period=period)[0] for name, dv in (("lo", -KT_STEP), ("hi", KT_STEP))]
        try:
            out["k_t_loaded_s_per_v"] = loaded_k_t(t_kt[0], t_kt[1], KT_STEP)
        except ValueError as exc:
            raise _error(sp)(f"realign_runs: {exc}") from None

    def transients(plan, tag=""):
        """The late and the early run on ``plan`` (deck names realign_late<tag><try>, ...)."""
        runs = {}
        for name in ("late", "early"):
            d = [dd for dd, _ in plan[name]]
            s_run = s
            for tries in range(MAX_TRIES):
                c, t_free, x = sweep(sp, f"realign_{name}{tag}{tries}", band, v_lock, t0,
                                     s_run, d, CHEAP_STEP, short_after_loss=True,
                                     short_early=(name == "early"),
                                     code=code if name == "early" else None,
                                     tail=2.2e-9 * period / T_LOCK)
                c = mark_unreadable(c, d, t_free)
                if c["whole"][0] and abs(c["x"][0]) <= 60e-12:
                    break
                # place cycle 1 by the offset it had: shift the own edge by it
                s_run = (s_run[0], s_run[1], s_run[2] - c["x"][0], s_run[3])
            else:
                raise _error(sp)(f"realign_runs: the {name} run's start cycle landed at "
                                 f"{c['x'][0] * 1e12:.1f} ps (whole: {bool(c['whole'][0])}) in "
                                 f"{MAX_TRIES} tries")
            c = cut_after_loss(c) if name == "late" else early_loss(c, d, t_free)
            runs[name] = (c, t_free, x)
        return runs

    runs = transients(plan)
    if kind == "narrow":
        # the narrow plan must reach past the fits' window on both sides (narrow_reach); where it
        # does not, or a figure cannot be read on it, the full plan is run and its figures taken
        cs = {name: r[0] for name, r in runs.items()}
        try:
            why = narrow_reach(cs, figures([cs["late"], cs["early"]])["zero_offset_s"])
        except ValueError as exc:
            why = f"a figure could not be read on it ({exc})"
        if why is not None:
            out["narrow_fallback"] = why
            kind = out["plan_kind"] = "full"
            plan = grid_plan(period)
            runs = transients(plan, "_full")
    cs = {name: r[0] for name, r in runs.items()}
    t_free = float(np.mean([r[1] for r in runs.values()]))
    out.update({"t_free_s": t_free, "startup_periods_s": [float(p) for p in s[3]],
                "cycles": cs, "plan": [(name, dd, role) for name in ("late", "early")
                                       for dd, role in plan[name]],
                "plan_d_s": [dd * 1e12 for name in ("late", "early") for dd, _ in plan[name]]})
    try:
        f = figures([cs["late"], cs["early"]])
        fill = (_fill_run(sp, band, v_lock, t0, s, plan["early"], cs["early"], f, period)
                if kind == "full" else None)
        if fill is not None:
            for k, (r, fplan) in enumerate(zip(*fill)):
                runs[f"fill{k}"] = r
                cs[f"fill{k}"] = r[0]
                out["plan"] += [(f"fill{k}", dd, role) for dd, role in fplan]
                out["plan_d_s"] += [dd * 1e12 for dd, _ in fplan]
            f = figures(list(cs.values()))
        if points:
            # the caller's own points (point_plan), aimed by the first grid point's carry on
            # each side
            shift = {}
            for name in ("early", "late"):
                c = cs[name]
                if c["x"].size < 2 or not c["whole"][1] or plan[name][1][1] != name:
                    raise ValueError(f"the {name} run's first point was not read: the points "
                                     "cannot be aimed")
                shift[name] = c["x"][1] - plan[name][1][0]
            pplans = point_plan(points, shift["early"], shift["late"])
            for k, (r, pplan) in enumerate(zip(_point_runs(sp, band, v_lock, t0, s, pplans,
                                                           period, "point", False),
                                          pplans)):
                runs[f"point{k}"] = r
                cs[f"point{k}"] = r[0]
                out["plan"] += [(f"point{k}", dd, role) for dd, role in pplan]
                out["plan_d_s"] += [dd * 1e12 for dd, _ in pplan]
            f = figures(list(cs.values()))
        skews = [realign.replica_skew(x["own"], x["n1"], x["refm"], x["n2"], tf)
                 for _, tf, x in (runs["late"], runs["early"])]
        f["replica_skew_s"], f["replica_skew_own_s"], f["replica_skew_ref_s"] = \
            larger_skew(skews)
        if code is not None:
            c, _, x = runs["early"]
            cx, cq, cap = charge_points(c, x.get("icp"), f["capture_early_s"],
                                        f["capture_late_s"])
            o = np.argsort(cx, kind="stable")
            f["charge_x_s"], f["charge_q_c"] = cx[o], cq[o]
            f["charge_slope_a"], f["charge_zero_s"], f["charge_fit_rms_c"] = charge_fit(
                cx[cap], cq[cap])
            # the PFD's both-on time, for the noise runs' pump (which fail where it is missing)
            try:
                f["pump_on_s"], f["pump_on_offset_s"] = pump_on(c, x, getattr(sp, "vdd", None))
            except ValueError as exc:
                f["pump_on_error"] = f"the early run's UP and DN: {exc}"
    except ValueError as exc:
        pts = "; ".join(f"{name}: " + ", ".join(
            f"{a * 1e12:.1f} {b * 1e12:.1f} {int(w)}" for a, b, w in zip(c["x"], c["e"],
                                                                         c["whole"]))
            for name, c in cs.items())
        msg = f"realign_runs: {exc}; cycles (x, e in ps, whole): {pts}"
        part = dict(getattr(exc, "partial", {}), **out, cpu_s=_cpu() - cpu0)
        raise FigureError(msg, part) from None
    f.update(out)
    f["cpu_s"] = _cpu() - cpu0
    return f


def dense_runs(sp, band, v_lock, k_t=None):
    """The command bench's sweeps (module docstring, step 3): the seek, then the late and the
    early transient at a 5 ps time step, at the VCTRL of seek_at_lock. Returns ([(name,
    cycles)], T0, seek, VCTRL, (replica skew, [each run's (skew, own, ref)])): a run whose
    replica skew cannot be read raises ValueError."""
    t0 = T_START
    v_lock, s = seek_at_lock(sp, band, v_lock, k_t, DENSE_STEP, "seek")
    runs = []
    late = [0.0, 0.0]
    for dd in LATE_D:
        late += [dd, LATE_CARRY * dd]
    early = [0.0, 0.0]
    for dd in EARLY_D:
        early += [dd, 0.0, 0.0]
    t_free, skews = [], []
    for name, d in (("late", late), ("early", early)):
        c, tf, x = sweep(sp, name, band, v_lock, t0, s, d, DENSE_STEP, short_after_loss=True)
        runs.append((name, c))
        t_free.append(tf)
        skews.append(realign.replica_skew(x["own"], x["n1"], x["refm"], x["n2"], tf))
    # the replica skew: the larger in magnitude of the two runs' (each run's own and reference
    # parts printed)
    skew = larger_skew(skews)
    return runs, float(np.mean(t_free)), s, v_lock, (skew, skews)


def larger_skew(skews):
    """The replica skew of the figure: of the runs' (skew, own part, reference part), each from
    realign.replica_skew, the one whose skew is the larger in magnitude, sign kept (the first of
    equal ones). Raises ValueError on fewer than two runs or a skew that is not a finite
    number."""
    if len(skews) < 2:
        raise ValueError(f"replica skew: {len(skews)} run(s), two expected (late and early)")
    for k in skews:
        if len(k) != 3 or not all(isinstance(v, (int, float, np.floating)) and np.isfinite(v)
                                  for v in k):
            raise ValueError(f"replica skew: {k!r} is not three finite numbers")
    return max(skews, key=lambda k: abs(k[0]))


def write_points(path, runs):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["run", "cycle", "offset_ps", "displacement_ps", "lag_ps", "whole"]
                   + [f"dev{i}_ps" for i in range(1, N_CAP)])
        for name, c in runs:
            for k in range(c["x"].size):
                w.writerow([name, k + 1, f"{c['x'][k] * 1e12:.3f}", f"{c['e'][k] * 1e12:.3f}",
                            f"{c['lag'][k] * 1e12:.3f}", int(c["whole"][k])]
                           + [f"{v * 1e12:.3f}" for v in c["dev"][k]])


def main():
    from benches.model_bench import BenchError, Spice, band_search, lock_point
    sp = Spice()
    cpu0 = _cpu()
    band, f06, _ = band_search(sp, 10)
    v_lock, k_t, _ = lock_point(sp, band, 10, f06[band])
    cpu_lock = _cpu() - cpu0
    try:
        cheap, cheap_err = realign_runs(sp, band, v_lock, k_t), None
    except FigureError as exc:
        cheap, cheap_err = exc.partial, str(exc)
    cpu1 = _cpu()
    runs, t_free, s, v_run, (skew, skews) = dense_runs(sp, band, v_lock, k_t)
    cpu_dense = _cpu() - cpu1
    write_points(sp.dir / "capture_points.csv",
                 runs + [(f"realign_runs_{k}", c) for k, c in cheap.get("cycles", {}).items()])
    try:
        f, f_err = figures([c for _, c in runs]), None
    except FigureError as exc:
        f, f_err = exc.partial, str(exc)
    print(f"* capture bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {sp.vdd} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C; band {band}, VCTRL held at {v_run:.4f} V (the ring and counter at the lock period; the ring alone's lock point {v_lock:.4f} V), "
          f"N = {N_CAP} (schematic)")
    print(f"* seek (5 ps step): REF to REFM {s[1] * 1e12:.1f} ps; first periods at the mux "
          "(ps): " + " ".join(f"{p * 1e12:.1f}" for p in s[3]))
    print("* per cycle (dense sweeps, 5 ps step): run cycle x_ps e_ps lag_ps whole "
          "dev_ps (the free periods after it, minus T0)")
    for name, c in runs:
        if c["x"].size < c["placed"]:
            print(f"* {name}: {c['x'].size} of {c['placed']} placed cycles in the record (the "
                  f"ring stalled after a cycle that lost its edge; no cycle after a lost one "
                  f"enters a figure)")
        for k in range(c["x"].size):
            print(f"* {name} {k + 1} {c['x'][k] * 1e12:.1f} {c['e'][k] * 1e12:.1f} "
                  f"{c['lag'][k] * 1e12:.1f} {int(c['whole'][k])} "
                  + " ".join(f"{v * 1e12:.2f}" for v in c["dev"][k]))
    for side, full, lost in (("early", f["early_full"], f["first_lost_early_s"]),
                             ("late", f["late_full"], f["first_lost_late_s"])):
        print(f"* {side} side: " + ("every point captured: the range reaches at least the "
                                    "figure" if full else
                                    f"first point not captured at {lost * 1e12:.1f} ps")
              + f"; held points (N periods, the edge held) out to {f[f'held_{side}_s'] * 1e12:.1f}"
              + " ps, " + ("then a stall (the model's limit)" if f[f"stall_{side}"] else
                           "no stall (no limit in the model)"))

    def opt(d, k, scale, fmt, unit=""):
        return format(d[k] * scale, fmt) + unit if k in d else "not read"
    full = [f" ({k} side full)" for k in ("early", "late") if cheap.get(f"{k}_full")]
    print(f"* realign_runs ({CHEAP_STEP * 1e12:.0f} ps step, {len(cheap.get('plan', []))} cycles "
          f"in two runs, the model bench's; no PFD or pump): capture "
          f"{opt(cheap, 'capture_early_s', 1e12, '.1f')} / "
          f"{opt(cheap, 'capture_late_s', 1e12, '.1f', ' ps')}{''.join(full)}, factor "
          f"{opt(cheap, 'realign_factor', 1, '.4f')}, memory "
          f"{opt(cheap, 'realign_memory_s', 1e12, '.2f', ' ps')}, pattern "
          f"{opt(cheap, 'realign_pattern_s', 1e12, '.2f', ' ps')}, memory slope "
          f"{opt(cheap, 'memory_slope', 1, '.4f')}, x0 {opt(cheap, 'zero_offset_s', 1e12, '.2f', ' ps')}, "
          f"T0 {opt(cheap, 't_free_s', 1e12, '.2f', ' ps')}, held points to "
          f"{opt(cheap, 'held_early_s', 1e12, '.1f')} / "
          f"{opt(cheap, 'held_late_s', 1e12, '.1f', ' ps')}"
          + "".join(f", {k} side: a stall beyond" for k in ("early", "late")
                    if cheap.get(f"stall_{k}"))
          + f", CPU {cheap['cpu_s']:.1f} s")
    if cheap_err:
        print(f"* realign_runs failed: {cheap_err}")
    print("* replica skew (OWN's fall less n1's in the free cycles, REFM's less n2's on the "
          "reference edges the window took; medians): " + "; ".join(
              f"{name} run {sk[1] * 1e12:+.2f} / {sk[2] * 1e12:+.2f} ps"
              for (name, _), sk in zip(runs, skews))
          + f"; realign_runs {opt(cheap, 'replica_skew_own_s', 1e12, '+.2f')} / "
          f"{opt(cheap, 'replica_skew_ref_s', 1e12, '+.2f', ' ps')}")
    print(f"* CPU: band search and lock point {cpu_lock:.1f} s, realign_runs "
          f"{cheap['cpu_s']:.1f} s, dense sweeps {cpu_dense:.1f} s")
    print(f"band = {band}")
    print(f"lock_vctrl_v = {v_lock:.4f}")
    print(f"capture_vctrl_v = {v_run:.4f}")
    print(f"k_t_ns_per_v = {k_t * 1e9:.4f}")
    print(f"t_free_ps = {t_free * 1e12:.3f}")
    print(f"zero_offset_ps = {f['zero_offset_s'] * 1e12:.2f}")
    print(f"capture_early_ps = {f['capture_early_s'] * 1e12:.2f}")
    print(f"capture_late_ps = {f['capture_late_s'] * 1e12:.2f}")
    if f_err:
        # the capture limits are printed; the figures that could not be read are not
        raise ValueError(f"dense sweeps: {f_err}")
    print(f"memory_slope = {f['memory_slope']:.4f}")
    print(f"realign_factor = {f['realign_factor']:.4f}")
    print(f"realign_memory_ps = {f['realign_memory_s'] * 1e12:.2f}")
    print(f"realign_pattern_ps = {f['realign_pattern_s'] * 1e12:.2f}")
    print(f"replica_skew_ps = {skew[0] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    from benches.model_bench import BenchError
    try:
        sys.exit(main())
    except (BenchError, ValueError) as e:
        print(f"capture bench: {e}", file=sys.stderr)
        sys.exit(1)
