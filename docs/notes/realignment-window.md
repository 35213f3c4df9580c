# The realignment's window and takeover (the ring's mux, second cut)

Runs: `python3 benches/dev/realign_probe.py --corner C --band B --vctrl V --out DIR` (development
probe, no row reads it: ibrim_ring with ibrim_selcnt at N = 6, VCTRL held at the ring-alone lock
point of the band the model bench's search found before this change: tt band 3 at 0.6983 V, ss
band 0 at 0.7049 V, ff band 6 at 0.6035 V; REF placed at offsets of -300 to +300 ps from the
ring's own edge, each offset followed by two cycles at zero). x is the offset at the mux (REFM's
fall minus OWN's), e the realignment error at OUT (the block list's definition), "first period"
the first free period after the replaced edge less the ring's free period. Schematic. (These runs
placed REF with the first capture bench's seek; the probe now uses the capture bench's own.)

## What failed (the circuit of commit 1c7b8f4)

1. **The slow state at ss.** At ss the window reached n2 (SELD high) only ~110 ps ahead of the
   ring's own edge: it opened from FB's rise through two inverters (FBD, ~190 ps at ss behind a
   slow starved edge), the counter's NAND3 and NAND2 and the ring's SELX and NOR (FB's rise to
   SELD's: 524 ps at ss). A reference edge more than ~25 ps early waited for the opening, so its
   replaced edge came at the window's time, not REF's: e stuck at about -40 ps while x was
   anywhere from -75 to -500 ps, and the ring's phase was not restarted. After one early cycle x
   drifted back by only ~15 ps a cycle with the reference on time (x -75, -60, -45 ps in the
   three cycles after a -100 ps point), and the first free period ran 31 to 41 ps long. That is
   a state that lives for several reference cycles and that VCTRL does not set: the ringing of
   the ss loop (period ~10 cycles, the error following VCTRL three to four cycles late). The
   bank's holders, the other candidate, do not show in these runs.
2. **The latency that grows with the wait, and its echo.** Two parts. (a) The window shut ~100 ps
   after FB fell (FBD), racing a late reference edge: beyond ~+150 ps at tt the edge met a
   closing window, and the ring's own edge passed at the close. (b) After a replaced edge m fell
   when the window shut (or through the release gate rel), not through n1 as in a free cycle: a
   path some gates longer or shorter than the ring's, so the first free period after the
   replaced edge carried the difference (at ss -11.9 ps at every offset near zero; at tt -9 ps
   after a -40 ps edge, -20 ps after -90 ps).
3. **What stays: the starved stages' settling.** At tt e - x was -13.5 ps at x = -40, -38.8 at
   -90, -88.7 at -140 ps, and +9.3, +14.4, +16.9 ps at +60, +112, +163 ps: a factor of about 1.3
   over +-100 ps, 1.4 on the early side. An early edge finds FB (and a1) not yet settled: FB is
   still 0.11 V above VSS 200 ps after its mid-rail crossing (0.04 V at 300 ps), so its next
   rise starts nearer mid-rail and comes early (REF 90 ps early: a1 falls 11 ps early and FB
   rises 39 ps early against a zero-offset cycle); a late edge finds them more settled and
   slower. A trial with the starved stages' nmos switch at L = 0.13 um (half its on-resistance;
   ring otherwise as below) changed this by under 10 %: e - x -13.1 ps at -80 ps and +13.5 at
   +120 ps against -13.5 and +15.6 ps.

## The fix kept (cells/ibrim_ring.sp, cells/ibrim_selcnt.sp)

- The counter's SEL now only arms the cycle (Q1 AND NOT Q2, from the state change after the
  (N-1)th own edge on). The ring opens its window itself, at its opposite edge: a latch set at
  n1's rise (half a period before the own edge reaches n1) inside SEL. It opens n2 about 0.3 ns
  ahead of the own edge (at ss 0.28 ns, against 0.11 before).
