# ibrim_ring: first cut (schematic)

What was run: `benches/ring.sp` on `cells/ibrim_ring.sp` (schematic with 2 fF wire estimates),
in scratch copies of the deck that include the kit's corner headers: tt (1.2 V, 27 C),
ss (1.14 V, 125 C, passives wcs), ff (1.26 V, -40 C, passives bcs), and the same three with `.temp`
set to -40 C and 125 C. The deck sweeps the 16 band codes at VCTRL = 0.85, 0.725, 0.6, 0.475 and
0.35 V (REF and SEL low, EN stepped high at 0.1 ns, 10 fF on OUT, 3 fF on FB), then runs two more
points at the 1000 MHz point of band_1g (-+25 mV) for the local gain. Run time at tt: 125 s
(82 transients, one ngspice thread, shared machine). Further scratch decks at tt: park, stop-start,
mux delays, duty cycle, input capacitances and mirror settling. Every figure here is from the
schematic; nothing was extracted.

## Design failures on the way

| What failed | Cause | Fix |
|---|---|---|
| First bench run: every point "failed", and it ran 15 s a point | `destroy all` removed the measured vectors before they were read; the first period guess (0.7 ns) was too short, so each point went through its retries | Read the measures before `destroy all`; the period guess is chained from the previous point (start 1.2 ns), the transient is 0.3 ns + 16.5 guesses |
| First sizing (small devices, 2 fF unit caps): 372 to 1112 MHz at tt, 0.1 to 0.2 mA | Range too narrow; the mirror branch was a large share of the current | Larger stages and unit caps; mirror at 1/8 of the starve device |
| A 426 to 1411 MHz range at tt (close to a 450 to 1500 MHz target) missed the specification's range at the corners: top of band 0 998 MHz at ss, bottom of band 15 628 MHz at ff | Corners move the ring by x0.70 at the fast end (ss) and x1.5 at the slow end (ff) | tt range widened to 340 to 1625 MHz |
| Fastest band limited to ~1530 MHz (period 655 ps, of which 300 ps in the mux and inv0) | pmos switches of the starved stages at L = 0.26 um are weak (90 uA/um against 173 uA/um at 0.13 um) and load the mux with their gate | pmos switch at L = 0.13 um (with the other sizes equal: period 697 ps with a 9 um / 0.26 um pmos switch, 520 ps with 6 um / 0.13 um); starve, fixed, mirror devices and the nmos switch stay at 0.26 um. With the final sizes, a 0.26 um pmos switch gives 1298 MHz (tt) and 909 MHz (ss) for band 0 at 0.85 V |
| Off bank slowed the fastest band by 13 % (1 um of switch per 8 fF unit, one finger) | Drain junctions of the off switches in series with the caps | Two-finger switches (shared drain), 0.55 um per 19 fF unit: R_on 1.4 kohm, R_on x C_unit = 26 ps |
| Least overlap 30 % at tt and 25 % at ss, at bands 0/1 | Binary weighting makes the first step the largest relative step (band 0 -> 1, ~17 %), while the fastest band has the smallest tuning ratio (1.27) | A fixed 2 x 2 um cap_cmim (~6 fF) on each tuned node: 50 % at tt, 46 % at ss |
| With one whole unit (3.4 x 3.4 um, 18 fF) as the fixed cap, f_high at tt fell to 1452 MHz once the 2 fF wire estimates were put on the bank's bottom-plate nets (7 % of it from those) | Off-state loading grows with the wire on each floating bottom plate | Fixed cap cut to 2 x 2 um; unit cap 3.5 x 3.5 um so that f_low at ff stays at 526 MHz |
| Park with n2's third input tied high (first netlists; found by reading the netlist, not by a simulation): SEL high and REF toggling would drive m and the starved stages during standby | Only n1 took EN | n2 = NAND3(REF, SEL, EN): the same stack as n1 (EN at the bottom of both), and the park holds whatever SEL does (checked: max OUT 1.3 uV with SEL high and REF at 100 MHz) |

## Final band table at tt (MHz)

| band (B3..B0) | f at VCTRL = 0.35 V | f at 0.85 V |
|---|---|---|
| 0 (0000) | 1256.1 | 1625.2 |
| 1 | 1069.3 | 1442.0 |
| 2 | 914.3 | 1258.5 |
| 3 | 809.4 | 1127.9 |
| 4 | 707.9 | 996.3 |
| 5 | 645.2 | 914.6 |
| 6 | 588.7 | 839.3 |
| 7 | 546.0 | 781.9 |
| 8 | 495.2 | 712.4 |
| 9 | 464.6 | 671.6 |
| 10 | 435.4 | 632.2 |
| 11 | 415.8 | 600.9 |
| 12 | 387.4 | 565.6 |
| 13 | 372.9 | 540.6 |
| 14 | 354.7 | 516.2 |
| 15 (1111) | 339.9 | 495.8 |

