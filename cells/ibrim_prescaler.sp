* ibrim_prescaler: five TSPC divide-by-2 stages (/32) for the logic's frequency counter
*
* .PININFO VDD:B VSS:B IN:I EN:I OUT:O
*   IN    the ring's buffered OUT (600 to 1000 MHz in use; divides by 32 at 1.0 and 1.86 GHz at tt,
*         ss and ff: prescaler bench, below)
*   EN    low: all stages held reset (static), OUT low, the divider stopped
*   OUT   IN / 32, ~50 % duty, drives a logic input and wire (~10 fF)
*
* Topology
*   IN -> NAND(IN, EN) (XG1) -> INV (XG2) -> C1 = IN AND EN (low while EN is low).
*   Five ripple stages ibrim_prescaler_div2: a positive-edge 9-transistor TSPC flop whose D is its
*   own inverted output P, so P toggles at every rising edge of its clock. The clock of stage j+1 is
*   P of stage j. OUT = two inverters after P5 (XO1, XO2).
*   Reset: EN low pulls every P low through one nmos (M10). There is no contention: C1 is held low
*   by the EN gate, and every later clock is a P that is itself held low, so each stage sits in its
*   precharge phase (Y high, stage-3 pull-up off). OUT is then low. After EN rises, the first IN
*   rising edge ripples through all five stages (every P rises), so OUT's first rising edge comes
*   0.80 ns (tt; prescaler bench) after the first IN edge, and then every 32 IN cycles.
*   In toggle mode P always changes at a clock edge, so the TSPC stage-3 dip (P pulled down while
*   Y discharges, when P should stay high) never occurs, and the hold race is causal: P changes
*   only after Y has evaluated.
*
* Sizes (L = 0.13 um)
*   XG1 NAND n0.6/p0.6: IN input capacitance ~2.5 fF (estimated from the gate area; budget ~3 fF).
*   XG2 n0.6/p1.2: drives the stage-1 clock gates (M2 p0.4, M4 p0.4, M6 n0.8, M8 n0.8 = 2.4 um,
*     ~5 fF) + 1 fF wire at a fan-out of ~2.
*   Stage 1 of the flop (M1 p0.6, M2 p0.4, M3 n0.3) settles in the CK-low half period (269 ps at
*     1.86 GHz), so it is small. M4 p0.4 precharges Y (~4 fF); M5 n0.8 / M6 n0.8 discharge it.
*     M7 p1.0 / M8, M9 n0.8 drive P, which carries its own feedback (0.9 um), the next stage's
*     clock (2.4 um) and 1.5 fF wire (~8.5 fF, estimated). Clock-to-P of stage 1 at 1.86 GHz:
*     77.6 ps tt, 108.4 ps ss, 57.9 ps ff (IN to C1: 89.3 / 126.9 / 65.2 ps; prescaler bench),
*     inside the 269 ps half period of 1.86 GHz.
*     The same cell is used for all five stages (stages 2-5 run at half the input rate or less;
*     their share of the current is small). M10 n0.3 resets P.
*   XO1 n0.4/p0.8, XO2 n0.8/p1.6: OUT drives 10 fF + 2 fF wire (its edge time is not measured by
*     a committed bench).
*
* Simulated (schematic, `make blocks CORNER=tt`, `CORNER=ss`, `CORNER=ff`: the prescaler bench,
* benches/prescaler.sp; IN from a 40 ps-edge source through 100 ohm and two inverters sized as the
* ring's output buffer, 8 fF more on IN, OUT loaded by 10 fF; EN through the same driver, rising
* while IN is low, falling again with IN running), tt / ss / ff:
*   1.0 GHz and 1.86 GHz: 32 IN periods from OUT's first to its second rising edge at every
*   corner; duty at 1.0 GHz 49.8 / 49.7 / 49.8 %; supply current at 1.0 GHz 40.4 / 37.6 / 43.1 uA.
*   After EN rises, OUT rises 0.80 / 1.11 / 0.58 ns after the first IN rising edge; EN falling ->
*   OUT below 10 % of VDD in 0.34 / 0.50 / 0.25 ns; OUT then stays below 1 uV with IN running.
*   Not run by a committed bench: the highest input frequency that still divides by 32, other
*   input frequencies, the IN capacitance, mismatch.
*
.subckt ibrim_prescaler_inv A Y VDD VSS wn=0.4u wp=0.8u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_prescaler_inv

* NAND2: A on the nmos next to the output
.subckt ibrim_prescaler_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XMNA Y A nm VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB nm B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_prescaler_nand2

* TSPC divide-by-2: positive-edge 9-transistor flop with D = P (its own inverted output).
* RST high forces P low; CK is low whenever RST is high.
.subckt ibrim_prescaler_div2 CK RST P VDD VSS
XM1 a P VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2 X CK a VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM3 X P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 Y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM5 Y X b VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM6 b CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM7 P Y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XM8 P CK c VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM9 c Y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM10 P RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* wire load estimate (removed once the block is drawn)
Cw_x X VSS 1f
Cw_y Y VSS 1f
Cw_p P VSS 1.5f
.ends ibrim_prescaler_div2

.subckt ibrim_prescaler VDD VSS IN EN OUT
XIEN EN ENB VDD VSS ibrim_prescaler_inv wn=0.3u wp=0.6u
XG1 IN EN INN VDD VSS ibrim_prescaler_nand2 wn=0.6u wp=0.6u
XG2 INN C1 VDD VSS ibrim_prescaler_inv wn=0.6u wp=1.2u
XD1 C1 ENB P1 VDD VSS ibrim_prescaler_div2
XD2 P1 ENB P2 VDD VSS ibrim_prescaler_div2
XD3 P2 ENB P3 VDD VSS ibrim_prescaler_div2
XD4 P3 ENB P4 VDD VSS ibrim_prescaler_div2
XD5 P4 ENB P5 VDD VSS ibrim_prescaler_div2
XO1 P5 OB VDD VSS ibrim_prescaler_inv wn=0.4u wp=0.8u
XO2 OB OUT VDD VSS ibrim_prescaler_inv wn=0.8u wp=1.6u
* wire load estimate (removed once the block is drawn)
Cw_enb ENB VSS 1f
Cw_inn INN VSS 1f
Cw_c1 C1 VSS 1f
Cw_ob OB VSS 1f
Cw_out OUT VSS 2f
.ends ibrim_prescaler
