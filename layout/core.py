# ============================================================================
# core.py : outstage and handover layout, writes doc/core_layout.png
# ============================================================================

import math
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT_DIR = os.path.join(ROOT, "build", "layout")
PNG = os.path.join(ROOT, "doc", "core_layout.png")

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------
# name: kind, w (um), l (um), fingers, drain, gate, source
# Sizes follow the netlists in build/xschem, which LVS holds the drawing to.
HANDOVER = {
    "MB1":  ("p",  8.0, 4.0,  1, "IB",  "IB",   "VPH"),
    "MEN":  ("p",  1.0, 0.45, 1, "IB",  "ENA",  "VPH"),
    "MTP":  ("p", 8.0,  4.0,  1, "TP",  "IB",   "VPH"),
    "MHP1": ("p", 80.0, 1.0,  4, "XH",  "OUT",  "TP"),
    "MHP2": ("p", 80.0, 1.0,  4, "XL",  "VSWP", "TP"),
    "MKH":  ("n",  3.2, 8.0,  1, "XH",  "BN",   "VNH"),
    "MKL":  ("n",  3.2, 8.0,  1, "XL",  "BN",   "VNH"),
    "MPH":  ("p",  8.0, 2.0,  1, "SPH", "VNH",  "XH"),
    "MPL":  ("p",  8.0, 2.0,  1, "SPL", "VNH",  "XL"),
    "MB2":  ("p",  8.0, 4.0,  1, "BN",  "IB",   "VPH"),
    "MB3":  ("n",  4.0, 8.0,  1, "BN",  "BN",   "VNH"),
    "MTN":  ("n", 4.0,  8.0,  1, "TN",  "BN",   "VNH"),
    "MHN1": ("n", 80.0, 1.0,  4, "YH",  "OUT",  "TN"),
    "MHN2": ("n", 80.0, 1.0,  4, "YL",  "VSWN", "TN"),
    "MQH":  ("p",  6.4, 4.0,  1, "YH",  "IB",   "VPH"),
    "MQL":  ("p",  6.4, 4.0,  1, "YL",  "IB",   "VPH"),
    "MNH":  ("n",  8.0, 2.0,  1, "SNH", "VPH",  "YH"),
    "MNL":  ("n",  8.0, 2.0,  1, "SNL", "VPH",  "YL"),
}

OUTSTAGE = {
    "MPL":  ("p", 1160.0, 0.45, 200, "OUT", "GPL", "VPL"),
    "MPH":  ("p",  600.0, 0.45, 200, "OUT", "GPH", "VPH"),
    "MNL":  ("n",  270.0, 0.45, 200, "OUT", "GNL", "VNL"),
    "MNH":  ("n",  180.0, 0.45, 200, "OUT", "GNH", "VNH"),
    "MRPL": ("p",   5.8, 0.45,  1, "ISU", "GPL", "VPL"),
    "MRPH": ("p",   3.0, 0.45,  1, "ISU", "GPH", "VPH"),
    "MRNL": ("n",  1.35, 0.45,  1, "ISD", "GNL", "VNL"),
    "MRNH": ("n",   0.9, 0.45,  1, "ISD", "GNH", "VNH"),
    "MKU":  ("p",  20.0, 0.45,  1, "VNH", "VNL", "ISU"),
    "MKD":  ("n",  20.0, 0.45,  1, "VPH", "VPL", "ISD"),
}

# name: w, l (um), first and second node
# The kit rates rppd for current only (1.2 mA/um, Process Specification 2.8)
# and its model card sets no vmax. On the substrate body these see at most
# VPH - VNH to an end: 2.70 V at the operating point and 2.89 V peak with
# 10 ns rail-to-rail gate edges into 16 ohm (ss, 85 C, low rails).
RESISTORS = {
    "RZPL": (1.0, 38.0, "GPL", "ZPL"),
    "RZPH": (1.0, 38.0, "GPH", "ZPH"),
    "RZNL": (1.0, 38.0, "GNL", "ZNL"),
    "RZNH": (1.0, 38.0, "GNH", "ZNH"),
}

# name: w, l (um), top plate, bottom plate
CAPACITORS = {
    "CPL": (67.3, 67.3, "ZPL", "OUT"),
    "CPH": (67.3, 67.3, "ZPH", "OUT"),
    "CNL": (67.3, 67.3, "ZNL", "OUT"),
    "CNH": (67.3, 67.3, "ZNH", "OUT"),
}

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "Metal1":    (8, 0),   "Via1":      (19, 0),  "Metal2":    (10, 0),
    "Via2":      (29, 0),  "Metal3":    (30, 0),  "Via3":      (49, 0),
    "Metal4":    (50, 0),  "Via4":      (66, 0),  "Metal5":    (67, 0),
    "TopVia1":   (125, 0), "TopMetal1": (126, 0), "NWell":     (31, 0),
    "ThickGateOx": (44, 0),
}
TEXT_DATATYPE = 25

