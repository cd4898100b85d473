"""Draws the OTA and the two followers from the kit's PCells: $PYTHON_EXE layout/draw_core.py OUTDIR [PICTURES]"""
import os
import sys
from collections import namedtuple

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401,E402  registers the SG13_dev library

LAYER = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "nBuLay": (32, 0),
         "Metal2.text": (10, 25), "Metal2.pin": (10, 2)}

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
RISER_WIDTH = 0.3
GAP = 1.2
MARGIN = 1.0

# a device ready to place: its extent from its origin, a drawing function
# returning its terminals, and the (net, side) of each terminal for planning
Device = namedtuple("Device", "left right low high draw plan")
Terminal = namedtuple("Terminal", "net x0 x1 y layer side")


STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def um(value):
    return f"{round(value, 4)}u"


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.risers = []

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYER[layer])
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        self.top.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, layer, x0, y0, x1, y1, width):
        if x0 == x1:
            self.box(layer, x0 - width / 2, y0, x1 + width / 2, y1)
        else:
            self.box(layer, x0, y0 - width / 2, x1, y1 + width / 2)

    def variant(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def via(self, x, y, bottom, top):
        self.place(self.variant("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)

        # the stack's own pads on the metals between are below the minimum area
        for layer in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
            if layer != "Metal5":
                self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, x, y, text):
        self.top.shapes(self.layout.layer(*LAYER["Metal2.text"])).insert(db.DText(text, db.DTrans(x, y)))
        self.box("Metal2.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYER[layer])
        found = {(b.left, b.bottom, b.right, b.top) for b in
                 (it.shape().dbbox().transformed(it.dtrans()) for it in cell.begin_shapes_rec(index))}
        return sorted(found)

    def riser(self, net, x0, x1, y_from, y_to, prefer):
        """A Metal3 riser from a terminal to its track, clear of every other net's risers."""
        low, high = min(y_from, y_to), max(y_from, y_to)
        steps = int(max(0.0, x1 - x0 - 0.4) / 0.05) + 1
        for x in sorted((snap(x0 + 0.2 + 0.05 * step) for step in range(steps)), key=lambda x: abs(x - prefer)):
            if all(other == net or abs(x - ox) >= RISER_WIDTH + 0.25 or high + 0.6 < olow or low - 0.6 > ohigh
                   for ox, olow, ohigh, other in self.risers):
                self.risers.append((x, low, high, net))
                self.wire("Metal3", x, low - 0.15, x, high + 0.15, RISER_WIDTH)
                return x
        raise RuntimeError(f"{self.top.name}: no room for a riser of {net} at x = {x0:.2f} to {x1:.2f}")


# devices
def mos(sheet, kind, w, l, ng, d, g, s, d_side="up", s_side="down"):
    """Gates joined by a poly bar above, sources by a Metal1 bar below, drains by Metal2 across."""
    cell = sheet.variant(kind, w=um(w), l=um(l), ng=ng)
    finger = w / ng
    strips = sheet.boxes(cell, "Metal1")
    polys = sheet.boxes(cell, "GatPoly")

    # bars at least 1.6 um long, room for two risers
    spread = max(0.0, 1.6 - (strips[-1][2] - strips[0][0])) / 2

    def draw(x, y):
        sheet.place(cell, x, y)
        left, right = x + strips[0][0] - spread, x + strips[-1][2] + spread

        # gate bar
        sheet.box("GatPoly", x + polys[0][0], y + finger + 0.10, x + polys[-1][2], y + finger + 0.56)
        for poly in polys:
            sheet.via(x + (poly[0] + poly[2]) / 2, y + finger + 0.37, "GatPoly", "Metal1")
        sheet.box("Metal1", left, y + finger + 0.24, right, y + finger + 0.50)

        # source and drain bars
        sheet.box("Metal1", left, y - 0.50, right, y - 0.24)
        sheet.box("Metal2", left, y + finger / 2 - 0.15, right, y + finger / 2 + 0.15)
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                sheet.box("Metal1", x + strip[0], y - 0.30, x + strip[2], y + 0.01)
            else:
                sheet.via(x + (strip[0] + strip[2]) / 2, y + finger / 2, "Metal1", "Metal2")
        return [Terminal(s, left, right, y - 0.37, "Metal1", s_side),
                Terminal(d, left, right, y + finger / 2, "Metal2", d_side),
                Terminal(g, left, right, y + finger + 0.37, "Metal1", "up")]

    box = cell.dbbox()
    left, right = min(box.left, strips[0][0] - spread), max(box.right, strips[-1][2] + spread)
    return Device(left, right, -0.5, finger + 0.56, draw, [(s, s_side), (d, d_side), (g, "up")])


def resistor(sheet, kind, w, l, segments, a, b):
    """Segments in series, each l / segments long."""
    cell = sheet.variant(kind, w=um(w), l=um(l / segments), NumberOfSegments=segments, SegmentSpacing=um(w + 1.5))
    pads = db.Region(cell.begin_shapes_rec(sheet.layout.layer(*LAYER["Metal1"]))).merged()
    ends = sorted((p.bbox().to_dtype(sheet.layout.dbu) for p in pads.each()
                   if p.bbox().width() * sheet.layout.dbu < w + 0.1), key=lambda b: b.left)
    sides = ["up" if end.bottom > 0 else "down" for end in (ends[0], ends[-1])]

    def draw(x, y):
        sheet.place(cell, x, y)
        return [Terminal(net, x + end.left, x + end.right, y + end.center().y, "Metal1", side)
                for net, end, side in ((a, ends[0], sides[0]), (b, ends[-1], sides[1]))]

    box = cell.dbbox()
    return Device(box.left, box.right, box.bottom, box.top, draw, [(a, sides[0]), (b, sides[1])])


def mim(sheet, side, top, bottom):
    """cap_cmim; the top plate reaches Metal2 through a Metal5 island below the plate."""
    cell = sheet.variant("cmim", w=um(side), l=um(side))

    def draw(x, y):
        sheet.place(cell, x, y)
        top_x, bottom_x = x + side * 0.3, x + side * 0.75
        sheet.box("TopMetal1", top_x - 1.0, y + 1.0, top_x + 1.0, y - 3.6)
        sheet.via(top_x, y - 2.8, "Metal2", "TopMetal1")
        sheet.box("Metal5", bottom_x - 0.5, y, bottom_x + 0.5, y - 3.2)
        sheet.via(bottom_x, y - 2.8, "Metal2", "Metal5")
        for x_pad in (top_x, bottom_x):
            sheet.box("Metal2", x_pad - 0.2, y - 3.0, x_pad + 0.2, y - 2.6)
        return [Terminal(top, top_x - 0.5, top_x + 0.5, y - 2.8, "Metal2", "down"),
                Terminal(bottom, bottom_x - 0.5, bottom_x + 0.5, y - 2.8, "Metal2", "down")]

    return Device(-0.6, side + 0.6, -3.6, side + 0.6, draw, [(top, "down"), (bottom, "down")])


def space(width):
    """Room kept free for devices still to come."""
    return Device(0.0, width, 0.0, 1.0, lambda x, y: [], [])


def ring(sheet, x0, y0, x1, y1, kind, net, fill=True):
    """Tap ring outside the box, filled with n-well for an ntap ring. Returns its outer box and terminals."""
    tap, width = ("ptap1", 0.78) if kind == "ptap" else ("ntap1", 1.0)
    x0, y0, x1, y1 = x0 - width, y0 - width, x1 + width, y1 + width

    # The strips centre their contacts (0.16 um at 0.34 um pitch). Where the side
    # strips leave less than 0.04 um at their ends, their last contacts come
    # within 0.18 um of the end strips' contacts, so the ring is made taller.
    slack = (y1 - y0 - 2 * width - 0.14 + 0.18) % 0.34
    if slack < 0.08:
        y1 += snap(0.1 - slack)
    across = sheet.variant(tap, w=um(x1 - x0), l=um(width))
    along = sheet.variant(tap, w=um(width), l=um(y1 - y0 - 2 * width))
    sheet.place(across, x0, y0)
    sheet.place(across, x0, y1 - width)
    sheet.place(along, x0, y0 + width)
    sheet.place(along, x1 - width, y0 + width)

    # Metal1 closed around the corners, where the strips' own Metal1 stops short
    inset = 0.14 if kind == "ptap" else 0.08
    for a0, b0, a1, b1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                           (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        sheet.box("Metal1", a0 + inset, b0 + inset, a1 - inset, b1 - inset)
    if kind == "ntap" and fill:
        sheet.box("NWell", x0, y0, x1, y1)
    return (x0, y0, x1, y1), [Terminal(net, x0 + 0.5, x1 - 0.5, y0 + width / 2, "Metal1", "down"),
                              Terminal(net, x0 + 0.5, x1 - 0.5, y1 - width / 2, "Metal1", "up")]


# rows and channels
class Row:
    """Devices side by side in a ring: ptap, ntap (one n-well), iso (p-well on nBuLay, two rings) or bare."""

    def __init__(self, kind, devices, net=None, well=None):
        self.kind, self.devices, self.net, self.well = kind, devices, net, well

    def rim(self):
        return MARGIN + {"ptap": 0.78, "ntap": 1.0, "iso": 0.78 + 1.6 + 1.0 + 0.24, "bare": 0.0}[self.kind]

    def nets(self, side):
        found = [net for device in self.devices for net, where in device.plan if where == side]
        return found + ([self.net] if self.net else []) + ([self.well] if self.well else [])


def draw(sheet, rows, ports, unused=()):
    """Rows bottom up; channel k below row k and one above the last, a Metal2 track a net in each.
    An unused port gets a labelled pad in the bottom channel."""
    channels = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for channel, side in ((index, "down"), (index + 1, "up")):
            for net in row.nets(side):
                if net not in channels[channel]:
                    channels[channel].append(net)
    channels[0] += [net for net in unused if net not in channels[0]]
    for net in ports:
        if not any(net in nets for nets in channels):
            raise RuntimeError(f"port {net} has no terminal")

    tracks, terminals = {}, []
    y = 0.0
    for index, row in enumerate(rows + [None]):
        for order, net in enumerate(channels[index]):
            tracks.setdefault(net, {})[index] = y + 0.8 + order * TRACK_PITCH
        y += 0.8 + len(channels[index]) * TRACK_PITCH + 0.4
        if row is None:
            break

        rim = row.rim()
        low = min(device.low for device in row.devices)
        high = max(device.high for device in row.devices)
        base = y + rim - low
        x = rim
        for device in row.devices:
            terminals += [(t, index) for t in device.draw(x - device.left, base)]
            x += device.right - device.left + GAP
        inner = (rim - MARGIN, base + low - MARGIN, x - GAP + MARGIN, base + high + MARGIN)
        if row.kind == "iso":
            outer, taps = ring(sheet, *inner, "ptap", row.well)
            terminals += [(t, index) for t in taps]
            outer, taps = ring(sheet, outer[0] - 1.6, outer[1] - 1.6, outer[2] + 1.6, outer[3] + 1.6, "ntap", row.net,
                                fill=False)
            sheet.box("nBuLay", *outer)
            terminals += [(t, index) for t in taps]
        elif row.kind != "bare":
            _, taps = ring(sheet, *inner, row.kind, row.net)
            terminals += [(t, index) for t in taps]
        y = base + high + rim

    # risers from every terminal to its track
    reach = {}
    for terminal, index in terminals:
        channel = index + 1 if terminal.side == "up" else index
        track_y = tracks[terminal.net][channel]
        if terminal.layer == "Metal1":
            prefer = terminal.x1 if terminal.side == "up" else terminal.x0
        else:
            prefer = (terminal.x0 + terminal.x1) / 2
        x = sheet.riser(terminal.net, terminal.x0, terminal.x1, terminal.y, track_y, prefer)
        sheet.via(x, terminal.y, terminal.layer, "Metal3")
        sheet.via(x, track_y, "Metal2", "Metal3")
        low, high = reach.get((terminal.net, channel), (x, x))
        reach[(terminal.net, channel)] = (min(low, x), max(high, x))

    # tracks; a net in more than one channel, or a port, gets a Metal4 link on the left
    link_x = -1.0
    for net in sorted(tracks, key=lambda n: (-len(tracks[n]), n)):
        spans = sorted(tracks[net].items(), key=lambda item: item[1])
        if len(spans) == 1 and net not in ports:
            channel, track_y = spans[0]
            low, high = reach[(net, channel)]
            sheet.wire("Metal2", low - 0.2, track_y, high + 0.2, track_y, TRACK_WIDTH)
            continue
        link_x -= TRACK_PITCH
        for channel, track_y in spans:
            high = reach.get((net, channel), (link_x, link_x))[1]
            sheet.wire("Metal2", link_x - 0.2, track_y, high + 0.2, track_y, TRACK_WIDTH)
            if len(spans) > 1:
                sheet.via(link_x, track_y, "Metal2", "Metal4")
        if len(spans) > 1:
            sheet.wire("Metal4", link_x, spans[0][1] - 0.1, link_x, spans[-1][1] + 0.1, TRACK_WIDTH)
        if net in ports:
            sheet.label(link_x, spans[0][1], net)


# cells
def follower_n(sheet):
    n = lambda *a, **k: mos(sheet, "nmos", *a, **k)
    p = lambda *a, **k: mos(sheet, "pmos", *a, **k)
    rows = [
        Row("ptap", [n(1, 0.13, 1, d="ibias", g="pup", s="ibf"),
                     n(4, 1, 1, d="nbias", g="nbias", s="vssa"),
                     n(4, 1, 1, d="pcas", g="nbias", s="vssa"),
                     n(24, 0.13, 8, d="out", g="shunt", s="vssa")], net="vssa"),
        # Input device in a p-well on nBuLay, tied to out. Magic draws p-well only
        # around diffusion, so its taps must stay within 1 um of the device.
        Row("iso", [n(24, 0.3, 6, d="shunt", g="gate", s="out")], net="vdda", well="out"),
        # Gate switch in an n-well on vg, beside the battery capacitor, so that
        # the gate is one short track in the channel below. The well runs under
        # the capacitor too, so its vx plate couples about 9 fF to vg.
        Row("ntap", [p(8, 0.13, 4, d="gate", g="phi1_b", s="vg", d_side="down"),
                     mim(sheet, 25.77, "gate", "vx")], net="vg"),
        Row("ntap", [p(1, 0.13, 1, d="ibias", g="pup_b", s="ibf"),
                     p(1, 0.5, 1, d="ibias", g="ibias", s="ibf"),
                     p(1, 1, 1, d="nbias", g="ibf", s="vdda"),
                     p(1, 3, 1, d="pcas", g="pcas", s="vdda"),
                     p(20, 1, 4, d="src", g="ibf", s="vdda"),
                     p(40, 0.3, 8, d="shunt", g="pcas", s="src")], net="vdda"),
        # supply-referred MOS capacitors, each in two halves
        Row("ntap", [p(48, 4, 12, d="vdda", g="pcas", s="vdda"), p(48, 4, 12, d="vdda", g="pcas", s="vdda")],
            net="vdda"),
        Row("ntap", [p(48, 4, 12, d="vdda", g="ibf", s="vdda"), p(48, 4, 12, d="vdda", g="ibf", s="vdda")],
            net="vdda"),
        Row("bare", [resistor(sheet, "rhigh", 0.5, 92, 4, "ibias", "ibf")]),
    ]
    draw(sheet, rows, ["vdda", "vssa", "ibias", "vx", "out", "vg", "phi1", "phi1_b", "pup", "pup_b"],
         unused=["phi1"])


def follower_p(sheet):
    n = lambda *a, **k: mos(sheet, "nmos", *a, **k)
    p = lambda *a, **k: mos(sheet, "pmos", *a, **k)
    rows = [
        Row("ptap", [n(1, 0.13, 1, d="nbias", g="pup", s="nsink"),
                     n(1, 0.13, 1, d="vgen", g="pup", s="vcas"),
                     n(1, 0.13, 1, d="ibias", g="pup", s="ibf"),
                     n(4, 0.5, 1, d="vgen", g="vgen", s="rep"),
                     n(12, 2, 1, d="nbias", g="nbias", s="bdeg"),
                     n(8, 0.5, 2, d="shunt", g="vcas", s="fold"),
                     n(156, 2, 13, d="fold", g="nsink", s="sdeg")], net="vssa"),
        Row("ptap", [n(16, 4, 4, d="vssa", g="vcas", s="vssa"), n(16, 4, 4, d="vssa", g="vcas", s="vssa")],
            net="vssa"),
        # input device in its own n-well, tied to out
        Row("ntap", [p(36, 0.3, 9, d="fold", g="gate", s="out")], net="out"),
        # gate switch beside the battery capacitor, so that the gate is one short
        # track in the channel below
        Row("ptap", [n(2, 0.13, 2, d="gate", g="phi1", s="vg", d_side="down"), mim(sheet, 25.77, "gate", "vx")],
            net="vssa"),
        Row("ntap", [p(1, 0.13, 1, d="vgen", g="pup_b", s="vcas"),
                     p(1, 0.13, 1, d="ibias", g="pup_b", s="ibf"),
                     p(1, 0.5, 1, d="ibias", g="ibias", s="ibf"),
                     p(4, 1, 1, d="shunt", g="ibf", s="vdda"),
                     p(4, 1, 1, d="nbias", g="ibf", s="vdda"),
                     p(2, 1, 1, d="vgen", g="ibf", s="vdda"),
                     p(40, 0.13, 10, d="out", g="shunt", s="vdda")], net="vdda"),
        Row("ntap", [p(48, 4, 12, d="vdda", g="ibf", s="vdda"), p(48, 4, 12, d="vdda", g="ibf", s="vdda")],
            net="vdda"),
        Row("bare", [resistor(sheet, "rppd", 1, 6, 1, "shunt", "zero"),
                     resistor(sheet, "rppd", 13, 10, 1, "sdeg", "vssa"),
                     resistor(sheet, "rhigh", 0.5, 30, 2, "vdda", "fold"),
                     resistor(sheet, "rppd", 1, 10, 1, "bdeg", "vssa"),
                     resistor(sheet, "rppd", 0.5, 52, 2, "rep", "vssa"),
                     resistor(sheet, "rhigh", 0.5, 92, 4, "ibias", "ibf"),
                     resistor(sheet, "rhigh", 0.5, 300, 10, "nbias", "nsink"),
                     resistor(sheet, "rhigh", 0.5, 300, 10, "vgen", "vcas")]),
        Row("bare", [mim(sheet, 20, "zero", "vdda"), mim(sheet, 36, "nsink", "vssa")]),
    ]
    draw(sheet, rows, ["vdda", "vssa", "ibias", "vx", "out", "vg", "phi1", "phi1_b", "pup", "pup_b"],
         unused=["phi1_b"])


class Ordered(Row):
    """A row whose nets take the tracks of its channel above in the order given, ahead of the others."""

    def __init__(self, kind, devices, net, first):
        super().__init__(kind, devices, net)
        self.first = first

    def nets(self, side):
        found = super().nets(side)
        if side != "up":
            return found
        return sorted(found, key=lambda net: self.first.index(net) if net in self.first else len(self.first))


def ota(sheet):
    n = lambda *a, **k: mos(sheet, "nmos", *a, **k)
    p = lambda *a, **k: mos(sheet, "pmos", *a, **k)

    # tail mirror interdigitated with its references and the error amplifier's tail, 10 um fingers throughout
    tail = lambda ng: n(10 * ng, 0.5, ng, d="tail", g="vbn", s="vssa")
    b3 = lambda: n(10, 0.5, 1, d="vbnr", g="vbn", s="vssa")
    b5 = lambda: n(10, 0.5, 1, d="cmrefn", g="vbn", s="vssa")
    etail = lambda: n(30, 0.5, 3, d="etail", g="vbn", s="vssa")
    mirror = [tail(8), b3(), etail(), tail(9), b5(), n(10, 0.5, 1, d="vcaspn", g="vbn", s="vssa"), b5(), tail(9),
              etail(), b3(), tail(8)]

    # Input pair ABBA between dummies. The neutralising devices have three fingers each and cannot be
    # halved, so we draw them one finger a device at the pair's centre, around a dummy of their own.
    # All four devices then share one centroid.
    dummy = lambda l: n(5, l, 1, d="vssa", g="vssa", s="vssa")
    left = lambda: n(15, 0.4, 3, d="drainp", g="vxp", s="tail")
    right = lambda: n(15, 0.4, 3, d="drainn", g="vxn", s="tail")
    cancel_p = lambda: n(5, 0.13, 1, d="drainn", g="vxp", s="drainn", s_side="up")
    cancel_n = lambda: n(5, 0.13, 1, d="drainp", g="vxn", s="drainp", s_side="up")
    cancel = [cancel_p(), cancel_n(), cancel_n(), dummy(0.13), cancel_p(), cancel_p(), cancel_n()]
    pair = [dummy(0.4), left(), right()] + cancel + [right(), left(), dummy(0.4)]

    cascode_p = lambda: n(50, 1, 10, d="outp", g="vcasn", s="drainp")
    cascode_n = lambda: n(50, 1, 10, d="outn", g="vcasn", s="drainn")
    upper_p = lambda: p(48, 0.5, 6, d="outp", g="vcasp", s="loadp")
    upper_n = lambda: p(48, 0.5, 6, d="outn", g="vcasp", s="loadn")

    # fixed and controlled loads in two rows on one centroid, the second with the sides swapped
    # and the replica of the fixed loads in quarters at the ends
    fixed = lambda side, ng: p(10 * ng, 1, ng, d="load" + side, g="cmref", s="vdda")
    controlled = lambda side: p(30, 0.5, 3, d="load" + side, g="cmctl", s="vdda")
    replica = lambda: p(20, 1, 2, d="cmrefs", g="cmref", s="vdda")
    loads = lambda a, b: [replica(), fixed(a, 8), fixed(b, 7), controlled(a), controlled(b), fixed(b, 7), fixed(a, 8),
                          replica()]

    # error amplifier: input pair ABBA between dummies, diode loads interdigitated
    sense = lambda: n(10, 0.25, 2, d="ediode", g="cmfb", s="etail")
    target = lambda: n(10, 0.25, 2, d="cmctl", g="vcm", s="etail")
    diode = lambda: p(10, 0.5, 1, d="ediode", g="ediode", s="vdda")
    control = lambda: p(10, 0.5, 1, d="cmctl", g="cmctl", s="vdda")
    error_pair = [dummy(0.25), sense(), target(), target(), sense(), dummy(0.25)]
    error_load = [diode(), control(), control(), diode()]

    # CMFB switches, one pair of each phase per row
    switch_n = lambda w, d, g, s: n(w, 0.13, 1, d=d, g=g, s=s)
    switch_p = lambda w, d, g, s: p(w, 0.13, 1, d=d, g=g, s=s)
    switches = [("botp", "cmsensep", "phi2", "phi2_b"), ("topp", "cmfb", "phi2", "phi2_b"),
                ("botn", "cmsensen", "phi2", "phi2_b"), ("topn", "cmfb", "phi2", "phi2_b"),
                ("botp", "vcm", "phi1", "phi1_b"), ("topp", "vcm", "phi1", "phi1_b"),
                ("botn", "vcm", "phi1", "phi1_b"), ("topn", "vcm", "phi1", "phi1_b")]

    # output short in two halves, drain and source swapped, so that both outputs see its clock alike
    short_n = [n(2, 0.13, 1, d=a, g="phi1", s=b, s_side="up") for a, b in (("outp", "outn"), ("outn", "outp"))]
    short_p = [p(4, 0.13, 1, d=a, g="phi1_b", s=b, s_side="up") for a, b in (("outp", "outn"), ("outn", "outp"))]

    rows = [
        Row("bare", [resistor(sheet, "rppd", 0.5, 10, 1, "nshift", "tail"),
                     resistor(sheet, "rppd", 0.5, 37, 2, "vdda", "pshift")]),
        Row("ptap", mirror + [n(1, 0.5, 1, d="vcasn", g="vcasn", s="nshift"),
                              n(2, 0.5, 2, d="vbn", g="vcasn", s="vbnr"),
                              n(1, 0.5, 1, d="vcasp", g="vcasn", s="vcaspn"),
                              n(2, 0.5, 2, d="cmref", g="vcasn", s="cmrefn")], net="vssa"),
        # inputs on the tracks next to the pair, the ground track between them and the drains
        Ordered("ptap", pair, "vssa", ["vxp", "vxn", "vssa"]),
        # The output short sits with the cascodes, so that no output track runs beside the sensed
        # line: the loop bench breaks the loop at the outputs, and such a coupling would bypass the break.
        # Its clocks are kept off the outputs by a supply track.
        Ordered("ptap", [cascode_p(), cascode_n(), cascode_n(), cascode_p()] + short_n, "vssa",
                ["phi1", "vssa", "outp", "vcasn", "outn"]),
        Ordered("ntap", [upper_p(), upper_n(), upper_n(), upper_p(),
                         p(8, 0.5, 1, d="vcasp", g="vcasp", s="pshift"),
                         p(16, 0.5, 2, d="cmref", g="vcasp", s="cmrefs"),
                         p(4, 1, 1, d="ibias", g="ibias", s="vdda"),
                         p(4, 1, 1, d="vbn", g="ibias", s="vdda"),
                         p(2, 1, 1, d="vcasn", g="ibias", s="vdda")] + short_p, "vdda",
                ["phi1_b", "vdda", "outp", "vcasp", "outn"]),
        Row("ntap", loads("p", "n"), net="vdda"),
        Row("ntap", loads("n", "p"), net="vdda"),
        Row("ptap", error_pair + [switch_n(1, a, g, b) for a, b, g, _ in switches], net="vssa"),
        Row("ntap", error_load + [switch_p(2, a, g, b) for a, b, _, g in switches], net="vdda"),
        Row("bare", [mim(sheet, 11.5, "topp", "botp"), mim(sheet, 8.2, "cmfb", "cmsensep"),
                     mim(sheet, 8.2, "cmfb", "cmsensen"), mim(sheet, 11.5, "topn", "botn")]),
    ]
    draw(sheet, rows, ["vdda", "vssa", "ibias", "vxp", "vxn", "outp", "outn", "cmsensep", "cmsensen", "vcm",
                       "phi1", "phi1_b", "phi2", "phi2_b"])


CELLS = {"tusra_follower_n": follower_n, "tusra_follower_p": follower_p, "tusra_ota": ota}


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "..", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 700)


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, function in CELLS.items():
        sheet = Sheet(name)
        function(sheet)
        gds = os.path.join(folder, f"{name}.gds")
        sheet.layout.write(gds)
        if len(sys.argv) > 2:
            picture(gds, os.path.join(sys.argv[2], f"{name}.png"))


if __name__ == "__main__":
    main()
