# ----------------------------------------------------------------------------------------------------
# core.py: KLayout drawing of the dolir core, mult and integ
# ----------------------------------------------------------------------------------------------------
import os

import pya

# ----------------------------------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------------------------------
# PCell, nets in the schematic's order, w and l in um, fingers, units drawn. A device is split into
# equal units in parallel, of w/units and ng/units. A MIM's first net is its top plate.
DEVICES = {
    "xrterm": ("rppd",  "rf vss",              10,   1.65, 0,  2),
    "xccpl":  ("cmim",  "rf rfg",              36,   36,   0,  1),
    "xrbias": ("rhigh", "rfg vyr",             0.5,  3.6,  0,  1),
    "xt1":    ("nmos",  "s1 rfg vss vss",      60,   0.13, 12, 2),
    "xt2":    ("nmos",  "s2 rfg vss vss",      60,   0.13, 12, 2),
    "xt3":    ("nmos",  "s3 vyr vss vss",      60,   0.13, 12, 2),
    "xt4":    ("nmos",  "s4 vyr vss vss",      60,   0.13, 12, 2),
    "xf1":    ("nmos",  "ia tp s1 vss",        50,   0.13, 10, 2),
    "xf2":    ("nmos",  "ib tn s2 vss",        50,   0.13, 10, 2),
    "xf3":    ("nmos",  "ib tp s3 vss",        50,   0.13, 10, 2),
    "xf4":    ("nmos",  "ia tn s4 vss",        50,   0.13, 10, 2),
    "xpfa":   ("pmos",  "ia vbp vdd vdd",      80,   0.5,  8,  2),
    "xpfb":   ("pmos",  "ib vbp vdd vdd",      80,   0.5,  8,  2),
    "xpda":   ("pmos",  "ia ga vdd vdd",       14,   0.2,  2,  2),
    "xpdb":   ("pmos",  "ib gb vdd vdd",       14,   0.2,  2,  2),
    "xnsa":   ("nmos",  "ia azc ga vss",       3,    0.13, 1,  1),
    "xnsb":   ("nmos",  "ib azc gb vss",       3,    0.13, 1,  1),
    "xnua":   ("nmos",  "ga azcb ga vss",      1.5,  0.13, 1,  1),
    "xnub":   ("nmos",  "gb azcb gb vss",      1.5,  0.13, 1,  1),
    "xcma":   ("cmim",  "ga vdd",              6,    6,    0,  1),
    "xcmb":   ("cmim",  "gb vdd",              6,    6,    0,  1),
    "xpea":   ("pmos",  "ia fa vdd vdd",       6,    1,    2,  2),
    "xpeb":   ("pmos",  "ib fb vdd vdd",       6,    1,    2,  2),
    "xnfa":   ("nmos",  "ia az fa vss",        1,    0.13, 1,  1),
    "xnfb":   ("nmos",  "ib az fb vss",        1,    0.13, 1,  1),
    "xnga":   ("nmos",  "fa azb fa vss",       0.5,  0.13, 1,  1),
    "xngb":   ("nmos",  "fb azb fb vss",       0.5,  0.13, 1,  1),
    "xcfa":   ("cmim",  "fa vdd",              8.2,  8.2,  0,  1),
    "xcfb":   ("cmim",  "fb vdd",              8.2,  8.2,  0,  1),
    "xpca":   ("pmos",  "ia ka vdd vdd",       10.5, 0.2,  2,  2),
    "xpcb":   ("pmos",  "ib kb vdd vdd",       10.5, 0.2,  2,  2),
    "xcka":   ("cmim",  "ib ka",               11.5, 11.5, 0,  1),
    "xckb":   ("cmim",  "ia kb",               11.5, 11.5, 0,  1),
    "xrma":   ("rhigh", "ia km",               0.5,  12.5,   0,  1),
    "xrmb":   ("rhigh", "ib km",               0.5,  12.5,   0,  1),
    "xska":   ("nmos",  "ka rst km vss",        0.3,  0.13, 1,  1),
    "xskb":   ("nmos",  "kb rst km vss",        0.3,  0.13, 1,  1),
    "xsda":   ("nmos",  "ka rstb ka vss",       0.15, 0.13, 1,  1),
    "xsdb":   ("nmos",  "kb rstb kb vss",       0.15, 0.13, 1,  1),
    "xcsa":   ("cmim",  "ia outn",             10,   10,   0,  1),
    "xcsb":   ("cmim",  "ib outp",             10,   10,   0,  1),
    "xpra":   ("pmos",  "outn rstb vcmp vdd",  1,    0.13, 1,  1),
    "xprb":   ("pmos",  "outp rstb vcmp vdd",  1,    0.13, 1,  1),
}

