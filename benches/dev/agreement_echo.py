#!/usr/bin/env python3
"""Development aid: the step's echo in the agreement bench, cycle by cycle, term by term.

    python3 benches/dev/agreement_echo.py RUN_FOLDER VDD [SCRATCH] [--grid-only]

RUN_FOLDER is a finished agreement bench's folder (spec/agreement/CORNER_ratio_10 of a `signoff
sim signoff/ibrim.toml agreement --corner C` run: its header.spice, cells.spice and the step runs'
loop_late.txt and loop_early.txt). The probe runs benches/agreement_bench.py's main once more in
SCRATCH (default: RUN_FOLDER/../echo_probe), with its block and capture runs simulated again
there (the same decks as the bench's; the project keeps no run cache, so they cost what the
bench's own do; the bench's step points beside the grid are left out with --grid-only, as the
bench ran before them) and its launch and step runs read from RUN_FOLDER's records in place of
ngspice runs, and takes the model's recursion's
inputs from its call of ibrim.model.step_response. For each step it prints, for the cycles from
the one before the step to k + 6, each less the cycle before the step's:
  x     the offset: transistors REFD's rise less DIV's nearest rise at the PFD's inputs (the
        replicas of the mux's paths; a diagnostic, the replicas' skew off), model x_k at the mux
  e     the realignment error at CLKOUT (the block list's definition, less the cycle before)
  e(x)  the model's curve at the transistors' offset, less the curve at the offset of the cycle
        before (what the curve gives where the transistors landed)
  M     the next own edge's shift: the sum of the free periods' deviations after the replaced
        edge from the cycle's own period (transistors: the mean of its last two free periods;
        model: its memory m_k), less the cycle before
  m(x)  the model's curve of M at the transistors' offset, less at the cycle before's
  dV    VCTRL's move over the cycle (mV; transistors sampled VSAMPLE before each REF edge, model
        v_k), less the cycle before's; q(x) the model's pump on the transistors' offset
  e_def the model's error read from its edges by the block list's definition (the replaced
        period less the mean of the N - 1 free periods before it), less the cycle before: it
        differs from the model's e by the memory of the cycle before over N - 1
It writes no figure: every number is a development probe's, on the run's records and the model.
"""
import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
for p in (ROOT, ROOT / "benches"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import agreement_bench as ab  # noqa: E402
import model_bench as mb  # noqa: E402
from ibrim import measure, model as m, wave  # noqa: E402


def replay(src, vdd, scratch, grid_only=False):
    """benches/agreement_bench.py's main in ``scratch`` on the run's records (module docstring);
    returns the model's calls of step_response (late, then early): their arguments."""
    scratch.mkdir(parents=True, exist_ok=True)
    for f in ("header.spice", "cells.spice"):
        shutil.copyfile(src / f, scratch / f)
    os.environ.update(SIGNOFF_DIR=str(scratch), SIGNOFF_HEADER=str(scratch / "header.spice"),
                      SIGNOFF_NETLIST=str(scratch / "cells.spice"), SIGNOFF_VDD=vdd,
                      SIGNOFF_RATIO="10")
    # ngspice's start-up file: the run's own (signoff writes it beside spec/)
    os.environ.setdefault("SPICE_USERINIT_DIR", str(src.parents[2] / "spice"))
    calls = []

    def start(sp, runs):
        return [r[0] for r in runs]

    def finish(sp, procs):
        return [wave.read_wrdata(src / f"{name}.txt", ab.NAMES) for name in procs]

    real_step = m.step_response

    def step(ring, v0, n, icp, intervals, c=m.C_LOOP, capture=None, **kw):
        calls.append(dict(ring=ring, v0=v0, n=n, icp=icp, intervals=np.array(intervals), c=c,
                          capture=capture, kw=kw))
        return real_step(ring, v0, n, icp, intervals, c, capture=capture, **kw)

    saved = ab.start_loops, ab.finish_loops, m.step_response, ab.step_points
    ab.start_loops, ab.finish_loops, m.step_response = start, finish, step
    if grid_only:
        ab.step_points = lambda *a, **k: []
    try:
        ab.main()
    finally:
        ab.start_loops, ab.finish_loops, m.step_response, ab.step_points = saved
    return calls


def main():
    args = [a for a in sys.argv[1:] if a != "--grid-only"]
    src = Path(args[0]).resolve()
    vdd = args[1]
    scratch = (Path(args[2]) if len(args) > 2 else src.parent / "echo_probe").resolve()
    calls = replay(src, vdd, scratch, "--grid-only" in sys.argv[1:])
    vdd_f = float(vdd)
    k1, n = ab.K1, ab.N_OF_BENCH
    for name, call in zip(("late", "early"), calls):
        wv = wave.read_wrdata(src / f"loop_{name}.txt", ab.NAMES)
        t_ref = wave.crossings(*wv["ref"], vdd_f / 2, "rise")
        t_clk = wave.crossings(*wv["clkout"], vdd_f / 2, "rise")
        t_refd = wave.crossings(*wv["refd"], vdd_f / 2, "rise")
        t_div = wave.crossings(*wv["div"], vdd_f / 2, "rise")
        k_last = t_ref.size - 1
        e_t, _ = ab.transistor_errors(t_clk, t_ref, k_last)
        lat = measure.start_latency(t_clk, t_ref)
        # the transistors: per REF edge k, the replaced edge's index, its free periods after it
        jt = np.array([int(np.argmin(np.abs(t_clk - (t_ref[k] + lat)))) for k in
                       range(1, k_last + 1)])
        free = [np.diff(t_clk[j:j + n]) if j + n <= t_clk.size else np.full(n - 1, np.nan)
                for j in jt]
        x_t = np.full(k_last, np.nan)
        for k in range(1, k_last + 1):
            rd = t_refd[np.argmin(np.abs(t_refd - t_ref[k]))]
            x_t[k - 1] = rd - t_div[np.argmin(np.abs(t_div - rd))]
        t_v, v_v = wv["vctrl"]
        vs = np.interp(t_ref[1:] - ab.VSAMPLE, t_v, v_v)
        dv_t = np.diff(vs)           # dv_t[k - 1]: from edge k's sample to edge k + 1's
        # the model
        kw = dict(call["kw"])
        run = m.realign_run(call["ring"], call["v0"], call["n"], call["icp"], call["intervals"],
                            call["c"], kw["rho"], kw["mu"], kw["x0"], start="settled",
                            curve=kw["curve"], capture=call["capture"])
        cv = kw["curve"]
        edges = run["edges"]
        e_def = np.full(len(edges), np.nan)
        m_m = np.full(len(edges), np.nan)
        for k in range(len(edges)):
            m_m[k] = edges[k][1] - edges[k][0] - (edges[k][2] - edges[k][1])
            if k:
                e_def[k] = (edges[k][0] - edges[k - 1][-1]) - np.mean(np.diff(edges[k - 1]))
        # the transistors' memory: each free period less the cycle's own period (the mean of its
        # last two free periods, where the memory has died away)
        m_t = np.array([np.sum(f - np.mean(f[-2:])) for f in free])
        t0_free = np.mean(free[k1 - 3][-2:])
        dv_m = np.diff(run["v"])
        i0 = k1 - 2                                # the cycle before the step (array index)
        q_over_c = call["icp"] / call["c"]

        def safe(f, x):
            try:
                return f(x)
            except ValueError:
                return np.nan
        print(f"\n* echo probe, {name} step (REF edge {k1} on); cycle: x_t x_m | e_t e_m "
              "e(x_t) e_def | M_t M_m m(x_t) | dV_t dV_m q(x_t) (ps, mV; each less the cycle "
              "before's)")
        for i in range(i0, min(i0 + 8, k_last - 1)):
            k = i + 1
            print(f"*  k {k:2d}: x {x_t[i] * 1e12:8.2f} {run['x'][i] * 1e12:8.2f} | "
                  f"e {(e_t[i] - e_t[i0]) * 1e12:8.2f} {(run['e'][i] - run['e'][i0]) * 1e12:8.2f} "
                  f"{(safe(cv.e, x_t[i]) - safe(cv.e, x_t[i0])) * 1e12:8.2f} "
                  f"{(e_def[i] - e_def[i0]) * 1e12:8.2f} | "
                  f"M {(m_t[i] - m_t[i0]) * 1e12:8.2f} {(m_m[i] - m_m[i0]) * 1e12:8.2f} "
                  f"{(safe(cv.m, x_t[i]) - safe(cv.m, x_t[i0])) * 1e12:8.2f} | "
                  f"dV {(dv_t[i] - dv_t[i0]) * 1e3:7.3f} {(dv_m[i] - dv_m[i0]) * 1e3:7.3f} "
                  f"{-q_over_c * (x_t[i] - x_t[i0]) * 1e3:7.3f}")
        print(f"* {name}: free periods after the replaced edge (ps less {t0_free * 1e12:.2f}), "
              "cycles k - 1 .. k + 3: " + "; ".join(
                  " ".join(f"{(p - t0_free) * 1e12:+.1f}" for p in free[i])
                  for i in range(i0, i0 + 5)))


if __name__ == "__main__":
    main()
