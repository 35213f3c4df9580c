# The ring's period followed REF's level (a part of the replica offset)

**What was seen.** In the closed loop at lock (CI loop run of cec6de9 at tt, CLKOUT's rising
edges read from its loop.txt), the nine free-running periods of every reference cycle were not
equal: after the replaced edge they ran 1001.5, 1003.5, 1003.5, 1003.5, 1003.5 ps and then
999.3, 999.6, 999.6, 999.6 ps, the same in each of the last cycles. VCTRL was constant to 0.01 mV
from 2 ns after the realignment on, so the step did not come from the pump. The step fell
~5.8 ns after the REF edge, where REF falls (it is high for 5 ns).

**Cause.** The reference path's release rel = NOR(fbi, rw3) took its FB term from fbi, a node of
the ring's loop. While REF has been high (rw3 low) the NOR's output follows fbi and its input
carries the Miller charge of a switching output; while REF is low (rw3 high) the output is held
low and fbi sees only the gate. fbi's load therefore changed with REF's level, and the ring's
period with it: ~4 ps longer a period while REF was high. The realignment error compares the
replaced period with the mean of the cycle's free periods, which mixes the two; and the ring
bench, with REF held low, measured only the shorter one.

**Fix.** rel's FB term comes from its own small inverter on FB (fbr, 0.3u/0.6u), off the loop:
FB's load no longer depends on REF. The same 60 ns start of the loop deck at tt (5 ps step, the
CI run's netlist with only this change; scratch build/dev/tstep/R1 against B) gives free periods
within a cycle of -29.06 .. -28.90 ps (five while REF is high) and -29.37 .. -29.35 ps (four while
it is low) against 1000 ps: a step of 0.45 ps in place of 3.7 ps. The ring also runs ~2.4 ps
faster at the same VCTRL (fbi lost the NOR's gate; FB gained a smaller inverter's).

**Not done here.** The pfd bench's replica offset (-20 to -28 ps with DIV and REFD at
coincidence) was not re-measured with this change in this note; see the static phase error's
attempts.
