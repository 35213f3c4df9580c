# The logic's third cut: reset, a lost reference, standby, restart and FAIL

Files: `rtl/ibrim_ctrl.sv` (its header is the design's description: states, registers,
latencies), `tb/test_ibrim_ctrl.py`, `tb/reset_tb.sv`, `tb/run_logic.py`, `tb/README.md` (the
cases), `tb/test_cold_lock.py`, `ibrim/plant.py`, `tests/test_plant.py`,
`tests/test_rtl_cold_lock.py`, `tests/faults/logic_sar_bit_order.patch` (its line numbers moved).

What was run (22 Dec, this machine):
- `signoff sim signoff/ibrim.toml logic --corner tt` (with its own --out folder) (the logic
  bench: 32 cases, failures = 0, reset_unknowns = 0; about 35 s of one core);
- `python3 -m pytest -q tests/test_plant.py tests/test_rtl_cold_lock.py` (all pass);
- the planted bug (`tests/faults/logic_sar_bit_order.patch`) applied with `patch -p1` to a
  scratch copy and `python3 tb/run_logic.py` there: failures = 30 of 32;
- each fix below taken out of a scratch copy of the RTL and the cases that guard it run there
  (section "What fails without each fix");
- two short transistor runs of a copy of `benches/loop.sp` at tt (schematic but for the drawn
  ring's extraction, as the loop bench runs it) with REF held (section "The ring with REF held");
- the model bench at ss and tt, N = 10, with 100 us of standby (the relock rows) and without
  (the cold-lock row) (section "The model bench's rows");
- `python3 -m pytest -q tests` once: 810 passed, 4 failed, all four in tests/test_datasheet.py
  (ibrim_core's ports in cells/ibrim_core.sp, with the new RSTN, and the datasheet's pin table
  differ; they fail the same with the RTL of the commit before this cut, so not from it).
Not run: the flow (its SDC is not this cut's; the RTL's new crossings are listed at the end for
it), the whole CI, any ngspice run at ss or ff with REF held, the model bench at ff or at N = 6
and 8.

## What failed, its cause and its fix

1. **A restart at standby's entry was lost.** The standby branch of the state machine came
   first and restart_req is a one-cycle pulse: a RATIO write whose restart reached the state
   machine in the cycle that standby was taken was dropped, and after the wake lock rose at the
   old ratio with no band search while RATIO read the new one. Fix: the standby branch takes a
   restart (or a lost reference) of the same cycle as the STANDBY state does (calibrated, the
   hold's history, the retry and recalibration counts cleared: the wake runs a full
   calibration). Case restart_at_standby (the restart at the entry, the write at the entry, and
   CTRL's restart bit at the entry, each landing checked on restart_req and the state).
2. **A second standby inside the wake's prep lost the hold's history.** Standby's entry set
   was_locked from LOCKED (or a wake's LOCK_DETECT) only; from the wake's PUMP_PREP it cleared
   it, so the next wake ran lock detection from a stale anchor. Fix: was_locked is kept when
   standby is taken in the prep of a wake whose was_locked was set. Case standby_twice (the
   offset drifted 25 ps after lock, so that the held code lies 5 codes from the anchor; relock
   60 cycles after the second wake).
3. **The ratio pins bypassed the output flops.** ratio was the captured ratio register itself,
   which changes at the edge that starts the new calibration, a cycle before ring_en falls: for
   one reference cycle the closed loop realigned at the new N (in the model a 2 ns error and a
   40 mV step of VCTRL, carried into the relock when the band override holds VCTRL through the
   prep). Fix: an output flop that takes the new ratio only in a cycle whose ring_en pin and
   next ring_en are low (the enable retimer has parked the ring at REF's fall): the ratio pins
   change a cycle after the park, three cycles after the write's edge. Cases ratio_band_ovr
   (VCTRL moves 0.000 mV from the last closed cycle at N = 10 to the first after the prep) and
   clk_en_gate.
4. **FAIL closed the loop on the running ring.** A failed band search went to FAIL, whose
   outputs were the closed loop's (ring on, pump on, no prep), and VCTRL ran to the plant's
   rail. Fix: FAIL parks the loop: ring_en low at once; pump_en low and vc_preset high (free_run
   high, cap_iso low) a reference cycle later, with the ring parked; clk_en low. It is left by a
   restart, a ratio write or a standby toggle, as before. Cases cal_fail_band, cal_fail_trim
   (the park, and VCTRL at rest on the preset: 0.6000 V, the bench's preset) and
   fail_cause_state.
5. **Standby held through reset pulsed ring_en.** RESET always went to the band search, which
   raised ring_en for a cycle before standby was taken. Fix: at RESET's end, with standby high,
   the state goes to STANDBY (a full calibration at the wake). Case standby_reset.
6. **The band search's first window did not wait for the preset.** It opened 8 cycles (80 ns)
   after vc_preset rose while the lpf's preset settles within 1 mV in 0.57 to 0.81 us (the lpf
   bench, over the corners and their temperature ends, as ibrim_lpf's header gives it); both
   plants set VCTRL to the preset at once, so no case saw it. Fix: a state PRESET_WAIT (9) of
   PRESET_CYC = 96 cycles before every band search, the ring parked, VCTRL preset (sized below),
   and the plants carry the preset's time constant: the logic bench's loop (PresetLoop in
   tb/test_ibrim_ctrl.py) and ibrim.plant.MeasuredPlant move VCTRL toward the preset by
   1 - exp(-T/tau) a cycle, tau = PRESET_TAU_S = 0.81 us / ln(388) = 0.136 us (the slowest
   settling, 388 mV to 1 mV at ss's preset), and the measured plant refuses a band-search cycle
   with the ring running on a VCTRL more than 1 mV off the preset (f_preset was measured at the
   preset only). Cases preset_wait (from 0 V at power-up and at a restart from lock: VCTRL at
   most 0.14 mV off the preset while the ring ran, the first window's count 23 and 22 against a
   preset count of 22.71) and, on the measured plant, tests/test_rtl_cold_lock.py
   (test_lock_after_a_time_out's recalibration).
   Sizing: 96 cycles are 7.1 time constants, and the first window opens BS_WAIT - 1 cycles
   later still (about 1.0 us after vc_preset rose); a step of 0.7 V (a rail to the preset) is
   then within 0.6 mV. The figure is a one-time-constant reading of the bench's settling, not a
   run of the lpf bench from other starting points.
7. **FAIL_CAUSE was never cleared; an illegal state read cause 0.** Fix: the write of 1 to
   STATUS bit 2 that clears cal_fail clears FAIL_CAUSE (a failure in the same cycle sets it
   again); the default branch of the state machine fails with cause 5 (F_STATE). Cases
   cal_fail_band and fail_cause_state (a deposit of 12 into the state register).
8. **The hold took up to 20 updates to see a gross loss.** Fix, in part: a probe made at once on
   a vote against s whose vote at the probe code goes on is lol at that update (the zero moved
   past a whole code within two updates, which no drift that the hold follows does); the walk
   after a probe due by the count keeps WALK_LOL = 4. Case gross_lol: the ring 5 % off, beyond
   VCTRL's reach, just after a probe returned: against s lol, lock and clk_en low 63 cycles
   (0.63 us) after the jump; with s 639 cycles (6.39 us), the hold's rule, unchanged. **Not met
   with s**: on the held code the vote of a quiet hold and of a gross loss toward s are the
   same (EARLY gives one sign a cycle; noiseless, both are unanimous), and a DIV32 count can't
   see it either (with realignment on, the select counter passes exactly N output edges a
   reference cycle, in the model and on the transistors with the ring 5 % fast, whose window
   waits for the late reference edge); only a probe tells them apart, and a probe every one or
   two updates would raise the probe's duty from 1/17 to 1/2 or 1/3 and with it the hold's spur
   (trim_spur_dbc) and rj_trim_ps, which this cut was to keep. The loss_of_lock case (40 %)
   reads 63 and 639 cycles too. The slow drift: trim_drift, as before (no lol while the trim can
   follow; lol at -16 past the range).
9. **With clk_ref stopped while locked, lock and clk_en stayed high.** Every flop but the edge
   counter ran on clk_ref. Fix: a watchdog in the div32 domain (ibrim_ref_watch): a clk_ref flop
   toggles every 8 cycles, two div32 flops take it, and 12 div32 rising edges with no change of
   it raise ref_lost, which gates lock and clk_en at the outputs with no clk_ref edge and reads
   as EVENTS bit 0; when clk_ref runs again the clk_ref domain sets EVENTS bit 0 (sticky, write 1
   to clear), starts a new calibration and clears the watchdog. Latency, at most (REFWD_MAX + 3)
   DIV32 periods after the last clk_ref rise: case ref_lost, DIV32 at the ring's slowest in the
   bench's -40 C table (the lock band at the bottom of VCTRL's range): 430 ns (clk_ref held
   high) and 435 ns (held low) at N = 10, DIV32 at 28.7 MHz; 767 ns at N = 6, 17.2 MHz; then a
   recalibration and lock about 1076 cycles after clk_ref returned. Whether DIV32 stops with REF
   stopped: section "The ring with REF held".
10. **The reset test sampled from the second clk_ref edge.** A flop with no reset that a clock
   edge in reset defines passed it. Fix: tb/reset_tb.sv samples from rst_n's fall at 1 ns, before
   the first clk_ref edge at 5 ns (with reg_rdata read at every address there), through reset
   and 40 cycles after, and again after a reset asserted in mid-run (3.3 ns after a rising edge,
   200 cycles after the first release). A trim flop with no reset, clocked in reset, reads
   reset_unknowns = 10 in the new test and 0 in the old one (both run on the same scratch copy).
11. **Standby's entry changed pump_en and cap_iso with ring_en.** Fix: at the entry clk_en falls,
   ring_en a cycle later, and pump_en, cap_iso (and vc_preset, free_run) a reference cycle after
   ring_en, with the ring parked. The model's wake (its isolation step) is not this cut's.
   Cases standby_wake, standby_twice, standby_states, standby_reset.
12. **Standby from the band search or the trim search moved the band or trim pins.** Found by
   the new case standby_states: in STANDBY the pins took band_cal and trim_bg, not the trial
   codes on them. Fix: in STANDBY the band and trim pins hold their values.
13. **Cases that no test ran** are now cases: a lost reference (ref_lost), standby during
   PRESET_WAIT, PUMP_PREP, SETTLE, TRIM, a cold LOCK_DETECT and FAIL (standby_states), standby
   with a register write in the same cycle (restart_at_standby), a ratio write with BAND_OVR in
   effect (ratio_band_ovr), recovery after a reset in mid-run (reset_midrun), LOL_COUNT at
   saturation (lol_count_sat: a deposit of 253, then 254, 255, 255).

## The ring with REF held

From reading cells/ibrim_ring.sp and cells/ibrim_selcnt.sp it was not clear whether the ring
stops with REF stuck: the mux's window waits for a late reference edge, but the hold latch is
cleared when REF falls and set by a takeover, and the enable retimer samples ring_en at REF's
fall (with REF stuck ENR does not change, so the logic cannot park the ring then; the retimer's
clear from rst_n, another part's work, can). Two runs of a copy of benches/loop.sp at tt
(`signoff sim signoff/ibrim.toml loop --corner tt` in the copy; REF a PWL of the bench's edges
to its rise at 50.5 ns, then held low from its fall at 55.5 ns; and to its rise at 60.5 ns, then
held high; 150 ns each, about 4 minutes each, one thread):
- held low: CLKOUT went on (119 rising edges in the run, the last periods 1.21 ns; mean 1.32 ns
  from 100 ns on), VCTRL fell from 0.616 V at 50 ns to 0.048 V at 100 ns and 0 V at 150 ns (the
  PFD's DN side), DIV32 rose at 79.3 and 121.2 ns (about 24 MHz);
- held high: CLKOUT went on (127 rising edges, mean period 1.21 ns from 100 ns on), VCTRL 0.133 V
  at 100 ns, DIV32 rose at 75.8 and 113.6 ns (about 26 MHz).
So at tt DIV32 does not stop with REF held either way, and the watchdog in the div32 domain sees
the loss: by its bound within (12 + 3) x 42 ns = 0.63 us at that DIV32 rate. The design does not
rely on that alone: were DIV32 to stop as well (not seen here; ss and ff were not run), no clock
would run in the logic and lock would hold; case ref_lost logs that run (lock held, EVENTS 0)
and does not count it as a pass. A detector that needs no clock at all (a timer in the cell)
would be the analog top's.

## What fails without each fix

Each fix taken out of a scratch copy of rtl/ibrim_ctrl.sv (under /tmp, not committed) and the
cases that guard it run there with cocotb (the bench of this revision):

| Fix taken out | Cases run | Result |
|---|---|---|
| the restart at standby's entry kept | restart_at_standby | FAIL: after the wake band 2 at N = 10 (the model expects band 4 at N = 8), ratio pins wrong |
| was_locked kept through standby in the wake's prep | standby_twice | FAIL: no relock within 100 cycles of the second wake, the trim off the held code |
| the ratio pins through the output flops | ratio_band_ovr, clk_en_gate | FAIL: the ratio pins changed a cycle before the park, one closed cycle at the new N, VCTRL moved -40.0 mV; ratio pins with lock, before ring_en |
| FAIL parks the loop | cal_fail_band, cal_fail_trim, fail_cause_state | FAIL: ring_en high in FAIL, pump_en high, vc_preset low, VCTRL not at the preset |
| pump_en and cap_iso a cycle after ring_en | standby_wake, standby_twice, standby_states, standby_reset | FAIL: ring_en, pump_en and cap_iso at the same cycle |
| RESET to STANDBY | standby_reset | FAIL: states RESET, PRESET_WAIT, STANDBY (ring parked by PRESET_WAIT here, so the state check fails, not a ring_en pulse) |
| PRESET_WAIT | preset_wait; tests/test_rtl_cold_lock.py::test_lock_after_a_time_out | FAIL: VCTRL 161 mV (from 0 V) and 45 mV (restart) off the preset while the ring ran; the measured plant raises ("7.0 mV off the preset") at the recalibration |
| FAIL_CAUSE cleared with cal_fail | cal_fail_band | FAIL: FAIL_CAUSE not cleared |
| the illegal state's cause | fail_cause_state | FAIL: FAIL_CAUSE not 5 |
| the lost-reference watchdog (outputs ungated, no recalibration) | ref_lost | FAIL: lock and clk_en high with clk_ref stopped, no recalibration when it came back |
| the gross rule | gross_lol | FAIL: lol 159 cycles after the jump against s (more than 100) |
| the band and trim pins held in standby | standby_states | FAIL: band or trim moved in standby (from PRESET_WAIT) |
| LOL_COUNT saturating | lol_count_sat | FAIL: 254, 255, then 1 at FAIL |
| the reset test from rst_n's fall | the reset test on a trim flop with no reset, clocked in reset | the new test 10 unknown bits, the old 0 |

In "RESET to STANDBY" the copy's RESET goes to PRESET_WAIT, whose ring is parked too, so the
copy shows no ring_en pulse; the case fails on the states (it asks for RESET then STANDBY). The
pulse of the old RTL came from RESET going straight to the band search.

## The model bench's rows

`signoff sim signoff/ibrim.toml model --corner ss --at ratio=10 --at standby=100e-6 -j 2` and the
same at tt (each with its own --out folder) give the
relock rows; the cold-lock row runs at its own points, without standby: `signoff sim
signoff/ibrim.toml model --corner ss --at ratio=10 -j 2` and the same at tt. All four on the working tree of
this revision, schematic with the drawn ring's extraction (other parts' uncommitted work in the
tree was in them too). The "before" figures are the CI run of the commit before this cut, as
README.md gives them (the old tree was not run here):

| Row, N = 10 | before (CI) | ss (this cut) | tt (this cut) |
|---|---|---|---|
| cold_lock_us | 11.23 at ss (band 0, 1120 cycles), 9.85 at tt | 12.19 (lock at cycle 1216: band 0, five windows, PRESET_WAIT 96) | 10.81 (lock at cycle 1078: band 2) |
| relock_us | 0.40 worst (tt, 125 C) | 0.35 (125 C), 0.34 (-40 C) | 0.40 (125 C), 0.34 (-40 C) |
| relock_freq_err_pct | 0.063 worst (ff, -40 C) | 0.057 (125 C), 0.047 (-40 C) | 0.062 (125 C), 0.036 (-40 C) |
| relock_phase_err_ps | 6.17 worst (ff, -40 C) | 5.55 (125 C), 4.46 (-40 C) | 5.94 (125 C), 3.55 (-40 C) |

The cold lock grows by PRESET_WAIT's 96 cycles (0.96 us) at every point and stays within the
specification's 15 us; the relock rows do not move with this cut (the wake's path, PUMP_PREP and
the enable retimer's cycle, is unchanged; ibrim.model.launch_cycles reads PREP_CYC). ff and the
ratios 6 and 8 were not run here. ibrim.model.sequence_cycles, which the model bench prints as a
diagnostic ("the RTL's fixed sequence 1120 cycles" at ss), does not count PRESET_WAIT yet: that
is the model's file; the logic bench and tests/test_rtl_cold_lock.py add PRESET_CYC themselves
while RTL_CONSTANTS lacks it. The hold's quiet is unchanged: PROBE_PER, BG_PER and the probe's
schedule did not change (the model reads them from the RTL), and the cold-lock runs read
rj_trim_ps 0.3652 ps and trim_spur_dbc -60.06 dBc at ss, 0.2217 ps and -64.53 dBc at tt (README's
figures before: 0.37 / 0.22 ps and -60.06 / -64.52 dBc).

## For the flow (not changed here)

The RTL's new crossings: ibrim_ref_watch's flops run on div32 and are cleared asynchronously by
a clk_ref flop (wd_clr, whose release meets a D of 0); ref_lost (a div32 flop) gates lock and
clk_en combinationally at the outputs and crosses into clk_ref through ibrim_sync2 (u_sync_lost);
wd_tog (a clk_ref flop) crosses into div32 through two flops. The ratio pins are now flops.
