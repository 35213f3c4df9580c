# Noise runs and rj_ps: first cut

Files: `benches/noise_runs.py` (the runs), `ibrim/noise.py` (their math), `ibrim/model.py` (the
slow-noise inputs and the jitter budget), `benches/model_bench.py` (step 6, rj_ps and its parts),
`benches/plot_noise.py` (docs/plots/phase_noise_tt.png); tests `tests/test_noise.py`,
`tests/test_model_noise.py`.

## What the bench did (first cut)

The second cut (the section "Second cut" below) changed how the kicks are timed, placed and
spaced and the number of frozen phases; this section and the next two describe the first cut.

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

- The PFD's both-on time was an assumed 200 ps (the PFD was not among the bench's cells); since
  21 Dec it is read at each point in the early capture run (the section "The pump's both-on
  time, measured" below). The pump's part is the smallest of the three.
- The reference's own noise is not in rj_ps (taken as clean); nor is the select counter's, the
  output buffer's or the supply's.
- White noise is taken as white at every frequency (a + b / f fitted to 1 kHz to 1 GHz); the
  frozen ring holds its five loop nodes and lets the stack and mirror nodes settle to DC.
- Flicker is a period deviation constant over a reference cycle (valid well below 100 MHz); a
  device reaching two nodes is taken in phase at both.
- Mismatch, layout extraction: none.

## Second cut: the fit at ff, and the CPU

### The failure at ff

At ff (band 6, 0.6035 V, the ring before its replica inverters fbr and fbo) node m's slope fit
had a 56 % residual, m's stage carried 95 % of the white jitter and rj_ps read 4.95 ps
(`signoff sim signoff/ibrim.toml model --corner ff --at ratio=10`, reproduced). m's kicks had
landed at phases 0.72, 0.26, 0.79 and 0.22 of the period against targets 0.635, 0.118, 0.675 and
0.158: 0.09 to 0.12 of a period late, past m's transitions (20-80 % in 0.026 to 0.032 of a
period), where its slope is almost zero; the fit's scale blew up and gave m a peak sensitivity of
58 to 63 ps/fC (the dense run below: 1.3 ps/fC). fbi's and n1's kicks landed 0.01 to 0.12 of a
period late too.

Cause: the kicks were timed on the short run's FB edges (4.6 periods at T/50), continued past its
end with its last period, 1005.0 ps against the kicks run's 995.2 ps: the ring was still starting
(1037, 1011, 1000, 997 ps for its first periods at T/200) and the coarse step lengthens each
period by ~4 ps (its edges 3, 7, 12, 17 ps late on its first four). Ten periods on, the kicks were
0.1 of a period late. At tt the same error was smaller, so the fit looked plausible there.

Fix (benches/noise_runs.py): the unkicked copy r runs alone first, on the kicks run's step
(T/200, trap, from the same start), to the end of the kicks; the kicks are timed on its own FB
edges (no extrapolation) and the two kicked copies run in a second transient; each kick's phase,
read on r's edges, must lie within 0.005 of a period of its target or the bench fails
(ibrim.noise.check_aim). r alone and r among three copies agree within 0.01 ps over their first
six periods at ff, so the shifts still cancel start-up and drift. The short run now only sizes
r's run. With this alone (20 kicks as before) ff read rj 0.516 ps, m's stage 3 % of the white.
m's fit residual stayed large (48 % at ff, 29 % at tt): its sensitivity is not the shape of its
slope (below).

### Dense runs

Development runs (build/, not in the bench): 228 kicks of 1 fC at the bench's points, 24 spread
over the cycle on each of FB and a1 and, on each of fbi, n1 and m, 27 from -0.20 to +0.06 of a
period about each crossing (0.01 apart) plus 6 spread; 8 kicked copies in two transients against
one run of r; .noise at 24 uniform phases plus 9 about each fast node's crossings (all nodes
read); sensitivities interpolated linearly between kicks, no shape assumed. About 375 s of CPU
each.

