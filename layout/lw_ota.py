import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# registers the kit's PCells as the library SG13_dev
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.label": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

GAP = 1.0          # between units in a row
TRACK = 0.3        # Metal2 track and Metal3 trunk width
PITCH = 0.8        # Metal2 tracks over a row
TRUNK_PITCH = 1.0  # Metal3 trunks in the channel
PORTS = ["inp", "inn", "out", "vbp", "vbpc", "vbn", "vbnc", "vdd", "vss"]
NETS = PORTS + ["tail", "t1", "f1", "f2", "o1", "d2", "p1", "p2", "nc", "nr", "r1", "b1"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lw_ota")
variants = {}
joints = {net: [] for net in NETS}  # (y, metal) where a net meets its trunk


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via(x, y, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last):
        square(VIAS[level], x, y, 0.095)
    for level in range(first, last + 1):
        # a pad between two vias stands alone, so it needs the minimum area
        square(METALS[level], x, y, 0.145 if level in (first, last) else 0.2)


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
                  for box in (polygon.bbox() for polygon in region.merged().each()))


class Row:
    """Units side by side on one baseline, Metal2 tracks across them and a gate bus along each strap."""

    def __init__(self, kind, x, y, height, tracks):
        self.kind, self.x, self.y, self.height = kind, x, y, height
        self.tracks = {net: y + 0.5 + PITCH * k for k, net in enumerate(tracks)}
        self.strips = []        # (x, top, net, tied)
        self.buses = {}         # side: (net, y, right end)
        self.right = x

    def unit(self, width, length, fingers, source, drain, gate, side="top"):
        cell = pcell(self.kind, w=f"{width * fingers:.2f}u", l=f"{length:.2f}u", ng=fingers)
        x, y = self.right, self.y
        place(cell, x, y)
        strips = [x + (left + right) / 2 for left, bottom, right, top in boxes(cell, "Metal1")
                  if abs(bottom) < 0.01 and abs(top - width) < 0.01]
        gates = [(x + left, x + right) for left, _, right, _ in boxes(cell, "GatPoly")]
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise SystemExit(f"{self.kind} w={width} l={length} ng={fingers}: {len(strips)} strips, {len(gates)} gates")

        # gate strap: poly bar with contacts beside the active, Metal1 over it
        bar = y + self.height + 0.30 if side == "top" else y - 0.66
        for left, right in gates:
            if side == "top":
                rect("GatPoly", left, y + width, right, bar + 0.36)
            else:
                rect("GatPoly", left, bar, right, y)
            rect("Cont", (left + right) / 2 - 0.08, bar + 0.10, (left + right) / 2 + 0.08, bar + 0.26)
        rect("GatPoly", gates[0][0], bar, gates[-1][1], bar + 0.36)
        rect("Metal1", strips[0] - 0.08, bar + 0.03, strips[-1] + 0.08, bar + 0.33)

        for k, strip in enumerate(strips):
            net = source if k % 2 == 0 else drain
            tied = net == gate
            self.strips.append((strip, y + width, net, tied))
            if tied:
                # dummies and diodes: the strip runs on to its own strap
                if side == "top":
                    rect("Metal1", strip - 0.08, y + width - 0.1, strip + 0.08, bar + 0.2)
                else:
                    rect("Metal1", strip - 0.08, bar + 0.2, strip + 0.08, y + 0.1)
        if gate not in ("vdd", "vss", "tail"):
            for left, right in gates:
                square("Via1", (left + right) / 2, bar + 0.18, 0.095)
            net, _, end = self.buses.get(side, (gate, 0, 0))
            if net != gate:
                raise SystemExit(f"{side} bus of a row carries {net}, not {gate}")
            self.buses[side] = (gate, bar + 0.18, max(end, strips[-1] + 0.08))
        self.right = x + boxes(cell, "Activ")[-1][2] + GAP
        return self

    def wire(self, trunks):
        for net, y in self.tracks.items():
            ends = [x for x, top, n, _ in self.strips if n == net and top >= y + 0.15]
            if not ends:
                raise SystemExit(f"track {net} at y={y:.2f} reaches no strip")
            for x in ends:
                via(x, y, "Metal1", "Metal2")
            rect("Metal2", trunks[net] - 0.15, y - TRACK / 2, max(ends) + 0.15, y + TRACK / 2)
            joints[net].append((y, "Metal2"))
        for x, top, net, tied in self.strips:
            if not tied and not (net in self.tracks and top >= self.tracks[net] + 0.15):
                raise SystemExit(f"strip of {net} at x={x:.2f} is not wired")
        for net, y, end in self.buses.values():
            rect("Metal2", trunks[net] - 0.15, y - TRACK / 2, end, y + TRACK / 2)
            joints[net].append((y, "Metal2"))


