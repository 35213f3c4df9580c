* ibrim_lpf: loop capacitor and standby isolation switch of the ibrim MDLL (schematic, first cut)
*
* Topology
*   VCTRL carries the loop capacitor to VSS (two equal cap_cmim squares in parallel).
*   A transmission gate (nmos XMN, pmos XMP) joins CP (the pump output) to VCTRL while ISO
*   is low; ISO high opens it and isolates the capacitor (standby). The inverter XI1 makes
*   the nmos gate signal isob from ISO; the pmos gate is ISO itself.
*
* Sizes and their reasons
*   XC1, XC2 cap_cmim 31.6u x 31.6u each (1.503 pF each, 3.006 pF in all at typ; +-10 % at
*     wcs/bcs). C = 3 pF gives beta = N*K_T*Icp/C near 0.19 for the first loop. Fixed
*     value, no parameter; each square stays below 35 x 35 um.
*   XMN 2 x 6u/0.13u, XMP 8u/0.13u: on-resistance <= 0.76 kohm over VCTRL = 0.3-0.9 V at tt
*     (peak near 0.70 V; 1.11 kohm peak at ss, 125 C). The pmos is kept at 8u because, in
*     standby, its junction on VCTRL leaks into the capacitor (about 53 pA per um of width
*     at ss, 125 C, independent of the finger count); with the nmos at 12u the ISO-edge
*     charges of the two devices nearly cancel (VCTRL step -0.86 mV at tt, 0.6 V).
*   XI1 nmos 1u / pmos 2u: drives the 12u nmos gate in a few tens of ps.
*
* .PININFO VDD:B VSS:B CP:B VCTRL:B ISO:I
*   CP: from the pump output (current in). VCTRL: capacitor node, to the ring (gates only).
*   ISO: high = isolated (standby), low = connected.
*
* Simulated (scratch decks): on-resistance vs VCTRL 0.1-1.1 V (tt/ss/ff); VCTRL step on
*   an ISO rising and falling edge (ISO from an ideal pulse through 100 ohm and two
*   inverters; CP as a 100 fF node, and CP driven through 100 ohm); VCTRL droop over
*   100 us with ISO high at tt and ss (125 C) with CP floating (100 fF), equal to VCTRL,
*   at VSS and at VDD; results are in docs/notes/pump-bias-lpf-first-cut.md. Droop with CP
*   floating, VCTRL 0.6 V: +0.03 mV (tt), +12.5 mV (ss, 125 C) in 100 us.

.subckt ibrim_lpf_inv VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_lpf_inv

.subckt ibrim_lpf VDD VSS CP VCTRL ISO
XI1 VDD VSS ISO isob ibrim_lpf_inv
* isolation switch (transmission gate), open while ISO is high
XMN CP isob VCTRL VSS sg13_lv_nmos w=6u l=0.13u m=2
XMP CP ISO VCTRL VDD sg13_lv_pmos w=8u l=0.13u m=1
* loop capacitor, 3 pF
XC1 VCTRL VSS cap_cmim w=31.6u l=31.6u
XC2 VCTRL VSS cap_cmim w=31.6u l=31.6u
* wire load estimate (removed once the block is drawn)
Cw_isob isob VSS 2f
Cw_vctrl VCTRL VSS 2f
.ends ibrim_lpf