| point (netlist) | sigma_T | k_u (s^2) | rj_ps | white | flicker |
|---|---|---|---|---|---|
| tt, band 2, 0.5925 V (before fbr, fbo) | 336.8 fs | 7.74e-28 | 0.637 | 0.543 | 0.311 |
| ff, band 6, 0.6035 V (before fbr, fbo) | 271.6 fs | 5.70e-28 | 0.529 | 0.440 | 0.263 |
| ff, band 6, 0.5749 V (with fbr, fbo) | 301.9 fs | 5.64e-28 | 0.569 | 0.488 | 0.263 |
| tt, band 3, 0.6983 V (with fbr, fbo) | 345.9 fs | 9.56e-28 | 0.666 | 0.556 | 0.348 |

A first dense run at ff with the fast nodes' kicks from -0.06 only read 281.1 fs: the dense
figure itself moves by ~3 % with its sampling.

What they show: a fast node's sensitivity is wider than its slope. It peaks 0.01 to 0.02 of a
period before its VDD/2 crossing, has a lead-in while the node driving it moves (fbi's from 0.93
of the period, while FB falls) and a tail while the node it drives moves (m: 0.3 to 0.4 ps/fC
over a1's slow transition, up to 0.15 of a period past its own crossing). FB's and a1's are
broad, plateau-like, 2 to 3 ps/fC at the ends, peaking just before their own crossings; four
kicks with linear interpolation lose 2 to 4 % of sigma_T on each (a Fourier interpolation of the
same four gains 3 to 5 % at ff: neither is better; their slope's shape loses 4 to 8 %). White
shares by node (each node's sensitivity alone, the first two runs): tt FB 37 %, a1 29 %, fbi 19
%, n1 10 %, m 6 %; ff FB 36 %, a1 28 %, fbi 25 %, n1 7 %, m 5 %.

Sampling the dense data as the bench does (a script, same runs): with the first cut's kicks
(fast nodes at -0.03 and +0.01 of each crossing) a fast node's own white part read 0.50 (m, ff)
to 1.15 (n1, ff) of the dense one; with one kick a transition at -0.02, 0.75 (n1, tt) to 1.32
(m, ff). With the dense sensitivities, .noise at 8 uniform phases and the fast crossings reads
sigma_T 2 to 3 % over the dense phases and k_u 10 % (tt) to 22 % (ff) over; with the bench's
sensitivities k_u reads -15 % (tt) to +26 % (ff): the flicker part is the least certain one.

### CPU, change by change (the noise part of one point)

Measured at ff by running the decks of one point (first cut and second cut) side by side at the
same machine load: 56.9 s of CPU for the first cut's decks (prerun 1.9, kicks 41.0, frozen 11.2,
pump 2.8), 36.7 s after changes 1 to 4. CPU times on this shared machine move by up to 30 % with
the load, so the other figures are from runs next to each other. rj in each step, ff and tt
(the first two dense runs' points, the ring before fbr and fbo; a development driver calling
noise_estimate):

| step | change | CPU (s) ff / tt | rj ff | rj tt |
|---|---|---|---|---|
| 0 | first cut, kicks timed on the short run | 52 / - | 4.953 | - |
| 1 | r in its own run, kicks on its edges, aim checked | 53 / - | 0.516 | - |
| 2 | .noise operating points straight to gmin stepping (noopiter) | 51 / - (frozen 12.0 -> 7.5) | 0.516 (same spectra) | 0.589 (1 and 2) |
| 3 | next kick 30 ps after the edge the last one is read on (was 1.2 periods after it) | 41 / 40 | 0.519 | 0.588 |
| 4 | 14 kicks: one on each transition of a fast node, at -0.02 | 39 / 39 | 0.538 | 0.597 |
| 5 | first kick after 1.2 periods (was 2), plan started at that phase | 36 / 34 | 0.545 | 0.599 |
| 6 | 6 uniform frozen phases (was 8) | 33 / 32 | 0.544 | 0.617 |
| dense | (the same points) | ~375 | 0.529 | 0.637 |

(2: the direct Newton iteration failed at every held phase before gmin stepping found the point:
the 46 operating points took 7.8 s of 12.0.) The span of the kick runs fell from 16.7 to 9.6
periods (steps 3 to 5). After the six steps the bench reads rj 3 % over the dense run at ff and
3 % under it at tt, against -2 % and -8 % for the first cut's sampling with its timing mended.
Still over the 25 s aimed at: the two transients (r alone, then two copies) cost 22 to 23 s of
the 33 (0.7 to 0.8 s of CPU a simulated period a copy at T/200), the frozen .noise 6, the pump's
.noise 3, the short run 2. Fewer than 14 kicks would take a slow node below four, or a fast
node's transition without a kick.

### Figures after the second cut

`signoff sim signoff/ibrim.toml model --corner C --at ratio=10 -j 2` (schematic, the working
tree's netlist with the ring's inverters fbr and fbo on FB, which now drive the release's NOR
and the OWN replica in place of fbi; the same ring in the three runs), at each corner's own
temperature:

| corner | band, lock VCTRL | sigma_T | k_u (s^2) | rj_ps | ring white | ring flicker | pump | white by stage (the node it drives) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 3, 0.6983 V | 339.0 fs | 1.08e-27 | 0.668 | 0.545 | 0.370 | 0.111 | inv0 (fbi) 32 %, inv2 (FB) 29 %, inv1 (a1) 25 %, n1 7 %, m 6 % |
| ss, 125 C | 0, 0.6965 V | 364.9 fs | 8.19e-28 | 0.676 | 0.584 | 0.328 | 0.088 | inv2 (FB) 36 %, inv0 (fbi) 27 %, inv1 (a1) 16 %, n1 11 %, m 9 % |
| ff, -40 C | 6, 0.5749 V | 309.8 fs | 7.07e-28 | 0.595 | 0.501 | 0.294 | 0.129 | inv0 (fbi) 38 %, inv2 (FB) 29 %, inv1 (a1) 21 %, n1 5 %, m 5 % |

(ps rms, 1 to 50 MHz; the stages are the device instances xi0, xs2, xs1, xn1, xm.) The ff figure
is no longer the odd one: 0.595 ps against the dense run's 0.569 ps at the same point (+4.5 %;
white +2.6 %, flicker +12 %); tt 0.668 ps against 0.666 ps (+0.4 %; white -2 %, flicker +6 %).
The dense runs' white shares by stage: ff inv2 32 %, inv0 31 %, inv1 26 %, n1 5 %, m 4 %; tt inv2
32 %, inv1 27 %, inv0 25 %, n1 9 %, m 7 % (the bench gives inv0 7 points more). ss has no
dense run. The noise part of a point, its decks run again side by side with the first cut's ff
decks: ff 34.3 s (first cut 57.0 s at the same load), tt 36.1 s, ss 35.0 s (prerun 1.8 to 2.0,
r 7.2 to 8.0, kicks 15.0 to 16.8, frozen 6.3 to 6.9, pump 3.0 to 3.1; load average 6). The
ring's lower lock VCTRL at ff on this netlist (0.575 V against 0.6035 V) raises its jitter
against the earlier point (0.544 ps). The model bench's whole run at ff (five points, the noise
at two) took 222 s of CPU against 280 s for the first cut on the earlier netlist.

