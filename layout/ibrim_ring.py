"""ibrim_ring: the ring's packed layout, drawn from its schematic (cells/ibrim_ring.sp).

Run with the klayout module of $PYTHON_EXE (`make layout`):
    python3 layout/ibrim_ring.py [cells/ibrim_ring.sp] [build/layout/ibrim_ring.gds]

Sizes come from the netlist; positions and wires come from the tables below (docs/notes/ring-layout.md,
"The packed layout"):
- PLACE: the rows, bottom first; each row a list of slots, left to right. A slot is one gate (an
  instance of the schematic), a few named devices, or a supply post ("VDD", "VSS": Metal2 from the
  row's rail to its supply track). A slot's nmos chains sit side by side under the row's line of
  nmos gate contacts (tops in line), its pmos chains side by side on the row's line of pmos gate
  contacts. A chain is one kit PCell (nmos or pmos, ng fingers) whose fingers are the devices of
  CHAINS in order, so that a series stack or a parallel group shares its diffusion (and the
  starved stages' dummies stand at both ends of Mps's fingers in its diffusion). A device keeps
  the schematic's fingers where they fall on the 10 nm grid (the bank switches' two, Mps's twelve
  of the mirror diode's width); another device wider than MAX_FINGER is drawn as equal fingers on
  that grid. A dummy's gate (a pmos gate on VDD, an nmos gate on VSS) on a chain's end finger
  joins the chain's outer column, its supply, on Metal1.
- ROUTES: net by net, the Metal3 track (0 = lowest) that the net takes in each row it touches,
  and, for a net in two or more rows (or VCTRL and the band bits, which run to the bottom edge),
  the slot whose centre its Metal4 spine passes through, with an offset in um. A gate joins its
  net's track by a Metal2 stub from its contact; an nmos gate with the pmos gate of the same net
  right above it is one poly line with one contact, on the nmos line. A diffusion column joins
  by a Metal2 strap across its device to a Metal2 riser at the chain's end (RISER_SIDE sets the end
  where the automatic choice would not do); an inner node on several columns (a stack of
  multi-finger devices) is one strap without a riser. A supply's track ends on the row's nearest
  post of that supply, or on the supply strap at the left edge.
- ARRAY: each band bank's unit capacitors on a 4 x 4 grid (15 units, one position empty), every
  bit's plates reaching column 0, next to the switches, where the bit's Metal4 drop from its track
  lands; the node's TopMetal1 bands over the array rows, joined over column 0. The grid's pitch
  and every offset in it come from the unit capacitor's PCell (its bottom plate and TopMetal1
  square) and PLATE_GAP. Xk1's array stands beside its switches in row 0, Xk2's above it, beside
  its switches in row 1.
Ports: each is labelled on its metal with a pin shape (the layer's pin datatype) on the wire
under the label: VCTRL and B3..B0 on Metal4 at the cell's bottom edge, VDD and VSS on row 0's
rails (Metal1), the others on Metal3 at the left end of their track in their lowest row.
The script stops on a device that no slot places, a net with no track in a row it touches, and
two wires of different nets too close on Metal2, Metal3 or Metal4, so that the tables, not the
script, decide every wire. Ideal capacitors in the schematic (wire-load estimates) are not drawn.
"""

import math
import os
import re
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"), os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402  (the klayout module)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

LIB = "SG13_dev"
TOP = "ibrim_ring"
SUPPLIES = ("VDD", "VSS")
EDGE_PORTS = ("VCTRL", "B3", "B2", "B1", "B0")   # run on Metal4 to the cell's bottom edge
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "NoMetFiller": (160, 0)}
FILL_FREE = ("a1", "FB")  # the tuned nodes: the chip's metal fill is kept off their wires (NoMetFiller)
LABEL_TYPE = 25         # a port's label (text) on its metal
PIN_TYPE = 2            # a port's pin shape on its metal (the kit's layer map: Metal1 pin 8/2, Metal3 30/2, ...)
PIN_REACH = 0.5         # a pin shape runs this far along its wire either side of the label

# ---- the chains of each gate (devices of its subcircuit, in finger order): (nmos chains, pmos chains)
CHAINS = {
    "ibrim_ring_inv": ([["XMn"]], [["XMp"]]),
    "ibrim_ring_nand2": ([["XMn1", "XMn2"]], [["XMp1", "XMp2"]]),
    "ibrim_ring_nand2s": ([["XMna1", "XMna2", "XMnb2", "XMnb1"]], [["XMp1", "XMp2"]]),
    "ibrim_ring_nand3": ([["XMn1", "XMn2", "XMn3"]], [["XMp1", "XMp2", "XMp3"]]),
    "ibrim_ring_nand3h": ([["XMn1", "XMn2", "XMn3"]], [["XMp1", "XMp2", "XMp3"]]),
    "ibrim_ring_nand4s": ([["XMn1", "XMn2", "XMn3", "XMn4"]], [["XMp1", "XMp2", "XMp3"], ["XMp4"]]),
    "ibrim_ring_nor2": ([["XMn1", "XMn2"]], [["XMp1", "XMp2"]]),
    "ibrim_ring_nor3": ([["XMn1", "XMn2", "XMn3"]], [["XMp1", "XMp2", "XMp3"]]),
    "ibrim_ring_sinv": ([["XMn"], ["XMns"], ["XMnf"]], [["XMp"], ["XMpsd1", "XMps", "XMpsd2"], ["XMpf"]]),
}

