# ============================================================================
# density.py : current density of drawn output paths
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from meas.report import MeasureError

# ----------------------------------------------------------------------------
# Kit limits
# ----------------------------------------------------------------------------
# DC current density from the kit's technology LEF, in mA per um of width for
# metals and mA per cut for vias. Cont has no figure there, so it is not checked.
METALS = [
    ("Metal1",    (8, 0),   1.0),
    ("Metal2",    (10, 0),  2.0),
    ("Metal3",    (30, 0),  2.0),
    ("Metal4",    (50, 0),  2.0),
    ("Metal5",    (67, 0),  2.0),
    ("TopMetal1", (126, 0), 15.0),
]
CUTS = [
    ("Via1",    (19, 0),  0.4),
    ("Via2",    (29, 0),  0.4),
    ("Via3",    (49, 0),  0.4),
    ("Via4",    (66, 0),  0.4),
    ("TopVia1", (125, 0), 1.4),
]
CUT_NAMES = {name for name, _, _ in CUTS}
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
TEXT_DATATYPE = 25


@dataclass
class Section:
    net: str
    layer: str
    where: tuple
    size: float          # narrowest width in um, or cuts
    current_ma: float
    allowed_ma: float

    @property
    def ratio(self):
        return self.current_ma / self.allowed_ma

    def describe(self):
        x, y = self.where
        unit = "cuts" if self.layer in CUT_NAMES else "um"
        return (f"{self.net} {self.layer} at ({x:.2f}, {y:.2f}): {self.size:g} {unit}, "
                f"{self.current_ma:.3g} mA of {self.allowed_ma:.3g} mA")


# ----------------------------------------------------------------------------
# Reading and net tracing
# ----------------------------------------------------------------------------
def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path} is not a readable layout: {error}") from None
    tops = list(layout.each_top_cell())
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise MeasureError(f"{path} has no cell {cell}")
        return layout, top
    if len(tops) != 1:
        raise MeasureError(f"{path} has {len(tops)} top cells, not one")
    return layout, layout.cell(tops[0])


class Tracer:
    """Nets of the drawn conductors, named by the labels on the metals."""

    def __init__(self, layout, top):
        self.layout = layout
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        def layer(spec, name):
            index = layout.find_layer(*spec)
            if index is None:
                return self.l2n.make_layer(name)
            return self.l2n.make_layer(index, name)

        activ = layer(ACTIV, "activ")
        poly = layer(GATPOLY, "poly")
        self.diffusion = activ - poly
        self.l2n.register(self.diffusion, "diffusion")
        self.channels = activ & poly
        self.poly = poly
        cont = layer(CONT, "cont")
        self.cont = cont
        self.metals = {name: layer(spec, name) for name, spec, _ in METALS}
        self.cuts = {name: layer(spec, name) for name, spec, _ in CUTS}

        self.l2n.connect(self.diffusion)
        self.l2n.connect(poly)
        self.l2n.connect(cont)
        self.l2n.connect(self.diffusion, cont)
        self.l2n.connect(poly, cont)
        self.l2n.connect(cont, self.metals["Metal1"])
        names = [name for name, _, _ in METALS]
        for lower, cut, upper in zip(names, [name for name, _, _ in CUTS], names[1:]):
            self.l2n.connect(self.metals[lower])
            self.l2n.connect(self.cuts[cut])
            self.l2n.connect(self.metals[lower], self.cuts[cut])
            self.l2n.connect(self.cuts[cut], self.metals[upper])
        self.l2n.connect(self.metals[names[-1]])
        for name, spec, _ in METALS:
            index = layout.find_layer(spec[0], TEXT_DATATYPE)
            if index is not None:
                text = self.l2n.make_text_layer(index, name + "_text")
                self.l2n.connect(self.metals[name], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise MeasureError(f"no circuit {top.name} after net tracing")

    def net(self, name):
        net = self.circuit.net_by_name(name)
        if net is None:
            raise MeasureError(f"no net labelled {name}")
        return net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, layer, True)

    def net_at(self, layer, point):
        net = self.l2n.probe_net(layer, kdb.Point(point.x, point.y))
        return net.expanded_name() if net is not None else None


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
def narrowest(polygon):
    """Narrowest section of one polygon, in dbu, and where it is."""
    region = kdb.Region(polygon)
    box = polygon.bbox()
    low, high = 1, min(box.width(), box.height()) + 1
    if not region.width_check(high, False, kdb.Metrics.Projection).is_empty():
        high = max(box.width(), box.height()) + 1
    # smallest d with a width violation under d is the narrowest width plus one
    while low < high:
        middle = (low + high) // 2
        if region.width_check(middle + 1, False, kdb.Metrics.Projection).is_empty():
            low = middle + 1
        else:
            high = middle
    pairs = region.width_check(low + 1, False, kdb.Metrics.Projection)
    where = box.center()
    for pair in pairs.each():
        where = pair.bbox().center()
        break
    return low, where


