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

## Attempt 3 (held bank plates, the reference path's release, presets from the band search)
Runs: `signoff sim -j 3 signoff/ibrim.toml loop` (the committed deck, every corner, schematic);
the ring with a holder on each off plate of its bank and the reference path's release
(docs/notes/ring-second-state.md, docs/notes/capture-range.md), ibrim_core with FREE, PRE and PEN
(tied low, low and to EN), presets tt band 0011 at 0.78 V, ss band 0000 at 0.76 V, ff band 1000 at
0.83 V (the band the logic's search found at a trial preset of 0.6 VDD). The preset is a diode's Vgs
now (0.638 V at tt, 0.668 V at ss, 0.607 V at ff; docs/notes/model-first-cut.md), where the
search finds band 0010 at tt and 0110 at ff (0000 at ss, as here); the deck's presets followed
after this run (tt band 0010 and ff band 0110, both at 0.645 V), so the CI run's tt and ff
figures are the ones of those bands.

| corner | lock_error_ps | lock_spread_ps | spur_dbc | power_mw | DIV - REFD at the end |
|---|---|---|---|---|---|
| tt | 20.85 | 4.83 | -33.88 | 1.80 | -3.33 ps |
| ss | 43.35 | 34.79 | -34.60 | 1.54 | -7.46 ps |
| ff | 9.29 | 4.10 | -37.36 | 2.23 | -9.78 ps |

A development run before the release and the new presets (holders alone, ss at 0.735 V,
`python3 benches/dev/swap.py --corner ss`) gave 55.79 / 62.70 ps at ss and 19.52 / 5.46 ps at tt.
What failed: ss still settles with an undershoot: from +142 ps the error falls through zero to
-45 ps and comes back to -11 ps within the 40 cycles, which a one-pole loop does not do. Found so
far, in the development run (per reference cycle, the mean of the nine free periods on CLKOUT and
the mean VCTRL over them): the period is not a function of VCTRL alone in the loop. At 0.7201 V it
read 1001.3 ps while the error was falling and 1004.4 ps while it was rising; the free ring alone
(`python3 benches/dev/ring_vstep.py --corner ss --band 0000 --v0 0.757 --v1 0.720`, schematic)
settles to its new period within 10 ns of the step (962.49 to 981.17 ps) and then stays within
0.01 ps to 300 ns, so the ring alone has no such state. The VCTRL steps
of the pump change sign at DIV - REFD = +31 ps in mid-run and near -10 ps at the end: the pump's
zero moves within the run. Next: a pump bench with a train of unequal UP and DN pulses (history of
the replica node and of the steered sources), and the loop with VCTRL's and the pump's inner
nodes saved.
Still missed: lock and lock_hold at ss. Met: lock_tt, lock and lock_hold at tt and ff, spur, power.

The CI run of commit cec6de9 (`bash .ci/run`, clean clone; the deck with tt band 0010 and ff band
0110 at 0.645 V, ss as above): tt 15.01 / 2.12 ps / -34.94 dBc / 1.74 mW, ss 43.35 / 34.79 ps /
-34.60 dBc / 1.54 mW (the same as the run above), ff 2.89 / 0.72 ps / -37.32 dBc / 2.09 mW. At tt
and ff the first errors are held at the late end (+270 and +211 ps) for two and four cycles, then
settle without an undershoot (tt to -15.0 ps, still moving by 0.1 ps a cycle at the end; ff to
+2.2 ps).


## Attempt 4 (replicas that match the mux, a ring period that does not follow REF, the trim preset)
**Changed.** rel's FB term from its own inverter off the loop (docs/notes/replica-offset.md);
OWN from its own replica inverter fbo and the PFD's load twin XFED on DIV
(docs/notes/static-phase-error-attempt-2.md); the loop bench at a 10 ps step (trtol 1,
docs/notes/time-step.md); the tt band moved from 0010 to 0011 with the faster ring; the presets
0.75 / 0.75 / 0.615 V; the trim preset at the code that the pfd bench's search finds without
mismatch (tt -3, ss -3, ff -9). With T = 0 the loop settled at the PFD's and pump's own zero now
that the replicas no longer hid it: ff 33.8 ps (lock missed), spur -28.65 dBc (missed).
**Result** (development runs `signoff sim signoff/ibrim.toml loop --corner C` of 19 Dec 17:16):
lock_error 3.91 / 19.65 / 1.64 ps, lock_spread 2.64 / 28.52 / 1.13 ps, spur -47.99 / -33.40 /
-53.04 dBc, power 1.824 / 1.571 / 2.115 mW at tt / ss / ff. Lock is met at every corner; lock_hold
is missed at ss: the ss settling falls from +187 ps through zero to -21 ps, rises to +19.6 ps and
falls back through zero within the 40 cycles, a ringing of about 10 cycles that a one-pole loop
does not have. The agreement bench's phase step shows the realignment's own state (a
REF-to-output latency that depends on the edge's timing, docs/notes/agreement-first-cut.md).


## Attempt 5 (the realignment repaired at its cause: the second mux)
**Changed.** The ring's window opened at its own opposite edge and shut by the takeover, late
edges waited for (docs/notes/realignment-window.md); the cause of the ss ringing was the old
window: at ss a reference edge more than ~25 ps early was held to the window's opening, the
ring's phase was not restarted, and the offset drifted back by ~15 ps a cycle, a state of
several reference cycles that VCTRL does not set. Loop presets: the bands the search finds with
the slower ring (tt 0010, ss 0000, ff 0110), VCTRL 45 to 50 mV above their ring-alone lock points.
**Result** (development runs `signoff sim signoff/ibrim.toml loop --corner C`, schematic, 19 Dec,
trims -3 / -3 / -9 of the first mux): ss (with DIV's narrowed pulse, see the note) lock_error
14.62 ps, lock_spread 0.47 ps, spur -35.75 dBc: the error settles monotonically from -7 ps to
+14.6 ps with no ringing, where attempt 4 had 28.52 ps of spread. With SELN's load restored:
tt 19.90 / 0.62 ps / -33.16 dBc, ff 26.66 / 0.50 ps / -31.08 dBc (spur missed at ff: the static
error at those trims). lock_hold is met at every corner in these runs; the trims were then moved
to the codes that the pfd bench's calibration finds for the second mux (tt -5, ss -4, ff -15;
`signoff sim signoff/ibrim.toml pfd --corner C --samples 0`), which lower the static error by
about 11, 7 and 20 ps; the CI run of the README judges those.
