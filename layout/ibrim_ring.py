"""ibrim_ring: a first draft of the ring's layout, drawn from its schematic (cells/ibrim_ring.sp).

Run with the klayout module of $PYTHON_EXE (`make layout`):
    python3 layout/ibrim_ring.py [cells/ibrim_ring.sp] [build/layout/ibrim_ring.gds]

What it draws (docs/notes/ring-layout.md):
- The kit's generated devices (sg13g2_pycell_lib: nmos, pmos, cmim), one finger a device; a
  device wider than MAX_FINGER is drawn as equal fingers side by side (parallel, merged by LVS).
- Rows of devices in the order of the circuit (ROWS below, bottom row first). Every row has a VSS
  rail (Metal1, with a substrate tap under it) at its bottom and a VDD rail (Metal1, with a well
  tap under it) at its top; nmos and pmos devices share the row, each in its own slot, and the
  pmos slots of neighbouring gates sit in one NWell island.
- Each device terminal has its own column in its row (S, D, and the gate, whose contact sits
  beside the device): a vertical Metal2 stub from the terminal to its net's horizontal Metal3
  track in that row; supply terminals go straight to their rail (Metal1, or Metal2 and a via).
- A net in more than one row (or a port) has one vertical Metal4 line through its rows' tracks;
  ports run that line down to the cell's bottom edge and are labelled there on Metal4.
- Each band bank is one 4 x 4 array of cap_cmim whose top plates (the ring node) are joined by
  TopMetal1 strips over the columns and one strip below the array, its bottom plates joined on
  Metal5 by bit, with its switches and holders in the bottom row right
  below the array (the plates' Metal4 drops are under 4 um long).
The schematic's wire-load estimates (the ideal Cw_* capacitors) are not drawn.
"""

import math
import os
import re
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"), os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402  (the klayout module)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev, as the kit's own set-up does)

LIB = "SG13_dev"
TOP = "ibrim_ring"
PORTS = "VDD VSS VCTRL REF SEL EN B3 B2 B1 B0 OUT FB OWN REFM".split()
SUPPLIES = ("VDD", "VSS")

# GDS layers (ihp-sg13g2): drawing datatype 0; labels on the metal's layer with datatype 25
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0)}
LABEL_TYPE = 25

# The placement: top-level instances of cells/ibrim_ring.sp, row by row from the bottom, left to
# right. Row 0 holds the mux and its replicas, the mux NAND and the first starved stage; row 1
# folds the ring back (the second starved stage right above the first, then inv0, the buffer,
# fbo's inverter and the mirror); rows 2 and 3 hold the window latch, the takeover, the hold and
# the escape. The two band banks (Xk1 on a1, Xk2 on FB) go to the right of row 0, under their
# arrays. An instance of the schematic that no row names stops the script.
ROWS = [
    ["Xn2r", "Xn1r", "Xn2", "Xn1", "Xm", "Xs1"],
    ["XEsd", "XTkd", "XIo", "XIb2", "XIb1", "XMmbo", "XMmbp", "XMmbe", "XMmbn", "XI0", "Xs2"],
    ["XPd", "XP", "XQ", "XW", "XSb", "XTk"],
    ["XIwb", "XHs", "XImb", "XEs", "XIes", "XHs2", "XIrb", "XHa", "XHx", "XIhb"],
]
BANKS = ["Xk1", "Xk2"]
# switch and holder order in a bank's slots (the pmos holders in pairs, to share an NWell island)
BANK_ORDER = ["XMs0", "XMh0", "XMh1", "XMs1", "XMs2", "XMh2", "XMh3", "XMs3"]
# array positions (column, row from the bottom) of the bank's capacitors: every bit's plates touch
# the bottom row, where its Metal4 drop from the switch row lands; XCf's bottom plate is VSS
ARRAY = {"XC0": (0, 0), "XCf": (0, 1), "XC1a": (1, 0), "XC1b": (1, 1), "XC2a": (2, 0), "XC2b": (2, 1),
         "XC2c": (2, 2), "XC2d": (1, 2), "XC3a": (3, 0), "XC3b": (3, 1), "XC3c": (3, 2), "XC3d": (3, 3),
         "XC3e": (2, 3), "XC3f": (1, 3), "XC3g": (0, 3), "XC3h": (0, 2)}

