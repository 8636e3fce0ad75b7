import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sielay import request as requests

POLY = (66, 20)
POLY_RESISTOR = (66, 13)
XHIGH_IMPLANT = (79, 20)
TAP = (65, 44)
P_IMPLANT = (94, 20)
LICON = (66, 44)
CAPM = (89, 44)

# conductors from li1 up, each joined to the next by the cut layer between them
METALS = (
    ("li1", (67, 20)),
    ("mcon", (67, 44)),
    ("met1", (68, 20)),
    ("via1", (68, 44)),
    ("met2", (69, 20)),
    ("via2", (69, 44)),
    ("met3", (70, 20)),
    ("via3", (70, 44)),
    ("met4", (71, 20)),
    ("via4", (71, 44)),
    ("met5", (72, 20)),
)

# label and pin purposes of each metal
LABELS = {
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
    "met5": ((72, 5), (72, 16)),
}

RING_NET = "vss"
RING_LAYERS = ("tap", "li1", "met1")
LISTED = 3

# half side of the spot marking a body's centre, in database units
SPOT = 5

# the drawing grid, in database units of 1 nm
GRID_DBU = 5


class InputError(Exception):
    pass


@dataclass
class Stripe:
    number: int
    x: float
    polygon: db.Polygon
    body: db.Region
    heads: list = field(default_factory=list)
    ends: list = field(default_factory=list)
    unit: str | None = None
    dummy: bool = False
    traced: bool = True

    def where(self):
        return f"stripe {self.number} (x = {self.x:.2f} um)"


@dataclass
class Result:
    cell: str
    rows: list
    failures: list

    @property
    def passed(self):
        return not self.failures


def load_request(path):
    path = Path(path)
    if not path.exists():
        raise InputError(f"{path}: no such spec file")
    try:
        return requests.load(path)
    except requests.RequestError as error:
        raise InputError(str(error)) from None


def load_spec(path):
    spec = load_request(path)
    if isinstance(spec, requests.ResistorArrayRequest):
        return spec.cell, spec
    array = getattr(spec, "resistors", None)
    if not isinstance(array, requests.ResistorArrayRequest):
        raise InputError(f"{path}: the request for {spec.cell} holds no resistor array to check")
    return spec.cell, array


