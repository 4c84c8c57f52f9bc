# dervish-rx lna_core layout, drawn from the SG13_dev PCells

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = sys.argv[-1] if sys.argv[-1].endswith(".gds") else "build/gds/lna_core.gds"

# device sizes, keyed by instance path
# npn: Nx; MOS: w, l, ng; rppd and cmim: w, l (um)
SIZES = {
    "xin/xcin": dict(w=60, l=60),
    "xin/xrb1": dict(w=0.5, l=7.6),
    "xin/xcvb1": dict(w=30, l=30),
    **{f"xin/xq1_{n}": dict(Nx=10) for n in range(1, 21)},
    **{f"xin/xq2_{n}": dict(Nx=10) for n in range(1, 4)},
    "xin/xrb2": dict(w=0.5, l=3.8),
    "xin/xcb2": dict(w=55, l=55),
    "xin/xrb2d": dict(w=40, l=0.5),
    "xin/xr1": dict(w=8, l=4.1),
    "xin/xct1": dict(w=10, l=10),
    "xin/xrfeed": dict(w=2, l=0.5),
    "xin/xcs1": dict(w=58, l=58),
    "xin/xcs2": dict(w=58, l=58),
    "xin/xrlm": dict(w=20, l=0.5),

    "xgain/xcc1": dict(w=20, l=20),
    "xgain/xrb3": dict(w=0.5, l=3.8),
    "xgain/xcvb3": dict(w=30, l=30),
    **{f"xgain/xq3_{n}": dict(Nx=5) for n in range(1, 5)},
    "xgain/xm4": dict(w=200, l=0.13, ng=40),
    "xgain/xr2": dict(w=8, l=2.8),
    "xgain/xrf2": dict(w=20, l=0.5),
    "xgain/xcl2a": dict(w=58, l=58),
    "xgain/xcl2b": dict(w=58, l=58),

    "xsw/xcc2": dict(w=20, l=20),
    "xsw/xrb5": dict(w=0.5, l=3.8),
    "xsw/xcvb5": dict(w=30, l=30),
    **{f"xsw/xq5_{n}": dict(Nx=5) for n in range(1, 5)},
    **{f"xsw/xm6_{n}": dict(w=20, l=0.13, ng=4) for n in ("1", "2", "3", "4", "2d", "3d", "4d")},
    "xsw/xmi1p": dict(w=48, l=0.45, ng=8),
    "xsw/xmi1n": dict(w=24, l=0.45, ng=4),
    "xsw/xmi2p": dict(w=48, l=0.45, ng=8),
    "xsw/xmi2n": dict(w=24, l=0.45, ng=4),
    "xsw/xcr": dict(w=26, l=26),
    "xsw/xcrb": dict(w=26, l=26),
    "xsw/xr3": dict(w=4, l=3.85),
    "xsw/xrf3": dict(w=20, l=0.5),
    "xsw/xcl3a": dict(w=58, l=58),
    "xsw/xcl3b": dict(w=58, l=58),

    "xbuf/xrbf": dict(w=6, l=0.7),
    "xbuf/xq7": dict(Nx=4),
    "xbuf/xm8": dict(w=80, l=0.5, ng=16),
    "xbuf/xcout": dict(w=63, l=63),
    "xbuf/xrout": dict(w=20, l=2.2),
    "xbuf/xrf4": dict(w=20, l=0.5),
    "xbuf/xcl4": dict(w=88, l=58),

    "xbias/xrref": dict(w=2, l=3.6),
    "xbias/xqw1": dict(Nx=1),
    "xbias/xqw2": dict(Nx=8),
    "xbias/xrw": dict(w=4, l=2.6),
    "xbias/xmp0": dict(w=20, l=0.5, ng=4),
    "xbias/xmp1": dict(w=15, l=0.5, ng=4),
    "xbias/xmp3": dict(w=12, l=0.5, ng=4),
    "xbias/xmp5": dict(w=9, l=0.5, ng=4),
    "xbias/xmpf": dict(w=4.4, l=0.5, ng=2),
    "xbias/xcnw": dict(w=20, l=20),
    "xbias/xqr1": dict(Nx=5),
    "xbias/xrr1": dict(w=0.5, l=314),
    "xbias/xre1": dict(w=11.75, l=0.5),
    "xbias/xqr3": dict(Nx=1),
    "xbias/xrr3": dict(w=0.5, l=81),
    "xbias/xre3": dict(w=3, l=0.72),
    "xbias/xqr5": dict(Nx=1),
    "xbias/xrr5": dict(w=0.5, l=81),
    "xbias/xre5": dict(w=4, l=0.805),
    "xbias/xmnf": dict(w=2, l=0.5, ng=1),
    "xbias/xcvbf": dict(w=30, l=30),
    "xbias/xrl1": dict(w=0.5, l=32.2),
    "xbias/xrl2": dict(w=0.5, l=22.3),
    "xbias/xmvl": dict(w=10, l=0.45, ng=2),
    "xbias/xcvl": dict(w=30, l=30),
    "xbias/xmei": dict(w=2, l=0.45, ng=1),
    "xbias/xmen": dict(w=1, l=0.45, ng=1),
    "xbias/xmhs": dict(w=120, l=0.45, ng=8),
    "xbias/xmsd": dict(w=2, l=0.45, ng=1),
    "xbias/xmrd": dict(w=2, l=0.45, ng=1),
    "xbias/xmfd": dict(w=2, l=0.45, ng=1),
    **{f"xbias/xmd{n}": dict(w=2, l=0.45, ng=1) for n in (1, 3, 5)},

    **{f"xcd{n}": dict(w=58, l=58) for n in range(1, 3)},
    "xrd": dict(w=40, l=0.5),
    "xtie": dict(w=13.4, l=0.5),
}

# layers
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
M1, M2, M3, M4, M5, TM1 = range(6)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def snap(value):
    return round(value / 0.005) * 0.005