VIA    = 0.19    # Via1 to Via4 side
VIA_SP = 0.22
CNT    = 0.16
CNT_SP = 0.18
STRIPE = 0.29    # widened source and drain stripe, Metal1 and Metal2
TRACK  = 0.40    # signal track width
PITCH  = 0.80    # signal track pitch
GATE_PITCH = 0.70
TAP    = 1.0     # guard ring bar width


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size=VIA, space=VIA_SP):
        """Fills a box with a centred array of square cuts."""
        count_x = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
        count_y = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
        start_x = (x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2
        start_y = (y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = snap(start_x + i * (size + space))
                y = snap(start_y + j * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, x, y, text):
        layer_index = self.layout.layer(LAYERS[layer][0], TEXT_DATATYPE)
        self.cell.shapes(layer_index).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, name, params, x, y):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            sys.exit(f"core.py: no PCell {name} in SG13_dev")
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))


VIA_STEPS = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"),
             ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5")]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def stack(canvas, bottom, top, x1, y1, x2, y2, space=VIA_SP):
    """Vias filling a box from one metal to another, with the metals between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for lower, via, upper in VIA_STEPS[low:high]:
        canvas.box(lower, x1, y1, x2, y2)
        canvas.box(upper, x1, y1, x2, y2)
        canvas.cuts(via, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, VIA, space)


# ----------------------------------------------------------------------------
# Finger arrays
# ----------------------------------------------------------------------------
def single(table, name):
    kind, w, l, ng, drain, gate, source = table[name]
    stripes = [source if k % 2 == 0 else drain for k in range(ng + 1)]
    return kind, w / ng, l, [gate] * ng, stripes


def centroid(table, first, second, dummy_gate):
    """Two devices in units of two fingers around a shared drain, ABBA, with
    a dummy finger at each end. A dummy has all three terminals on the common
    source, since LVS drops only a fully shorted device."""
    kind, w, l, ng, drain_a, gate_a, source = table[first]
    kind_b, w_b, l_b, ng_b, drain_b, gate_b, source_b = table[second]
    if (kind, w, l, ng, source) != (kind_b, w_b, l_b, ng_b, source_b) or ng % 2:
        sys.exit(f"core.py: {first} and {second} are not an even matched pair")
    units = []
    for k in range(ng // 2):
        pair = [(drain_a, gate_a), (drain_b, gate_b)]
        units += pair if k % 2 == 0 else pair[::-1]
    gates, stripes = [dummy_gate], [source, source]
    for drain, gate in units:
        gates += [gate, gate]
        stripes += [drain, source]
    gates.append(dummy_gate)
    stripes.append(source)
    return kind, w / ng, l, gates, stripes


def mirrored(table, first, second):
    """Two one-finger devices on a shared source, mirrored about it, with a
    dummy of the same finger beside each, all terminals on the source."""
    kind, w, l, ng, drain_a, gate_a, source = table[first]
    kind_b, w_b, l_b, ng_b, drain_b, gate_b, source_b = table[second]
    if (kind, w, l, ng, source) != (kind_b, w_b, l_b, ng_b, source_b) or ng != 1:
        sys.exit(f"core.py: {first} and {second} are not a matched one-finger pair")
    dummy = (kind, w, l, [source], [source, source])
    return [dummy, (kind, w, l, [gate_a, gate_b], [drain_a, source, drain_b]), dummy]


class Array:
    """One multi-finger PCell; every stripe is widened and carried on Metal2."""

    def __init__(self, canvas, group, x, y, stripe=STRIPE):
        kind, finger, length, gates, stripes = group

        # geometry of the kit's nmosHV and pmosHV: stripe at 0.15 um, gate at
        # 0.34 um, finger pitch L + 0.38 um
        pitch = length + 0.38
        self.kind, self.finger, self.length, self.stripe = kind, finger, length, stripe
        self.left, self.bottom = x, y
        self.right = x + len(gates) * pitch + 0.30
        self.top = y + finger

        # a stripe may widen to this where its neighbours run the other way
        self.wide = 2 * pitch - 0.45
        self.gates = [(net, x + 0.34 + k * pitch + length / 2) for k, net in enumerate(gates)]
        self.stripes = [(net, x + 0.15 + k * pitch) for k, net in enumerate(stripes)]
        name = "nmosHV" if kind == "n" else "pmosHV"
        canvas.pcell(name, {"w": f"{snap(finger * len(gates)):.3f}u", "l": f"{length:.3f}u",
                            "ng": len(gates)}, x, y)
        for net, xc in self.stripes:
            canvas.box("Metal1", xc - STRIPE / 2, y, xc + STRIPE / 2, self.top)
            canvas.box("Metal2", xc - stripe / 2, y, xc + stripe / 2, self.top)
            canvas.cuts("Via1", xc - VIA / 2, y + 0.06, xc + VIA / 2, self.top - 0.06)


def place_row(canvas, groups, x, y, gap, top=False, stripe=STRIPE):
    """Arrays left to right, bottoms on y, or tops on y where top is set."""
    arrays = []
    for group in groups:
        array = Array(canvas, group, x, y - group[1] if top else y, stripe)
        arrays.append(array)
        x = array.right + gap
    return arrays


def stripes_to(canvas, arrays, net, y_track, up=False):
    """Carries every stripe of a net on Metal2 to a Metal3 track at y_track."""
    for array in arrays:
        for stripe_net, xc in array.stripes:
            if stripe_net != net:
                continue
            edge = array.top if up else array.bottom
            far = y_track + (TRACK / 2 if up else -TRACK / 2)
            canvas.box("Metal2", xc - STRIPE / 2, edge, xc + STRIPE / 2, far)
            canvas.cuts("Via2", xc - VIA / 2, y_track - VIA / 2, xc + VIA / 2, y_track + VIA / 2)


def gates_to(canvas, arrays, net, y_track, up=False):
    """Extends every gate of a net in poly to a Metal1 track and contacts it."""
    for array in arrays:
        for gate_net, xc in array.gates:
            if gate_net != net:
                continue
            half = array.length / 2
            edge = array.top + 0.18 if up else array.bottom - 0.18
            end = y_track + (0.15 if up else -0.15)
            canvas.box("GatPoly", xc - half, edge, xc + half, end)
            canvas.box("Metal1", xc - half + 0.02, y_track - 0.15, xc + half - 0.02, y_track + 0.15)
            canvas.cuts("Cont", xc - half + 0.07, y_track - CNT / 2, xc + half - 0.07,
                        y_track + CNT / 2, CNT, CNT_SP)


def ring(canvas, kind, x1, y1, x2, y2, walls=()):
    """Tap ring whose inner edge is the box given, with more walls across it
    at the x given: n-well taps for pMOS, substrate taps for nMOS."""
    name = "ntap1" if kind == "p" else "ptap1"
    length = f"{snap(x2 - x1 + 2 * TAP):.3f}u"
    height = f"{snap(y2 - y1):.3f}u"
    canvas.pcell(name, {"w": length, "l": f"{TAP}u"}, x1 - TAP, y1 - TAP)
    canvas.pcell(name, {"w": length, "l": f"{TAP}u"}, x1 - TAP, y2)
    for x in [x1 - TAP, *walls, x2]:
        canvas.pcell(name, {"w": f"{TAP}u", "l": height}, x, y1)
        canvas.box("Metal1", x + 0.08, y1 - TAP + 0.03, x + TAP - 0.08, y1 + 0.3)
        canvas.box("Metal1", x + 0.08, y2 - 0.3, x + TAP - 0.08, y2 + TAP - 0.03)
    if kind == "p":
        canvas.box("NWell", x1 - TAP - 0.24, y1 - TAP - 0.24, x2 + TAP + 0.24, y2 + TAP + 0.24)


def track(canvas, layer, y, x1, x2, width=TRACK):
    canvas.box(layer, x1, y - width / 2, x2, y + width / 2)


def span(arrays, net, kind="stripe"):
    xs = [x for array in arrays for n, x in (array.gates if kind == "gate" else array.stripes) if n == net]
    return min(xs) - 0.3, max(xs) + 0.3


# ----------------------------------------------------------------------------
# handover
# ----------------------------------------------------------------------------
# Channel tracks, each list in order away from its row. A gate track is
# Metal1 inside the ring and leaves it on Metal2; a stripe track is Metal3.
HANDOVER_TRACKS = {
    "p_gate": ["ENA", "IB", "VPH", "TP", "OUT", "VSWP", "VNH"],
    "p_down": ["IB", "BN", "YH", "YL", "TP", "XH", "XL", "SPH", "SPL"],
    "n_up":   ["BN", "XH", "XL", "TN", "YH", "YL", "SNH", "SNL"],
    "n_gate": ["BN", "VNH", "TN", "OUT", "VSWN", "VPH"],
}

# Metal4 lanes right of the rings, left to right. A lane lands on every
# track of its net and, for a rail, on that rail's bus.
HANDOVER_LANES = ["IB", "BN", "TP", "TN", "XH", "XL", "YH", "YL", "OUT", "VPH", "VNH"]


def handover(layout):
    canvas = Canvas(layout, "handover")
    table = HANDOVER
    tracks = HANDOVER_TRACKS

    # rows, mirrors beside the pair that they feed
    p_groups = [single(table, name) for name in ("MEN", "MB1", "MB2")]
    p_groups += mirrored(table, "MQH", "MQL") + [single(table, "MTP")]
    p_groups += [centroid(table, "MHP1", "MHP2", "TP")]
    p_groups += [single(table, name) for name in ("MPH", "MPL")]
    n_groups = [single(table, "MB3")] + mirrored(table, "MKH", "MKL") + [single(table, "MTN")]
    n_groups += [centroid(table, "MHN1", "MHN2", "TN")]
    n_groups += [single(table, name) for name in ("MNH", "MNL")]

    # pMOS row, gate channel below it, inside its ring
    p_row = place_row(canvas, p_groups, 0.0, 0.0, 1.0)
    p_gate_y = {net: -1.0 - k * GATE_PITCH for k, net in enumerate(tracks["p_gate"])}
    p_inner = (min(p_gate_y.values()) - 0.8, max(a.top for a in p_row) + 1.0)

    # middle channel, pMOS tracks above nMOS tracks
    y = p_inner[0] - TAP - 1.2
    p_track_y = {net: y - k * PITCH for k, net in enumerate(tracks["p_down"])}
    y = min(p_track_y.values()) - PITCH - 0.4
    n_track_y = {net: y - k * PITCH for k, net in enumerate(tracks["n_up"])}

    # nMOS row, gate channel above it, inside its ring
    n_inner_top = min(n_track_y.values()) - 1.2 - TAP
    n_gate_y = {net: n_inner_top - 0.8 - k * GATE_PITCH for k, net in enumerate(tracks["n_gate"])}
    n_top = min(n_gate_y.values()) - 1.0
    n_row = place_row(canvas, n_groups, 0.0, n_top, 1.0, top=True)
    n_bottom = min(array.bottom for array in n_row)
    n_inner_bottom = n_bottom - 1.0
    right = max(array.right for array in p_row + n_row) + 3.0

    # the track lists must hold exactly the nets that the rows draw
    for name, row, kind, rail in (("p_gate", p_row, "gate", None), ("p_down", p_row, "stripe", "VPH"),
                                  ("n_up", n_row, "stripe", "VNH"), ("n_gate", n_row, "gate", None)):
        drawn = {net for array in row
                 for net, _ in (array.gates if kind == "gate" else array.stripes) if net != rail}
        if drawn != set(tracks[name]):
            sys.exit(f"core.py: channel {name} lists {sorted(tracks[name])}, the row draws {sorted(drawn)}")
    for net in {net for names in tracks.values() for net in names}:
        if sum(names.count(net) for names in tracks.values()) > 1 and net not in HANDOVER_LANES:
            sys.exit(f"core.py: {net} is in more than one channel but has no lane")

    # guard rings
    ring(canvas, "p", -1.5, p_inner[0], right, p_inner[1])
    ring(canvas, "n", -1.5, n_inner_bottom, right, n_inner_top)
    canvas.box("ThickGateOx", -0.7, -0.7, max(a.right for a in p_row) + 0.7,
               max(a.top for a in p_row) + 0.7)
    canvas.box("ThickGateOx", -0.7, n_bottom - 0.7, max(a.right for a in n_row) + 0.7, n_top + 0.7)

    lane_x = {net: right + TAP + 2.0 + k * 1.5 for k, net in enumerate(HANDOVER_LANES)}
    landings = {net: [] for net in HANDOVER_LANES}

    def land(net, layer, y, x_start):
        """A track from x_start to its lane, or a labelled pin where it has none."""
        if net in lane_x:
            x = lane_x[net]
            track(canvas, layer, y, x_start, x + 0.3, 0.3 if layer == "Metal2" else TRACK)
            stack(canvas, layer, "Metal4", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
            landings[net].append(y)
        else:
            end = right + TAP + 1.0
            track(canvas, layer, y, x_start, end, 0.3 if layer == "Metal2" else TRACK)
            canvas.label(layer, end - 0.2, y, net)

    # gates: poly to Metal1 tracks, out of the ring on Metal2
    exit_x = right - 1.0
    for row, gate_y, up in ((p_row, p_gate_y, False), (n_row, n_gate_y, True)):
        for net, y in gate_y.items():
            gates_to(canvas, row, net, y, up)
            track(canvas, "Metal1", y, span(row, net, "gate")[0], exit_x + 0.3, 0.3)
            stack(canvas, "Metal1", "Metal2", exit_x - 0.3, y - 0.15, exit_x + 0.3, y + 0.15)
            land(net, "Metal2", y, exit_x)

    # sources and drains to their Metal3 tracks
    for row, track_y, up in ((p_row, p_track_y, False), (n_row, n_track_y, True)):
        for net, y in track_y.items():
            stripes_to(canvas, row, net, y, up=up)
            land(net, "Metal3", y, span(row, net)[0])

    # rail buses above and below the rings
    top_y = p_inner[1] + TAP + 1.2
    bottom_y = n_inner_bottom - TAP - 1.2
    for row, net, y, up in ((p_row, "VPH", top_y, True), (n_row, "VNH", bottom_y, False)):
        stripes_to(canvas, row, net, y, up=up)
        track(canvas, "Metal3", y, span(row, net)[0], lane_x[net] + 0.3, 1.0)
        stack(canvas, "Metal3", "Metal4", lane_x[net] - 0.3, y - 0.2, lane_x[net] + 0.3, y + 0.2)
        landings[net].append(y)

    # rings tied where the rail stripes cross them
    for row, net, y in ((p_row, "VPH", p_inner[1] + TAP / 2), (n_row, "VNH", n_inner_bottom - TAP / 2)):
        for array in row:
            for stripe_net, xc in array.stripes:
                if stripe_net == net:
                    canvas.cuts("Via1", xc - VIA / 2, y - 0.3, xc + VIA / 2, y + 0.3)

    # lanes
    for net, x in lane_x.items():
        ys = landings[net]
        canvas.box("Metal4", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        canvas.label("Metal4", x, (min(ys) + max(ys)) / 2, net)
    return canvas.cell


# ----------------------------------------------------------------------------
# outstage
# ----------------------------------------------------------------------------
# Every output device may carry the whole peak output current, the low ones
# too: a late handover at high frequency leaves the low device driving past
# VSW, up to its rail into 16 ohm.
PEAK_MA     = 75.0
BUS_METALS  = 3                       # Metal3 to Metal5, one outline
BUS         = math.ceil(PEAK_MA / (BUS_METALS * 2.0))
OUT_STRIPE  = 0.50                    # Metal2 stripe of an output finger
OVERLAP     = 2.0                     # stripe under its bus, Via2 filled
CHANNEL     = 1.2                     # ring or bus to the nearest track


def split(table, name, replica):
    """An output device in two halves with its replica finger between them."""
    kind, w, l, ng, drain, gate, source = table[name]
    first = ng // 2
    halves = []
    for count in (first, ng - first):
        stripes = [source if k % 2 == 0 else drain for k in range(count + 1)]
        halves.append((kind, w / ng, l, [gate] * count, stripes))
    return [halves[0], single(table, replica), halves[1]]


def windows(canvas, groups, y, top, stripe):
    """Places each window's arrays; returns the arrays, the window edges and
    the x where each window's gate leaves on Metal2."""
    arrays, edges, exits = [], [], []
    x = 0.0
    for window in groups:
        placed = place_row(canvas, window, x + 1.5, y, 1.5, top, stripe)
        arrays.append(placed)
        exits.append(placed[-1].right + 1.5)
        edges.append((x, placed[-1].right + 3.0))
        x = placed[-1].right + 3.0 + TAP
    return arrays, edges, exits


