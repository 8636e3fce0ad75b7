"""Coupling capacitance of a drawn layout's own wiring, from the kit's Magic extraction coefficients."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"

# conductors by Magic's plane name: drawing layer and label layer; active stands for the substrate taps alone
CONDUCTORS = {
    "active": ((65, 44), None),
    "locali": ((67, 20), (67, 5)),
    "metal1": ((68, 20), (68, 5)),
    "metal2": ((69, 20), (69, 5)),
    "metal3": ((70, 20), (70, 5)),
    "metal4": ((71, 20), (71, 5)),
    "metal5": ((72, 20), (72, 5)),
}
CUTS = {
    (66, 44): ("active", "locali"),
    (67, 44): ("locali", "metal1"),
    (68, 44): ("metal1", "metal2"),
    (69, 44): ("metal2", "metal3"),
    (70, 44): ("metal3", "metal4"),
    (71, 44): ("metal4", "metal5"),
}
# a via3 cut over the MiM plate joins the plate to metal4, not metal3 to metal4
CAPM = (89, 44)
PLATE_CUT = (70, 44)

# device layers whose capacitance the kit's models carry; a layout with them is refused
DEVICE_LAYERS = {(66, 20): "poly", (65, 20): "diffusion"}

# Magic's type groups in the kit's cap rules, by plane; rules to nwell,pwell are the substrate's, which
# defaultareacap and defaultperimeter give
TYPES = {
    "allactive": "active", "allactivenonfet": "active", "allli": "locali", "allm1": "metal1", "allm2": "metal2",
    "allm3": "metal3", "allm4": "metal4", "allm5": "metal5",
}
WIRES = ("locali", "metal1", "metal2", "metal3", "metal4", "metal5")

# Magic's fringe decay: the share of an edge's fringe that falls within d of it is (2/pi) atan(k c d),
# with c the pair's area coefficient in aF/um^2
DECAY = 0.02

ATTO = 1e-18


class WiringError(ValueError):
    pass


@dataclass
class Coefficients:
    """The nominal cap rules of the kit's Magic extraction style, in aF/um^2, aF/um and um."""
    halo: float
    order: dict
    area: dict
    perimeter: dict
    sidewall: dict
    overlap: dict
    sideoverlap: dict

    def pair_overlap(self, one, other):
        return self.overlap.get((one, other), self.overlap.get((other, one)))


def tech_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set, so the kit's Magic technology file cannot be found")
    path = Path(root) / TECH
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    return path