def shape(name, x0, y0, x1, y1):
    index = layout.layer(*LAYER[name])
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    top.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(text, x, y, level):
    number = LAYER[METALS[level]][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {pcell}")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def um(value):
    return f"{value:g}u"


# vias and wires

def via(x, y, low, high, columns=1, rows=1):
    """A stack of cuts from metal low to metal high, centred on (x, y), with pads on every metal between."""
    low, high = min(low, high), max(low, high)
    x, y = snap(x), snap(y)
    for level in range(low, high):
        big = CUTS[level] == "TopVia1"
        size, pitch = (0.42, 0.84) if big else (0.19, 0.41)
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                shape(CUTS[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for metal, margin, least in ((level, 0.1 if big else 0.05, 0.62 if big else 0.42),
                                     (level + 1, 0.42 if big else 0.05, 1.64 if big else 0.42)):
            if metal == M1 and not big:
                least = 0.3
            half_x = max(least, (columns - 1) * pitch + size + 2 * margin) / 2
            half_y = max(least, (rows - 1) * pitch + size + 2 * margin) / 2
            shape(METALS[metal], x - half_x, y - half_y, x + half_x, y + half_y)


def wire(level, x0, y0, x1, y1, width):
    """A straight wire with square ends that reach half its width past both points."""
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    half = width / 2
    if x0 == x1:
        shape(METALS[level], x0 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half)
    else:
        shape(METALS[level], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y1 + half)


class Trunk:
    """A straight bus, Metal4 across (h) or Metal3 along (v), drawn over every point linked to it."""

    def __init__(self, net, direction, position, width=1.0):
        self.net, self.direction, self.position, self.width = net, direction, position, width
        self.low = self.high = None
        self.taps = []
        self.stubs = []

    def reach(self, value):
        self.low = value if self.low is None else min(self.low, value)
        self.high = value if self.high is None else max(self.high, value)

    def draw(self):
        if self.low is None:
            return
        pad = self.width / 2
        if self.direction == "h":
            wire(M4, self.low - pad, self.position, self.high + pad, self.position, self.width)
        else:
            wire(M3, self.position, self.low - pad, self.position, self.high + pad, self.width)


TRUNKS = []


def trunk(net, direction, position, width=1.0):
    found = Trunk(net, direction, position, width)
    TRUNKS.append(found)
    return found


def link(pin, bus, width=0.5, columns=1):
    """Join a pin (x, y, metal) to a trunk with one straight stub: Metal3 to an h trunk, Metal4 to a v trunk."""
    x, y, level = snap(pin[0]), snap(pin[1]), pin[2]
    bus.stubs.append((x, y, width))
    if bus.direction == "h":
        if level >= M4 and abs(y - bus.position) < 2.5:
            via(x, y, level, M4, columns=columns)
            wire(M4, x, y, x, bus.position, max(width, 0.42))
        else:
            via(x, y, level, M3, columns=columns)
            wire(M3, x, y, x, bus.position, width)
            via(x, bus.position, M3, M4, columns=columns)
        bus.reach(x)
        bus.taps.append(x)
    else:
        if level <= M3 and abs(x - bus.position) < 2.5:
            via(x, y, level, M3, rows=columns)
            wire(M3, x, y, bus.position, y, max(width, 0.42))
        else:
            via(x, y, level, M4, rows=columns)
            wire(M4, x, y, bus.position, y, width)
            via(bus.position, y, M3, M4, rows=columns)
        bus.reach(y)


# devices

def npn(path, x, y):
    """npn13G2 with its first emitter at (x, y); collector strip on top, base below, emitters on Metal2."""
    nx = SIZES[path]["Nx"]
    place("npn13G2", {"Nx": nx}, x, y)
    span = (nx - 1) * 1.85
    return dict(x=x, y=y, span=span, nx=nx, width=span + 6.7, left=x - 3.35, right=x + span + 3.35,
                bottom=y - 3.33, top=y + 3.78)


def npn_collector(device, dx):
    x, y = device["x"] + dx, device["y"]
    cut = 1.13 if device["nx"] == 1 else 1.24
    shape("Via1", x - 0.095, y + cut - 0.095, x + 0.095, y + cut + 0.095)
    shape("Metal2", x - 0.21, y + 1.03, x + 0.21, y + 1.45)
    via(x, y + 1.24, M2, M3)
    return (x, y + 1.24, M3)


def npn_base(device, dx):
    x, y = device["x"] + dx, device["y"]
    shape("Via1", x - 0.095, y - 1.235, x + 0.095, y - 1.045)
    shape("Metal2", x - 0.21, y - 1.45, x + 0.21, y - 1.03)
    via(x, y - 1.24, M2, M3)
    return (x, y - 1.24, M3)


def npn_side_emitter(device, reach=3.0):
    """A small npn's emitter, led out on Metal2 to the right."""
    x, y = device["x"], device["y"]
    shape("Metal2", x, y - 0.3, x + device["span"] + reach + 0.3, y + 0.3)
    end = x + device["span"] + reach
    via(end, y, M2, M3)
    return (end, y, M3)


def npn_emitter(device, dx):
    x, y = device["x"] + dx, device["y"]
    via(x, y, M2, M3, rows=3)
    return (x, y, M3)


def mos(path, x, y, pcell="nmos", ng=None, w=None, bar=0.6, top_at=None):
    """MOS with its fingers strapped: source bar below, drain bar above, gate bar above that (all Metal1).

    Returns the three bars as (x0, x1, y). The PCell leaves its gates and alternate diffusions open, so
    every strap is drawn here.
    """
    size = SIZES[path]
    ng = ng or size["ng"]
    w = w or size["w"]
    length = size["l"]
    finger = w / ng
    params = {"w": um(w), "l": um(length), "ng": ng}
    if pcell in ("nmos", "pmos"):
        params["model"] = "sg13_lv_" + pcell
    place(pcell, params, x, y)
    pitch = length + 0.38
    strips = [x + 0.07 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + k * pitch for k in range(ng)]
    active_top = y + finger
    top_edge = max(active_top, top_at or active_top)
    # source down, drain up
    for k, left in enumerate(strips):
        if k % 2 == 0:
            shape("Metal1", left, y - 0.5, left + 0.16, y)
        else:
            shape("Metal1", left, active_top, left + 0.16, top_edge + 0.5)
    source = (strips[0], strips[-1 if ng % 2 == 0 else -2] + 0.16, y - 0.5 - bar / 2)
    drain = (strips[1], strips[-2 if ng % 2 == 0 else -1] + 0.16, top_edge + 0.5 + bar / 2)
    shape("Metal1", source[0], y - 0.5 - bar, source[1], y - 0.5)
    shape("Metal1", drain[0], top_edge + 0.5, drain[1], top_edge + 0.5 + bar)
    # gate bar above the drain bar
    gate_y = top_edge + 0.5 + bar + 0.22 + 0.15
    for left in gates:
        shape("GatPoly", left, active_top, left + length, gate_y + 0.15)
        centre = left + length / 2
        shape("Cont", centre - 0.08, gate_y - 0.08, centre + 0.08, gate_y + 0.08)
    shape("GatPoly", gates[0] + length / 2 - 0.15, gate_y - 0.15, gates[-1] + length / 2 + 0.15, gate_y + 0.15)
    shape("Metal1", strips[0], gate_y - 0.15, strips[-1] + 0.16, gate_y + 0.15)
    gate = (strips[0], strips[-1] + 0.16, gate_y)
    if pcell.endswith("HV"):
        shape("ThickGateOx", x - 0.62, y - 0.5 - bar - 0.3, strips[-1] + 0.78, gate_y + 0.6)
    return dict(S=source, D=drain, G=gate, left=x - 0.3, right=strips[-1] + 0.46, bottom=y - 0.5 - bar,
                top=gate_y + 0.15)


def short_dummy(device, side):
    """Tie a dummy's gate and drain to its source with a Metal1 comb on its outer side."""
    x = device["left"] - 0.2 if side == "left" else device["right"] + 0.2
    end = 0 if side == "left" else 1
    for bar in ("S", "D"):
        edge = device[bar][end]
        shape("Metal1", min(x, edge), device[bar][2] - 0.3, max(x, edge), device[bar][2] + 0.3)
    edge = device["G"][end]
    shape("Metal1", min(x, edge), device["G"][2] - 0.15, max(x, edge), device["G"][2] + 0.15)
    shape("Metal1", x - 0.15, device["S"][2] - 0.3, x + 0.15, device["G"][2] + 0.15)


def gate_tab(device, reach=0.9):
    """Lead a narrow device's gate bar out to the left, clear of the drain stub."""
    x0, x1, y = device["G"]
    shape("Metal1", x0 - reach - 0.2, y - 0.15, x0, y + 0.15)
    return (x0 - reach, y, M1)


def mos_width(path):
    size = SIZES[path]
    return size["ng"] * (size["l"] + 0.38) + 0.3


def spots(bar, count, avoid=(), gap=1.0):
    """count points spread along a bar, each at least gap from the x positions in avoid."""
    x0, x1, y = bar
    free = [x0 + 0.25 + 0.05 * k for k in range(int((x1 - x0 - 0.5) / 0.05) + 1)]
    free = [x for x in free if all(abs(x - other) >= gap for other in avoid)]
    if len(free) < count:
        raise RuntimeError(f"no room for {count} taps on the bar at y={y}")
    chosen = [free[round(k * (len(free) - 1) / max(1, count - 1))] for k in range(count)] if count > 1 else [free[len(free) // 2]]
    return [(snap(x), y, M1) for x in chosen]


def on_bar(bar, fraction):
    x0, x1, y = bar
    return (snap(x0 + 0.25 + (x1 - x0 - 0.5) * fraction), y, M1)


def rppd(path, x, y):
    """rppd with its body's lower-left corner at (x, y); returns the centres of its lower and upper contacts."""
    size = SIZES[path]
    w, length = size["w"], size["l"]
    place("rppd", {"w": um(w), "l": um(length)}, x, y)
    return (x + w / 2, y - 0.28, M1), (x + w / 2, y + length + 0.28, M1)


def rppd_turned(path, x, y):
    """rppd turned a quarter, its body's lower-right corner at (x, y); returns the centres of its right and left contacts."""
    size = SIZES[path]
    w, length = size["w"], size["l"]
    cell = layout.create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(length)})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(1, False, db.DVector(x, y))))
    return (x + 0.28, y + w / 2, M1), (x - length - 0.28, y + w / 2, M1)


def cmim(path, x, y):
    """cmim with its MIM's lower-left corner at (x, y); returns the top plate's TopMetal1 box and the size."""
    size = SIZES[path]
    cell = place("cmim", {"w": um(size["w"]), "l": um(size["l"])}, x, y)
    plate = cell.dbbox_per_layer(layout.layer(*LAYER["TopMetal1"]))
    return dict(x=x, y=y, w=size["w"], l=size["l"], plate=plate.moved(x, y))


def cap_top(cap, side, offset=None, reach=3.4):
    """A TopMetal1 tab from the top plate out past the MIM edge, down to Metal4 outside the bottom plate."""
    plate = cap["plate"]
    if side in ("left", "right"):
        cy = plate.center().y if offset is None else cap["y"] + offset
        edge = cap["x"] if side == "left" else cap["x"] + cap["w"]
        out = edge - reach if side == "left" else edge + reach
        inner = plate.left + 1 if side == "left" else plate.right - 1
        shape("TopMetal1", min(inner, out), cy - 1.0, max(inner, out), cy + 1.0)
        x, y = out + (0.9 if side == "left" else -0.9), cy
    else:
        cx = plate.center().x if offset is None else cap["x"] + offset
        edge = cap["y"] if side == "bottom" else cap["y"] + cap["l"]
        out = edge - reach if side == "bottom" else edge + reach
        inner = plate.bottom + 1 if side == "bottom" else plate.top - 1
        shape("TopMetal1", cx - 1.0, min(inner, out), cx + 1.0, max(inner, out))
        x, y = cx, out + (0.9 if side == "bottom" else -0.9)
    via(x, y, TM1, M5)
    return (x, y, M5)


def cap_bottom(cap, side, offset=None, reach=1.6):
    """A Metal5 tab off the bottom plate."""
    if side in ("left", "right"):
        cy = cap["y"] + cap["l"] / 2 if offset is None else cap["y"] + offset
        edge = cap["x"] - 0.6 if side == "left" else cap["x"] + cap["w"] + 0.6
        out = edge - reach if side == "left" else edge + reach
        shape("Metal5", min(edge, out), cy - 0.6, max(edge, out), cy + 0.6)
        return (out + (0.45 if side == "left" else -0.45), cy, M5)
    cx = cap["x"] + cap["w"] / 2 if offset is None else cap["x"] + offset
    edge = cap["y"] - 0.6 if side == "bottom" else cap["y"] + cap["l"] + 0.6
    out = edge - reach if side == "bottom" else edge + reach
    shape("Metal5", cx - 0.6, min(edge, out), cx + 0.6, max(edge, out))
    return (cx, out + (0.45 if side == "bottom" else -0.45), M5)


def ptap(x, y, level=M4):
    place("ptap1", {"w": "1u", "l": "1u"}, x, y)
    via(x + 0.5, y + 0.5, M1, level)
    return (x + 0.5, y + 0.5, level)


def ntap(x, y, level=M4):
    place("ntap1", {"w": "1u", "l": "1u"}, x, y)
    via(x + 0.5, y + 0.5, M1, level)
    return (x + 0.5, y + 0.5, level)


def feed(path, x, y, edge, supply, step, shift):
    """A local supply's feed rppd, its lower head on a VDD edge and its upper head on the supply, three taps each."""
    low, high = rppd(path, x, y)
    for k in range(3):
        link((x + 1 + step * k, low[1], M1), edge)
        link((x + 1 + shift + step * k, high[1], M1), supply)


def resistor_string(path, x, y, segments, pitch=2.0):
    """A long rppd as segments in series, side by side, joined at alternate ends (LVS adds them up)."""
    size = SIZES[path]
    w, length = size["w"], size["l"]
    part = round(length / segments / 0.005) * 0.005
    lengths = [part] * (segments - 1) + [round((length - part * (segments - 1)) / 0.005) * 0.005]
    ends = []
    for k, piece in enumerate(lengths):
        left = x + k * pitch
        place("rppd", {"w": um(w), "l": um(piece)}, left, y)
        ends.append(((left + w / 2, y - 0.28), (left + w / 2, y + piece + 0.28)))
    for k in range(segments - 1):
        at = 1 if k % 2 == 0 else 0
        (x0, y0), (x1, _) = ends[k][at], ends[k + 1][at]
        shape("Metal1", x0 - 0.23, y0 - 0.15, x1 + 0.23, y0 + 0.15)
    last = ends[-1][1 if segments % 2 else 0]
    return (ends[0][0][0], ends[0][0][1], M1), (last[0], last[1], M1)


def check_trunks():
    """Two trunks on one line must not overlap."""
    for one in TRUNKS:
        for other in TRUNKS:
            if one is other or one.low is None or other.low is None or one.direction != other.direction:
                continue
            if abs(one.position - other.position) < (one.width + other.width) / 2 + 0.3:
                if one.low - 1 <= other.high and other.low - 1 <= one.high and one.net != other.net:
                    raise RuntimeError(f"trunks {one.net} and {other.net} overlap at {one.position}")


def join(horizontal, vertical, columns=2):
    """Tie an h trunk to a v trunk of the same net where they cross."""
    via(vertical.position, horizontal.position, M3, M4, columns=columns, rows=columns)
    horizontal.reach(vertical.position)
    vertical.reach(horizontal.position)


def column(pins, width=1.0):
    """A Metal3 line through pins that share one x."""
    ys = [pin[1] for pin in pins]
    wire(M3, pins[0][0], min(ys), pins[0][0], max(ys), width)
    COLUMNS.append((snap(pins[0][0]), [snap(y) for y in ys], width))


COLUMNS = []


NPN_PITCH_Y = 7.11


# floor plan (um): bias band along the bottom, then stage 1, 2, 3 and the buffer from left to right
XMAX = 450
Y_SIG = 110
Y_TOP = 334

vss = trunk("vss", "h", 2.0, 4.0)
vdd = trunk("vdd", "h", Y_TOP, 4.0)
vss_edges = [trunk("vss", "v", x, 2.0) for x in (1.5, 146, 246, 346, XMAX - 1.5)]
vdd_edges = [trunk("vdd", "v", x, 2.0) for x in (4.5, 149, 249, 349)]
for edge in vss_edges:
    join(vss, edge)
for edge in vdd_edges:
    join(vdd, edge)

# bias channel
vb1 = trunk("vb1", "h", 62)
vb3 = trunk("vb3", "h", 64.5)
vb5 = trunk("vb5", "h", 67)
vbf = trunk("vbf", "h", 69.5)
vl = trunk("vl", "h", 72)
en = trunk("en", "h", 75)
enb = trunk("enb", "h", 77.5)
vdd_bias = trunk("vdd", "h", 58, 2.0)
vss_bias = trunk("vss", "h", 54.5, 2.0)
for edge in vss_edges:
    join(vss_bias, edge)
for edge in vdd_edges:
    join(vdd_bias, edge)


# stage 1: Q1 array, two columns of ten, Q2 above
Q1_X = [53.35, 76.7]
q1_rows = [Y_SIG + NPN_PITCH_Y * r for r in range(12)]
e1 = trunk("e1", "h", Y_SIG - 9, 2.5)
b1 = trunk("b1", "h", Y_SIG - 6, 1.0)
c1 = trunk("c1", "h", q1_rows[11] + 6.5, 1.5)
b2 = trunk("b2", "h", q1_rows[11] + 9.5, 1.0)
q1 = [npn(f"xin/xq1_{10 * c + r + 1}", Q1_X[c], q1_rows[r]) for c in range(2) for r in range(10)]
q2 = [npn("xin/xq2_1", Q1_X[0], q1_rows[10]), npn("xin/xq2_2", Q1_X[1], q1_rows[10]),
      npn("xin/xq2_3", Q1_X[0], q1_rows[11])]
for c in range(2):
    devices = q1[10 * c:10 * c + 10]
    cascodes = [device for device in q2 if device["x"] == Q1_X[c]]
    for dx in (1.0, 7.5, 14.0):
        column([npn_collector(device, dx) for device in devices] + [npn_emitter(device, dx) for device in cascodes])
    for dx in (3.0, 12.0):
        pins = [npn_base(device, dx) for device in devices]
        column(pins + [(pins[0][0], b1.position, M3)])
        link(pins[0], b1)
        pins = [npn_collector(device, dx) for device in cascodes]
        column(pins + [(pins[0][0], c1.position, M3)], 1.5)
        link(pins[0], c1, columns=2)
    for dx in (5.25, 10.0, 16.0):
        pins = [npn_emitter(device, dx) for device in devices]
        column(pins + [(pins[0][0], e1.position, M3)], 1.5)
        link(pins[0], e1, columns=2)
    for dx in (5.25, 10.0):
        pins = [npn_base(device, dx) for device in cascodes]
        column(pins + [(pins[0][0], b2.position, M3)])
        link(pins[0], b2)
# Q1's collectors, tied across the two columns
for r in (3, 7):
    tie = trunk("q1c", "h", q1_rows[r] + 2.6, 1.0)
    for x in Q1_X:
        for dx in (1.0, 7.5, 14.0):
            link((x + dx, tie.position, M3), tie)
label("e1", Q1_X[0] + 5.25, e1.position, M4)
label("b1", Q1_X[0] + 3.0, b1.position, M4)
label("c1", Q1_X[0] + 3.0, c1.position, M4)

# Q1 replica below the array
qr1 = npn("xbias/xqr1", 58.35, 92)
vb1_local = trunk("vb1", "h", 97)
for dx in (0.2, 5.2):
    link(npn_collector(qr1, dx), vb1_local)
rr1_a, rr1_b = resistor_string("xbias/xrr1", 60, 20, 10)
br1 = trunk("br1", "v", 51.0, 0.6)
link(npn_base(qr1, 1.7), br1)
link(rr1_b, br1)
link(rr1_a, vb1)
er1 = trunk("er1", "h", 83.5, 1.0)
for dx in (3.45, 8.0):
    link(npn_emitter(qr1, dx), er1)
re1_a, re1_b = rppd("xbias/xre1", 73, 79)
# left of the mirror's drain stubs, which rise through this band
for x in (75.5, 79.0, 82.5):
    link((x, re1_b[1], M1), er1)
    link((x, re1_a[1], M1), vss_bias)
vb1_link = trunk("vb1", "v", 57.0, 1.0)
join(vb1_local, vb1_link)
join(vb1, vb1_link)

def replica(stage, x, vb):
    """Nx=1 replica of stage 2 or 3 below its array, with base string and emitter rppd."""
    device = npn(f"xbias/xqr{stage}", x, 92)
    link(npn_collector(device, -0.5), vb)
    base = trunk(f"br{stage}", "v", x - 8.0, 0.6)
    link(npn_base(device, 0.5), base)
    string_a, string_b = resistor_string(f"xbias/xrr{stage}", x - 14, 20, 3)
    link(string_b, base)
    link(string_a, vb)
    emitter = trunk(f"er{stage}", "v", x + 7.5, 0.6)
    link(npn_side_emitter(device), emitter)
    end_a, end_b = rppd(f"xbias/xre{stage}", x + 9, 40)
    middle = x + 9 + SIZES[f"xbias/xre{stage}"]["w"] / 2
    link((middle, end_b[1], M1), emitter)
    link((middle, end_a[1], M1), vss)


# stage 2: Q3 array, two by two, M4 above
Q3_X = [180.0, 194.1]
q3_rows = [Y_SIG, Y_SIG + NPN_PITCH_Y]
e3 = trunk("e3", "h", Y_SIG - 9, 2.0)
b3 = trunk("b3", "h", Y_SIG - 6, 1.0)
q3c = trunk("q3c", "h", q3_rows[1] + 6, 1.5)
c2 = trunk("c2", "h", 140, 1.5)
c3 = trunk("c3", "h", 146, 1.5)
rng = trunk("range", "h", 149)
rng_b = trunk("range_b", "h", 152)
hi = trunk("hi", "h", 155)

# local supplies of stage 2, stage 3 and the buffer, each fed from VDD through its own resistor
vdd2 = trunk("vdd2", "h", 143, 2.0)
vdd3 = trunk("vdd3", "h", 158, 2.0)
vdd4 = trunk("vdd4", "h", 143, 2.0)
vdd2_up = trunk("vdd2", "v", 215, 2.0)
vdd3_up = trunk("vdd3", "v", 300, 2.0)
join(vdd2, vdd2_up)
join(vdd3, vdd3_up)
vss_top = trunk("vss", "h", 225, 2.0)
for edge in vss_edges[1:]:
    join(vss_top, edge)
q3 = [npn(f"xgain/xq3_{2 * c + r + 1}", Q3_X[c], q3_rows[r]) for c in range(2) for r in range(2)]
for c in range(2):
    devices = q3[2 * c:2 * c + 2]
    for dx in (0.2, 5.2):
        pins = [npn_collector(device, dx) for device in devices]
        column(pins + [(pins[0][0], q3c.position, M3)])
        link(pins[-1], q3c)
    for dx in (1.7, 6.7):
        pins = [npn_base(device, dx) for device in devices]
        column(pins + [(pins[0][0], b3.position, M3)])
        link(pins[0], b3)
    for dx in (3.45, 8.0):
        pins = [npn_emitter(device, dx) for device in devices]
        column(pins + [(pins[0][0], e3.position, M3)])
        link(pins[0], e3)
label("e3", Q3_X[0] + 3.45, e3.position, M4)

m4 = mos("xgain/xm4", 180.0, 128)
for pin in spots(m4["S"], 4, [x + dx for x in Q3_X for dx in (0.2, 5.2)]):
    link(pin, q3c)
drains = spots(m4["D"], 4)
for pin in drains:
    link(pin, c2)
link(spots(m4["G"], 1, [pin[0] for pin in drains])[0], vdd2)
label("c2", drains[0][0], c2.position, M4)
vss_row = trunk("vss", "h", 125.5, 1.0)
join(vss_row, vss_edges[1])
join(vss_row, vss_edges[2])
for k in range(2):
    link(ptap(176.5, 126.5 + 2.5 * k), vss_row)

r2_x = m4["right"] + 2.0
r2_a, r2_b = rppd("xgain/xr2", r2_x, 134.5)
r2_w = SIZES["xgain/xr2"]["w"]
for k in range(3):
    link((r2_x + 0.5 + k * (r2_w - 1) / 2, r2_a[1], M1), c2)
for k in range(2):
    link((r2_x + 0.5 + (k + 0.5) * (r2_w - 1) / 2, r2_b[1], M1), vdd2)

# stage 2 supply: feed resistor beside the VDD edge, one plate over the stage and one in the top row
feed("xgain/xrf2", 153, 145, vdd_edges[1], vdd2, 6, 3)
cl2b = cmim("xgain/xcl2b", 153, 160)
link(cap_top(cl2b, "right", 30), vdd2_up)
link(cap_bottom(cl2b, "top", 30), vss_top)
cl2a = cmim("xgain/xcl2a", 176, 233)
link(cap_top(cl2a, "bottom", 39), vdd2_up)
link(cap_bottom(cl2a, "bottom", 48), vss_top)
label("vdd2", 190, vdd2.position, M4)

cc1 = cmim("xgain/xcc1", 120, 160)
link(cap_top(cc1, "top"), c1)
link(cap_bottom(cc1, "bottom"), b3)
rb3_a, rb3_b = rppd("xgain/xrb3", 168, 96)
link(rb3_b, b3)
link(rb3_a, vb3)

replica(3, 200, vb3)

cvb3 = cmim("xgain/xcvb3", 152, 12)
link(cap_top(cvb3, "top", 25), vb3)
link(cap_bottom(cvb3, "bottom", 10), vss)

# stage 3: Q5 array, the steering row above it, range inverters to the right
Q5_X = [270.0, 284.1]
e5 = trunk("e5", "h", Y_SIG - 9, 2.0)
b5 = trunk("b5", "h", Y_SIG - 6, 1.0)
q5c = trunk("q5c", "h", q3_rows[1] + 6, 1.5)
q5 = [npn(f"xsw/xq5_{2 * c + r + 1}", Q5_X[c], q3_rows[r]) for c in range(2) for r in range(2)]
for c in range(2):
    devices = q5[2 * c:2 * c + 2]
    for dx in (0.2, 5.2):
        pins = [npn_collector(device, dx) for device in devices]
        column(pins + [(pins[0][0], 127.2, M3)])
        link(pins[-1], q5c)
        via(pins[0][0], 127.2, M1, M3)
    for dx in (1.7, 6.7):
        pins = [npn_base(device, dx) for device in devices]
        column(pins + [(pins[0][0], b5.position, M3)])
        link(pins[0], b5)
    for dx in (3.45, 8.0):
        pins = [npn_emitter(device, dx) for device in devices]
        column(pins + [(pins[0][0], e5.position, M3)])
        link(pins[0], e5)
label("e5", Q5_X[0] + 3.45, e5.position, M4)

# steering row, load and dump units alternating, dummies at both ends
STEERING = ["dummy", "2", "2d", "1", "3d", "3", "4d", "4", "dummy"]
DRAIN = {"1": c3, "2": c3, "3": c3, "4": c3, "2d": vdd4, "3d": vdd4, "4d": vdd4}
GATE = {"1": vdd3, "2": rng, "3": rng, "4": rng, "2d": rng_b, "3d": rng_b, "4d": rng_b}
steering = []
for k, unit in enumerate(STEERING):
    path = "xsw/xm6_" + ("1" if unit == "dummy" else unit)
    device = mos(path, 266 + (mos_width(path) + 1.16) * k, 128)
    steering.append(device)
    if unit == "dummy":
        short_dummy(device, "left" if k == 0 else "right")
        link(on_bar(device["S"], 0.5), vss_row)
    else:
        link((device["D"][0] + 0.22, device["D"][2], M1), DRAIN[unit])
        link((device["G"][1] - 0.25, device["G"][2], M1), GATE[unit])
first, last = steering[1]["S"], steering[-2]["S"]
shape("Metal1", first[0], first[2] - 0.3, last[1], first[2] + 0.3)
link(ptap(262.5, 124.9), vss_row)
link(ptap(steering[-1]["right"] + 3.0, 124.9), vss_row)
label("c3", 300, c3.position, M4)

# range inverters between VDD3 and VL
x = 306.0
for name, pcell, drain, gate, source, space in [("xmi1n", "nmosHV", rng_b, hi, vl, 1.5), ("xmi2n", "nmosHV", rng, rng_b, vl, 2.5),
                                                 ("xmi1p", "pmosHV", rng_b, hi, vdd3, 1.5), ("xmi2p", "pmosHV", rng, rng_b, vdd3, 1.5)]:
    device = mos("xsw/" + name, x, 128, pcell)
    link(on_bar(device["D"], 0.5), drain)
    link(gate_tab(device), gate)
    link(on_bar(device["S"], 0.0), source)
    if name == "xmi1p":
        well_left = x - 1.0
    if name == "xmi1n":
        label("hi", x - 0.9, hi.position, M4)
    x += mos_width("xsw/" + name) + space
    oxide_top = max(oxide_top, device["top"]) if name != "xmi1n" else device["top"]
# one thick-oxide region over the four, since gaps under 0.8 um are not allowed
shape("ThickGateOx", 306 - 0.62, 126.6, x - 1.5 + 0.5, oxide_top + 0.45)
link(ntap(x, 131), vdd3)
shape("NWell", well_left, 126.2, x + 1.5, 128 + SIZES["xsw/xmi1p"]["w"] / SIZES["xsw/xmi1p"]["ng"] + 0.7)
link(ptap(303.5, 128), vss_row)

r3_x = x + 3.0
r3_a, r3_b = rppd("xsw/xr3", r3_x, 139)
link((r3_x + 1, r3_a[1], M1), c3)
link((r3_x + 3, r3_b[1], M1), vdd3)

# stage 3 supply: feed resistor beside the VDD edge, both plates in the top row
feed("xsw/xrf3", 251, 145, vdd_edges[2], vdd3, 5, 2)
cl3a = cmim("xsw/xcl3a", 240, 233)
link(cap_top(cl3a, "bottom", 50), vdd3_up)
link(cap_bottom(cl3a, "bottom", 20), vss_top)
cl3b = cmim("xsw/xcl3b", 304, 233)
link(cap_top(cl3b, "bottom", 6), vdd3_up)
link(cap_bottom(cl3b, "bottom", 30), vss_top)
label("vdd3", 280, vdd3.position, M4)

cc2 = cmim("xsw/xcc2", 222, 160)
link(cap_top(cc2, "bottom", 6), c2)
link(cap_bottom(cc2, "bottom", 14), b5)
rb5_a, rb5_b = rppd("xsw/xrb5", 258, 96)
link(rb5_b, b5)
link(rb5_a, vb5)

replica(5, 290, vb5)

cvb5 = cmim("xsw/xcvb5", 236, 12)
link(cap_top(cvb5, "top", 20), vb5)
link(cap_bottom(cvb5, "bottom", 5), vss)

# buffer: Rbf, Q7, M8 sink, C_out
b7 = trunk("b7", "h", 105, 1.0)
e7 = trunk("e7", "h", 98.5, 2.0)
q7 = npn("xbuf/xq7", 375, 115)
for dx in (0.2, 4.0):
    link(npn_collector(q7, dx), vdd4, columns=2)
link(npn_base(q7, 1.6), b7)
for dx in (2.8, 5.8):
    link(npn_emitter(q7, dx), e7, width=1.0, columns=2)
rbf_a, rbf_b = rppd("xbuf/xrbf", 360, 108)
for k in range(3):
    link((361 + 2 * k, rbf_b[1], M1), c3)
    link((361 + 2 * k, rbf_a[1], M1), b7)
m8 = mos("xbuf/xm8", 370, 85, bar=0.8)
# clear of Q7's emitter stubs, which land on the same trunk
drains = spots(m8["D"], 5, [375 + 2.8, 375 + 5.8], 1.3)
for pin in drains:
    link(pin, e7, width=1.0)
sources = spots(m8["S"], 4)
for pin in sources:
    link(pin, vss_bias, width=1.0)
link(spots(m8["G"], 1, [pin[0] for pin in drains + sources], 1.0)[0], vbf)
link(ptap(366, 84), vss_bias)
link(ptap(m8["right"] + 1.5, 84), vss_bias)

# buffer supply, its resistor right of Q7 and its plate over the buffer
feed("xbuf/xrf4", 400, 130, vdd_edges[3], vdd4, 6, 2)
cl4 = cmim("xbuf/xcl4", 352, 160)
link(cap_top(cl4, "right", 20), vdd4)
link(cap_bottom(cl4, "top", 44), vss_top)

cout = cmim("xbuf/xcout", 380, 8)
link(cap_top(cout, "top", 58), e7)
eo = cap_bottom(cout, "right")

# output match, turned into the gap between C_out and RF_OUT's pair
rout_w = SIZES["xbuf/xrout"]["w"]
rf_out_head, eo_head = rppd_turned("xbuf/xrout", 452.8, eo[1] - rout_w / 2)
for head in (eo_head, rf_out_head):
    via(head[0], eo[1], M1, M5, rows=int((rout_w - 1.0) / 0.41))
shape("Metal5", eo[0] - 0.45, eo[1] - 0.6, eo_head[0] + 0.21, eo[1] + 0.6)
rf_out = (rf_out_head[0], eo[1], M5)
label("rf_out", rf_out[0], rf_out[1], M5)

# bias: reference, Widlar cell, PMOS mirror, M8 diode, VL divider
ref = trunk("ref", "h", 40)
nw = trunk("nw", "h", 45)
ew = trunk("ew", "h", 24)
qw1 = npn("xbias/xqw1", 12, 30)
link(npn_collector(qw1, -0.5), ref)
link(npn_base(qw1, 0.5), ref)
link(npn_side_emitter(qw1), vss)
qw2 = npn("xbias/xqw2", 22, 30)
for dx in (1.0, 7.0):
    link(npn_collector(qw2, dx), nw)
for dx in (3.0, 11.0):
    link(npn_base(qw2, dx), ref)
for dx in (5.0, 9.0):
    link(npn_emitter(qw2, dx), ew)
rw_a, rw_b = rppd("xbias/xrw", 24, 15)
link((25, rw_b[1], M1), ew)
link((27, rw_b[1], M1), ew)
link((25, rw_a[1], M1), vss)
link((27, rw_a[1], M1), vss)

# EN's inverter and the switch that holds REF low
en_n = mos("xbias/xmen", 10, 60, "nmosHV")
en_p = mos("xbias/xmei", 15, 60, "pmosHV")
for device, supply in ((en_n, vss_bias), (en_p, vdd_bias)):
    link((device["D"][0] + 0.08, device["D"][2], M1), enb)
    link(gate_tab(device), en)
    link(on_bar(device["S"], 0.5), supply)
shape("NWell", 13.5, 58.3, 19.3, 63.6)
link(ntap(17.6, 60), vdd_bias)
link(ptap(8.0, 59.5), vss_bias)
ref_off = mos("xbias/xmrd", 8, 46, "nmosHV")
link((ref_off["D"][0] + 0.08, ref_off["D"][2], M1), ref)
link(gate_tab(ref_off), enb)
link(on_bar(ref_off["S"], 0.5), vss_edges[0])
link(ptap(10.2, 46.5), vss_edges[0])

# PMOS mirror, common centroid, each device in two halves, on its own supply VDDS
MIRROR = ["xmpf", "xmp5", "xmp3", "xmp1", "xmp0", "xmp0", "xmp1", "xmp3", "xmp5", "xmpf"]
OUTPUT_OF = {"xmp1": vb1, "xmp3": vb3, "xmp5": vb5, "xmpf": vbf}
MIRROR_X = 84.0
half = {name: dict(w=SIZES["xbias/" + name]["w"] / 2, ng=SIZES["xbias/" + name]["ng"] // 2) for name in set(MIRROR)}
tallest = max(size["w"] / size["ng"] for size in half.values())
vdds = trunk("vdds", "h", 21.0, 1.0)
mirror = []
x = MIRROR_X
for name in MIRROR:
    device = mos("xbias/" + name, x, 25, "pmos", ng=half[name]["ng"], w=half[name]["w"], top_at=25 + tallest)
    mirror.append(device)
    link(on_bar(device["S"], 0.1), vdds)
    if name == "xmp0":
        shape("Metal1", device["D"][0], device["D"][2], device["D"][1], device["G"][2])
    else:
        link((device["D"][0] + 0.08, device["D"][2], M1), OUTPUT_OF[name])
    x = device["right"] + 0.71
shape("Metal1", mirror[0]["G"][0], mirror[0]["G"][2] - 0.15, mirror[-1]["G"][1], mirror[0]["G"][2] + 0.15)
link((mirror[4]["G"][1] + 0.6, mirror[4]["G"][2], M1), nw)
shape("Metal1", mirror[0]["S"][0], mirror[0]["S"][2] - 0.3, mirror[-1]["S"][1], mirror[0]["S"][2] + 0.3)
well_right = mirror[-1]["right"] + 3.0
shape("NWell", MIRROR_X - 3.5, 24.3, well_right, 25 + tallest + 0.7)
link(ntap(MIRROR_X - 3.0, 27), vdds)
link(ntap(well_right - 1.5, 27), vdds)

# VDDS switch from VDD and its pull-down
header = mos("xbias/xmhs", 139, 8, "pmosHV")
link(on_bar(header["S"], 0.5), vdd_edges[1])
link((header["D"][0] + 0.08, header["D"][2], M1), vdds)
link(gate_tab(header), enb)
shape("NWell", 135.8, 5.5, header["right"] + 1.0, header["top"] + 0.9)
link(ntap(136.8, 10), vdd_edges[1])
vdds_off = mos("xbias/xmsd", 119, 12, "nmosHV")
link((vdds_off["D"][0] + 0.08, vdds_off["D"][2], M1), vdds)
link(gate_tab(vdds_off), enb)
link(on_bar(vdds_off["S"], 0.5), vss)
link(ptap(122.2, 11), vss)

# M8's diode and the switch that pulls VBF down
mnf = mos("xbias/xmnf", 126, 25)
shape("Metal1", mnf["D"][0], mnf["D"][2], mnf["D"][1], mnf["G"][2])
link((mnf["D"][0] + 0.08, mnf["D"][2], M1), vbf)
link(on_bar(mnf["S"], 0.5), vss)
link(ptap(123.5, 22), vss)
vbf_off = mos("xbias/xmfd", 131, 25, "nmosHV")
link((vbf_off["D"][0] + 0.08, vbf_off["D"][2], M1), vbf)
link(gate_tab(vbf_off), enb)
link(on_bar(vbf_off["S"], 0.5), vss)
link(ptap(134.5, 22), vss)

# the switches that pull VB1, VB3 and VB5 down, sharing one tap
# Each gate stub leaves to the left of its device, so the x positions keep
# them clear of the stubs already in this column.
for x, y, name, line in ((194, 25, "xmd1", vb1), (202, 25, "xmd3", vb3), (197, 35, "xmd5", vb5)):
    line_off = mos("xbias/" + name, x, y, "nmosHV")
    link((line_off["D"][0] + 0.08, line_off["D"][2], M1), line)
    link(gate_tab(line_off), enb)
    link(on_bar(line_off["S"], 0.5), vss)
link(ptap(197.5, 22), vss)

cnw = cmim("xbias/xcnw", 38, 4)
link(cap_top(cnw, "top", 10), nw)
link(cap_bottom(cnw, "left", 10), vdds)

cvbf = cmim("xbias/xcvbf", 306, 8)
link(cap_top(cvbf, "top", 10), vbf)
link(cap_bottom(cvbf, "bottom", 15), vss)
cvl = cmim("xbias/xcvl", 340, 8)
link(cap_top(cvl, "top", 15), vl)
link(cap_bottom(cvl, "bottom", 15), vss)

# VL divider
rl1_a, rl1_b = resistor_string("xbias/xrl1", 215, 10, 3)
link(rl1_a, vdd_bias)
link(rl1_b, vl)
rl2_a, rl2_b = resistor_string("xbias/xrl2", 223, 10, 1)
link(rl2_b, vl)
vlb = trunk("vlb", "h", 21.0)
link(rl2_a, vlb)
vl_off = mos("xbias/xmvl", 227, 12, "nmosHV")
link((vl_off["D"][0] + 0.08, vl_off["D"][2], M1), vlb)
link(gate_tab(vl_off), en)
link(on_bar(vl_off["S"], 0.5), vss)
link(ptap(230.5, 10), vss)

# stage 1 feeds, local decoupling and its own ground
# VSS_RF is metal only. A tap on it would join it to VSS through the substrate.
vss_rf = trunk("vss_rf", "v", 42.0)
vdd_s1 = trunk("vdd", "h", 207, 2.0)
join(vdd_s1, vdd_edges[1])
vdd1 = trunk("vdd1", "h", 210.5, 2.0)

rb1_a, rb1_b = rppd("xin/xrb1", 45, 96)
link(rb1_b, b1)
link(rb1_a, vb1)
cvb1 = cmim("xin/xcvb1", 8, 100)
link(cap_top(cvb1, "bottom", 25), vb1)
link(cap_bottom(cvb1, "right", 15), vss_rf)

cin = cmim("xin/xcin", 40.5 - SIZES["xin/xcin"]["w"], 140)
rf_in = cap_top(cin, "left")
label("rf_in", rf_in[0] + 1.5, rf_in[1], TM1)
lg_a = cap_bottom(cin, "top")
label("lg_a", lg_a[0], lg_a[1], M5)

rb2_a, rb2_b = rppd("xin/xrb2", 97.5, 200.5)
link(rb2_a, b2)
link(rb2_b, vdd_s1)
r1_a, r1_b = rppd("xin/xr1", 103, 200)
for k in range(3):
    link((104 + 3 * k, r1_a[1], M1), c1)
    link((104 + 3 * k, r1_b[1], M1), vdd1)
ct1 = cmim("xin/xct1", 112, 212)
link(cap_top(ct1, "bottom"), c1)
link(cap_bottom(ct1, "top"), vss_top)

cb2 = cmim("xin/xcb2", 48, 233)
pb2 = trunk("pb2", "h", 220.5, 1.0)
link(cap_top(cb2, "bottom"), pb2)
link(cap_bottom(cb2, "left", 27), vss_rf)

# Q2's base damping, between the b2 and pb2 trunks
rb2d_x = 44
rb2d_a, rb2d_b = rppd("xin/xrb2d", rb2d_x, 216)
for k in range(5):
    link((rb2d_x + 2 + 8 * k, rb2d_a[1], M1), b2)
    link((rb2d_x + 4 + 8 * k, rb2d_b[1], M1), pb2)

# stage 1 supply plates, stacked above C_in
# Stage 1's loop closes through these plates, so the VSS_RF and VDD1 pins sit
# in the gap between them, on a Metal5 sheet that joins the bottom plates and a
# TopMetal1 strap that joins the top plates.
cs1 = cmim("xin/xcs1", -21, 207)
cs2 = cmim("xin/xcs2", -21, 207 + SIZES["xin/xcs1"]["l"] + 6)
gap_low, gap_high = cs1["y"] + cs1["l"], cs2["y"]
sheet_left, sheet_right = cs1["x"] - 0.6, vss_rf.position + 1.0
shape("Metal5", sheet_left, gap_low, sheet_right, gap_high)
via(vss_rf.position, (gap_low + gap_high) / 2, M3, M5, columns=2, rows=3)
vss_rf.reach((gap_low + gap_high) / 2)
strap_left, strap_right = cs1["x"] + 8, cs1["x"] + cs1["w"] - 8
shape("TopMetal1", strap_left, cs1["plate"].top - 2, strap_right, cs2["plate"].bottom + 2)
pins_x = cs1["x"] + cs1["w"] - 10
label("vss_rf", pins_x, (gap_low + gap_high) / 2, M5)
label("vdd1", pins_x, (gap_low + gap_high) / 2, TM1)
link(cap_top(cs1, "right", vdd1.position - cs1["y"]), vdd1)

# VDD1 feed resistor, between the two supply trunks
feed_a, feed_b = rppd("xin/xrfeed", 86, 213)
link((87.5, feed_a[1], M1), vdd1)
link((86.5, feed_b[1], M1), vdd_s1)

# Lm's return, under the lower plate
# Metal5 runs straight up from the upper head into the plate's bottom plate.
# The stacks keep left of the VSS edge trunk at x = 1.5.
rlm_x = cs1["x"] + 0.5
rlm_a, rlm_b = rppd("xin/xrlm", rlm_x, 203.4)
rlm_w = SIZES["xin/xrlm"]["w"]
lower = [rlm_x + 1 + 4 * k for k in range(5)]
upper = [x + 2 for x in lower]
for x in lower:
    via(x, rlm_a[1], M1, M5)
for x in upper:
    via(x, rlm_b[1], M1, M5)
shape("Metal5", lower[0] - 0.3, rlm_a[1] - 0.21, lower[-1] + 0.3, rlm_a[1] + 0.21)
shape("Metal5", upper[0] - 0.3, rlm_b[1] - 0.21, upper[-1] + 0.3, cs1["y"] + 0.5)
label("lm", (lower[0] + lower[-1]) / 2, rlm_a[1], M5)

# supply decoupling, damped to VSS through Rd, one plate in the top row and one over stage 3
pd = trunk("pd", "h", 229, 1.0)
plate = cmim("xcd1", 112, 233)
link(cap_top(plate, "top"), vdd)
link(cap_bottom(plate, "bottom"), pd)
plate = cmim("xcd2", 251, 160)
link(cap_top(plate, "left", 29), vdd_edges[2])
link(cap_bottom(plate, "top", 20), pd)
rd_x = 155
rd_a, rd_b = rppd("xrd", rd_x, 226.7)
for k in range(10):
    link((rd_x + 1 + 4 * k, rd_a[1], M1), vss_top, columns=2)
    link((rd_x + 3 + 4 * k, rd_b[1], M1), pd, columns=2)
cr = cmim("xsw/xcr", 368, 233)
link(cap_top(cr, "bottom", 8), rng)
link(cap_bottom(cr, "bottom", 18), vdd3)
crb = cmim("xsw/xcrb", 400, 233)
link(cap_top(crb, "bottom", 8), rng_b)
link(cap_bottom(crb, "bottom", 18), vdd3)

# pin protection
# Two diodes at each pin, an antiparallel pair between the grounds and a clamp
# on the supply, all the kit's own cells. Every pin of a cell is wired to its
# net on its own, never through another cell's metal, because the body GDS
# that Magic extracts leaves the cells out.
ESD_CELLS = []


def esd(model, x, y, rotation=0):
    cell = layout.create_cell("esd", "SG13_dev", {"model": model})
    if cell is None:
        raise RuntimeError(f"SG13_dev draws no esd cell for {model}")
    ESD_CELLS.append(top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(x, y)))))


