# A circuit fault on the relock rows

fault-model-row (tests/faults/pump_reference_ratio.patch: the pump's reference diode XMREF with
the UP mirror's 100 fingers for a unit source's six, so Icp falls to about a sixteenth) was aimed
at the cold-lock row, whose nine points (N = 6, 8 and 10 at each corner's own temperature) each
run the whole model bench on the patched copy, the noise runs and the RTL's cold lock included.
A [[fault]] reruns its row at every point, so the same slip was tried on a row with fewer and
shorter points: the relock rows (N = 10 after 100 us of standby, -40 and 125 C at each corner:
six points, with no noise runs and no RTL cold lock).

## Runs

`signoff sim signoff/ibrim.toml model --corner C --at ratio=10 --at standby=100e-6 --at
temp=-40,125 -j 1` at C = tt, ff and ss, once on a copy of the tree with the patch applied
(`patch -p1`, `make layout`) and once on the clean tree (the model; schematic blocks, the drawn
ring's extraction; 22 Dec, the tree of 2d25147). relock_phase_err_ps (limit 30 ps), relock_us
(limit 1 us), relock_freq_err_pct (limit 1 %) and loop_beta:

| point | clean: beta, relock, freq, phase | patched |
|---|---|---|
| tt, -40 C | 0.157, 0.34 us, 0.028 %, 2.79 ps | the bench stops: the trim run's charge slope -4.70e-6 C/s is not positive |
| tt, 125 C | 0.200, 0.39 us, 0.069 %, 6.61 ps | the bench stops: the capture runs' charge does not change sign over their points |
| ff, -40 C | 0.241, 0.30 us, 0.027 %, 2.63 ps | 0.034; nan, nan, nan: the trim search ends in cal_fail (the pump's zero at T = 0 +95.88 ps, the range's margin -81.70 ps), no lock to relock from |
| ff, 125 C | 0.272, 0.39 us, 0.041 %, 4.05 ps | the bench stops: the capture runs' charge does not change sign over their points |
| ss, -40 C | 0.238, 0.33 us, 0.051 %, 4.90 ps | the bench stops: the trim run's charge slope -9.69e-7 C/s is not positive |
| ss, 125 C | 0.176, 0.35 us, 0.065 %, 6.36 ps | 0.017; 1.09 us, 0.343 %, 33.45 ps (the worse of the dither codes T = -8 and -9: 33.45 and 29.64 ps) |

So the patched copy fails relock_phase (and relock) at one point each of ff and ss, by nan at ff,
-40 C and by 3.45 ps (11 %) at ss, 125 C; at tt it is not caught (both points stop with an
error, which is no catch); relock_frequency is caught at ff only (0.343 % at ss, within 1 %).
signoff judges the row from all six points: a point with no value fails the row, an error as
such does not, so the catch rests on ff, -40 C's nan (its cal_fail has 81.7 ps of margin); with
the bench stopping at four points and over the limit at ss alone, the row would be an error and
no catch. fault-model-row now names spec:relock_phase.

The bench's own errors say where it stops: at 125 C (tt, ff) the capture runs' charge does not
change sign over their points (they do not reach the patched pump's zero), at -40 C (tt, ss) the
trim run's charge slope is not positive (its points outside the PFD's linear range, in the
bench's words); it prints no relock figure there rather than one it could not measure. The cold-lock row's points at each corner's own temperature were not rerun on the
patched copy here (21 Dec: cal_fail at tt and ff, N = 10; 14.77 us at ss, N = 10).

## Cost and the row's verdict

The patched copy's six points took 205 to 331 s each with one thread (about 28 minutes of one
thread in all, load average 6 to 9); the cold-lock row's nine points take about 6 minutes of one
thread each on the patched copy (about 54 minutes; 6 to 7 minutes a point in the CI run of
7cf69cb, the CI budget note). The row alone on the patched copy, as the
faults check runs it there (`signoff run signoff/ibrim.toml --only spec --items relock_phase -j
1`, 22 Dec): `fail relock_phase: 5 of 6 runs gave no value: at ff ratio=10 standby=0.0001
temp=-40, relock_phase_err_ps has no value`, 1301 s with one thread at a load average of about
8, the six points' figures and errors as in the table. Not run: `signoff run signoff/ibrim.toml
--only faults`, whose clean side runs the whole spec check when no spec results of the same run
are there to reuse (an hour or more on two cores); the clean side of the row is the clean runs in
the table (met at all six points).
