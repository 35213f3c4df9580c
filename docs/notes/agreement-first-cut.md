# The agreement bench, first cut: the transistor loop's response to a phase step

**What the bench does** (benches/agreement_bench.py, `signoff sim signoff/ibrim.toml agreement
--corner C`): the model's beta from the model bench's own block runs; the transistor loop
(benches/loop.sp) started at its lock point, its first realigning REF edge placed where DIV and
REFD coincide (a launch run first), then every REF edge from the second on 150 ps late; the
realignment errors at CLKOUT, and the model's for the same intervals; a one-pole fit
e_{k+1} = a e_k + b to each after the step's cycle, tau = -1 / ln|a|.

## 1. A start from the parked ring at the lock VCTRL fell outside the capture range
**What failed.** With VCTRL preset at the loop's lock point and REF's edges a period apart from
the launch, the first cycle's error was -300 to -400 ps (tt) and its cycle lost an edge: the
launch's first period is ~280 ps long (the window opens only after the first FB edge) and the
next three settle by ~25 ps more. The loop bench starts 40 mV above lock for that reason.
**Fix.** A short launch run (1.3 reference periods) reads DIV's rise in the first window and
the REF-to-REFD delay; the step run's first realigning edge is placed there (DIV and REFD at
coincidence). The first errors are then -4.1 (tt), -14.5 (ss) and +6.9 ps (ff).

## 2. A fit over the step's own cycle read a loop ten times too slow
**What failed.** The recursion fitted from the cycle before the step gave a = 0.96 at tt
(tau 25 cycles) where the cycles after the step alone gave 0.84. **Cause.** The output's
error in the step's own cycle is 35 to 48 ps larger than the step (tt 184.3 ps, ss 193.8, ff
197.6 for 150 ps): a REF edge that comes while the ring waits at the mux reaches CLKOUT later
than one that comes on time (the longer the wait, the longer the latency), and the pump sees
only the step (DIV - REFD). **Fix.** The fit takes the cycles after the step's cycle; the echo
(the error's change from the step's cycle to the next, less the interval's) is printed.

## 3. What the first measurement shows
Development runs on the working tree of 19 Dec 16:12 (the loop deck at trim 0), schematic:

| corner | transistor a (tau, cycles) | model a (tau) | step_error_pct | echo, transistor / model |
|---|---|---|---|---|
| tt | -0.253 (0.73) | 0.844 (5.89) | 709 | -56.6 / -23.4 ps |
| ss | 0.812 (4.81) | 0.875 (7.46) | 54 | -19.9 / -18.8 ps |
| ff | -0.393 (1.07) | 0.812 (4.79) | 347 | -95.1 / -28.2 ps |

The CI run of 9c5290c (the loop deck with the calibrated trim preset, tt -3, ss -3, ff -9):
step_error_pct 474.2 (tt), 95.7 (ss), 168.6 (ff); transistor a = -0.377, 0.763, -0.571 against
the model's 0.844, 0.871, 0.811. The errors after the step, REF edges 1 .. 9 (ps): tt -4.22,
182.52, -30.08, 8.04, -6.83, -1.39, -2.66, -1.75, -1.63; ss -14.48, 192.30, 18.78, 7.78, -2.46,
-11.42, -17.66, -21.08, -22.44; ff 6.66, 192.33, -71.56, 34.95, -26.48, 8.01, -10.70, 0.47, -4.74.

At tt and ff the transistor loop rings after the step: the error alternates in sign. At tt (the
trim-0 run) the VCTRL steps per cycle follow the PFD's DIV - REFD linearly (about 20 uV/ps, beta
~0.16 as the model has it, plus a constant +0.45 mV a cycle that a -0.24 mV drop at the window's
opening nearly cancels), so the ringing is not the pump's: in the cycle after an early reference
edge (-22 ps) the error moved by +34 ps while VCTRL accounted for about 7 ps. The rest is carried
by the realignment itself: the REF-to-output latency depends on how early or late the reference
edge meets the ring's own (section 2 shows it for a late edge), a state the one-pole model does
not have. At ss the settling is monotone at first but faster than the model's, and it turns
(the errors run on past zero to -22 ps), as the loop bench's ss settling does. The row is
missed; no design attempt has been made on it yet.

## 4. CPU
The launch run and the step run (98.6 ns of the loop at the loop bench's 10 ps step) and the
model bench's four block runs: about 6 to 8 minutes of one thread a corner on a loaded machine.
