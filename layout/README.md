# layout/

`ibrim_ring.py` draws the first draft of the ring's layout (cells/ibrim_ring.sp) with KLayout's
Python module and the kit's PCells (sg13g2_pycell_lib: nmos, pmos, cmim). `make layout` runs it
and writes, under build/layout/ (never committed):

- `ibrim_ring.gds`: the top cell ibrim_ring;
- `ibrim_ring.sp`: the schematic that LVS compares with it, cells/ibrim_ring.sp less its `Cw_*`
  wire-load estimates (ideal capacitors, which no layout draws; the extraction replaces them).

`signoff run signoff/ibrim_ring.toml` judges both (drc, lvs, pex and the ring bench's fast end,
benches/ring_high.sp, on the extracted ring); `signoff extract signoff/ibrim_ring.toml ibrim_ring` writes the extracted
netlist to build/extracted/ibrim_ring.spice.

The script reads the schematic, flattens it, and places its top-level instances in the rows that
its `ROWS` table names (bottom row first, left to right), the two band banks (`BANKS`) under
their capacitor arrays (`ARRAY`); an instance that no row names stops it. How the rows, tracks,
Metal4 lines and arrays are drawn, and what extraction found: docs/notes/ring-layout.md.

`plot_layout.py` draws the GDS as a small PNG (docs/plots/ring_layout.png): `python3
layout/plot_layout.py build/layout/ibrim_ring.gds docs/plots/ring_layout.png`.
