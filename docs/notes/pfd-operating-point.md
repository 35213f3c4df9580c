# The pfd bench away from the loop's operating point: a trim that the closed loop did not keep

**What failed (20 Dec).** With the pump on band 0000 doubled (ICP_BAND0, I = 101 at ss; the
loop-gain cut of docs/notes/ci-budget.md, attempt 2) and the trim code at ss that the pfd bench's
search found for it (-2, `signoff sim signoff/ibrim.toml pfd --corner ss --samples 0`), the ss
loop (`signoff sim signoff/ibrim.toml loop --corner ss`, schematic) settled with a realignment
error of -28.59 ps (lock row 28.59 ps against 30, spur -29.71 dBc against -32: missed), where
the pfd bench promised 1.7 ps. With I = 010 it had settled at 19.6 ps.

**Cause.** The pfd bench held the ring and the pump's output at a VCTRL and on bands that were no
longer the loop's: tt band 0011 at 0.72 V, ss 0000 at 0.70 V, ff 0111 at 0.67 V (an earlier
ring's bands), where the loop bench runs tt band 0010, ss 0000, ff 0110 and settles at 0.647,
0.826 and 0.636 V. At ss the pump's UP source has 0.31 V of headroom at 0.826 V (1.14 V supply)
and, at twice the current, gives less than DN there: the pump's zero at T = 0 moved from +7.7 ps
at 0.70 V to -17.0 ps at 0.826 V (the same bench, the same code), 24.7 ps, about the loop's
discrepancy.

**Fix.** benches/pfd.sp holds the ring and the pump's output at the loop bench's band and
settled VCTRL at each corner (tt 0.647, ss 0.834, ff 0.636 V). Its trim search without mismatch
(`signoff sim signoff/ibrim.toml pfd --corner C --samples 0`) then gives tt -6, ss +3, ff -16
(pump zero at T = 0: +32.1, -19.6, +46.7 ps; trim step 5.44, 6.92, 3.07 ps; static phase error
7.89, 1.15, 4.87 ps; ss first at 0.826 V: +3, -17.0 ps), and benches/loop.sp takes those codes
(it had tt -5, ss -4, ff -15 from the old operating point). At ff the code is the trim's end
(-16): the reach left there is small (trim-range-ff on signoff/pending).

**The loop with them** (`signoff sim signoff/ibrim.toml loop --corner C`, schematic, 20 Dec):

| corner | lock_error_ps | lock_spread_ps | spur_dbc | power_mw | settled VCTRL |
|---|---|---|---|---|---|
| tt | 5.23 (9.32 before) | 0.84 (0.78) | -39.51 (-37.75) | 1.850 (1.85) | 0.6470 V |
| ss | 0.23 (19.61) | 0.05 (0.60) | -39.95 (-32.72) | 1.786 | 0.8339 V |
| ff | 2.71 (1.39) | 0.84 (0.59) | -40.21 (-40.89) | 2.218 | 0.6353 V |

("before": the CI run of f5d6cd0, the old trims and I = 010 at ss.) The static error that the
closed loop keeps is now within 5.3 ps at every corner, and the spur meets its stretch limit
(-35 dBc) at every corner.
