# layout/

`ibrim_ring.py` draws the ring's packed layout (cells/ibrim_ring.sp) with KLayout's Python module
and the kit's PCells (sg13g2_pycell_lib: nmos, pmos, cmim). `make layout` runs it and writes
build/layout/ibrim_ring.gds (the top cell ibrim_ring; never committed).

`signoff run signoff/ibrim_ring.toml` judges it against cells/ibrim_ring.sp, which carries no
wire-load estimates (the extraction carries the wiring): drc, lvs, pex and the ring bench's fast
end, benches/ring_high.sp, on the extracted ring; `signoff extract signoff/ibrim_ring.toml
ibrim_ring` writes the extracted netlist to build/extracted/ibrim_ring.spice.

The script reads the schematic, flattens it, and draws from its tables: `PLACE` (the rows of
slots: gates, named devices and supply posts; each gate's series stacks and parallel groups are
one multi-finger PCell, `CHAINS`, which also puts the starved stages' two dummies at the ends of
Mps's twelve fingers in its diffusion), `ROUTES` (for each net its Metal3 track in each row it
touches and the slot its Metal4 spine passes through), `RISER_SIDE` (the few diffusion risers
whose chain end is set by hand), `ARRAY` (each bank's capacitor positions on a 4 x 4 grid, 15
units and one empty position; the grid's pitch and offsets come from the unit capacitor's PCell).
Sizes and finger counts come from the netlist; every port has a label and a pin shape (the
layer's pin datatype, e.g. Metal3 30/2) on the wire under it. It stops on a device that no slot
places, a net with no track in a row it touches, and two wires of different nets closer than
0.21 um on Metal2 to Metal4. What was drawn,
how the tables were drafted, the DRC fixes and what extraction found: docs/notes/ring-layout.md
("The packed layout").

`net_caps.py` sums an extracted netlist's capacitors net by net (total, to VDD and VSS, to
signals, the largest parts): `python3 layout/net_caps.py build/extracted/ibrim_ring.spice a1 FB`.

`plot_layout.py` draws the GDS as a small PNG (docs/plots/ring_layout.png): `python3
layout/plot_layout.py build/layout/ibrim_ring.gds docs/plots/ring_layout.png`.
