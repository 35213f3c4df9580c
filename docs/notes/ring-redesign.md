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
