# The PFD's enable: a latch on REF's edge pulse in place of two six-NAND flops

**What cost too much.** Every whole-loop transient (the loop bench and the agreement bench at
each corner) and every pfd bench sample evaluates each of its MOS devices at every Newton
iteration of every timepoint, whatever the device is doing: on a 15 ns cut of the tt loop deck
(`rusage all`, one thread) the device load took 24.7 of the 27.1 s of the transient, at 3.2
iterations a timepoint and 1640 timepoints, about 6.3 us a device and iteration. The loop held
752 MOS devices, and ibrim_pfd 182 of them: four six-NAND flip-flops of 32 devices each. Two of
them only retimed EN: XFE (D = EN, clocked by REF, cleared by EN) and its twin XFED (the same
flop clocked by DIV, outputs unused), there so that REF and DIV carried the same clock load.

**Cause.** A flop was used where a latch does: ENA must rise with the first REF edge after EN
and fall while EN is low, and the PFD already makes a short pulse of each REF edge (refp).

**Fix.** ENA is a NAND set/reset latch set through ENSET = NAND(refp, EN) and cleared while EN
is low (ENAB = NAND(ENA, EN)); a twin of ENSET's NAND on divp gives the two pulses the same load;
REF and DIV now drive only their pulse circuits. 134 devices in place of 182 (the loop 704 in
place of 752, the pfd bench 634 in place of 682). At the start ENA rises two gates after refp,
while refp is still high; the UP flop, edge-triggered, stays clear when its clear lets go with its
clock high, so the launching REF edge still only arms the PFD.

**What it moved** (schematic, 20 Dec; `signoff sim signoff/ibrim.toml pfd_pulse --corner
tt,ss,ff` and `signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff --samples 0`, before -> after):

| figure | tt | ss | ff |
|---|---|---|---|
| both-on time (ps) | 508.6 -> 508.6 | 719.1 -> 719.5 | 369.2 -> 369.1 |
| UP - DN width at zero offset (ps) | -1.9 -> -2.3 | +74.3 -> +77.5 | -0.5 -> -0.5 |
| zero net charge at DIV - REF (ps, pfd_pulse) | -5.1 -> -4.2 | -73.0 -> -75.0 | -8.3 -> -10.2 |
| pump's zero at T = 0 (ps, pfd bench, no mismatch) | +32.1 -> +19.5 | -19.6 -> -24.5 | +46.7 -> +34.4 |
| trim code of the search without mismatch | -6 -> -5 | +3 -> +4 | -16 -> -11 |
| static phase error without mismatch (ps) | 7.89 -> 8.20 | 1.15 -> 3.56 | 4.87 -> 4.83 |

(The "before" pfd bench figures are those of docs/notes/pfd-operating-point.md, at the same
operating points; a run of the committed netlist at tt on 20 Dec read them again: +32.12 ps, -6,
7.89 ps.)

The PFD's own timing moved by 2 ps at most; the pump's zero as the realignment sees it moved by
12 ps at tt and ff, because REFD and DIV, the counter's two NORs, no longer drive the enable
flops' clock inputs: their edges come earlier against the ring's OUT, where the pfd bench reads
the displacement. At ff the trim's search without mismatch no longer ends at the range's end
(-16): -11 leaves five codes (16 ps) of trim for mismatch there. The loop bench takes the new
codes (tt -5, ss +4, ff -11).

## The start from EN as the logic raises it, and the clear's high time (21 Dec)

**What was not simulated.** The pfd_pulse bench raised EN 1 to 1.5 ns before REF. The logic's
ring_en is a flop clocked by clk_ref, so on the chip EN rises a clock-to-Q after the reference:
sg13g2_dfrbp_1, CLK rise to Q rise at a clock slew of 0.0966 ns into 0.0234 pF, 287 / 429 / 195
ps at tt / ss / ff in the kit's Liberty (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C; the
clock tree's insertion delay not included). An EN rising inside REF's edge pulse (a truncated
enable) had never been run, and no bench read the clear's high time.

**The bench now** (benches/pfd_pulse.sp, its header gives every definition). REFM and OWN come
through NAND2 gates on EN, as the ring's replicas NAND3(REF, VDD, EN) and NAND3(fbo, VDD, EN) do
in ibrim_core, where EN is the same net as the PFD's. The main run raises EN the flop's
clock-to-Q after the reference at the gates' input, and reads every earlier figure as before.
Then a sweep of EN's rise from -1.0 to +0.5 ns about REF at the PFD's pins, with the gates held
open (REF independent of EN, the PFD alone), prints each point's arming margin (the least of the
enable latch's set margin, the clear's release margin on the arming edge and, where REF edge 0
did not arm the PFD, EN's rise less the end of that edge's pulse) and the clear's high time, and
halves the interval where the arming edge changes from REF edge 0 to edge 1 to find that EN -
REF (enable_race_ps). `--at swgate=1` runs the sweep with the gates on EN.

**What it read** (schematic PFD, pump, bias, sampler and counter NOR of commit 1483603 with this
bench, in an export of that commit so that no uncommitted cell entered the run; `signoff sim
signoff/ibrim.toml pfd_pulse --corner tt,ss,ff -j 2 --out build/h/pfd/pulse`, the gated sweep
with `--at swgate=1 --out build/h/pfd/pulse_gated`, mismatch with `--samples 10 --out
build/h/pfd/pulse_mc`):