def diode(model, x, y):
    """A 2 kV diode cell at (x, y); returns its PAD, VDD and VSS pins as functions of a fraction along them.

    PAD is a Metal2 spine on the left and the diode's other side one on the right (VDD of a diodevdd,
    VSS of a diodevss). The guard ring (VSS of a diodevdd, VDD of a diodevss) is a Metal1 strip along
    the bottom or the top.
    """
    esd(model, x, y)

    def spine(dx, low, high):
        return lambda at: (x + dx, y + low + (high - low) * at, M2)

    def strip(dy):
        return lambda at: (x + 0.8 + 8.1 * at, y + dy, M1)

    if model == "diodevdd_2kv":
        return dict(PAD=spine(-0.32, 8.5, 28.5), VDD=spine(9.14, 4.5, 32.5), VSS=strip(0.675))
    return dict(PAD=spine(-0.28, 8.5, 28.5), VSS=spine(9.18, 4.5, 32.5), VDD=strip(36.375))


def pair(x, y, vdd_bus, vss_bus, up_vdd=None, up_at=0.25):
    """A diodevdd and a diodevss side by side at (x, y); returns their PAD spines.

    up_vdd is the bus for the diodevdd's well pin, VDD unless it serves the ground pair, and up_at is
    where along its spine that pin is taken.
    """
    up = diode("diodevdd_2kv", x, y)
    down = diode("diodevss_2kv", x + 14, y)
    link(up["VDD"](up_at), up_vdd or vdd_bus, width=1.0, columns=2)
    link(up["VSS"](0.6), vss_bus, width=1.0, columns=2)
    link(down["VSS"](0.75), vss_bus, width=1.0, columns=2)
    link(down["VDD"](0.5), vdd_bus, width=1.0, columns=2)
    return up["PAD"], down["PAD"]


