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
  (tests/cases/, tt at -40 C and 125 C). The sampler is noiseless unless a case states its noise
  (then from a fixed seed per case). A case may replace the sampler by a script (EARLY held at a
  chosen value over each background-trim vote window), by an EARLY that toggles every cycle, or
  force EARLY for chosen cycles (the model's EARLY otherwise). Bounds derived from the logic's
  rules read their constants (PROBE_PER, WALK_LOL, RECAL_MAX, LD_MAX, LOCK_CLR) from the RTL's
  localparams.
- `reset_tb.sv`: the reset test, plain SystemVerilog: counts the output bits of ibrim_ctrl that
  are X or Z while rst_n is low and for 40 cycles after, with reg_rdata read at every address,
  while div32, early, standby, reg_we, reg_addr and reg_wdata toggle (fixed-seed xorshift values
  at every falling clk_ref edge, div32 on its own period) through reset and after it; rst_n
  falls before the first clk_ref edge, so that a flop without a reset stays unknown and is
  counted.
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
  own in tests/test_plant.py.

| Case | What it checks (each bounded in reference cycles) |
|---|---|
| cold_lock_n6, cold_lock_n8, cold_lock_n10 | noiseless, at -40 C and 125 C: lock within 1500 cycles of rst_n; band among those whose preset-point count is within one edge of the nearest to 4 x N; trim and TRIM_FOUND within one code of the model's; mean realignment error over the 16 cycles before lock within 5 ps of the sampler offset; COUNT equal to the chosen band's window count, edge by edge, and within one edge of the model's preset count; BAND_FOUND, TRIM_NOW, STATUS, ratio and icp pins; lock held for 600 cycles; clk_en low from rst_n's release to lock and high from the cycle after lock rises |
| standby_wake | 100 us of standby at N = 10: gates, band and trim held; clk_en falls one cycle before ring_en and stays low; the wake's pump prep (PUMP_PREP three cycles after standby falls, cap_iso low a cycle later, pump_en a cycle after that, ring_en 24 cycles after pump_en, vc_preset and free_run low); relock within 100 cycles of the wake and at its first background update after the prep (25 + 32 + 8 cycles), with no band search or trim search; then the hold on the held code, its first probe at the next update (one code off for 32 cycles, then back), lock held for 300 cycles, clk_en high from the cycle after the relock; standby during a band search wakes to a full calibration |
| pump_prep | the pump's prep after a cold lock's band search (the prep begins the cycle after the search's last, the ring parked a cycle later, pump_en two cycles after the prep begins, ring_en 24 after pump_en, vc_preset and free_run high through it, the state PUMP_PREP for 25 cycles, then SETTLE; pump_en low through reset and the band search; the cold lock at ibrim.model.sequence_cycles, 982) and with the band override after reset (the prep with vc_preset low, no band search, lock) |
| loss_of_lock | N = 8, 125 C: the ring jumps 40 % faster, and in a second run 40 % slower, just after a probe of the hold returned; the hold's latency derived from its rule: against s (the faster ring), lol at the (1 + WALK_LOL)th update; with s (the slower), at the (PROBE_PER + WALK_LOL)th; within one update below and 8 cycles above; both directions must occur; the trim WALK_LOL codes from the held code at lol; lock and clk_en fall with lol; a new band search, lock again on a slower (faster) band; lol sticky through the new lock, a write of 0 leaves it, a write of 1 to STATUS bit 1 clears it; LOL_COUNT 1, cleared by a write |
| registers | reset values (LOL_COUNT and FAIL_CAUSE among them), every read-write register, read-only and unused addresses, the ratio table of Icp, BAND_OVR and ICP_OVR written during a band search change nothing until a restart, then on the pins; TRIM_OVR (no trim search, the TRIM register's code on the pins through SETTLE and as TRIM_FOUND, the trim within one code of it while locked), restart |
| cal_fail_band | a ring at half speed (N = 10) and at twice (N = 6): cal_fail within 900 cycles, FAIL state, FAIL_CAUSE 1 (band), clk_en low, band 0 or 15, trim still in FAIL; a restart runs, cal_fail stays set through it (sticky) and through a write of 0, a write of 1 to STATUS bit 2 clears it, and the new calibration fails again. The two sides of the count's tolerance (5 edges at N = 10): band 0 counting 33 at the preset gives cal_fail with COUNT equal to band 0's window count; 36 calibrates and locks on band 0 (the cold-lock checks) |
| cal_fail_trim | offsets of +120 ps and -110 ps (beyond the trim's +-80 ps): cal_fail with trim -16 or +15, FAIL_CAUSE 2 (trim), the sticky cal_fail as in cal_fail_band |
| lock_detect_bounded | an EARLY that toggles every cycle whatever the error: no lock, the trim held at +15 by the tied votes, one retry, then cal_fail with FAIL_CAUSE 3 (time-out) |
| trim_hold | (was trim_dither: its checks were the dither's, which the hold replaced in LOCKED) N = 8, 125 C, noiseless: after lock the trim on one code, TRIM_FOUND's, except probes to one adjacent code, each 32 cycles long and returning, the first PROBE_PER updates after lock and then exactly every PROBE_PER + 1 updates (544 cycles), five of them; EARLY one value on the held code and the other in each probe (two toggles a probe, inside it and its settling); the error between the two codes' offsets (+-0.5 ps); lock and clk_en held, no lol |
| trim_drift | N = 10, -40 C, noiseless, the offset drifting +1 ps per 100 cycles: for 2500 cycles after lock, lock held and no lol; the bounds from the hold's rule: the lag is at most one code plus the drift over (PROBE_PER + 1) x BG_PER cycles (and two updates of the walk), so the error within that lag and 0.5 ps of the sampler offset and the trim's move within it and the probe's code of the offset's; the trim moves one code at a time; EARLY toggles at least twice a probe's period; then lol at -16, from one update before to PROBE_CYC + 2 updates and 16 cycles after the offset passes the trim's reach, and cal_fail with the trim at -16 after the new calibration (FAIL_CAUSE 2) |
| cold_lock_noise | N = 10, -40 C, 3 ps rms of sampler noise: the cold-lock checks, then 3000 cycles with lock held, no lol and the trim within one code of the model's |
| trim_nearest | N = 10, -40 C, 1.5 ps rms of sampler noise: TRIM_FOUND is the model's nearest code exactly, where u + 1 is nearer (offset 36 ps) and where u is (39 ps) |
| count_window | N = 8, 125 C, the ring 0.1 % slow (0.2 % until the enable retimer moved the ring's start a cycle later): COUNT equal to the chosen band's 128-cycle window count, on a plant whose 127-cycle count differs (the case fails if it does not; the unscaled ring no longer had that property once a trial took 138 cycles) |
| lock_rules | scripted sampler, band and trim from the registers: lock at the third update of a two-code dither, at the fifth of a three-code dither, at the sixth when the trim leaves its anchor, at the fifth with ties between; the held code at lock (the start code when it is one of the reversal's two codes, else the anchor); no lock on a walk and the lock detector's time-out at 512 cycles; the hold's rules update by update: the probe at the PROBE_PER-th vote equal to s and the return, a vote against s probing at once, and after probes on both sides came back a vote against s setting s and counting (no probe at once), WALK_LOL moves onward in a row as lol, a tie at the probe code holding it, a probe past +15 as lol; lock and lol change only at updates |
| recal_bounded | N = 10, -40 C, EARLY forced high 100 cycles after every lock: after RECAL_MAX = 3 recalibrations the fourth loss of lock ends in FAIL with lol and cal_fail set, FAIL_CAUSE 4, LOL_COUNT 4, four locks and four band searches; with the fourth lock held LOCK_CLR / 2 cycles, FAIL as well; held LOCK_CLR + 4 updates, the count is cleared and the fourth loss recalibrates (no FAIL) |
| overrides_restart | N = 10, -40 C, locked: BAND_OVR and ICP_OVR written change nothing (pins, state, lock) for 300 cycles; a restart takes them (no band search, the prep, the ICP register on the icp pins, lock); clearing BAND_OVR while it is in effect restarts with a band search (lock again, ICP_OVR still in effect); clearing ICP_OVR changes nothing until the next restart |
| clk_en_gate | N = 10, -40 C: clk_en low while rst_n is low and through the cold lock up to lock, high from the cycle after; at a restart it falls with lock; at a ratio write it falls at the write, a cycle before the ratio pins change and lock falls; rst_n low drops clk_en, ring_en and lock at once |
| standby_droop | N = 10, 125 C, the lpf bench's worst standby droop (57 mV in 100 us at 125 C; the bench's default droop is 1 mV in 100 us): VCTRL wakes 57 mV low; the logic relocks by the wake's rule with no band search and no lol, within 100 cycles (60 in the run), and holds lock for 300 cycles and a probe's period more, the trim within one code of the model's nearest and, in the last probe period, on one code but for one probe |
| standby_update | N = 10, -40 C: a standby request whose state change lands on the hold's update at which a probe is due, one cycle before it and one after: on and before it the update is not made and the trim stays on the held code through standby; after it the probe was made and the trim stays on the probe code; band held; at the wake the trim back on the held code by the pump's start in the prep, relock at the first update after the prep, no band or trim search, the hold (held code and its probe) for 300 cycles |

No case fails in the run of this revision (failures = 0, cases = 21, reset_unknowns = 0; `signoff
sim signoff/ibrim.toml logic --corner tt`); there is no listed miss.
