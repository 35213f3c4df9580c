# The capture runs' grid, the delivered charge and the loaded K_T (realign_runs)

What the model takes from the capture runs (benches/capture_bench.py, `realign_runs`) had three
faults: its loop gain used the pump's DC current, not the charge that the PFD and pump deliver per
ps of offset; its K_T was the ring alone's, not the ring's with the loop's loads where the loop
settles; and its plan was placed by hand on the agreement bench's steps, with no lost cycle on
the late side, so that the model's capture range was not measured there. `realign_runs(sp, band,
v_lock, k_t, code=None, period=1e-9)` now measures all three, at 1.0 GHz and at the lock periods
of 600 and 800 MHz. Every figure below is on the drawn ring's extraction (build/layout/
ibrim_ring.gds, capacitance only).

## The plan (grid_plan)

A uniform grid of offsets d at (k + 1/2) x 34 ps (+-17, +-51, +-85 ps, ...), over the range of
the command bench's own limits (its dense sweeps, `signoff sim signoff/ibrim.toml capture`,
21 Dec: capture_early_ps tt / ss / ff -181.8 / -135.2 / -189.8, capture_late_ps +405.8 / +393.6
/ +386.4; the outermost of them, -189.8 and +405.8 ps), out to the first grid point 40 ps beyond
each limit (the early side 15 ps more, for the placement's bias below): -17 .. -255 ps (8 points)
and +17 .. +459 ps (14 points), the same offsets at 600, 800 and 1000 MHz (the first version of
the grid scaled the range with the period, x 1.25 at 800 MHz and x 1.667 at 600 MHz, which
took 40 and 49 cycles there and about 550 s of CPU at N = 6; the range is now the 1.0 GHz one at
every period). Past the late end, two more points at twice the step (+527, +595 ps) look for the
late side's stall. Two transients, one per side:

- the late run: a start cycle on the ring's own edge, then every late point outward (each
  realignment restarts the ring's phase; a late point's carry into the next cycle is a few ps,
  so the late points can follow each other); its record is cut after its first lost cycle, if
  there is one;
- the early run: a start cycle, then the early points outward, each after a buffer cycle at
  +30 ps (an early replacement moves the next own edge, and a fit point's previous cycle must lie
  at x >= x0 - 20 ps); its record is cut at its first lost cycle: a cycle that is not whole, or a
  garbled buffer (its lag more than a tenth of a period off the start cycle's, or its
  displacement of the other sign than its offset: it holds N periods, but its edge is a period
  off, the counter lost a count; at tt, 125 C, a buffer after a -194 ps point read x +312 ps, e
  -362 ps, lag 1085 ps against 586 ps, and at ss, 125 C, 800 MHz, after -241 ps, x +600 ps, e
  -587 ps, lag 951 ps against 731 ps; the others lay within 23 ps of the start's lag), and where
  that is a buffer, the early point before it is taken as lost. No cycle after a lost one enters
  a figure: without the cut such a cycle, lying on the late side, ended the late side's capture
  walk (at tt, 125 C, the late limit read +278 ps, and at ss, 125 C, 800 MHz, the charge fit's
  first line rose with the offset).

Why 34 ps: the placement moves a point by -20 to +18 ps from its aim (the seek's estimate of T0
and the carry of the cycle before; below), and at 38 ps the outer fit points (+-95 ps) fell out
of the fit's +-100 ps on one side or the other, and the factor read one side's slope (1.301 at
ff, a development run of realign_runs with the 38 ps grid, against the dense sweeps' 1.347); at
34 ps the outer fit points land at -72 to -94 and +77 to +98 ps. 34 ps and not 30 for the CPU (each
step less costs two cycles more on the early side and three on the late).

Why the late side has no stall: the mux waits for a late edge (the note on the realignment window,
"The fix kept"). A development run (the capture bench's `sweep` at tt and ff, 1.0 GHz, no PFD,
late aims +35 to +735 ps in 35 ps steps) captured every point to +744 ps at tt (the lag within 1.1
ps) and to +603 ps at ff, held beyond (x 637 to 653 ps for aims +665 to +735 ps), with no lost
cycle. So at 1.0 GHz the late side of realign_runs ends on captured points (late_full, no stall),
beyond +568 to +604 ps: what the model takes beyond its outermost point is the model's
(Realign.capture had no limit on a side without a stall; the model bench of 21 Dec loses
a cycle beyond the outermost point). At ss the early side holds the edge at the window's opening
(e about -150 ps from x = -181 ps on) and does not lose it either: no early stall at ss.

The placement's bias: the REF interval is N T0 + d with T0 from the seek (the fifth period after
the parked start, 4 to 5 ps longer than the run's free period at tt), and each cycle carries a
part of the last one's offset (at ff after a buffer at +149 ps the next early point landed 11 ps
early; at tt every early point landed +13 to +14 ps late). The realised offsets are what the
figures take; the realised early spacing is 34 to 36 ps at tt and ss and 36 to 65 ps at ff (its
buffers land at +40 to +149 ps, and their carry grows with them), so that the ff early limit is
read only to within 65 ps.

## The delivered charge (code given)

With a pump code, the early run's deck also holds ibrim_pfd on the counter's REFD and DIV (EN the
ring's and counter's), ibrim_sampler beside it as in ibrim_core, ibrim_bias and ibrim_pump at that
code with T = 0, its OUT held at the run's VCTRL by a source (as the pfd bench's source holds the
lpf's CP); DIV and REFD then carry these blocks and ibrim_core's 4 fF wire estimates in place of
the 8 fF estimates. The charge of a cycle is the current through that source from 1 ns before its
REF edge to 1 ns before the next (the pfd bench's windows), positive when it would raise VCTRL; a
window is clean when the current at both its ends is below 0.5 uA. The early run holds the points
on both sides of zero (its early points and its buffer cycles at +25 to +150 ps), so the charge is
fitted there: charge_slope_a = -dQ/dx (least squares over the captured points within 100 ps of the
charge's zero, found with it from the sign change nearest zero offset), charge_zero_s,
charge_fit_rms_c, and every point as charge_x_s and charge_q_c. The seeks and the late run keep
the 8 fF estimates: the counter's outputs do not load the ring (at tt a late run with the blocks,
on a 38 ps grid, against one without, on 35 ps aims: the displacement at the same offset, read
between neighbours, within 0.3 ps, the lag within 0.4 ps, T0 994.94 against 994.92 ps; and the
command bench's realign_runs without the blocks against the model bench's with them, below: rho
1.1426 against 1.1427, x0 -1.31 against -1.30 ps), and a cycle with the blocks costs about twice
one without. The sampler moves the charge's zero by 3 ps at tt (+16.5 ps with it, +13.5 ps
without; the slope 70.96 against 70.83 uA) and costs 12 s of CPU: it is in.

## The loaded K_T

k_t_loaded_s_per_v: -dT/dVCTRL of ring and counter (the seek's deck) at the VCTRL where they run
at the period, a centred difference of two more seeks at that VCTRL -+ 10 mV (about 6 s of CPU
each). Cheaper than the seek at +20 mV and sounder: a one-sided 20 mV difference reads the slope
10 mV off the point, where at ss the band's slope falls fast; the secant between the ring alone's
lock point and the run's VCTRL (no extra seek) spans only 4 to 31 mV, 4 mV at ff, where the seek's
period resolution (tenths of a ps) would be a tenth of the difference.

## Runs and figures

Every run on the extraction, each corner at its own temperature (tt 27 C, ss 125 C, ff -40 C)
unless a temperature is given. Before: HEAD's realign_runs (the hand-placed plan of 20 cycles,
one transient), called by a development script with the model bench's Spice on the header and
netlist that `signoff sim signoff/ibrim.toml model --corner C` writes, at 1.0 GHz, N = 10's band
and the ring alone's lock point (tt band 2, 0.5870 V, 1.0187 ns/V; ss band 0, 0.7457 V, 0.4436
ns/V; ff band 6, 0.5827 V, 1.0617 ns/V); its tt figures are those of the model bench in the last
whole sign-off run (folders of 09:18, 21 Dec). After: the model bench, `signoff sim
signoff/ibrim.toml model --corner tt --out build/dev/cap_tt` (ss: cap_ss; ff: `-j 4`, cap_ff),
which calls realign_runs with each point's pump code and period; the same
development script with the code gave the same figures at N = 10. Icp is the model bench's (DC,
trim 0, at the lock VCTRL).

| corner, N = 10 | rho before / after | mu before / after | x0 (ps) before / after | capture (ps) before | capture (ps) after |
|---|---|---|---|---|---|
| tt | 1.1397 / 1.1427 | 0.0054 / 0.0093 | -1.32 / -1.30 | -172.4 .. +310.3, both sides full, no stall | -175.3 .. +603.7, early stall (-207.3 lost), late full |
| ss | 1.0245 / 1.0240 | 0.0173 / 0.0175 | +0.26 / +0.17 | -141.2 .. +301.7, held to -160.0, no stall | -149.2 .. +599.7, held to -181.1, no stall, late full |
| ff | 1.3707 / 1.3827 | 0.0202 / 0.0226 | -0.22 / -0.21 | -182.2 .. +279.9, late stall | -132.7 .. +567.9, early stall (-198.1 lost), late full |

| corner, N = 10 | charge slope (uA) | Icp (uA) | slope / Icp | charge zero (ps) | fit rms (fC) | K_T loaded / ring alone (ns/V) |
|---|---|---|---|---|---|---|
| tt | 70.97 | 59.96 | 1.184 | +16.55 | 0.085 | 0.9966 / 1.0187 |
| ss | 149.72 | 136.71 | 1.095 | -12.55 | 0.066 | 0.4117 / 0.4436 |
| ff | 75.01 | 56.96 | 1.317 | +23.90 | 0.082 | 1.0490 / 1.0617 |

The other points of the same runs (after only; N = 8 and 6 on their own band and period, where
until now they borrowed the N = 10 terms):

| point | rho | mu | x0 (ps) | capture (ps) | charge slope (uA), / Icp | zero (ps) |
|---|---|---|---|---|---|---|
| tt N = 10, -40 C | 1.1775 | 0.0091 | -1.36 | -159.5 .. +585.7 | 56.68, 1.231 | +7.52 |
| tt N = 10, 125 C | 1.2004 | 0.0273 | -0.58 | -156.6 .. +581.9 | 98.75, 1.155 | +13.60 |
| tt N = 8 | 1.2595 | -0.0012 | -0.90 | -165.1 .. +705.0 | 92.29, 1.158 | +13.96 |
| tt N = 8, -40 C | 1.2616 | -0.0047 | -1.21 | -170.5 .. +704.2 | 73.82, 1.206 | +8.23 |
| tt N = 8, 125 C | 1.3115 | 0.0069 | +0.09 | -173.1 .. +689.6 | 126.25, 1.111 | +12.61 |
| ss N = 10, -40 C | 1.0351 | 0.0308 | +0.53 | -165.6 .. +653.4 | 83.60, 1.142 | -2.14 |
| ss N = 8, -40 C | 1.1018 | 0.0191 | -2.44 | -194.2 .. +722.5 | 58.10, 1.185 | -5.73 |
| ss N = 8 (125 C) * | 1.1001 | 0.0286 | -2.01 | -207.9 .. +739.3 | 102.37 | +8.70 |
| ff N = 10, 125 C | 1.3115 | 0.0280 | +0.80 | -140.3 .. +547.3 | 120.45, 1.148 | +19.52 |
| ff N = 8, 125 C | 1.4275 | 0.0691 | +1.59 | -162.4 .. +650.5 | 156.74, 1.123 | +14.97 |
| ff N = 6 (-40 C) * | 1.6011 | 0.1128 | +0.89 | -194.9 .. +723.5 | 71.65 | +28.46 |
| ff N = 6, 125 C | 1.6065 | 0.1841 | +2.66 | -237.2 .. +763.8 | 115.13, 1.096 | +19.01 |

\* The points that failed in those runs, their records read again with the final code (no new
simulation; at ss a second run with the final code, `signoff sim signoff/ibrim.toml model --corner
ss --out build/dev/cap_ss2`, read the same ss N = 8 figures): ss N = 8 at 125 C stopped on the
garbled buffer above (before the cut that takes it out, the charge fit's first line rose with the
offset); ff N = 6 at -40 C on the charge fit's span (its early points landed at -17, -74, -130 ps:
within 100 ps of the zero, +28 ps, they reached -45.6 ps below it, against the 50 ps asked then;
the span asked is now 40 ps). At 600 MHz and ff the early side's carry stretches the grid (the
early points land 57 to 94 ps apart, the buffers at +45 to +286 ps): rho 1.60 and mu 0.11 to 0.18
there come from fit points -74 to +87 ps and are worth a dense check at that period (none has been
run). The tt and ss N = 6 points ran out of signoff's 20 minutes for a model point, with two
corners' runs side by side and other jobs on the 8 cores (load 11 to 18). At 600 MHz the
development script (tt, N = 6's band 8, 0.6188 V, 1.7424 ns/V, code 2) read: capture -232.0 ..
+933.1 ps (early stall, -307.7 lost; late full), rho 1.3105, mu 0.0297, x0 -0.54 ps, charge slope
71.36 uA (Icp 60.02 uA: 1.189), zero +14.6 ps, rms 0.070 fC, K_T loaded 1.7201 ns/V (ring alone
1.7424). The ff N = 8 points at -40 C stopped in the model's cold lock (its plant's band), after
the capture runs. The ff N = 10 runs at -40 C came from the model bench's run cache of that time (the decks of
an earlier, stopped run of the same code; the cache was removed on 22 Dec: the note on the CI
budget, section "22 Dec: the run cache removed").

That second ss run, alone on the machine (load about 6), took every point through the capture
runs: ss N = 6 at -40 C read rho 1.1446, mu -0.0214, x0 -2.99 ps, capture -236.3 .. +971.7 ps,
charge slope 44.58 uA (1.208 x Icp), zero -2.40 ps, rms 0.032 fC; its realign transients took
164.3 + 343.9 s of CPU, the point 597.6 s and 11 minutes of wall time, within signoff's 20 (the ss
N = 6 points at 125 C stopped in the model's cold lock, its plant's band, after the capture runs).

The command bench at tt (`signoff sim signoff/ibrim.toml capture --corner tt --out
build/dev/cap_bench_tt`): the dense sweeps as before (capture_early_ps -181.81, capture_late_ps
+405.78, realign_factor 1.2021, memory_slope 0.0127, x0 -1.92 ps, the same as its run of 21 Dec
before this change), and its realign_runs, on the grid without the PFD (four arguments): capture
-175.3 / +603.7 ps, factor 1.1426, memory 2.41 ps, pattern 1.34 ps, memory slope 0.0093, x0
-1.31 ps, T0 995.08 ps, 175.2 s of CPU in all; with the PFD and pump in the early run (the model
bench's) the same within 0.0001 and 0.01 ps. A first run of it stopped on signoff's 20 minutes
for the capture bench while two model corners ran beside it.

## CPU

One ngspice thread a run, on 8 cores shared with other jobs; the realign transients' CPU:

| run | before: transient, seeks (s) | after: late run, early run with the blocks, seeks (s) | after / before (transients) |
|---|---|---|---|
| tt, development script (load 6 to 12) | 72.2, 18.0 | 54.4, 118.2, 22.7 | 2.39 |
| ss, development script | 82.2, 19.9 | 72.6, 122.3, 29.4 | 2.37 |
| ff, development script | 87.6, 18.8 | 71.3, 127.6, 30.1 | 2.27 |
| tt, model bench (load 17) | 53.0 (last whole sign-off run) | 75.0, 131.3, 36.6 | 3.9 against that run |
| ss, model bench | 56.3 (same) | 67.6, 125.9, 37.8 | 3.4 |
| ff 125 C, model bench | 67.7 (same, ff at -40 C) | 66.0, 140.7, about 35 | |
| tt N = 8, model bench | (borrowed) | 108.2, 201.0, 33.3 | |
| tt N = 6, development script | (borrowed) | 167.9, 337.5, 45.6 | |
| ss N = 6 -40 C, model bench (load 6) | (borrowed) | 164.3, 343.9 | |

The aim was no more than twice the transient's CPU; the grid with the blocks in one run costs 2.3
to 2.4 times (measured side by side), and the plan grows with the period (40 cycles at 800 MHz,
49 at 600 MHz), so that at N = 6 realign_runs alone takes about 550 s. A cycle with the PFD,
sampler, bias and pump costs 7.4 to 8.0 s at 1.0 GHz against 3.2 to 4.3 s without (704 MOS devices
against 390); the early run with them is 60 % of the whole. What would cut it: the sampler out
(12 s at tt, the charge's zero 3 ps off); the blocks in a short run of their own (start, +-17,
+-51, +-85 ps and buffers, 9 cycles) with both grid runs plain (about 10 % less); at 600 and 800
MHz the grid's step scaled with the period (the cycles of 1.0 GHz, 0.6 of the CPU at 600 MHz, but
57 ps between points, 4 in the fit's window); not the time step scaled with the period: at 600
MHz (tt, the development script) a 33 ps step in place of 20 ps took 0.68 of the transients' CPU
(345 against 505 s) but moved rho from 1.3105 to 1.3474, mu from 0.0297 to 0.0065, the charge's
zero from +14.6 to +11.7 ps (its rms from 0.07 to 0.29 fC) and the loaded K_T from 1.7201 to
1.8208 ns/V.

## Open

- The placement: REF is laid out before the run, and each cycle carries x - e of the one before
  into its offset (a few ps on the late side, up to the offset itself after an early point at ff
  and 600 MHz). Placing REF cycle by cycle on the ring's predicted own edge (as the pfd bench does,
  stop and resume) would land every point on its aim and keep the early grid uniform at every
  corner.
- The late side does not stall within the plan at any point run (the mux waits): the model's
  late limit is the outermost measured point, and the curve beyond it is the model's.

## The late search reaches 0.45 of the period (22 Dec)

**What failed.** The clean-clone CI run of 3b1f8d5 read no cold lock at ss, N = 6 (cold_lock_us
nan): the RTL's cold lock on the point's measured plant ended in a cycle slip after 675 lost
cycles. There the logic's band search leaves band 3, whose ring runs 650.7 MHz at the preset
against the 600 MHz of lock (8.5 % fast), and the plant's first offsets at the mux read +412 and
+668 ps, while the plan's late side ended at +595 ps (+575 ps measured, every point captured):
the model loses a cycle beyond its outermost point, and a loop that loses its cycles is the pump
on one capacitor alone, which does not damp. Stepped by hand on that run's plant.json (the
plant alone, the trim held), the offsets swung between -1.76 and +1.78 ns with a period of about
fourteen cycles, captured only on their way through the range.

**Cause.** The plan's offsets are the same at every period (the grid is not scaled with it), so at
600 MHz, where the mux's late window is longer, the late side was measured only as far as at
1.0 GHz; the model's late limit is the outermost measured point.

**Fix.** grid_plan's late search goes on at twice the step until it reaches GRID_LATE_REACH = 0.45
of the period: five search points to +799 ps at 600 MHz, the two of before at 800 MHz and 1.0
GHz. With the plant's late limit moved by hand to +700 ps or more the same pull-in lost no cycle
at 0.9 to 1.1 times its pump gain, and at +600 ps it still swung at the measured gain. The model
bench at that point with the fix (`signoff sim -j 2 signoff/ibrim.toml model --corner ss --at
ratio=6 --at temp=125`, 22 Dec): capture_late_ps +777.3 (every point captured), cold lock 9.81 us
(lock at cycle 978, no cycle lost), the model's range and figures at N = 6 otherwise as before
(bandwidth 2.83 MHz, relock 0.40 us). Cost: three more late points in each N = 6 point's late run.