def _value(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise WiringError(f"{path}: line {number}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{path}: line {number}: {text} is not a capacitance")
    return value


def read_coefficients(path=None):
    """The extract section's nominal cap rules for the conductors above; a rule that cannot be read fails."""
    path = Path(path) if path else tech_path()
    lines = path.read_text(errors="replace").splitlines()
    found = Coefficients(halo=None, order={}, area={}, perimeter={}, sidewall={}, overlap={}, sideoverlap={})
    inside = False
    nominal = True
    for number, raw in enumerate(lines, start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        key, args = words[0], words[1:]
        if key == "variants":
            variants = " ".join(args)
            nominal = variants == "*" or "()" in variants.split(",")
            continue
        if not nominal:
            continue
        if key == "sidehalo":
            found.halo = _value(args[0], path, number) if len(args) == 1 else None
            if found.halo is None:
                raise WiringError(f"{path}: line {number}: sidehalo takes one value")
        elif key == "planeorder":
            if len(args) != 2:
                raise WiringError(f"{path}: line {number}: planeorder takes a plane and a number")
            found.order[args[0]] = int(_value(args[1], path, number))
        elif key in ("defaultareacap", "defaultperimeter", "defaultsidewall", "defaultoverlap", "defaultsideoverlap"):
            _rule(found, key, args, path, number)
    if not inside:
        raise WiringError(f"{path} has no extract section")

    missing = []
    if found.halo is None:
        missing.append("sidehalo")
    missing += [f"planeorder {plane}" for plane in CONDUCTORS if plane not in found.order]
    for table, name in ((found.area, "defaultareacap"), (found.perimeter, "defaultperimeter"),
                        (found.sidewall, "defaultsidewall")):
        missing += [f"{name} of {plane}" for plane in WIRES if plane not in table]
    for upper in WIRES:
        for lower in CONDUCTORS:
            if found.order.get(lower, 99) < found.order.get(upper, -1) and (upper, lower) not in found.overlap:
                missing.append(f"defaultoverlap of {upper} over {lower}")
    if missing:
        raise WiringError(f"{path}: the nominal cap rules lack {', '.join(missing)}")
    return found


def _rule(found, key, args, path, number):
    if key == "defaultsidewall":
        if len(args) not in (3, 4):
            raise WiringError(f"{path}: line {number}: defaultsidewall takes types, plane, value and an offset")
        plane = TYPES.get(args[0])
        if plane:
            offset = _value(args[3], path, number) if len(args) == 4 else 0.0
            found.sidewall[plane] = (_value(args[2], path, number), offset)
        return
    if key in ("defaultareacap", "defaultperimeter"):
        if len(args) not in (3, 5):
            raise WiringError(f"{path}: line {number}: {key} takes types, plane and a value")
        plane = TYPES.get(args[0])
        if plane and len(args) == 3:
            (found.area if key == "defaultareacap" else found.perimeter)[plane] = _value(args[2], path, number)
        return
    if len(args) != 5:
        raise WiringError(f"{path}: line {number}: {key} takes two types with their planes and a value")
    one, other = TYPES.get(args[0]), TYPES.get(args[2])
    if one and other:
        (found.overlap if key == "defaultoverlap" else found.sideoverlap)[one, other] = _value(args[4], path, number)


# nets of the drawn layout

def _top(layout, cell):
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise WiringError(f"the layout has {len(tops)} top cells; name the one to read")
        return tops[0]
    if not layout.has_cell(cell):
        raise WiringError(f"the layout has no cell {cell}")
    return layout.cell(cell)


def read_layout(path, cell=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WiringError(f"{path} cannot be read: {error}") from None
    return layout, _top(layout, cell)


def nets(layout, top, substrate):
    """{plane: {net: merged Region}} of every conductor, nets named by their labels; the taps' net is the
    substrate."""
    for (number, datatype), name in DEVICE_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty():
            raise WiringError(f"{top.name} holds {name}, whose capacitance this computation does not model")

    def layer(spec):
        index = layout.find_layer(*spec)
        return index if index is not None else layout.layer(*spec)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {plane: l2n.make_layer(layer(spec), plane) for plane, (spec, _) in CONDUCTORS.items()}
    labels = {plane: l2n.make_text_layer(layer(label), f"{plane}_label")
              for plane, (_, label) in CONDUCTORS.items() if label}
    capm = l2n.make_layer(layer(CAPM), "capm")
    for plane, region in drawn.items():
        l2n.connect(region)
        if plane in labels:
            l2n.connect(region, labels[plane])
    for spec, (lower, upper) in CUTS.items():
        cut = l2n.make_layer(layer(spec), f"cut_{spec[0]}_{spec[1]}")
        if spec == PLATE_CUT:
            plate_cut = cut & capm
            l2n.register(plate_cut, "plate_cut")
            cut = cut - capm
            l2n.register(cut, "wire_cut")
            l2n.connect(capm)
            l2n.connect(plate_cut)
            l2n.connect(capm, plate_cut)
            l2n.connect(plate_cut, drawn["metal4"])
        l2n.connect(cut)
        l2n.connect(drawn[lower], cut)
        l2n.connect(cut, drawn[upper])
    l2n.extract_netlist()

    found = {plane: {} for plane in CONDUCTORS}
    unnamed = []
    circuit = l2n.netlist().circuit_by_name(top.name)
    for net in circuit.each_net():
        pieces = {plane: l2n.shapes_of_net(net, region, True) for plane, region in drawn.items()}
        if all(piece.is_empty() for piece in pieces.values()):
            continue
        name = net.name
        taps = not pieces["active"].is_empty()
        if taps:
            if name and name != substrate:
                raise WiringError(f"the substrate taps of {top.name} are on net {name}, not {substrate}")
            name = substrate
        if not name:
            box = next(piece for piece in pieces.values() if not piece.is_empty()).bbox()
            unnamed.append(f"{box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f} um")
            continue
        for plane, piece in pieces.items():
            if not piece.is_empty():
                merged = found[plane].get(name, db.Region())
                found[plane][name] = (merged + piece).merged()
    if unnamed:
        raise WiringError(f"{top.name} has {len(unnamed)} conductor nets without a label, the first at {unnamed[0]}")
    return found


# the computation

@dataclass(frozen=True)
class Piece:
    plane: str
    net: str
    x1: int
    y1: int
    x2: int
    y2: int


def pieces(shapes):
    found = []
    for plane, by_net in shapes.items():
        for net, region in by_net.items():
            for polygon in region.each():
                for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    if not part.is_box():
                        raise WiringError(f"a {plane} shape of net {net} is not Manhattan at {part.bbox()}")
                    box = part.bbox()
                    found.append(Piece(plane, net, box.left, box.bottom, box.right, box.top))
    return found


class Couplings(dict):
    """{(net, net): capacitance in F}, each pair once, in name order."""

    def add(self, one, other, value):
        if one == other or value == 0:
            return
        key = tuple(sorted((one, other)))
        self[key] = self.get(key, 0.0) + value

    def between(self, one, other):
        return self.get(tuple(sorted((one, other))), 0.0)

    def of(self, net):
        return sum(value for key, value in self.items() if net in key)


def _union(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def _less(intervals, shields):
    """The parts of each interval that no shield covers."""
    found = []
    for low, high in intervals:
        start = low
        for shield_low, shield_high in shields:
            if shield_high <= start or shield_low >= high:
                continue
            if shield_low > start:
                found.append((start, shield_low))
            start = max(start, shield_high)
        if start < high:
            found.append((start, high))
    return found


def _share(decay, near, far):
    return 2 / math.pi * (math.atan(decay * far) - math.atan(decay * near))


def compute(shapes, coefficients, substrate, dbu):
    """Couplings between the nets of {plane: {net: Region}}: overlap with shielding by the planes between, sidewall
    coupling to the nearest shape on the same plane, fringe from every edge to the shapes beside it on other planes
    within the halo, and area and fringe to the substrate."""
    c = coefficients
    found = Couplings()
    unit_area = dbu * dbu
    order = {plane: c.order[plane] for plane in CONDUCTORS}

    # overlap and area
    every = {plane: db.Region() for plane in CONDUCTORS}
    for plane, by_net in shapes.items():
        for region in by_net.values():
            every[plane] += region
    for upper in WIRES:
        below = db.Region()
        for lower in CONDUCTORS:
            if order[lower] < order[upper]:
                below += every[lower]
        for lower in CONDUCTORS:
            if order[lower] >= order[upper]:
                continue
            shield = db.Region()
            for plane in CONDUCTORS:
                if order[lower] < order[plane] < order[upper]:
                    shield += every[plane]
            for one, top_region in shapes[upper].items():
                for other, bottom_region in shapes[lower].items():
                    if one != other:
                        area = ((top_region & bottom_region) - shield).area() * unit_area
                        found.add(one, other, c.overlap[upper, lower] * area * ATTO)
        for net, region in shapes[upper].items():
            if net != substrate:
                found.add(net, substrate, c.area[upper] * (region - below).area() * unit_area * ATTO)

    # edges
    parts = pieces(shapes)
    halo = round(c.halo / dbu)
    for plane in WIRES:
        for net, region in shapes[plane].items():
            for edge in region.edges().each():
                _edge(found, c, order, parts, plane, net, edge, halo, substrate, dbu)
    return found


def _frame(edge):
    """Along-edge span, the edge's offset and outward sense, and a map of a piece into (t1, t2, u1, u2)."""
    (x1, y1), (x2, y2) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
    if y1 == y2:
        sense = 1 if x1 < x2 else -1

        def place(piece):
            low, high = (piece.y1 - y1, piece.y2 - y1) if sense > 0 else (y1 - piece.y2, y1 - piece.y1)
            return piece.x1, piece.x2, low, high
        return min(x1, x2), max(x1, x2), place
    if x1 == x2:
        sense = 1 if y1 > y2 else -1

        def place(piece):
            low, high = (piece.x1 - x1, piece.x2 - x1) if sense > 0 else (x1 - piece.x2, x1 - piece.x1)
            return piece.y1, piece.y2, low, high
        return min(y1, y2), max(y1, y2), place
    raise WiringError(f"edge {edge} is neither horizontal nor vertical")


def _edge(found, c, order, parts, plane, net, edge, halo, substrate, dbu):
    start, end, place = _frame(edge)
    near = []
    for piece in parts:
        t1, t2, u1, u2 = place(piece)
        if t2 <= start or t1 >= end or u2 <= 0 or u1 >= halo:
            continue
        if piece.plane == plane and u1 < 0:
            continue
        near.append((piece, t1, t2, u1, u2))
    cuts = sorted({start, end} | {t for _, t1, t2, _, _ in near for t in (t1, t2) if start < t < end})

    side, offset = c.sidewall[plane]
    own_decay = DECAY * c.area[plane]
    for low, high in zip(cuts, cuts[1:]):
        length = (high - low) * dbu
        here = [(piece, u1, u2) for piece, t1, t2, u1, u2 in near if t1 <= low and t2 >= high]
        same = [(u1, piece.net) for piece, u1, _ in here if piece.plane == plane]
        blocker = min(same) if same else None
        reach = blocker[0] if blocker else halo

        # sidewall, counted half from each of the two facing edges
        if blocker and blocker[1] != net:
            found.add(net, blocker[1], side * length / (blocker[0] * dbu + offset) / 2 * ATTO)

        # fringe to the other planes beside the edge, less what the planes between them cover
        spans = {}
        for piece, u1, u2 in here:
            if piece.plane != plane and u1 < reach:
                spans.setdefault(piece.plane, []).append((max(u1, 0), min(u2, reach), piece.net))
        for other, items in spans.items():
            rule = c.sideoverlap.get((plane, other))
            if rule is None:
                continue
            low_order, high_order = sorted((order[plane], order[other]))
            shields = _union(interval[:2] for between, rows in spans.items()
                             if low_order < order[between] < high_order for interval in rows)
            decay = DECAY * c.pair_overlap(plane, other)
            for u1, u2, other_net in items:
                share = sum(_share(decay, a * dbu, b * dbu) for a, b in _less([(u1, u2)], shields))
                found.add(net, other_net, rule * length * share * ATTO)

        # fringe to the substrate, less what a neighbour on this plane or any plane below takes
        if net != substrate:
            below = _union(interval[:2] for other, rows in spans.items() if order[other] < order[plane] for interval in rows)
            open_share = _share(own_decay, 0, reach * dbu) if blocker else 1.0
            open_share -= sum(_share(own_decay, a * dbu, b * dbu) for a, b in below)
            found.add(net, substrate, c.perimeter[plane] * length * max(open_share, 0.0) * ATTO)


def layout_couplings(path, substrate, cell=None, coefficients=None):
    layout, top = read_layout(path, cell)
    shapes = nets(layout, top, substrate)
    return compute(shapes, coefficients or read_coefficients(), substrate, layout.dbu)


# the plate term of each MiM unit

DEVICE = "sky130_fd_pr__cap_mim_m3_1"


def _inside_point(region):
    box = next(region.each()).decompose_trapezoids(db.Polygon.TD_htrapezoids)[0].bbox()
    return box.center()


def unit_plate(layout, cell, coefficients):
    """The coupling between the two plates of one generator cell drawn alone: the metal4 over the metal3 bottom
    plate, across the cell's own MiM plate, which Magic's extraction adds to the device."""
    alone = db.Layout()
    alone.dbu = layout.dbu
    top = alone.create_cell("unit")
    top.copy_tree(cell)
    capm = db.Region(top.begin_shapes_rec(alone.layer(*CAPM)))
    metal3 = db.Region(top.begin_shapes_rec(alone.layer(*CONDUCTORS["metal3"][0])))
    if capm.is_empty() or (metal3 - capm).is_empty():
        raise WiringError(f"{cell.name} has no MiM plate over a metal3 bottom plate")
    top.shapes(alone.layer(*CONDUCTORS["metal4"][1])).insert(db.Text("top", db.Trans(_inside_point(capm))))
    top.shapes(alone.layer(*CONDUCTORS["metal3"][1])).insert(db.Text("bottom", db.Trans(_inside_point(metal3 - capm))))
    found = compute(nets(alone, top, "substrate"), coefficients, "substrate", alone.dbu)
    return found.between("top", "bottom")


def _net_at(shapes, plane, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    names = [net for net, region in shapes[plane].items() if not region.interacting(probe).is_empty()]
    if len(names) != 1:
        raise WiringError(f"{len(names)} {plane} nets at {point}")
    return names[0]


@dataclass
class Wiring:
    """The couplings of a drawn MiM array, and the part of them that lies across each unit's own plate."""
    couplings: Couplings
    plates: Couplings
    unit: float
    units: int

    def wire(self, one, other):
        return self.couplings.between(one, other) - self.plates.between(one, other)

    def pairs(self):
        return sorted(self.couplings)

    def plate_at(self, net):
        return self.plates.of(net)


def mim_wiring(path, substrate, cell=None, coefficients=None):
    coefficients = coefficients or read_coefficients()
    layout, top = read_layout(path, cell)
    shapes = nets(layout, top, substrate)
    couplings = compute(shapes, coefficients, substrate, layout.dbu)

    plates = Couplings()
    units = {}
    count = 0
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(DEVICE):
            if cell.cell_index() not in units:
                units[cell.cell_index()] = unit_plate(layout, cell, coefficients)
            centre = db.Region(cell.begin_shapes_rec(layout.layer(*CAPM))).bbox().center()
            point = iterator.trans() * iterator.inst_trans() * centre
            plates.add(_net_at(shapes, "metal4", point), _net_at(shapes, "metal3", point), units[cell.cell_index()])
            count += 1
        iterator.next()
    if not units:
        raise WiringError(f"{top.name} places no {DEVICE}")
    if len(set(units.values())) != 1:
        raise WiringError(f"{top.name} places {DEVICE} cells of more than one size")
    return Wiring(couplings, plates, next(iter(units.values())), count)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielay.wiring",
                                     description="Couplings between the nets of a MiM array's layout, in fF: all that "
                                     "the kit's cap rules give, the plate term of the units and the wiring left")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="the cell to read (default: the one top cell)")
    parser.add_argument("--substrate", default="vss", help="the net of the substrate taps (default vss)")
    args = parser.parse_args(argv)
    try:
        found = mim_wiring(args.gds, args.substrate, args.cell)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{found.units} units, plate term {found.unit * 1e15:.4f} fF each")
    print("nets computed_ff plate_ff wiring_ff")
    for one, other in found.pairs():
        print(f"{one},{other} {found.couplings.between(one, other) * 1e15:.4f} {found.plates.between(one, other) * 1e15:.4f} "
              f"{found.wire(one, other) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
