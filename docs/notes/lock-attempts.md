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