# ---- placement: rows from the bottom, slots from the left. Row 0: the mux (n2's path on the
# left, n1's on the right, each NAND3 with its window input beside it and its replica outside, m
# between them), then the first starved stage and a1's bank switches; row 1: the window latch's
# first NAND (XW), SELB, the takeover with its input inverter from FB (XIt, fbt), inv0 and the
# escape above the mux, m's inverter, fbo's inverter and the escape's dummy on fbo, the buffer to
# OUT, the second starved stage and FB's bank switches; row 2: the window latch's second NAND
# (XQ), the hold latch and the VCTRL mirror.
PLACE = [
    ["Xn2r", "XPd", "Xn2", "Xm", "Xn1", "XP", "Xn1r", "VDD", "Xs1", "VSS", "VDD",
     "Xk1:XMs0,XMh0", "Xk1:XMs1,XMh1", "Xk1:XMs2,XMh2", "Xk1:XMs3,XMh3"],
    ["XW", "XSb", "XTk", "XIt", "XI0", "XEs", "XImb", "XIo", "VDD", "XEsd", "VSS", "XIb1", "XIb2",
     "Xs2", "VSS", "VDD", "Xk2:XMs0,XMh0", "Xk2:XMs1,XMh1", "Xk2:XMs2,XMh2", "Xk2:XMs3,XMh3"],
    ["XQ", "XIhb", "XIrb", "XHa", "XHx", "XIwb", "XHs", "XHs2", "XIes", "XMmbn XMmbe XMmbp XMmbo"],
]
BANKS = {"Xk1": 0, "Xk2": 1}   # bank: the row of its switches (its array stands beside them)
# risers set by hand (instance, n or p chain, net): side; elsewhere a net's riser stands at the
# end of the chain where its edge column is, else the nearer end. m's pmos riser on the left keeps
# it off the gates of n1 and n2 under it (in row 0 n1's and n2's tracks lie above and below m's)
RISER_SIDE = {("Xm", "p", "m"): "L"}

# ---- routes: net -> ({row: track}, spine) with spine = (slot, dx) for a net in two or more rows
ROUTES = {
    "B0": ({0: 1, 1: 1}, ("Xk1:XMs0,XMh0", -0.03)),
    "B1": ({0: 1, 1: 1}, ("Xk2:XMs1,XMh1", 0.105)),
    "B2": ({0: 1, 1: 1}, ("Xk2:XMs2,XMh2", 0.105)),
    "B3": ({0: 1, 1: 1}, ("Xk2:XMs3,XMh3", 0.105)),
    "EN": ({0: 1, 2: 2}, ("XHs", 0.375)),
    "OWN": ({0: 4}, None),
    "REF": ({0: 6, 1: 3, 2: 5}, ("XTk", -0.255)),
    "REFM": ({0: 7}, None),
    "SEL": ({0: 4, 2: 0}, ("XHs2", 0.375)),
    "VCTRL": ({0: 4, 1: 2, 2: 0}, ("Xs2", -3.07)),
    "VDD": ({0: 2, 1: 0}, None),
    "VSS": ({0: 0, 1: 4}, None),
    "Xk1.k0": ({0: 6}, None),
    "Xk1.k1": ({0: 2}, None),
    "Xk1.k2": ({0: 4}, None),
    "Xk1.k3": ({0: 5}, None),
    "Xs1.sn": ({0: 1}, None),
    "Xs1.sp": ({0: 5}, None),
    "a1": ({0: 3, 1: 7}, ("XIb2", 1.705)),
    "fbi": ({0: 6, 1: 1}, ("XEs", -0.59)),
    "fbo": ({0: 3, 1: 3}, ("XEsd", 0.41)),
    "hb": ({0: 3, 2: 3}, ("Xn2r", 0.205)),
    "m": ({0: 9, 1: 1}, ("XIb2", -0.19)),
    "n1": ({0: 10}, None),
    "n2": ({0: 8}, None),
    "selb": ({0: 4, 1: 3}, ("XW", -1.49)),
    "seld": ({0: 7, 1: 4, 2: 2}, ("XSb", -0.255)),
    "tkb": ({0: 5, 1: 2, 2: 1}, ("XI0", 0.05)),
    "vbp": ({0: 6, 1: 3, 2: 3}, ("Xs2", -1.41)),
    "wp": ({0: 7, 1: 0}, ("XIo", -0.07)),
    "wpd": ({0: 5}, None),
    "FB": ({1: 5}, None),
    "OUT": ({1: 2}, None),
    "Xk2.k0": ({1: 6}, None),
    "Xk2.k1": ({1: 3}, None),
    "Xk2.k2": ({1: 4}, None),
    "Xk2.k3": ({1: 2}, None),
    "Xs2.sn": ({1: 1}, None),
    "Xs2.sp": ({1: 6}, None),
    "esc": ({1: 2, 2: 3}, ("Xm", 0.435)),
    "esd": ({1: 2}, None),
    "mb": ({1: 6}, None),
    "ob": ({1: 2}, None),
    "fbt": ({1: 1}, None),
    "wq": ({1: 1, 2: 5}, ("XW", -3.47)),
    "escn": ({2: 4}, None),
    "hold": ({2: 4}, None),
    "holdx": ({2: 7}, None),
    "hset": ({2: 5}, None),
    "hset2": ({2: 6}, None),
    "mbs": ({2: 1}, None),
    "refb": ({2: 3}, None),
    "wb": ({2: 4}, None),
}


# the array: (column from the switches' side, row from the bottom) of each capacitor; every bit's
# plates reach column 0 (where its Metal4 drop lands); (1, 0) stays empty
ARRAY = {"XC0": (0, 0), "XC3a": (2, 0), "XC3b": (3, 0),
         "XC1a": (0, 1), "XC1b": (1, 1), "XC2d": (2, 1), "XC3c": (3, 1),
         "XC2a": (0, 2), "XC2b": (1, 2), "XC2c": (2, 2), "XC3d": (3, 2),
         "XC3e": (0, 3), "XC3f": (1, 3), "XC3g": (2, 3), "XC3h": (3, 3)}