def to_bus(canvas, arrays, net, bus, up):
    """Each stripe of a net on Metal2 into a bus (y range), Via2 in the overlap."""
    low, high = bus
    inside = (low, low + OVERLAP) if up else (high - OVERLAP, high)
    for array in arrays:
        edge = array.top if up else array.bottom
        for stripe_net, xc in array.stripes:
            if stripe_net != net:
                continue
            half = array.stripe / 2
            canvas.box("Metal2", xc - half, edge, xc + half, inside[1] if up else inside[0])
            canvas.cuts("Via2", xc - half + 0.05, inside[0] + 0.1, xc + half - 0.05, inside[1] - 0.1)


def to_track(canvas, arrays, net, y_track, up):
    for array in arrays:
        edge = array.top if up else array.bottom
        for stripe_net, xc in array.stripes:
            if stripe_net != net:
                continue
            half = array.stripe / 2
            canvas.box("Metal2", xc - half, edge, xc + half, y_track + (0.2 if up else -0.2))
            canvas.cuts("Via2", xc - VIA / 2, y_track - VIA / 2, xc + VIA / 2, y_track + VIA / 2)


def bus(canvas, x1, y1, x2, y2):
    """Metal3 to Metal5 on one outline; cuts kept clear of the edges so that
    buses may abut."""
    for metal in ("Metal3", "Metal4", "Metal5"):
        canvas.box(metal, x1, y1, x2, y2)
    for via in ("Via3", "Via4"):
        canvas.cuts(via, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3, VIA, 1.0)


