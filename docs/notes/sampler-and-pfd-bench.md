# The sampler as a decision element, and the pfd bench (static_phase_error)

The sampler (cells/ibrim_sampler.sp) is now an arbiter with identical input stages, and the pfd
bench (benches/pfd.sp, benches/pfd_post.py, ibrim/pfd.py) finds the static phase error after the
controller's trim search from open-loop realignments. Figures are in the sampler's header and in
the README's results; this note keeps what failed on the way.

## 1. The old sampler's offset was systematic
**What failed.** The TSPC early/late flop clocked by DIV decided at DIV - REF = -22 ps (tt), -27
(ss), -16 (ff) at its pins: a flop decides "REF was low" only once its stage 2 has discharged,
so its zero lies a flop delay away from the two edges' coincidence. Resizing its input pairs
moved it the wrong way (the flop reacts to the input slope, not to its mid-point).
**Fix.** A mutual-exclusion element: two identical input stages (inverter and a set-dominant
request latch, so that DIV's 150 ps pulse stays a request until the clear), two cross-coupled
NAND3s, a metastability filter and an SR output latch that holds EARLY between decisions; the
clear is REF's falling-edge pulse, and DIV's stage drives an equal dummy. At its pins with equal
edges (`python3 benches/dev/sampler_pins.py --corner C`, no mismatch) it decides within about a
picosecond of the edges' coincidence at every corner (the header gives the brackets).

## 2. Fixed REF edges can't hold the ring at a chosen displacement
**What failed.** A PWL REF with periods N T0 + d_k - d_(k-1) needs T0 to a fraction of a ps: an
error dT in T0 moves every displacement by N dT. The free-running period is not known to that:
two tt runs of the same deck (EN and the launch at the same times, max step 5 ps, differing only
in the stop time) settled at 1016.7 ps and 1008.9 ps after different first periods (1367 and
1030 ps): the ring's slow state (docs/notes/ring-second-state.md) keeps its start; mismatch moves
it further. N x 8 ps is 80 ps, beyond the window that the mux takes a reference edge in.
**Fix.** The deck places each REF edge during the run: ngspice stops ~0.4 period before the
replaced edge (`stop when time > ...`, `resume`), reads the last two falls of OWN (the ring's
replica of its own path into the mux), predicts the next, and rewrites the REF PWL
(`alter @vref[pwl] = vector`) with the edge there plus the displacement asked for, less the
REF-to-REFM delay read on the launch. DIV - REFD then lands within 1 to 3 ps of what was asked.

## 3. ngspice control language: vector(n) and plots
**What failed.** The trim codes came out as 1, 2, 3, ... in place of 0, 0, 0: `vector(n)` is
0, 1, ..., n-1, not zeros. After the second `tran` of the deck, every vector made after the first
one was gone ("no such vector"): a `let` makes its vector in the current plot, and `tran` starts
a new plot. **Fix.** `vector(n) * 0`; every variable of the run is made before the first
transient (in the constant plot, which every plot sees), and the first transient's plot is
destroyed after its data are written.

## 4. The trim switch puts its own charge into the capacitor
**What failed.** Switching the trim between cycles added a charge to the cycle that held the
switch: the pump alone, PFD idle, switching 0 -> +15 put +0.19 fC into the held capacitor node
(3 ps at 60 uA), +15 -> -16 put -0.39 fC, with a tail still 10 nA 8 ns later (scratch deck
build/h_pfd/trimsw.sp, tt). In the loop a trim change happens once a trial and settles over 24
cycles; it is not part of the static error. **Fix.** The deck's first transient (ring and PFD
parked, pump on) makes the same two switches alone; the post takes each switch's charge over the
same span after it out of the cycles it falls in.

## 5. 20 ps steps with the default truncation-error control lengthen the ring's period
**What failed.** A max step of 20 ps with trtol = 7 (the default) gave a free-running period of
1030 ps where 5 ps steps gave 1016.7 ps (tt, same deck): 1.3 %. **Fix.** trtol = 1 or 2 lets the
truncation-error control refine every edge: 20 ps max step with trtol 1 gives periods within
0.25 % of a 1 ps run and 3.5 times fewer steps than a 5 ps max step; the bench's figures are
compared with 5 ps runs in the table of section 7.

