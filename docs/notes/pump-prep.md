# The pump settled before it drives (21 Dec)

Two failures met while giving the pump a settled start in the logic's own sequence, their causes
and fixes. Runs: schematic cells (the drawn ring's extraction where the ring is in the deck), one
ngspice thread a run, the project's corners (tt 1.20 V 27 C, ss 1.14 V 125 C, ff 1.26 V -40 C).

## 1. The pump's start took charge from the loop capacitor

**What failed.** Since the pump's UP/DN ratio loop came in (docs/notes/pump-trim.md), every start
of the loop pulled VCTRL 7 to 12 mV down in its first reference cycles (the agreement bench's step
runs, 21 Dec), so the agreement bench could not settle before its steps, and every wake from
standby met the same kick, which neither the model nor a transistor wake had seen.

**Cause, as measured.** The reading before these runs was that UP ran short until the ratio loop's
node xr had slewed, which only matters once the PFD pulses. The pump_start bench
(benches/pump_start.sp: the pump fed by the bias on the lpf's 3 pF at the loop's lock point, the
PFD held by its EN, the enables stepped as the logic steps them) showed the kick with the PFD held
and UP and DN off the whole time: VCTRL fell 7.35 / 7.43 / 7.57 / 7.68 mV at I = 2 / 3 / 5 / 7 at
tt (a development run of the bench with 16 cycles of prep, transconductor on OUT). So the charge
came from the pump's enable itself. Copies of the pump in the same deck (development runs at tt,
four codes each):

| variant | VCTRL's move by the first armed REF edge, I = 2 / 3 (mV) |
|---|---|
| the cell (transconductor inputs XMRN2, XMRP4 on OUT) | -7.35 / -7.43 |
| the transconductor's tails never gated (always on) | -6.49 / -6.58 |
| the replica buffer's inputs on a fixed source | -7.50 / -7.61 |
| the transconductor's OUT inputs on a fixed source | +0.07 / +0.09 |

The two input devices on OUT (nmos 8u/0.5u, pmos 2 x 8u/0.5u) change their channel charge as the
pump starts: with EN low xr floats (XSDR is open) and pg sits at VDD, so the pair is driven to one
side, and as the loop slews to its operating point their gate charge changes by about 22 fC, taken
from the loop capacitor. The ratio loop itself settles slowly from that state: at ss, I = 2, xr
slewed from 1.127 V (where it had floated) to 0.7715 V, within 1.4 mV of its end 145 ns after the
enable and within 0.2 mV after 185 ns (a development run with 40 cycles of prep).

**Fix.**
- The transconductor compares xr with vrep, the replica buffer's copy of OUT, in place of OUT
  (cells/ibrim_pump.sp: XMRN2 and XMRP4's gates). Its start-up charge lands on the replica buffer,
  which is always biased and holds vrep at OUT. vrep sits within a few mV of OUT at the operating
  points, a drain-voltage error well inside what the ratio loop corrects.
- The logic's PUMP_PREP (rtl/ibrim_ctrl.sv, state 8): before the loop closes, after every band
  search, band override and wake, the capacitor joins in the prep's first cycle, pump_en rises in
  its second and stays high for PREP_CYC = 24 reference cycles with the ring and the PFD held (UP
  and DN off, every pump current steered to vrep); then ring_en rises. 24 cycles: ss needs about
  19 for xr to come within 0.2 mV. Cost: 25 reference cycles (0.25 us) of every cold lock and
  relock; no standby current. The other way, keeping the ratio loop biased through standby, would
  cost about 20 uA of standby current and still leave pg's swing from VDD at every enable.

**Result** (`signoff sim signoff/ibrim.toml pump_start --corner tt,ss,ff`, 21 Dec, the committed
sequence and cell):

| corner | pump_start_dv_mv, I = 2 / 3 / 5 / 7 | xr's move over the last cycle (mV, worst) | largest excursion in the prep (mV) |
|---|---|---|---|
| tt | +0.066 / +0.090 / +0.137 / +0.189 | 0.0001 | +5.63 (I = 7) |
| ss | +0.169 / +0.197 / +0.246 / +0.283 | 0.0048 (I = 2) | -4.02 (I = 7) |
| ff | +0.065 / +0.089 / +0.139 / +0.193 | 0.0002 (I = 3, 7) | +8.21 (I = 7) |

The aim of 1 mV is met at every corner and code. The window runs from PEN's rise to the first
REF edge after EN's (25 reference cycles, EN a clock-to-Q after a REF edge as the logic raises
it). The ss figures hold 250 ns of the capacitor's
leakage at 125 C (about +0.035 mV a 100 ns there). The excursion inside the prep is the replica
buffer's input pair coupling vrep's start-up kick back onto OUT while the buffer recovers; it is
gone by the armed edge, and the ring and PFD are held while it lasts.

