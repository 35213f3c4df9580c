* ibrim_lpf: loop capacitor and standby isolation switch of the ibrim MDLL (schematic, first cut)
*
* Topology
*   VCTRL carries the loop capacitor to VSS (two equal cap_cmim squares in parallel).
*   A transmission gate (nmos XMN, pmos XMP) joins CP (the pump output) to VCTRL while ISO
*   is low; ISO high opens it and isolates the capacitor (standby). The inverter XI1 makes
*   the nmos gate signal isob from ISO; the pmos gate is ISO itself.
*   Preset (PRE high, the logic's vc_preset during the band search, with the pump off and ISO
*   low): an rppd resistor XRP1 from VDD into a diode-connected nmos XMD, whose foot switch XMPF
*   closes with PRE, gives vp = Vgs of XMD at ~11 uA, and a transmission gate (XMQN, XMQP) joins
*   vp to CP, so that VCTRL follows through the isolation switch. A Vgs tracks the process as the
*   ring's nmos starve devices (gate on VCTRL) do: higher at ss, lower at ff, so the band search
*   sees each corner's ring near the same current. The preset sits on CP, not on VCTRL: in
*   standby (ISO high) its gate's leakage reaches only CP, never the isolated capacitor. With PRE
*   low the foot is open (no current) and vp sits at VDD through XRP1.
*
* Sizes and their reasons
*   XC1, XC2 cap_cmim 31.6u x 31.6u each (3 pF in all; the node, with the switch, measures
*     3.056 pF at tt, 3.355 pF at ss (wcs), 2.758 pF at ff (bcs): lpf bench). C = 3 pF sets
*     beta = N*K_T*Icp/C with the pump's codes (the model bench computes beta at each corner).
*     Fixed value, no parameter; each square stays below 35 x 35 um.
*   XMN 2 x 6u/0.13u, XMP 8u/0.13u: on-resistance <= 762 ohm over VCTRL = 0.3-0.9 V at tt
*     (peak at 0.71 V; 1124 ohm at ss 125 C, 4541 ohm at ss -40 C, 454 ohm at ff: lpf bench).
*     The pmos is kept at 8u because, in standby, its junction on VCTRL leaks into the
*     capacitor, in proportion to its width (docs/notes/pump-bias-lpf-first-cut.md, failure
*     10); with the nmos at 12u the ISO-edge charges of the two devices nearly cancel (VCTRL
*     step -0.83 mV at tt from 0.6 V, -0.69 to -1.03 mV over the corners and temperature
*     ends: lpf bench).
*   XI1 nmos 1u / pmos 2u: drives the 12u nmos gate in a few tens of ps (estimated).
*   XRP1 rppd w=0.5u l=97u (~50 kohm) and XMD nmos 0.5u/1u: the preset is 0.638 V at tt,
*     0.668 V at ss, 0.607 V at ff, 11.4 / 8.5 / 14.8 uA while PRE is high, and VCTRL settles from
*     0.3 V to 1 mV of it in 0.35 / 0.58 / 0.21 us (lpf bench); a
*     small diode, so that its overdrive, and so the preset, moves with the process. Fixed
*     fractions of VDD were tried first: 0.6 VDD (0.756 V at ff) left the slowest band at 692
*     MHz at ff, -40 C, more than 1/8 from 600 MHz, and 0.5 VDD (0.57 V at ss) left band 1 under
*     800 MHz and band 0 at 911 MHz at ss, 125 C: either way the logic's band search would end in
*     cal_fail (model bench, development runs); a fixed fraction moves with VDD the wrong way for
*     the ring (ss has the lower supply and the slower devices).
*   XMPF nmos 1u/0.13u: the foot switch, a small drop beside XMD's Vgs.
*   XMQN 1u/0.5u, XMQP 2u/0.5u: ~5 kohm at vp (estimated), small beside 50 kohm; 0.5 um long to cut their
*     off-state leakage from vp (at VDD) into CP while the loop runs (a static current that the
*     loop corrects).
*   XIP nmos 0.5u / pmos 1u: the pmos gate signal preb.
*
* .PININFO VDD:B VSS:B CP:B VCTRL:B ISO:I PRE:I
*   CP: from the pump output (current in). VCTRL: capacitor node, to the ring (gates only).
*   ISO: high = isolated (standby), low = connected.
*   PRE: high = CP (and VCTRL through the switch) tied to the preset, a diode's Vgs near 0.6 V (a port added to the
*   block list's five, for the logic's vc_preset).
*
* Simulated (schematic, `make blocks CORNER=tt`, `CORNER=ss`, `CORNER=ff`: the lpf bench,
*   benches/lpf.sp, with CP on ibrim_pump's OUT (fed by ibrim_bias, EN low in standby) and
*   VCTRL on the parked ring's input, ISO and PRE through 100 ohm and two inverters; each
*   corner also at its other temperature ends through `--at temp`, which make blocks runs):
*   VCTRL change over 100 us with ISO high, from 0.6 V: -0.87 mV tt 27 C (-0.57 mV at -40 C,
*   +25.2 mV at 125 C); +14.3 mV ss 125 C (-0.12 mV at -40 C); -2.55 mV ff -40 C (+54.4 mV at
*   125 C) (the lpf bench on the committed deck, 22 Dec). At 125 C CP, left on the gated pump,
*   drifts to 1.06-1.11 V in the 100 us (which share of VCTRL's rise comes from CP was not
*   separated). From 0.35 V and 0.85 V the change
*   is +0.07 / -5.62 mV at tt 27 C (table lines of the bench).
*   Preset (PRE high, ISO low, pump off, VCTRL from 0.3 V): VCTRL = 0.723 V tt, 0.688 V ss,
*   0.759 V ff (0.602-0.603 VDD); within 1 mV of it 0.58 / 0.76 / 0.44 us after PRE rises
*   (0.57-0.81 us with the temperature ends); divider current 12.0 / 10.1 / 14.1 uA.
*   Standby's entry (lpf bench, run 2: PEN falls and ISO rises a flop's clock-to-Q after one REF
*   edge, the pump on and idle before, at the loop's lock VCTRL): iso_step_mv -0.843 mV tt 27 C
*   (-0.943 at -40 C, -0.741 at 125 C), -0.858 mV ss 125 C (-0.956 at -40 C), -0.929 mV ff -40 C
*   (-0.845 at 125 C); ISO's own edge 94 to 100 % of it.
*   Not run by a committed bench: CP floating alone, mismatch.

