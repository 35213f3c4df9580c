# The ring's second state: the floating plates of the band bank (first finding)

**What failed.** The loop's settling is not that of one pole: at tt it keeps a slow tail (about
0.1 ps a cycle after 30 cycles on the first loop), and at ss (band 0000) the error of the loop
with the replica mux paths (`benches/dev/swap.py --corner ss`, all transistors, VCTRL preset
0.735 V) fell from +236 ps through zero to -57 ps and came back to +3 ps within the 40 cycles, an
undershoot that a one-pole loop does not have.

**Cause found so far.** A band bit that is low leaves its capacitors' bottom plates (nodes k0..k3
of ibrim_ring_bank) floating on the off switch: the node follows the ring node's 1.2 V swing
through the 19 fF units, is clamped near -0.05 V by the switch's drain junction, and its level is
set by that clamp against the junction's leakage, slowly. The ring's load, and so its period,
then moves with that level while every input is still. Run: `python3 benches/dev/ring_drift.py
--corner ss --band 0000 --vctrl 0.70` (the ring alone, free-running, 600 ns, schematic): the
mean period over 20 periods is 976.69 ps at 6 ns, 978.34 ps at 50 ns, then falls slowly, 978.10
ps at 580 ns; k3's mean rises from 0.532 V (first 2000 samples) to 0.557 V (last 2000). With
every bit high (`--band 1111`, no floating plate) the period is constant to 0.01 ps over the
same run (3553.71 ps; the same check at tt, band 0011 against 1111, gave 983.59 -> 984.42 ->
984.32 ps against a constant 2252.87 ps). In the loop ten periods make a reference cycle, so the
fast part (+1.6 ps a period within ~50 ns) is a ~16 ps displacement with a time constant of a
few reference cycles, next to the loop's own (about 5 cycles): a second pole. The slow part is
the tail.

**Not settled yet.** Whether this alone gives the ss undershoot of -57 ps (it is larger than the
16 ps above) is not shown; the pump's replica buffer and the bias have not been checked for a
slow state. The fix is open: a defined DC level for an off plate (for example a weak device that
holds it away from the junction's clamp, sized so that its time constant is far from the loop's),
without loading the ring node in the off state. It is on signoff/pending (ring-second-state), and
the model's agreement row depends on it.