# ---- geometry, um (5 nm grid)
MAX_FINGER = 4.0        # widest finger; a wider device is split into equal fingers on the 10 nm grid
RAIL = 0.6              # rail width (Metal1)
Y_NMOS = 1.0            # bottom of every nmos active, from the row's bottom
TRACK_PITCH = 0.5
HEAD_GAP = 0.23         # from a device's active to its gate contact's poly head
TRACK_CLEAR = 0.2         # from the gate-contact line to the nearest track
RISER = 0.36            # a diffusion net's riser, outside its chain's active edge
WIRE = 0.2              # Metal2..Metal4 wires
SPACE = 0.21            # Metal2..Metal4 spacing
VIA = 0.19              # Via1..Via4
ENDCAP = 0.05
MIN_WIRE = 0.75         # shortest Metal2..Metal4 piece (minimum area 0.144 um2 at 0.2 um)
ROW_GAP = 0.4           # from a row's NWell top to the next row's bottom
PLATE_GAP = 0.6         # between two unit capacitors' bottom plates (Metal5); pitch = plate + gap
BRIDGE = 1.5            # a Metal5 bridge between two plates of one bit
BAND = 1.64             # the node's TopMetal1 bands (the minimum TopMetal1 width)
ARRAY_GAP = 2.6         # from a row's last slot to its array's Metal4 drops
X_VDD, X_VSS = -1.0, -2.2   # the supply straps (Metal2), where the supply tracks end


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
    """The devices of subcircuit name, flat: dicts with name, element, top (top-level instance),
    cell (the top instance's subcircuit), model, nets, w, l (um), ng."""
    devices, skipped = [], []

    def value(text, scope):
        text = text.strip("{}'\"")
        return value(scope[text], {}) if text in scope else number(text)

    def walk(cell, prefix, netmap, params, top, topcell):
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
                     {k: str(value(v, scope)) for k, v in values.items()}, top or element, topcell or model)
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
                devices.append({"name": prefix + element, "element": element, "top": top or element,
                                "cell": topcell, "model": model, "nets": nets,
                                "w": value(values["w"], scope) * 1e6, "l": value(values["l"], scope) * 1e6,
                                "ng": int(value(values.get("ng", "1"), scope))})
            else:
                raise SystemExit(f"{prefix + element}: model {model} is not drawn by this script")

    walk(name.lower(), "", {p: p for p in subcircuits[name.lower()][0]}, {}, "", "")
    return devices, skipped


def on_grid(w):
    return abs(w * 100 - round(w * 100)) < 1e-6


def finger_count(dev):
    """The schematic's ng where its fingers fall on the 10 nm grid, else the fewest equal fingers
    of at most MAX_FINGER on that grid."""
    if dev["ng"] > 1 and on_grid(dev["w"] / dev["ng"]):
        return dev["ng"]
    for n in range(max(1, math.ceil(dev["w"] / MAX_FINGER - 1e-9)), 9):
        if on_grid(dev["w"] / n):
            return n
    raise SystemExit(f"{dev['name']}: no split of {dev['w']} um into fingers on the 10 nm grid")


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