# ----------------------------------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------------------------------
# Rows from the bottom up: name, side of the gate straps, slot pitch (0 packs the units), units from
# left to right. "-xt1" is a dummy of one xt1 unit tied to its bulk; "xnsb~" exchanges the two ends
# (source and drain), which mirrors a single-finger unit or a resistor. The right half of a row is
# placed as the mirror image of its left half. The inner pmos units turn their source to the axis,
# because the spines of fa, ia and ga pass over them. The switches of the pair's gates lie on the row
# above the cross-coupled pair, side b left of the axis, since the MIM that couples ka from ib lies
# right of it; its resistors turn km to the edges. That row repeats its left half instead of mirroring
# it: a switch and its dummy are too narrow for the PCell to be symmetric, and mirrored units put
# 0.04 fC more of the rst edges on one gate than on the other.
ROWS = [
    ("rf",      None,   0,    "xrterm xrbias xrterm~"),
    ("triode",  "down", 5.8,  "-xt1 xt1 xt2 xt3 xt4 xt4 xt3 xt2 xt1 -xt1"),
    ("follow",  "up",   5.8,  "-xf1 xf1 xf2 xf3 xf4 xf4~ xf3~ xf2~ xf1~ -xf1"),
    ("switch",  "up",   0,    "xnga xnfa xnua xnsa xnsb~ xnub xnfb~ xngb"),
    ("fixed",   "down", 0,    "-xpfa xpfa xpfb xpfb xpfa -xpfa"),
    ("dynamic", "down", 0,    "-xpda xpda xpdb~ xpdb xpda~ -xpda"),
    ("fine",    "down", 0,    "-xpea xpea xpeb~ xpeb xpea~ -xpea"),
    ("cross",   "up",   0,    "-xpca xpca xpcb~ xpcb xpca~ -xpca"),
    ("hold",    "up",   0,    "xsdb xskb xsda xska"),
    ("leak",    None,   0,    "xrma~ xrmb"),
    ("reset",   "up",   0,    "xpra xprb~"),
]

# Metal2 channels below, between and above the rows: tracks of the row below, tracks that both rows
# share, tracks of the row above, each from the bottom up. NET:W sets a track's width, and A|B draws A
# left of the axis and B right of it at one height. A pair whose units lie on both halves takes two
# tracks of one group, with the same supply on either side of them. ia and ib also have a supply
# track between them, since their mutual capacitance loads the integrator twice over. The gates of
# the cross-coupled pair and the hold switches share the ka and kb tracks, which lie between vdd tracks.
CHANNELS = [
    ("",                                           "",                                     ""),
    ("vss:0.8 rf rfg vyr",                         "",                                     "vss:0.8 rfg vyr"),
    ("",                                           "vss:0.8 s1 s2 vss s4 s3 vss",          ""),
    ("vss tp tn vss ia vss ib",                    "vss:0.8",                              "ia|ib"),
    ("ga|gb fa|fb az vss azc azcb azb",            "",                                     "vbp vdd:0.8"),
    ("vdd:0.8 ia vdd ib vdd",                      "",                                     "ga gb vdd:0.8"),
    ("vdd:0.8 ia vdd ib vdd",                      "",                                     "fa fb vdd:0.8"),
    ("vdd:0.8 ia vdd ib vdd",                      "",                                     "ia vdd ib vdd:0.8"),
    ("vdd:0.8",                                    "ka vdd kb",                            "vdd km vss"),
    ("rst rstb vss",                               "",                                     "km ia|ib"),
    ("",                                           "vdd:0.8",                              "vcmp outn|outp"),
    ("rstb",                                       "",                                     ""),
]

# Differential pairs, a side first. The routing is a mirror image about x = 0 with a and b exchanged.
PAIRS = [("fa", "fb"), ("ga", "gb"), ("ia", "ib"), ("ka", "kb"), ("outn", "outp"), ("s1", "s2"), ("s4", "s3"),
         ("tp", "tn")]

