import os
import sys

import klayout.db as db

PYCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

CAP_UNIT = 35.0  # side of one Ctri unit (um), as in the schematic

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "m3pin": (30, 2),
}

TRACK = 0.6      # signal to shield pitch, M2 tracks and M3 trunks
WIRE = 0.3       # M2 track and M3 trunk width
GATE_GAP = 0.18  # poly end to the bar of another gate net
DUMMY_GAP = 0.07  # dummy poly to diffusion (Gat.d)
DUMMY_W = 1.0    # widest dummy stripe

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("trigen")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layer[name]).insert(box)


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut(name, size, x, y, pads):
    """A square cut with its metal pads, each given as (layer, half width, half height)."""
    square(name, x, y, size)
    for layer_name, half_x, half_y in pads:
        rect(layer_name, x - half_x, y - half_y, x + half_x, y + half_y)


def via1(x, y):
    cut("via1", 0.19, x, y, [("m1", 0.13, 0.145)])


def via2(x, y):
    cut("via2", 0.19, x, y, [("m2", 0.145, 0.15), ("m3", 0.15, 0.145)])


def via3(x, y):
    cut("via3", 0.19, x, y, [("m3", 0.15, 0.25)])


def poly_contact(x, y):
    cut("cont", 0.16, x, y, [("m1", 0.13, 0.08)])


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name}")
    return cell


def boxes(cell, name):
    found = set()
    for shape in cell.begin_shapes_rec(layer[name]):
        if not shape.shape().is_text():
            box = shape.shape().dbox.transformed(shape.dtrans())
            found.add((box.left, box.bottom, box.right, box.top))
    return sorted(found)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))


def trunk_x(trunk_x0, index):
    return trunk_x0 + (2 * index + 1) * TRACK


# PINS AND NETS

class Pins:
    """Riser tops that the channel above a row must reach, by net."""

    def __init__(self):
        self.points = []  # (net, x, y_from)

    def add(self, net, x, y_from):
        self.points.append((net, x, y_from))


