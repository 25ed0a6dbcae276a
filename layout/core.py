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
    "xpca":   ("pmos",  "ia ib vdd vdd",       7.5,  0.2,  2,  2),
    "xpcb":   ("pmos",  "ib ia vdd vdd",       7.5,  0.2,  2,  2),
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
# (source and drain), which mirrors a single-finger unit or a resistor.
ROWS = [
    ("rf",      None,   0,    "xrterm xrbias xrterm~"),
    ("triode",  "down", 5.8,  "-xt1 xt1 xt2 xt3 xt4 xt4 xt3 xt2 xt1 -xt1"),
    ("follow",  "up",   5.8,  "-xf1 xf1 xf2 xf3 xf4 xf4 xf3 xf2 xf1 -xf1"),
    ("switch",  "up",   0,    "xnga xnfa xnua xnsa xnsb~ xnub xnfb~ xngb"),
    ("fixed",   "down", 0,    "-xpfa xpfa xpfb xpfb xpfa -xpfa"),
    ("dynamic", "down", 0,    "-xpda xpda xpdb xpdb~ xpda~ -xpda"),
    ("fine",    "down", 0,    "-xpea xpea xpeb xpeb~ xpea~ -xpea"),
    ("cross",   "up",   0,    "-xpca xpca xpcb xpcb~ xpca~ -xpca"),
    ("reset",   "up",   0,    "xpra xprb~"),
]

# Metal2 channels below, between and above the rows: tracks of the row below, tracks that both rows
# share, tracks of the row above, each from the bottom up. NET:W sets a track's width. Above the
# switches, az runs between fa and fb, so that its edge at TRIG kicks the two fine gates alike, and a
# vss track screens the memory tracks from the other phases.
CHANNELS = [
    ("",                       "",               ""),
    ("vss:0.8 rf rfg vyr",     "",               "vss:0.8 rfg vyr"),
    ("",                       "s1 s2 s3 s4",    ""),
    ("ia ib tp vss:0.8 tn",    "",               "vss:0.8 ia ib"),
    ("ga fa az fb gb vss:0.8 azc azcb azb", "",   "vbp vdd:0.8"),
    ("ia ib vdd:0.8",          "",               "ga gb vdd:0.8"),
    ("ia ib vdd:0.8",          "",               "fa fb vdd:0.8"),
    ("ia ib vdd:0.8",          "",               "ia ib vdd:0.8"),
    ("ia ib vdd:0.8",          "",               "vdd:0.8 outn outp vcmp"),
    ("rstb",                   "",               ""),
]

# Metal3 spines: net, centre x, width. Every track of a net runs to each spine of that net. The phase
# spines run outside the supply spines, one on each side, because a phase that reaches one memory node
# closer than the other kicks the held gates apart when it switches.
SPINES = [
    ("rfg",    0.0,  0.6), ("vbp",  0.0,  0.6),
    ("fa",    -1.2,  0.6), ("fb",   1.2,  0.6),
    ("ia",    -2.4,  0.6), ("ib",   2.4,  0.6),
    ("ga",    -3.6,  0.6), ("gb",   3.6,  0.6),
    ("outn",  -4.8,  0.6), ("outp", 4.8,  0.6),
    ("vcmp",  -7.2,  0.6),
    ("rf",    -8.4,  0.6), ("vyr",  8.4,  0.6),
    ("rst",   -9.6,  0.6), ("vxt",  9.6,  0.6),
    ("vss",  -12.4,  1.6), ("vss", 12.4,  1.6),
    ("vdd",  -12.4,  1.6), ("vdd", 12.4,  1.6),
    ("az",   -14.0,  0.6), ("az",   14.0, 0.6),
    ("azb",  -15.2,  0.6), ("azb",  15.2, 0.6),
    ("azc",  -16.4,  0.6), ("azc",  16.4, 0.6),
    ("azcb", -17.6,  0.6), ("azcb", 17.6, 0.6),
    ("rstb", -18.8,  0.6), ("rstb", 18.8, 0.6),
]

