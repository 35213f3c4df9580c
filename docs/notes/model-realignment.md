# The model made true to the realignment (ibrim.model, the model bench)

Files: `ibrim/model.py` (realign_run, step_response with rho, mu and x0, settle_state, the loop's
and the output's transfers, relock_wake, Realign), `benches/model_bench.py` (the capture runs
through `_realign`, the figures), `tests/test_model_realign.py`, the `model` bench of
signoff/ibrim.toml (every cell in its `cell` list).

## What failed

1. **The model had no realignment of its own.** After a 150 ps phase step the transistor loop's
   errors were 182.5, -30.1, +8.0, -6.8 ps (agreement bench, CI run of 9c5290c, tt): the step's
   cycle reads about 1.2 to 1.3 times the step, and the next cycle echoes it. The model replaced
   the ring's edge cleanly (its error in the step's cycle was the step itself). **Cause:** the
   model took the realignment error as the offset at the mux, e = x, with no term for an
   over-correcting mux or for the ring's memory of the replaced edge. **Fix:** the realignment
   factor rho, the memory slope mu and the zero offset x0 (the capture runs' figures at the
   point's band and VCTRL) in the recursion:
   `x_k - x0 = (1 - rho - mu)(x_(k-1) - x0) + r_k - N T(v_k)`, `e_k = rho (x_k - x0)`,
   `v_(k+1) = v_k - (Icp / C)(x_k - x_os)`; rho = 1, mu = 0, x0 = 0 give the old recursion
   (a test compares the two to 1e-18 s). The loop's poles are the roots of
   `(z - a)(z - 1) + beta z`, a = 1 - rho - mu.
2. **peaking_db could not fail.** It was read on H_ref = beta / (z - (1 - beta)), the loop's
   transfer to the ring's phase, which has no peak for beta <= 1 (every point of the first cut:
   beta 0.05 to 0.4). **Cause:** the output's edges are not the ring's phase: the replaced edge
   carries the reference's timing (through rho) and the N - 1 free edges add the loop's
   correction of the period. **Fix:** peaking_db from the output's time-averaged transfer over
   all N edges, in closed form (h_out): with rho = 1, mu = 0 it peaks at every beta > 0 (1.04 dB
   at beta = 0.342, the first cut's widest point, 6.76 MHz at ff, 125 C, N = 8, where H_ref reads
   0 dB). pytest checks the closed form against a time-domain run of realign_run under a
   sinusoidal modulation of the reference's phase (least-squares fit at f of every output edge)
   within 2 % at N = 6 and 10, beta 0.2 to 0.5, with and without the realignment terms, one case
   above 1 dB; and that a doubled beta, a flipped mu or a wrong rho miss by more than 2 %.
3. **The relock rows could not fail.** With a bandwidth of at least 1 MHz any wake error under a
   reference period fell below 18 ps within 1 us. **Cause:** the wake held the droop alone.
   **Fix (relock_wake):** VCTRL at wake with CP's charge share at ISO's release
   (v_wake = v_iso + (c_cp / C)(v_cp - v_iso), CP at its standby operating point); the parked
   start with the ring's first periods (the capture runs' startup_periods_s: the first own edge
   comes their excess over the free period late); and the capture range: an offset outside
   [capture_early, capture_late] loses the cycle's realignment (the ring's own edge passes, its
   phase carries into the next cycle, the pump still acts on the offset). A wake that does not
   relock within 2000 cycles prints relock_us as that length (a lower bound) and says so.

## Found on the way

- **With its cycles lost the loop does not damp.** While no edge is replaced, the loop is the
  pump on one capacitor alone: x_(k+1) = x_k + g_(k+1), g_(k+1) = g_k - beta x_k, a second-order
  loop with both poles on the unit circle. Only replaced cycles damp it. In a test (a linear
  ring, beta 0.2, a 118 ps wake error against a late limit of 59 ps) the offset swings between
  about -270 and +270 ps and never relocks: a wake error outside a narrow capture range can
  fail the relock rows, and the model now shows it.
- **A step needs a settled start.** With x0 not zero the loop settles where the offset sits at
  the pump's zero, not at x0; a start held at the ring's lock VCTRL drifted by rho x0 over the
  cycles after the step. step_response now starts from the loop settled near v0 (settle_state)
  whenever rho, mu or x0 differ from 1, 0, 0.