Kick size at the ff point (the bench's 14 kicks, a development driver): rj 0.597 ps with 0.5 fC,
0.595 with 1 fC, 0.582 with 2 fC: 1 fC is within 0.3 % of the smaller kicks.

### Not done (second cut)

- A dense run at ss; the dense runs' own sampling error (~3 %) is not bounded further.
- The fast nodes' shape model is still the slope; a model with the lead-in and the tail (the
  neighbouring nodes' slopes) was not tried.
- The noise runs run twice a corner under `--at ratio=10`: at the corner's own temperature given
  explicitly and at the default temperature, the same point (ss: temp=125 and the unmarked point).

## The pump's both-on time, measured

The pump's both-on state (UP and DN on, run 4 of benches/noise_runs.py) lasted an assumed 200 ps
a cycle, the reset delay of the PFD's header before its set/reset latches. The pfd_pulse bench
(benches/pfd_pulse.sp, on the cells of 46421d8) reads both_on_ps 485 / 734 / 340 ps at tt / ss /
ff, so the pump's part read low by about the square root of the ratio. The bench shares no
result with another bench, so the model bench now reads the time itself at each point, in a run
it already makes: the early capture run (benches/capture_bench.py, realign_runs with the pump
code) holds the PFD and the pump on the counter's REFD and DIV, and now writes v(up) and v(dn)
beside the pump's current. capture_bench.pump_on hands ibrim.pfd.both_on_width the windows of
the run's whole cycles (from 1 ns before a cycle's REF edge to 1 ns before the next, the charge's
windows); it takes the cycle whose offset at the PFD (DN's rise less UP's, at VDD/2) lies nearest
zero, within 25 ps, and the mean of UP's and DN's widths there, as the pfd_pulse bench defines
both_on_ps. The noise runs take it (noise_runs.pump_on_time) for their both-on state, and the
bench prints it as pump_on_ps beside rj_pump_ps. Where UP and DN were not recorded, no window
holds one whole pulse of each, or none lies within 25 ps of zero, the noise runs fail: no
default takes its place (the other figures of a point, which do not use it, still print).

