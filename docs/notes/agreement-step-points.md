# model_agreement, fourth attempt: the curve read at the steps' offsets

The row model_agreement (agreement.step_error_pct, the largest of four parts, at most 20 %)
read 32.19 % at tt, 26.91 % at ff and 8.70 % at ss in the clean-clone CI run of 0afe403
(signoff/pending gives the rest; the first three attempts: the note on the ring's redesign,
section 8, the note on the model's loop gain, and the note on the early end of the capture
runs). This attempt reads the model's realignment curve at the steps' own offsets, in the
agreement bench's capture runs only. Every figure here is on the drawn ring's extraction
(capacitance only) with the other cells' schematics; "model" figures come from the agreement
bench's block and capture runs at that corner.

## 1. Which term over-corrects (before any change)

The records: `signoff sim signoff/ibrim.toml agreement --corner tt -j 2` and `... --corner ff
-j 2` on 2d25147 (the bench and model of 0afe403; the CI run's figures to the digit: tt 5.70 / 6.28 /
7.71 / 32.19 %, ff 9.49 / 26.91 / 3.70 / 21.08 % for late whole, late settling, early whole,
early settling). A development probe (`python3 benches/dev/agreement_echo.py RUN_FOLDER VDD
SCRATCH --grid-only`) runs the bench again on those records (its block and capture runs from
the run cache, its step runs read back) and sets, cycle by cycle from the one before the step,
the transistor loop's terms against the model's: the offset at the PFD's inputs (REFD less
DIV, the replicas), the realignment error, the next own edge's shift (the free periods after
the replaced edge less the cycle's own period) and VCTRL's move over the cycle. Each is taken
less the cycle before the step.

tt, the early step (the miss, 32.19 %):

| cycle | offset (ps) t / m | error (ps) t / m | next-edge shift (ps) t / m | VCTRL move (mV) t / m |
|---|---|---|---|---|
| k | -147.5 / -150.0 | -221.0 / -217.3 | +25.8 / +45.1 | +2.39 / +3.14 |
| k + 1 | +68.7 / +53.9 | +72.9 / +59.4 | -2.0 / -0.7 | -1.12 / -1.13 |
| k + 2 | +7.8 / +15.4 | +9.2 / +17.1 | -0.4 / +0.4 | -0.22 / -0.32 |

The step's cycle agrees in its error (within 4 ps) and its offset (within 3 ps); the next
own edge's shift does not: the model reads +45.1 ps where the transistors show +25.8 ps. The
grid's two points about it (-139.0 and -175.3 ps) read -9.3 and +170.3 ps of shift, and the
curve's straight line between them gives 45 ps at -150 ps. The model's next own edge comes
19 ps later than the transistors', so its cycle k + 1 reads an offset 15 ps lower, and the
loop carries the difference into the residue that the settling part compares (+17.1, +16.6, +13.1 ps against +9.2, +11.9, +9.5 ps).

The pump's charge in the step's cycle is also off: VCTRL moves by 3.14 mV in the model (the
charge fit's slope over +-100 ps, 65.94 uA, times 150 ps) and by 2.39 mV in the transistors
(the capture runs' own charge at -139 ps reads 9.00 fC against the fit's 9.97 fC: the pump is
sub-linear at large offsets). The probe's recursion run with each term changed alone tells which
one sets the figure (development figures on the same records; not the model):
- the next-edge shift at the step's offset put at the transistors' 26 ps: 11.31 % (the early
  settling; from 32.19 %);
- the pump's measured charge curve in place of the fit's line: 20.00 %; both together: 29.63 %.
So the shift sets the tt figure, and the charge is not the lever there.

ff, the late step (the miss, 26.91 %): the step's cycle agrees (offset +150.2 / +150.1 ps,
error +173.1 / +174.5 ps, shift -0.3 / +0.5 ps), but cycle k + 1 lands at -52.7 ps in the
transistors and -61.4 ps in the model, and the echo follows it (errors -74.3, +2.2, -28.3 ps
against -88.6, +10.9, -36.0 ps; the model's pole 1 - rho - mu = -0.41). The 8.7 ps are the
loop's move in the step's cycle: VCTRL moves 3.10 mV in the transistors against 3.45 mV in the
model (the capture runs' charge at +148 ps reads 8.19 fC against the fit's 9.03 fC), and the
ring's free periods in cycle k + 1 move by 3.07 ps each for it (0.99 ns/V; the model's K_T is
1.051 ns/V), so the ring's N periods change by 30.7 ps against the model's 36.2 ps. The period
change builds up over the cycle's first free periods (the second to the sixth: +2.7, +3.0,
+3.1, +3.1, +3.3 ps) rather than at once. At tt the same reading gives 0.91 and 0.96 ns/V
(late, early step) against the model's 1.001 ns/V. The curve is right there: at the
transistors' offset of k + 1 it reads -74.4 ps, their error -74.3 ps.

