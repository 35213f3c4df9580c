* ibrim_outbuf: output clock buffer that drives 200 fF of clock spine, with a glitch-free enable.
*
* Ports: VDD VSS IN OUT CKEN EN. CKEN (the logic's clk_en) and EN (the ring's enable, ibrim_core's EN
* net, the logic's ring_en) are ports added after the block list's VDD VSS IN OUT.
*
* Topology: OUT = IN AND q2 AND EN, gated so that OUT starts and stops on whole pulses.
*   Main path (non-inverting, tapered by about 3 a stage): inverter 0.5/1 um (n1 = NOT IN), NOR2
*   (n2 = NOR(n1, gb)), inverters 4.5/9 and 13.5/27 um (nmos/pmos, L = 0.13 um).
*   Gate: gb = NAND2(q2, EN), q2 = CKEN through two flops on IN's falling edge (n1 rising): CKEN is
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
*   EN low loads CKEN into both flops (S = NOT EN AND CKEN forces every latch to CKEN's 1, R = NOT EN
*   AND NOT CKEN to its 0, through a small pull-down or pull-up on each latch's storage node) and
*   holds gb high, so OUT is low whatever IN, CKEN and the flops held (power-up, a reset that drops
*   EN and CKEN at once). The logic holds clk_en low whenever ring_en is low (clk_en is high only in
*   lock and falls a reference cycle before ring_en), so on the chip this load is a reset: after EN
*   rises q2 is low, and CLKOUT stays low until clk_en rises and two falling edges of IN have passed.
*   It is a load and not a reset so that a deck that holds CKEN high from the operating point (the
*   loop, agreement and wake benches, which run the loop as the logic runs it once locked) has
*   CLKOUT from the ring's first cycle, as before the enable; a reset would cut the first two pulses
*   after the parked ring's start, and those benches read the REF-to-CLKOUT latency there.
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
* - Gate NAND2 2/2 um drives gb (the 6 um pmos and its wire) within the half period; the second
*   slave's inverter 0.6/1.2 um and its transmission gate 0.6/1.2 um (the pmos passes q2's fall,
*   which otherwise waits for c2) are the largest of the flops for the same reason; the rest of the
*   flops are near the minimum (0.15 to 0.4 um) and see only their own nets.
* - pmos twice the nmos width elsewhere for equal rise and fall (hole mobility about half).
* - Last stage 13.5/27 um in fingers of 4.5 um: rise/fall into 200 fF well under a tenth of the 1 ns
*   output period (below), so CLKOUT is a full-swing clock at 1 GHz.
* The flops' nets carry wire-load estimates like the main path's (marked below).
* Simulated (schematic; the outbuf bench, benches/outbuf.sp with benches/outbuf_post.py,
* `signoff sim signoff/ibrim.toml outbuf --corner tt,ss,ff -j 3`, 22 Dec; IN a square wave through
* 100 ohm and two inverters sized as the ring's output buffer, 8 fF more on IN, 200 fF on OUT), tt / ss
* / ff, before the enable in brackets:
*   delay IN to OUT (mean of rising and falling, at VDD / 2) 257.0 / 359.1 / 186.8 ps (212.7 / 298.9
*   / 154.3); rise/fall 10-90 % 70.3/60.3, 98.4/86.1, 50.4/45.3 ps; duty 49.9 / 49.2 / 49.9 %
*   (49.7 / 49.1 / 49.8); supply power at 1 GHz 0.576 / 0.512 / 0.648 mW (0.537 / 0.477 / 0.603);
*   all with CKEN and EN high.
*   Enable, CKEN stepped at 16 phases across the IN period at 1 GHz (8 rising, 8 falling edges) and
*   22 at 1.4 GHz (11 and 11): no runt at any corner; shortest high / low pulse at 1 GHz 497.0 / 500.5,
*   488.2 / 507.8, 497.0 / 501.1 ps, at 1.4 GHz (half period 357.1 ps) 353.7 / 357.8, 339.1 / 367.3,
*   354.1 / 358.2 ps; OUT's first pulse is the 2nd or 3rd ring cycle after CKEN rises, its last the
*   1st or 2nd after CKEN falls, at every corner and both frequencies; gb settled (within 10 % of
*   VDD) at most 309.8 / 431.4 / 221.9 ps after IN's fall at 1 GHz, 188.7 / 68.6 / 277.7 ps before
*   IN's rise, and 307.5 / 432.6 / 221.9 ps at 1.4 GHz, 48.2 / -75.5 / 134.8 ps before IN's rise: at
*   ss, 125 C, 1.4 GHz (a rate the ss ring does not reach: its fastest band tops out near 1.04 GHz)
*   the disabling change of gb ends 75.5 ps after IN rises but before n1 falls (n1 lags IN by about
*   90 ps there), no runt follows, and the first pulse after each enabling edge is 339.1 ps against
*   about 347 ps for the others. EN low, IN parked high or low, CKEN toggling: OUT at most 0.0046 /
*   0.0042 / 0.0055 mV (parked high) and 0.0025 / 0.0025 / 0.0036 mV (parked low).
*   At the corners' other temperature ends (`signoff sim signoff/ibrim.toml outbuf --corner ss
*   --at temp=-40` and `--corner ff --at temp=125`, 22 Dec), ss -40 C / ff 125 C: delay 347.4 / 202.1
*   ps, duty 49.3 / 49.7 %, power 0.513 / 0.660 mW; no runt; shortest high at 1.4 GHz 343.2 / 351.8
*   ps; first pulse the 2nd or 3rd ring cycle, last the 1st or 2nd; gb settled at most 419.5 / 239.3
*   ps after IN's fall at 1.4 GHz, -63.8 / +118.5 ps before IN's rise (+80.3 / +261.4 ps at 1 GHz).
*   Not run by a committed bench: mismatch; CKEN phases finer than 1/16 of the period (the first
*   flop's metastability was probed at ss, 1.4 GHz, 10 ps apart about its sampling instant in a
*   development run only); an EN fall while CKEN is high (an asynchronous reset).
*
* .PININFO VDD:B VSS:B IN:I OUT:O CKEN:I EN:I
.subckt ibrim_outbuf_inv VDD VSS A Y wn=0.3u wp=0.6u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_outbuf_inv
.subckt ibrim_outbuf_nor2 VDD VSS A B Y wn=0.3u wp=0.6u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A pm VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB pm B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_outbuf_nor2
.subckt ibrim_outbuf_nand2 VDD VSS A B Y wn=0.4u wp=0.4u
XMNA Y A nm VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB nm B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_outbuf_nand2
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
* the load while EN is low: S = NOT EN AND CKEN, R = NOT EN AND NOT CKEN
Xckb VDD VSS CKEN ckb ibrim_outbuf_inv wn=0.2u wp=0.3u
Xr VDD VSS EN CKEN r ibrim_outbuf_nor2 wn=0.2u wp=0.6u
Xs VDD VSS EN ckb s ibrim_outbuf_nor2 wn=0.2u wp=0.6u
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
* the gate: gb = NAND2(q2, EN)
Xg VDD VSS q2 EN gb ibrim_outbuf_nand2 wn=2u wp=2u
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
.ends ibrim_outbuf
