# The PFD's detectors: set/reset latches on the edge pulses in place of six-NAND flops

**What was missed.** In the clean-clone CI run of the committed design (7cf69cb, the ring's
extraction, the other blocks as schematics) the row static_phase_error (at most 20 ps, 10
mismatch samples at each of tt, ss, ff) failed at ff: sample 2 read 20.39 ps and sample 9's
calibration failed (the trim range -16..+15 did not reach the sampler's decision, margin
-13.9 ps). The pump's zero at T = 0 (pfd_zero_t0_ps, the realignment error at which the net
charge is zero before the trim) spread with sd 20.6 / 19.2 / 23.9 ps at tt / ss / ff (ff sample
9, read from its waveforms with benches/pfd_post.py's analyse: +66.1 ps).

**Cause.** Each detector was the six-NAND edge-triggered flip-flop (D tied high), clocked by a
pulse of its input's rising edge (A AND NOT A delayed by three minimum inverters n0.3/p0.6, L =
0.13 um). The flop's Q, loaded by the output stage, the reset NAND and the flop's own QB gate,
rose in 253 / 334 / 198 ps (10-90 %), while the pulse lasted 186 / 269 / 129 ps: the output
latch had not flipped when its clock ended, so when Q settled depended on the pulse's width,
and the width (set by the minimum-length delay inverters) moved with mismatch. On the new
pfd_pulse bench (below) the old flop's QB fell 103 / 130 / 86 ps *after* its pulse ended (tt /
ss / ff, cycle 3; the old netlist run by hand on the bench's decks with the node names mapped,
build/h/pp_old_newbench/<corner>/run.log, where the bench's margin check prints ERROR), and
UP - DN at zero offset read +7.1 / +6.2 / +14.9 ps.

## Attempts (schematic of the PFD, pump, bias and sampler; the pfd_pulse bench as rewritten here)

1. **A latch set by the pulse, outputs on its Q, one long delay inverter.** Q = NOT((YB AND QB)
   OR CLR) (an AOI21, clear dominant, so that the arming edge sets nothing while the clear is
   held; ENA enters the reset ahead of its delay, CLR0 = both OR NOT ENA, so that the clear
   lets go one reset delay after the arming edge), QB = the output stage's first inverter, the
   pulse from one inverter (nmos 0.3 um at L = 0.8 um, pmos 0.3 um). At tt (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt --out build/h/pp1`)
   neither latch ever set: the single slow inverter let the pulse node dip only to 0.2 V for
   ~80 ps, and Q, pulled up through two 1.5 um pmos in series into the output stage's load
   (the pass gate shows Q the UPB inverter's gate), reached 0.62 V and fell back. Fix: a
   buffer XB on Q (Q then drives only XB and a small reset NAND; the outputs hang on QB), the
   pulse delay as three inverters with only the middle one long (the NAND sees a sharp edge),
   the set pmos 2 um then 3 um.
2. **Rejected without a run:** a NOR latch set through an nmos (faster set), with the outputs
   on the set node. That node follows the set pulse even while the clear is held, so the arming
   REF edge would put a pulse on UP.
3. **The working latch, sizing at tt** (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt --out
   build/h/try_<x>`, the cell's sizes edited between runs). The flip time (the pulse
   node's fall to QB's fall, at mid-rail) moved little with size: set pmos 2u / 3u / 4u gave
   121 / 110 / 104 ps, XB n1/p1 to n2/p2 no gain (Q's rise slows as XB's gate grows); most of
   it is the pulse node's own fall (77 ps 10-90) behind REF's (112 ps, the counter's NOR into
   the PFD, the sampler and 6 fF). With the middle inverter at L = 0.5 um the pulse was 337 to
   346 ps, and **arm_margin_ps** (new: the time from the arming edge's pulses ending to the
   clear letting go) only 61 ps with a 297 ps pulse (build/h/try_d). Fix: the pulse narrowed
   (XD2 n0.4/p0.8 at L = 0.3 um) and XR1's pmos from 0.6 to 0.3 um (the clear lets go a little
   later): pulse 256 ps, arming margin 152 ps (build/h/try_e).