# geometry, um (5 nm grid)
MAX_FINGER = 6.5        # widest finger drawn; wider devices are split into equal fingers
ROW_PITCH = 10.0
RAIL = 0.6              # rail width (Metal1)
Y_NMOS = 1.0            # bottom of every nmos active, from the row's bottom
Y_PMOS = 8.0            # top of every pmos active
Y_VDD = 8.6             # bottom of the VDD rail
TRACKS = [round(0.8 + 0.5 * k, 3) for k in range(16)]  # Metal3 track centres in a row
COLUMN_GAP = 0.5        # from the drain column to the gate column
SLOT_MARGIN = 0.39      # from the gate column to the next slot
WIRE = 0.2              # Metal2..Metal4 wires
VIA = 0.19              # Via1..Via4
ENDCAP = 0.05
MIN_WIRE = 0.75         # shortest Metal2..Metal4 piece (minimum area 0.144 um2 at 0.2 um)
CELL_PITCH = 5.3        # capacitor array pitch (4.7 um plate and 0.6 um gap)
BOTTOM_EDGE = -1.0      # the ports' Metal4 lines end here


def number(text):
    """A SPICE number (1.5u, 2f, 0.13u) in SI units."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1}
    return float(match[1]) * scale[match[2]]


def read_subcircuits(path):
    """{name: (ports, default parameters, element lines as word lists)} of a SPICE file."""
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = found[words[1].lower()] = ([w for w in words[2:] if "=" not in w],
                                                 dict(w.split("=", 1) for w in words[2:] if "=" in w), [])
        elif key.startswith(".ends"):
            current = None
        elif current is not None and not key.startswith("."):
            current[2].append(words)
    return found


def flatten(subcircuits, name):
    """The devices of subcircuit name, flat: dicts with name, top (top-level instance), model, nets, w, l (um)."""
    devices, skipped = [], []

    def value(text, scope):
        text = text.strip("{}'\"")
        return value(scope[text], {}) if text in scope else number(text)

    def walk(cell, prefix, netmap, params, top):
        ports, defaults, elements = subcircuits[cell]
        scope = dict(defaults) | params
        for words in elements:
            element = words[0]
            nodes = [w for w in words[1:] if "=" not in w]
            values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            nets = [netmap.get(n, prefix + n) for n in nodes[:-1]]
            model = nodes[-1].lower()
            if element[0] in "Cc" and model not in subcircuits and not model.startswith("cap_"):
                skipped.append(prefix + element)  # an ideal capacitor: a wire-load estimate
                continue
            if model in subcircuits:
                inner = subcircuits[model][0]
                walk(model, prefix + element + ".", dict(zip(inner, nets)),
                     {k: str(value(v, scope)) for k, v in values.items()}, top or element)
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
                devices.append({"name": prefix + element, "element": element, "top": top or element, "model": model,
                                "nets": nets, "w": value(values["w"], scope) * 1e6, "l": value(values["l"], scope) * 1e6})
            else:
                raise SystemExit(f"{prefix + element}: model {model} is not drawn by this script")

    ports = subcircuits[name.lower()][0]
    walk(name.lower(), "", {p: p for p in ports}, {}, "")
    return devices, skipped


class Drawing:
    """The top cell and its helpers: a box, a via, a wire, a label, a device."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        nm = [int(round(v * 1000)) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
        self.top.shapes(self.index[layer]).insert(pya.Box(*nm))

    def via(self, n, x, y):
        """The cut of via n (1..4) at (x, y); the wires that meet there give its metals (0.05 um ends)."""
        half = VIA / 2
        self.box(f"Via{n}", x - half, y - half, x + half, y + half)

    def wire(self, metal, x0, y0, x1, y1):
        """A straight wire between two via centres, 0.2 um wide, at least MIN_WIRE long; a wire of no length runs
        along its layer's direction (Metal3 horizontal, the others vertical)."""
        half, cap = WIRE / 2, VIA / 2 + ENDCAP
        if abs(y1 - y0) > 1e-9 or abs(x1 - x0) < 1e-9 and metal != "Metal3":
            a, b = sorted((y0, y1))
            grow = max(0, MIN_WIRE - (b - a + 2 * cap)) / 2
            self.box(metal, x0 - half, a - cap - grow, x0 + half, b + cap + grow)
        else:
            a, b = sorted((x0, x1))
            grow = max(0, MIN_WIRE - (b - a + 2 * cap)) / 2
            self.box(metal, a - cap - grow, y0 - half, b + cap + grow, y0 + half)

    def label(self, metal, text, x, y):
        layer, _ = LAYERS[metal]
        self.top.shapes(self.layout.layer(layer, LABEL_TYPE)).insert(pya.Text(text, pya.Trans(int(round(x * 1000)), int(round(y * 1000)))))

    def variant(self, pcell, params):
        """A kit PCell variant and its Activ, GatPoly and Metal1 boxes (um, in the variant's own frame)."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(pcell, LIB, params)
            if cell is None:
                raise SystemExit(f"the kit's library {LIB} has no PCell {pcell}")
            shapes = {}
            for name in ("Activ", "GatPoly", "Metal1"):
                shapes[name] = [s.dbbox() for s in cell.shapes(self.index[name]).each()]
            self.pcells[key] = (cell, shapes)
        return self.pcells[key]

    def device(self, pcell, params, x, y):
        """Place a kit PCell with its origin at (x, y)."""
        cell, _ = self.variant(pcell, params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def bounds(boxes):
    return (min(b.left for b in boxes), min(b.bottom for b in boxes), max(b.right for b in boxes), max(b.top for b in boxes))


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def main(netlist="cells/ibrim_ring.sp", out="build/layout/ibrim_ring.gds"):
    devices, skipped = flatten(read_subcircuits(netlist), TOP)
    tops = list(dict.fromkeys(d["top"] for d in devices))
    placed = [name for row in ROWS for name in row] + BANKS
    if missing := [t for t in tops if t not in placed]:
        raise SystemExit(f"instances that no row of the placement names: {' '.join(missing)}")
    if extra := [t for t in placed if t not in tops]:
        raise SystemExit(f"the placement names instances that the schematic does not hold: {' '.join(extra)}")
    d = Drawing()

    # ---- slots: one finger each, nmos from Y_NMOS up, pmos down from Y_PMOS
    rows = [[] for _ in ROWS]   # per row: list of finger dicts

    def fingers(dev):
        count = max(1, math.ceil(dev["w"] / MAX_FINGER - 1e-9))
        return [dict(dev, w=snap(dev["w"] / count), finger=k) for k in range(count)]

    def place(row, dev, x):
        kind = "nmos" if dev["model"].endswith("nmos") else "pmos"
        params = {"w": f"{dev['w']:.3f}u", "l": f"{dev['l']:.3f}u", "ng": 1}
        _, probe = d.variant(kind, params)
        act, poly, m1 = bounds(probe["Activ"]), bounds(probe["GatPoly"]), sorted(probe["Metal1"], key=lambda b: b.left)
        y = ROW_PITCH * row + (Y_NMOS - act[1] if kind == "nmos" else Y_PMOS - act[3])
        return dict(dev, kind=kind, params=params, x=x, y=y, act=act, poly=poly, m1=(m1[0], m1[-1]), row=row)

    for r, names in enumerate(ROWS):
        x, last = 0.0, None
        for name in names:
            group = [f for dev in devices if dev["top"] == name for f in fingers(dev)]
            kinds = ["nmos" if f["model"].endswith("nmos") else "pmos" for f in group]
            first = last if last in kinds else kinds[0]
            group = [f for f, k in zip(group, kinds) if k == first] + [f for f, k in zip(group, kinds) if k != first]
            for f in group:
                slot = place(r, f, x)
                rows[r].append(slot)
                x = snap(x + slot["m1"][1].center().x + COLUMN_GAP + SLOT_MARGIN)
                last = slot["kind"]
    logic_end = max((s["x"] + 1.6 for row in rows for s in row), default=0)
    array_x = [snap(logic_end + 4.0), snap(logic_end + 4.0 + 4 * CELL_PITCH - 0.6 + 4.6)]
    for bank, ax in zip(BANKS, array_x):
        x = snap(ax + 1.6)
        members = {dev["element"]: dev for dev in devices if dev["top"] == bank and dev["model"] != "cap_cmim"}
        for element in BANK_ORDER:
            for f in fingers(members.pop(element)):
                slot = place(0, f, x)
                rows[0].append(slot)
                x = snap(x + slot["m1"][1].center().x + COLUMN_GAP + SLOT_MARGIN)
        if members:
            raise SystemExit(f"{bank}: devices that BANK_ORDER does not place: {' '.join(members)}")
    row_end = [max((s["x"] + 1.6 for s in row), default=0) for row in rows]
    row_end[0] = array_x[1] + 4 * CELL_PITCH - 0.6

    # ---- terminals: (net, row, x of its column, what) for every finger
    terms = []
    for row in rows:
        for s in row:
            dnet, gnet, snet, bnet = s["nets"]
            expected = "VSS" if s["kind"] == "nmos" else "VDD"
            if bnet != expected:
                raise SystemExit(f"{s['name']}: body on {bnet}; this draft ties every {s['kind']} body to {expected}")
            src, drn = s["m1"]
            s["xs"], s["xd"] = snap(s["x"] + src.center().x), snap(s["x"] + drn.center().x)
            s["xg"] = snap(s["xd"] + COLUMN_GAP)
            terms += [(snet, s, "S"), (dnet, s, "D"), (gnet, s, "G")]

    # capacitors: plates and their nets
    arrays = []
    for bank, ax in zip(BANKS, array_x):
        ay = snap(ROW_PITCH * 0 + Y_VDD + RAIL + 1.7)
        caps = [dev for dev in devices if dev["top"] == bank and dev["model"] == "cap_cmim"]
        node = {c["nets"][0] for c in caps}
        if len(node) != 1:
            raise SystemExit(f"{bank}: the top plates are on {node}; one array takes one node")
        arrays.append((bank, ax, ay, caps, node.pop()))

    # ---- nets: the rows they touch, and the fixed Metal4 drops (bank plates, ring-node sheets, VSS ties)
    def row_y(r, y):
        return ROW_PITCH * r + y

    net_rows = {}   # net: {row: [x of each of its columns there]}
    for net, s, what in terms:
        if net not in SUPPLIES:
            net_rows.setdefault(net, {}).setdefault(s["row"], []).append(s["xs"] if what == "S" else s["xd"] if what == "D" else s["xg"])
    drops = []      # (net, x, y_top, kind): Metal4 from the net's row-0 track up to a plate or a node's sheet
    ties = []       # (x, y_top): Metal4 from a VSS plate down to row 0's VSS rail
    for bank, ax, ay, caps, node in arrays:
        for c in caps:
            col, r = ARRAY[c["element"]]
            cx, cy = ax + col * CELL_PITCH, ay + r * CELL_PITCH
            bottom = c["nets"][1]
            if bottom == "VSS":
                inset = (4.7 - (c["w"] + 1.2)) / 2
                ties.append((snap(cx + inset + 0.25), snap(cy + inset + 0.3)))
            elif r == 0:  # a bit's plate in the bottom row: its drop lands on the plate's lower rim
                drops.append((bottom, snap(cx + 2.35), snap(cy + 0.3), "plate"))
        drops.append((node, snap(ax + 3.6), snap(ay - 1.45), "sheet"))
    for net, x, _, _ in drops:
        net_rows.setdefault(net, {}).setdefault(0, []).append(x)
    if lost := [net for net in {c["nets"][1] for a in arrays for c in a[3]} - {"VSS"} if not any(n == net for n, *_ in drops)]:
        raise SystemExit(f"bottom plates with no plate in the array's bottom row: {' '.join(lost)}")

    # Metal4 lines (x, y0, y1): the drops and ties first, then a spine for each port and multi-row net;
    # no two lines closer than 0.5 um where their y ranges meet
    m4 = [(x, row_y(0, 0), y) for x, y in ties] + [(x, row_y(0, 0), y) for _, x, y, _ in drops]
    spine = {}

    def free(x, y0, y1):
        return all(abs(x - a) >= 0.5 or y1 < b0 - 0.4 or y0 > b1 + 0.4 for a, b0, b1 in m4)

    for net, by_row in sorted(net_rows.items()):
        if len(by_row) < 2 and net not in PORTS:
            continue
        xs = sorted(x for xs in by_row.values() for x in xs)
        y0 = BOTTOM_EDGE if net in PORTS else row_y(min(by_row), 0)
        y1 = row_y(max(by_row), Y_VDD + RAIL)
        base = snap(xs[len(xs) // 2] + 0.25)
        for step in range(400):
            x = snap(base + (step + 1) // 2 * 0.5 * (1 if step % 2 else -1))
            if free(x, y0, y1):
                break
        else:
            raise SystemExit(f"no free Metal4 place for {net}")
        spine[net] = x
        m4.append((x, y0, y1))
        for r in by_row:
            by_row[r].append(x)

    # ---- tracks: in each row, each net's span on one Metal3 track (left-edge packing onto TRACKS)
    track = {}
    for r in range(len(ROWS)):
        spans = sorted((min(xs), max(xs), net) for net, by_row in net_rows.items() for rr, xs in by_row.items() if rr == r)
        ends = [-1e9] * len(TRACKS)
        for a, b, net in spans:
            b = max(b, a + 0.46)
            k = next((k for k, end in enumerate(ends) if end + 0.6 <= a), None)
            if k is None:
                raise SystemExit(f"row {r}: more than {len(TRACKS)} overlapping nets at x = {a:.2f}; widen the row or add tracks")
            ends[k] = b
            y = row_y(r, TRACKS[k])
            track[net, r] = y
            d.wire("Metal3", a, y, b, y)

    # ---- devices, gates, rails
    for row in rows:
        for s in row:
            d.device(s["kind"], s["params"], s["x"], s["y"])
            act, poly = s["act"], s["poly"]
            gc = s["x"] + (poly[0] + poly[2]) / 2
            if s["kind"] == "nmos":
                top = s["y"] + max(act[3], poly[3] - 0.18, max(b.top for b in s["m1"]))
                p0, p1 = snap(top + 0.23), snap(top + 0.53)
                d.box("GatPoly", s["x"] + poly[0], s["y"] + poly[3] - 0.05, s["x"] + poly[2], p1)
            else:
                bottom = s["y"] + min(act[1], poly[1] + 0.18, min(b.bottom for b in s["m1"]))
                p0, p1 = snap(bottom - 0.53), snap(bottom - 0.23)
                d.box("GatPoly", s["x"] + poly[0], p0, s["x"] + poly[2], s["y"] + poly[1] + 0.05)
            d.box("GatPoly", gc - 0.15, p0, gc + 0.15, p1)
            d.box("Cont", gc - 0.08, p0 + 0.07, gc + 0.08, p0 + 0.23)
            d.box("Metal1", gc - 0.15, p0, s["xg"] + 0.15, p1)
            s["yg"] = snap((p0 + p1) / 2)

    def rail_y(net, r):
        return row_y(r, RAIL / 2 if net == "VSS" else Y_VDD + RAIL / 2)

    def stub(x, ya, yb, what, target, top_via):
        """A terminal's Metal2 stub: from its contact (a gate's, or the point of its S/D column
        nearest the target, with a Metal1 landing pad) to ``target``, ending on Via``top_via``."""
        yv = ya if what == "G" else snap(min(max(target, ya + 0.15), yb - 0.15))
        if what != "G":
            d.box("Metal1", x - 0.13, yv - 0.18, x + 0.13, yv + 0.18)
        d.via(1, x, yv)
        d.wire("Metal2", x, yv, x, target)
        d.via(top_via, x, target)

    for net, s, what in terms:
        r = s["row"]
        if what == "G":
            x, ya, yb = s["xg"], s["yg"], s["yg"]
        else:
            box = s["m1"][0] if what == "S" else s["m1"][1]
            x, ya, yb = (s["xs"] if what == "S" else s["xd"]), s["y"] + box.bottom, s["y"] + box.top
        if net in SUPPLIES:
            natural = (net == "VSS") == (s["kind"] == "nmos")
            if what != "G" and natural:  # Metal1 straight from the contact column to the rail
                edge = row_y(r, RAIL) if net == "VSS" else row_y(r, Y_VDD)
                d.box("Metal1", x - 0.08, min(ya, edge), x + 0.08, max(yb, edge))
                continue
            stub(x, ya, yb, what, rail_y(net, r), 1)   # Metal2 down to the rail (Metal1)
            continue
        stub(x, ya, yb, what, track[net, r], 2)         # Metal2 up to the net's Metal3 track

    # rails and taps: VSS at each row's bottom, VDD at its top; NWell islands over the pmos slots
    for r, row in enumerate(rows):
        end = row_end[r]
        d.box("Metal1", -2.6, row_y(r, 0), end, row_y(r, RAIL))
        d.box("Metal1", -1.4, row_y(r, Y_VDD), end, row_y(r, Y_VDD + RAIL))
        islands = []
        for s in row:
            if s["kind"] == "pmos":
                a, b = s["x"] + s["act"][0] - 0.31, s["x"] + s["act"][2] + 0.31
                if islands and a - islands[-1][1] < 1.0:
                    islands[-1][1] = b
                else:
                    islands.append([a, b])
        for a, b in islands:
            d.box("NWell", a, row_y(r, 0.9), b, row_y(r, Y_VDD + RAIL + 0.3))
            tap(d, "n", a + 0.4, b - 0.4, row_y(r, Y_VDD + RAIL / 2))
        edges = [-2.3] + [v for a, b in islands for v in (a - 0.6, b + 0.6)] + [end - 0.2]
        for a, b in zip(edges[::2], edges[1::2]):
            if b - a >= 0.5:
                tap(d, "p", a, b, row_y(r, RAIL / 2))
    top_row = len(ROWS) - 1
    for net, x in (("VDD", -1.0), ("VSS", -2.2)):
        d.box("Metal2", x - 0.4, row_y(0, 0), x + 0.4, row_y(top_row, Y_VDD + RAIL))
        for r in range(len(ROWS)):
            for dx in (-0.21, 0.21):
                d.via(1, x + dx, rail_y(net, r))
    d.label("Metal1", "VSS", 0.5, rail_y("VSS", 0))
    d.label("Metal1", "VDD", 0.5, rail_y("VDD", 0))

    # ---- Metal4: spines (with the ports' ends and labels), drops, ties
    for net, x in spine.items():
        ys = [track[net, r] for r in net_rows[net]]
        low = BOTTOM_EDGE + VIA / 2 + ENDCAP if net in PORTS else min(ys)
        d.wire("Metal4", x, low, x, max(ys))
        for y in ys:
            d.via(3, x, y)
        if net in PORTS:
            d.label("Metal4", net, x, BOTTOM_EDGE + 0.1)
    for net, x, y, what in drops:
        yt = track[net, 0]
        d.via(3, x, yt)
        d.wire("Metal4", x, yt, x, y)
        d.via(4, x, y)
        if what == "sheet":
            d.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            d.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    for x, y in ties:
        ry = rail_y("VSS", 0)
        d.via(4, x, y)
        d.wire("Metal4", x, ry, x, y)
        for n in (1, 2, 3):
            d.via(n, x, ry)
        for metal in ("Metal2", "Metal3"):  # pads of the minimum area
            d.box(metal, x - 0.2, ry - 0.2, x + 0.2, ry + 0.2)

    # ---- capacitor arrays: plates, Metal5 bridges within a bit, the node's TopMetal1 (a strip over
    # each column, as wide as the PCell's own TopMetal1, and one below the array, where the node's
    # drop lands: a whole sheet would also cover the bottom plates' rims and gaps, 13 fF more on
    # each ring node in the first draw)
    for bank, ax, ay, caps, node in arrays:
        where = {}
        for c in caps:
            col, r = ARRAY[c["element"]]
            cx, cy = ax + col * CELL_PITCH, ay + r * CELL_PITCH
            inset = snap((4.7 - (c["w"] + 1.2)) / 2)
            d.device("cmim", {"w": f"{c['w']:.3f}u", "l": f"{c['l']:.3f}u"}, cx + inset + 0.6, cy + inset + 0.6)
            where[col, r] = c["nets"][1]
        for (col, r), net in where.items():
            cx, cy = ax + col * CELL_PITCH, ay + r * CELL_PITCH
            if where.get((col + 1, r)) == net:
                d.box("Metal5", cx + 4.6, cy + 1.6, cx + CELL_PITCH + 0.1, cy + 3.1)
            if where.get((col, r + 1)) == net:
                d.box("Metal5", cx + 1.6, cy + 4.6, cx + 3.1, cy + CELL_PITCH + 0.1)
        top = ay + 3 * CELL_PITCH + 0.6 + 3.01
        for col in range(4):
            mid = ax + col * CELL_PITCH + 2.35
            d.box("TopMetal1", mid - 1.26, ay - 2.3, mid + 1.26, top)
        d.box("TopMetal1", ax + 1.09, ay - 2.3, ax + 3 * CELL_PITCH + 3.61, ay - 0.6)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    d.layout.write(out)
    box = d.top.dbbox()
    print(f"wrote {out}: {TOP}, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2; "
          f"{len(devices)} devices in {sum(len(r) for r in rows)} fingers and {sum(len(a[3]) for a in arrays)} capacitors; "
          f"{len(spine)} Metal4 spines; {len(skipped)} wire-load estimates not drawn")
    for r, row in enumerate(rows):
        used = len({y for (net, rr), y in track.items() if rr == r})
        print(f"row {r}: {len(row)} fingers, {row_end[r]:.1f} um long, {used} nets on tracks")


def tap(d, kind, x0, x1, y):
    """A substrate (p) or well (n) tap under a rail: Activ 0.3 um high with a row of contacts."""
    if x1 - x0 < 0.3:
        return
    d.box("Activ", x0, y - 0.15, x1, y + 0.15)
    if kind == "p":
        d.box("pSD", x0 - 0.1, y - 0.25, x1 + 0.1, y + 0.25)
    count = max(1, int((x1 - x0 - 0.14 + 0.18) / 0.36))
    start = (x0 + x1) / 2 - (count * 0.36 - 0.18) / 2
    for k in range(count):
        cx = snap(start + k * 0.36)
        d.box("Cont", cx, y - 0.08, cx + 0.16, y + 0.08)


if __name__ == "__main__":
    main(*sys.argv[1:])
