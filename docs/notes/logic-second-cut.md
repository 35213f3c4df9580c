# Logic: second cut (ibrim_ctrl's repairs)

Files: `rtl/ibrim_ctrl.sv` (its header is the design's description), `tb/test_ibrim_ctrl.py`,
`tb/reset_tb.sv`, `tb/run_logic.py`, `tb/README.md` (the cases), `tb/test_cold_lock.py`,
`tests/test_rtl_cold_lock.py`, `tests/test_model.py`, `ibrim/model.py` (RTL_CONSTANTS,
sequence_cycles; relock_wake unchanged: the wake's timing did not move), `README.md`,
`tests/faults/logic_sar_bit_order.patch` (its context moved).

What was run: `python3 tb/run_logic.py` and `signoff sim signoff/ibrim.toml logic --corner tt
--out build/h/logic3` (21 cases, failures = 0, reset_unknowns = 0; about 31 s of one core);
`python3 -m pytest -q tests/test_rtl_cold_lock.py tests/test_model.py` (48 passed); the planted
bug applied with `patch -p1` to a scratch copy and `python3 tb/run_logic.py` there (20 of 21
cases failed, lock_rules passed, as in the first cut); hand mutations of scratch copies of the
RTL (section "What the bench catches"); the flow (`signoff sim signoff/ibrim.toml flow --out
build/h/flow3`, section "The flow"). No ngspice run: every figure below is the RTL against the
model (the logic bench's plant, run of 22 Dec), not transistors; the flow's are the routed
netlist's in OpenSTA.

## The repairs

1. **The trim holds still at lock.** In LOCKED the background trim stepped every update and
   dithered between two codes: a phase modulation of +-half a trim step (about +-2.5 ps) at
   1.56 MHz, inside the jitter's 1-50 MHz band. Now LOCKED holds a code h (at lock the
   calibration's code when it is one of the two codes of the reversal that made lock, else the
   anchor), with s the vote last seen at h. A tie does nothing; PROBE_PER = 16 votes equal to s
   make a probe (h + s for one update); a vote against s probes at once; at the probe code a vote
   back returns, one onward moves h and probes the next code (WALK_LOL = 4 moves in a row: lol),
   a tie makes the probe code h. Lock detection (LOCK_DETECT) is the first cut's. What remains,
   noiseless: a pulse of one trim step (about 5 ps of static phase offset), 32 reference cycles
   (0.32 us) wide, every 17 updates (544 cycles, 5.44 us, a rate of 183.8 kHz), duty 1/17 (the
   header states it; the model is to carry it into rj_ps, not done here). trim_hold measured
   it: probes to code 3 from the held code 2 at 513, 1057, 1601, 2145, 2689 cycles after lock
   (gaps of exactly 544), EARLY toggled twice a probe, the error within -2.00 .. +2.99 ps (the two
   codes' offsets). One addition to the rule (failure 1 below): once probes on both sides of h
   have come back in a row, a vote against s sets s and counts instead of probing at once.
   Loss-of-lock latency in the hold: 1 + WALK_LOL = 5 updates with the vote against s (as with
   it once both sides came back), up to PROBE_PER + WALK_LOL = 20 with it; loss_of_lock measured
   159 cycles (5 updates, against s, ring 40 % faster) and 639 cycles (20 updates, with s, ring
   40 % slower), where the dither gave 87.
   After a wake from the hold: h and s kept, the trim back on h, lock again at the first update
   whose vote is s or a tie (59 cycles after standby fell in standby_wake, as before), the first
   probe at the next update.
2. **Bounded recalibration.** `tries` is cleared at every lock, so a loop that kept losing lock
   recalibrated forever. A count of lol recalibrations is cleared only by a lock held LOCK_CLR =
   65536 cycles; after RECAL_MAX = 3, the next loss of lock is FAIL with cal_fail. recal_bounded:
   cal_fail at cycle 4943 after four locks and three recalibrations; with the last lock held
   32768 cycles, FAIL as well; held 65664, the fourth loss recalibrated (lock again at 71485).
3. **Sticky status.** lol and cal_fail stay set until a write of 1 to STATUS bit 1 or 2 (a
   restart no longer clears cal_fail, a lock no longer clears lol). New registers: 0xA LOL_COUNT
   (losses of lock, saturating at 255, a write clears it) and 0xB FAIL_CAUSE (0 none, 1 band,
   2 trim, 3 time-out, 4 lock lost RECAL_MAX + 1 times); each cause has a case (cal_fail_band,
   cal_fail_trim and trim_drift, lock_detect_bounded, recal_bounded).
4. **Overrides at a restart.** Clearing BAND_OVR while locked switched the band pins to a stale
   code with the loop closed. The overrides with their values (and the ratio) are captured when
   a calibration starts; a write that clears BAND_OVR while it is in effect is a restart
   (overrides_restart, registers).
5. **clk_en.** A new output, high only while locked (from the cycle after lock rises); it falls
   with lock at loss of lock, a restart, FAIL and a standby request (a cycle before ring_en), and
   at the edge that takes a ratio write (a cycle before the ratio pins change, which now follow
   the ratio at the restart). rst_n drops it at once. No wake timing moved: ring_en falls at the
   standby entry's next cycle as before (standby_wake, pump_prep and standby_update check it).
6. **The band decision registered.** The Gray decode, the window subtraction and the keep
   decision were one 10 ns path (-0.03 ns at the slow corner in an unsized map). The difference
   of the decoded sample and the window's start is now registered every cycle (BS_DEC = 1) and
   the decision reads it a cycle after the window's end: the window is the same edges, a trial
   takes 138 cycles (137 before), the band search 552 (690 on band 0), the cold lock 982 cycles
   (978), 1120 on band 0 (1115); ibrim.model.sequence_cycles counts BS_DEC; the known answers of
   tests/test_rtl_cold_lock.py moved (982; 2663 for the lock after a time-out, 2655 before).
7. **New cases.** standby_droop: 100 us of standby with the lpf bench's worst droop (57 mV in
   100 us at 125 C) from LOCKED; VCTRL woke 57.0 mV low (0.6580 to 0.6010 V), the loop closed,
   and the logic relocked by the wake's rule at the first update after the prep (60 cycles), no
   band search, no lol; the hold then moved to the model's nearest code (from 3 to 4), probed 3
   and 5 once each, and from then on held 4 with one probe every 544 cycles, alternating sides.
   So that droop is within the loop's reach on this plant: the response is a relock, not a band
   search. standby_update: a standby request on the probe's update cycle, one before and one
   after: band and trim held (the held code, or the probe code when the probe was made), relock
   at the first update after the prep (60 cycles). The reset test drives the inputs with
   fixed-seed pseudo-random values through reset and after it: reset_unknowns = 0.

## Design failures met on the way, causes, fixes

| # | What failed | Cause | Fix |
|---|---|---|---|
| 1 | standby_droop, first run: after the wake the trim went 3, 4, 5, 4, 3, 4, 5 ... one code every update, forever (a dither over three codes, the tone the hold was built to remove), with lock held. | The plant put the sampler's zero on code 4's offset (e_pfd -20 ps: 0 ps exactly). The noiseless loop settles toward that offset from the side of the code it came from and never crosses it, so every vote on 4 pointed back at the last probe code, against s, and the rule probed at once the other way. | First try: the first vote after a return does nothing when it is against s. It only halved the rate (the later votes on 4 still pointed back; a case that checked the last probe period caught it). Fix: once probes on both sides of h have come back in a row (no move between), the zero lies at h, and a vote against s sets s and counts as the first of PROBE_PER instead of probing at once; a move of h, a lock or a wake clears it. The run then holds 4 with one probe every 544 cycles, alternating sides; lock_rules has a script for it ("both sides"), standby_droop checks the last probe period. |
| 2 | count_window: "the plant does not tell 128 from 127 cycles (31, 31)". | With 138-cycle trials the ring's phase at each window moved; the unscaled table's chosen window no longer held an edge in its 128th cycle. | The case's ring runs 0.2 % slow (31 and 30 edges); the case still fails when its plant lacks the property. |
| 4 | The reset test did not count an output whose flop had no reset (a mutation that left clk_en unreset gave reset_unknowns = 0). | Icarus started the flops unknown and rst_n low from time 0, with no edge: the first clk_ref edge met an unknown reset release, ran the clocked branch, and the sequencer's default branch gave clk_en a value. | rst_n falls at 1 ns, before the first clk_ref edge (an asynchronous reset, as in use); the mutation then gives reset_unknowns = 1. |
| 3 | Bench errors, not the design's: the cold-lock check read STATUS 0x5b after a relock (lol is sticky now); the registers case read the band pins a cycle too early after a restart with BAND_OVR (the override is captured at the restart, a cycle after the write); overrides_restart waited for lock before it had fallen; trim_hold counted a probe cut by the end of its window. | The checks were written for the first cut's timing and status. | The checks follow the new rules (an expected lol, the capture cycle, a wait for lock to fall, the window ending in a hold). |

## Constants

PROBE_PER = 16 and BG_PER = 32 (the probe: 32 cycles every 544), WALK_LOL = 4, RECAL_MAX = 3,
LOCK_CLR = 65536, BS_DEC = 1; ibrim.model.RTL_CONSTANTS now reads BS_DEC and PROBE_PER too.

## What the bench catches (hand mutations of scratch copies, `python3 tb/run_logic.py`)

| Mutation | Failed cases (of 21) |
|---|---|
| the planted SAR bit-order slip | 20 (all but lock_rules) |
| the probe one vote early (PROBE_PER - 2 for - 1) | 4: loss_of_lock, trim_hold, lock_rules, standby_update |
| no probe at once on a vote against s | 3: loss_of_lock, lock_rules, recal_bounded |
| the both-sides rule removed | 2: lock_rules, standby_droop |
| clk_en not cleared at the standby request (falls with ring_en) | 1: standby_wake |
| clk_en not cleared at a ratio write | 1: clk_en_gate |
| clk_en without a reset | 4 and reset_unknowns = 1: cold_lock_n6, n8, n10, clk_en_gate |
| lol cleared at lock (not sticky) | 1: loss_of_lock |
| the held lock not clearing the recalibrations | 1: recal_bounded |
| no FAIL after RECAL_MAX | 1: recal_bounded |
| BAND_OVR live (not captured at a restart) | 2: registers, overrides_restart |
| no restart when BAND_OVR is cleared in effect | 1: overrides_restart |
| the trim not back on h at the wake (probe code kept through the prep) | 1: standby_update |
| the band decision without its register's cycle (stale window count) | 3: pump_prep, cal_fail_band, count_window |

Not checked: LOCK_CLR's exact edge (the cases hold the last lock LOCK_CLR / 2 and LOCK_CLR + 128
cycles); LOL_COUNT's saturation at 255; FAIL_CAUSE 0 after a failure is cleared (it keeps the
last cause by design); the hold under sampler noise beyond cold_lock_noise's one seed (3000
cycles, no lol, the trim within one code of the model's); the rate of probes under noise, which
the rule raises (a noisy vote against s probes at once).

