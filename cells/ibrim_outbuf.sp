* ibrim_outbuf: output clock buffer that drives 200 fF of clock spine, with a glitch-free enable.
*
* Ports: VDD VSS IN OUT CKEN EN. CKEN (the logic's clk_en) and EN (ibrim_core's enr, the ring's
* retimed enable) are ports added after the block list's VDD VSS IN OUT.
*
* Topology: OUT = IN AND q2, gated so that OUT starts and stops on whole pulses.
*   Main path (non-inverting, tapered by about 3 a stage): inverter 0.5/1 um (n1 = NOT IN), NOR2
*   (n2 = NOR(n1, gb)), inverters 4.5/9 and 13.5/27 um (nmos/pmos, L = 0.13 um).
*   Gate: gb = NOT q2, q2 = CKEN through two flops on IN's falling edge (n1 rising): CKEN is
*   asynchronous to IN (clk_en is a flop on the 100 MHz reference); the first flop (q1) has a whole
*   IN period to resolve metastability before the second samples it; q2 changes just after IN falls,
*   while IN (and so n2) is low, and gb has settled before IN rises again, so OUT's pulses are whole.
*   Flops: static master-slave, a transmission gate into each latch and a clocked feedback.
*   Masters are transparent while IN is high, slaves while IN is low, on clocks taken along one
*   chain from n1: c = NOT n1, cb = NOT c, cd = NOT cb, and c2 = NOT n1. The first flop is the usual
*   pair (master on c and cb, slave on cb and c). The second flop's slave opens on n1 itself (its
*   nmos) and c2 (its pmos), so that q2 changes as early as it can after IN falls; its master opens
*   on cb (pmos) and cd (nmos), one and two inverters later, so that at IN's rise the slave is shut
*   before the master can pass a new q1. At IN's fall that master shuts after the slave opened; q1
*   reaches it through four small inverters (hold: the first flop's q1 changes only after its own
*   slave opens, and then through the chain), and the master's gate is 0.6 um a side so that q1 is
*   through it within IN's high half even when the first flop was slow to resolve.
*   EN acts through the flops only, never on the gate. Once EN has been low for the load's delay
*   (enld = EN through a short inverter and three inverters that are slow on EN's fall and quick
*   on its rise; 3.7 / 5.1 / 7.9 ns at ff / tt / ss, below), ld = NOR(EN, enld) loads CKEN into
*   both flops (S = ld AND CKEN forces every latch to CKEN's 1, R = ld AND NOT CKEN to its 0,
*   through a small pull-down or pull-up on each latch's storage node); EN's rise ends the load at
*   once (ld falls 28 to 41 ps after EN rises), and enld follows EN's rise within 0.8 to 1.5 ns, so
*   the delay starts whole at each fall of EN, however short EN's high spell was.
*   Why: EN (enr) also parks the ring, which stops on OUT low within a ring cycle (its header),
*   so the load comes with IN parked low and changes q2 only where IN holds OUT low: EN's change
*   itself never cuts an OUT pulse, whatever IN's level. The cut before this one gated OUT with
*   gb = NAND2(q2, EN): with CKEN high, EN falling inside IN's high half cut OUT's pulse (a pulse
*   of 160 ps, a third of IN's, in the outbuf bench's EN sweep at tt; that bench counts 11 runts on
*   it, none on this one). The delay is longer than two IN periods at 1 GHz and the ring's last
*   edge after enr's fall at every corner, so that where IN still runs (the bench) the flops have
*   taken CKEN before the load comes, and the load changes nothing.
*   On the chip the logic holds clk_en low whenever ring_en is low (clk_en is high only in lock and
*   falls a reference cycle before ring_en), so the flops hold q2 low before enr falls and the load
*   is a reset (power-up: EN and CKEN low at the operating point); after EN rises q2 is low, and
*   CLKOUT stays low until clk_en rises and two falling edges of IN have passed. A deck that holds
*   CKEN high from the operating point (the loop, agreement and wake benches) has q2 high from the
*   load, so CLKOUT follows the ring from its first cycle after the parked start, as before.
*   EN low does not hold OUT low by itself: with CKEN high, OUT is IN (the ring parked: low).
*   What the load leaves: CKEN changing while the load acts (EN low for longer than its delay)
*   reaches q2 at once, which is whole only with IN parked (on the chip EN low parks the ring, and
*   clk_en is low then); and the ring's own park: a ring pulse cut by enr's fall reaches OUT when
*   q2 is high at that fall, which on the chip happens only where a reset drops clk_en and ring_en
*   at once and enr falls within about two IN periods of it (the note "The output buffer's enable
*   and the ring's park").
* Reasons for the sizes:
* - First stage 0.5/1 um as before the enable: IN's load is the same device (~2.5 fF, estimated from
*   its gate area; not simulated), so the ring's internal buffer (which drives OUT to the counter,
*   the prescaler and this input) sees the same load. The flops' clocks hang on n1 (the NOR's n1
*   pair 1.3 + 4 um, the clock inverters c and c2 0.4/0.8 um each, the second slave's 0.6 um nmos),
*   not on IN; n1 is therefore slower than before, and the delay IN to OUT longer (below).
* - NOR2 in place of the 1.5/3 um inverter: n1's nmos 1.3 um, the pmos stack 4 um (n1, next to n2)
*   over 6 um (gb, next to VDD, two fingers each); gb's nmos 0.3 um only holds n2 low. The stack's
*   series pmos set the rise of n2 and the nmos its fall: these widths give a duty cycle of
*   49.2 to 49.9 % at 1 GHz (below). Gating at the second stage keeps IN's device unchanged (a
*   NAND at the first stage would load IN more); the gate needs OUT = IN AND g at a node in phase with
*   IN, hence a NOR of n1.
* - Gate inverter 1/2 um drives gb (the 6 um pmos and its wire) within the half period: the pull-up
*   of the NAND2 2/2 um it replaces (one 2 um pmos), and a 1 um pull-down for the NAND's two 2 um
*   nmos in series; the second slave's inverter 0.6/1.2 um and its transmission gate 0.6/1.2 um (the
*   pmos passes q2's fall, which otherwise waits for c2) are the largest of the flops for the same
*   reason; the rest of the flops are near the minimum (0.15 to 0.4 um) and see only their own nets.
* - The load's delay: three inverters whose slow device (the one that moves enld towards EN's low)
*   is 0.3 um wide at L = 4 um and whose other is 0.3 or 0.6 um at L = 0.13 um; each slow device
*   charges the next stage's 1.2 um2 long gate. L = 4 um puts the delay at 3.7 ns at ff, -40 C
*   (2.3 ns are enough for two 1 GHz periods and the flops), 4.8 ns at ss, -40 C, 6.7 ns at ff,
*   125 C, and 7.9 ns at ss, 125 C, within the bench's 10 ns low spells and the logic's reset (four
*   reference cycles); L = 2.5 um gave 1.6 ns at ff. No static current. EN's load is a 0.15/0.3 um
*   inverter and one 0.3/0.6 um NOR input (1.35 um of gate width; the NAND2 and the two NOR
*   inputs it replaces were 5.6 um), a lighter load on the enr net. The delays were measured on
*   the cell alone (EN stepped through 50 ohm into 30 fF, IN parked low; a development deck, not
*   committed), at ld's mid-rail.
* - pmos twice the nmos width elsewhere for equal rise and fall (hole mobility about half).
* - Last stage 13.5/27 um in fingers of 4.5 um: rise/fall into 200 fF well under a tenth of the 1 ns
*   output period (below), so CLKOUT is a full-swing clock at 1 GHz.
* The flops' nets carry wire-load estimates like the main path's (marked below).
* Simulated (schematic; the outbuf bench, benches/outbuf.sp with benches/outbuf_post.py,
* `signoff sim signoff/ibrim.toml outbuf --corner C` for C = tt, ss, ff, 22 Dec, one run each; IN a
* square wave through 100 ohm and two inverters sized as the ring's output buffer, 8 fF more on IN,
* 200 fF on OUT), tt / ss / ff, with EN on the gate (the cell before this one) in brackets:
*   delay IN to OUT (mean of rising and falling, at VDD / 2) 257.0 / 359.1 / 186.8 ps (257.0 /
*   359.1 / 186.8); rise/fall 10-90 % 70.3/60.3, 98.4/86.1, 50.4/45.3 ps (the same); duty 49.9 /
*   49.2 / 49.9 % (the same); supply power at 1 GHz 0.576 / 0.512 / 0.648 mW (0.576 / 0.512 /
*   0.648); all with CKEN and EN high.
*   Runts (as the post's docstring defines them: a partial pulse that crosses 10 % or 90 % of VDD
*   and turns back, or a whole pulse shorter than 0.9 of IN's same-level width): none at any corner
*   in any sweep (runt_count 0; no partial pulse): CKEN stepped at 16 phases at 1 GHz and 12 rising
*   and 11 falling edges at 1.4 GHz with EN high; EN falling and rising at 16 phases each with CKEN
*   high (no pulse lost: OUT follows IN throughout); CKEN falling with EN at 16 phases (a reset).
*   The least whole pulse over all sweeps 98.6 / 95.1 / 99.0 % of IN's (the first pulse after an
*   enabling CKEN edge at 1.4 GHz); at 1 GHz the shortest high / low pulse 497.0 / 500.5, 488.2 /
*   507.8, 497.0 / 501.1 ps, in the EN sweep 499.3 / 500.6, 491.8 / 508.0, 498.7 / 501.2 ps. On the
*   cell before this one the same bench at tt counts 11 runts (8 in the EN sweep, 3 in the reset
*   sweep; the shortest whole pulse 160.2 ps) and 157 pulses lost in the EN sweep.
*   OUT's first pulse is the 2nd or 3rd ring cycle after CKEN rises and its last the 1st or 2nd
*   after CKEN falls, at every corner, at both rates and in the reset sweep (the post of these
*   runs' waveforms read again after its last change, which counts no edge within six IN periods
*   of the record's end); gb settled (within 10 %
*   of VDD) at most 288.6 / 401.4 / 206.5 ps after IN's fall at 1 GHz, 209.9 / 98.6 / 293.1 ps
*   before IN's rise, and 68.2 / -44.4 / 150.3 ps before IN's rise at 1.4 GHz (with the NAND2: 188.7
*   / 68.6 / 277.7 ps and 48.2 / -75.5 / 134.8 ps): at ss, 125 C, 1.4 GHz (a rate the ss ring does
*   not reach: its fastest band tops out near 1.04 GHz) the disabling change of gb ends 44.4 ps
*   after IN rises, before n1 falls, and no runt follows. EN and CKEN low, IN parked high: OUT at
*   most 0.0001 / 0.0007 / 0.0000 mV; EN low, IN parked low, CKEN toggling: 0.015 / 0.013 / 0.018
*   mV.
*   Not run by a committed bench: the temperature ends (ss -40 C, ff 125 C; the load's delay alone
*   was measured there, above); mismatch; CKEN or EN phases finer than 1/16 of the period (the first
*   flop's metastability was probed at ss, 1.4 GHz, 10 ps apart about its sampling instant in a
*   development run of the cell before this one only); the ring driving IN (a development probe,
*   the note "The output buffer's enable and the ring's park").
*
* .PININFO VDD:B VSS:B IN:I OUT:O CKEN:I EN:I
.subckt ibrim_outbuf_inv VDD VSS A Y wn=0.3u wp=0.6u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_outbuf_inv
* inverters whose one device has a long channel: _sf falls slowly (long nmos) and rises at once,
* _sr rises slowly (long pmos) and falls at once (the load's delay, on EN's fall only)
.subckt ibrim_outbuf_inv_sf VDD VSS A Y wn=0.3u wp=0.3u lc=4u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={lc} ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_outbuf_inv_sf
.subckt ibrim_outbuf_inv_sr VDD VSS A Y wn=0.3u wp=0.6u lc=4u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={lc} ng=1
.ends ibrim_outbuf_inv_sr
.subckt ibrim_outbuf_nor2 VDD VSS A B Y wn=0.3u wp=0.6u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A pm VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB pm B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_outbuf_nor2
* latch transparent while G is high (GB low): X = D through a transmission gate, Y = NOT X,
* held through F = NOT Y and a second gate while G is low; X forced high by FHB low, low by FL high
.subckt ibrim_outbuf_latch VDD VSS D Y G GB FL FHB wt=0.3u wtp=0.3u wn=0.3u wp=0.6u wf=0.4u
XMTN D G X VSS sg13_lv_nmos w={wt} l=0.13u ng=1
XMTP D GB X VDD sg13_lv_pmos w={wtp} l=0.13u ng=1
XMN Y X VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y X VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMFN F Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMFP F Y VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
XMBN F GB X VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMBP F G X VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
XMSL X FL VSS VSS sg13_lv_nmos w={wf} l=0.13u ng=1
XMSH X FHB VDD VDD sg13_lv_pmos w={wf} l=0.13u ng=1
.ends ibrim_outbuf_latch

