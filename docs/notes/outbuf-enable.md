# The output buffer's enable (ibrim_outbuf CKEN and EN)

During calibration the ring runs free (up to about 1.4 GHz at ff) for about 9.5 us, and a PHY on
the clock spine would clock on it. The logic's clk_en (a clk_ref flop, high only while locked,
falling a reference cycle before ring_en; an asynchronous reset may drop both at once) now gates
CLKOUT inside ibrim_outbuf, which gets two ports after the block list's: CKEN (clk_en) and EN (the
core's EN net, ring_en). ibrim_core gets the pin CKEN at the end of its list.

## The design

- OUT = IN AND q2 AND EN: the second stage of the tapered chain is a NOR of n1 (= NOT IN) and
  gb = NAND(q2, EN), so IN's load is the same 0.5/1 um inverter as before.
- q2 is CKEN through two static master-slave flops clocked on IN's falling edge (n1 rising): the
  first has a whole IN period to resolve metastability, the second changes just after IN falls,
  while n2 is low, and gb settles before IN rises again, so OUT starts and stops on whole pulses.
  The second flop's slave opens on n1 and c2 = NOT n1 (early, for the settling), its master on
  cb and cd, one and two inverters after c (late, so that at IN's rise the slave is shut first);
  q1 reaches that master through four small inverters (hold at IN's fall).
- EN low loads CKEN into all four latches (a small pull-down or pull-up on each storage node,
  driven by S = NOT EN AND CKEN and R = NOT EN AND NOT CKEN) and holds gb high. On the chip
  clk_en is low whenever ring_en is low, so this is a reset there; it is a load so that a deck
  which holds CKEN high from its operating point keeps CLKOUT from the ring's first cycle.

## What failed on the way

| What failed | Cause | Fix |
|---|---|---|
| The suggested reset (both flops cleared while EN is low) would have cut the two first CLKOUT pulses after every parked start in the loop, agreement and wake benches, which hold CKEN high | Their reading takes the REF-to-CLKOUT latency from the first CLKOUT edge after the first REF edge (ibrim.measure.start_latency); two pulses missing put every "replaced edge" two periods late, so the figures would have read the difference of two free periods (a false small error), not the displacement | EN low loads CKEN instead of clearing: with clk_en low whenever ring_en is low (the logic's rule) it is the same reset on the chip, and the benches' CLKOUT is whole from the start |
| First cut: the gate node gb reached 90 % of its swing 436 ps after IN fell at tt (1.4 GHz, half period 357 ps; -77 / -111 ps of margin to IN's rise at tt, -255 / -275 ps at ss), development runs of the cell alone (build/h/dev, not committed) | The second slave opened only after n1, c and cb (three gates after IN), the load's forcing sat in every latch's forward gate (OAI21 stacks, slow), and a 0.6 um NAND drove the NOR's 6 um pmos | Forcing moved to the latches' storage nodes (forward gates plain inverters); the second slave opened by n1 itself (nmos) and its own inverter c2 (pmos); NAND 2/2 um; the second slave's gate and inverter 0.6/1.2 um |
| The outbuf bench at ss (1.4 GHz, CKEN stepped at 22 phases): two of the enabling edges made a 309 ps high pulse at OUT (against the 357 ps half period; no runt), gb settling 485 ps after IN fell where the others took 329 ps | A CKEN edge 148 ps after IN's fall met the first flop's sampling and its q1 came late; the second flop's master (a 0.3 um gate fed from a 0.2 um inverter, opening on c) passed it so slowly that m2 changed after IN's next fall, while the second slave (opening on n1) was already open, and q2 followed into the next high half | The second master's gate 0.6/0.6 um and the last inverter before it 0.3/0.6 um; the master opened on cb and cd (one and two inverters after c), so that at IN's rise the second slave (n1, c2) is shut before it opens; q1 to that master through four inverters (hold, as that master now shuts later at IN's fall); at ss the same edge then settled gb 310 ps after IN's fall (development probe of the cell alone, build/h/dev, not committed) |
| The NOR's n1 pair, the clock inverters and the second slave load n1: the delay IN to OUT grew from 212.7 to about 257 ps at tt | n1 is the only ungated node before the gate, and IN's device was kept | Kept (an insertion delay; the loop does not see it); the NOR's widths set for the duty cycle (49.9 % at tt) |
| The cycles from CKEN's edge counted in IN falling edges read 1 to 2, and one more where the buffer's delay exceeds half the period (ss at 1.4 GHz) | The flops sample on n1, about 60 to 90 ps after IN's falling edge, so a CKEN edge just after IN falls is still taken by that edge; and OUT's edge lags the IN edge that made it | Counted in IN rising edges up to OUT's first (last) rising edge: the ring cycle whose pulse is OUT's first (last), independent of the delay while it stays under a period |

## Figures (schematic)

The outbuf bench (benches/outbuf.sp, benches/outbuf_post.py; `signoff sim signoff/ibrim.toml
outbuf --corner tt,ss,ff -j 3`, and `--corner ss --at temp=-40`, `--corner ff --at temp=125`),
22 Dec; the cell's header holds every figure. In short, tt / ss / ff:

- Delay IN to OUT 257.0 / 359.1 / 186.8 ps (212.7 / 298.9 / 154.3 before the enable); duty
  49.9 / 49.2 / 49.9 % (49.7 / 49.1 / 49.8); power at 1 GHz 0.576 / 0.512 / 0.648 mW (0.537 /
  0.477 / 0.603). IN's load is the same 0.5/1 um inverter as before, so no bench's estimate of the
  buffer's input moves.
- CKEN stepped at 16 phases at 1 GHz and 22 at 1.4 GHz: no runt at any corner or temperature end;
  OUT's first pulse is the 2nd or 3rd ring cycle after CKEN rises, its last the 1st or 2nd after it
  falls.
- The gate node gb settles within the half period everywhere but at ss at 1.4 GHz (75.5 ps after
  IN's rise at 125 C, 63.8 ps at -40 C; before n1 falls), a rate beyond the ss ring's fastest band
  (about 1.04 GHz at the top of its control window); there the first pulse after each enabling edge
  is 339.1 ps (343.2 at -40 C) against about 347 ps for the others, and no runt follows. At 1 GHz
  the margin at ss is 68.6 ps (125 C) and 80.3 ps (-40 C).
- EN low, IN parked high or low, CKEN toggling: OUT stays below 0.03 mV at every corner.

The loop bench (`signoff sim signoff/ibrim.toml loop --corner tt --out build/h/loop`, schematic
blocks and the drawn ring's extraction, 22 Dec), the enable in the core and CKEN high from the
operating point: lock_error_ps 5.84 (6.03 in the last CI run), lock_spread_ps 1.16 (1.28),
spur_dbc -47.39 (-47.24 at tt), power_mw 2.079 (2.04); every cycle holds N = 10 CLKOUT periods,
REF-to-CLKOUT latency at the start 913.4 ps. At ss and ff (`--corner ss`, `--corner ff`, one run
each): lock_error_ps 1.12 / 4.52 (1.05 / 4.72 in the last CI run), lock_spread_ps 0.32 / 1.37
(0.29 / 1.11), spur_dbc -49.26 / -45.10 (-49.34 / -44.82), power_mw 1.978 / 2.532; no broken
cycle, latency 1013.7 / 830.6 ps. The agreement and wake benches take the same deck and were not
run with the enable.
