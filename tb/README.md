# tb: the logic bench

`python3 tb/run_logic.py`, from the project's root, is the command bench `logic` of
signoff/ibrim.toml (rows logic_bench, logic_cases, logic_reset). It works in `$SIGNOFF_DIR` when
set, else in build/logic, and prints `failures = N`, `cases = N` and `reset_unknowns = N`. It exits
non-zero, with no figure, when Icarus or cocotb is missing, a build or simulation fails, a case is
missing from cocotb's result file, or a result file is missing or unreadable. While working:
`signoff sim signoff/ibrim.toml logic --corner tt` runs it and judges the three rows.

- `test_ibrim_ctrl.py`: the cocotb cases (Icarus). The discrete-time model (ibrim.model.Loop)
  closes the loop around ibrim_ctrl: each reference cycle the bench reads the logic's outputs,
  steps the model, drives EARLY and toggles DIV32 at the model's f_out / 32 (1 ps resolution),
  and records the time of every rising DIV32 edge. The plant uses the ring bench's band tables
  (tests/cases/, tt at -40 C and 125 C); while vc_preset is high its VCTRL moves to the preset
  with one time constant (ibrim.plant.PRESET_TAU_S, 0.136 us, from the lpf bench's slowest
  settling), not at once. The sampler is noiseless unless a case states its noise
  (then from a fixed seed per case). A case may replace the sampler by a script (EARLY held at a
  chosen value over each background-trim vote window), by an EARLY that toggles every cycle, or
  force EARLY for chosen cycles (the model's EARLY otherwise). Bounds derived from the logic's
  rules read their constants (PROBE_PER, WALK_LOL, RECAL_MAX, LD_MAX, LOCK_CLR) from the RTL's
  localparams.
- `reset_tb.sv`: the reset test, plain SystemVerilog: counts the output bits of ibrim_ctrl that
  are X or Z from rst_n's fall on (the first samples, with reg_rdata read at every address,
  before any clk_ref edge), while rst_n is low and for 40 cycles after, with reg_rdata read at
  every address, and again after a reset asserted in mid-run (rst_n falling 3.3 ns after a
  rising edge, 200 cycles after the first release), while div32, early, standby, reg_we,
  reg_addr and reg_wdata toggle (fixed-seed xorshift values at every falling clk_ref edge, div32
  on its own period) through reset and after it. A flop without a reset is unknown at the
  samples before the first clk_ref edge and is counted, also one that a clock edge in reset
  would define (a trim flop with no reset, clocked in reset, reads 10 unknown bits; the test
  that sampled from the second clk_ref edge read 0).
- `run_logic.py`: builds and runs both.
- `test_cold_lock.py` and `rtl_cold_lock.py`: the cold lock read from the logic for the model
  bench (benches/model_bench.py, cold_lock_us; not a case of the logic bench). The RTL closes its
  loop around ibrim.plant.MeasuredPlant, a plant built from one corner point's measured figures
  (the band frequencies at the preset, the loop's ring, the delivered pump charge, C, the
  realignment curve and capture range, the start-up, the trim run's pump zeros and sampler
  decision), with the logic bench's harness; `rtl_cold_lock.run(point, workdir)` builds and runs
  it and returns the lock's time (or cal_fail, a cycle slip, or no lock within its bound of 10000
  cycles). Known answers in tests/test_rtl_cold_lock.py (a lock at the sequence's 982 cycles, a
  lock after a time-out and a recalibration past 15 us at 2663 cycles, a cal_fail); the plant's
  own in tests/test_plant.py. The measured plant carries the preset's time constant too and
  refuses a band-search cycle with the ring running on a VCTRL more than 1 mV off the preset.

