* ibrim_pfd: tri-state phase-frequency detector with a delay in its reset
*
* Topology
*   Two positive-edge D flip-flops with D tied high and an asynchronous clear, each the classic
*   six-NAND edge-triggered flip-flop (three set/reset latches, as in the 74-series D flip-flop):
*   REF's rising edge sets UP, DIV's rising edge sets DN. Each input first becomes a short pulse
*   of its rising edge (A AND NOT A delayed by three inverters, the same circuit on both; 186 ps
*   wide at tt, 269 ps ss, 129 ps ff: pfd_pulse bench), so that when the clear comes both flops
*   have their clock low: with REF's 5 ns high phase on the clock, the UP flop was cleared one
*   gate later than the DN flop (an offset of UP against DN at zero input, in an earlier
*   netlist). When both are set, NAND(QU, QD) falls and, through two inverters, the enable
*   NAND and an inverter (the reset delay), CLRB clears both flops: UP and DN are both on for
*   the delay every cycle, which removes the dead zone (the pump's switches have time to turn fully
*   on before the difference of the two pulses is integrated). The clear is asynchronous and works
*   while the clock input is still high (REF is high for 5 ns); after it the flop waits for the next
*   rising edge.
*   Enable: ENA = EN retimed by REF, a NAND set/reset latch (ENA = NAND(ENSET, ENAB), ENAB =
*   NAND(ENA, EN)) set through ENSET = NAND(refp, EN) by REF's edge pulse while EN is high and
*   cleared while EN is low. The flops' clear is held while ENA is low, so the REF edge that starts
*   the ring (the ring's mux passes it while the select counter holds SEL high) only arms the PFD
*   and sets no UP pulse: ENA rises two gates after refp, while refp is still high, and the UP
*   flop, edge-triggered, stays clear when its clear lets go with its clock high. With the pump
*   on a pure capacitor, an unanswered UP pulse would last a whole reference cycle. A twin of
*   ENSET's NAND on divp (output unused) gives refp and divp the same load.
*   Outputs: UP = Q through two inverters, UPB = Q through a transmission gate (always on) and one
*   inverter, so the complementary pair crosses with a small skew (the pump steers its current with
*   UP/UPB and DN/DNB); the same on the DN side.
*   134 MOS devices. Until 20 Dec the enable was a third six-NAND flop clocked by REF, with a twin
*   clocked by DIV for the load (182 devices); the latch on refp does the same with 48 fewer,
*   which every loop, agreement and pfd bench run pays at every timepoint
*   (docs/notes/pfd-enable-latch.md).
* Sizes (L = 0.13 um)
*   Flip-flop NANDs n1.0/p0.8 (the two-input ones) and n1.4/p0.8 (three-input): each node drives
*     two or three NAND inputs (~4 fF, estimated); the UP flop's Q rises in 253 ps (10-90 %) at
*     tt, 334 ps ss, 198 ps ff (pfd_pulse bench). REF and DIV each drive only their edge-pulse
*     circuit (one inverter n0.3/p0.6 and one NAND2 input): equal loads on the two inputs, which
*     in ibrim_core come from equal NORs of the select counter (the sampler takes them too).
*     refp and divp each drive a flop's clock (two NAND3 inputs) and one NAND2 input (ENSET, its
*     twin).
*   Enable latch: NAND2s n1.0/p0.8, as the flops'.
*   The two detector flops and the two edge-pulse circuits are identical. With equal drivers on
*     REF and DIV the pfd_pulse bench finds UP - DN widths at zero offset of -2.3 ps at tt and
*     -0.5 ps at ff, but +77.5 ps at ss: why the ss skew is so large is not shown.
*   Reset path: NAND(QU, QD) n1.0/p0.8, two inverters n0.3/p0.6 with 3 fF of wire estimate each,
*     then the enable NAND and an inverter n1.2/p2.4 that drives six clear inputs: both-on time
*     (UP and DN widths at zero offset) 509 ps at tt, 719 ps ss, 369 ps ff (pfd_pulse bench);
*     the pump's first-cut charge test showed that 100 ps pulses come out as runts at ss, so
*     the both-on time is kept above ~150 ps there.
*   Output inverters n0.8/p1.6 (the pump's switch drivers are its load, ~5 fF each); pass gate
*     n0.4/p0.8.
* Simulated (schematic, `make blocks CORNER=tt`, `CORNER=ss`, `CORNER=ff`: the pfd_pulse bench,
*   benches/pfd_pulse.sp; REF and DIV through 100 ohm and two inverters each, DIV a 250 ps
*   pulse, the PFD driving ibrim_pump at I = 4 with OUT held at 0.6 V; offsets DIV - REF of
*   -40, -10, 0, +10, +40 ps, one reference cycle each; `signoff sim signoff/ibrim.toml
*   pfd_pulse --corner tt,ss,ff`, 20 Dec, the enable latch), tt / ss / ff:
*   both-on time 508.6 / 719.5 / 369.1 ps; UP - DN width at zero offset -2.3 / +77.5 / -0.5 ps;
*   net charge at zero offset +0.48 / +8.95 / +1.22 fC, i.e. zero net charge at DIV - REF =
*   -4.2 / -75.0 / -10.2 ps (before the trim); charge against offset 0.116 / 0.119 / 0.120 fC/ps
*   over -40..+40 ps and 0.114 / 0.123 / 0.134 fC/ps over -10..+10 ps (no dead zone: the slope
*   near zero is that of the wide range); refp 185.6 / 269.2 / 128.5 ps wide, QU's rise 252.6 /
*   334.2 / 198.0 ps. The pfd bench (benches/pfd.sp) holds this cell with the ring, the
*   counter, the pump and the sampler, and the loop bench (benches/loop.sp) in ibrim_core.
*   Not run by a committed bench: mismatch, the enable sequence's timing.
*
* .PININFO VDD:B VSS:B REF:I DIV:I EN:I UP:O UPB:O DN:O DNB:O
*   In ibrim_core REF is the select counter's REFD (the reference edge through the replica of the
*   mux's REF path and the same NOR as DIV), so both inputs come from the same gate and carry
*   the same load (see Sizes).
.subckt ibrim_pfd VDD VSS REF DIV EN UP UPB DN DNB
* both inputs become short pulses of their rising edges (identical circuits), so that the two
* flops are cleared in the same state (clock low) and their outputs fall together
XPU VDD VSS REF refp ibrim_pfd_pulse
XPD VDD VSS DIV divp ibrim_pfd_pulse
* enable retimed by REF: a NAND latch set by REF's edge pulse while EN is high, cleared while EN
* is low (ENA rises with the first REF edge after EN)
XES VDD VSS refp EN enset ibrim_pfd_nand2
XEL VDD VSS enset ENAB ENA ibrim_pfd_nand2
XELB VDD VSS ENA EN ENAB ibrim_pfd_nand2
* its load twin on DIV's pulse, output unused: the same load on refp and divp
XESD VDD VSS divp EN ensetd ibrim_pfd_nand2
* the two detector flops, D tied high, cleared by CLRB
XFU VDD VSS refp VDD CLRB QU QUB ibrim_pfd_dff
XFD VDD VSS divp VDD CLRB QD QDB ibrim_pfd_dff
* reset: both set -> NAND falls -> two inverters -> CLRB = NOT(both) AND ENA
XRN VDD VSS QU QD rb0 ibrim_pfd_nand2
XR1 VDD VSS rb0 rb1 ibrim_pfd_inv wn=0.3u wp=0.6u
XR2 VDD VSS rb1 rb2 ibrim_pfd_inv wn=0.3u wp=0.6u
XRE VDD VSS rb2 ENA clr ibrim_pfd_nand2
XRI VDD VSS clr CLRB ibrim_pfd_inv wn=1.2u wp=2.4u
* outputs
XOU VDD VSS QU UP UPB ibrim_pfd_out
XOD VDD VSS QD DN DNB ibrim_pfd_out
* wire load estimate (removed once the block is drawn)
Cw_rb0 rb0 VSS 2f
Cw_rb1 rb1 VSS 3f
Cw_rb2 rb2 VSS 3f
Cw_clr clr VSS 1f
Cw_clrb CLRB VSS 3f
Cw_qu QU VSS 2f
Cw_refp refp VSS 1f
Cw_divp divp VSS 1f
Cw_qd QD VSS 2f
Cw_ena ENA VSS 1f
Cw_enset enset VSS 1f
Cw_ensetd ensetd VSS 1f
Cw_up UP VSS 2f
Cw_upb UPB VSS 2f
Cw_dn DN VSS 2f
Cw_dnb DNB VSS 2f
.ends ibrim_pfd

* positive-edge D flip-flop with active-low asynchronous clear (six NANDs, preset tied off):
* g1 = NAND(g4, g2), g2 = NAND(g1, CK, CLRB), g3 = NAND(g2, CK, g4), g4 = NAND(g3, D, CLRB),
* Q = NAND(g2, QB), QB = NAND(Q, g3, CLRB)
.subckt ibrim_pfd_dff VDD VSS CK D CLRB Q QB
X1 VDD VSS g4 g2 g1 ibrim_pfd_nand2
X2 VDD VSS g1 CK CLRB g2 ibrim_pfd_nand3
X3 VDD VSS g2 CK g4 g3 ibrim_pfd_nand3
X4 VDD VSS g3 D CLRB g4 ibrim_pfd_nand3
X5 VDD VSS g2 QB Q ibrim_pfd_nand2
X6 VDD VSS Q g3 CLRB QB ibrim_pfd_nand3
* wire load estimate (removed once the block is drawn)
Cw_g1 g1 VSS 1f
Cw_g2 g2 VSS 1f
Cw_g3 g3 VSS 1f
Cw_g4 g4 VSS 1f
Cw_qb QB VSS 1f
.ends ibrim_pfd_dff

.subckt ibrim_pfd_nand2 VDD VSS A B Y
XMNA Y A n VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMNB n B VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends ibrim_pfd_nand2

.subckt ibrim_pfd_nand3 VDD VSS A B C Y
XMNA Y A n1 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XMNB n1 B n2 VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XMNC n2 C VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPC Y C VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends ibrim_pfd_nand3

.subckt ibrim_pfd_inv VDD VSS A Y wn=0.8u wp=1.6u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_pfd_inv

* complementary outputs: O = Q after two inverters, OB = Q after a pass gate and one inverter
.subckt ibrim_pfd_out VDD VSS Q O OB
XI1 VDD VSS Q qb ibrim_pfd_inv wn=0.4u wp=0.8u
XI2 VDD VSS qb O ibrim_pfd_inv wn=0.8u wp=1.6u
XMNT Q VDD qt VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPT Q VSS qt VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XI3 VDD VSS qt OB ibrim_pfd_inv wn=0.8u wp=1.6u
* wire load estimate (removed once the block is drawn)
Cw_qb qb VSS 1f
Cw_qt qt VSS 1f
.ends ibrim_pfd_out

* rising-edge pulse: Y = A AND NOT(A delayed by three inverters)
.subckt ibrim_pfd_pulse VDD VSS A Y
XD1 VDD VSS A a1 ibrim_pfd_inv wn=0.3u wp=0.6u
XD2 VDD VSS a1 a2 ibrim_pfd_inv wn=0.3u wp=0.6u
XD3 VDD VSS a2 a3 ibrim_pfd_inv wn=0.3u wp=0.6u
XN VDD VSS A a3 yb ibrim_pfd_nand2
XI VDD VSS yb Y ibrim_pfd_inv wn=1.0u wp=2.0u
* wire load estimate (removed once the block is drawn)
Cw_a1 a1 VSS 2f
Cw_a2 a2 VSS 2f
Cw_a3 a3 VSS 2f
Cw_yb yb VSS 1f
.ends ibrim_pfd_pulse
