# Peaking, recorded attempt 1: the starved stages' nmos switch at L = 0.13 um

The row: jitter-transfer peaking at most 1 dB at every corner, ratio and temperature (the model).
Its lever in the model is the realignment factor rho + mu (docs/notes/peaking-reach.md).

- What changed: the ring's current-starved stages' nmos switch at L = 0.13 um, half its
  on-resistance, so that the nodes the mux reads settle sooner after a replaced edge.
- Figure: the realignment error less the offset, e - x, read -13.1 ps at x = -80 ps and +13.5 ps
  at +120 ps, against -13.5 and +15.6 ps before (tt, schematic, the development probe
  benches/dev/realign_probe.py): under 10 % of the excess; no factor was read.
- Outcome: kept in the cell; it did not move the factor.
- Full record: docs/notes/realignment-window.md, "What failed", item 3 ("What stays").