def pad_wire(pads, end, level):
    """The pad net on one metal, straight from a pin's tab across both PAD spines."""
    xs = []
    for spine in pads:
        x, low, _ = spine(0)
        high = spine(1)[1]
        if not low <= end[1] <= high:
            raise RuntimeError(f"the PAD spine at x={x} misses y={end[1]}")
        via(x, end[1], M2, level, columns=2, rows=3)
        xs.append(x)
    # Square ends would reach a wire's half width past the tab, into the plate's notch rule.
    if end[0] > max(xs):
        shape(METALS[level], min(xs) - 1.0, end[1] - 1.0, end[0] + 0.45, end[1] + 1.0)
    else:
        shape(METALS[level], end[0] - 0.45, end[1] - 1.0, max(xs) + 1.0, end[1] + 1.0)


left_vdd = trunk("vdd", "v", -58, 2.0)
left_vss = trunk("vss", "v", -61, 2.0)
join(vdd, left_vdd)
join(vss, left_vss)
right_vdd = trunk("vdd", "v", 486, 2.0)
join(vdd, right_vdd)

# IREF and the ground pair, left of the bias cell
iref = trunk("iref", "h", 35)
for pad in pair(-52, 21.5, left_vdd, left_vss):
    link(pad(0.25), iref, width=1.0, columns=2)
