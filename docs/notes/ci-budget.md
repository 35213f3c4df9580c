# CI's wall time and CPU: where they go, and the cuts

The aims: a whole `.ci/run` on a clean clone within 30 minutes on 8 cores and 150 minutes of CPU
(user plus sys), measured with nothing else running.

## Where it went (clean-clone CI of 07f0b5f: 54.2 minutes, 275.7 CPU-minutes)

Read from that run's folders (build/signoff/ibrim/spec/BENCH/POINT), each run's span from its
first to its last file (one ngspice thread a run, so its span is about its CPU):

| bench | runs | CPU-minutes | started (s) | ended (s) |
|---|---|---|---|---|
| model | 33 points | 79.4 | 457 .. 1317 | 1440 |
| agreement | 3 corners | 74.3 | 1329 .. 1402 | 3010 |
| loop | 3 corners | 50.5 | 406 .. 451 | 1589 |
| pfd | 30 samples | 32.5 | 0 .. 404 | 481 |
| ring | 6 points | 27.6 | 0 | 281 |
| faults (model bench at 6 points, logic) | | about 14 | after the spec | +209 |

signoff starts the runs in the order of the specification's rows, eight at a time; the agreement
rows come after the model's, so the agreement bench starts after 22 minutes and its longest run
(ss, 77 reference cycles of the whole loop, about 1640 s) sets the end. The wall time is that
start plus that run; the CPU is the sum.

What a run costs: every deck evaluates every PSP device at every Newton iteration whatever it is
doing, so the cost goes with the device count and the timepoints. The whole loop holds 752 MOS
devices (pfd 182, selcnt 164, ring 150, pump 90, sampler 78, prescaler 62), ring and counter 314.
The loop deck takes 1.7 s of CPU a simulated ns on a quiet machine (40 ns of the tt deck: 69 s;
saving 6 vectors in place of all of them: 68 s), ring and counter 0.55 s. Eight runs side by
side cost each about 14 % more than one alone (8 copies of one capture deck: 47 to 51 s against
44 s), more for the large decks (the CI's loop runs took 2.5 s a ns).

## Attempt 1 (20 Dec): the cheap cuts

Each cut was compared with the run it replaces on the same netlist, at the corners named.

- **The capture runs at a 20 ps step** (benches/capture_bench.py, realign_runs, which the model
  and agreement benches call at every point), in place of 10 ps; the seek run sized for the
  1.0 GHz lock point where every capture run is now taken (6 x 1.25 ns, was 6 x 1.8 ns for a
  600 MHz ring). `python3` on benches/capture_bench.py's realign_runs through the development
  probe's DevSpice (benches/dev/realign_probe.py), ring and counter at the lock points of the CI
  run (tt band 2, 0.6286 V; ss band 0, 0.7847 V; ff band 6, 0.6257 V), schematic:

  | corner | step | rho | mu | x0 (ps) | early / late (ps) | memory (ps) | T0 (ps) | CPU (s) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 10 ps | 1.1746 | -0.0039 | -2.72 | -129.5 / 293.4 | 4.24 | 1006.20 | 65.1 |
  | tt | 20 ps | 1.1733 | -0.0037 | -2.26 | -130.2 / 292.6 | 4.31 | 1008.92 | 41.3 |
  | ss | 10 ps | 1.0196 | 0.0063 | -3.78 | -133.3 / 291.6 | 4.00 | 1008.67 | 64.2 |
  | ss | 20 ps | 1.0201 | 0.0065 | -3.15 | -131.7 / 293.1 | 3.80 | 1010.95 | 41.6 |
  | ff | 10 ps | 1.3727 | 0.0145 | -2.17 | -168.3 / 273.4 | 4.46 | 1003.33 | 68.0 |
  | ff | 20 ps | 1.3574 | 0.0152 | -1.86 | -166.1 / 274.2 | 4.58 | 1007.07 | 47.7 |

  (Six runs side by side with four capture benches, so the CPU is that of a loaded machine.)
  rho moves by at most 1.1 %, the limits by 2.2 ps, T0 by 0.3 %; the start-up's excess over T0,
  which the wake reads, by 1.1 ps (tt: 171.8 against 170.7 ps). With the shorter seek the same
  figures came out at 35 to 40 s. (An earlier study, on the first mux and one 10-cycle sequence
  at tt, read the factor 2 % high at 20 ps: docs/notes/capture-range.md; this comparison is of
  the present mux and the whole plan.)
- **The ring bench**: 3 VCTRL points a band (0.85, 0.6, 0.35 V: the window's ends, which the
  rows read, and its middle) in place of 5, and f over 4 periods (the 4th to the 8th rising
  edge) in place of 8: 50 transients of 10.5 periods in place of 82 of 16.5. On the CI run's
  netlists at the rows' extremes: f_high 1025.09 MHz (ss 125 C; 1025.37 before), 2049.28 (ff
  -40 C; 2050.25), f_low 210.32 (210.09) and 504.46 (506.19), overlap 51.45 % (51.57) and 62.79
  % (62.97); 82 to 87 s of CPU where the same grid at 8 periods took 123 to 125 s. At tt
  (`signoff sim signoff/ibrim.toml ring --corner tt`): f_low 346.32 MHz (-40 C; 344.97 in the
  CI run), f_high 1364.08 (125 C; 1364.88), overlap 53.92 % (54.01).
- **The model bench's ring transients** (band search and the lock pairs) read f over the same 4
  periods, 10.5 periods a transient in place of 16.5. The lock VCTRL moves by +1.6 mV at tt and
  ss and +0.3 mV at ff (tt 630.2 against 628.6 mV); at tt, N = 10 the figures move from bw 2.380
  to 2.394 MHz, peaking 1.0678 to 1.0679 dB, rj 0.6159 to 0.6161 ps, relock_phase 3.198 to
  2.625 ps (`signoff sim signoff/ibrim.toml model --corner tt --at ratio=10`). A model point
  now takes 52 to 62 s of CPU (84 s with the noise runs), 95 to 117 s before (tt, N = 6, with
  its second band search). The bench prints its CPU by kind of deck (`* ngspice runs:` line).
- **The agreement bench** starts its late step at REF edge 8 in place of 10 (two cycles fewer
  at each corner; the settle check, five cycles before the step, stands), and its presets
  (LOOP_OFFSET_V) follow the ring-alone lock points of the 4-period reading, so that the loop
  still starts where it settled in the CI run.

Not cut, and why: the loop bench's 39 reference cycles (at ss the error still moves 2 ps over
cycles 20 to 29, and lock_hold reads the last 10); the agreement's windows (three of the model's
time constants after each step, by definition: 33 cycles at ss, where beta is 0.09); the pfd
bench's 10 samples a corner (the row's) of six realignments each at N = 6.

**The CI run after attempt 1** (clean clone of 4407850, empty HOME, a write-protected copy of
shared/ beside it, CI=true, nothing else running; `bash .ci/run`): exit 0, SIGNOFF OPEN (spec 14
of 26, faults 1 of 2, as before), **42.3 minutes on 8 cores and 196.4 CPU-minutes** (user 195.2,
sys 1.1). By bench, read as above:

| bench | CPU-minutes (07f0b5f) | CPU-minutes (4407850) | started (s) | ended (s) |
|---|---|---|---|---|
| agreement | 74.3 | 66.9 | 792 .. 820 | 2371 |
| model | 79.4 | 47.7 | 226 .. 764 | 844 |
| loop | 50.5 | 42.7 | 223 .. 226 | 1178 |
| pfd | 32.5 | 23.2 | 0 .. 221 | 278 |
| ring | 27.6 | 8.4 | 0 | 89 |
| faults | about 14 | about 6 | after the spec | +134 |

The loop and pfd runs did not change; they took 15 to 29 % less CPU with less beside them (the
contention of the first half of the run). The figures: ring, loop and pfd rows as before to the
printed digits of the rows (f_high 1025.1 MHz at ss, 125 C; f_low 504.5 MHz at ff, -40 C; overlap
46.9 %); the model's from bw 1.48 to 4.06 MHz before to 1.49 to 4.12 now, peaking 6.58 to 6.21 dB
at its worst, cold lock 11.47 to 11.46 us, relock phase at ff, 125 C 1372 to 1361 ps; the
agreement's 57.2 to 61.3 % at ff, 55.8 and 35.9 % at ss and tt as before.

Both aims are still missed: the wall time by 12 minutes (the agreement bench's ss run alone takes
26 minutes and cannot start before the rows ahead of it are under way), the CPU by 46 minutes.

## Left for the next attempts

- The agreement bench at ss is the longest single run, and its window follows the model's time
  constant: a loop gain held in its window at every corner (beta near 0.15 to 0.2 at ss, where it
  is 0.09) would shorten it by about 40 %.
- The whole loop's device count: the pfd (182 devices, four six-NAND flops) and the sampler
  (78) are paid at every timepoint of every loop, agreement and pfd run.

## The CI run of b86fa08 (20 Dec): the drawn ring's configuration and a fault of nine points

Two parts were added after the run above: signoff/ibrim_ring.toml (drc, lvs and pex of the drawn
ring and the ring bench on its extraction at six points, after signoff/ibrim.toml) and
fault-model-row aimed at the cold-lock row (nine model points in place of six). The clean-clone
run (as above): exit 0, SIGNOFF OPEN for both configurations (ibrim: spec 14 of 26, faults 2 of 2;
ibrim_ring: drc, lvs, pex pass, ring_range_high open), **49.4 minutes on 8 cores and 240.5
CPU-minutes** (user 239.0, sys 1.4).

| bench | CPU-minutes (4407850) | CPU-minutes (b86fa08) |
|---|---|---|
| agreement | 66.9 | 69.9 |
| model | 47.7 | 54.0 |
| loop | 42.7 | 50.0 |
| pfd | 23.2 | 29.9 |
| ring | 8.4 | 13.0 |
| faults | about 6 (134 s) | about 12 (246 s) |
| ibrim_ring.toml | - | about 12 (`signoff run signoff/ibrim_ring.toml -j 6` took 12.2 CPU-minutes here) |

The benches of signoff/ibrim.toml did not change between the two runs, yet took 4 to 55 % more
CPU in the second (both with nothing else running, as far as this machine shows): the same
commit's CPU moves by that much from run to run on this machine, so a cut is only seen beside
its own comparison on one run (as in attempt 1 above), not between two CI runs.

**The CI run of f5d6cd0** (the same benches and configurations as b86fa08; later commits changed
docs, a development probe and the layout plot only): exit 0, the same verdicts and the same
figures to the printed digits, **39.1 minutes on 8 cores and 193.8 CPU-minutes** (user 192.6, sys
1.2): agreement 53.2, model 46.5, loop 40.7, pfd 25.5, ring 9.1 CPU-minutes (the agreement
bench's three runs took 20 % less than in the run before). Best figures so far, with the drawn
ring's configuration: 39.1 minutes and 193.8 CPU-minutes.

## Attempt 2 (20 Dec): the drawn ring's one point, the second band search, the loop gain at ss

- **The drawn ring's configuration runs the ring bench's fast end alone**
  (benches/ring_high.sp: band 0000 at VCTRL = 0.85 V, the first point of benches/ring.sp, read
  the same way), the one figure its row reads: `signoff run signoff/ibrim_ring.toml` spent 19.6
  CPU-minutes on a quiet machine (206 s of its spec, six points of the whole sweep on the
  extraction, about 3 CPU-minutes each); `signoff sim signoff/ibrim_ring.toml ring --corner ss`
  with the new deck read 675.911 and 760.37 MHz, as the sweep had, in 9 s. The whole sweep of
  the drawn ring comes back with its layout key in signoff/ibrim.toml.
- **The model bench counts a band once a run**: at N = 6 and 8 the band search at N = 10 (for
  the capture runs) took the bands that the first search had counted (at tt, N = 6 two of its
  four trials, bands 8 and 4).
- **The loop gain at ss**: on band 0000 the logic doubles the pump's current (ICP_BAND0, I = 101
  at N = 10; rtl/ibrim_ctrl.sv). At ss the loop runs on band 0000 at both temperature ends,
  locking at 0.79 V (125 C), where K_T is 0.46 ns/V, or at 37 uA of pump current (-40 C): beta was
  0.092 and 0.094, and is 0.181 and 0.187 (`signoff sim signoff/ibrim.toml model --corner ss --at
  ratio=10`). The agreement bench's window at ss, M = ceil(3 tau), falls from 33 to 16 cycles,
  its ss run from 77 to 41 reference cycles of the whole loop. No other corner or ratio locks on
  band 0000 (the model bench's 33 points). On the way, the pfd bench was found away from the
  loop's operating point, which the doubled current at ss showed (docs/notes/pfd-operating-
  point.md): the bench now holds the loop's band and VCTRL, and the loop bench takes its new
  trims.

**The CI run after attempt 2** (clean clone of d715f79, empty HOME, a write-protected copy of
shared/ beside it, CI=true, nothing else running; `bash .ci/run`): exit 0, SIGNOFF OPEN for both
configurations (ibrim: spec 14 of 26, faults 1 of 2; ibrim_ring: drc, lvs, pex pass,
ring_range_high open), **74.0 minutes on 8 cores and 284.0 CPU-minutes** (user 282.4, sys 1.7).

