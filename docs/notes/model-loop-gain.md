# The model's loop gain from what the blocks deliver, its cold lock from the logic, its wake at the pump's zero

The model sets the bandwidth, peaking, cold-lock, relock and jitter rows, so each of its
parameters must be one that the transistors confirm. What was wrong, what was changed and what it
gave. Every figure is on the drawn ring's extraction (capacitance only) with the other cells'
schematics; "model" figures come from the model bench's block and capture runs at that corner.

## 1. What failed

- **The agreement row did not check the loop gain.** Its figure was the whole response's rms
  difference over the window; the step's own cycle holds most of that rms, so the model with its
  loop gain halved or doubled read 11.7 and 18.8 % on a one-pole loop (tests/test_step_fit.py),
  under the 20 % limit.
- **The model's loop gain was too low.** beta = N K_T Icp / C took the pump's DC current and the
  ring alone's K_T at the ring alone's lock point. The PFD and pump deliver more charge per ps of
  offset than Icp x 1 ps (their both-on time and the switches' edges), and the loop settles a few
  mV above the ring alone's lock point, with the counter's and PFD's loads on the ring.
- **The capture plan was placed on the agreement's steps,** and the measured curve was carried
  past its outermost points with its last segment's line.
- **N = 6 and 8 borrowed the N = 10 band's realignment terms.**
- **The cold lock could not exceed 15 us:** the logic's fixed sequence plus at most 64 cycles of
  settling, or nan; the logic's lock detector, its time-outs, recalibrations and cal_fail were not
  in it.
- **The wake settled at the pump's zero of T = 0 at x0**, not where the trim leaves it, and without
  the background trim's dither.

## 2. What was changed

- **step_error_pct in four parts** (ibrim.measure.step_error_parts; the block list's definition):
  for each step, the whole response and the settling from the step's cycle k + 2 on, each
  100 x rms(e_t - e_m) / rms(e_m); the row's figure is the largest of the four. Known answers: on
  the one-pole loop of the tests, the gain halved or doubled reads 37.1 and 45.9 % in the settling
  part; with the realignment terms (rho 1.2, mu 0.03) 35.4 and 38.3 %; 30 % more gain 17.2 %.
- **The pump gain is the delivered charge** (benches/capture_bench.py, realign_runs with the pump
  code: the PFD, sampler, bias and pump in the capture runs' early transient, the pump's OUT held
  at the runs' VCTRL; the charge a cycle against the offset at the mux, its slope -dQ/dx about its
  zero; docs/notes/capture-grid.md). The model's recursion takes it in place of Icp:
  v(k+1) = v(k) - (q / C)(x(k) - x_os), beta = N K_T q / C.
- **K_T where the loop settles, with its loads** (model_bench.loop_ring): the ring alone's measured
  points, measured 25 mV above and below the capture runs' VCTRL too where they do not reach it,
  every period scaled by the loads' factor that the capture runs' free period gives at that VCTRL
  (0.3 to 0.6 %); K_T is that ring's slope there. The seeks with the counter's loads (+-10 mV)
  give a K_T that the bench prints beside it.
- **The capture plan is a grid** (34 ps, -17 to -255 ps and +17 to +459 ps with two search points
  at +527 and +595 ps; docs/notes/capture-grid.md), the same offsets at every ratio, and the
  model does not extrapolate the measured curve: an offset beyond its outermost measured point
  loses its cycle on both sides (Realign.capture). The late side met no stall at any corner (the
  mux waits for a late edge), so the late limit is the outermost point, +547 to +604 ps at
  1.0 GHz.
- **Every ratio takes its own band's terms:** the capture runs run at this ratio's band and lock
  period (600, 800, 1000 MHz).
- **The loop's band is the logic's** (model_bench.rtl_band): the RTL's search compares DIV32
  counts (integers: one edge is 2.5 % of the frequency at N = 10), the bench's SAR the frequencies
  those counts estimate, and at ff, N = 8 the two chose bands 9 and 10 (a development run of
  21 Dec). The bench runs the RTL's band search on its frequencies at the preset and takes its
  band.
- **The cold lock is read from the logic** (model_bench.rtl_cold_lock, tb/rtl_cold_lock.py,
  tb/test_cold_lock.py, ibrim.plant.MeasuredPlant): the RTL in Icarus closes its loop around a
  plant built from the point's measured band frequencies, loop ring, pump gain, C, realignment
  curve and capture range, start-up and the trim run's pump zeros and sampler decision; the
  figure is the time at which its lock rises and holds 600 cycles. The trim run now runs at every
  cold-lock point. Known answers (tests/test_rtl_cold_lock.py): a loop that locks at the
  sequence's own 953 cycles (9.56 us), one whose lock detector times out and recalibrates and
  locks at 26.1 us, one that ends in cal_fail.
- **The wake settles at the pump's zero of each dither code** (ibrim.pfd.dither_pair): at the
  relock rows' points the trim run runs too; the loop settles where the realignment error is the
  trim run's settling error at each of the two codes the background trim toggles between, the
  figures the worse of the two runs.
- **A run cache** (removed on 22 Dec, since benches share no results: the note on the CI budget,
  section "22 Dec: the run cache removed") (model_bench.Spice.ngspice): a deck that an earlier
  run of the same signoff run
  ran to the byte (its text and the content of its includes, the header less its comments and
  unnamed parameters) is read back with the files it wrote, so that the model points at one
  corner, temperature and ratio (the peaking, relock, jitter and cold-lock rows' points) and the
  agreement's block runs run their decks once.

## 3. What it gave

The agreement at tt (`signoff sim signoff/ibrim.toml agreement --corner tt`, development run of
21 Dec on the changes above, before the grid's range was made the same at every ratio):

| | transistors | model |
|---|---|---|
| beta | - | 0.2254 (q 70.97 uA = 1.184 Icp, K_T 1.0010 ns/V at 0.5953 V); 0.1938 with Icp and the ring alone's K_T |
| slowest pole | about 0.81 (cycles 12 to 24 of both steps) | 0.8102 |
| late step, less the cycle before (ps) | +161.2, -44.1, -19.1, -19.8, -15.1, -12.3 | +161.3, -53.1, -16.5, -21.3, -15.5, -13.1 |
| early step (ps) | -213.4, +95.2, +8.2, +10.3, +7.8, +6.3 | -217.3, +62.0, +18.0, +17.1, +13.3, +10.8 |

The four parts read 5.61 (late, whole), 9.80 (late, settling), 16.04 (early, whole) and 44.97 %
(early, settling): step_error_pct 44.97 %, missed. The loop's gain now agrees (both settle by
about 0.81 a cycle from the third cycle on); what misses is the early step's echo: the
transistors' second cycle over-corrects to +95 ps and leaves 8 ps, the model's to +62 ps and
leaves 18 ps, and the settling part compares those residues. The early step lands at about
-150 ps at the mux, between the grid's two outermost captured early points (-139.1 and -175.3 ps),
where the measured next-edge shift jumps from -9.2 to +170.7 ps: the curve's linear interpolation
there puts about +46 ps of memory at -150 ps, which the transistors do not show. A denser grid at
the early end (17 ps beyond -119 ps) is the next attempt; it was not run.

The model bench at every point (`signoff sim -j 8 signoff/ibrim.toml model --corner tt,ss,ff`,
development run of 21 Dec with the grid's range the same at every ratio; 27 runs, 132.7 minutes
of CPU in its ngspice runs, the six relock points' decks read from the run cache of that time, since removed, but for
their trim runs):

| point | q (uA) | q / Icp | K_T (ns/V) | beta (with Icp and the ring alone's K_T) | bw_mhz | peaking_db | cold_lock_us |
|---|---|---|---|---|---|---|---|
| tt, 27 C, N = 10 | 70.97 | 1.184 | 1.0010 | 0.2254 (0.1938) | 3.38 | 1.12 | 9.56 |
| ss, 125 C, N = 10 | 149.72 | 1.095 | 0.4235 | 0.1833 (0.1753) | 3.07 | 0.55 | 10.93 |
| ff, -40 C, N = 10 | 75.01 | 1.317 | 1.0514 | 0.2764 (0.2120) | 3.29 | 6.02 | 9.56 |
| tt, 27 C, N = 6 | 71.37 | 1.189 | 1.7337 | 0.2354 (0.1990) | 2.94 | 4.22 | 9.56 |
| tt, 27 C, N = 8 | 92.29 | 1.158 | 1.2679 | 0.2970 (0.2590) | 4.09 | 3.04 | 9.56 |

Over the 18 bandwidth and peaking points bw_mhz reads 2.22 to 4.36 MHz (met) and peaking_db 0.54
to 25.03 dB (13 outside; ff, N = 6 on band 15 with realign_factor 1.60 reads 17.1 and 25.0 dB);
the cold lock 9.56 to 10.93 us at its nine points (the RTL locks at its sequence's 953 cycles but
at ss, N = 10, 1090 cycles, with 6 cycles lost in the settling); relock 0.08 to 0.13 us,
0.042 to 0.100 % and 3.97 to 9.70 ps at 1 us (met). The logic's search chose the band next to the
bench's SAR's at ff, N = 8 (9 for 10) and at two N = 6 points.

fault-model-row (Icp / 16) on the patched copy (development runs at N = 10): the patched pump's
zero lies at +96 ps (tt) and +112 ps (ff) and its delivered charge is 2.5 to 3.0 times its DC
current (its switches' charge against a sixteenth of the current); the trim does not reach its
zero and the RTL's cold lock ends in cal_fail at tt and ff; at ss (zero +31 ps) it locks at
14.77 us. The charge fit first refused that zero (its points did not reach 40 ps on each side of
it); it now asks that they hold it and spread over 80 ps.

This is the agreement row's second recorded attempt (the first: the capture plan's early side on a
20 ps grid, docs/notes/ring-redesign.md, section 8).