4. **The reset delay's pmos long too** (XR1 n0.3/p0.3, both at L = 0.8 um): arming margin 675
   / 960 / 492 ps (build/h/pp_f1), i.e. the clear stayed on for that long after every reset,
   a blind window for a late edge. Back to a short pmos: the clear's end is quick, only its
   start (the nmos, L = 0.85 um in the end) sets the both-on time.

5. **The output stage fed from QB with its outputs swapped** (UP = QB through the pass gate and
   one inverter, UPB = QB through two inverters; 84 devices): every figure of the PFD's own
   timing passed (build/h/pp_variantA: latch margin 120.3 / 178.4 / 79.9 ps, UP - DN at zero
   offset +0.66 / +0.83 / +0.58 ps), and the pfd bench's 30 samples gave no failed calibration
   (build/h/pfd_new, table below), but the pump's zero moved: zero net charge at DIV - REF
   +6.1 / +29.9 / -8.4 ps on pfd_pulse (the six-NAND flop on this bench: -13.5 / -7.6 / -23.3
   ps, with its UP - DN skew of +7.1 / +6.2 / +14.9 ps in it), and the pfd bench's zero without mismatch -0.9 / -48.6 / +20.0 ps
   (build/h/pfd_nom) against the flop's +21.0 / -13.0 / +30.7 (benches/loop.sp). Cause: with UP
   through the pass gate, UP and UPB cross the other way round at the pump's switches, which
   changes the charge that the switching itself puts into OUT (at ss -3.5 fC at zero offset, in
   place of +1.1). Fix: one more inverter XO (n0.6/p1.2) gives QO = Q from QB, and the earlier
   output stage hangs on QO unchanged (88 devices): zero net charge at DIV - REF -12.5 / -8.8 /
   -13.1 ps (build/h/pp_xo2), the pfd bench's zero without mismatch +21.4 / -9.1 / +21.8 ps
   (build/h/pfd_nom2), so the pump sees the PFD it was designed on, with its UP - DN skew gone.
   The reset delay's nmos went from L = 0.85 to 0.9 um to keep the both-on time near its
   earlier value (485 / 734 / 340 ps).

## The design (cells/ibrim_pfd.sp)

