* ibrim_selcnt: TSPC select counter of ring edges (SEL arms every Nth cycle, DIV = the ring's own
* edge inside the window)
*
* .PININFO VDD:B VSS:B CLK:I FB:I N1:I N0:I EN:I SEL:O DIV:O OWN:I REFM:I REFD:O FREE:I
*   CLK   the ring's buffered OUT (600 to 1000 MHz in use)
*   FB    the ring node ahead of the mux's FB inverter: OUT's polarity, leading OUT by the ring's
*         two-inverter buffer (~80 ps at tt); its FALLING edge is the ring's own edge that the
*         mux replaces
*   N1 N0 ratio code, static: 00 -> N = 6, 01 -> N = 8, 10 -> N = 10, 11 -> N = 10
*   EN    low: counter held reset and SEL held high (the ring is parked by its own EN then)
*   SEL   high from the counter's state of every Nth cycle on: it arms the ring's window, which
*         the ring opens itself at its opposite edge inside it (ibrim_ring; ~4 fF)
*   DIV   NOT OWN AND the window: rises when the ring's own edge reaches the mux inside the Nth
*         cycle's window (PFD and sampler, ~6 fF)
*   OWN   the ring's replica of its mux path for its own edge (falls when that edge reaches the mux)
*   REFM  the ring's replica of its mux path for the reference edge (falls when REF reaches it)
*   REFD  NOT REFM through the same NOR as DIV: the reference edge for the PFD and the sampler
*   FREE  high: the window never opens, so SEL stays low after the start and the ring runs free
*         (the logic's free_run, during the band search); DIV stays low then
*   (OWN, REFM and REFD are ports added to the block list's nine, for the matched PFD inputs;
*   FREE is added for the logic's band search)
*
* Topology
*   Start: ENF = EN retimed by FB's first rising edge and ENC = EN retimed by CLK's first rising
*     edge (two reset-to-0 TSPC flops, reset while EN is low). While ENF is low SEL is held high,
*     so when EN rises the ring's mux takes REF: the ring starts from a REF rising edge, and ENF
*     releases SEL one flop delay after FB has risen, before the ring's first edge wants to leave
*     the mux. ENC releases the counter with CLK high, so the counter's clock starts low and the
*     first count is CLK's first falling edge.
*   Clock: CLK -> INV (XC1) -> CLKB -> NAND(CLKB, ENC) (XC2) -> INV (XC3) -> CKC = NOT CLK AND ENC.
*     The counter flops trigger at CKC rising, i.e. at CLK's FALLING edge.
*   Counter: five positive-edge 9-transistor TSPC flops (output through a static inverter) as a
*     Johnson (twisted-ring) counter Q1..Q5. Feedback D1 = NOT Qk, k = 3, 4, 5 picked by N1 N0
*     through one AOI222 (mod 6, 8, 10). Self-correction: D2 = Q1 AND (Q2 OR D1) (OAI21 + INV).
*     Reset state Q1..Q5 = 11000 (Q1, Q2 reset high, Q3..Q5 by the reset-to-0 flop): from it the
*     decode state Q1 Q2 = 1 0 comes after exactly N - 1 counts for N = 6, 8 and 10 (110 -> 100 in
*     5, 1100 -> 1000 in 7, 11000 -> 10000 in 9), so the first window holds the ring's own edge of
*     cycle N after the start edge.
*   Window: SELW = FBD AND Q1 AND NOT Q2 AND ENC, FBD = FB after two small inverters (~100 ps).
*     The state changes ~250 ps after CLK falls, while FBD is low, so SELW has no race: it rises
*     ~100 ps after FB rises and falls ~100 ps after FB falls (the ring's own edge). Ending the
*     window from FB, not from CLK, keeps it short enough that the mux is back on the ring before
*     the ring's next falling edge reaches it (a later end held the mux output high and cut the
*     realignment: see docs/notes/loop-integration.md), and long enough to take a REF edge up to
*     ~150 ps after the ring's own.
*   DIV's window: SELW = FBD AND Q1 AND Q2B (SELN its complement), as above; DIV only.
*   SEL = (Q1 AND Q2B) OR NOT ENF (NAND2 SELAN, then a NAND2 with ENF): the arming state, high
*     for one ring cycle from the state change after the (N-1)th own edge to the one after the
*     Nth, without FB's timing. The ring opens its window at n1's rise inside it (half a period
*     ahead of the own edge) and shuts it after the replaced edge; SELW's timing, from FB's rise
*     through FBD and two gates, reached the mux only ~90 ps ahead of the own edge at ss
*     (docs/notes/realignment-window.md).
*   Free run: FREE enters the decode, Q2B = NOR3(Q2, ENCB, FREE), so the window is never
*     decoded; the start (SEL high until ENF rises) is kept, so the ring still starts from a REF
*     edge. Q2B is a state signal, settled ~1 ns before FB opens a window, so the third input
*     leaves the window's edges and SEL's timing as they were.
*   DIV = NOR(OWN, SELND), REFD = NOR(REFM, VSS): the same NOR (n0.6/p3, OWN and REFM on the
*     pmos next to the output) with the same load (the PFD's and the sampler's inputs and equal
*     wire), so DIV and REFD keep the timing of the two edges at the mux. SELND is SELN after two
*     small inverters (~80 ps): OWN falls ~70 ps after FB, and the window's end (SELN rising
*     ~140 ps after FB falls) would cut DIV to a ~70 ps runt; delayed, DIV is high for ~150 ps,
*     as long as the PFD's edge pulse. The window into the ring's mux (SEL) is not delayed.
*     (The first loop made DIV = NOR(FB, SELN) and compared it with REF at its pin: the PFD's zero
*     lay 38 ps from the mux's; see docs/notes/mux-matching.md.)
*
* Sizes (L = 0.13 um everywhere; gate delays here are ~35-45 ps at tt with the 1-2 fF wire loads)
*   XC1 n0.75/p1.5: CLK input capacitance 4.5 fF measured (budget ~5 fF); drives ~13 fF at a
*     fan-out of ~3.
*   XC2 NAND n2.0/p1.2 and XC3 n2.5/p5: CKC carries 5 x 2.8 um of clock gates + 2 fF wire (~30 fF);
*     XC3 drives it at a fan-out of ~2 and CKC rises ~135 ps after CLK falls (tt).
*   Flop: stage 1 (M1 p0.6, M2 p0.4, M3 n0.3) has a whole CK-low half period to settle, so it is
*     small. Stage 2 (M4 p0.4 precharge, M5 n1.6, M6 n1.4) is ~3x stronger than the stage-3
*     pull-down (M8 n0.6, M9 n0.5): at the CK rising edge stage 3 pulls P down until Y has
*     discharged, and this ratio keeps that dip of P to 23 % of VDD at every corner. The output
*     inverter n0.9/p1.0 has its threshold below mid-rail, so the dip moves Q by < 10 % of VDD.
*     M7 p0.8 charges P (~5 fF). Reset: M10 n0.3 pulls P low (Q = 1), or in the reset-to-0 flop a
*     p0.6 pulls P high (Q = 0); CK is low during reset in both, so nothing fights it. Measured
*     CKC-to-Q ~120 ps tt, ~170 ps ss, ~90 ps ff (the verified first cut; see the note).
*   FBD inverters n0.3/p0.6: small, for delay, and ~1 fF on FB each.
*   XSEL NAND3 n1.5/p1.5 (SELN, DIV's window); XSELA NAND2 1u/1u and XSELO NAND2 1u/2u: SEL
*     (two NAND4 inputs of the ring's window latch, ~4 fF, + 2 fF wire).
*   XDN NOR2 n0.6/p3 (FB on the pmos next to the output, the late input): its pull-up through two
*     3 um pmos drives DIV (~6 fF + 2 fF wire) in about the delay of the ring's FB inverter
*     (2u/4u into ~10 fF).
*
* Simulated: the first cut (DIV = FB AND SEL, window from CLK) in scratch benches at tt, ss, ff
*   (see docs/notes/selcnt-prescaler-first-cut.md); this version in the closed loop
*   (benches/dev/swap.py, ring and counter as transistors, tt): locks, see
*   docs/notes/loop-integration.md.
*
.subckt ibrim_selcnt_inv A Y VDD VSS wn=0.4u wp=0.8u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_selcnt_inv

* NAND2: A on the nmos next to the output (the later, timing input)
.subckt ibrim_selcnt_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XMNA Y A nm VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB nm B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_selcnt_nand2

* NAND3: A on the nmos next to the output
.subckt ibrim_selcnt_nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
XMNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB n1 B n2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNC n2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_selcnt_nand3

* NOR2: A on the pmos next to the output
.subckt ibrim_selcnt_nor2 A B Y VDD VSS wn=0.4u wp=1.2u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A pm VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB pm B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_selcnt_nor2

* NOR3: A on the pmos next to the output
.subckt ibrim_selcnt_nor3 A B C Y VDD VSS wn=0.4u wp=1.2u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A pm1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB pm1 B pm2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPC pm2 C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_selcnt_nor3

* OAI21: Y = NOT((A1 + A2) * B)
.subckt ibrim_selcnt_oai21 A1 A2 B Y VDD VSS wn=0.6u wp=0.8u
XMN1 Y A1 nm VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 Y A2 nm VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN3 nm B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP1 Y A1 pm VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP2 pm A2 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP3 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_selcnt_oai21

* AOI222: Y = NOT(A1*B1 + A2*B2 + A3*B3); B1..B3 are the static mode selects
.subckt ibrim_selcnt_aoi222 A1 B1 A2 B2 A3 B3 Y VDD VSS wn=0.6u wp=1.2u
XMN1 Y A1 n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 n1 B1 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN3 Y A2 n2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN4 n2 B2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN5 Y A3 n3 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN6 n3 B3 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP1 Y A1 p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP2 Y B1 p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP3 p1 A2 p2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP4 p1 B2 p2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP5 p2 A3 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP6 p2 B3 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_selcnt_aoi222

* Positive-edge 9-transistor TSPC flop with a static output inverter: Q = D sampled at CK rising.
* Stage 1 (M1-M3) follows NOT D while CK is low; stage 2 (M4-M6) precharges Y while CK is low and
* evaluates Y = D at CK high; stage 3 (M7-M9) gives P = NOT D at CK high and holds it (dynamic)
* while CK is low. RST high pulls P low (Q high); CK must be low then (it is: CKC is gated by EN).
.subckt ibrim_selcnt_dff D CK RST Q VDD VSS
XM1 a D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2 X CK a VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM3 X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 Y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM5 Y X b VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XM6 b CK VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XM7 P Y VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XM8 P CK c VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM9 c Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 P RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMON Q P VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMOP Q P VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* wire load estimate (removed once the block is drawn)
Cw_x X VSS 1f
Cw_y Y VSS 1f
Cw_p P VSS 1f
Cw_q Q VSS 1.5f
.ends ibrim_selcnt_dff

* The same flop with its reset to Q = 0: RSTB low pulls P high (CK is low then, so stage 3's
* pull-down is off and nothing fights it).
.subckt ibrim_selcnt_dff0 D CK RSTB Q VDD VSS
XM1 a D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2 X CK a VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM3 X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 Y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM5 Y X b VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XM6 b CK VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XM7 P Y VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XM8 P CK c VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM9 c Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 P RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMON Q P VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMOP Q P VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* wire load estimate (removed once the block is drawn)
Cw_x X VSS 1f
Cw_y Y VSS 1f
Cw_p P VSS 1f
Cw_q Q VSS 1.5f
.ends ibrim_selcnt_dff0

.subckt ibrim_selcnt VDD VSS CLK FB N1 N0 EN SEL DIV OWN REFM REFD FREE
* enable and ratio decode (static): S6 = N1'N0', S8 = N1'N0, N1 selects 10 (so 11 -> 10)
XIEN EN ENB VDD VSS ibrim_selcnt_inv wn=0.4u wp=0.8u
XIN0 N0 N0B VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XS6 N1 N0 S6 VDD VSS ibrim_selcnt_nor2 wn=0.3u wp=0.6u
XS8 N1 N0B S8 VDD VSS ibrim_selcnt_nor2 wn=0.3u wp=0.6u
* start: ENF = EN retimed by FB's first rising edge (releases SEL), ENC = EN retimed by CLK's
* first rising edge (releases the counter, with CLK high, so its clock starts low)
XFEF EN FB EN ENF VDD VSS ibrim_selcnt_dff0
XFEC EN CLK EN ENC VDD VSS ibrim_selcnt_dff0
XIENC ENC ENCB VDD VSS ibrim_selcnt_inv wn=0.4u wp=0.8u
* clock: CKC = NOT CLK AND ENC (low until the counter is released)
XC1 CLK CLKB VDD VSS ibrim_selcnt_inv wn=0.75u wp=1.5u
XC2 CLKB ENC CKN VDD VSS ibrim_selcnt_nand2 wn=2u wp=1.2u
XC3 CKN CKC VDD VSS ibrim_selcnt_inv wn=2.5u wp=5u
* Johnson counter, flops trigger at CLK falling edge (CKC rising); reset state Q1..Q5 = 11000
XF1 D1 CKC ENCB Q1 VDD VSS ibrim_selcnt_dff
XF2 D2 CKC ENCB Q2 VDD VSS ibrim_selcnt_dff
XF3 Q2 CKC ENC Q3 VDD VSS ibrim_selcnt_dff0
XF4 Q3 CKC ENC Q4 VDD VSS ibrim_selcnt_dff0
XF5 Q4 CKC ENC Q5 VDD VSS ibrim_selcnt_dff0
* feedback D1 = NOT Qk (k = 3, 4, 5)
XFB Q3 S6 Q4 S8 Q5 N1 D1 VDD VSS ibrim_selcnt_aoi222
* self-correction D2 = Q1 AND (Q2 OR D1)
XSC Q2 D1 Q1 D2B VDD VSS ibrim_selcnt_oai21
XSCI D2B D2 VDD VSS ibrim_selcnt_inv wn=0.4u wp=0.8u
* decode of state Q1 Q2 = 1 0, gated by ENC and by FREE: Q2B = NOT Q2 AND ENC AND NOT FREE
XQ2I Q2 ENCB FREE Q2B VDD VSS ibrim_selcnt_nor3 wn=0.4u wp=1.2u
* window: SELW = FBD AND Q1 AND Q2B, FBD = FB after two inverters (~100 ps)
XFD1 FB FBX VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XFD2 FBX FBD VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XSEL FBD Q1 Q2B SELN VDD VSS ibrim_selcnt_nand3 wn=1.5u wp=1.5u
* SEL arms the ring's window: SEL = (Q1 AND Q2B) OR NOT ENF (held high until the start edge has
* passed); the ring opens its window at its own opposite edge inside it
XSELA Q1 Q2B SELAN VDD VSS ibrim_selcnt_nand2 wn=1u wp=1u
XSELO SELAN ENF SEL VDD VSS ibrim_selcnt_nand2 wn=1u wp=2u
* SELN's load as it was when SEL was NAND(SELN, ENF): an inverter input of that NAND2 input's
* devices (1.5u/3u; output unused), so that SELND, and so DIV's width, keep their timing (with
* SELN lighter, DIV narrowed to a pulse that the PFD's DN flop took late at tt and missed at ff;
* a NAND2 dummy with ENF on its other input stopped the operating point converging at ff)
XSELD SELN SELDUM VDD VSS ibrim_selcnt_inv wn=1.5u wp=3u
* DIV = NOT OWN AND the window: rises when the ring's own edge reaches the mux (OWN falls) in the
* Nth cycle; the window's complement SELN is delayed by two inverters (SELND) so that DIV is high
* for ~150 ps. REFD = NOT REFM: the same NOR, its second input at VSS as SELND is at DIV's edge.
XSD1 SELN SELNX VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XSD2 SELNX SELND VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XDN OWN SELND DIV VDD VSS ibrim_selcnt_nor2 wn=0.6u wp=3u
XRD REFM VSS REFD VDD VSS ibrim_selcnt_nor2 wn=0.6u wp=3u
* wire load estimate (removed once the block is drawn)
Cw_enb ENB VSS 1f
Cw_enf ENF VSS 1f
Cw_enc ENC VSS 1f
Cw_encb ENCB VSS 1f
Cw_n0b N0B VSS 1f
Cw_s6 S6 VSS 1f
Cw_s8 S8 VSS 1f
Cw_clkb CLKB VSS 1f
Cw_ckn CKN VSS 1f
Cw_ckc CKC VSS 2f
Cw_fbx FBX VSS 1f
Cw_fbd FBD VSS 1f
Cw_seln SELN VSS 1f
Cw_selan SELAN VSS 1f
Cw_seldum SELDUM VSS 1f
Cw_d1 D1 VSS 1f
Cw_d2b D2B VSS 1f
Cw_d2 D2 VSS 1f
Cw_q2b Q2B VSS 1f
Cw_sel SEL VSS 2f
Cw_div DIV VSS 2f
Cw_refd REFD VSS 2f
Cw_selnx SELNX VSS 1f
Cw_selnd SELND VSS 1f
.ends ibrim_selcnt