Cost: no run of its own. The early run's deck, run again by hand side by side with and without
the two saved vectors (tt, 27 C, the point below), took 66.2 and 68.9 s of CPU (the shared
machine's spread; the simulation is the same), and its record grew from 1.31 to 1.68 MB; the
reading takes milliseconds.

The 20 ps step of the capture runs against the pfd_pulse bench's 10 ps (tt, 27 C, the cycles of
the run below): mean widths 487.8 ps at +1.1 ps, 486.2 at +2.0, 495.2 at +40.5 and 498.7 at -49.1
ps at the PFD, against the pfd_pulse bench's 485.3 at 0, 485.8 at -10, 494.8 at +40 and 494.7 at
-40 ps (its DIV from ideal sources through the counter's NOR, here the counter's own). The
cycle read at each point of that run was the start cycle, +1.1 ps (27 C), +1.4 ps (-40 C) and
+0.7 ps (125 C) from zero at the PFD, where it read 487.8, 446.0 and 561.4 ps (the two
temperature ends read by hand on their early runs' records with the same functions; the noise
runs run at the corner's own temperature only).

Figures: `signoff sim signoff/ibrim.toml model --corner tt --at ratio=10 -j 2` (model estimate;
schematic blocks, the drawn ring's extraction in place of the ring's schematic; the tree of
commit dc82e39 with this change), the point at 27 C:

| both-on time | rj_ps | ring white | ring flicker | pump (rj_pump_ps) | sigma_w a cycle |
|---|---|---|---|---|---|
| 487.8 ps, read (pump_on_ps) | 0.5630 | 0.4729 | 0.2602 | 0.1602 | 30.9 fs |
| 200 ps, assumed until now | 0.5494 | 0.4729 | 0.2602 | 0.1023 | 19.8 fs |

(ps rms, 1 to 50 MHz.) The 200 ps row is the same run's spectra and printed figures taken again
with that time by a development probe, `python3 benches/dev/pump_on_recompute.py
<the point's folder> 200`, which reproduces the bench's row to its last digit at 487.8 ps. The
pump's part grows by 1.57, close to the square root of 487.8 / 200 (1.56): the both-on state
carries nearly all of it (6.3 pA/rtHz white against 5.19 fA/rtHz idle). ss and ff were not run
with this change; from the pfd_pulse bench's times their pump parts should grow by about 1.9
and 1.3 (an inference, not a run).

## Third cut: the CPU aim

The noise part of a point cost 34 to 36 s of CPU (the second cut's figures above) against the 25 s
aimed at. Cuts tried at the three corners' noise points, each a development probe that runs the
point's noise decks again with no run cache (`python3 benches/dev/noise_cut.py POINT OUT
[options]`, on the folders of `signoff sim signoff/ibrim.toml model --corner C --at ratio=10
--at temp=T -j 1`: tt 27 C band 3, ss 125 C band 0, ff -40 C band 6; the model on the drawn
ring's extraction; 22 Dec, the tree of 2d25147), rj_noise_ps (the noise alone, without the trim's
probe) against the second cut's:

| cut | tt | ss | ff | CPU |
|---|---|---|---|---|
| second cut (T/200, fast nodes at the uniform phases too) | 0.5623 | 0.5829 | 0.5518 | 28.3 to 38.1 s |
| KLU in the three transient decks (never in .noise) | - | 0.5829 (the same) | - | 36.1 s (36.3 without): no gain |
| max step T/100 | 0.5605 (-0.3 %) | 0.5792 (-0.6 %) | 0.5573 (+1.0 %) | 26 to 28 s |
| max step T/80 | 0.5584 (-0.7 %) | 0.5800 (-0.5 %) | 0.5785 (+4.8 %) | 20 to 23 s |
| T/100, fast nodes at their crossings only (kept) | 0.5519 (-1.8 %) | 0.5710 (-2.0 %) | 0.5482 (-0.7 %) | 18.0 to 21.0 s |

KLU leaves the transients' cost where it was: the kit's PSP devices' evaluation, not the matrix,
takes it. T/80 moves ff's flicker part by +11.5 %. The kept cut: runs 1 and 2 at max step T/100
(STEPS_PER_PERIOD), and a fast node's noise read at its own two crossings only (frozen_points;
FAST_UNIFORM), which halves the frozen .noise runs (36 to 18 at today's loop: the slow nodes FB
and a1 at 6 phases, fbi, n1 and m at their crossings): a fast node's sensitivity in the bench is
its slope's shape, nought away from its transitions, so its noise away from them weighed nothing
but through the interpolation next to its crossings. The kicks still land within 0.005 of a
period of their targets at all three corners. The first cut's doubt above, that the shifts'
step error was not checked with another step, is answered for T/100 and T/80: under 1 % in rj at
tt and ss, 1.0 and 4.8 % at ff.

CPU of the noise part, the second and the third cut side by side at the same load (two runs each,
load average 8.1 to 8.7, the probe above, all decks simulated):

| corner | second cut | third cut | prerun, reference, kicks, frozen, pump (third cut, first run) |
|---|---|---|---|
| tt | 32.5, 35.7 s | 18.5, 21.0 s | 1.4, 3.3, 7.7, 4.3, 1.9 |
| ss | 29.0, 28.3 s | 18.0, 18.4 s | 1.5, 3.1, 7.3, 4.6, 1.4 |
| ff | 38.1, 31.5 s | 20.8, 19.7 s | 1.6, 3.8, 8.3, 5.0, 2.0 |

Figures after the third cut (`signoff sim signoff/ibrim.toml model --corner C --at ratio=10 --at
temp=T -j 1`, the model on the drawn ring's extraction, at each corner's own temperature; an
estimate from simulated sensitivities and device noise), against the same runs before it:

| corner | rj_ps before | rj_ps after | ring white | ring flicker | pump |
|---|---|---|---|---|---|
| tt, 27 C | 0.6021 | 0.5924 | 0.4602 | 0.2605 | 0.1582 |
| ss, 125 C | 0.6888 | 0.6788 | 0.4844 | 0.2794 | 0.1158 |
| ff, -40 C | 0.5617 | 0.5582 | 0.4766 | 0.2482 | 0.1086 |

(ps rms, 1 to 50 MHz; rj_ps holds the trim's probe, 0.22 / 0.37 / 0.11 ps at tt / ss / ff,
which the cut does not touch.) Not done: dense runs on this netlist (the dense runs above were on the schematic
ring); the comparison is against the second cut's sampling, which read +0.4 % (tt) and +4.5 %
(ff) against the dense runs on the schematic ring. The bench's own CPU line counts a deck that
the run cache returns as no CPU (the prerun and the pump's decks, which the cut leaves alone).