The edge pulse YB = NAND(A, A through XD1 n0.3/p0.6, XD2 n0.4/p0.8 at L = 0.3 um, XD3
n0.3/p0.6) sets its latch (AOI21, clear dominant) directly; the latch's timing is the pulse's
leading edge (REF -> YB -> Q), and the width only has to exceed the flip time. DN's pulse ends
with DIV's own fall (the counter's DIV is narrower than the pulse), so at ff the margin is DIV's
width less the flip. Q drives XB (QB, the latch's feedback) and the reset NAND; XO makes QO = Q
for the earlier output stage. The reset: NAND(QU, QD), NAND(that, ENA), XR1 (nmos L = 0.9 um,
the delay), XR2 n1.0/p2.0 driving both clears. 88 MOS devices in place of 134. The ports are
unchanged.

## Figures of the final design (schematic PFD; `signoff sim signoff/ibrim.toml pfd_pulse --corner tt,ss,ff --out build/h/pfd_pulse_final`)

| figure (pfd_pulse) | tt | ss | ff |
|---|---|---|---|
| DIV at the PFD's pin (ps; the counter's 233 / 336 / 159) | 230.6 | 334.1 | 156.5 |
| edge pulse (ps) | 255.8 | 366.4 | 180.7 |
| latch flip, pulse node to QB at mid-rail (ps; UP, cycle 3) | 101 | 142 | 72 |
| flop_margin_ps (least, both latches, five cycles; DN's, cut by DIV) | 124.9 | 185.3 | 83.3 |
| UP's latch margin (cycle 3) | 154.9 | 224.3 | 108.9 |
| arm_margin_ps | 164.5 | 222.6 | 120.0 |
| QU's rise, 10-90 % (ps; the flop: 253 / 334 / 198) | 85.7 | 116.6 | 63.1 |
| both-on time (ps; the flop: 509 / 720 / 369) | 485.2 | 734.5 | 340.3 |
| UP - DN at zero offset (ps; the flop on this bench: +7.1 / +6.2 / +14.9) | +0.68 | +0.88 | +0.54 |
| zero net charge at DIV - REF (ps; the flop on this bench: -13.5 / -7.6 / -23.3) | -12.5 | -8.8 | -13.1 |
| gain -40..+40 / -10..+10 ps (fC/ps) | 0.104 / 0.115 | 0.120 / 0.118 | 0.113 / 0.116 |

Mismatch, 10 samples a corner (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt,ss,ff
--samples 10 -j 1 --out build/h/pp_mc2`), range (mean, sd):

| figure | tt | ss | ff |
|---|---|---|---|
| flop_margin_ps | 119.3..132.0 (126.7, 4.7) | 176.8..197.2 (187.0, 7.2) | 79.6..88.2 (84.9, 3.3) |
| edge pulse (ps) | 230.8..271.5 (255.0, 11.4) | 328.9..389.9 (365.2, 17.0) | 164.0..191.2 (180.1, 7.6) |
| DIV at the PFD's pin (ps) | 224.9..238.5 (232.1, 4.1) | 325.5..346.0 (336.3, 6.0) | 152.7..161.9 (157.7, 2.9) |
| arm_margin_ps | 143.0..198.1 (165.5, 14.8) | 191.4..269.7 (223.7, 21.5) | 105.2..142.4 (120.7, 9.9) |
| UP - DN at zero offset (ps) | -16.6..+4.2 (-4.5, 5.9) | -24.2..+5.5 (-7.0, 8.3) | -11.6..+3.4 (-2.9, 4.3) |
| zero net charge at DIV - REF (ps) | -24.3..+6.0 (-11.8, 9.6) | -23.0..+18.3 (-6.4, 15.6) | -22.5..-5.2 (-15.1, 5.2) |
| both-on time (ps) | 477.2..499.7 (488.6, 7.4) | 721.0..754.8 (738.9, 10.9) | 334.9..350.3 (342.6, 5.2) |

(The corners share the seeds 1..10, so their samples are the same draws; the netlist change
redraws them, so variant A's run below is another draw.) Variant A (attempt 5), `--out
build/h/pp_mc`: latch margin 113.3..128.0 / 167.8..190.9 / 75.3..85.0 ps, UP - DN sd 5.5 / 7.8 /
3.9 ps, zero net charge at DIV - REF sd 6.5 / 8.3 / 5.5 ps.

Where the zero's spread comes from, on the same benches and samples with the mismatch of all
devices but one block's turned off (mm_ok = 0 on every other device, the bench's own drivers
and NORs included; the decks of the mismatch run edited and run by hand), sd of the zero net
charge's DIV - REF over 10 samples: variant A (build/h/pp_sep): the PFD alone 4.9 ps at ss and
3.8 ps at ff (UP - DN sd 7.2 and 4.0 ps), the pump alone 5.9 and 3.1 ps; the latch margin with
the PFD's mismatch alone 171.1..180.7 ps at ss, 76.7..80.9 ps at ff. Final design
(`python3 benches/dev/pfd_mismatch_split.py build/h/pp_mc2/spec/pfd_pulse build/h/pp_sep2
ss,ff`): the PFD alone 9.6 ps at ss and 4.7 ps at ff (UP - DN sd 10.1 and 4.6 ps; latch margin
177.7..190.1 and 80.1..85.2 ps), the pump alone 5.9 and 3.3 ps.

## The pfd bench (the row's bench: the ring's extraction, `make layout` first)

`signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff -j 2 --out build/h/pfd_new2` (10 samples a
corner; variant A of attempt 5: `--out build/h/pfd_new`) and `--samples 0 --out
build/h/pfd_nom2` (no mismatch; variant A build/h/pfd_nom). "flops": the clean-clone CI run of
7cf69cb (ff sample 9's zero read from its waveforms with benches/pfd_post.py's analyse). The zero
is pfd_zero_t0_ps (realignment error, ps).

| figure | tt flops | tt A | tt final | ss flops | ss A | ss final | ff flops | ff A | ff final |
|---|---|---|---|---|---|---|---|---|---|
| static_phase_error_ps, range | 0.10..12.66 | 1.43..11.40 | 3.48..11.07 | 0.09..11.48 | 0.42..6.21 | 1.37..12.31 | 2.76..20.39 | 0.00..13.17 | 2.21..17.06 |
| static_phase_error_ps, mean | 5.48 | 7.26 | 7.91 | 6.81 | 3.93 | 6.61 | 7.04 (9) | 6.71 | 7.23 |
| calibration fails | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| zero at T = 0, mean (sd) | +14.3 (20.6) | -0.6 (11.4) | +25.6 (12.4) | -18.8 (19.2) | -49.4 (15.1) | -1.6 (15.9) | +23.8 (23.9) | +19.7 (7.6) | +24.7 (8.0) |
| zero at T = 0, range | -16.1..+52.6 | -16.0..+19.0 | +4.4..+39.6 | -52.8..+9.6 | -72.0..-27.0 | -27.2..+22.4 | -12.8..+66.0 | +9.1..+30.7 | +11.3..+33.5 |
| least trim cover (ps) | 28.5 | 47.2 | 36.4 | 46.9 | 43.6 | 87.5 | -13.9 | 14.3 | 10.2 |
| trim step (ps), mean | 4.4 | 4.7 | 4.9 | 6.9 | 7.6 | 7.7 | 2.8 | 2.9 | 2.6 |
| largest sampler decision, abs (ps) | 16.1 | 12.0 | 13.2 | 11.9 | 8.0 | 11.0 | 16.1 | 12.0 | 13.2 |

Without mismatch (zero at T = 0, the search's code, static phase error): final +21.4 ps, -4,
2.72 ps at tt; -9.1 ps, +1, 1.48 ps at ss; +21.8 ps, -10, 4.64 ps at ff (cover 18.6 ps). The
flops: +21.0, -13.0, +30.7 ps with codes -4, +2, -11 (benches/loop.sp's record); variant A
-0.9 / -48.6 / +20.0 ps, codes +1 / +6 / -7. benches/loop.sp now holds the final codes (tt -4,
ss +1, ff -10).

Per sample, final (static phase error ps, zero ps, trim code, cover ps, sampler decision ps):

| sample | tt | ss | ff |
|---|---|---|---|
| 1 | 4.39, +4.4, -2, 74.4, +3.4 | 7.95, -23.0, 2, 93.4, -3.5 | 3.09, +11.3, -3, 35.4, +3.2 |
| 2 | 11.07, +33.3, -4, 61.7, +12.6 | 7.71, +7.7, 0, 115.3, +8.5 | 14.58, +32.5, -7, 22.8, +12.3 |
| 3 | 8.56, +13.2, -4, 59.2, -2.8 | 8.10, -8.1, 0, 114.9, -4.4 | 7.50, +12.2, -6, 27.8, -3.0 |
| 4 | 10.70, +33.4, -9, 36.4, -3.6 | 7.00, +17.0, -5, 89.1, -2.1 | 6.90, +26.1, -12, 10.2, -4.1 |
| 5 | 11.05, +26.3, -5, 51.6, +8.9 | 7.02, -0.6, 1, 105.4, +8.7 | 7.56, +24.9, -9, 19.8, +5.5 |
| 6 | 3.48, +31.2, -6, 53.0, +1.7 | 1.37, -9.0, 1, 103.1, +2.5 | 2.21, +28.1, -10, 17.6, +1.1 |
| 7 | 5.66, +39.6, -7, 46.7, +6.8 | 2.11, +22.4, -4, 100.6, +8.0 | 4.30, +33.5, -12, 11.0, +1.7 |
| 8 | 5.63, +9.6, -3, 69.5, -1.0 | 12.31, -27.2, 3, 87.5, -3.0 | 3.29, +20.3, -7, 24.1, -0.1 |
| 9 | 10.63, +25.8, -4, 56.9, +13.2 | 5.93, -1.6, 1, 100.8, +11.0 | 17.06, +25.2, -6, 27.4, +13.2 |
| 10 | 7.91, +39.1, -7, 47.1, +7.2 | 6.58, +6.1, -2, 109.4, +2.9 | 5.77, +33.3, -11, 15.2, +5.1 |


The static phase error is set by the sampler's decision (sampler_d_ps, up to 13.2 ps) and the
search's bracket, not by the PFD: the largest, ff sample 9 (17.06 ps), has the sampler's
decision at +13.2 ps. The netlist edit redraws every sample (the mismatch stream follows the
devices' order), so the samples are not paired with the earlier ones; compare the spreads. The
PFD's change shows in the zero's sd: 20.6 / 19.2 / 23.9 ps -> 12.4 / 15.9 / 8.0 ps, and in the
failed calibration gone at ff.

## What is left

- The ff trim cover is the tightest (least 10.2 ps, sample 4, code -12 of -16): the pump's
  zero at T = 0 sits at +24.7 ps mean at ff (+21.8 ps without mismatch), which the pump's
  driver ratio and trim set (cells/ibrim_pump.sp, not changed here); centring it there would
  widen the cover. Variant A's swapped output stage happened to move it to +19.7 ps mean with a
  least cover of 14.3 ps, but it moved the ss zero by -31 ps mean as well; the final design keeps
  the zero the pump was designed for.
- The ss zero's sd (15.9 ps on the pfd bench, 15.6 ps on pfd_pulse) is now the PFD's timing
  (9.6 ps alone, UP - DN sd 10.1 ps) and the pump (5.9 ps) about equally. The PFD's part at ss is
  larger than variant A's (4.9 ps, another draw); its gates in the UP and DN paths (the edge
  NAND, the latch, XB, XO and the output stage's n0.4 inverter and pass gate) are near minimum
  size. A next step: the output stage's first inverter and pass gate (n0.4) at twice the width.
- The static phase error (up to 17.06 ps, limit 20) is the sampler's decision and the search's
  bracket; the sampler's own offset is not changed here.

## The loop bench at the new codes

benches/loop.sp's trim codes are the final design's calibration (tt -4, ss +1, ff -10; until
21 Dec -4, +2, -11). `signoff sim signoff/ibrim.toml loop --corner tt --out build/h/loop_tt` and
`--corner ss,ff -j 2 --out build/h/loop_ssff` (the ring's extraction, the rest schematics):

| figure | tt | ss | ff |
|---|---|---|---|
| lock_error_ps (flops: 2.96 / 0.46 / 6.84) | 4.63 | 2.26 | 6.85 |
| lock_spread_ps (0.48 / 0.40 / 0.64) | 0.85 | 0.53 | 0.82 |
| spur_dbc (-44.7 / -47.7 / -42.9) | -42.7 | -45.2 | -43.2 |
| power_mw (2.00 / 1.89 / 2.44) | 1.98 | 1.88 | 2.42 |

Every loop row is met at the three corners, with EN raised before the first REF edge as the
sequencer does (the PFD's enable in the loop).

## The pfd_pulse bench since 21 Dec: EN from the logic's flop, the EN sweep, the clear

The bench now raises EN a flop's clock-to-Q after the reference, gates REFM and OWN by EN as the
ring's replicas do, sweeps EN's rise from -1.0 to +0.5 ns about REF and reads the clear's high
time (docs/notes/pfd-enable-latch.md, last section). Its run of 21 Dec (`signoff sim
signoff/ibrim.toml pfd_pulse --corner tt,ss,ff -j 2 --out build/h/pfd/pulse`, commit 1483603's
cells, after the sampler's wider race) reads, tt / ss / ff: DIV at the PFD's pin 219.5 / 323.4 /
146.0 ps, edge pulse 266.1 / 381.3 / 187.2 ps, flop_margin_ps 122.3 / 185.9 / 81.9 ps,
arm_margin_ps 158.6 / 213.6 / 116.5 ps, both-on time 485.2 / 734.4 / 340.4 ps, zero net charge at
DIV - REF -10.80 / -16.57 / -7.12 ps; the clear's high time 361.5 / 508.3 / 258.4 ps, longer than
DN's latch margin at every corner (clear_margin_ps -239.2 / -322.4 / -176.5 ps). The tables above
are the runs of the final design before the sampler's change.
