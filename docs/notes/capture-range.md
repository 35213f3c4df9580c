# The realignment's capture range

**The bench.** benches/capture_bench.py (the command bench `capture`, cells ibrim_ring and
ibrim_selcnt; `make blocks` runs it; no row reads it, so `signoff run` does not): the ring and the
counter at N = 6 with VCTRL held at the lock point of 1.0 GHz in the band the logic's search picks,
REF placed on the ring's own edge by a seek run (the replica OWN shows where the own edge reaches
the mux), then stepped by 30 ps a cycle, later (the late side) or earlier (the early side). A cycle
is captured while the reference edge still makes the replaced edge: the lag of the output edge
after its REF edge moves only a little with the step (the ring's memory of its last half period),
not with the whole step. Figures are the realised realignment errors at OUT (the block list's
definition) of the last captured cycle; REFM - OWN, the displacement as the PFD's replicas see it,
is printed beside. pytest known answers: tests/test_capture.py.

## What it showed first: a window that opens late, and a stall beyond it
`signoff sim signoff/ibrim.toml capture --corner tt` (schematic) on the ring and counter as they
were (the window SEL from the counter, opened by FB's rise through FBD, two inverters, the
counter's NAND3 and NAND2, then the ring's SEL inverters): tt early side to -147 ps, late side to
+213 ps; ss (`--corner ss`) early side only to -64 ps, late side beyond +325 ps. At ss, 125 C,
band 0, the window reaches n2 (SELD high) only ~90 ps before the ring's own edge reaches the
mux: SEL rises 344 ps after FB rises and SELD 153 ps later, against a half period of 500 ps. A
reference edge earlier than that waits for SELD, and one that comes while FB has not yet fallen
holds m high with n2 low: FB cannot fall, the window cannot close, and the ring stalls until REF
falls 5 ns later (the stall of docs/notes/mux-matching.md). A development trace of the tt case
(REF 190 ps early, window opened at a1's rise as a trial) showed the same order of events.

**Trial that failed: the window gated by a1.** SELB = NAND(SEL, a1), so that the window opens
only once m has fallen and closes when the replaced edge makes a1 fall. It cut the early side to
about -42 ps at tt: a1's slow starved edge and the NAND's delay opened the window 141 ps after a1
crossed mid-rail. Taken out.

## The fix kept: the reference path lets go of m when it would hold it
SELD = SEL AND NOT rel (a NOR of SELX and rel), rel = NOR(fbi, rw3), rw3 = REF after three small
inverters (W ~250 ps at tt): once REF has been high for W while FB is high, n2 lets go of m. An
early reference edge that stops FB's fall (FB then stays high and the window, which closes 100
ps after FB falls, would stay open) so gives m a high time of about W, and the ring runs on. The
late side and the timing at lock are unchanged: there FB is low when REF comes, and by the time
FB rises the ring's own path (n1) takes m down anyway. SELB and SELD's drivers were made twice as
strong (they load the NAND3s' middle inputs).

**Failure on the way: a release by REF's delay alone stopped the start at ff.** The first version
released n2 W after REF rose whatever FB did (SELD = SEL AND NOT refw, four inverters). At the
parked start, SEL is held high and n1 high, so m's first pulse was cut to W; at ff (band 8) it
was too short to carry FB through its rise, and the ring did not start (`--corner ff`, seek run:
no OUT edge after REF). FB's term in rel fixed it: the release waits until FB has risen.

| corner (band, VCTRL held) | early side | late side |
|---|---|---|
| tt (3, 0.7226 V) | -142.0 ps (next step, -186 ps, lost) | +250.6 ps (next lost) |
| ss (0, 0.7049 V) | -63.9 ps (next, -76 ps, lost) | +288.0 ps (every step captured) |
| ff (8, 0.7840 V) | -32.8 ps (next, -90 ps, lost) | +189.1 ps (next lost) |

Runs: `signoff sim signoff/ibrim.toml capture --corner C` (schematic), about 8 minutes of one
thread each, in the bands that the band search found at the VCTRL preset of the time (0.6 VDD at
ff: band 8); the preset is now a diode's Vgs (ibrim_lpf), and the search finds band 2 at tt and
band 6 at ff (0 at ss, as here). In those bands (the same command, the capture bench reading the
preset from ibrim_lpf): tt band 2 (VCTRL held at 0.5925 V) early side -169.4 ps, late side
+259.0 ps; ff band 6 (0.6035 V) early side -32.7 ps, late side +189.1 ps. Beyond the early limit the ring no longer stalls: in the early runs' cycles after the
limit the reference edge is not taken, or taken late, and the ring's own edge passes at the
window's close: a long period once a cycle (1202 to 1754 ps at tt, 1269 to 1366 ps at ss, 1152 to
1955 ps at ff), where the runs before the fix stopped the ring for 5 ns. The reference edge then
still meets the PFD on the right side, so the loop pulls the ring into the range.

**Still open.** The range is lopsided: +190 to +290 ps late, only -33 to -142 ps early. The window
opens late (at ss SEL rises 344 ps after FB rises, against a half period of 500 ps); opening it
earlier needs the counter's window (FBD and the decode) faster against the state's settling,
which is tied to CLK's falling edge. Until then the loop bench starts late (its presets put the
first errors on the late side). The model's relock does not yet use these limits; its wake
errors (tt -13 ps, ss -7 ps, ff +88 ps at 125 C in the development runs of the model bench) lie
inside them.