class Mos:
    """One PCell transistor row segment, with a gate net per finger and a net per strip.

    With ends, a dummy poly stripe runs beside the diffusion at either end. It lies on field oxide,
    so Magic extracts no transistor from it.
    """

    def __init__(self, kind, finger_w, length, gates, strips, ends=False):
        assert len(strips) == len(gates) + 1
        self.kind, self.finger_w, self.length = kind, finger_w, length
        self.gates, self.strips, self.ends = gates, strips, ends
        fingers = len(gates)
        self.cell = pcell(kind, w=f"{finger_w * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        m1 = [b for b in boxes(self.cell, "m1") if abs(b[3] - b[1] - finger_w) < 0.01]
        self.strip_x = sorted({(b[0] + b[2]) / 2 for b in m1})
        poly = boxes(self.cell, "poly")
        self.gate_x = sorted({(b[0], b[2]) for b in poly})
        assert len(self.strip_x) == fingers + 1, (kind, len(self.strip_x), fingers)
        assert len(self.gate_x) == fingers
        nets = []
        for net in gates:
            if net not in nets:
                nets.append(net)
        assert len(nets) <= 2, nets
        self.top_net = nets[0]
        self.bottom_net = nets[1] if len(nets) > 1 else None
        self.split = self.bottom_net is not None
        self.narrow = self.strip_x[1] - self.strip_x[0] < 0.85
        assert not (ends and self.narrow)
        self.diffusion = (0.0, max(b[2] for b in boxes(self.cell, "activ")))
        self.dummy_w = min(length, DUMMY_W)
        reach = DUMMY_GAP + self.dummy_w if ends else 0.0
        self.left = -0.75 if self.narrow else -reach
        self.right = self.diffusion[1] + reach
        self.width = self.right - self.left

    def draw(self, x0, y0, pins):
        place(self.cell, x0, y0)
        top_y = y0 + self.finger_w
        for net, x in zip(self.strips, self.strip_x):
            rect("m1", x0 + x - 0.08, y0, x0 + x + 0.08, top_y)
            pins.add(net, x0 + x, top_y)

        # top bar
        bar = y0 + self.finger_w + (GATE_GAP * 2 if self.split else GATE_GAP)
        top_fingers = [g for g, net in zip(self.gate_x, self.gates) if net == self.top_net]
        if top_fingers:
            for left, right in top_fingers:
                rect("poly", x0 + left, top_y, x0 + right, bar + 0.3)
            middle = top_fingers[len(top_fingers) // 2]
            if self.narrow:
                contact_x = x0 + self.strip_x[0] - 0.44
            else:
                contact_x = x0 + (middle[0] + middle[1]) / 2
            rect("poly", min(contact_x - 0.15, x0 + top_fingers[0][0]), bar,
                 x0 + top_fingers[-1][1], bar + 0.3)
            poly_contact(contact_x, bar + 0.15)
            pins.add(self.top_net, contact_x, bar + 0.15)

        # bottom bar
        low = y0 - GATE_GAP * 2
        bottom_fingers = [g for g, net in zip(self.gate_x, self.gates) if net == self.bottom_net]
        if bottom_fingers:
            for left, right in bottom_fingers:
                rect("poly", x0 + left, low, x0 + right, y0)
            rect("poly", x0 + bottom_fingers[0][0], low - 0.3, x0 + bottom_fingers[-1][1], low)
            middle = bottom_fingers[len(bottom_fingers) // 2]
            contact_x = x0 + (middle[0] + middle[1]) / 2
            poly_contact(contact_x, low - 0.15)
            rect("m1", contact_x - 0.08, low - 0.15, contact_x + 0.08, top_y)
            pins.add(self.bottom_net, contact_x, top_y)

        # dummy poly on field
        if self.ends:
            left = x0 + self.diffusion[0] - DUMMY_GAP
            right = x0 + self.diffusion[1] + DUMMY_GAP
            rect("poly", left - self.dummy_w, y0 - 0.18, left, top_y + 0.18)
            rect("poly", right, y0 - 0.18, right + self.dummy_w, top_y + 0.18)


class Rppd:
    """An rppd resistor drawn as straight segments in series, both ends at the top.

    netgen adds the segments up in series, so the schematic keeps one resistor.
    """

    def __init__(self, ends, segments, width=2.0, length=19.2):
        assert segments % 2 == 0
        self.ends, self.segments = ends, segments
        self.cell = pcell("rppd", w=f"{width:.2f}u", l=f"{length:.2f}u", b=0)
        self.body_w, self.length = width, length
        self.pitch = width + 0.4 + 0.6
        self.left, self.right = -0.2, (segments - 1) * self.pitch + width + 0.2
        self.width = self.right - self.left
        self.finger_w = length + 1.1

    def draw(self, x0, y0, pins):
        base = y0 + 0.65
        top_y = base + self.length + 0.13
        bottom_y = base - 0.43
        for index in range(self.segments):
            place(self.cell, x0 + index * self.pitch, base)
        for index in range(self.segments - 1):
            y = bottom_y if index % 2 == 0 else top_y
            rect("m1", x0 + index * self.pitch + 0.02, y, x0 + (index + 1) * self.pitch + self.body_w - 0.02, y + 0.3)
        middle = self.body_w / 2
        pins.add(self.ends[0], x0 + middle, top_y + 0.15)
        pins.add(self.ends[1], x0 + (self.segments - 1) * self.pitch + middle, top_y + 0.15)


# ROWS

class Row:
    def __init__(self, ring, items, gap=0.6):
        self.ring, self.items, self.gap = ring, items, gap

    def width(self):
        spread = sum(item.width for item in self.items) + self.gap * (len(self.items) - 1)
        return 0.5 + 0.6 + spread + 1.1

    def build(self, x0, y0, trunk_of, trunk_x0, trunk_points, local):
        """Place the row with its lower ring edge at y0; return the ring's upper edge."""
        pins = Pins()
        ring_w = 0.5
        inner_x = x0 + ring_w
        inner_y = y0 + ring_w
        device_y = inner_y + 0.5 + 0.66 + 0.3
        x = inner_x + 0.6
        # items are aligned at the top, so the risers of the short ones stay short
        tallest = max(item.finger_w for item in self.items)
        for item in self.items:
            item.draw(x - item.left, device_y + tallest - item.finger_w, pins)
            x += item.width + self.gap
        right = x - self.gap + 0.6

        # channel
        nets = []
        for net, _, _ in pins.points:
            if net not in nets:
                nets.append(net)
        if self.ring not in nets:
            nets.append(self.ring)
        channel = device_y + tallest + 0.66 + 0.6
        track_y = {net: channel + 0.15 + (2 * index + 1) * TRACK for index, net in enumerate(nets)}
        for net, px, py in pins.points:
            ty = track_y[net]
            rect("m1", px - 0.08, py - 0.01, px + 0.08, ty)
            via1(px, ty)
        top_inner = channel + (2 * len(nets) + 1) * TRACK + 0.5
        outer = (x0, y0, right + ring_w, top_inner + ring_w)

        # Every track has a shield on the ring's net on either side, as far as the trunks. Without
        # them vbn and vco picked up the mirror's gate node x, and the output rang for some 300 ns
        # after each turning point.
        for index in range(len(nets) + 1):
            sy = channel + 0.15 + 2 * index * TRACK
            rect("m2", x0 + ring_w / 2 - 0.15, sy - WIRE / 2, trunk_x0 - 0.4, sy + WIRE / 2)
            via1(x0 + ring_w / 2, sy)
            via1(right + ring_w / 2, sy)

        # tracks to the trunks
        for net in nets:
            xs = [px for n, px, _ in pins.points if n == net]
            if net == self.ring:
                xs.append(right + ring_w / 2)
                via1(right + ring_w / 2, track_y[net])
            if net in local:
                rect("m2", min(xs) - 0.15, track_y[net] - WIRE / 2, max(max(xs), min(xs) + 0.3) + 0.15,
                     track_y[net] + WIRE / 2)
                continue
            tx = trunk_x(trunk_x0, trunk_of[net])
            rect("m2", min(xs) - 0.15, track_y[net] - WIRE / 2, tx + 0.15, track_y[net] + WIRE / 2)
            via2(tx, track_y[net])
            trunk_points.setdefault(net, []).append(track_y[net])

        self.draw_ring(outer, ring_w)
        return outer

    def draw_ring(self, outer, width):
        x1, y1, x2, y2 = outer
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
        for side in sides:
            rect("activ", *side)
            rect("m1", *side)
        pitch = 0.5
        for sx1, sy1, sx2, sy2 in sides[:2]:
            count = int((sx2 - sx1 - 0.4) / pitch)
            start = (sx1 + sx2) / 2 - (count - 1) * pitch / 2
            for index in range(count):
                square("cont", start + index * pitch, (sy1 + sy2) / 2, 0.16)
        for sx1, sy1, sx2, sy2 in sides[2:]:
            count = int((sy2 - sy1 - 0.4) / pitch)
            start = (sy1 + sy2) / 2 - (count - 1) * pitch / 2
            for index in range(count):
                square("cont", (sx1 + sx2) / 2, start + index * pitch, 0.16)
        if self.ring == "vss":
            rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + width + 0.1)
            rect("psd", x1 - 0.1, y2 - width - 0.1, x2 + 0.1, y2 + 0.1)
            rect("psd", x1 - 0.1, y1 - 0.1, x1 + width + 0.1, y2 + 0.1)
            rect("psd", x2 - width - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        else:
            rect("nwell", x1 - 0.35, y1 - 0.35, x2 + 0.35, y2 + 0.35)

    def nets(self):
        found = []
        for item in self.items:
            if isinstance(item, Rppd):
                found += list(item.ends)
                continue
            found += item.gates + item.strips
        found.append(self.ring)
        return found


def pairs(order, source, drains, gates):
    """Fingers in pairs that share a drain, with the sources shared along the row."""
    fingers, strips = [], [source]
    for key in order:
        fingers += [gates[key], gates[key]]
        strips += [drains[key], source]
    return fingers, strips


# CAPACITORS

def capacitors(x0, y0, reach):
    """Ctri array with its dummy ring, and the cascode line's bypass capacitor below it."""
    unit = pcell("cmim", w=f"{CAP_UNIT:.2f}u", l=f"{CAP_UNIT:.2f}u")
    side = CAP_UNIT
    inset = boxes(unit, "tm1")[0][0]  # the PCell's top plate inset follows its Vmim grid
    pitch = side + 1.2 + 2.0
    spine_gap = 2.1  # the vc spine runs up the middle column gap
    columns, rows = 6, 4
    active = {(r, c) for r in (1, 2) for c in (1, 2, 3, 4)}

    def ux(c):
        return x0 + c * pitch + (spine_gap if c >= columns // 2 else 0.0)

    def uy(r):
        return y0 + r * pitch

    for r in range(rows):
        for c in range(columns):
            place(unit, ux(c), uy(r))

    # bottom plates, all on vss
    for r in range(rows):
        for c in range(columns):
            middle_x, middle_y = ux(c) + side / 2, uy(r) + side / 2
            if c + 1 < columns:
                rect("m5", ux(c) + side + 0.5, middle_y - 5, ux(c + 1) - 0.5, middle_y + 5)
            if r + 1 < rows:
                rect("m5", middle_x - 5, uy(r) + side + 0.5, middle_x + 5, uy(r + 1) - 0.5)

    # top plates of the dummies, tied down to the bottom plates
    def dummy(r, c):
        return (r, c) not in active

    for r in range(rows):
        for c in range(columns):
            middle_x, middle_y = ux(c) + side / 2, uy(r) + side / 2
            right = (r, c + 1)
            if c + 1 < columns and dummy(r, c) and dummy(*right) and not (r == 0 and c + 1 == columns // 2):
                left_edge, right_edge = ux(c) + side - inset, ux(c + 1) + inset
                rect("tm1", left_edge, middle_y - 5, right_edge, middle_y + 5)
                gap_x = (ux(c) + side + ux(c + 1)) / 2
                for k in range(-3, 4, 2):
                    square("topvia1", gap_x, middle_y + k, 0.42)
            above = (r + 1, c)
            if r + 1 < rows and dummy(r, c) and dummy(*above):
                rect("tm1", middle_x - 5, uy(r) + side - inset, middle_x + 5, uy(r + 1) + inset)
                gap_y = (uy(r) + side + uy(r + 1)) / 2
                for k in range(-3, 4, 2):
                    square("topvia1", middle_x + k, gap_y, 0.42)

    # top plates of the active units, and the spine
    for r in (1, 2):
        middle_y = uy(r) + side / 2
        for c in (1, 2, 3):
            rect("tm1", ux(c) + side - inset, middle_y - 5, ux(c + 1) + inset, middle_y + 5)
    spine_x = (ux(columns // 2 - 1) + side + ux(columns // 2)) / 2
    land_vc = y0 - 6.1
    rect("tm1", spine_x - 1.0, land_vc - 1.0, spine_x + 1.0, uy(2) + side / 2 + 5)
    square("topvia1", spine_x, land_vc, 0.42)
    rect("m5", spine_x - 0.5, land_vc - 0.5, spine_x + 1.6, land_vc + 0.5)
    square("via4", spine_x + 1.2, land_vc, 0.19)
    reach.append(("vc", spine_x + 1.45, land_vc))

    # vss from the corner plate
    land_vss = y0 - 3.1
    rect("m5", ux(0) + 2, land_vss - 0.5, ux(0) + 6, y0)
    for k in range(4):
        square("via4", ux(0) + 2.5 + k, land_vss, 0.19)
    reach.append(("vss", ux(0) + 5.5, land_vss))

    # bypass capacitor of the output cascode line, vco on top, vdd below
    bypass = pcell("cmim", w="12u", l="12u")
    bx, by = x0, y0 - 26.0
    place(bypass, bx, by)
    land_vco = by + 6.0
    rect("tm1", bx + 11.0, land_vco - 1.0, bx + 16.0, land_vco + 1.0)
    square("topvia1", bx + 15.0, land_vco, 0.42)
    rect("m5", bx + 14.5, land_vco - 0.5, bx + 16.6, land_vco + 0.5)
    square("via4", bx + 16.2, land_vco, 0.19)
    reach.append(("vco", bx + 16.45, land_vco))
    land_vdd = by - 3.1
    rect("m5", bx + 2, land_vdd - 0.5, bx + 6, by)
    for k in range(4):
        square("via4", bx + 2.5 + k, land_vdd, 0.19)
    reach.append(("vdd", bx + 5.5, land_vdd))
    return uy(rows) - 2.0 + 0.6


# CIRCUIT

def rows():
    nmos, pmos = "nmos", "pmos"

    # Fingers are wide wherever they only add in parallel, because Magic extracts each finger as a
    # transistor and every driver bench simulates the extracted netlist. For the same reason the
    # matched groups get dummy poly on field rather than dummy transistors.

    # TRANSLINEAR LOOP
    # M1 and M4 share vs1, with two pairs of M1 set symmetrically among seven pairs of M4. M2 and M3
    # share vs2 on 10 um fingers, which divide both widths, and M2's odd finger sits at the left end.
    gates, strips = pairs("BBABBBABB", "vs1", {"A": "c1", "B": "c4"}, {"A": "ib", "B": "vc"})
    loop_14 = Mos(nmos, 50, 0.5, gates, strips, ends=True)
    gates, strips = ["ib"], ["c2", "vs2"]
    for key in "BABBBBAB":
        net, drain = ("ib", "c2") if key == "A" else ("vc", "c3")
        gates += [net, net]
        strips += [drain, "vs2"]
    loop_23 = Mos(nmos, 10, 0.5, gates, strips, ends=True)

    cascodes = Row("vss", [
        Mos(nmos, 20, 0.5, ["vbn", "vbn"], ["c4", "x", "c4"]),     # XM4c
        Mos(nmos, 8, 0.5, ["vbn2"], ["d11", "dn"]),                # XM11c
        Mos(nmos, 8, 0.5, ["vbn2"], ["d12", "w"]),                 # XM12c
        Mos(nmos, 1, 0.5, ["vctrl"], ["w", "vc"]),                 # XMsc
        Mos(nmos, 1, 0.5, ["vctrlb"], ["w", "vdd"]),               # XMsd
        Mos(nmos, 4, 2, ["vbn"], ["c1", "d1"]),                    # XM1c
        Mos(nmos, 4, 0.5, ["vbn"], ["c2", "icd"]),                 # XM2c
        Mos(nmos, 4, 0.5, ["vbn"], ["c3", "itun"]),                # XM3c
        Mos(nmos, 3, 1, ["ib"], ["vss", "ib"]),                    # XM5
        Mos(nmos, 3, 1, ["d1"], ["vss", "vs1"]),                   # XM6
        Mos(nmos, 3, 2, ["ib"], ["vss", "vco"]),                   # XMxo
    ])
    sinks = Row("vss", [
        Mos(nmos, 1, 2, ["itun"], ["vss", "vs2"]),                 # XM7
        Mos(nmos, 0.5, 8, ["vbn"], ["vss", "vbn"]),                # XMbn
        Mos(nmos, 2, 1, ["vbn2"], ["vss", "vbn2"]),                # XMbn2
        Mos(nmos, 2, 2, ["dn"], ["vss", "d11"]),                   # XM11
        Mos(nmos, 2, 2, ["dn"], ["vss", "d12"]),                   # XM12
        Mos(nmos, 0.5, 1, ["enb"], ["vss", "vc"]),                 # XMpre
        Mos(nmos, 0.5, 0.13, ["en"], ["vss", "enb"]),              # XMne
        Mos(nmos, 0.5, 0.13, ["vctrl"], ["vss", "vctrlb"]),        # XMnv
    ])

    # XMpr, XMpn and XMpn2 take one finger in each of the two PMOS bias rows, in mirrored order
    sources = {"A": "yr", "B": "yn", "C": "yn2"}
    sources_row = Row("vdd", [Mos(pmos, 8, 8, ["vbp"], ["vdd", sources[key]], ends=True) for key in "ABC"] + [
        Mos(pmos, 1, 8, ["vco"], ["vdd", "vco"]),                  # XMpco
        Mos(pmos, 4, 2, ["icd"], ["vdd", "icd"]),                  # XM8
        Mos(pmos, 4, 2, ["icd"], ["vdd", "u"]),                    # XM9
        Mos(pmos, 4, 2, ["icd"], ["vdd", "dn"]),                   # XM10
        Mos(pmos, 1, 0.5, ["vctrl"], ["u", "vc"]),                 # XMsa
        Mos(pmos, 1, 0.5, ["vctrlb"], ["u", "vss"]),               # XMsb
    ], gap=1.0)
    bias_cascodes = Row("vdd", [Mos(pmos, 8, 8, ["vbp"], [sources[key], "vdd"], ends=True) for key in "CBA"] + [
        Mos(pmos, 4, 1, ["vbpc"], ["yr", "d1"]),                   # XMprc
        Mos(pmos, 4, 1, ["vbpc"], ["yn", "vbn"]),                  # XMpnc
        Mos(pmos, 4, 1, ["vbpc"], ["yn2", "vbn2"]),                # XMpn2c
        Mos(pmos, 1, 0.13, ["en"], ["vdd", "enb"]),                # XMpe
        Mos(pmos, 1, 0.13, ["vctrl"], ["vdd", "vctrlb"]),          # XMpv
    ], gap=1.0)

    # OUTPUT MIRROR
    # Each device is drawn in two halves, ABCD DCBA, every half with dummy poly on both sides so
    # that the outer halves see what the inner ones see. The second half is the mirror image.
    copies = {"A": ("sd", "yd", "x"), "B": ("soa", "yoa", "itri_a"),
              "C": ("sob", "yob", "itri_b"), "D": ("soc", "yoc", "itri_c")}
    mirror, cascode = [], []
    for index, key in enumerate("ABCDDCBA"):
        source, drain, out = copies[key]
        mirror.append(Mos(pmos, 10, 2, ["x"] * 2, [source, drain, source], ends=True))
        ends = [drain, out] if index < 4 else [out, drain]
        cascode.append(Mos(pmos, 10, 0.5, ["vco"], ends, ends=True))

    degeneration = Row("vss", [Rppd(("vdd", "vdd"), 2)] + [Rppd(("vdd", copies[key][0]), 4) for key in "BADC"]
                       + [Rppd(("vdd", "vdd"), 2)], gap=0.6)
    return [Row("vss", [loop_14, loop_23]), cascodes, sinks, sources_row, bias_cascodes,
            Row("vdd", mirror, gap=1.0), Row("vdd", cascode, gap=1.0), degeneration]


PORTS = ["vdd", "vss", "en", "ib", "vbp", "vbpc", "itun", "vctrl", "itri_a", "itri_b", "itri_c"]


def build(path):
    stack = rows()

    # Nets that stay inside one row keep to their track. Above all the switch nodes u and w, whose
    # wiring charge is dumped onto vc at every turning point.
    rows_of = {}
    for index, row in enumerate(stack):
        for net in row.nets():
            rows_of.setdefault(net, set()).add(index)
    local = {net for net, found in rows_of.items()
             if len(found) == 1 and net not in PORTS and net not in ("vc", "vco")}
    # Trunks nearest the rows go to the nets that carry the smallest currents (Ic and its copies),
    # whose wiring capacitance slows the falling ramp.
    nets = ["icd", "dn", "d11", "d12", "c2", "c3", "itun", "x", "vbn", "vbn2", "vco", "c1", "d1", "c4"]
    for row in stack:
        for net in row.nets():
            if net not in nets and net not in local and net not in ("vss", "vdd"):
                nets.append(net)
    nets += [net for net in ("vc", "vss", "vdd") if net not in nets]
    trunk_of = {net: index for index, net in enumerate(nets)}
    trunk_x0 = max(row.width() for row in stack) + 1.5
    trunk_points = {}

    y = 0.0
    rows_top = 0.0
    for row in stack:
        outer = row.build(trunk_x0 - 1.5 - row.width(), y, trunk_of, trunk_x0, trunk_points, local)
        y = outer[3] + 2.0
        rows_top = outer[3]

    # M4 from the capacitors to the trunks
    reach = []
    cap_x0 = trunk_x(trunk_x0, len(nets)) + 4.0
    capacitors(cap_x0, 30.0, reach)
    for net, x, y_line in reach:
        tx = trunk_x(trunk_x0, trunk_of[net])
        rect("m4", tx - 0.25, y_line - 0.25, x + 0.25, y_line + 0.25)
        via3(tx, y_line)
        trunk_points[net].append(y_line)

    # trunks, ports labelled at the top
    lowest, highest = 0.0, rows_top
    for net, points in trunk_points.items():
        tx = trunk_x(trunk_x0, trunk_of[net])
        low, high = min(points), max(points)
        if net in PORTS:
            high += 2.0
            rect("m3pin", tx - WIRE / 2, high - 1.0, tx + WIRE / 2, high)
            top.shapes(layer["m3pin"]).insert(db.DText(net, db.DTrans(grid(tx), grid(high - 0.5))))
        rect("m3", tx - WIRE / 2, low - 0.25, tx + WIRE / 2, max(high, low + 1.0))
        lowest, highest = min(lowest, low - 0.25), max(highest, high)

    # shields between the trunks, tied to vss by M4 straps at both ends
    strap_low, strap_high = lowest - 1.5, highest + 1.5
    for index in range(len(nets) + 1):
        sx = trunk_x0 + 2 * index * TRACK
        rect("m3", sx - WIRE / 2, strap_low - 0.25, sx + WIRE / 2, strap_high + 0.25)
        via3(sx, strap_low)
        via3(sx, strap_high)
    vss_x = trunk_x(trunk_x0, trunk_of["vss"])
    rect("m3", vss_x - WIRE / 2, strap_low - 0.25, vss_x + WIRE / 2, strap_high + 0.25)
    for y_strap in (strap_low, strap_high):
        via3(vss_x, y_strap)
        rect("m4", trunk_x0 - 0.25, y_strap - 0.25, trunk_x(trunk_x0, len(nets)) - 0.35, y_strap + 0.25)

    top.flatten(-1, True)
    for name in [(8, 2), (5, 2), (31, 2), (63, 0)]:
        index = layout.find_layer(*name)
        if index is not None:
            top.shapes(index).clear()
    box = top.dbbox()
    print(f"trigen: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    # `klayout -b -rd out=FILE -r layout/trigen.py` sets out; under python3, the first argument
    build(globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/trigen.gds"))
