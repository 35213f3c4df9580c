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
*   is the current of XMS1 (a fraction of a uA; not measured by a committed bench).
*
* Sizes and their reasons
*   XMN1 4u/2u, XMN2 4 x 4u/2u: K = 4; L = 2u (>= 1u) for output resistance and matching.
*   XR1 rppd w=1u l=23u (about 5.9 kohm typ): sets 19.75 uA into the pump's diode at tt (bias
*     bench).
*   XMP1-XMP3 pmos 8u/2u: Vsg about 0.65 V at 20 uA (estimated); L = 2u for output resistance
*     and matching of the IBIAS copy (its Vsd, VDD - V(IBIAS), is close to the diode's).
*   XMS1 0.15u/10u: a weak, long pull-up, a fraction of a uA once started.
*   XMS2 1u/1u: sinks far more than XMS1's current at the lowest vbn (ff, -40 C).
*   XMS3 1u/0.5u: enough to pull vbp down during start-up.
*
* .PININFO VDD:B VSS:B IBIAS:O
*   IBIAS: current output (sources about 20 uA into a diode-connected nmos).
*
* Simulated (schematic, `make blocks CORNER=tt`, `CORNER=ss`, `CORNER=ff`: the bias bench,
*   benches/bias.sp, IBIAS into ibrim_pump's reference diode with the pump at I = 4; each corner
*   also at its other temperature ends through `--at temp`, which make blocks runs):
*   IBIAS 19.75 uA tt (15.01 at -40 C, 28.52 at 125 C), 23.56 uA ss 125 C (12.42 at -40 C),
*   18.18 uA ff -40 C (34.56 at 125 C); V(IBIAS) 0.513 V tt, 0.615 V ss, 0.447 V ff; the bias
*   cell's supply 59.9 uA tt, 71.4 uA ss, 55.4 uA ff.
*   VDD -5 % / +5 %: 19.25 / 20.23 uA tt, 22.25 / 24.40 uA ss, 17.74 / 18.60 uA ff.
*   Start-up from a dead state (every node at 0 V, VDD ramped from 0): IBIAS reaches 90 % of its
*   operating value 37.8 ns (tt), 58.9 ns (ss), 18.9 ns (ff) after the end of a 100 ns ramp
*   (18.9-58.9 ns with the temperature ends), and 77-188 ns before the end of a 1 us ramp, at
*   every corner and temperature end; it ends within
*   0.003 % of the operating value.
*   Not run by a committed bench: the start-up device's current once started, mismatch.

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