label("iref", -30, iref.position, M4)

# IREF's series resistor, between the pad trunk and the reference
rref_a, rref_b = rppd("xbias/xrref", -6, 36.5)
link((rref_a[0], rref_a[1], M1), iref)
link((rref_b[0], rref_b[1], M1), ref)
vss_rf_low = trunk("vss_rf", "h", 92)
for pad in pair(-52, 73.5, left_vdd, left_vss, up_vdd=left_vss):
    link(pad(0.5), vss_rf_low, width=1.0, columns=2)
join(vss_rf_low, vss_rf)

# EN, right of IREF's pair, at the left end of the bias channel
# Its VDD pin is taken halfway up the spine, because a stub at a quarter of
# the way would cross the channel's VSS trunk.
for pad in pair(-23.9, 42.5, vdd_edges[0], vss_edges[0], up_at=0.5):
    link(pad(1), en, width=1.0, columns=2)
label("en", -20, en.position, M4)

# ground tie between the pair and the VSS edge
tie_x = -20
tie_a, tie_b = rppd("xtie", tie_x, 82)
for k in range(3):
    link((tie_x + 2 + 4.5 * k, tie_a[1], M1), vss)
    link((tie_x + 4 + 4.5 * k, tie_b[1], M1), vss_rf_low)

# RF_IN, on TopMetal1's via down from C_in's tab
pad_wire(pair(-52, 151.5, left_vdd, left_vss), rf_in, M5)

