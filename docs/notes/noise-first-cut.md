# Noise runs and rj_ps: first cut

Files: `benches/noise_runs.py` (the runs), `ibrim/noise.py` (their math), `ibrim/model.py` (the
slow-noise inputs and the jitter budget), `benches/model_bench.py` (step 6, rj_ps and its parts),
`benches/plot_noise.py` (docs/plots/phase_noise_tt.png); tests `tests/test_noise.py`,
`tests/test_model_noise.py`.

## What the bench does

At N = 10 (not at the standby points), after the lock point: a short run finds the ring's
transitions; one transient of three copies of the free ring (two take 20 charge kicks of 1 fC,
four on each node of the loop FB, fbi, n1, m, a1, the third is the unkicked reference) gives the
timing sensitivity of each node against phase; .noise of the ring frozen at 8 uniform phases and
at the fast nodes' crossings gives each device's current noise at each held node, fitted as
a + b / f; .noise of the pump, bias and lpf into the held VCTRL, idle and with UP and DN on. The
model carries the ring's white period jitter as sigma_stage, its flicker as a period deviation
k_u / |f| constant over a reference cycle, and the pump's noise charge as steps of the period
offset (model docstring, "Slow noise"). All of it is an estimate: ngspice has no periodic noise
analysis and its devices are silent in transient.

Figures (`signoff sim signoff/ibrim.toml model --corner C --at ratio=10 -j 2`, schematic, the
netlist of this working tree with the bank's off-plate holders):

| corner | band, lock VCTRL | sigma_T (period) | rj_ps | ring white | ring flicker | pump |
|---|---|---|---|---|---|---|
| tt, 27 C | 3, 0.712 V | 295.8 fs | 0.577 | 0.475 | 0.309 | 0.109 |
| ss, 125 C | 0, 0.691 V | 386.0 fs | 0.691 | 0.618 | 0.297 | 0.087 |
| ff, -40 C | 8, 0.772 V | 231.6 fs | 0.491 | 0.372 | 0.300 | 0.111 |

(ps rms, 1 to 50 MHz.) At the temperature points of the same runs: tt -40 C 0.505, tt 125 C 0.664,
ss -40 C 0.587, ff 125 C 0.812 ps (the largest). The starved stages carry about 50 to 60 % of the
white variance, inv0 20 to 30 %, the mux 10 to 25 %; the VCTRL mirror (Mmbp, Mmbn) carries about
40 % of the flicker at tt.

## Failures met, their causes and fixes

1. **The kick shifts read against the ring's own period were off by 10 ps a period.** The first
   dev runs (one ring, kicks every 3 periods) took the free period from the periods before the
   first kick: the ring's period still falls from 1020 to 996 ps over its first 7 periods after
   EN, and (before the bank's holders) rose by ~0.1 ps a period afterwards (the floating plates,
   docs/notes/ring-second-state.md). Fix: an unkicked copy of the ring in the same transient;
   each shift is the kicked copy's edge time minus the reference's, so drift and start-up cancel
   exactly (same netlist, same time grid).
2. **A kick's effect was not settled on the next FB edge.** A kick on a node upstream of FB just
   before FB's edge reaches FB only a period later, and a kick on a starved node relaxes over up
   to 0.9 of a period (3 % criterion, dev run at tt). Fix: read every edge of every loop node and
   take the shift on the last edge before the copy's next kick, at least 0.9 of a period after the
   kick; kicks of a copy 1.2 periods apart (at 1.1 the window had no edge when it fell in the 0.18
   period gap between a1's and FB's edges).
3. **Uniform kicks missed the fast nodes' sensitivity.** With 4 kicks a node spread over the
   cycle, the narrow peaks of fbi, n1 and m (0.1 to 0.15 of a period wide, at their own
   transitions) fell between kicks: sigma_T came out 229 fs against 350 fs from a dense dev run
   (24 and 16 kicks a node, band 2, 0.570 V, tt, the netlist before the holders). And the kicks,
   timed on a grid that did not start at an FB edge, landed 0.06 to 0.1 of a period off their
   targets. Fix: a short run (T/50) gives each node's transitions and the FB edges; kicks of a
   fast node (20-80 % transitions under 0.1 of a period) sit at -0.03 and +0.01 of a period from
   each of its crossings, timed on those FB edges, and its sensitivity is taken as its own slope
   -dv/dt with one scale for its rising and one for its falling transition fitted to its four
   kicks (the residuals printed: 4 to 43 %, m at ff the worst); the frozen .noise also runs at
   each fast node's crossings. Against a dense run on the current netlist the bench now reads
   8 % low in rj (below).
4. **An extra crossing pair at 125 C gave rj_ps = 101.9 ps.** A kick on a1 during its slow
   transition pushed it back across VDD/2; pairing edges by index then shifted by one edge.
   Fix: pair each kicked edge with the nearest reference edge (within 0.1 of a period, mutual
   nearest; ibrim.noise.match_edges, tested with a glitch pair).
5. **The frozen .noise read 88 % of a node's noise.** Only the loop gates' devices were read;
   the bank's new off-plate holders (pmos between plate and ring node) add noise at a1 and FB.
   Fix: every MOS device of ibrim_ring is read, and their sum must equal the total (0.1 %).
6. **2 fC kicks on fbi near its transition were not linear** (1, 2, 4 fC at tt: the shift per
   charge changed by -11 %, +37 % at the edge of its peak; on FB, a1 and m within 3 to 5 %).
   Fix: 1 fC kicks.
7. **CPU.** The ring costs 0.6 to 0.7 s of CPU a simulated period a copy at T/200 (the ring of
   74 devices, 3 Newton iterations a step); 20 kicks in three copies take ~14 periods, ~30 s. The
   whole point takes 61.3 s of CPU at tt against ~21 s without the noise runs: about 40 s more a
   point, over the ~25 s aimed at. The bench runs the noise at 3 of the 5 ratio-10 points of a
   corner (not at the standby points).

## Checks made by hand (not part of the bench)

- Kick linearity: the bench's kicks deck at 1, 2 and 4 fC (tt, band 3, 0.712 V): shifts above
  0.5 ps agree within 3 % between 1 and 2 fC on FB, a1 and m, within 11 % on fbi.
- The model's slow-noise spectra against a time-domain run of its recursion (white inputs,
  40000 cycles): within 12 % at 2, 8 and 30 MHz (tests/test_model_noise.py).
