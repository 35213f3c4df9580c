# The realignment's capture range

**The bench.** benches/capture_bench.py (the command bench `capture`, cells ibrim_ring and
ibrim_selcnt; `make blocks` runs it; no row reads it, so `signoff run` does not): the ring and the
counter at N = 6 with VCTRL held at the lock point of 1.0 GHz in the band the logic's search picks,
REF placed on the ring's own edge by a seek run (the replica OWN shows where the own edge reaches
the mux), then stepped by 30 ps a cycle, later (the late side) or earlier (the early side). A cycle
is captured while the reference edge still makes the replaced edge: the lag of the output edge
after its REF edge moves only a little with the step (the ring's memory of its last half period),
not with the whole step. Figures are the realised realignment errors at OUT (the block list's
definition) of the last captured cycle; REFM - OWN, the displacement as the PFD's replicas see it,
is printed beside. pytest known answers: tests/test_capture.py.

## What it showed first: a window that opens late, and a stall beyond it
`signoff sim signoff/ibrim.toml capture --corner tt` (schematic) on the ring and counter as they
were (the window SEL from the counter, opened by FB's rise through FBD, two inverters, the
counter's NAND3 and NAND2, then the ring's SEL inverters): tt early side to -147 ps, late side to
+213 ps; ss (`--corner ss`) early side only to -64 ps, late side beyond +325 ps. At ss, 125 C,
band 0, the window reaches n2 (SELD high) only ~90 ps before the ring's own edge reaches the
mux: SEL rises 344 ps after FB rises and SELD 153 ps later, against a half period of 500 ps. A
reference edge earlier than that waits for SELD, and one that comes while FB has not yet fallen
holds m high with n2 low: FB cannot fall, the window cannot close, and the ring stalls until REF
falls 5 ns later (the stall of docs/notes/mux-matching.md). A development trace of the tt case
(REF 190 ps early, window opened at a1's rise as a trial) showed the same order of events.

**Trial that failed: the window gated by a1.** SELB = NAND(SEL, a1), so that the window opens
only once m has fallen and closes when the replaced edge makes a1 fall. It cut the early side to
about -42 ps at tt: a1's slow starved edge and the NAND's delay opened the window 141 ps after a1
crossed mid-rail. Taken out.

## The fix kept: the reference path lets go of m when it would hold it
SELD = SEL AND NOT rel (a NOR of SELX and rel), rel = NOR(fbi, rw3), rw3 = REF after three small
inverters (W ~250 ps at tt): once REF has been high for W while FB is high, n2 lets go of m. An
early reference edge that stops FB's fall (FB then stays high and the window, which closes 100
ps after FB falls, would stay open) so gives m a high time of about W, and the ring runs on. The
late side and the timing at lock are unchanged: there FB is low when REF comes, and by the time
FB rises the ring's own path (n1) takes m down anyway. SELB and SELD's drivers were made twice as
strong (they load the NAND3s' middle inputs).

**Failure on the way: a release by REF's delay alone stopped the start at ff.** The first version
released n2 W after REF rose whatever FB did (SELD = SEL AND NOT refw, four inverters). At the
parked start, SEL is held high and n1 high, so m's first pulse was cut to W; at ff (band 8) it
was too short to carry FB through its rise, and the ring did not start (`--corner ff`, seek run:
no OUT edge after REF). FB's term in rel fixed it: the release waits until FB has risen.

| corner (band, VCTRL held) | early side | late side |
|---|---|---|
| tt (3, 0.7226 V) | -142.0 ps (next step, -186 ps, lost) | +250.6 ps (next lost) |
| ss (0, 0.7049 V) | -63.9 ps (next, -76 ps, lost) | +288.0 ps (every step captured) |
| ff (8, 0.7840 V) | -32.8 ps (next, -90 ps, lost) | +189.1 ps (next lost) |

Runs: `signoff sim signoff/ibrim.toml capture --corner C` (schematic), about 8 minutes of one
thread each, in the bands that the band search found at the VCTRL preset of the time (0.6 VDD at
ff: band 8); the preset is now a diode's Vgs (ibrim_lpf), and the search finds band 2 at tt and
band 6 at ff (0 at ss, as here). In those bands (the same command, the capture bench reading the
preset from ibrim_lpf): tt band 2 (VCTRL held at 0.5925 V) early side -169.4 ps, late side
+259.0 ps; ff band 6 (0.6035 V) early side -32.7 ps, late side +189.1 ps. Beyond the early limit the ring no longer stalls: in the early runs' cycles after the
limit the reference edge is not taken, or taken late, and the ring's own edge passes at the
window's close: a long period once a cycle (1202 to 1754 ps at tt, 1269 to 1366 ps at ss, 1152 to
1955 ps at ff), where the runs before the fix stopped the ring for 5 ns. The reference edge then
still meets the PFD on the right side, so the loop pulls the ring into the range.

**Still open.** The range is lopsided: +190 to +290 ps late, only -33 to -142 ps early. The window
opens late (at ss SEL rises 344 ps after FB rises, against a half period of 500 ps); opening it
earlier needs the counter's window (FBD and the decode) faster against the state's settling,
which is tied to CLK's falling edge. Until then the loop bench starts late (its presets put the
first errors on the late side). The model's relock does not yet use these limits; its wake
errors (tt -13 ps, ss -7 ps, ff +88 ps at 125 C in the development runs of the model bench) lie
inside them.

