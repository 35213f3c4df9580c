# The ring's first layout: drawn, extracted, and the fast end missed at ss

Every figure here is from the extracted layout (Magic, capacitance only) of the circuit in
cells/ibrim_ring.sp as of commit 1ee9a5f (the second mux; unchanged at 4407850, where this
branch starts), drawn by layout/ibrim_ring.py at commit ad76444, unless it says "schematic".

**What failed.** The drawn ring misses the specification's row ring_range_high (fastest band,
fast end, at least 1000 MHz) at ss: 675.9 MHz at 125 C against the schematic's 1025.4 MHz. The
wiring on the ring's nodes is 10 to 25 times the schematic's estimates of 1 to 2 fF a net (a1
43.8 fF, FB 46.2 fF, m 24.0 fF, n1 24.7 fF), and the bank plan of the schematic (sized for 2.5 %
of margin at ss before extraction) does not leave room for it.

**Cause.** Wiring: the ring nodes a1 and FB each carry a long route (FB's from the second
starved stage to its bank, 66 um of Metal3 past the first bank, beside the band bits and vbp)
and the coupling of their capacitor arrays' top-plate metal to the bottom plates; the mux nodes
carry the window, takeover and escape gates, which sit two and three rows away. The draft is
loose by design (one finger and three private columns a device), so part of it is the draft's,
and part (the arrays, the mux's fan-out to the window) stays in any layout.

**Fix.** Not in the layout alone: the band plan is to be redesigned from these figures (the
extracted f_high at ss, 125 C is 0.659 of the schematic's; the fixed cap and the unit size are
the levers the ring's header names). The layout changes that a final one would make are listed
at the end.

## What was drawn

`make layout` (0.9 s of one thread) writes build/layout/ibrim_ring.gds and the schematic that LVS
compares (build/layout/ibrim_ring.sp, the cell less its 33 Cw_* lines). Cell 113.81 x 40.50 um
= 4609 um2 (signoff's ibrim_ring.area_um2).

- Kit PCells only (nmos, pmos, cmim of sg13g2_pycell_lib), one finger each; Mps (24 um) is four
  fingers of 6 um; the bank switches are single fingers (the schematic's ng = 2 at 0.275 um a
  finger is no multiple of 10 nm, which the PCell cannot contact).
- Four rows (10 um pitch), bottom first: (0) the replicas Xn2r and Xn1r side by side, Xn2 and Xn1
  side by side, the mux NAND Xm (its two half stacks next to each other), the first starved
  stage Xs1, then both banks' switches and holders; (1) folded back: the dummies on fbo, fbo's
  inverter, the output buffer, the mirror, inv0 and the second starved stage Xs2 right above
  Xs1; (2) XPd beside XP (the window's n1 input and its twin on n2), the window latch, SELB and
  the takeover; (3) hold and escape. Each row: VSS rail (Metal1) with a substrate tap at the
  bottom, VDD rail with a well tap at the top, NWell islands over the pmos slots; the rails of
  all rows joined by two Metal2 straps on the left.
- Wiring: every terminal has its own column in its row (Metal2 stub), every net one Metal3 track
  a row (left-edge packing of 16 tracks; 5 to 11 used), nets in two or more rows and the ports one
  Metal4 line each (23 lines); every port runs on Metal4 to the cell's bottom edge and is
  labelled there; VDD and VSS are labelled on row 0's rails.
- Banks: a 4 x 4 array of 3.5 um cap_cmim at 5.3 um pitch for each node, to the right of the
  logic above row 0 (a1's first, then FB's); each bit's bottom plates joined on Metal5 and
  touching the array's bottom row, where a Metal4 drop of about 9 um comes up from the switch
  row; XCf's bottom plate tied to row 0's VSS rail; top plates joined by TopMetal1 strips over
  the columns and one below the array (a first draw with one TopMetal1 sheet over the whole
  array gave each node 12.7 to 13.1 fF of coupling to its bank's bottom-plate nets; with the
  strips it is 10.2 (FB) and 10.6 fF (a1), and f_high at ss, 125 C moved from 668.3 to 675.9 MHz).

## Checks

`signoff run signoff/ibrim_ring.toml -j 2` (the whole file; 6 min 3 s, 12.0 CPU-minutes, most of
it the six ring-bench runs): lock, drc, lvs and pex pass; spec fails (below).

- drc: no violation (the kit's KLayout deck; density and antenna rules not run). The first
  draw had 67 markers of three rules, each fixed in the script: M1.d (a 0.3 um contact column
  with its via pad under 0.09 um2: the pad is now 0.26 x 0.36 um), M2.b (a zero-length Metal2
  stub drawn 0.75 um along x into its neighbours: such stubs now run along y) and V1.b (the
  straps' via pairs 0.05 um apart: now 0.23 um).
- lvs: "182 devices and 14 ports match" against build/layout/ibrim_ring.sp. Against
  cells/ibrim_ring.sp itself signoff's LVS refuses to compare: "the schematic holds ideal
  elements, which can't be drawn: Xs1/Cw_sn, Xs1/Cw_sp, ... and 34 more" (39 ideal capacitors
  in the flat netlist: 27 in the top cell, 2 in each starved stage, 4 in each bank). The cell is
  not edited; the configuration names the copy without them, which `make layout` writes. The
  extracted netlist, which every simulation of the drawn ring runs, has no Cw_* at all: its own
  capacitors replace them.
- pex: ibrim_ring.wiring_fF = 464.28 fF in all (coupling between the supplies, 34.8 fF, included).
  `signoff extract signoff/ibrim_ring.toml ibrim_ring` writes build/extracted/ibrim_ring.spice.

## Extracted capacitance, net by net

Summed from the C elements of build/extracted/ibrim_ring.spice (a one-off script outside the
project; the devices' junctions are in their ad/as and not counted here). "Total" is every
capacitor on the net, coupling to other signals counted whole; "to supplies" is the part to VSS
and VDD. The schematic's estimate is its Cw_* on that net (all to VSS).

| net | schematic estimate, fF | total, fF | to supplies, fF | to signals, fF | largest parts, fF |
|---|---|---|---|---|---|
| m | 2 | 23.98 | 5.01 | 18.97 | tkb 4.1, selb 3.2, VSS 2.8, VDD 2.2 |
| a1 | 2 | 43.81 | 10.20 | 33.61 | VSS 8.0, its k3 3.6, hset2 3.3, its k2 3.0 |
| FB | 2 | 46.19 | 9.01 | 37.18 | VSS 6.5, vbp 5.0, B2 4.8, B1 4.1 |
| fbi | 2 | 19.17 | 4.30 | 14.87 | REF 4.6, VSS 2.5, VDD 1.8, tkb 1.1 |
| fbo | 1 | 12.44 | 3.86 | 8.58 | VSS 2.0, VDD 1.9, tkd 1.6, FB 1.3 |
| n1 | 2 | 24.73 | 3.26 | 21.47 | wp 4.2, seld 3.1, REF 2.8, n2 2.5 |
| n2 | 2 | 23.57 | 4.09 | 19.48 | REF 3.0, wpd 2.9, VDD 2.5, n1 2.5 |
| OWN | 2 | 5.72 | 1.44 | 4.28 | EN 2.0, VDD 1.2, fbo 1.1, REF 0.8 |
| REFM | 2 | 6.41 | 1.67 | 4.74 | REF 2.3, EN 1.7, VDD 1.3 |
| ob | 2 | 3.57 | 1.20 | 2.37 | FB 1.3, OUT 1.0, VSS 0.7 |
| OUT | 2 | 3.08 | 0.97 | 2.11 | ob 1.0, FB 0.6, VSS 0.5 |
| vbp | 2 | 17.68 | 5.31 | 12.37 | FB 5.0, VDD 4.1, VCTRL 2.0, EN 1.8 |
| sn of Xs1 / Xs2 | 2 / 2 | 2.62 / 2.47 | 1.10 / 1.09 | 1.52 / 1.38 | VSS 1.0 |
| sp of Xs1 / Xs2 | 2 / 2 | 9.85 / 8.66 | 4.30 / 4.19 | 5.55 / 4.47 | VDD 3.9, a1 2.1 / 1.4 |

The rest (total, fF; the schematic's estimate after the slash where it has one): seld 27.17/2,
REF 26.91, tkb 24.58/1, EN 19.76, hb 15.72/1, hset 14.45/1, wp 13.05/1, the bank plates k3
12.67/2 and 12.93/2, k2 10.61/2 and 10.21/2, k1 6.89/2 and 6.68/2, k0 5.70/2 and 5.78/2 (a1's
bank, then FB's), B1 12.01, B0 11.86, B3 11.48, VCTRL 11.38, SEL 11.05, selb 10.89/2, wb 10.79/1,
B2 10.60, hset2 10.16/1, wq 9.58/1, hold 8.73/1, esc 8.04/1, wpd 7.56, mb 6.73/1, escn 5.85/1,
holdx 5.59/1, refb 5.15/1, esd 3.90, tkd 3.14, and the stacks' inner nodes 1.2 to 4.2 each (the
schematic leaves those to the junctions).

Which nets carry the most: FB and a1 (the banks' nodes), then seld, REF, tkb, n1, m, n2 (the
mux and its window), then EN and fbi. The mux's matching as drawn: n1 24.73 against n2 23.57 fF
(4.8 %), the two half stacks' inner nodes 1.91 and 1.82 fF, OWN 5.72 against REFM 6.41 fF, fbi
19.17 against fbo 12.44 fF (fbo is meant to carry half of fbi's load: 65 % here).

## The ring bench on the extracted ring

From that whole run (benches/ring.sp on build/signoff/ibrim_ring/netlists/ibrim_ring.spice;
each point about 100 s of one thread with another run beside it):

| corner, temperature | f_low_mhz | f_high_mhz | overlap_pct | band_1g, vctrl_1g, kvco_mhz_per_v |
|---|---|---|---|---|
| ss, 125 C | 175.92 | 675.91 | 70.04 | 0, none (1000 MHz not reached) |
| ss, -40 C | 189.75 | 760.37 | 68.54 | 0, none |
| tt, -40 C | 287.29 | 1051.55 | 72.00 | 0, 0.743 V, 555.9 |
| tt, 125 C | 262.36 | 912.64 | 71.72 | 0, none |
| ff, -40 C | 416.89 | 1403.74 | 74.97 | 2, 0.583 V, 977.3 |
| ff, 125 C | 373.81 | 1182.68 | 72.95 | 0, 0.514 V, 759.3 |

Against the schematic (the ring's header, the same bench): f_high at ss, 125 C 675.9 against
1025.4 MHz (0.659), f_low at ff, -40 C 416.9 against 506.2 MHz (0.824), overlap 70.0 % (ss,
125 C) and 75.0 % (ff, -40 C) against 47.0 to 62.0 %: the fixed wiring is a larger share of the
fast bands' load, so the bands bunch together. ring_range_high misses at three of its six
points (ss at both ends, tt at 125 C). `signoff sim signoff/ibrim_ring.toml ring --corner ss --at
temp=125` and `--corner ff --at temp=-40` run as well (about 100 s each, one thread): on the
first draw (one TopMetal1 sheet) they read 174.59 / 668.33 MHz / 70.25 % and 413.12 / 1388.5 MHz
/ 74.97 %.

## What a final layout would change

- Put each bank beside its own stage: FB's array next to Xs2 (FB now runs 66 um on row 0's
  Metal3 past the first bank's switch row; its coupling to vbp, B2 and B1 is 13.9 fF) and keep
  a1's as it is.
- Bring the escape's and the window's inputs next to the mux: a1 runs up to row 3 for XEs (hset2,
  esc and holdx take 7.5 fF of it), n1 and n2 run up to row 2 for XP and XPd, and fbi to rows 2
  and 3 for XTk and XEs; seld and tkb fan out over three rows.
- Share diffusion in the series stacks and draw the switches with two fingers (the schematic's
  shared drain), and put the gate contacts in line: the draft gives every terminal a column of
  its own, which makes the rows about twice as long as a packed layout.
- Keep: the rows and their order along the ring, the fold (Xs2 above Xs1), the replicas and the
  mux paths side by side, the arrays with every bit's plates on the switch row's side and short
  drops, TopMetal1 only over the plates, VCTRL and B3..B0 on the edge.

Not done: no resistance extraction (parasitics "c", as the specification asks), no capture or
loop bench on the extracted ring, no tt 27 C point (the row runs at -40 and 125 C only).

## How far the fast end moves with the wiring (20 Dec)

`SPICE_USERINIT_DIR=build/signoff/ibrim_ring/spice python3 benches/dev/wiring_scale.py
build/signoff/ibrim_ring/spec/ring/ss_temp_125 build/dev/ws ...` (a development probe; no row
reads it): the extracted netlist of the CI run of b86fa08 at ss, 125 C, its extracted capacitors
scaled, one point a variant (band 0 at VCTRL = 0.85 V, the ring bench's loads, f over the 4th to
the 8th rising edge of OUT). The same point on the schematic (its Cw_* estimates) reads 1026.4
MHz; on the extraction as drawn 676.3 MHz, as the ring bench reads it.

| variant | f (MHz) |
|---|---|
| as drawn (464 fF of extracted capacitance) | 676.3 |
| without the two fixed 2 x 2 um cap_cmim | 706.6 |
| a1's and FB's extracted capacitance halved | 767.0 |
| n1, n2, m and fbi at 0.3 of theirs | 822.6 |
| every extracted capacitor at 0.6 | 859.6 |
| every extracted capacitor at 0.5 | 922.4 |
| every extracted capacitor at 0.4, no fixed caps | 1062.5 |
| every extracted capacitor at 0.3 | 1081.0 |
| no extracted capacitor (the drawn devices alone) | 1460.8 |

So the drawn devices alone (with their drawn junctions) would run at 1.42 times the schematic;
the extracted wiring takes them from 1460.8 to 676.3 MHz (0.46). The mux's four nets cost as much as the two ring nodes with their banks (the window,
takeover and escape gates sit two and three rows away). The band plan alone cannot make up a draft
of this looseness; a packed layout at about 0.4 of this draft's capacitance, with the fixed caps
out, reaches the fast end with about 6 % of margin at ss, 125 C, before any resizing of the
stages.

## The packed layout (20 Dec)

layout/ibrim_ring.py rewritten (branch wip-layout2; the circuit, cells/ibrim_ring.sp, unchanged).
Every figure in this section is from `make layout`, then `signoff run signoff/ibrim_ring.toml -j 2`
(lock, drc, lvs, pex and ring_range_high; 32 to 39 s wall, about 1.2 CPU-minutes) and `signoff
extract signoff/ibrim_ring.toml ibrim_ring`, on the layout of commit 4ec6b9f (the later commits
change comments and a printout only: KLayout's LayoutDiff finds the GDS of the last commit
identical to 4ec6b9f's).

**What is drawn.** Kit PCells only (sg13g2_pycell_lib nmos, pmos, cmim), placed from a table
(`PLACE`: three rows of slots, a slot a gate, a few named devices or a supply post) and wired
from a table (`ROUTES`: for each net the Metal3 track it takes in each row, and the slot its
Metal4 spine passes through when it is in two or more rows). The draft's left-edge packing of
nets onto tracks is gone from the script; it resolves the tables to coordinates and stops on a
net without a track, a device without a slot, or two wires of different nets closer than
0.21 um on Metal2 to Metal4. `make layout` reports 848 um of Metal2, 513 um of Metal3 and 579 um
of Metal4 drawn.
- Shared diffusion: a series stack (NAND nmos, NOR pmos, NAND4 nmos) or a parallel group (NAND
  pmos, NOR nmos, the symmetric NAND2's two half stacks, which become one chain Y-A-xa-B-VSS-A-xb-B-Y)
  is one PCell with ng fingers, its inner nodes left on their own contacted diffusion. Single
  devices wider than 4 um are equal fingers of one PCell: Mps 6 x 4 um, Mpf 5 x 1.25 um (the
  first split of 6.25 um on the 10 nm grid), XMp 2 x 3 um.
- Bank switches: XMs1, XMs2, XMs3 in the schematic's two fingers (0.55, 1.1 and 2.2 um, the
  drain k shared between them); XMs0 (0.55 um, ng = 2 in the schematic, 0.275 um a finger, not a
  multiple of 10 nm) is drawn as one finger of 0.55 um, the nearest legal split. LVS matches
  (netgen compares the total width).
- Gate contacts in line: one line of nmos gate contacts above the row's nmos (whose tops are in
  line, so that no poly runs from a short device up to the line), one line of pmos gate contacts
  under the row's pmos (bottoms in line). An nmos gate with the pmos gate of the same net right
  above it is one poly line with its one contact on the nmos line. No private column per
  terminal: a gate's Metal2 stub rises from its contact; a diffusion net's columns are joined by
  a Metal2 strap across the device to one riser at the chain's end.
- Rows (bottom first): (0) the mux, n2's NAND3 with XPd and its replica Xn2r on the left, n1's
  with XP and Xn1r on the right, m's NAND2 between them, then Xs1 and a1's bank switches; (1)
  XW, SELB, the takeover, inv0 and the escape above the mux, m's inverter, fbo's inverter and the
  dummies on fbo, the buffer to OUT, Xs2 and FB's bank switches; (2) XQ, the hold latch, the
  VCTRL mirror. Each row: VSS rail with its substrate tap at the bottom, VDD rail with its well
  tap at the top, one NWell and one pSD band over the row's pmos; rails joined by two Metal2
  straps at the left edge; supply posts (Metal2 from the rail to the supply's track) beside the
  gates tied to a supply, so that no supply track runs the length of a row.
- Banks: each array (4 x 4 at 5.3 um) stands right of its switches, a1's at row 0 and FB's above
  it at row 1; every bit's plates reach column 0, where the bit's Metal4 drop from its track
  lands on the plate's rim at the point nearest the track; XCf's plate is tied to the VSS rail of
  the row under it; the node's TopMetal1 is a band over each array row, the bands joined over
  column 0, and the band nearest the node's track runs on past column 0 to the node's via stack.
- Ports: VCTRL and B3..B0 run on Metal4 to the cell's bottom edge and are labelled there; the
  other ports are labelled on Metal3 at the left end of their track in their lowest row (inside
  the cell), VDD and VSS on row 0's rails.

Cell 72.30 x 46.30 um = 3348 um2 (signoff's ibrim_ring.area_um2 3347.7; draft 4609).

**How the tables were drafted.** The track numbers and spine slots of `ROUTES` were first
proposed by a one-off helper outside the project (from a survey run of the script, which reports
where each net meets each row: `main(..., survey=dict)`): each net on its lowest free track, the
nets with the longest spans first, an nmos-side end kept below a pmos-side end of another net at
the same x, the spines of the ring and mux nets 1.5 um from any other spine. The helper is not
committed and the script does not run it: the table in the script is the route, checked by the
script's spacing check and by DRC and LVS; the last change to it (a1 off FB's neighbouring track
in row 1, commit 4ec6b9f) was made by hand. Tried and dropped on the way (each a whole
`make layout`, drc, lvs, pex and extraction; totals of all C elements):
- tracks at 0.7 and 1.0 um pitch: 367.5 and 401.6 fF against 359.4 at 0.5 (the gate stubs get
  longer, and side by side at 0.51 um they couple more than the tracks gain);
- tracks chosen to keep the ring nets' neighbours empty: 409.0 fF (a taller channel); a cost
  that traded stub length against neighbouring tracks: 338.6 fF (312.2 at a third of its weight)
  against 307.7 for the lowest free track; a cost that put each net nearer the side of its ends:
  310.9 against 296.3 fF;
- spines 1.0 and 2.5 um apart: 299.1 and 310.6 against 297.4 fF at 1.5; fingers of at most 3 um:
  298.4 against 297.4 fF at 4 um;
- the dummies on fbo in row 2: 307.1 against 304.0 fF; VSS on row 1's top track: 299.0 against
  296.3 fF;
- array pitch 5.0, 5.9 and 6.5 um: 300.4, 297.5 and 301.6 against 296.3 fF at 5.3 (at 5.0 a1
  and FB fall by 0.5 fF each but the plates of neighbouring bits couple more).

**DRC and LVS on the way** (signoff's drc, the kit's KLayout deck; lvs, Magic and Netgen):
- First packed draw: drc failed on five rules (the causes read from the GDS at one or two markers
  of each). pSD.b (13 markers, between the pmos PCells' own pSD boxes, under 0.31 um apart from
  chain to chain): one pSD band over each row's pmos. M1.d (2: the lone Metal1 column, 0.16 x
  0.4 um, of an inner node of a stack of short devices): a 0.26 x 0.36 um pad on such columns.
  M1.b (33; the one read: a strap's Metal1 pad on a 0.15 um pmos 0.17 um from a gate contact's
  pad): pads kept above the pmos bottoms. V2.a (18; the one read: two Via2 cuts of one net 0.03 um
  apart, a gate stub's and a riser's on one track): a second cut within 0.4 um of one already
  drawn is left out. TM1.b (12, along the TopMetal1 strip beside the array, which came 1.15 um
  from column 0's squares): the strip moved 1.64 um out (and later replaced by the bands' joints
  over column 0). lvs matched at once (182 devices and 14 ports).
- Second draw: pSD.b again (13: the band reached 0.18 um past the pmos actives, the PCells' pSD
  0.225 um on the short pmos): the band now 0.3 um past them. drc clean from there.
- With the nmos tops in line: M1.b (17: the strap pads of the short nmos reached up toward the
  gate contacts): pads kept under the device top. drc clean from there to the end.
- lvs matched in every run ("182 devices and 14 ports match"; 208 devices in the extracted
  netlist before the parallel fingers are merged).

**Checks at the end** (layout of 4ec6b9f): lock, drc, lvs and pex pass; spec OPEN
(ring_range_high, on signoff/pending).
- drc: no violation (density and antenna rules not run, as signoff notes).
- lvs: 182 devices and 14 ports match, against build/layout/ibrim_ring.sp.
- pex: ibrim_ring.wiring_fF = 296.25 fF in all (0.64 of the draft's 464.28): signal to signal
  99.7 fF (draft 231.2), signal to supply 120.6 (136.0), the bank plates k0..k3 with anything
  57.8 (62.2), VDD to VSS 18.2 (34.8).

**Extracted capacitance** (build/extracted/ibrim_ring.spice, summed by `python3 layout/net_caps.py
build/extracted/ibrim_ring.spice NET...`, which counts every C element on a net, coupling to other
signals whole; the junctions are in the devices' ad/as and not counted):

| net | draft total, fF | packed total, fF | packed / draft | to supplies, fF | to signals, fF | largest parts, fF |
|---|---|---|---|---|---|---|
| a1 | 43.81 | 28.49 | 0.65 | 8.72 | 19.77 | VSS 5.7, VDD 3.0, its k3 2.8, its k2 2.8 |
| FB | 46.19 | 26.82 | 0.58 | 9.08 | 17.74 | VSS 7.5, its k3 2.9, its k2 2.6, Xs2's sp 2.1 |
| m | 23.98 | 11.22 | 0.47 | 4.09 | 7.14 | VDD 2.2, VSS 1.9, n1 1.6, a1 1.0 |
| n1 | 24.73 | 10.83 | 0.44 | 2.87 | 7.96 | n2 2.8, m 1.6, VSS 1.5, VDD 1.4 |
| n2 | 23.57 | 10.16 | 0.43 | 3.94 | 6.23 | n1 2.8, VSS 2.2, VDD 1.8, wpd 0.9 |
| fbi | 19.17 | 10.63 | 0.55 | 2.77 | 7.86 | VSS 1.7, tkb 1.6, VDD 1.1, esc 1.1 |
| seld | 27.17 | 15.15 | 0.56 | 4.39 | 10.76 | VSS 2.3, REF 2.3, tkb 2.1, VDD 2.1 |
| REF | 26.91 | 11.07 | 0.41 | 3.49 | 7.59 | seld 2.3, VSS 2.2, tkb 1.5, VDD 1.3 |
| tkb | 24.58 | 16.58 | 0.67 | 3.06 | 13.52 | seld 2.1, SEL 2.1, VSS 1.9, fbi 1.6 |
| these nine | 260.11 | 140.95 | 0.54 | | | |
| all C elements | 464.28 | 296.25 | 0.64 | | | |

The rest (packed total, fF; the draft's after the slash): EN 13.08/19.76, vbp 11.29/17.68, hb
11.80/15.72, selb 10.31/10.89, fbo 9.09/12.44, SEL 8.38/11.05, wp 8.16/13.05, VCTRL 6.27/11.38,
OWN 2.94/5.72, REFM 2.56/6.41; the sp of Xs1 / Xs2 8.42 / 7.72, their sn 3.20 / 3.39; the bank
plates k0..k3 4.85, 7.31, 10.33, 12.21 (a1's) and 5.24, 7.68, 12.19, 13.09 (FB's); B3..B0 5.01,
4.69, 4.64, 4.08; the stacks' inner nodes 0.1 to 0.9. The mux's matching as drawn: n1 10.83
against n2 10.16 fF (7 %), OWN 2.94 against REFM 2.56 fF, fbi 10.63 against fbo 9.09 fF (fbo is
meant to carry half of fbi's load: 86 % here, 65 % in the draft).

Junctions (not in the table): ad + as as extracted, summed on the net, a1 and FB 3.46 -> 2.56 um2
each, m 4.25 -> 3.05, n1 and n2 3.91 -> 3.16, fbi 2.04 in both; all devices 200.7 -> 151.9 um2.

**Where the rest sits** (from the extraction deck's coefficients, ihp-sg13g2-extract.tech, and the
experiments above; estimates, not a breakdown that was run): side-by-side Metal2 or Metal3 at
minimum spacing couple about 0.15 fF per um, so the gate stubs that rise side by side from a
stack's fingers and the longest tracks carry most of the signal-to-signal part; the
node-to-plate parts of a1 and FB (2 to 3 fF for each of k1..k3) are in parallel with the unit
capacitors, not on the node's load to ground when a bit is off. One experiment split FB's array
from its wiring (its landing cut, a Magic run of the same extraction script on the copy): the
array's TopMetal1 and top plates carry 9.8 fF: 3.2 fF to VSS (XCf's plate under the band among
it), 5.8 fF to its bit plates, the rest to a1's array and the band bits. a1's and FB's tracks still cross their bank's switch
slots (about 12 um) to reach the arrays.

**ring_range_high on the extracted packed layout** (benches/ring_high.sp, band 0000 at VCTRL =
0.85 V; the same run):

| corner, temperature | packed, MHz | draft, MHz |
|---|---|---|
| ss, 125 C | 906.24 | 675.91 |
| ss, -40 C | 1020.63 | 760.37 |
| tt, 125 C | 1217.09 | 912.64 |
| tt, -40 C | 1403.95 | 1051.55 |
| ff, 125 C | 1568.06 | 1182.68 |
| ff, -40 C | 1861.08 | 1403.74 |

The row misses at one of its six points (ss, 125 C: 906.2 MHz against 1000; 0.88 of the
schematic's 1025.1 MHz); the band plan is redesigned afterwards, as planned. The gain over the
draft (x1.34 at ss, 125 C) is more than the wiring's fall alone gave in the sensitivity table
above (every extracted capacitor at 0.6: 859.6 MHz); the smaller junctions above are the likely
rest (not separated by a run). Only the fast end was run (the whole ring sweep, benches/ring.sp,
was not run on the packed layout).

**Not done:** the 0.4 of the draft asked for (0.64 in all, 0.54 on the nine nets; a1 and FB at
0.65 and 0.58); no resistance extraction; the whole ring bench, the capture and loop benches not
run on the packed layout; density and antenna rules not run; ports other than VCTRL and B3..B0
are labelled inside the cell, not on its edge.

## The band plan on the packed extraction: first development runs (20 Dec)

Scratch copies of the project (a clone in /tmp, cells/ibrim_ring.sp edited there, `make layout`
and `signoff run signoff/ibrim_ring.toml -j 3` on it; the whole sweep by `signoff sim
signoff/ibrim_ring.toml ring --corner C` with benches/ring.sp as that copy's deck). Nothing of it
is committed but this record: the cell here is unchanged.

| variant of the circuit (packed layout redrawn from it) | drc, lvs | f_high at ss, 125 C (MHz) | ss -40 C | tt 125 C | ff 125 C |
|---|---|---|---|---|---|
| as committed (296.3 fF extracted) | pass | 906.2 (wiring_scale.py on the same extraction: 907.2) | 1020.6 | 1217.1 | 1568.1 |
| the two fixed 2 x 2 um cap_cmim out | pass | 966.2 | 1086.7 | 1290.4 | 1653.5 |
| and the unit caps 3 x 3 um (3.5 x 3.5) | fail (the array's pitch is drawn for 3.5 um) | 985.0 | 1107.2 | 1315.6 | 1684.7 |
| fixed caps out, every device of both starved stages 1.3 x wider (mirror ratios kept) | pass | 1045.7 | 1172.9 | 1392.5 | 1779.1 |
| and the unit caps 4 x 4 um | lvs pass, drc fail (the array's pitch is drawn for 3.5 um) | 1041.8 | 1168.8 | 1388.0 | 1772.7 |
| the stages 1.4 x wider (Mps 32 um), 4 x 4 um units | the script stops: two routes too close (its tables are drawn for the present widths) | - | - | - | - |

The last variant's whole sweep on its extraction: f_low 582.0 MHz at ff, -40 C (limit 600: 3 %
margin) and 521.6 at ff, 125 C; f_high 1045.7 (4.6 % margin); least overlap 60.2 % at ss, -40 C
(68.3 and 67.6 % at ff). So wider stages alone pinch the range at both ends: the overlap (60 to
68 %) leaves room for larger steps, that is larger unit capacitors for the slow end, at some cost
at the fast end (each unit's bottom plate). With 4 x 4 um units (the stages at 1.3 x, no fixed
caps) the whole sweep on its extraction reads f_low 499.2 MHz at ff, -40 C (453.1 at 125 C; 17 %
margin), f_high 1041.8 MHz at ss, 125 C (4.2 %), least overlap 52.3 % (ss, -40 C; 55.3 % at ss,
125 C, 61.2 and 61.5 % at ff): the larger units cost 0.4 % at the fast end and give the slow end
its margin back. That is the band plan to draw next, with the array's pitch for 4 um units and
more margin at the fast end (wider stages need the route table redrawn). Not yet tried: the
stages at 1.4 to 1.5 x, the switches' junctions. The loop, the model and the capture runs were
not run on any of these variants.