def read_gds(path, cell):
    path = Path(path)
    if not path.exists():
        raise InputError(f"{path}: no such GDS file")
    if not path.is_file():
        raise InputError(f"{path}: is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise InputError(f"{path}: cannot be read as GDS ({reason})") from None
    tops = [top.name for top in layout.top_cells()]
    if not tops:
        raise InputError(f"{path}: holds no cell")
    if len(tops) > 1:
        raise InputError(f"{path}: has {len(tops)} top cells ({', '.join(sorted(tops))}), expected only {cell}")
    if tops[0] != cell:
        raise InputError(f"{path}: the top cell is {tops[0]}, not the spec's cell {cell}")
    top = layout.top_cell()

    # flat, so a head left floating inside its generator cell is a net of its own
    top.flatten(-1, True)
    return layout, top


class Extraction:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def layer(spec, name):
            return self.l2n.make_layer(layout.layer(*spec), name)

        self.poly = layer(POLY, "poly")
        self.marker = layer(POLY_RESISTOR, "poly_resistor")
        self.implant = layer(XHIGH_IMPLANT, "xhigh_implant")
        self.p_implant = layer(P_IMPLANT, "p_implant")

        # the resistor body never conducts, so only the poly outside the marker is wired
        self.head = self.poly - self.marker
        self.l2n.register(self.head, "head")
        self.tap = layer(TAP, "tap")
        licon = layer(LICON, "licon")
        self.metals = {name: layer(spec, name) for name, spec in METALS}

        # a bridge capacitor over the stripes: via3 on its plate reaches the top plate, not the metal3 under it
        capm = layer(CAPM, "capm")
        via3 = self.metals["via3"]
        on_plate = via3 & capm
        plain = via3 - capm
        self.l2n.register(on_plate, "via3_plate")
        self.l2n.register(plain, "via3_plain")

        # connectivity
        conductors = [self.head, self.tap, licon, capm, on_plate, plain] + [
            region for name, region in self.metals.items() if name != "via3"]
        for region in conductors:
            self.l2n.connect(region)
        self.l2n.connect(self.head, licon)
        self.l2n.connect(self.tap, licon)
        self.l2n.connect(licon, self.metals["li1"])
        stack = [name for name, _ in METALS]
        for lower, upper in zip(stack, stack[1:]):
            if "via3" not in (lower, upper):
                self.l2n.connect(self.metals[lower], self.metals[upper])
        self.l2n.connect(self.metals["met3"], plain)
        self.l2n.connect(plain, self.metals["met4"])
        self.l2n.connect(capm, on_plate)
        self.l2n.connect(on_plate, self.metals["met4"])
        for metal, purposes in LABELS.items():
            for number, spec in enumerate(purposes):
                texts = self.l2n.make_text_layer(layout.layer(*spec), f"{metal}_text_{number}")
                self.l2n.connect(self.metals[metal], texts)
        self.l2n.extract_netlist()

    def net(self, region, polygon):
        """Key and label names of the net under a polygon of a wired layer."""
        point = inside_point(polygon)
        net = self.l2n.probe_net(region, point)
        if net is None:
            return None, frozenset()
        names = frozenset(name for name in net.name.split(",") if name) if net.name else frozenset()
        return net.cluster_id, names

    def um(self, value):
        return value * self.dbu


def inside_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


def find_stripes(extraction):
    marker = extraction.marker
    stripes = extraction.poly.merged().interacting(marker).interacting(extraction.implant)
    found = []
    for polygon in stripes.each():
        region = db.Region(polygon)
        found.append((polygon, region & marker, extraction.head.interacting(region)))
    found.sort(key=lambda item: (item[0].bbox().left, item[0].bbox().bottom))

    placed = []
    for number, (polygon, body, heads) in enumerate(found, start=1):
        ordered = sorted(heads.each(), key=lambda head: head.bbox().bottom)
        placed.append(Stripe(number, extraction.um(polygon.bbox().left), polygon, body, ordered))
    return placed


def check_ring(extraction, stripes, failures):
    """Closure and enclosure of the p+ ring on tap, li1 and met1; returns the rows and the ring's net."""
    ring = (extraction.tap & extraction.p_implant).merged()
    # the tap loop must hold whole stripes; li1 and met1 carry the dummy straps over the heads, so
    # their loops are only asked to go around each body's centre
    whole = db.Region()
    centres = db.Region()
    by_box = {}
    for stripe in stripes:
        whole.insert(stripe.polygon)
        centre = stripe.body.bbox().center()
        spot = db.Box(centre, centre).enlarged(SPOT, SPOT)
        centres.insert(spot)
        by_box[stripe.polygon.bbox()] = stripe
        by_box[spot] = stripe

    if ring.is_empty():
        failures.append("guard ring missing: no p+ tap (65/44 with 94/20) in the layout")
        return {"closed": "no", "enclosing": "no"}, None

    # the tap loop enclosing the most stripes is the ring
    loop = None
    best = -1
    for polygon in ring.each():
        if polygon.holes() == 0:
            continue
        enclosed = whole.inside(db.Region(polygon).holes()).count()
        if enclosed > best:
            loop, best = polygon, enclosed

    closed = []
    enclosing = True
    if loop is not None:
        candidates = db.Region(loop)
    else:
        span = whole.bbox()
        candidates = db.Region([polygon for polygon in ring.each() if span.inside(polygon.bbox())])
        if candidates.is_empty():
            candidates = ring
    ring_net = extraction.net(extraction.tap, next(iter(candidates.each())))[0]

    for name in RING_LAYERS:
        if name == "tap":
            pieces, inner = ring, whole
        else:
            pieces, inner = extraction.metals[name].merged().interacting(candidates), centres
        outside = None
        for polygon in pieces.each():
            if polygon.holes() == 0:
                continue
            left = inner.not_inside(db.Region(polygon).holes())
            if outside is None or left.count() < outside.count():
                outside = left
        if outside is None:
            failures.append(f"guard ring is open on {name}: no closed {name} loop around the array")
            continue
        closed.append(name)
        if not outside.is_empty():
            enclosing = False
            strays = {by_box[polygon.bbox()].number: by_box[polygon.bbox()] for polygon in outside.each()}
            strays = [strays[number] for number in sorted(strays)]
            failures.append(f"guard ring on {name} does not enclose {listed(strays)}")

    rows = {
        "closed": "yes" if len(closed) == len(RING_LAYERS) else f"no (closed on {', '.join(closed) or 'none'})",
        "enclosing": "yes" if enclosing and len(closed) == len(RING_LAYERS) else "no",
    }
    return rows, ring_net


def listed(stripes):
    if not stripes:
        return "every stripe"
    names = ", ".join(stripe.where() for stripe in stripes[:LISTED])
    more = len(stripes) - LISTED
    return names + (f" and {more} more" if more > 0 else "")


def trace(extraction, stripes, ring_net, failures):
    """Group the stripes into units through their unlabelled straps; returns the units left to right."""

    def terminal(key, names):
        return bool(names) or key == ring_net

    # heads to nets
    nodes = {}
    for stripe in stripes:
        if len(stripe.heads) != 2:
            stripe.traced = False
            failures.append(f"{stripe.where()} cannot be traced: it has {len(stripe.heads)} contact heads, not 2")
            continue
        for side, head in zip(("bottom", "top"), stripe.heads):
            key, names = extraction.net(extraction.head, head)
            stripe.ends.append((side, key, names))
            if not terminal(key, names):
                nodes.setdefault(key, []).append((stripe, side))

    # straps: an unlabelled node joins exactly two stripes
    parent = {stripe.number: stripe.number for stripe in stripes}

    def root(number):
        while parent[number] != number:
            parent[number] = parent[parent[number]]
            number = parent[number]
        return number

    for members in nodes.values():
        distinct = {stripe.number: stripe for stripe, _ in members}
        if len(members) == 2 and len(distinct) == 2:
            first, second = distinct
            parent[root(first)] = root(second)
            continue
        for stripe in distinct.values():
            stripe.traced = False
        if len(members) == 1:
            ((stripe, side),) = members
            failures.append(f"{stripe.where()} cannot be traced: its {side} head reaches no labelled net")
        elif len(distinct) == 1:
            failures.append(f"{members[0][0].where()} cannot be traced: both heads reach one unlabelled node")
        else:
            failures.append(f"{listed(list(distinct.values()))} share one unlabelled node, so no unit can be traced")

    groups = {}
    for stripe in stripes:
        groups.setdefault(root(stripe.number), []).append(stripe)

    # each group is a unit between two labelled ends, or a dummy
    units = []
    for members in groups.values():
        if not all(stripe.traced for stripe in members):
            for stripe in members:
                stripe.traced = False
            continue
        ends = [(key, names) for stripe in members for _, key, names in stripe.ends if terminal(key, names)]
        if len(ends) != 2:
            for stripe in members:
                stripe.traced = False
            failures.append(f"{listed(members)} cannot be traced: they form a loop with no labelled end")
            continue
        if len(members) == 1 and all(key == ring_net or RING_NET in names for key, names in ends):
            members[0].dummy = True
            continue
        units.append((members, ends))
    units.sort(key=lambda unit: unit[0][0].number)
    return units


def name_units(request, units, failures):
    by_nets = {}
    for unit in request.units:
        by_nets.setdefault(frozenset(unit.nets), []).append(unit.name)

    found = []
    for members, ends in units:
        span = members_span(members)
        labels = []
        for key, names in ends:
            if len(names) > 1:
                labels = None
                failures.append(f"{span} reach a net with several labels ({', '.join(sorted(names))})")
                break
            labels.append(next(iter(names)) if names else RING_NET)
        if labels is None:
            for stripe in members:
                stripe.traced = False
            continue
        names = by_nets.get(frozenset(labels), [])
        if not names:
            failures.append(f"{span} join {labels[0]} and {labels[1]}, which no unit of the request does")
            name = f"{labels[0]}-{labels[1]}"
        elif len(names) > 1:
            failures.append(f"{span} join {labels[0]} and {labels[1]}, which several units do ({', '.join(names)})")
            name = "|".join(names)
        else:
            name = names[0]
        for stripe in members:
            stripe.unit = name
        found.append((name, members))
    return found


def members_span(members):
    numbers = [stripe.number for stripe in members]
    if len(numbers) == 1:
        return f"stripe {numbers[0]}"
    return f"stripes {', '.join(str(number) for number in numbers)}"


def check_order(request, found, failures):
    expected = list(request.order)
    names = [name for name, _ in found]

    for name, members in found:
        if len(members) != request.stripes_per_unit:
            failures.append(f"unit {name} has {len(members)} stripes, {request.stripes_per_unit} expected")
        numbers = [stripe.number for stripe in members]
        if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
            failures.append(f"unit {name} is not placed in adjacent stripes ({members_span(members)})")

    matched = True
    for position in range(max(len(expected), len(names))):
        want = expected[position] if position < len(expected) else "nothing"
        got = names[position] if position < len(names) else "nothing"
        if want != got:
            matched = False
            failures.append(f"order differs at unit position {position + 1}: expected {want}, found {got}")
    return matched


def count_dummies(request, stripes, failures):
    left = 0
    for stripe in stripes:
        if not stripe.dummy:
            break
        left += 1
    right = 0
    for stripe in reversed(stripes):
        if not stripe.dummy or right == len(stripes) - left:
            break
        right += 1

    for end, count in (("left", left), ("right", right)):
        if count != request.dummies:
            failures.append(f"dummies at the {end} end: {count} found, {request.dummies} expected")
    inner = [stripe for stripe in stripes[left:len(stripes) - right] if stripe.dummy]
    if inner:
        failures.append(f"dummy {listed(inner)} stands among the units")
    return left, right


def check(spec_path, gds_path):
    spec = load_request(spec_path)
    if isinstance(spec, requests.MimArrayRequest):
        return check_mim(spec, *read_gds(gds_path, spec.cell))
    if isinstance(spec, requests.PnpTileRequest):
        return check_pnp(spec, *read_gds(gds_path, spec.cell))
    cell, request = load_spec(spec_path)
    layout, top = read_gds(gds_path, cell)
    extraction = Extraction(layout, top)
    failures = []

    stripes = find_stripes(extraction)
    expected = 2 * request.dummies + len(request.order) * request.stripes_per_unit
    if len(stripes) != expected:
        failures.append(f"stripes found: {len(stripes)}, {expected} expected")
    if not stripes:
        return Result(cell, [("stripes found", 0, expected, "fail")], failures)

    if request.ring:
        ring, ring_net = check_ring(extraction, stripes, failures)
    else:
        ring, ring_net = {"closed": "not requested", "enclosing": "not requested"}, None

    units = trace(extraction, stripes, ring_net, failures)
    found = name_units(request, units, failures)
    untraced = [stripe for stripe in stripes if not stripe.traced]
    left, right = count_dummies(request, stripes, failures)

    if untraced:
        order = "not compared"
    else:
        order = "yes" if check_order(request, found, failures) else "no"

    rows = [
        ("stripes found", len(stripes), expected),
        ("stripes traced", len(stripes) - len(untraced), len(stripes)),
        ("units", len(found), len(request.order)),
        ("dummies left", left, request.dummies),
        ("dummies right", right, request.dummies),
        ("ring closed", ring["closed"], "yes" if request.ring else "not requested"),
        ("ring enclosing", ring["enclosing"], "yes" if request.ring else "not requested"),
        ("order match", order, "yes"),
    ]
    return Result(cell, [(item, got, want, "pass" if str(got) == str(want) else "fail") for item, got, want in rows], failures)


# MiM array and pnp tile

DIFF = (65, 20)
VIA3 = (70, 44)

# the substrate ring's width as the generators draw it
RING_WIDTH = 0.5


class Wiring:
    """Nets of a flat layout from diffusion and tap up to metal5, with the MiM top plate on via3."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def layer(spec, name):
            return self.l2n.make_layer(layout.layer(*spec), name)

        self.diff = layer(DIFF, "diff")
        self.tap = layer(TAP, "tap")
        self.p_implant = layer(P_IMPLANT, "p_implant")
        self.capm = layer(CAPM, "capm")
        licon = layer(LICON, "licon")
        self.metals = {name: layer(spec, name) for name, spec in METALS}

        # via3 on a capacitor joins its top plate to metal4 and does not touch the metal3 under it
        via3 = self.metals.pop("via3")
        on_plate = via3 & self.capm
        plain = via3 - self.capm
        self.l2n.register(on_plate, "via3_plate")
        self.l2n.register(plain, "via3_plain")

        for region in [self.diff, self.tap, licon, self.capm, on_plate, plain] + list(self.metals.values()):
            self.l2n.connect(region)
        self.l2n.connect(self.diff, licon)
        self.l2n.connect(self.tap, licon)
        self.l2n.connect(licon, self.metals["li1"])
        stack = ["li1", "mcon", "met1", "via1", "met2", "via2", "met3"]
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.metals[lower], self.metals[upper])
        self.l2n.connect(self.metals["met3"], plain)
        self.l2n.connect(plain, self.metals["met4"])
        self.l2n.connect(self.capm, on_plate)
        self.l2n.connect(on_plate, self.metals["met4"])
        self.l2n.connect(self.metals["met4"], self.metals["via4"])
        self.l2n.connect(self.metals["via4"], self.metals["met5"])
        for metal, purposes in LABELS.items():
            for number, spec in enumerate(purposes):
                texts = self.l2n.make_text_layer(layout.layer(*spec), f"{metal}_text_{number}")
                self.l2n.connect(self.metals[metal], texts)
        self.l2n.extract_netlist()

    def names(self, region, point):
        """Label names of the net of a wired layer at a point; None where the layer is absent."""
        net = self.l2n.probe_net(region, point)
        if net is None:
            return None
        return frozenset(name for name in net.name.split(",") if name) if net.name else frozenset()

    def um(self, value):
        return round(value * self.dbu, 3)


def grid(centres):
    """Rows from the top and columns from the left of a set of points, by their distinct coordinates."""
    columns = sorted({x for x, _ in centres})
    rows = sorted({y for _, y in centres}, reverse=True)
    return rows, columns


def check_frame(wiring, spots, net, failures, what):
    """The substrate ring: on tap, li1 and met1, the band of the ring's width inside the tap's outline
    must be one loop with a single opening around every spot, and the tap must be on the net."""
    ring = (wiring.tap & wiring.p_implant).merged()
    if ring.is_empty():
        failures.append("substrate ring missing: no p+ tap (65/44 with 94/20) in the layout")
        return "no", "none"
    outline = ring.bbox()
    width = int(round(RING_WIDTH / wiring.dbu))
    frame = db.Region(outline) - db.Region(outline.enlarged(-width, -width))
    points = db.Region([db.Box(point, point).enlarged(SPOT, SPOT) for point in spots])

    closed = []
    for name, region in (("tap", ring), ("li1", wiring.metals["li1"]), ("met1", wiring.metals["met1"])):
        band = (region & frame).merged()
        found = False
        for polygon in band.each():
            for hole in range(polygon.holes()):
                opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if points.inside(opening).count() == points.count():
                    found = True
        if found:
            closed.append(name)
        else:
            failures.append(f"substrate ring is open on {name}: no closed {name} loop around every {what}")

    # the ring's net, read on its tap at the outline's lower-left corner
    corner = db.Point(outline.left + width // 2, outline.bottom + width // 2)
    names = wiring.names(wiring.tap, corner)
    on = ", ".join(sorted(names)) if names else "unlabelled"
    if names and net in names:
        on = net
    else:
        failures.append(f"substrate ring is on net {on}, not {net}")
    return ("yes" if len(closed) == 3 else f"no (closed on {', '.join(closed) or 'none'})"), on


def check_mim(request, layout, top):
    wiring = Wiring(layout, top)
    failures = []
    ring = 1 if request.dummy_ring else 0
    rows_wanted = len(request.order) + 2 * ring
    columns_wanted = len(request.order[0]) + 2 * ring
    expected = []
    for row in range(rows_wanted):
        line = []
        for column in range(columns_wanted):
            inner = (row - ring, column - ring)
            border = not (0 <= inner[0] < len(request.order) and 0 <= inner[1] < len(request.order[0]))
            line.append("dummy" if border else request.order[inner[0]][inner[1]])
        expected.append(line)
    wanted = rows_wanted * columns_wanted

    # capacitors and their plates' nets
    plates = list(wiring.capm.merged().each())
    found = {}
    for polygon in plates:
        point = inside_point(polygon)
        centre = polygon.bbox().center()
        top_names = wiring.names(wiring.capm, point) or frozenset()
        bottom_names = wiring.names(wiring.metals["met3"], point) or frozenset()
        name = None
        for group in request.groups:
            if group.top in top_names and group.bottom in bottom_names:
                name = group.name
        if name is None and requests.MIM_DUMMY_NET in top_names and requests.MIM_DUMMY_NET in bottom_names:
            name = "dummy"
        if name is None:
            shown = lambda names: ", ".join(sorted(names)) or "unlabelled"
            name = f"top {shown(top_names)} / bottom {shown(bottom_names)}"
        found[(centre.x, centre.y)] = name
    if len(plates) != wanted:
        failures.append(f"capacitors found: {len(plates)}, {wanted} expected")

    rows, columns = grid(found)
    placed = {}
    order = "yes"
    if len(rows) != rows_wanted or len(columns) != columns_wanted:
        failures.append(f"the capacitors stand in {len(rows)} rows and {len(columns)} columns, "
                        f"{rows_wanted} and {columns_wanted} expected")
        order = "not compared"
    else:
        placed = {(rows.index(y), columns.index(x)): name for (x, y), name in found.items()}

    # dummy ring
    border = [(r, c) for r in range(rows_wanted) for c in range(columns_wanted) if expected[r][c] == "dummy"]
    dummies = sum(1 for place in border if placed.get(place) == "dummy")
    if placed and dummies != len(border):
        missing = [place for place in border if placed.get(place) != "dummy"]
        where = ", ".join(f"row {r + 1}, column {c + 1}" for r, c in missing[:LISTED])
        more = len(missing) - LISTED
        failures.append(f"dummy ring incomplete: {dummies} of {len(border)} dummies found; none at {where}"
                        + (f" and {more} more" if more > 0 else ""))

    # order of the units
    if placed:
        for r in range(rows_wanted):
            for c in range(columns_wanted):
                want, got = expected[r][c], placed.get((r, c), "nothing")
                if want != got and want != "dummy":
                    order = "no"
                    failures.append(f"order differs at row {r + 1}, column {c + 1}: expected {want}, found {got}")

    # drawn centroids of the two groups, on the 5 nm grid
    centroid = {}
    for group in request.groups:
        points = [(x, y) for (x, y), name in found.items() if name == group.name]
        if points:
            centroid[group.name] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    centred = "not compared"
    if len(centroid) == 2:
        (first, a), (second, b) = centroid.items()
        centred = "yes" if abs(a[0] - b[0]) <= GRID_DBU and abs(a[1] - b[1]) <= GRID_DBU else "no"
        if centred == "no":
            failures.append(f"drawn centroids differ: {first} at ({wiring.um(a[0])}, {wiring.um(a[1])}) um, "
                            f"{second} at ({wiring.um(b[0])}, {wiring.um(b[1])}) um")

    spots = [db.Point(int(x), int(y)) for x, y in found]
    closed, net = check_frame(wiring, spots, requests.MIM_DUMMY_NET, failures, "capacitor")

    rows_table = [
        ("capacitors found", len(plates), wanted),
        ("dummies in the ring", dummies, len(border)),
        ("order match", order, "yes"),
        ("centroids equal", centred, "yes"),
        ("ring closed", closed, "yes"),
        ("ring net", net, requests.MIM_DUMMY_NET),
    ]
    return Result(request.cell, [(item, got, want, "pass" if str(got) == str(want) else "fail")
                                 for item, got, want in rows_table], failures)


def check_pnp(request, layout, top):
    wiring = Wiring(layout, top)
    failures = []
    nets = {"unit": request.unit_emitter, "group": request.group_emitter}
    emitters = list((wiring.diff & wiring.p_implant).merged().each())
    wanted = sum(len(row) for row in request.placement)
    if len(emitters) != wanted:
        failures.append(f"emitters found: {len(emitters)}, {wanted} expected")

    found = {}
    for polygon in emitters:
        centre = polygon.bbox().center()
        names = wiring.names(wiring.diff, inside_point(polygon)) or frozenset()
        role = [place for place, net in nets.items() if net in names]
        found[(centre.x, centre.y)] = role[0] if len(role) == 1 else (", ".join(sorted(names)) or "unlabelled")

    rows, columns = grid(found)
    side = len(request.placement)
    centre_place = (side // 2, side // 2)
    placement = "yes"
    unit_at = "not found"
    if len(rows) != side or len(columns) != side:
        failures.append(f"the emitters stand in {len(rows)} rows and {len(columns)} columns, {side} and {side} expected")
        placement = "not compared"
    else:
        placed = {(rows.index(y), columns.index(x)): role for (x, y), role in found.items()}
        units = [place for place, role in placed.items() if role == "unit"]
        if units:
            unit_at = "centre" if units == [centre_place] else ", ".join(f"row {r + 1}, column {c + 1}" for r, c in sorted(units))
        if unit_at != "centre":
            where = f"found at {unit_at}" if units else "no emitter is on its net"
            failures.append(f"the unit emitter ({request.unit_emitter}) is not alone in the centre: {where}")
        for r in range(side):
            for c in range(side):
                want, got = request.placement[r][c], placed.get((r, c), "nothing")
                if want != got:
                    placement = "no"
                    failures.append(f"placement differs at row {r + 1}, column {c + 1}: expected {want} ({nets[want]}), found {got}")

    spots = [db.Point(int(x), int(y)) for x, y in found]
    closed, net = check_frame(wiring, spots, request.collector, failures, "emitter")
    rows_table = [
        ("emitters found", len(emitters), wanted),
        ("unit emitter at", unit_at, "centre"),
        ("placement match", placement, "yes"),
        ("ring closed", closed, "yes"),
        ("ring net", net, request.collector),
    ]
    return Result(request.cell, [(item, got, want, "pass" if str(got) == str(want) else "fail")
                                 for item, got, want in rows_table], failures)


def table(rows):
    header = ("item", "found", "expected", "result")
    lines = [header] + [tuple(str(value) for value in row) for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip() for line in lines]


def report_text(spec, gds, result=None, error=None):
    title = f"layout check of {result.cell}" if result is not None else "layout check"
    lines = [f"{title}, {spec} against {gds}", ""]
    if result is not None:
        lines += table(result.rows) + [""]
        lines += [f"fail: {failure}" for failure in result.failures]
    if error is not None:
        lines.append(f"error: {error}")
    verdict = "PASS" if result is not None and result.passed and error is None else "FAIL"
    lines.append(f"verdict: {verdict}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielay.layout_check")
    parser.add_argument("spec", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--report", type=Path)
    args = parser.parse_args(argv)

    result = None
    error = None
    try:
        result = check(args.spec, args.gds)
    except InputError as problem:
        error = str(problem)

    if args.report is not None:
        try:
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(report_text(args.spec, args.gds, result, error))
        except OSError as problem:
            print(f"error: {args.report}: cannot be written ({problem.strerror or problem})")
            error = error or "report not written"

    if error is not None:
        print(f"error: {error}")
        print("layout check FAIL")
        return 2
    for line in table(result.rows):
        print(line)
    for failure in result.failures:
        print(f"fail: {failure}")
    print(f"layout check {'PASS' if result.passed else 'FAIL'}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