.subckt ibrim_outbuf VDD VSS IN OUT CKEN EN
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 n1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* stage 2: n2 = NOR2(n1, gb)
XN2 n2 n1 VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
XN2g n2 gb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 n2 n1 p2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XP2g p2 gb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XN3 n3 n2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XP3 n3 n2 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=2
XN4 OUT n3 VSS VSS sg13_lv_nmos w=13.5u l=0.13u ng=3
XP4 OUT n3 VDD VDD sg13_lv_pmos w=27u l=0.13u ng=6
* clocks along one chain from n1 (IN inverted): c = NOT n1 and c2 = NOT n1 (IN's phase), cb = NOT c
* (n1's phase), cd = NOT cb (IN's phase). The first flop is the usual pair (master on c and cb,
* slave on cb and c); the second flop's slave opens and shuts on n1 (nmos) and c2 (pmos), its master
* on cb (pmos) and cd (nmos), so that at IN's rise the slave is shut before the master opens
Xc VDD VSS n1 c ibrim_outbuf_inv wn=0.4u wp=0.8u
Xcb VDD VSS c cb ibrim_outbuf_inv wn=0.4u wp=0.8u
Xcd VDD VSS cb cd ibrim_outbuf_inv wn=0.3u wp=0.6u
Xc2 VDD VSS n1 c2 ibrim_outbuf_inv wn=0.4u wp=0.8u
* the load once EN has been low for the delay: ld = NOT EN AND NOT enld, enld = EN through a short
* inverter and three inverters each slow on EN's fall (a long device) and quick on its rise;
* ldb = NOT ld; S = ld AND CKEN, R = ld AND NOT CKEN
Xe0 VDD VSS EN enb ibrim_outbuf_inv wn=0.15u wp=0.3u
Xe1 VDD VSS enb e1 ibrim_outbuf_inv_sf
Xe2 VDD VSS e1 e2 ibrim_outbuf_inv_sr
Xe3 VDD VSS e2 enld ibrim_outbuf_inv_sf
Xld VDD VSS EN enld ld ibrim_outbuf_nor2 wn=0.3u wp=0.6u
Xldb VDD VSS ld ldb ibrim_outbuf_inv wn=0.3u wp=0.6u
Xckb VDD VSS CKEN ckb ibrim_outbuf_inv wn=0.2u wp=0.3u
Xr VDD VSS ldb CKEN r ibrim_outbuf_nor2 wn=0.2u wp=0.6u
Xs VDD VSS ldb ckb s ibrim_outbuf_nor2 wn=0.2u wp=0.6u
Xrb VDD VSS r rb ibrim_outbuf_inv wn=0.3u wp=0.6u
Xsb VDD VSS s sb ibrim_outbuf_inv wn=0.3u wp=0.6u
* flops: master transparent while IN is high, slave while IN is low
*   master X = D: high for S (FHB = sb), low for R (FL = r); slave X = NOT D: low for S, high for R
Xm1 VDD VSS CKEN m1 c cb r sb ibrim_outbuf_latch
Xs1 VDD VSS m1 q1 cb c s rb ibrim_outbuf_latch
* q1 to the second flop through four small inverters: at IN's fall the second master shuts on cb
* and cd after the second slave opened on n1, so q1 must not arrive there before (hold)
Xd1 VDD VSS q1 q1x ibrim_outbuf_inv wn=0.15u wp=0.2u
Xd2 VDD VSS q1x q1y ibrim_outbuf_inv wn=0.15u wp=0.2u
Xd3 VDD VSS q1y q1z ibrim_outbuf_inv wn=0.15u wp=0.3u
Xd4 VDD VSS q1z q1d ibrim_outbuf_inv wn=0.3u wp=0.6u
Xm2 VDD VSS q1d m2 cd cb r sb ibrim_outbuf_latch wt=0.6u wtp=0.6u wn=0.6u wp=1.2u
Xs2 VDD VSS m2 q2 n1 c2 s rb ibrim_outbuf_latch wt=0.6u wtp=1.2u wn=0.6u wp=1.2u
* the gate: gb = NOT q2
Xg VDD VSS q2 gb ibrim_outbuf_inv wn=1u wp=2u
Cw_n1 n1 VSS 1f
Cw_n2 n2 VSS 2f
Cw_n3 n3 VSS 3f
Cw_out OUT VSS 5f
Cw_gb gb VSS 2f
Cw_c c VSS 2f
Cw_cb cb VSS 2f
Cw_cd cd VSS 1f
Cw_c2 c2 VSS 1f
Cw_q2 q2 VSS 1f
Cw_ldb ldb VSS 1f
.ends ibrim_outbuf
