* ibrim_sampler: early/late decision element at realignment. EARLY is high when the ring's
* replaced edge (DIV rising) came before the reference edge (REF rising), and is held until the
* next decision.
*
* Topology (symmetric: every device on the REF side has its twin on the DIV side)
*   Two identical input stages (ibrim_sampler_in), one on REF, one on DIV: an inverter, then a
*     set-dominant request latch of two NAND2s (REQ = NAND(NOT IN, REQB), REQB = NAND(CLRB, REQ)):
*     REQ rises two gates after the input's rising edge and stays high after the input falls (DIV
*     is a pulse of 160 to 321 ps in the pfd bench, REF a 50 % clock) until the common clear CLRB.
*     Each stage also makes a falling-edge pulse of its input (NAND of NOT IN and NOT IN delayed by
*     three inverters), but only of an input that stays high longer than those three inverters:
*     REF always does; DIV's pulse does in the pfd bench and not in the pins probe (below).
*   Clear: REF's falling-edge pulse (~5 ns after the decision at 100 MHz, when both inputs are low)
*     is buffered by two inverters into CLRB; DIV's stage drives an equal buffer into a dummy load
*     (a copy of CLRB's gate load, as MOS capacitors; below), so that both inputs carry the same
*     gates. Whether the dummy switches turns on DIV's width. In the pins probe below (150 ps DIV
*     pulses) it never does: DIV falls before the third delay inverter has risen, and the dummy's
*     output stays at VDD in every decision at tt, ss and ff (at tt the second delay inverter's
*     output dips to 0.53 V and the third stays within 0.05 V of VSS). In the pfd bench, where DIV
*     comes from the select counter (224 / 321 / 160 ps wide at half the supply at tt / ss / ff, no
*     mismatch), it switches at realignments: DIV's fall fires its pulse NAND, and the dummy's
*     output falls to 0.17 V / VSS / 0.60 V, crossing half the supply 0.57 / 0.79 / 0.43 ns after
*     DIV's rise (at every realignment at tt and ss, in 2 of the 6 at ff). In those runs that is
*     after EARLY has changed (0.35 to 0.47 / 0.56 to 0.62 / 0.26 to 0.30 ns after REFD's rise), but
*     about when a decision 0.5 ps from its threshold resolves in the pins probe (0.54 / 0.78 / 0.38
*     ns, below). The dummy drives nothing, and none of its nodes is the arbiter's. (Copies of the
*     pfd bench's deck without mismatch at each corner, with the dummy's nodes written out; not a
*     committed bench.) The REF side's stage holds until REF falls (5 ns after its edge in
*     ibrim_core, where REF's clear fires). The coupling of the DIV side's switching nodes through
*     the cell's own capacitances is simulated; the part that would travel on the supply and ground
*     (their switching current through the rails' resistance, into the arbiter's sources) is hidden
*     by the ideal supplies of every bench of this cell (the pins probe, benches/pfd.sp,
*     benches/loop.sp). Not measured.
*   Arbiter (mutual-exclusion element): two cross-coupled NAND3s, a = NAND(REQR, b, CLRB),
*     b = NAND(REQD, a, CLRB). The first request pulls its side low and holds the other high; the
*     requests stay up until the clear, so the loser never wins later. CLRB low forces a = b = 1
*     (and clears both requests), so re-arming makes no grant glitch.
*   Metastability filter: GR = a pmos from b to GR gated by a, with an nmos pull-down gated by a
*     (and the twin GD from a, gated by b): a grant rises only once its side lies a pmos threshold
*     below the other, so a balanced (metastable) arbiter gives no grant.
*   Output latch: NAND2 SR latch set by GD (DIV first) and reset by GR (REF first) through one
*     inverter each; with both grants low (between decisions, and while the arbiter resolves) it
*     holds, so EARLY stays stable through the reference cycle in which the logic reads it.
*     EARLY = NOT(latch's complement) through one inverter.
* Sizes (L = 0.13 um except the pulse delay inverters)
*   The race that decides which request wins first runs through the input inverter, the request
*   NAND and the arbiter's NAND3s; each of these is a self-loaded chain (each drives the next), so
*   its decision offset under mismatch is about (stage delay) x (relative current mismatch): the
*   width alone is scaled (x3 to x4 at L = 0.13 um, Pelgrom sigma(Vt) ~ 1/sqrt(W L) halves at x4)
*   so that the stage delays stay as they were while the Vt / mobility mismatch falls by about
*   half. A longer L would also cut the kit's length mismatch (2 nm, not area-scaled) but, at the
*   same W/L, would make each stage four times slower and the time offset no smaller.
*   (docs/notes/sampler-offset.md: in the pfd bench with the mismatch of the sampler alone, the
*   inverters, the NAND2s and the NAND3s each moved the decision by several ps at ss.)
*   Input inverters n3.0/p6.0 (were n1.0/p2.0): ~14 fF on REF and on DIV (the same on both, about
*   9 fF more than before). Its cost on the pins, pfd bench, tt, no mismatch (build/h/pfd_C0_tt):
*   REFD 10-50 % in 54 ps (was 39), 10-90 % in 175 ps (was 116); the DIV pulse peaks at 1.05 V
*   (was 1.18 V), so it no longer reaches the rail; REFD and DIV slow equally (both from the
*   counter's equal NORs).
*   Request NAND (the set side) n4.0/p4.0 (was n1.0/p1.0); the hold NAND n1.5/p1.5 (was
*   n0.5/p0.5): it must flip reqb against the request NAND's larger B gate within the clear pulse.
*   Arbiter NAND3s n8.0/p4.0 (were n2.0/p1.0).
*   Filter pmos 1.0u, nmos 0.5u; grant inverters n0.5/p1.0; latch NAND2s n0.6/p0.6; EARLY
*     inverter n0.8/p1.6 (EARLY drives ~10 fF: a logic input and its wire).
*   Clear pulse: three delay inverters n0.3/p0.6 at L = 0.26 um (were L = 0.13 um) with 3 fF of
*     wire estimate each, and the pulse NAND n1.0/p1.0 (was n0.5/p0.5): with the first cut of the
*     larger race devices and the old pulse the clear did not reset the requests (CLRB dipped but
*     the arbiter stayed latched on DIV, EARLY stuck at 1 in every sample: the attempt in
*     docs/notes/sampler-offset.md). Clear buffer n1.0/p2.0 then n3.0/p6.0 (were n0.5/p1.0 and
*     n1.0/p2.0): CLRB drives the NAND3s' and hold NANDs' clear inputs, 30 um of gate (n 19 um,
*     p 11 um) and its 2 fF wire estimate. The DIV side's equal buffer drives the same load on
*     clrdum: those four gates' devices, m = 2 each (XDN3, XDP3, XDN2, XDP2), with drain, source
*     and body on their own rail (nmos on VSS, pmos on VDD), and an equal wire estimate, so that
*     the twin buffers see the same gate capacitance at every process corner and temperature. The
*     dummy drives nothing (above). Its devices are the cell's last, so that the other devices'
*     mismatch draws of a seed (ngspice draws the kit's mismatch parameters in netlist order) do
*     not depend on them.
* Decision offset (DIV - REF at the pins where EARLY flips; EARLY = 1 below it):
*   At its pins, equal edges (a development probe, schematic, ideal supply: REF clock and 150 ps DIV
*   pulses through 100 ohm into 4 fF each, 40 ps ramps, offsets of 0.5 to 20 ps either way, at most
*   0.5 ps time steps; `python3 benches/dev/sampler_pins.py --corner C [--seed N] --out
*   build/h/hdr/pins_C`, C = tt, ss, ff): no mismatch, between -0.5 and 0 ps at tt, ss and ff.
*   Mismatch samples at tt (--seed 1, 2, 3): between +2 and +3 ps, -2 and -1 ps (-1.96 and -0.96 at
*   the pins), +0.5 and +1 ps. At tt 1 ps and 0.25 ps steps read the same bracket and EARLY's times
*   within 0.2 ps; at 2 ps steps ngspice stops ("Timestep too small", 19 ns, the decision at -3 ps):
*   the arbiter's race needs sub-ps steps with ideal, fast edges.
*   Resolution (the same runs, no mismatch; EARLY's half-supply crossing from REF's at its pin,
*   tt / ss / ff): 0.35 / 0.50 / 0.25 ns at DIV - REF = +20 ps; at the last offsets on either
*   side of the threshold, 0.54 / 0.78 / 0.38 ns at -0.5 ps (EARLY = 1) and 0.49 / 0.72 / 0.35
*   ns at +0.5 ps (EARLY = 0); near the threshold each halving of the offset adds about 30 / 44 /
*   21 ps (a regeneration time constant of about 43 / 63 / 30 ps, from those steps). The logic
*   reads EARLY a reference cycle later. No bench measures the resolution closer to the
*   threshold than 0.5 ps, the chance that EARLY is still unresolved when it is read, or the
*   clear's margin: CLRB stays below half the supply for 312 / 465 / 217 ps at each clear in
*   those runs, but no run shortens the clear to find where the requests stop resetting (the
*   failure of the first sizing attempt, docs/notes/sampler-offset.md).
*   These sizes, in the pfd bench (benches/pfd.sp, the ring's extraction, the other blocks as
*   schematics, with the PFD's set/reset latches and the pump's offset-binary trim and ratio
*   loop; `signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff -j 5 --out build/h/pfd_C`, ten
*   mismatch samples a corner, all calibrate): the decision at the pins (sampler_delta_ps) lay
*   at -3.7 to +5.0 ps, sd 2.9 (tt), -6.6 to +4.9, sd 3.7 (ss), -3.5 to +3.3, sd 2.4 (ff); with
*   the earlier sizes (n1/p2 inverters, n1/p1 request NANDs, n2/p1 NAND3s) and the same PFD and
*   pump, sd 4.1 / 3.9 / 3.0: the spread fell by 28 / 5 / 20 %, not by half (the kit's length
*   mismatch does not scale with width; the slower input edges). The static phase error read
*   0.25 to 17.78 ps (tt), 2.63 to 16.75 (ss), 0.90 to 15.79 (ff; was up to 22.93), with the
*   pump's ratio loop then reading OUT (the clean-clone CI run of 9d7e768, the loop reading vrep:
*   3.05 to 18.16, 3.58 to 15.74, 2.34 to 18.85 ps, every sample calibrating). Its largest
*   term is not this cell's: the offset between these pins and OUT (fit_offset_ps, +13 ps in
*   sample 2 at every corner, before and after the edit; docs/notes/sampler-offset.md).
*   No mismatch (`--samples 0`, build/h/pfd_C0_tt and build/h/pfd_C0): the decision at the pins
*   -1.06 / +2.05 / -0.32 ps, static phase error 4.53 / 4.71 / 2.38 ps, trim code -2 / -2 / -1
*   at tt / ss / ff (the earlier sizes: -1.34 / -1.82 / +1.52 ps, -2 / -1 / -3).
*   EARLY flips 0.36 to 0.50 ns after REFD's mid-crossing (tt) and 0.59 to 0.63 ns (ss) in those
*   no-mismatch runs (the earlier sizes, build/dev/pfd0_both: 0.48 to 0.62 and 0.64 to 0.92 ns;
*   the post reads EARLY 1.6 ns after the edge), from the 20 ps samples of pfd.txt.
*   The figures below are of the earlier sizes.
*   In ibrim_core (the pfd bench, benches/pfd.sp, `signoff sim signoff/ibrim.toml pfd --corner C
*   -j 2 --samples 10`, schematic, with the PFD's enable flop on REFD and its load twin XFED on
*   DIV, which the enable latch replaced on 20 Dec; the README's static phase error row gives
*   the CI run's figures with the latch): the decision lay at
*   DIV - REFD = -4.6 to +9.6 ps (tt, ten samples), -6.5 to +13.2 ps (ss, ten), -3.8 to +8.4 ps
*   (ff, the seven samples that calibrate), middles of brackets 3.0 to 6.4 ps wide: what is left
*   is mismatch (the largest, +8.4 to +13.2 ps, in sample 5 at every corner). Before XFED it lay
*   at +3.0 and +13.7 ps (tt), +4.4 and +20.1 (ss), +1.5 and +8.0 (ff) in the same bench (-j 1,
*   --samples 2, 19 Dec 11:00): REFD then carried the PFD's enable flop as well, and its
*   slower edge reached this cell's first gate later than DIV's from equal mid-crossings (a
*   scratch probe of the pfd bench: docs/notes/static-phase-error-attempt-2.md).
* Simulated: the pin runs above (tt, ss, ff without mismatch; tt seeds 1 to 3; the runs with more
*   load on REF were of the earlier sizes: docs/notes/sampler-and-pfd-bench.md); the pfd bench with
*   these sizes (above; the clean-clone CI run of ef3be2c, the same netlists, read the row's 30
*   samples at 0.253 to 17.775 ps, the largest in tt sample 2, none failing calibration) and, with
*   the earlier sizes, at tt, ss, ff, ten mismatch samples each with XFED (until 20 Dec; static
*   phase error tt 0.55 to 19.27 ps, ss 1.28 to 20.97, ff 4.24 to 17.14 in 7 samples, 3 failing
*   calibration: the trim range, docs/notes/static-phase-error-attempt-2.md), and before XFED in the
*   CI run of commit cec6de9 (27.2 to 50.6 ps). The closed loop (benches/loop.sp) holds this cell,
*   but no bench reads EARLY there.
*
* .PININFO VDD:B VSS:B REF:I DIV:I EARLY:O
*   In ibrim_core REF is the select counter's REFD, the reference edge as it meets the ring's own
*   at the mux (see ibrim_pfd).
.subckt ibrim_sampler_inv VDD VSS A Y wn=0.5u wp=1u lch=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={lch} ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={lch} ng=1
.ends ibrim_sampler_inv

.subckt ibrim_sampler_nand2 VDD VSS A B Y wn=1u wp=1u lch=0.13u
XMNA Y A n VSS sg13_lv_nmos w={wn} l={lch} ng=1
XMNB n B VSS VSS sg13_lv_nmos w={wn} l={lch} ng=1
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l={lch} ng=1
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l={lch} ng=1
.ends ibrim_sampler_nand2

.subckt ibrim_sampler_nand3 VDD VSS A B C Y wn=2u wp=1u lch=0.13u
XMNA Y A n1 VSS sg13_lv_nmos w={wn} l={lch} ng=1
XMNB n1 B n2 VSS sg13_lv_nmos w={wn} l={lch} ng=1
XMNC n2 C VSS VSS sg13_lv_nmos w={wn} l={lch} ng=1
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l={lch} ng=1
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l={lch} ng=1
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l={lch} ng=1
.ends ibrim_sampler_nand3

* input stage (one per input, identical): inverter, set-dominant request latch, falling-edge pulse
.subckt ibrim_sampler_in VDD VSS IN CLRB REQ CLRP
XI VDD VSS IN x1 ibrim_sampler_inv wn=3u wp=6u
XQ VDD VSS x1 reqb REQ ibrim_sampler_nand2 wn=4u wp=4u
XQB VDD VSS CLRB REQ reqb ibrim_sampler_nand2 wn=1.5u wp=1.5u
XD1 VDD VSS x1 x1a ibrim_sampler_inv wn=0.3u wp=0.6u lch=0.26u
XD2 VDD VSS x1a x1b ibrim_sampler_inv wn=0.3u wp=0.6u lch=0.26u
XD3 VDD VSS x1b x1d ibrim_sampler_inv wn=0.3u wp=0.6u lch=0.26u
XP VDD VSS x1 x1d CLRP ibrim_sampler_nand2 wn=1u wp=1u
Cw_x1 x1 VSS 1f
Cw_reqb reqb VSS 1f
Cw_x1a x1a VSS 3f
Cw_x1b x1b VSS 3f
Cw_x1d x1d VSS 3f
Cw_clrp CLRP VSS 1f
.ends ibrim_sampler_in

.subckt ibrim_sampler VDD VSS REF DIV EARLY
XSR VDD VSS REF CLRB reqr clrpr ibrim_sampler_in
XSD VDD VSS DIV CLRB reqd clrpd ibrim_sampler_in
* clear: REF's falling-edge pulse, buffered; DIV's pulse drives an equal dummy buffer
XCR1 VDD VSS clrpr clrr1 ibrim_sampler_inv wn=1u wp=2u
XCR2 VDD VSS clrr1 CLRB ibrim_sampler_inv wn=3u wp=6u
XCD1 VDD VSS clrpd clrd1 ibrim_sampler_inv wn=1u wp=2u
XCD2 VDD VSS clrd1 clrdum ibrim_sampler_inv wn=3u wp=6u
* arbiter (mutual exclusion element): cross-coupled NAND3s, cleared by CLRB
XMA VDD VSS reqr b CLRB a ibrim_sampler_nand3 wn=8u wp=4u
XMB VDD VSS reqd a CLRB b ibrim_sampler_nand3 wn=8u wp=4u
* metastability filter: gr high only when a lies a pmos threshold below b
XFRP gr a b VDD sg13_lv_pmos w=1u l=0.13u ng=1
XFRN gr a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XFDP gd b a VDD sg13_lv_pmos w=1u l=0.13u ng=1
XFDN gd b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* output latch: set by gd (DIV first), reset by gr (REF first), holds between decisions
XOR VDD VSS gr rb ibrim_sampler_inv wn=0.5u wp=1u
XOD VDD VSS gd sb ibrim_sampler_inv wn=0.5u wp=1u
XL1 VDD VSS sb earb ear ibrim_sampler_nand2 wn=0.6u wp=0.6u
XL2 VDD VSS rb ear earb ibrim_sampler_nand2 wn=0.6u wp=0.6u
XO VDD VSS earb EARLY ibrim_sampler_inv wn=0.8u wp=1.6u
* the DIV side's dummy clear load: CLRB's clear-input gates device for device (the NAND3s' C
* inputs n8/p4 and the hold NANDs' A inputs n1.5/p1.5, two of each), each channel on its own rail;
* last in the cell (the header says why)
XDN3 VSS clrdum VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=2
XDP3 VDD clrdum VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=2
XDN2 VSS clrdum VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2
XDP2 VDD clrdum VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=2
Cw_a a VSS 1f
Cw_b b VSS 1f
Cw_reqr reqr VSS 1f
Cw_reqd reqd VSS 1f
Cw_clrb CLRB VSS 2f
Cw_clrdum clrdum VSS 2f
Cw_gr gr VSS 1f
Cw_gd gd VSS 1f
Cw_ear ear VSS 1f
Cw_earb earb VSS 1f
Cw_early EARLY VSS 2f
.ends ibrim_sampler
