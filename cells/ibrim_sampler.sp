* ibrim_sampler: early/late flop at realignment. EARLY is high when the ring's replaced edge (DIV
* rising) came before the reference edge (REF rising).
*
* Topology: DIV clocks a positive-edge 9-transistor TSPC flop that samples REF; EARLY = NOT(the
*   sampled REF), taken from the flop's internal node P (P = NOT D after the edge) through two
*   static inverters. If REF is still low when DIV rises, DIV came first: EARLY = 1. REF is a 50 %
*   duty 100 MHz clock, so the sampled level is stable for 5 ns on either side of its edge.
*   Both inputs first pass a matched inverter pair (the same sizes on REF and DIV), so the flop
*   sees the two edges with the same slope whatever drives the pins.
*   The flop holds its state dynamically between DIV edges (10 ns; the held node's leakage is pA,
*   well under a mV in 10 ns on ~3 fF), and stage 1 follows REF while DIV is low.
* Decision offset (first cut, not yet centred): the TSPC flop decides "REF was low" only if REF
*   stays low ~20 ps after its clock edge (its stage 2 must discharge first), so EARLY flips at
*   DIV - REF = -22 ps (tt), -27 ps (ss), -16 ps (ff) (scratch deck: REF and DIV pulses through
*   100 ohm, offsets in 4 ps steps, two samples each). Three resizings of the input pairs (a
*   weaker REF driver, a weaker DIV driver, two more REF inverters) moved it the wrong way or by
*   +60 ps, because the flop's nmos reacts to the input slope, not to its mid-point: centring it
*   stays open for the PFD, pump and sampler bench, whose trim search reads this flop.
* Sizes (L = 0.13 um):
*   Input pairs n0.4/p0.8 then n0.8/p1.6: ~2.5 fF on REF and DIV, each driven net sees one small
*     gate; the second inverter drives the flop's D (~2 fF) or CK (~6 fF) input in ~30 ps.
*   Flop: the select counter's TSPC flop sizes (stage 2 three times stronger than stage 3's
*     pull-down).
*   Output inverters n0.4/p0.8 and n0.8/p1.6: EARLY drives ~10 fF (a logic input and its wire).
* Simulated: the offset scan above at tt, ss and ff; in the closed loop (benches/loop.sp) it
*   clocks on every DIV edge.
*
* .PININFO VDD:B VSS:B REF:I DIV:I EARLY:O
*   In ibrim_core REF is the select counter's REFD, the reference edge as it meets the ring's own
*   at the mux (see ibrim_pfd); the offsets below were read with REF and DIV pulses at the pins.
.subckt ibrim_sampler VDD VSS REF DIV EARLY
* matched input pairs
XNr1 r1 REF VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XPr1 r1 REF VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XNr2 D r1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XPr2 D r1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XNd1 d1 DIV VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XPd1 d1 DIV VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XNd2 CK d1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XPd2 CK d1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
* TSPC flop: stage 1 (follows NOT D while CK is low), stage 2 (precharge Y, evaluate at CK high),
* stage 3 (P = NOT D at CK high, held while CK is low)
XM1 a D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2 X CK a VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM3 X D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 Y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM5 Y X b VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XM6 b CK VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XM7 P Y VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XM8 P CK c VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM9 c Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* EARLY = P through two inverters
XNo1 pb P VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XPo1 pb P VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XNo2 EARLY pb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XPo2 EARLY pb VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
* wire load estimate (removed once the block is drawn)
Cw_r1 r1 VSS 1f
Cw_d D VSS 1f
Cw_d1 d1 VSS 1f
Cw_ck CK VSS 1f
Cw_x X VSS 1f
Cw_y Y VSS 1f
Cw_p P VSS 1f
Cw_pb pb VSS 1f
Cw_early EARLY VSS 2f
.ends ibrim_sampler
