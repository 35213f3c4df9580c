# The agreement bench, second cut: the whole step response, late and early, from a settled loop

## 1. The first cut's figure did not measure agreement
**What failed.** step_error_pct compared one-pole time constants, tau = -1 / ln|a|: it dropped
the sign of the pole (a = -0.84 against +0.84 read 0 %), the fit's free offset took up a slow
mode, and the figure jumped from 20 % to 944 % as an alternating mode added to a one-pole
response grew from 5 to 10 ps. Its step run was not settled either: VCTRL ended 2.6 mV below its
value before the step. **Fix.** The figure is now the whole-response comparison of the
specification's definition (step_error_pct), and each step starts from a checked settled loop.

## 2. The definition as built (ibrim.measure.step_error_pct, step_window, larger_step_error)
- Inputs: the transistor's and the model's realignment errors for the same reference intervals,
  the index k of the step's cycle (its first displaced REF edge), and the model's settling time
  constant tau in reference cycles.
- Each response is taken less its own value in the cycle before the step (index k - 1).
- The window is cycles k .. k + M with M = ceil(3 tau) (rounded up, so that the window reaches at
  least three time constants; an exact 3 tau is not rounded up, within 1e-9 cycle).
- The figure is 100 x rms(d_t - d_m) / rms(d_m) over the window; the row's figure is the larger
  of the late and the early step's.
- The model's tau is -1 / ln|1 - beta| (beta = N K_T Icp / C from the block runs at the corner),
  the envelope |1 - beta|^k of its one pole; the bench's one-pole fits of the model's own
  responses read the same pole (0.844 and 0.846 against 1 - beta = 0.8445 at tt).
- Raises on unequal lengths, arrays that are not 1-D, too few cycles for the window, a
  non-finite value, a step index below 1, a tau that is not positive, and a model response that
  does not move.

Known answers (tests/test_step_fit.py, 27 tests with the kept one-pole fit's): equal responses
read 0; a settled offset between the two reads 0; a pole of -0.84 against +0.84 reads above
100 %; an alternating mode of a tenth of the model response's rms (over the 19 cycles at beta
0.16) reads 10 %, and one of a tenth of the step itself (15 ps) reads 41.8 %, the response's rms
being 35.9 ps, not 150; the figure is linear in such a mode (10 ps reads twice 5 ps); a beta
twice the model's reads only 18.8 % and half of it 11.7 %: the step's own cycle, equal in both,
holds most of the response's rms. So a 20 % limit on this figure catches a change of the loop's
pole of about a factor of two, and is far more sensitive to the step's own cycle and the cycle
after it.

## 3. The bench (benches/agreement_bench.py)
The block runs give beta, tau and M; a launch run places REF's first realigning edge where DIV
and REFD coincide; one transient then settles the loop over REF edges 1 .. 9, takes REF 150 ps
late from edge K1 = 10 on and back onto the first grid (150 ps early against the loop as it
settled) from edge K2 = K1 + M + 1 on, and ends 3 ns after edge K2 + M. Settled: VCTRL, sampled
2 ns before each REF edge (the pump idle, the ring at one phase of its cycle), moves by at most
0.5 mV (max - min of the six samples at edges K - 5 .. K) before each step; the bench prints
settle_vctrl_late_mv and settle_vctrl_early_mv and fails without step_error_pct when one is above
0.5 mV. The model's realignment keywords are passed in one place (realign_keywords: empty until
the capture bench measures them), and the model runs without them for now.