- Sampling against a dense run (tt, band 3, 0.712 V, this netlist): 24 kicks on each of a1 and FB
  and 16 on each of n1, m and fbi (1 fC, one ring, kicks 3 periods apart, each shift read two
  periods on against the neighbouring clean periods), with .noise at 24 uniform frozen phases:
  sigma_T 319.5 fs and k_u 9.01e-28 s^2 (rj 0.625 ps: white 0.513, flicker 0.339), against the
  bench's 295.8 fs and 7.50e-28 s^2 (rj 0.577 ps): the bench's 20 kicks read about 8 % low in
  rj. White shares by node in the dense run: FB 35 %, a1 29 %, fbi 20 %, n1 9 %, m 6 %.

The shifts are read as differences between two copies on one time grid (max step T/200), so the
step's own edge error (~2 ps absolute at 5 ps, docs/notes/time-step.md) should largely cancel in
them; that was not checked with another step.

## Not done

- The PFD's both-on time (200 ps) is assumed, not simulated here (the PFD is not among the
  bench's cells); the pump's part is the smallest of the three.
- The reference's own noise is not in rj_ps (taken as clean); nor is the select counter's, the
  output buffer's or the supply's.
- White noise is taken as white at every frequency (a + b / f fitted to 1 kHz to 1 GHz); the
  frozen ring holds its five loop nodes and lets the stack and mirror nodes settle to DC.
- Flicker is a period deviation constant over a reference cycle (valid well below 100 MHz); a
  device reaching two nodes is taken in phase at both.
- Mismatch, layout extraction: none.