def tie(canvas, x, y):
    """Via1 from a Metal2 lane onto a ring corner."""
    canvas.cuts("Via1", x - VIA / 2, y - 0.3, x + VIA / 2, y + 0.3)


def stage(canvas, table, high, y):
    """One push-pull stage from the bottom up: nMOS rail bus, nMOS row, its
    channel, OUT bus, pMOS channel, pMOS row, pMOS rail bus."""
    p_name, n_name = ("MPH", "MNH") if high else ("MPL", "MNL")
    p_groups = [split(table, p_name, "MR" + p_name[1:])]
    n_groups = [split(table, n_name, "MR" + n_name[1:])]
    if high:
        p_groups.append([single(table, "MKU")])
        n_groups.append([single(table, "MKD")])
    p_rail, n_rail = table[p_name][6], table[n_name][6]
    p_tracks = ["ISU", table[p_name][5]] + (["VNL", "VNH"] if high else [])
    n_tracks = ["ISD", table[n_name][5]] + (["VPL", "VPH"] if high else [])
    p_height = max(group[1] for window in p_groups for group in window)
    n_height = max(group[1] for window in n_groups for group in window)

    # nMOS rail bus, ring and row, outputs on top
    place = {}
    place[n_rail] = (y, y + BUS)
    n_inner_bottom = y + BUS + 1.5 + TAP
    n_top = n_inner_bottom + 1.0 + n_height
    n_windows, n_edges, n_exits = windows(canvas, n_groups, n_top, True, OUT_STRIPE)
    n_gate_y = n_top + 0.8
    n_inner_top = n_gate_y + 0.8

    # channels and the OUT bus between the rows
    y = n_inner_top + TAP + CHANNEL
    n_track_y = {}
    for net in n_tracks:
        n_track_y[net] = y
        y += PITCH
    place["OUT"] = (y - PITCH + CHANNEL, y - PITCH + CHANNEL + BUS)
    y = place["OUT"][1] + CHANNEL
    p_track_y = {}
    for net in p_tracks:
        p_track_y[net] = y
        y += PITCH
    p_inner_bottom = y - PITCH + CHANNEL + TAP
    p_gate_y = p_inner_bottom + 0.8
    p_bottom = p_gate_y + 1.0
    p_windows, p_edges, p_exits = windows(canvas, p_groups, p_bottom, False, OUT_STRIPE)
    p_inner_top = p_bottom + p_height + 1.0
    place[p_rail] = (p_inner_top + TAP + 1.5, p_inner_top + TAP + 1.5 + BUS)

    # guard rings, one wall between each pair of windows
    for kind, edges, inner in (("p", p_edges, (p_inner_bottom, p_inner_top)),
                               ("n", n_edges, (n_inner_bottom, n_inner_top))):
        ring(canvas, kind, edges[0][0], inner[0], edges[-1][1], inner[1],
             [edge[1] for edge in edges[:-1]])
    canvas.box("ThickGateOx", 0.8, p_bottom - 0.7, p_edges[-1][1] - 0.8, p_inner_top - 0.3)
    canvas.box("ThickGateOx", 0.8, n_inner_bottom + 0.3, n_edges[-1][1] - 0.8, n_gate_y - 0.3)

    # gates: poly to one Metal1 track a window, then to the channel on Metal2
    exits = {}
    for rows, row_exits, gate_y, track_y, up in ((p_windows, p_exits, p_gate_y, p_track_y, False),
                                                 (n_windows, n_exits, n_gate_y, n_track_y, True)):
        for window, exit_x in zip(rows, row_exits):
            net = window[0].gates[0][0]
            exits[net] = exit_x
            gates_to(canvas, window, net, gate_y, up)
            track(canvas, "Metal1", gate_y, window[0].left, exit_x + 0.3, 0.3)
            stack(canvas, "Metal1", "Metal2", exit_x - 0.3, gate_y - 0.15, exit_x + 0.3, gate_y + 0.15)
            canvas.box("Metal2", exit_x - 0.3, min(gate_y, track_y[net]) - 0.2,
                       exit_x + 0.3, max(gate_y, track_y[net]) + 0.2)
            canvas.cuts("Via2", exit_x - VIA / 2, track_y[net] - VIA / 2, exit_x + VIA / 2,
                        track_y[net] + VIA / 2)

    # output and rail stripes into their buses, sense and clamp stripes to tracks
    p_rows = [array for window in p_windows for array in window]
    n_rows = [array for window in n_windows for array in window]
    to_bus(canvas, p_rows, "OUT", place["OUT"], False)
    to_bus(canvas, n_rows, "OUT", place["OUT"], True)
    to_bus(canvas, p_rows, p_rail, place[p_rail], True)
    to_bus(canvas, n_rows, n_rail, place[n_rail], False)
    to_track(canvas, p_rows, "ISU", p_track_y["ISU"], False)
    to_track(canvas, n_rows, "ISD", n_track_y["ISD"], True)
    if high:
        to_track(canvas, p_rows, "VNH", p_track_y["VNH"], False)
        to_track(canvas, n_rows, "VPH", n_track_y["VPH"], True)

        # rings tied where the high rail stripes cross them
        for row, net, y_tie in ((p_windows[0], "VPH", p_inner_top + TAP / 2),
                                (n_windows[0], "VNH", n_inner_bottom - TAP / 2)):
            for array in row:
                for stripe_net, xc in array.stripes:
                    if stripe_net == net:
                        tie(canvas, xc, y_tie)

    # where each channel track starts: its leftmost stripe or gate exit
    starts = dict(exits)
    for array in p_rows + n_rows:
        for net, xc in array.stripes:
            if net in p_tracks + n_tracks:
                starts[net] = min(starts.get(net, xc), xc)

    right = max(p_edges[-1][1], n_edges[-1][1]) + TAP
    corners = {"p": p_inner_top + TAP / 2, "n": n_inner_top + TAP / 2}
    return {"bus": place, "tracks": {**n_track_y, **p_track_y}, "exits": exits, "starts": starts,
            "right": right, "corners": corners, "top": place[p_rail][1]}