| figure | tt | ss | ff |
|---|---|---|---|
| EN after the reference at the replica gates (ps; the flop's clock-to-Q) | 286.8 | 428.8 | 194.9 |
| en_lead_ps: REF at the PFD's pin after EN (ps) | 127.6 | 176.6 | 91.4 |
| cycle 0: the enable latch's set margin (ps) | 173.9 | 257.9 | 118.8 |
| arm_margin_ps: the clear's release margin on the enabling edge (ps) | 158.6 | 213.6 | 116.5 |
| sweep, gates open, arming margin at dt = -1.0 / -0.5 / -0.25 / 0 ns (ps) | 158.6 (all four within 0.2) | 214.4 (within 0.2) | 116.5 (within 0.2) |
| at dt = +0.1 ns (ps) | 159.9 | 215.5 | 111.5 |
| at dt = +0.25 ns (ps) | 53.3 | 193.5 | -31.3 (EN inside the pulse, edge 0 lost it) |
| at dt = +0.5 ns (ps) | 96.6 (armed on edge 1) | -63.2 (EN inside the pulse, edge 0 lost it) | 115.3 (edge 1) |
| enable_race_ps: EN - REF where the arming edge changes (ps) | +294.7 | +423.3 | +208.8 |
| arming_margin_ps, the sweep with its halvings (ps) | -95.4 | -131.8 | -69.6 |
| arming_pulses: arming cycles with an UP or DN pulse | 0 | 0 | 0 |
| sweep, gates on EN (`--at swgate=1`): arming_margin_ps (ps), arming edge | 158.5, edge 0 throughout | 213.6, edge 0 | 116.5, edge 0 |
| clear_high_ps: the clear's high time (ps) | 361.5 | 508.3 | 258.4 |
| dn_margin_ps: DN's latch margin (ps) | 122.3 | 185.9 | 81.9 |
| clear_margin_ps (ps) | -239.2 | -322.4 | -176.5 |

Under mismatch (10 samples a corner) enable_race_ps spreads over 271.2..310.4 / 380.9..447.1 /
190.0..218.2 ps (sd 11.2 / 18.3 / 8.2), arming_margin_ps is at most -91.1 / -129.4 / -66.2 ps,
the cycle 0 set margin at least 142.3 / 211.4 / 97.2 ps, arm_margin_ps at least 136.3 / 181.9 /
101.1 ps and clear_margin_ps at most -232.9 / -311.9 / -171.4 ps.

**Aim 1, arming margin above zero over the whole span: missed for the PFD alone, met in
ibrim_core's structure.** With REF independent of EN the enable latch is a synchronizer: it
samples EN with REF's pulse through ENSET, so at some EN - REF inside the pulse its outcome
flips from "armed on this edge" to "armed on the next", and near that point the latch holds only
after its set has ended (set margins of -1.5 and -14.0 ps at tt in the halvings) or loses a pulse
that EN overlapped (-95.4 / -131.8 / -69.6 ps). No arming cycle held an UP or DN pulse: a late EN
only delays the clear's release, so what the race decides is which REF edge arms the PFD, and it
decides it inside a pulse. The race lies within 14 ps of the flop's clock-to-Q at every corner
(and on both sides of it under mismatch), so the flop's own timing would put EN on it. In
ibrim_core that cannot happen: REFD is NOR(REFM) with REFM = NAND3(REF, VDD, EN), so REFD (and
DIV with it) rises a NAND and a NOR after EN, and the latch is set from its pulse's leading edge
at every point of the gated sweep. The cell needs nothing changed for that; what it relies on is
that the PFD's EN does not lag the ring's replica gate's EN by more than en_lead_ps plus the race
(about 420 / 600 / 300 ps), which one ring_en net with no buffer between them gives. A latch
that samples EN with REF's own pulse has a race somewhere; moving it out of the span would need
another arming scheme, not a small change, so none was made. The loop bench (benches/loop.sp,
at commit 1483603) still raises EN 1 ns before its first REF edge.

**Aim 2, clear_margin_ps at least 20 ps at ff: missed by 196.5 ps.** The clear's high time is
the reset loop through five gates. A development probe (the nominal run's decks cut to one 34
ns transient with the reset path's nodes saved, build/h/pfd/clearchain/<corner>.sp, run by hand
with `ngspice -b` under signoff's start-up file) splits cycle 3's clear at tt / ss / ff: CLR's
rise to Q's fall 72.5 / 106.0 / 51.7 ps, to rb0's rise 52.6 / 75.4 / 37.1 ps, to CLR0's fall
47.3 / 66.2 / 34.9 ps, to clr1's rise (XR1's pmos 0.3u into XR2's gate) 105.2 / 142.2 / 75.5 ps,
to CLR's fall 83.9 / 118.5 / 59.2 ps (361.4 / 508.3 / 258.4 ps in all). DN's latch margin is
DN's pulse, cut by DIV's own fall (DIV 146.0 ps at ff), less the latch's flip (74.1 ps at ff):
81.9 ps. Even the first three gates of the loop (124 ps at ff) outlast it, so no resizing of XR1
and XR2 reaches the aim; it would need a set pulse on DN that outlasts DIV and a much shorter
clear (and XR1's pmos was made small so that the clear lets go late enough for the arming
margin; attempt 3 of docs/notes/pfd-flop.md). Not done: the cell is unchanged. In lock each
input has one edge a reference cycle, so an edge comes during a clear only when the two inputs
are nearly a whole reference cycle apart (a slip while the loop acquires); such an edge is lost.

Since 22 Dec both aims are met with another set pulse and enable (the note "The PFD's set pulse
and enable: an edge held through the clear, no race at REF's edge").