class Locator:
    """Which polygon of a list holds a point, by a coarse grid of boxes."""

    def __init__(self, polygons, grid=5000):
        self.polygons = polygons
        self.grid = grid
        self.cells = {}
        for index, polygon in enumerate(polygons):
            box = polygon.bbox()
            for i in range(box.left // grid, box.right // grid + 1):
                for j in range(box.bottom // grid, box.top // grid + 1):
                    self.cells.setdefault((i, j), []).append(index)

    def find(self, point):
        for index in self.cells.get((point.x // self.grid, point.y // self.grid), []):
            if self.polygons[index].inside(point):
                return index
        return None


# ----------------------------------------------------------------------------
# Current shares
# ----------------------------------------------------------------------------
def finger_currents(tracer, devices, out_net):
    """Current of one finger for each gate net of an output device: its peak
    over the fingers whose drain is the output."""
    fingers = [(channel, tracer.net_at(tracer.poly, channel.bbox().center()))
               for channel in tracer.channels.each_merged()]
    diffusion = tracer.diffusion
    counts = {gate: 0 for gate in devices}
    for channel, gate in fingers:
        if gate not in devices:
            continue
        sides = diffusion.interacting(kdb.Region(channel).sized(1))
        nets = {tracer.net_at(tracer.diffusion, side.bbox().center()) for side in sides.each()}
        if out_net in nets:
            counts[gate] += 1
    missing = [gate for gate, count in counts.items() if count == 0]
    if missing:
        raise MeasureError(f"no finger of {', '.join(missing)} drives {out_net}")
    per_finger = {gate: devices[gate] / counts[gate] for gate in devices}
    return fingers, per_finger, counts


def stripe_currents(tracer, net, fingers, per_finger):
    """Each diffusion piece of a net with the current of the fingers beside it.
    Sources and drains alternate, so an inner stripe collects two fingers."""
    pieces = list(tracer.shapes(net, tracer.diffusion).each_merged())
    currents = []
    channel_region = {}
    for channel, gate in fingers:
        if gate in per_finger:
            channel_region.setdefault(gate, kdb.Region()).insert(channel)
    for piece in pieces:
        grown = kdb.Region(piece).sized(1)
        current = 0.0
        for gate, region in channel_region.items():
            current += per_finger[gate] * region.interacting(grown).count()
        currents.append(current)
    return pieces, currents


# ----------------------------------------------------------------------------
# Sections of one net
# ----------------------------------------------------------------------------
def net_sections(tracer, net_name, peak_ma, fingers, per_finger):
    net = tracer.net(net_name)
    dbu = tracer.dbu
    diffusion, stripe_ma = stripe_currents(tracer, net, fingers, per_finger)

    # pieces of each metal, and the stripes that feed each from below
    names = [name for name, _, _ in METALS]
    limits = {name: limit for name, _, limit in METALS}
    pieces = {name: list(tracer.shapes(net, tracer.metals[name]).each_merged()) for name in names}
    cont_cuts = list(tracer.shapes(net, tracer.cont).each_merged())
    fed = {}
    below = Locator(diffusion)
    above = Locator(pieces["Metal1"])
    fed["Metal1"] = [set() for _ in pieces["Metal1"]]
    for cut in cont_cuts:
        centre = cut.bbox().center()
        low, high = below.find(centre), above.find(centre)
        if low is not None and high is not None:
            fed["Metal1"][high].add(low)

    sections = []
    links = {}
    for (lower, upper), (cut_name, _, cut_limit) in zip(zip(names, names[1:]), CUTS):
        cuts = list(tracer.shapes(net, tracer.cuts[cut_name]).each_merged())
        find_low, find_high = Locator(pieces[lower]), Locator(pieces[upper])
        fed[upper] = [set() for _ in pieces[upper]]
        joined = {}
        for cut in cuts:
            centre = cut.bbox().center()
            low, high = find_low.find(centre), find_high.find(centre)
            if low is None or high is None:
                continue
            fed[upper][high] |= fed[lower][low]
            joined.setdefault((low, high), []).append(centre)
        links[cut_name] = (lower, upper, cut_limit, joined)

    def current(layer, index):
        return min(peak_ma, sum(stripe_ma[s] for s in fed[layer][index]))

    # a piece on the same outline as the one below it, tied by vias, shares
    # its current with it in proportion to the allowed current of each
    stack_of = {}
    for cut_name, (lower, upper, _, joined) in links.items():
        if lower == "Metal1":
            continue
        for low, high in joined:
            same = (kdb.Region(pieces[lower][low]) ^ kdb.Region(pieces[upper][high])).is_empty()
            if same and fed[lower][low] == fed[upper][high]:
                group = stack_of.get((lower, low), [(lower, low)])
                group.append((upper, high))
                for member in group:
                    stack_of[member] = group

    widths = {}
    for layer in names:
        for index, polygon in enumerate(pieces[layer]):
            if current(layer, index) <= 0.0:
                continue
            widths[layer, index] = narrowest(polygon)

    # Metal1 on its own contacted diffusion passes its current straight up
    # through the Via1 cuts above it, which are checked instead.
    diffusion_region = kdb.Region()
    for piece in diffusion:
        diffusion_region.insert(piece)
    landing = set()
    for index, polygon in enumerate(pieces["Metal1"]):
        if (kdb.Region(polygon) - diffusion_region).is_empty():
            landing.add(index)

    done = set()
    for (layer, index), (width, where) in widths.items():
        if (layer, index) in done or (layer == "Metal1" and index in landing):
            continue
        group = stack_of.get((layer, index), [(layer, index)])
        done.update(group)
        allowed = sum(limits[member_layer] * widths[member_layer, member][0] * dbu
                      for member_layer, member in group)
        narrowest_member = min(group, key=lambda member: widths[member][0])
        label = "+".join(member_layer for member_layer, _ in group)
        width_um, point = widths[narrowest_member][0] * dbu, widths[narrowest_member][1]
        sections.append(Section(net_name, label, (point.x * dbu, point.y * dbu), round(width_um, 3),
                                current(layer, index), allowed))

    # via arrays: what the lower piece carries up, or its share of a stack
    for cut_name, (lower, upper, cut_limit, joined) in links.items():
        for (low, high), centres in joined.items():
            carried = current(lower, low)
            if carried <= 0.0:
                continue
            group = stack_of.get((lower, low))
            if group is not None and (upper, high) in group:
                capacity = {member: limits[member[0]] * widths[member][0] for member in group}
                upper_share = sum(value for member, value in capacity.items()
                                  if names.index(member[0]) > names.index(lower))
                carried *= upper_share / sum(capacity.values())
            x = sum(point.x for point in centres) / len(centres) * dbu
            y = sum(point.y for point in centres) / len(centres) * dbu
            sections.append(Section(net_name, cut_name, (x, y), len(centres), carried,
                                    cut_limit * len(centres)))
    return sections


def measure(path, devices, nets, out_net="OUT", cell=None):
    """Every section of the given nets with its share of the peak current.
    devices: gate net of each output device and its peak current in mA.
    nets: peak current in mA that each net may carry in all."""
    layout, top = read(path, cell)
    tracer = Tracer(layout, top)
    fingers, per_finger, counts = finger_currents(tracer, devices, out_net)
    sections = []
    for net, peak in nets.items():
        found = net_sections(tracer, net, peak, fingers, per_finger)
        if not found:
            raise MeasureError(f"net {net} carries no output current in {path}")
        sections += found
    return sections, counts


def worst(sections):
    if not sections:
        raise MeasureError("no section was measured")
    return max(sections, key=lambda section: section.ratio)


def netlist_fingers(path, gates, out_net="OUT"):
    """Fingers of each gate net with a terminal on the output, from an
    extracted netlist of MOS instances, each counted m times."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path} is not readable: {error}") from None
    counts = {gate: 0 for gate in gates}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or not words[5].lower().endswith("mos"):
            continue
        drain, gate, source = words[1:4]
        if gate in counts and out_net in (drain, source):
            multiplier = [word[2:] for word in words[6:] if word.lower().startswith("m=")]
            try:
                counts[gate] += int(multiplier[-1]) if multiplier else 1
            except ValueError:
                raise MeasureError(f"{path}: unreadable multiplier in {line.strip()}") from None
    return counts
