# The model's wake checked once against the transistors

**The bench.** benches/wake_bench.py (the command bench `wake`, `make wake CORNER=C`; no row reads
it and CI does not run it): the model bench's block and capture runs at the corner, the model's
wake from them (ibrim.model.relock_wake: VCTRL isolated at the lock VCTRL plus 100 us of droop,
CP at its standby operating point shared onto VCTRL at ISO's release, the parked start with the
ring's first periods, the capture range), then the loop bench's deck (benches/loop.sp, all
transistors) in the same band, started parked with VCTRL at the droop's level and CP at its
standby level (ISO low from the start, so they share their charge), EN rising before the first
REF edge, for 30 reference cycles. It prints both error sequences and both relock times (every
later cycle within 30 ps and 1 %). About 20 minutes of one thread a corner.

**Runs** (`signoff sim signoff/ibrim.toml wake --corner C`, schematic, 19 Dec; the loop deck at
the first mux's trims -3 / -3 / -9 and the counter with a NAND2 dummy on SELN, the load of the
inverter dummy that replaced it: the loop's static error there was +19 ps at tt):

| corner | first errors, transistors (ps) | first errors, model (ps) | relock, transistors | relock, model |
|---|---|---|---|---|
| tt | -154.7, +21.8, +546.0, +475.1, +410.9 ... +23.5 at cycle 28 (two cycles without N periods, at the REF edges of 15.5 and 45.5 ns) | -134.2, +113.1, +52.9, +55.0, +46.1 ... +4.6 | 0.23 us | 0.08 us |
| ss | -130.9, -119.9, -112.9, -75.4, -52.9 ... -16.2 at cycle 30 | -79.5, +105.4, +91.7, +84.4, +77.5 ... +11.5 | 0.13 us | 0.16 us |
| ff (the final counter and the calibrated trim -15) | +666.6, -113.1, -118.6, -114.2, -39.9, -27.4, -129.1, -121.0, -8.1 (of the cycles that hold N periods; 15 of the 30 cycles, from the REF edge at 25.5 ns on, lose an edge) | -163.2, +147.5, -0.1, +57.6, +24.9 ... | not within the 30 cycles | 0.06 us |

**What it shows.**
- Both relock within the row's 1 us at tt and ss, on the transistors and in the model.
- The model's start does not hold the transistors'. At tt the transistors' second cycle is not
  realigned (the first cycle's offset lies near the early limit of capture, about -130 to
  -180 ps) and the next error is held at +546 ps, the late side, before it settles; the model
  loses no cycle and settles from +113 ps. At ss the transistors' errors stay early and fall
  monotonically; the model's second error is +105 ps, on the other side. The model's parked
  start (its first own edge late by the sum of the first periods' excess, a replacement at zero
  displacement) is the part that is wrong; the relock rows read it at 1 us, where both have
  settled, so they do not show it.
- At ff the transistors do not relock. After a first error of +667 ps (held late) the errors
  fall on the early side (-113 to -129 ps), near the early limit of capture at ff (-168 ps in
  the capture runs, where a reference edge that reaches m before FB has fallen makes a runt that
  the buffer to OUT does not pass): every other cycle loses an edge, and the loop swings instead
  of settling. The model, whose capture range is the same, settles in 0.06 us: it neither loses
  those cycles nor has the transistors' first errors. The relock rows, which the model answers,
  pass at ff on a wake that the transistors do not make.

**Open.** The model's start-up after a parked wake (the first two cycles), and the static error
the transistors settle to (their trim preset), are not the model's; a relock row that the first
cycles decide would need them.

## ff, 125 C, after the capture limits became measured ones (20 Dec)

`signoff sim signoff/ibrim.toml wake --corner ff --at temp=125` (schematic, the loop deck with
the PFD's enable latch and the trim -11, 100 us of standby; 14 minutes of one thread): the
droop lifts VCTRL to 0.7293 V and CP's charge share to 0.7450 V at the wake (band 5, lock
VCTRL 0.6726 V). Both the transistors and the model start late and are realigned from the first
cycle, with no cycle lost:

| | first errors (ps) | at cycle 10 | at cycle 30 | relock |
|---|---|---|---|---|
| transistors | +236.4, +277.8, +220.8, +175.7, +138.2 | +35.1 | -7.8 (the loop's own static error) | 0.10 us |
| model | +354.8, +398.8, +292.4, +267.9, +216.3 | +92.7 | +3.8 | 0.16 us |

Here the model's wake, which until this change was lost against the capture runs' last late
point (+273.6 ps) and did not relock in 2000 cycles, relocks as the transistors do, and later
than they do (it settles more slowly: its first errors are about 120 ps larger, its decay per
cycle about 0.84 against the transistors' 0.74 over cycles 2 to 15). The model's first errors
come from its parked start (the first own edge late by the start-up periods' excess, 192 ps
here); the transistors' latency at the start is 817 ps. The open items above stand: at ff,
-40 C the transistor loop did not relock within 30 cycles, and the model's start is not the
transistors'.

## ff, 125 C, with the measured curve in the model (20 Dec, second run)

The same run (`signoff sim signoff/ibrim.toml wake --corner ff --at temp=125`, schematic, 14
minutes of one thread) after the model took the capture runs' measured curve (the displacement
and the next own edge's shift at each captured and held point, docs/notes/model-realignment.md)
and the capture plan out to +300 and -210 ps (that development copy carried the curve past its outermost points with rho; the committed model goes on with the outermost segment's line instead, and its model bench reads the same relock, 0.14 us, at this point): the transistor loop's figures are the run's before
to the printed digit (+236.4, +277.8, +220.8 ps at the first cycles, +35.1 at cycle 10, relock
0.10 us); the model's first errors are now +296.6, +427.6, +275.4, +257.4, +203.4 ps, +70.6 at
cycle 10, and it relocks in 0.14 us (0.16 us before). The model still starts later than the
transistors (its parked start) and decays more slowly (about 0.82 a cycle over cycles 3 to 15,
against 0.73); its relock, the row's figure, stays on the slow side of the transistors'.