- **The wake's charge share was written c_cp / (C + c_cp).** C, as the bench measures it (AC at
  VCTRL with ISO low), already holds CP; the share is c_cp / C of CP's voltage less VCTRL's.

## What the model does not hold (open)

- The early side beyond its limit: the transistors let the ring's own edge pass at the window's
  close (a long period, which moves the phase further early); the model lets it pass on time, so
  it is optimistic there.
- Where the memory lies: the model puts it in the first free period after the replaced edge; the
  mean of the free periods in the blocks' error then moves by mu y / (N - 1), which the model's
  error leaves out (and which the capture runs' slope may carry).
- The ISO edge's own charge step (lpf bench: -0.69 to -1.03 mV), CP's drift over the standby
  (taken as at its operating point), the start's latency against the realignment's (the start is
  taken as a replacement at zero displacement), and the capture range in the cold lock (its first
  errors lie far outside it; the settling keeps rho and mu).
- rj_ps: the jitter budget keeps the clean replacement (beta alone).
- The logic bench's plant (Loop) keeps the clean replacement.
- The measured displacement curve e(x) and free periods M(x) over +-300 ps: the model holds the
  straight rho and mu fitted over +-100 ps, and the capture limits (20 Dec: with no limit on a
  side that captured every point).
- The trim search's outcome in the cold lock: a trim that cannot reach the sampler's decision
  ends in cal_fail in the logic, which the model's cold lock does not yet see (the pfd bench
  does, sample by sample).

## The capture limits as measured, the wake on measured points, the cold lock's bound (20 Dec)

- **What failed.** At ff, 125 C the wake's first offsets were +260 and +292 ps, both late, and
  the model took the capture runs' last late point, +273.6 ps, as the late limit, although that
  side had captured every point it had: the mux waits for a late edge, and the dense sweeps
  capture out to +374 to +409 ps. The wake was lost there and did not relock in 2000 cycles
  (relock 20 us, relock_phase 1361 ps: the rows' miss was the model's). **Fix.** The capture runs'
  flags (early_full, late_full) go into ibrim.model.Realign, and a side that captured every
  point it had sets no limit in the model (Realign.capture gives -inf or +inf there); the other
  side keeps its last captured point as its limit. Known answer (tests/test_model_realign.py): a
  wake that lands beyond a sweep's last point relocks when that side is full, and loses its first
  cycle when the point there was lost. **What this leaves.** The cheap plan's outermost points
  (+300 ps and -125 ps aimed; -107 to -165 ps reached on the early side) were both captured at all
  33 model points of the CI runs of a3739ae and 7ce7bfe, so the model now holds no capture limit
  at all, while the dense sweeps lose the early side at -128 ps (ss) to -187 ps (ff, 125 C): the
  model is optimistic for an early wake. A plan that reaches the limits (+-300 ps, with held and
  lost points) is the open part.
- **The wake's VCTRL beyond the ring's measured points.** At ff, 125 C the wake's VCTRL (0.745 V)
  lay 51 mV past the lock pair, so f(V) there was extrapolated. The model bench now measures the
  ring there (one more transient) whenever the wake's VCTRL lies outside its points, and runs the
  wake again on them.
- **cold_lock could not fail.** The settling after the logic's fixed sequence was counted
  whatever its length, and a NaN error counted as settled (ibrim.model.settling_cycles compared
  |e| > tol). Now an error that is not a number is never settled (the ring refuses a VCTRL that
  is not a number, and settling_cycles compares ~(|e| <= tol)), and a settling that runs past the
  logic's SETTLE_CYC (64 cycles, after which the trim search votes EARLY on a loop it takes as
  settled) prints cold_lock_us = nan: the row misses. Known answers in tests/test_model.py.
- **The realignment's terms at N = 6 and 8.** The capture runs were tried at each ratio's own band
  and lock point (600 and 800 MHz; the seek sized by the period, the record's tail too:
  development run `signoff sim signoff/ibrim.toml model`, 20 Dec). At tt and at N = 8 they read
  (tt, 125 C, N = 8: rho 1.282 at band 4 against 1.19 at N = 10's band; peaking 3.32 dB), but at
  ff, N = 6 the plan's fit points reached only +49.0 and +48.6 ps past x0 (the fit needs +-50
  ps) and at ss, -40 C, N = 8 the memory's points only -39.6 ps: the cheap plan is laid out for
  1 GHz. So the model still borrows N = 10's terms at N = 6 and 8, and says so: the bench prints
  realign_ratio and realign_band (where the terms were measured) and its `* ` line names the
  borrowing. A plan laid out for each ratio's period is open.
