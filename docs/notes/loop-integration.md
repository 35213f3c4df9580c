# Closing the loop on transistors, one block at a time

Each step is one closed-loop run of `python3 benches/dev/swap.py --behav LIST --corner tt --out DIR
--param vctrl0=V` (benches/loop.sp with the listed blocks behavioural, 1.0 GHz, N = 10, band 3,
I = 010, T = 0). The failures met on the way, each with its cause and fix:

1. **Ring swapped in: the error wandered by +-100 ps and VCTRL did not follow it.** Cause: when SEL
   fell after a replaced edge, n2 (REF side) went high before n1 (ring side) went low, so the mux
   output dipped (a static hazard); it cut the half period after each replaced edge by ~100 ps
   and at times made an extra edge. Fix: the ring's REF NAND takes SEL through two inverters and
   the ring NAND takes SEL's complement through one, so the ring path is on before the REF path
   lets go.
2. **Then a slow ringing of the error (about 18 cycles a period) at constant VCTRL.** Cause: the
   selection window ended 300 ps after the ring's own edge, so after a REF edge that came early the
   mux held its output high until SEL fell, and the ring's next falling edge waited for SEL: the
   cycle after each replaced edge came back ~100 ps long, and only about a quarter of the phase
   error was really reset (a fit gave e[k] = 0.8 e[k-1] + 0.15 (N T - T_ref)). Fix: the window
   ends ~100 ps after the ring's own edge (it is timed from FB, not from CLK), early enough for the
   ring's next edge and late enough for a REF edge up to ~150 ps after the ring's own.
3. **A start far from lock lost an edge pair and never recovered.** Cause: the start released SEL
   one OUT edge after the start edge, which stretched the first half period by ~400 ps; with a
   slow ring the next REF edge came so early that the mux output's low pulse was shorter than the
   starved stages pass, and the ring swallowed it. Fix: the counter releases SEL on FB's first
   rising edge (about 200 ps sooner), and the bench presets VCTRL a little above lock so the first
   compared error is a few hundred ps at most.
4. **The counter's first cut took its DIV after the mux input (FB rising, DIV = FB AND SEL)**, which
   puts a gate delay of static offset between DIV and the mux; it was rebuilt around the ring node
   (DIV = NOR(FB, not window)), with a start that holds SEL high until the start edge has passed and
   a reset state that puts the first window on the Nth edge. Both versions are described in the
   counter's header; the first cut's measurements are in selcnt-prescaler-first-cut.md.
5. **With the pump, bias and capacitor swapped in, VCTRL fell from its preset to 0.05 V before the
   first REF edge.** Cause: the bench started from `uic` (every node at 0 V), so the bias cell was
   still starting and the pump's mirrors and switch drivers were far from their operating point
   while they sat on the preset capacitor. Fix: the bench solves the operating point with EN low
   (ring parked, bias started) and VCTRL held at its preset by .ic, then starts the transient.
6. **The PFD's first cut read +44 ps of UP minus DN at zero input** (scratch deck, tt). Cause: the
   clear reached the UP flop while its clock (REF, high for 5 ns) was still high, and the DN flop
   with its clock (DIV, a 200 ps pulse) already low, and the UP flop's output fell one gate later.
   Fix: both inputs first become ~130 ps pulses of their rising edges through identical circuits;
   the offset is then -4 ps at 0 and +8 ps at +10 ps of input (zero near +3 ps).
7. **The sampler's decision offset is -22 ps at tt (-27 ss, -16 ff)**: its TSPC flop decides "REF
   was low" only if REF stays low ~20 ps after the clock edge. Three resizings of its input pairs
   moved it the wrong way or too far (the flop reacts to the input slope). Not fixed: it stays for
   the PFD, pump and sampler bench, whose trim search reads the sampler.

Runs that locked (tt; lock figures from benches/loop_post.py on that run):

| transistor blocks | vctrl0 | first error | lock_error_ps | lock_spread_ps | spur_dbc |
|---|---|---|---|---|---|
| none (all behavioural; then I = 100, band 0) | 0.74 | -208 ps | 7.0 | 12.3 | -39.0 |
| ring | 0.68 | +29, then -256 ps | 3.0 | 3.0 | -24.7 |
| ring, selcnt | 0.70 | +428 ps | 4.0 | 1.5 | -46.0 |
| ring, selcnt, prescaler, outbuf | 0.72 | +266 ps | 5.3 | 2.4 | -42.7 |
| all but PFD and sampler (pump, bias, lpf added) | 0.71 | +406 ps | 6.8 | 4.1 | -39.9 |
| all but PFD and sampler | 0.72 | +326 ps | 8.1 | 4.9 | -37.8 |

The last step, the PFD and the sampler, is the signed-off bench itself: benches/loop.sp through
`signoff run signoff/ibrim.toml` (figures in the README).
