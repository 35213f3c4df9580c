# ibrim_selcnt and ibrim_prescaler: first cut

Schematic-level results (sg13_lv devices, estimated wire loads of 1-2 fF a net), ngspice-45,
one thread a run, corners from the kit's corner sections (tt 1.2 V 27 C; ss 1.14 V 125 C;
ff 1.26 V -40 C). Nothing here is extracted. The cells are `cells/ibrim_selcnt.sp` and
`cells/ibrim_prescaler.sp`; their headers give the topology and the reason for each size.

**Which netlist these figures belong to.** Every ibrim_selcnt figure below comes from the netlist
described in this note: DIV = FB AND SEL, SEL timed from CLK, EN resetting directly. After these
runs, the netlist in `cells/ibrim_selcnt.sp` was changed to fit the ring's FB convention (see Open
points):
- EN is retimed by FB and by CLK (new flop ibrim_selcnt_dff0).
- The reset state is 11000.
- The SEL window is timed from FB after two inverters.
- SEL is held high until the start edge, so SEL is high while EN is low.
- DIV = NOR(FB, SELN).

The cell's header comments still describe the earlier netlist, and no figure in this note was run
on the changed one. A single run of the changed netlist with the ring-polarity bench (tt,
1000 MHz, N = 10) kept SEL every 10 cycles. SEL rose 229 ps before the replaced FB edge and fell
277 ps after it. DIV was 236 ps wide and rose 80 ps after FB fell. The first SEL came in cycle 10.
SEL was high while EN was low.

## What was built

- **ibrim_selcnt**: a 5-flop Johnson counter of 9-transistor TSPC flops. The feedback D1 = NOT Qk
  (k = 3, 4, 5 from N1 N0) gives mod 6, 8, 10, and N1 N0 = 11 gives mod 10. The self-correction
  D2 = Q1 AND (Q2 OR D1) makes every one of the 32 states join the valid cycle. The flops trigger
  on the **falling** edge of CLK. SEL = CLKD AND Q1 AND NOT Q2 AND EN, where CLKD is CLK after two
  inverters, and DIV = FB AND SEL. EN low stops the flop clock low and pulls every flop to the
  state 11111, which is on the valid cycle.
- **ibrim_prescaler**: IN AND EN clocks five ripple TSPC divide-by-2 stages (D = own inverted
  output). EN low pulls every stage's output low, with no contention, and OUT is low.

One deliberate change from the suggested structure: SELpre changes after CLK's falling edge,
not its rising edge. If SELpre changed after the rising edge, SELpre AND CLKd would race at the
end of each SEL cycle: CLKd rises two inverters (~70 ps) after CLK, while SELpre falls tcq plus
the decode delay (~170 ps) after it, so SEL would carry a ~100 ps glitch into the ring's mux in
the cycle after every SEL. With the counter on the falling edge, Q1 and Q2 change only while
CLKD is low. SEL's edges then come only from CLKD: SEL rises after a CLK rising edge and falls
after the next falling edge, as the timing plan asks.

## Design failures met, cause, fix

1. **The first self-correction was incomplete.** D2 = Q1 AND (Q2 OR NOT Q3) repaired mod 6 only.
   Enumerating all 32 states left 10 lock-out states at mod 8 and 18 at mod 10. *Cause:* the
   correction term must follow the selected feedback stage. *Fix:* D2 = Q1 AND (Q2 OR D1) with
   D1 = NOT Qk. A search over one-gate corrections found it. Every state now joins the valid cycle
   within 3, 5 and 10 clocks (N = 6, 8, 10), and the valid cycle is unchanged.