## The flow

`signoff sim signoff/ibrim.toml flow --out build/h/flow3` on this RTL (stock OpenROAD flow,
ihp-sg13g2, 2 threads, 8.5 minutes): 2,468 cells, 36,259 um2 of cells (less fillers and taps;
the first cut: 1,946 cells, 26,595 um2), 0 violations after detailed routing, derate 5 %, setup /
hold slack +2.964 / +0.270 ns at the slow corner (1.08 V, 125 C) and +5.071 / +0.051 ns at the
fast one (1.32 V, -40 C); the first cut's CI run gave +1.080 / +0.326 and +4.994 / +0.080. The
worst setup path is now the reset release's recovery (rst_pipe[1] to lol_cnt[7]), not the band
decision. Two earlier runs on intermediate RTL of this cut (build/h/flow1, before the hold's
both-sides rule; build/h/flow2, with the first try at it) gave +2.372 and +3.321 ns of slow setup
slack, every row met. The SDC is unchanged: div32 its own clock at 12.5 ns, the Gray crossing's
max-delay of 12.5 ns to u_cnt.gray_s1*/D (the decode now feeds a register of its own, so the
path from gray_s2 to the decision is cut in two).

## The probe in the jitter

The hold leaves one residual pattern: the probe, one code for one update every PROBE_PER + 1 =
17 updates. The model carries it into rj_ps (ibrim.model.trim_probe_jitter, printed by the model
bench as rj_trim_ps, added in power to the noise's rj_noise_ps) and prints its largest line as
trim_spur_dbc. It enters the loop as a step of the pump's zero by a code's step for 32 cycles and
takes the worse of the two patterns that the hold makes (probes on one side, and alternating
sides when the zero sits on h).

`signoff sim -j 3 signoff/ibrim.toml model --corner tt --at ratio=10 --out build/h/model_tt`
(22 Dec, the drawn ring's extraction, the other cells as schematics, the model; the trim run's
step per code 4.278 ps, beta 0.2095, rho 1.1429, mu 0.0092): rj_trim_ps 0.2017 (probes on one
side; that run predates the alternating pattern, which gives 0.2153 ps on the same figures by
`python3 -c` on ibrim.model), trim_spur_dbc -64.79 at 183.8 kHz, rj_noise_ps 0.5623, rj_ps
0.5974. The first cut's dither, the same step every other update (a square wave at 1.5625 MHz),
gives 0.650 ps within 1 to 50 MHz and -51.0 dBc at 1.5625 MHz on the same figures (the same
function with PROBE_PER = 1, probes on one side): no figure included it before.
