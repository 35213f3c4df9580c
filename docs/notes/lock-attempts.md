# Lock, spur and hold rows of the transistor loop: recorded attempts

## Attempt 1 (this release)
Run: `signoff run signoff/ibrim.toml` in CI on a clean clone of commit 2fba1cb (benches/loop.sp,
all transistors, 1.0 GHz, N = 10, I = 010, T = 0; bands 0011 / 0000 / 0111 at tt / ss / ff).
Schematic figures:

| corner | lock_error_ps | lock_spread_ps | spur_dbc | power_mw |
|---|---|---|---|---|
| tt | 33.26 | 1.42 | -22.04 | 1.71 |
| ss | 52.39 | 10.78 | -20.14 | 1.47 |
| ff | 32.29 | 0.33 | -22.78 | 2.04 |

What failed: the loop locks at all three corners, but it settles with DIV about 32 ps before REF
(tt, ff) and is still settling at ss after 40 cycles (-41.6 ps at the last cycle, falling by ~1 ps
a cycle). The limits are 30 ps, 5 ps and -32 dBc.
Cause (as far as this run shows): a static offset between the PFD's balance point and DIV = REF.
In a scratch deck with ideal 50 ps pulses on REF and DIV the PFD's UP-minus-DN width is zero near
+3 ps of input, so most of the 32 ps comes from the real DIV edge (the counter's NOR, slower than
REF's 50 ps edge through 50 ohm) meeting the PFD's edge-pulse circuits, whose NAND reacts at its
own threshold; the pump's charge mismatch is worth ~2 ps (its note). The same offset moves the
ring's phase once a reference cycle, which is what sets the -22 dBc spur. At ss the loop gain is
lower (slower settling) and the first error was +875 ps.
Next: measure the PFD's offset with the counter driving DIV (the PFD, pump and sampler bench),
match the DIV and REF edges into the PFD, and preset the trim the logic would find (one trim unit
is 1 % of Icp during the ~0.5 ns both-on time, about 5 ps); raise the loop gain at ss (I code
scaled by corner, or a shorter both-on time).

## Attempt 2 (the realignment error at CLKOUT; the PFD and sampler on replica mux paths)
Runs: `python3 benches/dev/swap.py --corner C` with no block behavioural (the body of
benches/loop.sp on the sign-off's cells, all transistors; tt with `--param vctrl0=0.78`, which is
the committed preset), schematic. The lock rows now read the realignment error on CLKOUT.

| corner | preset VCTRL | lock_error_ps | lock_spread_ps | spur_dbc | power_mw | DIV - REFD at the end |
|---|---|---|---|---|---|---|
| tt | 0.78 V | 22.77 | 4.11 | -32.81 | 1.75 | -0.51 ps |
| ss | 0.735 V | 56.60 | 59.85 | -37.10 | 1.50 | -27.42 ps |
| ff | 0.73 V | 14.69 | 3.92 | -35.13 | 2.09 | -8.33 ps |

What changed: the replica mux paths (docs/notes/mux-matching.md): the first loop's displacement
of +69.7 ps at tt became -22.8 ps. Failures on the way: full-width replicas stalled the ring (6 %
slower, the reference edge came early at the start); presets 24 mV above each lock point (tt
0.74, ss 0.725, ff 0.69 V) lost realignment at tt (VCTRL swung 0.53 to 1.13 V) and locked ff to
a wrong state (-231 ps, DIV 4.6 ns from REFD); at tt 0.765 V lost an edge in the second cycle and
settled at -22.0 ps with a spread of 5.74 ps. The ff operating point failed at 0.69 and 0.71 V
(not at 0.70 V) until rshunt was added (benches/loop.sp).
Still missed: lock and lock_hold at ss (the undershoot, docs/notes/ring-second-state.md). Met
now: lock_tt, spur at every corner (tt by 0.8 dB), power.