# Metal3 spines: net, centre x, width, and optionally the rows between which the spine runs (None for
# an open end). Every track of a net runs to each spine of that net that spans its channel, and only a
# spine open towards its net's port reaches the port. The two nets of a pair have mirrored spines, and
# vbp, km, vcmp, the phases and the supplies lie on the axis or on both sides. vss reaches the hold row
# on spines of its own, since vdd takes the supply column above the switches.
SPINES = [
    ("rfg",    0.0,  0.6), ("vbp",  0.0,  0.6),
    ("fa",    -1.2,  0.6), ("fb",   1.2,  0.6),
    ("ia",    -2.4,  0.6), ("ib",   2.4,  0.6),
    ("ga",    -3.6,  0.6), ("gb",   3.6,  0.6),
    ("outn",  -4.8,  0.6), ("outp", 4.8,  0.6),
    ("km",    -6.0,  0.6), ("km",   6.0,  0.6),
    ("vcmp",  -7.2,  0.6), ("vcmp", 7.2,  0.6),
    ("rf",    -8.4,  0.6), ("vyr",  8.4,  0.6),
    ("vss",   -8.4,  0.6, ("cross", "leak")), ("vss", 8.4, 0.6, ("cross", "leak")),
    ("vxt",    9.6,  0.6),
    ("kb",    -9.6,  0.6), ("ka",   9.6,  0.6),
    ("vss",  -12.4,  1.6, (None, "fixed")), ("vss", 12.4, 1.6, (None, "fixed")),
    ("vdd",  -12.4,  1.6), ("vdd", 12.4,  1.6),
    ("az",   -14.0,  0.6), ("az",   14.0, 0.6),
    ("azb",  -15.2,  0.6), ("azb",  15.2, 0.6),
    ("azc",  -16.4,  0.6), ("azc",  16.4, 0.6),
    ("azcb", -17.6,  0.6), ("azcb", 17.6, 0.6),
    ("rstb", -18.8,  0.6), ("rstb", 18.8, 0.6),
    ("rst",  -20.0,  0.6), ("rst",  20.0, 0.6),
]

# MIMs: centre x, below (-1) or above (tier 1, 2) the rows, then the top and bottom plate taps, each
# a side (s, n) and a centre x. A tap meets the spine of its net through Metal4. The MIMs of ka and kb
# take the tier next to the coarse memories, which keeps the spines of those two quiet nodes short.
# Mirrored MIMs leave at least 0.6 um between their Metal5 bottom plates (each the MIM and 0.6 um,
# MIM.c): a plate over 10 um wide beside another over a run of more than 10 um needs 0.6 um (M5.f),
# so those of ka and kb (12.7 um plates) stand at +-6.7 um, 0.7 um apart.
MIMS = [
    ("xccpl",  0.0, -1, ("n", -8.4), ("n",  0.0)),
    ("xcma",  -4.2,  1, ("n", -3.6), ("n", -6.2)),
    ("xcmb",   4.2,  1, ("n",  3.6), ("n",  6.2)),
    ("xckb",  -6.7,  2, ("n", -2.4), ("n", -9.6)),
    ("xcka",   6.7,  2, ("n",  2.4), ("n",  9.6)),
    ("xcsa",  -6.0,  3, ("n", -2.4), ("n", -4.8)),
    ("xcsb",   6.0,  3, ("n",  2.4), ("n",  4.8)),
    ("xcfa",  -5.0,  4, ("n", -2.5), ("n", -7.0)),
    ("xcfb",   5.0,  4, ("n",  2.5), ("n",  7.0)),
]

# Ports in the top cell: the edge where each one's spine ends, or for w and e the side where its track
# ends. The template enters at the sides, level with the followers, which keeps its wiring short.
PORTS = {"rf": "s", "tp": "w", "tn": "e", "vxt": "s", "vyr": "s", "vss": "s",
         "vbp": "n", "vcmp": "n", "az": "n", "azb": "n", "azc": "n", "azcb": "n", "rst": "n", "rstb": "n", "outp": "n",
         "outn": "n", "vdd": "n"}
LABELS = ["ia", "ib"]