## The realignment figures (second cut of the bench)

**What the bench measures now.** benches/capture_bench.py, on ring and counter at N = 6 with
VCTRL held at the lock point of 1.0 GHz in the band the logic's search picks (as before), now
reads every figure in offsets at the mux: the offset x of a reference edge is REFM's fall minus
the nearest OWN fall (the replicas of the mux's two paths), its displacement e is the
realignment error at OUT, and the memory is each free period of the cycle after a replaced edge
minus the free-running period T0 (ibrim.realign; T0 is the median last free period before each
window, which a free-running ring, FREE high, reproduced to 0.01 ps at tt in a development run).
The figures: capture_early_ps and capture_late_ps (the extreme captured offsets),
realign_factor (slope of e against x over |x - x0| <= 100 ps, x0 the interpolated offset of
zero displacement), realign_memory_ps (the largest free-period deviation there, sign kept), and
memory_slope, zero_offset_ps, t_free_ps beside them. Each swept offset is taken from a settled
phase: a swept cycle follows a cycle near zero (two after an early point, whose replacement
moves the next own edge by up to ~500 ps at tt), and cycles after an early loss, whose held edge
garbles the counter's window, are left out. The fits take only cycles whose previous cycle lay
at x >= -20 ps, since an early replacement changes the next free period by tens of ps and so
the next cycle's displacement. The dense sweeps run at a 5 ps step (late d = +30 .. +390 ps,
early d = -20 .. -300 ps); realign_runs, the function for the model bench, runs a seek and one
13-cycle transient at a 10 ps step and its figures are printed beside the dense ones.

**The capture criterion, changed.** A point is captured while its cycle holds N periods and its
output edge follows the reference edge at least half as fast as the offset moves from the last
captured point inward (the walk outward from x0 over the points sorted by offset). The old
criterion bounded that speed at 3/2 too, against the intended offsets, and so cut off early edges
that the reference still makes, over-corrected: at tt the output edge moves 1.4 to 3.3 times as
fast as the offset beyond -55 ps (x = -112 ps read e = -168 ps, -183 ps read -358 ps). An edge
held to the window's opening or passed at its close moves at about 0: it stops following the
reference. The resolution of a limit is the spacing of the points about it.

**The fits are weighted by offset.** e(x) is not a line: at tt its slope is about 1.35 early
and 1.15 late. An unweighted least-squares fit followed the point density (the dense sweeps'
many cycles near zero on the late side read 1.250, the cheap plan 1.285 from the same circuit),
so each point is weighted by half the gap to its neighbours in offset: tt then reads 1.262
(dense) and 1.280 (realign_runs), ff 1.455 and 1.487.

**Figures** (schematic, `signoff sim signoff/ibrim.toml capture --corner C -j 1`, on the circuit
of commit 1c7b8f4, each corner at its own temperature; dense sweeps at 5 ps, realign_runs at
10 ps; CPU of one ngspice thread, measured with 4 to 8 other simulations on the 8 cores):

| corner (band, VCTRL held) | capture early / late (ps) | first lost | factor | memory (ps) | memory slope | x0 (ps) | T0 (ps) | realign_runs: capture, factor, memory | CPU: realign_runs, dense |
|---|---|---|---|---|---|---|---|---|---|
| tt (3, 0.6983 V) | -183.0 / +296.0 | -304.7 / +324.5 | 1.262 | -22.9 | 0.118 | +1.43 | 1003.54 | -133.1 / +291.9 (both sides full), 1.280, -16.3 | 42 s, 400 s |
| ss (0, 0.6965 V) | -45.7 / >= +405.5 | -84.2 / none | not read | not read | not read | -4.25 | 1007.02 | -32.1 / >= +315.0, not read | 45 s, 401 s |
| ff (6, 0.5749 V) | -143.0 / +212.8 | -194.4 / +239.5 | 1.455 | -13.0 | 0.048 | +1.57 | 1001.70 | -104.9 / +161.5, 1.487, -5.5 | 41 s, 359 s |

