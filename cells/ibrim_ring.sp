* ibrim_ring: ring oscillator of the ibrim MDLL, with its realignment mux and band bank
*
* Topology (five inverting stages in the loop):
*   fbi -> n1 = NAND3(fbi, SELB, EN) -> m = NAND2(n1, n2) -> inv1 (starved) -> a1
*      -> inv2 (starved) -> FB (the ring node) -> inv0 (plain) -> fbi
*   n2 = NAND3(REF, seld, EN). FB -> inverter -> ob -> inverter -> OUT (buffer: OUT's loads do not
*   pull the ring). The port FB is the ring node ahead of inv0: its FALLING edge is the ring's own
*   edge, which reaches the mux as fbi rising one inverter later; the select counter makes DIV
*   from FB's replica path (OWN), so DIV's rising edge stands where the ring's own edge meets REF.
*   SEL low (and seld low): m follows the ring (fbi rising -> n1 falling -> m rising). EN low:
*   n1 and n2 high, m low, a1 high, FB low, so OUT is low and fbi high (the park).
*
* The realignment (why it is built so: docs/notes/realignment-window.md):
*   Window. SEL (from the select counter) arms the cycle whose own edge is to be replaced: it is
*     high from the counter's state of that cycle on (and while the counter's start holds it).
*     Inside it the window seld, a latch (wp, wq, seld), is set at the ring's opposite edge: n1
*     rising, half a period before the ring's own edge reaches n1. seld opens n2 to REF, and
*     SELB = NAND(seld, tkb) holds n1 high, so the ring's own edge waits at n1. A window opened
*     this way is open about 0.3 ns ahead of the own edge at every corner; the first cut opened
*     it from FB's rise through the counter's gates and reached n2 only ~90 ps ahead at ss, so
*     that an early reference edge was held to the opening and the ring's phase was not
*     restarted (the slow state of the ss loop). It is not shut by a timer: a late reference
*     edge is waited for (the ring stalls at the mux until it comes), so the late side has no
*     race with a closing window.
*   Takeover. tkb = NAND(REF, fbt), fbt = FB through a small inverter of its own (XIt): once REF
*     has risen while fbt is high (the ring's own edge has passed FB), SELB rises and n1 falls,
*     two gates after n2 has made m rise, so n1 holds m high; seld falls a gate later (wp and
*     wq both see tkb), n2 lets go, and m falls when fbi falls, through n1, with the ring's own
*     timing. In the first cut m's fall after a replaced
*     edge came from n2 at the window's end (or through a release gate), a path two gates longer
*     or shorter than the ring's: the free periods after the replaced edge carried it (the mux
*     alone now adds under 1 ps to the first free period, benches/dev/realign_probe.py).
*   Hold (hset, hold, holdx): set by the takeover (or the escape) inside the window, cleared when
*     REF falls; it keeps the window from being set again in the rest of the reference cycle.
*   Escape: a reference edge so early that fbi never rises (it came before the ring's own edge
*     had reached FB) cannot be taken over by n1; m high, a1 low and fbi low then set hold, the
*     window shuts and n2 lets go, so that n2 cannot hold m high until REF falls.
*   Start: while the counter holds SEL high and EN is low, n1 is high, so the window is set
*     already in the park; n2 is held by EN. When EN rises the ring waits at the mux and starts
*     from REF's rising edge (the takeover then hands it to n1, as in a late realignment).
*   Loads kept equal: the window's gate input on n1 has a dummy twin on n2 (XPd), and the
*     escape's input on fbi has a half-width twin on fbo (fbi's replica).
*   Why the takeover reads fbt, not fbi: REF is high for the first half of every reference cycle,
*     and while it is high a takeover gate on fbi switched with fbi every ring cycle; the Miller
*     charge of its output (it drives SELB, wp, wq and hset) loaded fbi then and not in the second
*     half, so the free periods fell into two groups (about 1001 ps and 998 ps at tt, REF held high
*     against held low +3.1 ps) and that pattern was the reference spur (-39.5 to -40.2 dBc). With
*     fbt the REF dependence is 0.45 to 0.9 ps, through XIt's gate on FB (docs/notes/
*     ring-redesign.md, section 1).
*   What the realignment still does (capture bench on the extraction, and
*     benches/dev/realign_probe.py): the replaced edge's displacement at OUT grows faster than the
*     offset at the mux, above all on the early side: realign_factor 1.20 at tt, 1.03 at ss, 1.35
*     at ff. The cause is the
*     starved stages' settling: an edge that comes early finds FB (and a1) not yet settled from
*     the previous half period (at tt FB is still 0.11 V above VSS 200 ps after its mid-rail
*     crossing), so its next transition starts nearer mid-rail and comes early; a late edge
*     finds them more settled. The early limit of capture is set by FB too: a reference edge
*     that reaches m before FB has crossed mid-rail makes a pulse at FB that the buffer to OUT
*     does not pass, and the counter loses a count (-182 ps at tt, -190 ps at ff, -135 ps at ss
*     on the extraction).
*   Replicas of the mux's two paths (ports OWN and REFM, for the PFD and the sampler): OWN =
*     NAND3(fbo, VDD, EN) falls when the ring's own edge reaches the mux, whatever SEL is; REFM =
*     NAND3(REF, VDD, EN) falls when the reference's edge does. They are n1 and n2 with their
*     window input tied high, at half width, each driving one NOR of the select counter (DIV from
*     OWN, REFD from REFM) with equal wire: the PFD and the sampler compare the two edges where
*     they meet at the mux. fbo is the replica of fbi: FB through its own inverter (0.7 of
*     inv0's width, for the drawn wire that fbo carries) with the escape's dummy load, so that
*     its edge is fbi's in a free cycle (OWN used to take fbi itself, which runs lighter in the
*     selected cycle).
*   Mux symmetry: n1 and n2 are the same NAND3 (fbi and REF both on the top input); m is built as
*     two half-width nmos stacks in opposite order (n1 over n2, n2 over n1), so both inputs see the
*     same load and the same stack.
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
*   2^k unit cap_cmim (4 x 4 um, ~25 fF each, top plate on the ring node) in series with an
*   nmos switch to VSS, gate = bit. B high adds capacitance (slower). B = 0000 is the fastest band,
*   1111 the slowest. No fixed capacitor: the drawn wiring (about 300 fF over the cell) takes its
*   place at the fast end.
*   Holders: with its bit low, a minimum pmos (0.15u/0.13u, gate on the bit) joins each bottom
*   plate to the ring node, so the plate's DC level is the node's own mean. Without it the off
*   plate floated on the switch's junction and made a second, slow state of the period (1.6 ps
*   over 600 ns at ss, band 0000; constant to 0.01 ps with the holders: benches/dev/ring_drift.py,
*   docs/notes/ring-second-state.md). A 0.3u/0.5u holder slowed the ring by 6 % (its channel
*   loads the node while it is high); the minimum one by ~1.5 % (ring bench, tt).
*
* Sizes and their reasons (figures from the ring bench and the checks listed at the end; the
* ring is drawn, layout/ibrim_ring.py, and every bench of signoff/ibrim.toml runs its extraction):
*   Range. The drawn ring's wiring (about 300 fF, a1 and FB near 30 fF each) slows the fast end
*     to about 0.88 of the bare schematic, and the corners move the ring by x0.69 (ss, fast end)
*     and x1.55 (ff, slow end). The band plan on the extraction: the fixed capacitors out (worth
*     about 7 % at the fast end), both starved stages 1.3 x wider than the first sizing (every
*     device, the mirror's ratios kept), and 4 x 4 um units (25 fF) so that the slow end stays
*     below 600 MHz at ff, -40 C. Each range row keeps at least 3 % of margin on the extraction
*     (figures below).
*   Bank switches: 0.55 to 0.56 um per unit cap, L = 0.13 um, two fingers (shared drain halves
*     the junction of the off switch; B0's 0.56 um so that its two fingers fall on the 10 nm grid
*     and are drawn as the schematic has them): R_on 1.4 kohm -> R_on x C_unit = 35 ps, against
*     edges of 150 to 500 ps on a1 and FB. Wider switches load the off bank: in an earlier sizing
*     with 8 fF units, 1 um per unit with one finger ran the fastest band 13 % slower than 0.3 um.
*   Starved stages (inv1 = inv2): nmos switch 3.9u/0.26u; Mns 5.2u/0.26u; Mnf 1.63u/0.26u (the
*     floor of the band); pmos side 1.5x the nmos currents (Mps 31.2u/0.26u in 12 fingers of the
*     mirror diode's 2.6 um, = 12 x Mmbp 2.6u/0.26u, fed by Mmbn 0.65u/0.26u = 1/8 of Mns; Mpf
*     8.13u/0.26u), which balances rise and fall. Mps has a dummy finger (XMpsd1, XMpsd2: gate,
*     source and drain on VDD) at each end of its diffusion, so that every unit finger that
*     mirrors Mmbp has a neighbour on both sides.
*     L = 0.26 um (twice minimum, for flicker noise) for every starve, fixed and mirror device and
*     the nmos switch. The pmos switch (7.8u) is at L = 0.13 um: at 0.26 um the fastest band fell
*     below 1000 MHz at ss in the first sizing, so speed does not allow it there.
*   Mirror: Mmbn 0.65u/0.26u (EN high, static); Mmbe 2u/0.13u (EN switch), Mmbo 0.3u/0.13u
*     (pull-up of vbp when EN is low). The gates of the two Mps hold vbp.
*   Mux: NAND3 nmos 4u (stack of 3), pmos 2.5u; NAND2 two stacks of 2.25u + 2.25u, pmos 4u: m
*     drives inv1's input (3.9u/0.26u + 7.8u/0.13u of gate). inv0 2u/4u drives fbi (n1's input,
*     the escape's input and the drawn wire).
*     The replica inverter fbo 1.4u/2.8u: inv0 at 0.7 of its width for the half-width replica
*     OWN. The drawing gives fbo about fbi's wire, not half of it, and at half width OWN fell 15
*     to 23 ps after n1 on the extraction; at 1.4u/2.8u the replicas sit within about 3.5 ps of
*     the mux (replica_skew_ps, capture bench, below).
*     Window latch: wp NAND4 (n1, SEL, hb, tkb; nmos 3u, pmos 0.5u and 1.5u on tkb), wq NAND4
*     (seld, SEL, hb, tkb; 1.5u, 0.5u and 2u on tkb), seld NAND2 6u/8u (drives n2's middle input
*     and SELB's gate through its drawn wire); wp's n1 input is small (0.5u pmos; its twin XPd on
*     n2 has the same 3u stack). SELB NAND2 4u/6u drives n1's middle input. The takeover gate tkb
*     NAND2 4u/2u (REF and fbt) drives SELB, wp, wq and hset through about 15 fF of drawn wire:
*     the window must shut before fbi falls after a replaced edge, or the next half period runs on
*     n2. wp's stack of 3u (1.5u before) sets the window's opening: with seld's wider driver on
*     it, a 1.5u stack opened the window only about 45 ps ahead of the own edge at ss on the
*     extraction (capture_early -50 ps); 3u opens it in time (-149 ps there). A 4u stack reached
*     -187 ps but left 14.6 ps of memory at ss (n1 carries wp's input); SEL on the stack's top
*     cost the fast end 0.7 % (docs/notes/ring-redesign.md, sections 6 and 7). The hold latch and
*     the escape are minimum-sized logic (0.3u to 0.5u nmos), off every timing edge. XIt
*     0.5u/1u: fbt only drives tkb's input.
*   Buffer: 0.5u/1u (loads FB with ~2 fF of gate) then 1u/2u (drives OUT's load).
*   All gates at L = 0.13 um. No wire-load estimates: the cell is drawn, and the benches run its
*     extraction (capacitance only).
*
* .PININFO VDD:B VSS:B VCTRL:I REF:I SEL:I EN:I B3:I B2:I B1:I B0:I OUT:O FB:O OWN:O REFM:O
*   OWN, REFM: the replicas of the mux's ring and reference paths (one NOR input each, ~5 fF);
*   ports added to the block list's twelve for the PFD's and the sampler's matched inputs
*
* What was run (this netlist drawn by layout/ibrim_ring.py and extracted, capacitance only, in
* every bench; 21 Dec; docs/notes/ring-redesign.md, section 8):
*   signoff/ibrim_ring.toml: drc clean, lvs match (182 devices, 14 ports), 320.2 fF of wiring
*     (a1 31.1, FB 32.4 fF), 4176.9 um2 with the no-fill marker's margin; the fast end 1036.8 MHz at
*     ss, 125 C.
*   The ring bench, benches/ring.sp (16 bands x VCTRL 0.35 / 0.6 / 0.85 V, 10 fF on OUT and 3 fF
*     on FB), `signoff sim signoff/ibrim.toml ring --corner tt,ss,ff` at -40 C and 125 C: f_low
*     512.8 MHz (ff, -40 C; 14.5 % margin), f_high 1036.8 MHz (ss, 125 C; 3.7 %), least overlap
*     54.0 % (ss, -40 C). On the schematic with its wire-load estimates before the redesign: 504.5
*     MHz, 1025.1 MHz and 46.9 %; that drawing's extraction read 906.2 MHz at the fast end.
*   The capture bench (benches/capture_bench.py, `signoff sim signoff/ibrim.toml capture --corner
*     C`, at the band and the VCTRL where ring and counter run at 1.0 GHz): tt band 0010 at
*     0.5918 V (K_T 1.019 ns/V): capture -181.8 / +405.8 ps, realign_factor 1.202, memory 5.19 ps,
*     pattern 1.35 ps, replica_skew -0.94 ps; ss band 0000 at 0.7586 V (0.444 ns/V): -135.2 /
*     +393.6 ps, 1.028, 5.76, -2.31, -1.75 ps; ff band 0110 at 0.5837 V (1.062 ns/V): -189.8 /
*     +386.4 ps, 1.347, 4.34, 1.12, -1.04 ps. Every late point was captured. docs/plots/capture.png
*     draws them.
*   benches/dev/realign_probe.py (development runs, docs/notes/realignment-window.md): the
*     timing of the window, the takeover and the ring nodes per offset.
*   Not re-measured on this netlist (scratch decks the project does not hold): the mux delays
*     and their symmetry, the output timing, the duty cycle, the supply current, the input
*     capacitances, the mirror's settling and the park and stop-start checks. The ring's earlier
*     states and their figures: docs/notes/ring-history.md.
.subckt ibrim_ring VDD VSS VCTRL REF SEL EN B3 B2 B1 B0 OUT FB OWN REFM
* realignment mux: n1 (the ring's path) and n2 (the reference's path) into m
Xn1 n1 fbi selb EN VDD VSS ibrim_ring_nand3
Xn2 n2 REF seld EN VDD VSS ibrim_ring_nand3
Xm m n1 n2 VDD VSS ibrim_ring_nand2s
* the window: a latch (seld) set at the ring's opposite edge (n1 rising, half a period before the
* ring's own edge reaches the mux) while SEL arms the cycle; seld opens n2, and SELB = NOT seld
* holds n1 (the ring's own edge waits)
XP wp n1 SEL hb tkb VDD VSS ibrim_ring_nand4s wn=3u wp=0.5u wpd=1.5u
XQ wq seld SEL hb tkb VDD VSS ibrim_ring_nand4s wn=1.5u wp=0.5u wpd=2u
XW seld wp wq VDD VSS ibrim_ring_nand2 wn=6u wp=8u
* the takeover: once REF has risen while fbt (FB through its own inverter, XIt) is high (the
* ring's own edge has passed FB), SELB lets n1 go low two gates after n2 has made m rise, so n1
* holds m high; the window shuts (seld falls a gate after SELB rises), n2 lets go of m, and m
* falls when fbi falls, through n1, with the ring's own timing
XIt fbt FB VDD VSS ibrim_ring_inv wn=0.5u wp=1u
XTk tkb REF fbt VDD VSS ibrim_ring_nand2 wn=4u wp=2u
XSb selb seld tkb VDD VSS ibrim_ring_nand2 wn=4u wp=6u
* the escape, for a reference edge so early that fbi never rises (the ring's own edge had not
* reached FB): m high, a1 low (the replaced edge has passed the first stage) and fbi low shut the
* window through hold, so that n2 cannot hold m high until REF falls
XImb mb m VDD VSS ibrim_ring_inv wn=0.3u wp=0.6u
XEs esc a1 fbi mb VDD VSS ibrim_ring_nor3 wn=0.15u wp=0.75u
XIes escn esc VDD VSS ibrim_ring_inv wn=0.3u wp=0.6u
* hold: set by the takeover or the escape inside the window, cleared when REF falls; it keeps the
* window shut for the rest of the reference cycle
XIwb wb seld VDD VSS ibrim_ring_inv wn=0.5u wp=1u
XHs hset wb tkb VDD VSS ibrim_ring_nor2 wn=0.5u wp=2u
XHs2 hset2 wb escn VDD VSS ibrim_ring_nor2 wn=0.3u wp=1.2u
XIrb refb REF VDD VSS ibrim_ring_inv wn=0.3u wp=0.6u
XHa hold refb holdx VDD VSS ibrim_ring_nor2 wn=0.5u wp=2u
XHx holdx hset hset2 hold VDD VSS ibrim_ring_nor3 wn=0.5u wp=2.5u
XIhb hb hold VDD VSS ibrim_ring_inv wn=0.5u wp=1u
* dummy gate inputs: on n2 for the window's input on n1, on fbo for the escape's input on fbi
* (at half width, as OWN is n1's half-width replica)
XPd wpd n2 VSS VDD VDD VDD VSS ibrim_ring_nand4s wn=3u wp=0.5u wpd=1.5u
XEsd esd VSS fbo VSS VDD VSS ibrim_ring_nor3 wn=0.15u wp=0.4u
* the mux's two paths again, always open, for the PFD and the sampler: OWN = n1 with SELB high,
* REFM = n2 with SELD high (the same NAND3 at half width, the same input order, equal loads);
* OWN's input fbo is fbi's replica (inv0 at half width from FB, half of fbi's wire and gate
* loads), so that OWN keeps the free cycles' timing in the selected cycle, where n1 is held and
* fbi runs lighter
XIo fbo FB VDD VSS ibrim_ring_inv wn=1.4u wp=2.8u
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
XMmbn vbp VCTRL mbs VSS sg13_lv_nmos w=0.65u l=0.26u ng=1
XMmbe mbs EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMmbp vbp vbp VDD VDD sg13_lv_pmos w=2.6u l=0.26u ng=1
XMmbo vbp EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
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

* small NAND3 (the window latch; A on top)
.subckt ibrim_ring_nand3s Y A B C VDD VSS wn=1u wp=0.5u
XMn1 Y A x1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn2 x1 B x2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn3 x2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMp1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_ring_nand3s

* NOR3, input A on the pmos next to the output
.subckt ibrim_ring_nor3 Y A B C VDD VSS wn=0.3u wp=1.5u
XMn1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn3 Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMp1 Y A x1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp2 x1 B x2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp3 x2 C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_ring_nor3

* small NAND4 (the window latch's hold side)
.subckt ibrim_ring_nand4s Y A B C D VDD VSS wn=1.5u wp=0.5u wpd=0.5u
XMn1 Y A x1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn2 x1 B x2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn3 x2 C x3 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn4 x3 D VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMp1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp4 Y D VDD VDD sg13_lv_pmos w={wpd} l=0.13u ng=1
.ends ibrim_ring_nand4s

* NAND2
.subckt ibrim_ring_nand2 Y A B VDD VSS wn=1u wp=1u
XMn1 Y A x1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMn2 x1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMp1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMp2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ibrim_ring_nand2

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
XMn Y A sn VSS sg13_lv_nmos w=3.9u l=0.26u ng=1
XMns sn VCTRL VSS VSS sg13_lv_nmos w=5.2u l=0.26u ng=1
XMnf sn VDD VSS VSS sg13_lv_nmos w=1.63u l=0.26u ng=1
XMp Y A sp VDD sg13_lv_pmos w=7.8u l=0.13u ng=1
XMps sp VBP VDD VDD sg13_lv_pmos w=31.2u l=0.26u ng=12
* dummies at each end of Mps's fingers (the mirror's unit finger, gate, source and drain on VDD)
XMpsd1 VDD VDD VDD VDD sg13_lv_pmos w=2.6u l=0.26u ng=1
XMpsd2 VDD VDD VDD VDD sg13_lv_pmos w=2.6u l=0.26u ng=1
XMpf sp VSS VDD VDD sg13_lv_pmos w=8.13u l=0.26u ng=1
.ends ibrim_ring_sinv

* band bank on node N: fixed cap, then 1/2/4/8 unit caps (3.5 x 3.5 um) switched to VSS by B0..B3
.subckt ibrim_ring_bank N B3 B2 B1 B0 VSS VDD
XC0 N k0 cap_cmim w=4u l=4u
XC1a N k1 cap_cmim w=4u l=4u
XC1b N k1 cap_cmim w=4u l=4u
XC2a N k2 cap_cmim w=4u l=4u
XC2b N k2 cap_cmim w=4u l=4u
XC2c N k2 cap_cmim w=4u l=4u
XC2d N k2 cap_cmim w=4u l=4u
XC3a N k3 cap_cmim w=4u l=4u
XC3b N k3 cap_cmim w=4u l=4u
XC3c N k3 cap_cmim w=4u l=4u
XC3d N k3 cap_cmim w=4u l=4u
XC3e N k3 cap_cmim w=4u l=4u
XC3f N k3 cap_cmim w=4u l=4u
XC3g N k3 cap_cmim w=4u l=4u
XC3h N k3 cap_cmim w=4u l=4u
XMs0 k0 B0 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=2
XMs1 k1 B1 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=2
XMs2 k2 B2 VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
XMs3 k3 B3 VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=2
* holders of the off plates: with its bit low, a weak pmos joins each bottom plate to the ring
* node, so the plate's DC level is the node's own mean (no floating plate, no junction clamp)
XMh0 k0 B0 N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMh1 k1 B1 N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMh2 k2 B2 N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMh3 k3 B3 N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends ibrim_ring_bank
