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

## ff at -40 C and 125 C, tt at 27 C, ss at -40 C, on the drawn ring's extraction (21 Dec)

**Runs** (at commit 9c07e9b, from the project's root; every run simulates the drawn ring's
extraction, build/layout/ibrim_ring.gds with capacitance only, and the other cells' schematics;
one ngspice thread each, two runs at once on a shared machine, 16 to 18 minutes each; 100 us of
standby, SIGNOFF_STANDBY unset, the bench's header line reading "standby 0.0001 s"):

    signoff sim -j 1 signoff/ibrim.toml wake --corner ff --at temp=-40 --out build/dev/wake_ff_m40
    signoff sim -j 1 signoff/ibrim.toml wake --corner ff --at temp=125 --out build/dev/wake_ff_125
    signoff sim -j 1 signoff/ibrim.toml wake --corner tt --out build/dev/wake_tt
    signoff sim -j 1 signoff/ibrim.toml wake --corner ss --at temp=-40 --out build/dev/wake_ss_m40

The bench's output is each folder's command.log. Cycle k is the replaced edge at REF edge k + 1
(the first REF edge starts the parked ring); errors are the bench's realignment errors at CLKOUT
in ps; relock is the bench's (every later cycle within 30 ps and 1 %, cycle 1 counted as 0).
Cycles lost: for the transistors, the cycles without N periods that the bench lists; for the
model, the cycles whose offset lies outside the capture range it is given. The bench does not
print the model's; they are read from its printed errors (a lost cycle's error is its offset
less x0, and here every such error lies beyond the curve's outermost late displacement).

ff, -40 C (band 6, lock VCTRL 0.5827 V; VCTRL isolated at 0.5806 V, CP at 0.8385 V with
86.1 fF, the model's VCTRL at wake 0.5884 V):

| | first errors, cycles 1 to 5 (ps) | cycle 10 | cycle 30 | relock | cycles lost |
|---|---|---|---|---|---|
| transistors | -262.8, +207.2, -24.9, +18.5, -1.3 | -3.3 | -7.0 | 0.02 us | none |
| model | -262.7, +265.2, +17.1, +42.4, +29.0 | +13.2 | +0.8 | 0.04 us | none |

ff, 125 C (band 5, lock VCTRL 0.6197 V; isolated at 0.6806 V, CP at 1.1090 V with 117.4 fF,
wake 0.6982 V):

| | first errors, cycles 1 to 5 (ps) | cycle 10 | cycle 30 | relock | cycles lost |
|---|---|---|---|---|---|
| transistors | +356.8, +364.2, +283.4, +218.6, +166.2 | +30.7 | -15.4 | 0.10 us | none |
| model | +329.0, +788.2, +1052.6, +1044.0, +749.3 | -1451.3 | +103.5 | not within the 30 cycles | 13 of 30: cycles 1 to 5, then every third from cycle 8 |

tt, 27 C (band 2, lock VCTRL 0.5870 V; isolated at 0.5862 V, CP at 0.9042 V with 85.7 fF,
wake 0.5949 V):

| | first errors (ps) | cycle 10 | cycle 30 | relock | cycles lost |
|---|---|---|---|---|---|
| transistors | -294.0 at cycle 1; cycles 2 to 5 without N periods; +746.2, +649.1, +555.3 at cycles 6 to 8 | +396.2 | +7.0 | 0.22 us | 4 (cycles 2 to 5) |
| model | -239.6, +172.4, +77.4, +66.8, +55.0 | +22.2 | not printed (+2.5 at cycle 26, its last printed) | 0.08 us | none |

ss, -40 C (band 0, lock VCTRL 0.6308 V; isolated at 0.6306 V, CP at 0.7466 V with 84.1 fF,
wake 0.6334 V):

| | first errors, cycles 1 to 5 (ps) | cycle 10 | cycle 30 | relock | cycles lost |
|---|---|---|---|---|---|
| transistors | -203.4, -110.7, +64.2, +48.9, +41.6 | +21.4 | +10.5 | 0.07 us | none |
| model | -215.5, +45.5, +64.3, +48.5, +37.8 | +10.5 | -0.5 | 0.05 us | none |

At tt the bench's own table is not by REF edge: it lists the transistors' measured cycles in
order, so after the four cycles without N periods its transistor rows are four cycles behind the
model's (its row 2, +746.18 ps, is cycle 6), its transistor relock (0.18 us) counts the listed
cycles, and it prints 26 model cycles, not 30. The tt figures above were taken by REF edge from
the same run's loop.txt with the bench's own measure (ibrim.measure.realignment_displacements at
the bench's start latency, 887.7 ps); they are the bench's printed values, placed at their REF
edges. At the other three points no cycle is lost and the bench's table is by REF edge.

**The capture range the model was given.** At ff (both temperatures) the capture runs' figures
mark no stall on the early side (every early point captured, to -182.2 ps at -40 C and
-196.8 ps at 125 C), so the early side is open in the model, and a stall on the late side, so the
late side ends at the plan's outermost late point (+279.9 and +269.3 ps, aimed at +300 ps). That
late stall is the buffer cycle aimed at +30 ps right after the outermost early point: it reads
+592.8 and +501.2 ps and lacks its N periods. It is the early point's aftermath, not a late
edge the mux failed to hold. At tt and ss the runs met no stall on either side, so the model has
no capture limit at all there. At tt the plan ends on its outermost early point (-172.3 ps), so
the cycle after that point is not seen. (Read from each run's realign0.txt with the capture
bench's own cycle and figure functions.)

**The start of the wake** (the same runs; the transistors from each folder's loop.txt, the deck's
wrdata of REF, CLKOUT and VCTRL, with rising crossings at VDD/2; the model's terms from the
folder's capture runs, seek_cheap_lock.txt and realign0.txt, read as the capture bench reads
them). Transistors: VCTRL 1 ns after the start, where the share has settled to 1 mV (within 70,
100, 170 and 370 ps at ff -40 C, ff 125 C, tt and ss); VCTRL over cycle 1's free periods
(8 to 15.4 ns); CLKOUT's first six periods from the start edge; the free period is cycle 1's
ninth, the last before the replaced edge (the definition of the capture runs' T0). Model: v_wake
held through cycle 1; the capture runs' start-up periods (the seek at the lock period, at the
mux: REFM's fall to the first OWN fall, then OWN to OWN), whose excess over the sweep's T0 the
model adds to its first own edge; its ring period at v_wake, from its first offset, which follows
from its first error. "First offset" is the offset at the mux in cycle 1. The deck does not save
the mux (OWN, REFM), so the transistors' offset is an estimate: their first error read back
through the capture runs' curve.

| point | | VCTRL after the share (V) | VCTRL over cycle 1 (V) | first six periods (ps) | free period (ps) | excess of the six (ps) | ring period at the wake (ps) | first offset (ps) |
|---|---|---|---|---|---|---|---|---|
| ff -40 C | transistors | 0.5902 | 0.5875 to 0.5891, mean 0.5884 | 1044.8, 1014.5, 1003.8, 1000.3, 998.9, 998.0 (CLKOUT) | 998.05 | +72.0 | 998.05 | about -150.7 |
| | model | 0.5884 | 0.5884 | 1146.5, 1040.4, 1012.1, 1003.5, 1000.5, 1002.9 (mux, seek at 0.5875 V) | 999.38 | +209.7 | 994.08 | -150.7 |
| ff 125 C | transistors | 0.6985 | 0.6954 to 0.6968, mean 0.6962 | 983.3, 963.0, 958.5, 957.5, 956.6, 955.7 | 955.77 | +39.9 | 955.77 (about 954.3 at 0.6982 V) | about +315 |
| | model | 0.6982 | 0.6982 | 1167.4, 1025.2, 1007.9, 1001.2, 999.7, 1003.0 (seek at 0.6280 V) | 999.18 | +209.3 | 946.17 | +329.8 (lost) |
| tt | transistors | 0.5972 | 0.5945 to 0.5959, mean 0.5955 | 1062.2, 1029.2, 1011.3, 1003.8, 1000.6, 998.6 | 997.97 | +117.9 | 997.97 | about -188.7 |
| | model | 0.5949 | 0.5949 | 1117.9, 1062.3, 1024.9, 1006.6, 999.4, 1000.4 (seek at 0.5953 V) | 995.24 | +240.1 | 992.06 | -162.1 |
| ss -40 C | transistors | 0.6340 | 0.6324 to 0.6339, mean 0.6334 | 1067.7, 1052.2, 1028.0, 1014.2, 1007.5, 1003.8 | 1001.96 | +161.6 | 1001.96 | about -193.6 |
| | model | 0.6334 | 0.6334 | 1065.3, 1060.6, 1039.2, 1012.3, 999.4, 994.5 (seek at 0.6404 V) | 989.44 | +234.7 | 997.10 | -205.2 |

The same seeks at the ring's OUT give, over their first five periods (the sixth waits for the
missing REF edge), 103.0, 84.4, 137.7 and 136.4 ps above five of their own fifth periods. Their
first period at OUT is shorter than at the mux by 76.5, 106.2, 38.2 and 3.8 ps: the start edge
takes longer from REFM to OUT than an own edge takes from OWN to OUT.

**What it shows.**
- The charge share holds. Within 70 to 370 ps of the start the transistors' VCTRL lies 0.3 to
  2.3 mV above the model's v_wake: their share is a little larger than c_cp / C gives. From EN's
  rise at 4.5 ns VCTRL then falls by 2.0 to 4.9 mV, to a minimum at 6.2 to 7.3 ns (through the
  first REF edge), and partly comes back. Over cycle 1's free periods its mean equals the model's
  v_wake to 0.6 mV at ff -40 C, tt and ss; at ff 125 C it is 2.0 mV below. The model holds v_wake
  to the first REF edge. The deck saves neither CP nor the pump's UP and DN, so what draws
  VCTRL down after EN cannot be read from it; v(xcore.cp) and the pump's switch nodes in the
  wrdata line would show it.
- The ring's period at the wake does not hold. At the same VCTRL the model's ring, the ring alone
  of the lock runs, runs 0.40 % (ff -40 C), 0.85 % (ff 125 C), 0.65 % (tt) and 0.49 % (ss)
  faster than the loop's ring: 40 to 81 ps a reference cycle. At ff 125 C it is also carried
  linearly 45 mV beyond the lock runs' points (0.6035 and 0.6535 V). In the same way the loop's
  own lock VCTRL lies above the model's: the transistors settle at 0.5863, 0.6255, 0.5949 and
  0.6372 V in the last 20 ns, against the model's 0.5827, 0.6197, 0.5870 and 0.6308 V.
- Neither does the start-up excess. The model adds 209 to 240 ps at the mux. At CLKOUT the
  transistors' first six periods exceed six free periods by 40 to 162 ps. The two are not taken at
  the same place, and the deck does not save the mux. Read back through the curve, the
  transistors' excess at the mux is about 170, 128, 208 and 175 ps (T_ref + x0 less their first
  offset and ten free periods), 32 to 81 ps below the model's. At ss, 60 of the model's 235 ps
  come from the reference it is taken against: the sweep's T0 (989.44 ps) lies 10 ps below the
  seek's own fifth period (999.39 ps).
- In cycle 1 the two errors, a ring that is too fast and an excess that is too large, nearly
  cancel. The model's first offset comes within 0, 15, 27 and 12 ps of the transistors' estimate,
  and its first error within 0.1 ps (ff -40 C), 27.8 ps (ff 125 C), 54.4 ps (tt) and 12.0 ps
  (ss). From cycle 2 the excess is gone and the fast ring remains. At ff -40 C the model's second
  error is 58 ps later than the transistors' (+265.2 against +207.2 ps). At ss the transistors'
  second error stays early (-110.7 ps) and the model's goes late (+45.5 ps).
- tt: the model is optimistic. The transistors' first cycle, about -189 ps at the mux and 16 ps
  beyond the capture runs' outermost early point, is realigned, but the next four cycles lose
  their N periods. The loop then settles from +746 ps and relocks in 0.22 us. The model has no
  early limit at tt, loses nothing and relocks in 0.08 us. Both are within the row's 1 us.
- ff 125 C: the model is pessimistic. Its first offset (+329.8 ps) lies beyond the late limit
  that the early point's aftermath set (+269.3 ps). It loses cycles 1 to 5, and the offsets of
  about 1 ns move VCTRL by some 37 mV a cycle. It ends in a three-cycle swing that realigns early
  offsets of about -620 to -830 ps on the curve's early segment carried past its points, and
  loses every third cycle. The transistors realign late offsets of about +315 ps with no cycle
  lost and relock in 0.10 us.
- ff -40 C, on the current circuit, no longer fails as it did on the earlier one: the transistors
  relock in 0.02 us with no cycle lost, the model in 0.04 us. ss relocks in 0.07 us (transistors)
  and 0.05 us (model).
- The static errors the transistors settle to (-7.0, -15.4, +7.0 and +10.5 ps at cycle 30) are
  not the model's, which settles to its x_os of 0.

**The relock rows' own point (ff, 125 C, 100 us).** In the last CI the model reads 0.56 us here,
the row's worst point (at most 1 us). This bench's model does not relock within its 30 cycles:
it loses its first five at the late limit, which is not a late loss, and then swings. Its ring at
0.6982 V is carried from the lock runs, where the model bench measures the ring at the wake's
VCTRL, so its first offset is not the model bench's. The transistors relock in 0.10 us with no
cycle lost. The row passes on a model that is pessimistic at this point. Its cause is the late
limit, which the transistors do not show. The transistors' margin here is larger, but from a
start at the model's VCTRL. A wake from the loop's own lock, 5.8 mV higher here (0.6255 against
0.6197 V), would start about 41 ps further late (K_T 0.7151 ns/V); that was not run.

**Not run.** A wake from the loop's own lock VCTRL (each deck starts at the model's); ISO's edge
(the deck holds ISO low from the start); CP and the pump's UP and DN (not saved); the mux's OWN
and REFM in the loop, which the transistors' start-up excess at the mux and their first offset
would need (here only estimated through the curve); the capture runs' late side past +280 ps and
an early point followed by a clean cycle; ff at 27 C, tt at its temperature ends, ss at 125 C;
mismatch; any other standby.

## The four points again with the pump's prep (21 Dec, later)

**Runs** (the committed tree of ca26737, from the project's root; the drawn ring's extraction, the
other cells as schematics; one ngspice thread each):

    signoff sim -j 1 signoff/ibrim.toml wake --corner ff --at temp=-40 --out build/h/me/wake_ff_-40
    signoff sim -j 1 signoff/ibrim.toml wake --corner ff --at temp=125 --out build/h/me/wake_ff_125
    signoff sim -j 1 signoff/ibrim.toml wake --corner tt --out build/h/me/wake_tt_27
    signoff sim -j 1 signoff/ibrim.toml wake --corner ss --at temp=-40 --out build/h/me/wake_ss_-40

What changed since the runs above: the logic's PUMP_PREP (pump_en 24 reference cycles before
ring_en, the ring and PFD held) and the pump's ratio loop reading vrep (docs/notes/pump-prep.md).
The wake deck now starts with CP and VCTRL apart (ISO low from the start, so they share their
charge), raises PEN at the first REF edge plus the kit flop's clock-to-Q and EN 1 ns before the
REF edge 24 cycles later, which launches the ring (the loop bench's start, not the logic's
ring_en timing: signoff/pending, loop-start); the prep's transient is simulated. Beside it, the
model of the same commit (the delivered charge, the loop ring, the grid and fill runs, the prep's
25 cycles counted). Relock is every later cycle within 30 ps and 1 %, from the wake (the launch
plus 25 cycles):

| point | first errors, transistors (ps) | first errors, model (ps) | relock, transistors | relock, model | cycles lost |
|---|---|---|---|---|---|
| ff, -40 C | -146.3, +154.7, +43.3 | -251.1, +238.9, +25.9 | 0.31 us | 0.30 us | none, none |
| ff, 125 C | +412.0, +420.4, +346.4 | +372.9, +458.2, +348.8 | 0.38 us | 0.38 us | none, none |
| tt, 27 C | -135.1, +144.2, +81.0 | -156.4, +210.0, +106.9 | 0.32 us | 0.34 us | none, none |
| ss, -40 C | -163.5, +63.5, +77.7 | -108.9, +160.8, +114.7 | 0.32 us | 0.33 us | none, none |

**What it shows.** With the pump settled before it drives, the transistors lose no cycle at any
of the four points (at tt they lost cycles 2 to 5 before the prep) and relock within 0.01 to
0.02 us of the model; both relock within the row's 1 us, 0.25 us of it the prep. The model's
first errors still differ from the transistors' by up to 105 ps (ff, -40 C, cycle 1; ss, -40 C,
cycle 2): its parked start (its first own edge late by the start-up excess, a replacement at
zero displacement) is the part that is approximate, as before; from the third cycle on the two
lie within 26 ps of each other. Not checked: the wake as the logic's ring_en flop times it
(loop-start), and the wake after standby at the other temperatures and ratios (the model alone).

**Again on the logic's second cut and the output buffer's enable** (`signoff sim -j 2
signoff/ibrim.toml wake --corner tt --out build/h/wake_tt`, 22 Dec, at commit 9d234a4: the
output buffer with its CKEN flops, CKEN high from the operating point as in the loop deck, the
wake bench's reading now with the latency check of ibrim.measure): the transistors relock 0.32
us from the wake, the model 0.34 us, no cycle lost on either, the same as the run above at tt.
The other three points were not run again.

**With the logic's ring_en timing** (22 Dec): the wake bench's EN now rises a clock-to-Q after a
REF edge and reaches the ring through the enable retimer in ibrim_selcnt, which launches the
ring on the next REF edge (docs/notes/loop-start-retimer.md, "The wake bench on the new start":
at tt the transistors relock 0.32 us after the wake, the model 0.35 us, no cycle lost). The other
three points of the table above were not run again on it.