# HI, above the range inverters
for pad in pair(310, 165, vdd_edges[3], vss_edges[3]):
    link(pad(0), hi, width=1.0, columns=2)

# RF_OUT, right of the output resistor
pad_wire(pair(456, 21, right_vdd, vss), rf_out, M5)

# VDD clamp, turned so that its VSS bar faces the right VSS edge
esd("nmoscl_2", 455, 100, 3)
shape("Metal3", XMAX - 1.0, 68, 452.5, 99.5)
shape("Metal3", 475.0, 68, right_vdd.position - 0.5, 99.5)
right_vdd.reach(68)
right_vdd.reach(99.5)

label("vdd", 10, vdd.position, M4)
label("vss", 10, vss.position, M4)

# substrate ties under the bottom rail, clear of the stubs that land on it
for k in range(int(XMAX / 6)):
    centre = 3.5 + 6 * k
    if all(abs(centre - edge.position) > 3 for edge in vss_edges) and all(abs(centre - x) > 1.5 for x in vss.taps):
        ptap(centre - 0.5, 1.5)

# sizes that have drifted from the circuit files
BLOCKS = {"input_stage": "xin/", "gain_stage": "xgain/", "switched_stage": "xsw/", "buffer": "xbuf/", "bias": "xbias/", "lna_core": ""}
circuits = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits")
found = set()
for block, prefix in BLOCKS.items():
    with open(os.path.join(circuits, block + ".sp")) as file:
        for line in file:
            words = line.split()
            if not words or not words[0].lower().startswith("x") or not any("=" in word for word in words):
                continue
            path = prefix + words[0]
            if path not in SIZES:
                print(f"lna_core.py: {path} in {block}.sp has no size here", file=sys.stderr)
                continue
            found.add(path)
            given = {key: float(value.rstrip("u")) for key, value in (word.split("=") for word in words if "=" in word)}
            if any(given.get(key) != value for key, value in SIZES[path].items()):
                print(f"lna_core.py: {path} is {' '.join(words[-3:])} in {block}.sp, drawn as {SIZES[path]}", file=sys.stderr)