## 2. The loop bench started as the logic's flops start it did not settle (fixed: the enable retimer)

**What failed.** With the loop bench's EN moved to where the logic's ring_en flop puts it (a REF
rising edge plus the flop's clock-to-Q, 0.287 ns at tt from the kit's sg13g2_dfrbp_1 Liberty),
the loop at tt (a development run of the whole loop deck, 40 reference cycles, the pump's ratio
loop on vrep, trim -2, 21 Dec) lost the cycles of four REF edges (15.5, 45.5, 65.5, 75.5 ns), read
realignment errors of -185.7, +15.1, +438.3, +1036.4, +723.5 ps in its first cycles and DIV - REFD
of +1864 ps in its first, and at its end lock_error_ps 19.66, lock_spread_ps 13.15 (lock_hold's
limit 5 ps) and spur_dbc -29.5 (limit -32): two rows that the bench's earlier start meets.

**Cause, as measured** (short development runs of the loop deck at tt, 36 ns each):
- The parked ring starts at EN, not at a REF edge, when EN rises while REF is high or soon after
  REF fell: EN at 0.29 ns after REF's rise gave the first CLKOUT edge 0.89 ns after EN; with REF
  high at the operating point and falling at 0.525 ns, EN at 0.79 ns gave it at 1.715 ns.
- It waits for the next REF rising edge when EN rises a while after REF fell: EN at 1.5 ns or
  3.5 ns after that fall, or at 3.5, 4.5 or 5.0 ns with REF low from the start, gave the first
  CLKOUT edge at 6.34 to 6.41 ns, 0.81 to 0.89 ns after the REF edge at 5.525 ns (the same
  REF-to-CLKOUT delay as every replaced edge). Somewhere between 0.27 and 1 ns of REF low before
  EN, the mux's reference path stops launching the ring by itself.
- Started at EN a clock-to-Q after a REF edge, the ring's first own edge at the mux comes that
  clock-to-Q late against the next REF edge, beyond the early limit of capture (-135 to -190 ps),
  and the PFD, whose EN is the same signal, is armed inside REFD's edge pulse and reads a first
  error of nearly 2 ns.

**Tried.** ring_en on clk_ref's falling edge (committed in 9f78d48, taken back in 988b10f): EN
then rises 0.2 to 0.43 ns after REF's fall, where the ring still starts at EN (the tt case at
0.27 ns above), 5 ns before the REF edge it should meet (the agreement bench's launch run put
the ring's first window at 11.1 ns against the 15.5 ns it expects, and stopped).

**Fixed** (the note The loop started as the logic's flops start it: the enable retimer, in
these notes). ring_en is now retimed inside the analog IP: the select
counter samples it at REF's falling edge with a static flop and delays it by four long-channel
inverters, so that the ring, counter, prescaler, PFD and output buffer see it change 1.5 to
3.4 ns after REF's fall (the retimer bench at tt, ss, ff and both temperature ends), and the
parked ring starts from the next REF rising edge. The loop, agreement and wake benches now take
EN at the logic's timing (a clock-to-Q after a REF rising edge, through 50 ohm). The loop bench
with that start (`signoff sim signoff/ibrim.toml loop --corner C -j 1`, 22 Dec, schematic cells
and the drawn ring's extraction) lost no cycle and met its rows at tt (lock_error_ps 5.81,
lock_spread_ps 1.02, spur_dbc -47.25, power_mw 2.080), ss (1.07, 0.26, -49.18, 1.979) and ff
(4.26, 1.20, -45.33, 2.534).

## What the loop benches take as given

The loop and agreement benches start with PEN high from the operating point: the solved
operating point with the pump enabled is the state the prep ends on (xr within 0.01 mV of it a
cycle before the armed edge in the pump_start bench). The prep's transient itself is simulated
in the pump_start bench and in the wake bench (benches/wake_bench.py, whose deck starts with CP
and VCTRL apart and raises PEN 24 cycles before the ring's launch).
