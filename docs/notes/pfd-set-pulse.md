# The PFD's set pulse and enable: an edge held through the clear, no race at REF's edge

**What failed.** Two aims of the PFD alone on the pfd_pulse bench (schematic, `signoff sim
signoff/ibrim.toml pfd_pulse --corner tt,ss,ff`, 21 Dec; the note "The PFD's enable: a latch on
REF's edge pulse in place of two six-NAND flops", last section):

- arming_margin_ps over EN from 1 ns before to 0.5 ns after REF, with REF independent of EN:
  -95.4 / -131.8 / -69.6 ps at tt / ss / ff (aim: above zero);
- clear_margin_ps (DN's latch margin less the clear's high time): -239.2 / -322.4 / -176.5 ps
  (aim: at least +20 ps at ff and positive at every corner).

**Cause.** (1) The enable latch was set through ENSET = NAND(refp, EN), refp being REF's edge
pulse: it sampled EN with that pulse, so an EN rising inside the pulse (up to +208.8 ps after REF
at ff) was decided inside it. (2) The set pulse YB = NAND(A, A delayed) ended at the input's own
fall, and the counter's DIV is only 146 ps wide at ff, so DN's pulse outlasted the latch's flip
by 82 ps while the clear's high time (five gates) is 258 ps: an edge that came as the clear
started was over before the clear ended, and was lost.

## Attempts (schematic; the pfd_pulse bench; tt unless said)

1. **A self-timed set pulse** (YB = NOT((A OR Y) AND A3), Y = NOT YB, A1 = NOR(A, Y) at the
   chain's input, so that Y holds the pulse and the chain's input whatever A does), the first
   sizes: the NOR n0.3/n0.3 with series pmos 0.6u, the OAI's Y nmos 1.0u. With XD2 at L = 0.3 um
   (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt --out build/h/p1`): pulse 298.5 ps,
   clear_margin_ps -183.3 ps, arming_margin_ps +323.3 ps; at L = 0.6 um (a development copy of
   the cell, the same command) pulse 419.3 ps, clear_margin_ps -59.7 ps. At L = 0.8 um the EN
   sweep's margins read -9631 to -10194 ps: DIV's pulse circuit began its runs at mid-rail
   (A1 0.51 V, Y 0.62 V, YB 0.62 V from the operating point until an input moved; a by-hand
   rerun of the sweep's first deck with the nodes written out). Cause: with A low the loop
   Y -> A1 -> A2 -> A3 -> YB -> Y has a second DC solution when the OAI's Y nmos can pull YB down
   while A3 is still high. A by-hand DC probe of the loop cut at Y (A low, Y swept over the rail;
   build/h/dc, not committed) read YB as low as 0.033 V at ss with those sizes. Fix: the NOR's
   Y nmos 0.6u and its pmos 0.3u (A3 falls early as Y rises), the OAI's Y nmos 0.3u
   (it only holds YB): YB stays at least 1.155 / 1.104 / 1.197 V at tt / ss / ff, so Y = 0 is the
   only state.
2. **The width**, the DC-safe sizes, `signoff sim signoff/ibrim.toml pfd_pulse --corner tt` on
   development copies: XD2 at L = 0.8 um, pulse 488.9 ps, clear_margin_ps +2.7 ps; at L = 1.0
   um, pulse 583.7 ps, clear_margin_ps +99.6 ps. The upper bound is the clear's end: a pulse
   still on then sets its latch again. A by-hand probe of the runs' decks (CLR's fall less the
   later pulse's end, cycles 1..5) read 232.2 / 360.2 / 152.8 ps at L = 1.0 um, so it became a
   figure of the bench (pulse_end_margin_ps, checked positive). L = 1.0 um was kept.
3. **Rejected without a run:** the enable set by REF's level from the chain's middle (A2, high
   from early in the pulse). EN rising during the now long pulse would then release the clear
   before the pulse ended (at ss the pulse is 836 ps, EN comes up to 0.5 ns after REF), and
   the arming edge would set UP. The level used is A4 = NOT A3, high from the pulse's end.

## The design (cells/ibrim_pfd.sp)

Each input's set pulse is self-timed as in attempt 1 (NOR n0.3 (A) / n0.6 (Y), series pmos
0.3u, XD2 n0.4/p0.8 at L = 1.0 um, XD3 n0.3/p0.6, the OAI21 with the earlier NAND's A path, Y
nmos 0.3u, XI n0.4/p0.8). ENSET = NAND(refa4, EN), refa4 = NOT A3 of REF's circuit (XA4
n0.3/p0.6): ENA rises when EN is high and REF is high with its pulse over, whichever comes last,
and EN meets a race only near REF's fall, about 5 ns after REF. The twin of ENSET on DIV is gone
(XA4 loads the chain's end, which sets only the pulse's end). The detector latches, the reset
path and the output stages are unchanged. 94 MOS devices in place of 88.

## Figures (schematic; `signoff sim signoff/ibrim.toml pfd_pulse --corner tt,ss,ff -j 2 --out build/h/pfd_pulse`, 22 Dec)

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| arming_margin_ps (aim > 0) | -95.4 | +328.2 | -131.8 | +461.1 | -69.6 | +234.2 |
| arming edge over the EN sweep | 0 then 1 | 0 throughout | 0 then 1 | 0 throughout | 0 then 1 | 0 throughout |
| arming_pulses | 0 | 0 | 0 | 0 | 0 | 0 |
| clear_margin_ps (aim >= 20 at ff, > 0) | -239.2 | +99.6 | -322.4 | +151.0 | -176.5 | +77.0 |
| pulse_end_margin_ps (new) | - | 232.2 | - | 360.2 | - | 152.8 |
| pulse_ps | 266.1 | 583.7 | 381.3 | 836.1 | 187.2 | 420.8 |
| dn_margin_ps | 122.3 | 454.4 | 185.9 | 650.2 | 81.9 | 330.5 |
| clear_high_ps | 361.5 | 354.8 | 508.3 | 499.2 | 258.4 | 253.5 |
| arm_margin_ps (cycle 0) | 158.6 | 328.2 | 213.6 | 461.1 | 116.5 | 234.2 |
| both-on time (ps) | 485.2 | 480.0 | 734.4 | 727.7 | 340.4 | 336.5 |
| UP - DN at zero offset (ps) | +0.56 | +0.13 | +0.73 | -0.02 | +0.25 | +0.05 |
| zero net charge at DIV - REF (ps) | -10.80 | -10.30 | -16.57 | -15.90 | -7.12 | -7.42 |
| gain -40..+40 / -10..+10 (fC/ps) | 0.108 / 0.120 | 0.110 / 0.123 | 0.121 / 0.125 | 0.126 / 0.139 | 0.111 / 0.123 | 0.110 / 0.114 |
| QU's rise, 10-90 % (ps) | 87.2 | 87.8 | 117.9 | 118.9 | 64.2 | 65.2 |

("before": the 21 Dec run of the earlier cell, the same bench without pulse_end_margin_ps.)

The sweep with the replica gates on EN (`--at swgate=1 --out build/h/pfd_pulse_gated`) first
failed at ss: at +0.5 ns the gated REF rises 2.85 ns into the run and its 836 ps pulse ends
after the bench's fixed probe of ENA at 3.9 ns, so the bench took REF edge 1 for the arming edge
and found no set in that cycle (ERROR, 5 edges not found). ENA is now read at 9 ns (before REF
edge 1) in a sweep point's run, at 3.9 ns still in a halving's 4.5 ns run; the earlier cell's
points read the same edge either way (where edge 0 lost EN, ENA stays low until edge 1). Then:
REF edge 0 arms the PFD over the whole gated sweep, arming_margin_ps 328.2 / 461.1 / 234.1 ps,
arming_pulses 0; the run with the gates open gives the same figures as before the change (the
table above, rerun).
The both-on time is 1 % shorter with the reset path unchanged (the cause was not split; the
set pulse is still on when the clear starts, which it was not before).

Mismatch, 10 samples a corner (`signoff sim signoff/ibrim.toml pfd_pulse --corner tt,ss,ff
--samples 10 -j 1 --out build/h/pfd_pulse_mc`), range (sd); "before": the 21 Dec run of the
earlier cell (other draws: a netlist edit redraws every sample):

| figure | tt | ss | ff |
|---|---|---|---|
| arming_margin_ps | 323.3..337.5 (4.6) | 453.5..475.0 (6.5) | 230.8..240.4 (3.1) |
| arming edge / arming_pulses | edge 0 throughout, 0 in every sample | the same | the same |
| clear_margin_ps | 77.7..118.5 (12.2) | 119.8..179.0 (17.2) | 61.5..91.1 (9.1) |
| pulse_end_margin_ps, least | 195.4 | 301.9 | 129.0 |
| set pulse sd (ps) | 12.2 | 18.2 | 8.4 |
| both-on time sd (ps; before 7.3 / 10.7 / 5.1) | 9.3 | 13.8 | 6.5 |
| UP - DN at zero offset sd (ps; before 5.5 / 7.4 / 4.2) | 11.6 | 17.6 | 7.8 |
| zero net charge at DIV - REF (ps; sd before 11.3 / 16.2 / 9.2) | -22.7..+17.6 (13.1) | -33.9..+22.2 (19.2) | -15.4..+13.2 (8.1) |

The UP - DN spread is twice the earlier one while the zero's is about the same. By-hand nominal probes of the run's decks (the sweep cut, one device's gate
shifted by 20 mV through a series source, or 1.5 to 3 fF on DIV's A2) read the same skew
sensitivities in the two cells (the OAI's A nmos -4.8 ps, the earlier NAND's -4.8 ps; the
latch's clear nmos +4.1 against +4.3 ps, its set pmos -2.3 against -2.2 ps, its clear pmos -1.3
against -1.5 ps), the OAI's other devices and the NOR's A pair under 0.8 ps each,
and DN's pulse 95 ps longer moves it by 1.5 ps at ss.
With the mismatch of every device outside the PFD turned off (`python3
benches/dev/pfd_mismatch_split.py build/h/pfd_pulse_mc/spec/pfd_pulse build/h/pp_split tt
ibrim_pfd_`, the same ten samples at tt) UP - DN spreads by sd 5.4 ps (-2.6..+12.8), the zero
by sd 6.6 ps and the both-on time by sd 3.8 ps: the PFD's own part is as before, and the rest of
the larger spread comes from the other devices' draws (the bench's drivers, the counter's NORs,
the sampler and the pump), which the netlist edit redrew. Not split at ss and ff.

## The pfd bench (the row's bench; the ring's extraction, `make layout` first)

`signoff sim signoff/ibrim.toml pfd --corner ff -j 2 --out build/h/pfd_ff` and `--corner tt,ss
-j 2 --out build/h/pfd_ttss` (10 mismatch samples a corner), 22 Dec. "CI": the clean-clone CI
run of 0afe403 (the datasheet's row). A netlist edit redraws every sample, so the samples are
not paired; compare the spreads.

| figure | tt CI | tt | ss CI | ss | ff CI | ff |
|---|---|---|---|---|---|---|
| static_phase_error_ps (limit 20), worst | 18.157 (sample 2) | 14.471 (sample 2) | 15.739 (sample 8) | 12.25 (sample 3) | 18.854 (sample 2) | 13.066 (sample 9) |
| range | 3.05..18.16 | 3.32..14.47 | 3.58..15.74 | 0.78..12.25 | 2.34..18.85 | 2.32..13.07 |
| mean (sd) | | 7.26 (3.94) | | 6.86 (4.21) | | 7.58 (3.84) |
| pump's zero at T = 0, pfd_zero_t0_ps, range | | +9.8..+34.5 | | +6.5..+42.1 | | +8.4..+26.1 |
| mean (sd) | | +23.6 (9.4) | | +21.7 (10.7) | | +17.3 (6.9) |
| least trim cover (ps) | | 35.3 | | 69.1 | | 19.7 |
| sampler decision, largest abs (ps) | | 13.98 | | 11.66 | | 12.39 |

Without mismatch (`signoff sim signoff/ibrim.toml pfd --corner tt,ss,ff --samples 0 -j 2 --out
build/h/pfd_nom`; "before": the committed cell of 21 Dec run the same day in an export of the
clone's tree, `--out build/h/wt_a/build/pfd_nom_old`):

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| pump's zero at T = 0 (pfd_zero_t0_ps) | +15.28 | +14.50 | +17.26 | +15.97 | +12.55 | +9.57 |
| trim code of the search | -4 | -3 | -2 | -2 | -2 | -2 |
| static_phase_error_ps | 5.11 | 6.16 | 2.79 | 2.81 | 6.11 | 7.17 |
| trim cover (ps) | 55.5 | 63.3 | 93.4 | 89.5 | 49.5 | 45.7 |

The zero moved by -0.8 / -1.3 / -3.0 ps; at tt that crosses a code boundary, so benches/loop.sp
takes T = -3 at tt (ss and ff stay at -2).

## The loop bench

`signoff sim signoff/ibrim.toml loop --corner tt -j 1 --out build/h/pfd_loop_tt` (the ring's
extraction, the rest schematics, T = -3), 22 Dec, against the clean-clone CI run of 0afe403
(T = -4): lock_error_ps 1.43 (5.84), lock_spread_ps 1.09 (1.16), spur_dbc -48.4 (-47.4),
power_mw 2.083 (2.079); every row met (lock, lock_hold, spur, power).
`--corner ss` and `--corner ff` (T = -2, unchanged; `--out build/h/pfd_loop_ss`,
`build/h/pfd_loop_ff`): lock_error_ps 0.79 (1.12) and 4.24 (4.52), lock_spread_ps 0.28 (0.32)
and 1.14 (1.37), spur_dbc -48.8 (-49.3) and -46.0 (-45.1), power_mw 1.981 and 2.537; every row
met.

## What is left

- The pulse is long (421 ps at ff, 836 ps at ss): an edge that comes within a pulse of its own
  previous edge is not seen as a new edge; with one edge a reference cycle at each input this
  only matters while the loop slips by nearly a cycle.
- The clear's high time (five gates) is unchanged; the pulse outlasts it by design.
- Not run: the enable latch's race near REF's fall, which lies outside the sweep (the set
  margin of about 5 ns is the distance to it; no bench places EN there).
