# ibrim

ibrim is a recirculating multiplying delay-locked loop (MDLL) for the clock spine of a wide
stacked-memory PHY, on the SG13G2 1.2 V CMOS process (the ihp-sg13g2 kit). It takes a 100 MHz
reference (duty cycle 40 to 60 %) and delivers 600, 800 or 1000 MHz (N = 6, 8 or 10 ring cycles per reference cycle).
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
cell header's figures. The ring is drawn (layout/ibrim_ring.py), judged on its own (DRC, LVS,
extraction), and every bench runs its extraction (capacitance only) in place of its schematic.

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
| ibrim_selcnt | VDD VSS CLK FB N1 N0 EN SEL DIV **OWN REFM REFD FREE REF ENI ENR RSTN** | TSPC Johnson counter, N = 6, 8, 10; SEL arms every Nth cycle (the ring opens and shuts its window inside it); DIV = NOR(OWN, window delayed), REFD = NOR(REFM, VSS): the same gate and load, so DIV and REFD meet as the edges meet at the mux (ports added for them); FREE high keeps the window shut, so the ring runs free (the logic's free_run, added); REF, ENI, ENR and RSTN (added) are its enable retimer: ENR = ENI (the logic's ring_en) sampled at REF's falling edge by a static flop whose master holds while REF is low (an ENI rise, fall or glitch then waits for the next fall), delayed by four long-channel inverters, 1.54 to 3.37 ns after REF's fall over the corners, so that every block it enables sees the enable change in REF's low half and only there; RSTN (the chip's reset, active low) clears it at once, ENR low 0.19 to 0.37 ns after RSTN falls whatever REF does (The loop started as the logic's flops start it: the enable retimer; The enable retimer's clear and its held-off fall) |
| ibrim_prescaler | VDD VSS IN EN OUT | five TSPC divide-by-2 stages (/32) |
| ibrim_pfd | VDD VSS REF DIV EN UP UPB DN DNB | tri-state PFD of two set/reset latches (clear dominant) set by self-timed edge pulses that outlast the clear, delayed reset, EN retimed by REF in a latch set by REF's level after its pulse (94 devices); its REF is REFD in ibrim_core |
| ibrim_pump | VDD VSS UP UPB DN DNB IBIAS I2 I1 I0 T4 T3 T2 T1 T0 EN OUT | current-steering charge pump, Icp = 20 uA x (1 + I), trim T (two's complement, 1 % steps, every bit on the UP source), UP/DN ratio loop (its transconductor on the replica node vrep, so that its start takes no charge from the loop capacitor), replica buffer |
| ibrim_lpf | VDD VSS CP VCTRL ISO **PRE** | 3 pF cap_cmim and the standby isolation switch; PRE high ties CP (and VCTRL through the switch) to a preset, the Vgs of a small diode-connected nmos fed through an rppd resistor (0.61 to 0.67 V over the corners; the logic's vc_preset, added) |
| ibrim_sampler | VDD VSS REF DIV EARLY | arbiter (mutual-exclusion element: cross-coupled NAND3s) fed by two identical input stages with request latches, a metastability filter and an output latch that holds EARLY between decisions; re-armed by REF's falling edge through a clear buffer, whose twin on DIV's side drives a dummy load equal to CLRB's (a copy of its clear-input gates as MOS capacitors, 30 um of gate, and its wire estimate); its REF is REFD in ibrim_core |
| ibrim_outbuf | VDD VSS IN OUT **CKEN EN** | four-stage buffer into 200 fF (an inverter, a NOR gate, two inverters) with a glitch-free enable: CLKOUT = IN AND q2, q2 being CKEN (the logic's clk_en, added) retimed by two static flops on IN's falling edge, so CLKOUT starts and stops on whole pulses; EN (the ring's retimed enable, added) acts through the flops only: once it has been low for 3.7 to 7.9 ns (the ring parked) it loads CKEN into them, and its own change never cuts a pulse (the outbuf bench: no runt over 16 phases of each change of EN and CKEN at tt, ss and ff) |

ibrim_core (cells/ibrim_core.sp) connects them, with five pins added at the end of the block
list's: FREE (to the counter), PRE (to the lpf), PEN (the pump's enable, the logic's pump_en;
EN, the logic's ring_en, gates ring, counter, prescaler, PFD and the output buffer through the
select counter's enable retimer, net enr), CKEN (the output buffer's enable, the logic's
clk_en, high only while locked) and RSTN (the chip's reset, active low, the same net as the
logic's rst_n: it clears the enable retimer at once, so a reset parks ring, counter, prescaler,
PFD and output buffer whether REF runs or is stopped). What the PHY sees on CLKOUT: low from
reset until lock (the buffer's flops hold the low clk_en had while EN was low); whole pulses
from the second or third ring cycle after clk_en rises; low again, after the first or second
ring cycle, once clk_en falls at loss of lock, a restart or standby (clk_en falls a reference
cycle before the ring parks). An asynchronous reset (rst_n, also ibrim_core's RSTN) drops
ring_en and clk_en at once and clears the enable retimer (ENR low 0.19 to 0.37 ns after it, REF
running or not), so it stops the ring and CLKOUT together; the ring's own park may then cut the
ring pulse in flight, which reaches CLKOUT (a development probe of the ring alone at tt, 6 of 24
phases of EN's fall; docs/notes/outbuf-runt.md): the one change of the enables that can still
give a runt. Each cell's header gives its topology, the reason
for each size and what was simulated. The schematics carry junction areas (computed by the
models) and wire-load estimates of 1 to 5 fF a net, marked as such; the drawn ring carries none,
its extraction holds its wiring.

The controller, rtl/ibrim_ctrl.sv (top ibrim_ctrl, the block list's ports plus three outputs:
free_run, which drives ibrim_core's FREE so the ring runs free during the band search,
vc_preset, which drives PRE so VCTRL sits at its preset then, and clk_en, the output buffer's
enable, high only while locked, so that CLKOUT stays low through the calibration's free-running
ring, and falling a reference cycle before ring_en at standby; pump_en drives PEN): start-up
sequencer, a wait of 96 reference cycles with the ring parked and VCTRL on its preset before
every band search (PRESET_WAIT: the lpf's preset settles within 1 mV in up to 0.81 us), binary
band search (DIV32 edges counted in their own domain with a Gray-code counter over 128 reference
cycles, the window's count registered before the decision), sampler-driven calibration trim, a
slow background trim whose dither gives lock, and at lock a hold of the trim on one code with a
one-code probe of 32 reference cycles every 544 (loss of lock from the hold: a gross loss
against the held direction at the second update, 0.63 us in the logic bench with the ring 5 %
off; one toward it, or a drift too fast to follow, by the hold's rule within 20 updates,
6.4 us), a lost-reference watchdog in the div32 domain that drops lock and clk_en with no
clk_ref edge within 15 DIV32 periods (0.43 us at N = 10, 0.77 us at N = 6 in the logic bench)
and recalibrates when clk_ref returns, a bound of three loss-of-lock recalibrations, register
block (sticky lol, cal_fail and REF_LOST, a count of lock losses, the cause of the last failure,
cleared with cal_fail; overrides taken at a restart), standby (the ring parks first, the pump
and the capacitor's isolation a reference cycle later, band and trim held; standby through
reset parks at once), FAIL (the loop parked, VCTRL on its preset), and the pump's prep
(PUMP_PREP: before every closing of the loop, after a band search, a band override or a wake,
pump_en rises 24 reference cycles before ring_en with the ring and the PFD held, so that the
pump's UP/DN ratio loop settles before the PFD's first armed edge; 25 cycles of every cold lock
and relock; docs/notes/pump-prep.md). The ratio pins change a cycle after the ring parks. Its
register map, states and timings are in its header, in docs/notes/logic-first-cut.md with the
second cut's repairs in docs/notes/logic-second-cut.md and the third cut's in
docs/notes/logic-third-cut.md, and in tb/README.md.

| Addr | Name | Access | Bits |
|---|---|---|---|
| 0x0 | CTRL | RW | [0] RESTART (reads 0), [1] BAND_OVR, [2] TRIM_OVR, [3] ICP_OVR; taken at the next calibration; clearing BAND_OVR in effect restarts |
| 0x1 | BAND | RW | [3:0] band override |
| 0x2 | RATIO | RW | [1:0] 00/01/10 = N 6/8/10 (11 ignored); a write restarts; pins change 3 cycles after the write, a cycle after the ring parks; reset 10 |
| 0x3 | ICP | RW | [2:0] pump code override; reset 2 |
| 0x4 | TRIM | RW | [4:0] TRIM_OVR start code |
| 0x5 | STATUS | RW1C | [0] lock (RO), [1] lol, [2] cal_fail (clearing it clears FAIL_CAUSE), [3] calibrated (RO), [7:4] state: 0 RESET, 1 BAND_SEARCH, 2 SETTLE, 3 TRIM, 4 LOCK_DETECT, 5 LOCKED, 6 STANDBY, 7 FAIL, 8 PUMP_PREP, 9 PRESET_WAIT |
| 0x6 to 0x9 | BAND_FOUND, TRIM_FOUND, COUNT, TRIM_NOW | RO | the band search's and the trim's results, the last window's count, the trim code in use |
| 0xA | LOL_COUNT | RW | [7:0] losses of lock, saturating at 255; any write clears |
| 0xB | FAIL_CAUSE | RO | [2:0] 0 none, 1 band, 2 trim, 3 time-out, 4 lock lost 4 times, 5 illegal state |
| 0xC | EVENTS | RW1C | [0] REF_LOST, sticky; also reads 1 while the watchdog's flag is up |
| 0xD to 0xF | - | - | read 0 |

## Results

Every row of the specification, as the sign-off run of this release judges it: `signoff run
signoff/ibrim.toml` in CI (`bash .ci/run`) on a clean clone of commit 33a342d (SIGNOFF OPEN, 24
of 26 spec items passed, faults 3 of 3; signoff/ibrim_ring.toml SIGNOFF PASS; the whole
`.ci/run`, with signoff/ibrim_ring.toml, 77.2 minutes on 8 cores and 478.3 minutes of CPU on an
8-core Intel Xeon at 2.60 GHz; docs/notes/ci-budget.md). Only SIGNOFF PASS is signed off: this run is not. Source: "schematic, ring extracted" = transistor netlists, the eight
schematic cells with their wire-load estimates and the drawn ring's extraction (capacitance only)
in place of its schematic (signoff's own status words read "on the schematic" for such a run);
"extracted layout" = the drawn ring's extraction alone; model = the discrete-time model fed by
block runs at that corner (the model bench, on the same netlists). "Worst" is the worst over the
corners (and the temperatures, ratios, mismatch samples) that the row runs at. The loop runs at a
10 ps time step: near lock its figures lie within 0.6 ps of a 5 ps run, and a large error during
the start reads up to 4 % low (docs/notes/time-step.md, on the schematic before the ring was
drawn). The transistor loop starts with the pump settled, as the logic's PUMP_PREP leaves it, and
EN as the logic's ring_en flop puts it, a clock-to-Q after a REF rising edge, which the select
counter's enable retimer passes in REF's low half, so that the parked ring starts from the next
REF edge (the note The loop started as the logic's flops start it: the enable retimer; the
figures in this table are from the run of 33a342d, with that start), and with CKEN (clk_en)
high from its operating point, as
once locked, so that CLKOUT runs from the ring's first cycle. The model bench prints the loop gain beta at each point with
the window of beta in which peaking_db is at most 1 dB and bw_mhz within 1 to 8 MHz at that
point's rho and mu (pump_code, loop_beta, beta_window_lo and _hi, realign_mu); `make datasheet`
tabulates them by point (docs/datasheet.md, from this run).

| Row (the specification's words) | Limit | Figure | Source | Corner of the figure | Status |
|---|---|---|---|---|---|
| Output covered, slowest band, slow end (ring bench) | <= 600 MHz | 512.8 MHz | extracted layout | ff, -40 C (14.5 % margin) | met |
| Output covered, fastest band, fast end (ring bench) | >= 1000 MHz | 1036.8 MHz | extracted layout | ss, 125 C (3.7 % margin) | met |
| Adjacent bands overlap (ring bench) | >= 10 % | 54.0 % | extracted layout | ss, -40 C | met |
| Static phase error after trim, under mismatch (pfd bench, at the loop's band and VCTRL) | <= 20 ps | 17.85 ps | schematic, ring extracted; 10 mismatch samples a corner | ff sample 9 (tt 4.61 to 16.11, ss 0.08 to 11.81, ff 2.46 to 17.85; the bench is not converged at its 20 ps step limit, and samples move by up to 13 ps with a change that reads the same at 10 ps: signoff/pending, pfd-bench-step) | met |
| Lock at typical (transistor loop) | <= 30 ps | 1.38 ps | schematic, ring extracted | tt | met |
| Lock, every corner (transistor loop) | <= 30 ps | 4.08 ps | schematic, ring extracted | ff (tt 1.38, ss 0.76) | met |
| Lock held, spread of the last 10 errors (transistor loop) | <= 5 ps | 0.99 ps | schematic, ring extracted | tt (ss 0.23, ff 0.93) | met |
| Reference spur at 1.0 GHz (transistor loop) | <= -32 dBc | -46.01 dBc | schematic, ring extracted | ff (tt -48.40, ss -48.73) | met |
| Reference spur, stretch | <= -35 dBc | -46.01 dBc | schematic, ring extracted | ff | met (stretch) |
| Power at typical, 1.0 GHz (transistor loop) | <= 12 mW | 2.09 mW | schematic, ring extracted | tt (2.0872) | met |
| Loop bandwidth, every corner and ratio (model) | 1 to 8 MHz | 2.00 to 4.12 MHz | model (the loop gain from the delivered charge) | 2.00 at ss, -40 C, N = 6; 4.12 at ss, -40 C, N = 10 (ss, 125 C, N = 6 on band 3 in this run, 2.91 MHz) | met |
| Peaking of the output's jitter transfer (model) | <= 1 dB | 24.49 dB | model | ff, 125 C, N = 6 (13 of 18 points outside) | missed; out of reach in the specified ring (docs/notes/peaking-reach.md; the lock's record names docs/notes/peaking-attempts/attempt-1.md to attempt-3.md) |
| Integrated random jitter 1 to 50 MHz (model estimate) | <= 8 ps rms | 0.68 ps | model estimate, with rho and mu and the PFD's both-on time read at each corner, and the trim's probe at lock added in power (rj_trim_ps 0.36 / 0.23 / 0.10 ps at ss / tt / ff, its largest line -60.08 / -64.17 / -71.08 dBc) | ss (tt 0.60, ff 0.56; the noise alone 0.57, 0.55, 0.55) | met |
| Random jitter, stretch (model estimate) | <= 5 ps rms | 0.68 ps | model estimate | ss | met (stretch) |
| Cold lock, band search and trim included (model) | <= 15 us | 12.19 us | the RTL (Icarus) closed around the model on the point's measured plant, with the trim run's pump zeros and sampler decision (pfd bench's deck, without mismatch) | ss, N = 10 (the other eight 10.81: the RTL's sequence of 1078 cycles, PRESET_WAIT's 96 and the pump's prep in it; 11.23 and 9.85 before PRESET_WAIT) | met |
| Relock after 100 us of standby (model) | <= 1 us | 0.40 us | model, the droop from standby's entry step on the isolated capacitor (entry_step_mv measured at each point), settling at the pump's zero of the two trim codes about the sampler's zero (the hold's code is one of them), the pump's prep of 0.25 us and the enable retimer's cycle counted | tt, 125 C (the other five 0.34 to 0.39 us) | met |
| Frequency error 1 us after standby (model) | <= 1 % | 0.062 % | model | tt, 125 C (others 0.023 to 0.058 %) | met |
| Phase error 1 us after standby (model) | <= 30 ps | 5.94 ps | model, the pump's zero and the trim's two codes in | tt, 125 C (others 2.25 to 5.69 ps; ff, -40 C 2.25, 6.15 on the cell before the sampler's dummy load changed: the trim run's pump zeros and sampler decision come from the pfd bench's deck, signoff/pending, pfd-bench-step) | met |
| Model against the transistor loop, late and early phase steps (the largest of each step's whole response and its settling) | <= 20 % | 27.97 % | model and transistor loop (agreement bench) | ff, the late step's settling (its early settling 26.96 %); tt 27.77 % (the early step's settling), ss 8.78 %; every whole response within 20 % (4.6 to 9.6 %) | missed |
| Logic bench failures / cases / unknowns after reset | 0 / >= 6 / 0 | 0 / 32 / 0 | RTL (Icarus, cocotb, against the model) | - | met |
| Logic flow: violations after detailed routing | 0 | 0 | stock OpenROAD flow (flow/run_flow.py) | - | met |
| Logic flow: derate, read back from the flow's timing | >= 5 % | 5 % | stock OpenROAD flow | late and early, cell and net delays | met |
| Logic flow: setup / hold slack, slow corner | >= 0 ns | +2.109 / +0.308 ns | stock OpenROAD flow, one OpenSTA session a corner | slow_1p08V_125C (the worst setup path ring_en against clk_ref's fall) | met |
| Logic flow: setup / hold slack, fast corner | >= 0 ns | +2.662 / +0.073 ns | stock OpenROAD flow | fast_1p32V_m40C | met |
| Fastest band's fast end, the drawn ring alone (signoff/ibrim_ring.toml in the same CI run, ring bench's fast end) | >= 1000 MHz | 1036.8 MHz | extracted layout (capacitance only) | ss, 125 C | met |

The logic through the flow, on its third cut (the flow bench of the same CI run): 2,541 cells,
37,867 um2 of cells (less fillers and taps), 0 violations after detailed routing, derate 5 %,
no unconstrained endpoint and no slew, capacitance or fanout violation (the flow bench fails on
any); the second cut gave 2,468 cells and 36,259 um2, the first cut gave 1,946 cells and 26,595 um2. The model's wake runs at the relock rows' six
points only (no other point simulates standby).

The ring's tuning curves by band on its extraction (the ring bench at each corner and both
temperature ends, `signoff sim -j 2 signoff/ibrim.toml ring --corner tt,ss,ff` of 21 Dec, the same
figures as the CI run's range rows; drawn by `python3 benches/plot_tuning.py docs/plots/tuning.png
COMMAND RUN_FOLDER ...`):

![tuning curves by band](docs/plots/tuning.png)

**The drawn ring** (layout/ibrim_ring.py, `make layout`: the kit's PCells placed by a table, its
wires drawn by a table of routes; docs/notes/ring-layout.md, docs/notes/ring-redesign.md) is
80.5 x 51.9 um (4176.9 um2, the no-fill marker's margin round the arrays included); drc, lvs
(182 devices, 14 ports) and pex pass in signoff/ibrim_ring.toml, and its extraction holds
320.2 fF of wiring (a1 31.1 fF, FB 32.4 fF). It is the ring redesigned for its drawn wiring: the
fixed capacitors out, the starved stages 1.3 times wider, 4 x 4 um units drawn on a pitch taken
from the unit, the takeover on a node of its own (fbt), the mux's replicas and window sized for the
drawn loads, Mps in unit fingers with a dummy at each end, pin shapes on every port, and n1 and n2
on tracks at mirrored gaps to m. Every bench of signoff/ibrim.toml runs this extraction
(capacitance only) in place of the ring's schematic, which carries no wire-load estimates any
more; the other eight cells are schematics with theirs (signoff's status words read "on the
schematic" for such a run).

Density: signoff's DRC of the drawn ring runs the kit's deck without its density rules, which
fail at block level without fill (the chip's to add: the kit's minimum is 35 % on Metal1 to
Metal5 and 25 % on TopMetal1 and TopMetal2). The layout draws the kit's no-fill marker
(NoMetFiller, 160/0) over both capacitor arrays and over every Metal2 to Metal4 wire of a1 and FB
grown by 1 um. A development estimate (the kit's fill generator run on a copy of the GDS inside a
seal ring, the filled copy extracted with Magic and the floating fill reduced exactly; scripts
not committed) gives what fill adds to a1 and FB:
- with no marker: +6.1 and +5.0 fF floating (+19.5 and +15.4 %), +9.6 and +8.0 fF grounded; by
  1 / C the fast end would fall from 1036.8 to about 883 MHz at ss, 125 C;
- with the marker over the arrays alone: +2.5 and +1.0 fF (about 982 MHz);
- with the marker as drawn: +0.12 and +0.15 fF floating (0.4 to 0.5 %), about 1032 MHz.

With the marker as drawn, the kit's fill leaves the block at 12 to 15 % on Metal1 to Metal4, 39 %
on Metal5, 25 % on TopMetal1 and 12 % on TopMetal2: the chip's fill must make up the rest around
the block. The layout (the GDS of `make layout`, drawn by `python3 layout/plot_layout.py
build/layout/ibrim_ring.gds docs/plots/ring_layout.png`; the logic rows on the left, a1's and FB's
capacitor arrays on the right, each beside its switches, the hatched boxes the no-fill marker):

![the drawn ring, packed](docs/plots/ring_layout.png)

The faults check plants three bugs in copies of the project (signoff/ibrim.toml): fault-logic (a
wrong bit order in the band search's SAR) is caught by the logic bench; fault-model-row (the
pump's reference diode with the UP mirror's finger count, Icp / 16) is caught by the
relock-phase row that it names, six model points where the cold-lock row has nine (the patched
pump's own zero moves out to about +100 ps, beyond the trim's reach: cal_fail and no relock at
ff, -40 C, and 33.4 ps at 1 us against 30 at ss, 125 C; the bench stops with an error at the
other four points; development runs of the patched copy, 22 Dec); fault-circuit (the band bank's MSB switch
written at a tenth of its width, 0.44u for 4.4u, redrawn by `make layout` from the netlist) is
caught by band_overlap on the ring bench: its eight units hardly couple, and bands 0111 and 1000
leave a gap (least overlap -154 to -216 % at all six points, a development run of the patched
copy). signoff/ibrim_ring.toml plants one more, fault-layout: the layout script without the
TopVia1 of each bank's node landing, so both capacitor arrays are cut off from a1 and FB; the
cell stays DRC-clean and lvs catches it. The CI run above: faults 3 of 3 in signoff/ibrim.toml and 1 of 1 in signoff/ibrim_ring.toml.

**The realignment.** The ring's mux (cells/ibrim_ring.sp; docs/notes/realignment-window.md) opens
its own window at its opposite edge, half a period ahead of its own edge, inside the cycle that
the counter's SEL arms, waits for a late reference edge, and hands m back to the ring's own path
(the takeover) right after the replaced edge, so that m falls with the ring's own timing. The
first mux opened its window from FB's rise through the counter's gates: at ss it reached the
reference path only ~110 ps ahead of the own edge, an early edge was held to the opening and the
ring's phase was not restarted, and that state of several reference cycles was the ringing of the
ss loop. The capture bench (`signoff sim signoff/ibrim.toml capture --corner C`, on the drawn
ring's extraction with the counter and lpf as schematics, at the band and VCTRL of lock at 1.0
GHz; `make blocks` runs it; development runs of 21 Dec) reads:

| corner | capture_early_ps (aim <= -250) | capture_late_ps (aim >= 250) | realign_factor (aim 1 +- 0.05) | realign_memory_ps (aim <= 1) | realign_pattern_ps | replica_skew_ps (aim within 3) |
|---|---|---|---|---|---|---|
| tt, band 0010 at 0.5918 V | -181.8 | +405.8 (every late point captured) | 1.202 | 5.19 | 1.35 | -0.94 |
| ss, band 0000 at 0.7586 V | -135.2 | +393.6 (every late point) | 1.028 | 5.76 | -2.31 | -1.75 |
| ff, band 0110 at 0.5837 V | -189.8 | +386.4 (every late point) | 1.347 | 4.34 | 1.12 | -1.04 |

(The VCTRL is where ring and counter run at 1.0 GHz, 1 to 13 mV above the ring alone's lock
point; capture_vctrl_v. On the schematic with its wire-load estimates, before the ring was
drawn, the same bench read a factor of 1.19 / 1.01 / 1.35, a memory of 1.5 / 1.4 / 2.3 ps, a
pattern of 3.8 / 3.7 / 4.2 ps and replicas 3.3 / 4.0 / 2.1 ps apart.) The memory is the block
list's: the largest spread of a free period over offsets of +-100 ps; the pattern the free
periods' fixed part at the offset of zero displacement. The plot below is from the tt, ss and ff
runs of the table, drawn by `python3 benches/plot_capture.py RUN_TT RUN_SS RUN_FF
docs/plots/capture.png CAPTION`, each RUN the run's folder.

The late side and the replicas are met; the factor at ss only; the early side, the memory and
the pattern are missed (signoff/pending, realign-aims). The takeover on its own node (fbt) took
the free periods' REF-dependent pattern from 3.6 to 4.2 ps down to 1.1 to 2.3 ps, and with it
the spur 2 to 7 dB lower. What remains is the starved stages': an early edge finds FB and a1 not
yet settled from the previous half period, so the replaced edge comes earlier still (the factor
above 1, largest early), and an edge that reaches m before FB has fallen makes a runt that the
buffer to OUT does not pass (the early limit).

![realignment: displacement against offset](docs/plots/capture.png)

**The loop** (benches/loop.sp, all transistors, the ring as its extraction, 1.0 GHz, N = 10)
starts in the band that the logic's search finds at ibrim_lpf's VCTRL preset (tt 0010, ss 0000,
ff 0110), 45 to 46 mV above its ring-alone lock point (the reference edge then comes late, which
the ring waits for), at the logic's pump code (I = 010, and 101 at ss: on band 0000 the logic
doubles the current, ICP_BAND0, where the slow ring locks with its least gain) and at the trim
code that the calibration leaves (the pfd bench's search without mismatch at the loop's band and
settled VCTRL: tt -4, ss +2, ff -11; docs/notes/ring-redesign.md, section 8). Its lock rows read
the realignment error on CLKOUT: lock 2.96 / 0.46 / 6.84 ps at tt / ss / ff, held within 0.40 to
0.64 ps over the last 10 cycles; the spur meets its stretch limit at every corner (-44.70 /
-47.66 / -42.87 dBc).

**The model** (benches/model_bench.py; docs/notes/model-loop-gain.md) takes its parameters from
what the blocks deliver where the loop settles. Its pump gain is the charge that the PFD and pump
deliver a cycle per unit of offset at the mux, measured in the capture runs with the PFD,
sampler, bias and pump at the point's code (1.10 to 1.32 times the pump's DC current at 1.0 GHz:
the both-on time and the switches' edges); its K_T is the loop ring's (the ring alone's points
with the counter's and PFD's loads, 0.3 to 0.6 % on the period, at the VCTRL where ring and
counter run at the lock period). The realignment factor rho, the memory slope mu, the zero offset
x0 and the measured curve (the displacement and the next own edge's shift at every captured and
held point) come from the capture runs at each ratio's own band and lock period, on a 34 ps grid
from -255 to +459 ps with two search points to +595 ps (docs/notes/capture-grid.md); the curve is
piecewise linear and not extrapolated: an offset beyond its outermost measured point loses its
cycle. The late side met no stall at any corner (the mux waits for a late edge). The loop runs on
the band that the logic's own search chooses (the RTL on the bench's frequencies at the preset;
its integer counts chose the band next to the bench's SAR's at some points, ff, N = 8 among
them, in the runs of 21 Dec). The output's jitter transfer over all N edges gives peaking_db. The cold lock is read
from the logic itself: the RTL in Icarus closes its loop around a plant built from the point's
measured figures and the trim run's pump zeros and sampler decision (ibrim.plant,
tb/rtl_cold_lock.py), and cold_lock_us is the time at which its lock rises and holds, its lock
detector, time-outs, recalibrations and cal_fail included. The wake's droop starts from the step that standby's entry (PEN's fall and ISO's rise at one REF edge, a reference cycle after ring_en) leaves on the isolated capacitor (the lpf bench's iso_step_mv, the model bench's entry_step_mv at each relock point; the note "Standby's entry step on the isolated capacitor, and the model's wake"). The wake has CP's charge share at
ISO's release, the ring's first periods after EN, the capture range, and settles at the pump's
zero of each of the background trim's two dither codes (the trim run at the relock rows' points;
the worse of the two). On these definitions peaking misses at every corner (the output's transfer
peaks even with a clean replacement, growing with the per-cycle gain and with rho + mu), and the
bandwidth, cold-lock and relock rows are met. Checked on the transistors (`make wake CORNER=C`,
not in CI, docs/notes/wake-check.md, 21 Dec, with the model of 9c07e9b): the transistor loop
relocks after 100 us of standby in 0.02 us at ff, -40 C, 0.10 us at ff, 125 C, 0.22 us at tt and
0.07 us at ss, -40 C, counted from the ring's start (those runs start the loop parked, with EN
rising before the first REF edge), so after the wake's 25-cycle prep (PUMP_PREP, 0.25 us), which
they leave out and the model's relock figures include. The agreement bench (150 ps late and early steps of REF, each from a
settled loop, `make agreement`) reads the largest of four parts, each step's whole response and
its settling from the step's cycle k + 2 on; with the loop gain halved or doubled the settling
part reads 35 to 46 % in its known answers. A cycle of the model's wake that slips (an offset
beyond half a reference period) prints the relock figures as nan, so a row that reads such a wake
fails.

The spread and spur figures of the closed loop are from a noiseless transient: they are
deterministic (settling, ripple, realignment disturbance), not random jitter. Random jitter and
phase noise are estimates from simulated sensitivities and device noise in the model, and say so:
the model bench (at N = 10) times charge kicks on the ring's loop nodes against an unkicked copy,
runs .noise on the ring frozen at phases of its cycle and on the pump into VCTRL, and feeds the
model's jitter budget (benches/noise_runs.py, docs/notes/noise-first-cut.md); since 20 Dec the
budget carries the realignment terms rho and mu (development runs at N = 10: rj 0.52 to 0.62 ps,
0.55 to 0.63 ps with a clean replacement; docs/notes/model-realignment.md; on the drawn ring 0.53
to 0.57 ps). The phase noise by source at typical (the CI run's model
point tt, N = 10, the same point as `signoff sim signoff/ibrim.toml model --corner tt --at
ratio=10`, schematic blocks and the drawn ring's extraction; drawn by `python3
benches/plot_noise.py RUN_FOLDER docs/plots/phase_noise_tt.png`):

![phase noise by source](docs/plots/phase_noise_tt.png)

The lock transient at typical (all transistors, the ring extracted; from the CI run above,
corner tt):

![lock transient](docs/plots/lock_tt.png)

## How to run it

On a fresh machine of this kind (ngspice, the ihp-sg13g2 kit under $PDK_ROOT, Icarus and the
`signoff` command installed). Every target that simulates the ring (loop, model, agreement,
wake, blocks, sweep-standby, test) draws build/layout/ibrim_ring.gds first when it is missing or
older than layout/ibrim_ring.py or cells/ibrim_ring.sp (tests/test_make_targets.py reads `make
-n` of every target on a clean tree):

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
  `signoff sim signoff/ibrim.toml BENCH --corner tt`: pump, pump_start (the pump's start in the
  logic's sequence: pump_start_dv_mv, VCTRL's move from the pump's enable to the first armed REF
  edge, +0.19 / +0.28 / +0.19 mV worst over I = 2, 3, 5, 7 at tt / ss / ff against an aim of
  1 mV, schematic, 22 Dec), lpf, bias, pfd_pulse, outbuf, prescaler (benches/<bench>.sp), the
  ring bench and the capture bench (the realignment's
  capture range, factor and memory, and K_T, benches/capture_bench.py; docs/plots/capture.png),
  and lpf, bias and the capture bench again at the corner's other temperature ends
  (`--at temp=...`). It prints every figure (`name = number`) and table line of
  each run and exits non-zero if any run fails; about 22 minutes of one ngspice thread at tt
  (the capture bench about 8, the outbuf bench about 8, the ring bench about 3). No row reads the block benches or the
  capture bench, so `signoff run` does not run them. The figures in the cell headers of
  ibrim_pump, ibrim_lpf, ibrim_bias, ibrim_pfd, ibrim_outbuf and ibrim_prescaler come from them,
  or name the development probe (benches/dev/) that made them (docs/notes/block-benches.md).
- `make layout` draws the ring's layout (layout/ibrim_ring.py, KLayout's Python with the
  kit's PCells) into build/layout/ibrim_ring.gds, which LVS compares with cells/ibrim_ring.sp;
  a few seconds (layout/README.md, docs/notes/ring-layout.md).
- `make flow` runs the logic through the stock OpenROAD flow (flow/run_flow.py on $FLOW_HOME's
  ihp-sg13g2 platform; flow/README.md) and prints its violations, derate, slacks, unconstrained
  endpoints and max slew, capacitance and fanout violations, and fails on any of the last two;
  about 7 minutes of 2 threads.
- `make test` draws the layout, then passes the tests: pytest (measurement code, the model), then
  `signoff run` on every configuration in signoff/: signoff/ibrim.toml (the loop at three
  corners, the ring bench, the pfd bench over 10 mismatch samples a corner, the model bench, the
  agreement bench, the logic bench, the flow bench, and the three planted bugs) and
  signoff/ibrim_ring.toml (drc,
  lvs and pex of the drawn ring, the ring bench's fast end, benches/ring_high.sp, on its
  extraction, and the planted layout bug). The
  targets install the Python packages they use (numpy, scipy, matplotlib, pytest, cocotb, from
  PyPI); `.ci/run` calls `make test`. The whole of it took 77.2 minutes on 8 cores and
  478.3 minutes of CPU (user plus sys) for 33a342d on an 8-core Intel Xeon at 2.60 GHz (59.2
  and 353.7 for 8d2b187 on an 8-core AMD EPYC; 48.0 and 280.6 for 06a487d, with no run
  cache; 48.6 and 285.8 for 0afe403
  with it, 42.9 and 254.0 for 9d7e768, 58.0 and 338.0 for ef3be2c, 74.6 and 387.1
  for 7cf69cb, 34.9 and 223.6 for a3739ae). The aims are 30 minutes and 150 CPU-minutes, missed
  (docs/notes/ci-budget.md; signoff/pending, ci-cpu).
- `make sweep-standby` runs the long standby and drift sweep (benches/sweep_standby.py, the
  command bench sweep_standby; docs/sweep-standby.md): at each corner and temperature end, the
  model bench's block and capture runs, the standby leakage against VCTRL, Icp and the ring at
  T0 and T0 -+ 10 C, and the model's wake after 1 us to 10 ms of standby with the die still,
  warming or cooling 1 C a millisecond; then the transistor loop once at the worst case found.
  Long and not part of CI: `make sweep-standby SWEEP_JOBS=2` took 29.2 minutes and 37.3 minutes
  of CPU on 21 Dec (the model sweep 13.5 minutes, the transistor wake 15.7). Its record, failures
  included, is docs/sweep-standby.md, with docs/plots/sweep_standby.png.
- `make datasheet [RUN=build/signoff/ibrim]` writes docs/datasheet.md from a whole `signoff run
  signoff/ibrim.toml` (its spec/table.md and spec/values.csv) and signoff/ibrim_ring.toml's run
  (docs/datasheet.py); it simulates nothing, and a missing or garbled input fails. The committed
  docs/datasheet.md was written from the clean-clone CI run of 33a342d (its build/signoff folders
  copied into the tree).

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
- flow/: the logic's OpenROAD flow script, its config.mk, SDC and report reader (flow/README.md).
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