- No timer shuts it. The takeover does: tkb = NAND(REF, fbi). Once REF is high while fbi is high,
  SELB lets n1 fall two gates after n2 has made m rise, n1 holds m high, the window shuts a gate
  later and n2 lets go; m then falls when fbi falls, through n1, with the ring's own timing. A
  late edge is waited for. Hold (set by the takeover, cleared by REF's fall) keeps the window
  from being set again in that reference cycle.
- An escape for a reference edge so early that fbi never rises (m high, a1 low, fbi low) shuts
  the window through hold, so n2 cannot hold m high until REF falls.
- The counter's DIV keeps its FB-timed window (SELN, SELND); only the ring's SEL input changed.

## Failures on the way

- **A release through n2's bottom input** (rl = NOT(FB AND arm), arm = REF high while FB low seen)
  made m fall through n2 at FB's rise: the first free period was +31 ps at tt, because a NAND3
  whose bottom input turns off must also charge its stack's inner nodes, and the arm latch took
  300 ps. At ss it broke the capture altogether (e stuck at -40 ps). Taken out.
- **The same release on n2's top input** (refg = REF AND NOT(FB AND arm), one AOI21): +21 ps on the
  first free period at tt, REFM's replica 77 ps off n2 (the real refb drove four gates, the
  replica's one), and an extra gate load on FB that slowed the ring by 4 %. After a lost early
  cycle it also never recovered: the release fired in every REF-high half and kept the window
  shut. Taken out.
- **The takeover from m** (tkb = NAND(m, fbi)) came one slow edge later; at ss the window latch's
  set input (n1 still high) held n2 open until n1 fell, and the replaced edge's next half period
  ran on n2: the first free period was +93 to +465 ps, a stall. The set input now sees tkb too,
  and the takeover starts from REF.

- **DIV narrowed when SEL left SELN.** The counter's SEL used to be NAND(SELN, ENF); with SEL
  taken from the arming state, SELN lost that gate's input load, SELND (SELN through two small
  inverters, which ends DIV's pulse) came earlier, and DIV shrank toward a runt. The loop
  (`signoff sim signoff/ibrim.toml loop --corner C`, schematic) then settled at +77 ps at tt
  (DIV - REFD -64 ps: the PFD's DN flop took the narrow pulse late) and at ff missed DIV's first
  pulse altogether: UP stayed on for a reference cycle and VCTRL ran to the supply. A dummy NAND2
  input on SELN (XSELD, the size of the old one) gives SELN its old load and DIV its old width.

## Figures after the fix (probe, same points as above)

| corner | e - x at x = -100, 0, +100 ps (about) | first period after the edge, less the others' | early side captured to | late side |
|---|---|---|---|---|
| tt | -27.1 (x -95.9), +4.7 (x 4.6), +15.0 (x 104.9) | -0.3 ps (others -0.05 to -0.5) | -145 ps (-220 ps lost: a runt at FB the buffer does not pass) | every point to +292 ps (it waits) |
| ss | -1.8 (x -90.4), +4.3 (x 10.1), +6.6 (x 110.2) | -1.5 ps (others -0.8 to -1.3) | -141 ps clean; held to the window's opening from -190 ps (e -171 to -180 ps) | every point to +310 ps |
| ff | -58.2 (x -99.6), +4.1 (x 2.4), +24.1 (x 104.5) | -0.4 ps (others +0.2 to +0.9) | -157 ps (-200 ps lost) | every point to +307 ps |

The mux's own memory is gone (the first free period is within 1 ps of the others) and the late
side waits. The realignment factor is the starved stages' (item 3): about 1.2 at tt and 1.4 at ff,
1.05 at ss (band 0, the least bank load). The early side reaches -140 to -160 ps, not the -250 ps
aimed at: a reference edge that reaches m before FB has fallen makes a pulse at FB that the buffer
to OUT swallows, and the counter loses a count. The new gates load the ring (fbi, n1, m and a1):
the fastest band at ss, 125 C, fell from 1075.2 to 1025.4 MHz (ring bench, `signoff sim
signoff/ibrim.toml ring --corner ss -j 2`); the range rows still hold (f_low 506.2 MHz at ff, -40
C; overlap 47.0 % at ss, -40 C, `--corner ff` and `--corner ss`).

## Open

- The factor and the early limit are the ring's: sharper starved stages (their tails) and an
  OUT tapped where a runt cannot form would address them; neither is tried.
- The fast end's margin at ss is 2.5 %, before extraction.

## The temperature ends (20 Dec)

The capture bench at the corners' other temperature ends (`signoff sim signoff/ibrim.toml capture
--corner C --at temp=T`, schematic, this mux), with the corners' own temperatures beside them:

| corner, temp | capture_early_ps | capture_late_ps | realign_factor | realign_memory_ps |
|---|---|---|---|---|
| tt, 27 C | -182.3 | +385.8 | 1.188 | 4.26 |
| tt, -40 C | -172.0 | +395.8 | 1.182 | 4.09 |
| tt, 125 C | -186.6 | +378.1 | 1.192 | 4.53 |
| ss, 125 C | -127.6 | +382.2 | 1.021 | 4.00 |
| ss, -40 C | -160.4 | +409.2 | 1.036 | 3.94 |
| ff, -40 C | -172.3 | +374.4 | 1.349 | 4.46 |
| ff, 125 C | -187.3 | +378.0 | 1.345 | 5.02 |

The factor follows the corner, not the temperature; the early side stays short of -250 ps
everywhere, and the memory at 4 to 5 ps.

**What failed.** At tt, -40 C the bench first stopped with "early: 46 cycles measured, 47
placed": after the early point at -210 ps lost its edge, the ring and the counter fell out of
step and the ring stalled in the window before the last REF edge, so the record held no replaced
edge for it. **Fix.** The dense sweeps accept a record short of its last cycles when a cycle that
lost its edge came before them (no cycle after a lost one enters a figure), and say so in a `* `
line; realign_runs (the model bench's) still fails on any short record. Test:
tests/test_capture.py, test_a_short_record_passes_only_after_a_lost_cycle.
