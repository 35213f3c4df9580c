* ibrim_selcnt: TSPC select counter of ring edges (SEL arms every Nth cycle, DIV = the ring's own
* edge inside the window)
*
* .PININFO VDD:B VSS:B CLK:I FB:I N1:I N0:I EN:I SEL:O DIV:O OWN:I REFM:I REFD:O FREE:I REF:I
* .PININFO ENI:I ENR:O RSTN:I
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
*   REF   the reference at the IP's pin (ungated: the enable retimer's clock; ~1.5 fF, one
*         inverter's gate)
*   ENI   the logic's ring_en (ibrim_core's EN pin): changes a flop's clock-to-Q after a REF
*         rising edge (0.2 to 0.43 ns)
*   ENR   ENI retimed into REF's low half (below): in ibrim_core the enable of the ring, this
*         counter (its EN), the prescaler, the PFD and the output buffer (~40 fF with its wire)
*   RSTN  the chip's reset, active low (ibrim_core's RSTN, the same net as the logic's rst_n):
*         low, it clears the retimer at once, ENR low whatever REF and ENI do (~3 fF, one
*         inverter n0.6/p1.2)
*   (OWN, REFM and REFD are ports added to the block list's nine, for the matched PFD inputs;
*   FREE is added for the logic's band search; REF, ENI, ENR and RSTN (the last) are added for
*   the enable's retimer, which lives here as the one leaf cell beside the ring that can take
*   REF itself: the PFD and the sampler see only REFD, which EN gates, and a retimer clocked by
*   a gated REF would never start. The retimer is a separate part of the cell: the counter's
*   own EN is its port, which ibrim_core ties to ENR, so benches that drive the ring and counter
*   directly (the pfd and capture benches) keep their own EN and leave ENR unused, with RSTN
*   on a source of their own)
*
* Topology
*   Enable retimer (REF, ENI, RSTN -> ENR). Why: the parked ring starts at its EN, not at a REF
*     edge, when EN rises while REF is high or within a few tenths of a ns after REF's fall, and
*     the logic's ring_en rises a clock-to-Q after REF's rise; the ring waits for the next REF
*     rising edge (the start the loop is built for) when EN rises later in REF's low half (The
*     pump settled before it drives, section 2). With the retimer bypassed and EN rising t after
*     REF's fall (benches/dev/en_threshold.py on the loop bench's deck, the drawn ring's
*     extraction, 22 Dec) the ring started at EN up to t = 0.3 ns and waited from 0.4 ns on at
*     tt (0.4 / 0.5 ns at ss, 125 C; 0.2 / 0.3 ns at ff, -40 C), and still waited with EN 0.5 ns
*     before REF's rise (t = 4.5 ns, its first edge 70 ps later than at t = 1 ns at tt). So ENI
*     is sampled at REF's falling edge by a static master-slave flop and delayed by four
*     long-channel inverters, and ENR changes 1.54 to 3.37 ns after REF's fall (ff, -40 C to ss,
*     125 C; the retimer bench, under Simulated), inside REF's low half, and only there,
*     whatever ENI does; RSTN low clears it at once.
*     Clocks: rfb = NOT REF, rfa = NOT rfb (two inverters n0.3/p0.6). Clear: rcl = NOT RSTN,
*     rclb = NOT rcl (two inverters n0.6/p1.2; rcl high and rclb low clear).
*     Master (transparent while REF is high): ENI -> enib -> enid (two inverters, n0.3/p0.6) ->
*     transmission gate (nmos rfa, pmos rfb) -> x; y = NOT x; held while REF is low through
*     f = NOR(y, rcl) = x AND RSTN and a second gate (nmos rfb, pmos rfa). While REF is low the
*     input gate is shut, so an ENI rise, fall or glitch then reaches x only in REF's next high
*     half; RSTN low clears x while REF is low. Slave (transparent while REF is low): y -> gate
*     (nmos rfb, pmos rfa) -> z; q = NOR(z, rcl) = NOT z AND RSTN; held while REF is high through
*     g = NOT q and a gate (nmos rfa, pmos rfb). RSTN low forces q low at once, whatever REF does.
*     (The retimer before the clear held the master with NOR(y, NOT ENI): ENI low cleared x while
*     REF was low, and the open slave passed an ENI fall in REF's low half at once, the one place
*     the retimer exists to avoid: The enable retimer's clear and its held-off fall.)
*     Timing: ENI changing at any time in REF's high half reaches q at REF's next fall; ENI
*     changing in the low half reaches q at the fall after the next high half. The flop's race
*     is ENI changing within a gate delay of REF's fall, 4.5 ns after the logic's ring_en
*     changes: ENI rising 100 ps before the fall went to ENR 0.24 ns later than the usual
*     delay, and 50 ps before it at the next fall (tt; the retimer bench, copy b); either is a
*     change in REF's low half. At REF's rise the slave's nmos is shut by rfb one inverter after
*     REF, when the master's pmos opens; x then needs its inverter y and the slave's pmos (shut
*     one inverter later) to reach z, and ENI itself two more inverters: ENI changing at the REF
*     rise itself (a clock-to-Q of zero) went to ENR after that high half's fall (the retimer
*     bench, copy a).
*     The clear: every stage is cleared at once to its level with q low (q by its NOR, the four
*     delay stages by a short series device that opens their pull and a short parallel one that
*     forces the cleared level, rb1 by its NAND), so ENR falls 0.19 to 0.37 ns after RSTN (ff,
*     -40 C to ss, 125 C; the retimer bench, copy d) whether REF runs or is stopped, and a
*     clear shorter than the delay (1 ns in the bench) leaves no earlier level in the chain to
*     come out after it. At the operating point with RSTN low (the chip's reset at power-up)
*     the retimer's state is the cleared one whatever REF's level; after RSTN rises, ENR follows
*     ENI from the next REF fall.
*     Delay: q -> four inverters n0.3/p0.6 at L = 0.95 um (XD1..XD4) -> NAND2(rd4, rclb) n1/p1 and
*     an inverter n1.5/p3 at L = 0.13 um -> ENR. Long channels set the delay with little spread
*     over the corners (1.54 to 3.37 ns, a ratio of 2.2), with no bias and no static current, and
*     a small threshold mismatch (a 0.3 x 0.95 um nmos: computed 3.9 mV um / sqrt(WL) = 7 mV; not
*     simulated); the buffers give ENR a sharp edge into the EN net (35 fF in the retimer bench,
*     the value that matched ENR's rise in the whole loop at tt).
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
*   Retimer: clock inverters XRT1, XRT2 n0.3/p0.6 (REF sees one minimum gate pair; rfa and rfb
*     each drive four 0.3 um gates); ENI's inverters XRE1, XRE2 n0.3/p0.6; transmission gates
*     0.3 um (inputs) and 0.2 um (feedback: weaker than the input gates, so nothing fights a
*     change); y's inverter n0.3/p0.6, the master's NOR n0.2/p0.4 and g's inverter n0.2/p0.3
*     (hold only); the slave's NOR n0.3/p1.2 (its two series pmos as strong as one 0.6 um, the
*     inverter it replaces). The clear's inverters XRC1, XRC2 n0.6/p1.2: rcl carries about 9 um
*     of gate (XRC2, the two NORs and the clear devices of XD2, XD4), rclb about 5 um (XD1, XD3,
*     XRB1).
*     XD1..XD4 n0.3/p0.6 at L = 0.95 um: each drives the next one's ~0.85 um2 of gate (about
*     10 fF, estimated from the gate area) with the current of a 0.95 um channel, about 0.3 to
*     0.7 ns a stage. Each has a series clear device at L = 0.13 um on the side that its cleared
*     level shuts (nmos 1.2 um in XD1 and XD3, pmos 2.4 um in XD2 and XD4: an L/W of a thirtieth
*     of the long device's) and a parallel one on the other side (pmos or nmos 0.3 um). With
*     series devices of half that width and L = 1 um the delay was 2.378 / 2.459 ns at tt against
*     2.151 / 2.328 before the clear; at 1.2 / 2.4 um and L = 0.95 um it is back to 2.156 /
*     2.290 (tt), 3.195 / 3.369 (ss, 125 C), 1.545 / 1.645 (ff, -40 C) (a one-copy development
*     deck of the bench's first two events, 22 Dec), so the loop sees ENR where it did. Four
*     stages keep the delay above 1.5 ns at ff, -40 C, five times the ring's threshold there,
*     and 0.63 ns short of REF's next rise at ss, 125 C at 60 % duty. XRB1 NAND2 n1/p1 (its series
*     nmos as strong as the 0.5 um inverter it replaces) and XRB2 n1.5/p3 drive ENR (~40 fF) at
*     a fan-out of about 3 a stage.
*
* Simulated, the enable retimer (the retimer bench, benches/retimer.sp, `signoff sim
*   signoff/ibrim.toml retimer --corner C [--at temp=T] --out DIR`, 22 Dec; schematic, six copies
*   of the cell, ENR into 35 fF, REF, ENI and RSTN through 50 ohm): ENR's rise / fall after REF's
*   fall 2.156 / 2.290 ns at tt, 3.195 / 3.369 at ss, 125 C, 1.544 / 1.645 at ff, -40 C; 1.853 /
*   1.972 at tt, -40 C, 2.644 / 2.780 at tt, 125 C, 2.297 / 2.443 at ss, -40 C, 2.262 / 2.370 at
*   ff, 125 C; at all seven, every change in REF's low half, none wrong or missing: an ENI rise
*   or fall in the low half (held to the fall after the next high half), glitches of 100 and
*   300 ps there (no change), ENI rising 200 to 50 ps before REF's fall (at that fall or the
*   next; the race added at most 0.42 ns, ss, -40 C), REF stopped high and stopped low with ENI
*   falling (no change until REF's next fall), REF at 40 % and 60 % duty (the least margin to
*   REF's next rise 0.63 ns, ss, 125 C at 60 %), and the clear (ENR low 0.19 to 0.37 ns after
*   RSTN falls, with REF running or stopped high, and after a 1 ns clear up again only after the
*   next REF fall). A 200 ps clear at ss, 125 C did not reach ENR (no change at all); the bench's
*   short clear is 1 ns. The ring's enable threshold, with the retimer bypassed
*   (benches/dev/en_threshold.py): 0.4 ns at tt, 0.5 ns at ss, 125 C, 0.3 ns at ff, -40 C, so
*   the least delay keeps 1.24 ns (ff, -40 C) to 2.70 ns (ss, 125 C) over it. On the retimer of
*   before the clear the bench fails (the note The enable retimer's clear and its held-off fall).
*   In the whole loop (the loop bench, `signoff sim signoff/ibrim.toml loop --corner C`, the drawn
*   ring's extraction, 22 Dec): ENR 2.182 ns after REF's fall at tt (2.178 before the clear),
*   3.230 at ss, 1.565 at ff (the loop deck cut to 12 ns); the ring starts from the REF edge
*   after ring_en's, no cycle lost, lock_error_ps 1.39 / 0.76 / 3.94, lock_spread_ps 1.00 /
*   0.23 / 0.99, spur_dbc -48.41 / -48.73 / -46.18, power_mw 2.085 / 1.982 / 2.539 at tt / ss /
*   ff.
*   Not simulated: mismatch of the retimer; the extracted cell (it is not drawn).
* Simulated: the first cut (DIV = FB AND SEL, window from CLK) in scratch benches at tt, ss, ff
*   (see docs/notes/selcnt-prescaler-first-cut.md); this version in the closed loop
*   (benches/dev/swap.py, ring and counter as transistors, tt): locks, see
*   docs/notes/loop-integration.md.
*
.subckt ibrim_selcnt_inv A Y VDD VSS wn=0.4u wp=0.8u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_selcnt_inv

* inverter with its channel length as a parameter (the retimer's delay stages)
.subckt ibrim_selcnt_invl A Y VDD VSS wn=0.3u wp=0.6u lc=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={lc} ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={lc} ng=1
.ends ibrim_selcnt_invl

* long-channel inverter whose output a clear forces high: CB low turns on the parallel pmos and
* shuts the series nmos (both short and wide, so the stage's delay is the long devices')
.subckt ibrim_selcnt_invl_hi A Y CB VDD VSS wn=0.3u wp=0.6u lc=1u
XMN Y A ns VSS sg13_lv_nmos w={wn} l={lc} ng=1
XMNC ns CB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={lc} ng=1
XMPC Y CB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends ibrim_selcnt_invl_hi

* long-channel inverter whose output a clear forces low: C high turns on the parallel nmos and
* shuts the series pmos
.subckt ibrim_selcnt_invl_lo A Y C VDD VSS wn=0.3u wp=0.6u lc=1u
XMP Y A ps VDD sg13_lv_pmos w={wp} l={lc} ng=1
XMPC ps C VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={lc} ng=1
XMNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends ibrim_selcnt_invl_lo

* transmission gate A - Y, on while G is high (GB low)
.subckt ibrim_selcnt_tg A Y G GB VDD VSS w=0.3u
XMN A G Y VSS sg13_lv_nmos w={w} l=0.13u ng=1
XMP A GB Y VDD sg13_lv_pmos w={w} l=0.13u ng=1
.ends ibrim_selcnt_tg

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

.subckt ibrim_selcnt VDD VSS CLK FB N1 N0 EN SEL DIV OWN REFM REFD FREE REF ENI ENR RSTN
* enable retimer: ENR = ENI sampled at REF's falling edge (static master-slave flop), then
* delayed by four long-channel inverters; RSTN low clears every stage of it at once (ENR low)
XRT1 REF rfb VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XRT2 rfb rfa VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XRE1 ENI enib VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XRE2 enib enid VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
* the clear: rcl = NOT RSTN (high clears), rclb = NOT rcl (low clears)
XRC1 RSTN rcl VDD VSS ibrim_selcnt_inv wn=0.6u wp=1.2u
XRC2 rcl rclb VDD VSS ibrim_selcnt_inv wn=0.6u wp=1.2u
* master, transparent while REF is high; held while REF is low through f = x AND NOT rcl
XRTM enid rx rfa rfb VDD VSS ibrim_selcnt_tg w=0.3u
XRMY rx ry VDD VSS ibrim_selcnt_inv wn=0.3u wp=0.6u
XRMF ry rcl rf VDD VSS ibrim_selcnt_nor2 wn=0.2u wp=0.4u
XRTF rf rx rfb rfa VDD VSS ibrim_selcnt_tg w=0.2u
* slave, transparent while REF is low; q = NOR(z, rcl)
XRTS ry rz rfb rfa VDD VSS ibrim_selcnt_tg w=0.3u
XRSQ rz rcl rq VDD VSS ibrim_selcnt_nor2 wn=0.3u wp=1.2u
XRSG rq rg VDD VSS ibrim_selcnt_inv wn=0.2u wp=0.3u
XRTG rg rz rfa rfb VDD VSS ibrim_selcnt_tg w=0.2u
* delay: four inverters at L = 1 um, then two buffers; each stage cleared to its state at q = 0
XD1 rq rd1 rclb VDD VSS ibrim_selcnt_invl_hi wn=0.3u wp=0.6u lc=0.95u
XD2 rd1 rd2 rcl VDD VSS ibrim_selcnt_invl_lo wn=0.3u wp=0.6u lc=0.95u
XD3 rd2 rd3 rclb VDD VSS ibrim_selcnt_invl_hi wn=0.3u wp=0.6u lc=0.95u
XD4 rd3 rd4 rcl VDD VSS ibrim_selcnt_invl_lo wn=0.3u wp=0.6u lc=0.95u
XRB1 rd4 rclb rb1 VDD VSS ibrim_selcnt_nand2 wn=1u wp=1u
XRB2 rb1 ENR VDD VSS ibrim_selcnt_inv wn=1.5u wp=3u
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
Cw_rfb rfb VSS 1f
Cw_rfa rfa VSS 1f
Cw_rx rx VSS 1f
Cw_ry ry VSS 1f
Cw_rz rz VSS 1f
Cw_rq rq VSS 1f
Cw_rd1 rd1 VSS 1f
Cw_rd2 rd2 VSS 1f
Cw_rd3 rd3 VSS 1f
Cw_rd4 rd4 VSS 1f
Cw_rb1 rb1 VSS 1f
Cw_rcl rcl VSS 1.5f
Cw_rclb rclb VSS 1.5f
.ends ibrim_selcnt
