# The sampler's dummy clear load

ibrim_sampler's DIV side has a clear buffer (XCD1, XCD2), the twin of the REF side's CLRB buffer,
so that both input stages carry the same gates. XCD2 drove `Cdum clrdum VSS 20f`: an ideal
capacitor. It was neither the kit's device (cap_cmim, rppd) nor a marked wire-load estimate
(Cw_...), against the specification's rule that resistors and capacitors are the kit's where it
has them. This note gives what failed, why, the fix, and two things found on the way.

## What failed, its cause and its fix

| What failed | Cause | Fix |
|---|---|---|
| An ideal 20 fF capacitor in a shipped cell | The dummy was written as a bare value when the clear buffer was enlarged, and no test read the cells for ideal passives | tests/test_cell_passives.py reads every file under cells/ (each library cell of signoff/ibrim.toml must be one of them) and fails on any R, C or L element that is not a capacitor named Cw_; the dummy is now a copy of CLRB's gate load (below) |
| First cut of the fix: one cap_cmim of 3.6 x 3.6 um (20.0 fF at typical from the kit's model parameters). The pfd bench at ff read static_phase_error_ps 21.087 at sample 9 (limit 20; 17.849 on the old cell), 3.166 to 21.087 over the ten samples | Not the circuit. In sample 9's deck at ff, ideal capacitors of 18.07, 19, 20, 20.02 and 22 fF on clrdum all read 17.849; with the transient's step limit at 10 ps in place of the bench's 20 ps, the cap_cmim read 16.828 and an ideal 20 fF 16.835. The kit's cap_cmim puts R1 = 55 mohm in series with its plate, a node with a time constant of about 1 fs, and at the bench's 20 ps limit that node changes the steps the solver takes | Not kept. The dummy is made of gates, which have no such node and load the buffer as CLRB's gates load its twin |

The fix: four instances on clrdum, the devices of CLRB's clear inputs (the two NAND3s' C inputs,
n8 / p4, and the two hold NANDs' A inputs, n1.5 / p1.5), m = 2 each, drain, source and body on
their own rail, 30 um of gate in all, and a 2 fF wire estimate equal to CLRB's. They are the
cell's last devices, so the other devices' mismatch draws of a seed do not depend on them
(ngspice draws the kit's mismatch parameters in netlist order); the runs below show it.

### The test on the old cell
`python3 -m pytest -q tests/test_cell_passives.py` on the tree of 6aaedb6 with the test added:

    E         {'ibrim_sampler.sp': [(176, 'Cdum')]}
    1 failed, 6 passed

(That first reader gave line numbers; the test now reads the cells with the datasheet's own SPICE
reader, docs/datasheet.py's read_subckts, and names the subcircuit: on the old cell it finds
('ibrim_sampler', 'Cdum').)

On the new cell: 7 passed. Its reader's own cases (tests/cases/passives/) give known finds: an
ideal dummy capacitor, a lower-case resistor, an inductor, a resistor with a wire-load name and a
capacitor continued over '+' lines are found in their subcircuit, in order; the kit's devices, Cw_ capacitors and
commented lines are not; a file with no .subckt, an unclosed .subckt and a missing file fail.

## The pfd bench on the old and the new cell (schematic blocks, the ring's extraction)
`signoff sim signoff/ibrim.toml pfd --corner C --samples 0 -j 1` and `... --corner C -j 2`
(`-j 4` at ff) on 6aaedb6 (old) and on the new cell, 23 Dec.

No mismatch, the bench as committed (its 20 ps step limit):

| | tt old / new | ss old / new | ff old / new |
|---|---|---|---|
| EARLY at realignments 1..6 | 0 0 1 0 1 1 / the same | 0 0 1 1 0 0 / the same | 0 0 1 1 0 0 / the same |
| sampler bracket in DIV - REFD (ps) | -0.75 .. 2.25 / -0.60 .. 2.14 | -0.26 .. 3.90 / -0.27 .. 4.09 | -0.45 .. 4.95 / -0.13 .. 5.34 |
| trim code | -3 / -3 | -2 / -2 | -4 / -4 |
| static_phase_error_ps | 0.778 / 2.757 | 2.983 / 2.888 | 6.673 / 6.059 |

At tt with the step limit at 10 ps and at 5 ps (copies of the tt deck, not committed), the old and
new cells read the same to the last printed digit: static_phase_error_ps 6.0347 and 6.0450,
sampler_delta_ps -0.7088 and -0.6513, bracket -2.36 .. 0.94 and -2.25 .. 0.95 ps, trim code -3.
So the decision did not move; what moved at the 20 ps limit is the bench's numerical error
(second finding below).

Ten mismatch samples a corner (the row's samples): the row holds at every corner.

| | tt | ss | ff |
|---|---|---|---|
| old: worst, mean, sd (ps) | 15.647 (sample 9), 9.20, 4.69 | 16.676 (sample 9), 6.79, 4.94 | 17.849 (sample 9), 8.41, 5.60 |
| new: worst, mean, sd (ps) | 16.109 (sample 1), 10.18, 4.37 | 11.806 (sample 2), 5.33, 3.64 | 17.849 (sample 9), 8.58, 5.57 |
| samples that read the same to 3 decimals | 4 of 10 | 3 of 10 | 5 of 10 |

Since the draws are kept, this is a paired comparison: 12 of the 30 samples read the same, and the
others moved by the bench's numerical error. Two of the largest moves, rerun with the step limit at
10 ps on both cells (copies of their decks): tt sample 1 (12.577 -> 16.109 at 20 ps) reads 16.030
on both; ss sample 9 (16.676 -> 3.359 at 20 ps) reads 3.136 on both.

## Found on the way
1. **The dummy does switch in ibrim_core.** The header said it never switches, from the pins
   probe's 150 ps DIV pulses. In the pfd bench DIV is 224 / 321 / 160 ps wide (tt / ss / ff) and
   the DIV side's pulse NAND fires on its fall; the old 20 fF dummy fell to VSS (0.15 V at ff)
   0.55 / 0.76 / 0.40 ns after DIV's rise at every realignment. With the gate load it falls to
   0.17 V / VSS / 0.60 V, crossing half the supply 0.57 / 0.79 / 0.43 ns after DIV's rise (every
   realignment at tt and ss, 2 of 6 at ff), after EARLY has changed in those runs. Copies of the
   pfd deck at each corner with the dummy's nodes written out. The header now says so.
2. **The pfd bench's 20 ps step limit is not converged.** At tt without mismatch, on either cell,
   the bench reads static_phase_error_ps 0.778 (old) at 20 ps, 6.035 at 10 ps and 6.045 at 5 ps;
   the ring's period read after the first realignment is 1.00064 ns (1.00135 on the new cell),
   0.99864 and 0.998 ns. The
   mismatch samples above moved by up to 13.3 ps (ss sample 9) between two cells that read the
   same at 10 ps. ngspice's analysis time of the bench's second transient at tt was 60.7 / 86.6 /
   191.5 s at 20 / 10 / 5 ps.
   The bench is not changed here: the row's figures carry this error until it is (signoff/pending,
   pfd-bench-step). The model bench's trim run takes the pump's zeros and the sampler's decision
   from the same deck without mismatch, and the relock-phase row moved with it: at ff, -40 C,
   N = 10 after 100 us of standby it read 6.153 ps in the clean-clone CI run of 8d2b187 and
   2.250 ps in that of 33a342d (the worst point moved to tt, 125 C: 5.936 ps, 5.937 before).

## The clean-clone CI run of 33a342d
`bash .ci/run` in a fresh clone with a copy of shared/ beside it, HOME empty, CI=true: exit 0,
SIGNOFF OPEN (spec 24 of 26, faults 3 of 3), signoff/ibrim_ring.toml SIGNOFF PASS. The pfd
bench's thirty samples read as in the runs above, to the last digit: tt 4.605 to 16.109 ps, ss
0.078 to 11.806, ff 2.462 to 17.849.