for path in sorted(set(SIZES) - found):
    print(f"lna_core.py: {path} is sized here but in no circuit file", file=sys.stderr)

# finish
for bus in TRUNKS:
    bus.draw()
check_trunks()
if os.environ.get("TRUNKS_JSON"):
    import json
    with open(os.environ["TRUNKS_JSON"], "w") as file:
        json.dump([[bus.net, bus.direction, bus.position, bus.low, bus.high] for bus in TRUNKS if bus.low is not None], file)

# wiring inductance of stage 1's RF nets, printed for circuits/lna.sp
# Every Q1 device carries an equal share, so the array's current divides evenly among the columns
# and each column picks up its share in equal steps, one per row. VSS_RF counts only the path to
# the bottom plates of xcs1 and xcs2, where stage 1's signal loop closes. The other returns carry
# bias or base current only.
if "--wiring" in sys.argv:
    sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    from dervish import wiring

    def pin_of(name):
        for metal in METALS:
            for item in top.shapes(layout.layer(LAYER[metal][0], 25)).each():
                if item.is_text() and item.text_string == name:
                    return item.dtext.x, item.dtext.y
        raise RuntimeError(f"no pin label {name}")

    def array_path(bus):
        x, y = pin_of(bus.net)
        if abs(y - bus.position) > bus.width / 2:
            raise RuntimeError(f"pin {bus.net} is off its trunk")
        columns = [(at, ys, width) for at, ys, width in COLUMNS if at in bus.taps and min(ys) == snap(bus.position)]
        if not columns:
            raise RuntimeError(f"no columns on {bus.net}")
        share = 1 / len(columns)
        lines = [wiring.Line("x", bus.position, x, {at: share for at, _, _ in columns}, bus.width, METALS[M4])]
        for at, ys, width in columns:
            rows = [y for y in ys if y != min(ys)]
            lines.append(wiring.Line("y", at, min(ys), {y: share / len(rows) for y in rows}, width, METALS[M3]))
        return wiring.inductance(lines)

    def plate_path(pin, plates, width):
        """From a pin in the gap between stacked plates, half the current into each plate's near edge."""
        x, y = pin_of(pin)
        edges = {plate["y"] + plate["l"] if plate["y"] < y else plate["y"]: 1 / len(plates) for plate in plates}
        return wiring.inductance([wiring.Line("y", x, y, edges, width, METALS[M5])])

    def feed_path(pin, plate_edge):
        x, y = pin_of(pin)
        return wiring.inductance([wiring.Line("x", y, x, {plate_edge: 1.0}, 2.0, METALS[TM1])])

    values = {
        "lw_e1": array_path(e1),
        "lw_b1": array_path(b1),
        "lw_vss_rf": plate_path("vss_rf", [cs1, cs2], sheet_right - sheet_left),
        "lw_rf_in": feed_path("rf_in", cin["plate"].left),
    }
    for name, value in values.items():
        print(f"{name} = {value * 1e12:.1f}p")
    sys.exit(0)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)

# The body, the same core without the ESD cells, for Magic's extraction of the wiring
for index in {instance.cell_index for instance in ESD_CELLS}:
    layout.delete_cell(index)
top.name = "lna_core_body"
layout.write(OUTPUT[:-len(".gds")] + "_body.gds", options)