class Drawing:
    """The top cell and its helpers: a box, a via, a wire, a label, a device."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}
        self.wires = []   # (layer, net, x0, y0, x1, y1) of every Metal2..Metal4 wire, for the spacing check
        self.cuts = {}    # via layer: centres drawn
        self.ends = []    # (net, row, x, side): where a terminal's stub meets its track, from the nmos or pmos side

    def box(self, layer, x0, y0, x1, y1):
        nm = [int(round(v * 1000)) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
        self.top.shapes(self.index[layer]).insert(pya.Box(*nm))

    def via(self, n, x, y):
        """The cut of via n at (x, y); a second cut of the same via closer than 0.4 um is left out
        (the wires that meet there are of one net, which the spacing check makes sure of)."""
        spot = self.cuts.setdefault(n, [])
        if any(abs(x - a) < 0.4 and abs(y - b) < 0.4 for a, b in spot):
            return
        spot.append((x, y))
        half = VIA / 2
        self.box(f"Via{n}", x - half, y - half, x + half, y + half)

    def strap(self, net, xs, y, rx):
        """A Metal2 strap along y from the vias at xs to a riser at rx (it ends flush with the riser)."""
        a, b = min(xs) - VIA / 2 - ENDCAP, max(xs) + VIA / 2 + ENDCAP
        a, b = min(a, rx - WIRE / 2), max(b, rx + WIRE / 2)
        box = (a, y - WIRE / 2, b, y + WIRE / 2)
        self.box("Metal2", *box)
        self.wires.append(("Metal2", net) + box)

    def wire(self, metal, net, x0, y0, x1, y1):
        """A straight wire between two via centres, 0.2 um wide, at least MIN_WIRE long; one of no
        length runs along y (along x on Metal3)."""
        half, cap = WIRE / 2, VIA / 2 + ENDCAP
        if abs(y1 - y0) > 1e-9 or abs(x1 - x0) < 1e-9 and metal != "Metal3":
            a, b = sorted((y0, y1))
            grow = max(0, MIN_WIRE - (b - a + 2 * cap)) / 2
            box = (x0 - half, a - cap - grow, x0 + half, b + cap + grow)
        else:
            a, b = sorted((x0, x1))
            grow = max(0, MIN_WIRE - (b - a + 2 * cap)) / 2
            box = (a - cap - grow, y0 - half, b + cap + grow, y0 + half)
        self.box(metal, *box)
        self.wires.append((metal, net) + box)

    def label(self, metal, text, x, y, under=None):
        """A port: its label at (x, y) and its pin shape, the part of the wire under the label
        within PIN_REACH of it (the wire: under, else the drawn Metal2..Metal4 wire of that net there)."""
        layer, _ = LAYERS[metal]
        self.top.shapes(self.layout.layer(layer, LABEL_TYPE)).insert(pya.Text(text, pya.Trans(int(round(x * 1000)), int(round(y * 1000)))))
        if under is None:
            under = next((w[2:] for w in self.wires if w[0] == metal and w[1] == text
                          and w[2] <= x <= w[4] and w[3] <= y <= w[5]), None)
            if under is None:
                raise SystemExit(f"port {text}: no {metal} wire under its label at ({x:.2f}, {y:.2f})")
        x0, y0, x1, y1 = under
        nm = [int(round(v * 1000)) for v in (max(x0, x - PIN_REACH), max(y0, y - PIN_REACH), min(x1, x + PIN_REACH), min(y1, y + PIN_REACH))]
        self.top.shapes(self.layout.layer(layer, PIN_TYPE)).insert(pya.Box(*nm))

    def variant(self, pcell, params):
        """A kit PCell variant and its Activ, GatPoly, Metal1, Metal5 and TopMetal1 boxes (um, in the
        variant's own frame)."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(pcell, LIB, params)
            if cell is None:
                raise SystemExit(f"the kit's library {LIB} has no PCell {pcell}")
            shapes = {name: sorted((s.dbbox() for s in cell.shapes(self.index[name]).each()), key=lambda b: b.left)
                      for name in ("Activ", "GatPoly", "Metal1", "Metal5", "TopMetal1")}
            self.pcells[key] = (cell, shapes)
        return self.pcells[key]

    def device(self, pcell, params, x, y):
        cell, _ = self.variant(pcell, params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def check(self):
        """Stop on two Metal2..Metal4 wires of different nets closer than SPACE (or touching)."""
        bad = []
        for metal in ("Metal2", "Metal3", "Metal4"):
            wires = sorted((w for w in self.wires if w[0] == metal), key=lambda w: w[2])
            for i, a in enumerate(wires):
                for b in wires[i + 1:]:
                    if b[2] >= a[4] + SPACE - 1e-6 and b[2] > max(w[4] for w in wires[:i + 1]) + SPACE:
                        break
                    if a[1] != b[1] and b[3] < a[5] + SPACE - 1e-6 and a[3] < b[5] + SPACE - 1e-6 and b[2] < a[4] + SPACE - 1e-6:
                        bad.append(f"{metal} {a[1]} ({a[2]:.2f}, {a[3]:.2f}; {a[4]:.2f}, {a[5]:.2f}) and "
                                   f"{b[1]} ({b[2]:.2f}, {b[3]:.2f}; {b[4]:.2f}, {b[5]:.2f})")
        if bad:
            raise SystemExit("wires too close:\n  " + "\n  ".join(bad[:40]))


def chain_columns(devs):
    """The diffusion nets of a chain's columns and the gate net of each finger, the devices
    joined end to end (each device's fingers alternate its drain and source)."""
    best = None
    for flip in (False, True):
        cols, gates = [], []
        for k, (dev, nf) in enumerate(devs):
            d, s = dev["nets"][0], dev["nets"][2]
            a, b = (d, s) if (k == 0 and flip) else (s, d)
            if k > 0:
                if cols[-1] == b:
                    a, b = b, a
                elif cols[-1] != a:
                    break
            if k == 0:
                cols.append(a)
            for f in range(nf):
                cols.append(b if f % 2 == 0 else a)
                gates.append(dev["nets"][1])
            if nf % 2 == 0:  # an even finger count ends where it started
                pass
        else:
            score = sum(c not in SUPPLIES for c in (cols[0], cols[-1]))
            if best is None or score < best[0]:
                best = (score, cols, gates)
    if best is None:
        raise SystemExit(f"chain {' '.join(d['name'] for d, _ in devs)}: its devices share no diffusion end to end")
    return best[1], best[2]


def main(netlist="cells/ibrim_ring.sp", out="build/layout/ibrim_ring.gds", survey=None):
    """Draw the layout; with a dict as survey, stop before the tracks and leave in it the points
    where each net meets each row (stubs) and the slots' spans (a table-editing aid)."""
    devices, skipped = flatten(read_subcircuits(netlist), TOP)
    by_top = {}
    for dev in devices:
        by_top.setdefault(dev["top"], []).append(dev)
    d = Drawing()

    # ---- slots and chains
    placed = set()
    rows = []   # per row: list of slots; slot: {"name", "n": [chains], "p": [chains]}
    for r, names in enumerate(PLACE):
        row = []
        for name in names:
            slot = {"name": name, "n": [], "p": []}
            if name in SUPPLIES:   # a post: Metal2 from the rail to the supply's track in this row
                slot["post"] = name
            for item in name.split() if name not in SUPPLIES else []:
                top, _, only = item.partition(":")
                members = {dev["element"]: dev for dev in by_top.get(top, []) if dev["model"] != "cap_cmim"}
                if not members:
                    raise SystemExit(f"slot {name}: the schematic has no instance {top}")
                if only:
                    groups = [[[e] for e in only.split(",") if members[e]["model"].endswith("nmos")],
                              [[e] for e in only.split(",") if members[e]["model"].endswith("pmos")]]
                elif len(members) == 1 and top in members:
                    groups = [[[top]], []] if members[top]["model"].endswith("nmos") else [[], [[top]]]
                else:
                    groups = CHAINS[members[next(iter(members))]["cell"]]
                for kind, chains in zip("np", groups):
                    for chain in chains:
                        devs = [members[e] for e in chain]
                        placed.update(dev["name"] for dev in devs)
                        slot[kind].append(make_chain(d, devs, kind))
            row.append(slot)
        rows.append(row)
    if missing := [dev["name"] for dev in devices if dev["model"] != "cap_cmim" and dev["name"] not in placed]:
        raise SystemExit(f"devices that no slot places: {' '.join(missing)}")

    uses = {}
    for row in rows:
        for slot in row:
            for kind in "np":
                for ch in slot[kind]:
                    for net in set(ch["gates"]) | set(ch["cols"]):
                        uses.setdefault(net, []).append(id(ch))
    for row in rows:
        for slot in row:
            for kind in "np":
                for ch in slot[kind]:
                    decide_sides(ch, uses)

    # ---- x positions: chains side by side within a slot, slots side by side; the gap between two
    # chains leaves room for the risers that face each other
    def gap(left, right):
        need = (RISER if left and left["riser"]["R"] else -left["gate_in"]["R"]) if left else 0
        need += (RISER if right["riser"]["L"] else -right["gate_in"]["L"])
        return max(0.35, need + WIRE + SPACE + 0.04) if left else max(0.0, need + WIRE + SPACE + 0.04)

    POST = {"riser": {"L": True, "R": True}, "gate_in": {"L": 0.0, "R": 0.0}}
    row_ends = []
    for row in rows:
        x = {"n": 0.0, "p": 0.0}
        last = {"n": None, "p": None}
        for slot in row:
            if "post" in slot:
                start = max(x[k] + gap(last[k], POST) for k in "np")
                slot["x0"] = slot["x1"] = px = snap(start - RISER)
                for k in "np":
                    x[k], last[k] = px - RISER, POST
                continue
            start = max(x[k] + gap(last[k], slot[j][0]) if slot[j] else x[k] for k in "np" for j in "np")
            for k in "np":
                cx = start
                for i, ch in enumerate(slot[k]):
                    if i:
                        cx += gap(slot[k][i - 1], ch)
                    ch["x"] = snap(cx - ch["act"][0])
                    cx = ch["x"] + ch["act"][2]
                    x[k], last[k] = cx, ch
            slot["x0"], slot["x1"] = start, max(x["n"], x["p"])
        row_ends.append(max(x.values()))

    # ---- row heights: nmos bottoms at Y_NMOS, the two lines of gate contacts, the tracks, pmos bottoms
    for net, (tracks, _) in ROUTES.items():
        for r in tracks:
            if r >= len(rows):
                raise SystemExit(f"ROUTES {net}: no row {r}")
    base = 0.0
    geo = []
    for r, row in enumerate(rows):
        chains_n = [c for s in row for c in s["n"]]
        chains_p = [c for s in row for c in s["p"]]
        tn = Y_NMOS + max(c["act"][3] - c["act"][1] for c in chains_n)
        ntracks = 1 + max([t for net, (tracks, _) in ROUTES.items() for rr, t in tracks.items() if rr == r], default=0)
        t0 = tn + HEAD_GAP + 0.3 + TRACK_CLEAR
        bp = t0 + TRACK_PITCH * (ntracks - 1) + TRACK_CLEAR + 0.3 + HEAD_GAP
        tp = bp + max(c["act"][3] - c["act"][1] for c in chains_p)
        g = {"base": base, "tn": round(base + tn, 2), "t0": round(base + t0, 2), "bp": round(base + bp, 2), "vdd": round(base + tp + 0.6, 2), "row": r}
        geo.append(g)
        for ch in chains_n:
            ch["y"] = snap(base + tn - ch["act"][3])   # nmos tops in line under the gate contacts
        for ch in chains_p:
            ch["y"] = snap(base + bp - ch["act"][1])
        base = round(g["vdd"] + RAIL + 0.3 + ROW_GAP, 2)   # on the 10 nm grid, so that every track is

    missing = {}

    def track_y(net, r):
        if net not in ROUTES or r not in ROUTES[net][0]:
            missing.setdefault((net, r), 0)
            return geo[r]["t0"]
        return snap(geo[r]["t0"] + TRACK_PITCH * ROUTES[net][0][r])

    # ---- terminals: every gate and every diffusion column that joins a net beyond its own chain
    # a gate of an nmos finger and the pmos finger right above it on the same net: one poly line
    # from the nmos up to the pmos, with the one contact on the nmos contacts' line
    through = {}
    for row in rows:
        for slot in row:
            above = {}
            for ch in slot["p"]:
                for j, (px, net) in enumerate(zip(ch["polx"], ch["gates"])):
                    above[round(ch["x"] + px, 3)] = (ch, j, net)
            for ch in slot["n"]:
                for i, (px, net) in enumerate(zip(ch["polx"], ch["gates"])):
                    hit = above.get(round(ch["x"] + px, 3))
                    if hit and hit[2] == net and abs(hit[0]["poly_w"] - ch["poly_w"]) < 1e-6:
                        through[id(ch), i] = hit[0]["y"] + hit[0]["poly_y"][0] + 0.05
                        through[id(hit[0]), hit[1]] = None
    stubs = {}   # (net, row): list of x where the net meets its track
    for r, row in enumerate(rows):
        g = geo[r]
        for slot in row:
            for kind in "np":
                for ch in slot[kind]:
                    draw_chain(d, ch, kind, g, stubs, track_y, through)

    # ---- banks: arrays to the right of the rows, the first at row 0, the next one above it
    array_x = snap(max(row_ends[r] for r in BANKS.values()) + ARRAY_GAP + 2.0)
    ay = geo[0]["base"] + 0.9
    arrays = []
    for bank, r in BANKS.items():
        caps = [dev for dev in devices if dev["top"] == bank and dev["model"] == "cap_cmim"]
        node = {c["nets"][0] for c in caps}
        if len(node) != 1:
            raise SystemExit(f"{bank}: the top plates are on {node}; one array takes one node")
        if missing := [c["element"] for c in caps if c["element"] not in ARRAY]:
            raise SystemExit(f"{bank}: ARRAY places no {' '.join(missing)}")
        unit = unit_cell(d, caps)
        arrays.append((bank, r, array_x, ay, caps, node.pop(), unit))
        ay = snap(ay + (1 + max(rr for _, rr in ARRAY.values())) * unit["pitch"] + 2.6)
    spines = {}
    for bank, r, ax, ay, caps, node, unit in arrays:
        draw_array(d, r, ax, ay, caps, node, unit, stubs, track_y)

    if survey is not None:
        survey.update(stubs=stubs, ends=d.ends, array_x=array_x, slots=[(s["name"], s["x0"], s["x1"], r) for r, row in enumerate(rows) for s in row],
                      rows=[{k: g[k] for k in ("base", "t0", "bp")} for g in geo])
        return
    if missing:
        spans = {k: (min(stubs.get(k, [0])), max(stubs.get(k, [0]))) for k in missing}
        raise SystemExit("ROUTES: nets with no track in a row they touch:\n  " + "\n  ".join(
            f"row {r}: {net} (x {a:.1f} to {b:.1f})" for (net, r), (a, b) in sorted(spans.items(), key=lambda kv: (kv[0][1], kv[1][0]))))

    # ---- Metal3 tracks, Metal4 spines (and the edge ports' lines to the bottom edge)
    for net, (tracks, spine) in ROUTES.items():
        rows_used = sorted(r for (n, r) in stubs if n == net)
        if not rows_used:
            raise SystemExit(f"ROUTES names {net}, which no terminal in the drawing uses")
        for r in rows_used:
            if r not in tracks:
                raise SystemExit(f"ROUTES: net {net} has no track in row {r}")
        needs_spine = (len(rows_used) > 1 or net in EDGE_PORTS) and net not in SUPPLIES
        if needs_spine:
            if spine is None:
                raise SystemExit(f"ROUTES: net {net} is in rows {rows_used} (or an edge port) and has no spine")
            slot_name, dx = spine
            slot = next((s for row in rows for s in row if s["name"] == slot_name), None)
            if slot is None:
                raise SystemExit(f"ROUTES {net}: no slot {slot_name}")
            sx = snap((slot["x0"] + slot["x1"]) / 2 + dx)
            spines[net] = sx
            for r in rows_used:
                stubs[net, r].append(sx)
            ys = [track_y(net, r) for r in rows_used]
            low = -1.0 + VIA / 2 + ENDCAP if net in EDGE_PORTS else min(ys)
            d.wire("Metal4", net, sx, low, sx, max(ys))
            for y in ys:
                d.via(3, sx, y)
            if net in EDGE_PORTS:
                d.label("Metal4", net, sx, -0.9)
        for r in rows_used:
            y = track_y(net, r)
            if net not in SUPPLIES:
                xs = stubs[net, r]
                d.wire("Metal3", net, min(xs), y, max(max(xs), min(xs) + 0.46), y)
                continue
            # a supply's track: one piece for each of its posts in the row (and the strap at the
            # left edge), each taking the stubs nearest to it
            strap = X_VDD if net == "VDD" else X_VSS
            posts = [s["x0"] for s in rows[r] if s.get("post") == net]
            pieces = {}
            for sx in stubs[net, r]:
                pieces.setdefault(min(posts + [strap], key=lambda p: abs(p - sx)), []).append(sx)
            for anchor, xs in pieces.items():
                d.wire("Metal3", net, min(xs + [anchor]), y, max(xs + [anchor]), y)
                d.via(2, anchor, y)
                if anchor != strap:
                    rail = geo[r]["base"] + RAIL / 2 if net == "VSS" else geo[r]["vdd"] + RAIL / 2
                    d.wire("Metal2", net, anchor, rail, anchor, y)
                    d.via(1, anchor, rail)
    ports = read_subcircuits(netlist)[TOP.lower()][0]
    for net in ports:
        if net in SUPPLIES or net in EDGE_PORTS:
            continue
        r = min(r for (n, r) in stubs if n == net)   # labelled on its track in its lowest row, at the track's left end
        d.label("Metal3", net, min(stubs[net, r]), track_y(net, r))

    # ---- rails, taps, NWell, supply straps
    right = max(row_ends)
    for g in geo:
        r = g["row"]
        end = right + 0.6
        d.box("Metal1", X_VSS - 0.4, g["base"], end, g["base"] + RAIL)
        d.box("Metal1", X_VDD - 0.4, g["vdd"], end, g["vdd"] + RAIL)
        d.box("NWell", X_VDD - 0.8, g["bp"] - 0.95, end + 0.3, g["vdd"] + RAIL + 0.3)
        pm = [c for s in rows[r] for c in s["p"]]   # one pSD band over the row's pmos (no narrow gaps)
        d.box("pSD", min(c["x"] + c["act"][0] for c in pm) - 0.18, g["bp"] - 0.3,
              max(c["x"] + c["act"][2] for c in pm) + 0.18, max(c["y"] + c["act"][3] for c in pm) + 0.3)
        tap(d, "n", X_VDD - 0.4, end - 0.2, g["vdd"] + RAIL / 2)
        tap(d, "p", X_VSS - 0.1, end - 0.2, g["base"] + RAIL / 2)
    for net, x in (("VDD", X_VDD), ("VSS", X_VSS)):
        d.box("Metal2", x - 0.4, geo[0]["base"], x + 0.4, geo[-1]["vdd"] + RAIL)
        for g in geo:
            y = g["base"] + RAIL / 2 if net == "VSS" else g["vdd"] + RAIL / 2
            for dx in (-0.21, 0.21):
                d.via(1, x + dx, y)
    d.label("Metal1", "VSS", 0.5, geo[0]["base"] + RAIL / 2, (X_VSS - 0.4, geo[0]["base"], right + 0.6, geo[0]["base"] + RAIL))
    d.label("Metal1", "VDD", 0.5, geo[0]["vdd"] + RAIL / 2, (X_VDD - 0.4, geo[0]["vdd"], right + 0.6, geo[0]["vdd"] + RAIL))

    # no metal fill over the tuned nodes' wires either (their Metal2 to Metal4, grown by 1 um):
    # with the arrays alone blocked, the kit's fill round these wires still added 2.5 fF to a1
    # and 1.0 fF to FB (8 and 3 %), mostly Metal5 over a1's Metal4 riser
    for metal, net, x0, y0, x1, y1 in d.wires:
        if net in FILL_FREE:
            d.box("NoMetFiller", x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)

    d.check()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    d.layout.write(out)
    box = d.top.dbbox()
    nchains = sum(len(s[k]) for row in rows for s in row for k in "np")
    print(f"wrote {out}: {TOP}, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2; "
          f"{len(devices)} devices, {nchains} chains; {len(spines)} Metal4 spines; {len(skipped)} wire-load estimates not drawn")
    for r, row in enumerate(rows):
        print(f"row {r}: {row_ends[r]:.1f} um long, {geo[r]['vdd'] + RAIL - geo[r]['base']:.2f} um high")
    length = {}
    for metal, net, x0, y0, x1, y1 in d.wires:
        length[metal] = length.get(metal, 0) + max(x1 - x0, y1 - y0)
    print("wire drawn: " + ", ".join(f"{metal} {um:.0f} um" for metal, um in sorted(length.items())))


def make_chain(d, devs, kind):
    """One kit PCell for a chain of devices (equal finger width and length)."""
    parts = [(dev, finger_count(dev)) for dev in devs]
    widths = {snap(dev["w"] / nf) for dev, nf in parts}
    lengths = {dev["l"] for dev, _ in parts}
    if len(widths) > 1 or len(lengths) > 1:
        raise SystemExit(f"chain {' '.join(dev['name'] for dev in devs)}: fingers of unequal size {widths} {lengths}")
    for dev, _ in parts:
        if dev["nets"][3] != ("VSS" if kind == "n" else "VDD"):
            raise SystemExit(f"{dev['name']}: body on {dev['nets'][3]}")
    cols, gates = chain_columns(parts)
    ng = len(gates)
    wf = widths.pop()
    params = {"w": f"{wf * ng:.3f}u", "l": f"{lengths.pop():.3f}u", "ng": ng}
    _, probe = d.variant("nmos" if kind == "n" else "pmos", params)
    act = (min(b.left for b in probe["Activ"]), min(b.bottom for b in probe["Activ"]),
           max(b.right for b in probe["Activ"]), max(b.top for b in probe["Activ"]))
    colx = [b.center().x for b in probe["Metal1"]]
    colx = sorted({round(x, 3) for x in colx})
    polx = sorted({round(b.center().x, 3) for b in probe["GatPoly"]})
    poly = probe["GatPoly"][0]
    if len(colx) != ng + 1 or len(polx) != ng:
        raise SystemExit(f"{params}: the PCell has {len(colx)} columns and {len(polx)} gates")
    ch = {"devs": devs, "params": params, "cols": cols, "gates": gates, "act": act, "colx": colx, "polx": polx,
          "poly_y": (poly.bottom, poly.top), "poly_w": poly.width(), "m1": probe["Metal1"], "kind": kind}
    return ch


def decide_sides(ch, uses):
    """The diffusion nets of a chain that leave it (not an inner node of this chain alone), and the
    end of the chain where each one's riser stands: its own edge column's end, else the nearer."""
    ng = len(ch["gates"])
    cols = ch["cols"]
    sig = [c for c in dict.fromkeys(cols) if c not in SUPPLIES and (uses[c] != [id(ch)] or c in ch["gates"])]
    sides = {}
    for net in sig:
        idx = [i for i, c in enumerate(cols) if c == net]
        if idx[0] == 0 and idx[-1] != ng:
            sides[net] = "L"
        elif idx[-1] == ng and idx[0] != 0:
            sides[net] = "R"
        else:
            sides[net] = "R" if idx[0] == 0 or (idx[0] + idx[-1]) / 2 >= ng / 2 else "L"
    if len(sig) == 2 and sides[sig[0]] == sides[sig[1]]:
        edge = [n for n in sig if cols[0] == n or cols[-1] == n]
        first = edge[0] if edge else sig[0]
        other = sig[1] if first == sig[0] else sig[0]
        sides[other] = "R" if sides[first] == "L" else "L"
    for net in sig:
        sides[net] = RISER_SIDE.get((ch["devs"][0]["top"], ch["kind"], net), sides[net])
    if len(sig) > 2:
        raise SystemExit(f"chain {ch['params']}: {len(sig)} diffusion nets leave it (at most 2)")
    ch["sig"], ch["sides"] = sig, sides
    # an inner node on two or more columns (a stack of multi-finger devices): one strap, no riser
    ch["joins"] = [c for c in dict.fromkeys(cols) if c not in SUPPLIES and c not in sig and cols.count(c) > 1]
    ch["riser"] = {"L": "L" in sides.values(), "R": "R" in sides.values()}
    ch["gate_in"] = {"L": ch["polx"][0] - ch["act"][0], "R": ch["act"][2] - ch["polx"][-1]}


def draw_chain(d, ch, kind, g, stubs, track_y, through):
    """A chain's PCell, gate heads, supply columns, straps and risers, and their stubs to the tracks."""
    x, y = ch["x"], ch["y"]
    r = g["row"]
    d.device("nmos" if kind == "n" else "pmos", ch["params"], x, y)
    act = ch["act"]
    bottom, top = y + act[1], y + act[3]
    # gate heads, in line: nmos above the row's tallest nmos, pmos below the row's pmos line
    if kind == "n":
        p0 = snap(g["tn"] + HEAD_GAP)
        p1 = snap(p0 + 0.3)
        yc = snap(p0 + 0.15)
    else:
        p1 = snap(g["bp"] - HEAD_GAP)
        p0 = snap(p1 - 0.3)
        yc = snap(p1 - 0.15)
    for i, (px, net) in enumerate(zip(ch["polx"], ch["gates"])):
        gx = snap(x + px)
        hw = ch["poly_w"] / 2
        if (id(ch), i) in through and kind == "p":
            continue   # reached by the poly line from the nmos below
        own = "VSS" if kind == "n" else "VDD"
        if kind == "n":
            d.box("GatPoly", gx - hw, y + ch["poly_y"][1] - 0.05, gx + hw, through.get((id(ch), i)) or p1)
        else:
            d.box("GatPoly", gx - hw, p0, gx + hw, y + ch["poly_y"][0] + 0.05)
        d.box("GatPoly", gx - 0.15, p0, gx + 0.15, p1)
        d.box("Cont", gx - 0.08, yc - 0.08, gx + 0.08, yc + 0.08)
        d.box("Metal1", gx - 0.13, yc - 0.18, gx + 0.13, yc + 0.18)
        ends = [e for e in ((0, 0), (len(ch["gates"]) - 1, len(ch["cols"]) - 1)) if e[0] == i and ch["cols"][e[1]] == own]
        if net == own and ends:   # a dummy's gate at the chain's end: on Metal1 to the chain's outer column (its supply)
            cx = snap(x + ch["colx"][ends[0][1]])
            d.box("Metal1", min(cx, gx) - 0.08, yc - 0.18, max(cx, gx) + 0.08, yc + 0.18)
            d.box("Metal1", cx - 0.08, min(yc, bottom), cx + 0.08, max(yc, top))
            continue
        d.via(1, gx, yc)
        ty = track_y(net, r)
        d.wire("Metal2", net, gx, yc, gx, ty)
        d.via(2, gx, ty)
        stubs.setdefault((net, r), []).append(gx)
        d.ends.append((net, r, gx, kind))
    # diffusion columns: supplies straight to their rail on Metal1; signals by a strap and a riser
    sig = ch["sig"]
    straps = sig + ch["joins"]
    reach = {}
    for net in straps:   # the x range of each strap, from its columns to its riser's end
        idx = [i for i, c in enumerate(ch["cols"]) if c == net]
        reach[net] = (0 if ch["sides"].get(net) == "L" else idx[0], len(ch["cols"]) if ch["sides"].get(net) == "R" else idx[-1])
    one_level = all(reach[a][1] < reach[b][0] or reach[b][1] < reach[a][0] for a in straps for b in straps if a != b)
    if not one_level and top - bottom < 0.41 * (len(straps) + 1):
        raise SystemExit(f"chain {ch['params']}: too short for {len(straps)} straps on one side")
    def pad(cx, ys):
        """A Metal1 pad (0.26 x 0.36, the minimum area) on a column, kept off the gate contacts."""
        lo = min(ys - 0.18, top - 0.36) if kind == "n" else max(ys - 0.18, bottom)
        d.box("Metal1", cx - 0.13, lo, cx + 0.13, lo + 0.36)

    for cx, net in zip(ch["colx"], ch["cols"]):
        cx = snap(x + cx)
        if net not in SUPPLIES and net not in sig and top - bottom < 0.6:
            pad(cx, (bottom + top) / 2)   # an inner node's column alone is under the minimum area
        if net in SUPPLIES:
            if (net == "VSS") != (kind == "n"):
                raise SystemExit(f"chain {ch['params']}: a {kind}mos column on {net}")
            edge = g["base"] + RAIL if net == "VSS" else g["vdd"]
            d.box("Metal1", cx - 0.08, min(bottom, edge), cx + 0.08, max(top, edge))
    for i, net in enumerate(straps):
        ys = snap((bottom + top) / 2 if one_level else bottom + (top - bottom) * (i + 1) / (len(straps) + 1))
        xs = [snap(x + cx) for cx, c in zip(ch["colx"], ch["cols"]) if c == net]
        if net in ch["joins"]:
            for cx in xs:
                pad(cx, ys)
                d.via(1, cx, ys)
            d.strap(net, xs, ys, xs[0])
            continue
        rx = snap(x + act[0] - RISER) if ch["sides"][net] == "L" else snap(x + act[2] + RISER)
        for cx in xs:
            pad(cx, ys)
            d.via(1, cx, ys)
        d.strap(net, xs, ys, rx)
        ty = track_y(net, r)
        d.wire("Metal2", net, rx, ys, rx, ty)
        d.via(2, rx, ty)
        stubs.setdefault((net, r), []).append(rx)
        d.ends.append((net, r, rx, kind))


def unit_cell(d, caps):
    """The array's cell, from the bank's one unit capacitor (the kit's cmim PCell of its size): the
    bottom plate's (Metal5) size, the pitch (plate and PLATE_GAP), and the PCell's offset from the
    plate's lower left corner and its TopMetal1 square's span, both in the plate's frame."""
    sizes = {(c["w"], c["l"]) for c in caps}
    if len(sizes) != 1:
        raise SystemExit(f"the bank's capacitors are of {len(sizes)} sizes; its array takes one unit")
    w, l = sizes.pop()
    params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}
    _, shapes = d.variant("cmim", params)
    plate, tm = shapes["Metal5"][0], shapes["TopMetal1"][0]
    if abs(plate.width() - plate.height()) > 1e-6:
        raise SystemExit(f"unit capacitor {w} x {l} um: the array is drawn for square units")
    size = round(plate.width(), 3)
    return {"params": params, "size": size, "pitch": snap(size + PLATE_GAP), "origin": (-plate.left, -plate.bottom),
            "tm": (round(tm.left - plate.left, 3), round(tm.right - plate.left, 3))}


def draw_array(d, r, ax, ay, caps, node, unit, stubs, track_y):
    """A bank's array at (ax, ay) (its lower left plate corner): the plates, the bits' Metal5
    bridges, the node's TopMetal1 (the PCells' squares joined by a band over each array row and one
    strip over column 0), the bits' Metal4 drops from their tracks in row r. Every offset comes from
    the unit capacitor's cell (unit_cell)."""
    size, pitch = unit["size"], unit["pitch"]
    mid, half = size / 2, BRIDGE / 2
    where = {}
    for c in caps:
        col, rr = ARRAY[c["element"]]
        cx, cy = ax + col * pitch, ay + rr * pitch
        d.device("cmim", unit["params"], cx + unit["origin"][0], cy + unit["origin"][1])
        where[col, rr] = c["nets"][1]
    for (col, rr), net in where.items():
        cx, cy = ax + col * pitch, ay + rr * pitch
        if where.get((col + 1, rr)) == net:
            d.box("Metal5", cx + size - 0.1, cy + mid - half, cx + pitch + 0.1, cy + mid + half)
        if where.get((col, rr + 1)) == net:
            d.box("Metal5", cx + mid - half, cy + size - 0.1, cx + mid + half, cy + pitch + 0.1)
    # the node: TopMetal1 bands over the array rows, joined by a strip over column 0; the band
    # nearest the node's track runs on past column 0 to the node's via stack (Metal3 track, Metal4
    # up or down to the band, Metal5 pad, TopVia1), outside the plates
    ny = track_y(node, r)
    ncols = 1 + max(col for col, _ in where)
    mids = [ay + rr * pitch + mid for rr in range(1 + max(rr for _, rr in where))]
    land = min(mids, key=lambda m: abs(m - ny))
    for m in mids:
        d.box("TopMetal1", ax - 2.3 if m == land else ax + unit["tm"][0], m - BAND / 2,
              ax + (ncols - 1) * pitch + unit["tm"][1], m + BAND / 2)
    d.box("TopMetal1", ax + mid - BAND / 2, mids[0], ax + mid + BAND / 2, mids[-1])
    # no metal fill over the array, its node's bands and its bits' drops (the kit's NoMetFiller
    # marker keeps the chip's fill of Metal1 to TopMetal2 out): the kit's fill there would add
    # 5 to 6 fF (floating) to a1 and FB, 15 to 20 %, mostly TopMetal2 over the bands and Metal5
    # between the units, and take the fast end below 1000 MHz at ss, 125 C
    d.box("NoMetFiller", ax - 5.0, ay - 1.0, ax + (ncols - 1) * pitch + size + 1.0,
          ay + len(mids) * pitch + 1.0)
    sx = snap(ax - 1.45)
    node_span = (min(ny, land), max(ny, land))
    d.via(3, sx, ny)
    d.wire("Metal4", node, sx, ny, sx, land)
    d.via(4, sx, land)
    d.box("Metal5", sx - 0.31, land - 0.31, sx + 0.31, land + 0.31)
    d.box("TopVia1", sx - 0.21, land - 0.21, sx + 0.21, land + 0.21)
    stubs[node, r].append(sx)
    # the bits: a drop from the track to column 0's plate of that bit (higher plates farther out)
    bits = sorted(set(where.values()), key=lambda n: min(rr for (col, rr), m in where.items() if m == n and col == 0))
    for k, net in enumerate(bits):
        rr = min(rr for (col, rr), m in where.items() if m == net and col == 0)
        dx = snap(ax - 2.5 - 0.5 * k)
        ty = track_y(net, r)
        # the jog onto the plate: the point of the plate's rim nearest the track, off the node's via stack
        cy = ay + rr * pitch
        spots = [snap(cy + 0.4 + 0.1 * i) for i in range(int((size - 0.8) / 0.1) + 1)
                 if not node_span[0] - 0.8 < cy + 0.4 + 0.1 * i < node_span[1] + 0.8]
        py = min(spots, key=lambda v: abs(v - ty))
        d.via(3, dx, ty)
        d.wire("Metal4", net, dx, ty, dx, py)
        d.wire("Metal4", net, dx, py, ax + 0.3, py)
        d.via(4, ax + 0.3, py)
        stubs[net, r].append(dx)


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