def ring(kind, x1, y1, x2, y2, net, trunks, across=()):
    """A tie ring of PCell segments, Metal1 joined at the corners, tied to its trunk at the lower left."""
    t = 0.78 if kind == "ptap1" else 1.0
    for y in (y1, y2 - t, *across):
        place(pcell(kind, w=f"{x2 - x1:.2f}u", l=f"{t:.2f}u"), x1, y)
    cuts = sorted([y1, y2 - t, *across])
    for low, high in zip(cuts, cuts[1:]):
        # the sides stop short of the bars: abutted, their contact arrays come too close
        side = pcell(kind, w=f"{t:.2f}u", l=f"{high - low - t - 0.8:.2f}u")
        left, _, right, _ = boxes(side, "Metal1")[0]
        for x in (x1, x2 - t):
            place(side, x, low + t + 0.4)
            rect("Metal1", x + left, low + t / 2, x + right, high + t / 2)
    via(x1 + t / 2, y1 + t / 2, "Metal1", "Metal2")
    rect("Metal2", trunks[net] - 0.15, y1 + t / 2 - TRACK / 2, x1 + t / 2 + 0.145, y1 + t / 2 + TRACK / 2)
    joints[net].append((y1 + t / 2, "Metal2"))


def build(out):
    trunks = {net: 1.0 + TRUNK_PITCH * k for k, net in enumerate(NETS)}
    left = max(trunks.values()) + 3.0

    # nmos sinks
    nmos = "nmosHV"
    y = 0.0
    sinks = Row(nmos, left + 2.5, y + 0.78 + 1.0, 36, ["vss", "f1", "f2", "nr"])
    sinks.unit(36, 40, 1, "vss", "vss", "vss")
    for source, drain, width in (("vss", "f1", 36), ("vss", "f2", 36), ("vss", "nr", 32),
                                 ("vss", "nr", 32), ("vss", "f2", 36), ("vss", "f1", 36)):
        sinks.unit(width, 40, 1, source, drain, "nr")
    sinks.unit(36, 40, 1, "vss", "vss", "vss")
    strip_y = sinks.y + 36 + 0.66 + 0.5

    stage_y = strip_y + 0.78 + 1.0 + 0.66
    ntop = stage_y + 10 + 0.66 + 1.0

    # input pair in its own well, tied to tail
    pmos = "pmosHV"
    wy = ntop + 0.78 + 4.0
    pair_a = Row(pmos, left + 3.0, wy + 1.0 + 2.0, 25, ["tail", "f1", "f2"])
    pair_b = Row(pmos, left + 3.0, pair_a.y + 30.0, 25, ["tail", "f1", "f2"])
    # common centroid, ABBA over BAAB, A on inp
    for row, order in ((pair_a, "ABBA"), (pair_b, "BAAB")):
        row.unit(25, 3, 2, "tail", "tail", "tail")
        for name in order:
            row.unit(25, 3, 10, "tail", "f1" if name == "A" else "f2", "inp" if name == "A" else "inn",
                     "top" if name == "A" else "bottom")
        row.unit(25, 3, 2, "tail", "tail", "tail")
    ptop = pair_b.y + 25 + 0.66 + 2.0
    pright = max(pair_a.right, pair_b.right) + 2.0
    ring("ntap1", left, wy, pright, ptop + 1.0, "tail", trunks, across=[pair_a.y + 27.0])
    rect("NWell", left - 0.8, wy - 0.8, pright + 0.8, ptop + 1.8)

    # pmos rows on vdd: tail and loads, cascodes, mirror
    vy = ptop + 1.5 + 4.0
    loads = Row(pmos, left + 3.0, vy + 1.0 + 1.5, 10, ["vdd", "t1", "r1", "b1", "out"])
    loads.unit(10, 2, 1, "vdd", "vdd", "vdd")
    loads.unit(10, 2, 7, "vdd", "t1", "vbp")
    loads.unit(10, 2, 4, "vdd", "r1", "vbp")
    loads.unit(10, 2, 1, "vdd", "b1", "vbp")
    loads.unit(10, 2, 25, "vdd", "out", "vbp")
    loads.unit(10, 2, 1, "vdd", "vdd", "vdd")

    cascodes = Row(pmos, left + 3.0, loads.y + 15.0, 10, ["vdd", "t1", "tail", "r1", "nr", "b1", "nc",
                                                                  "p1", "o1", "p2", "d2"])
    cascodes.unit(10, 1, 1, "vdd", "vdd", "vdd")
    cascodes.unit(10, 1, 7, "t1", "tail", "vbpc")
    cascodes.unit(10, 1, 4, "r1", "nr", "vbpc")
    cascodes.unit(10, 1, 1, "b1", "nc", "vbpc")
    cascodes.unit(10, 1, 1, "p1", "o1", "vbpc")
    cascodes.unit(10, 1, 1, "p2", "d2", "vbpc")
    cascodes.unit(10, 1, 1, "vdd", "vdd", "vdd")

    mirror = Row(pmos, left + 3.0, cascodes.y + 10 + 0.66 + 1.5, 10, ["vdd", "p1", "p2"])
    mirror.unit(10, 6, 1, "vdd", "vdd", "vdd")
    for name in "ABBAAB":
        mirror.unit(10, 6, 1, "vdd", "p1" if name == "A" else "p2", "d2")
    mirror.unit(10, 6, 1, "vdd", "vdd", "vdd")
    vtop = mirror.y + 10 + 0.66 + 2.0
    vright = max(loads.right, cascodes.right, mirror.right) + 2.0
    ring("ntap1", left, vy, vright, vtop + 1.0, "vdd", trunks, across=[loads.y + 12.0])
    rect("NWell", left - 0.8, vy - 0.8, vright + 0.8, vtop + 1.8)

    # second stage and fold cascodes under Cc's lower left corner, ptap ring with a strip between the rows
    cx, cy = max(pright, vright) + 25.0, ntop + 12.0
    stage = Row(nmos, cx - 42.0, stage_y, 10, ["vss", "f1", "f2", "o1", "d2", "out"])
    stage.unit(10, 1, 1, "vss", "vss", "vss")
    stage.unit(5, 1, 1, "f1", "o1", "nc", "bottom")
    stage.unit(5, 1, 1, "f2", "d2", "nc", "bottom")
    stage.unit(1, 10, 1, "vss", "nc", "nc", "bottom")
    stage.unit(10, 1, 8, "vss", "out", "o1")
    stage.unit(10, 1, 1, "vss", "vss", "vss")
    nright = max(sinks.right, stage.right) + 1.5
    ring("ptap1", left, y, nright, ntop + 0.78, "vss", trunks, across=[strip_y])

    for row in (loads, cascodes, mirror):
        rect("pSD", row.x - 0.2, row.y - 0.9, row.right - GAP + 0.2, row.y + 10.9)
    for row in (pair_a, pair_b):
        rect("pSD", row.x - 0.2, row.y - 0.9, row.right - GAP + 0.2, row.y + 25.9)
    rect("ThickGateOx", left - 1.0, -0.5, max(nright, pright, vright) + 1.0, vtop + 2.0)

    for row in (sinks, stage, pair_a, pair_b, loads, cascodes, mirror):
        row.wire(trunks)

    # Miller network: Cc as four MIM units (the kit allows 5625 um2 a device) above the second stage,
    # one Metal5 bottom plate, top plates bridged on TopMetal1; Rz to its left
    for dx in (0.0, 57.0):
        for dy in (0.0, 57.0):
            place(pcell("cmim", w="54.00u", l="54.00u"), cx + dx, cy + dy)
    rect("Metal5", cx - 0.6, cy - 0.6, cx + 111.6, cy + 111.6)
    for along in (20.0, 77.0):
        rect("TopMetal1", cx + 52.0, cy + along, cx + 59.0, cy + along + 14.0)
        rect("TopMetal1", cx + along, cy + 52.0, cx + along + 14.0, cy + 59.0)
    rx, ry = cx - 12.0, cy + 40.0
    place(pcell("rppd", w="1.00u", l="20.00u", b=0), rx, ry)
    z_head, o1_head = (rx + 0.5, ry + 20.28), (rx + 0.5, ry - 0.28)

    # top plate: TopMetal1 tab to a Metal5 island, down to Metal4 and over to Rz's upper head
    tab = cy + 90.0
    rect("TopMetal1", cx - 6.0, tab - 1.0, cx + 2.0, tab + 1.0)
    square("TopVia1", cx - 5.0, tab, 0.21)
    square("Metal5", cx - 5.0, tab, 0.4)
    via(cx - 5.0, tab, "Metal4", "Metal5")
    rect("Metal4", z_head[0] - 0.15, tab - 0.15, cx - 5.0, tab + 0.15)
    rect("Metal4", z_head[0] - 0.15, z_head[1], z_head[0] + 0.15, tab)
    via(*z_head, "Metal1", "Metal4")

    # Rz's lower head and Cc's bottom plate go to the channel on Metal4
    via(*o1_head, "Metal1", "Metal4")
    rect("Metal4", trunks["o1"] - 0.15, o1_head[1] - 0.15, o1_head[0] + 0.15, o1_head[1] + 0.15)
    via(trunks["o1"], o1_head[1], "Metal3", "Metal4")
    joints["o1"].append((o1_head[1], "Metal4"))
    rect("Metal5", cx - 0.6, cy - 3.0, cx + 10.0, cy)
    out_y = cy - 2.0
    via(cx + 2.0, out_y, "Metal4", "Metal5")
    rect("Metal4", trunks["out"] - 0.15, out_y - 0.15, cx + 2.0, out_y + 0.15)
    via(trunks["out"], out_y, "Metal3", "Metal4")
    joints["out"].append((out_y, "Metal4"))

    # channel: one Metal3 trunk a net, ports labelled on it
    for net, x in trunks.items():
        ys = [y for y, _ in joints[net]]
        if net in ("vbn", "vbnc"):
            # no device takes these: a labelled stub each
            ys = [vtop - 3.5, vtop - 0.5]
        if not ys:
            raise SystemExit(f"{net} meets its trunk nowhere")
        low, high = min(ys) - 0.5, max(ys) + 0.5
        rect("Metal3", x - TRACK / 2, low, x + TRACK / 2, high)
        for y, metal in joints[net]:
            if metal == "Metal2":
                via(x, y, "Metal2", "Metal3")
        if net in PORTS:
            text = db.DText(net, db.DTrans(x, high - 0.2))
            top.shapes(layout.layer(*LAYERS["Metal3.label"])).insert(text)

    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.libname = "lw_ota, generated by layout/lw_ota.py"
    layout.write(str(out), options)
    box = top.dbbox()
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lw_ota.gds"))
