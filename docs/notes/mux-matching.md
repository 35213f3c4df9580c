# The realignment error at the mux, and the PFD's inputs matched to it

## 1. The lock rows read the wrong edge
**What failed.** The first loop's lock rows read DIV - REF at the PFD's pins. On that loop's tt
run (`signoff sim signoff/ibrim.toml loop --corner tt`, commit 0db8cd0, schematic) DIV - REF
settled at -31.8 ps, while the output's own displacement of the replaced edge, read on CLKOUT,
settled at +69.7 ps: the rows said 33 ps where the spur and the jitter saw 70 ps.
**Cause.** The PFD compared REF at its pin with a DIV made from the ring node FB through one NOR,
and REF reached the mux through its NAND3 while the ring's own edge reached it through the FB
inverter and another NAND3: the two zeros lay 38 ps apart (69.7 - 31.8).
**Fix.** The realignment error is measured where it acts (the block list's definition): per
reference cycle, the CLKOUT period that ends with the replaced edge minus the mean of the N - 1
free-running periods before it, positive when the reference edge comes late
(`ibrim.measure.realignment_displacements`; the replaced edge is the CLKOUT edge nearest its REF
edge plus the REF-to-CLKOUT latency, read on the parked start). DIV - REFD stays printed as a
diagnostic (`div_refd_ps`). The same run's waveforms, read again with the new code, give the
+69.7 ps above.

## 2. The replica mux paths
**Fix.** The ring has two more outputs, OWN = NAND3(fbi, VDD, EN) and REFM = NAND3(REF, VDD, EN):
the mux's two NAND3s with their SEL input tied high, so OWN falls when the ring's own edge
reaches the mux whatever SEL is and REFM when the reference's does. The select counter makes
DIV = NOR(OWN, SELND) and REFD = NOR(REFM, VSS) with the same NOR and load, and the PFD and the
sampler take REFD and DIV. Their zero is then the mux's, up to the PFD's and pump's own offset.

**Failure on the way: full-width replicas stalled the ring.** With the replicas at the mux gate's
full width, the tt loop (benches/dev/swap.py, all transistors) lost realignment: CLKOUT stopped
for 6 ns (16.1 to 22.1 ns) and VCTRL swung between 0.57 and 1.15 V. Cause: the second NAND3 input
on fbi slowed the ring by 6 % (a free-running period of 1025.8 ps against 964.7 ps at 0.70 V,
band 0011, tt, in a scratch deck), so at the old preset (0.72 V) the reference edge came about
0.6 ns early; an edge that arrives inside the select window while the mux output is still high
(before the ring's falling edge) holds it high, and the ring waits for REF to fall 5 ns later.
Fix: half-width replicas (+3.4 % period, 997.6 ps at 0.70 V in the same deck), and VCTRL preset
about 24 mV above the lock point of each corner (tt 0.74, ss 0.725, ff 0.69 V, from the lock
points of the runs below), so that the start's reference edge comes late. The early side of the
capture range stays open (the window opens half a period before the ring's own edge, but an edge
in its first half stalls the ring); it is recorded here and in signoff/pending.

**Before and after (tt, schematic, all transistors, T = 0):**

| run | realignment error at lock (CLKOUT) | DIV - REF / DIV - REFD | lock VCTRL |
|---|---|---|---|
| first loop (commit 0db8cd0, `signoff sim ... loop --corner tt`) | +69.7 ps | -31.8 ps (DIV - REF) | 0.701 V |
| replicas, preset 0.765 V (`benches/dev/swap.py --corner tt`, before REFD was saved) | -22.0 ps, still settling | not saved | 0.716 V |
| replicas, preset 0.78 V (`benches/dev/swap.py --corner tt --param vctrl0=0.78`) | -22.8 ps | -0.5 ps (DIV - REFD) | 0.72 V |

The PFD and pump balance near DIV - REFD = 0 (-0.5 ps), so the settled error with the replicas,
about -23 ps at tt (-19 ps at ss), lies between the PFD's zero and the output's. It is not the
replica gates: `python3 benches/dev/mux_probe.py --corner tt --vctrl 0.722` (ring, counter,
prescaler and buffer, VCTRL held, schematic) reads fbi -> n1 51.8 ps against fbi -> OWN 55.5 ps,
REF -> n2 38.5 ps against REF -> REFM 42.9 ps, n1 -> m 53.3 ps against n2 -> m 51.6 ps, and the
two NORs 56.7 and 56.5 ps: the replicas keep the mux's timing within about 2 ps, though REF's
edge (29.9 ps, 20-80 %) is faster than fbi's (69.1 ps). The cause of the rest is not shown yet
(on signoff/pending as replica-offset; a candidate is the select window's own effect on the
selected cycle: in that run OWN fell 2.7 ps earlier in one cycle than in the others). It is still a third of the
first loop's 70 ps. The trim is preset to 0; the sampler's decision offset (-22 ps at its pins)
is not centred yet, so a sampler-driven trim would not null it either.
