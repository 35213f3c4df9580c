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