**Since 20 Dec: one run a step, side by side** (docs/notes/ci-budget.md, attempt 3). The one
transient of both steps took about 26 minutes of one thread at tt and ff (55 reference cycles),
the longest run of CI. Each step now has its own run from the preset, the two started together
(two ngspice processes): REF's first realigning edge placed by the launch run (which runs beside
the capture runs), edges 1 .. K1 - 1 settle the loop (K1 = 9), and edges K1 .. K1 + M come
150 ps late in one run and 150 ps early in the other. The settle check is the same, before edge
K1 of each run. The early step thus meets the loop settled from its preset rather than settled
after the late step: the same lock point, within 0.3 mV of VCTRL in the runs of 20 Dec. With
K1 = 8 the ss early run read 0.52 mV over its five cycles (the launch's dip of VCTRL at edge 2
recovers at ~0.1 mV a cycle there), so K1 is 9. Development runs (`signoff sim
signoff/ibrim.toml agreement --corner tt,ss,ff`, schematic, the PFD's enable latch, 20 Dec):
step_error_pct tt 41.89 %, ss 42.59 %, ff 62.36 % (late steps 13.31, 8.67, 20.04 %); the step
runs took 1297, 968 and 1452 s of CPU for the pair (309, 259 and 309 ns each) with other runs
beside them.

## 4. What the runs on the circuit of commit 1c7b8f4 show (schematic)
`signoff sim signoff/ibrim.toml agreement --corner C`, one ngspice thread, on a machine with
other simulations running (load about 5 on 8 cores).

**First runs** (K1 = 8, the first cut's start presets 16 / 38 / 10 mV over the ring-alone lock
point): every corner failed, and each failure is in the circuit, not the bench's code:
- tt: not settled before the late step, VCTRL moved 1.005 mV over the five cycles (the preset
  was 3 mV high; the first errors +17.6 ps, settling at a = 0.87). Fix: the preset from where the
  loop settled (13 mV), and nine settling cycles.
- ss: not settled before either step (3.54 and 1.41 mV). The transistor loop rings with a period
  of about 20 reference cycles after each disturbance (VCTRL 726.0, 736.5, 729.4 mV at edges 9,
  18, 28 after the late step; the errors swing -29 to +51 ps), lightly damped: the same ringing as
  the loop bench's ss settling. 23 cycles (3 tau at ss) do not settle it to 0.5 mV; from the swing's
  decay, about twice as many might (an estimate, not run). Not fixed (a design problem of the loop at ss; settling longer costs ~20 s of CPU a
  cycle).
- ff: the early step lost lock. REF edges 24 on, 150 ps early, fell outside the early capture
  range: 14 of the following 16 cycles did not hold N output periods and VCTRL fell from 582 to
  53 mV. The late step settled (0.96 mV before it at the old preset). Not fixable in the bench:
  the definition's early step is beyond the ring's early capture range at ff
  (docs/notes/capture-range.md: -33 ps at ff before the replica change).
  Unsettled diagnostics of these runs (not the figure): late-step step errors 30.7 % tt, 80.0 %
  ss, 65.7 % ff; early 70.9 % tt, 172 % ss.

**Second runs** (K1 = 10, presets tt 13, ss 35, ff 7 mV):

| corner | settle late / early (mV) | late step (%) | early step (%) | step_error_pct | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.251 / 0.222 | 28.06 | 71.58 | 71.58 (missed, limit 20) | 840 |
| ss | 0.987 / 1.406: not settled, no figure | (97.1, unsettled) | (171.4, unsettled) | not measured | 857 |
| ff | 0.414 / 0.280 | (71.7) | lock lost | not measured | 693 |

- ss: the preset now starts within a few mV of the middle of the ringing, but the launch itself
  sets the ~20-cycle ringing going (errors -14.7, +25.3, then down through zero to -18.4 ps at
  edge 9, still moving 3 ps a cycle), and after the late step VCTRL swings 727.5 to 734.9 mV and
  back. The bench fails, as it must: at ss the loop is not settled within these cycle counts.
- ff: settled before both steps, but the early step lost lock again (REF edges 26 on: 14 of 16
  cycles without N output periods, VCTRL down to 53 mV). The late step alone (printed errors,
  not a figure) reads 71.7 %: +182.3 ps in its cycle, then -105.8, +39.1, -51.4 ps, an
  alternating settling where the model has -28.2, -22.9, -18.6.
- The loop settled at 12.9 (tt), 34.3 (ss, the middle of the ringing) and 7.2 mV (ff) over the
  ring-alone lock point, as the presets now assume.

At tt the transistor loop, after its first three cycles, settles with the model's pole (errors
-9.5, -9.0, -7.3, -6.5, -5.5 ps at edges 15 .. 19 of the late step, ratio about 0.85); what
differs is the step's own cycle and the two after it. Late: +167.8 ps where the model has 150
(the REF-to-output latency grows with the wait at the mux, docs/notes/agreement-first-cut.md,
section 2), then -54.0, +4.6, -23.6 against -23.4, -19.7, -16.6. Early: -244.3 ps against
-149.8 (an edge 150 ps early is beyond the early capture range of -121 ps at tt; it still makes
the replaced edge, 94 ps late of where a clean replacement would put it), then -31.7 and +41.2
against +23.6 and +20.2. The one-pole fits of the transistor (a = -0.17 late, -0.20 early) read
these first cycles and say nothing about the tail; they are diagnostics only. These are the
realignment factor and memory that the model does not hold yet (the capture bench's
realign_factor and realign_memory_ps), and the early side's nonlinearity beyond the capture
range.