.subckt ibrim_lpf_inv VDD VSS A Y
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends ibrim_lpf_inv

.subckt ibrim_lpf_invs A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends ibrim_lpf_invs

.subckt ibrim_lpf VDD VSS CP VCTRL ISO PRE
XI1 VDD VSS ISO isob ibrim_lpf_inv
* VCTRL preset: an rppd resistor into a diode-connected nmos, switched at its foot, and a
* transmission gate onto CP
XIP PRE preb VDD VSS ibrim_lpf_invs
XRP1 VDD vp VSS rppd w=0.5u l=97u
XMD vp vp nf VSS sg13_lv_nmos w=0.5u l=1u
XMPF nf PRE VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQN vp PRE CP VSS sg13_lv_nmos w=1u l=0.5u
XMQP vp preb CP VDD sg13_lv_pmos w=2u l=0.5u
* isolation switch (transmission gate), open while ISO is high
XMN CP isob VCTRL VSS sg13_lv_nmos w=6u l=0.13u m=2
XMP CP ISO VCTRL VDD sg13_lv_pmos w=8u l=0.13u m=1
* loop capacitor, 3 pF
XC1 VCTRL VSS cap_cmim w=31.6u l=31.6u
XC2 VCTRL VSS cap_cmim w=31.6u l=31.6u
* wire load estimate (removed once the block is drawn)
Cw_isob isob VSS 2f
Cw_vctrl VCTRL VSS 2f
Cw_vp vp VSS 1f
Cw_preb preb VSS 1f
.ends ibrim_lpf
