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