OUTPUT = "build/layout/core.gds"

# ----------------------------------------------------------------------------------------------------
# Rules used by the drawing, um
# ----------------------------------------------------------------------------------------------------
GRID = 0.005
GAP = 2.4            # between units, holding a well or substrate tie
TRACK = 0.4          # default track width
TRACK_SPACE = 0.35
MARGIN = 0.5         # row to first track
PAD_CLEAR = 0.44     # gate pad to the screen beside it
CUT = {"Cont": (0.16, 0.20), "Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29),
       "Via4": (0.19, 0.29), "TopVia1": (0.42, 0.42)}
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2),
          "Metal3.text": (30, 25)}

# ----------------------------------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------------------------------
# Without KLAYOUT_PATH the kit's PCell library is missing and create_cell returns nothing useful.
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("the PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the PDK's klayout folder")
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
nets = {}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1, net=None):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(index[layer]).insert(box)
    if net:
        nets.setdefault((layer, net), pya.Region()).insert(box.to_itype(layout.dbu))


def cuts(layer, x0, y0, x1, y1, enclosure):
    """Fill a rectangle with cuts, enclosure inside its edges, centred."""
    size, space = CUT[layer]
    x0, x1, y0, y1 = min(x0, x1) + enclosure, max(x0, x1) - enclosure, min(y0, y1) + enclosure, max(y0, y1) - enclosure
    nx, ny = max(1, int((x1 - x0 + space) / (size + space) + 1e-6)), max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    sx, sy = (x0 + x1 - nx * size - (nx - 1) * space) / 2, (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(sx + i * (size + space)), snap(sy + j * (size + space))
            rect(layer, x, y, x + size, y + size)


def variant(name, params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def um(value):
    return f"{value:g}u"


# ----------------------------------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------------------------------
class Unit:
    """One PCell of a row, with its terminals as vertical Metal1 strips (x0, x1, y0, y1, net)."""

    def __init__(self, token):
        self.dummy, self.flip = token.startswith("-"), token.endswith("~")
        self.name = token.strip("-~")
        self.kind, net_text, w, l, ng, units = DEVICES[self.name]
        self.nets = net_text.split()
        if self.dummy:
            self.nets = [self.nets[3]] * 4
        self.strips, self.gates = [], []
        if self.kind in ("nmos", "pmos"):
            self.l, self.ng, self.w = l, ng // units, w / units
            self.cell = variant(self.kind, {"w": um(self.w), "l": um(l), "ng": self.ng})
            # The PCell's own shapes give the pitch, the first strip and gate and the ends of the gates, since
            # a finger under 0.3 um is drawn as a dog bone, wider at its contacts and with shorter gates.
            active = self.shapes((1, 0)).bbox().to_dtype(layout.dbu)
            gate, strips = self.boxes((5, 0))[0], self.boxes((8, 0))
            self.pitch, self.first = strips[1].left - strips[0].left, strips[0].center().x
            self.gate_left, self.gate_ends = gate.left, (gate.bottom, gate.top)
            self.width, self.height = active.width(), active.height()
        else:
            # resistors stand on end, so both contact bars reach the channel above
            self.cell = variant(self.kind, {"w": um(w / units), "l": um(l)})
            self.box = self.cell.dbbox().transformed(pya.DTrans.R90)
            self.width, self.height = self.box.width(), self.box.height()

    def shapes(self, number):
        return pya.Region(self.cell.begin_shapes_rec(layout.layer(*number))).merged()

    def boxes(self, number):
        """The PCell's shapes on a layer, as boxes from left to right."""
        boxes = (box.bbox().to_dtype(layout.dbu) for box in self.shapes(number).each())
        return sorted(boxes, key=lambda box: box.left)

    def place(self, x, y, gate_side):
        self.x, self.y = x, y
        if self.kind in ("nmos", "pmos"):
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))
            source, drain = (self.nets[0], self.nets[2]) if self.flip else (self.nets[2], self.nets[0])
            for k in range(self.ng + 1):
                centre = x + self.first + k * self.pitch
                self.strips.append((centre - 0.08, centre + 0.08, y, y + self.height, drain if k % 2 else source))
            self.strap(gate_side)
        else:
            trans = pya.DTrans(pya.DTrans.R90, x - self.box.left, y - self.box.bottom)
            top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
            bars = sorted((box.transformed(trans) for box in self.boxes((8, 2))), key=lambda box: box.left)
            for box, net in zip(bars, self.nets[::-1] if self.flip else self.nets):
                self.strips.append((box.left, box.right, box.bottom, box.top, net))

    def strap(self, side):
        """Poly strap across the fingers, contacted at both ends outside the active area."""
        x, y, h = self.x, self.y, self.height
        y0, y1 = (y - 0.70, y - 0.40) if side == "down" else (y + h + 0.40, y + h + 0.70)
        for k in range(self.ng):
            left = x + self.gate_left + k * self.pitch
            if side == "down":
                rect("GatPoly", left, y - 0.40, left + self.l, y + self.gate_ends[0])
            else:
                rect("GatPoly", left, y + self.gate_ends[1], left + self.l, y + h + 0.40)
        rect("GatPoly", x - 0.65, y0, x + self.width + 0.65, y1)
        for centre in (x - 0.50, x + self.width + 0.50):
            rect("Cont", centre - 0.08, y0 + 0.07, centre + 0.08, y1 - 0.07)
            self.gates.append((centre - 0.13, centre + 0.13, y0 + 0.02, y1 - 0.02, self.nets[1]))