2. **SEL was too late.** In the first netlist, SEL = NOR(SELpre', CKC) fell 195 ps after CLK fell,
   DIV was 277 ps wide and tcq was 154 ps (tt). *Cause:* SEL was gated by the flop clock CKC (three
   stages carrying ~30 fF), and a NOR with a large pmos stack drove the SEL net. *Fix:* SEL got
   its own lightly loaded clock branch CLKD, with SEL = INV(NAND3(CLKD, Q1, Q2B)): 167 ps at tt.
   Another version, a NAND2 output with a NOR3 decode, gained only 4 ps on the fall. It also made
   SELpre settle late at ss: SEL's rise moved from 219 to 227 ps between 600 and 1000 MHz. That
   version was dropped. **Not resolved:** 167 ps is above the plan's ~100-150 ps. These are four
   gate stages of ~40 ps each with the wire loads. Every margin still passes (table below).
3. **The TSPC output dipped at each clock edge.** The P node of a flop whose output stays 1 dipped
   by 0.55-0.67 V (about 50 % of VDD) at every CK rising edge. This was measured in the counter
   and in a 3-flop test (floptest.py: 0.63 V tt, 0.67 V ff). *Cause:* at CK rise, stage 3 pulls P
   down until stage 2 has discharged Y, and the two stages were about equally strong. *Fix:* stage
   2 went to n1.6/n1.4, and the stage-3 pull-down to n0.6/n0.5. The output inverter became
   n0.9/p1.0, which puts its threshold below mid-rail. In the counter the dip is now 23-24 % of
   VDD at every corner, and the flop outputs move less than 8 % of VDD.
4. **Faults in the benches and measures.** These were fixed in the scratch scripts, not the cells:
   - The glitch measure took the tails of real edges for glitches. It reported a 32 % glitch at ff,
     which is 5 % once 80 ps around each crossing is left out.
   - The tcq average included transitions caused by the EN reset.
   - For N = 8, EN fell inside a SEL cycle, and "SEL/DIV not held low" was flagged 0.3 ns after
     EN fell. SEL goes low 0.18 ns (tt) and 0.26 ns (ss) after EN falls, through
     ENB -> NOR -> NAND3 -> INV. The main matrix now drops EN outside SEL, and separate runs
     (fin_enfsel_tt/ss) drop it inside SEL. There, the DIV pulse already under way finishes
     cleanly (203 ps at tt). The ENB inverter was upsized from 0.3/0.6 to 0.4/0.8.
5. **The prescaler's "OUT not low with EN low" at ss** came from a check that started 0.5 ns after
   EN fell, while OUT takes 0.44 ns at ss to reach mid-rail. The reset ripples: each stage's reset
   nmos fights its stage-3 pull-up until the clock from the stage before has dropped. The check now
   starts 1 ns after EN falls, and the delay is reported (0.30 / 0.44 / 0.22 ns at tt / ss / ff).

## Measured: ibrim_selcnt

The bench makes CLK and FB from one pulse source (40 ps edges, 100 ohm) into a ring-like node.
CLK comes through two inverters and FB through one. FB leads CLK by 27 / 38 / 20 ps at
tt / ss / ff. Loads are SEL 4 fF, DIV 6 fF, FB 3 fF and CLK 8 fF. EN rises with CLK parked low
(FB high), then falls, then rises again with CLK running. 18 runs cover N = 6, 8, 10 at 600 and
1000 MHz at tt, ss and ff, and all pass. Each SEL covers exactly one FB rising edge, SEL comes
every N cycles, and DIV gives one full-swing pulse per SEL with no runt. With EN low, SEL and DIV
stay below 0.3 % of VDD. The first SEL after EN rises comes in CLK cycle 4, 5, 6 for N = 6, 8, 10
(the limit is N + 2). The margins do not depend on N. The table gives 1000 MHz unless marked.

| figure | tt | ss | ff |
|---|---|---|---|
| flop tcq (CKC rise to Q) | 124 ps | 173 ps | 91 ps |
| CLK fall to CKC rise | 133-140 ps | 179-190 ps | 98-106 ps |
| SEL rise after FB fall | 196 ps | 277 ps | 145 ps |
| SEL rise before FB rise (1000 / 600 MHz) | 302 / 636 ps | 218 / 551 ps | 353 / 686 ps |
| SEL fall after FB rise (required >= 80 ps) | 194 ps | 272 ps | 139 ps |
| SEL fall before next FB fall | 308 ps | 234 ps | 364 ps |
| CLK rise to SEL rise | 174 ps | 247 ps | 128 ps |
| CLK fall to SEL fall | 167 ps | 234 ps | 119 ps |
| DIV width (required >= 80 ps) | 222 ps | 312 ps | 157 ps |
| FB rise to DIV rise | 91 ps | 128 ps | 66 ps |
| supply current, 1000 MHz, N = 6 / 8 / 10 | 156 / 150 / 144 uA | 145 / 139 / 134 uA | 169 / 162 / 156 uA |
| supply current, 600 MHz, N = 6 / 8 / 10 | 94 / 90 / 87 uA | 87 / 84 / 81 uA | 102 / 97 / 94 uA |
| largest flop-output glitch / P dip (share of VDD) | 4 % / 23 % | 8 % / 23 % | 3 % / 24 % |

- **Input capacitance (tt, charge per edge from an ideal source):** CLK 4.5 fF, FB 1.7 fF. FB is
  the same with SEL high or low.
- **Other runs (tt 1000 MHz unless noted):**
  - N1 N0 = 11 counts 10.
  - When N changes while running, the spacing of SEL pulses runs 10, 10, 8, 6, 6, ... (10 -> 6),
    6, 6, 8, 10 (6 -> 10, ss) and 8, 8, 9, 10 (8 -> 10).
- **Highest frequency (N = 6 and 10, no EN cycling):** runs pass at 2.2 GHz tt, 1.7 GHz ss and
  3.0 GHz ff. The limit is that SEL must rise before FB rises. At those frequencies SEL rises 28,
  4 and 19 ps before FB rises. That margin is at least 50 ps up to 2.0 GHz tt, 1.5 GHz ss and
  2.5 GHz ff. The required operating range is 1.6 GHz tt and 1.2 GHz ss.

## Measured: ibrim_prescaler

The bench feeds IN from a 40 ps-edge pulse through 100 ohm and a two-inverter buffer, with 8 fF of
other load on IN. OUT is loaded with 10 fF. EN starts low, goes high, goes low with IN running,
and goes high again.

| figure | tt | ss | ff |
|---|---|---|---|
| IN cycles per OUT cycle, 600 and 1000 MHz | 32 | 32 | 32 |
| OUT duty | 49.8-49.9 % | 49.7-49.8 % | 49.8-49.9 % |
| stage-1 clock to output | 79 ps | 110 ps | 59 ps |
| EN fall to OUT low | 0.30 ns | 0.44 ns | 0.22 ns |
| first IN edge after EN rise to OUT rise | 0.77 ns | 1.08 ns | 0.56 ns |
| supply current at 1000 / 600 MHz | 40.6 / 24.4 uA | 38.0 / 22.8 uA | 43.6 / 26.2 uA |
| highest frequency with ratio 32 (first failing) | 3.5 GHz (4.0) | 3.2 GHz (3.8) | 6.0 GHz (highest run) |

- OUT stays below 1 uV with EN low and IN running.
- IN input capacitance is 2.5 fF (tt).
- After EN rises, OUT's first rising edge comes with the first IN edge: every stage starts at 0,
  so that edge ripples through all five stages. Later edges come every 32 IN cycles.

## Open points

- SEL falls 167 ps after CLK falls at tt, against the plan's ~100-150 ps. DIV is 222 ps wide at
  tt and 312 ps at ss, against the plan's ~100-200 ps. The PFD and sampler see DIV's rising edge,
  and a long pulse only matters if the PFD is level-sensitive.
- DIV rises 91 / 128 / 66 ps after FB rises. This is a fixed, corner-dependent offset between the
  ring's own edge and DIV. The PFD and the sampler see the same DIV, so the trim absorbs it. The
  static-phase-error bench should still carry this cell, not an ideal AND.
- EN is asynchronous. If EN falls just after FB rises inside SEL, DIV can be shortened. This was
  not seen in the run that drops EN inside SEL: the pulse finished at 203 ps. EN low also gates
  the PFD and the ring, so the loop is off by then.
- TSPC nodes are dynamic while the flop clock is low. The worst droop of flop 2's P node, at ss 125 C and
  600 MHz (833 ps hold), stays inside the 23 % clock-edge dip. Nothing was run below 600 MHz. With
  EN low every node is static (clock held low, P nodes pulled low).
- **FB polarity does not match the current ring netlist.** This cell follows the timing plan: FB
  is the ring node after inv0, so FB's RISING edge is the replaced edge, FB leads OUT's falling
  edge by ~25 ps, and DIV = FB AND SEL. The ring netlist as read when this note was written
  (`cells/ibrim_ring.sp`) brings out a different FB: the ring node ahead of inv0. That FB has
  OUT's polarity, its FALLING edge is the replaced edge, and it leads OUT by the ring's
  two-inverter buffer. That netlist expects DIV = NOR(FB, NOT SEL).
  - With that FB, this cell's DIV would rise when SEL rises and fall on the ring's edge, which is
    wrong for the PFD. Only the DIV gate would have to change.
  - A scratch variant tested that change: DIV = NOR(FB, SELN), NOR n0.8/p2.4. Its bench puts FB
    ahead of a 0.5/1 + 1/2 buffer, with 60 fF on FB for slow ring-node edges, so FB leads CLK by
    128 / 185 / 91 ps (tt / ss / ff).
  - At 1000 MHz, N = 10, the variant worked at tt, ss and ff. SEL rises 166 / 30 / 265 ps before
    the replaced edge and falls 320 / 453 / 227 ps after it. DIV is 268 / 368 / 194 ps wide, and
    DIV rises 89 / 135 / 60 ps after FB falls.
  - At 1.6 GHz tt the variant fails: SEL rises after the replaced edge. SEL is timed from OUT, so
    the buffer's lead comes straight out of the window before the replaced edge, and at ss that
    window is only ~30 ps at 1 GHz.
  - The two cells have to agree on one FB. With the ring node as FB, the SEL path should be about
    one buffer delay shorter, or be timed from an earlier node.
- Every result is schematic. The extracted ring runs at 0.45-0.8 of its schematic speed, and the
  FB-to-CLK lead of the drawn ring will differ from the bench's 20-38 ps. The SEL margins should
  be rechecked with the real ring's FB and OUT.

## Scratch decks and scripts that were run

These live outside the project, in the scratch folder of this work. Python scripts write the
decks, run `ngspice -b` and measure the waveforms.

- `johnson.py`, `johnson2.py`, `johnson3.py`: state enumeration and the search for the correction.
- `selbench.py` writes the `<tag>.sp` decks:
  - `fin_<corner>_<600|1000>_<6|8|10>`: the 18-run matrix.
  - `fin_tt_1000_n11`: N1 N0 = 11.
  - `fin_sw10to6`, `fin_sw6to10` (ss), `fin_sw8to10`: N changed while running.
  - `fin_enfsel_tt`, `fin_enfsel_ss`: EN falling inside SEL.
  - `fin_fx_<corner>_<f>_<N>`: highest-frequency runs.
  - Earlier versions: `t1`-`t5`, `v6_*` and `v8_*`.
- `fbp_<corner>_<f>_10` (`FBPOS=1 FBCAP=60f`, cell variant `selcnt_fbpos.sp`): the FB-polarity check
  described under Open points.
- `capsel_fin.sp`, `capsel_fb.sp`: CLK and FB input capacitance. `floptest.py`: the 3-flop TSPC
  dip test at tt, ss and ff.
- `prebench.py` writes `pfin_<corner>_<f>[short]`: the prescaler at 600 and 1000 MHz and the
  highest-frequency runs. `cappre_fin.sp`: IN input capacitance.