def outstage(layout):
    canvas = Canvas(layout, "outstage")
    table = OUTSTAGE

    # low stage below the high stage
    low = stage(canvas, table, False, 0.0)
    high = stage(canvas, table, True, low["top"] + 1.5)
    buses = {**low["bus"], **high["bus"]}
    out_low, out_high = low["bus"]["OUT"], high["bus"]["OUT"]
    right = max(low["right"], high["right"])

    # lanes right of the rings: sense nets between the stages, clamp nets
    # from the high stage's channels to their buses
    lane_nets = ["ISU", "ISD", "VNL", "VPL", "VNH", "VPH"]
    lane_x = {net: right + 2.0 + k * 1.5 for k, net in enumerate(lane_nets)}
    for net in ("ISU", "ISD"):
        ys = [low["tracks"][net], high["tracks"][net]]
        canvas.box("Metal2", lane_x[net] - 0.3, min(ys) - 0.2, lane_x[net] + 0.3, max(ys) + 0.2)
        for part, y_track in zip((low, high), ys):
            track(canvas, "Metal3", y_track, part["starts"][net] - 0.3, lane_x[net] + 0.3)
            canvas.cuts("Via2", lane_x[net] - VIA / 2, y_track - VIA / 2, lane_x[net] + VIA / 2,
                        y_track + VIA / 2)
        canvas.label("Metal3", lane_x[net], ys[1], net)
    for net in ("VNL", "VPL", "VNH", "VPH"):
        y_track = high["tracks"][net]
        low_y, high_y = buses[net]
        near, far = (low_y, low_y + OVERLAP) if low_y > y_track else (high_y - OVERLAP, high_y)
        canvas.box("Metal2", lane_x[net] - 0.3, min(y_track - 0.2, near), lane_x[net] + 0.3,
                   max(y_track + 0.2, far))
        canvas.cuts("Via2", lane_x[net] - 0.25, near + 0.1, lane_x[net] + 0.25, far - 0.1)
        track(canvas, "Metal3", y_track, high["starts"][net] - 0.3, lane_x[net] + 0.3)
        canvas.cuts("Via2", lane_x[net] - VIA / 2, y_track - VIA / 2, lane_x[net] + VIA / 2,
                    y_track + VIA / 2)

    # buses: the rails span both stages' lanes, OUT joins on the left
    left = -TAP - 2.0
    bus_right = max(lane_x.values()) + 1.5
    for net in ("VPH", "VNH", "VPL", "VNL"):
        low_y, high_y = buses[net]
        bus(canvas, left, low_y, bus_right, high_y)
        canvas.label("Metal3", left + 1.0, (low_y + high_y) / 2, net)
    link = left - 1.0 - BUS
    bus(canvas, link, out_low[1], left - 1.0, out_high[0])
    for low_y, high_y in (out_low, out_high):
        bus(canvas, link, low_y, lane_x["ISU"] - 1.0, high_y)
    canvas.label("Metal3", link + BUS / 2, (out_low[1] + out_high[0]) / 2, "OUT")

    # low stage rings tied to the high rails on Metal2 left of the rows
    for net, x, corner in (("VPH", -0.795, low["corners"]["p"]), ("VNH", -0.205, low["corners"]["n"])):
        low_y, high_y = buses[net]
        canvas.box("Metal2", x - 0.175, corner - 0.4, x + 0.175, high_y)
        canvas.cuts("Via2", x - VIA / 2, low_y + 0.1, x + VIA / 2, high_y - 0.1)
        tie(canvas, x, corner)

    # gate lanes, nulling resistors, then the Miller capacitors in one column
    gates = ["GPH", "GPL", "GNL", "GNH"]
    gate_lane = {net: bus_right + 1.5 + k * 1.2 for k, net in enumerate(gates)}
    res_x = max(gate_lane.values()) + 2.5
    cap_x = res_x + 4.0
    pitch = max(l for _, l, _, _ in CAPACITORS.values()) + 2.0
    middle = (out_low[1] + out_high[0]) / 2
    order = ["CNH", "CNL", "CPL", "CPH"]
    cap_y = {name: middle + (k - 2) * pitch + 0.95 for k, name in enumerate(order)}
    canvas.box("Metal4", cap_x - 0.6, cap_y["CNH"] - 0.6, cap_x + 10.0,
               cap_y["CPH"] + CAPACITORS["CPH"][1] + 0.6)

    # OUT to the plates on Metal1 under the lanes; it carries the capacitor current only
    strap_y = (out_high[0] + out_high[1]) / 2
    strap_x = lane_x["ISU"] - 1.6
    stack(canvas, "Metal1", "Metal3", strap_x - 0.5, strap_y - 0.5, strap_x + 0.5, strap_y + 0.5)
    canvas.box("Metal1", strap_x - 0.5, strap_y - 0.5, cap_x + 1.5, strap_y + 0.5)
    stack(canvas, "Metal1", "Metal4", cap_x + 0.3, strap_y - 0.5, cap_x + 1.5, strap_y + 0.5)

    gate_y = {"GPH": high["tracks"]["GPH"], "GNH": high["tracks"]["GNH"],
              "GPL": low["tracks"]["GPL"], "GNL": low["tracks"]["GNL"]}
    exits = {**low["exits"], **high["exits"]}
    for name in order:
        w, l, _, _ = CAPACITORS[name]
        y0 = cap_y[name]
        canvas.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, cap_x, y0)
        stack(canvas, "Metal4", "Metal5", cap_x - 0.55, y0, cap_x - 0.15, y0 + l)

        # top plate out on TopMetal1 at the edge away from OUT, down to the resistor
        upper = y0 > middle
        y_land = y0 + l - 3.0 if upper else y0 + 3.0
        canvas.box("TopMetal1", res_x - 0.5, y_land - 1.0, cap_x + 1.0, y_land + 1.0)
        stack(canvas, "Metal2", "Metal5", res_x, y_land - 0.5, res_x + 1.0, y_land + 0.5)
        canvas.cuts("TopVia1", res_x + 0.29, y_land - 0.21, res_x + 0.71, y_land + 0.21, 0.42, 0.42)
        rw, rl, gate, _ = RESISTORS["RZ" + name[1:]]
        r_y = y_land - 2.0 - rl if upper else y_land + 2.5
        canvas.pcell("rppd", {"w": f"{rw}u", "l": f"{rl}u", "b": 0, "Calculate": "R"}, res_x, r_y)
        near, far = (r_y + rl + 0.28, r_y - 0.28) if upper else (r_y - 0.28, r_y + rl + 0.28)
        canvas.box("Metal2", res_x + 0.3, min(near, y_land), res_x + 0.7, max(near, y_land))
        stack(canvas, "Metal1", "Metal2", res_x + 0.1, near - 0.15, res_x + 0.9, near + 0.15)

        # gate side to its lane, the lane to the gate track
        lane = gate_lane[gate]
        canvas.box("Metal1", lane - 0.3, far - 0.15, res_x + 0.9, far + 0.15)
        stack(canvas, "Metal1", "Metal2", lane - 0.3, far - 0.15, lane + 0.3, far + 0.15)
        canvas.box("Metal2", lane - 0.3, min(far, gate_y[gate]) - 0.2, lane + 0.3,
                   max(far, gate_y[gate]) + 0.2)
        canvas.cuts("Via2", lane - VIA / 2, gate_y[gate] - VIA / 2, lane + VIA / 2, gate_y[gate] + VIA / 2)
        track(canvas, "Metal3", gate_y[gate], exits[gate] - 0.3, lane + 0.3)
        canvas.label("Metal3", lane, gate_y[gate], gate)

    return canvas.cell


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def picture(layout, cells, path):
    """Both cells side by side, drawn with the PDK's layer colours."""
    sheet = layout.create_cell("core_view")
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        sheet.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.active_cellview().cell = sheet

    # cuts hidden, so the metal floorplan reads
    cuts = {LAYERS[name][0] for name in ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1")} | {129}
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current()
        if properties.source_layer in cuts:
            properties.visible = False
            view.set_layer_properties(entry, properties)
        entry.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 700)


def main():
    os.makedirs(OUT_DIR, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cells = [outstage(layout), handover(layout)]
    for cell in cells:
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        path = os.path.join(OUT_DIR, f"{cell.name}.gds")
        layout.write(path, options)
        print("core.py: wrote", path)
    picture(layout, cells, PNG)
    print("core.py: wrote", PNG)


main()
