# The enable retimer's clear and its held-off fall

The enable retimer inside ibrim_selcnt (REF, ENI, ENR; the note The loop started as the logic's
flops start it: the enable retimer, in these notes) as first committed had three faults. This
note gives each, its cause, the fix, the retimer bench that now holds every case, what the old
cell does on that bench, the ring's enable threshold that sets the least delay, and REF's duty
range.

## What failed

1. **An ENI fall in REF's low half went through at once.** The master's hold gate took
   NOR(y, NOT ENI) = x AND ENI, which cleared the master whenever ENI was low, and while REF is
   low the slave is open: an ENI fall in the low half reached ENR one delay later (about 2.3 ns
   at tt), wherever in REF's cycle that came. ENI 3 ns into the low half put ENR's fall in REF's
   next high half, where the parked ring starts at its enable: ENR fell 2.426 ns after ENI,
   0.426 ns after REF's next rise (the old cell at tt, a one-copy development deck of the
   retimer bench's sources, 22 Dec). An asynchronous reset (the logic's rst_n drops ring_en at
   once) or a glitch on ring_en does it: on the old cell at tt an ENI glitch of 200, 300 or
   500 ps, 2 ns into the low half, made ENR fall 2.43 ns after it (the same kind of deck); one of
   100 ps did not. The cell's header and the retimer's note said that an ENI fall in the low
   half was held off; only a rise was.
2. **No reset.** With REF stopped high the master follows ENI but the slave holds, so ENR stayed
   high after ENI fell: a reset did not park ring, counter, prescaler and PFD until REF fell
   again. At power-up with REF high the slave's state was not set by anything.
