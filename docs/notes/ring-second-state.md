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

**Fix.** Each bank bit has a holder: a minimum pmos (0.15u/0.13u) from its bottom plate to the
ring node, gate on the bit. With the bit low it joins the plate to the node, so the plate's DC
level is the node's own mean and nothing is left to the junction's clamp; with the bit high it is
off and the nmos switch holds the plate at VSS as before. Run again, `python3
benches/dev/ring_drift.py --corner ss --band 0000 --vctrl 0.70` (schematic, 600 ns): the mean
period over 20 periods is 1003.24 ps at 6 ns, 1003.13 ps at 21 ns and 1003.13 ps from then to
580 ns: the state is gone (0.01 ps from 21 ns on, against 1.6 ps before). That run also held a
NAND input on a1 from a trial of the select window, since taken out again; the period with the
holders alone is read by the ring bench.

**Failure on the way: a holder too large slowed the ring by 6 %.** A first holder of 0.3u/0.5u
gave a constant period too (1037.86 ps from 21 ns on, same run) but 6 % longer than before the
fix (976.7 ps): its gate, on while the node is high, loads the node through its channel (about
1.2 fF a holder, four on each node). The minimum device keeps the time constant of a plate's
level (its on-resistance times the unit capacitors, ~10 ns for the MSB) far below the loop's
settling and far above the period, and loads the node with a small fraction of that.

**Not settled yet.** Whether the holders remove the ss undershoot of the loop is read on the
loop bench (docs/notes/lock-attempts.md).
