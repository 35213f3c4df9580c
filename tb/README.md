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
  chosen value over each background-trim vote window) or by an EARLY that toggles every cycle.
- `reset_tb.sv`: the reset test, plain SystemVerilog: counts the output bits of ibrim_ctrl that
  are X or Z while rst_n is low and for 40 cycles after, with reg_rdata read at every address.
- `run_logic.py`: builds and runs both.
- `test_cold_lock.py` and `rtl_cold_lock.py`: the cold lock read from the logic for the model
  bench (benches/model_bench.py, cold_lock_us; not a case of the logic bench). The RTL closes its
  loop around ibrim.plant.MeasuredPlant, a plant built from one corner point's measured figures
  (the band frequencies at the preset, the loop's ring, the delivered pump charge, C, the
  realignment curve and capture range, the start-up, the trim run's pump zeros and sampler
  decision), with the logic bench's harness; `rtl_cold_lock.run(point, workdir)` builds and runs
  it and returns the lock's time (or cal_fail, a cycle slip, or no lock within its bound of 10000
  cycles). Known answers in tests/test_rtl_cold_lock.py (a lock at the sequence's 978 cycles, a
  lock after a time-out and a recalibration past 15 us, a cal_fail); the plant's own in
  tests/test_plant.py.

| Case | What it checks (each bounded in reference cycles) |
|---|---|
| cold_lock_n6, cold_lock_n8, cold_lock_n10 | noiseless, at -40 C and 125 C: lock within 1500 cycles of rst_n; band among those whose preset-point count is within one edge of the nearest to 4 x N; trim and TRIM_FOUND within one code of the model's; mean realignment error over the 16 cycles before lock within 5 ps of the sampler offset; COUNT equal to the chosen band's window count, edge by edge, and within one edge of the model's preset count; BAND_FOUND, TRIM_NOW, STATUS, ratio and icp pins; lock held for 600 cycles |
| standby_wake | 100 us of standby at N = 10: gates, band and trim held; the wake's pump prep (PUMP_PREP three cycles after standby falls, cap_iso low a cycle later, pump_en a cycle after that, ring_en 24 cycles after pump_en, vc_preset and free_run low); relock within 100 cycles of the wake and at its first background update after the prep (25 + 32 + 8 cycles), with no band search or trim search; then the trim dithers over two codes within one of the held code for 300 cycles with lock held; standby during a band search wakes to a full calibration |
| pump_prep | the pump's prep after a cold lock's band search (the prep begins the cycle after the search's last, the ring parked a cycle later, pump_en two cycles after the prep begins, ring_en 24 after pump_en, vc_preset and free_run high through it, the state PUMP_PREP for 25 cycles, then SETTLE; pump_en low through reset and the band search; the cold lock at ibrim.model.sequence_cycles) and with the band override after reset (the prep with vc_preset low, no band search, lock) |
| loss_of_lock | N = 8, 125 C: the ring jumps 40 % faster; lol within four background updates (136 cycles) with the trim three or four codes down (the walk rule), lock low, a new band search, lock again on a slower band, lol low |
| registers | reset values, every read-write register, read-only and unused addresses, the ratio table of Icp, BAND_OVR and ICP_OVR on the pins, TRIM_OVR (no trim search, the TRIM register's code on the pins through SETTLE and as TRIM_FOUND, the trim within one code of it while locked), restart |
| cal_fail_band | a ring at half speed (N = 10) and at twice (N = 6): cal_fail within 900 cycles, FAIL state, band 0 or 15, trim still in FAIL; a restart runs and fails again. The two sides of the count's tolerance (5 edges at N = 10): band 0 counting 33 at the preset gives cal_fail with COUNT equal to band 0's window count; 36 calibrates and locks on band 0 (the cold-lock checks) |
| cal_fail_trim | offsets of +120 ps and -110 ps (beyond the trim's +-80 ps): cal_fail with trim -16 or +15 |
| lock_detect_bounded | an EARLY that toggles every cycle whatever the error: no lock, the trim held at +15 by the tied votes, one retry, then cal_fail |
| trim_dither | N = 8, 125 C, noiseless: for 2000 cycles after lock the trim takes two adjacent codes within one of TRIM_FOUND, changes at least 31 times and never sooner than 32 cycles apart; EARLY toggles at least 31 times and holds one value for 64 cycles at most; the error stays between the two codes' offsets (+-0.5 ps); lock held |
| trim_drift | N = 10, -40 C, noiseless, the offset drifting +1 ps per 100 cycles: for 2500 cycles after lock, lock held and no lol, the trim follows the offset (within 1.5 codes of the 5 codes it moved, one code a step), the error within 5.5 ps of the sampler offset; then lol at -16, from one update before to two updates and 16 cycles after the offset passes the trim's reach, and cal_fail with the trim at -16 after the new calibration |
| cold_lock_noise | N = 10, -40 C, 3 ps rms of sampler noise: the cold-lock checks, then 3000 cycles with lock held, no lol and the trim within one code of the model's |
| trim_nearest | N = 10, -40 C, 1.5 ps rms of sampler noise: TRIM_FOUND is the model's nearest code exactly, where u + 1 is nearer (offset 36 ps) and where u is (39 ps) |
| count_window | N = 8, 125 C: COUNT equal to the chosen band's 128-cycle window count, on a plant whose 127-cycle count differs (the case fails if it does not) |
| lock_rules | scripted sampler, band and trim from the registers: lock at the third update of a two-code dither, at the fifth of a three-code dither, at the sixth when the trim leaves its anchor, at the fifth with ties between; no lock on a walk and the lock detector's time-out at 512 cycles; lol at the fourth step one way in a row; lol when the vote pushes past +15; lock and lol change only at updates |

No case fails in the run of this revision (failures = 0, cases = 15, reset_unknowns = 0).
