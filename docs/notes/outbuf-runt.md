# The output buffer's enable and the ring's park

ibrim_outbuf (CLKOUT = IN AND q2, q2 = CKEN through two flops on IN's falling edge) took its EN
(ibrim_core's enr, the ring's retimed enable) on the output gate: gb = NAND2(q2, EN). With CKEN
high, EN falling 137 ps after IN's rise left a partial pulse on CLKOUT peaking at 0.58 V at tt.
This note gives what failed, why, the fix, and what the ring's own park does at EN's fall.

## What failed, its cause and its fix

| What failed | Cause | Fix |
|---|---|---|
| With CKEN high, EN's fall cut CLKOUT's pulse whenever it came inside IN's high half, and EN's rise started one inside it | EN acted on the gate at once, asynchronous to IN; the flops protect only CKEN's changes | EN acts through the flops only: once EN has been low for the load's delay, the load puts CKEN into both flops (with the ring parked, IN is low then); the gate is gb = NOT q2, so EN's change never moves gb |
| First cut of the fix: the load's delay (a chain of three long-channel inverters, symmetric) restarted only as fast as its slow edges: after EN had been high for 4.9 ns (less than the chain's rise), EN's fall started the load at once | The chain's output had not yet followed EN's rise when EN fell again, so NOR(EN, delayed EN) rose with EN's fall | Each stage of the chain is slow only on the edge that EN's fall sends through it (one long device a stage) and quick on the other: the delayed EN follows EN's rise within 0.8 to 1.5 ns, and every fall of EN starts the whole delay |

### What fails without each fix (runs on copies, not committed)

- The old cell on the new outbuf bench (the deck of this commit with the old cells/ibrim_outbuf.sp
  in a copy; ngspice at tt, the kit's corner sections as `signoff sim` writes them; benches/
  outbuf_post.py on its gate.txt): **runt_count 11** (8 in the EN sweep, 3 in the reset sweep),
  no partial pulse at these 16 phases (the 0.58 V one came at an EN fall 137 ps after IN's rise,
  between them), the shortest whole pulse 160.2 ps (min_pulse_pct 31.95), EN sweep pulses_lost
  157 (EN low held CLKOUT low while IN ran). At ff (the same copy, ngspice with the kit's ff
  sections, VDD 1.26 V, -40 C): runt_count 13 (9 and 4), shortest whole pulse 141.3 ps
  (min_pulse_pct 28.23), pulses_lost 156. The new cell on the same deck (`signoff sim`): runt_count
  0 and pulses_lost 0 at tt, ss and ff.
- The symmetric chain (L = 2.5 um, both devices long; the same deck at tt): the reset sweep's first
  fall of CKEN and EN (EN high for 4.9 ns before it) read off_cycles 0 in both copies: the load
  cleared q2 at once, asynchronously (no pulse started after the fall; at that phase IN was low,
  so no runt showed, but the clear's instant was EN's, not IN's). With the asymmetric chain the same
  fall reads off_cycles 1 or 2 like every other CKEN fall.

## The load's delay

The cell alone (EN stepped through 50 ohm into 30 fF, IN parked low, CKEN high; a development deck,
not committed), EN's fall to ld's rise at mid-rail: 3.67 ns at ff, -40 C; 5.10 at tt; 7.90 at ss,
125 C; 4.84 at ss, -40 C; 6.69 at ff, 125 C. ld falls 28 to 41 ps after EN rises (the load ends
at once). The delay must exceed two IN periods at 1 GHz with the flops' own delay (about 2.3 ns,
so that in the bench, where IN runs on after EN falls, the flops hold CKEN before the load comes),
and the ring's last edge after enr's fall (within a ring cycle, below); it must be shorter than the
bench's EN low spells (10.06 ns) and the logic's reset (four reference cycles, 40 ns).

## The ring's park at EN's fall (development probe)

