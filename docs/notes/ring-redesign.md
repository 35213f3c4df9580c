# The ring redesigned on its extraction (20 Dec)

What the review of the drawn ring found, and what was changed, run and left. Development runs on
the schematic (cells/ibrim_ring.sp) through scratch probes that call benches/capture_bench.py's
realign_runs (ring and counter, N = 6, 20 ps step, VCTRL held; the capture bench's own deck and
analysis) and a free-running ring deck with REF held low and held high; none of the probes is
committed.

## 1. The free periods' fixed pattern: REF's level loaded fbi

What failed: in a reference cycle the free periods fall into two groups (at tt in the loop at
lock, five at about 1001 ps after the replaced edge, the last four at about 998 ps), and
realign_pattern_ps read 3.6 to 4.2 ps; its first harmonic is the reference spur (-39.5 to -40.2
dBc, where the realignment error alone would give -45.6 dBc at tt).

Its cause: REF is high for the first half of every reference cycle. The takeover gate tkb =
NAND(REF, fbi) then switches with fbi every ring cycle, and the Miller charge of its output (it
drives SELB, wp, wq and hset) loads fbi, the mux's ring input; with REF low tkb stays high and
fbi runs lighter. The free-running ring, REF held high against REF held low (tt, band 0010,
0.6286 V, schematic): 999.46 against 996.32 ps, +3.14 ps; at ff (band 0010 at 0.64 V) +2.09 ps at
683 ps. The group boundary is REF's fall, half the count.

The fix, in development copies (not yet in cells/ibrim_ring.sp, which lands it with the ring
drawn again): tkb takes fbt, FB through a small inverter of its own (XIt, 0.5u / 1u), in place of
fbi; fbi no longer carries the takeover's input (and fbo loses its twin XTkd). The takeover now
fires when FB's own edge has passed XIt instead of inv0, a few ps apart. With it (same probes):

| corner, band, VCTRL | REF high less low (ps) | realign_pattern_ps | realign_factor | realign_memory_ps |
|---|---|---|---|---|
| tt, 0010, 0.6286 V, before | +3.14 | 3.68 | 1.168 | 1.17 |
| tt, 0010, 0.6286 V, with fbt | +0.63 | 0.67 | 1.190 | 1.28 |
| ff, 0110, 0.64 V, with fbt | +0.45 | 0.71 | 1.387 | 2.25 |
| ss, 0000, 0.80 V, with fbt | +0.89 | 0.91 | 1.014 | 1.67 |

