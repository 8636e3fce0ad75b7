from dataclasses import dataclass

from sielay import kit
from sielay.drawing import Box, LayoutError, snap
from sielay.request import MIM_DUMMY_NET
from sielay.resistor_array import RING, RING_GAP, draw_ring

GENERATOR = "sky130_fd_pr__cap_mim_m3_1"
MODEL = kit.model_name("cap_mim_m3_1")

# generator cell, measured from the capacitor's own edges; the bottom-plate contact is on its right
PLATE_INSET = 0.195
BOTTOM_PLAIN = 0.2
BOTTOM_CONTACT = 1.66
BOTTOM_END = 0.2
STRIP = (1.16, 1.64)
STRIP_END = 0.14

# cells 1.2 um apart keep every unrelated metal3 1.34 um from a capacitor
GAP = 1.2
CAP_SPACE = 1.34

# wiring in the channels between rows, metal4 to the top plates and metal3 to the bottom plates
METAL4_SPACE = 0.4
METAL3_SPACE = 0.4
TRUNK = 0.5
LANE = 0.5
STUB = 0.5
JOINER = 0.5
RIM = 0.005

# joiners beyond the outer capacitors' edges, the bottom-plate one past the 1.34 um from a capacitor
JOINER_OFFSET = {"top": 1.0, "bottom": 2.0}

# dummies: metal5 straps down the outer columns, metal3 along the outer rows
VIA4 = 1.18
STRAP = 1.6
BRIDGE = 0.5
OVERLAP = 0.1
TAB = 0.6
PAD = 0.5
VIA = 0.32
STACK_RISE = 0.3


@dataclass(frozen=True)
class Place:
    name: str
    group: str | None
    column: int
    row: int
    x: float
    y: float
    facing: int

    def strip(self, w):
        """The bottom-plate contact strip's metal4, from the capacitor's centre outwards."""
        near, far = (self.x + self.facing * (w / 2 + edge) for edge in STRIP)
        return min(near, far), max(near, far)

    def bottom_span(self, w):
        sides = (w / 2 + BOTTOM_PLAIN, w / 2 + BOTTOM_CONTACT)
        left, right = sides if self.facing > 0 else sides[::-1]
        return self.x - left, self.x + right


def lanes(request):
    """Heights of the top-plate trunk and the bottom-plate lane above a capacitor's centre."""
    top = request.l / 2 + STRIP_END + METAL4_SPACE + TRUNK / 2
    bottom = request.l / 2 + CAP_SPACE + LANE / 2
    return top, bottom


def pitch(request):
    """Capacitor pitch across a gap between two contacts, across a gap between two plain sides, and up."""
    contacts = request.w + 2 * BOTTOM_CONTACT + GAP
    plain = request.w + 2 * BOTTOM_PLAIN + GAP
    up = max(request.l + 2 * BOTTOM_END + GAP, request.l + 2 * (CAP_SPACE + LANE) + METAL3_SPACE)
    return snap(contacts), snap(plain), snap(up)