## 2. The change: the curve read at the steps' offsets (agreement bench only)

benches/capture_bench.py, point_plan and realign_runs' ``points``: a caller's offsets, each in a
short transient of ring and counter (no PFD) as the fill runs: a start cycle, the point, and a
buffer cycle at +30 ps that holds the point's free periods (the next-edge shift) and whose
garbling marks the point lost; the buffer enters no figure (after a late point it would enter
the fit about x0). Each point is aimed by the placement's carry of its side's first grid point.
benches/agreement_bench.py asks for +-150 ps about the model's settled offset, each -12, -4,
+4 and +12 ps off it (step_points): the transistors settle a few ps from the model's offset (at
tt about -8 ps: the pump's zero at the loop deck's trim of -4), so the spread holds where both
land. The model bench passes no points (its capture runs and figures are unchanged). The model
is unchanged: the recursion reads the same curve, now with the points in it. Cost: eight short
runs, about 74 s of CPU a corner (tt).

What the points read (the curve's next-edge shift, ps at ps of offset):
- tt: -160.1 +44.1, -151.8 +15.3, -143.9 -2.6, -136.6 -10.2 (the grid: -139.0 -9.3,
  -175.3 +170.3); the late points +137.7 to +161.4 read -2.4 (the grid's +131.1 and +164.1,
  each after the grid's previous late point, read -1.2 and -1.4).
- ff: -174.4 lost (aimed at -162 ps: the carry near the early limit is larger than the first
  grid point's), -161.2 +55.3, -149.6 -18.2, -139.7 -28.6 (beside the fill run's -153.5
  -0.1 and the grid's -132.4 -21.5): at ff the shift near the early limit is not monotonic and
  moves by about 5 ps a ps of offset between -153.5 and -149.6 ps, so where the early step lands,
  to 1 or 2 ps, sets its echo; the late points +137.9 to +161.9 read +0.5, as the grid. The
  capture range's early end moved out from -153.5 to -161.2 ps with the point at -161.2 ps.

## 3. The figures

Each `signoff sim signoff/ibrim.toml agreement --corner C -j 2` (the bench's block, capture and
step runs at that corner; before: 2d25147 at tt and ff, the CI run of 0afe403 at ss; after: this
change, 5270862):

| corner | | whole, late (%) | settling, late (%) | whole, early (%) | settling, early (%) | step_error_pct |
|---|---|---|---|---|---|---|
| tt | before | 5.70 | 6.28 | 7.71 | 32.19 | 32.19 |
| tt | after | 4.68 | 5.35 | 9.83 | 16.86 | 16.86 (met) |
| ff | before | 9.49 | 26.91 | 3.70 | 21.08 | 26.91 |
| ff | after | 9.67 | 27.32 | 5.46 | 25.31 | 27.32 |
| ss | before (CI) | | | 8.70 | | 8.70 (met) |
| ss | after | 4.68 | 3.62 | 8.68 | 7.54 | 8.68 (met) |

The CI run's record of the row gives at ss only the largest part (the early step's whole
response). The loop settled before every step (VCTRL over the five cycles before it: tt 0.107 /
0.107 mV, ff 0.056 / 0.056 mV, ss 0.024 / 0.024 mV, late / early; the bench's bound 0.5 mV).
At ss the steps' points lie on a smooth stretch of the curve (the next-edge shift +37.8 to
+43.5 ps over -146.5 to -162.2 ps) and change the figure by 0.02 %. At tt the early step's cycles
from k + 1 now read +95.6, +7.3, +12.1, +8.9 ps in the model against the transistors' +72.9,
+9.2, +11.9, +9.5 ps: the residue from k + 2 on agrees within 2 ps, and the echo in k + 1 (which
only the whole part holds) is now the larger difference. At ff the points changed the late step
by under 0.5 % (its miss is not in the curve, section 1) and the early settling by +4.2 %: the
model's step cycle lands at -150.05 ps, where the points put the next-edge shift at -16.1 ps
(before: -3.6 ps, the line between -153.5 and -132.4 ps), against the transistors' -8.0 ps.

## 4. Is the rest out of reach?

tt is met. At ff the row misses on the late step's settling (27.32 %), and the early settling
(25.31 %) is above 20 % too. What limits it, on the ff records (development figures of the
probe's recursion, each run with one change on the same records; they are not the model):

- The loop's large-signal gain in the step's cycle. The model's pump is the fit's slope about
  the charge's zero (+-100 ps) and its ring's K_T the slope about lock; at 150 ps the capture
  runs' own charge is 9 % below that line and the transistors' VCTRL moves 10 % less, and the
  ring's period moves 6 % less than K_T says, building over the first free periods. With the
  model's pump times 0.94 and K_T times 0.92 (about the transistors' own figures): 19.03 % late
  settling, 21.06 % early settling. The measured charge curve itself, piecewise linear through
  the capture runs' points, in place of the line: 25.02 / 26.30 % at ff, and at tt it spoils the
  settling (56.8 % early): its segments about zero carry the points' scatter into the loop's
  small-signal gain, which the line about zero has right (the decay from k + 6 on agrees).
- The settled offset. The settling part compares residues of 10 to 36 ps, and at ff it moves by
  about 2.3 % a ps of the offset at which the model settles (x_os -1.5 / 0 / +1.5 ps: 30.82 /
  27.32 / 23.72 % late settling); with the scaled gains and x_os +1.5 ps, 17.13 / 20.07 %. The
  model settles at its pump's zero (x_os = 0); the transistors at the zero of the loop deck's
  trim, which the charge fit at T = 0 and the nominal trim step put at -0.06 ps at ff (-7.8 ps
  at tt). A ps or two lies within what that placement holds (the charge fit's residual, the
  trim's step taken as nominal), so the model's settled offset is not known to that ps.
- The early end's shift. Near the early limit at ff the next-edge shift moves by about 5 ps a
  ps of offset; where the early step's cycle lands, to 1 or 2 ps, sets its echo.

So within the model's structure (one pole, a single-rate recursion, a linear pump and K_T
about lock, the measured realignment curve) the ff figure is not reached by the curve, and
even with the transistors' own large-signal gains put in it lies at the limit (19.0 to
21.1 %). Whether it is out of reach is not shown: a charge curve that keeps the line's slope
about zero and the measured sub-linear ends, and the ring's period gain read over a step as
large as the loop's (a few mV), are not tried; each would change the
model bench's recursions too (its wake and cold lock), and none was run there.

## 5. The model bench's rows

The model bench passes no points, so its figures should not move: `signoff sim
signoff/ibrim.toml model --corner tt --at ratio=10 -j 2` on 5270862 (the model, fed by its block
and capture runs) reads at tt, N = 10 beta 0.1568 / 0.1996 / 0.2095, bw_mhz 2.209 / 2.741 /
3.122 and peaking_db 1.224 / 2.010 / 1.048 at -40 / 125 / 27 C, rj_ps 0.6021, cold_lock_us
9.85, and after 100 us of standby relock_us 0.34 / 0.39, relock_freq_err_pct 0.0279 / 0.0687
and relock_phase_err_ps 2.788 / 6.605 at -40 / 125 C: the clean-clone CI run of 0afe403's
figures at these points (its loop-gain table and rows), to the digits printed. The other
corners and ratios of the model bench were not run.

This is the row's fourth recorded attempt.

## Attempt 5: the loop's large-signal gain in the step's cycle

The row's fifth recorded attempt: the two levers of section 4 as the blocks' own measured
physics, not fitted to the figure. Neither holds at all three corners, and the code is not in
the project (it makes tt worse); what was run and what it read is here. Every figure is on the
drawn ring's extraction (capacitance only) with the other cells' schematics; "model" figures
come from the agreement bench's block and capture runs at that corner.

What was tried (development code, not committed):
- The pump where the offset is large: the charge fit's line about the pump's zero within
  +-100 ps (its slope, the small-signal gain that the decay and the model bench's small-signal
  rows read, unchanged), and beyond it on each side a line of that side's own slope from the
  join, continuous there: the least-squares slope of the capture runs' charge points at least
  20 ps past the join (nearer ones carry the points' scatter), taken about the fit's own zero.
  The recursion moves VCTRL by that charge over C. A first form, the line plus a quadratic
  term from the join, was dropped before any bench run: it extrapolates past the outermost
  point (at ff it turns back at 156 ps late), and at tt, with a point 0.7 ps past the late join,
  the recursion slipped a cycle.
- The ring's period gain over a VCTRL step as large as the loop's: one more ring-alone deck
  (the model bench's ring_freqs) at the capture runs' VCTRL and at it -+3.5 mV, with the loads'
  factor, in place of the lock points' slope there.

### Which lever moves which corner (development probe)

On fresh records of the current main (`signoff sim signoff/ibrim.toml agreement --corner ff -j 2`
and `... --corner tt -j 2` on c9bb4ec: ff 9.667 / 27.319 / 5.456 / 25.309 %, tt 4.680 / 5.347 /
9.825 / 16.856 % for late whole, late settling, early whole, early settling: attempt 4's
figures to the digit), a development probe (benches/dev/agreement_gain.py, not committed: it
replays the bench as benches/dev/agreement_echo.py does and runs the model's recursion with each
lever) read:

| corner | model | whole, late | settling, late | whole, early | settling, early |
|---|---|---|---|---|---|
| ff | the bench's (line, lock points' K_T) | 9.67 | 27.32 | 5.46 | 25.31 |
| ff | pump, quadratic tail (dropped) | 5.74 | 25.33 | 4.12 | 23.05 |
| ff | ring, the pair's K_T | 11.07 | 29.98 | 5.91 | 26.69 |
| tt | the bench's | 4.68 | 5.35 | 9.82 | 16.86 |
| tt | pump, the sides' slopes | 4.68 | 5.35 | 8.99 | 38.20 |
| tt | ring, the pair's K_T | 4.47 | 5.55 | 9.69 | 16.65 |

- The ring: the pair reads K_T 1.0931 ns/V at ff (the lock points' slope 1.0514: 4.0 % more)
  and 0.9908 ns/V at tt (1.0010: 1.0 % less). The ring's static gain over a few mV is not the
  6 % shortfall of section 4: the transistors' period change in cycle k + 1 builds over the
  first free periods (+2.7 to +3.3 ps, section 1), a lag of the ring's response to VCTRL's
  step that neither the ring-alone points nor a seek pair hold. At ff it makes the figure worse.
- The pump: at ff its capture runs hold one point at least 20 ps past each join (-142.3 and
  +137.9 ps from the zero), whose slopes beyond are 32.03 and 43.23 uA against the line's
  65.49 uA; at 150 ps the model's charge is 8.15 / 8.71 fC (early / late) against the line's
  9.82 fC, and its VCTRL move in the late step's cycle 3.06 mV against the line's 3.45 and the
  transistors' 3.10 mV. At tt there is no late point past the reach (the late step is
  unchanged) and the early slope is 48.43 uA (the line 65.94): the early step's move falls from
  3.14 to 2.86 mV (the transistors' 2.39 mV, section 1), and the residue from k + 2 on falls
  below the transistors' (+5.0, +10.5, +7.5 ps in the probe against +9.2, +11.9, +9.5 ps; the
  line's +7.3, +12.1, +8.9). So at tt the line's larger move in the step's cycle stands in for
  another term of the transistors' settling; the probe does not show which (the echo in k + 1
  is 92.6 ps in the model against 72.8 ps).

### The figures with the pump's sides' slopes in the bench

Each `signoff sim signoff/ibrim.toml agreement --corner C -j 2` on c9bb4ec with the
uncommitted change (the agreement bench's model only; the model bench unchanged):

| corner | whole, late (%) | settling, late (%) | whole, early (%) | settling, early (%) | step_error_pct |
|---|---|---|---|---|---|
| ff | 6.237 | 24.133 | 4.428 | 24.430 | 24.43 (missed) |
| tt | 4.680 | 5.347 | 8.992 | 38.199 | 38.20 (missed) |
| ss | 4.680 | 3.619 | 8.525 | 7.228 | 8.53 (met) |

(ss: before, attempt 4: 4.68 / 3.62 / 8.68 / 7.54 %; the early slope beyond the join 4 points, the late side none past the reach.)

The loop settled before every step as in section 3 (VCTRL over the five cycles before it: ff
0.056 / 0.056 mV, tt 0.107 / 0.107 mV, ss 0.024 / 0.024 mV). At ff the change takes the late step's echo in k + 1
from -88.9 to -81.5 ps (the transistors' -74.3 ps) and both settling parts to about 24 %; the
model's one-pole fit after the step's cycle still reads a = -0.234 against the transistors'
-0.098 (late). At tt it leaves the late step unchanged and takes the early settling from
16.86 to 38.20 %; ss stays met (8.53 %). So the code would make tt worse, and it is left out; the row's figures stay
those of attempt 4 (sections 3 and 4).

### What is left

- A term of the transistors' settling at tt that the model does not hold, for which the line's
  over-large pump move in the step's cycle stands in: until it is found, making the model's
  charge the pump's own moves tt away from the transistors.
- The ring's lag over its first free periods after VCTRL's step (at ff the period change rises
  from +2.7 to +3.3 ps over the second to the sixth free periods, section 1): a dynamic term
  that the recursion's single T(v) per cycle does not hold.
- The settled offset (section 4, unchanged).

### The model bench

The model bench's code is unchanged (its wake and cold lock keep the line; the change above
was only in the agreement bench's model). `signoff sim signoff/ibrim.toml model --corner ff
--at ratio=10 -j 1 --out build/h/a5_model_ff` on c9bb4ec (one thread, beside the agreement
runs; the uncommitted change lay in the tree, and the model bench does not call it):
N = 10 beta 0.2414 / 0.2717 at -40 / 125 C (ff's own temperature is -40 C: its point reads the same), bw_mhz
2.8508 / 3.4233 (3.4248 at the 125 C standby point), peaking_db 5.7354 / 4.5288 (the peaking
row's limit of 1 dB: missed at both), cold_lock_us 9.85, rj_ps 0.5582, and after 100 us of standby
relock_us 0.30 / 0.39, relock_freq_err_pct 0.0267 / 0.0412 and relock_phase_err_ps 2.633 /
4.047 at -40 / 125 C. Attempt 4 did not run the model bench at ff; against the CI run of
0afe403 as the note on the CI budget gives it, bw_mhz at -40 C (2.8508 for 2.8507) and
cold_lock_us (9.85) are the same, and rj_ps reads 0.5582 for 0.5617; the other figures were not
compared (that note does not give them at ff). The tt corner of the model bench was not run.

This is the row's fifth recorded attempt.