## 6. In the bench the sampler decides 1.5 to 20 ps off the edges' coincidence
**What is seen.** In the bench (two mismatch samples a corner) EARLY flips at DIV - REFD = +3.0
and +13.7 ps (tt), +4.4 and +20.1 ps (ss), +1.5 and +8.0 ps (ff): REFD must lead DIV by that much
to be decided first. At its pins with equal edges (sampler_pins.py, 0.5 ps steps) the sampler
decides between -0.5 and 0 ps at tt and ff without mismatch, and at -0.5 .. 0, +1 .. +2 and
+2 .. +3 ps in three mismatch samples at tt (seeds 2, 3, 1): its own offset is mismatch alone and
a few ps. **Not yet shown: the cause of the rest.** REFD's edge is slower than DIV's in the
bench (10-50 % in 48 ps against 39.5 ps at tt: the PFD's enable flop XFE adds its clock load to
REFD only). 4 fF more on REF's pin through 100 ohm moves the pin decision by only +0.5 ps
(`sampler_pins.py --corner tt --tmax 0.5 --ref-load 4`: between 0 and +0.5 ps); through 4 kohm
into 8 fF on each pin (slower edges, nearer the counter's NOR) the pin decision is between 0 and
+0.5 ps with equal loads, and lies between -0.9 and +9.1 ps at the pins with 4 fF more on REF
(the fixed offset grid, shifted 10.9 ps by the slower REF, is too coarse there): not conclusive.
A dummy of XFE's clock load on the PFD's DIV input would equalise the two nets' loads (the PFD is
another worker's cell); a bench of the sampler on the counter's NORs with mismatch would show how
much of the spread is the NORs'.

## 7. Numerical accuracy of the bench
The deck at tt without mismatch, in its version with seven realignments (one more bisection
step than the committed six; the ring as in the working tree on 19 Dec, 10:47), max step 1 ps
(trtol 7) against the bench's 20 ps (trtol 2), read by the same code (scratch
build/h_pfd/acc.py on the first six realignments): the fit d = a + b (DIV - REFD) -25.42 - 1.240
Delta against -25.50 - 1.243 Delta; the zero of Q at T = 0, DIV - REFD = -2.65 ps against -3.79 ps
(d0 = -22.14 against -20.79 ps); trim charges of +15 and -16 codes 4.107 / -4.096 fC against
4.024 / -4.131 fC; the sampler's bracket 8.00 .. 9.97 ps against 7.96 .. 10.86 ps; the static
figure 41.78 against 42.21 ps. An earlier deck (fixed +-8 ps search, the ring before its 10:33
change) gave the same within 0.05 ps at 5 ps and 1 ps steps, and within 1.3 ps at 20 ps / trtol
2. CPU of the transient: 1123 s at 1 ps, 198 s at 5 ps, 70 to 105 s at 20 ps / trtol 2.

## 8. ngspice keeps a paused transient after the control section
**What failed.** With `stop`/`resume` in the control section, ngspice -b went on after `.endc`
with the paused transient to its stop time, adding ~35 s of CPU to a run. **Fix.** `quit` ends
the control section. (The first pause of tran 2, in the warm-up cycle, is reported as
"doAnalyses: Too many iterations without convergence" / "tran simulation interrupted"; the later
ones as "pause requested". The transient resumes from the same point in both cases: OUT's periods
run on through it, and it falls in the warm-up cycle, which no fit uses.)

## 9. signoff sim runs every sample at once
**What failed.** `signoff sim signoff/ibrim.toml pfd --corner tt` started all ten samples of the
row together (eight ngspice processes on the shared machine). **Fix.** `-j 1` (or 2) and
`--samples 2` while working; `--samples 1` is refused (0 or 2 or more).

## 10. The ring's launch at ff with the ring of 10:33
**What failed.** With the working tree's ring of 19 Dec 10:33 (its SELD gated by REF delayed four
inverters), the parked ring did not start from a REF edge 0.7 ns after EN at ff (no mismatch, and
one of two mismatch samples): OUT never toggled. With REF 1.7 ns after EN it started, but ~1.7
ns late (the first mux pulse, 370 ps wide, did not launch it), and the first window held the
ring's 7th own edge after REF, not the 6th. **Fix in the bench** (not in the ring): REF launches
at 2 ns; each REF edge is placed from the counter's window (the deck stops when SEL rises and
takes the last OWN fall before it), and the post reads the REF-to-OUT latency on the
realignments themselves (ibrim.pfd.realignment_latency), not on the launch.

## 11. The figure and what sets it
`signoff sim signoff/ibrim.toml pfd --corner C -j 1 --samples 2` (schematic, the cells of the
working tree on 19 Dec 11:00, two mismatch samples a corner), static_phase_error_ps: tt 49.87 and
29.20, ss 46.45 and 31.61, ff 42.57 and 29.93 (limit 20: missed in every sample). Four samples at tt
(`... --corner tt -j 2 --samples 4`): 49.87, 29.20, 35.53, 34.07 ps (samples 1 and 2 repeat
exactly); 355 s of CPU for the four runs with signoff's start-up and the posts, 89 s a run. The trim range
covers every sample (trim_cover_ps 32.6 to 77.9 ps). What sets it, at tt sample 2: the loop
settles where d = a + b (DIV - REFD) with a = -23.6 ps (the realignment error at which DIV and
REFD coincide, -22.5 to -28.3 ps over the six samples, fit_offset_ps: the replica offset of the
loop, which settled at -22.8 ps with DIV - REFD at -0.5 ps), b = -1.21; the sampler decides at DIV - REFD = +3.0 ps, so d_s = -27.2 ps; the search
ends on the largest code whose zero lies below d_s (T = -4, one trim step is 5.2 ps at tt, 5.0 to
5.3 at ss, 3.1 at ff), and the figure takes the worse end of the sampler's bracket: 29.2 ps. In
sample 1 the sampler decides at +13.7 ps and the figure is 49.9 ps. Neither the replica offset
nor the in-situ part of the sampler's offset is the PFD's or the pump's: the trim takes those out
(their zero at T = 0 lies at d = -41 to -13 ps over the six samples).