- **realign_memory_ps and realign_pattern_ps on the block list's definitions**
  (ibrim.realign.realign_memory, realign_pattern): the memory is now the largest spread of a free
  period over the offsets of +-100 ps (it was the deviation of largest magnitude), and the
  pattern the free periods' fixed part at x0 (each free period's line over those offsets, read
  at x0; the largest in magnitude, sign kept). Known answers in tests/test_realign.py; the
  capture bench and the model bench print both.

## The measured curve, held points and stalls, the jitter with rho and mu (20 Dec, second part)

**What failed.** (1) The model's realignment was the straight line rho (x - x0) fitted over
+-100 ps, so a 150 ps step read rho x 150 ps where the ring gives its own displacement there,
and the early step missed the agreement row by most of its error at tt and ff (step_error_pct
41.9 and 62.4 %). (2) The capture runs' cheap plan ended at -125 ps, inside the early limit
at every model point, so the model held no early limit at all (above). (3) rj_ps kept a clean
replacement (rho = 1, mu = 0).

**What the runs showed on the way.** With the plan taken out to -165 and -210 ps, the points
beyond the early limit are of two kinds, and they are not where a straight line would put them:
- at ss (125 C and -40 C) they are *held*: the cycle still holds N periods, the edge waits at
  the window's opening and the ring restarts from it (ss, 125 C: -172.5 ps gives -125.1 ps and
  -216.8 ps gives -129.3 ps, against -120.5 ps at -132.7 ps, the last captured point; the lag
  grows by about the offset);
- at tt and ff they *stall*: the cycle does not hold N periods, OWN's nearest fall is an edge of
  another period (the offset reads +790 to +808 ps), and at tt, -40 C and 125 C the record even
  ends before the last cycle (17 of 18 placed). The capture walk took such a cycle for a late
  loss: the late side read "not full" and the early side "full" (tt: early -175.3 ps with no
  limit, late limit 289.3 ps).
The agreement's transistor loop shows the same at ss: the 150 ps early step reads -108.9 ps in
its cycle and -19.9 ps in the next (a held edge and a restart), where the model with the
straight line and the capture range read -150.2 and -114.5 ps (a lost cycle, its phase
carried): step_error_pct 52.9 % at ss in that development run, while tt and ff fell to 3.9 and
13.5 % with the curve alone.

**Fix.**
- The capture plan (benches/capture_bench.py, CHEAP_PLAN): 18 cycles in place of 13: +150 ps
  beside +300 ps on the late side, and -165 and -210 ps after -125 ps on the early side, each
  after a buffer at +30 ps. A cycle whose offset cannot be read (not whole and beyond half a free
  period, or missing from the record's end) is taken as lost on the side it was aimed at,
  beyond every measured offset there (mark_unreadable; the record may end after a cycle aimed
  beyond -100 ps). Tests: tests/test_capture.py (the misreading reproduced and corrected).
- The capture runs return, beside the limits, the held points' reach on each side (the
  outermost point whose cycle held N periods, walking outward from the limit to the first that
  did not) and whether a stall came beyond it, and the curve: the displacement of every fit
  point within that reach and the next own edge's shift (the sum of the free periods'
  deviations) of every point whose free periods were read.
- ibrim.model.RealignCurve: e(x) and m(x), piecewise linear through those points, less their
  values at x0; beyond the outermost point the outermost segment's line (about rho on a side
  that follows the reference, about 0 on a side that ends in held points). realign_run, settle
  _state, step_response, settling_cycles and relock_wake take it (``curve``) in place of rho y
  and mu y. Realign.capture now gives the model's range from the stalls: the outermost whole
  point of a side where a stall came next, no limit on a side with none. The linearised
  transfers (bandwidth, peaking) keep the fitted rho and mu.
- The jitter budget with rho and mu (ibrim.model._noise_loop_part, module docstring): the
  replaced edge at (1 - rho) O_k, the free edges at a O_k + j d_k, the loop's D(z). Known
  answers (tests/test_model_noise.py): rho = 1, mu = 0 is the budget before, exactly; at rho
  1.3, 1.17 (mu -0.02) and 0.85 (mu 0.05) the spectra at single frequencies equal the DFT of an
  independent time-domain run of the edge recursion to 1e-6, and their integral is the mean
  edge variance (Parseval); a flipped sign on the replaced edge's term fails the first test.
