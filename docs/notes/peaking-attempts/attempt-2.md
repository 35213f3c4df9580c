# Peaking, recorded attempt 2: finishers on FB and a1

The row: jitter-transfer peaking at most 1 dB at every corner, ratio and temperature (the model).
Its lever in the model is the realignment factor rho + mu (docs/notes/peaking-reach.md).

- What changed: a two-device finisher to each rail on FB and a1 (2u / 4u), to end the replaced
  edge's transitions sooner.
- Figure: realign_factor 1.168 -> 1.066 at tt, band 0010, and 1.387 -> 1.174 at ff, band 0110
  (a development probe of the realignment on the schematic): 60.7 % and 55.0 % of rho's excess
  removed; but the fastest band fell from 1040.7 to 832.2 MHz at ss, 125 C (schematic), below
  what the band plan needs (1000 MHz).
- Outcome: not taken into the cell.
- Full record: docs/notes/ring-redesign.md, section 2.