def tie(kind, x, y, height, net):
    """Substrate (nmos rows) or well (pmos rows) tie, as a strip."""
    rect("Activ", x - 0.2, y, x + 0.2, y + height)
    if kind == "nmos":
        rect("pSD", x - 0.3, y - 0.1, x + 0.3, y + height + 0.1)
    cuts("Cont", x - 0.2, y, x + 0.2, y + height, 0.07)
    return (x - 0.13, x + 0.13, y, y + height, net)


# ----------------------------------------------------------------------------------------------------
# Rows and channels, stacked from y = 0 up
# ----------------------------------------------------------------------------------------------------
rows = []
for name, side, slot, text in ROWS:
    units = [Unit(token) for token in text.split()]
    rows.append({"name": name, "side": side, "slot": slot, "units": units,
                 "height": max(unit.height for unit in units)})

partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
channels = []
for lower, shared, upper in CHANNELS:
    tracks = []
    words = [(group, word) for group, text in (("lower", lower), ("shared", shared), ("upper", upper))
             for word in text.split()]
    for slot, (group, word) in enumerate(words):
        names, _, width = word.partition(":")
        halves = names.split("|")
        for net, side in zip(halves, (-1, 1) if len(halves) == 2 else (0,)):
            tracks.append({"net": net, "group": group, "width": float(width or TRACK), "xs": [],
                           "side": side, "slot": slot})
    channels.append(tracks)


def twin(track, number):
    """The full-length track of a track's pair partner in the same group of the same channel."""
    if track["side"] or track["net"] not in partner:
        return None
    return next((t for t in channels[number] if t["net"] == partner[track["net"]] and not t["side"]
                 and t["group"] == track["group"]), None)


y = 0.0
for number, row in enumerate(rows + [None]):
    y += MARGIN
    for slot in sorted({t["slot"] for t in channels[number]}):
        level = [t for t in channels[number] if t["slot"] == slot]
        width = max(t["width"] for t in level)
        for track in level:
            track["y"] = snap(y + width / 2)
        y += width + TRACK_SPACE
    if row is None:
        break
    y += 0.75 if row["side"] == "down" else 0
    row["y"] = snap(y)
    y += row["height"] + (0.75 if row["side"] == "up" else 0)
stack_top = y