def places(request):
    """Every unit and dummy at its capacitor's centre; rows count from the bottom, the last row of the order.

    Odd columns are turned by 180 degrees, so that the contacts of a column pair face each other and
    an even number of columns is point-symmetric about the array's centre.
    """
    ring = 1 if request.dummy_ring else 0
    rows = list(reversed(request.order))
    columns = len(rows[0]) + 2 * ring
    count = len(rows) + 2 * ring
    contacts, plain, up = pitch(request)

    found = []
    numbers = {}
    for row in range(count):
        for column in range(columns):
            inner_row, inner_column = row - ring, column - ring
            group = None
            if 0 <= inner_row < len(rows) and 0 <= inner_column < len(rows[0]):
                group = rows[inner_row][inner_column]
            prefix = "D_" if group is None else f"C{group}_"
            index = numbers.get(prefix, 0)
            numbers[prefix] = index + 1
            x = (column // 2) * (contacts + plain) + (column % 2) * contacts
            facing = -1 if column % 2 else 1
            found.append(Place(f"{prefix}{index}", group, column, row, snap(x), snap(row * up), facing))
    return found


def ports(request, vss=MIM_DUMMY_NET):
    names = []
    for group in request.groups:
        names.extend(net for net in (group.top, group.bottom) if net not in names)
    return names + [vss]


def netlist_lines(request, vss=MIM_DUMMY_NET):
    lines = []
    for place in places(request):
        if place.group is None:
            top, bottom = vss, vss
        else:
            group = request.group(place.group)
            top, bottom = group.top, group.bottom
        lines.append(f"X{place.name} {top} {bottom} {MODEL} w={request.w:g} l={request.l:g}")
    return lines


def centroids(request):
    """Each group's drawn centroid in um."""
    found = {}
    for group in request.groups:
        members = [place for place in places(request) if place.group == group.name]
        found[group.name] = (
            sum(place.x for place in members) / len(members),
            sum(place.y for place in members) / len(members),
        )
    return found


def draw(drawing, request, vss=MIM_DUMMY_NET):
    """Draw the array with the bottom-left capacitor centred on the origin; returns its places."""
    w, l = request.w, request.l
    first, second = request.groups

    # turned columns sit on an uneven pitch, which can move one group's centroid
    (first_x, first_y), (second_x, second_y) = centroids(request).values()
    if abs(first_x - second_x) > 1e-6 or abs(first_y - second_y) > 1e-6:
        raise LayoutError(
            f"{request.cell}: the groups' drawn centroids differ ({first_x:.3f}, {first_y:.3f} um against "
            f"{second_x:.3f}, {second_y:.3f} um) because every second column is turned and set on a wider pitch; "
            "a point-symmetric order with an even number of columns keeps them together"
        )

    placed = places(request)
    units = [place for place in placed if place.group is not None]
    dummies = [place for place in placed if place.group is None]
    row_y = {place.row: place.y for place in placed}

    # capacitors
    params = (("w", f"{w:g}"), ("l", f"{l:g}"), ("nx", 1), ("ny", 1))
    size = (w + BOTTOM_PLAIN + BOTTOM_CONTACT, l + 2 * BOTTOM_END)
    shift = (BOTTOM_CONTACT - BOTTOM_PLAIN) / 2
    for place in placed:
        rotate = 0 if place.facing > 0 else 180
        drawing.device(GENERATOR, params, place.name, place.x + place.facing * shift, place.y, size, rotate=rotate)

    # the first group is wired in the channels above its units and joined on the left, the second below
    # and on the right, so that a point-symmetric order gives both groups the same wiring
    side = {first.name: 1, second.name: -1}
    top_lane, bottom_lane = lanes(request)
    left = min(place.x for place in placed) - w / 2
    right = max(place.x for place in placed) + w / 2
    joiner_x = {
        first.name: {plate: left - offset for plate, offset in JOINER_OFFSET.items()},
        second.name: {plate: right + offset for plate, offset in JOINER_OFFSET.items()},
    }
    shared = first.bottom == second.bottom
    plates = (("top", "metal4", top_lane, TRUNK), ("bottom", "metal3", bottom_lane, LANE))

    # stubs at each capacitor's centre, the bottom-plate stub under the top-plate one
    for place in units:
        sign = side[place.group]
        edges = {"top": l / 2 - PLATE_INSET - RIM, "bottom": l / 2 + BOTTOM_END - RIM}
        for plate, layer, lane, width in plates:
            low, high = sorted((place.y + sign * edges[plate], place.y + sign * (lane + width / 2)))
            drawing.paint(layer, Box(place.x - STUB / 2, low, place.x + STUB / 2, high))

    # one trunk and one lane per row, all of one length whatever the order: each runs from its own joiners
    # across the array and stops short of the other group's top-plate joiner
    heights = {}
    for group in request.groups:
        sign = side[group.name]
        other = second if group is first else first
        for plate, layer, lane, width in plates:
            found = heights.setdefault(plate, {}).setdefault(group.name, [])
            own = joiner_x[group.name][plate] - sign * JOINER / 2
            stop = joiner_x[other.name]["top"] - sign * (JOINER / 2 + METAL4_SPACE)
            if plate == "bottom" and shared:
                own = joiner_x[first.name]["bottom"] - JOINER / 2
                stop = joiner_x[second.name]["bottom"] + JOINER / 2
            x1, x2 = sorted((own, stop))
            for row in sorted({place.row for place in units if place.group == group.name}):
                y = row_y[row] + sign * lane
                drawing.paint(layer, Box(x1, y - width / 2, x2, y + width / 2))
                found.append(y)

    # joiners carry the ports
    for group in request.groups:
        for plate, layer, lane, width in plates:
            found = heights[plate][group.name]
            if plate == "bottom" and shared:
                found = heights[plate][first.name] + heights[plate][second.name]
            x = joiner_x[group.name][plate]
            joiner = Box(x - JOINER / 2, min(found) - width / 2, x + JOINER / 2, max(found) + width / 2)
            drawing.paint(layer, joiner)
            if not (plate == "bottom" and shared and group is second):
                drawing.label(getattr(group, plate), layer, joiner, port=True)

    # dummies: top plate bridged to the contact strip, metal3 along the outer rows
    at = {(place.column, place.row): place for place in dummies}
    outer_rows = (min(row_y), max(row_y))
    for place in dummies:
        strip = place.strip(w)
        plate = (place.x - w / 2 + PLATE_INSET + RIM, place.x + w / 2 - PLATE_INSET - RIM)
        if place.facing > 0:
            bridge = Box(plate[1], place.y - BRIDGE / 2, strip[0] + OVERLAP, place.y + BRIDGE / 2)
        else:
            bridge = Box(strip[1] - OVERLAP, place.y - BRIDGE / 2, plate[0], place.y + BRIDGE / 2)
        drawing.paint("metal4", bridge)
        beside = at.get((place.column + 1, place.row))
        if beside and place.row in outer_rows:
            gap = (place.bottom_span(w)[1], beside.bottom_span(w)[0])
            drawing.paint("metal3", Box(gap[0], place.y - l / 2 - BOTTOM_END, gap[1], place.y + l / 2 + BOTTOM_END))

    # metal5 straps down the outer columns, over the channels, with via4 onto each strip
    vias = []
    if dummies:
        for column in (min(at)[0], max(at)[0]):
            members = sorted((place for place in dummies if place.column == column), key=lambda place: place.y)
            strip = members[0].strip(w)
            x = strip[0] + VIA4 / 2 if members[0].facing > 0 else strip[1] - VIA4 / 2
            low, high = members[0].y - STRAP / 2, members[-1].y + STRAP / 2
            drawing.paint("metal5", Box(x - STRAP / 2, low, x + STRAP / 2, high))
            vias += [Box(x - VIA4 / 2, place.y - VIA4 / 2, x + VIA4 / 2, place.y + VIA4 / 2) for place in members]

    # via4 after every metal, so that magic keeps the cuts
    for box in vias:
        drawing.paint("via4", box)

    # substrate ring; the dummies reach it at two opposite corners through a metal3 tab and a via stack
    outer = drawing.bbox().grown(RING_GAP + RING)
    inner = outer.grown(-RING)
    if dummies:
        corners = (dummies[0], dummies[-1])
        for corner, sign, edge in zip(corners, (1, -1), (inner.y1, inner.y2)):
            x, y = corner.x, edge + sign * STACK_RISE
            plate_edge = corner.y - sign * (l / 2 + BOTTOM_END)
            metal1 = sorted((edge - sign * OVERLAP, y + sign * PAD / 2))
            metal3 = sorted((y - sign * TAB / 2, plate_edge))
            drawing.paint("metal1", Box(x - PAD / 2, metal1[0], x + PAD / 2, metal1[1]))
            drawing.paint("metal2", Box(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
            drawing.paint("metal3", Box(x - TAB / 2, metal3[0], x + TAB / 2, metal3[1]))
            for layer in ("via1", "via2"):
                drawing.paint(layer, Box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
    draw_ring(drawing, outer, vss)
    return placed