- Known answers for the curve (tests/test_model_realign.py): a straight curve is the straight
  recursion to 1e-18 s; a curve that steepens beyond +100 ps sets a 150 ps step's cycle to its
  value there (200 ps, against 180 ps on rho); the curve's memory moves the next own edge; a
  step onto held points reads the held displacement and restarts from the held edge (+2.5 ps
  next), and the same step with a stall there loses the cycle (-120 ps next); garbled curves,
  a missing curve key and a point beyond the reach fail.
- The gmin stepping that fails on every capture deck (ring and counter) is skipped
  (``gminsteps=0``): source stepping, where ngspice ended up anyway, reaches the same operating
  point (within 0.1 nV at tt) in about 200 Newton iterations in place of 2,400 (5 s of CPU a
  run, two runs a model point).

**Development runs** (`signoff sim signoff/ibrim.toml model --corner tt,ss,ff --at ratio=10`, the
eleven N = 10 points, schematic, 20 Dec): the model's early range is now tt -175.3 ps (-40 C
-160.8, 125 C -185.6), ff -164.8 (125 C -160.1), each the last captured point before a stall;
at ss (125 C and -40 C) the early side ends in held points and has no limit in the model; the
late side has no stall anywhere (captured out to +264 to +318 ps). The rows read: relock 0.03 to
0.15 us (tt, 125 C the slowest; ff, 125 C 0.14 us, 0.16 before), relock_phase at most 3.28 ps,
relock_frequency at most 0.033 %, cold_lock 9.75 to 11.2 us (ss 11.17 before), rj_ps 0.52 to
0.62 ps with rho and mu (0.55 to 0.63 with a clean replacement: at tt 0.5664 against 0.6161),
bandwidth and peaking as before (they keep the fitted rho and mu). The CPU of the capture runs a
point: realign 44 to 60 s and seek 5 to 7.5 s with eleven points side by side (the CI run of
7ce7bfe: 36 to 64 s and 6 to 17 s).

The agreement re-scored on this model (`signoff sim signoff/ibrim.toml agreement --corner
tt,ss,ff`, development runs, 20 Dec; docs/notes/agreement-second-cut.md, section 6):
step_error_pct tt 3.91 %, ss 23.70 %, ff 13.52 % (41.89, 42.59 and 62.36 % on the straight rho);
the wake checked again on the transistors at ff, 125 C (docs/notes/wake-check.md): transistors
0.10 us, model 0.14 us.