Every band is monotonic in VCTRL and every step in code lowers f (the bench counts zero
non-monotonic steps at all nine conditions). Least overlap at tt: 50.4 % (bands 0 and 1); the others
are 55 to 91 %. 1000 MHz at tt: band 2 at ~0.53 V, band 3 at 0.67 V.

## Figures at each corner (schematic)

| condition | f_low_mhz | f_high_mhz | overlap_pct | band_1g | vctrl_1g (V) | kvco_mhz_per_v | ring supply current near 1000 MHz (mA) |
|---|---|---|---|---|---|---|---|
| tt 27 C | 339.9 | 1625.2 | 50.4 | 3 | 0.672 | 850 | 0.41 |
| ss 125 C | 216.7 | 1125.6 | 45.9 | 0 | 0.618 | 685 | 0.27 |
| ff -40 C | 526.5 | 2254.3 | 59.4 | 7 | 0.637 | 963 | 0.57 |
| tt -40 C | 356.3 | 1714.1 | 49.2 | 3 | 0.637 | 954 | 0.40 |
| tt 125 C | 327.2 | 1501.9 | 51.0 | 2 | 0.580 | 764 | 0.36 |
| ss -40 C | 230.8 | 1253.4 | 41.2 | 1 | 0.738 | 866 | 0.31 |
| ff 125 C | 468.1 | 1917.3 | 58.1 | 5 | 0.580 | 765 | 0.51 |

(ss at 125 C and ff at -40 C are the corners themselves.) The specification's range rows hold at
every condition on the schematic: f_low <= 600 MHz (worst 526 MHz, ff -40 C), f_high >= 1000 MHz
(worst 1126 MHz, ss 125 C), overlap >= 10 % (worst 41 %, ss -40 C).

## Other checks (tt, scratch decks)

- Park (EN low): 3.1 nA from VDD (op point), OUT 0 V, FB 1.2 V, with SEL low or high and REF low
  or high; VCTRL leakage (gates only) 22 pA at 0.6 V, 0.14 nA at 0.85 V. In a transient, 10 to
  20 ns after EN falls the supply current is 24 nA and still settling.
- Stop-start: EN high, low, high again restarts to the same frequency (band 15 at 0.35 V:
  342.1 MHz both times; band 0 at 0.85 V: 1640 and 1634 MHz).
- Mux: FB->m rising 104.3 ps with FB's 70 ps (20-80 %) edge; REF->m rising 102.7 and 104.7 ps
  with 66 and 72 ps REF edges (about 1 ps apart at equal edges; ~0.33 ps per ps of REF edge).
- At 1003 MHz (band 3, VCTRL 0.672 V): OUT duty 49.0 %, OUT edges 44 to 47 ps, 0.41 mA (0.49 mW).
- FB's rising edge leads OUT's falling edge by 89 ps at 1003 MHz (band 3), 103 ps at 687 MHz
  (band 7) and 119 ps at 494 MHz (band 12), all at VCTRL 0.672 V (FB falling -> OUT rising
  92, 108, 127 ps): the select counter's SEL window has to cover FB's rising edge with that lead.
- VCTRL sees capacitive kicks of about +-20 uA peak (coupling of the starved stages' source
  nodes through the VCTRL devices); their average is below 1 nA and falls as the run settles.
- Input capacitance (parked, 10 MHz): REF 8.3 fF, SEL 10 fF, EN 19 fF, B3 9.7 fF, VCTRL 27 fF.

## Open

- Extraction: an extracted ring runs at 0.45 to 0.8 of the schematic's frequency. The schematic's
  margin at the fast end at ss is 12 % (1126 MHz), so the drawn ring will not reach 1000 MHz at ss
  unless the layout keeps added capacitance small and the sizes are revised with the extracted
  netlist (the 6 fF fixed cap per node is the first to go, ~7 % at the fast end). Not run here.
- The control window 0.35 to 0.85 V is the expected one; the pump's measured window may move
  vctrl_1g and the band ends.
- No noise run: jitter and phase noise of this ring are not estimated yet.
- Start-up bias of the bench: after EN rises, the mirror node vbp and the floating bottom plates
  of the off caps settle slowly. At 0.6 V the period is within 0.2 % of its final value from the
  5th period on; at 0.35 V vbp is within 10 mV of its final value 27 ns after EN, and f over
  periods 5 to 13 is 0.2 % above f over periods 100 to 108 (band 3, tt). The bench's figures carry
  that bias (a few tenths of a percent, high). Its effect on relock after standby is for the
  model to take up.