3. **REF's duty cycle was not specified.** The retimer's margins were read at 50 % alone (at ss,
   125 C ENR changed 1.58 ns before REF's next rise), and the ring's "EN at least about 1 ns
   after REF's fall" came from two points at tt.

## The fix (cells/ibrim_selcnt.sp, cells/ibrim_core.sp)

- A clear, RSTN (active low; the cell's last port, and ibrim_core's last pin, the chip's reset:
  the same net as the logic's rst_n). rcl = NOT RSTN and rclb = NOT rcl clear every stage at
  once to its level with q low: the slave's output q = NOR(z, rcl), the master's hold
  f = NOR(y, rcl), each of the four long-channel delay stages by a short series device that
  opens its pull and a short parallel one that forces its cleared level, and the first buffer,
  now NAND2(rd4, rclb). ENR falls 0.19 to 0.37 ns after RSTN, with REF running or stopped, and a
  clear shorter than the delay chain leaves no earlier level in it to come out after the clear.
  With RSTN low at the operating point (power-up) the state is the cleared one whatever REF's
  level.
- The master's hold takes the clear in place of ENI, so while REF is low it holds whatever ENI
  does: a rise, a fall or a glitch of ENI in the low half reaches x only in REF's next high half,
  and ENR changes after the fall that ends it. ENR then changes only in REF's low half, whatever
  ENI does; the clear is the one change that does not wait for REF.
- The clear devices added delay (with series devices of 0.6 / 1.2 um and L = 1 um, ENR's rise /
  fall at tt read 2.378 / 2.459 ns against 2.151 / 2.328 before). With series devices of
  1.2 / 2.4 um and the long channels at L = 0.95 um the delay is back to where the loop saw it:
  1.54 to 3.37 ns after REF's fall (ff, -40 C to ss, 125 C; 1.54 to 3.42 before).
- 54 MOS devices in the retimer (38 before); still no bias and no static current.

Every deck that instantiates ibrim_core or ibrim_selcnt ties RSTN to a source with a real edge
through 50 ohm, low at the operating point and high from 0.15 ns on (before REF's first rise at
0.5 ns): benches/loop.sp (so the agreement and wake decks, which are built from it), benches/pfd.sp,
the capture bench's deck (benches/capture_bench.py), benches/retimer.sp and the development probe
benches/dev/mux_probe.py. In the pfd, capture and probe decks ENR is unused, as before.

## The retimer bench

benches/retimer.sp runs six copies of the cell side by side in one transient (schematic, ENR
into 35 fF, REF, ENI and RSTN through 50 ohm with 50 ps edges; its header lists every event). A
change expected after REF fall k must be the only ENR crossing in the window from 1 ns after
that fall to REF's next rise; a clear's in the 0.5 ns after RSTN's fall; every other crossing is a
wrong change, and an expected change not found once in its window is a missing one. Either
prints ERROR after the figures and quits with exit code 1.

| copy | events |
|---|---|
| a (50 %) | ENI rises and falls a clock-to-Q after a REF rise; rises 1 ns before a rise; falls 3 ns into a low half; rises and falls at a REF rise itself; low glitches of 100 and 300 ps in low halves |
| b (50 %) | ENI rises 200, 150, 100 and 50 ps before a REF fall (at that fall or the next) |
| c | REF stopped high for 30 ns with ENI falling in it; REF stopped low for 30 ns with ENI falling in it |
| d | the clear: 20 ns low with REF running (falls in a high half, rises in a high half); 1 ns low in a low half; with ENI (the chip's reset) while REF is stopped high |
| e, f | REF at 40 % and 60 % duty: a's first five kinds of event |

`signoff sim signoff/ibrim.toml retimer --corner C [--at temp=T] --out build/helper-retimer/...`
(schematic, 22 Dec; one ngspice thread, 4 to 6 minutes a run on a loaded machine):

| corner | rise / fall | low_fall | setup (late) | stop high / low | clear | clear_release | duty 40 % margin | duty 60 % margin | min / max | wrong / missing |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.156 / 2.290 | 2.290 | 2.397 (1) | 2.290 / 2.290 | 0.265 | 2.156 | 3.710 | 1.710 | 2.156 / 2.397 | 0 / 0 |
| tt, -40 C | 1.853 / 1.972 | 1.972 | 2.085 (1) | 1.972 / 1.972 | 0.261 | 1.853 | 4.028 | 2.028 | 1.853 / 2.085 | 0 / 0 |
| tt, 125 C | 2.644 / 2.780 | 2.780 | 2.653 (2) | 2.780 / 2.780 | 0.272 | 2.644 | 3.220 | 1.220 | 2.644 / 2.780 | 0 / 0 |
| ss, 125 C | 3.195 / 3.369 | 3.369 | 3.397 (2) | 3.369 / 3.369 | 0.370 | 3.195 | 2.631 | 0.631 | 3.195 / 3.397 | 0 / 0 |
| ss, -40 C | 2.297 / 2.443 | 2.443 | 2.719 (2) | 2.443 / 2.443 | 0.361 | 2.297 | 3.557 | 1.557 | 2.297 / 2.719 | 0 / 0 |
| ff, -40 C | 1.544 / 1.645 | 1.645 | 1.551 (1) | 1.645 / 1.645 | 0.193 | 1.544 | 4.355 | 2.355 | 1.544 / 1.645 | 0 / 0 |
| ff, 125 C | 2.262 / 2.370 | 2.370 | 2.273 (1) | 2.370 / 2.370 | 0.207 | 2.262 | 3.630 | 1.629 | 2.262 / 2.370 | 0 / 0 |

(ns; delays after REF's fall, margins to REF's next rise, the clear after RSTN's fall; setup is
the largest of copy b's four delays, "late" the count passed at the fall after the one they were
set before: the 50 ps case at every point, the 100 ps one too at tt, 125 C and at ss at both
ends. Where the race slowed the flop, the delay grew by at most 0.42 ns (ss, -40 C, the 150 ps
case: 2.719 ns against 2.297); at ss, 125 C by 0.20 ns, 3.397 ns, the largest delay of all.)

A first version of copy d's short clear was 200 ps: at tt it cleared ENR as the long one does,
at ss, 125 C it did not reach ENR at all (no change, so no wrong one; the bench counted the
expected fall and the rise after it as missing). The bench's short clear is 1 ns; a chip's reset
is held far longer.

## What fails without the fix

The bench above on a copy of the tree with the old cell (a deliberate test copy in /tmp: the old
cells/ibrim_selcnt.sp, and the bench's instances through a wrapper that leaves RSTN on 1 Gohm,
since the old cell has no such port), `signoff sim signoff/ibrim.toml retimer --corner tt`,
22 Dec: wrong_changes 6, missing_changes 10, exit 1.

| copy | old cell at tt | what failed |
|---|---|---|
| a | wrong 2, missing 2 | the fall 3 ns into a low half (ENR fell in REF's next high half); the 300 ps glitch (ENR fell, so the later fall at a REF rise was missing) |
| b | wrong 0, missing 0 | passes: the race at REF's fall is not what the fix changes (2 of 4 passed at the next fall, 1 of 4 with the fix) |
| c | wrong 1, missing 1 | REF stopped low: ENR fell about 2.3 ns after ENI, with no REF edge; REF stopped high passes (both wait for REF's fall without a clear) |
| d | wrong 1, missing 5 | no clear at all; ENR fell only at the REF fall that ended the stop |
| e, f | wrong 1, missing 1 each | the fall 2 ns into a low half, at 40 % and at 60 % |

So every event that the fix is for fails on the old cell: the ENI fall in a low half (copies a,
e, f), the 300 ps glitch (a), REF stopped low (c) and the clear (d). The 100 ps glitch passed on
the old cell too at tt, and so did the events that only place a change (the logic's timing, ENI
before a rise, at a rise, before a fall, REF stopped high without a clear): they are there for
their figures and to show that the fix keeps them. Figures that the old cell did find came out
as before the clear (rise / fall 2.151 / 2.328 ns at tt), so the 10 ps time step of the new bench
reads what the old bench's 5 ps step read.

## The ring's enable threshold

The least time after REF's fall at which an enable rise still lets the parked ring wait for
REF's next rise: benches/dev/en_threshold.py on the loop bench's deck (all transistors, the drawn
ring's extraction; the retimer bypassed, the core's enable net tied to the EN pin and EN rising
t after REF's first fall through the deck's 50 ohm; 16 ns a run, one thread; the tt deck of a
loop run with the header of the corner swapped in), 22 Dec:

    python3 benches/dev/en_threshold.py RUN/spec/loop/tt OUT [--header HEADER_OF_CORNER]

| corner | starts at EN (OUT edges before REF's rise) | waits | threshold (0.1 ns step) | least retimer delay | margin |
|---|---|---|---|---|---|
| tt | t <= 0.3 ns (4 to 5) | t >= 0.4 ns | 0.4 ns | 2.156 ns | 1.76 ns |
| ss, 125 C | t <= 0.4 ns (4 to 5) | t >= 0.5 ns | 0.5 ns | 3.195 ns | 2.70 ns |
| ff, -40 C | t <= 0.2 ns (5) | t >= 0.3 ns | 0.3 ns | 1.544 ns | 1.24 ns |

Where it waits, the first OUT rise follows REF's rise by the same delay from t = 0.4 to 1.5 ns
(575.5 to 579.1 ps at tt) and a little more for a later enable (601.2 ps at t = 3 ns, 646.1 ps at
t = 4.5 ns, 0.5 ns before REF's rise, at tt; 655.1 ps at ss, 652.2 ps at ff): the ring still
waits there, its first edge slightly later. The least delay of the retimer keeps 1.24 ns over the
threshold (ff, -40 C). The threshold was not swept at the other temperature ends.

## REF's duty range

40 to 60 % (the time REF is high, at half the supply, over its period). At both ends every
change of the bench is in its window at every corner run (table above): the least margin to REF's
next rise is the 60 % end at ss, 125 C, 0.63 ns, and the least delay after REF's fall (1.54 ns,
ff, -40 C) does not depend on the duty. A change 0.63 ns before REF's rise lies inside what the
threshold sweep covered: at its last point (t = 4.5 ns at 50 %, EN 0.5 ns before REF's rise) the
ring still waited at tt, ss and ff. The sweep itself ran at 50 % duty only.

## The whole loop

The loop bench in a clone of main at c91c95b (the commit of this fix; the uncommitted files of
the working tree left out), `signoff sim signoff/ibrim.toml loop --corner C --out
build/helper-retimer/loop-C` (one ngspice thread; schematic cells, the drawn ring's extraction),
22 Dec, against the clean-clone CI run of 06a487d (its figures in the README):

| corner | lock_error_ps | lock_spread_ps | spur_dbc | power_mw | REF-to-CLKOUT at the start | cycles lost |
|---|---|---|---|---|---|---|
| tt | 1.3877 (CI 1.40) | 0.9962 (CI 1.00) | -48.406 | 2.0846 (CI 2.08) | 861.8 ps | none |
| ss | 0.7603 | 0.2326 | -48.728 | 1.9817 | 988.9 ps | none |
| ff | 3.9372 | 0.9946 | -46.181 (CI -46.16) | 2.5389 | 781.2 ps | none |

Every row that the loop bench feeds is met at the three corners (lock 30 ps, lock_hold 5 ps,
spur -32 dBc, power 12 mW). The worst spur of that CI run was -46.16 dBc at ff; here -46.181 dBc
at ff. At tt the first realignment errors are +323.40, +306.85, +256.50 ps, as with the retimer
before the clear (+323.7, +307.2, +257.1 ps; the retimer note), and the REF-to-CLKOUT latency at
the start is the one that note gives at each corner (861.8, 989.2 and 781.2 ps at tt, ss, ff
then; 861.8, 988.9 and 781.2 ps here): the ring starts from the same REF edge at the same
place.

ENR in the loop deck (the loop bench's deck of that run cut to 12 ns, with ENR written out; a
development run, one thread; ss and ff with their headers swapped in as for the threshold
sweep): ENR rose 2.182 ns after REF's fall at tt, 3.230 ns at ss, 1.565 ns at ff. Before the
clear it rose 2.178 ns after REF's fall at tt (the retimer bench's header).
The agreement and wake decks are built from the loop deck and take its EN and RSTN sources (the
wake deck moves EN to its prep's edge), so their ENR has the same delay after REF's fall; they
were not run here.

## Tests of the measurement

tests/test_retimer_bench.py runs the bench's own .control block on its own REF and RSTN sources
with the cells taken out and each copy's ENR drawn by a source with known changes: every figure
comes out as drawn (to 2 ps); the picks of the smaller (hold, the clear's release), the larger
(setup, the clear) and the least margin follow the values in both orders; a race passed at the
next fall counts as late, with its delay from that fall; a change in REF's high half, one under
1 ns after its fall, a glitch, a clear slower than 0.5 ns, and a copy whose ENR is not in the run
each fail with exit code 1. tests/test_en_threshold.py holds the threshold sweep's edge count and
its pick of the threshold (an early wait below a start at EN does not count; a sweep whose
largest point starts at EN has none; unequal or empty inputs fail).

## What was not run

Mismatch of the retimer; the extracted cell (it is not drawn); the threshold sweep at the
temperature ends; the agreement and wake benches with the clear (their decks are the loop
bench's, with the same RSTN source); the pfd and capture benches at ss and ff and with
mismatch after the added RSTN source (their ENR is unused; the source only holds the retimer
cleared until 0.15 ns). At tt both went through in a clone of main at f03cbd6 (`signoff sim
signoff/ibrim.toml pfd --corner tt --samples 0` and `... capture --corner tt`, 22 Dec):
static_phase_error_ps 0.7783 with trim code -3 (the loop bench's code at tt), pfd_zero_t0_ps
14.819; capture_early_ps -181.83, capture_late_ps 405.67, realign_factor 1.2023,
realign_memory_ps 5.2, realign_pattern_ps 1.35, replica_skew_ps -0.94.