# MIMs: centre x, below (-1) or above (tier 1, 2) the rows, then the top and bottom plate taps, each
# a side (s, n) and a centre x. A tap meets the spine of its net through Metal4.
MIMS = [
    ("xccpl",  0.0, -1, ("n", -8.4), ("n",  0.0)),
    ("xcma",  -4.2,  1, ("n", -3.6), ("n", -6.2)),
    ("xcmb",   4.2,  1, ("n",  3.6), ("n",  6.2)),
    ("xcsa",  -6.0,  2, ("n", -2.4), ("n", -4.8)),
    ("xcsb",   6.0,  2, ("n",  2.4), ("n",  4.8)),
    ("xcfa",  -5.0,  3, ("n", -2.5), ("n", -7.0)),
    ("xcfb",   5.0,  3, ("n",  2.5), ("n",  7.0)),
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
            self.pitch = 0.38 + l
            self.width = 0.30 + self.ng * self.pitch
            self.height = self.w / self.ng
            self.cell = variant(self.kind, {"w": um(self.w), "l": um(l), "ng": self.ng})
        else:
            # resistors stand on end, so both contact bars reach the channel above
            self.cell = variant(self.kind, {"w": um(w / units), "l": um(l)})
            self.box = self.cell.dbbox().transformed(pya.DTrans.R90)
            self.width, self.height = self.box.width(), self.box.height()

    def place(self, x, y, gate_side):
        self.x, self.y = x, y
        if self.kind in ("nmos", "pmos"):
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))
            source, drain = (self.nets[0], self.nets[2]) if self.flip else (self.nets[2], self.nets[0])
            for k in range(self.ng + 1):
                centre = x + 0.15 + k * self.pitch
                self.strips.append((centre - 0.08, centre + 0.08, y, y + self.height, drain if k % 2 else source))
            self.strap(gate_side)
        else:
            trans = pya.DTrans(pya.DTrans.R90, x - self.box.left, y - self.box.bottom)
            top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
            pins = pya.Region(self.cell.begin_shapes_rec(layout.layer(8, 2))).merged()
            bars = sorted((box.bbox().to_dtype(layout.dbu).transformed(trans) for box in pins.each()), key=lambda box: box.left)
            for box, net in zip(bars, self.nets[::-1] if self.flip else self.nets):
                self.strips.append((box.left, box.right, box.bottom, box.top, net))

    def strap(self, side):
        """Poly strap across the fingers, contacted at both ends outside the active area."""
        x, y, h = self.x, self.y, self.height
        y0, y1 = (y - 0.70, y - 0.40) if side == "down" else (y + h + 0.40, y + h + 0.70)
        for k in range(self.ng):
            left = x + 0.34 + k * self.pitch
            if side == "down":
                rect("GatPoly", left, y - 0.40, left + self.l, y - 0.18)
            else:
                rect("GatPoly", left, y + h + 0.18, left + self.l, y + h + 0.40)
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

channels = []
for lower, shared, upper in CHANNELS:
    tracks = []
    for group, text in (("lower", lower), ("shared", shared), ("upper", upper)):
        for word in text.split():
            net, _, width = word.partition(":")
            tracks.append({"net": net, "group": group, "width": float(width or TRACK), "xs": []})
    channels.append(tracks)

y = 0.0
for number, row in enumerate(rows + [None]):
    y += MARGIN
    for track in channels[number]:
        track["y"] = snap(y + track["width"] / 2)
        y += track["width"] + TRACK_SPACE
    if row is None:
        break
    y += 0.75 if row["side"] == "down" else 0
    row["y"] = snap(y)
    y += row["height"] + (0.75 if row["side"] == "up" else 0)
stack_top = y