**The capture runs' VCTRL.** Until this part the capture runs were taken at the ring alone's
lock VCTRL, where ring and counter run 0.7 to 1.0 % slow; they are now taken where ring and
counter run at the lock period (benches/capture_bench.py, seek_at_lock; the reason and the
agreement's figures: docs/notes/agreement-second-cut.md, section 7). Development runs of the
eleven N = 10 points (`signoff sim signoff/ibrim.toml model --corner tt,ss,ff --at ratio=10`,
20 Dec) and of the four N = 6 points at ss and ff: bandwidth 1.72 to 3.34 MHz, peaking up to
5.59 dB (ff, 125 C, N = 6; 5.32 at N = 10), relock 0.01 to 0.14 us, relock_phase at most 3.69
ps, relock_frequency at most 0.037 %, cold_lock 9.75 to 11.21 us, rj_ps 0.52 to 0.62 ps; the
model's early range tt -176.0 ps, ff -168.3 ps (each before a stall), ss with held points and no
limit.

**Open after this part.** The cold lock's trim search outcome (built in the third part, below);
the realignment terms at N = 6 and 8 (still N = 10's band's, and printed so); the stall's
aftermath (the model lets the ring's own edge pass and carries its phase; on the transistors
the cycles after a stall are garbled); the loop's held displacement at ss, about 14 ps later (nearer
the ring's own edge) than the capture deck's; the model's start after a parked wake (docs/notes/wake-check.md).

## Third part (20 Dec): the cold lock with the trim search's outcome

What failed: the model's cold lock was the logic's fixed sequence plus the loop's settling, and
never the trim search's outcome, so a trim range that does not reach the sampler's decision (the
logic's cal_fail) read as a met cold lock. Its cause: the search's outcome is set by the PFD's,
the pump's and the sampler's zeros at the loop's operating point, which no model point measured.

The fix: at each point where the cold-lock row reads the figure (the corner's own temperature,
no standby), the model bench runs the pfd bench's deck (benches/pfd.sp, its six open-loop
realignments at T = 0, +15 and -16 and the bisection of the sampler's decision) at that point's
band, the logic's pump code there and the VCTRL where ring and counter run at that ratio's
period, without mismatch, reads it with benches/pfd_post.py's analysis (now a function the
bench calls; the pfd bench prints as before), and runs the logic's search on the points
(ibrim.pfd.trim_cal_fails: the search at each end of the sampler's bracket, cal_fail when it
ends on +15 still pushing up or on -16 still pushing down, as rtl/ibrim_ctrl.sv's TRIM state).
A cal_fail prints cold_lock_us = nan, a miss (ibrim.model.cold_lock_time's cal_fail). A point
whose settling already runs past SETTLE makes no trim run (the cold lock fails either way), so
fault-model-row's points cost what they did. Mismatch stays the static-phase-error row's (the
pfd bench's ten samples a corner).

Known answers (tests/test_pfd.py, tests/test_model.py): on zeros of 10 - 2 T ps the search fails
beyond either end's zero (+15 at -20 ps, -16 at 42 ps) and where the bracket straddles an end, and
not just inside; it agrees with the static phase error's cover where the bracket lies clear of an
end; a garbled zero list or bracket fails; cold_lock_time with cal_fail True is nan however short
the settling.

Where it stands off the loop: the VCTRL of the trim run is the capture runs' seek (ring and
counter at the lock period, no prescaler or output buffer), which lies below where the whole loop
settles (at ss, N = 10, 0.8115 V against the loop's 0.834 V); at N = 6 and 8 it is the same
fraction of the period from that band's lock point, an estimate.

Development runs (`signoff sim signoff/ibrim.toml model --corner C --at ratio=N`, schematic, no
mismatch, 20 Dec), the trim run's figures at each cold-lock point run:

| point | band, code, VCTRL | zero at T = 0 | decision | step | search ends | margin | cold_lock_us | trim CPU |
|---|---|---|---|---|---|---|---|---|
| tt, N = 10 | 2, I = 2, 0.6417 V | +20.23 ps | +6.16 ps | 4.34 ps | -4, -5 | 51.2 ps | 9.75 | 58.3 s |
| tt, N = 6 | 8, I = 2, 0.6955 V | +24.31 ps | +11.34 ps | 6.04 ps | -4, -5 | 72.3 ps | 9.88 | 88.8 s |
| ss, N = 10 | 0, I = 5, 0.8115 V | -16.58 ps | +4.96 ps | 7.01 ps | +3, +2 | 83.6 ps | 11.21 | 37.1 s |
| ss, N = 8 | 1, I = 3, 0.6628 V | +15.08 ps | +9.49 ps | 7.65 ps | -2, -2 | 109.8 ps | 9.72 | 74.0 s |
| ff, N = 6 | 15, I = 2, 0.6232 V | +43.87 ps | +7.34 ps | 5.15 ps | -12, -12 | 23.2 ps | 9.77 | 77.4 s |

Every point's search reaches the decision, so the row reads as before; ff, N = 6 is the nearest to
its end (margin 23 ps, -12 of -16). The CPU: 37 to 89 s a point (the 600 MHz bands run longest), at
fifteen points in CI (the nine of the row, and the ss and ff points that the bandwidth row's
temperature ends repeat), about 16 CPU-minutes (signoff/pending, ci-cpu).

**The cold lock's settling holds the capture range** (20 Dec, after the part above): the model's
settling from the preset (ibrim.model.settling_cycles) held every offset until now, reading the
measured curve beyond its points on the line of its outermost segment. On the ring redrawn for
the band plan (a development copy; docs/notes/ring-redesign.md) the preset at tt, -40 C lay 3 %
slow of the band's 1.0 GHz, the held start sat at about -260 ps (beyond the early stall), and the
recursion on that extrapolated, steep early end ran to an offset of -6.6 ns, which the model
refuses (a cycle slip): the model bench failed there. The settling now takes Realign.capture, as
the wake does: a cycle beyond a stall is lost (the ring's own edge passes), the offset grows
until the loop's correction brings the ring back, and the loop settles (on that development copy
in 41 cycles). Known answer (tests/test_model.py): a start 2.6 % slow on a curve whose early end
has slope 3 loses its first cycles beyond a -120 ps stall, drifting, settles in another count
than with every offset held, and a start whose offsets all lie inside the range settles as
before. On the committed ring the points whose held start lies beyond a stall change their count.
