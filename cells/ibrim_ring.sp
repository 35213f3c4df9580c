* ibrim_ring: ring oscillator of the ibrim MDLL, with its realignment mux and band bank
*
* Topology (five inverting stages in the loop, as the timing plan of the blocks sets it):
*   fbi -> n1 = NAND3(fbi, SELB, EN) -> m = NAND2(n1, n2) -> inv1 (starved) -> a1
*      -> inv2 (starved) -> FB (the ring node) -> inv0 (plain) -> fbi
*   n2 = NAND3(REF, SELD, EN), i.e. NAND2(REF, SEL) while EN is high; SELB = NOT SEL (one
*   inverter), SELD = SEL AND NOT rel (an inverter, then a NOR), rel = NOR(fbr, rw3), rw3 = REF
*   after three small inverters (W ~250 ps at tt), fbr = NOT FB (a small inverter of its own, off
*   the loop). rel rises once REF has been high for W while FB
*   is high: n2 then lets go of m, so a reference edge that comes before FB has fallen (it stops
*   FB's fall, and with FB high the window never closes) gives m a high time of about W and the
*   ring runs on, where n2 held low by REF used to hold m high until REF fell (a 5 ns stall:
*   docs/notes/capture-range.md). FB's term keeps the release out of the start and of a normal
*   realignment: there FB is low when REF comes, and by the time FB rises the ring's own path
*   (n1) takes m down anyway, as it would without the release. (A release by REF's delay alone,
*   without FB, cut m's first pulse at the parked start to W and the ring did not start at ff.)
*   SELD lags SELB by a gate, so when SEL falls
*   after the replaced edge n1 has already gone low (ring path on) before n2 goes high: without
*   that lag both were high for a moment and m dipped, a static hazard that cut the half period
*   after each replaced edge by ~100 ps and at times made an extra edge (seen in the closed loop).
*   FB -> inverter -> ob -> inverter -> OUT (buffer: OUT's loads do not pull the ring).
*   The port FB is the ring node ahead of inv0: its FALLING edge is the ring's own edge, which
*   reaches the mux as fbi rising one inverter later. The select counter makes DIV from FB with
*   one NOR, whose delay matches inv0's, so DIV's rising edge stands where the ring's own edge
*   meets REF at the mux (a DIV made after fbi would lag it by a gate and leave that as a static
*   offset of the loop).
*   SEL low: m follows the ring (fbi rising -> n1 falling -> m rising). SEL high: n1 is held high
*   and m = REF, so REF's rising edge replaces the ring's. EN low: n1 and n2 high, m low, a1 high,
*   FB low, so OUT is low and fbi high, whatever SEL and REF do (EN is the bottom input of both
*   NAND3s: the same stack in both mux paths, and the park holds with SEL high too).
*   Replicas of the mux's two paths (ports OWN and REFM, for the PFD and the sampler): OWN =
*   NAND3(fbo, VDD, EN) falls when the ring's own edge reaches the mux, whatever SEL is; REFM =
*   NAND3(REF, VDD, EN) falls when the reference's edge does. They are n1 and n2 with their SEL
*   input tied high, at half width (n2u/p1.25u), each driving one NOR of the select counter
*   (DIV from OWN, REFD from REFM) and equal wire: the PFD and the sampler then compare the two
*   edges where they meet at the mux, through the same gates and loads, so that their zero is the
*   mux's (the first loop compared REF at its pin with a DIV made from FB: its zero lay 38 ps from
*   the mux's). fbo is the replica of fbi: FB through its own inverter at half inv0's width
*   (1u/2u) into OWN and 1 fF of wire, half of fbi's load (n1's input and 2 fF). OWN used to take
*   fbi itself, but in the selected cycle n1 is held (SELB low) and does not switch, so fbi's load
*   was lighter there than in the free cycles and OWN fell early: the replica stood for an edge
*   the free-running ring does not make (docs/notes/static-phase-error-attempt-2.md). fbo's
*   load is the same in every cycle. Off fbi, OWN no longer loads the loop (its half-width NAND3
*   on fbi slowed the ring by 3.4 %); FB carries the replica inverter's input instead.
*   The replicas' zero against the mux's (the realignment error at OUT with DIV and REFD at
*   coincidence, fit_offset_ps of the pfd bench, benches/pfd.sp, ten mismatch samples a corner,
*   `signoff sim signoff/ibrim.toml pfd --corner C -j 2 --samples 10`): -7.2 to +10.2 ps at tt,
*   -6.8 to +12.7 ps at ss, -7.8 to +9.7 ps at ff (the seven samples that calibrate), the spread
*   being mismatch (-20 to -28 ps over the CI's samples of cec6de9, before fbo and the PFD's
*   load twin on DIV).
*   Mux symmetry: n1 and n2 are the same NAND3 (fbi and REF both on the top input); m is built as
*   two half-width nmos stacks in opposite order (n1 over n2, n2 over n1), so both inputs see the
*   same load and the same stack. Measured (tt, band 3, 1 GHz): fbi->m rising 104.3 ps with fbi's
*   own 70 ps (20-80 %) edge; REF->m rising 102.7 / 104.7 ps with REF edges of 66 / 72 ps. The
*   paths match within about 1 ps at equal edges; REF->m moves ~0.33 ps per ps of REF edge time.
*
* Current starving ("starve lightly, set the range by bands"): in each starved inverter the nmos
*   switch sits on a source node sn fed by a VCTRL-driven nmos (Mns) in parallel with a fixed
*   nmos (Mnf, gate at VDD); the pmos switch sits on sp fed by a pmos (Mps, gate vbp) in parallel
*   with a fixed pmos (Mpf, gate at VSS). vbp comes from VCTRL through an internal mirror: Mmbn
*   (gate VCTRL) sinks a current into the pmos diode Mmbp. Higher VCTRL = more current = faster.
*   The fixed paths carry most of the current at the low end of the window, so the gain is
*   moderate and the curve monotonic over 0.35 to 0.85 V (per band, f(0.85 V)/f(0.35 V) = 1.29 at
*   band 0 to 1.46 at band 15 at tt; gain at 1000 MHz 850 MHz/V at tt).
*   VCTRL drives gates only (Mns x2, Mmbn): 27 fF at 0.6 V, no DC path; gate leakage is 22 pA at
*   0.6 V and 0.14 nA at 0.85 V (tt, parked).
*   The mirror is cut by Mmbe (gate EN) and vbp is pulled to VDD by Mmbo when EN is low, so EN low
*   leaves no static path (tt, parked: 3.1 nA from VDD, op point).
*
* Band bank: on each of a1 and FB (one bank per node, same code B3..B0, B3 the MSB): bit k is
*   2^k unit cap_cmim (3.5 x 3.5 um, ~19 fF each, top plate on the ring node) in series with an
*   nmos switch to VSS, gate = bit. B high adds capacitance (slower). B = 0000 is the fastest band,
*   1111 the slowest. Plus one fixed cap_cmim of 2 x 2 um (~6 fF) on each node.
*   Holders: with its bit low, a minimum pmos (0.15u/0.13u, gate on the bit) joins each bottom
*   plate to the ring node, so the plate's DC level is the node's own mean. Without it the off
*   plate floated on the switch's junction and made a second, slow state of the period (1.6 ps
*   over 600 ns at ss, band 0000; constant to 0.01 ps with the holders: benches/dev/ring_drift.py,
*   docs/notes/ring-second-state.md). A 0.3u/0.5u holder slowed the ring by 6 % (its channel
*   loads the node while it is high); the minimum one by ~1.5 % (ring bench, tt).
*
* Sizes and their reasons (figures from the ring bench and the checks listed at the end):
*   Range. Corners move the ring by x0.69 (ss, fast end) and x1.55 (ff, slow end), so the tt range
*     is 340 to 1625 MHz: that keeps f_high >= 1000 MHz at ss (1126 MHz) and f_low <= 600 MHz at
*     ff (526 MHz), each with ~12 % margin (an earlier sizing spanning 426 to 1411 MHz at tt gave
*     998 MHz at the top at ss and 628 MHz at the bottom at ff). Unit cap 19 fF:
*     15 units (285 fF) per node, against the node's own gate, drain, off-bank and wire cap, give
*     the 4.8:1 range together with the per-band tuning ratio of 1.29 to 1.46.
*   Fixed cap 6 fF per node: lowers the fastest band's step (band 0 -> 1) so that its overlap is
*     50 % at tt (30 % at tt and 25 % at ss in a sizing without it); it is also the first thing
*     to take out when extraction adds parasitic capacitance (worth ~7 % at the fast end).
*   Bank switches: 0.55 um per unit cap, L = 0.13 um, two fingers (shared drain halves the
*     junction of the off switch): R_on 1.4 kohm -> R_on x C_unit = 26 ps, against edges of
*     150 to 500 ps on a1 and FB. Wider switches load the off bank: in an earlier sizing with
*     8 fF units, 1 um per unit with one finger ran the fastest band 13 % slower than 0.3 um.
*   Starved stages (inv1 = inv2): nmos switch 3u/0.26u; Mns 4u/0.26u (0.50 mA at VCTRL = 0.85 V,
*     7 uA at 0.35 V); Mnf 1.25u/0.26u (~0.37 mA, the floor of the band); pmos side 1.5x the
*     nmos currents (Mps 24u/0.26u = 12 x the diode Mmbp 2u/0.26u, fed by Mmbn 0.5u/0.26u = 1/8 of
*     Mns; Mpf 6.25u/0.26u), which balances rise and fall: OUT duty 49.0 % at 1 GHz.
*     L = 0.26 um (twice minimum, for flicker noise) for every starve, fixed and mirror device and
*     the nmos switch. The pmos switch (6u) is at L = 0.13 um: at 0.26 um the fastest band drops
*     to 1298 MHz at tt and 909 MHz at ss (below 1000 MHz), so speed does not allow it there.
*   Mirror: Mmbn 0.5u/0.26u draws 1 / 17 / 62 uA at VCTRL 0.35 / 0.6 / 0.85 V (static, EN high).
*     Mmbe 2u/0.13u (EN switch, drops 17 mV at 62 uA), Mmbo 0.3u/0.13u (pull-up of vbp when EN
*     is low). The gates of the two Mps (12.5 um2) hold vbp. After EN rises the period is within
*     0.2 % of its final value from the 5th period on (tt, 0.6 V); the bench skips three.
*   Mux: NAND3 nmos 4u (stack of 3), pmos 2.5u; NAND2 two stacks of 2.25u + 2.25u, pmos 4u: m
*     drives inv1's input (3u/0.26u + 6u/0.13u of gate) in ~45 to 50 ps. inv0 2u/4u drives fbi
*     (n1 input ~8 fF and 2 fF of wire) with a 70 ps edge; FB also feeds the counter's FBD
*     inverter and start flop (~4 fF).
*     The replica inverter fbo 1u/2u: inv0 at half width for the half-width replica OWN, with half
*     of fbi's wire (1 fF), so that fbo's edge is fbi's in a free cycle; 3 um of gate on FB.
*     SEL inverters: SELB 1u/2u and SELD's NOR 1u/4u drive the NAND3s' middle inputs (~10 fF
*     each) in about two gate delays of the window's opening (0.5u/1u before: SELD rose 153 ps
*     after SEL at ss); SELX 0.5u/1u; the rw chain 0.3u/0.6u into 8 fF of wire load each
*     (a delay, not a drive); rel's NOR 0.3u/1.2u on fbr, whose inverter 0.3u/0.6u adds ~1 fF to
*     FB whatever REF does. SEL's input is ~15 fF.
*   Buffer: 0.5u/1u (loads FB with ~2 fF) then 1u/2u (drives OUT's ~12 fF with 44 to 47 ps edges).
*   Output timing (tt, VCTRL 0.672 V, measured with the mux input fbi as the port, before FB was
*     moved to the ring node): fbi is the ring node through one inverter, OUT through two, so
*     fbi's rising edge leads OUT's falling edge by 89 ps at 1003 MHz (band 3), 103 ps at 687 MHz
*     (band 7) and 119 ps at 494 MHz (band 12). FB (the ring node) now falls one buffer delay
*     before OUT falls.
*   All gates at L = 0.13 um. Wire loads: 2 fF on each internal net between devices of different
*     gates (shared-diffusion nodes inside a gate stack are left to the device junctions).
*   Supply current at 1000 MHz (tt, band 3): 0.41 mA (0.49 mW), mirror included.
*   Input capacitances (tt, parked, 10 MHz): REF 8.3 fF, SEL 10 fF, EN 19 fF, B3 9.7 fF (both
*     banks; B2..B0 in binary proportion), VCTRL 27 fF.
*
* .PININFO VDD:B VSS:B VCTRL:I REF:I SEL:I EN:I B3:I B2:I B1:I B0:I OUT:O FB:O OWN:O REFM:O
*   OWN, REFM: the replicas of the mux's ring and reference paths (one NOR input each, ~5 fF);
*   ports added to the block list's twelve for the PFD's and the sampler's matched inputs
*
* What was run (schematic): the ring bench, benches/ring.sp (16 bands x VCTRL 0.35/0.475/0.6/
*   0.725/0.85 V, 10 fF on OUT and 3 fF on FB), in the sign-off run of CI (clean clone of commit
*   9c5290c, with fbr and fbo) at -40 C and 125 C of tt, ss and ff: f_low 530.5 MHz (worst, ff
*   -40 C), f_high 1075.2 MHz (worst, ss 125 C), least overlap 47.8 % (ss -40 C); before fbr and
*   fbo (commit cec6de9) 510.5 MHz, 1068.2 MHz and 44.9 %; `make blocks CORNER=C` runs it.
*   With fbo and rel on fbr (19 Dec, `signoff sim signoff/ibrim.toml ring --corner C -j 2` at ss
*   and ff, -40 C and 125 C; tt not re-run): f_low 530.5 MHz (ff -40 C), f_high 1075.2 MHz (ss
*   125 C), least overlap 47.8 % (ss -40 C; 62.6 % at ff 125 C): the ring runs faster than before.
*   The capture bench (benches/capture_bench.py, `make blocks`): the capture range and K_T in the
*   band the logic's search finds (docs/notes/capture-range.md): with fbo and rel on fbr
*   (`signoff sim signoff/ibrim.toml capture --corner tt`) tt band 3, K_T 0.815 ns/V at
*   0.6983 V, early side -121 ps, late side +269 ps, and the realignment error at OUT with REFM -
*   OWN = 0 within ~1 ps of zero (cycles 2 and 3: +14.2 and +10.4 ps at REFM - OWN = +12.9 and
*   +9.8 ps); before them (CI run of cec6de9) tt band 2, K_T 0.879 ns/V at 0.5925 V, -169 / +259
*   ps; ss band 0, 0.609 ns/V at 0.705 V, -64 / +288 ps; ff band 6, 0.956 ns/V at 0.6035 V, -33 /
*   +189 ps (ss and ff not re-run). benches/dev/ring_drift.py and
*   ring_vstep.py (development runs, no row reads them): the period at a held VCTRL and after a
*   VCTRL step (docs/notes/ring-second-state.md, lock-attempts.md).
*   Not re-measured since the first cut (scratch decks the project does not hold, before the
*   holders, the release and the stronger window drivers): the mux delays and their symmetry, the
*   output timing, the duty cycle, the supply current, the input capacitances, the mirror's
*   settling, the park and stop-start checks above; the replicas' timing was read with
*   benches/dev/mux_probe.py before the holders (docs/notes/mux-matching.md).

.subckt ibrim_ring VDD VSS VCTRL REF SEL EN B3 B2 B1 B0 OUT FB OWN REFM
* realignment mux
XIsel selb SEL VDD VSS ibrim_ring_inv wn=1u wp=2u
XIsd1 selx SEL VDD VSS ibrim_ring_inv wn=0.5u wp=1u
* the reference path's release: SELD = SEL AND NOT rel, rel = NOR(rw3, fbr): REF has been high
* for W (three inverters) and FB is high; n2 then lets go of m even where the ring's own path
* would hold it, so that an early reference edge cannot hold m high until REF falls
XIsd2 seld selx rel VDD VSS ibrim_ring_nor2 wn=1u wp=4u
XIw1 rw1 REF VDD VSS ibrim_ring_inv wn=0.3u wp=0.6u
XIw2 rw2 rw1 VDD VSS ibrim_ring_inv wn=0.3u wp=0.6u
XIw3 rw3 rw2 VDD VSS ibrim_ring_inv wn=0.3u wp=0.6u
* rel's FB term from its own small inverter on FB (fbr), not from fbi: the NOR's input load
* depends on REF's level (its output follows fbi while REF has been high, and is held low
* otherwise), and on fbi, a node of the loop, that made the ring's period 4 ps longer while
* REF was high than while it was low (docs/notes/replica-offset.md); fbr is off the loop
XIfr fbr FB VDD VSS ibrim_ring_inv wn=0.3u wp=0.6u
XIrel rel fbr rw3 VDD VSS ibrim_ring_nor2 wn=0.3u wp=1.2u
Xn1 n1 fbi selb EN VDD VSS ibrim_ring_nand3
Xn2 n2 REF seld EN VDD VSS ibrim_ring_nand3
Xm m n1 n2 VDD VSS ibrim_ring_nand2s
* the mux's two paths again, always open, for the PFD and the sampler: OWN = n1 with SELB high,
* REFM = n2 with SELD high (the same NAND3 at half width, the same input order, equal loads);
* OWN's input fbo is fbi's replica (inv0 at half width from FB, half of fbi's wire), so that OWN
* keeps the free cycles' timing in the selected cycle, where n1 is held and fbi runs lighter
XIo fbo FB VDD VSS ibrim_ring_inv wn=1u wp=2u
Xn1r OWN fbo VDD EN VDD VSS ibrim_ring_nand3h
Xn2r REFM REF VDD EN VDD VSS ibrim_ring_nand3h
* tuned stages and their band banks
Xs1 a1 m VCTRL vbp VDD VSS ibrim_ring_sinv
Xs2 FB a1 VCTRL vbp VDD VSS ibrim_ring_sinv
Xk1 a1 B3 B2 B1 B0 VSS VDD ibrim_ring_bank
Xk2 FB B3 B2 B1 B0 VSS VDD ibrim_ring_bank
* plain stage from the ring node (the port FB) back to the mux (fbi), and the output buffer
XI0 fbi FB VDD VSS ibrim_ring_inv wn=2u wp=4u
XIb1 ob FB VDD VSS ibrim_ring_inv wn=0.5u wp=1u
XIb2 OUT ob VDD VSS ibrim_ring_inv wn=1u wp=2u
* VCTRL -> vbp mirror for the pmos starve devices, cut when EN is low
XMmbn vbp VCTRL mbs VSS sg13_lv_nmos w=0.5u l=0.26u ng=1
XMmbe mbs EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMmbp vbp vbp VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1
XMmbo vbp EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* wire load estimate (removed once the block is drawn)
Cw_selb selb VSS 2f
Cw_selx selx VSS 2f
Cw_rw1 rw1 VSS 8f
Cw_rw2 rw2 VSS 8f
Cw_rw3 rw3 VSS 8f
Cw_rel rel VSS 2f
Cw_fbr fbr VSS 1f
Cw_seld seld VSS 2f
Cw_n1 n1 VSS 2f
Cw_n2 n2 VSS 2f
Cw_m m VSS 2f
Cw_a1 a1 VSS 2f
Cw_FB FB VSS 2f
Cw_fbi fbi VSS 2f
Cw_ob ob VSS 2f
Cw_OUT OUT VSS 2f
Cw_vbp vbp VSS 2f
Cw_fbo fbo VSS 1f
Cw_OWN OWN VSS 2f
Cw_REFM REFM VSS 2f
.ends ibrim_ring

* plain inverter
.subckt ibrim_ring_inv Y A VDD VSS wn=1u wp=2u
XMn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_ring_inv

* NOR2, input A on the pmos next to the output
.subckt ibrim_ring_nor2 Y A B VDD VSS wn=0.5u wp=2u
XMn1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMp1 Y A x1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp2 x1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_ring_nor2

* NAND3, input A on top of the nmos stack (the ring's or the reference's edge), C at the bottom
.subckt ibrim_ring_nand3 Y A B C VDD VSS
XMn1 Y A x1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMn2 x1 B x2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMn3 x2 C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMp1 Y A VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XMp2 Y B VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XMp3 Y C VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
.ends ibrim_ring_nand3

* the same NAND3 at half width: the replicas of the mux's two paths (OWN, REFM)
.subckt ibrim_ring_nand3h Y A B C VDD VSS
XMn1 Y A x1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMn2 x1 B x2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMn3 x2 C VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMp1 Y A VDD VDD sg13_lv_pmos w=1.25u l=0.13u ng=1
XMp2 Y B VDD VDD sg13_lv_pmos w=1.25u l=0.13u ng=1
XMp3 Y C VDD VDD sg13_lv_pmos w=1.25u l=0.13u ng=1
.ends ibrim_ring_nand3h

* symmetric NAND2: two half-width nmos stacks in opposite order, so A and B see the same circuit
.subckt ibrim_ring_nand2s Y A B VDD VSS
XMna1 Y A xa VSS sg13_lv_nmos w=2.25u l=0.13u ng=1
XMna2 xa B VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1
XMnb1 Y B xb VSS sg13_lv_nmos w=2.25u l=0.13u ng=1
XMnb2 xb A VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1
XMp1 Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMp2 Y B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends ibrim_ring_nand2s

* current-starved inverter: VCTRL-driven nmos and vbp-driven pmos, each with a fixed path beside it
.subckt ibrim_ring_sinv Y A VCTRL VBP VDD VSS
XMn Y A sn VSS sg13_lv_nmos w=3u l=0.26u ng=1
XMns sn VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1
XMnf sn VDD VSS VSS sg13_lv_nmos w=1.25u l=0.26u ng=1
XMp Y A sp VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMps sp VBP VDD VDD sg13_lv_pmos w=24u l=0.26u ng=1
XMpf sp VSS VDD VDD sg13_lv_pmos w=6.25u l=0.26u ng=1
* wire load estimate (removed once the block is drawn)
Cw_sn sn VSS 2f
Cw_sp sp VSS 2f
.ends ibrim_ring_sinv

* band bank on node N: fixed cap, then 1/2/4/8 unit caps (3.5 x 3.5 um) switched to VSS by B0..B3
.subckt ibrim_ring_bank N B3 B2 B1 B0 VSS VDD
XCf N VSS cap_cmim w=2u l=2u
XC0 N k0 cap_cmim w=3.5u l=3.5u
XC1a N k1 cap_cmim w=3.5u l=3.5u
XC1b N k1 cap_cmim w=3.5u l=3.5u
XC2a N k2 cap_cmim w=3.5u l=3.5u
XC2b N k2 cap_cmim w=3.5u l=3.5u
XC2c N k2 cap_cmim w=3.5u l=3.5u
XC2d N k2 cap_cmim w=3.5u l=3.5u
XC3a N k3 cap_cmim w=3.5u l=3.5u
XC3b N k3 cap_cmim w=3.5u l=3.5u
XC3c N k3 cap_cmim w=3.5u l=3.5u
XC3d N k3 cap_cmim w=3.5u l=3.5u
XC3e N k3 cap_cmim w=3.5u l=3.5u
XC3f N k3 cap_cmim w=3.5u l=3.5u
XC3g N k3 cap_cmim w=3.5u l=3.5u
XC3h N k3 cap_cmim w=3.5u l=3.5u
XMs0 k0 B0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=2
XMs1 k1 B1 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=2
XMs2 k2 B2 VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
XMs3 k3 B3 VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=2
* holders of the off plates: with its bit low, a weak pmos joins each bottom plate to the ring
* node, so the plate's DC level is the node's own mean (no floating plate, no junction clamp)
XMh0 k0 B0 N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMh1 k1 B1 N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMh2 k2 B2 N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMh3 k3 B3 N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* wire load estimate (removed once the block is drawn)
Cw_k0 k0 VSS 2f
Cw_k1 k1 VSS 2f
Cw_k2 k2 VSS 2f
Cw_k3 k3 VSS 2f
.ends ibrim_ring_bank