## 5. CPU
The second runs, user plus system of one thread, load about 5 on 8 cores: block runs 12 to 18 s,
launch run 29 to 32 s, step run 796 s at tt (479 ns), 808 s at ss (579 ns), 649 s at ff
(419 ns): 14 to 17 s a reference cycle. The step run holds 9 settling cycles and 2 (M + 1)
window cycles: 47 cycles at tt (M = 18), 57 at ss (M = 23), 41 at ff (M = 15). In all 840, 857
and 693 s (14.0, 14.3 and 11.6 CPU-minutes), 40 minutes for the three corners against the first
cut's ~21: the definition's windows (three model time constants for each of two steps) set it,
above the aim of ~8 minutes a corner; the signoff configuration's 40-minute bench limit holds
with a margin of about 2.5 at this load. What would cut it: the window cannot shrink, the settling cycles are 9 of 47; a larger
time step reads the large step errors up to 31 ps off (docs/notes/time-step.md), so it was not
taken.

## 6. Attempt on the model: the measured curve, held points and stalls (20 Dec)

The model of the agreement (ibrim.model.step_response) took the capture runs' measured curve and
the model's range from their stalls (docs/notes/model-realignment.md, second part; the capture
plan out to +300 and -210 ps). The transistor runs are unchanged (the same decks, presets and
windows; every transistor figure below equals the run's before to the printed digit).
`signoff sim signoff/ibrim.toml agreement --corner tt,ss,ff` (schematic, development runs of
20 Dec, 14 to 16 minutes each on 8 cores, 70 to 81 CPU-minutes):

| corner | step_error_pct before (the straight rho) | with the curve, the straight line's loss beyond the limit | with the curve and the held points |
|---|---|---|---|
| tt | 41.89 % | 3.91 % | 3.91 % |
| ss | 42.59 % | 52.92 % | 23.70 % |
| ff | 62.36 % | 13.52 % | 13.52 % |

- tt and ff: the early step's cycle on the measured curve brings the early step within 4 % and
  14 % (tt: the step's cycle -223.1 ps and the next +112.1 ps, against the transistors' -221.7
  and +121.2 ps, where rho read -176.1 and +59.4 ps; ff: -268.2 and +188.9 against -293.9 and
  +224.3 ps); the late steps as before.
- ss: the -150 ps step lies beyond the early limit (-132.7 ps), where the capture runs' points
  are held (the edge waits at the window's opening, the ring restarts from it). Taken as a lost
  cycle (the ring's phase carried) the model read -150.2 ps and then -114.5 ps against the
  transistors' -108.9 and -19.9 ps (52.9 %); with the held points in the curve it reads
  -125.8 ps and then +6.5 ps (23.7 %). What is left is the held displacement itself: the loop
  holds the edge about 14 ps later (nearer the ring's own edge) than the capture deck does
  (-108.9 against about -123 ps at the step's offset), and the next cycle starts from there, 26 ps apart.
- The row stays missed at ss: 23.70 % against 20 % (the late step there 7.87 %). This is the
  first recorded attempt on the model's side of the row (the circuit's, the second mux, is in
  docs/notes/realignment-window.md); the held displacement of the loop against the capture
  deck's is the lead for the next.
- Tried on the way and not kept: the capture deck lacks ibrim_core's wire estimates on FB (2 fF)
  and SEL (3 fF), which could have opened the counter's window earlier than in the loop. With
  them (development runs of the model and agreement benches, 20 Dec) the held displacement at ss
  moved by 0.3 ps (-125.5 against -125.8 ps in the step's cycle) and step_error_pct read tt 3.70,
  ss 23.46, ff 13.52 %: not the cause, and the deck was left as it was. A candidate not yet
  checked: in the loop VCTRL moves inside the step's cycle (the pump answers the early REFD while
  the edge waits), where the capture deck holds it with a source.

## 7. Second attempt on the model: the capture runs at the loop's VCTRL (20 Dec)

**Cause found.** The capture runs were taken at the ring alone's lock VCTRL (the model bench's
ring deck, no counter on OUT and FB), where ring and counter run slow: the seek read T0 1007.5,
1010.1 and 1006.8 ps at tt, ss and ff, and the loop settles 16, 48 and 10 mV above that VCTRL
(the agreement's presets). A development probe (benches/capture_bench.py's realign_runs on the
agreement run's ss netlist, 20 Dec) at the loop's own VCTRL (0.8342 V against 0.7862 V) put the
held points at -102.9 to -109.9 ps, where the loop holds its edge (-108.9 ps): the held
displacement follows VCTRL, and the capture deck sat 48 mV low.

**Fix.** benches/capture_bench.py, seek_at_lock: the capture runs (and the dense sweeps) are
taken at the VCTRL where ring and counter run at the lock period of 1.0 GHz: one seek at the
ring alone's lock point, VCTRL moved by (T0 - 1 ns) / K_T, and the seek run again there (one
more seek run, about 6 s of CPU a point). That VCTRL lies 11.5 (tt), 25.3 (ss) and 8.1 mV (ff)
above the ring alone's in the model bench's 20 ps runs (the 5 ps seek of the capture bench: 7.9,
19.2 and 3.0 mV); the loop's own loads on OUT (prescaler, buffer) and on DIV and REFD (PFD,
sampler) are still the deck's fixed capacitors, so at ss it stays 23 mV below the loop's.
Known answer: tests/test_capture.py (a seek 10 ps long at K_T = 0.5 ns/V moves VCTRL 20 mV; no
K_T, no move; a move out of the window fails).

`signoff sim signoff/ibrim.toml agreement --corner tt,ss,ff` (schematic, development runs of
20 Dec; the transistor runs as before, to the printed digit):

| corner | with the curve and held points (section 6) | with the capture runs at the lock period's VCTRL |
|---|---|---|
| tt | 3.91 % | 5.54 % (the early step; the late 3.43 %) |
| ss | 23.70 % | 13.98 % (early; late 7.58 %) |
| ff | 13.52 % | 13.33 % (the early step; the late 6.81 %) |

At ss the step's cycle now reads -116.1 ps and the next -4.5 ps (transistors -108.9 and
-19.9). The row is met at every corner in these runs: the second attempt on the model's side.

The CI run of e393acf (clean clone, `bash .ci/run`) reads the same to the printed digit: tt
5.535 %, ss 13.975 %, ff 13.327 % (row model_agreement met, 13.98 % at ss).
