# The ring's history: its header as of commit 1c7b8f4

The header of cells/ibrim_ring.sp before the second mux (docs/notes/realignment-window.md), kept
here as it stood: the first window (opened from FB through the counter, shut 100 ps after FB
fell), the reference path's release (rel), the replicas' history, the bank's holders and what was
run then. The holders and the sizes it gives still stand; the mux it describes does not.

```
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

```


# The ring's header as of commit 9d532d4 (the schematic before the redesign on its extraction)

The header of cells/ibrim_ring.sp before the ring was redesigned for its drawn wiring (docs/notes/ring-redesign.md):
the takeover on fbi, the fixed capacitors, the 3.5 um units, the stages before the 1.3 x widening, and the
wire-load estimates. Kept as it stood; the sizes and figures it gives no longer stand.

```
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
*   Takeover. tkb = NAND(REF, fbi): once REF has risen while fbi is high (the ring's own edge
*     has reached n1), SELB rises and n1 falls, two gates after n2 has made m rise, so n1 holds m
*     high; seld falls a gate later (wp and wq both see tkb), n2 lets go, and m falls when fbi
*     falls, through n1, with the ring's own timing. In the first cut m's fall after a replaced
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
*     takeover's and the escape's inputs on fbi have half-width twins on fbo (fbi's replica).
*   What the realignment still does (capture bench and benches/dev/realign_probe.py, schematic):
*     the replaced edge's displacement at OUT grows faster than the offset at the mux, above all
*     on the early side: realign_factor about 1.2 at tt, 1.05 at ss, 1.4 at ff. The cause is the
*     starved stages' settling: an edge that comes early finds FB (and a1) not yet settled from
*     the previous half period (at tt FB is still 0.11 V above VSS 200 ps after its mid-rail
*     crossing), so its next transition starts nearer mid-rail and comes early; a late edge
*     finds them more settled. The early limit of capture is set by FB too: a reference edge
*     that reaches m before FB has crossed mid-rail makes a pulse at FB that the buffer to OUT
*     does not pass, and the counter loses a count (about -150 ps at tt and ff, -175 ps at ss
*     where the edge is held to the window's opening).
*   Replicas of the mux's two paths (ports OWN and REFM, for the PFD and the sampler): OWN =
*     NAND3(fbo, VDD, EN) falls when the ring's own edge reaches the mux, whatever SEL is; REFM =
*     NAND3(REF, VDD, EN) falls when the reference's edge does. They are n1 and n2 with their
*     window input tied high, at half width, each driving one NOR of the select counter (DIV from
*     OWN, REFD from REFM) with equal wire: the PFD and the sampler compare the two edges where
*     they meet at the mux. fbo is the replica of fbi: FB through its own inverter at half inv0's
*     width with half of fbi's wire and gate loads, so that its edge is fbi's in a free cycle
*     (OWN used to take fbi itself, which runs lighter in the selected cycle).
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
*     (n1's input ~8 fF, the takeover's and the escape's inputs ~2 fF, 2 fF of wire).
*     The replica inverter fbo 1u/2u: inv0 at half width for the half-width replica OWN, with half
*     of fbi's wire and gate loads (1 fF and the dummies XTkd, XEsd), so that fbo's edge is fbi's
*     in a free cycle; 3 um of gate on FB.
*     Window latch: wp NAND4 (n1, SEL, hb, tkb; nmos 1.5u, pmos 0.5u and 1.5u on tkb), wq NAND4
*     (seld, SEL, hb, tkb; 1.5u, 0.5u and 2u on tkb), seld NAND2 3u/4u (drives n2's middle input,
*     ~8 fF, and SELB's gate); wp's n1 input is small (1.5u/0.5u, ~2 fF on n1; its twin XPd on
*     n2). SELB NAND2 2u/3u drives n1's middle input. The takeover gate tkb NAND2 2u/1u (REF and
*     fbi) drives SELB, wp, wq and hset. At ss the window's first sizing (tkb 1u/1u, wq's pull-up
*     0.5u) shut n2 only after fbi had fallen, and the replaced edge's next half period ran on n2
*     (+93 ps); these sizes shut it first at every corner. The hold latch and the escape are
*     minimum-sized logic (0.3u to 0.5u nmos), off every timing edge.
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
* What was run (schematic, this netlist; 19 Dec):
*   The ring bench, benches/ring.sp (16 bands x VCTRL 0.35/0.475/0.6/0.725/0.85 V, 10 fF on OUT and
*     3 fF on FB), `signoff sim signoff/ibrim.toml ring --corner ss -j 2` and `--corner ff`, -40 C
*     and 125 C: f_low 506.2 MHz (ff, -40 C), f_high 1025.4 MHz (ss, 125 C), least overlap 47.0 %
*     (ss, -40 C; 62.0 % at ff, 125 C); tt not run here (CI runs every corner). Before the
*     window's gates (commit 1c7b8f4, CI run of 9c5290c) 530.5 MHz, 1075.2 MHz and 47.8 %: the
*     window's and the takeover's gate inputs on n1, m, fbi and a1 slowed the fast end by 4.6 %.
*     Since 20 Dec the bench reads 3 VCTRL points a band and f over 4 periods (CI run of 4407850,
*     every corner and temperature end): f_low 504.5 MHz (ff, -40 C), f_high 1025.1 MHz (ss,
*     125 C), least overlap 46.9 % (ss, -40 C).
*   The capture bench (benches/capture_bench.py, `signoff sim signoff/ibrim.toml capture --corner
*     C`, at the band and ring-alone lock VCTRL the model bench's search finds): tt band 2 at
*     0.6286 V (K_T 0.867 ns/V): capture -182.3 / +385.8 ps, realign_factor 1.188,
*     realign_memory 4.26 ps, x0 -3.3 ps; ss band 0 at 0.7847 V (0.454 ns/V): -127.6 / +382.2 ps,
*     1.021, 4.0 ps, -3.7 ps; ff band 6 at 0.6257 V (0.947 ns/V): -172.3 / +374.4 ps, 1.349,
*     4.46 ps, -2.4 ps. The late limits are the sweep's last points (every late point was
*     captured). docs/plots/capture.png draws them.
*   benches/dev/realign_probe.py (development runs, docs/notes/realignment-window.md): the
*     timing of the window, the takeover and the ring nodes per offset.
*   Not re-measured since the first cut (scratch decks the project does not hold): the mux
*     delays and their symmetry, the output timing, the duty cycle, the supply current, the input
*     capacitances (REF's has grown by the takeover's and hold's gates), the mirror's settling and
*     the park and stop-start checks above. The ring's earlier states and their figures:
*     docs/notes/ring-history.md.
```