def connect(strip, number, prefer, strict=False, far=False):
    """Run a Metal1 strip of a row to its net's nearest (or farthest) track in the channel above or below."""
    x0, x1, y0, y1, net = strip
    sides = {"down": (number, ("shared", "upper")), "up": (number + 1, ("lower", "shared"))}
    for direction in [prefer] if strict else [prefer, {"up": "down", "down": "up"}[prefer]]:
        channel, groups = sides[direction]
        found = [t for t in channels[channel] if t["net"] == net and t["group"] in groups]
        if found:
            nearest, farthest = (found[0], found[-1]) if direction == "up" else (found[-1], found[0])
            track = farthest if far else nearest
            break
    else:
        raise RuntimeError(f"no track for net {net} next to row {rows[number]['name']}")
    # A pair member's riser runs on to its partner's track when that is the farther one, so that the
    # risers of both members pass the same tracks.
    centre, level, reach = (x0 + x1) / 2, track["y"], track["y"]
    mate = twin(track, channel)
    if mate and (mate["y"] - level) * (1 if direction == "up" else -1) > 0:
        reach = mate["y"]
    if direction == "up":
        rect("Metal1", x0, y0, x1, reach + 0.2, net)
    else:
        rect("Metal1", x0, reach - 0.2, x1, y1, net)
    rect("Metal1", centre - 0.13, level - 0.2, centre + 0.13, level + 0.2, net)
    cuts("Via1", centre - 0.095, level - 0.095, centre + 0.095, level + 0.095, 0)
    track["xs"].append(centre)
    return reach + 0.2 if direction == "up" else reach - 0.2


