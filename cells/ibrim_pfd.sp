* ibrim_pfd: tri-state phase-frequency detector with a delay in its reset
*
* Topology
*   Two set/reset latches, cleared together: REF's rising edge sets UP, DIV's rising edge sets DN.
*   Each input first becomes a short active-low pulse of its rising edge (ibrim_pfd_edge: YB =
*   NAND(A, A delayed and inverted by three inverters), the same circuit on both inputs), and the
*   pulse sets its latch directly: Q = NOT((YB AND QB) OR CLR), an AOI21 whose clear wins, with
*   QB = NOT Q from the buffer XB (ibrim_pfd_half). The set is level-sensitive, so the latch only
*   has to flip inside the pulse: its timing is the pulse's leading edge (REF -> YB -> Q), and
*   the pulse's width only has to exceed the flip time (see Sizes). Q is loaded only by XB, the
*   reset NAND and the latch's own drains, QB by the latch's two hold gates and XO, whose output
*   QO (= Q) feeds the output stage.
*   When both are set, NAND(QU, QD) falls and CLR0 = NAND(that, ENA) rises; through the reset
*   delay (a long inverter XR1 and the driver XR2) CLR clears both latches: UP and DN are both on
*   for the delay every cycle, which removes the dead zone (the pump's switches have time to turn
*   fully on before the difference of the two pulses is integrated). The edge pulses have ended
*   before the clear comes (a pulse is about half the both-on time), so the two latches are
*   cleared in the same state.
*   Enable: ENA = EN retimed by REF, a NAND set/reset latch (ENA = NAND(ENSET, ENAB), ENAB =
*   NAND(ENA, EN)) set through ENSET = NAND(refp, EN) by REF's edge pulse (refp = NOT YB) while EN
*   is high and cleared while EN is low. ENA enters the reset ahead of its delay (CLR0 = both OR
*   NOT ENA), so the clear lets go one reset delay after ENA rises: the REF edge that starts the
*   ring (the ring's mux passes it while the select counter holds SEL high) only arms the PFD
*   and sets no UP pulse, because its edge pulse (and DIV's, if one comes with it) has ended
*   before the clear lets go (arm_margin_ps of the pfd_pulse bench: 164 / 223 / 120 ps at tt /
*   ss / ff). With the pump on a pure capacitor, an unanswered UP pulse would last a whole
*   reference cycle. A twin of ENSET's NAND on divp (output unused) gives the two pulses the same
*   load.
*   Outputs (the output stage of the earlier flop, unchanged, on QO): UP = QO through two
*   inverters, UPB = QO through a transmission gate (always on) and one inverter, so the
*   complementary pair crosses with a small skew (the pump steers its current with UP/UPB and
*   DN/DNB); the same on the DN side. (Fed from QB with its outputs swapped, UP through the pass
*   gate, the stage moved the pump's zero by +38 ps at ss: docs/notes/pfd-flop.md.)
*   88 MOS devices (every loop, agreement and pfd bench run pays each at every timepoint).
*   Until 21 Dec each detector was the six-NAND edge-triggered flip-flop (74-series D flop, D
*   tied high) clocked by the edge pulse, 134 devices: its Q, loaded by the outputs and the
*   reset, rose in 253 / 334 / 198 ps (10-90 %) while the pulse lasted 186 / 269 / 129 ps, so
*   the output latch flipped after its clock had ended (by 103 / 130 / 86 ps at tt / ss / ff on
*   the pfd_pulse bench as it now drives DIV), so the PFD's zero moved with the pulse's width,
*   which mismatch set through the minimum-length delay inverters (docs/notes/pfd-flop.md).
*   Until 20 Dec the enable was a third six-NAND flop (docs/notes/pfd-enable-latch.md).
* Sizes (L = 0.13 um unless given)
*   Edge pulse: XD1 n0.3/p0.6, XD2 n0.4/p0.8 at L = 0.3 um, XD3 n0.3/p0.6, the NAND n1.0/p0.8
*     (the input on the nmos next to the output), refp's inverter n0.3/p0.6. REF and DIV each
*     drive only XD1 and one NAND input (the same load as before 21 Dec: equal loads on the two
*     inputs, which in ibrim_core come from equal NORs of the select counter; the sampler takes
*     them too). XD2 sets the width: 256 / 366 / 181 ps at tt / ss / ff (pulse_ps); at 0.3 um
*     its threshold mismatch (3.9 mV um / sqrt(WL)) is 11 mV in place of the 20 mV of the
*     minimum n0.3/0.13 device; in 10 mismatch samples the width spreads by sd 11 / 17 / 8 ps
*     (see Simulated), which moves nothing but the margin. The width's reason: the latch flips
*     (YB's fall to QB's fall, at mid-rail) in 101 / 142 / 72 ps at tt / ss / ff, and DN's
*     pulse is cut by DIV's own fall (DIV is 233 / 336 / 159 ps wide from the counter), so the
*     least margin is DN's, set by DIV's width: flop_margin_ps 125 / 185 / 83 ps (ss: 185 ps
*     over a 142 ps flip; ff, the narrowest pulse: 83 ps over a 72 ps flip, and 79.6 ps
*     at least in 10 mismatch samples; UP's margin, from the pulse's own width, is 155 / 224 /
*     109 ps). A wider pulse would not widen DN's, and it must end before the arming clear lets
*     go (arm_margin_ps above); a pulse is about half the both-on time, so it has ended when a
*     late edge's own clear comes.
*   Latch (AOI21): the set pull-up YB-pmos 3u in series with CLR-pmos 3u (Q rises in 86 / 117 /
*     63 ps, 10-90 %, into XB, the reset NAND and 2 fF); the hold devices (QB-pmos 0.5u, the
*     series YB/QB nmos 0.5u) only hold; CLR-nmos 1.0u clears. XB n1.5/p1.5 drives QB (the two
*     hold gates and XO); XO n0.6/p1.2 drives the output stage (~4 fF).
*   Enable latch and ENSET (and its twin): NAND2s n1.0/p0.8.
*   Reset path: NAND(QU, QD) n0.5/p0.4 (small, on Q), the enable NAND n1.0/p0.8, XR1 n0.3/p0.3
*     with its nmos at L = 0.9 um (the delay; its fall sets the both-on time, and at 0.9 um its
*     mismatch moves the time little: sd 7 / 11 / 5 ps in 10 samples; the clear's end, through
*     the short pmos, is quick), and XR2 n1.0/p2.0, which drives the two latches' clear gates
*     (~8 fF + 3 fF wire) with a sharp edge: UP and DN fall from the same edge. Both-on time (UP
*     and DN widths at zero offset) 485 / 734 / 340 ps at tt / ss / ff (until 21 Dec 509 / 720 /
*     369): the pump's first-cut charge test showed that 100 ps pulses come out as runts at ss,
*     so it is kept above ~150 ps there, and the trim's step in ps scales with it, so it is kept
*     near its earlier value.
*   Output stage n0.4/p0.8 then n0.8/p1.6 (UP), pass gate n0.4/p0.8 then n0.8/p1.6 (UPB): the
*     pump's switch drivers are its load, ~5 fF each.
* Simulated, schematic (the pfd_pulse bench, benches/pfd_pulse.sp: REF and DIV from copies of
*   the select counter's output NOR, DIV as wide as the counter makes it at the corner, the
*   sampler on both, the PFD driving ibrim_pump at I = 4 with OUT held at 0.6 V; offsets
*   DIV - REF of -40, -10, 0, +10, +40 ps, one reference cycle each; `signoff sim
*   signoff/ibrim.toml pfd_pulse --corner tt,ss,ff`, 21 Dec), tt / ss / ff:
*   both-on time 485.2 / 734.5 / 340.3 ps; UP - DN width at zero offset +0.68 / +0.88 / +0.54 ps
*   (the six-NAND flop on the same bench: +7.1 / +6.2 / +14.9 ps); zero net charge at DIV - REF
*   = -12.5 / -8.8 / -13.1 ps (before the trim); charge against offset 0.104 / 0.120 / 0.113
*   fC/ps over -40..+40 ps and 0.115 / 0.118 / 0.116 fC/ps over -10..+10 ps (no dead zone);
*   edge pulse 255.8 / 366.4 / 180.7 ps; QU's rise 85.7 / 116.6 / 63.1 ps; latch margin
*   (flop_margin_ps) 124.9 / 185.3 / 83.3 ps; arming margin 164.5 / 222.6 / 120.0 ps.
*   Mismatch, 10 samples a corner (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt,ss,ff
*   --samples 10`), tt / ss / ff, range (sd): latch margin 119.3..132.0 (4.7) / 176.8..197.2
*   (7.2) / 79.6..88.2 (3.3) ps; edge pulse sd 11.4 / 17.0 / 7.6 ps; arming margin at least
*   143.0 / 191.4 / 105.2 ps; UP - DN at zero offset sd 5.9 / 8.3 / 4.3 ps; zero net charge at
*   DIV - REF sd 9.6 / 15.6 / 5.2 ps (with only the PFD's devices drawn: 9.6 ps at ss, 4.7
*   ps at ff, UP - DN sd 10.1 and 4.6 ps; with only the pump's: 5.9 and 3.3 ps;
*   benches/dev/pfd_mismatch_split.py).
*   The pfd bench (benches/pfd.sp: the drawn ring's extraction with the counter, this cell, the
*   pump and the sampler; `signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff`, 10 mismatch
*   samples a corner, 21 Dec), tt / ss / ff: static phase error 3.48..11.07 / 1.37..12.31 /
*   2.21..17.06 ps, no failed calibration (with the six-NAND flops: 0.10..12.66 / 0.09..11.48 /
*   2.76..20.39 ps and one failed calibration at ff); the pump's zero at T = 0 (realignment
*   error) mean +25.6 / -1.6 / +24.7 ps, sd 12.4 / 15.9 / 8.0 ps (with the flops: +14.3 / -18.8
*   / +23.8, sd 20.6 / 19.2 / 23.9 ps); least trim cover 36.4 / 87.5 / 10.2 ps; without
*   mismatch (`--samples 0`) the zero lies at +21.4 / -9.1 / +21.8 ps and the trim search ends
*   on codes -4 / +1 / -10 (the flops: +21.0 / -13.0 / +30.7 ps, -4 / +2 / -11).
*   The loop bench (benches/loop.sp at the new trim codes, with the pump's first cut, `signoff sim
*   signoff/ibrim.toml loop --corner C`, 21 Dec), tt / ss / ff: lock_error_ps 4.63 / 2.26 / 6.85, lock_spread_ps 0.85 /
*   0.53 / 0.82, spur_dbc -42.7 / -45.2 / -43.2, power_mw 1.98 / 1.88 / 2.42 (with the flops, the
*   clean-clone CI run of 7cf69cb: 2.96 / 0.46 / 6.84 ps, 0.48 / 0.40 / 0.64 ps, -44.7 / -47.7 / -42.9
*   dBc, 2.00 / 1.89 / 2.44 mW).
*   With the pump's second cut (offset-binary UP trim, UP/DN ratio loop; docs/notes/pump-trim.md)
*   beside this cell, 21 Dec, tt / ss / ff: the pfd bench's 30 samples (`signoff sim
*   signoff/ibrim.toml pfd --corner tt,ss,ff -j 5`) static phase error 3.02..16.21 / 0.91..14.48 /
*   0.72..22.93 ps, no failed calibration, the zero at T = 0 sd 8.9 / 14.1 / 8.9 ps; ff sample 2
*   over the limit with the sampler's own decision at +18.4 ps (its offset, not this cell's); the
*   search without mismatch ends on -2 / -1 / -3 (zero +14.8 / +15.7 / +9.7 ps); the loop bench at
*   those codes: lock_error_ps 4.89 / 7.51 / 0.66, lock_spread_ps 1.19 / 0.51 / 0.79, spur_dbc
*   -42.2 / -46.3 / -51.8, power_mw 1.99 / 1.90 / 2.43.
*
* .PININFO VDD:B VSS:B REF:I DIV:I EN:I UP:O UPB:O DN:O DNB:O
*   In ibrim_core REF is the select counter's REFD (the reference edge through the replica of the
*   mux's REF path and the same NOR as DIV), so both inputs come from the same gate and carry
*   the same load (see Sizes).
.subckt ibrim_pfd VDD VSS REF DIV EN UP UPB DN DNB
* both inputs become short active-low pulses of their rising edges (identical circuits)
XPU VDD VSS REF refpb refp ibrim_pfd_edge
XPD VDD VSS DIV divpb divp ibrim_pfd_edge
* enable retimed by REF: a NAND latch set by REF's edge pulse while EN is high, cleared while EN
* is low (ENA rises with the first REF edge after EN)
XES VDD VSS refp EN enset ibrim_pfd_nand2
XEL VDD VSS enset ENAB ENA ibrim_pfd_nand2
XELB VDD VSS ENA EN ENAB ibrim_pfd_nand2
* its load twin on DIV's pulse, output unused: the same load on the two pulses
XESD VDD VSS divp EN ensetd ibrim_pfd_nand2
* the two detector latches: set by the pulse, cleared (dominant) by CLR
XLU VDD VSS refpb CLR QU UP UPB ibrim_pfd_half
XLD VDD VSS divpb CLR QD DN DNB ibrim_pfd_half
* reset: CLR0 = (QU AND QD) OR NOT ENA, then the delay: CLR = CLR0 delayed
XRN VDD VSS QU QD rb0 ibrim_pfd_nand2s
XRE VDD VSS rb0 ENA clr0 ibrim_pfd_nand2
XR1 VDD VSS clr0 clr1 ibrim_pfd_inv wn=0.3u wp=0.3u l=0.9u
XR2 VDD VSS clr1 CLR ibrim_pfd_inv wn=1.0u wp=2.0u
* wire load estimate (removed once the block is drawn)
Cw_rb0 rb0 VSS 2f
Cw_clr0 clr0 VSS 2f
Cw_clr1 clr1 VSS 2f
Cw_clr CLR VSS 3f
Cw_qu QU VSS 2f
Cw_qd QD VSS 2f
Cw_refp refp VSS 1f
Cw_divp divp VSS 1f
Cw_refpb refpb VSS 1f
Cw_divpb divpb VSS 1f
Cw_ena ENA VSS 1f
Cw_enset enset VSS 1f
Cw_ensetd ensetd VSS 1f
Cw_up UP VSS 2f
Cw_upb UPB VSS 2f
Cw_dn DN VSS 2f
Cw_dnb DNB VSS 2f
.ends ibrim_pfd

* one detector half: the set/reset latch Q = NOT((SB AND QB) OR CLR) (an AOI21, the clear
* dominant; SB is the active-low edge pulse), QB = NOT Q (the buffer XB), QO = NOT QB (XO), and
* the complementary outputs from QO: O = QO after two inverters, OB = QO after a pass gate
* (always on) and one inverter
.subckt ibrim_pfd_half VDD VSS SB CLR Q O OB
* latch: Q = NOT((SB AND QB) OR CLR); pull-up (SB || QB) in series with CLR, pull-down
* (SB series QB) || CLR; QB = NOT Q (XB, the buffer)
XMPS pu SB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMPQ pu QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPC Q CLR pu VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMNS Q SB nl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNQ nl QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNC Q CLR VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XB VDD VSS Q QB ibrim_pfd_inv wn=1.5u wp=1.5u
* outputs from QO = NOT QB (XO): O = QO after two inverters, OB = QO after a pass gate and one
* inverter (the output stage of the six-NAND flop, unchanged)
XO VDD VSS QB QO ibrim_pfd_inv wn=0.6u wp=1.2u
XI1 VDD VSS QO qq ibrim_pfd_inv wn=0.4u wp=0.8u
XI2 VDD VSS qq O ibrim_pfd_inv wn=0.8u wp=1.6u
XMNT QO VDD qt VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPT QO VSS qt VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XI3 VDD VSS qt OB ibrim_pfd_inv wn=0.8u wp=1.6u
* wire load estimate (removed once the block is drawn)
Cw_pu pu VSS 0.5f
Cw_qb QB VSS 1f
Cw_qq qq VSS 1f
Cw_qo QO VSS 1f
Cw_qt qt VSS 1f
.ends ibrim_pfd_half

.subckt ibrim_pfd_nand2 VDD VSS A B Y
XMNA Y A n VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMNB n B VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends ibrim_pfd_nand2

.subckt ibrim_pfd_nand2s VDD VSS A B Y
XMNA Y A n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB n B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends ibrim_pfd_nand2s

.subckt ibrim_pfd_inv VDD VSS A Y wn=0.8u wp=1.6u l=0.13u lp=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1
.ends ibrim_pfd_inv

* rising-edge pulse, active low: YB = NAND(A, A delayed and inverted by three inverters, the
* middle one long); Y = NOT YB (for the enable latch)
.subckt ibrim_pfd_edge VDD VSS A YB Y
XD1 VDD VSS A a1 ibrim_pfd_inv wn=0.3u wp=0.6u
XD2 VDD VSS a1 a2 ibrim_pfd_inv wn=0.4u wp=0.8u l=0.3u lp=0.3u
XD3 VDD VSS a2 a3 ibrim_pfd_inv wn=0.3u wp=0.6u
XN VDD VSS A a3 YB ibrim_pfd_nand2
XI VDD VSS YB Y ibrim_pfd_inv wn=0.3u wp=0.6u
* wire load estimate (removed once the block is drawn)
Cw_a1 a1 VSS 2f
Cw_a2 a2 VSS 2f
Cw_a3 a3 VSS 2f
.ends ibrim_pfd_edge
