# The loop started as the logic's flops start it: the enable retimer

Corrected on 22 Dec (the note The enable retimer's clear and its held-off fall, in these notes):
this retimer passed an ENI fall in REF's low half at once, had no reset, and its figures were
taken at 50 % duty alone. What follows describes the retimer as it was first committed; the
statements that were not so are marked "Correction" where they stand. The cell now has a clear
(RSTN, ibrim_core's last pin) and a master that holds off every ENI change in REF's low half.

What failed, why, and what was measured before the fix: The pump settled before it drives,
section 2, in these notes. In short: the logic's ring_en is a clk_ref flop, so it
changes a clock-to-Q (0.287 / 0.429 / 0.195 ns at tt / ss / ff, sg13g2_dfrbp_1 in the kit's
Liberty) after REF rises. Fed straight to the ring, counter and PFD, it started the parked ring
at EN, not at a REF edge; the ring's first own edge then came a clock-to-Q late against the next
REF edge, beyond the early limit of capture, and the loop bench at tt lost four cycles and missed
lock_hold (13.15 ps) and spur (-29.5 dBc). The ring waits for the next REF rising edge only when
EN rises at least about 1 ns after REF's fall. (Correction: that bound came from two points at
tt, 0.27 ns starting at EN and 1 ns waiting. A sweep of EN's rise after REF's fall, with the
retimer bypassed, put the least time that waits at 0.4 ns at tt, 0.5 ns at ss, 125 C and 0.3 ns
at ff, -40 C, to its 0.1 ns step; see the note on the clear.) One attempt (ring_en on clk_ref's falling edge)
put EN only 0.2 to 0.43 ns after REF's fall and failed the same way.

## The fix

An enable retimer inside ibrim_selcnt, the one leaf cell beside the ring that can take REF
itself (the PFD and the sampler see only REFD, which EN gates: a retimer clocked by it would
never start). Three ports are added after the cell's others: REF (the pin's reference), ENI (the
logic's ring_en, ibrim_core's EN) and ENR (the retimed enable). In ibrim_core ENR (net enr) is
the EN of the ring, the counter itself, the prescaler, the PFD and the output buffer; the drawn
ring, its layout and the PFD's cell are unchanged.

- ENI is sampled at REF's falling edge by a static master-slave flop of transmission gates: the
  master is transparent while REF is high and is cleared while ENI is low (its hold gate takes
  x AND ENI from a NOR), so the operating point with ENI low is one state; the slave is
  transparent while REF is low. (Correction: that clear is what let an ENI fall through: with
  REF low it cleared the master while the slave was open, so ENR fell about 2.4 ns after ENI,
  wherever in REF's cycle that came. The master's hold now takes RSTN, not ENI.)
- Then four inverters n0.3/p0.6 at L = 1 um and two buffers: ENR changes 1.5 to 3.4 ns after
  REF's fall (below), inside its 5 ns low half, where the parked ring waits for REF's next rise.
- ENI falling (standby) takes the same path. ENI changing in REF's low half is held off until
  REF's next high half, so the flop's only race is ENI within a gate delay of REF's fall, which
  the logic's timing keeps 4.5 ns away. (Correction: so for a rise only. An ENI fall in the low
  half, 3 ns into it, gave ENR 0.43 ns after REF's next rise at tt, and an ENI glitch of 200 ps
  or more in the low half reached ENR at tt (100 ps did not); the retimer bench did not hold such an event then. With
  REF stopped high ENR stayed high after ENI fell, so a reset did not park the ring, and at
  power-up with REF high ENR's state was not defined.)
- 38 MOS devices; no bias and no static current. (Now 54, with the clear.)

So the ring starts from the REF edge after the one that clocks ring_en: one reference cycle
(10 ns) more from ring_en to the launch than the benches took before. The logic's sequence is
unchanged. The model holds that cycle since 22 Dec: ibrim.model.RETIME_CYCLES = 1, and
launch_cycles (the prep's PREP_CYC + 1 and the retimer's one, 26 cycles from the capacitor's
join to the ring's launch) sets the wake's start in the model bench's relock rows, the wake
bench and the standby sweep; the logic bench's loop (ibrim.model.Loop) and the measured plant
of the RTL's cold lock (ibrim.plant) leave the ring off for the first cycle of ring_en high
(tests/test_model_core.py, tests/test_plant.py). The logic bench's count_window case then
needed its plant chosen again (the ring 0.1 % slow for 0.2 %: tb/README.md).

## The benches moved to the logic's timing

- Loop bench (benches/loop.sp): REF's first rising edge at 0.5 ns clocks ring_en; EN rises
  tcq_r after its mid-rail crossing (the corner's clock-to-Q), with 50 ps edges through 50 ohm
  like REF; the ring is launched by the second REF edge (10.5 ns) and runs 40 reference cycles
  from it (tstop 411 ns; the bench's count unchanged). benches/loop_post.py reads every figure
  from the launch and stops on a CLKOUT edge before it (a ring started at its enable).
- Agreement bench: the same first edge (T_ISSUE, 0.5 ns) ahead of the launch (T_FIRST, now
  10.5 ns); its counts unchanged.
- Wake bench: EN a clock-to-Q after REF edge PREP_CYC (from PEN's edge), the launch one edge
  later; WAKE_CYCLES unchanged; its count from the wake adds the retimer's cycle.

## Figures

The retimer alone (the retimer bench, benches/retimer.sp: ibrim_selcnt's schematic, ENR loaded
by 35 fF, the value at which ENR's rise at tt matched the whole-loop deck's, 2.15 against
2.18 ns; `signoff sim signoff/ibrim.toml retimer --corner C [--at temp=T]`, 22 Dec). Delays from
REF's fall at half the supply; low margin = the least time from an ENR change to REF's next rise:

| corner | rise_delay_ns | fall_delay_ns | early_delay_ns | hold_delay_ns | low_margin_ns |
|---|---|---|---|---|---|
| tt, 27 C | 2.151 | 2.328 | 2.151 | 2.151 | 2.672 |
| tt, -40 C | 1.834 | 1.995 | 1.834 | 1.834 | 3.005 |
| tt, 125 C | 2.666 | 2.838 | 2.666 | 2.666 | 2.162 |
| ss, 125 C | 3.203 | 3.418 | 3.203 | 3.203 | 1.583 |
| ss, -40 C | 2.256 | 2.450 | 2.256 | 2.256 | 2.551 |
| ff, -40 C | 1.540 | 1.676 | 1.540 | 1.540 | 3.324 |
| ff, 125 C | 2.293 | 2.431 | 2.293 | 2.293 | 2.569 |

(These are the retimer before the clear, on its bench of the time: five ENI changes, each a
change the old cell passed at the right place; REF at 50 % duty only.)
The least delay is 1.54 ns (ff, -40 C; the aim above about 1 ns), the largest 3.42 ns (ss,
125 C, the fall), 1.58 ns before REF's next rise (the benches' start before this had EN 1 ns
before the launch edge). early_delay_ns (ENI 1 ns before a REF rise) and hold_delay_ns (ENI at
the REF edge itself, a clock-to-Q of zero) give the same delay: both wait for that high half's
fall. In a development sweep on a first copy of the retimer (no wire estimates, 40 fF on ENR),
ENI from 0.3 ns before REF's rise to 0.1 ns after it went to ENR after that high half's fall at
tt, ss, ff and at ss, -40 C and ff, 125 C.

The whole loop (`signoff sim signoff/ibrim.toml loop --corner C -j 1 --out build/h/start_loop_C`,
22 Dec; schematic cells, the drawn ring's extraction):

| corner | lock_error_ps | lock_spread_ps (lock_hold) | spur_dbc | power_mw | REF-to-CLKOUT at the start | cycles lost |
|---|---|---|---|---|---|---|
| tt | 5.8078 | 1.0208 | -47.245 | 2.0797 | 861.8 ps | none |
| ss | 1.0708 | 0.2551 | -49.183 | 1.9786 | 989.2 ps | none |
| ff | 4.2597 | 1.1951 | -45.331 | 2.5336 | 781.2 ps | none |

Every row of the loop bench is met at all three corners (limits: lock 30 ps, lock_hold 5 ps, spur
-32 dBc, power 12 mW). Before, with the bench's earlier start (EN 1 ns before the launch; the
clean-clone CI run of 0afe403): tt 5.84 / 1.16 / -47.39 dBc / 2.08 mW, ss 1.12 / 0.32 / -49.26,
ff 4.52 / 1.37 / -45.10. At tt the first errors are +323.7, +307.2, +257.1 ps (the preset's late
reference, as the bench intends) and DIV - REFD -308.8 ps in the first cycle, against +1864 ps
with EN at the logic's timing and no retimer.

## The park and the wake (development probe)

`python3 benches/dev/park_probe.py RUN/spec/loop/C OUT` on the loop bench's deck of each corner
run above (a development probe; schematic cells, the drawn ring's extraction; 100 ns, 22 Dec):
ring_en rises a clock-to-Q after REF edge 0, clk_en falls a clock-to-Q after REF edge 4 (a
reference cycle before ring_en, as the logic drops it), ring_en falls a clock-to-Q after REF
edge 5 and rises again after REF edge 8 (REF edge k at 0.5 + 10 k ns).

| corner | ENR falls | last OUT pulse (others 20 to 50 ns) | CLKOUT's last rise (CKEN falls) | first OUT rise after REF, start / wake |
|---|---|---|---|---|
| tt | 57.885 ns | rises 57.984 ns, high 459.4 ps (474.1 to 482.7) | 42.355 ns (40.812) | 585.4 / 598.8 ps |
| ss | 58.985 ns | rises 59.091 ns, high 471.7 ps (494.1 to 498.4) | 42.491 ns (40.954) | 602.6 / 603.8 ps |
| ff | 57.227 ns | rises 56.997 ns, high 476.9 ps (468.5 to 475.6) | 42.285 ns (40.720) | 580.1 / 593.7 ps |

- The park: OUT's last pulse is whole and full swing (its peak 1.216 V at tt), and OUT stays
  below 5.3 mV after it until the wake. Where ENR falls just before an edge that is already in
  the ring (tt, ss: about 100 ps before OUT rises), that pulse is cut short by 15 to 26 ps
  (5 %); at ff ENR fell inside a high pulse, which ended at its own time. The phase of the ring
  at ENR's fall is not swept, so a pulse cut shorter than these was not looked for; CLKOUT is
  already held low by clk_en (its last pulse the second ring cycle after CKEN's fall), and the
  counter and prescaler are reset by the same ENR, so such a pulse would reach no output.
- No state lost: in the park (75 ns) the counter holds its reset state (Q1..Q5 = 1 1 0 0 0, ENF
  and ENC low), the prescaler's first stage and DIV32 are low, at all three corners: the state
  that the operating point gives and the wake bench assumes.
- The wake: no OUT edge between ring_en's REF edge and the launch at either start, and the ring
  starts from the launch at both: its first OUT rise 13 to 14 ps later at the wake than at the
  first start at tt and ff, 1 ps at ss (VCTRL differs: the preset at the first start, the
  loop's after five cycles at the wake).

## The agreement bench on the new start

`signoff sim signoff/ibrim.toml agreement --corner tt -j 2` (22 Dec): the launch run and both
step runs go through; settled before the steps 0.118 mV (bound 0.5 mV); step_whole_late_pct
5.711, step_settling_late_pct 6.816, step_whole_early_pct 7.844, step_settling_early_pct 32.567,
so step_error_pct 32.567 (the row's limit 20 %; 32.19 % at tt in the clean-clone CI run of
0afe403 with the earlier start: the same miss, the early step's settling). REF's first
realigning edge at 20.5884 ns, a reference period after the launch at 10.5 ns, as before.

## The wake bench on the new start

`signoff sim signoff/ibrim.toml wake --corner tt -j 1` (22 Dec; 100 us of standby, N = 10):
REF-to-CLKOUT latency at the launch 882.5 ps, no cycle lost (transistors and model); relock
(every later cycle within 30 ps and 1 %) 0.06 us from the launch and 0.32 us from the wake on
the transistors, 0.09 and 0.35 us in the model, both counted with the launch 26 cycles after
ISO's release (the prep's 25 and the retimer's one). Before, with EN 1 ns before the launch
(The model's wake checked once against the transistors, in these notes): 0.32 and 0.34 us from the wake with the
launch 25 cycles after the release. The model's own wake (the model bench's relock rows)
counts the 26 cycles since 22 Dec (ibrim.model.launch_cycles); it was not run again here.

## What was not run

Mismatch of the retimer; the agreement bench at ss and ff; the loop bench at the other
temperature ends; the pfd and capture benches after REF's added load (one minimum inverter of
the retimer on REF in those benches too).
