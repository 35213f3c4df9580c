# The PFD's enable: a latch on REF's edge pulse in place of two six-NAND flops

**What cost too much.** Every whole-loop transient (the loop bench and the agreement bench at
each corner) and every pfd bench sample evaluates each of its MOS devices at every Newton
iteration of every timepoint, whatever the device is doing: on a 15 ns cut of the tt loop deck
(`rusage all`, one thread) the device load took 24.7 of the 27.1 s of the transient, at 3.2
iterations a timepoint and 1640 timepoints, about 6.3 us a device and iteration. The loop held
752 MOS devices, and ibrim_pfd 182 of them: four six-NAND flip-flops of 32 devices each. Two of
them only retimed EN: XFE (D = EN, clocked by REF, cleared by EN) and its twin XFED (the same
flop clocked by DIV, outputs unused), there so that REF and DIV carried the same clock load.

**Cause.** A flop was used where a latch does: ENA must rise with the first REF edge after EN
and fall while EN is low, and the PFD already makes a short pulse of each REF edge (refp).

**Fix.** ENA is a NAND set/reset latch set through ENSET = NAND(refp, EN) and cleared while EN
is low (ENAB = NAND(ENA, EN)); a twin of ENSET's NAND on divp gives the two pulses the same load;
REF and DIV now drive only their pulse circuits. 134 devices in place of 182 (the loop 704 in
place of 752, the pfd bench 634 in place of 682). At the start ENA rises two gates after refp,
while refp is still high; the UP flop, edge-triggered, stays clear when its clear lets go with its
clock high, so the launching REF edge still only arms the PFD.

**What it moved** (schematic, 20 Dec; `signoff sim signoff/ibrim.toml pfd_pulse --corner
tt,ss,ff` and `signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff --samples 0`, before -> after):

| figure | tt | ss | ff |
|---|---|---|---|
| both-on time (ps) | 508.6 -> 508.6 | 719.1 -> 719.5 | 369.2 -> 369.1 |
| UP - DN width at zero offset (ps) | -1.9 -> -2.3 | +74.3 -> +77.5 | -0.5 -> -0.5 |
| zero net charge at DIV - REF (ps, pfd_pulse) | -5.1 -> -4.2 | -73.0 -> -75.0 | -8.3 -> -10.2 |
| pump's zero at T = 0 (ps, pfd bench, no mismatch) | +32.1 -> +19.5 | -19.6 -> -24.5 | +46.7 -> +34.4 |
| trim code of the search without mismatch | -6 -> -5 | +3 -> +4 | -16 -> -11 |
| static phase error without mismatch (ps) | 7.89 -> 8.20 | 1.15 -> 3.56 | 4.87 -> 4.83 |

(The "before" pfd bench figures are those of docs/notes/pfd-operating-point.md, at the same
operating points; a run of the committed netlist at tt on 20 Dec read them again: +32.12 ps, -6,
7.89 ps.)

The PFD's own timing moved by 2 ps at most; the pump's zero as the realignment sees it moved by
12 ps at tt and ff, because REFD and DIV, the counter's two NORs, no longer drive the enable
flops' clock inputs: their edges come earlier against the ring's OUT, where the pfd bench reads
the displacement. At ff the trim's search without mismatch no longer ends at the range's end
(-16): -11 leaves five codes (16 ps) of trim for mismatch there. The loop bench takes the new
codes (tt -5, ss +4, ff -11).