This checkout runs on another machine than the runs above, and a slower one. The control: 40 ns
of the tt loop deck (the CI run's deck with its stop time at 40 ns; ngspice alone, one thread) took
147 s, against 69 s on the machine of the runs above: 2.14 times slower. The ring bench, whose deck
and netlist did not change, took about 200 s a point (about 90 s before). Divided by 2.14, the run
would be about 35 minutes and 133 CPU-minutes on the earlier machine; that is an estimate, not a
run. On this machine both aims are missed.

Spans of the run's folders (first to last file, one ngspice thread a run, eight at a time, so a
span is about a run's CPU): ring 6 points, 20.1 minutes in all; pfd 30 samples, 46.3; loop 3
runs of 28 minutes each (started at 536 s, ended at 2222 s); model 33 points, 78.3 (538 .. 1535
s); agreement from 1472 s: ss finished (29.4 CPU-minutes, 45 reference cycles, where it took 77
cycles and about 24 minutes before), tt and ff hit signoff's 40-minute time-out of the bench
(55 cycles each: their windows, three of the model's slowest-pole time constants with the
realignment terms, 21 cycles, and the new 4-cycle gap), so the row model_agreement reads ss alone
(43.36 %) and is not measured at tt and ff in this run; faults 501 s; ibrim_ring about a minute.
The wall time is the agreement's: it cannot start before the model's 33 points are under way
(24.5 minutes here), and its tt and ff runs are the longest of the run.

What attempt 2 changed in CPU, measured as far as this machine allows: the drawn ring's
configuration from 19.6 CPU-minutes (`signoff run signoff/ibrim_ring.toml`, quiet, this machine)
to about a minute; the agreement's ss run from 77 to 45 cycles of the whole loop; the tt and ff
runs 4 cycles longer (the gap). After the run the bench time-outs were raised (agreement 90,
loop 60 minutes), which changes no figure.

Left for a third attempt: the agreement's tt and ff windows (21 cycles each, from the slowest pole
with rho 1.17 and 1.35; a realignment factor nearer 1 shortens them), the wall time's order (the
agreement after 33 model points), and the machine: a 2-core machine of this speed would need
about 142 minutes for this run, over CI's 120.

## Attempt 3 (20 Dec): fewer devices in every whole-loop run, the agreement's steps side by side

The review of 8765f5d measured 86.7 minutes and 348.1 CPU-minutes on its machine (a Xeon at 2.0
GHz, up to three other threads beside it for the first 40 minutes). This checkout runs on an AMD
EPYC of 8 cores: the control deck (40 ns of the tt loop deck of d715f79, one thread, nothing
else running, through `signoff sim`) took 107 s of CPU here with signoff's own start, against 69 s
on the machine of the first runs and 147 s on that of attempt 2.

**What a whole-loop run pays for.** A 15 ns cut of the tt loop deck with `rusage all` (one
thread): 1640 timepoints, 5191 Newton iterations (3.2 a timepoint), device load 24.7 s of the
transient's 27.1 s (matrix factor and solve 1.1 s): about 6.3 us a MOS device and iteration, 752
devices. Most timepoints sit at the 10 ps maximum step (4244 over 40 ns). Options tried on the
40 ns cut (CPU s of ngspice, one thread each, seven side by side): the deck 102.5; trtol 7 99.1; a 20 ps
maximum step 91.9 (2938 timepoints, more iterations each; rejected by docs/notes/time-step.md's
accuracy); reltol 2e-3 94.4; chgtol 1e-13 94.9; gear 119.3; the prescaler left out (62 devices,
8 %, a cost probe only) 92.4. On a 15 ns cut abstol 1e-10, vntol 1e-5 and reltol 2e-3 together
took 4787 iterations in place of 5191 (-4 % of CPU). So the cost follows the devices and the
timepoints, and the tolerances are weak levers; none was taken.

**What changed.**
- **The PFD's enable** (docs/notes/pfd-enable-latch.md): a NAND latch on REF's edge pulse in
  place of the third six-NAND flop and its load twin: ibrim_pfd 134 devices (182), the loop deck
  704 (752, -6.4 %), the pfd bench's deck 634 (682). The trims that the pfd bench's search finds
  moved (tt -5, ss +4, ff -11) and the loop bench takes them.
- **The agreement bench's two steps in two runs side by side**, each settled from its preset
  (K1 = 9: edges 1 .. 8 settle, the settle check before edge 9 of each run), the late step in one
  and the early in the other, to edge K1 + M; the launch run beside the capture runs. Its longest
  run was one of 55 reference cycles (tt, ff; about 26 minutes of one thread here, 44 on the
  review's machine); now two of 31 cycles at tt and ff and 26 at ss, about 11 minutes each with
  other runs beside them. CPU: K1 - 4 = 5 cycles more a corner than one run of both steps (the
  early step after the late one's window and a 4-cycle gap).
- Not changed: the loop bench's 40 reference cycles (the specification's make loop runs 40;
  cut to 36 on the waveforms of a 40-cycle run the lock rows read 3.29 / 1.32 / 1.99 ps and the
  spread 1.70 / 0.07 / 1.99 ps at tt / ss / ff, met, but the specification names 40), the
  windows (three of the model's time constants, by definition), the loop gain (a larger beta
  shortens every window and settling, and raises peaking, missed at tt and ff already), the
  model bench's capture plan (the next part of the model, the measured realignment curve, needs
  more of it, not less).

**The CI run after attempt 3** (clean clone of ed1b876, empty HOME, CI=true, a write-protected
copy of shared/ beside it, nothing else running but one pytest run of 46 s in its 13th minute;
`bash .ci/run`): exit 0, SIGNOFF OPEN for both configurations (ibrim: spec 14 of 26, faults 1
of 2; ibrim_ring: drc, lvs, pex pass, ring_range_high open), **37.7 minutes on 8 cores and 234.7
CPU-minutes** (user 233.3, sys 1.4). By bench, from the run's folders (first to last file of
each run; one ngspice thread a run, the agreement's step runs two a run) and the benches' own
`* ngspice` CPU lines:

| bench | runs | CPU-minutes | started (min) | ended (min) |
|---|---|---|---|---|
| agreement | 3 corners (6 step runs) | 73.5 (step runs 66.9) | 16.2 .. 17.0 | 31.8 |
| model | 33 points | 54.6 | 5.2 .. 15.4 | 17.1 |
| loop | 3 corners | about 49 (spans 49.9) | 5.1 | 23.5 |
| pfd | 30 samples | about 26 (spans 26.5) | 0.7 .. 5.0 | 6.2 |
| ring | 6 points | about 11 (spans 11.4) | 0.7 | 2.6 |
| faults | fault-model-row at 9 model points (17.6), fault-logic | about 19 | 31.8 | 37.5 |
| logic, pytest, layout, signoff/ibrim_ring.toml | | about 3 | | |

The critical path: the spec check dispatches its runs in the order of the specification's rows,
eight at a time: ring (6) and pfd (30) first, then the three loops (5.1 to 23.5 minutes), the
model's 33 points on the other five slots (to 17.1), and only then the agreement (16.2 to 31.8);
the faults start after the whole spec check (31.8 to 37.5), then signoff/ibrim_ring.toml (0.2).
The run's contention costs CPU: eight to ten runs on eight cores took each loop run 2.3 to 2.5 s of
CPU a simulated ns, where three side by side took 1.9 (`signoff sim signoff/ibrim.toml loop
--corner tt,ss,ff`, 38.7 CPU-minutes for the three, 20 Dec), and the ring bench 1.9 minutes a
point against about 40 s alone.

