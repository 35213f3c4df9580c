# The pump's trim and its own offset (second cut of ibrim_pump)

Cell: `cells/ibrim_pump.sp`. The row static_phase_error (pfd.static_phase_error_ps, at most 20 ps,
10 mismatch samples at each of tt, ss, ff) was missed in the clean-clone CI run of 7cf69cb (its pfd folders:
ff sample 2 at 20.39 ps, ff sample 9 failing calibration, the trim range not reaching the
sampler's decision by 13.9 ps). Three faults of the pump lay behind it: its trim is not
monotonic at the major carry, its own UP/DN offset changes sign with the corner, and at ff the
trim's reach is used up by the offset. This note records what was tried, what failed and why, and
the figures, each with the command and corner that made it.

All pfd-bench figures below are on the drawn ring's extraction (signoff's pfd bench simulates the
ring's layout; the pump, PFD, counter and sampler are schematics). Pump-only figures are
schematic. Dev probes (benches/dev/) run ngspice directly with the kit's corner sections (tt
1.20 V 27 C typ; ss 1.14 V 125 C wcs; ff 1.26 V -40 C bcs), one thread, the start-up file in
build/h/spinit/.spiceinit (the kit's OSDI models, as signoff writes it). The operating points are
those of benches/pfd.sp: tt band 0010 at VCTRL 0.595 V with I = 010, ss band 0000 at 0.777 V with
I = 101, ff band 0110 at 0.587 V with I = 010.

## 1. What was wrong (the committed cell of 7cf69cb)

- Trim: UP got 8*T3+4*T2+2*T1+T0 units (pmos copies joining the UP source) and DN got 16*T4 units
  (nmos copies joining the DN bank); 1 unit = 1 % of Icp. The DN MSB acts over the DN switch's
  on-time and the UP bits over the UP switch's, so T = -1 -> 0 (16 DN units off, 15 UP units
  off) is -1 unit only if the two on-times are equal. Under mismatch they differ by tens of ps:
  in the CI run's post zero lists (benches/dev/pfd_summary.py on
  that run's pfd folders) the zero stepped backwards at the carry in 3 of 10
  samples at tt, 5 at ss, 3 at ff.
- The pump's own static ratio at the operating points (benches/dev/pump_ratio.py with
  PUMP_CELL=build/h/ibrim_pump_orig.sp, UP or DN held on, T = 0): Iup/Idn - 1 = +1.22 % tt,
  -3.80 % ss, +3.76 % ff. Causes: the UP mirror's diode sat at Vsd = Vsg while the UP source sat
  at VDD - OUT - (switch drop), and copy A's drain sat at the diode's level while the DN bank sat
  at OUT - (switch drop): both mismatches follow VDD - Vsg - VCTRL, which changes sign between ss
  (0.777 V on 1.14 V) and ff (0.587 V on 1.26 V). Slope about -2 % per 100 mV of VCTRL.
- The same cell driven by ideal UP and DN pulses of the PFD's both-on width (509 / 720 / 369 ps)
  has its zero at DIV - REF = -9.2 / +28.5 / -19.0 ps (tt / ss / ff;
  benches/dev/pump_pulse_offset.py with PUMP_CELL=build/h/ibrim_pump_orig.sp).
- Without mismatch (benches/dev/pfd_nominal.py on the CI run's sample-1 decks, extraction): the
  zero at T = 0 sits at +21.0 / -13.0 / +30.7 ps (realignment error), and the search ends at
  T = -4 / +2 / -11.

## 2. Attempts (v1 .. v10; the cell of each attempt is kept in build/h/ibrim_pump_v*.sp where
named)

