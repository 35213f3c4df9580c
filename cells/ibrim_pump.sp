* ibrim_pump: charge pump of the ibrim MDLL (schematic, first cut)
*
* Topology
*   Reference: IBIAS (about 20 uA sourced by ibrim_bias) flows into the diode-connected
*   nmos XMREF; every nmos current source of the cell has the same geometry (0.5u/2u fingers,
*   6 fingers = one 20 uA unit) and its gate on IBIAS.
*   Code: Icp = 20 uA x (1 + I), I = 4*I2 + 2*I1 + I0. The unit that is always on (weight 1)
*   and the weights 1, 2, 4 each have a series nmos switch gated by Sk = Ik AND EN
*   (NAND + inverter) or by EN for the base unit.
*   DN side: nmos bank (copy B, weights 1+1+2+4) -> code switches -> node nd.
*   UP side: an identical nmos bank (copy A) -> code switches -> XSAR -> pmos diode XMP1
*   (node pg); the UP source XMUP is a 1:1 mirror of XMP1 (100 fingers each) -> node nu.
*   XSAR is an always-on copy of the DN steering switch (same size, same current), so copy A
*   sees the drain voltage copy B sees at OUT = 0.6 V (UP/DN matching).
*   Steering switches: pmos pair nu -> OUT (XSU) / nu -> vrep (XSUD); nmos pair
*   nd -> OUT (XSD) / nd -> vrep (XSDD). Each switch gate is driven by one local inverter
*   (ibrim_pump_drv) from the complementary inputs: XSU by NOT(UP), XSUD by NOT(UPB),
*   XSD by NOT(DNB), XSDD by NOT(DN). The sources never stop; the current goes either to OUT
*   or to the replica node vrep.
*   Replica buffer: vrep is held at OUT by a two-stage op-amp in unity gain (stage 1: an nmos-
*   input and a pmos-input 5-transistor OTA summing into n1, so that the input range covers
*   0.3 to 0.9 V; stage 2: pmos common source XMPO with nmos sink XMNO; Miller XCC with XRZ),
*   plus a 0.2 pF reservoir XCR on vrep. nu and nd therefore stay at the same voltage whether
*   the current goes to OUT or to vrep, and little charge is shared at each switching edge.
*   Trim T[4:0] (two's complement -16..15): UP gets 8*T3+4*T2+2*T1+T0 units from pmos copies
*   of XMP1 (1 unit = 1 finger of the 100 of XMUP = 1 % of Icp) through pmos switches into nu;
*   DN gets 16*T4 units from small nmos copies (0.48u/2u, 16 % of each code weight, with
*   the same code switches) through XST4 into nd. Both join the steered current, so they
*   act only while the UP (DN) switch is on, and they scale with the I code.
*   EN low: all code switches open, XMPU pulls pg to VDD: no current reaches nu or nd.
*   The replica buffer stays biased (it needs no EN).
*
* Sizes and their reasons
*   XMREF, banks, tails: nmos 0.5u/2u fingers, 6 per 20 uA unit: Vgs = 0.513 V at tt
*     (0.615 ss, 0.447 ff: V(IBIAS), bias bench); L = 2u because the drain-induced loss of
*     current of this nmos sets both the window's low end and the UP/DN match (DN stays within
*     10 % of its 0.6 V value down to OUT = 0.23 V at tt, I = 4: pump bench). Equal 0.5u
*     fingers everywhere keep the trim ratio (0.48u fingers) free of narrow-width error.
*   Code switches: nmos 4u/0.13u per unit, a small drop beside the sources' Vds (the drops are
*     not measured by a committed bench).
*   Steering switches: 12u/0.13u nmos and pmos; equal widths so that the gate feedthrough of
*     the UP and DN switches cancels when both pulse together. pmos fingers stay at or below
*     12u (a single wide pmos finger shows a higher threshold in this model:
*     docs/notes/pump-bias-lpf-first-cut.md, failure 8).
*   XMP1 / XMUP: pmos 0.6u/1u x 100 (60u total): at I = 4 the UP current stays within 10 %
*     of its 0.6 V value up to OUT = 1.03 V at tt, 0.93 V at ss, 1.105 V at ff (pump bench).
*     UP trim units: 0.6u/1u x 1, 2, 4, 8.
*   DN trim: nmos 0.48u/2u per code weight = 16 % of the 3u of a unit.
*   Drivers: nmos 3u / pmos 6u: pmos/nmos ratio chosen so that the net charge of a UP and
*     a DN pulse of equal width is near zero at tt (the sizing runs: docs/notes/
*     pump-bias-lpf-first-cut.md, failure 3; the net charge with the PFD's own pulses is the
*     pfd_pulse bench's, below).
*   Replica op-amp: tails 20 uA each (one unit), inputs nmos 8u/0.5u and pmos 2x8u/0.5u
*     (weak inversion, gm ~0.25 mS each, estimated), loads pmos 2x4u/1u and nmos 2u/2u, output
*     pmos 6x4u/0.5u with a 60 uA sink (3 units); XCC 20x20 um (0.6 pF) with XRZ 12 squares
*     (about 3 kohm) for its phase margin (the step response is not measured by a committed
*     bench; the first-cut runs are in docs/notes/pump-bias-lpf-first-cut.md, failure 7).
*     Tracking: pump bench, below.
*
* .PININFO VDD:B VSS:B UP:I UPB:I DN:I DNB:I IBIAS:I I2:I I1:I I0:I T4:I T3:I T2:I T1:I T0:I EN:I OUT:O
*   IBIAS: current input (about 20 uA into the diode, sits at ~0.5 V). OUT: current output.
*
* Simulated (schematic, `make blocks CORNER=tt`, `CORNER=ss`, `CORNER=ff`: the pump bench,
*   benches/pump.sp, with ibrim_bias feeding IBIAS (not an ideal 20 uA) and OUT held by a
*   source; UP/DN and the codes static; figures tt / ss / ff):
*   IBIAS 19.75 / 23.56 / 18.18 uA. Icp (mean of UP and DN at OUT = 0.6 V): I = 0: 20.15 /
*   23.37 / 19.15 uA; I = 4: 99.38 / 114.8 / 94.49 uA; I = 7: 157.8 / 181.5 / 150.1 uA.
*   UP/DN - 1 at 0.6 V: I = 0: +2.26 / +1.07 / +4.75 %; I = 4: +0.32 / -1.18 / +2.58 %;
*   I = 7: -0.67 / -2.79 / +1.60 %.
*   Largest deviation of either current from its 0.6 V value over OUT = 0.30-0.95 V: 5.6-5.9 %
*   at tt and 6.5-6.7 % at ff for every code; at ss 8.6 % (I = 0) rising to 12.9 % (I = 4) and
*   22.0 % (I = 7): at ss, codes 4 to 7 leave the 10 % band below 0.95 V (UP source; window at
*   I = 4: 0.23-1.03 V tt, 0.295-0.93 V ss, 0.21-1.105 V ff).
*   Trim unit (UP T = 0 -> +15, DN T = 0 -> -16) at I = 0, 4, 7: 0.97-1.00 % of Icp at every
*   corner (I = 4: UP 0.993 / 0.989 / 0.994 %, DN 0.987 / 0.979 / 0.995 %).
*   Replica node - OUT, I = 4: at most 5.4 mV over 0.3-0.9 V at tt; at ss -24 mV at 0.9 V, at
*   ff +33 mV at 0.3 V (the bench's table lines give 0.2, 0.3, 0.6, 0.9 and 1.0 V).
*   Supply at I = 4, UP and DN idle: 316 / 363 / 301 uA; EN low 117 / 132 / 112 uA; current
*   into OUT with EN low at most 0.78 / 10.0 / 0.09 nA.
*   Net charge per reference cycle with the PFD's pulses at zero offset (I = 4, the pfd_pulse
*   bench): -1.56 / +5.65 / -0.10 fC.
*   Not run by a committed bench: the replica's step response, the switch drops, mismatch.

.subckt ibrim_pump_inv VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends ibrim_pump_inv

.subckt ibrim_pump_drv VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=3u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=6u l=0.13u
.ends ibrim_pump_drv

.subckt ibrim_pump_nand2 VDD VSS A B Y
XMN1 Y A n1 VSS sg13_lv_nmos w=1u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends ibrim_pump_nand2

.subckt ibrim_pump VDD VSS UP UPB DN DNB IBIAS I2 I1 I0 T4 T3 T2 T1 T0 EN OUT
* reference diode (one 20 uA unit)
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
* code logic: base unit on with EN, Sk = Ik AND EN; inverted trim bits for the pmos switches
XNA0 VDD VSS I0 EN s0b ibrim_pump_nand2
XNA1 VDD VSS I1 EN s1b ibrim_pump_nand2
XNA2 VDD VSS I2 EN s2b ibrim_pump_nand2
XIA0 VDD VSS s0b s0 ibrim_pump_inv
XIA1 VDD VSS s1b s1 ibrim_pump_inv
XIA2 VDD VSS s2b s2 ibrim_pump_inv
XIT0 VDD VSS T0 t0b ibrim_pump_inv
XIT1 VDD VSS T1 t1b ibrim_pump_inv
XIT2 VDD VSS T2 t2b ibrim_pump_inv
XIT3 VDD VSS T3 t3b ibrim_pump_inv
* DN bank (copy B): weights 1 (base), 1, 2, 4
XMDB ndb IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMD0 nd0 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMD1 nd1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=12
XMD2 nd2 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=24
XSDB nd EN ndb VSS sg13_lv_nmos w=4u l=0.13u m=1
XSD0 nd s0 nd0 VSS sg13_lv_nmos w=4u l=0.13u m=1
XSD1 nd s1 nd1 VSS sg13_lv_nmos w=4u l=0.13u m=2
XSD2 nd s2 nd2 VSS sg13_lv_nmos w=4u l=0.13u m=4
* UP reference bank (copy A) into the pmos diode pg
XMAB nab IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMA0 na0 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMA1 na1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=12
XMA2 na2 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=24
XSAB pga EN nab VSS sg13_lv_nmos w=4u l=0.13u m=1
XSA0 pga s0 na0 VSS sg13_lv_nmos w=4u l=0.13u m=1
XSA1 pga s1 na1 VSS sg13_lv_nmos w=4u l=0.13u m=2
XSA2 pga s2 na2 VSS sg13_lv_nmos w=4u l=0.13u m=4
* always-on copy of the DN steering switch (same drop in the UP reference path)
XSAR pg VDD pga VSS sg13_lv_nmos w=12u l=0.13u
XMP1 pg pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=100
XMPU pg EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* UP source (1:1 with XMP1)
XMUP nu pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=100
* UP trim: 1, 2, 4, 8 units of 1 % of the UP source
XMT0 nt0 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=1
XMT1 nt1 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=2
XMT2 nt2 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=4
XMT3 nt3 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=8
XST0 nu t0b nt0 VDD sg13_lv_pmos w=0.5u l=0.13u m=1
XST1 nu t1b nt1 VDD sg13_lv_pmos w=0.5u l=0.13u m=2
XST2 nu t2b nt2 VDD sg13_lv_pmos w=0.5u l=0.13u m=4
XST3 nu t3b nt3 VDD sg13_lv_pmos w=0.5u l=0.13u m=8
* DN trim: 16 units = 16 % of the DN bank, one copy per code weight
XMDTB ntb IBIAS VSS VSS sg13_lv_nmos w=0.48u l=2u m=1
XMDT0 nt0d IBIAS VSS VSS sg13_lv_nmos w=0.48u l=2u m=1
XMDT1 nt1d IBIAS VSS VSS sg13_lv_nmos w=0.48u l=2u m=2
XMDT2 nt2d IBIAS VSS VSS sg13_lv_nmos w=0.48u l=2u m=4
XSDTB ndt EN ntb VSS sg13_lv_nmos w=0.5u l=0.13u m=1
XSDT0 ndt s0 nt0d VSS sg13_lv_nmos w=0.5u l=0.13u m=1
XSDT1 ndt s1 nt1d VSS sg13_lv_nmos w=0.5u l=0.13u m=2
XSDT2 ndt s2 nt2d VSS sg13_lv_nmos w=0.5u l=0.13u m=4
XST4 nd T4 ndt VSS sg13_lv_nmos w=2u l=0.13u
* local switch drivers (one inverter per input)
XDU VDD VSS UP gum ibrim_pump_drv
XDUB VDD VSS UPB gud ibrim_pump_drv
XDD VDD VSS DN gdd ibrim_pump_drv
XDDB VDD VSS DNB gdm ibrim_pump_drv
* current-steering switches
XSU OUT gum nu VDD sg13_lv_pmos w=12u l=0.13u
XSUD vrep gud nu VDD sg13_lv_pmos w=12u l=0.13u
XSD OUT gdm nd VSS sg13_lv_nmos w=12u l=0.13u
XSDD vrep gdd nd VSS sg13_lv_nmos w=12u l=0.13u
* replica buffer, stage 1: nmos-input and pmos-input OTAs summing into n1
XMNT ntail IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMN1 na vrep ntail VSS sg13_lv_nmos w=8u l=0.5u
XMN2 n1 OUT ntail VSS sg13_lv_nmos w=8u l=0.5u
XMPL1 na na VDD VDD sg13_lv_pmos w=4u l=1u m=2
XMPL2 n1 na VDD VDD sg13_lv_pmos w=4u l=1u m=2
XMNB pb IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMPB pb pb VDD VDD sg13_lv_pmos w=12u l=1u
XMPT ptail pb VDD VDD sg13_lv_pmos w=12u l=1u
XMP3 pa vrep ptail VDD sg13_lv_pmos w=8u l=0.5u m=2
XMP4 n1 OUT ptail VDD sg13_lv_pmos w=8u l=0.5u m=2
XMNL1 pa pa VSS VSS sg13_lv_nmos w=2u l=2u
XMNL2 n1 pa VSS VSS sg13_lv_nmos w=2u l=2u
* replica buffer, stage 2: pmos common source, 60 uA nmos sink
XMPO vrep n1 VDD VDD sg13_lv_pmos w=4u l=0.5u m=6
XMNO vrep IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=18
* Miller compensation (0.6 pF + about 3 kohm) and the 0.2 pF reservoir on vrep
XCC n1 ncz cap_cmim w=20u l=20u
XRZ ncz vrep VSS rppd w=1u l=12u
XCR vrep VSS cap_cmim w=12u l=12u
* wire load estimate (removed once the block is drawn)
Cw_out OUT VSS 2f
Cw_nu nu VSS 2f
Cw_nd nd VSS 2f
Cw_vrep vrep VSS 2f
Cw_pg pg VSS 2f
Cw_pga pga VSS 2f
Cw_gum gum VSS 2f
Cw_gud gud VSS 2f
Cw_gdm gdm VSS 2f
Cw_gdd gdd VSS 2f
Cw_n1 n1 VSS 2f
Cw_na na VSS 2f
Cw_pa pa VSS 2f
Cw_pb pb VSS 2f
Cw_ntail ntail VSS 2f
Cw_ptail ptail VSS 2f
Cw_ncz ncz VSS 2f
Cw_ndt ndt VSS 2f
Cw_ndb ndb VSS 2f
Cw_nd0 nd0 VSS 2f
Cw_nd1 nd1 VSS 2f
Cw_nd2 nd2 VSS 2f
Cw_nab nab VSS 2f
Cw_na0 na0 VSS 2f
Cw_na1 na1 VSS 2f
Cw_na2 na2 VSS 2f
Cw_nt0 nt0 VSS 2f
Cw_nt1 nt1 VSS 2f
Cw_nt2 nt2 VSS 2f
Cw_nt3 nt3 VSS 2f
Cw_ntb ntb VSS 2f
Cw_nt0d nt0d VSS 2f
Cw_nt1d nt1d VSS 2f
Cw_nt2d nt2d VSS 2f
Cw_s0 s0 VSS 2f
Cw_s1 s1 VSS 2f
Cw_s2 s2 VSS 2f
Cw_s0b s0b VSS 2f
Cw_s1b s1b VSS 2f
Cw_s2b s2b VSS 2f
Cw_t0b t0b VSS 2f
Cw_t1b t1b VSS 2f
Cw_t2b t2b VSS 2f
Cw_t3b t3b VSS 2f
.ends ibrim_pump