Both aims are missed, and so is the fallback of 200 CPU-minutes; the longest single run is a
loop run of 18.4 minutes (under 30). This is the third recorded attempt: ci-cpu stays on
signoff/pending with these figures. What is left: the device count of every whole-loop run (the
select counter 164, the ring 150, the pump 90, the sampler 78, the PFD 134), the loop gain once
the realignment factor is near 1 (the ring's redesign), the order in which the spec check
dispatches its runs (the agreement's come last; the rows' order is the specification's), and the
contention itself.

**The CI run of a3739ae** (the same benches, and the model's capture limits as measured, its
wake on measured points and the cold lock's bound: docs/notes/model-realignment.md; clean clone,
as above, nothing else running but a pytest run of one file, 1 s): exit 0, SIGNOFF OPEN (ibrim:
spec 17 of 26, faults 2 of 2; ibrim_ring as before), **34.9 minutes on 8 cores and 223.6
CPU-minutes** (user 222.3, sys 1.4): agreement 70.1, model 52.5 (its ngspice runs), loop spans
48.0, pfd 26.1, ring 12.2, fault-model-row 12.8 CPU-minutes; the agreement from 16.0 to 30.4
minutes, the faults from 30.4 to 34.7. The same commits' CPU moves by several per cent from run
to run on this machine (attempt 2's note), so the 11 CPU-minutes between the two runs are not all
the model's doing. Best figures so far on this machine: 34.9 minutes and 223.6 CPU-minutes.

**The CI run of 7ce7bfe** (a3739ae's benches with the cold lock as one function of the model,
equal in what it computes, and docs; clean clone as above, nothing else running): exit 0, the
same verdicts and the same figures to the printed digits as a3739ae's (spec 17 of 26, faults 2
of 2), **39.3 minutes on 8 cores and 245.1 CPU-minutes** (user 243.7, sys 1.4): agreement 84.2
(70.1 in a3739ae's run), model 53.2, loop spans 52.6, pfd 25.3, ring 10.4, fault-model-row 18.6;
the agreement from 15.8 to 33.3 minutes, the faults from 33.3 to 39.1. Between two runs of
equal benches the CPU moved by 21.5 minutes (10 %), most of it in the agreement's step runs: a
cut has to be judged beside its own comparison, as attempt 2's note says.

**The CI run of e393acf** (the model's measured curve and its capture plan of 18 cycles in
place of 13, the capture decks' operating point without gmin stepping, one more seek a capture
run at the lock period's VCTRL: docs/notes/model-realignment.md, second part; clean clone as
above, nothing else running): exit 0, SIGNOFF OPEN (ibrim: spec 18 of 26, faults 2 of 2;
ibrim_ring as before), **35.9 minutes on 8 cores and 221.1 CPU-minutes** (user 219.8, sys 1.3).
By bench, from the run's folders and the benches' own `* ngspice` CPU lines:

| bench | runs | CPU-minutes | started (min) | ended (min) |
|---|---|---|---|---|
| agreement | 3 corners (6 step runs) | 73.4 (step runs 66.2) | 15.3 .. 15.7 | 30.7 |
| model | 33 points | 51.5 (its ngspice runs) | 4.9 .. 14.5 | 16.0 |
| loop | 3 corners | spans 42.9 | 4.9 | 20.6 |
| pfd | 30 samples | spans 25.8 | 0.7 .. 4.8 | 5.8 |
| ring | 6 points | spans 9.9 | 0.7 | 2.4 |
| faults | fault-model-row at 9 model points (15.1), fault-logic | about 16 | 30.7 | 35.7 |

The capture runs' longer plan (18 cycles, +38 %) and the extra seek cost about what the
operating point saved (about 5 s of CPU a deck, two decks a point): the model bench's ngspice
runs took 51.5 CPU-minutes against 52.5 and 53.2 in the runs of a3739ae and 7ce7bfe. Both aims
and the fallback are still missed (this is not a fourth attempt: no cut was aimed at the budget
here); the longest single run is a loop run of 15.7 minutes. Best figures so far on this
machine: 34.9 minutes (a3739ae) and 221.1 CPU-minutes (e393acf).

**The CI run of 4e419b6** (e393acf's benches; the commits between changed docs, plots, the text
of pending rows and a docstring): exit 0, the same verdicts and every row's figure as e393acf's
to the printed digit, **37.5 minutes on 8 cores and 228.3 CPU-minutes** (user 226.9, sys 1.4),
against 35.9 and 221.1 for e393acf: the run-to-run spread of this machine again (3 %).

## The CI run of d6bd093 (20 Dec): the cold lock's trim runs

No cut aimed at the budget; one part added: the model bench's trim runs at the cold-lock row's
points (the pfd bench's deck at each point's band, pump code and VCTRL; fifteen points, the
nine of the row and the ss and ff points that the bandwidth row's temperature ends repeat). The
clean-clone run (empty HOME, CI=true, a write-protected copy of shared/ beside it, nothing else
running): exit 0, SIGNOFF OPEN for both configurations (ibrim: spec 18 of 26, faults 2 of 2; the
same figures as e393acf's), **39.0 minutes on 8 cores and 243.5 CPU-minutes** (user 242.1, sys
1.4). From the run's folders (the span of each run, first to last file; the agreement's runs hold
two ngspice threads each):

| bench | runs | sum of spans (min) | started (min) | ended (min) | longest (min) |
|---|---|---|---|---|---|
| model | 33 points | 78.6 (the trim runs 17.7 CPU-minutes of it, 15 points) | 5.1 .. 19.9 | 21.4 | 3.8 |
| loop | 3 | 47.5 | 4.9 .. 5.0 | 22.8 | 17.8 |
| agreement | 3 (two step runs each) | 34.2 | 20.1 .. 20.5 | 33.4 | 12.9 |
| pfd | 30 samples | 24.5 | 0.8 .. 4.9 | 5.6 | 1.1 |
| ring | 6 points | 10.2 | 0.8 | 2.6 | 1.8 |
| faults (fault-model-row's nine points, fault-logic) | | 5.4 of wall time (324 s) | about 33.5 | about 38.9 | |

The critical path is unchanged: the agreement's runs start after the model's 33 points are
under way (20 minutes) and end at 33.4 minutes; the faults follow the spec. Both aims and the
fallback of 200 CPU-minutes are missed; the longest run (17.8 minutes of one thread) is within
30.

## The CI run of 186bac2 (21 Dec): the drawn ring in every bench, the flow, the circuit fault

No cut aimed at the budget; three parts added: the drawn ring's extraction in place of its
schematic in every bench of signoff/ibrim.toml (the cell's devices plus 846 extracted
capacitors), the logic's OpenROAD flow (the flow bench, 2 threads) and fault-circuit (the ring
bench's six points on a patched copy, rebuilt by `make layout`). The clean-clone run (empty
HOME, CI=true, a write-protected copy of shared/ beside it, nothing else running; an 8-core AMD
EPYC): exit 0, signoff/ibrim.toml SIGNOFF OPEN (spec 23 of 26, faults 3 of 3),
signoff/ibrim_ring.toml SIGNOFF PASS, **52.0 minutes on 8 cores and 308.5 CPU-minutes** (user
306.2, sys 2.2). From the run's folders (the span of each run, first to last file; the
agreement's runs hold two ngspice threads each, the flow two threads):

| bench | runs | sum of spans (min) | started (min) | ended (min) | longest (min) |
|---|---|---|---|---|---|
| model | 33 points | 85.5 | 5.4 .. 20.4 | 22.5 | 4.1 |
| loop | 3 | 45.4 | 5.1 .. 5.2 | 22.1 | 16.9 |
| agreement | 3 (two step runs each) | 44.8 | 21.2 .. 21.4 | 38.8 | 17.4 |
| pfd | 30 samples | 28.8 | 0.0 .. 5.1 | 6.2 | 1.2 |
| ring | 6 points | 15.3 | 0.0 | 2.7 | 2.7 |
| flow | 1 (2 threads) | 7.4 | 22.1 | 29.5 | 7.4 |
| logic | 1 | 0.2 | 22.0 | 22.2 | 0.2 |
| faults (fault-model-row's nine points, fault-circuit's six ring runs, fault-logic) | | 11.9 of wall time (712 s) | 38.8 | 50.7 | |

(Times from the start of signoff/ibrim.toml's run, about 1.5 minutes after .ci/run began: the
package check, pytest's 418 cases in 58 s and `make layout`.) The critical path: the agreement's
runs start after the model's points are under way (21 minutes) and end at 38.8; the faults
follow the spec and add 11.9 minutes, more than before (5.4) by fault-circuit's ring runs. Both
aims and the fallback of 200 CPU-minutes are missed; the longest run (17.4 minutes of one
thread, an agreement step run) is within 30. On 2 cores the same work (308.5 CPU-minutes) would
take about 155 minutes, past CI's 120.

## The CI run of 7cf69cb (21 Dec): the model's loop gain from what the blocks deliver

(The run cache described in this section and the next was removed on 22 Dec: section "22 Dec:
the run cache removed".)

No cut aimed at the budget; added: the PFD, sampler, bias and pump in the model's capture runs
(their early transient), a capture grid of 34 ps on both sides with its range the same at every
ratio (the first version scaled it with the period and took about 550 s a point at N = 6), every
ratio on its own band's terms (N = 6 and 8 no longer run a band search and lock point at N = 10
first), the trim run at the six relock points, the RTL's band probe and cold lock (about 2 s of
Icarus each). One cut of CPU came with it: the run cache (model_bench.Spice.ngspice), which reads
a deck that the run already ran back from build/spice-cache; the six relock points then cost only
their trim runs (0 to 62 s each). The clean-clone run (empty HOME, CI=true, a write-protected copy
of shared/ beside it, nothing else running; the same 8-core AMD EPYC): exit 0, signoff/ibrim.toml
SIGNOFF OPEN (spec 23 of 26, faults 3 of 3), signoff/ibrim_ring.toml SIGNOFF PASS, **74.6 minutes
on 8 cores and 387.1 CPU-minutes** (user 384.5, sys 2.6); 524 pytest cases in 82 s. From the run's
folders (each run's span, first to last file; minutes from the spec check's start):

| bench | runs | sum of spans (min) | started | ended | longest (min) |
|---|---|---|---|---|---|
| model | 33 points | 139.0 | 6.0 | 34.9 | 8.8 |
| loop | 3 | 56.0 | 5.9 | 26.9 | 20.8 |
| agreement | 3 (two step runs each) | 37.4 | 28.2 | 42.1 | 13.5 |
| pfd | 30 samples | 32.4 | 0.0 | 7.2 | 1.3 |
| ring | 6 points | 17.6 | 0.0 | 3.0 | 3.0 |
| flow | 1 (2 threads) | 8.2 | 29.3 | 37.5 | 8.2 |
| logic | 1 | 0.3 | 29.0 | 29.3 | 0.3 |
| faults | fault-model-row's nine points, fault-circuit's six ring runs, fault-logic | 30.8 of wall time (1845 s) | 42.1 | 72.9 | |

The spec check took 42.1 minutes (2527 s) and the faults 30.8. What grew: the model's points (139
thread-minutes against 85.5; 4 to 9 minutes a point, the capture runs' early transient with the
PFD and pump 118 to 200 s of it) and fault-model-row, whose nine points on the patched copy run
the same benches (about 6 to 7 minutes each; the run cache does not help there, since every deck
includes the whole netlist, the patched pump with it). The agreement's runs started only at 28.2
minutes, when signoff gave them their cores, and set the spec check's end. Both aims and the
fallback of 200 CPU-minutes are missed, and so is the 60 minutes that the release asks for; the
longest run (20.8 minutes of one thread, a loop run) is within 30. What would cut it: the PFD and
pump in a short run of their own (about 9 cycles) beside plain grid transients, which the fault's
copy could then read from the cache for the ring-only decks if the cache's key took only the
subcircuits a deck instantiates; fewer late grid points beyond +250 ps (the curve is straight
there); the noise runs left out of the fault's copy. Not tried.

## 21 Dec, later: the run cache keyed by the subcircuits a deck uses; what was not cut

One cut, aimed at the faults' time: the run cache's key (model_bench.deck_key) now holds only the
part of each included file that the deck uses, its lines outside subcircuits and the subcircuits
it instantiates through the hierarchy (_used_subckts). In fault-model-row's copy the patched pump
changes only the decks that hold the pump, so the decks of the ring and counter alone (the late
capture run, the seeks, the band search, the ring's noise runs: 175 of the 377 s of CPU of the
fault's tt, N = 10 point in the CI run of 7cf69cb) are read from the main run's cache, which the
copy carries in its build folder (checked on that run's decks: 16 of 23 keys equal between the
spec's tt, N = 10 point and the fault's). fault-model-row runs with two cores (signoff's -j 2 for
a fault), so its nine points set the faults' wall time.

Considered and not done:
- The PFD and pump in a short charge run of their own beside a plain early grid: at 6.8 s of CPU a
  cycle with the blocks against 3.4 s without (tt, N = 10), a charge run that still holds the
  points the fit needs within 100 ps of zero (about ten cycles, the fault's zero at +100 ps
  included) costs about what it saves: the main run would gain nothing, only the fault's copy.
- Fewer loop cycles: the loop bench's runs settle to within 3 ps only after about 30 of their 40
  cycles at tt (the CI run of 7cf69cb, lock_cycles.csv), and the row reads the last ten.

Added since: the early end's fill runs (docs/notes/agreement-early-end.md, about 33 s of CPU a
point where the early side ends in a loss), and the pump's ratio loop, the PFD's latches (88
devices for 134) and the sampler's wider race in every deck that holds them.

The clean-clone CI run of 68422e4 (21 Dec, the same 8-core AMD EPYC) ended its spec check in
2565 s (42.8 minutes) with six model points stopped by a fill run whose record ended before its
buffer cycle (mended in ef3be2c); it was stopped in its faults, so it gives no whole time.

The clean-clone CI run of ef3be2c (the same machine, nothing else running): exit 0,
signoff/ibrim.toml SIGNOFF OPEN (spec 24 of 26, faults 3 of 3), signoff/ibrim_ring.toml SIGNOFF
PASS, **58.0 minutes on 8 cores and 338.0 CPU-minutes** (user 335.7, sys 2.3); the spec check
2374 s (39.6 minutes), the faults 1002 s (16.7 minutes, against 30.8 in the run of 7cf69cb). The
wall time is within 60 minutes for the first time since the drawn ring; the CPU aim of 150 and
the fallback of 200 CPU-minutes are still missed.

The clean-clone CI runs of 22 Dec (the same machine, nothing else running; the pump's prep, the
ratio loop on vrep, the capture runs saving UP and DN for the noise runs' both-on time):
- 3b1f8d5: exit 2 after 40.9 minutes and 240.9 CPU-minutes (user 239.2, sys 1.7); the spec check
  1694 s (28.2 minutes) failed on the cold lock at ss, N = 6 (docs/notes/capture-grid.md, the
  late search's reach), the faults 700 s (fault-model-row could catch nothing with its row
  failing without the fault), signoff/ibrim_ring.toml not run.
- 9d7e768 (the late search to 0.45 of the period): exit 0, signoff/ibrim.toml SIGNOFF OPEN
  (spec 24 of 26, faults 3 of 3), signoff/ibrim_ring.toml SIGNOFF PASS, **42.9 minutes on 8
  cores and 254.0 CPU-minutes** (user 252.3, sys 1.7); the spec check 1789 s (29.8 minutes), the
  faults 700 s (11.7 minutes). Against ef3be2c's 58.0 and 338.0: the spec check 9.8 minutes and
  the faults 5.0 minutes shorter. Not split run by run here; the CPU aim of 150 and the fallback
  of 200 CPU-minutes are still missed.
- 7c369d5 (9d7e768 with text and comments only after it): exit 0, the same verdicts and the same
  figures row by row (spec/values.csv equal), **43.9 minutes on 8 cores and 246.8 CPU-minutes**
  (user 245.0, sys 1.8); the spec check 1765 s (29.4 minutes), the faults 807 s (13.5 minutes).
- 0afe403 (the logic's second cut with its hold, sticky status and clk_en; the output buffer's
  enable, two flops and a NOR gate, in every whole-loop deck; the measurement code's input
  checks; the trim's probe in the model's rj_ps): exit 0, signoff/ibrim.toml SIGNOFF OPEN (spec
  24 of 26, faults 3 of 3), signoff/ibrim_ring.toml SIGNOFF PASS, **48.6 minutes on 8 cores and
  285.8 CPU-minutes** (user 283.6, sys 2.3); the spec check 2005 s (33.4 minutes), the faults
  802 s (13.4 minutes). Against 7c369d5's 43.9 and 246.8: the spec check 240 s longer, 39.0
  CPU-minutes more. Not split run by run here, so which bench took the added CPU is not known
  (the model bench's ngspice runs read 6230.9 s of CPU over its 33 points, the agreement
  bench's 1293.9 / 1059.3 / 1138.3 s at its three corners, from their own logs). The CPU aim of
  150 and the fallback of 200 CPU-minutes are still missed; the wall time is within 60.

## 22 Dec: the run cache removed

**Why.** The run cache (model_bench.Spice.ngspice, build/spice-cache) read a deck that an earlier
point had run back from disk, with the files it wrote: across the model bench's points at one
corner, temperature and ratio, and from the main run into fault-model-row's copy. Benches share no
results: every bench simulates what it reports. The cache is gone (its code, its tests, its keys),
and nothing else keeps a result for another point or bench; tests/test_spice_runs.py checks that the
same deck at two points, or twice at one, is simulated each time. Without it every point pays for
all it needs: the standby points (0 to 49 s of CPU each in the CI run of 0afe403, their decks read
from the cache but for the trim run) and the second copy of the corner's own conditions at ff
(-40 C) and ss (125 C), whose points signoff runs twice.

**The cuts.** Each point now simulates what its rows read (model_bench.point_rows, capture_plan; its
first `* this point:` line says what it runs):
- The narrow capture plan (capture_bench.narrow_plan) at the twelve points that only bandwidth and
  peaking read (the temperature ends other than the corner's own): the full plan's first cycles, its
  grid's points aimed within +-200 ps of zero (late run: 7 cycles for 17 to 22; early run: 13 for
  16, ending on the buffer cycle after its last point), no search points, no fill runs. Each run is
  a prefix of the full plan's, so the fits about x0 take the same cycles. +-120 ps was tried first
  and dropped: the placement lands the points off their aims (the late points at about 0.68 of their
  aim at ff, 125 C, N = 6; every point about 55 ps late at ss, -40 C, N = 10), and with the records
  of the CI run of 0afe403 cut to that plan's cycles rho read 1.6447 for 1.6077 at ff, 125 C, N = 6
  (a point at +102 ps left the fit) and the memory could not be read at ss, -40 C, N = 10. Where the
  narrow plan's measured points do not reach 10 ps past the fits' +-100 ps about x0 on either side,
  or a figure cannot be read on them, the full plan is run too and taken
  (capture_bench.narrow_reach; printed). The capture range there is only the plan's reach, so
  capture_early_ps and capture_late_ps are not printed at those points; no row reads them. The
  cold-lock points (the RTL's cold lock from the preset needs the wide range and curve) and the
  standby points (the wake's first cycles land at -251 to +440 ps in the CI run of 0afe403) keep the
  full plan.
- The standby droop, CP's capacitance and the wake (the droop, cpcap and wakept decks, 3 to 8 s a
  point) run at the relock rows' points only; the other points print no relock figures.
- The two seeks at the capture VCTRL -+ 10 mV for the loaded K_T (seek_kt_lo, seek_kt_hi, 10 to 20 s
  a point) are left out at every model point: that K_T was a diagnostic beside the loop's K_T (the
  ring alone's points scaled by the loads' factor), which no figure reads.
- KLU (`.options klu`) in the capture and seek decks (capture_bench.cap_body), never in a noise run
  (taken back in dda988c: the clean-clone CI run of 545b9c8, below).
  The same deck with and without it, run side by side on two cores (the decks of the tt, N = 10
  point below, schematic blocks and the ring's extraction): the early run 78.3 s without, 74.7 s
  with; the late run 44.5 and 41.8 s (about 5 % less; one at a time on the loaded machine the seek
  read 5.9 and 5.3 s and the early run 85.3 and 95.1 s, so the gain is small and within the load's
  scatter).

**The figures before and after** (model, schematic blocks and the drawn ring's extraction, `signoff
sim signoff/ibrim.toml model --corner C --at ratio=N [--at temp=T] -j 2 --out build/h/...`, 22 Dec,
against the clean-clone CI run of 0afe403; the full-plan runs of the narrow points are development
runs, benches/dev/plan_probe.py on the same point's header and netlist):

| point | run | rho | mu | x0 (ps) | -dQ/dx (uA) | bw_mhz | peaking_db |
|---|---|---|---|---|---|---|---|
| tt, -40 C, N = 6 | CI (full, no KLU) | 1.3705 | 0.0227 | -1.29 | 50.48 | 2.1901 | 4.9979 |
| | full, KLU (probe) | 1.3705 | 0.0226 | -1.29 | 50.49 | 2.1902 | 4.9976 |
| | narrow, KLU | 1.3705 | 0.0233 | -1.29 | 50.49 | 2.1889 | 5.0127 |
| ff, 125 C, N = 10 | CI (full, no KLU) | 1.3112 | 0.0289 | 0.87 | 107.99 | 3.4248 | 4.5179 |
| | full, KLU (probe) | 1.3112 | 0.0289 | 0.87 | 107.99 | 3.4248 | 4.5179 |
| | narrow, KLU | 1.3112 | 0.0294 | 0.87 | 107.99 | 3.4233 | 4.5288 |

K_T (1.9292 and 0.7191 ns/V) and beta are the same in all three runs of each point. Narrowing moves only mu (and through
it the memory, peaking and bw), through T0: each run's free period is the median of its cycles' last
free periods, over 6 late cycles in place of 16 to 21, and a shift of that median between the late
and the early run tilts the sum of the free periods against the offset. The CI run's records cut to
the narrow plan's cycles at all twelve narrow points (a check on the same simulations, no new run;
peaking_db from the CI run's beta with the new rho and mu): rho and x0 unchanged at all twelve,
-dQ/dx within 0.2 % but at ss, -40 C, N = 6 (39.39 for 39.92 uA, 1.3 %: the full early run's later
buffer cycles enter the charge fit), mu within -0.0021 .. +0.0027, peaking_db within -0.061 (ff, 125
C, N = 6: 23.860 for 23.921) .. +0.038 dB (tt, 125 C, N = 6); no point's peaking crosses its row's
limit of 1 dB (the nearest: ss, -40 C, N = 10, 0.709 both; tt, -40 C, N = 10, 1.224 and 1.225). The
run of the narrow tt, 125 C, N = 10 point read mu 0.0254 for 0.0273 and peaking_db 1.9806 for
2.0102, as the cut records say. The KLU check: at the full-plan points run (tt, 27 C, N = 10; tt,
125 C and -40 C, N = 10 with standby; ff, -40 C, N = 10, with and without standby; ff, 125 C, N = 10
with standby) every printed figure equals the CI run's but bw_mhz at ff, -40 C (2.8508 for 2.8507,
with and without standby) and the tt, -40 C standby point's, which moved a little (rho 1.1776 for
1.1775, bw_mhz 2.2086 for 2.2090, peaking_db 1.2256 for 1.2243, relock_freq_err_pct 0.0283 for
0.0279, relock_phase_err_ps 2.834 for 2.788). cold_lock_us (tt 9.85, ff 9.85), rj_ps (tt 0.6021, ff
0.5617) and the other relock figures are the CI run's.

**CPU a point** (ngspice, user + system, from the runs' own `* ngspice runs` lines; the CI run on an
idle machine, the runs of 22 Dec with other runs on the machine, load 8 to 10 on 8 cores, which
lengthened some decks by up to half; the tt, N = 10 rows from `signoff sim signoff/ibrim.toml model
--corner tt --at ratio=10 -j 2 --out build/h/cpu_tt10_final` on the code with every cut, the others
from `--corner tt --at ratio=6 --at temp=-40` and `--corner ff --at ratio=10` before the loaded-K_T
seeks were cut, and "with every cut" from `--corner ff --at ratio=10 --at temp=-40 -j 2 --out
build/h/cpu_ff10m40_final`, whose figures are the CI run's but bw_mhz 2.8508 for 2.8507):

| point | CI of 0afe403 (with the cache) | 22 Dec, no cache |
|---|---|---|
| tt, 27 C, N = 10 (full, noise runs, trim, cold lock) | 326.2 | 232.8 |
| tt, -40 C, N = 10 (narrow) | 215.5 | 117.6 |
| tt, 125 C, N = 10 (narrow) | 198.8 | 111.9 |
| tt, -40 C, N = 6 (narrow) | 326.8 | 208.8 (with the loaded-K_T seeks, 22.5 s) |
| tt, N = 10, standby, -40 C (full, trim) | 44.0 (the rest from the cache) | 217.8 |
| tt, N = 10, standby, 125 C | 41.0 | 203.4 |
| ff, -40 C, N = 10 (full, noise runs, trim, cold lock) | 43.5 and 293.6 (the two points, decks of one read from the other's) | 297.1 (with the seeks, 12.9 s); 238.3 with every cut |
| ff, 125 C, N = 10 (narrow) | 228.8 | 144.0 (with the seeks, 10.7 s) |
| ff, N = 10, standby, -40 C | 0.0 (all from the cache) | 249.6 (with the seeks, 10.7 s); 207.3 with every cut |
| ff, N = 10, standby, 125 C | 48.8 | 223.9 (with the seeks, 9.3 s) |

The whole model bench, an estimate from the CI run's deck-by-deck CPU (each cached deck at its
twin's CPU; the narrow runs scaled by their cycles, the cut decks left out, KLU at 5 % of the
capture and seek decks; not a run): 103.8 CPU-minutes with the cache, 160.0 without it and no cut,
127.5 with the cuts (the twelve narrow points 258 s a point on average before, 140 after; the
fifteen cold-lock points 327 and 300; the six standby points 267 and 245). fault-model-row's nine
points read 127 to 224 s each from the cache in that run; without it they pay their whole decks,
about 300 s each (15 to 25 CPU-minutes more). With the rest of the CI as in the run of 0afe403
(285.8 CPU-minutes) that makes about 310 CPU-minutes with the model's points and about 325 to 335
with the fault's, more than before: the cache saved more than the cuts do. The CPU aim of 150 and
the fallback of 200 CPU-minutes stay missed; the whole CI was not run here.

Not done: KLU in the ring-alone decks (band search, lock pair: about 20 s a point) and in the noise
runs' transients, unchecked; the noise runs and the trim run left out of fault-model-row's copy (the
bench cannot tell a fault's copy from the specification's run).

## The clean-clone CI run of 545b9c8 (22 Dec): two failures of the cuts

The first whole CI without the run cache (545b9c8: the cuts above, the enable retimer, the PFD's
self-timed set pulses, the noise runs' third cut, fault-model-row on relock_phase; the same 8-core
AMD EPYC, nothing else running) ended its spec check in 1978 s with signoff/ibrim.toml's spec at
ERROR (20 of 26 items passed), and was stopped in its faults. What failed, and the fix (dda988c):
- **bandwidth: 5 of 18 runs gave no value**, at narrow-plan points (tt, -40 C, N = 8 among them):
  "capture runs: realign_early0: 12 cycles measured, 13 placed". The narrow early run ends on the
  buffer cycle after its point aimed at -187 ps, beyond the early limit of capture at most of these
  points; the ring stalled after that point, the record ended before the buffer's replaced edge,
  and sweep() refused a record short by a cycle aimed late. The full plan ends on its outermost
  early point, so it never met this. Fix: a record may lack that last buffer cycle when the point
  before it was aimed beyond EARLY_UNREAD_AIM (-100 ps), as a fill run may; mark_unreadable pads it
  and early_loss then takes the point as lost (tests/test_capture.py, both orders of the rule's
  cases). No other missing cycle is accepted.
- **relock, relock_frequency, relock_phase: 1 of 6 runs gave no value**, at ss, -40 C, N = 10 after
  standby: the seek deck's operating point failed with KLU ("timestep too small", node ref), where
  the default solver had converged at every point of every CI run before. Fix: KLU taken out of the
  capture and seek decks (it saved about 5 % there).
- Of the other items, as read in that run's log before it was stopped: 20 passed; peaking errored
  as before (the locked out_of_reach record read as file paths); model_agreement missed at 27.898 %
  (ff; 3 values from 8.77); spur -46.16 dBc at ff (-48.73 to -46.16) and jitter 0.6776 ps at ss
  (0.5587 to 0.6776). The run's folder was removed by the next run's clone.

## The clean-clone CI run of dda988c (22 Dec): the capture decks' operating point

With KLU out of the capture and seek decks, the early run's transient operating point failed
("Transient op failed, timestep too small ... trouble with node ref") at tt, -40 C, N = 10 and at
ss, -40 C, N = 8 and 10 (narrow-plan points, the decks that hold the PFD, the sampler, the bias and
the pump beside ring and counter). The run was stopped in its spec check. Cause: the decks' option
gminsteps=0 (straight to source stepping, chosen on 20 Dec because ngspice's gmin stepping failed
there first and cost about 5 s a run) no longer converges on these decks with the enable retimer on
REF and the PFD's self-timed set pulses. On the failing tt deck, cut to 3 ns (ngspice -b with
signoff's start-up file, one thread): gminsteps=0 failed (10.5 s), ngspice's own sequence
converged (4.2 s in all, the operating point about 2.5 s with the models' load), gminsteps=0 with
KLU converged (3.8 s); the two ss decks converged with ngspice's own sequence. KLU had already
failed the seek at ss, -40 C after standby (above), so the fix (06a487d) is ngspice's own
operating-point sequence in every capture and seek deck.

## The clean-clone CI run of 06a487d (22 Dec)

The same 8-core AMD EPYC, nothing else running, empty HOME, CI=true: exit 0, signoff/ibrim.toml
SIGNOFF OPEN (spec 24 of 26, faults 3 of 3), signoff/ibrim_ring.toml SIGNOFF PASS, **48.0 minutes
on 8 cores and 280.6 CPU-minutes** (user 278.7, sys 2.0); the spec check 2088 s (34.8 minutes),
the faults 680 s (11.3 minutes, fault-model-row on the six relock points). Against 0afe403's 48.6
and 285.8 with the run cache: about the same, now with every point simulating what it reports.
Not split run by run. The CPU aim of 150 and the fallback of 200 CPU-minutes are still missed;
the wall time is within 60.

## The clean-clone CI run of 8d2b187 (22 Dec): 73 CPU-minutes more

What was run: `bash .ci/run` in a fresh clone of 8d2b187 with a copy of shared/ beside it
(read-only), HOME empty, CI=true, under `/usr/bin/time -v`, on the 8-core AMD EPYC with nothing
else running. It exited 0: **59.2 minutes on 8 cores and 353.7 CPU-minutes** (user 351.4, sys
2.3); pytest 831 passed; the spec check 2671 s (44.5 minutes, 2088 s in the run of 06a487d), the
faults 738 s (680 s); signoff/ibrim.toml SIGNOFF OPEN (spec 24 of 26: peaking, out of reach, and
model_agreement, both on signoff/pending), faults 3 of 3; signoff/ibrim_ring.toml SIGNOFF PASS.
Every row that was met is met.

What changed since 06a487d: the logic's third cut (PRESET_WAIT and the rest), the enable
retimer's clear and held-off fall (more devices in every deck with the select counter), the
output buffer's enable through its flops, standby's entry step (one more run at each relock
point, 8 to 9 s).

Where the CPU went, from the runs' own logs (not a split by cause):
- The model's 33 points: 154.8 CPU-minutes of ngspice by their `* ngspice runs` lines (111.9 in
  the run of 06a487d). A point costs 30 to 45 % more: tt, N = 10 334.7 s (232.8 on 22 Dec with
  every cut); ff, -40 C, N = 10 341.4 (238.3); tt, 125 C, N = 10 (narrow) 146.0 (111.9); ff,
  N = 10 after standby, -40 C 343.9 (207.3). The capture runs (realign_early 97 to 105 s,
  realign_late 70 to 79 s at the full points) carry most of it.
- The agreement bench: 1508.9 / 1290.5 / 1409.9 s of ngspice at ff / ss / tt.
- The loop: 47.4 CPU-minutes for the three corners in a development run of the same tree on a
  quieter machine (`signoff sim signoff/ibrim.toml loop --corner tt,ss,ff -j 3`), about what it
  was.
Cause not found. The likeliest is the select counter's retimer in the capture decks (its REF
toggles it every cycle, and the clear added long-channel series devices); an A/B of the capture
bench at tt with the old retimer (RSTN left as an unused port) against the new one was started
at the end of the session: `signoff sim signoff/ibrim.toml capture --corner tt --out build/ab` in two clones of 8d2b187
side by side, one with dbd594d's ibrim_selcnt (RSTN added to its port list and left unused),
read 797.6 s of user CPU with the old retimer and 835.6 s with the new one (+4.8 %). So the
retimer is not the main cause; what makes the model's points 30 to 45 % dearer is still to be
found (the next step: the per-deck CPU of one model point at tt, N = 10 on dbd594d and on
8d2b187, side by side on an idle machine).

## The clean-clone CI run of 33a342d (23 Dec): another machine

What was run: `bash .ci/run` in a fresh clone of 33a342d with a copy of shared/ beside it
(read-only), HOME empty, CI=true, under `/usr/bin/time`, with nothing else running. This
machine is an 8-core **Intel Xeon at 2.60 GHz** (lscpu), not the AMD EPYC of the runs above. It
exited 0: **77.2 minutes on 8 cores and 478.3 CPU-minutes** (user 475.9, sys 2.4); pytest 838
passed; the spec check 3657 s, the faults 825 s; signoff/ibrim.toml SIGNOFF OPEN (spec 24 of 26:
peaking, out of reach, and model_agreement, both on signoff/pending), faults 3 of 3;
signoff/ibrim_ring.toml SIGNOFF PASS. Every row that was met is met.

What changed since 8d2b187: the sampler's dummy clear load (eight more transistors, as four
instances of m = 2, in every deck that holds the sampler), the datasheet's text and a test.

The CPU against 8d2b187's 353.7 is not a paired comparison: the machines differ. A side-by-side
run on this machine of the model bench at tt, N = 10 (`signoff sim signoff/ibrim.toml model
--corner tt --at ratio=10 -j 2`, in a clone of 6aaedb6, the tree before the change, and in the
tree of 33a342d, both at once) read 454.8 s against 465.4 s of ngspice CPU at 27 C, 378.0 against
391.2 s after standby at -40 C, 161.5 against 171.9 s and 200.6 against 191.2 s at the narrow
-40 C and 125 C points: 1194.9 against 1219.7 s, 2 % apart with the two runs sharing the
machine. The same point read 334.7 s in the EPYC's CI of 8d2b187 and 447.8 s in this CI, so most
of the 124.6 CPU-minutes more is the machine (about 1.34 times slower on this deck; What is known here about
signoff, the kit and the tools gives about 1.4 times for a Xeon at 2.0 GHz). The CPU aims of 150 and 200 and the wall-time
aim of 60 are missed on this machine.
