# Peaking's reach: the realignment factor against the 1 dB limit (21 Dec)

The peaking row (limit 1 dB, at every corner, N = 6, 8 and 10, -40 and 125 C; the model bench) is
out of reach in the specified ring. This note gives the model's own reasons, the three recorded
attempts on the realignment factor and what a later release could try.

Source of the figures. Every figure in sections 1 to 3 is the model's (ibrim/model.py), no
simulation, printed by a development probe: `python3 benches/dev/peaking_reach.py` (deterministic,
about 37 s of one thread; no corner: the model's equations at the given rho, mu and beta). The
figures of the corners are quoted from the runs named beside them and were not rerun for this
note.

## 1. What the row measures, and what it reads of the realignment

peaking_db (the block list's definition) is the peaking of the output's jitter transfer: the
reference's phase modulated by a small sinusoid, CLKOUT's time-averaged edge-time error at that
frequency taken from all N edges of each reference cycle (the replaced edge carries the
reference's timing through the realignment factor, the N - 1 free edges the loop's correction of
the period), the largest value for 0 < f <= f_ref / 2 over its value as f -> 0. The model
computes it as h_out and output_peaking_db; rho is the capture runs' realign_factor, mu their
memory slope, beta = N K_T Icp / C.

The loop, D(z) = (z - a)(z - 1) + beta z with a = 1 - rho - mu, reads rho + mu alone: its poles,
H_loop and so bw_mhz do not depend on how the sum splits (h_ref at rho = 1.2, mu = 0 and at
rho = 1.18, mu = 0.02 differ by under 1e-12; tests/test_peaking_reach.py). peaking_db reads the
split a little: the replaced edge's term Q_0 = H_own + rho H_y carries rho alone, the free edges
rho + mu, so the split enters with the weight of one edge in N. At the size of the capture
bench's memory slopes (0.008 to 0.021; mu = 0.02 in the table) it moves peaking_db by at most
0.014 dB in the table; only a split as extreme as rho = mu would move it by tenths (0.15 dB at
rho + mu = 1.2 and 0.30 dB at 1.8, N = 6). For the ring's own figures the row reads rho + mu.

## 2. The realignment's own pole: peaking with no loop gain

With beta -> 0 (beta = 1e-4: the model's transfers need beta > 0; at rho + mu = 1 the figure,
0.0004 dB, is that loop gain's own) the free edges carry the realignment's own recursion,
x_k - x0 = a (x_(k-1) - x0) + ..., whose pole a = 1 - (rho + mu) is negative for rho + mu > 1
and peaks at high frequency, its peak moving toward f_ref / 2 as the sum grows (the pole nears
-1). peaking_db (dB), each cell mu = 0 / mu = 0.02 / rho = mu at the same sum (the probe's part
(a)):

| rho + mu | N = 6 | N = 8 | N = 10 |
|---|---|---|---|
| 1.00 | 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 |
| 1.05 | 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 | 0.000 / 0.000 / 0.000 |
| 1.12 | 0.053 / 0.049 / 0.015 | 0.046 / 0.044 / 0.024 | 0.043 / 0.042 / 0.029 |
| 1.15 | 0.244 / 0.238 / 0.156 | 0.230 / 0.227 / 0.180 | 0.224 / 0.222 / 0.192 |
| 1.20 | 0.750 / 0.740 / 0.604 | 0.728 / 0.722 / 0.646 | 0.718 / 0.714 / 0.665 |
| 1.30 | 2.151 / 2.138 / 1.939 | 2.120 / 2.113 / 2.000 | 2.105 / 2.101 / 2.029 |
| 1.40 | 3.886 / 3.872 / 3.636 | 3.849 / 3.842 / 3.710 | 3.833 / 3.828 / 3.743 |
| 1.60 | 8.328 / 8.315 / 8.044 | 8.287 / 8.279 / 8.128 | 8.268 / 8.263 / 8.166 |
| 1.71 | 11.640 / 11.626 / 11.346 | 11.597 / 11.590 / 11.433 | 11.577 / 11.573 / 11.472 |
| 1.79 | 14.815 / 14.802 / 14.517 | 14.772 / 14.765 / 14.605 | 14.752 / 14.747 / 14.646 |
| 1.80 | 15.285 / 15.272 / 14.987 | 15.242 / 15.235 / 15.075 | 15.222 / 15.217 / 15.115 |

The ratio hardly matters; the sum does. From rho + mu = 1.1 up the figure rises monotonically
with the sum (below, the realignment adds under 0.001 dB). Loop gain adds to it, it does not
take it away: at rho + mu = 1.71 and N = 6 peaking_db reads 11.64 / 12.55 / 13.23 / 15.20 dB at
beta = 1e-4 / 0.06 / 0.1 / 0.2, at 1.79 14.82 / 16.12 / 17.13 / 20.34 dB.

## 3. The window's reach: the largest rho + mu with any loop gain

beta_window gives the betas with peaking_db <= 1 dB and bw_mhz within 1 to 8 MHz. The bandwidth's
1 MHz sets the window's lower edge (beta near 0.074), the peaking its upper edge, which falls as
rho + mu grows, until the two meet. By bisection on rho (mu = 0, to 1e-4, beta_window's grid at
0.002):

| N | largest rho + mu | beta there |
|---|---|---|
| 6 | 1.1968 | 0.0736 to 0.0741 |
| 8 | 1.1978 | 0.0737 to 0.0741 |
| 10 | 1.1980 | 0.0737 to 0.0741 |

So the row can be met at all only with rho + mu at about 1.197 or less, at every ratio, and near
that edge only at one loop gain (beta about 0.074, bw_mhz about 1 MHz), which the pump's codes
and the corners' K_T would have to hit within under 1 %. With beta_window's default grid step
(0.01) the window at rho = 1.195 reads none at N = 6 and 0.0735 to 0.0821 at N = 8 (0.0735 to
0.0828 at N = 10): at N = 6 it is then narrower than the grid step and falls between its points
(the step of 0.002 finds it open up to 1.1968), so the default grid puts the reach a little lower
than the table.

## 4. The point that sets the row

In the CI run of ef3be2c (`signoff run signoff/ibrim.toml` in CI, `bash .ci/run` on a clean
clone; the model bench on the drawn ring's extraction), the ratio of 6 at ff runs on band 15 (the
whole bank: the ff ring is fastest, and 600 MHz needs all of its load), where the capture runs
read rho + mu 1.71 to 1.79, and its worst point is 23.63 dB at ff, 125 C, N = 6. The model's
floor there alone (section 2) is 11.6 to 14.8 dB. To reach 1.1968 the excess rho + mu - 1 must
fall from 0.71 to 0.79 to 0.197: 72.3 to 75.1 % of it removed, about a quarter (27.7 to 24.9 %)
kept (the model, `python3 benches/dev/peaking_reach.py`, part (c)).

## 5. The three recorded attempts on the factor

The share of the excess removed, from each attempt's own figures (the model's arithmetic on
them: `python3 benches/dev/peaking_reach.py`, part (c)):

| attempt | what changed | figure (source and run) | share removed | where it is recorded |
|---|---|---|---|---|
| 1 | the starved stages' nmos switch at L = 0.13 um (half its on-resistance) | e - x -13.1 ps at x = -80 ps and +13.5 at +120 ps against -13.5 and +15.6 ps (tt, schematic, the development probe benches/dev/realign_probe.py) | under 10 % (of e - x; no factor was read) | The realignment's window and takeover (the ring's mux, second cut), "What failed", item 3 ("What stays") |
| 2 | finishers on FB and a1 (a two-device stack to each rail), not taken | realign_factor 1.168 -> 1.066 at tt, band 0010, and 1.387 -> 1.174 at ff, band 0110 (2u / 4u; development probe of the realignment, schematic); the fastest band 1040.7 -> 832.2 MHz at ss, 125 C (schematic), below the band plan's need | 60.7 % (tt), 55.0 % (ff), of rho's excess | The ring redesigned on its extraction, section 2 |
| 3 | the starved stages' pull-up doubled (the pmos switch 7.8u -> 15.6u, Mps 31.2u -> 62.4u); not in the cell | rho + mu 1.215 / 1.041 / 1.368 -> 1.114 / 1.011 / 1.203 at tt / ss / ff at the 1 GHz bands (drawn extraction, `signoff sim signoff/ibrim.toml capture --corner C` on a development copy) | 47.0 % (tt), 73.2 % (ss), 44.8 % (ff) | The ring redesigned on its extraction, section 9 |

Attempt 2 read realign_factor alone, attempt 3 rho + mu; each measured at the 1 GHz bands (band
0110 at ff before attempt 3, band 1000 after), none at band 15. The largest share at ff, where
the row's worst point lies, is attempt 2's 55 %, and it cost the ring its fast end; attempt 3
took 45 % there (73 % at ss, where the excess was already small). If attempt 3 removed the same
share at band 15 as at ff's 1 GHz band (an assumption: not measured), rho + mu would read 1.39 to
1.44 there, and the floor alone 3.73 to 4.58 dB at N = 6, still above the limit.

## 6. Why the row is out of reach in the specified ring

The specification fixes the ring: "The ring is a NAND realignment mux and two current-starved
inverters, with a 4-bit switched cap_cmim band bank." The factor's excess is the starved stages'
settling: an early reference edge finds FB not yet settled from its fall, so its next rise comes
early, and the tail's time constant grows with the bank's load (The ring redesigned on its
extraction, section 2). Band 15 carries the whole bank, so the point that sets the row has the
largest excess quoted here (1.71 to 1.79 against 1.37 at ff's 1 GHz band before attempt 3). The
model gives no way around it: peaking reads rho + mu (section 1), the loop gains tried raise the
floor rather than lower it (section 2) and no beta qualifies above 1.197 (section 3). The levers
within the two starved stages are spent: the nmos switch moved the excess by under 10 %, the
finishers cost the fast end, and the pull-up
cannot grow past 2 x (at 3 x the fastest band read 1002.4 MHz at ss, 125 C, below the band
plan's 1030; section 9 of the same note). None of them removes three quarters of the excess at
ff; no further attempt on the factor is made in this release.

## 7. What a later release could try

- Attempt 3 landed in the cell together with the pump codes retuned per band (its higher K_T at
  the 1 GHz bands needs lower codes; the first try at codes one unit lower failed three of the
  logic bench's cases) and loop runs at its new operating points. It lowers the factor at the
  1 GHz bands of every corner; at its ff share it would not bring band 15 at ff within reach
  (section 5).
- Finishers on FB and a1 switched by the bank's high bits, so that they act only in the heavily
  loaded bands, where the tail is longest and the ring runs slow, and the fast end (the light
  bands, which need the speed) keeps its speed. Attempt 2 showed the largest share at ff (55 %,
  at band 0110); what it removes at band 15 is not measured.
- More and lighter stages, so that each node settles within its half period at the bank's load
  (section 9 of The ring redesigned on its extraction names it, with a longer path from FB to the
  mux, as not tried; this note makes no estimate of its reach): not the specified ring (two
  current-starved inverters), so it needs the specification changed first.