| # | Tried | What it gave | Cause | Kept or fixed |
|---|---|---|---|---|
| v1 | Trim on the UP side alone, offset binary: UP source 84 units plus 1, 2, 4, 8 (T0..T3 high) and 16 (T4 low) units, all pmos copies on pg, switched into nu; DN trim removed. Ratio loop: half-scale replica XMPR -> XSUR -> xr -> XSDR -> copy C, a transconductor comparing xr with vrep into pg (beside the half-scale diode). | pump_ratio: tt -0.09 %, ss -1.78 %, ff +0.21 %. | With one side held on, vrep is not at OUT (DN on at ss: vrep 1.04 V, the buffer's 60 uA sink cannot take the idle UP current of 139 uA), so the loop was referred to a wrong level. | Compare xr with OUT (v2). |
| v2 | xr against OUT. | tt -0.07 %, ss -1.26 %, ff +0.19 %. A step probe then showed xr at 0.13 V at ff, I = 2, taken for a second state. | The step probe's deck named a node "1.2" for the supply (EN, UPB and DNB floated). Found at v3, probe fixed. | Kept (restored at v5). |
| v3 | XSUR removed (its gate at 0 V was suspected of the second state). | tt -0.51 %, ss -2.17 %, ff -0.17 %. | Without XSUR the replica's pmos no longer sees the UP switch's drop (69 mV at ss, I = 5). | XSUR back (v5). |
| v4 | No XSUR; the transconductor compares xr with nu (the UP source's drain). | tt +0.41 %, ss -1.75 %, ff +1.01 %, and the VCTRL slope came back (+1.62 % at 0.50 V at tt). | Copy C's drain then sits a pmos switch drop above the DN bank's. | Dropped. |
| v5 | v2 again (XSUR, xr against OUT). Start-up probe (benches/dev/pump_loop_start.py) from all nodes at 0 V with the supply ramped, and from xr at VDD with pg at 0 V. | Every corner and I code ends on the operating point's state: no second state. xr - OUT at ss reached -50 mV at I = 5, -90 mV at I = 7. | The transconductor's correction (one-finger tails) ran short at ss. | Tails doubled (v6). |
| v6 | Tails two fingers each. | pump_ratio: tt -0.09 %, ss -1.02 %, ff +0.12 %. Step probe: 2 uA into xr settles within 2 % in 28 to 94 ns, overshoot at most 5 % (ff, I = 0). pfd bench at ff (8 samples): the trim's charge at -16 read 16 to 30 % more per unit than at +15; zero list: T = -1 -> 0 a jump of 13 ps in DIV - REFD against 2.3 ps a code. | The trim switches cut the unit sources: a switch of 31 units (T = +15 -> -16) kicked pg, and the UP current read -8 % 2 ns, -4 % 4 ns after it (benches/dev/pump_trim_kick.py at ff), that is, in the bench's next UP pulse. | Steer the units (v7). |
| v7 | Each trim unit steered to nu or, when off, to vrep (pmos pairs XSTk / XSTDk; T4 gets an inverter). | Kick probe at ff: at most -0.42 % after 2 ns, 0.05 to 0.28 % after 6 ns (the committed cell: +2.2 % at 2 ns, +0.67 % at 6 ns). | - | Kept. |
| v8 | The transconductor's tails gated by EN (idd_off at tt 138 -> 123 uA). pfd bench at all three corners (section 3). | See section 3. | - | Kept. |
| v9 | Transconductor inputs on nur (the replica pmos's drain) and nu (the UP source's drain). | ss -1.54 % (worse than -1.02 %). | Not resolved; the loop's remaining ss error is set by its gain where the pmos nears triode. | Reverted to v8. |
| v10 | With EN low the pmos pair conducted backwards from pg (pulled to VDD by XMPU) through its nmos mirror: idd_off 146 uA at ff (112 before). An EN switch under that mirror. | idd_off 112.3 uA at ff; ratios unchanged. | - | Kept: the cell now committed to the worktree. |

## 3. Figures

### The pump alone (schematic, `signoff sim signoff/ibrim.toml pump --corner C -j 1 --out build/h/pump_C`)

| figure (tt / ss / ff) | first cut (its header; pump_ratio with PUMP_CELL=build/h/ibrim_pump_orig.sp) | v10 |
|---|---|---|
| Icp at I = 0 / 4 / 7 (uA) | 20.15 / 23.37 / 19.15; 99.38 / 114.8 / 94.49; 157.8 / 181.5 / 150.1 | 19.92 / 23.23 / 18.72; 99.13 / 115.3 / 93.31; 158.1 / 183.5 / 148.9 |
| UP/DN - 1 at 0.6 V, I = 4 (%) | +0.32 / -1.18 / +2.58 | -0.17 / -0.35 / +0.06 |
| Window at I = 4 (V) | 0.23-1.03 / 0.295-0.93 / 0.21-1.105 | 0.23-1.05 / 0.295-0.945 / 0.21-1.14 |
| Worst deviation over 0.30-0.95 V (%) | 5.9 / 22.0 / 6.7 | 5.86 / 21.5 / 6.68 |
| Trim a code, I = 4 (% of Iup): 0 -> +15, 0 -> -16, carry -1 -> 0 | UP 0.993 / 0.989 / 0.994; DN 0.987 / 0.979 / 0.995; carry not measured | 0.993 / 0.989 / 0.994; 0.994 / 0.992 / 0.995; 0.994 / 0.991 / 0.995 |
| Supply at I = 4, idle / EN low (uA) | 316 / 363 / 301; 117 / 132 / 112 | 335.6 / 385.2 / 318.0; 117.5 / 132.2 / 112.3 |
| Leak into OUT with EN low (nA) | 0.78 / 10.0 / 0.09 | 0.71 / 10.8 / 0.17 |
| Replica node - OUT over 0.3-0.9 V (mV) | 5.4 / -24 / +33 | 7.2 / 2.3 / 38.5 |
| Iup/Idn - 1 at the loop's operating points (%) | +1.22 / -3.80 / +3.76 | -0.09 / -1.02 / +0.12 |
| Same, mismatch seeds 1..20: mean, sd (%) (pump_ratio_mc.py) | +1.29, 1.78 / -3.25, 1.35 / +3.78, 2.05 | +0.07, 1.79 / -1.06, 1.01 / +0.28, 1.97 |
| UP current 2 ns after a trim switch, worst (% of Iup) (pump_trim_kick.py) | 2.2 (ff) | 0.42 (ff), 0.33 (tt), 0.38 (ss) |

benches/pump.sp's item 3 now measures the MSB on the UP side (T4 moved there): its figure
trim_dn_pct became trim_msb_pct, and trim_carry_pct (T = -1 -> 0) was added; no row reads them.
The loop's step and start-up probes (benches/dev/pump_loop_step.py, pump_loop_start.py) on v10:
a 2 uA step into xr settles within 2 % in 29 to 94 ns with at most 5 % overshoot (ff, I = 0), at
every corner and I code; from all nodes at 0 V (supply ramped) and from xr at VDD with pg at 0 V
every run ends on the operating point (xr - OUT +6.4..-4.6 mV tt, +3.8..-62.7 mV ss over
I = 0..7, +8.1..+9.5 mV ff).

### Offset against T, with mismatch (extraction; benches/dev/pfd_trim_codes.py)

The probe takes a pfd bench sample's deck and measures one realignment at each of T = -16, -9,
-2, -1, 0, 1, 2, 9, 15 with DIV - REFD asked at 0 ps, the charge line from T = 0 at +-16 ps, and
each code's switching charge from a parked run taken out. Zeros as realignment error (ps):

| run | T = -16 | -9 | -2 | -1 | 0 | +1 | +2 | +9 | +15 | single-code steps (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| v10 tt sample 4 | -71.1 | -38.2 | -6.8 | -2.8 | +2.3 | +6.9 | +10.3 | +42.3 | +68.4 | 4.0 (carry 5.1), 4.6, 3.4 |
| v10 ss sample 4 | -96.8 | -56.5 | -12.6 | -4.3 | +2.4 | +8.1 | +15.3 | +55.4 | +89.7 | 8.3 (carry 6.7), 5.7, 7.2 |
| v10 ff sample 4 | -41.9 | -16.2 | +7.2 | +9.5 | +12.8 | +16.8 | +18.2 | +40.5 | +63.7 | 2.3 (carry 3.4), 4.0, 1.3 |
| v10 ff sample 3 | -81.4 | -58.2 | -41.1 | -38.3 | -34.3 | -31.8 | -29.9 | -11.4 | +7.6 | 2.8 (carry 4.0), 2.5, 2.0 |
| first cut tt sample 4 (CI deck) | -50.0 | -22.3 | +18.3 | +23.4 | +11.8 | +23.6 | +4.7 | +45.3 | +103.5 | 5.1, -11.7 (carry), +11.8, -18.8 |
| first cut ff sample 4 (CI deck) | -17.0 | -0.5 | +31.9 | +43.9 | +26.6 | +38.2 | +23.0 | +46.5 | +96.7 | 12.0, -17.3 (carry), +11.6, -15.2 |

Every v10 run is monotonic; its T = 0 point agrees with the charge line's own zero (tt 2.3
against 1.3 ps, ff sample 4 12.8 against 12.8, ss 2.4 against 2.7), which bounds the probe's
point error to about 1 ps. The first cut's rows are not a measure of its static trim: in that
cell a code change cuts sources on and off (the DN MSB's node ndt and the UP bits' pmos drains),
and the transient runs into the next cycles, which this probe (a code a cycle, 6 ns) reads as
charge; its T = 0 point lay 7.4 ps (tt) and 12.5 ps (ff) from its own charge line. The pfd bench
has the same structure (the trim switches 2 ns before the cycle it reads), so the first cut's
pfd figures carried part of that transient too.

### The pfd bench, 10 mismatch samples a corner (extraction)

`signoff sim signoff/ibrim.toml pfd --corner C -j 2 --out build/h/pfd_C`, C = tt, ss, ff;
summaries by `python3 benches/dev/pfd_summary.py build/h/pfd_C/spec/pfd`. Before: the CI run of
7cf69cb (that run's pfd folders). A netlist edit redraws every sample, so
the counts are not paired; the spreads are given.

| corner | samples | cal_fail | above 20 ps | static error max / mean (ps) | zero at T = 0 mean / sd (ps, samples) | trim step (ps) | carry backwards | sampler decision mean / sd (ps) | least trim cover (ps) |
|---|---|---|---|---|---|---|---|---|---|
| before (CI 7cf69cb) tt | 10 | 0 | 0 | 12.66 / 5.48 | +14.3 / 20.6 (10) | 4.44 | 3 | +5.3 / 4.8 | 28.5 |
| before (CI 7cf69cb) ss | 10 | 0 | 0 | 11.48 / 6.81 | -18.8 / 19.2 (10) | 6.85 | 5 | +3.5 / 5.5 | 46.9 |
| before (CI 7cf69cb) ff | 10 | 1 | 1 | 20.39 / 7.04 | +19.1 / 19.9 (9) | 2.76 | 3 | +4.1 / 5.0 | -13.9 |
| v8 tt | 10 | 0 | 0 | 15.85 / 6.94 | +6.9 / 18.0 (10) | 4.52 | 0 | +3.2 / 6.7 | 42.8 |
| v8 ss | 10 | 0 | 1 | 21.38 / 8.31 | +0.3 / 24.1 (10) | 5.75 | 0 | +0.2 / 8.2 | 49.5 |
| v8 ff | 10 | 0 | 0 | 14.55 / 6.66 | +9.4 / 20.9 (10) | 3.25 | 0 | +1.7 / 5.6 | 12.6 |
| v10 (final) tt | 10 | 0 | 0 | 11.38 / 6.75 | +9.9 / 24.5 (10) | 4.50 | 0 | +3.5 / 5.2 | 28.2 |
| v10 (final) ss | 10 | 0 | 0 | 11.79 / 7.20 | +0.7 / 27.2 (10) | 5.76 | 0 | +1.1 / 5.3 | 44.5 |
| v10 (final) ff | 10 | 0 | 0 | 16.21 / 7.59 | +14.0 / 28.9 (10) | 3.33 | 0 | +3.2 / 5.7 | 2.9 |

These rows are of the six-NAND-flop PFD and the earlier sampler; with the PFD's set/reset
latches and the wider sampler the clean-clone CI run of ef3be2c read the 30 samples at 0.253 to
17.775 ps, none failing calibration, and without mismatch at tt (`signoff sim signoff/ibrim.toml
pfd --corner tt --samples 0 -j 1 --out build/h/hdr/pfd0`) T = -2, the zero at T = 0 +12.87 ps,
trim step 4.54 ps, cover 63.8 ps.

"carry backwards": the post's zero list (in DIV - REFD) at T = -1 below the one at T = 0. The
v8 and v10 netlists differ only in two EN switches in the transconductor (nothing that acts with
EN high), yet ss sample 6 read 21.38 ps in v8 (its sampler decision at -14.2 ps) and the ss
maximum is 11.79 ps in v10: the redraw moves the sampler's and the PFD's mismatch, which set the
static error (the static error less |sampler decision| is at most 8.4 ps in every v8 and v10
sample, 1.5 to 2.9 ps on the mean: the bench's bracket and the trim's step). The zero's sd (24.5 / 27.2 / 28.9 ps in v10, 18.0 / 24.1 / 20.9 in
v8) moves with the redraw as much; the pump's own share is the mismatch sd of its ratio, 1.8 /
1.0 / 2.0 % (9 / 7 / 7 ps of the both-on time), the same as the first cut's.

### Without mismatch (extraction; benches/dev/pfd_nominal.py on each corner's sample-1 deck)

| | zero at T = 0 (ps) | search ends at | static error (ps) | trim cover (ps) |
|---|---|---|---|---|
| first cut tt / ss / ff | +21.0 / -13.0 / +30.7 | -4 / +2 / -11 | 5.75 / 6.07 / 3.70 | 59.0 / 88.1 / 16.3 |
| v10 tt / ss / ff | +14.9 / +9.7 / +18.2 | -1 / -1 / -4 | 5.19 / 1.86 / 3.15 | 69.7 / 92.3 / 44.3 |

(build/h/nom_C_ci and build/h/nom_C_v10; the first cut from the CI run's sample-1 decks.) The
remaining zero is common to the corners (+10 to +18 ps): the pump's share (next section) is
about +5 / -6 / +13 ps as realignment error (fit slopes -1.14 / -1.02 / -1.35), the rest the
PFD's and the sampler's timing.

### The pump's dynamic offset with ideal pulses (schematic; benches/dev/pump_pulse_offset.py)

| | zero at DIV - REF (ps), tt / ss / ff |
|---|---|
| first cut | -9.2 / +28.5 / -19.0 |
| v10 | -4.3 / +6.0 / -9.6 |
| v10, the set/reset-latch PFD's both-on widths 485 / 734 / 340 ps (`python3 benches/dev/pump_pulse_offset.py build/h/hdr/ppo_head`) | -4.1 / +6.2 / -9.6 |

UP and DN pulses of the PFD's both-on width (509 / 720 / 369 ps), 40 ps edges, DN starting dt
after UP and ending with it, T = 0, per-cycle charge steady from the first cycle. At ss most of
what is left is the static -1.0 % (-1.0 % of 720 ps is -7 ps of charge); at tt and ff it is the
switches' own timing and injection (the static ratio there is within 0.12 %).

## 4. Reach

The trim moves the zero by -16 steps (T = -16) to +15 steps (T = +15) from T = 0, one step
being 4.50 / 5.76 / 3.33 ps at tt / ss / ff (v10 means): -72.0..+67.5 / -92.2..+86.4 /
-53.3..+50.0 ps. The search reaches the sampler's decision d_s while the zero at T = 0 lies in
[d_s - 15 steps, d_s + 16 steps]. With the v10 means (d_s +3.5 / +1.1 / +3.2 ps, zero at T = 0
+9.9 / +0.7 / +14.0 ps) the margin from the mean zero is +65.6 / -73.9 ps (tt), +92.6 / -86.0 ps
(ss), +42.5 / -60.8 ps (ff): the reach covers mean + 3 sd for a zero sd up to 21.9 / 28.7 /
14.2 ps. With the PFD's spread cut to 10-12 ps sd (3 sd = 30-36 ps) it covers every corner,
ff included at today's mean (42.5 ps above it); today's sd (24-29 ps) is covered at ss only, and
at ff sample 3 (zero at -35 ps) the cover was 2.9 ps.

The step is no coarser than the first cut's (tt 4.50 against 4.44 ps, ss 5.76 against 6.85, ff
3.33 against 2.76 ps a code: the unit is the same 1 % of Icp; the step follows the UP on-time,
which now carries every bit). T stays 5 bits. A 6th bit would double the reach at the same step
(or keep the reach at half the step, 0.5 % units, which would also take about half a step off the
static error); it needs a port T5 on ibrim_pump (a 32-unit source steered like T4, with XMUP and
the unit counts scaled), the trim bus in ibrim_core, the logic's trim[5:0] (the SAR over six
bits from T = 0, the trim registers' fields, the background trim's range ends at -32 / +31), the
pfd bench's trim pins and its codes (+31 / -32), and ibrim.pfd (TRIM_MIN / TRIM_MAX, trim_zeros,
sar_trim). Not added: with the PFD's spread at its target the 5 bits reach, and the row is met
without it.

