# The loop bench's time step: what a larger one costs in accuracy

**What was tried.** The loop bench takes ~30 minutes of one thread at each corner (three of them are
most of CI's CPU), so a larger maximum time step was tried as a saving. The first 60 ns of
benches/loop.sp at tt (all transistors, schematic; a development copy of the deck with only its
`.tran` maximum step changed, run with benches/dev/swap.py's helpers), and the realignment errors
of its first five measured cycles read on CLKOUT as the loop bench reads them:

| maximum step | CPU (s, one thread, 60 ns) | errors of cycles 1..5 (ps) |
|---|---|---|
| 2.5 ps | 585 | 200.75 253.06 229.12 200.70 175.38 |
| 5 ps (the bench's) | 323 | 199.06 251.61 227.55 199.43 174.25 |
| 10 ps | 176 | 192.42 245.66 221.34 194.39 169.68 |
| 20 ps | 111 | 166.09 222.46 198.73 174.48 151.38 |

CLKOUT's edges moved by up to 6.5 ps (10 ps step) and 32.6 ps (20 ps step) against the 5 ps run.

**Finding.** The error falls as the square of the step (1.5 ps from 2.5 to 5 ps, 6.6 ps from 5 to
10 ps), so the 5 ps step reads these errors about 2 ps low against a converged run; 10 ps would
read them about 8 ps low. The saving is not worth it at rows of 5 to 30 ps: the loop bench keeps its
5 ps step, and its figures carry that ~2 ps of numerical error (stated in the README's table note).
The loop's CPU stays as it is.

## Second study: 10 ps with trtol = 1, at lock (19 Dec)

**Why again.** The agreement bench (a second closed-loop transistor run at every corner) did not
fit the CI's CPU budget beside three 5 ps loop runs. The first study compared only the start's
large errors; the loop's rows read the last 10 cycles, near lock.

**The first 60 ns at tt** (the CI run's deck of 58082ac, only `.tran`'s maximum step and trtol
changed; scratch build/dev/tstep, read by the same code), errors of cycles 1..5 (ps), CPU of one
thread on a loaded machine:

| maximum step, trtol | CPU (s) | errors of cycles 1..5 (ps) |
|---|---|---|
| 1 ps, 7 | 1707 | -73.73 269.67 269.63 245.75 192.56 |
| 2 ps, 1 | 885 | -74.07 269.69 269.64 245.32 192.39 |
| 5 ps, 7 (the bench's until now) | 357 | -76.40 269.83 269.76 242.61 190.94 |
| 10 ps, 2 | 217 | -84.79 270.28 269.99 234.81 184.04 |
| 10 ps, 1 | 222 | -84.83 270.30 270.00 234.90 184.23 |
| 20 ps, 2 | 163 | -109.43 270.92 267.39 214.90 164.48 |
| 20 ps, 1 | 205 | -101.53 270.55 269.45 223.32 172.51 |

Against the 1 ps run, 5 ps reads the large start errors up to 3.1 ps off, 10 ps up to 11 ps
(4 %), 20 ps up to 31 ps: trtol does not help there, the maximum step sets it. (The pfd bench's
20 ps / trtol 2 holds because it reads small displacements about a fitted zero.)

**The whole run at each corner** (406 ns, 10 ps, trtol 1) against the CI's 5 ps runs of the same
netlist, read by benches/loop_post.py:

| corner | lock_error_ps | lock_spread_ps | spur_dbc | power_mw | CPU (s) |
|---|---|---|---|---|---|
| tt | 14.98 (5 ps: 15.01) | 2.25 (2.12) | -34.99 (-34.94) | 1.738 (1.737) | 1420 |
| ss | 43.64 (43.35) | 35.79 (34.79) | -34.60 (-34.60) | 1.539 (1.539) | 1298 |
| ff | 3.44 (2.89) | 1.21 (0.72) | -37.30 (-37.32) | 2.092 (2.090) | 1664 |

Near lock the errors agree within 0.6 ps; at ff the 10 ps run adds a numerical scatter of about
+-0.3 ps cycle to cycle (its last errors 2.22, 2.77, 2.43 ps where 5 ps gives 2.25, 2.20, 2.17).
The 5 ps run of the first 60 ns took 357 s against 222 s.

**Decision.** The loop bench runs at 10 ps / trtol 1: its rows read errors of 3 to 45 ps against
limits of 30 and 5 ps, and it carries about 0.6 ps more numerical error (up to 4 % of a large
error during the start); the CPU it frees pays for the agreement bench. The README's table says so.