for number, row in enumerate(rows):
    units, slot = row["units"], row["slot"]
    # a slotted row puts each unit GAP/2 into its slot, so rows of one slot share their strip columns
    if slot:
        lefts = [-len(units) * slot / 2 + i * slot + GAP / 2 for i in range(len(units))]
    else:
        span = sum(unit.width for unit in units) + GAP * (len(units) - 1)
        lefts, x = [], -span / 2
        for unit in units:
            lefts.append(x)
            x += unit.width + GAP
    # the right half is the mirror image of the left half
    for i in range(len(units) // 2):
        lefts[-1 - i] = -lefts[i] - units[-1 - i].width
    if len(units) % 2:
        lefts[len(units) // 2] = -units[len(units) // 2].width / 2
    away = {"down": "up", "up": "down", None: "up"}[row["side"]]
    ends = []
    for unit, left in zip(units, lefts):
        unit.place(snap(left), row["y"], row["side"])
        for strip in unit.strips:
            rect("Metal1", strip[0], strip[2], strip[1], strip[3], strip[4])
            connect(strip, number, away)
        ends += [connect(pad, number, row["side"], strict=True) for pad in unit.gates]
    kind = units[0].kind
    if kind not in ("nmos", "pmos"):
        continue
    bulk = DEVICES[units[0].name][1].split()[3]
    edges = [(lefts[0] - GAP, lefts[0])] + list(zip([u.x + u.width for u in units], lefts[1:])) + \
            [(units[-1].x + units[-1].width, units[-1].x + units[-1].width + GAP)]
    height = min(max(unit.height, 1.0) for unit in units)
    # Magic couples Metal1 sideways over 8 um. Every tie therefore runs on into the gate side channel
    # as far as the gate risers and fills its gap there, up to PAD_CLEAR from the gate pads, so that
    # each gate riser has the same screen beside it in place of a dummy's or another unit's riser. A
    # tie of a slotted row also crosses the shared channel to its far track.
    for left, right in edges:
        strip = tie(kind, snap((left + right) / 2), row["y"], height, bulk)
        connect(strip, number, away, far=bool(slot))
        x0, x1 = left + 0.63 + PAD_CLEAR, right - 0.63 - PAD_CLEAR
        if row["side"] == "up":
            edge = row["y"] + row["height"] + 0.75
            rect("Metal1", strip[0], strip[3], strip[1], edge, bulk)
            rect("Metal1", x0, edge, x1, max(ends), bulk)
        else:
            edge = row["y"] - 0.75
            rect("Metal1", strip[0], edge, strip[1], strip[2], bulk)
            rect("Metal1", x0, min(ends), x1, edge, bulk)
    if kind == "pmos":
        left, right = edges[0][0] - 0.4, edges[-1][1] + 0.4
        rect("NWell", left, row["y"] - 1.0, right, row["y"] + row["height"] + 1.0)

# ----------------------------------------------------------------------------------------------------
# MIMs, with taps through TopVia1 or Metal5 down to Metal4
# ----------------------------------------------------------------------------------------------------
landings, tiers = [], {}
for name, centre, tier, *_ in MIMS:
    tiers[tier] = max(tiers.get(tier, 0), DEVICES[name][3])
for name, centre, tier, top_tap, bottom_tap in MIMS:
    _, net_text, w, l, _, _ = DEVICES[name]
    top_net, bottom_net = net_text.split()
    if tier < 0:
        y0 = -5.0 - l
    else:
        y0 = stack_top + 5.0 + sum(tiers[t] + 7.0 for t in tiers if 0 < t < tier)
    x0, y0 = snap(centre - w / 2), snap(y0)
    top.insert(pya.DCellInstArray(variant("cmim", {"w": um(w), "l": um(l)}).cell_index(), pya.DTrans(x0, y0)))
    for (side, tx), net, plate in ((top_tap, top_net, "TopMetal1"), (bottom_tap, bottom_net, "Metal5")):
        edge, sign = (y0 + l, 1) if side == "n" else (y0, -1)
        land, outer = edge + sign * 1.2, edge + sign * 3.2
        if plate == "TopMetal1":
            rect("TopMetal1", tx - 1.0, edge - sign * 0.48, tx + 1.0, outer, net)
            rect("Metal5", tx - 1.0, land, tx + 1.0, outer, net)
            cuts("TopVia1", tx - 1.0, land, tx + 1.0, outer, 0.42)
        else:
            rect("Metal5", tx - 1.0, edge, tx + 1.0, outer, net)
        cuts("Via4", tx - 1.0, land, tx + 1.0, outer, 0.1)
        rect("Metal4", tx - 1.0, land, tx + 1.0, outer, net)
        landings.append((net, tx, snap((land + outer) / 2)))

# ----------------------------------------------------------------------------------------------------
# Tracks, spines and ports
# ----------------------------------------------------------------------------------------------------
def span(rows_between=(None, None)):
    """Channel numbers between two rows, by name, None being the edge."""
    names = [row["name"] for row in rows]
    below, above = rows_between
    first = 0 if below is None else names.index(below) + 1
    return range(first, len(rows) + 1 if above is None else names.index(above) + 1)


spines = [{"net": net, "x": x, "width": width, "ys": [], "channels": span(*rest)} for net, x, width, *rest in SPINES]
labelled = set()
outer = max(-top.dbbox().left, top.dbbox().right) + 1.0
sides = {"w": -outer, "e": outer}

# Every track is the mirror image of itself or of its partner about x = 0: a full track spans -x to
# x and as far as its partner, the halves of a split pair span mirrored ranges, and the tracks beside
# and between a pair run at least as far as the pair. Risers and spines set the least span, and a
# track with no riser is drawn when a spine of its net holds it.
for number, tracks in enumerate(channels):
    for track in tracks:
        mine = [spine for spine in spines if spine["net"] == track["net"] and number in spine["channels"]]
        ends = [x + offset for x in track["xs"] for offset in (-0.4, 0.4)]
        ends += [spine["x"] + offset * (spine["width"] / 2 + 0.1) for spine in mine for offset in (-1, 1)]
        track["reach"] = max(abs(x) for x in ends) if ends else None
        track["ends"] = (min(ends), max(ends)) if ends else None
        if track["side"] and ends and min(track["side"] * x for x in ends) < 0.2:
            raise RuntimeError(f"split track {track['net']} crosses the axis")

for number, tracks in enumerate(channels):
    for track in tracks:
        mate = twin(track, number)
        if mate and track["reach"] and mate["reach"]:
            track["reach"] = mate["reach"] = max(track["reach"], mate["reach"])
    for track in tracks:
        mate = twin(track, number)
        if not mate or track["slot"] > mate["slot"]:
            continue
        ported = {PORTS.get(track["net"]), PORTS.get(mate["net"])} & set(sides)
        for beside in tracks:
            if track["slot"] - 1 <= beside["slot"] <= mate["slot"] + 1 and beside not in (track, mate) \
                    and not beside["side"] and beside["reach"]:
                beside["reach"] = max(beside["reach"], outer if ported else track["reach"])

for number, tracks in enumerate(channels):
    for track in tracks:
        if track["reach"] is None:
            continue
        if track["side"]:
            other = next(t for t in tracks if t["slot"] == track["slot"] and t is not track)
            low, high = track["ends"]
            low, high = min(low, -other["ends"][1]), max(high, -other["ends"][0])
        else:
            low, high = -track["reach"], track["reach"]
        half = track["width"] / 2
        edge = PORTS.get(track["net"])
        if edge in sides and track["net"] not in labelled:
            labelled.add(track["net"])
            end = sides[edge]
            low, high = min(low, end), max(high, end)
            inner = end + (1.0 if edge == "w" else -1.0)
            rect("Metal2.pin", end, track["y"] - half, inner, track["y"] + half)
            top.shapes(index["Metal2.text"]).insert(pya.DText(track["net"], (end + inner) / 2, track["y"]))
        rect("Metal2", low, track["y"] - half, high, track["y"] + half, track["net"])
        track["low"], track["high"] = low, high
        for spine in spines:
            if spine["net"] == track["net"] and number in spine["channels"]:
                spine["ys"] += [track["y"] - half, track["y"] + half]
                cuts("Via2", spine["x"] - spine["width"] / 2, track["y"] - half, spine["x"] + spine["width"] / 2,
                     track["y"] + half, 0.05)

# A supply track beside a row's gate straps also covers the straps and their pads, which screens
# the gate contacts from the spines above them.
for number, row in enumerate(rows):
    if row["side"] == "down" and channels[number]:
        track = channels[number][-1]
        y0, y1 = track["y"], row["y"] - 0.3
    elif row["side"] == "up" and channels[number + 1]:
        track = channels[number + 1][0]
        y0, y1 = row["y"] + row["height"] + 0.3, track["y"]
    else:
        continue
    if track["net"] in ("vdd", "vss") and "low" in track:
        rect("Metal2", track["low"], y0, track["high"], y1, track["net"])

for net, x, y in landings:
    spine = min((s for s in spines if s["net"] == net), key=lambda s: abs(s["x"] - x))
    spine["ys"] += [y - 0.6, y + 0.6]
    if abs(spine["x"] - x) > 1e-6:
        rect("Metal4", min(x, spine["x"]) - 0.6, y - 0.6, max(x, spine["x"]) + 0.6, y + 0.6, net)
    cuts("Via3", spine["x"] - spine["width"] / 2, y - 0.6, spine["x"] + spine["width"] / 2, y + 0.6, 0.05)

# the spines of a pair run over the same height
for spine in spines:
    mates = [s for s in spines if s["net"] == partner.get(spine["net"]) and s["ys"]]
    if spine["ys"] and mates:
        spine["ys"] = spine["ys"] + [y for mate in mates for y in mate["ys"]]

whole = top.dbbox()
bottom, ceiling = whole.bottom - 1.0, whole.top + 1.0
for spine in spines:
    ys, edge = spine["ys"], PORTS.get(spine["net"])
    open_ends = {"s": spine["channels"].start == 0, "n": spine["channels"].stop == len(channels)}
    end = {"s": bottom, "n": ceiling}.get(edge) if open_ends.get(edge) else None
    if end is not None:
        ys = ys + [end] if ys else [end, end + (2.0 if edge == "s" else -2.0)]
    if not ys:
        continue
    x0, x1 = spine["x"] - spine["width"] / 2, spine["x"] + spine["width"] / 2
    rect("Metal3", x0, min(ys), x1, max(ys), spine["net"])
    if end is not None and spine["net"] not in labelled:
        labelled.add(spine["net"])
        rect("Metal3.pin", x0, end, x1, end + (1.0 if edge == "s" else -1.0))
        top.shapes(index["Metal3.text"]).insert(pya.DText(spine["net"], spine["x"], end + (0.5 if edge == "s" else -0.5)))

for net in LABELS:
    spine = next(s for s in spines if s["net"] == net)
    top.shapes(index["Metal3.text"]).insert(pya.DText(net, spine["x"], min(spine["ys"]) + 0.2))

# ----------------------------------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------------------------------
missing = [net for net in PORTS if net not in labelled]
shorts = []
for layer in {layer for layer, _ in nets}:
    items = sorted((net, region.merged()) for (other, net), region in nets.items() if other == layer)
    for i, (net, region) in enumerate(items):
        for other, second in items[i + 1:]:
            if not (region & second.sized(1)).is_empty():
                shorts.append(f"{layer} {net}/{other} near {(region & second.sized(1)).bbox().to_dtype(layout.dbu)}")
if missing or shorts:
    raise RuntimeError("; ".join([f"no port for {net}" for net in missing] + shorts))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"core.py: {OUTPUT}, {box.width():.2f} x {box.height():.2f} um")
