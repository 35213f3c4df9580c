# Peaking, recorded attempt 3: the starved stages' pull-up doubled

The row: jitter-transfer peaking at most 1 dB at every corner, ratio and temperature (the model).
Its lever in the model is the realignment factor rho + mu (docs/notes/peaking-reach.md).

- What changed: the starved stages' pull-up doubled (the pmos switch 7.8u -> 15.6u, Mps 31.2u ->
  62.4u), the band plan kept.
- Figure: rho + mu 1.215 / 1.041 / 1.368 -> 1.114 / 1.011 / 1.203 at tt / ss / ff at the 1 GHz
  bands on the drawn ring's extraction (`signoff sim signoff/ibrim.toml capture --corner C` on a
  development copy, 21 Dec): 47.0 / 73.2 / 44.8 % of the excess removed; the worst point (ff,
  N = 6 on band 15, rho + mu 1.71 to 1.79) needs 72 to 75 %.
- Outcome: not in the cell (it moves the loop's operating points and needs the pump codes one
  unit lower).
- Full record: docs/notes/ring-redesign.md, section 9.
