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
*   before the clear lets go (arm_margin_ps of the pfd_pulse bench: 158.6 / 213.6 / 116.5 ps at
*   tt / ss / ff). With the pump on a pure capacitor, an unanswered UP pulse would last a whole
*   reference cycle. A twin of ENSET's NAND on divp (output unused) gives the two pulses the same
*   load.
*   When EN rises (see Simulated for each figure): the logic's ring_en is a flop clocked by
*   clk_ref, so EN rises a clock-to-Q after the reference (sg13g2_dfrbp_1 in the kit's Liberty:
*   287 / 429 / 195 ps).
*   In ibrim_core this cell's REF is REFD, and the ring's replica REFM = NAND3(REF, VDD, EN) is
*   gated by the same EN, so REFD cannot rise before EN: it rises a NAND and a NOR after it
*   (en_lead_ps 127.6 / 176.6 / 91.4 ps), and the enable latch is set from the pulse's leading
*   edge. Where REF does not wait for EN (the PFD alone), the enable latch is a synchronizer
*   with its race inside REF's edge pulse: EN rising up to +294.7 / +423.3 / +208.8 ps after REF
*   (enable_race_ps) arms the PFD on that edge, later on the next one, and near the race the
*   outcome is decided inside the pulse (arming_margin_ps -95.4 / -131.8 / -69.6 ps). That race
*   lies within 14 ps of the flop's clock-to-Q at each corner (and below it in some mismatch
*   samples at every corner), so the cell relies on REFD's gate: the PFD's EN may lag the
*   ring's by up to the lead plus the race (about 300 ps at ff) before the race is reached.
*   Clear's high time (CLR's reset pulse at VDD / 2): 361.5 / 508.3 / 258.4 ps, the reset loop
*   (CLR -> Q falls -> NAND(QU, QD) -> CLR0 -> XR1's short pmos -> XR2 -> CLR) through five
*   gates. It is longer than DN's latch margin (122.3 / 185.9 / 81.9 ps, below), so an edge that
*   comes as the clear starts does not set its latch after the clear (clear_margin_ps -239.2 /
*   -322.4 / -176.5 ps): such an edge is lost.
*   Outputs (the output stage of the earlier flop, unchanged, on QO): UP = QO through two
*   inverters, UPB = QO through a transmission gate (always on) and one inverter, so the
*   complementary pair crosses with a small skew (the pump steers its current with UP/UPB and
*   DN/DNB); the same on the DN side. (Fed from QB with its outputs swapped, UP through the pass
*   gate, the stage moved the pump's zero at ss: docs/notes/pfd-flop.md, attempt 5.)
*   88 MOS devices (every loop, agreement and pfd bench run pays each at every timepoint).
*   Until 21 Dec each detector was the six-NAND edge-triggered flip-flop (74-series D flop, D
*   tied high) clocked by the edge pulse, 134 devices: its output latch flipped after its clock
*   had ended, so the PFD's zero moved with the pulse's width, which mismatch set through the
*   minimum-length delay inverters (docs/notes/pfd-flop.md). Until 20 Dec the enable was a third
*   six-NAND flop (docs/notes/pfd-enable-latch.md).
* Sizes (L = 0.13 um unless given)
*   Edge pulse: XD1 n0.3/p0.6, XD2 n0.4/p0.8 at L = 0.3 um, XD3 n0.3/p0.6, the NAND n1.0/p0.8
*     (the input on the nmos next to the output), refp's inverter n0.3/p0.6. REF and DIV each
*     drive only XD1 and one NAND input (equal loads on the two inputs, which in ibrim_core come
*     from equal NORs of the select counter; the sampler takes them too). XD2 sets the width:
*     266.1 / 381.3 / 187.2 ps at tt / ss / ff (pulse_ps); at 0.3 um its threshold mismatch
*     (computed, 3.9 mV um / sqrt(WL)) is 11 mV in place of the 20 mV of the minimum n0.3/0.13
*     device; in 10 mismatch samples the width spreads by sd 13.0 / 19.2 / 8.7 ps (see
*     Simulated), which moves nothing but the margin. The width's reason: the latch flips (YB's
*     fall to QB's fall, at mid-rail; pulse_ps less UP's latch margin in cycle 3) in 104.6 /
*     147.5 / 74.1 ps at tt / ss / ff, and DN's pulse is cut by DIV's own fall (DIV 219.5 / 323.4
*     / 146.0 ps wide at the PFD's pin on the bench, div_ps), so the least margin is DN's, set by
*     DIV's width: flop_margin_ps 122.3 / 185.9 / 81.9 ps (75.7 ps at least at ff in 10 mismatch
*     samples; UP's margin, from the pulse's own width, 161.4 / 233.8 / 113.2 ps in cycle 3). A
*     wider pulse would not widen DN's, and it must end before the arming clear lets go
*     (arm_margin_ps above); a pulse is about half the both-on time, so it has ended when a late
*     edge's own clear comes.
*   Latch (AOI21): the set pull-up YB-pmos 3u in series with CLR-pmos 3u (Q rises in 87.2 /
*     117.9 / 64.2 ps, 10-90 %, into XB, the reset NAND and 2 fF; qu_rise_ps); the hold devices
*     (QB-pmos 0.5u, the series YB/QB nmos 0.5u) only hold; CLR-nmos 1.0u clears. XB n1.5/p1.5
*     drives QB (the two hold gates and XO); XO n0.6/p1.2 drives the output stage (~4 fF).
*   Enable latch and ENSET (and its twin): NAND2s n1.0/p0.8.
*   Reset path: NAND(QU, QD) n0.5/p0.4 (small, on Q), the enable NAND n1.0/p0.8, XR1 n0.3/p0.3
*     with its nmos at L = 0.9 um (the delay; its fall sets the both-on time, and at 0.9 um its
*     mismatch moves the time little: in 10 mismatch samples the both-on time spreads by sd 7.3 /
*     10.7 / 5.1 ps; the clear's end, through the short pmos, is quicker), and XR2 n1.0/p2.0,
*     which drives the two latches' clear gates (~8 fF + 3 fF wire) with a sharp edge: UP and DN
*     fall from the same edge. Both-on time (UP and DN widths at zero offset) 485.2 / 734.4 /
*     340.4 ps at tt / ss / ff: the pump's first-cut charge test showed that short pulses come
*     out as runts at ss (docs/notes/pump-bias-lpf-first-cut.md), so it is kept well above that
*     there, and the trim's step in ps scales with it, so it is kept near its earlier value.
*   Output stage n0.4/p0.8 then n0.8/p1.6 (UP), pass gate n0.4/p0.8 then n0.8/p1.6 (UPB): the
*     pump's switch drivers are its load, ~5 fF each.
* Simulated, schematic (the pfd_pulse bench, benches/pfd_pulse.sp: REF and DIV from copies of
*   the select counter's output NOR behind NAND2 gates on EN (the ring's replicas), DIV's window
*   set by corner, the sampler on both, the PFD driving ibrim_pump at I = 4 with OUT held at
*   0.6 V; EN rising the logic flop's clock-to-Q after the reference; offsets
*   DIV - REF of -40, -10, 0, +10, +40 ps, one reference cycle each; then the EN sweep with the
*   gates held open, EN at -1.0 .. +0.5 ns about REF. `signoff sim signoff/ibrim.toml pfd_pulse
*   --corner tt,ss,ff`, 21 Dec, with the pump, bias, sampler and counter NOR of commit 1483603),
*   tt / ss / ff:
*   both-on time 485.2 / 734.4 / 340.4 ps; UP - DN width at zero offset +0.56 / +0.73 / +0.25 ps;
*   zero net charge at DIV - REF = -10.80 / -16.57 / -7.12 ps (before the trim); charge against
*   offset 0.108 / 0.121 / 0.111 fC/ps over -40..+40 ps and 0.120 / 0.125 / 0.123 fC/ps over
*   -10..+10 ps (no dead zone); DIV at the PFD's pin 219.5 / 323.4 / 146.0 ps; edge pulse 266.1 /
*   381.3 / 187.2 ps; QU's rise 87.2 / 117.9 / 64.2 ps; latch margin (flop_margin_ps, DN's)
*   122.3 / 185.9 / 81.9 ps; the enabling edge (cycle 0): REF rises en_lead_ps 127.6 / 176.6 /
*   91.4 ps after EN at the PFD, the enable latch's set margin 173.9 / 257.9 / 118.8 ps, the
*   clear's release margin (arm_margin_ps) 158.6 / 213.6 / 116.5 ps, no UP or DN pulse.
*   The EN sweep (the gates open, REF independent of EN), seven points: arming margin at least
*   158.6 / 214.4 / 111.5 ps for EN up to +0.1 ns after REF; at +0.25 ns 53.3 / 193.5 ps at tt /
*   ss, while at ff EN rose 31.3 ps before REF's pulse ended and that edge lost it (-31.3 ps); at
*   +0.5 ns tt arms on REF edge 1 (96.6 ps), while at ss EN rose 63.2 ps before the pulse ended
*   and that edge lost it (-63.2 ps), ff on edge 1 (115.3 ps); the arming edge changes from REF
*   edge 0 to edge 1 at enable_race_ps +294.7 / +423.3 / +208.8 ps, where the halvings
*   read arming_margin_ps -95.4 / -131.8 / -69.6 ps; arming_pulses 0 (no UP or DN pulse in any
*   arming cycle); clear's high time (clear_high_ps) 361.5 / 508.3 / 258.4 ps, clear_margin_ps
*   -239.2 / -322.4 / -176.5 ps. With the gates on EN (`--at swgate=1`, the same day), REF
*   follows a late EN and the arming edge is REF edge 0 over the whole sweep: arming_margin_ps
*   158.5 / 213.6 / 116.5 ps.
*   Mismatch, 10 samples a corner (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt,ss,ff
*   --samples 10`, 21 Dec, the same commit), tt / ss / ff, range (sd): latch margin 114.5..130.7
*   (5.1) / 173.4..199.4 (8.0) / 75.7..87.4 (3.5) ps; edge pulse sd 13.0 / 19.2 / 8.7 ps; DIV sd
*   4.8 / 6.1 / 3.8 ps; both-on time sd 7.3 / 10.7 / 5.1 ps; arm_margin_ps at least 136.3 / 181.9
*   / 101.1 ps, the cycle 0 set margin at least 142.3 / 211.4 / 97.2 ps; UP - DN at zero offset
*   sd 5.5 / 7.4 / 4.2 ps; zero net charge at DIV - REF -20.9..+13.7 (11.3) / -27.5..+26.5
*   (16.2) / -19.8..+10.0 (9.2) ps; enable_race_ps 271.2..310.4 (11.2) / 380.9..447.1 (18.3) /
*   190.0..218.2 (8.2) ps; arming_margin_ps at most -91.1 / -129.4 / -66.2 ps; clear_margin_ps
*   at most -232.9 / -311.9 / -171.4 ps.
*   The pfd and loop benches' figures for this cell (the static phase error, the pump's zero at
*   T = 0, lock) come from the next CI run; those of 21 Dec, before the sampler's wider race,
*   are in docs/notes/pfd-flop.md and docs/notes/pump-trim.md.
*
* .PININFO VDD:B VSS:B REF:I DIV:I EN:I UP:O UPB:O DN:O DNB:O
*   In ibrim_core REF is the select counter's REFD (the reference edge through the replica of the
*   mux's REF path, which EN gates, and the same NOR as DIV), so both inputs come from the same
*   gate and carry the same load (see Sizes).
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
