* ibrim_pump: charge pump of the ibrim MDLL (schematic; second cut: trim on the UP side alone,
* ratio loop)
*
* Topology
*   Reference: IBIAS (about 20 uA sourced by ibrim_bias) flows into the diode-connected
*   nmos XMREF; every nmos current source of the cell has the same geometry (0.5u/2u fingers,
*   6 fingers = one 20 uA unit) and its gate on IBIAS.
*   Code: Icp = 20 uA x (1 + I), I = 4*I2 + 2*I1 + I0. The unit that is always on (weight 1)
*   and the weights 1, 2, 4 each have a series nmos switch gated by Sk = Ik AND EN
*   (NAND + inverter) or by EN for the base unit.
*   DN side: nmos bank (copy B, weights 1+1+2+4) -> code switches -> node nd.
*   UP side: a half-scale nmos bank (copy A, 3 fingers a unit) -> code switches -> XSAR -> pmos
*   diode XMP1 (50 fingers, node pg); the UP source XMUP (84 fingers) and the trim sources (1, 2,
*   4, 8, 16 fingers) are copies of XMP1 on pg, so that 100 fingers carry Icp: 1 finger = 1 %.
*   Ratio loop (sets pg so that UP = DN at the loop's own VCTRL): a half-scale replica of both
*   output paths, XMPR (50 fingers on pg) -> XSUR (copy of the UP steering switch, on) -> xr ->
*   XSDR (copy of the DN steering switch) -> copy C of the DN bank with its code switches; a
*   transconductor (nmos-input and pmos-input pairs, outputs summed into pg, tails gated by EN)
*   compares xr with vrep (the replica buffer's copy of OUT, below) and adds or takes current at
*   pg (the diode XMP1 sets pg's nominal
*   level and keeps it a low-impedance node), so that the replica's pmos carries what copy C
*   sinks with its drain where the UP source's drain sits, and its nmos where the DN bank's
*   sits. The dominant pole is at xr (XCX, 2.4 pF); pg is the fast node (the diode). The loop
*   takes out the UP/DN error of the drain voltages (channel-length modulation, the pmos's
*   headroom at ss) that a plain mirror leaves: before it, Iup/Idn - 1 at the loop's operating
*   points read +1.2 / -3.8 / +3.8 % (tt / ss / ff, benches/dev/pump_ratio.py on the committed
*   cell of 4bb838a).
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
*   Trim T[4:0] (two's complement -16..15), offset binary on the UP side alone: UP gets
*   84 + (T + 16) units, the bits 1, 2, 4, 8 (T0..T3 high) and 16 (T4 low) each steered to nu
*   or, when off, to vrep (pmos pairs XSTk / XSTDk), so that no trim source ever stops and pg
*   sees no step when the code changes. T = 0 gives 100 units = Icp (Icp/100 a code).
*   Why it is monotonic whatever the UP/DN on-time difference: every code's units join the UP
*   source in nu and reach OUT through the one switch XSU, so each code step adds or removes
*   whole units of the same mirror over the same UP on-time, whatever that on-time is against
*   the DN switch's; the DN side does not move with T. The major carry (T = -1 -> 0: the 16-unit
*   source on, the 15 units of T3..T0 off) is one unit of the same source, short only by the
*   fingers' own mismatch (16 against 15 fingers of 0.6u/1u, a small fraction of a unit). Until
*   21 Dec, T4 put 16 units on the DN side (over the DN switch's on-time) against 15 UP units
*   (over the UP switch's): a UP on-time longer than the DN one by more than 1/15 (tens of ps
*   under mismatch) made T = -1 -> 0 step backwards (11 of the CI run's 30 samples by the post's zero
*   list, docs/notes/pump-trim.md).
*   EN low: all code switches open, XMPU pulls pg to VDD, the transconductor's tails and its
*   nmos mirror are open: no current reaches nu or nd. The replica buffer stays biased (it
*   needs no EN).
*   Start: whenever EN rises the ratio loop starts from that off state (xr floating, pg at VDD)
*   and takes up to about 200 ns to settle (xr slews from where it floated: at ss, I = 2, from
*   1.127 V to 0.7715 V, within 1.4 mV of its end 145 ns after EN, within 0.2 mV after 185 ns).
*   The logic therefore raises the pump's EN (pump_en) 24 reference cycles before it arms the PFD
*   (PUMP_PREP in rtl/ibrim_ctrl.sv: after every band search, band override and wake, the ring
*   and PFD held, UP and DN off so that every current goes to vrep), at the cost of 0.25 us of
*   every cold lock and relock and no standby current; keeping the loop biased through standby
*   was the other way, at about 20 uA of standby current, and would still leave pg's swing from
*   VDD at EN. The transconductor's inputs read vrep, not OUT: on OUT, the two input devices
*   (8u and 2 x 8u at L = 0.5 um) changed their channel charge as their tails turned on and the
*   loop slewed, and took 22 fC from the loop capacitor at every start (VCTRL -7.35 to -7.68 mV
*   at tt, I = 2..7, with the PFD held; -6.5 mV with the tails kept on; +0.07 mV with those two
*   gates on a fixed source: development runs of the pump_start bench, 21 Dec). On vrep that
*   charge lands on the replica buffer, which holds vrep at OUT; vrep sits within a few mV of OUT
*   at the operating points (below), a drain-voltage error far inside the ratio loop's
*   correction. The pump_start bench (benches/pump_start.sp, `signoff sim signoff/ibrim.toml
*   pump pump_start --corner tt,ss,ff -j 2`, 22 Dec, the cells of 6ead8a7 with the deck of
*   b95990c, whose trim is the loop bench's codes, tt -3, ss -2, ff -2; the enables as the
*   logic steps them, the PFD held, the pump on the lpf's 3 pF at the loop's lock point, I = 2,
*   3, 5, 7)
*   reads VCTRL's move from the pump's enable to the first armed REF edge, pump_start_dv_mv, at
*   +0.190 / +0.282 / +0.194 mV worst over the codes at tt / ss / ff (aim 1 mV; the ss figure
*   holds 250 ns of the capacitor's leakage at 125 C), xr's move over the last cycle before it,
*   pump_settle_mv, at most 0.0048 mV (ss, I = 2), and VCTRL's largest excursion inside the
*   prep, pump_start_dv_max_mv, +5.6 / -4.0 / +8.2 mV (I = 7: the replica buffer's input pair
*   coupling vrep's kick back onto OUT while the buffer recovers; it is gone by the armed edge).
*   With the deck's earlier trim codes (tt -2, ss -2, ff -1) its run of 21 Dec read +0.189 /
*   +0.283 / +0.193 mV: with UP and DN off, the code only steers trim units between nu and vrep.
*
* Sizes and their reasons
*   XMREF, banks, tails: nmos 0.5u/2u fingers, 6 per 20 uA unit: Vgs = 0.513 V at tt
*     (0.615 ss, 0.447 ff: V(IBIAS), bias bench); L = 2u because the drain-induced loss of
*     current of this nmos sets both the window's low end and the UP/DN match (DN stays within
*     10 % of its 0.6 V value down to OUT = 0.23 V at tt, I = 4: pump bench).
*   Copies A and C at half scale (3 fingers a unit, code switches 2u a unit, XSAR, XSUR and
*     XSDR 6u): the same current density and drops as the full-scale paths at half the current,
*     so the two replicas together draw what the full-scale copy A drew before.
*   Code switches: nmos 4u/0.13u per unit, a small drop beside the sources' Vds.
*   Steering switches: 12u/0.13u nmos and pmos; equal widths so that the gate feedthrough of
*     the UP and DN switches cancels when both pulse together. pmos fingers stay at or below
*     12u (a single wide pmos finger shows a higher threshold in this model:
*     docs/notes/pump-bias-lpf-first-cut.md, failure 8).
*   XMP1 / XMPR / XMUP / trim: pmos 0.6u/1u fingers (50 / 50 / 84 / 1+2+4+8+16): at I = 4 the UP
*     current stays within 10 % of its 0.6 V value up to OUT = 1.045 V at tt, 0.935 V at ss,
*     1.135 V at ff (pump bench, 6ead8a7, below; the loop holds it as the pmos nears triode).
*   Trim switches: pmos 0.5u/0.13u per unit, both of a pair switched together (break before make
*     within an inverter's delay); a unit is 1 % of Icp: the step is no coarser than the
*     first cut's (the first cut's unit was the same 1 %).
*   Ratio loop: transconductor tails 2 fingers each (about 6.7 uA at tt), inputs nmos 8u/0.5u
*     and pmos 2x8u/0.5u, loads pmos 2x4u/1u and nmos 2u/2u (the replica buffer's stage 1 at a
*     third of its current): its reach at pg is about +-13 uA against the about 4 uA it takes
*     from pg at ss, I = 7 (its largest correction). Doubling the tails from one finger took the
*     ss error at I = 5 from -1.26 to -1.02 % (benches/dev/pump_ratio.py, on the cell before its
*     transconductor read vrep; this cell reads -1.54 %, below).
*     XCX 40x40 um cap_cmim (2.4 pF) on xr: the dominant pole, so that a 2 uA step into xr
*     settles within 2 % in 29 to 94 ns, with at most 5 % overshoot, at every corner and I code
*     (a development probe with OUT on an ideal source: `python3 benches/dev/pump_loop_step.py
*     OUTDIR`, a probe of the cell before its transconductor read vrep); the loop is slow
*     against a reference cycle at xr, but XCX filters xr alone: vrep, which follows OUT through
*     the replica buffer, drives the transconductor's other inputs (XMRN2, XMRP4), so each
*     cycle's step of OUT on the loop filter, and vrep's glitch at each switching edge, reach pg
*     with only the transconductor's own bandwidth. No bench measures what that does to the UP
*     current (every pump bench and probe holds OUT on an ideal source; the closed loop,
*     benches/loop.sp, holds the cell but reads no pump node).
*     Start-up (a development probe, `python3 benches/dev/pump_loop_start.py`, on the cell before
*     its transconductor read vrep): from xr at 0 V with the supply ramped and from xr at VDD
*     with pg at 0 V it ends on the operating point's state at every corner and I code (no
*     second state); the start in the logic's sequence is the pump_start bench's (above).
*   Drivers: nmos 3u / pmos 6u: pmos/nmos ratio chosen so that the net charge of a UP and
*     a DN pulse of equal width is near zero at tt (docs/notes/pump-bias-lpf-first-cut.md,
*     failure 3).
*   Replica op-amp: tails 20 uA each (one unit), inputs nmos 8u/0.5u and pmos 2x8u/0.5u
*     (weak inversion, gm ~0.25 mS each, estimated), loads pmos 2x4u/1u and nmos 2u/2u, output
*     pmos 6x4u/0.5u with a 60 uA sink (3 units: it also takes the trim units that are off, at
*     most 31 % of Icp, 49 uA at I = 7); XCC 20x20 um (0.6 pF) with XRZ 12 squares (about
*     3 kohm) for its phase margin (docs/notes/pump-bias-lpf-first-cut.md, failure 7).
*
* .PININFO VDD:B VSS:B UP:I UPB:I DN:I DNB:I IBIAS:I I2:I I1:I I0:I T4:I T3:I T2:I T1:I T0:I EN:I OUT:O
*   IBIAS: current input (about 20 uA into the diode, sits at ~0.5 V). OUT: current output.
*
* Simulated (schematic: `signoff sim signoff/ibrim.toml pump pump_start --corner tt,ss,ff -j 2
*   --out build/helper-headers/pump`, 22 Dec, on this cell as committed in 6ead8a7, the
*   transconductor on vrep: the pump bench, benches/pump.sp, with ibrim_bias feeding IBIAS and
*   OUT held by a source; UP/DN and the codes static; figures tt / ss / ff):
*   IBIAS 19.75 / 23.56 / 18.18 uA. Icp (mean of UP and DN at OUT = 0.6 V): I = 0: 19.92 /
*   23.22 / 18.73 uA; I = 4: 99.12 / 115.28 / 93.31 uA; I = 7: 158.04 / 183.41 / 148.93 uA.
*   UP/DN - 1 at 0.6 V: I = 0: -0.01 / -0.14 / +0.19 %; I = 4: -0.20 / -0.41 / +0.06 %;
*   I = 7: -0.33 / -0.73 / -0.03 % (the cell before its transconductor read vrep, 21 Dec:
*   -0.02 / -0.13 / +0.14, -0.17 / -0.35 / +0.06, -0.28 / -0.61 / -0.01 %; first cut: +2.26 /
*   +1.07 / +4.75, +0.32 / -1.18 / +2.58, -0.67 / -2.79 / +1.60 %).
*   Largest deviation of either current from its 0.6 V value over OUT = 0.30-0.95 V: 5.58-5.86 %
*   at tt and 6.46-6.68 % at ff over the codes; at ss 8.55 % (I = 0) rising to 12.05 % (I = 4)
*   and 22.23 % (I = 7), set by the DN bank at the window's low end and the UP source's headroom
*   at its high end (window at I = 4: 0.23-1.045 V tt, 0.295-0.935 V ss, 0.21-1.135 V ff; on the
*   cell before the transconductor read vrep 0.23-1.05, 0.295-0.945, 0.21-1.14 V, ss 10.8 % at
*   I = 4 and 21.5 % at I = 7; the first cut's 0.23-1.03, 0.295-0.93, 0.21-1.105 V).
*   Trim at I = 4, UP held on, in % of Iup a code: T 0 -> +15 0.992 / 0.989 / 0.994; T 0 -> -16
*   0.994 / 0.991 / 0.995; the major carry T -1 -> 0 0.993 / 0.990 / 0.994 (I = 0 and 7: 0.973
*   to 0.998).
*   Replica node - OUT, I = 4: at most 7.2 / 2.3 / 38.9 mV over 0.3-0.9 V (the largest at 0.3
*   V; at 1.0 V -3.2 / -56.6 / -0.1 mV).
*   Supply at I = 4, UP and DN idle: 335.6 / 385.2 / 318.1 uA (first cut 316 / 363 / 301: the
*   ratio loop's transconductor); EN low 117.5 / 132.2 / 112.3 uA; current into OUT with EN low
*   at most 0.76 / 10.7 / 0.09 nA.
* Development probes (benches/dev/, schematic, the pump fed by ibrim_bias, OUT held by an ideal
*   source at the loop's operating point: tt 0.595 V I = 2, ss 0.777 V I = 5, ff 0.587 V I = 2;
*   one ngspice thread; no row reads them; figures tt / ss / ff):
*   The loop's operating points (`python3 benches/dev/pump_ratio.py OUTDIR`, UP or DN held on,
*   T = 0; 22 Dec, this cell as committed in 6ead8a7): Iup/Idn - 1 = -0.10 / -1.54 / +0.15 %
*   (the cell before its transconductor read vrep -0.09 / -1.02 / +0.12 %; first cut +1.22 /
*   -3.80 / +3.76 %); over VCTRL 0.500..0.675 / 0.700..0.875 / 0.500..0.675 V (25 mV steps):
*   +0.04..-0.23 / -0.72..-5.73 / +0.28..-0.01 % (before vrep +0.05..-0.21 / -0.57..-4.59 /
*   +0.23..-0.03 %); trim step 0.99..1.00 / 0.95..0.97 / 1.00 % of Idn a code over T = -16..15.
*   Under mismatch (`python3 benches/dev/pump_ratio_mc.py OUTDIR 20`, seeds 1..20, the same
*   day and commit): mean +0.04 / -1.57 / +0.29 %, sd 1.79 / 1.03 / 1.97 % (8.6 / 7.5 / 6.6 ps
*   of the PFD's both-on time of 480 / 728 / 337 ps; before vrep mean +0.07 / -1.06 / +0.28 %,
*   sd 1.79 / 1.01 / 1.97 %; first cut: +1.29 / -3.25 / +3.78 %, sd 1.78 / 1.35 / 2.05 %).
*   The pump's zero with ideal UP and DN pulses of the PFD's both-on width (485 / 734 / 340 ps,
*   the pfd_pulse bench on the PFD of 46421d8; `python3 benches/dev/pump_pulse_offset.py
*   build/h/hdr/ppo_head`, T = 0, 21 Dec, on the cell before its transconductor read vrep):
*   DIV - REF = -4.1 / +6.2 / -9.6 ps (at the earlier both-on widths 509 / 720 / 369 ps -4.3 /
*   +6.0 / -9.6 ps, the first cut -9.2 / +28.5 / -19.0). This cell (`python3
*   benches/dev/pump_pulse_offset.py build/helper-headers/ppo`, 22 Dec, b95990c, at the both-on
*   widths 480 / 728 / 336 ps of the PFD with self-timed set pulses): -4.19 / +5.79 / -9.86 ps,
*   slope 0.072 / 0.155 / 0.075 fC/ps.
*   UP current after a trim switch (`python3 benches/dev/pump_trim_kick.py OUTDIR`, T 0 -> +15 ->
*   -16 -> 0; 21 Dec, on the cell before its transconductor read vrep): within 0.42 % of its
*   final value 2 ns after the switch at every corner (first cut, ff: 2.2 %). This cell (`python3
*   benches/dev/pump_trim_kick.py build/helper-headers/kick`, 22 Dec, b95990c) settles slower:
*   its error, in % of the T = 0 current, is -1.07 / -1.03 / -1.22 % 2 ns after T 0 -> +15 and
*   +1.69 / +1.61 / +1.78 % 2 ns after +15 -> -16, largest at 4 to 6 ns (-2.05 / -2.08 / -2.20 %
*   and +3.09 / +3.10 / +3.15 %), within 0.50 / 0.76 / 0.30 % after 30 ns (tt / ss / ff). Not
*   split: a candidate is the off units' current moving onto vrep, which the ratio loop's
*   transconductor now reads, so that pg moves; neither that nor the effect on the pfd bench
*   (whose trim points come about 4 ns after each trim switch) was run.
*   Ratio loop: a 2 uA step into xr settles within 2 % in 29 to 94 ns, overshoot at most 5 % (ff,
*   I = 0), every corner and I code (`python3 benches/dev/pump_loop_step.py OUTDIR`); start-up
*   from both extremes ends on the operating point (benches/dev/pump_loop_start.py); xr - OUT at
*   the operating point +6.4..-4.6 mV tt, +3.8..-62.7 mV ss (I = 0..7), +8.1..+9.5 mV ff (these
*   three probes on the cell before the transconductor read vrep).
* Simulated with the PFD, counter, sampler and the drawn ring's extraction (the pfd bench,
*   benches/pfd.sp, the other blocks as schematics; figures tt / ss / ff; 22 Dec, on b95990c:
*   this cell, the PFD with self-timed set pulses, the select counter with its enable retimer
*   and the retimer's clear): `signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff -j 2 --out
*   build/helper-headers/pfd_b95990c` (10 mismatch samples a corner, seeds 1..10) reads
*   static_phase_error_ps at 0.08 to 17.85 ps over the 30 samples (tt 3.32 to 15.65, ss 0.08 to
*   16.68, ff 2.46 to 17.85), the largest in ff sample 9, no sample failing calibration; the
*   pump's zero at T = 0 (pfd_zero_t0_ps) mean +19.7 / +20.9 / +15.7 ps, sd 12.5 / 14.8 / 11.3
*   ps; trim step (trim_step_ps) mean 4.28 / 6.17 / 3.12 ps a code; least trim cover 47.5 /
*   70.0 / 31.2 ps; in the post's list of zeros by code (built from the charges at T = +15 and
*   -16 on either side of T = 0) the major carry T = -1 -> 0 steps forward in every sample (on
*   6ead8a7, other draws: 0.77 to 17.60 ps, the clean-clone CI run of 06a487d to the digit, and
*   the carry backwards in tt sample 7, +1.7 ps against a step of -4.1 ps, where the search
*   ended at T = -6; the list is the post's line on each side, not a charge read at T = -1).
*   Without mismatch (`... pfd --corner tt,ss,ff --samples 0 -j 2 --out
*   build/helper-headers/pfd_nom_b95990c`, the same day and commit): the search ends at T = -3
*   / -2 / -4, static error 0.78 / 2.98 / 6.67 ps, the zero at T = 0 at +14.82 / +16.47 /
*   +10.07 ps (realignment error), trim step 4.39 / 6.25 / 3.13 ps a code, trim cover 58.8 /
*   90.6 / 40.6 ps. benches/loop.sp's trim presets are tt -3, ss -2, ff -2: at ff this run's
*   search ends at -4 (its sampler bracket, -0.45 .. +4.95 ps in DIV - REFD, spans codes -2 to
*   -5). Earlier clean-clone CI runs over their 30 samples: 0.253 to 17.775 ps (ef3be2c, the
*   transconductor on OUT), 2.34 to 18.85 ps (9d7e768, on vrep, with the earlier PFD and the
*   counter before its enable retimer). The zero against T over every code
*   (benches/dev/pfd_trim_codes.py) was read with the earlier PFD (six-NAND flops) and the
*   earlier sampler (docs/notes/pump-trim.md) and has not been read again on these netlists.
*   Not run by a committed bench: the loop's and the replica's step responses, the switch drops,
*   the pump's own mismatch (development probes above).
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
XIT4 VDD VSS T4 t4b ibrim_pump_inv
* DN bank (copy B): weights 1 (base), 1, 2, 4
XMDB ndb IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMD0 nd0 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMD1 nd1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=12
XMD2 nd2 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=24
XSDB nd EN ndb VSS sg13_lv_nmos w=4u l=0.13u m=1
XSD0 nd s0 nd0 VSS sg13_lv_nmos w=4u l=0.13u m=1
XSD1 nd s1 nd1 VSS sg13_lv_nmos w=4u l=0.13u m=2
XSD2 nd s2 nd2 VSS sg13_lv_nmos w=4u l=0.13u m=4
* UP reference bank (copy A, half scale) into the pmos diode pg
XMAB nab IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=3
XMA0 na0 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=3
XMA1 na1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMA2 na2 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=12
XSAB pga EN nab VSS sg13_lv_nmos w=2u l=0.13u m=1
XSA0 pga s0 na0 VSS sg13_lv_nmos w=2u l=0.13u m=1
XSA1 pga s1 na1 VSS sg13_lv_nmos w=2u l=0.13u m=2
XSA2 pga s2 na2 VSS sg13_lv_nmos w=2u l=0.13u m=4
XSAR pg VDD pga VSS sg13_lv_nmos w=6u l=0.13u
XMP1 pg pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=50
XMPU pg EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* ratio loop, replica branch (half scale, on with EN): pmos XMPR (a copy of the UP source) -> XSUR
* (copy of the UP steering switch, on) -> xr -> XSDR (copy of the DN steering switch) -> copy C of
* the DN bank with its code switches
XMPR nur pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=50
XSUR xr VSS nur VDD sg13_lv_pmos w=6u l=0.13u
XSDR xr EN ndr VSS sg13_lv_nmos w=6u l=0.13u
XMCB ncb IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=3
XMC0 nc0 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=3
XMC1 nc1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=6
XMC2 nc2 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=12
XSCB ndr EN ncb VSS sg13_lv_nmos w=2u l=0.13u m=1
XSC0 ndr s0 nc0 VSS sg13_lv_nmos w=2u l=0.13u m=1
XSC1 ndr s1 nc1 VSS sg13_lv_nmos w=2u l=0.13u m=2
XSC2 ndr s2 nc2 VSS sg13_lv_nmos w=2u l=0.13u m=4
XCX xr VSS cap_cmim w=40u l=40u
* ratio loop, transconductor: nmos-input and pmos-input pairs (xr on the mirror's diode side, vrep
* on its output side) whose outputs sum into pg: xr above vrep sources current into pg (less UP);
* its tails are gated by EN; vrep (the replica buffer's copy of OUT) in place of OUT, so that the
* charge its input devices take as the pump starts does not come from the loop capacitor
XMRNT rnts IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=2
XMRNE rnt EN rnts VSS sg13_lv_nmos w=2u l=0.13u
XMRN1 rna xr rnt VSS sg13_lv_nmos w=8u l=0.5u
XMRN2 pg vrep rnt VSS sg13_lv_nmos w=8u l=0.5u
XMRL1 rna rna VDD VDD sg13_lv_pmos w=4u l=1u m=2
XMRL2 pg rna VDD VDD sg13_lv_pmos w=4u l=1u m=2
XMRNB rpbs IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u m=2
XMRPE rpb EN rpbs VSS sg13_lv_nmos w=2u l=0.13u
XMRPB rpb rpb VDD VDD sg13_lv_pmos w=4u l=1u
XMRPT rpt rpb VDD VDD sg13_lv_pmos w=4u l=1u
XMRP3 rpa xr rpt VDD sg13_lv_pmos w=8u l=0.5u m=2
XMRP4 pg vrep rpt VDD sg13_lv_pmos w=8u l=0.5u m=2
XMRM1 rpa rpa rms VSS sg13_lv_nmos w=2u l=2u
XMRM2 pg rpa rms VSS sg13_lv_nmos w=2u l=2u
XMRME rms EN VSS VSS sg13_lv_nmos w=2u l=0.13u
* UP source: 84 units (1 unit = 1 % of Icp = one 0.6u/1u finger against the replica's 50)
XMUP nu pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=84
* UP trim, offset binary u = T + 16 in units of 1 %: 1, 2, 4, 8 (to nu when T0..T3 high) and 16
* (to nu when T4 low), all from pmos copies on pg; a unit that is off is steered to vrep (which
* sits at OUT), so that no trim source ever stops and pg sees no step when the code changes
XMT0 nt0 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=1
XMT1 nt1 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=2
XMT2 nt2 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=4
XMT3 nt3 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=8
XMT4 nt4 pg VDD VDD sg13_lv_pmos w=0.6u l=1u m=16
XST0 nu t0b nt0 VDD sg13_lv_pmos w=0.5u l=0.13u m=1
XST1 nu t1b nt1 VDD sg13_lv_pmos w=0.5u l=0.13u m=2
XST2 nu t2b nt2 VDD sg13_lv_pmos w=0.5u l=0.13u m=4
XST3 nu t3b nt3 VDD sg13_lv_pmos w=0.5u l=0.13u m=8
XST4 nu T4 nt4 VDD sg13_lv_pmos w=0.5u l=0.13u m=16
XSTD0 vrep T0 nt0 VDD sg13_lv_pmos w=0.5u l=0.13u m=1
XSTD1 vrep T1 nt1 VDD sg13_lv_pmos w=0.5u l=0.13u m=2
XSTD2 vrep T2 nt2 VDD sg13_lv_pmos w=0.5u l=0.13u m=4
XSTD3 vrep T3 nt3 VDD sg13_lv_pmos w=0.5u l=0.13u m=8
XSTD4 vrep t4b nt4 VDD sg13_lv_pmos w=0.5u l=0.13u m=16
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
Cw_t4b t4b VSS 2f
Cw_nt4 nt4 VSS 2f
Cw_xr xr VSS 2f
Cw_nur nur VSS 2f
Cw_ndr ndr VSS 2f
Cw_ncb ncb VSS 2f
Cw_nc0 nc0 VSS 2f
Cw_nc1 nc1 VSS 2f
Cw_nc2 nc2 VSS 2f
Cw_rnt rnt VSS 2f
Cw_rnts rnts VSS 2f
Cw_rpbs rpbs VSS 2f
Cw_rna rna VSS 2f
Cw_rpb rpb VSS 2f
Cw_rpt rpt VSS 2f
Cw_rpa rpa VSS 2f
Cw_rms rms VSS 2f
.ends ibrim_pump
