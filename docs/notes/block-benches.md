# Block benches (pump, lpf, bias, pfd_pulse, outbuf, prescaler) and `make blocks`

Benches: benches/pump.sp, lpf.sp, bias.sp, pfd_pulse.sp, outbuf.sp, prescaler.sp, each a plain
ngspice deck with a [[bench]] entry of the same name in signoff/ibrim.toml (the PFD's is named
pfd_pulse: the block list's `pfd` bench is the static-phase-error bench, benches/pfd.sp).
`make blocks CORNER=tt|ss|ff` runs them and the ring bench at that corner (lpf and bias also at
the corner's other temperature ends, through `signoff sim ... --at temp=...`) and prints every
figure and table line from the runs' logs. All figures are schematic (transistor netlists with
the cells' wire-load estimates); nothing here is extracted, and no mismatch sample was run.

No [[spec]] row reads these benches, and `signoff run` does not run a bench that no row reads:
a throw-away configuration with one row-read bench and one row-less bench printed "note: not run,
as no row uses them" for the second and left no run folder for it. So the block benches add no
CPU to the CI; `make blocks` alone runs them.

## Failures met while building the benches, causes, fixes

| # | What failed | Cause | Fix |
|---|---|---|---|
| 1 | `Error: RHS "1e6 * ib" invalid` after an operating point. | A vector made by `let` while an analysis plot is current lives in that plot, and `destroy all` removed it. | Every scalar read from an analysis is first made in the const plot (before the analysis); assignments then land there. |
| 2 | The preset's supply current read +18.5 uA (into the supply) at 3 us. | Point values of a voltage source's current ring from step to step under trap; the operating point gives -12.0 uA. | The bench takes the mean of i(vddl) over 2.5-3 us (and over 1-9 ns for PRE low): 12.0 uA at tt. |
| 3 | The PFD bench printed offsets 0, -70, 0, 10, ... for a list 0 0 -40 -20 -10 ... | `compose v values 0 0 -40 -20` parses `0 -40 -20` as one expression. | The offsets are set element by element. |
| 4 | The REF edge-pulse width read 20 ns. | A trig/targ measure whose targ kept an old `td` (61 ns) after the trig's was changed. | Both `td`s set together; the width now reads 187 ps at tt, as the waveform shows. |
| 5 | The PFD bench took 160 s of CPU (9 cycles, 5 ps step). | About 300 transistors (PFD, pump, bias) over 20 000 steps. | 5 offsets in 6 cycles with a 10 ps step: 54-57 s; the charges moved by less than 3 % against the 5 ps run. |
| 6 | The prescaler's first-to-second OUT period read 31.96 IN periods at 1 GHz, and its first edge came 0.18 ns after "the first IN edge after EN". | The first OUT edge ripples from the reset state, 36 ps later than a steady edge; and EN rose while IN was high, so C1 rose with EN, not with IN. | The ratio is the whole number of IN periods between the first two OUT edges (the bench fails if the time is more than a quarter period from one); EN rises while IN is low. |
| 7 | The stage-1 clock-to-P measure at ss came out negative. | Counting toggles from a fixed time: at ss the IN-to-C1 delay (127 ps) moved a C1 edge across it. | Each measure starts from the edge before it (IN, then C1, then P1). |
| 8 | benches/pfd.sp was replaced while the bench was run. | The block list's `pfd` bench (static phase error) took that file name. | This bench is benches/pfd_pulse.sp, bench name pfd_pulse. |

## What the benches show against the cell headers (schematic, tt / ss / ff)

- ibrim_pfd: the both-on (reset) time is 509 / 721 / 369 ps, not the ~190 ps the header gave; the
  edge pulses are 187 / 271 / 130 ps wide (header: ~130 ps); the UP flop's Q rises in 251 / 331 /
  197 ps (header: ~40 ps edges). With equal drivers on REF and DIV, UP is 21.2 ps narrower than DN
  at tt and 47.7 ps wider at ss; the pump's net charge is zero at DIV - REF = +13.7 / -46.4 /
  +0.9 ps. The header said REF and DIV each see one NAND2 and one NAND3 input; in the netlist REF
  also clocks the enable flop (two NAND3 inputs more). The charge slope is 0.114-0.130 fC/ps near
  zero and over +-40 ps alike: no dead zone.
- ibrim_pump: fed by ibrim_bias (not an ideal 20 uA), at ss IBIAS is 23.6 uA and Icp at I = 4 is
  115 uA; the UP source then leaves the 10 % band below OUT = 0.95 V for I >= 4 (12.9 % at I = 4,
  22.0 % at I = 7; window at I = 4 0.295-0.93 V). The replica node is 24 mV off OUT at 0.9 V (ss)
  and 33 mV at 0.3 V (ff).
- ibrim_lpf: with CP on the gated pump (not a floating 100 fF node) VCTRL moves +14.4 mV in 100 us
  at ss 125 C, +25.6 mV at tt 125 C and +56.6 mV at ff 125 C, CP reaching 1.06-1.11 V; at 27 C and
  -40 C it stays within 2 mV. The preset gives 0.602-0.603 VDD and settles to 1 mV in
  0.44-0.81 us. The on-resistance peaks at 4.5 kohm at ss -40 C (1.1 kohm at ss 125 C).
- ibrim_bias: 12.4 uA (ss, -40 C) to 34.6 uA (ff, 125 C); it starts from a dead state at every
  corner and temperature end.
- ibrim_outbuf and ibrim_prescaler match their first-cut figures within a few per cent; the
  prescaler divides by 32 at 1.0 and 1.86 GHz at every corner.