The ring's header gives its park: EN low holds n1 and n2 high, so m, a1, FB and OUT settle with OUT
low. What happens to the pulse in flight was not swept before (the loop's park and wake probe saw a
pulse cut by 5 % at tt and ss). A development deck (not committed): 24 copies of the ring
(cells/ibrim_ring.sp, schematic, REF and SEL low, bands 0000, VCTRL 0.6 V: it runs free at 1.73
GHz, period 577.6 ps, faster than the loop's 1 GHz because the schematic lacks the drawn wiring),
each loading its OUT with 8 fF and an ibrim_outbuf into 200 fF, CKEN high, EN rising at 0.1 ns and
falling 10 ns + k 50 ps later (k = 0 .. 23, so EN's fall walks across two ring periods in steps of
0.087 of a period); tt; one ngspice thread, 14 minutes.

| EN's fall after IN's last rise (ps) | ring OUT (IN) pulses from 0.9 ns before EN's fall (ps) | CLKOUT, old cell | CLKOUT, new cell |
|---|---|---|---|
| 10 | 288, 287 | 285 | 285, 284 |
| 33 | 288, 290 | 285 | 285, 287 |
| 60 | 288, 289 | 285 | 285, 286 |
| 83 | 288, 289 | 285 | 285, 286 |
| 88 | 288, 289 | 285 | 285, 286 |
| 110 | 288, 288 | 285 | 285, 286 |
| 138 | 288, 289 | 285, 156 | 285, 286 |
| 160 | 288, 289 | 285, 225 | 285, 286 |
| 188 | 288, 288 | 285, 247 | 285, 286 |
| 211 | 288, 288 | 285, 256 | 285, 286 |
| 238 | 288, 288 | 285, 263 | 285, 285 |
| 260 | 288, 288 | 285, 266 | 285, 285 |
| 288 | 288, 288 | 285, 269 | 285, 285 |
| 310 | 288, 288 | 285, 271 | 285, 285 |
| 338 | 288 | 285, 274 | 285, 285 |
| 360 | 288, then a partial pulse to 0.555 V (0.544 V beside the new cell) | 285, 278 | 285, 285 |
| 388 | 288, 159 | 285, 282 | 285, 285, 62 |
| 410 | 288, 192 | 285, 284 | 285, 285, 173 |
| 438 | 288, 222 | 285, 285 | 285, 285, 211 |
| 460 | 288, 237 | 285, 285 | 285, 285, 229 |
| 488 | 288, 248 | 285, 285 | 285, 285, 241 |
| 510 | 288, 254 | 285, 285 | 285, 285, 249 |
| 538 | 288, 267 | 285, 285 | 285, 285, 262 |
| 561 | 288, 278 | 285, 285 | 285, 285, 274 |

Each row is one copy, by the phase of EN's fall after IN's (the ring OUT's) last rise; the pulses
listed are those that rise from 0.9 ns before EN's fall on, at VDD / 2 (CLKOUT lags IN by about
257 ps, so its list may hold one pulse more or less). The ring's last pulse is whole where EN fell
inside its high half or just after it, and cut where EN fell late in the low half, once the edge
that will raise OUT was past the mux. The old cell swallowed the pulse in flight where EN fell up
to 110 ps after IN's rise, cut it (to 156 to 284 ps) where EN fell 138 to 410 ps after, and blocked the ring's cut
pulse after that; the new cell passes IN as it comes.

Counted as the bench counts runts (a whole pulse under 0.9 of the ring's 288 ps), the old cell
gives 4 of the 24 phases a runt on CLKOUT (156, 225, 247, 256 ps) and the new one 6 (62, 173, 211,
229, 241, 249 ps): with q2 high at EN's fall and the ring upstream, neither cell is free of runts.

The ring cuts its own pulse whenever EN falls while an edge that will raise OUT is past its mux
(n1 low): n1 is forced high, m falls early, and OUT's pulse ends a gate delay after EN, however
early it began. That is the ring's park, not the buffer's: with q2 high at EN's fall the new buffer
passes such a pulse as IN gives it (it never adds a cut of its own), and the old one cut a pulse
in some phases and blocked the ring's cut in others.

On the chip CLKOUT sees none of this in a standby: the logic drops clk_en a reference cycle before
ring_en, and the flops hold q2 low two IN falling edges after clk_en's fall, well before enr falls.
Only a reset that drops clk_en and ring_en at once leaves q2 high at enr's fall when enr falls
within about two IN periods of clk_en's fall (with enr cleared at once by the reset, always); then a
ring pulse cut by the park reaches CLKOUT. A buffer cannot take that back (the cut pulse has begun
at IN before enr reaches any gate); the park itself would have to end on a whole pulse, which is
the ring's.

## Figures (schematic)

The outbuf bench (benches/outbuf.sp with benches/outbuf_post.py): `signoff sim signoff/ibrim.toml
outbuf --corner C --out build/helper-outbuf/new-C` for C = tt, ss, ff, 22 Dec. Old: the cell's
figures before this change, from the same bench's measures of Xdut (unchanged) in the header of
the previous commit (`--corner tt,ss,ff`, 22 Dec; tt re-run here on the old cell: the same figures).

| figure | tt new (old) | ss new (old) | ff new (old) |
|---|---|---|---|
| delay_ps | 257.0 (257.0) | 359.1 (359.1) | 186.8 (186.8) |
| rise_ps / fall_ps | 70.3 / 60.3 (the same) | 98.4 / 86.1 (the same) | 50.4 / 45.3 (the same) |
| duty_pct | 49.94 (49.94) | 49.19 (49.2) | 49.88 (49.9) |
| power_mw (1 GHz, 200 fF) | 0.576 (0.576) | 0.512 (0.512) | 0.648 (0.648) |
| runt_count, all sweeps | 0 (11) | 0 (not run) | 0 (13) |
| partial_peak_mv | 0 (0) | 0 (not run) | 0 (0) |
| min_pulse_pct | 98.6 (31.95) | 95.1 (not run) | 99.0 (28.23) |
| en1g_pulses_lost | 0 (157) | 0 (not run) | 0 (156) |
| first pulse after CKEN's rise (ring cycle), 1 GHz and 1.4 GHz | 2nd or 3rd (the same) | 2nd or 3rd (the same) | 2nd or 3rd (the same) |
| last pulse after CKEN's fall | 1st or 2nd (the same) | the same | the same |
| gate1g_settle_ps / _margin_ps | 288.6 / 209.9 (309.8 / 188.7) | 401.4 / 98.6 (431.4 / 68.6) | 206.5 / 293.1 (221.9 / 277.7) |
| gate1g4_settle_margin_ps | 68.2 (48.2) | -44.4 (-75.5) | 150.3 (134.8) |

The old cell's CKEN-sweep and parked figures on the new bench are not listed (its header gave
them on the bench before; the CKEN sweeps are the same copies), and the old cell was not run on
the new bench at ss. At ss the first run's post stopped on OUT ending
inside an edge at the record's end (136 ns, OUT's fall 60 ps later at ss); the post now leaves
out an edge that the record's end cuts, and its figures above are that run's waveforms read by
the committed post. The cycle counts stop at the first enable edge within six IN periods of the
record's end (a CKEN fall 0.7 ns before the end read an off count of 0 at 1.4 GHz, on both cells,
before that rule); the tt and ff figures above are those runs' waveforms read again by the
committed post (the same figures but that count). A second whole run at ss with the committed
post (`--out build/helper-outbuf/new-ss2`) printed the same figures, every one.
The bench's time: 19 minutes of one ngspice thread at tt on a machine loaded by other runs (nine
copies over 136 ns; the five copies over 129 ns of the bench before took 7 minutes at a lighter
load); not measured on an idle machine.

## What was not run

- The temperature ends (ss -40 C, ff 125 C) on the bench: only the load's delay was measured there
  (on the cell alone, above).
- Mismatch; CKEN or EN phases finer than 1/16 of the period.
- The loop, agreement and wake benches with this cell (they hold CKEN high from the operating point
  and EN low there, so the load gives q2 high as before; not re-run).
- The ring's park at 1 GHz or on the drawn ring's extraction: the probe above is the schematic ring
  at 1.73 GHz; at 1 GHz the cut pulses' widths scale with the period.
- CKEN changing while the load acts with IN running (EN low for longer than the load's delay):
  the load passes CKEN to q2 at once; on the chip EN low parks the ring and clk_en is low then.