The ring runs 1.8 % faster at the same VCTRL (fbi lighter by tkb's input). The rest of the
pattern (0.45 to 0.89 ps of REF dependence) is tkb's Miller charge on fbt, which reaches FB
through XIt's gate; the aim of 0.5 ps is not reached everywhere.

## 2. The realignment factor: what sets it, and an attempt with finishers (attempt 2)

What was measured (development probe of the realignment at ff, band 0110, 0.6257 V, the ring
with fbt, N = 6, 1 ps step; the delay of each stage of the replaced edge against the offset x at
the mux, and FB's voltage when m rises):

| x (ps) | m to a1 (ps) | a1 to FB (ps) | FB when m rises (V) | FB when a1 crosses (V) |
|---|---|---|---|---|
| -99.8 | 121.1 | 149.0 | 0.504 | 0.307 |
| -41.4 | 133.1 | 190.7 | 0.354 | 0.150 |
| 0.3 | 138.5 | 205.6 | 0.253 | 0.092 |
| +50.0 | 143.1 | 215.5 | 0.162 | 0.053 |
| +97.8 | 146.4 | 220.5 | 0.102 | 0.032 |

So FB has not finished its fall when its next rise starts: at zero offset it still sits 0.25 V
above VSS when m rises (126 ps after FB's crossing) and 0.09 V when a1 crosses. An earlier edge
finds it higher and its rise is shorter: a1 to FB moves by 57 ps for 100 ps of offset, m to a1
by 17 ps (a1's own tail). That is the factor's excess (1.39 at ff), and it grows with the bank
load because the tail's time constant (the switch and starve devices in their linear region on
the node's capacitance) grows with it.

Tried, and not taken:
- A finisher on FB and on a1 (a stack of two devices from the node to each rail, the stage's
  input on top and the next stage's output below, so that it turns on only once the next stage
  has switched and turns off as soon as the input changes; 1u / 2u and 2u / 4u). At tt (band
  0010) the factor fell from 1.168 to 1.116 (1u / 2u) and 1.066 (2u / 4u), at ff (band 0110) from
  1.387 to 1.174 (2u / 4u): FB then sits at 0.11 V when m rises. But the fastest band fell from
  1040.7 to 924.4 MHz (1u / 2u) and 832.2 MHz (2u / 4u) at ss, 125 C on the schematic (the nodes
  swing to the rails and carry the finishers' junctions), which the band plan cannot give (it
  needs more speed on the extraction, section 3). Gating a1's finisher from a1's own small
  inverter in place of FB changed nothing (1.066).
- 100 fF from vbp (the pmos starve devices' gate, 46 mV of ripple a cycle) to VDD: the factor
  moved by under 0.002 (1.068 against 1.066 with the finishers): vbp's ripple is not the cause.
- The bank's switches and holders replaced by ideal ties (band 0110's six units straight to VSS,
  the off units left out, ff): 1.280 against 1.387: the bank's own dynamics are about a tenth.

So realign_factor stays missed (signoff/pending, realign-aims: 2 recorded attempts): a factor
near 1 needs FB and a1 to settle within about 100 ps of their crossing at every band, which
this stage does not do at 1 GHz with the bank's load.

## 3. The schematic's wire loads from the extraction

The drawn ring's extraction (commit c1670c4's layout, `signoff run signoff/ibrim_ring.toml`)
carries 296.3 fF of wiring. Put into the schematic net by net as capacitance to ground, it
predicts the drawing badly:

| wire-load estimate in the schematic | f_high at ss, 125 C (schematic) |
|---|---|
| the cut's own (2 fF a net, 64 fF in all) | 1025.1 MHz (CI) |
| every extracted capacitor of the net, coupling counted on both nets | 638.3 MHz |
| the same, less the coupling to the net's own bank plates | 705.1 MHz |
| only the capacitance to the supplies and the static nets | 874.9 MHz |
| the extraction itself | 906.2 MHz |

Two reasons: the schematic's devices carry the kit's pre-layout diffusion and overlap estimates
(pre_layout = 1), larger than the packed layout's shared diffusions, and coupling between two
switching nets is not a capacitance to ground. The last estimate, 3.5 % low, was used while the
ring was redesigned (the new nets, fbt, at fbo's figure); with the drawn ring in the loop the
estimates go, and the extraction carries the wiring.

## 4. The replicas' skew, measured

The capture bench now prints replica_skew_ps (the block list's definition; ibrim.realign.
replica_skew: OWN's fall less n1's in the free cycles, REFM's less n2's on the reference edges
that the window took, medians, the larger in magnitude), from both dense runs, and the model
bench prints the cheap run's. Known answers (tests/test_realign.py): +2 and -5 ps give -5 ps, +6
and -5 ps give +6 ps, a selected cycle's held n1 stays out, a list with no n2 near REFM fails.
`signoff sim signoff/ibrim.toml capture --corner tt` on the committed schematic (band 0010 at
0.6381 V): OWN after n1 by +3.20 / +3.29 ps (late / early run), REFM after n2 by +2.22 ps:
replica_skew_ps = 3.29 (aim at most 3 ps, on the extraction).

On the ring redrawn for the band plan (a development copy: the circuit of section 5, its
layout with the arrays drawn for 4 um units, and the extraction in every bench through the
ring's layout key; `signoff sim signoff/ibrim.toml model --corner tt --at ratio=10`): 20.61 ps at
tt, N = 10, with realign_memory_ps 9.23 and realign_factor 1.228; fbo carries 0.96 of fbi's
wiring there (it was meant to carry half). The noise runs read the extracted ring: its netlist
is flat, so benches/noise_runs.py traces the ring's loop on the schematic and checks that each
of the loop's nets is in the extraction (tests/test_noise.py).

## 5. The band plan on the extraction (a development copy, not yet committed)

The circuit of section 1 with the band plan of docs/notes/ring-layout.md's last variant: the
fixed 2 x 2 um capacitors out, every device of both starved stages 1.3 x wider (XMn 3.9u, XMns
5.2u, XMnf 1.63u, XMp 7.8u, XMps 31.2u, XMpf 8.13u; the mirror 0.65u / 2.6u, its ratios kept),
and 4 x 4 um unit capacitors; drawn by layout/ibrim_ring.py with the array derived from the
unit's size (5.8 um pitch), XMps in 12 unit fingers of the diode's 2.6 um with a dummy at each
end, and pin shapes on the ports. drc, lvs and pex pass, fault-layout is caught, 3931 um2,
314.9 fF of wiring. The whole ring bench on its extraction (benches/ring.sp through a scratch
copy of signoff/ibrim_ring.toml, `--corner tt,ss,ff`):

| corner, temp | f_low_mhz | f_high_mhz | overlap_pct |
|---|---|---|---|
| ss, 125 C | 214.94 | 1043.6 | 59.22 |
| ss, -40 C | 226.38 | 1171.2 | 56.66 |
| tt, 125 C | 325.91 | 1391.1 | 61.79 |
| tt, -40 C | 349.83 | 1600.4 | 60.57 |
| ff, 125 C | 469.80 | 1778.8 | 64.53 |
| ff, -40 C | 515.92 | 2102.7 | 65.08 |

Every range row with its 3 % of margin (f_high 4.4 %, f_low 14 %). Not committed: on its
extraction the replicas are 20 ps apart and the memory is 9 ps (section 4), and the model's
settling at tt, -40 C slips a cycle (the model's realignment run stops on it); n1 and n2 drawn
at mirrored gaps to m cost 1.6 % at the fast end (1026.6 MHz) and were taken back; fbo still
carries 0.96 of fbi's wiring.

## 6. Where the redrawn ring stands (the branch ring-drawn-wip, not on main)

The whole redesign, drawn and back in every bench, is kept on the branch ring-drawn-wip of this
repository (one commit on top of main): the circuit of section 5 with two more changes for the
drawn wiring, the ring's layout key in signoff/ibrim.toml (its extraction, capacitance only, in
the ring, capture, model, pfd, loop and agreement benches) and no wire-load estimates in the
cell, and the loop and pfd benches' operating points from runs on that extraction. Not merged,
because at ss the model bench stops (below).

The two changes, chosen on the schematic with the extraction's per-net estimates (section 3) and
the scratch probes of section 1: the replica inverter XIo 1.4u / 2.8u (was 1u / 2u: the drawing
gives fbo about fbi's wire, 7.5 against 9.0 fF, where half was meant, and OWN fell 15 ps after n1
on that schematic, 17 to 23 ps on the first drawing's extraction), and the window's shut path
for ~15 fF of drawn wiring on tkb and seld: tkb 4u / 2u, seld 6u / 8u, SELB 4u / 6u (was 2u / 1u,
3u / 4u, 2u / 3u). On that schematic at tt the memory fell from 9.9 to 6.3 ps (the rest an early
point at -90 ps whose next free period reads -6.2 ps, the early side's breakdown coming in from
-120 ps), and the replicas from +15.2 to -1.2 ps; widening wp and wq too made the memory worse
(10.6 ps; n1 carries wp's input). The drawing of these sizes: drc, lvs and pex pass, 3953 um2,
317.7 fF of wiring, the fast end 1046.3 MHz at ss, 125 C.

On its extraction (`signoff sim signoff/ibrim.toml capture --corner C` and `loop --corner C` on
the branch):

| corner, band | capture_early / late (ps) | realign_factor | realign_memory_ps | realign_pattern_ps | replica_skew_ps |
|---|---|---|---|---|---|
| tt, 0011 | -181.6 / +329.6 | 1.178 | 2.75 | 1.13 | -1.95 |
| ss, 0000 | -50.3 / +400.3 | 0.944 | 3.87 | -2.35 | -12.25 (the early run; -2.0 / +0.3 in the late run) |
| ff, 0110 | -181.3 / +392.0 | 1.344 | 5.07 | 0.75 | -2.43 |

| corner | lock_error_ps | lock_spread_ps | spur_dbc | power_mw | trim (pfd bench, no mismatch) |
|---|---|---|---|---|---|
| tt | 9.10 | 2.22 | -45.66 | 2.06 | -4 (static phase error 6.89 ps) |
| ss | 0.67 | 0.28 | -54.41 | 1.88 | +2 (6.08 ps) |
| ff | 3.38 | 0.86 | -50.10 | 2.42 | -8 (6.00 ps; the pump's zero at +24.4 ps, 26.2 ps of range left) |

The loop locks at every corner on the drawn ring, and the spur is 5 to 14 dB lower than on the
committed schematic (-40.0 dBc): the pattern of section 1 is gone. What stops the merge: at ss
the early side of capture ends at -50 ps (-109 on the committed schematic), so realign_runs cannot
fit the factor (its points must reach x0 - 50 ps) and the model bench fails at every ss point.
The cause, timed afterwards (benches/dev/realign_probe.py at ss, band 0000, on the extraction at
0.7403 V and on main's schematic at 0.8054 V, the window's nets saved; times in a selected cycle
from the ring's own edge at the mux):

| | SEL rises | n1 rises | wp falls | seld rises | the edge held to (x) |
|---|---|---|---|---|---|
| the extraction (branch) | -438 ps | -479 ps | -243 ps | -132 ps | about -45 ps |
| main's schematic | -447 ps | -486 ps | -310 ps | -207 ps | beyond -109 ps |

SEL comes after n1's rise in both, so wp waits for SEL; on the extraction wp then takes 195 ps to
fall (137 ps on the schematic: its 1.5u stack of four now drives XW's 6u / 8u inputs and its
drawn wire) and seld 111 ps more, so the window opens about 45 ps ahead of the own edge and an
earlier reference edge is held to it (at x = -90 ps the replaced edge comes 44 ps late). So it is
the window's set path, slowed by the widened seld driver, not SEL's arrival. Next: size the set
path (SEL on top of wp's and wq's stacks, wider stacks with XPd kept equal, or seld's load split)
against the shut path's memory; then the capture runs at every corner, the model bench at every
point, the agreement, and the merge.

## 7. The branch's window set path, and its first whole sign-off run (21 Dec)

On the branch (ring-drawn-wip, not on main) wp's nmos stack and its twin XPd on n2 went from
1.5u to 3u: at ss on the extraction capture_early_ps reads -149.0 ps (was -50), with the fast end
at 1039.7 MHz (ss, 125 C). Tried and dropped there: SEL on the stack's top (1032.5 MHz at the
fast end) and a 4u stack (-187.4 ps, but 14.6 ps of memory at ss). Its capture runs on the
extraction (tt / ss / ff): early -185.9 / -149.0 / -185.4 ps, factor 1.179 / 1.026 / 1.341,
memory 3.00 / 6.23 / 4.55 ps, pattern +0.85 / -3.17 / +0.79 ps, replica_skew -3.21 / -3.73 /
-3.45 ps (the branch's own note, section 7 there).

A clean-clone `bash .ci/run` of the branch (commit 1dd16d7, main merged in; empty HOME, CI=true,
34.8 minutes, 213.8 CPU-minutes) ends SIGNOFF FAIL for signoff/ibrim.toml (spec 14 of 26,
faults 1 of 2), so make stops before signoff/ibrim_ring.toml. On the drawn ring:

- met: range_low 514.7 MHz (ff, -40 C), range_high 1039.7 MHz (ss, 125 C), band_overlap 57.0 %
  (ss, -40 C); lock 7.97 ps (tt; 2.26 to 7.97), lock_hold 1.90 ps, spur -41.4 dBc (ss; -50.9 at
  best), power 2.06 mW; relock 0.02 to 0.13 us, relock frequency at most 0.063 %, relock phase
  at most 6.08 ps; bandwidth 1.91 to 4.23 MHz and peaking 0.33 to 6.12 dB at the 12 points that
  ran;
- static_phase_error: 28 of 30 samples calibrate, 2.84 to 18.76 ps, two fail at ff (margins
  -1.80 and -11.26 ps), so the row is not measured (4 of 30 failed on main);
- what failed, each a defect of the branch, not of a limit:
  - the model bench's trim run at every cold-lock point: the branch's benches/pfd.sp writes its
    band bits as `.param vb3=... vb2=...`, which the bench's PFD_LINES (`.param vb2=`) does
    not find, so cold_lock is not measured and fault-model-row, which needs the row to pass
    without its fault, fails;
  - a cycle slip at tt, N = 10, in the model bench (cycle 1, -5.4 ns) and in the agreement bench
    (cycle 11, -23 ns): realign runs other than the cold lock's settling still hold every
    offset, and the extraction's steep early curve runs them away, as it did the settling
    before (docs/notes/model-realignment.md, the last part); the jitter row is not measured;
  - the agreement at ff: the loop is not settled before the late step (VCTRL moves 0.571 mV
    over the 5 cycles before it, at most 0.5 mV), with the offset table from the loop runs.

Next, on the branch: the trim run's line patterns, the capture range in the remaining realign
runs (settle_state, step_response), the agreement's settling at ff, then the whole run again,
the merge, and the README's table on the drawn ring.

## 8. The redesign on main, drawn and in every bench (21 Dec)

The branch of sections 6 and 7 was not in this checkout; its circuit and drawing were rebuilt on
main from those sections and put into every bench of signoff/ibrim.toml through the ring's
layout key (its extraction, capacitance only):
- the circuit (cells/ibrim_ring.sp): tkb on fbt (XIt 0.5u / 1u) and XTkd out (section 1); the
  fixed capacitors out, both starved stages 1.3 x (XMn 3.9u, XMns 5.2u, XMnf 1.63u, XMp 7.8u,
  XMps 31.2u in 12 fingers of 2.6 um with a dummy at each end, XMpf 8.13u; the mirror 0.65u /
  2.6u), 4 x 4 um units (section 5); XIo 1.4u / 2.8u, tkb 4u / 2u, seld 6u / 8u, SELB 4u / 6u
  (section 6); wp's stack and XPd 3u (section 7); XMs0 0.56u in two fingers (0.55u could not be
  drawn in two fingers on the 10 nm grid and was drawn as one); no wire-load estimates;
- the drawing (layout/ibrim_ring.py): the tables for the new devices, the arrays derived from
  the unit's PCell (5.8 um pitch), the dummies in Mps's diffusion with their gates on its VDD
  column, pin shapes on every port, and n1, m, n2 on row 0's tracks 10, 9, 8 (mirrored gaps to
  m, n1 and n2 not adjacent; with n1 and n2 side by side the same drawing read 1050.2 MHz at the
  fast end, so the mirrored tracks cost 1.3 %). fbo still carries 0.93 of fbi's wiring (7.9
  against 8.5 fF): moving its spine changed nothing, and a local fbo needs XIo in row 0, which
  breaks the stages' fold; the wider XIo stands in for the half load.

`signoff run signoff/ibrim_ring.toml` (development run): drc clean, lvs match (182 devices, 14
ports), 79.5 x 50.3 um (3998 um2), 320.2 fF of wiring (a1 31.1, FB 32.4, fbi 8.5, fbo 7.9, n1
11.1, n2 10.7, m 12.9, tkb 17.5, seld 17.0 fF), fault-layout caught by lvs; ring_range_high
1036.8 MHz at ss, 125 C (1161.3 at ss, -40 C; tt 1382.7 / 1586.0; ff 1768.0 / 2085.4).

Development runs on the extraction, each `signoff sim signoff/ibrim.toml BENCH --corner C`:

| bench | tt | ss | ff |
|---|---|---|---|
| ring (both temperature ends) | f_high 1382.7 / 1586.0 MHz | f_high 1036.8 (125 C), least overlap 54.0 % (-40 C) | f_low 512.8 MHz (-40 C) |
| capture: band, capture VCTRL | 0010, 0.5918 V | 0000, 0.7586 V | 0110, 0.5837 V |
| capture_early / late (ps) | -181.8 / +405.8 | -135.2 / +393.6 | -189.8 / +386.4 |
| realign_factor | 1.202 | 1.028 | 1.347 |
| realign_memory_ps / pattern_ps | 5.19 / 1.35 | 5.76 / -2.31 | 4.34 / 1.12 |
| replica_skew_ps | -0.94 | -1.75 | -1.04 |
| pfd, no mismatch, at the loop's VCTRL: trim, zero at T = 0 | -4, +21.0 ps | +2, -13.0 ps | -11, +30.7 ps |
| loop (trims -3 / +2 / -11): lock, spread, spur, power | 6.97 ps, 0.51, -40.6 dBc, 1.99 mW | 0.46 ps, 0.40, -47.7, 1.89 | 6.84 ps, 0.64, -42.9, 2.44 |
| loop at tt with its trim at -4 | 2.96 ps, 0.48, -44.7 dBc, 2.00 mW | | |
| loop: VCTRL settled (the ring alone's lock point) | 595.1 mV (587.0) | 777.0 (745.7) | 586.6 (582.7) |

The replicas are within the aim of 3 ps at every corner on the extraction; the factor is as
before (1.03 to 1.35), the memory 4.3 to 5.8 ps (missed) and the pattern 1.1 to 2.5 ps (its aim
0.5 ps missed; the ss pattern's sign is the other way). Model points (`model --corner C --at
ratio=R`): tt N = 10 cold lock 9.82 us, rj 0.55 ps, peaking 0.91 / 0.98 / 1.76 dB at 27 / -40 /
125 C; tt N = 6 cold lock 9.76 us; ss N = 10 11.23 us, peaking 0.33 to 0.69 dB; ff N = 8
peaking 5.73 / 6.07 dB, cold lock 9.67 us; relock 0.02 to 0.14 us everywhere that ran. The cycle
slip that the branch's model bench met at tt, N = 10 did not appear.

What failed on the way, and its fix:
- The model bench's trim run at tt, N = 6 (band 1000 at 0.627 V, the ring at 600 MHz): "5
  realignments measured, expected 6". benches/pfd.sp stopped 1.8 ns after its last REF edge,
  which at 1 GHz holds the replacement's output edge (0.7 ns after REF) and the next one; at
  600 MHz the replacement's edge comes 0.94 ns after REF and the next a period later, past the
  stop. The deck now stops two ring periods after the last edge (2.0 ns at 1 GHz: the same
  points, 0.2 ns more run). On main this point had run on a band whose ring was faster.
- The loop bench's trim at tt: the pfd bench at the VCTRL first guessed for the loop (0.603 V)
  gave -3; at the VCTRL where the tt loop then settled (0.595 V) it gives -4, and the loop bench
  runs at -4.
- The agreement bench's settling check at ss: "not settled before the early step, 0.521 mV
  (at most 0.5)". Its VCTRL samples were taken 2 ns before each REF edge, the step's own edge
  too, so the early run's last sample was taken 150 ps earlier in the ring's cycle than the
  others; VCTRL carries the ring's gate kickback (about +-0.13 mV over a cycle on the extraction),
  and the same loop read 0.307 mV in the late run. The step's edge is now sampled 2 ns before
  the place that the period gives it (benches/agreement_bench.py, vctrl_spread; known answers
  in tests/test_agreement_settle.py): 0.348 mV in both runs at ss, 0.251 at ff, 0.047 at tt.
  The branch's ff failure (0.571 mV before the late step) read the same artefact.
- The agreement at ff: 100.37 % on the early step. The model's capture limit at ff was the cheap
  plan's last captured early point (-125 ps aimed, -139.5 ps at the mux; -165 ps aimed was
  lost), so the model lost the -150 ps step's cycle where the transistors captured it (the dense
  sweep captures to -189.8 ps there). The plan's early side beyond -125 ps is now a 20 ps grid
  (-145, -165, -185 ps, was -165 and -210 ps): at ff it then captures to -182.2 ps. The agreement
  then reads tt 2.92 %, ss 7.02 %, ff 55.14 % (the late steps 2.9 to 8.7 %): at ff the step's
  cycle agrees (transistors -279.7 ps, model -261.5 ps), the next does not (+33.8 against
  +202.1 ps). The step lands between the curve's last two early points (-139.5 and -182.2 ps,
  the curve's slope 2.2 between them), where the model restarts the ring from the displaced
  edge (P = O + e) with the memory extrapolated beyond -139.5 ps; the transistors' ring
  restarts about 130 ps later than that. model_agreement stays on signoff/pending at ff with
  this attempt recorded (one).

Metal fill (development estimate, scripts not committed): the kit's fill generator run on a copy
of the GDS inside a seal ring, the filled copy extracted with Magic and the floating fill
reduced exactly. Without a no-fill marker, fill adds +6.1 fF to a1 and +5.0 fF to FB (floating;
+9.6 and +8.0 grounded), which by 1 / C takes the fast end from 1036.8 to about 883 MHz at ss,
125 C. The layout now draws the kit's NoMetFiller (160/0) over both arrays (with it there alone:
+2.5 and +1.0 fF, about 982 MHz) and over every Metal2 to Metal4 wire of a1 and FB grown by 1 um:
+0.12 and +0.15 fF, about 1032 MHz. The cell's area grows to 4176.9 um2 with the marker's
margin.

The whole run before commit (`signoff run signoff/ibrim.toml` on a copy of the tree) failed on
one more: at ff, 125 C, N = 8 the model bench stopped ("realign run: an offset of 5.29 ns in
cycle 91: beyond half a reference period"), so bandwidth and peaking had no value there. The
wake's recursion after 100 us of standby slipped a cycle: at ff, 125 C the wake lands late, past
the model's late capture limit (+269 ps, the cheap plan's last captured late point; the dense
sweep captures to +386 ps), and the lost cycles ran away at N = 8 (at N = 10 the same wake
relocks in 0.56 us, at N = 6 it does not relock within 20 us). The slip is now its own error
(ibrim.model.CycleSlip); the model bench prints the wake's relock figures as nan where the
wake slips (a row that reads them fails) and goes on to print the other figures. In the CI run
of 186bac2: bandwidth 4.07 MHz and peaking 6.07 dB at that point; no relock row reads it. The
standby sweep's transistor run at ff, 125 C (docs/sweep-standby.md) relocks where the model
does not: the model's late limit there is pessimistic.

## 9. The realignment factor, attempt 3: the pull-up of the replaced edge doubled (21 Dec)

The aim: realign_factor + memory_slope (rho + mu, what the model's peaking reads) within 1 +- 0.05
at every corner at the capture bench's point, with the band plan's 3 % of margin kept and the
other realignment figures no worse. Attempts 1 (the nmos switch at L = 0.13 um) and 2 (finishers
on FB and a1, section 2) are not repeated. Development runs: benches/dev/realign_probe.py (ff,
band 0110, VCTRL 0.5837 V, N = 6, offsets -100 / 0 / +100 ps, 1 ps step) on the drawn ring's
extraction (`signoff run signoff/ibrim_ring.toml`, its netlists/ibrim_ring.spice) with devices
added to it or resized in it (benches/dev/stage_scale.py for the resized stages); the slope is
the probe's e over x between its outermost points, so it reads the excess of the early side
where the capture bench's fit weighs both sides (drawn ring as before: probe 1.38, capture bench
1.347). The fast end with benches/ring_high.sp's deck run on the same netlists (ss, 125 C).

What was tried first, and why it failed (each an aid of FB, or of its stage, active only in the
cycle that SEL arms, so that the free cycles keep their speed):

| variant (added to the extraction) | probe slope | e - x at the probe's three offsets (ps) |
|---|---|---|
| drawn ring as before | 1.381 | -54.9 / +3.5 / +20.8 at x = -96 / +7 / +102 |
| FB to VSS through SEL, mb, ob in series, 4u each (m not yet risen, FB past the buffer) | 1.514 | -64.4 / +21.5 / +37.5 at -114 / -4 / +85 |
| the same with fast gate inverters of their own (m, FB), 4u / 8u | 1.511 / 1.613 | -68.6 / +20.0 / +33.8 at -118 / -11 / +82 (4u) |
| FB to VSS through SEL, a1, NOT FB (the finisher's gating, selected cycle only), 4u / 8u | 1.410 / 1.466 | -48.8 / +21.3 / +33.0 at -121 / -18 / +79 (4u) |
| inv2's nmos source node to VSS through SEL (the stage unstarved in the armed cycle), 2u / 6u | 1.269 / 1.214 | -74.3 / -33.4 / -20.6 at -63 / +38 / +137 (2u) |
| both banks on a1 (band 0110 / 1011) | 1.680 / 1.874 | T0 810 / 938 ps |
| both banks on FB (band 0110) | 1.594 | T0 781 ps |

Cause: an early reference edge reaches the mux only tens of ps after FB's own crossing (at x =
-100 ps, m rises while FB is still at 0.47 V, ff). An aid that starts at FB's crossing and stops
when the replaced edge starts has no time on the early side and a whole half period on the late
side: it settles the late edges only, which moves them later (e - x +20 to +34 ps near x = 0,
against +3.5 as drawn) and steepens the slope. An aid that starts with a1's rise (inv2 unstarved in the armed cycle) does settle FB,
but it makes the armed cycle's own fall early: OWN falls earlier than in a free cycle and the
offset of zero displacement moves to about +40 ps (e - x -33 ps at x = 0), which the sampler's
trim would take for static phase error (it zeroes the offset at the mux, and the error at OUT is
then -rho x0). The bank's load moved wholly onto one node makes that node's tail, and the
factor, worse.

What worked: the stages' balance. In the starved stages the replaced edge runs a1 falling (inv1's
nmos side) and FB rising (inv2's pmos side); FB's rise starts from where FB's fall has got to,
and how far its crossing moves with that starting level is C / I_p (the node's capacitance over
the pull-up current). Resizing the extraction's stages in place (stage_scale.py KN2 KP2 KN1 KP1;
slopes over the probe's outermost points, T0 at band 0110; Mpf scaled with the rest of the pmos
side in these rows):

| nmos / pmos side (inv2; inv1) | T0 (ps) | probe slope (x window) |
|---|---|---|
| 1 / 1; 1 / 1 (as drawn) | 1000.0 | 1.381 (-96 .. +102) |
| 1.5 / 0.8; 1 / 1 | 980.4 | 1.548 (-98 .. +100) |
| 0.8 / 1.5; 1 / 1 | 1001.4 | 1.242 (-85 .. +114) |
| 0.8 / 1.5; 1.5 / 0.8 | 983.5 | 1.279 (-88 .. +110) |
| 0.8 / 1.5; 0.8 / 1.5 | 1004.9 | 1.219 (-99 .. +100) |
| 0.8 / 2.0; 0.8 / 2.0 | 973.4 | 1.165 (-99 .. +100) |
| 1 / 2.0; 1 / 2.0 (band 0111) | 937.9 | 1.138 (-68 .. +132) |
| 1 / 2.5; 1 / 2.5 (band 0111) | 922.9 | 1.074 (-25 .. +175) |

(The probe places its reference edges from a seek of the free ring; with a stronger pull-up the
armed cycle's offsets land later, so some rows' windows are not centred; the centred rows, -99 ..
+100, are the ones to compare.)

So the lever is the pull-up of both stages (FB's rise reads less of FB's tail, and a1 settles high
sooner before m rises: inv1's pull-up weakened, row 4, undid part of inv2's gain); a stronger
pull-down goes the other way. The fast end (ss, 125 C, same netlists, both stages resized):
1036.8 MHz as drawn; 1015.0 at 0.8 / 1.5, 1013.9 at 0.8 / 2.0, 1047.0 at 0.9 / 2.0, 1074.7 at 1 /
2.0, 1064.3 at 1 / 2.5: the nmos side must keep its size. The slow end went the other way: with
Mpf (the fixed pmos, gate on VSS) doubled too, the slowest band (1111 at 0.35 V) read 610.2 MHz
at ff, -40 C on the drawn ring (at most 600; benches/ring_high.sp's deck with that band and
VCTRL); Mpf kept at 8.13u, 534.3 MHz (the ring bench: 535.9).

The change (cells/ibrim_ring.sp, ibrim_ring_sinv; drawn by layout/ibrim_ring.py from the netlist):
the pmos switch 7.8u -> 15.6u (L = 0.13 um, four fingers), Mps 31.2u in 12 fingers -> 62.4u in 24
fingers of the mirror diode's 2.6 um (its dummies kept at both ends), Mpf 8.13u kept, the nmos side
and the mirror (Mmbn 0.65u, Mmbp 2.6u) kept. Why 2 x: the same change at 3 x (switch 23.4u, Mps
in 36 fingers), drawn and signed off on a copy of the tree, reads a fast end of 1002.4 MHz at ss,
125 C (the wider pmos switch is gate load on m and a1 and junction on a1 and FB, and the rows
grow by 17 um), below the band plan's 1030; at 2 x with Mpf doubled too the drawn fast end read
1056.7 MHz. The rows 0 and 1 grow by 8.7 um at 2 x; the gain rises (K_T at 1 GHz 1.21 ns/V at tt,
1.02 before; 1.28 at ff, 1.06 before; 0.63 at ss, 0.44 before).

A bench fix that the change needed (benches/ring.sp): each VCTRL point's first transient lasted
10.5 periods of the point before it; with the wider VCTRL range (band 0 at ss, -40 C: 1178.1,
906.3, 841.5 MHz at 0.85, 0.6, 0.35 V) that no longer held 8 rising edges after the start, the
retry measured the point, but signoff reads the failed first measure in the log as a missing
value and the three ring rows read "not measured" at ss, -40 C. The first try at a band's lower
VCTRL points now runs 1.5 x as long with the same time step (the figures are the retry's; every
run of the ring bench below has no failed measure). The bench's CPU grows by about a third.

Figures on the drawn ring's extraction (each `signoff sim signoff/ibrim.toml BENCH --corner C
-j 1 --out build/h/...`; the first band plan's from section 8; capture_early and late: the figure
and, in brackets, whether it is a measured limit or the sweep's end with every point captured):

| figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| band, capture VCTRL | 0010, 0.5918 V | 0011, 0.6538 V | 0000, 0.7586 V | 0000, 0.7562 V | 0110, 0.5837 V | 1000, 0.6259 V |
| realign_factor | 1.202 | 1.106 | 1.028 | 1.000 | 1.347 | 1.191 |
| memory_slope | 0.013 | 0.008 | 0.013 | 0.011 | 0.021 | 0.012 |
| rho + mu (aim 1 +- 0.05) | 1.215 | 1.114 | 1.041 | 1.011 | 1.368 | 1.203 |
| capture_early_ps | -181.8 (sweep end) | -150.1 (sweep end) | -135.2 (limit) | -141.1 (limit) | -189.8 (sweep end) | -205.6 (sweep end) |
| capture_late_ps | +405.8 (limit) | +537.1 (sweep end) | +393.6 (sweep end) | +468.9 (sweep end) | +386.4 (limit) | +473.6 (limit) |
| realign_memory_ps | 5.19 | 3.76 | 5.76 | 3.16 | 4.34 | 2.78 |
| realign_pattern_ps | 1.35 | 1.18 | -2.31 | -2.23 | 1.12 | 0.93 |
| replica_skew_ps | -0.94 | -0.98 | -1.75 | -1.17 | -1.04 | -1.01 |
| zero_offset_ps | -1.92 | -1.99 | -0.33 | -0.17 | -1.04 | -0.62 |
| K_T (ns/V) | 1.019 | 1.213 | 0.444 | 0.629 | 1.062 | 1.280 |

| ring bench (-40 / 125 C) | tt | ss | ff |
|---|---|---|---|
| f_low_mhz (at most 600; 582 with 3 %) | 366.5 / 339.8 | 239.8 / 224.1 | 535.9 / 492.3 (was 512.8 at -40 C) |
| f_high_mhz (at least 1000; 1030 with 3 %) | 1602.3 / 1391.1 | 1178.1 / 1046.3 (was 1036.8 at 125 C) | 2101.4 / 1771.5 |
| overlap_pct (at least 10) | 73.95 / 73.64 | 70.22 / 70.63 (was 54.0 at -40 C) | 77.00 / 76.83 |

`signoff run signoff/ibrim_ring.toml --out build/h/ring_signoff`: SIGNOFF PASS (drc clean, lvs
match, pex 342.7 fF, fault-layout caught, ring_range_high 1046.3 MHz at ss, 125 C), 4628.4 um2.

What this attempt reaches: rho + mu within 1 +- 0.05 at ss (1.011), not at tt (1.114) or ff
(1.203), where it fell by 0.10 and 0.17; memory, pattern and late capture better at every
corner, the replicas as before (within 0.04 ps, better at ss), the zero offset as before, the band
plan with more margin at its fast end and its overlap and less at its slow end (10.7 % under
600 MHz). capture_early_ps at tt reads -150.1 against -181.8: neither is a limit (every early
point of both sweeps was captured, no stall); the sweep's early reach moved (with this ring the
armed cycle's offsets land later against the seek's placement, as in the probe), so the figure is
not a worse limit but reads worse as printed; at ss, where it is a limit, it improved. The ff factor's excess is still the early side (the probe's e
- x at x = -99 ps: -22.6 ps at 0.8 / 2 against -54.9 as drawn).

What the change moves elsewhere (not run here): the ring runs faster at a given VCTRL and band
(the lock at 1 GHz moved to bands 0011 at tt and 1000 at ff), so the operating points held in
benches/pfd.sp (tt band 0010 at 0.595 V, ss 0000 at 0.777 V, ff 0110 at 0.587 V) and the presets of
benches/loop.sp (the same bands, VCTRL 0.633 / 0.79 / 0.628 V) are the first band plan's and must
come from loop runs on this ring (the capture bench's ring-alone lock points: tt band 0011 at
0.6496 V, ss 0000 at 0.7467 V, ff 1000 at 0.6254 V); the model's loop gain reads K_T where the loop
settles, which is 19 to 42 % higher.

Next, for the factor at tt and ff: the fast end no longer allows more pull-up (3 x: 1002 MHz);
what is left is the early side, where the reference edge reaches the mux while FB is still
falling. More, faster stages (each node lighter, so that FB settles within the half period), or
a path from FB to the mux one or two gates longer with the stages faster to keep the period (FB
then transitions earlier against the mux's edge), are the ways not yet tried; both redraw the
ring. The development variants' netlists and probe logs are in build/dev (cx_*, rp_ff_*.log).


Where this attempt stands on main (21 Dec): not committed into the cell. It moves the loop's
operating points (bands, the loop bench's presets, the pfd bench's VCTRL and the trims that
follow them) and raises K_T by 19 to 49 % at the 1.0 GHz bands, so that the logic's pump codes
must come down with it (at the old codes beta would reach about 0.45 at ff, 125 C, N = 8, a
bandwidth near 9.7 MHz, over the 8 MHz limit). A first try at the codes one unit lower
(ICP_TABLE 1, 2, 1 and ICP_BAND0 3, 5, 3) failed three of the logic bench's fifteen cases
(standby_wake, trim_drift, trim_nearest: the bench's behavioural loop runs at the table's code)
and the cold-lock tests' plants, measured at code 2. That retuning, with loop runs at the new
operating points, is the work that lands it; the change itself is the one given above (the pmos
switch 7.8u -> 15.6u, Mps 62.4u in 24 fingers, the ring bench's longer first try), so that the
ring of this attempt can be rebuilt from this section.