**What they show.** The replacement over-corrects at every corner where it can be read: the factor
is 1.26 at tt and 1.46 at ff (its slope about 1.35 early and 1.15 late at tt, about 1.65 and 1.3
at ff); at ss the late side alone reads about 1.03 and the early side bends towards 0.8 before its
limit. realign_runs' capture limits are the coarse ones of its few points (at ff +161.5 ps where
the dense sweeps read +212.8: its +300 ps point was lost, and its next late point lay at +161.5
ps), so they bound the range from inside. The early side is the narrow one, and at ss it is too
narrow for the factor: the reference edge is captured only to -46 ps there (beyond it the output
edge is held to the window's opening: e stays near -36 to -47 ps from x = -56 ps on), so no
captured point reaches x0 - 50 ps and the bench exits non-zero after printing band, K_T, T0, x0
and the capture limits; realign_runs raises there (its FigureError carries the capture limits, x0,
T0 and the start-up periods). The late side reaches +296 ps at tt and beyond +405 ps at ss. The
memory is large and on the early side not monotone: at tt the first free period after a replaced
edge is 0.8 ps short at x = 0, 6 ps short at -35 ps, 23 ps short at -73 ps, then long: +24 ps at
-112 ps, +491 ps at -183 ps; after late edges it lies between -0.8 and +0.3 ps at tt, while at ss
it is 9 to 10 ps short after +25 to +50 ps and +17 to +34 ps long after -20 to -46 ps. The later
free periods of the cycle differ from T0 by at most 0.6 ps at tt and 0.7 ps at ss. The memory's
largest value within +-100 ps sits near -75 ps at tt, between realign_runs' points (-59 and -92
ps), so realign_runs reads -16.3 ps where the dense sweeps read -22.9 ps.

**Time step.** In development runs of one 10-cycle sequence at tt (ring and counter, the seek's
placement): the 10 ps step read the factor between -58 and +58 ps within 0.4 % of the 5 ps step
and x0 within 0.2 ps; T0 reads 0.73 ps longer at 10 ps. A 20 ps step read the factor 2 % high
and scattered the free periods by +-0.5 ps. realign_runs therefore runs at 10 ps. Its seek's
first periods after the parked start (the model's wake) read 0.5 to 0.8 ps a period longer than
the 5 ps seek's (tt: 1393.3 1033.4 1013.2 1006.8 1005.1 1006.3 ps against 1392.8 1032.7 1012.6
1006.1 1004.3 1005.5 ps; at the mux, from the start edge's REFM fall to the 6th own edge).
Since 20 Dec realign_runs runs at 20 ps again: with the second mux and the whole 13-cycle plan at
the three corners' lock points, 20 ps read the factor within 1.1 % of 10 ps (ff 1.3574 against
1.3727), x0 within 0.7 ps, the capture limits within 2.2 ps and the memory within 0.2 ps, at 0.64
of the CPU (docs/notes/ci-budget.md, attempt 1).

**Cost.** realign_runs: one seek (9.5 ns) and one transient of 13 cycles (about 80 ns), 42 to 45 s
of one thread a call here (with 4 to 8 other simulations on the machine; an idle machine reads
less); 18 calls in CI would add about 13 CPU-minutes. The capture bench: about 7.6 minutes of one
thread (band search and lock point 13 to 15 s, realign_runs 42 to 45 s, dense sweeps 400 s); `make
blocks` now also runs it at the corner's other temperature ends (two at tt, one at ss and ff). Not
run: the temperature ends, the bench with mismatch samples.

**Still open.** The ss early range (-46 ps) keeps the factor and memory unread at ss; the
window opens late there, as before. The ring and the counter are being redesigned, so the
figures and docs/plots/capture.png (drawn from the three runs above by `python3
benches/plot_capture.py RUN_TT RUN_SS RUN_FF docs/plots/capture.png CAPTION`, each RUN the
run's folder spec/capture/C) are of the circuit of commit 1c7b8f4 and will be redrawn.

**Redrawn (20 Dec).** docs/plots/capture.png is now drawn from `signoff sim signoff/ibrim.toml
capture --corner tt,ss,ff` at commit a6b5be2 (the second mux, the sweeps at the VCTRL where ring
and counter run at 1.0 GHz; the README's realignment table gives its figures), by the command
above.
