# ibrim

ibrim is a recirculating multiplying delay-locked loop (MDLL) for the clock spine of a wide
stacked-memory PHY, on the SG13G2 1.2 V CMOS process (the ihp-sg13g2 kit). It takes a 100 MHz
reference and delivers 600, 800 or 1000 MHz (N = 6, 8 or 10 ring cycles per reference cycle).
Every N cycles the ring oscillator's own edge is replaced, inside the ring's mux, by the clean
reference edge, so ring jitter stops accumulating; a tri-state PFD compares the reference with the
ring's own edge at that moment (DIV), and a charge pump integrates the error on one capacitor that
tunes the ring. The loop therefore has one pole, as the single-rate discrete-time model of the
recirculating DLL says (Jitter, Phase Noise and Spurs in Frequency Multiplying Delay-locked Loops,
section 5.3): the realignment error of cycle k+1 is (1 - beta) times that of cycle k, with
beta = N K_T Icp / C (K_T the ring period's sensitivity to VCTRL). This first release holds every
analog block as a hand-written transistor subcircuit and closes the loop on them in ngspice; the
logic (band search, offset trim, lock detection, standby), the model and the layout come next.

## Block diagram

```
 REF --+---------------+------------------------------------------+
       |               |                                          | (the mux's clean edge)
       v               v                                          v
  +---------+     +---------+  UP,DN  +------+  CP  +-----+ VCTRL +------+ OUT
  | sampler |     |   pfd   |-------->| pump |----->| lpf |------>| ring |---+--> outbuf ----> CLKOUT
  +---------+     +---------+         +------+      +-----+       +------+   |
     |   ^             ^                 ^                          ^   |    +--> prescaler --> DIV32
     |   |             |               IBIAS <-- bias            SEL|   |FB  |
     |   |     DIV     |                                            |   v    |
     |   +-------------+------------------------------------------ selcnt <--+ OUT
     v
   EARLY          logic (ibrim_ctrl, not built yet) sets band B, ratio N, pump current I, trim T, EN, ISO
```

| Cell (cells/) | Ports, in order | What it is |
|---|---|---|
| ibrim_bias | VDD VSS IBIAS | beta-multiplier with an rppd resistor and a start-up; sources ~20 uA into the pump |
| ibrim_ring | VDD VSS VCTRL REF SEL EN B3 B2 B1 B0 OUT FB | NAND realignment mux, two lightly starved inverters, 4-bit cap_cmim band bank; FB is the ring node whose falling edge is the ring's own edge (it reaches the mux through one inverter) |
| ibrim_selcnt | VDD VSS CLK FB N1 N0 EN SEL DIV | TSPC Johnson counter, N = 6, 8, 10; SEL holds the window around every Nth own edge; DIV = NOR(FB, not window) |
| ibrim_prescaler | VDD VSS IN EN OUT | five TSPC divide-by-2 stages (/32) |
| ibrim_pfd | VDD VSS REF DIV EN UP UPB DN DNB | tri-state PFD of two six-NAND flip-flops fed by edge pulses, delayed reset, EN retimed by REF |
| ibrim_pump | VDD VSS UP UPB DN DNB IBIAS I2 I1 I0 T4 T3 T2 T1 T0 EN OUT | current-steering charge pump, Icp = 20 uA x (1 + I), trim T (two's complement, 1 % steps), replica buffer |
| ibrim_lpf | VDD VSS CP VCTRL ISO | 3 pF cap_cmim and the standby isolation switch |
| ibrim_sampler | VDD VSS REF DIV EARLY | TSPC early/late flop clocked by DIV |
| ibrim_outbuf | VDD VSS IN OUT | four-stage inverter buffer into 200 fF |

ibrim_core (cells/ibrim_core.sp) connects them; each cell's header gives its topology, the reason
for each size and what was simulated. The schematics carry junction areas (computed by the
models) and wire-load estimates of 1 to 5 fF a net, marked as such.

## Results

Every row of the specification, as the sign-off run of this release judges it. Figures from `signoff run signoff/ibrim.toml` (CI run on a clean clone of commit 2fba1cb); source:
schematic = transistor netlists with wire-load estimates, no layout extracted yet. "Worst" is the
worst over the corners (and temperatures) that the row runs at; per-corner figures of the loop are
below.

| Row (the specification's words) | Limit | Figure | Source | Corner of the figure | Status |
|---|---|---|---|---|---|
| Output covered, slowest band, slow end (ring bench) | <= 600 MHz | 535.0 MHz | schematic | ff, -40 C (all corners at -40 and 125 C) | met |
| Output covered, fastest band, fast end (ring bench) | >= 1000 MHz | 1127.5 MHz | schematic | ss, 125 C | met |
| Adjacent bands overlap (ring bench) | >= 10 % | 43.0 % | schematic | ss, -40 C | met |
| Static phase error after trim, under mismatch (PFD, pump, sampler bench) | <= 20 ps | - | - | - | not built (no bench yet) |
| Lock at typical (transistor loop) | <= 30 ps | 33.26 ps | schematic | tt | missed |
| Lock, every corner (transistor loop) | <= 30 ps | 52.39 ps | schematic | ss (tt 33.26, ff 32.29) | missed |
| Lock held, spread of the last 10 errors (transistor loop) | <= 5 ps | 10.78 ps | schematic | ss (tt 1.42, ff 0.33) | missed |
| Reference spur at 1.0 GHz (transistor loop) | <= -32 dBc | -20.14 dBc | schematic | ss (tt -22.04, ff -22.78) | missed |
| Reference spur, stretch | <= -35 dBc | -20.14 dBc | schematic | ss | missed (stretch, gates nothing) |
| Power at typical, 1.0 GHz (transistor loop) | <= 12 mW | 1.71 mW | schematic | tt (ss 1.47, ff 2.04) | met |
| Loop bandwidth, every corner and ratio (model) | 1 to 8 MHz | - | - | - | not built |
| Peaking (model) | <= 1 dB | - | - | - | not built |
| Integrated random jitter 1 to 50 MHz (model estimate) | <= 8 ps rms | - | - | - | not built |
| Random jitter, stretch (model estimate) | <= 5 ps rms | - | - | - | not built |
| Cold lock, band search and trim included (model) | <= 15 us | - | - | - | not built |
| Relock after 100 us of standby (model) | <= 1 us | - | - | - | not built |
| Frequency error 1 us after standby (model) | <= 1 % | - | - | - | not built |
| Phase error 1 us after standby (model) | <= 30 ps | - | - | - | not built |
| Model against the transistor loop, phase step | <= 20 % | - | - | - | not built |
| Logic bench failures / cases / unknowns after reset | 0 / >= 6 / 0 | - | - | - | not built |
| Logic flow: violations, derate, slacks at slow and fast corners | 0, >= 5 %, >= 0 ns | - | - | - | not built |

The loop (benches/loop.sp, all transistors, 1.0 GHz, N = 10, I = 010, T = 0) locks at every corner
in that run: the realignment error falls from +353 ps (tt) and +875 ps (ss) to a
steady value (the ff run starts at -35 ps and swings to -578 ps before it settles), but that value is a static offset of about -32 ps (DIV before REF) at tt and ff and
-42 ps at ss (still settling at the end of the 40 cycles). The offset comes from the PFD with the
counter's real DIV edge (a scratch deck with ideal pulses read +3 ps), and it also sets the spur;
the trim code, preset to 0 here, is meant for it. This is the first recorded attempt at these rows;
signoff/pending lists each with its figure.

The spread and spur figures of the closed loop are from a noiseless transient: they are
deterministic (settling, ripple, realignment disturbance), not random jitter. Random jitter and
phase noise will be estimates from .noise sensitivities in the model, and will say so.

The lock transient at typical (schematic, all transistors; from the CI run above, corner tt):

![lock transient](docs/plots/lock_tt.png)

## How to run it

On a fresh machine of this kind (ngspice, the ihp-sg13g2 kit under $PDK_ROOT and the `signoff`
command installed):

- `make loop` runs the main job: the closed loop, all transistors, at typical (`make loop
  CORNER=ss` or `ff` for the others), through `signoff sim signoff/ibrim.toml loop --corner tt`,
  and draws its lock transient into docs/plots/lock_tt.png.
- `make test` passes the tests: the pytest cases of the measurement code, then `signoff run` on
  every configuration in signoff/. Both targets install the Python packages they use (numpy,
  scipy, matplotlib, pytest, from PyPI); `.ci/run` calls `make test`.

The other targets of the specification (`make blocks`, `make model`, `make layout`,
`make datasheet`, `make sweep-standby`) say that they are not built yet and fail.

## Sign-off

The project needs the `signoff` command: it is the project's sign-off, and the project writes no
runner, parser or judge of what it checks. Its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed stands on signoff/pending, the one list of
what is not met or not built yet, which CI prints. signoff/ibrim.toml includes the locked copy of
the specification's limits (signoff/ibrim.limits.toml, kept equal to ../shared/lock by
`rsync -rl --exclude pending ../shared/lock/ .`).

## Layout of the project

- cells/: one SPICE file a block, and ibrim_core.
- benches/: the ngspice decks (loop.sp, ring.sp) and their post scripts; benches/dev/ holds the
  behavioural development view (behav_blocks.sp) and swap.py, which closes the loop with chosen
  blocks behavioural. No row reads the development view.
- ibrim/: the Python package: waveform reading and the measurement code (realignment error, lock
  figures, reference spur, supply power).
- tests/: pytest cases on synthetic signals with known answers (tests/cases/ for inputs the
  project writes, tests/fixtures/ for files from elsewhere, tests/faults/ for planted bugs).
- signoff/: the configuration, the locked limits and the pending list.
- docs/notes/: each design failure met so far, with its cause and fix; docs/plots/: small plots,
  each with the run that made it.
