* ibrim_pfd: tri-state phase-frequency detector with a delay in its reset
*
* Topology
*   Two positive-edge D flip-flops with D tied high and an asynchronous clear, each the classic
*   six-NAND edge-triggered flip-flop (three set/reset latches, as in the 74-series D flip-flop):
*   REF's rising edge sets UP, DIV's rising edge sets DN. Each input first becomes a short pulse
*   of its rising edge (A AND NOT A delayed by three inverters, the same circuit on both; 187 ps
*   wide at tt, 271 ps ss, 130 ps ff: pfd_pulse bench), so that when the clear comes both flops
*   have their clock low: with REF's 5 ns high phase on the clock, the UP flop was cleared one
*   gate later than the DN flop (an offset of UP against DN at zero input, in an earlier
*   netlist). When both are set, NAND(QU, QD) falls and, through two inverters, the enable
*   NAND and an inverter (the reset delay), CLRB clears both flops: UP and DN are both on for
*   the delay every cycle, which removes the dead zone (the pump's switches have time to turn fully
*   on before the difference of the two pulses is integrated). The clear is asynchronous and works
*   while the clock input is still high (REF is high for 5 ns); after it the flop waits for the next
*   rising edge.
*   Enable: ENA = EN retimed by REF (a third such flop, D = EN, cleared while EN is low). The flops'
*   clear is held while ENA is low, so the REF edge that starts the ring (the ring's mux passes it
*   while the select counter holds SEL high) only arms the PFD and sets no UP pulse: with the pump
*   on a pure capacitor, an unanswered UP pulse would last a whole reference cycle.
*   XFE's twin XFED (the same flop, D = EN, cleared by EN, outputs unused) is clocked by DIV, so
*   that DIV carries the same clock load as REF (in ibrim_core both come from equal NORs of the
*   select counter, and the sampler takes them too).
*   Outputs: UP = Q through two inverters, UPB = Q through a transmission gate (always on) and one
*   inverter, so the complementary pair crosses with a small skew (the pump steers its current with
*   UP/UPB and DN/DNB); the same on the DN side.
* Sizes (L = 0.13 um)
*   Flip-flop NANDs n1.0/p0.8 (the two-input ones) and n1.4/p0.8 (three-input): each node drives
*     two or three NAND inputs (~4 fF, estimated); the UP flop's Q rises in 250 ps (10-90 %) at
*     tt, 331 ps ss, 197 ps ff (pfd_pulse bench). REF and DIV each drive an edge-pulse circuit
*     (one inverter n0.3/p0.6 and one NAND2 input) and the clock of a six-NAND flop (XFE on REF,
*     its twin XFED on DIV: two NAND3 inputs each): equal loads on the two inputs.
*   Why the twin: without it REF alone carried XFE's clock, and in ibrim_core REFD's edge was the
*     slower one: the pfd bench's fit_offset_ps (the realignment error with DIV and REFD at
*     coincidence) read -20 to -28 ps and the sampler decided at DIV - REFD = +3.0 and +13.7 ps
*     (tt, two mismatch samples), most of both from that load, which slowed the counter's REFD
*     NOR (a scratch probe of the pfd bench: docs/notes/static-phase-error-attempt-2.md). With
*     the twin the pfd bench's figures are those in ibrim_sampler's and ibrim_ring's headers.
*   The two detector flops and the two edge-pulse circuits are identical. With equal drivers on
*     REF and DIV the pfd_pulse bench finds UP - DN widths at zero offset of -1.9 ps at tt and
*     -0.5 ps at ff (-21.2 and -13.5 ps before XFED), but +74.3 ps at ss (+47.7 before): why the
*     ss skew is so large is not shown.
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
*   pfd_pulse --corner C`, with XFED), tt / ss / ff:
*   both-on time 508.6 / 719.1 / 369.2 ps; UP - DN width at zero offset -1.9 / +74.3 / -0.5 ps;
*   net charge at zero offset +0.59 / +8.69 / +0.99 fC, i.e. zero net charge at DIV - REF =
*   -5.1 / -73.0 / -8.3 ps (before the trim); charge against offset 0.115 / 0.119 / 0.119 fC/ps
*   over -40..+40 ps and 0.123 / 0.132 / 0.114 fC/ps over -10..+10 ps (no dead zone: the slope
*   near zero is that of the wide range); refp 187.1 / 271.4 / 129.5 ps wide, QU's rise 250.1 /
*   331.6 / 196.5 ps. Before XFED (the committed netlist of cec6de9): both-on 509 / 721 / 369
*   ps, UP - DN -21.2 / +47.7 / -13.5 ps, zero net charge at +13.7 / -46.4 / +0.9 ps. The pfd
*   bench (benches/pfd.sp) holds this cell with the ring, the counter, the pump and the sampler;
*   also in the closed loop (benches/loop.sp, not re-run with XFED).
*   Not run by a committed bench: mismatch, the enable sequence's timing.
*
* .PININFO VDD:B VSS:B REF:I DIV:I EN:I UP:O UPB:O DN:O DNB:O
*   In ibrim_core REF is the select counter's REFD (the reference edge through the replica of the
*   mux's REF path and the same NOR as DIV), so both inputs come from the same gate; REF's pin
*   also carries the enable flop's clock inputs (see Sizes).
.subckt ibrim_pfd VDD VSS REF DIV EN UP UPB DN DNB
* enable retimed by REF
XFE VDD VSS REF EN EN ENA ENAB ibrim_pfd_dff
* its twin clocked by DIV, outputs unused: the same clock load on both inputs, so that the select
* counter's two NORs drive equal loads and REFD's edge is as fast as DIV's
XFED VDD VSS DIV EN EN enad enadb ibrim_pfd_dff
* both inputs become short pulses of their rising edges (identical circuits), so that the two
* flops are cleared in the same state (clock low) and their outputs fall together
XPU VDD VSS REF refp ibrim_pfd_pulse
XPD VDD VSS DIV divp ibrim_pfd_pulse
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
Cw_enad enad VSS 1f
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
