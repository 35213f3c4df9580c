# The long standby and drift sweep (`make sweep-standby`)

The model's wake after 1 us to 10 ms of standby, at every corner and at both temperature ends of
the relock rows, with the die's temperature still or moving 1 C a millisecond up or down during
the standby (so after 10 ms it sits 10 C from where the loop was calibrated); then the
transistor loop once, at the worst case found, started from the VCTRL that the droop leaves.
Long (see the run below) and not part of CI; no row reads it.

Not rerun since 21 Dec: the run below is of commit 4b2970b, whose model took the pump's DC current
and the ring alone, borrowed N = 10's realignment terms and carried the measured curve past its
outermost points. The model bench's model now takes the charge that PFD and pump deliver, the loop
ring with its loads, each ratio's own terms, and loses a cycle beyond the curve's points
(docs/notes/model-loop-gain.md); benches/sweep_standby.py still builds its model the earlier way
(the DC current and the ring alone), so its figures below are that model's.

## What runs

`make sweep-standby` (benches/sweep_standby.py, the command bench `sweep_standby` of
signoff/ibrim.toml; its docstring has the details):

1. `signoff sim -j $(SWEEP_JOBS) signoff/ibrim.toml sweep_standby --corner tt,ss,ff --at
   temp=-40,125`: at each of the six points (every cell a schematic with its wire-load
   estimates, the ring its drawn layout's extraction, capacitance only; N = 10; one ngspice
   thread a run):
   - the calibration at the point's temperature T0: the model bench's block and capture runs
     (benches/model_bench.py: band search from the preset, lock VCTRL and K_T, Icp at the
     logic's pump code, the loop node's C, CP's standby level and capacitance, the realignment's
     terms, the parked start's first periods);
   - at T0 - 10 C, T0 and T0 + 10 C (the header's `.temp` changed, nothing else): the standby
     leakage into VCTRL against VCTRL (the model bench's droop deck, ISO high, pump gated, ring
     parked, its holding source swept 0 V to VDD in 5 mV steps, CP's level read at each step),
     Icp at the lock VCTRL, and the ring's free-running frequency in the calibrated band at a
     set of VCTRL points (the lock pair's, plus every wake VCTRL and drifted lock VCTRL that
     falls outside them; the model bench's ring transients);
   - for each standby (1, 10, 100 us, 1, 10 ms) and drift (0, +1, -1 C a millisecond):
     VCTRL at ISO's release from dv/dt = I(v, T(t)) / C, integrated by RK4 (2000 steps, checked
     against 4000: at most 0.000 uV apart at every point); the ring, Icp and CP's level at the
     wake's temperature; then ibrim.model.relock_wake (CP's charge share, the parked start, the
     capture range; 2000 reference cycles, 20 us), which gives relock_us,
     relock_freq_err_pct and relock_phase_err_ps (1 us after the wake), the cycles lost
     outside the capture range, and the frequency error at wake;
   - where the loop cannot take the wake back (a cycle slip, no relock within the 20 us, or the
     drifted lock VCTRL outside the control window), the logic's band search must run again:
     the model's cold lock at the wake's temperature (band search, lock point, Icp and C there,
     the logic's sequence and the settling from the preset) is computed beside it.
2. `python3 benches/sweep_standby.py collect build/sweep-standby/model build/sweep-standby/sweep.csv`,
   then `python3 benches/sweep_standby.py plot build/sweep-standby/sweep.csv docs/plots/sweep_standby.png "..."`
   (the plot below) and `python3 benches/sweep_standby.py table build/sweep-standby/sweep.csv`
   (the tables below).
3. The transistor loop at the worst case (`python3 benches/sweep_standby.py worst
   build/sweep-standby/sweep.csv` picks it: a case that needs the band search before any, the
   largest frequency error at wake among them; otherwise the longest relock): `signoff sim
   signoff/ibrim.toml sweep_standby --corner C --at temp=T0 --at wake_standby=S --at
   wake_drift=D`, which repeats that point's runs and then runs the wake bench's deck
   (benches/wake_bench.py, wake_deck: benches/loop.sp, every block as transistors) at the wake's
   temperature, in the calibrated band and pump code, started parked with VCTRL where the droop
   leaves it and CP at its standby level there, for 30 reference cycles.

**The ring's temperature coefficient** is measured, not assumed: the same ring transients at the
same VCTRL points at T0 - 10, T0 and T0 + 10 C; at a wake temperature between them the model's
ring is piecewise linear in temperature at each VCTRL point. At a fixed VCTRL near the lock
VCTRL it reads -362 to -599 ppm/C (the ring slows as it warms):

| corner | T0 (C) | band, lock VCTRL (V) | K_T (ns/V) | Icp at T0 - 10 / T0 / T0 + 10 (uA) | C (pF), CP (fF) | leakage into VCTRL at the lock VCTRL, T0 - 10 / T0 / T0 + 10 (pA) | where the leakage is zero (V, at T0) | CP's standby level (V) | f's temperature coefficient at a fixed VCTRL (ppm/C, below / above T0) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3, 0.6649 | 0.9656 | 44.25 / 46.04 / 47.91 | 3.1532, 87.1 | -27.85 / -30.10 / -32.43 | 0.401 | 0.800 | -455.1 / -478.7 (at 0.6475 V) |
| tt | 125 | 2, 0.6348 | 0.7058 | 82.81 / 85.51 / 88.09 | 3.1575, 115.3 | 475.4 / 895.3 / 1625.9 | 0.959 | 1.080 | -361.5 / -366.7 (at 0.6159 V) |
| ss | -40 | 0, 0.6308 | 1.0934 | 70.22 / 73.23 / 76.36 | 3.4503, 84.1 | -4.96 / -5.34 / -5.72 | 0.418 | 0.747 | -409.5 / -449.7 (at 0.6530 V) |
| ss | 125 | 0, 0.7457 | 0.4436 | 132.97 / 136.71 / 139.93 | 3.4597, 115.9 | 220.7 / 444.9 / 848.6 | 1.023 | 1.066 | -476.6 / -443.0 (at 0.7389 V) |
| ff | -40 | 6, 0.5827 | 1.0617 | 54.82 / 56.96 / 59.19 | 2.8529, 86.1 | -56.69 / -61.32 / -66.12 | 0.388 | 0.838 | -529.9 / -598.7 (at 0.6061 V) |
| ff | 125 | 5, 0.6197 | 0.7151 | 101.54 / 104.95 / 108.32 | 2.8581, 117.4 | 984.6 / 1743.1 / 2977.3 | 0.887 | 1.109 | -561.1 / -552.0 (at 0.6035 V) |

So the temperature moves the wake by little (10 C at -500 ppm/C is -0.5 % of frequency); the
droop moves it by much more. At 125 C the leakage (from CP through the isolation switch, CP
sitting at 1.07 to 1.11 V) lifts VCTRL toward the level where the leakage is zero, 0.89 to
1.02 V, with a time constant of a few hundred microseconds; at -40 C it pulls VCTRL down, slowly,
toward 0.39 to 0.42 V. The model bench's constant rate (the leakage at the lock VCTRL) is right
to 4 mV at 100 us (0.6982 against 0.6946 V at ff, 125 C; the others within 0.6 mV), and wrong by
far beyond it: over 10 ms it would move VCTRL by 6.1 V at ff, 125 C.

**The capture range in frequency.** After the parked start the first cycle's offset at the mux
is x = g + x0 - e_s (g = T_ref - N / f(v_wake), e_s the start-up excess, 145 to 235 ps), so the
capture range at the mux gives a range of frequency error at wake. The model's range (its
capture: a side where the capture runs met a stall ends at the last whole point; a side with
none is open, up to half a reference period) and the measured reach (the outermost points whose
cycle the capture runs saw whole, captured or held) read:

| corner | T0 (C) | start-up excess (ps) | the model's range at the mux (ps) | as a frequency error at wake (%) | the measured reach (ps) | as a frequency error at wake (%) |
|---|---|---|---|---|---|---|
| tt | -40 | 212.8 | open to +292.2 | -32.37 to +5.34 | -175.0 to +292.2 | +0.39 to +5.34 |
| tt | 125 | 209.0 | open both sides | -32.39 to +108.7 (half a period) | -185.7 to +291.6 | +0.24 to +5.28 |
| ss | -40 | 234.7 | open both sides | -32.28 to +109.8 | -130.9 to +354.5 | +1.04 to +6.26 |
| ss | 125 | 145.2 | open both sides | -32.68 to +106.0 | -159.9 to +301.7 | -0.15 to +4.68 |
| ff | -40 | 209.7 | open to +279.9 | -32.39 to +5.15 | -182.2 to +279.9 | +0.28 to +5.15 |
| ff | 125 | 209.3 | open to +269.3 | -32.39 to +5.02 | -196.8 to +269.3 | +0.12 to +5.02 |

Past the measured reach the model's answer is its curve's extrapolation (an open side), not a
measurement: the table below counts those cycles ("beyond the measured reach"). The parked start
alone already puts the first cycle a few ps beyond the early end at tt, -40 C and ss, -40 C
(-178 and -204 ps), at every standby; 3 cycles or more are marked in the plot.

## The run

`make sweep-standby SWEEP_JOBS=2` on 21 Dec 2026 from 07:22 UTC, on the working tree of commit
9d532d4 with the uncommitted changes present in it at that time, on an 8-core AMD EPYC shared
with other ngspice runs (the model points two at a time). The make ran the model sweep
(build/sweep-standby/model), the plot, and the transistor wake at the worst case,
`signoff sim signoff/ibrim.toml sweep_standby --corner ff --at temp=125 --at wake_standby=0.01
--at wake_drift=-1` (build/sweep-standby/wake). The model sweep was then run once more,
`signoff sim -j 2 signoff/ibrim.toml sweep_standby --corner tt,ss,ff --at temp=-40,125 --out
build/sweep-standby/model2` (12.2 minutes wall, 21.0 CPU-minutes), after the bench gained the
columns of the measured reach: its 90 cases read the first run's to the last digit in every
other column, and the tables and the plot here are drawn from it (collected into
build/sweep-standby/sweep.csv; the plot redrawn by the make's own command with the plotting code
as it stands, which marks those cases). One more transistor wake, not the make's, was run beside it at
the largest frequency error at wake that the model realigns from the first cycle (tt, 125 C,
10 ms, +1 C/ms): `signoff sim -j 1 signoff/ibrim.toml sweep_standby --corner tt --at temp=125
--at wake_standby=1e-2 --at wake_drift=1` (build/sweep-standby/wake-extra).

**Time.** The make: 29.2 minutes wall and 37.3 minutes of CPU (user 37.06, sys 0.23; bash's
`time` of `make sweep-standby SWEEP_JOBS=2`, which counts every ngspice run it waited for): the
model sweep 13.5 minutes (07:22 to 07:35, six points two at a time; 2.3 to 3.9 CPU-minutes of
ngspice a point), the collection and the plot seconds, the transistor wake 15.7 minutes (its
point's block and capture runs again, then the wake deck, 17.1 CPU-minutes in all). Beside the
make and not in those figures: the second model sweep (12.2 minutes wall, 21.0 CPU-minutes) and
the second transistor wake (17.3 minutes wall, 17.0 CPU-minutes). With SWEEP_JOBS=4 (the
default) the model sweep would take about two rounds of points in place of three.

## Results (model)

![the standby and drift sweep, the model](plots/sweep_standby.png)

Drawn by `python3 benches/sweep_standby.py plot build/sweep-standby/sweep.csv
docs/plots/sweep_standby.png "make sweep-standby (...)"` (the make's own step) from the model
(ibrim.model.relock_wake on the schematic block runs, the ring's extraction), N = 10. Left: the
frequency error at wake, signed (+: the ring fast), with the narrowest late side of the model's
capture range (+5.02 %, ff, 125 C); circled, the cases with 3 cycles or more beyond the measured
reach. Right: the relock (every later cycle realigned, within 30 ps and 1 %); crossed, a case
that lost cycles; starred, the case that needs the band search, drawn at the model's cold lock.

One row a point and standby, the three drifts side by side ("search": the band search must run
again; "+": not relocked within the run; the 1 us figures are the worst of the three drifts):

| corner | T0 (C) | standby | VCTRL at wake (V) | freq. error at wake (%), drift 0 / +1 / -1 C/ms | relock (us), 0 / +1 / -1 | freq. error at 1 us (%), worst | phase error at 1 us (ps), worst | cycles lost, 0 / +1 / -1 | cycles beyond the measured reach, 0 / +1 / -1 | outcome |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1 us | 0.6687 | +0.37 / +0.37 / +0.37 | 0.06 / 0.06 / 0.06 | 0.0166 | 1.63 | 0 / 0 / 0 | 1 / 1 / 1 | met |
| tt | -40 | 10 us | 0.6686 | +0.36 / +0.36 / +0.36 | 0.06 / 0.06 / 0.06 | 0.0166 | 1.63 | 0 / 0 / 0 | 1 / 1 / 1 | met |
| tt | -40 | 100 us | 0.6677 | +0.28 / +0.27 / +0.28 | 0.05 / 0.05 / 0.05 | 0.0166 | 1.63 | 0 / 0 / 0 | 1 / 1 / 1 | met |
| tt | -40 | 1000 us | 0.6597 | -0.51 / -0.56 / -0.46 | 0.01 / 0.01 / 0.01 | 0.0165 | 1.63 | 0 / 0 / 0 | 1 / 1 / 1 | met |
| tt | -40 | 10000 us | 0.6002 | -6.67 / -7.24 / -6.12 | 0.22 / 0.22 / 0.22 | 0.0165 | 1.63 | 0 / 0 / 0 | 6 / 7 / 6 | the model beyond its measured points (3 cycles or more) |
| tt | 125 | 1 us | 0.6513 | +1.18 / +1.18 / +1.18 | 0.09 / 0.09 / 0.09 | 0.0067 | 0.65 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| tt | 125 | 10 us | 0.6537 | +1.35 / +1.35 / +1.35 | 0.10 / 0.10 / 0.10 | 0.0067 | 0.65 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| tt | 125 | 100 us | 0.6777 | +2.99 / +2.99 / +2.99 | 0.14 / 0.14 / 0.14 | 0.0067 | 0.65 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| tt | 125 | 1000 us | 0.8544 | +11.76 / +11.94 / +11.64 | 0.24 / 0.24 / 0.24 | 0.0067 | 0.65 | 0 / 0 / 0 | 11 / 11 / 11 | the model beyond its measured points (3 cycles or more) |
| tt | 125 | 10000 us | 0.9639 | +15.06 / +15.55 / +14.32 | 0.27 / 0.29 / 0.26 | 0.0067 | 0.65 | 0 / 0 / 0 | 14 / 15 / 13 | the model beyond its measured points (3 cycles or more) |
| ss | -40 | 1 us | 0.6336 | +0.31 / +0.31 / +0.31 | 0.05 / 0.05 / 0.05 | 0.0060 | 0.58 | 0 / 0 / 0 | 1 / 1 / 1 | met |
| ss | -40 | 10 us | 0.6336 | +0.31 / +0.31 / +0.31 | 0.05 / 0.05 / 0.05 | 0.0060 | 0.58 | 0 / 0 / 0 | 1 / 1 / 1 | met |
| ss | -40 | 100 us | 0.6334 | +0.29 / +0.29 / +0.30 | 0.05 / 0.05 / 0.05 | 0.0060 | 0.58 | 0 / 0 / 0 | 1 / 1 / 1 | met |
| ss | -40 | 1000 us | 0.6321 | +0.14 / +0.10 / +0.18 | 0.05 / 0.05 / 0.05 | 0.0060 | 0.58 | 0 / 0 / 0 | 1 / 1 / 1 | met |
| ss | -40 | 10000 us | 0.6194 | -1.23 / -1.64 / -0.84 | 0.02 / 0.03 / 0.02 | 0.0060 | 0.58 | 0 / 0 / 0 | 1 / 2 / 1 | met |
| ss | 125 | 1 us | 0.7566 | +0.50 / +0.50 / +0.50 | 0.06 / 0.06 / 0.06 | 0.0027 | 0.26 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| ss | 125 | 10 us | 0.7577 | +0.55 / +0.55 / +0.55 | 0.06 / 0.06 / 0.06 | 0.0027 | 0.26 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| ss | 125 | 100 us | 0.7687 | +1.02 / +1.02 / +1.02 | 0.09 / 0.09 / 0.09 | 0.0027 | 0.26 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| ss | 125 | 1000 us | 0.8617 | +4.16 / +4.22 / +4.13 | 0.18 / 0.18 / 0.18 | 0.0027 | 0.26 | 0 / 0 / 0 | 2 / 2 / 2 | met |
| ss | 125 | 10000 us | 1.0244 | +7.57 / +7.42 / +7.57 | 0.25 / 0.27 / 0.24 | 0.0027 | 0.26 | 0 / 0 / 0 | 10 / 11 / 9 | the model beyond its measured points (3 cycles or more) |
| ff | -40 | 1 us | 0.5904 | +0.81 / +0.81 / +0.81 | 0.07 / 0.07 / 0.07 | 0.0030 | 0.29 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| ff | -40 | 10 us | 0.5902 | +0.79 / +0.79 / +0.79 | 0.07 / 0.06 / 0.07 | 0.0030 | 0.29 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| ff | -40 | 100 us | 0.5884 | +0.60 / +0.59 / +0.60 | 0.04 / 0.04 / 0.04 | 0.0030 | 0.29 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| ff | -40 | 1000 us | 0.5715 | -1.19 / -1.25 / -1.13 | 0.20 / 0.20 / 0.19 | 0.0030 | 0.29 | 1 / 1 / 1 | 4 / 4 / 4 | cycles lost, relocked within 1 us; the model beyond its measured points (3 cycles or more) |
| ff | -40 | 10000 us | 0.4828 | -9.83 / -10.50 / -9.17 | 0.64 / 0.63 / 0.57 | 0.0026 | 0.25 | 8 / 9 / 7 | 32 / 32 / 29 | cycles lost, relocked within 1 us; the model beyond its measured points (3 cycles or more) |
| ff | 125 | 1 us | 0.6403 | +1.50 / +1.50 / +1.50 | 0.08 / 0.08 / 0.08 | 0.0104 | 1.01 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| ff | 125 | 10 us | 0.6456 | +1.88 / +1.88 / +1.88 | 0.09 / 0.09 / 0.09 | 0.0104 | 1.01 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| ff | 125 | 100 us | 0.6946 | +5.14 / +5.14 / +5.14 | 0.56 / 0.56 / 0.56 | 0.0104 | 1.01 | 11 / 11 / 11 | 28 / 28 / 28 | cycles lost, relocked within 1 us; the model beyond its measured points (3 cycles or more) |
| ff | 125 | 1000 us | 0.8868 | +14.17 / +14.29 / +14.13 | 8.91 / 1.97 / 1.81 | 10.4760 | 1768.13 | 313 / 59 / 56 | 706 / 141 / 133 | 0: relock over 1 us; +1: relock over 1 us; -1: relock over 1 us; the model beyond its measured points (3 cycles or more) |
| ff | 125 | 10000 us | 0.8962 | +14.48 / +15.23 / +13.46 | 7.57 / 2.05 / search | 15.2044 | 789.37 | 261 / 65 / 761 | 591 / 151 / 1657 | 0: relock over 1 us; +1: relock over 1 us; -1: band search again (no relock within the run), cold lock 9.76 us; the model beyond its measured points (3 cycles or more) |

**Failures and flags**
- Relock over 1 us (the model): ff, 125 C at 1 ms (8.91, 1.97, 1.81 us for 0, +1, -1 C/ms) and at 10 ms
  (7.57, 2.05 us, and no relock within 20 us at -1 C/ms): 5 of the 90 cases, plus the one that
  needs the band search. There VCTRL has risen to 0.84 to 0.95 V at the wake, the ring runs 13.5 to 15.2 %
  fast at wake, and the first offset (+977 to +1113 ps) lies far past the late side of capture
  (+269 ps, where the capture runs met a stall): the loop loses 56 to 761 cycles. With the
  realignment lost the loop is the pump on one capacitor with no zero: the offset and the period
  swing about lock without damping until the offset falls inside the capture range, so these
  relock times are erratic (1.81 to 8.91 us for 1 C of difference), and 1 us after the wake the
  ring is still 5.2 to 15.2 % off in frequency and 263 to 1768 ps in phase. The transistor loop
  at the worst of these (below) relocks in 0.13 us: there the model's late capture limit at ff
  is the cause, not the loop (the other five were not run on the transistors).
- The band search must run again (the model): ff, 125 C, 10 ms, -1 C/ms (the die at 115 C): no
  relock within the 20 us of the run (761 cycles lost). The logic then sees loss of lock and calibrates anew;
  the model's cold lock at 115 C (band 5 again, trials B8 843.3, B4 1112.6, B6 961.2, B5 1028.7
  MHz at the preset 0.652 V, lock VCTRL 0.6120 V; 953 cycles of sequence and 23 of settling) is
  9.76 us, after the loss of lock's own delay (the logic's, not modelled here), and without the
  trim search's outcome (not run).
- Frequency error at wake outside the model's capture range (cycles lost, the loop relocked):
  ff, -40 C at 1 ms (-1.1 to -1.3 %, one cycle, 0.19 to 0.20 us) and 10 ms (-9.2 to -10.5 %, 7 to
  9 cycles, 0.57 to 0.64 us); ff, 125 C at 100 us (+5.14 %, just past +5.02 %: 11 cycles, 0.56
  us). These meet the relock limit.
- Outside the measured reach, where the model's open sides answer: tt, 125 C at 1 and 10 ms
  (+11.6 to +15.6 % at wake, 11 to 15 cycles beyond +291.6 ps: the model realigns the first
  cycle at an offset of +833 to +1136 ps and relocks in 0.24 to 0.29 us), ss, 125 C at 10 ms (+7.4
  to +7.6 %, 9 to 11 cycles), tt, -40 C at 10 ms (-6.1 to -7.2 %, 6 to 7 cycles), and the ff
  cases above. These "met" figures rest on the extrapolation of the measured curve, the
  transistor check below tests one of them.
- VCTRL at wake outside the control window (0.3 to 0.95 V, the pump's currents within 10 % of
  nominal): tt, 125 C at 10 ms with 0 and +1 C/ms (0.964 and 1.017 V), ss, 125 C at 10 ms
  (0.987 to 1.055 V), ff, 125 C at 10 ms and +1 C/ms (0.951 V). The model holds the pump's
  current at its value at the lock VCTRL.
- Against the model bench's own relock point (100 us, no drift), the sweep reads the same relock
  at five points (0.04 to 0.14 us) and 0.56 us at ff, 125 C (11 cycles lost) where the model
  bench's constant-rate form gives 0.51 us (10 lost): this working tree's ff, 125 C point lies at
  the edge of the late capture side already at the row's 100 us.

## The transistor loop at the worst case

The worst case of the sweep is the one that needs the band search: ff, calibrated at 125 C (band
5, pump code 2, lock VCTRL 0.6197 V), 10 ms of standby with the die cooling 1 C a millisecond, so
the loop wakes at 115 C with VCTRL at 0.8309 V (the droop) and CP at 1.1115 V (its standby level
there); the model puts VCTRL at 0.8424 V after CP's charge share and the ring 13.46 % fast.
`signoff sim signoff/ibrim.toml sweep_standby --corner ff --at temp=125 --at wake_standby=0.01
--at wake_drift=-1` (in the make), the loop deck at 115 C, 30 reference cycles, schematic cells
and the ring's extraction:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 10 | 15 | 17 | 20 | 25 | 30 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors, realignment error (ps) | +863.1 | +866.2 | +868.6 | +870.5 | +489.7 | +329.9 | +195.1 | +107.6 | +14.9 | +2.4 | -7.3 | -13.2 | -14.6 |
| transistors, frequency error (%) | 11.08 | 9.82 | 8.06 | 6.05 | 4.29 | 3.28 | 1.96 | 1.10 | 0.17 | 0.03 | 0.07 | 0.13 | 0.15 |
| model, error (ps) | +976.8 | +2022.3 | +2761.9 | +2951.2 | +2327.6 | +961.1 | -218.3 | +1411.3 | -3825.3 | +277.8 | -468.3 | +943.5 | -1434.1 |
| model, frequency error (%) | 13.46 | 11.68 | 7.99 | 1.93 | 5.87 | 12.02 | 12.60 | 8.86 | 13.63 | 14.64 | 15.55 | 10.98 | 10.24 |

- **The transistors relock in 0.13 us** (every later cycle within 30 ps and 1 %), with no cycle
  lost (every cycle holds its N periods; REF-to-CLKOUT latency at the start 748.0 ps). The first
  four errors sit at +863 to +871 ps: the late reference edge is held at a fixed displacement
  (the late edge waits and the ring restarts from it, as the capture runs' held points do, but
  at four times their offset), so the ring's phase is
  restarted every cycle while the pump pulls the frequency in; from cycle 5 the error falls
  monotonically to the loop's own static error (-14.6 ps at cycle 30, the deck's trim preset).
- **The model does not relock within its 2000 cycles**: past +269.3 ps (the capture runs met a
  stall beyond it at ff, 125 C) it lets the ring's own edge pass, the offset carries and swings
  by up to 3.8 ns about lock without damping. The transistors do not do that here: their late
  side holds the edge out to at least +871 ps at 115 C. So at this case the model's failure (the
  band search) comes from its late capture limit at ff, which is pessimistic against the
  transistors, and the transistor loop meets the relock limit; the model's other failures at ff,
  125 C (the relock over 1 us at 1 and 10 ms) have the same first offsets (+977 to +1113 ps) and
  most likely the same cause, but were not run on the transistors.

A second transistor wake (beside the make, the largest error at wake that the model realigns
from its first cycle on its open late side): tt, calibrated at 125 C (band 2), 10 ms with the die
warming to 135 C, VCTRL at 1.0144 V and CP at 1.0891 V at the start (the model's VCTRL at wake
1.0171 V, outside the control window; the ring 15.55 % fast); `signoff sim -j 1
signoff/ibrim.toml sweep_standby --corner tt --at temp=125 --at wake_standby=1e-2 --at
wake_drift=1`:

| cycle | 1 | 2 | 5 | 6 | 10 | 15 | 20 | 25 | 30 |
|---|---|---|---|---|---|---|---|---|---|
| transistors, error (ps) | +1106.5 | +1107.8 | +1114.7 | +806.7 | +566.5 | +277.3 | +111.3 | +39.0 | +14.2 |
| transistors, frequency error (%) | 12.41 | 11.81 | 9.36 | 8.51 | 5.62 | 2.75 | 1.11 | 0.40 | 0.14 |
| model, error (ps) | +1182.4 | +1300.3 | +1084.7 | +1009.2 | +636.8 | +343.1 | +161.6 | +62.5 | +25.3 |
| model, frequency error (%) | 15.55 | 14.83 | 12.13 | 11.19 | 6.79 | 3.54 | 1.63 | 0.64 | 0.26 |

The transistors relock in 0.26 us and the model in 0.29 us, no cycle lost in either (latency at
the start 778.0 ps): here the held late edge (+1106 to +1115 ps for five cycles) is what the
model's extrapolated curve gives, near enough, and the model stays on the slow side of the
transistors, as at the relock row's point (docs/notes/wake-check.md).

## What was not run, and what the model leaves out
- N = 10 only (the relock rows' ratio); no mismatch; the nominal supply of each corner.
- The droop: the leakage at each VCTRL with CP at its standby operating point, which CP is taken
  to have reached from the start (its own drift over the standby, from its level at lock to that
  point, was not simulated: at the short standbys this most likely overstates the charge CP
  shares at the wake; the transistor wakes start CP at the same level). The leakage between the
  measured temperatures is linear in temperature (it is closer to exponential, 1.7 to 2.0 times
  per 10 C at 125 C: linear reads about 1 % high at 1 C from T0 and about 4 % at 5 C). The droop divides the
  leakage by the loop node's C with CP on it, as the model bench does; in standby VCTRL's side
  holds C less CP's 84 to 117 fF (2.4 to 4.1 % less), so the droop before it nears the
  leakage's zero is that much slower than it would be (the level it tends to is the same).
- At the wake's temperature the model takes the ring, Icp and CP's level there, and T0's
  realignment terms, start-up periods, capture range and C (the capture runs were not repeated
  at the drifted temperatures); the temperature is held during the relock (20 us: 0.02 C).
- The ring's points at T0 come from the sweep's own deck over all its VCTRL points: at ss,
  125 C the lock VCTRL read from them is 0.7448 V against the model bench's 0.7457 V (about
  0.04 % of frequency).
- The cold lock of the case that needs the band search leaves out the loss of lock's detection
  (the logic's) and the trim search (not run); the logic's own response to the wake (its
  LOCK_DETECT state) is not simulated here.
- The 1 and 10 ms cases at ff, 125 C relock through lost cycles; the model's behaviour past the
  stall there (the ring's own edge passing, no memory) is its assumption, and the transistor run
  at the worst case is the only check of it.

## Every case

From the same table (`python3 benches/sweep_standby.py table build/sweep-standby/sweep.csv`, its
second part): VCTRL isolated (the droop) and at wake (CP's charge share added), the lock VCTRL at
the wake's temperature, the capture range as a frequency error at wake (the model's), the first
offset at the mux, the cycles lost and beyond the measured reach, and the figures 1 us after the
wake.

| corner | T0 (C) | standby (s) | drift (C/ms) | T at wake (C) | VCTRL isolated / at wake (V) | lock VCTRL there (V) | freq. error at wake (%) | capture (%) | first offset (ps) | lost | beyond the reach | relock (us) | at 1 us (%, ps) | band search | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1e-06 | -1 | -40.001 | 0.6649 / 0.6687 | 0.6649 | +0.366 | -32.4 .. +5.34 | -177.8 | 0 | 1 | 0.06 | 0.0166, 1.63 | no | - |
| tt | -40 | 1e-06 | +0 | -40 | 0.6649 / 0.6687 | 0.6649 | +0.365 | -32.4 .. +5.34 | -177.8 | 0 | 1 | 0.06 | 0.0166, 1.63 | no | - |
| tt | -40 | 1e-06 | +1 | -39.999 | 0.6649 / 0.6687 | 0.6649 | +0.365 | -32.4 .. +5.34 | -177.8 | 0 | 1 | 0.06 | 0.0166, 1.63 | no | - |
| tt | -40 | 1e-05 | -1 | -40.01 | 0.6648 / 0.6686 | 0.6649 | +0.358 | -32.4 .. +5.34 | -178.6 | 0 | 1 | 0.06 | 0.0166, 1.63 | no | - |
| tt | -40 | 1e-05 | +0 | -40 | 0.6648 / 0.6686 | 0.6649 | +0.357 | -32.4 .. +5.34 | -178.7 | 0 | 1 | 0.06 | 0.0166, 1.63 | no | - |
| tt | -40 | 1e-05 | +1 | -39.99 | 0.6648 / 0.6686 | 0.6649 | +0.357 | -32.4 .. +5.34 | -178.7 | 0 | 1 | 0.06 | 0.0166, 1.63 | no | - |
| tt | -40 | 0.0001 | -1 | -40.1 | 0.6640 / 0.6677 | 0.6649 | +0.281 | -32.4 .. +5.34 | -186.2 | 0 | 1 | 0.05 | 0.0166, 1.63 | no | - |
| tt | -40 | 0.0001 | +0 | -40 | 0.6640 / 0.6677 | 0.6649 | +0.276 | -32.4 .. +5.34 | -186.8 | 0 | 1 | 0.05 | 0.0166, 1.63 | no | - |
| tt | -40 | 0.0001 | +1 | -39.9 | 0.6640 / 0.6677 | 0.6650 | +0.271 | -32.4 .. +5.34 | -187.3 | 0 | 1 | 0.05 | 0.0166, 1.63 | no | - |
| tt | -40 | 0.001 | -1 | -41 | 0.6558 / 0.6598 | 0.6644 | -0.459 | -32.4 .. +5.34 | -260.4 | 0 | 1 | 0.01 | 0.0165, 1.63 | no | - |
| tt | -40 | 0.001 | +0 | -40 | 0.6557 / 0.6597 | 0.6649 | -0.510 | -32.4 .. +5.34 | -265.5 | 0 | 1 | 0.01 | 0.0165, 1.63 | no | - |
| tt | -40 | 0.001 | +1 | -39 | 0.6557 / 0.6597 | 0.6655 | -0.563 | -32.4 .. +5.34 | -270.9 | 0 | 1 | 0.01 | 0.0165, 1.63 | no | - |
| tt | -40 | 0.01 | -1 | -50 | 0.5964 / 0.6020 | 0.6600 | -6.121 | -32.4 .. +5.34 | -866.2 | 0 | 6 | 0.22 | 0.0165, 1.63 | no | - |
| tt | -40 | 0.01 | +0 | -40 | 0.5945 / 0.6002 | 0.6649 | -6.669 | -32.4 .. +5.34 | -928.8 | 0 | 6 | 0.22 | 0.0165, 1.63 | no | - |
| tt | -40 | 0.01 | +1 | -30 | 0.5925 / 0.5983 | 0.6703 | -7.235 | -32.4 .. +5.34 | -994.2 | 0 | 7 | 0.22 | 0.0165, 1.63 | no | - |
| tt | 125 | 1e-06 | -1 | 124.999 | 0.6350 / 0.6513 | 0.6348 | +1.176 | -32.4 .. +108.75 | -93.2 | 0 | 0 | 0.09 | 0.0067, 0.65 | no | - |
| tt | 125 | 1e-06 | +0 | 125 | 0.6350 / 0.6513 | 0.6348 | +1.176 | -32.4 .. +108.75 | -93.2 | 0 | 0 | 0.09 | 0.0067, 0.65 | no | - |
| tt | 125 | 1e-06 | +1 | 125.001 | 0.6350 / 0.6513 | 0.6348 | +1.176 | -32.4 .. +108.75 | -93.3 | 0 | 0 | 0.09 | 0.0067, 0.65 | no | - |
| tt | 125 | 1e-05 | -1 | 124.99 | 0.6376 / 0.6537 | 0.6348 | +1.351 | -32.4 .. +108.75 | -76.2 | 0 | 0 | 0.10 | 0.0067, 0.65 | no | - |
| tt | 125 | 1e-05 | +0 | 125 | 0.6376 / 0.6537 | 0.6348 | +1.351 | -32.4 .. +108.75 | -76.2 | 0 | 0 | 0.10 | 0.0067, 0.65 | no | - |
| tt | 125 | 1e-05 | +1 | 125.01 | 0.6376 / 0.6537 | 0.6348 | +1.351 | -32.4 .. +108.75 | -76.3 | 0 | 0 | 0.10 | 0.0067, 0.65 | no | - |
| tt | 125 | 0.0001 | -1 | 124.9 | 0.6623 / 0.6776 | 0.6347 | +2.993 | -32.4 .. +108.75 | 81.0 | 0 | 0 | 0.14 | 0.0067, 0.65 | no | - |
| tt | 125 | 0.0001 | +0 | 125 | 0.6624 / 0.6777 | 0.6348 | +2.992 | -32.4 .. +108.75 | 81.0 | 0 | 0 | 0.14 | 0.0067, 0.65 | no | - |
| tt | 125 | 0.0001 | +1 | 125.1 | 0.6625 / 0.6778 | 0.6348 | +2.993 | -32.4 .. +108.75 | 81.1 | 0 | 0 | 0.14 | 0.0067, 0.65 | no | - |
| tt | 125 | 0.001 | -1 | 124 | 0.8416 / 0.8504 | 0.6342 | +11.635 | -32.4 .. +108.75 | 832.7 | 0 | 11 | 0.24 | 0.0067, 0.65 | no | - |
| tt | 125 | 0.001 | +0 | 125 | 0.8457 / 0.8544 | 0.6348 | +11.761 | -32.4 .. +108.75 | 842.8 | 0 | 11 | 0.24 | 0.0067, 0.65 | no | - |
| tt | 125 | 0.001 | +1 | 126 | 0.8527 / 0.8611 | 0.6353 | +11.937 | -32.4 .. +108.75 | 856.9 | 0 | 11 | 0.24 | 0.0067, 0.65 | no | - |
| tt | 125 | 0.01 | -1 | 115 | 0.9033 / 0.9098 | 0.6293 | +14.325 | -32.4 .. +108.75 | 1043.5 | 0 | 13 | 0.26 | 0.0067, 0.65 | no | - |
| tt | 125 | 0.01 | +0 | 125 | 0.9594 / 0.9639 | 0.6348 | +15.065 | -32.4 .. +108.75 | 1099.7 | 0 | 14 | 0.27 | 0.0067, 0.65 | no | VCTRL at wake 0.964 V outside the control window |
| tt | 125 | 0.01 | +1 | 135 | 1.0144 / 1.0171 | 0.6404 | +15.552 | -32.4 .. +108.75 | 1136.4 | 0 | 15 | 0.29 | 0.0067, 0.65 | no | VCTRL at wake 1.017 V outside the control window |
| ss | -40 | 1e-06 | -1 | -40.001 | 0.6308 / 0.6336 | 0.6308 | +0.308 | -32.3 .. +109.83 | -203.5 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 1e-06 | +0 | -40 | 0.6308 / 0.6336 | 0.6308 | +0.308 | -32.3 .. +109.83 | -203.5 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 1e-06 | +1 | -39.999 | 0.6308 / 0.6336 | 0.6308 | +0.308 | -32.3 .. +109.83 | -203.5 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 1e-05 | -1 | -40.01 | 0.6307 / 0.6336 | 0.6308 | +0.307 | -32.3 .. +109.83 | -203.6 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 1e-05 | +0 | -40 | 0.6307 / 0.6336 | 0.6308 | +0.306 | -32.3 .. +109.83 | -203.6 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 1e-05 | +1 | -39.99 | 0.6307 / 0.6336 | 0.6308 | +0.306 | -32.3 .. +109.83 | -203.7 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.0001 | -1 | -40.1 | 0.6306 / 0.6334 | 0.6307 | +0.295 | -32.3 .. +109.83 | -204.7 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.0001 | +0 | -40 | 0.6306 / 0.6334 | 0.6308 | +0.291 | -32.3 .. +109.83 | -205.1 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.0001 | +1 | -39.9 | 0.6306 / 0.6334 | 0.6308 | +0.287 | -32.3 .. +109.83 | -205.5 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.001 | -1 | -41 | 0.6292 / 0.6321 | 0.6304 | +0.182 | -32.3 .. +109.83 | -216.0 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.001 | +0 | -40 | 0.6292 / 0.6321 | 0.6308 | +0.145 | -32.3 .. +109.83 | -219.7 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.001 | +1 | -39 | 0.6292 / 0.6321 | 0.6311 | +0.105 | -32.3 .. +109.83 | -223.7 | 0 | 1 | 0.05 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.01 | -1 | -50 | 0.6167 / 0.6198 | 0.6274 | -0.845 | -32.3 .. +109.83 | -319.4 | 0 | 1 | 0.02 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.01 | +0 | -40 | 0.6162 / 0.6194 | 0.6308 | -1.232 | -32.3 .. +109.83 | -358.9 | 0 | 1 | 0.02 | 0.0060, 0.58 | no | - |
| ss | -40 | 0.01 | +1 | -30 | 0.6157 / 0.6190 | 0.6345 | -1.641 | -32.3 .. +109.83 | -401.0 | 0 | 2 | 0.03 | 0.0060, 0.58 | no | - |
| ss | 125 | 1e-06 | -1 | 124.999 | 0.7458 / 0.7566 | 0.7448 | +0.501 | -32.7 .. +105.97 | -95.1 | 0 | 0 | 0.06 | 0.0027, 0.26 | no | - |
| ss | 125 | 1e-06 | +0 | 125 | 0.7458 / 0.7566 | 0.7448 | +0.501 | -32.7 .. +105.97 | -95.1 | 0 | 0 | 0.06 | 0.0027, 0.26 | no | - |
| ss | 125 | 1e-06 | +1 | 125.001 | 0.7458 / 0.7566 | 0.7448 | +0.501 | -32.7 .. +105.97 | -95.1 | 0 | 0 | 0.06 | 0.0027, 0.26 | no | - |
| ss | 125 | 1e-05 | -1 | 124.99 | 0.7470 / 0.7577 | 0.7448 | +0.549 | -32.7 .. +105.97 | -90.3 | 0 | 0 | 0.06 | 0.0027, 0.26 | no | - |
| ss | 125 | 1e-05 | +0 | 125 | 0.7470 / 0.7577 | 0.7448 | +0.548 | -32.7 .. +105.97 | -90.4 | 0 | 0 | 0.06 | 0.0027, 0.26 | no | - |
| ss | 125 | 1e-05 | +1 | 125.01 | 0.7470 / 0.7577 | 0.7449 | +0.548 | -32.7 .. +105.97 | -90.4 | 0 | 0 | 0.06 | 0.0027, 0.26 | no | - |
| ss | 125 | 0.0001 | -1 | 124.9 | 0.7583 / 0.7686 | 0.7447 | +1.022 | -32.7 .. +105.97 | -43.8 | 0 | 0 | 0.09 | 0.0027, 0.26 | no | - |
| ss | 125 | 0.0001 | +0 | 125 | 0.7583 / 0.7687 | 0.7448 | +1.018 | -32.7 .. +105.97 | -44.1 | 0 | 0 | 0.09 | 0.0027, 0.26 | no | - |
| ss | 125 | 0.0001 | +1 | 125.1 | 0.7584 / 0.7687 | 0.7450 | +1.016 | -32.7 .. +105.97 | -44.4 | 0 | 0 | 0.09 | 0.0027, 0.26 | no | - |
| ss | 125 | 0.001 | -1 | 124 | 0.8521 / 0.8593 | 0.7437 | +4.135 | -32.7 .. +105.97 | 252.2 | 0 | 2 | 0.18 | 0.0027, 0.26 | no | - |
| ss | 125 | 0.001 | +0 | 125 | 0.8546 / 0.8617 | 0.7448 | +4.157 | -32.7 .. +105.97 | 254.2 | 0 | 2 | 0.18 | 0.0027, 0.26 | no | - |
| ss | 125 | 0.001 | +1 | 126 | 0.8589 / 0.8659 | 0.7459 | +4.221 | -32.7 .. +105.97 | 260.1 | 0 | 2 | 0.18 | 0.0027, 0.26 | no | - |
| ss | 125 | 0.01 | -1 | 115 | 0.9841 / 0.9869 | 0.7342 | +7.571 | -32.7 .. +105.97 | 558.9 | 0 | 9 | 0.24 | 0.0027, 0.26 | no | VCTRL at wake 0.987 V outside the control window |
| ss | 125 | 0.01 | +0 | 125 | 1.0228 / 1.0244 | 0.7448 | +7.569 | -32.7 .. +105.97 | 558.7 | 0 | 10 | 0.25 | 0.0027, 0.26 | no | VCTRL at wake 1.024 V outside the control window |
| ss | 125 | 0.01 | +1 | 135 | 1.0547 / 1.0554 | 0.7557 | +7.416 | -32.7 .. +105.97 | 545.5 | 0 | 11 | 0.27 | 0.0027, 0.26 | no | VCTRL at wake 1.055 V outside the control window |
| ff | -40 | 1e-06 | -1 | -40.001 | 0.5827 / 0.5904 | 0.5827 | +0.814 | -32.4 .. +5.15 | -129.2 | 0 | 0 | 0.07 | 0.0030, 0.29 | no | - |
| ff | -40 | 1e-06 | +0 | -40 | 0.5827 / 0.5904 | 0.5827 | +0.814 | -32.4 .. +5.15 | -129.2 | 0 | 0 | 0.07 | 0.0030, 0.29 | no | - |
| ff | -40 | 1e-06 | +1 | -39.999 | 0.5827 / 0.5904 | 0.5827 | +0.814 | -32.4 .. +5.15 | -129.2 | 0 | 0 | 0.07 | 0.0030, 0.29 | no | - |
| ff | -40 | 1e-05 | -1 | -40.01 | 0.5825 / 0.5902 | 0.5827 | +0.794 | -32.4 .. +5.15 | -131.1 | 0 | 0 | 0.07 | 0.0030, 0.29 | no | - |
| ff | -40 | 1e-05 | +0 | -40 | 0.5825 / 0.5902 | 0.5827 | +0.794 | -32.4 .. +5.15 | -131.1 | 0 | 0 | 0.07 | 0.0030, 0.29 | no | - |
| ff | -40 | 1e-05 | +1 | -39.99 | 0.5825 / 0.5902 | 0.5827 | +0.793 | -32.4 .. +5.15 | -131.2 | 0 | 0 | 0.06 | 0.0030, 0.29 | no | - |
| ff | -40 | 0.0001 | -1 | -40.1 | 0.5806 / 0.5884 | 0.5827 | +0.603 | -32.4 .. +5.15 | -149.9 | 0 | 0 | 0.04 | 0.0030, 0.29 | no | - |
| ff | -40 | 0.0001 | +0 | -40 | 0.5806 / 0.5884 | 0.5827 | +0.598 | -32.4 .. +5.15 | -150.4 | 0 | 0 | 0.04 | 0.0030, 0.29 | no | - |
| ff | -40 | 0.0001 | +1 | -39.9 | 0.5806 / 0.5884 | 0.5828 | +0.592 | -32.4 .. +5.15 | -151.0 | 0 | 0 | 0.04 | 0.0030, 0.29 | no | - |
| ff | -40 | 0.001 | -1 | -41 | 0.5632 / 0.5715 | 0.5822 | -1.133 | -32.4 .. +5.15 | -324.5 | 1 | 4 | 0.19 | 0.0030, 0.29 | no | 1 cycle(s) lost, relocked |
| ff | -40 | 0.001 | +0 | -40 | 0.5632 / 0.5715 | 0.5827 | -1.191 | -32.4 .. +5.15 | -330.4 | 1 | 4 | 0.20 | 0.0030, 0.29 | no | 1 cycle(s) lost, relocked |
| ff | -40 | 0.001 | +1 | -39 | 0.5631 / 0.5714 | 0.5833 | -1.252 | -32.4 .. +5.15 | -336.6 | 1 | 4 | 0.20 | 0.0030, 0.29 | no | 1 cycle(s) lost, relocked |
| ff | -40 | 0.01 | -1 | -50 | 0.4740 / 0.4850 | 0.5779 | -9.165 | -32.4 .. +5.15 | -1218.9 | 7 | 29 | 0.57 | 0.0026, 0.25 | no | 7 cycle(s) lost, relocked |
| ff | -40 | 0.01 | +0 | -40 | 0.4718 / 0.4828 | 0.5827 | -9.828 | -32.4 .. +5.15 | -1299.8 | 8 | 32 | 0.64 | 0.0020, 0.20 | no | 8 cycle(s) lost, relocked |
| ff | -40 | 0.01 | +1 | -30 | 0.4696 / 0.4807 | 0.5881 | -10.495 | -32.4 .. +5.15 | -1382.4 | 9 | 32 | 0.63 | 0.0021, 0.21 | no | 9 cycle(s) lost, relocked |
| ff | 125 | 1e-06 | -1 | 124.999 | 0.6203 / 0.6403 | 0.6197 | +1.498 | -32.4 .. +5.02 | -61.0 | 0 | 0 | 0.08 | 0.0104, 1.01 | no | - |
| ff | 125 | 1e-06 | +0 | 125 | 0.6203 / 0.6403 | 0.6197 | +1.498 | -32.4 .. +5.02 | -61.0 | 0 | 0 | 0.08 | 0.0104, 1.01 | no | - |
| ff | 125 | 1e-06 | +1 | 125.001 | 0.6203 / 0.6403 | 0.6197 | +1.498 | -32.4 .. +5.02 | -61.0 | 0 | 0 | 0.08 | 0.0104, 1.01 | no | - |
| ff | 125 | 1e-05 | -1 | 124.99 | 0.6257 / 0.6456 | 0.6196 | +1.877 | -32.4 .. +5.02 | -24.3 | 0 | 0 | 0.09 | 0.0104, 1.01 | no | - |
| ff | 125 | 1e-05 | +0 | 125 | 0.6257 / 0.6456 | 0.6197 | +1.877 | -32.4 .. +5.02 | -24.4 | 0 | 0 | 0.09 | 0.0104, 1.01 | no | - |
| ff | 125 | 1e-05 | +1 | 125.01 | 0.6257 / 0.6456 | 0.6197 | +1.876 | -32.4 .. +5.02 | -24.4 | 0 | 0 | 0.09 | 0.0104, 1.01 | no | - |
| ff | 125 | 0.0001 | -1 | 124.9 | 0.6767 / 0.6945 | 0.6196 | +5.139 | -32.4 .. +5.02 | 280.2 | 11 | 28 | 0.56 | 0.0104, 1.01 | no | 11 cycle(s) lost, relocked |
| ff | 125 | 0.0001 | +0 | 125 | 0.6768 / 0.6946 | 0.6197 | +5.139 | -32.4 .. +5.02 | 280.2 | 11 | 28 | 0.56 | 0.0104, 1.01 | no | 11 cycle(s) lost, relocked |
| ff | 125 | 0.0001 | +1 | 125.1 | 0.6770 / 0.6948 | 0.6197 | +5.142 | -32.4 .. +5.02 | 280.5 | 11 | 28 | 0.56 | 0.0104, 1.01 | no | 11 cycle(s) lost, relocked |
| ff | 125 | 0.001 | -1 | 124 | 0.8731 / 0.8830 | 0.6188 | +14.128 | -32.4 .. +5.02 | 1029.3 | 56 | 133 | 1.81 | 8.4999, 1768.13 | no | 56 cycle(s) lost, relocked |
| ff | 125 | 0.001 | +0 | 125 | 0.8771 / 0.8868 | 0.6197 | +14.173 | -32.4 .. +5.02 | 1032.8 | 313 | 706 | 8.91 | 10.4760, 329.80 | no | 313 cycle(s) lost, relocked |
| ff | 125 | 0.001 | +1 | 126 | 0.8834 / 0.8929 | 0.6204 | +14.290 | -32.4 .. +5.02 | 1041.8 | 59 | 141 | 1.97 | 5.2367, 911.57 | no | 59 cycle(s) lost, relocked |
| ff | 125 | 0.01 | -1 | 115 | 0.8309 / 0.8424 | 0.6117 | +13.457 | -32.4 .. +5.02 | 977.5 | 761 | 1657 | 20.00+ | 12.5094, 262.60 | yes, cold lock 9.76 us | no relock within the run |
| ff | 125 | 0.01 | +0 | 125 | 0.8869 / 0.8962 | 0.6197 | +14.483 | -32.4 .. +5.02 | 1056.5 | 261 | 591 | 7.57 | 14.3510, 280.22 | no | 261 cycle(s) lost, relocked |
| ff | 125 | 0.01 | +1 | 135 | 0.9443 / 0.9513 | 0.6277 | +15.230 | -32.4 .. +5.02 | 1113.1 | 65 | 151 | 2.05 | 15.2044, 789.37 | no | 65 cycle(s) lost, relocked; VCTRL at wake 0.951 V outside the control window |
