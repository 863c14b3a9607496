# ==============================================================================
#  posta_lna.py    Drawn LNA core, OTA, feedback network and servo
# ==============================================================================

import argparse
import os

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5),
          "m4": (71, 5), "m5": (72, 5)}

# cut size, cut space, enclosure below, enclosure above
CUTS = {
    "via1": ("m1", "m2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("m2", "m3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("m3", "m4", 0.20, 0.20, 0.09, 0.065),
    "via4": ("m4", "m5", 0.80, 0.80, 0.19, 0.31),
}
METAL_ORDER = ["m1", "m2", "m3", "m4", "m5"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
#  Drawing primitives
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number, datatype = LAYERS[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number,
                                          datatype=datatype))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Centred array of square cuts inside the box."""
        pitch = size + space
        nx = max(int((x1 - x0 - size) / pitch + 1e-9) + 1, 1)
        ny = max(int((y1 - y0 - size) / pitch + 1e-9) + 1, 1)
        cx0 = (x0 + x1 - (nx - 1) * pitch - size) / 2
        cy0 = (y0 + y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x = cx0 + i * pitch
                y = cy0 + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, cut, x0, y0, x1, y1):
        """Cut array with both metals over the box."""
        lower, upper, size, space, enc_low, enc_up = CUTS[cut]
        self.rect(lower, x0, y0, x1, y1)
        self.rect(upper, x0, y0, x1, y1)
        enc = max(enc_low, enc_up)
        self.cuts(cut, size, space, x0 + enc, y0 + enc, x1 - enc, y1 - enc)

    def stack(self, lower, upper, x0, y0, x1, y1):
        i0, i1 = METAL_ORDER.index(lower), METAL_ORDER.index(upper)
        for i in range(i0, i1):
            self.via("via%d" % (i + 1), x0, y0, x1, y1)

    def label(self, layer, net, x, y):
        number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number,
                                  texttype=texttype))

    def licon_column(self, x0, y0, x1, y1):
        self.cuts("licon", 0.17, 0.17, x0, y0, x1, y1)

    def contact_strip(self, x0, y0, x1, y1):
        """Licon column on diffusion, li over it, mcon and met1."""
        self.licon_column(x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        self.rect("li", x0 + 0.06, y0 - 0.02, x1 - 0.06, y1 + 0.02)
        self.cuts("mcon", 0.17, 0.19, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        self.rect("m1", x0 - 0.005, y0, x1 + 0.005, y1)


# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

STRIP = 0.29
ISLAND_GAP = 0.5
LVT_GAP = 1.0
TAP_GAP = 0.45
BUS_W = 0.4
BUS_PITCH = 0.9
BELOW = 1.6
ABOVE = 2.1


def mos_island(cv, x0, y0, kind, w, l, gates, strips):
    """Fingers sharing one diffusion, a gate contact above each finger."""
    pitch = l + STRIP
    n = len(gates)
    width = n * pitch + STRIP
    cv.rect("diff", x0, y0, x0 + width, y0 + w)
    strip_pins = []
    for j, net in enumerate(strips):
        sx = x0 + j * pitch
        cv.contact_strip(sx, y0, sx + STRIP, y0 + w)
        strip_pins.append((net, sx + STRIP / 2))
    gate_pins = []
    top = y0 + w
    for i, net in enumerate(gates):
        gx = x0 + STRIP + i * pitch
        cv.rect("poly", gx, y0 - 0.13, gx + l, top + 0.485)
        if l >= 0.33:
            cv.cuts("licon", 0.17, 0.17, gx + 0.08, top + 0.235, gx + l - 0.08, top + 0.405)
            cv.rect("li", gx, top + 0.235, gx + l, top + 0.405)
            cv.cuts("mcon", 0.17, 0.19, gx + 0.08, top + 0.235, gx + l - 0.08, top + 0.405)
            cv.rect("m1", gx, top + 0.205, gx + l, top + 0.435)
        gate_pins.append((net, gx + l / 2, top))

    # gates too short for their own contact share one poly bar
    if l < 0.33:
        assert len(set(gates)) == 1, "short fingers of one island need one gate net"
        bx0, bx1 = x0 + STRIP - 0.1, x0 + width - STRIP + 0.1
        cv.rect("poly", bx0, top + 0.155, bx1, top + 0.485)
        cv.cuts("licon", 0.17, 0.17, bx0 + 0.08, top + 0.235, bx1 - 0.08, top + 0.405)
        cv.rect("li", bx0, top + 0.235, bx1, top + 0.405)
        cv.cuts("mcon", 0.17, 0.19, bx0 + 0.08, top + 0.235, bx1 - 0.08, top + 0.405)
        cv.rect("m1", bx0, top + 0.205, bx1, top + 0.435)
        gate_pins = [(gates[0], (bx0 + bx1) / 2, top)]
    cv.rect("npc", x0 + STRIP - 0.2, top + 0.135, x0 + width - STRIP + 0.2, top + 0.505)
    return width, strip_pins, gate_pins


def tap_ring(cv, x0, y0, x1, y1, kind):
    """Body tap around a row: met1 columns at both ends, li strips below and above."""
    implant = "nsdm" if kind == "n" else "psdm"
    for ax0, ay0, ax1, ay1 in ((x0, y0, x0 + STRIP, y1), (x1 - STRIP, y0, x1, y1),
                               (x0, y0, x1, y0 + STRIP), (x0, y1 - STRIP, x1, y1)):
        cv.rect("tap", ax0, ay0, ax1, ay1)
        cv.rect(implant, ax0 - 0.125, ay0 - 0.125, ax1 + 0.125, ay1 + 0.125)
    for ay0 in (y0, y1 - STRIP):
        cv.licon_column(x0 + STRIP + 0.12, ay0 + 0.06, x1 - STRIP - 0.12, ay0 + STRIP - 0.06)
        cv.rect("li", x0 + 0.06, ay0 + 0.06, x1 - 0.06, ay0 + STRIP - 0.06)
    for ax0 in (x0, x1 - STRIP):
        cv.licon_column(ax0 + 0.06, y0 + 0.12, ax0 + STRIP - 0.06, y1 - 0.12)
        cv.rect("li", ax0 + 0.06, y0 + 0.04, ax0 + STRIP - 0.06, y1 - 0.04)
        cv.cuts("mcon", 0.17, 0.19, ax0 + 0.06, y0 + STRIP + 0.1, ax0 + STRIP - 0.06,
                y1 - STRIP - 0.1)
        cv.rect("m1", ax0 - 0.005, y0 + STRIP + 0.04, ax0 + STRIP + 0.005, y1 - STRIP - 0.04)


class Row:
    """Islands of fingers in one row inside a body-tap ring, with buses.

    Strips are routed down to met2 buses below the row and gates up to met2
    buses above it, each by a met1 drop and one via1.
    """

    def __init__(self, cv, x0, y0, kind, w, l, islands, body, well=None,
                 below=None, above=None):
        self.strips, self.gates = [], []
        x = x0 + STRIP + TAP_GAP
        top = y0
        for island in islands:
            gates, strips = island[:2]
            own = island[2] if len(island) > 2 else {}
            lvt = own.get("lvt", kind.endswith("lvt"))
            if lvt and not kind.endswith("lvt"):
                x += LVT_GAP - ISLAND_GAP
            iw = own.get("w", w)
            width, strip_pins, gate_pins = mos_island(cv, x, y0, kind, iw, own.get("l", l),
                                                      gates, strips)
            if lvt and not kind.endswith("lvt"):
                cv.rect("lvtn", x - 0.18, y0 - 0.18, x + width + 0.18, y0 + iw + 0.18)
            self.strips += strip_pins
            self.gates += gate_pins
            top = max(top, y0 + iw)
            x += width + ISLAND_GAP
        x_end = x - ISLAND_GAP
        implant = "psdm" if kind.startswith("p") else "nsdm"
        cv.rect(implant, x0 + STRIP + TAP_GAP - 0.125, y0 - 0.125, x_end + 0.125, top + 0.125)
        if kind.endswith("lvt"):
            cv.rect("lvtn", x0 + STRIP + TAP_GAP - 0.18, y0 - 0.18, x_end + 0.18, top + 0.18)
        self.x0, self.x1 = x0, x_end + TAP_GAP + STRIP
        self.y0, self.y1 = y0, top
        ring = (x0, y0 - 0.45 - STRIP, self.x1, self.y1 + 0.8 + STRIP)
        tap_ring(cv, *ring, "n" if kind.startswith("p") else "p")
        self.strips.insert(0, (body, x0 + STRIP / 2))
        self.strips.append((body, self.x1 - STRIP / 2))
        if well:
            cv.rect("nwell", ring[0] - 0.3, ring[1] - 0.3, ring[2] + 0.3, ring[3] + 0.3)
        below = below or unique(net for net, _ in self.strips)
        above = above or unique(net for net, _, _ in self.gates)
        self.buses = {}
        for k, net in enumerate(below):
            self.buses[net] = y0 - BELOW - k * BUS_PITCH
        for k, net in enumerate(above):
            self.buses.setdefault(net, self.y1 + ABOVE + k * BUS_PITCH)
            self.buses[net + "@top"] = self.y1 + ABOVE + k * BUS_PITCH
        for net, x in self.strips:
            drop(cv, x, y0 + 0.1, self.buses[net])
        for net, x, gate_top in self.gates:
            key = net + "@top" if net + "@top" in self.buses else net
            drop(cv, x, gate_top + 0.3, self.buses[key])
        self.top = self.y1 + ABOVE + (len(above) - 0.5) * BUS_PITCH

    def bus_list(self):
        return [(key.split("@")[0], y) for key, y in self.buses.items()]


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def drop(cv, x, y_from, y_bus):
    """Met1 from a device contact to a met2 bus, with one via1 on the bus."""
    y_end = y_bus - 0.2 if y_bus < y_from else y_bus + 0.2
    cv.rect("m1", x - 0.15, y_from, x + 0.15, y_end)
    cv.rect("via1", x - 0.075, y_bus - 0.075, x + 0.075, y_bus + 0.075)


def finger_pattern(units, dummy, source, drains):
    """Gates and strips of two-finger units sharing one source, dummies at both ends."""
    gates, strips = [dummy], [source, source]
    for unit in units:
        gates += [unit, unit]
        strips += [drains[unit], source]
    gates.append(dummy)
    strips.append(source)
    return gates, strips


def centroid_units(count, first="A", second="B"):
    """ABBA sequence of 2*count units, common-centroid about its middle."""
    seq = []
    for k in range(count):
        seq += [first, second] if k % 2 == 0 else [second, first]
    return seq


def resistor_block(cv, x0, y0, width, body, pairs, dummy):
    """Interdigitated poly resistors, each a chain of segments in series.

    pairs maps a pattern letter to (net_a, net_b, segment count); each chain
    starts at net_a and ends at net_b, both at the bottom. The segments at
    both ends are dummies with their heads shorted to net dummy.
    Returns the terminal drops as (net, x) and the lowest y used.
    """
    seq = ["D"] + centroid_units(pairs["A"][2]) + ["D"]
    pitch = width + 0.52
    head = 2.08
    xs = [x0 + 0.6 + k * pitch for k in range(len(seq))]
    yb0, yb1 = y0 + head + 0.3, y0 + head + 0.3 + body
    for cx in xs:
        cv.rect("poly", cx - width / 2, yb0 - head, cx + width / 2, yb1 + head)
        cv.rect("polyres", cx - width / 2, yb0, cx + width / 2, yb1)
        for ya, yb in ((yb1, yb1 + 2.0), (yb0 - 2.0, yb0)):
            cv.rect("licon", cx - 0.095, ya, cx + 0.095, yb)
            cv.rect("li", cx - width / 2, ya - 0.08, cx + width / 2, yb + 0.08)
            cv.cuts("mcon", 0.17, 0.19, cx - 0.085, ya + 0.06, cx + 0.085, yb - 0.06)
            cv.rect("m1", cx - 0.15, ya, cx + 0.15, yb)
    px0, px1 = xs[0] - width / 2, xs[-1] + width / 2
    cv.rect("npc", px0 - 0.095, yb0 - head - 0.095, px1 + 0.095, yb1 + head + 0.095)
    cv.rect("rpm", px0 - 0.2, yb0 - head - 0.2, px1 + 0.2, yb1 + head + 0.2)
    cv.rect("psdm", px0 - 0.2, yb0 - head - 0.2, px1 + 0.2, yb1 + head + 0.2)

    # dummy heads shorted over their own body
    for k in (0, len(seq) - 1):
        cv.rect("m1", xs[k] - 0.15, yb0 - 1.0, xs[k] + 0.15, yb1 + 1.0)

    # chain jumpers on met2 tracks above and below
    top_pad, bottom_pad = yb1 + 1.0, yb0 - 1.0
    jumpers = {"top": [], "bottom": []}
    terminals = [(dummy, xs[0]), (dummy, xs[-1])]
    for letter in ("A", "B"):
        net_a, net_b, count = pairs[letter]
        chain = [xs[k] for k, s in enumerate(seq) if s == letter]
        terminals += [(net_a, chain[0]), (net_b, chain[-1])]
        for i in range(len(chain) - 1):
            side = "top" if i % 2 == 0 else "bottom"
            jumpers[side].append((chain[i], chain[i + 1]))
    lowest = bottom_pad
    for side, pad_y, step in (("top", top_pad, 1), ("bottom", bottom_pad, -1)):
        tracks = []
        for a, b in sorted(jumpers[side]):
            t = next((i for i, end in enumerate(tracks) if end < a - 0.5), None)
            if t is None:
                tracks.append(b)
                t = len(tracks) - 1
            else:
                tracks[t] = b
            y = pad_y + step * (2.2 + t * BUS_PITCH)
            cv.rect("m2", a - 0.2, y - 0.2, b + 0.2, y + 0.2)
            drop(cv, a, pad_y, y)
            drop(cv, b, pad_y, y)
            lowest = min(lowest, y)
    highest = top_pad + 2.2 + BUS_PITCH * 3
    return terminals, bottom_pad, lowest - 0.6, highest


def mim(cv, x0, y0, size):
    """One MIM capacitor: met3 bottom plate, capm, via3 array and met4 top plate."""
    cv.rect("capm", x0, y0, x0 + size, y0 + size)
    cv.rect("m3", x0 - 0.2, y0 - 0.2, x0 + size + 0.2, y0 + size + 0.2)
    cv.rect("m4", x0 + 0.195, y0 + 0.195, x0 + size - 0.195, y0 + size - 0.195)
    space = 0.2 if size < 40 else 1.8
    cv.cuts("via3", 0.2, space, x0 + 0.35, y0 + 0.35, x0 + size - 0.35, y0 + size - 0.35)


# ------------------------------------------------------------------------------
#  Routing
# ------------------------------------------------------------------------------

TRUNK_PITCH = 1.4


def route(cv, buses, x_left):
    """Met2 buses joined by met3 trunks to the left of the blocks.

    buses is a list of (net, y, x_start, x_end). A net with one bus gets no
    trunk. Returns the trunk x of each net.
    """
    nets = unique(net for net, _, _, _ in buses)
    trunks = {}
    for net in nets:
        ys = [y for n, y, _, _ in buses if n == net]
        if len(ys) > 1:
            x = x_left - 1.0 - len(trunks) * TRUNK_PITCH
            trunks[net] = x
            cv.rect("m3", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
    for net, y, x_start, x_end in buses:
        if net in trunks:
            x_start = trunks[net] - 0.3
            cv.rect("via2", trunks[net] - 0.1, y - 0.1, trunks[net] + 0.1, y + 0.1)
        cv.rect("m2", x_start, y - BUS_W / 2, x_end, y + BUS_W / 2)
    return trunks


def label_ports(cv, buses, trunks, nets):
    """Port labels on each net's trunk, or on its bus where it has none."""
    for net in nets:
        ys = [y for n, y, _, _ in buses if n == net]
        if net in trunks:
            cv.label("m3", net, trunks[net], (min(ys) + max(ys)) / 2)
        else:
            x_start = next(x for n, _, x, _ in buses if n == net)
            cv.label("m2", net, x_start + 0.3, ys[0])


def row_buses(row):
    return [(net, y, row.x0, row.x1) for net, y in row.bus_list()]


def below_extent(count):
    return BELOW + (count - 0.5) * BUS_PITCH


# ------------------------------------------------------------------------------
#  posta_lna_ota
# ------------------------------------------------------------------------------

OTA = {
    "bias":          {"kind": "p", "w": 2.5, "l": 4},
    "pair":          {"kind": "plvt", "w": 20, "l": 2, "units": 6, "rows": 2},
    "mirror":        {"kind": "nlvt", "w": 7.5, "l": 2, "units": 10},
    "second":        {"kind": "n", "w": 2, "l": 8},
    "second_preset": {"kind": "n", "w": 4, "l": 8, "units": 7},
    "source_preset": {"kind": "p", "w": 10, "l": 4, "units": 7},
    "nswitch":       {"kind": "n", "w": 1, "l": 0.15},
    "pswitch":       {"kind": "p", "w": 0.42, "l": 0.5},
    "pswitch_short": {"kind": "p", "w": 1, "l": 0.15},
    "degeneration":  {"width": 0.5, "body": 35.45, "segments": 8},
    "cc": 31.5,
    "ce": 115,
}
GAP = 1.5


class Stack:
    """Blocks placed upwards from y = 0, their buses collected for routing."""

    def __init__(self, cv):
        self.cv = cv
        self.top = 0.0
        self.buses = []

    def row(self, kind, w, l, islands, body, below, above, well=None, x0=0.0):
        y0 = self.top + GAP + below_extent(len(below))
        row = Row(self.cv, x0, y0, kind, w, l, islands, body, well, below, above)
        self.buses += row_buses(row)
        self.top = row.top
        return row


def plate_cap(cv, stack, size, top_net, bottom_net):
    """MIM capacitor at the left edge, bottom plate fed from below, top plate from the left."""
    x0, y0 = 3.5, stack.top + 1.6
    mim(cv, x0, y0, size)
    cv.rect("m3", x0 - 0.2, y0 - 1.6, x0 + 6.0, y0)
    cv.via("via2", x0 - 0.2, y0 - 1.4, x0 + 6.0, y0 - 0.6)
    stack.buses.append((bottom_net, y0 - 1.0, 0.0, x0 + 6.0))
    ym = y0 + size / 2
    cv.rect("m4", x0 - 3.2, ym - 1.0, x0 + 1.0, ym + 1.0)
    cv.via("via3", x0 - 3.2, ym - 1.0, x0 - 1.6, ym + 1.0)
    cv.via("via2", x0 - 3.2, ym - 0.6, x0 - 1.6, ym + 0.6)
    stack.buses.append((top_net, ym, 0.0, x0 - 1.6))
    stack.top = y0 + size + 0.2


def draw_ota(params):
    cv = Canvas("posta_lna_ota")
    stack = Stack(cv)

    # preset compensation and Miller capacitors, bottom plates on out
    plate_cap(cv, stack, params["ce"], "xe", "out")
    stack.top += 1.5
    plate_cap(cv, stack, params["cc"], "x", "out")

    # degeneration resistors
    res = params["degeneration"]
    pairs = {"A": ("s3", "vss", res["segments"]), "B": ("s4", "vss", res["segments"])}
    y0 = stack.top + 8.0
    terminals, pad_y, lowest, highest = resistor_block(cv, 0.0, y0, res["width"], res["body"],
                                                       pairs, "vss")
    for k, net in enumerate(["s3", "s4", "vss"]):
        y = lowest - 0.2 - k * BUS_PITCH
        for tnet, x in terminals:
            if tnet == net:
                drop(cv, x, pad_y, y)
        xs = [x for tnet, x in terminals if tnet == net]
        stack.buses.append((net, y, 0.0, max(xs) + 0.3))
    stack.top = highest

    # preset switches XSE, XSFN, XSB (two fingers) and XS6G
    sw = params["nswitch"]
    stack.row(sw["kind"], sw["w"], sw["l"],
              [(["pre"], ["x", "xe"]), (["preb"], ["xe", "out"]),
               (["pre", "pre"], ["out", "ob", "out"]),
               (["pre"], ["g6b", "ib"], {"w": 0.42, "l": 0.5})],
              "vss", ["vss", "x", "xe", "out", "ob", "g6b", "ib"], ["pre", "preb"])

    # preset second-stage sink XM5B, dummies at both ends
    sec = params["second_preset"]
    gates, strips = finger_pattern(["B"] * sec["units"], "vss", "vss", {"B": "ob"})
    gates = ["x" if g == "B" else g for g in gates]
    stack.row(sec["kind"], sec["w"], sec["l"], [(gates, strips)], "vss",
              ["vss", "ob"], ["x", "vss"])

    # second stage XM5, dummies at both ends
    sec = params["second"]
    stack.row(sec["kind"], sec["w"], sec["l"],
              [(["vss", "x", "x", "vss"], ["vss", "vss", "out", "vss", "vss"])],
              "vss", ["vss", "out"], ["x", "vss"])

    # degenerated mirror, M3 diode (A) and M4 (B) in common-centroid islands
    mir = params["mirror"]
    seq = centroid_units(mir["units"])
    islands = []
    for unit in seq:
        if islands and islands[-1][0] == unit:
            islands[-1][1] += 1
        else:
            islands.append([unit, 1])
    specs = []
    for k, (unit, count) in enumerate(islands):
        source, drain = ("s3", "d") if unit == "A" else ("s4", "x")
        gates, strips = ["d"] * (2 * count), [source]
        for _ in range(count):
            strips += [drain, source]
        if k == 0:
            gates, strips = [source] + gates, [source] + strips
        if k == len(islands) - 1:
            gates, strips = gates + [source], strips + [source]
        specs.append((gates, strips))
    stack.row(mir["kind"], mir["w"], mir["l"], specs, "vss",
              ["vss", "s3", "s4", "d", "x"], ["d", "s3"])

    # input pair, M1 (A, drain x) and M2 (B, drain d), rows mirrored
    pair = params["pair"]
    for r in range(pair["rows"]):
        units = centroid_units(pair["units"], *(("A", "B") if r % 2 == 0 else ("B", "A")))
        gates, strips = finger_pattern(units, "tail", "tail", {"A": "x", "B": "d"})
        gates = [{"A": "inp", "B": "inn"}.get(g, g) for g in gates]
        stack.row(pair["kind"], pair["w"], pair["l"], [(gates, strips)], "tail",
                  ["tail", "x", "d"], ["inp", "inn", "tail"], well=True)

    # preset gate pull-up XS6U, and XSFP
    sw = params["pswitch"]
    stack.row(sw["kind"], sw["w"], sw["l"], [(["pre"], ["g6b", "vdd"])],
              "vdd", ["vdd", "g6b"], ["pre"], well=True)
    sw = params["pswitch_short"]
    stack.row(sw["kind"], sw["w"], sw["l"], [(["pre"], ["xe", "out"])],
              "vdd", ["vdd", "xe", "out"], ["pre"], well=True)

    # preset output source XM6B, dummies at both ends
    src = params["source_preset"]
    gates, strips = finger_pattern(["B"] * src["units"], "vdd", "vdd", {"B": "out"})
    gates = ["g6b" if g == "B" else g for g in gates]
    stack.row(src["kind"], src["w"], src["l"], [(gates, strips)], "vdd",
              ["vdd", "out"], ["g6b", "vdd"], well=True)

    # bias mirror: MT (T) six units, M6 (S) two, MB (B) one
    bias = params["bias"]
    units = ["T", "T", "T", "S", "B", "S", "T", "T", "T"]
    gates, strips = finger_pattern(units, "vdd", "vdd", {"T": "tail", "S": "out", "B": "ib"})
    gates = [{"T": "ib", "S": "ib", "B": "ib"}.get(g, g) for g in gates]
    stack.row(bias["kind"], bias["w"], bias["l"], [(gates, strips)], "vdd",
              ["vdd", "ib", "tail", "out"], ["ib", "vdd"], well=True)

    trunks = route(cv, stack.buses, -0.5)
    for net in ["inp", "inn", "out", "ib", "pre", "preb", "vdd", "vss"]:
        x = trunks[net]
        ys = [y for n, y, _, _ in stack.buses if n == net]
        cv.label("m3", net, x, (min(ys) + max(ys)) / 2)
    return cv


# ------------------------------------------------------------------------------
#  posta_lna_fb
# ------------------------------------------------------------------------------

PRESET = {"w": 0.42, "l": 0.15, "lvt": True}
CHAIN_END = {"w": 0.5, "l": 20}

FB = {
    "unit": 8.5,
    "pitch": 11.0,
    "columns": 10,
    "rows": 11,
    "devices": [
        # weak reset XSN and XSP, strong preset XQN and XQP, one isolated p-well
        {"kind": "n", "w": 0.42, "l": 8, "body": "vcm_lna", "well": "iso",
         "islands": [(["rstg"], ["inn", "out"]), (["rstg"], ["inp", "vcm_lna"]),
                     (["pre"], ["inn", "out"], PRESET), (["pre"], ["inp", "vcm_lna"], PRESET)]},
        # pseudo-resistor pairs XPP and XPV
        {"kind": "p", "w": 0.42, "l": 0.47, "body": "vcm_lna", "well": "n",
         "islands": [(["gp", "gp"], ["inp", "gp", "vcm_lna"])]},
        {"kind": "p", "w": 0.42, "l": 0.4, "body": "vrefel", "well": "n",
         "islands": [(["gv", "gv"], ["vin", "gv", "vrefel"])]},
        # pseudo-resistor nfet chain XNP, too long for the column beside the
        # array, so its isolated p-well sits above it
        {"kind": "n", "w": 0.42, "l": 16, "body": "vcm_lna", "well": "iso", "over_array": True,
         "islands": [(["mp"], ["inp", "pa"], CHAIN_END), (["mp"], ["pa", "mp"]),
                     (["mp"], ["vcm_lna", "pb"], CHAIN_END), (["mp"], ["pb", "mp"])]},
    ],
}


def array_slots(columns, rows):
    """Column types interleaved NPPN about the centre, Cf and spare units in the middle row."""
    types = ["N" if a % 4 in (0, 3) else "P" for a in range(2 * columns)]
    middle = rows // 2
    centre = columns - 2
    special = {centre: "cf", centre + 1: "spare", centre + 2: "cf", centre + 3: "spare"}
    slots = {}
    for a, kind in enumerate(types):
        for r in range(rows):
            slots[a, r] = special.get(a, "cin") if r == middle else "cin"
    return types, slots


def cap_array(cv, ax, ay, params, buses):
    unit, pitch = params["unit"], params["pitch"]
    columns, rows = params["columns"], params["rows"]
    types, slots = array_slots(columns, rows)
    middle = rows // 2
    ncol, nrow = 2 * columns + 2, rows + 2

    def cx(j):
        return ax + j * pitch

    def cy(i):
        return ay + i * pitch

    # every unit, dummies included
    for j in range(ncol):
        for i in range(nrow):
            x, y = cx(j), cy(i)
            cv.rect("capm", x, y, x + unit, y + unit)
            cv.cuts("via3", 0.2, 0.2, x + 0.35, y + 0.35, x + unit - 0.35, y + unit - 0.35)

    # dummy ring, both plates on vss
    x_end, y_end = cx(ncol - 1) + unit, cy(nrow - 1) + unit
    for x0, y0, x1, y1 in ((cx(0), cy(0), x_end, cy(0) + unit),
                           (cx(0), cy(nrow - 1), x_end, y_end),
                           (cx(0), cy(0), cx(0) + unit, y_end),
                           (cx(ncol - 1), cy(0), x_end, y_end)):
        cv.rect("m3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        cv.rect("m4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    cv.cuts("via3", 0.2, 0.2, cx(0) + 1.0, cy(0) + unit + 0.5, cx(0) + unit - 1.0,
            cy(1) - 0.5)
    yb, yt = cy(0) - 0.2, y_end + 0.2
    cv.rect("m3", cx(0) - 0.2, yb - 6.3, cx(0) + 1.5, yb)
    cv.via("via2", cx(0) - 0.2, yb - 6.3, cx(0) + 1.5, yb - 5.7)
    buses.append(("vss", yb - 6.0, 0.0, cx(0) + 1.5))

    # active columns: top plates on met4, bottom plates on met3, exits on met2 and met5
    g_low = cy(0) + unit
    g_high = cy(nrow - 1)
    first = {"N": None, "P": None}
    for a, kind in enumerate(types):
        j = a + 1
        x = cx(j)
        first[kind] = x if first[kind] is None else first[kind]
        yr = [cy(r + 1) for r in range(rows)]
        split = slots[a, middle] != "cin"
        down = kind == "N"
        if down:
            cv.rect("m4", x + 0.195, g_low + 0.6, x + unit - 0.195, yr[-1] + unit - 0.195)
            cv.via("via4", x + 3.0, g_low + 0.6, x + 4.6, g_low + 2.2)
            cv.rect("m5", x + 3.0, yb - 4.8, x + 4.6, g_low + 2.2)
        else:
            cv.rect("m4", x + 0.195, yr[0] + 0.195, x + unit - 0.195, g_high - 0.6)
            cv.via("via4", x + 3.0, g_high - 2.2, x + 4.6, g_high - 0.6)
            cv.rect("m5", x + 3.0, g_high - 2.2, x + 4.6, yt + 4.8)

        # bottom-plate strips, cut around the middle unit where it is not Cin
        lo, hi = g_low + 1.5, g_high - 1.5
        if not split:
            cv.rect("m3", x - 0.2, lo if down else yr[0] - 0.2, x + unit + 0.2,
                    yr[-1] + unit + 0.2 if down else hi)
        else:
            if down:
                cv.rect("m3", x - 0.2, lo, x + unit + 0.2, yr[middle - 1] + unit + 0.2)
                cv.rect("m3", x - 0.2, yr[middle + 1] - 1.0, x + unit + 0.2, yr[-1] + unit + 0.2)
                cv.via("via2", x + 0.5, yr[middle + 1] - 0.95, x + 2.0, yr[middle + 1] - 0.65)
            else:
                cv.rect("m3", x - 0.2, yr[0] - 0.2, x + unit + 0.2, yr[middle - 1] + unit + 1.0)
                cv.rect("m3", x - 0.2, yr[middle + 1] - 0.2, x + unit + 0.2, hi)
                cv.via("via2", x + 0.5, yr[middle - 1] + unit + 0.65, x + 2.0,
                       yr[middle - 1] + unit + 0.95)
            ym = yr[middle]
            if down:
                cv.rect("m3", x - 0.2, ym - 1.0, x + unit + 0.2, ym + unit + 0.2)
                cut_box = (x + 5.0, ym - 0.95, x + 6.5, ym - 0.65)
            else:
                cv.rect("m3", x - 0.2, ym - 0.2, x + unit + 0.2, ym + unit + 1.0)
                cut_box = (x + 5.0, ym + unit + 0.65, x + 6.5, ym + unit + 0.95)
            if slots[a, middle] == "cf":
                cv.via("via2", *cut_box)
                net = "out" if down else "vcm_lna"
                y_feed = yb - 7.5 if down else yt + 6.0
                cv.rect("m2", x + 5.0, min(cut_box[1], y_feed - 0.2), x + 6.5,
                        max(cut_box[3], y_feed + 0.2))
                buses.append((net, y_feed, 0.0, x + 6.5))
            else:
                cv.via("via3", *cut_box)

        # exit of the Cin strip on met2 to the met3 bus
        if down:
            cv.via("via2", x + 0.5, lo + 0.05, x + 2.0, lo + 0.35)
            top = yr[middle + 1] - 0.65 if split else lo + 0.35
            cv.rect("m2", x + 0.5, yb - 2.3, x + 2.0, top)
            cv.via("via2", x + 0.5, yb - 2.3, x + 2.0, yb - 1.7)
        else:
            cv.via("via2", x + 0.5, hi - 0.35, x + 2.0, hi - 0.05)
            bottom = yr[middle - 1] + unit + 0.65 if split else hi - 0.35
            cv.rect("m2", x + 0.5, bottom, x + 2.0, yt + 2.3)
            cv.via("via2", x + 0.5, yt + 1.7, x + 2.0, yt + 2.3)

    # buses along both sides, each with a met2 feeder to the left
    last = {k: max(cx(a + 1) for a, t in enumerate(types) if t == k) for k in "NP"}
    cv.rect("m3", first["N"] - 0.2, yb - 2.3, last["N"] + unit, yb - 1.7)
    cv.rect("m3", first["P"] - 0.2, yt + 1.7, last["P"] + unit, yt + 2.3)
    buses.append(("vin", yb - 2.0, 0.0, first["N"] + 2.0))
    buses.append(("vrefel", yt + 2.0, 0.0, first["P"] + 2.0))
    cv.rect("m5", first["N"], yb - 4.8, last["N"] + 4.6, yb - 3.2)
    cv.rect("m5", first["P"], yt + 3.2, last["P"] + 4.6, yt + 4.8)
    for net, y in (("inn", yb - 4.0), ("inp", yt + 4.0)):
        box = (first["N" if net == "inn" else "P"], y - 0.8, (first["N" if net == "inn" else "P"]) + 1.6, y + 0.8)
        cv.stack("m2", "m5", *box)
        buses.append((net, y, 0.0, box[2]))
    return yb - 7.7, yt + 6.2


def iso_well(cv, row, vdd_bus):
    """Deep n-well under a row, n-well ring on vdd around its p-well."""
    rx0, ry0 = row.x0, row.y0 - 0.45 - STRIP
    rx1, ry1 = row.x1, row.y1 + 0.8 + STRIP
    cv.rect("dnwell", rx0 - 1.73, ry0 - 1.73, rx1 + 1.73, ry1 + 1.73)
    for box in ((rx0 - 2.13, ry0 - 2.13, rx1 + 2.13, ry0 - 0.7),
                (rx0 - 2.13, ry1 + 0.7, rx1 + 2.13, ry1 + 2.13),
                (rx0 - 2.13, ry0 - 2.13, rx0 - 0.7, ry1 + 2.13),
                (rx1 + 0.7, ry0 - 2.13, rx1 + 2.13, ry1 + 2.13)):
        cv.rect("nwell", *box)

    # ring tap, li along the ring and met1 only at its left end
    tx0, ty0 = rx0 - 1.56, ry0 - 1.56
    cv.rect("tap", tx0, ty0, rx1 + 1.0, ty0 + STRIP)
    cv.rect("nsdm", tx0 - 0.125, ty0 - 0.125, rx1 + 1.125, ty0 + STRIP + 0.125)
    cv.licon_column(tx0 + 0.12, ty0 + 0.06, rx1 + 0.88, ty0 + STRIP - 0.06)
    cv.rect("li", tx0 + 0.06, ty0 + 0.06, rx1 + 0.94, ty0 + STRIP - 0.06)
    cv.cuts("mcon", 0.17, 0.19, tx0 + 0.1, ty0 + 0.06, tx0 + 0.7, ty0 + STRIP - 0.06)
    cv.rect("m1", tx0 + 0.05, ty0 + 0.02, tx0 + 0.75, ty0 + STRIP - 0.02)
    drop(cv, tx0 + 0.4, ty0 + 0.1, vdd_bus)
    return ry0 - 2.13, ry1 + 2.13


def draw_fb(params):
    cv = Canvas("posta_lna_fb")
    buses = []
    ax, ay = 30.0, 10.0
    _, array_top = cap_array(cv, ax, ay, params, buses)

    # substrate tap on vss
    sx0, sy0 = 3.0, ay + 1.0
    cv.rect("tap", sx0, sy0, sx0 + 16.0, sy0 + STRIP)
    cv.rect("psdm", sx0 - 0.125, sy0 - 0.125, sx0 + 16.125, sy0 + STRIP + 0.125)
    cv.licon_column(sx0 + 0.12, sy0 + 0.06, sx0 + 15.88, sy0 + STRIP - 0.06)
    cv.rect("li", sx0 + 0.06, sy0 + 0.06, sx0 + 15.94, sy0 + STRIP - 0.06)
    cv.cuts("mcon", 0.17, 0.19, sx0 + 0.1, sy0 + 0.06, sx0 + 15.9, sy0 + STRIP - 0.06)
    cv.rect("m1", sx0 + 0.05, sy0 + 0.02, sx0 + 15.95, sy0 + STRIP - 0.02)
    for x in (sx0 + 1.0, sx0 + 15.0):
        drop(cv, x, sy0 + 0.1, ay - 6.2)

    # switches and pseudo-resistors, one row each, upwards
    top = ay + 2.0
    for dev in params["devices"]:
        below = unique([dev["body"]] + [n for island in dev["islands"] for n in island[1]])
        above = unique([n for island in dev["islands"] for n in island[0]])
        iso = dev["well"] == "iso"
        if iso:
            below.append("vdd")
        if dev.get("over_array"):
            top = max(top, array_top + 2.0)
        y0 = top + (6.0 if iso else 5.0) + below_extent(len(below))
        row = Row(cv, 4.0, y0, dev["kind"], dev["w"], dev["l"], dev["islands"], dev["body"],
                  well=dev["well"] == "n", below=below, above=above)
        buses += [(net, y, row.x0 - 2.5, row.x1) for net, y in row.bus_list()]
        top = row.top
        if iso:
            _, well_top = iso_well(cv, row, row.buses["vdd"])
            top = max(top, well_top) + 2.0

    trunks = route(cv, buses, 1.0)
    label_ports(cv, buses, trunks, ["vin", "vrefel", "inp", "inn", "out", "vcm_lna", "rstg", "pre",
                                    "vdd", "vss"])
    return cv


# ------------------------------------------------------------------------------
#  posta_lna_sv
# ------------------------------------------------------------------------------

SV = {
    "mirror": {"kind": "n", "w": 2, "l": 8},
    "sink":   {"kind": "n", "w": 1, "l": 4},
    "source": {"kind": "p", "w": 1, "l": 4},
    "output": {"kind": "p", "w": 2, "l": 8},
    "pair":   {"kind": "plvt", "w": 4, "l": 8},
    "return": {"kind": "p", "w": 0.42, "l": 0.65},
    "bias":   {"w": 2.5, "l": 20},
    "preset": {"w": 0.42, "l": 1},
    "cint": 100,
    "csv":    {"unit": 8.5, "count": 4, "pitch": 11.0},
}


def unit_island(units, source, nets, start=None, end=None):
    """Two-finger units on shared source strips, as one island.

    nets maps a unit letter to its (gate, drain). start and end are each
    "dummy", a finger shorted to the source, or a single finger given as
    (gate, drain), whose drain strip then ends the island.
    """
    gates, strips = [], [source]
    for unit in units:
        gate, drain = nets[unit]
        gates += [gate, gate]
        strips += [drain, source]
    if start == "dummy":
        gates, strips = [source] + gates, [source] + strips
    elif start:
        gates, strips = [start[0]] + gates, [start[1]] + strips
    if end == "dummy":
        gates, strips = gates + [source], strips + [source]
    elif end:
        gates, strips = gates + [end[0]], strips + [end[1]]
    return gates, strips


def row_span(islands, l):
    """Width of a row of islands with its tap ring."""
    width = 2 * (STRIP + TAP_GAP) + (len(islands) - 1) * ISLAND_GAP
    for island in islands:
        own = island[2] if len(island) > 2 else {}
        width += len(island[0]) * (own.get("l", l) + STRIP) + STRIP
    return width


def sv_row(stack, spec, islands, body, well=None, x0=0.0):
    below = unique([body] + [net for island in islands for net in island[1]])
    above = unique(net for island in islands for net in island[0])
    return stack.row(spec["kind"], spec["w"], spec["l"], islands, body, below, above,
                     well, x0)


def cap_tab(cv, net_layer, x0, x1, y_bus, y_plate, buses, net, x_end):
    """Plate tab down to a band bus: met3 straight onto via2, met4 through a met3 pad."""
    if net_layer == "m3":
        cv.rect("m3", x0, y_bus - 0.4, x1, y_plate)
        cv.via("via2", x0, y_bus - 0.4, x1, y_bus + 0.4)
    else:
        cv.rect("m4", x0, y_bus - 0.4, x1, y_plate)
        cv.stack("m2", "m4", x0, y_bus - 0.4, x1, y_bus + 0.4)
    buses.append((net, y_bus, 0.0, x_end))


def draw_sv(params):
    cv = Canvas("posta_lna_sv")
    stack = Stack(cv)

    # band below the rows for the capacitor plates
    band = {"vss": 0.5, "vint": 1.4, "inn": 2.3}
    stack.top = 3.0

    # return pair XRP1/XRP2, one island inn, vint, inn in its vcm_lna well
    sv_row(stack, params["return"], [(["vint", "inn"], ["inn", "vint", "inn"])],
           "vcm_lna", well=True)

    # divider sinks XBN0 (50 units) with XBN1 at an island end, preset XSP
    sink = params["sink"]
    nets = {"U": ("b0", "b0")}
    sv_row(stack, sink, [unit_island("U" * 6, "vss", nets, "dummy", ("b0", "b1")),
                         unit_island("U" * 6, "vss", nets, None, "dummy"),
                         (["pre"], ["vint", "vcm_lna"], params["preset"])], "vss")
    sv_row(stack, sink, [unit_island("U" * 13, "vss", nets, "dummy", "dummy")], "vss")

    # load mirrors XN1 (A) and XN2 (B) in 2D common centroid, outputs in the middle
    mirror = params["mirror"]
    nets = {"A": ("d1", "d1"), "B": ("d2", "d2")}
    rows = [[unit_island("ABABAB", "vss", nets, "dummy", "dummy")],
            [unit_island("AB", "vss", nets, "dummy", ("d1", "d3")),
             unit_island("BA", "vss", nets, ("d2", "vint"), "dummy")],
            [unit_island("BABABA", "vss", nets, "dummy", "dummy")]]
    widest = max(row_span(islands, mirror["l"]) for islands in rows)
    for islands in rows:
        x0 = round((widest - row_span(islands, mirror["l"])) / 2, 2)
        sv_row(stack, mirror, islands, "vss", x0=x0)

    # input pair XM1 (vcm_lna) and XM2 (out) ABBA on the tail well, dummies on d1
    sv_row(stack, params["pair"],
           [(["d1", "vcm_lna", "out", "out", "vcm_lna", "d1"],
             ["d1", "d1", "st", "d2", "st", "d1", "d1"])], "st", well=True)

    # output mirror XP3/XP4 between dummies, divider top XBP0
    # XBP0 copies the OTA's bias diode XMB, so it is drawn in that diode's
    # 2.5 um fingers. One 5 um finger copied it 30% low after extraction.
    dummy = (["vdd"], ["vdd", "vdd"])
    sv_row(stack, params["output"],
           [dummy, (["d3", "d3"], ["d3", "vdd", "vint"]), dummy,
            (["ib", "ib"], ["vdd", "b0", "vdd"], params["bias"])], "vdd", well=True)

    # divider sources XBP1 (64 units) with the tail XMT at an island end
    source = params["source"]
    nets = {"U": ("b1", "b1")}
    sv_row(stack, source, [unit_island("U" * 5, "vdd", nets, "dummy", ("b1", "st")),
                           unit_island("U" * 5, "vdd", nets, None, "dummy")], "vdd", well=True)
    for _ in range(2):
        sv_row(stack, source, [unit_island("U" * 11, "vdd", nets, "dummy", "dummy")], "vdd",
               well=True)

    # Cint over the rows, Csv in a column beside it
    buses = []
    size = params["cint"]
    csv = params["csv"]
    unit = csv["unit"]
    cx, cy = 3.0, 4.5
    sx = cx + size + 2.5
    right = max([x for _, _, _, x in stack.buses] + [sx + unit + 0.2])
    mim(cv, cx, cy, size)
    cap_tab(cv, "m3", cx + 1.0, cx + 4.0, band["vss"], cy, buses, "vss", right)
    cap_tab(cv, "m4", cx + 6.0, cx + 9.0, band["vint"], cy + 1.0, buses, "vint", right)

    y_last = cy + (csv["count"] - 1) * csv["pitch"]
    for k in range(csv["count"]):
        mim(cv, sx, cy + k * csv["pitch"], unit)
    cv.rect("m3", sx - 0.2, cy - 0.2, sx + unit + 0.2, y_last + unit + 0.2)
    cv.rect("m4", sx + 0.195, cy + 0.195, sx + unit - 0.195, y_last + unit - 0.195)
    cap_tab(cv, "m3", sx + 0.5, sx + 3.0, band["vint"], cy, buses, "vint", right)
    cap_tab(cv, "m4", sx + 5.0, sx + 8.0, band["inn"], cy + 1.0, buses, "inn", right)

    # band buses first, so vss, vint and inn get the trunks nearest the rows
    buses = unique(buses) + stack.buses
    trunks = route(cv, buses, -0.5)
    label_ports(cv, buses, trunks, ["inn", "out", "vint", "vcm_lna", "ib", "pre", "vdd", "vss"])
    return cv


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def write(cv, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cv.cell)
    lib.write_gds(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    write(draw_ota(OTA), os.path.join(args.out, "posta_lna_ota.gds"))
    write(draw_fb(FB), os.path.join(args.out, "posta_lna_fb.gds"))
    write(draw_sv(SV), os.path.join(args.out, "posta_lna_sv.gds"))


if __name__ == "__main__":
    main()