def connect(strip, number, prefer, strict=False):
    """Run a Metal1 strip of a row to its net's track in the channel above or below, with Via1."""
    x0, x1, y0, y1, net = strip
    sides = {"down": (number, ("shared", "upper")), "up": (number + 1, ("lower", "shared"))}
    for direction in [prefer] if strict else [prefer, {"up": "down", "down": "up"}[prefer]]:
        channel, groups = sides[direction]
        track = next((t for t in channels[channel] if t["net"] == net and t["group"] in groups), None)
        if track:
            break
    else:
        raise RuntimeError(f"no track for net {net} next to row {rows[number]['name']}")
    centre, level = (x0 + x1) / 2, track["y"]
    if direction == "up":
        rect("Metal1", x0, y0, x1, level + 0.2, net)
    else:
        rect("Metal1", x0, level - 0.2, x1, y1, net)
    rect("Metal1", centre - 0.13, level - 0.2, centre + 0.13, level + 0.2, net)
    cuts("Via1", centre - 0.095, level - 0.095, centre + 0.095, level + 0.095, 0)
    track["xs"].append(centre)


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
    away = {"down": "up", "up": "down", None: "up"}[row["side"]]
    for unit, left in zip(units, lefts):
        unit.place(snap(left), row["y"], row["side"])
        for strip in unit.strips:
            rect("Metal1", strip[0], strip[2], strip[1], strip[3], strip[4])
            connect(strip, number, away)
        for pad in unit.gates:
            connect(pad, number, row["side"], strict=True)
    kind = units[0].kind
    if kind not in ("nmos", "pmos"):
        continue
    bulk = DEVICES[units[0].name][1].split()[3]
    edges = [(lefts[0] - GAP, lefts[0])] + list(zip([u.x + u.width for u in units], lefts[1:])) + \
            [(units[-1].x + units[-1].width, units[-1].x + units[-1].width + GAP)]
    height = min(max(unit.height, 1.0) for unit in units)
    for left, right in edges:
        connect(tie(kind, snap((left + right) / 2), row["y"], height, bulk), number, away)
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
spines = [{"net": net, "x": x, "width": width, "ys": []} for net, x, width in SPINES]
sides = {"w": top.dbbox().left - 1.0, "e": top.dbbox().right + 1.0}
labelled = set()
for tracks in channels:
    for track in tracks:
        if not track["xs"]:
            continue
        mine = [spine for spine in spines if spine["net"] == track["net"]]
        lows = [x - 0.4 for x in track["xs"]] + [spine["x"] - spine["width"] / 2 - 0.1 for spine in mine]
        highs = [x + 0.4 for x in track["xs"]] + [spine["x"] + spine["width"] / 2 + 0.1 for spine in mine]
        half = track["width"] / 2
        edge = PORTS.get(track["net"])
        if edge in sides and track["net"] not in labelled:
            labelled.add(track["net"])
            end = sides[edge]
            lows.append(end)
            highs.append(end)
            inner = end + (1.0 if edge == "w" else -1.0)
            rect("Metal2.pin", end, track["y"] - half, inner, track["y"] + half)
            top.shapes(index["Metal2.text"]).insert(pya.DText(track["net"], (end + inner) / 2, track["y"]))
        rect("Metal2", min(lows), track["y"] - half, max(highs), track["y"] + half, track["net"])
        for spine in mine:
            spine["ys"] += [track["y"] - half, track["y"] + half]
            cuts("Via2", spine["x"] - spine["width"] / 2, track["y"] - half, spine["x"] + spine["width"] / 2, track["y"] + half, 0.05)

for net, x, y in landings:
    spine = min((s for s in spines if s["net"] == net), key=lambda s: abs(s["x"] - x))
    spine["ys"] += [y - 0.6, y + 0.6]
    if abs(spine["x"] - x) > 1e-6:
        rect("Metal4", min(x, spine["x"]) - 0.6, y - 0.6, max(x, spine["x"]) + 0.6, y + 0.6, net)
    cuts("Via3", spine["x"] - spine["width"] / 2, y - 0.6, spine["x"] + spine["width"] / 2, y + 0.6, 0.05)

whole = top.dbbox()
bottom, ceiling = whole.bottom - 1.0, whole.top + 1.0
for spine in spines:
    ys, edge = spine["ys"], PORTS.get(spine["net"])
    end = {"s": bottom, "n": ceiling}.get(edge)
    if end is not None:
        ys = ys + [end] if ys else [end, end + (2.0 if edge == "s" else -2.0)]
    if not ys:
        continue
    x0, x1 = spine["x"] - spine["width"] / 2, spine["x"] + spine["width"] / 2
    rect("Metal3", x0, min(ys), x1, max(ys), spine["net"])
    if edge and spine["net"] not in labelled:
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
