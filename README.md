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
cell header's figures. The ring is drawn (layout/ibrim_ring.py) and judged on its own; it is not yet in the loop.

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
| ibrim_pfd | VDD VSS REF DIV EN UP UPB DN DNB | tri-state PFD of two six-NAND flip-flops fed by edge pulses, delayed reset, EN retimed by REF in a latch on REF's edge pulse (134 devices); its REF is REFD in ibrim_core |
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
signoff/ibrim.toml` in CI (`bash .ci/run`) on a clean clone of commit d6bd093 (SIGNOFF OPEN, 18 of
26 spec items passed, faults 2 of 2; the whole `.ci/run`, with signoff/ibrim_ring.toml, 39.0
minutes on 8 cores and 243.5 minutes of CPU on an 8-core AMD EPYC; docs/notes/ci-budget.md). Source: schematic = transistor netlists with wire-load estimates (the
drawn ring is judged on its own, below); model = the discrete-time model fed by schematic block runs at
that corner (the model bench). "Worst" is the worst over the corners (and the temperatures,
ratios, mismatch samples) that the row runs at. The loop runs at a 10 ps time step: near lock its
figures lie within 0.6 ps of a 5 ps run, and a large error during the start reads up to 4 % low
(docs/notes/time-step.md).

| Row (the specification's words) | Limit | Figure | Source | Corner of the figure | Status |
|---|---|---|---|---|---|
| Output covered, slowest band, slow end (ring bench) | <= 600 MHz | 504.5 MHz | schematic | ff, -40 C | met |
| Output covered, fastest band, fast end (ring bench) | >= 1000 MHz | 1025.1 MHz | schematic | ss, 125 C (2.5 % margin, before extraction) | met |
| Adjacent bands overlap (ring bench) | >= 10 % | 46.9 % | schematic | ss, -40 C | met |
| Static phase error after trim, under mismatch (pfd bench, at the loop's band and VCTRL) | <= 20 ps | 2.64 to 14.20 ps in 26 samples; 4 samples fail calibration | schematic, 10 mismatch samples a corner | tt 3.63 to 12.73 (9 samples; 1 fails calibration, margin -7.25 ps), ss 3.51 to 14.20 (10 of 10), ff 2.64 to 13.34 (7 samples; 3 fail calibration: the trim range does not reach the sampler's decision; the search without mismatch ends at -11 there), so the row reads "not measured" | missed |
| Lock at typical (transistor loop) | <= 30 ps | 2.20 ps | schematic | tt | met |
| Lock, every corner (transistor loop) | <= 30 ps | 2.20 ps | schematic | tt (ss 1.28, ff 0.64) | met |
| Lock held, spread of the last 10 errors (transistor loop) | <= 5 ps | 0.85 ps | schematic | ff (tt 0.81, ss 0.04) | met |
| Reference spur at 1.0 GHz (transistor loop) | <= -32 dBc | -40.04 dBc | schematic | ss (tt -40.34, ff -40.85) | met |
| Reference spur, stretch | <= -35 dBc | -40.04 dBc | schematic | ss | met (stretch) |
| Power at typical, 1.0 GHz (transistor loop) | <= 12 mW | 1.85 mW | schematic | tt (ss 1.78, ff 2.21 in the same run) | met |
| Loop bandwidth, every corner and ratio (model) | 1 to 8 MHz | 1.72 to 4.13 MHz | model | 1.72 at ss, -40 C, N = 6; 4.13 at ff, 125 C, N = 8 | met |
| Peaking of the output's jitter transfer (model) | <= 1 dB | 6.12 dB | model | ff, 125 C, N = 8 (9 of 18 points outside: tt at 125 C 1.69 to 2.06, ff 4.57 to 6.12; ss 0.30 to 0.61 and tt at -40 C 0.61 to 0.81 within) | missed |
| Integrated random jitter 1 to 50 MHz (model estimate) | <= 8 ps rms | 0.62 ps | model estimate, with rho and mu | ss (tt 0.57, ff 0.52) | met |
| Random jitter, stretch (model estimate) | <= 5 ps rms | 0.62 ps | model estimate | ss | met (stretch) |
| Cold lock, band search and trim included (model) | <= 15 us | 11.21 us | model, the trim search's outcome from the pfd bench's deck at each point's band, pump code and VCTRL (without mismatch) | ss, N = 10 (all 9.59 to 11.21) | met |
| Relock after 100 us of standby (model) | <= 1 us | 0.14 us | model | tt and ff, 125 C (the other four points 0.03 to 0.09 us) | met |
| Frequency error 1 us after standby (model) | <= 1 % | 0.037 % | model | ss, 125 C (others from 0.017 %) | met |
| Phase error 1 us after standby (model) | <= 30 ps | 3.69 ps | model | ss, 125 C (others from 1.64 ps) | met |
| Model against the transistor loop, late and early phase steps | <= 20 % | 13.98 % | model and schematic (agreement bench) | ss, the early step (tt 5.54, ff 13.33; the late steps 3.43, 7.58, 6.81 %) | met |
| Logic bench failures / cases / unknowns after reset | 0 / >= 6 / 0 | 0 / 15 / 0 | RTL (Icarus, cocotb, against the model) | - | met |
| Logic flow: violations, derate, slacks at slow and fast corners | 0, >= 5 %, >= 0 ns | - | - | - | not built |
| Fastest band's fast end, the drawn ring alone (signoff/ibrim_ring.toml in the same CI run, ring bench's fast end) | >= 1000 MHz | 906.2 MHz | extracted layout (packed, capacitance only) | ss, 125 C (ss -40 C 1020.6, tt 125 C 1217.1, tt -40 C 1404.0, ff 1568.1 and 1861.1) | missed |

**The drawn ring** (layout/ibrim_ring.py, `make layout`: the kit's PCells placed by a table, its
wires drawn by a table of routes; docs/notes/ring-layout.md) is 72.3 x 46.3 um (3348 um2); drc,
lvs and pex pass in signoff/ibrim_ring.toml. Its extraction holds 296.3 fF of wiring (a1 28.5 fF,
FB 26.8 fF, where the schematic estimates 2 fF each; the first draft held 464.3 fF), and the
fastest band at ss, 125 C runs at 906.2 MHz against the schematic's 1025.1 MHz (0.88): the band
plan is to be redesigned for the extracted wiring before the drawn ring goes into the loop
(first development runs of variants, the fixed caps out and the starved stages 1.3 times wider:
1045.7 MHz there, with f_low at 582 MHz at ff, -40 C; docs/notes/ring-layout.md). Every other row
above is still on the schematic with its wire-load estimates. The layout (the GDS of `make layout`
at commit d715f79, drawn by `python3 layout/plot_layout.py build/layout/ibrim_ring.gds
docs/plots/ring_layout.png`; the logic rows on the left, a1's and FB's capacitor arrays on the
right, each beside its switches):

![the drawn ring, packed](docs/plots/ring_layout.png)

The faults check plants two bugs in copies of the project: fault-logic (a wrong bit order in the
band search's SAR) is caught by the logic bench; fault-model-row (the pump's reference diode with
the UP mirror's finger count, Icp / 16) is caught by the cold-lock row that it names: the patched
copy's loop settles in 80 to 487 cycles, past the logic's SETTLE_CYC of 64, and the model's cold
lock misses at all nine points (the CI run of d6bd093, as those of e393acf, a3739ae and 7ce7bfe: faults 2 of 2; until then a listed miss,
its cold lock 10.34 to 14.92 us under the row's 15 us).
signoff/ibrim_ring.toml plants one more, fault-layout: the layout script without the TopVia1 of
each bank's node landing, so both capacitor arrays are cut off from a1 and FB; the cell stays
DRC-clean and lvs catches it (`signoff run signoff/ibrim_ring.toml`, after the CI run of
d715f79: faults 1 of 1).

**The realignment.** The ring's mux (cells/ibrim_ring.sp; docs/notes/realignment-window.md) opens
its own window at its opposite edge, half a period ahead of its own edge, inside the cycle that
the counter's SEL arms, waits for a late reference edge, and hands m back to the ring's own path
(the takeover) right after the replaced edge, so that m falls with the ring's own timing. The
first mux opened its window from FB's rise through the counter's gates: at ss it reached the
reference path only ~110 ps ahead of the own edge, an early edge was held to the opening and the
ring's phase was not restarted, and that state of several reference cycles was the ringing of the
ss loop. The capture bench (`signoff sim signoff/ibrim.toml capture --corner C`, schematic, at the
band and VCTRL of lock at 1.0 GHz; `make blocks` runs it) reads:

| corner | capture_early_ps (aim <= -250) | capture_late_ps (aim >= 250) | realign_factor (aim 1 +- 0.05) | realign_memory_ps (aim <= 1) | realign_pattern_ps | replica_skew_ps (aim within 3, on the extraction) |
|---|---|---|---|---|---|---|
| tt, band 2 | -184.4 | +384.6 (every late point captured) | 1.187 | 1.52 | 3.81 | 3.29 |
| ss, band 0 | -109.0 | +380.8 (every late point) | 1.014 | 1.36 | 3.66 | 4.01 |
| ff, band 6 | -172.8 | +374.3 (every late point) | 1.348 | 2.31 | 4.15 | 2.14 |
| tt, -40 C | -176.1 | +393.2 | 1.185 | 1.25 | 3.63 | not run |
| tt, 125 C | -187.4 | +377.7 | 1.190 | 1.63 | 4.15 | not run |
| ss, -40 C | -160.4 | +409.2 | 1.036 | (4.0 on the old definition) | not run | not run |
| ff, 125 C | -187.3 | +378.0 | 1.345 | (5.0 on the old definition) | not run | not run |

(replica_skew_ps: the capture bench since 20 Dec, `signoff sim signoff/ibrim.toml capture --corner tt,ss,ff` on the schematic, the same figures otherwise; OWN falls after n1 by 3.3 / 4.0 / 2.1 ps and REFM after n2 by 2.2 / 3.3 / 1.3 ps at tt / ss / ff.) (Runs of 20 Dec, `signoff sim signoff/ibrim.toml capture --corner tt,ss,ff` and `--corner tt --at
temp=-40,125`, with the sweeps at the VCTRL where ring and counter run at 1.0 GHz (tt 0.6381 V,
ss 0.8054 V, ff 0.6289 V, 3 to 19 mV above the ring alone's lock point; capture_vctrl_v); the last
two rows from earlier runs at the ring alone's lock point, on the definition of the memory as
the free-period deviation of largest magnitude. The memory is the block list's: the largest
spread of a free period over offsets of +-100 ps; the pattern the free periods' fixed part at the
offset of zero displacement. The plot below is from the tt, ss and ff runs of the table, drawn by
`python3 benches/plot_capture.py RUN_TT RUN_SS RUN_FF docs/plots/capture.png CAPTION`, each RUN
the run's folder build/signoff/ibrim.sim.capture/spec/capture/C, at commit a6b5be2.)

The late side is met; the factor at ss only; the early side and the memory are missed (the memory by 0.25 to 1.3 ps on its definition). The mux's
own memory is gone (the first free period after a replaced edge lies within 1 ps of the others in
the development probe); what remains is the starved stages': an early edge finds FB and a1 not
yet settled from the previous half period, so the replaced edge comes earlier still (the factor
above 1, largest early), and an edge that reaches m before FB has fallen makes a runt that the
buffer to OUT does not pass (the early limit). The last four rows are the corners' other
temperature ends (`--at temp=T`): the factor follows the corner, not the temperature.

![realignment: displacement against offset](docs/plots/capture.png)

**The loop** (benches/loop.sp, all transistors, 1.0 GHz, N = 10) starts in the band that the
logic's search finds at ibrim_lpf's VCTRL preset (tt 0010, ss 0000, ff 0110), 45 to 50 mV above
its ring-alone lock point (the reference edge then comes late, which the ring waits for), at the
logic's pump code (I = 010, and 101 at ss: on band 0000 the logic doubles the current, ICP_BAND0,
where the slow ring locks with its least gain, so that beta at ss is 0.18 in place of 0.09) and at
the trim code that the calibration leaves (the pfd bench's search without mismatch at the loop's
band and settled VCTRL: tt -5, ss +4, ff -11 with the PFD's enable latch;
docs/notes/pfd-operating-point.md, docs/notes/pfd-enable-latch.md). Its lock rows read the
realignment error on CLKOUT: tt falls from +224 ps to +1.4 ps, ff from +280 ps to -0.2 ps, ss from
-108 ps to +1.2 ps within 20 cycles (the CI run of ed1b876); lock_hold is met at every corner
(docs/notes/lock-attempts.md, attempt 5), and the spur meets its stretch limit at every corner.

**The model** carries the realignment factor rho, the memory slope mu and the zero offset x0 that
the capture runs measure at the corner (at the band of lock at 1.0 GHz and the VCTRL where ring
and counter run at that period; at N = 6 and 8 borrowed from
N = 10's band, which the bench's realign_ratio and realign_band say), and since 20 Dec their
measured curve: the displacement and the next own edge's shift at every captured and held point,
out to +300 and -210 ps, piecewise linear, which the recursion takes in place of the straight
rho and mu (the linearised bandwidth and peaking keep the fitted rho and mu). Beyond the early
limit the capture runs find two kinds of point: held ones at ss (the edge waits at the window's
opening and the ring restarts from it) and stalls at tt and ff (the edge is lost and the cycles
after it garbled); a cycle beyond the last whole point before a stall is lost in the model, and a
side with no stall has no limit (docs/notes/model-realignment.md). The output's jitter transfer
over all N edges gives peaking_db; the wake has CP's charge share at ISO's release, the ring's
first periods after EN and that range, and the ring is measured at the wake's VCTRL where that
lies outside its other points. On these definitions peaking misses at tt and ff (the output's
transfer peaks even with a clean replacement, growing with the per-cycle gain), and the relock
rows are met at every point. The cold lock misses (prints nan) when the loop's settling runs past
the logic's SETTLE_CYC, or when the logic's trim search ends in cal_fail: at each of the row's
points the model bench runs the pfd bench's deck (benches/pfd.sp) at that point's band, pump code
and VCTRL, without mismatch, and runs the logic's search on its points (ibrim.pfd.trim_cal_fails;
mismatch is the static-phase-error row's, on the pfd bench). Checked once on the transistors (`make wake CORNER=C`, not in CI,
docs/notes/wake-check.md): the transistor loop relocks after 100 us of standby in 0.23 us at tt
and 0.13 us at ss (model 0.08 and 0.16 us at the time), but at ff it does not relock within 30
cycles where the model relocks in 0.06 us: the model's wake is optimistic there; at ff, 125 C
(20 Dec, the measured curve in the model) the transistors relock in 0.10 us and the model in 0.14
us. The agreement bench (150 ps late and early steps of REF, each from a settled loop, `make
agreement`; the CI run of e393acf, with the measured curve and the capture runs at the VCTRL
where ring and counter run at 1.0 GHz, schematic): tt 5.54 %, ss 13.98 %, ff 13.33 %, met (41.89,
42.59 and 62.36 % with the straight rho at the ring alone's lock point in the CI run of 7ce7bfe;
docs/notes/agreement-second-cut.md, sections 6 and 7).

The spread and spur figures of the closed loop are from a noiseless transient: they are
deterministic (settling, ripple, realignment disturbance), not random jitter. Random jitter and
phase noise are estimates from simulated sensitivities and device noise in the model, and say so:
the model bench (at N = 10) times charge kicks on the ring's loop nodes against an unkicked copy,
runs .noise on the ring frozen at phases of its cycle and on the pump into VCTRL, and feeds the
model's jitter budget (benches/noise_runs.py, docs/notes/noise-first-cut.md); since 20 Dec the
budget carries the realignment terms rho and mu (development runs at N = 10: rj 0.52 to 0.62 ps,
0.55 to 0.63 ps with a clean replacement; docs/notes/model-realignment.md). The phase noise by source at typical (schematic; the CI run's model
point tt, N = 10, the same point as `signoff sim signoff/ibrim.toml model --corner tt --at
ratio=10`; drawn by `python3 benches/plot_noise.py RUN_FOLDER docs/plots/phase_noise_tt.png`):

![phase noise by source](docs/plots/phase_noise_tt.png)

The lock transient at typical (schematic, all transistors; from the CI run above, corner tt):

![lock transient](docs/plots/lock_tt.png)

## How to run it

On a fresh machine of this kind (ngspice, the ihp-sg13g2 kit under $PDK_ROOT, Icarus and the
`signoff` command installed):

- `make loop` runs the main job: the closed loop, all transistors, at typical (`make loop
  CORNER=ss` or `ff` for the others), through `signoff sim signoff/ibrim.toml loop --corner tt`.
  It says first that it takes one ngspice thread for about 15 to 25 minutes and prints nothing until
  the run ends; it then prints every row the bench feeds, draws the lock transient from what the
  run left into docs/plots/lock_tt.png, and exits with signoff's status. A missed row reads, for
  example, `row lock_hold, missed on the schematic: 5.74 ps (at most 5) at tt`, and `make` then
  exits non-zero after the plot is drawn.
- `make model CORNER=ss RATIO=10 STANDBY=100e-6` runs the model bench at that corner and point
  (block runs of ring, pump, lpf and bias, the capture runs of ring and counter for the
  realignment's factor, memory, zero offset, capture range and start-up periods, then the model;
  about 55 s of one thread a point, and about 30 s more at N = 10 and the corner's own
  temperature, where it also runs the noise runs for rj_ps; its `* ngspice runs:` line gives the
  CPU by kind of deck).
- `make agreement CORNER=tt` runs the agreement bench (benches/agreement_bench.py): the model's
  beta and realignment terms from the model bench's block and capture runs, with the transistor
  loop's launch run (benches/loop.sp) beside them, then two runs of the transistor loop side by
  side, each settled from its preset (VCTRL within 0.5 mV over five cycles) before its step, a
  150 ps late step of REF in one and a 150 ps early step in the other; step_error_pct, the
  whole-response comparison of the block list, the larger of the two steps; two ngspice
  threads for about 11 (tt, ff) or 9 (ss) minutes after about 2 minutes of one
  (docs/notes/agreement-second-cut.md, docs/notes/ci-budget.md).
- `make wake CORNER=tt` checks the model's wake once on the transistors (benches/wake_bench.py):
  the model bench's block and capture runs and the model's wake after 100 us of standby, then the
  loop deck started parked with VCTRL at its droop and CP at its standby level, 30 reference
  cycles; both error sequences and relock times are printed; about 20 minutes of one thread; not
  part of CI (docs/notes/wake-check.md).
- `make blocks CORNER=tt` (or `ss`, `ff`) runs the block benches at that corner through
  `signoff sim signoff/ibrim.toml BENCH --corner tt`: pump, lpf, bias, pfd_pulse, outbuf,
  prescaler (benches/<bench>.sp), the ring bench and the capture bench (the realignment's
  capture range, factor and memory, and K_T, benches/capture_bench.py; docs/plots/capture.png),
  and lpf, bias and the capture bench again at the corner's other temperature ends
  (`--at temp=...`). It prints every figure (`name = number`) and table line of
  each run and exits non-zero if any run fails; about 14 minutes of one ngspice thread at tt
  (the capture bench about 8, the ring bench about 3). No row reads the block benches or the
  capture bench, so `signoff run` does not run them. Every figure in the cell headers of
  ibrim_pump, ibrim_lpf, ibrim_bias, ibrim_pfd, ibrim_outbuf and ibrim_prescaler comes from them
  (docs/notes/block-benches.md).
- `make layout` draws the ring's layout (layout/ibrim_ring.py, KLayout's Python with the
  kit's PCells) into build/layout/ibrim_ring.gds, with the schematic that LVS compares with it
  (the cell less its wire-load estimates); a few seconds (layout/README.md,
  docs/notes/ring-layout.md).
- `make test` draws the layout, then passes the tests: pytest (measurement code, the model), then
  `signoff run` on every configuration in signoff/: signoff/ibrim.toml (the loop at three
  corners, the ring bench, the pfd bench over 10 mismatch samples a corner, the model bench, the
  agreement bench, the logic bench, and the two planted bugs) and signoff/ibrim_ring.toml (drc,
  lvs and pex of the drawn ring, the ring bench's fast end, benches/ring_high.sp, on its
  extraction, and the planted layout bug). The
  targets install the Python packages they use (numpy, scipy, matplotlib, pytest, cocotb, from
  PyPI); `.ci/run` calls `make test`. The whole of it took 39.3 minutes on 8 cores and 245.1
  minutes of CPU (user plus sys) on a quiet 8-core AMD EPYC for 7ce7bfe (34.9 and 223.6 for
  a3739ae, the same benches; 37.7 and 234.7 for ed1b876; 74.0 and 284.0 for d715f79 on a slower
  machine). The aims are 30 minutes and 150 CPU-minutes, missed (docs/notes/ci-budget.md,
  attempt 3).

The other targets of the specification (`make datasheet`, `make sweep-standby`) say that they are
not built yet and fail.

## Sign-off

The project needs the `signoff` command: it is the project's sign-off, and the project writes no
runner, parser or judge of what it checks. Its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed stands on signoff/pending, the one list of
what is not met or not built yet, which CI prints. signoff/ibrim.toml includes the locked copy of
the specification's limits (signoff/ibrim.limits.toml, kept equal to ../shared/lock by
`rsync -rl --exclude pending ../shared/lock/ .`).

## Layout of the project

- cells/: one SPICE file a block, and ibrim_core.
- layout/: the drawn ring's script (ibrim_ring.py; its GDS goes to build/layout/).
- benches/: the ngspice decks (loop.sp, ring.sp, pfd.sp and the block benches) and their post
  scripts, the model bench (model_bench.py), the agreement bench (agreement_bench.py), the capture
  bench (capture_bench.py) and the wake bench (wake_bench.py); benches/dev/ holds the behavioural development view (behav_blocks.sp),
  swap.py, which closes the loop with chosen blocks behavioural (or none), ring_drift.py and realign_probe.py (the realignment per offset). No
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