| Case | What it checks (each bounded in reference cycles) |
|---|---|
| cold_lock_n6, cold_lock_n8, cold_lock_n10 | noiseless, at -40 C and 125 C: lock within 1500 cycles of rst_n; band among those whose preset-point count is within one edge of the nearest to 4 x N; trim and TRIM_FOUND within one code of the model's; mean realignment error over the 16 cycles before lock within 5 ps of the sampler offset; COUNT equal to the chosen band's window count, edge by edge, and within one edge of the model's preset count; BAND_FOUND, TRIM_NOW, STATUS, ratio and icp pins; lock held for 600 cycles; clk_en low from rst_n's release to lock and high from the cycle after lock rises |
| standby_wake | 100 us of standby at N = 10: gates, band and trim held; clk_en falls one cycle before ring_en and stays low, pump_en and cap_iso a cycle after ring_en; the wake's pump prep (PUMP_PREP three cycles after standby falls, cap_iso low a cycle later, pump_en a cycle after that, ring_en 24 cycles after pump_en, vc_preset and free_run low); relock within 100 cycles of the wake and at its first background update after the prep (25 + 32 + 8 cycles), with no band search or trim search; then the hold on the held code, its first probe at the next update (one code off for 32 cycles, then back), lock held for 300 cycles, clk_en high from the cycle after the relock; standby during a band search wakes to a full calibration |
| pump_prep | the pump's prep after a cold lock's band search (the prep begins the cycle after the search's last, the ring parked a cycle later, pump_en two cycles after the prep begins, ring_en 24 after pump_en, vc_preset and free_run high through it, the state PUMP_PREP for 25 cycles, then SETTLE; pump_en low through reset and the band search; the cold lock at ibrim.model.sequence_cycles and PRESET_WAIT's 96, 1078) and with the band override after reset (the prep with vc_preset low, no band search, lock) |
| loss_of_lock | N = 8, 125 C: the ring jumps 40 % faster, and in a second run 40 % slower, just after a probe of the hold returned; the hold's latency derived from its rule: against s (the faster ring), the probe at once and its onward vote, lol at the second update (a gross loss), the trim one code from the held code; with s (the slower), at the (PROBE_PER + WALK_LOL)th, the trim WALK_LOL codes from it; within one update below and 8 cycles above; both directions must occur; lock and clk_en fall with lol; a new band search, lock again on a slower (faster) band; lol sticky through the new lock, a write of 0 leaves it, a write of 1 to STATUS bit 1 clears it; LOL_COUNT 1, cleared by a write |
| registers | reset values (LOL_COUNT, FAIL_CAUSE and EVENTS among them), every read-write register, read-only and unused addresses, the ratio table of Icp, BAND_OVR and ICP_OVR written during a band search change nothing until a restart, then on the pins; TRIM_OVR (no trim search, the TRIM register's code on the pins through SETTLE and as TRIM_FOUND, the trim within one code of it while locked), restart |
| cal_fail_band | a ring at half speed (N = 10) and at twice (N = 6): cal_fail within 900 cycles, FAIL state, FAIL_CAUSE 1 (band), clk_en low, band 0 or 15, trim still in FAIL; FAIL parks the loop (ring_en low from its second cycle, pump_en low and vc_preset high from its third, pump_en unchanged with ring_en's fall) and VCTRL rests on the preset (within 1 mV after 300 cycles); FAIL_CAUSE kept through a write of 0 and cleared with cal_fail by the write of 1; a restart runs, cal_fail stays set through it (sticky) and through a write of 0, a write of 1 to STATUS bit 2 clears it, and the new calibration fails again. The two sides of the count's tolerance (5 edges at N = 10): band 0 counting 33 at the preset gives cal_fail with COUNT equal to band 0's window count; 36 calibrates and locks on band 0 (the cold-lock checks) |
| cal_fail_trim | offsets of +120 ps and -110 ps (beyond the trim's +-80 ps): cal_fail with trim -16 or +15, FAIL_CAUSE 2 (trim), the sticky cal_fail, the park and FAIL_CAUSE's clear as in cal_fail_band |
| lock_detect_bounded | an EARLY that toggles every cycle whatever the error: no lock, the trim held at +15 by the tied votes, one retry, then cal_fail with FAIL_CAUSE 3 (time-out) |
| trim_hold | (was trim_dither: its checks were the dither's, which the hold replaced in LOCKED) N = 8, 125 C, noiseless: after lock the trim on one code, TRIM_FOUND's, except probes to one adjacent code, each 32 cycles long and returning, the first PROBE_PER updates after lock and then exactly every PROBE_PER + 1 updates (544 cycles), five of them; EARLY one value on the held code and the other in each probe (two toggles a probe, inside it and its settling); the error between the two codes' offsets (+-0.5 ps); lock and clk_en held, no lol |
| trim_drift | N = 10, -40 C, noiseless, the offset drifting +1 ps per 100 cycles: for 2500 cycles after lock, lock held and no lol; the bounds from the hold's rule: the lag is at most one code plus the drift over (PROBE_PER + 1) x BG_PER cycles (and two updates of the walk), so the error within that lag and 0.5 ps of the sampler offset and the trim's move within it and the probe's code of the offset's; the trim moves one code at a time; EARLY toggles at least twice a probe's period; then lol at -16, from one update before to PROBE_CYC + 2 updates and 16 cycles after the offset passes the trim's reach, and cal_fail with the trim at -16 after the new calibration (FAIL_CAUSE 2) |
| cold_lock_noise | N = 10, -40 C, 3 ps rms of sampler noise: the cold-lock checks, then 3000 cycles with lock held, no lol and the trim within one code of the model's |
| trim_nearest | N = 10, -40 C, 1.5 ps rms of sampler noise: TRIM_FOUND is the model's nearest code exactly, where u + 1 is nearer (offset 36 ps) and where u is (39 ps) |
| count_window | N = 8, 125 C, the ring 0.1 % slow (0.2 % until the enable retimer moved the ring's start a cycle later): COUNT equal to the chosen band's 128-cycle window count, on a plant whose 127-cycle count differs (the case fails if it does not; the unscaled ring no longer had that property once a trial took 138 cycles) |
| lock_rules | scripted sampler, band and trim from the registers: lock at the third update of a two-code dither, at the fifth of a three-code dither, at the sixth when the trim leaves its anchor, at the fifth with ties between; the held code at lock (the start code when it is one of the reversal's two codes, else the anchor); no lock on a walk and the lock detector's time-out at 512 cycles; the hold's rules update by update: the probe at the PROBE_PER-th vote equal to s and the return, a vote against s probing at once and an onward vote there as lol (a gross loss), and after probes on both sides came back a vote against s setting s and counting (no probe at once), WALK_LOL moves onward in a row after a probe due by the count as lol, a tie at the probe code holding it, a probe past +15 as lol; lock and lol change only at updates |
| recal_bounded | N = 10, -40 C, EARLY forced high 100 cycles after every lock: after RECAL_MAX = 3 recalibrations the fourth loss of lock ends in FAIL with lol and cal_fail set, FAIL_CAUSE 4, LOL_COUNT 4, four locks and four band searches; with the fourth lock held LOCK_CLR / 2 cycles, FAIL as well; held LOCK_CLR + 4 updates, the count is cleared and the fourth loss recalibrates (no FAIL) |
| overrides_restart | N = 10, -40 C, locked: BAND_OVR and ICP_OVR written change nothing (pins, state, lock) for 300 cycles; a restart takes them (no band search, the prep, the ICP register on the icp pins, lock); clearing BAND_OVR while it is in effect restarts with a band search (lock again, ICP_OVR still in effect); clearing ICP_OVR changes nothing until the next restart |
| clk_en_gate | N = 10, -40 C: clk_en low while rst_n is low and through the cold lock up to lock, high from the cycle after; at a restart it falls with lock; at a ratio write it falls at the write, lock a cycle later, ring_en a cycle after lock and the ratio pins a cycle after ring_en; rst_n low drops clk_en, ring_en and lock at once |
| standby_droop | N = 10, 125 C, the lpf bench's worst standby droop (57 mV in 100 us at 125 C; the bench's default droop is 1 mV in 100 us): VCTRL wakes 57 mV low; the logic relocks by the wake's rule with no band search and no lol, within 100 cycles (60 in the run), and holds lock for 300 cycles and a probe's period more, the trim within one code of the model's nearest and, in the last probe period, on one code but for one probe |
| standby_update | N = 10, -40 C: a standby request whose state change lands on the hold's update at which a probe is due, one cycle before it and one after: on and before it the update is not made and the trim stays on the held code through standby; after it the probe was made and the trim stays on the probe code; band held; at the wake the trim back on the held code by the pump's start in the prep, relock at the first update after the prep, no band or trim search, the hold (held code and its probe) for 300 cycles |

| ref_lost | N = 10 (clk_ref held high, and held low) and N = 6 (held high), -40 C, locked: clk_ref stopped for 3 us with DIV32 running on at the ring's slowest (the band at the bottom of VCTRL's range, as the transistor loop with REF held runs): lock and clk_en low with no clk_ref edge, together, between (REFWD_MAX - 1) DIV32 periods less 80 ns and (REFWD_MAX + 3) periods after the last clk_ref rise (430, 435 and 767 ns in the run); EVENTS bit 0 reads 1 with clk_ref stopped; clk_ref started again: PRESET_WAIT within 8 cycles, the cold-lock checks of a new calibration, EVENTS bit 0 sticky through a write of 0, cleared by a write of 1, lock and clk_en high. Then with DIV32 stopped too: what lock does is logged (it holds: nothing in the logic has a clock), not judged |
| gross_lol | N = 10, -40 C: just after a probe returned, the ring 5 % fast at the bottom of VCTRL's range, and 5 % slow at its top (beyond what VCTRL can take back; the error after the jump checked above 4.5 % of T_ref): against s lol, lock and clk_en low within 100 cycles (63 in the run), with s at the (PROBE_PER + WALK_LOL)th update (639); both directions must occur |
| restart_at_standby | N = 10, -40 C, locked: a RATIO write (N = 8) whose restart reaches the state machine in the cycle that standby is taken, one whose write itself lands there, and CTRL's restart bit at the entry (each landing checked on restart_req and the state): the wake after 100 cycles runs a full calibration (a band search) and passes the cold-lock checks at the written ratio (ratio pins, RATIO, band) |
| standby_twice | N = 10, -40 C, the offset drifting 25 ps in 2500 cycles after lock (the held code at least 4 codes from TRIM_FOUND), then still: standby, the wake, standby again inside its PUMP_PREP, the wake: the entry's order both times, the trim on the held code from the pump's start, relock within PREP + BG_PER + 8 cycles of the second wake (60 in the run) with no band or trim search, lock held 300 cycles |
| standby_states | N = 10, -40 C: standby during PRESET_WAIT, PUMP_PREP after the band search, SETTLE, TRIM, a cold LOCK_DETECT and FAIL (the ring at half speed), 200 cycles each: the entry's order, band and trim pins held; the wake: a full calibration and the cold-lock checks (PRESET_WAIT, PUMP_PREP, SETTLE, TRIM), the prep and lock with no band or trim search (LOCK_DETECT), a band search to FAIL again (FAIL) |
| standby_reset | standby high through reset: RESET then STANDBY, ring_en low throughout, the entry's order; the wake: the cold-lock checks |
| ratio_band_ovr | -40 C, the ring 3 % fast (band 4 reaches 800 MHz and 1 GHz), BAND_OVR on band 4, locked at N = 10, RATIO written to N = 8: the ratio pins change a cycle after the ring parks, no closed cycle at the new N before the prep, VCTRL moves less than 1 mV from the last closed cycle at N = 10 to the first after the prep (0.000 mV in the run; 40 mV with the pins outside the output flops), lock at N = 8 with no band search |
| reset_midrun | N = 8 locked, -40 C: rst_n low for 3.3 cycles from mid-cycle: ring_en, clk_en, lock, pump_en and cap_iso low at once, RATIO back to N = 10 on the register and the pins; after the release the cold-lock checks at N = 10 |
| lol_count_sat | N = 10, -40 C, EARLY forced high 100 cycles after every lock: LOL_COUNT deposited at 253 after the first lock reads 254, 255 and 255 at FAIL (a wrapping count reads 1) |
| fail_cause_state | N = 10 locked: a deposit of 12 into the state register: FAIL with cal_fail, FAIL_CAUSE 5, ring_en, pump_en and clk_en low; a write of 1 to STATUS bit 2 clears cal_fail and FAIL_CAUSE; a restart and the cold-lock checks |
| preset_wait | N = 10, -40 C, the bench's VCTRL moving to the preset with the lpf bench's slowest time constant: from a capacitor at 0 V at power-up and at a restart from lock, VCTRL within 1 mV of the preset in every band-search cycle with the ring running (0.14 and 0.04 mV at most in the run), and the first trial's window count (band 8) within one edge of its preset count (23 and 22 against 22.71) |

No case fails in the run of this revision (failures = 0, cases = 32, reset_unknowns = 0; `signoff
sim signoff/ibrim.toml logic --corner tt`); there is no listed miss. Each case that guards a fix
of the third cut fails with that fix taken out of a copy of the RTL (the note "The logic's third
cut", section "What fails without each fix").
