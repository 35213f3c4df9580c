* ibrim_bias: bias reference of the ibrim MDLL (schematic, first cut)
*
* Topology
*   Beta-multiplier (constant-gm) core: nmos diode XMN1 (vbn) and XMN2 (4x XMN1) with the
*   rppd resistor XR1 in its source; pmos mirror XMP1 / XMP2 (diode, vbp) closes the loop,
*   so that I = dVgs(XMN1, XMN2) / R. XMP3 is a 1:1 copy of XMP2 that sources the current
*   out of IBIAS into the pump's diode-connected nmos (IBIAS sits at one nmos Vgs).
*   Start-up: XMS1 (weak long pmos, gate at VSS) pulls nx high while the core carries no
*   current; nx turns XMS3 on, which pulls vbp down and pushes current into vbn. Once the
*   core runs, XMS2 (gate vbn) holds nx near VSS and XMS3 is off (Vgs = -vbn); what is left
*   is the current of XMS1 (0.3-1.0 uA).
*
* Sizes and their reasons
*   XMN1 4u/2u, XMN2 4 x 4u/2u: K = 4; L = 2u (>= 1u) for output resistance and matching.
*   XR1 rppd w=1u l=23u (about 5.9 kohm typ): sets 19.75 uA into the pump's diode at tt.
*   XMP1-XMP3 pmos 8u/2u: Vsg about 0.65 V at 20 uA; L = 2u for output resistance and
*     matching of the IBIAS copy (its Vsd 0.6-0.7 V is close to the diode's).
*   XMS1 0.15u/10u: a fraction of a uA once started (< 2 uA at every corner).
*   XMS2 1u/1u: sinks several uA at vbn = 0.41 V (ff, -40 C), far above XMS1's current.
*   XMS3 1u/0.5u: enough to pull vbp down during start-up.
*
* .PININFO VDD:B VSS:B IBIAS:O
*   IBIAS: current output (sources about 20 uA into a diode-connected nmos).
*
* Simulated (scratch decks, load = a copy of the pump's reference diode 6 x 0.5u/2u):
*   op at tt/ss/ff and at -40/125 C: IBIAS 19.75 uA tt, 23.6 uA ss, 18.2 uA ff,
*   15.0 uA tt -40 C, 28.5 uA tt 125 C; start-up transients with VDD ramping 0 -> vdd in
*   100 ns and 1 us at tt/ss/ff (90 % of the final current 19-59 ns after the end of the
*   100 ns ramp, and before the end of the 1 us ramp); start-up current once started
*   0.32-0.96 uA; supply 59.9 uA at tt;
*   results are in docs/notes/pump-bias-lpf-first-cut.md.

.subckt ibrim_bias VDD VSS IBIAS
* core
XMN1 vbn vbn VSS VSS sg13_lv_nmos w=4u l=2u m=1
XMN2 vbp vbn nr VSS sg13_lv_nmos w=4u l=2u m=4
XR1 nr VSS VSS rppd w=1u l=23u
XMP1 vbn vbp VDD VDD sg13_lv_pmos w=8u l=2u
XMP2 vbp vbp VDD VDD sg13_lv_pmos w=8u l=2u
* output copy
XMP3 IBIAS vbp VDD VDD sg13_lv_pmos w=8u l=2u
* start-up
XMS1 nx VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
XMS2 nx vbn VSS VSS sg13_lv_nmos w=1u l=1u
XMS3 vbp nx vbn VSS sg13_lv_nmos w=1u l=0.5u
* wire load estimate (removed once the block is drawn)
Cw_vbn vbn VSS 2f
Cw_vbp vbp VSS 2f
Cw_nr nr VSS 2f
Cw_nx nx VSS 2f
Cw_ibias IBIAS VSS 2f
.ends ibrim_bias
