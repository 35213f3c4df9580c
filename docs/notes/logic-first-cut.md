# Logic: first cut (ibrim_ctrl, the model's core, the logic bench)

Files: `rtl/ibrim_ctrl.sv` (ibrim_ctrl with ibrim_sync2 and ibrim_edge_counter), `ibrim/model.py`,
`tests/test_model_core.py`, `tests/cases/ring_tt_temp_-40.txt` and `ring_tt_temp_125.txt` (the
ring bench's band tables at tt), `tb/` (cocotb cases, reset test, run script), the planted bug
`tests/faults/logic_sar_bit_order.patch`, and the bench `logic` and fault `fault-logic` in
signoff/ibrim.toml.

The second cut (the note "Logic: second cut") replaced the background trim's dither in LOCKED by
a hold with a periodic probe, bounded the recalibrations, made lol and cal_fail sticky, took the
overrides at a restart, added clk_en and registered the band decision (a trial of 138 cycles,
the cold lock 982); the figures below are the first cut's.

This note covers the first cut and its revision: a background trim after the calibration trim,
and lock and loss of lock from that trim's dither (section "Lock needed noise at the sampler").

What was run on the revision: `python3 tb/run_logic.py` (cocotb 2.1.0 on Icarus 13.0: 15 cases
and the reset test, about 13 s of one core); `signoff sim signoff/ibrim.toml logic --corner tt`
(rows logic_bench, logic_cases and logic_reset met: 0 failures, 15 cases, 0 unknown outputs);
`signoff validate signoff/ibrim.toml`; the planted bug applied with `patch -p1` to a copy of the
project and the same `signoff sim` there (row logic_bench missed: 14 of 15 cases failed; the
other two rows met); `python3 -m pytest -q tests/test_model_core.py` (20 passed); Yosys
`read_slang` and `synth` of the RTL (1364 generic cells, 187 flops, no latch; no kit mapping, no
timing); hand mutations of copies of the RTL, each run through `python3 tb/run_logic.py` (table
at the end). No ngspice run. All figures below come from the logic bench's run: the RTL against
the model, not transistors.

## Design failures met, causes, fixes

| # | What failed | Cause | Fix |
|---|---|---|---|
| 1 | Second run of a case (125 C after -40 C): COUNT read 41 where the model's preset count of the band was 38.4; with an offset of -110 ps the trim ended at -16 where +15 was due. | The bench's first run kept its clock and plant running into the second run (cocotb ends a test's tasks only with the test), so two plants toggled DIV32 and drove EARLY. | The bench's start of a run stops the previous run's clock and plant. |
| 2 | N = 6 and N = 8 runs calibrated for N = 10 (ratio pins 10). | The ratio was written in the first cycle after rst_n rose; the logic's reset release holds the registers for two clk_ref edges, so the write was lost. | The bench writes from the fourth cycle after rst_n; the RTL header states when registers take writes. |
| 3 | loss_of_lock: no lol within 400 cycles of a 25 % ring jump (N = 8, 125 C). | No loss of lock to find: the loop took the jump back by lowering VCTRL (band 4 x 1.25 still reaches 800 MHz at 0.35 V). The stimulus was too small. | The case jumps the ring 40 % (out of VCTRL's reach in that band). |
| 4 | registers: a restart with the band override on put free_run and vc_preset high for one cycle. | The restart went through BAND_SEARCH for one cycle before that state saw the override, and the outputs follow the state: VCTRL would have been tied to the preset for a cycle. | A new calibration with the band override on starts at SETTLE. |
| 5 | Lock needed noise at the sampler. | See the section below. | A background trim; lock and loss of lock from its dither. |
| 6 | registers (revision): with TRIM_OVR the trim pins kept the previous code through SETTLE, more than one code from the TRIM register. | The start code was loaded only on entering LOCK_DETECT, so the loop settled on another code first. | With TRIM_OVR the trim pins carry the TRIM register's code through SETTLE. |
| 7 | count_window, first version: COUNT 31 against 35 edges in band 3's window. | The case read the band pins in the first cycle of SETTLE, where they still show the last trial's band (the pins are flops, one cycle behind the state); the chosen band was 4. | The case reads BAND_FOUND. |
| 8 | standby_wake: the miss "lock fell or lol rose within 300 cycles of relock", though the trace showed lock high from the relock on. | The bench's record of the cycle in which the case saw lock can come after the case's own look (two coroutines at one falling edge), so the first record checked was the cycle before lock. | The check starts at the next cycle. |
| 9 | Mutations of the new rules that the first revised bench missed: the walk rule removed, the end rule removed, the relock credit after a wake removed, the one-code reach of the anchor removed. | The cases checked lol and relock against loose bounds (400 cycles, 100 cycles, 1500 cycles), which the other rules or a slower path also met; no case made a pattern where the anchor's reach matters. | loss_of_lock checks lol within four updates with the trim three or four codes down; standby_wake checks relock at the first update; trim_drift checks lol within two updates of the offset passing the trim's reach; the case lock_rules scripts the sampler update by update. |
| 10 | Found on reading the lock rule against a dither over three codes (no run showed it): the first rule made the new code the anchor when the trim left the anchor's reach, so a dither over three codes made an outer code the anchor, the dither about the middle code left its reach again every other step, and lock never rose. | The anchor jumped with the trim to the outer code. | The anchor becomes the code the step came from; lock_rules has a three-code pattern and one where the reach matters. |

### Lock needed noise at the sampler

- **What failed.** In the first cut, lock rose when, for 48 cycles, EARLY had not held one value
  for 24 cycles in a row. With a noiseless plant lock never rose: the first cut's case
  lock_detect_bounded recorded it (cal_fail after 3007 cycles, one retry). A quiet loop (small
  random jitter against a residual of a few ps) would never report lock, or would report loss of
  lock once locked.
- **Cause.** After the one-shot calibration trim the static error sits within half a trim step
  of the sampler's zero and nothing moves it, so EARLY holds one value; the rule counted EARLY's
  toggles, which only noise gave.
- **Fix.** A slow bang-bang background trim runs after the calibration trim, in LOCK_DETECT and
  LOCKED: every 32 cycles it votes EARLY over the last 16 of them and steps the trim one code
  (down when EARLY was high in more than half, up when low in more than half, not at a tie). At
  steady state the trim dithers between the two codes on either side of the sampler's zero and
  EARLY toggles, noise or not. Lock and loss of lock are read from the trim's steps, not from
  EARLY's run lengths. The cases now run with a noiseless sampler by default; cold_lock_noise
  keeps 3 ps rms (fixed seed) and trim_nearest 1.5 ps rms. The case lock_detect_bounded, which
  recorded the failure, now checks the lock detector's bound with an EARLY that toggles every
  cycle whatever the error: every vote ties, the trim does not step, lock never rises, one retry,
  cal_fail after 2733 cycles. The first cut's rule would have called that EARLY lock.

## Decisions

**The model's trim sign.** The loop equation is v_{k+1} = v_k - (Icp / C)(e_k - e_os), and a more
positive trim adds UP charge (VCTRL rises, the ring runs faster, the reference edge comes later
against the ring's own edge, e grows). For both to hold, the offset is e_os = e_pfd + T x
trim_step, and the loop settles at e = e_os. The model's docstring states it with that reason;
`test_positive_trim_raises_vctrl_and_the_settled_error` checks that one code more settles 5 ps
higher at a higher VCTRL and a faster ring. The RTL's trim follows from it: EARLY high in most
votes (e above the sampler's threshold) lowers T. The model also takes a drift of e_pfd (s per
reference cycle); `test_offset_drift` checks the one-pole lag drift / beta.

**Band search rule.** SAR over B3..B0, MSB first, free-running ring at the VCTRL preset (ibrim_lpf's preset, a diode's Vgs: 0.638 V at tt; the plant of the logic's bench takes 0.6 V, as in the first cut).
Each trial waits 8 cycles and counts DIV32 edges over 128 cycles against 4 x N. A trial keeps its
bit (the slower half) when count >= target, so the SAR ends on the slowest band B whose count
reached the target. B's own trial and B + 1's are always among the trials made (B's at its lowest
set bit, B + 1's at B's lowest clear bit), so without another window the search moves to B + 1
when its count lies nearer the target; ties, B = 0 and B = 15 keep B. The revision takes the
chosen band's count from its own trial (the register COUNT) instead of counting it again in a
fifth window: the fifth window is left only when the SAR ends on band 0, which no trial counted.
That saves 137 cycles in every other case. cal_fail when the count is more than target / 8 off
(3, 4 or 5 edges for N = 6, 8, 10, i.e. 12.5 %). Bands chosen in the bench: 7 at N = 6, 4 at
N = 8, 2 at N = 10, at -40 C and at 125 C, each among the model's nearest.

**Edge counting.** DIV32 (up to about 80 MHz) clocks a free-running 8-bit counter with a Gray copy;
the Gray value crosses into clk_ref through two flops and is decoded there; a window's count is
the difference of two samples 128 cycles apart. The counter is reset by rst_n directly, which is
safe because the ring and DIV32 are parked while rst_n is low and in the RESET state. The bench
records every rising DIV32 edge and checks COUNT exactly against the edges in the window that
the RTL header defines (the trial's band reaches the pins at cycle c1; the window holds the edges
in (t(c1) + 5.5 T, t(c1) + 133.5 T]). COUNT equalled that count in every run.

**Calibration trim.** SAR over the five trim bits in offset binary, from T = 0. Each trial settles
24 cycles (beta, from `beta()` of the model with the placeholder currents at the settled point,
is 0.14 to 0.32 on the bands the bench locks on and 0.10 to 0.42 over every band that reaches a
target; 0.9^24 = 8 % of a step remains at 0.10) and votes EARLY over 16 cycles. A trial keeps its
bit (more positive T) unless EARLY was high in more than half the votes. Of the final code u and
u + 1 (both among the trials) the one whose vote lay nearer 8 of 16 is chosen, then voted again:
cal_fail at +15 with EARLY low in more than half or at -16 with EARLY high in more than half
(still pushing). With a noiseless sampler the votes of u and u + 1 are 0 and 16, a tie, so u is
kept: the calibration's code is the lower one of the two around the sampler's zero, and the
background trim starts there. With sampler noise the nearer code's vote lies nearer half, and
trim_nearest checks that TRIM_FOUND is then the model's nearest code exactly.

**Background trim.** In LOCK_DETECT and LOCKED, an update every 32 cycles: the first 16 cycles
after a step are not voted (the step reaches the pins one cycle after the update and EARLY comes
through two flops, so the first voted EARLY is from about 13 cycles after the step: 0.86^13 =
14 % of the 5 ps step remains at beta = 0.14, 0.7 ps; 0.9^13 = 25 %, 1.3 ps, at 0.10); the
last 16 are voted. A residual in the votes can make a noiseless dither span three codes when the
sampler's zero lies within that residual of one code's offset; the lock rule accepts a dither
over three codes about the middle one. In the bench the dither took two codes where a case
checks it (trim_dither: codes 2 and 3 at N = 8, 125 C, 62 changes in 2000 cycles, every one 32 cycles
after the last; EARLY toggled 62 times, its longest run 34 cycles; standby_wake after the wake).

**The dither at the output.** Each trim step moves the static offset by about 5 ps, so at steady
state the offset is a square wave of +-2.5 ps about the sampler's zero with a period of 64
reference cycles (0.64 us, 1.56 MHz). In trim_dither (sampler offset 0, codes at -2 and +3 ps)
the realignment error stayed within -1.99 .. +2.99 ps, with means of -1.19 ps and +2.20 ps over
the cycles at each code (the loop settles within each 32-cycle half period). The square wave's
fundamental lies inside the loop's bandwidth target (1 to 8 MHz), so it reaches the output as
phase. By hand, not simulated: at 1 GHz, 2.5 ps is 15.7 mrad; the square wave's fundamental is
4 / pi of that, 20 mrad, which gives sidebands of about -40 dBc at +-1.56 MHz by the narrow-band
estimate. A slower update would lower the tone's frequency, not its level; a finer trim step
would lower the level.

**Lock and loss of lock.**

- Lock (LOCK_DETECT): lock rises at the update that makes the second reversal (a step the other
  way from the step before it; ties between do not count) with the trim within one code of an
  anchor. The anchor starts as the calibration's code; when a step takes the trim more than one
  code from it, the code the step came from becomes the anchor and the count of reversals starts
  again. So a two-code dither locks at the third update, 96 cycles after the calibration trim.
  LOCK_DETECT gives up after 512 cycles, recalibrates once, and the second time-out is cal_fail.
- Loss of lock (LOCKED): lol rises, lock falls and a new calibration starts (band search) when
  (a) four steps in a row go one way (the trim walked 4 codes, about 20 ps, with no reversal), or
  (b) the vote pushes past an end of the trim's range (up at +15, down at -16). The new
  calibration's trim then ends in cal_fail if the offset is still out of the trim's range
  (trim_drift: cal_fail 852 cycles after lol). lol stays high until lock rises again. An EARLY
  that holds one value steps the trim every update, so it trips (a) within 4 updates (128
  cycles) or (b) sooner: that is the long-run rule. The revision first kept a separate rule (EARLY
  one value for 256 cycles in a row) as well; it could never fire before (a) or (b), so it was
  removed. A DIV32 count is no loss-of-lock detector here: with realignment on, the select
  counter passes exactly N output edges each reference cycle whatever the ring's own frequency.
- Followed drift, by the rule's arithmetic (not run beyond 1 ps per 100 cycles): the trim can
  follow up to about one code per update (5 ps per 32 cycles); a drift at that rate or more walks
  the trim one way and trips (a).

**Standby.** From any state but RESET; ring_en 0, pump_en 0, cap_iso 1, band and trim held, lock
0, the background trim stopped with its history held (an update due in the cycle that enters
standby is not made). Wake goes straight to LOCK_DETECT with the loop closed when the last
calibration finished its trim; otherwise (standby during a band search, say) to a full
calibration. After a wake from LOCKED the anchor is the held code and one reversal is counted
already: the first update that reverses the held direction within one code gives lock again
(34 cycles after the wake in standby_wake); otherwise the count goes on as in a cold lock
detection.

**Register map** (8 bit, reg_addr[3:0], writes on clk_ref with reg_we, combinational read). The
revision changed TRIM_OVR, TRIM and COUNT and added TRIM_NOW.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CTRL | RW | [0] RESTART (write 1; reads 0), [1] BAND_OVR, [2] TRIM_OVR, [3] ICP_OVR | 0 |
| 0x1 | BAND | RW | [3:0] band override value | 0 |
| 0x2 | RATIO | RW | [1:0] ratio code; 11 ignored; a valid write restarts calibration | 10 (N = 10) |
| 0x3 | ICP | RW | [2:0] pump current override value | 2 |
| 0x4 | TRIM | RW | [4:0] trim start code for TRIM_OVR (two's complement) | 0 |
| 0x5 | STATUS | RO | [0] lock, [1] lol, [2] cal_fail, [3] calibrated, [7:4] state | - |
| 0x6 | BAND_FOUND | RO | [3:0] band found by calibration | 0 |
| 0x7 | TRIM_FOUND | RO | [4:0] trim found by the calibration trim (or the TRIM_OVR start code) | 0 |
| 0x8 | COUNT | RO | [7:0] DIV32 edges of the chosen band's window in the band search | 0 |
| 0x9 | TRIM_NOW | RO | [4:0] the trim code on the pins now (the background trim's) | 0 |

BAND_OVR and ICP_OVR put the register on the pins at once (BAND_OVR also skips the band search).
TRIM_OVR is no longer a forced trim: a calibration skips its trim search, the trim pins carry the
TRIM register's code through SETTLE, and the background trim runs from it; lock detection needs
the background trim's steps, so a trim held at a code would never report lock. Icp without
ICP_OVR comes from one table per ratio. The first cut held placeholders, I = 5 (N = 6), 3 (N = 8),
2 (N = 10); the model bench then chose I = 2, 3, 2 (docs/notes/model-first-cut.md), and the
bench's expectation follows the table.

**States** (STATUS[7:4]): 0 RESET, 1 BAND_SEARCH, 2 SETTLE, 3 TRIM, 4 LOCK_DETECT, 5 LOCKED,
6 STANDBY, 7 FAIL, 8 PUMP_PREP.

**The pump's prep (PUMP_PREP, added 21 Dec).** Before the loop closes, after every band search,
band override and wake, the logic holds the ring and the PFD (ring_en 0), joins the capacitor
(cap_iso 0) in the prep's first cycle, raises pump_en in its second and keeps it high for
PREP_CYC = 24 reference cycles before ring_en rises; after a band search VCTRL stays on its
preset through the prep. Reason: the pump's UP/DN ratio loop starts from its off state whenever
pump_en rises and takes about 200 ns to settle (at ss); with the PFD held every pump current
goes to its replica node, so the loop settles without charging VCTRL, and the first armed REF
edge meets a settled pump (the pump_start bench reads VCTRL's move over the prep at +0.19 to
+0.28 mV, aim 1 mV; docs/notes/pump-prep.md). Cost: 25 cycles (0.25 us) of every cold lock and
relock; no standby current. A failed band search goes straight to FAIL (its loop is not relied
on).

## Timings (reference cycles, the logic bench's run of the revision)

Cycles count falling clk_ref edges after rst_n rises; the cold lock includes the band search and
the trim. The specification's limit for the cold lock is 15 us, 1500 cycles.

| Phase | Cycles |
|---|---|
| reset release + RESET | 2 + 4 (BAND_SEARCH entered at cycle 6 after rst_n) |
| band search | 548 (4 windows of 137); 685 when the SAR ends on band 0 |
| pump prep | 25 (pump_en from its second cycle, ring_en 24 cycles after pump_en) |
| settle | 64 |
| calibration trim | 240 (6 votes of 40) |
| lock detection | 95 (lock at the third background update in every run) |
| cold lock, N = 6 | 978 at -40 C and at 125 C |
| cold lock, N = 8 | 978 at -40 C and at 125 C |
| cold lock, N = 10 | 978 at -40 C and at 125 C; 978 with 3 ps rms at the sampler (-40 C) |
| cold lock on band 0 (ring slowed, band 0 4 edges short of the target, N = 10) | 1115 (band search 685) |
| relock after 100 us of standby (N = 10, droop 1 mV per 100 us) | 59 after standby falls (the prep begins 3 cycles after it: two synchroniser flops, then the state) |
| standby during a band search, then wake | a full calibration: lock 975 after the wake |
| lol after a 40 % ring jump (N = 8, 125 C) | 87 after the jump (walk rule); lock again 973 after lol, on a slower band |
| lol with the offset drifting past the trim's range (N = 10, +1 ps per 100 cycles) | lol at cycle 3858, 57 cycles after the offset passed the trim's reach; cal_fail 877 after lol |
| cal_fail, ring at half speed (SAR ends on band 0) | 690 |
| cal_fail, ring at twice the speed (band 15) | 553 |
| cal_fail, band 0 7 edges short of the target | 692 |
| cal_fail, offset beyond the trim's range (+120 ps, -110 ps) | 882 |
| cal_fail, EARLY toggling every cycle (lock detection times out twice) | 2783 |

These are the logic bench's run of 21 Dec with the pump's prep (`python3 tb/run_logic.py`, 16
cases, none failed). Before the prep: cold lock 953, band 0 1090, relock 34 after standby falls,
lock again 948 after lol, cal_fail 857 (offset) and 2733 (EARLY toggling). The first cut's
figures, for comparison: cold lock 1042 at N = 6, 8 and 10 (3 ps rms at the sampler), relock 50
after the wake, lol 257 after the jump.

## What the bench catches and what it does not

No case fails; there is no listed miss. Mutations tried by hand on copies of the revised RTL,
each run through `python3 tb/run_logic.py` (failed cases of 15):

| Mutation | Failed | Caught by |
|---|---|---|
| the planted SAR bit-order slip (tests/faults/) | 14 | all but lock_rules |
| band decision inverted | 14 | all but lock_rules |
| trim decision inverted | 13 | all but count_window and lock_rules |
| Gray value used undecoded | 14 | all but lock_rules |
| band pins left unreset | 15, reset_unknowns = 4 | all |
| band search's B + 1 choice removed | 3 | cold_lock_n6, cold_lock_n10, count_window |
| a count window of 127 cycles for 128 | 6 | cold_lock_n8, loss_of_lock, registers, cal_fail_band, trim_dither, count_window (COUNT edge by edge) |
| a trial's wait of 9 cycles for 8 | 7 | cold_lock_n10, standby_wake, loss_of_lock, registers, trim_drift, cold_lock_noise, count_window (COUNT edge by edge) |
| calibration trim's choice between u and u + 1 removed | 1 | trim_nearest |
| calibration trim's settle of 8 cycles for 24 | 2 | cal_fail_band, trim_nearest |
| count tolerance target / 4 for target / 8 | 1 | cal_fail_band (7 edges short) |
| no fifth window for band 0 | 1 | cal_fail_band (COUNT of band 0) |
| background trim's direction inverted | 12 | |
| background trim's update every 16 cycles for 32 | 13 | |
| background trim's votes over the whole period (no settle) | 5 | loss_of_lock, registers, cal_fail_band, trim_drift, lock_rules |
| a tie voted as a step up | 1 | lock_rules |
| lock with no reversal needed | 3 | registers, lock_detect_bounded, lock_rules |
| the anchor's one-code reach removed | 1 | lock_rules |
| the anchor moved to the new code (the rule of failure 10) | 1 | lock_rules |
| a reversal not restarting the walk count | 9 | |
| walk rule removed | 2 | loss_of_lock, lock_rules |
| walk of 5 for 4 | 1 | lock_rules |
| end rule removed | 2 | trim_drift, lock_rules |
| relock credit after a wake removed | 1 | standby_wake |

Not caught:

- SETTLE of 16 cycles for 64: no case fails; on the bench's plants the calibration trim's first
  trial (24 cycles of settling before its votes) still decides as it does after 64. The margin of
  SETTLE is not tested.
- The hold of the background trim in the cycle that enters standby removed (an update due in
  that cycle is then made): no case puts standby on an update's cycle.
- The lock and loss-of-lock rules under sampler noise are checked on one run at 3 ps rms
  (cold_lock_noise: lock, then 3000 cycles with no lol) and two at 1.5 ps (trim_nearest, lock
  only), each with a fixed seed; no rate of false lol or of late lock is measured.
- Drift faster than 1 ps per 100 cycles is not run, nor a drift the other way.

## Open points

- The analog blocks need pins for free_run (select counter holds SEL low) and vc_preset (VCTRL
  tied to the preset); the README's block table does not list them yet.
- The pump currents per ratio are placeholders; the model's bandwidth and peaking rows will set
  them.
- The dither's tone (+-2.5 ps at 1.56 MHz, about -40 dBc by hand) is not simulated; a finer last
  trim step, or a dead band that holds the trim while votes stay balanced, would lower it (a dead
  band would need the lock rule to accept holds).
- There is no way to hold the trim at a chosen code: lock and loss of lock would then need a rule
  of their own.
