# Standby's entry step on the isolated capacitor, and the model's wake

**What failed.** The model's wake (ibrim.model.wake_vctrl, relock_wake) isolated the capacitor at
the lock VCTRL and let it droop from there: the step that standby's entry leaves on the isolated
capacitor was not in it. ISO's rising edge takes charge out of the isolated side of the
transmission gate (its nmos and pmos channels and overlaps), and PEN's falling edge (the pump's
enable, the logic's pump_en, at the same REF edge) couples into CP while the gate is still
closing. The lpf bench measured ISO's edge only with the pump gated from the start at 0.6 V
(-0.83 mV at tt), a table line that nothing read, and no bench measured the entry as the logic
makes it.

**Cause.** The model took VCTRL at the start of standby to be the lock VCTRL. In the logic's
sequence (rtl/ibrim_ctrl.sv, STANDBY: ring_en falls first, and pump_en and cap_iso change one
reference cycle later, with the ring parked and no PFD compare in flight), the isolated
capacitor starts its droop about 0.8 to 1.1 mV below the lock VCTRL, at every corner and
temperature end.

**Fix.**
- The lpf bench (benches/lpf.sp, run 2) simulates the entry: the pump on (I = 4, T = 0, UP and DN
  idle) and ISO low from the operating point at the loop's lock VCTRL of the corner (tt 0.595 V,
  ss 0.777 V, ff 0.587 V), then at a REF edge PEN falls and ISO rises, each a flop's clock-to-Q
  later (the kit's sg13g2_dfrbp_1 Liberty at that corner, as the pump_start bench takes it),
  each an ideal 40 ps edge through 100 ohm and two inverters. iso_step_mv, signed, is VCTRL 3 ns
  after the REF edge less VCTRL at it. Table lines give ISO's edge alone (PEN held high) and the
  entry from 0.35, 0.6 and 0.85 V. The droop run and its ISO-edge table lines are as before.
- The model bench (benches/model_bench.py, entry_step) runs the same transient at each relock
  point (N = 10 with SIGNOFF_STANDBY set), at the point's corner and temperature, band, pump code
  (T = 0) and the VCTRL where the wake starts (the capture runs' VCTRL), and prints it as
  entry_step_mv. It feeds the step to the wake.
- The model: wake_vctrl and relock_wake take entry_step (V, signed). The capacitor starts the
  droop from v_lock + entry_step: v_iso = v_lock + entry_step + rate x standby, and then CP's
  share at ISO's release as before. The default is 0, for callers that do not measure it.
- The model bench also prints the same wake without the step (`* wake without the entry's step`),
  so one run gives the figures both ways.

**The step** (schematic; the drawn ring's extraction in the model bench; 22 Dec):

lpf bench, at the loop's lock VCTRL of the corner, pump code I = 4
(`signoff sim signoff/ibrim.toml lpf --corner tt --out build/helper-standby/lpf-tt`, and
`signoff sim signoff/ibrim.toml lpf --corner tt,ss,ff --at temp=-40,125 -j 2`):

| corner | temperature | VCTRL | iso_step_mv (entry) | ISO's edge alone | PEN's part |
|---|---|---|---|---|---|
| tt | 27 C | 0.595 V | -0.8433 | -0.8236 | -0.0197 |
| tt | -40 C | 0.595 V | -0.9429 | -0.9275 | -0.0154 |
| tt | 125 C | 0.595 V | -0.7411 | -0.7129 | -0.0282 |
| ss | 125 C (own) | 0.777 V | -0.8579 | -0.8558 | -0.0021 |
| ss | -40 C | 0.777 V | -0.9560 | -0.9547 | -0.0013 |
| ff | -40 C (own) | 0.587 V | -0.9289 | -0.8883 | -0.0406 |
| ff | 125 C | 0.587 V | -0.8448 | -0.7922 | -0.0526 |

From 0.35 / 0.6 / 0.85 V at tt, 27 C: -1.107 / -0.851 / -0.928 mV. Over the corners and ends:
-0.64 to -1.81 mV, the largest at 0.35 V at ff, 125 C. ISO's own edge is 94 to 100 % of the
step. VCTRL moved at most 0.008 mV over the 4 ns before the edge (the pump on and idle).

Model bench, at each relock point's own band, code and VCTRL
(`signoff sim signoff/ibrim.toml model --corner tt,ss,ff --at ratio=10 --at standby=100e-6
--at temp=-40,125 -j 2`, on 6ead8a7 with this change; the RTL as committed there. Run again
with -j 1 on 75192bc, this change on top of 32fcbba: every figure below, and every relock
figure in the next table, came out the same to the digit):

| point | band, I | VCTRL | entry_step_mv | VCTRL at wake, without / with the step |
|---|---|---|---|---|
| tt, -40 C | 3, 2 | 0.6714 V | -1.0826 | 0.6740 / 0.6730 V |
| tt, 125 C | 2, 2 | 0.6457 V | -0.7828 | 0.6889 / 0.6881 V |
| ss, -40 C | 0, 5 | 0.6404 V | -1.0527 | 0.6428 / 0.6418 V |
| ss, 125 C | 0, 5 | 0.7642 V | -0.8704 | 0.7867 / 0.7859 V |
| ff, -40 C | 6, 2 | 0.5875 V | -0.9258 | 0.5930 / 0.5921 V |
| ff, 125 C | 5, 2 | 0.6280 V | -0.7802 | 0.7062 / 0.7055 V |

The wake's VCTRL moves by (1 - c_cp / C) of the step (about 0.97 of it), because CP's share at
release is taken against the lower v_iso.

**Relock rows, old and new** (the same command. Old: the clean tree at 454ad49, whose figures
match the last CI run's to the digit. New: with this change. Each new run's no-step line gave the
old figures to the digit):

| point | relock_us old / new | relock_freq_err_pct old / new | relock_phase_err_ps old / new |
|---|---|---|---|
| tt, -40 C | 0.35 / 0.34 | 0.0325 / 0.0325 | 3.249 / 3.249 |
| tt, 125 C | 0.40 / 0.40 | 0.0617 / 0.0617 | 5.933 / 5.933 |
| ss, -40 C | 0.34 / 0.34 | 0.0360 / 0.0360 | 3.431 / 3.431 |
| ss, 125 C | 0.35 / 0.35 | 0.0570 / 0.0570 | 5.553 / 5.553 |
| ff, -40 C | 0.32 / 0.34 | 0.0630 / 0.0630 | 6.170 / 6.170 |
| ff, 125 C | 0.39 / 0.39 | 0.0349 / 0.0349 | 3.416 / 3.416 |

All three relock rows are still met: 0.40 us worst (tt, 125 C), 0.063 % and 6.17 ps worst
(ff, -40 C). The errors 1 us after the wake are unchanged to the printed digit. By then the wake
has settled to the pump's zero at the trim's two codes, which the step does not move.

The step moves the first offset at the mux about 10 ps earlier (the ring slower).
- At ff, -40 C the first offset goes from -146.4 to -155.8 ps, past the capture range's early
  end (-154.24 ps). The first cycle is now lost, and the relock comes two cycles later (first
  errors -251.5, +238.9, +27.7 ps before; -155.5 lost, -89.4, +163.7 ps now).
- At tt, -40 C the first cycle was lost before too (-178.3 ps, now -188.5 ps), and the relock
  comes one cycle earlier.

The entry transient costs 7.7 to 9.0 s of CPU per relock point.

**What fails without the fix** (a copy of the tree in /tmp with the reversal applied, not
committed):
- With v_iso = v_lock + rate x standby (the step left out of wake_vctrl),
  `python3 -m pytest -q tests/test_model_entry_step.py` gives 4 failed, 12 passed. The failures
  are the known-answer wake cases: v_wake 0.6 V where 0.6012 V is known, and a first offset of 0
  where -3.5 ps and +6 ps are known. The same 4 fail with the step's sign swapped, doubled, or
  halved.
- With the model bench's entry_step returning VCTRL before less VCTRL after (the sign swapped):
  5 failed, 11 passed (the known-charge cases at tt, ss and ff, ISO alone, and the negative
  coupling).
- The model bench on the clean tree prints no entry_step_mv. Its wake starts 0.7 to 1.0 mV high
  (the table above, to 0.1 mV). At ff, -40 C it keeps a first cycle that the entry's step puts
  outside the capture range, and reads the relock as 0.32 us for 0.34.

**Not done.**
- ISO's falling edge at the wake is not measured. The wake still takes CP's charge share alone
  there.
- The entry inside a PFD compare (the sequence before the logic's change) has no bench here.
- The lpf bench runs the loop's lock VCTRL of the corner at the temperature ends too, with the
  corner's Liberty clock-to-Q at every temperature. The model bench runs each point's own VCTRL,
  with the same clock-to-Q.
- The entry is simulated with T = 0, not the hold's trim code.
- Mismatch was not run.
- The wake bench (transistor loop) and the standby sweep still call relock_wake without the
  step.