## 5. Open

- The zero's spread at T = 0 (sd 24-29 ps in v10) is the PFD's and the sampler's; with it, the
  5-bit reach at ff is marginal (2.9 ps of cover in ff sample 3). The PFD's spread at its target
  (sd 10-12 ps) leaves 42 ps of margin there.
- The pump's own offset left: -1.0 % at ss (the loop's gain is low where the UP source nears
  triode, 0.777 V on 1.14 V; xr - OUT -34 mV at I = 5) and a switching offset of about -10 ps
  (DIV - REF) at ff with ideal pulses. Comparing the replica's pmos drain with nu in place of xr
  with OUT (v9) made ss worse (-1.54 %).
- The common +10 to +18 ps zero without mismatch (the search ending at -1 / -1 / -4) is mostly
  not the pump's; it is not trimmed away by a built-in pump offset, since the PFD's timing is
  being reworked.
- The logic needs no change: the code's meaning (two's complement, T > 0 more UP charge, 1 % of
  Icp a code, T = 0 nominal) is the same, and ibrim.pfd.trim_zeros's model (T3..T0 as (T & 15)/15
  of code +15's charge, T4 as code -16's) is exact for the new cell, where all bits are UP units.
- Not measured: the switch drops and the replica buffer's step response (as before). The loop's
  transient on a start was not measured here either, and this note said it settled in under
  100 ns with xr held by XCX while EN is low: that was wrong. xr floats while EN is low (XSDR is
  open), and from there the ratio loop took about 200 ns to settle at ss (xr within 1.4 mV of
  its end 145 ns after EN), while its transconductor's inputs on OUT took about 22 fC from the
  loop capacitor at every start: VCTRL fell 7 to 12 mV, and the loop was not settled eight
  cycles after a start. docs/notes/pump-prep.md has the fix (the logic's PUMP_PREP, the
  transconductor on vrep) and the pump_start bench that measures it.
