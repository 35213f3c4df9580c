# ibrim

ibrim is a recirculating multiplying delay-locked loop (MDLL) for the clock spine of a wide
stacked-memory PHY, on the SG13G2 1.2 V CMOS process (the ihp-sg13g2 kit). It takes a 100 MHz
reference and delivers 600, 800 or 1000 MHz (N = 6, 8 or 10 ring cycles per reference cycle).
Every N cycles the ring oscillator's own edge is replaced, inside the ring's mux, by the clean
reference edge, so ring jitter stops accumulating; a tri-state PFD compares the two edges that
meet at the mux (each through a replica of its own mux path), and a charge pump integrates the
error on one capacitor that tunes the ring. The loop therefore has one pole, as the single-rate
discrete-time model of the recirculating DLL says (Jitter, Phase Noise and Spurs in Frequency
Multiplying Delay-locked Loops, section 5.3): the realignment error of cycle k+1 is (1 - beta)
times that of cycle k, with beta = N K_T Icp / C (K_T the ring period's sensitivity to VCTRL).
Every analog block is a hand-written transistor subcircuit and the loop closes on them in
ngspice; the controller (band search, offset trim, lock detection, standby, registers) is
SystemVerilog with a self-checking bench around the model's plant. The model bench measures the
blocks at each corner and runs the model (bandwidth, jitter, cold lock, relock), the pfd bench
reads the static phase error under mismatch, and the block benches (`make blocks`) give every
cell header's figures. The drawn layout comes next.

## Block diagram

```
 REF ------------------------------------------------------------+ (the mux's clean edge)
                                                                  v
  +---------+     +---------+  UP,DN  +------+  CP  +-----+ VCTRL +------+ OUT
  | sampler |     |   pfd   |-------->| pump |----->| lpf |------>| ring |---+--> outbuf ----> CLKOUT
  +---------+     +---------+         +------+      +-----+       +------+   |
    ^  ^  |         ^    ^               ^                       ^  |  |     +--> prescaler --> DIV32
    |  |  |         |    |             IBIAS <-- bias         SEL|  |FB|OWN,REFM
    |  |  |   REFD  |    | DIV                                   |  v  v     |
    |  +--+---------+----+----------------------------------- selcnt <-------+ OUT
    +-----+--------------+
          v
        EARLY     logic (ibrim_ctrl) sets band B, ratio N, pump current I, trim T, EN and ISO
```

| Cell (cells/) | Ports, in order | What it is |
|---|---|---|
| ibrim_bias | VDD VSS IBIAS | beta-multiplier with an rppd resistor and a start-up; sources ~20 uA into the pump |
| ibrim_ring | VDD VSS VCTRL REF SEL EN B3 B2 B1 B0 OUT FB **OWN REFM** | NAND realignment mux with its own window: a latch set at the ring's opposite edge (half a period ahead of its own edge) inside the cycle SEL arms, shut after the replaced edge by a takeover that hands m to the ring's own path (so m falls with the ring's timing), waiting for a late reference edge; two lightly starved inverters, 4-bit cap_cmim band bank with a holder on each off plate; FB is the ring node whose falling edge is the ring's own edge; OWN and REFM (ports added to the block list's) are half-width replicas of the mux's two NAND3 paths, always open, for the PFD and the sampler |
| ibrim_selcnt | VDD VSS CLK FB N1 N0 EN SEL DIV **OWN REFM REFD FREE** | TSPC Johnson counter, N = 6, 8, 10; SEL arms every Nth cycle (the ring opens and shuts its window inside it); DIV = NOR(OWN, window delayed), REFD = NOR(REFM, VSS): the same gate and load, so DIV and REFD meet as the edges meet at the mux (ports added for them); FREE high keeps the window shut, so the ring runs free (the logic's free_run, added) |
| ibrim_prescaler | VDD VSS IN EN OUT | five TSPC divide-by-2 stages (/32) |
| ibrim_pfd | VDD VSS REF DIV EN UP UPB DN DNB | tri-state PFD of two six-NAND flip-flops fed by edge pulses, delayed reset, EN retimed by REF; its REF is REFD in ibrim_core |
| ibrim_pump | VDD VSS UP UPB DN DNB IBIAS I2 I1 I0 T4 T3 T2 T1 T0 EN OUT | current-steering charge pump, Icp = 20 uA x (1 + I), trim T (two's complement, 1 % steps), replica buffer |
| ibrim_lpf | VDD VSS CP VCTRL ISO **PRE** | 3 pF cap_cmim and the standby isolation switch; PRE high ties CP (and VCTRL through the switch) to a preset, the Vgs of a small diode-connected nmos fed through an rppd resistor (0.61 to 0.67 V over the corners; the logic's vc_preset, added) |
| ibrim_sampler | VDD VSS REF DIV EARLY | arbiter (mutual-exclusion element: cross-coupled NAND3s) fed by two identical input stages with request latches, a metastability filter and an output latch that holds EARLY between decisions; re-armed by REF's falling edge; its REF is REFD in ibrim_core |
| ibrim_outbuf | VDD VSS IN OUT | four-stage inverter buffer into 200 fF |

ibrim_core (cells/ibrim_core.sp) connects them, with three pins added at the end of the block
list's: FREE (to the counter), PRE (to the lpf) and PEN (the pump's enable, the logic's pump_en;
EN, the logic's ring_en, gates ring, counter, prescaler and PFD). Each cell's header gives its topology, the reason
for each size and what was simulated. The schematics carry junction areas (computed by the
models) and wire-load estimates of 1 to 5 fF a net, marked as such.

The controller, rtl/ibrim_ctrl.sv (top ibrim_ctrl, the block list's ports plus two outputs:
free_run, which drives ibrim_core's FREE so the ring runs free during the band search, and
vc_preset, which drives PRE so VCTRL sits at its preset then; pump_en drives PEN): start-up
sequencer, binary band search (DIV32 edges counted in their own domain with a Gray-code counter
over 128 reference cycles), sampler-driven calibration trim and a slow background trim whose
dither gives lock and loss of lock, register block, standby. Its register map, states and
timings are in docs/notes/logic-first-cut.md and tb/README.md.

## Results

Every row of the specification, as the sign-off run of this release judges it: `signoff run
signoff/ibrim.toml` in CI (`bash .ci/run`) on a clean clone of commit 9c5290c (SIGNOFF OPEN, 17 of
26 spec items passed, faults 2 of 2; 40 minutes on 8 cores, 196 minutes of CPU). Source:
schematic = transistor netlists with wire-load estimates, no layout extracted yet; model = the
discrete-time model fed by schematic block runs at that corner (the model bench). "Worst" is the
worst over the corners (and the temperatures, ratios, mismatch samples) that the row runs at.
The loop runs at a 10 ps time step: near lock its figures lie within 0.6 ps of a 5 ps run, and a
large error during the start reads up to 4 % low (docs/notes/time-step.md).

| Row (the specification's words) | Limit | Figure | Source | Corner of the figure | Status |
|---|---|---|---|---|---|
| Output covered, slowest band, slow end (ring bench) | <= 600 MHz | 530.5 MHz | schematic | ff, -40 C | met |
| Output covered, fastest band, fast end (ring bench) | >= 1000 MHz | 1075.2 MHz | schematic | ss, 125 C | met |
| Adjacent bands overlap (ring bench) | >= 10 % | 47.8 % | schematic | ss, -40 C | met |
| Static phase error after trim, under mismatch (pfd bench) | <= 20 ps | 0.55 to 20.97 ps in 27 samples; 3 samples fail calibration | schematic, 10 mismatch samples a corner | tt 0.55 to 19.27 (10 of 10 within), ss 1.28 to 20.97 (9 of 10), ff 4.24 to 17.14 in 7 samples; at ff 3 samples' trim range does not reach the sampler's decision (margins -14.0 to -19.7 ps), so the row reads "not measured" | missed |
| Lock at typical (transistor loop) | <= 30 ps | 3.91 ps | schematic | tt | met |
| Lock, every corner (transistor loop) | <= 30 ps | 19.65 ps | schematic | ss (tt 3.91, ff 1.64) | met |
| Lock held, spread of the last 10 errors (transistor loop) | <= 5 ps | 28.52 ps | schematic | ss (tt 2.64, ff 1.13) | missed |
| Reference spur at 1.0 GHz (transistor loop) | <= -32 dBc | -33.40 dBc | schematic | ss (tt -47.99, ff -53.04) | met |
| Reference spur, stretch | <= -35 dBc | -33.40 dBc | schematic | ss | missed (stretch, gates nothing) |
| Power at typical, 1.0 GHz (transistor loop) | <= 12 mW | 1.82 mW | schematic | tt (ss 1.57, ff 2.12 in the same run) | met |
| Loop bandwidth, every corner and ratio (model) | 1 to 8 MHz | 1.45 to 6.76 MHz | model | 1.45 at ss, -40 C, N = 10; 6.76 at ff, 125 C, N = 8 | met |
| Peaking (model) | <= 1 dB | 0 dB | model | every point | met |
| Integrated random jitter 1 to 50 MHz (model estimate) | <= 8 ps rms | 0.68 ps | model estimate | ss (ff 0.60) | met |
| Random jitter, stretch (model estimate) | <= 5 ps rms | 0.68 ps | model estimate | ss | met (stretch) |
| Cold lock, band search and trim included (model) | <= 15 us | 11.22 us | model | ss, N = 10 (all 9.59 to 11.22) | met |
| Relock after 100 us of standby (model) | <= 1 us | 0.09 us | model | tt, 125 C | met (the model does not yet hold the capture range) |
| Frequency error 1 us after standby (model) | <= 1 % | 0 % | model | every point | met |
| Phase error 1 us after standby (model) | <= 30 ps | 0 ps | model | every point | met |
| Model against the transistor loop, phase step | <= 20 % | 474 % | model and schematic (agreement bench) | tt (ss 95.7, ff 168.6) | missed |
| Logic bench failures / cases / unknowns after reset | 0 / >= 6 / 0 | 0 / 15 / 0 | RTL (Icarus, cocotb, against the model) | - | met |
| Logic flow: violations, derate, slacks at slow and fast corners | 0, >= 5 %, >= 0 ns | - | - | - | not built |

The faults check plants two bugs in copies of the project and both are caught: fault-logic (a
wrong bit order in the band search's SAR; the logic bench fails) and fault-model-row (the pump's
reference diode with the UP mirror's finger count, Icp / 16; the relock-phase row fails).

The loop (benches/loop.sp, all transistors, 1.0 GHz, N = 10, I = 010) starts in the band that
the logic's search finds at ibrim_lpf's VCTRL preset (tt 0011, ss 0000, ff 0110) and at the trim
code that the calibration leaves (the pfd bench's search without mismatch: tt -3, ss -3, ff -9).
Its lock rows read the realignment error where it acts: on CLKOUT, the period that ends with the
replaced edge minus the mean of the cycle's N - 1 free-running periods; the PFD and the sampler
take the two edges that meet at the mux through replicas of its two paths, whose zero is now the
mux's within mismatch (docs/notes/static-phase-error-attempt-2.md: the PFD's enable flop loaded
REFD alone, and OWN read fbi, which is lighter in the selected cycle). Each corner starts late
(the capture range reaches much further on the late side: docs/notes/capture-range.md): at tt
the first errors are held near +290 ps, then settle to +1.3 ps; at ff near +239 ps, then settle
to +0.5 ps. At ss the error falls from +187 ps through zero to -21 ps, rises to +19.6 ps and
falls back through zero within the 40 cycles: a ringing that a one-pole loop does not have, so
lock_hold misses there. The agreement bench shows the same kind of state after a phase step: at
tt and ff the transistor loop's error alternates in sign (one-pole fit a = -0.38 and -0.57 where
the model has 0.84 and 0.81), at ss it settles faster than the model; the REF-to-output latency
depends on how early or late the reference edge meets the ring's own, which the model does not
hold (docs/notes/agreement-first-cut.md). The ring's period no longer follows REF's level (the
release's FB term is off the loop: docs/notes/replica-offset.md).

The spread and spur figures of the closed loop are from a noiseless transient: they are
deterministic (settling, ripple, realignment disturbance), not random jitter. Random jitter and
phase noise are estimates from simulated sensitivities and device noise in the model, and say so:
the model bench (at N = 10) times charge kicks on the ring's loop nodes against an unkicked copy,
runs .noise on the ring frozen at phases of its cycle and on the pump into VCTRL, and feeds the
model's jitter budget (benches/noise_runs.py, docs/notes/noise-first-cut.md). The phase noise by
source at typical (schematic; the CI run's model point tt, N = 10, the same point as `signoff
sim signoff/ibrim.toml model --corner tt --at ratio=10`; drawn by `python3 benches/plot_noise.py
RUN_FOLDER docs/plots/phase_noise_tt.png`):

![phase noise by source](docs/plots/phase_noise_tt.png)

The lock transient at typical (schematic, all transistors; from the CI run above, corner tt):

![lock transient](docs/plots/lock_tt.png)

## How to run it

On a fresh machine of this kind (ngspice, the ihp-sg13g2 kit under $PDK_ROOT, Icarus and the
`signoff` command installed):

- `make loop` runs the main job: the closed loop, all transistors, at typical (`make loop
  CORNER=ss` or `ff` for the others), through `signoff sim signoff/ibrim.toml loop --corner tt`.
  It says first that it takes one ngspice thread for about 25 minutes and prints nothing until
  the run ends; it then prints every row the bench feeds, draws the lock transient from what the
  run left into docs/plots/lock_tt.png, and exits with signoff's status. A missed row reads, for
  example, `row lock_hold, missed on the schematic: 5.74 ps (at most 5) at tt`, and `make` then
  exits non-zero after the plot is drawn.
- `make model CORNER=ss RATIO=10 STANDBY=100e-6` runs the model bench at that corner and point
  (block runs of ring, pump, lpf and bias, the capture runs of ring and counter for the
  realignment's factor, memory, zero offset, capture range and start-up periods, then the model;
  about 70 s a point, and about 35 s more at N = 10 and the corner's own temperature, where it
  also runs the noise runs for rj_ps).
- `make agreement CORNER=tt` runs the agreement bench (benches/agreement_bench.py): the model's
  beta and realignment terms from the model bench's block and capture runs, then the transistor
  loop (benches/loop.sp) from a launch run, settled (VCTRL within 0.5 mV over five cycles), a
  150 ps late step of REF, settled again, and a 150 ps early step back; step_error_pct, the
  whole-response comparison of the block list, the larger of the two steps; about 12 to 14
  minutes of one thread (docs/notes/agreement-second-cut.md).
- `make blocks CORNER=tt` (or `ss`, `ff`) runs the block benches at that corner through
  `signoff sim signoff/ibrim.toml BENCH --corner tt`: pump, lpf, bias, pfd_pulse, outbuf,
  prescaler (benches/<bench>.sp), the ring bench and the capture bench (the realignment's
  capture range, factor and memory, and K_T, benches/capture_bench.py; docs/plots/capture.png),
  and lpf, bias and the capture bench again at the corner's other temperature ends
  (`--at temp=...`). It prints every figure (`name = number`) and table line of
  each run and exits non-zero if any run fails; about 17 minutes of one ngspice thread at tt
  (the capture bench about 8, the ring bench about 6). No row reads the block benches or the
  capture bench, so `signoff run` does not run them. Every figure in the cell headers of
  ibrim_pump, ibrim_lpf, ibrim_bias, ibrim_pfd, ibrim_outbuf and ibrim_prescaler comes from them
  (docs/notes/block-benches.md).
- `make test` passes the tests: pytest (measurement code, the model), then `signoff run` on every
  configuration in signoff/ (the loop at three corners, the ring bench, the pfd bench over 10
  mismatch samples a corner, the model bench, the agreement bench, the logic bench, and the two
  planted bugs). The
  targets install the Python packages they use (numpy, scipy, matplotlib, pytest, cocotb, from
  PyPI); `.ci/run` calls `make test`. The whole of it takes about 40 minutes on 8 cores and about
  196 minutes of CPU in one run and 209 in a second run of the same commit's netlists (the budget is
  200: the three loops, the agreement bench and the pfd bench are most of it).

The other targets of the specification (`make layout`, `make datasheet`, `make sweep-standby`)
say that they are not built yet and fail.

## Sign-off

The project needs the `signoff` command: it is the project's sign-off, and the project writes no
runner, parser or judge of what it checks. Its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed stands on signoff/pending, the one list of
what is not met or not built yet, which CI prints. signoff/ibrim.toml includes the locked copy of
the specification's limits (signoff/ibrim.limits.toml, kept equal to ../shared/lock by
`rsync -rl --exclude pending ../shared/lock/ .`).

## Layout of the project

- cells/: one SPICE file a block, and ibrim_core.
- benches/: the ngspice decks (loop.sp, ring.sp, pfd.sp and the block benches) and their post
  scripts, the model bench (model_bench.py) and the agreement bench (agreement_bench.py); benches/dev/ holds the behavioural development view (behav_blocks.sp),
  swap.py, which closes the loop with chosen blocks behavioural (or none), and ring_drift.py. No
  row reads the development view.
- rtl/: the controller ibrim_ctrl (SystemVerilog); tb/: its cocotb bench against the model's
  plant, the reset test and the bench script (tb/README.md).
- ibrim/: the Python package: waveform reading, the measurement code (realignment error at the
  output, lock figures, reference spur, supply power) and the discrete-time model (model.py).
- tests/: pytest cases on synthetic signals with known answers (tests/cases/ for inputs the
  project writes, tests/fixtures/ for files from elsewhere, tests/faults/ for planted bugs).
- signoff/: the configuration, the locked limits and the pending list.
- docs/notes/: each design failure met so far, with its cause and fix; docs/plots/: small plots,
  each with the run that made it.
