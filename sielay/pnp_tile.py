from sielay.drawing import Box, Drawing, snap
from sielay.resistor_array import draw_ring

GENERATOR = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PARAMS = (("nx", 1), ("ny", 1))

# kit cell, in um from its lower-left corner
SIZE = 6.70
CENTRE = 3.35
TAP = (0.13, 6.57)
TAP_INNER = (0.635, 6.065)
BASE = (0.945, 5.755)
BASE_RING = 0.36

# wiring
CUT = 0.17
VIA1 = 0.26
EMITTER_VIA = 1.0
VIA2 = 0.8
LOOP = 1.2
BRIDGE = 1.0
LEAD = 1.0
BASE_LEAD = 0.5
RING = 0.5


def places(request):
    """Instance name and emitter net of every place, keyed by (row, column) of the placement."""
    named = {}
    count = 0
    for row, entries in enumerate(request.placement):
        for column, entry in enumerate(entries):
            if entry == "unit":
                named[(row, column)] = ("Qunit", request.unit_emitter)
            else:
                named[(row, column)] = (f"Qgroup{count}", request.group_emitter)
                count += 1
    return named


def origin(request, row, column):
    """Lower-left corner of a kit cell; the placement's first row is the top one."""
    return snap(column * request.pitch), snap((len(request.placement) - 1 - row) * request.pitch)


def netlist_lines(request):
    return [
        f"X{name} {request.collector} {request.base} {emitter} {GENERATOR}"
        for name, emitter in places(request).values()
    ]


def square(x, y, side):
    return Box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def metal_ring(drawing, outer, width):
    """metal1 over a tap ring that the kit cell draws on li1, with a line of contacts along its middle."""
    inner = outer.grown(-width)
    middle = outer.grown(-width / 2)
    half = CUT / 2
    for side in (
        Box(outer.x1, outer.y1, outer.x2, inner.y1),
        Box(outer.x1, inner.y2, outer.x2, outer.y2),
        Box(outer.x1, inner.y1, inner.x1, inner.y2),
        Box(inner.x2, inner.y1, outer.x2, inner.y2),
    ):
        drawing.paint("metal1", side)
    for cut in (
        Box(middle.x1, middle.y1 - half, middle.x2, middle.y1 + half),
        Box(middle.x1, middle.y2 - half, middle.x2, middle.y2 + half),
        Box(middle.x1 - half, middle.y1, middle.x1 + half, middle.y2),
        Box(middle.x2 - half, middle.y1, middle.x2 + half, middle.y2),
    ):
        drawing.paint("viali", cut)


def draw(request):
    drawing = Drawing(request.cell)
    pitch = request.pitch
    last = 2 * pitch
    taps = Box(TAP[0], TAP[0], last + TAP[1], last + TAP[1])
    outer = taps.grown(RING)

    # devices
    for (row, column), (name, _) in places(request).items():
        x, y = origin(request, row, column)
        drawing.device(GENERATOR, PARAMS, name, x, y, (SIZE, SIZE))
        # the kit cell's origin is its lower-left corner, where the resistor generators centre theirs
        drawing.extent[-1] = Box(x, y, x + SIZE, y + SIZE)

    # collector taps joined into one grid
    for gap in range(2):
        low = snap(gap * pitch + TAP_INNER[1])
        high = snap((gap + 1) * pitch + TAP_INNER[0])
        for box in (Box(low, taps.y1, high, taps.y2), Box(taps.x1, low, taps.x2, high)):
            drawing.paint("psubdiff", box)
            drawing.paint("locali", box)

    # base rings on metal1, bridged to their neighbours
    for row in range(3):
        for column in range(3):
            x, y = origin(request, row, column)
            metal_ring(drawing, Box(x + BASE[0], y + BASE[0], x + BASE[1], y + BASE[1]), BASE_RING)
    for gap in range(2):
        low = snap(gap * pitch + BASE[1] - BASE_RING)
        high = snap((gap + 1) * pitch + BASE[0] + BASE_RING)
        for line in range(3):
            middle = snap(line * pitch + CENTRE)
            drawing.paint("metal1", Box(low, middle - BRIDGE / 2, high, middle + BRIDGE / 2))
            drawing.paint("metal1", Box(middle - BRIDGE / 2, low, middle + BRIDGE / 2, high))

    # emitter pads up to metal2
    for row in range(3):
        for column in range(3):
            x, y = origin(request, row, column)
            drawing.paint("via1", square(x + CENTRE, y + CENTRE, EMITTER_VIA))

    # group emitters on a metal2 loop through the eight outer centres
    near, far = CENTRE, snap(last + CENTRE)
    for line in (near, far):
        drawing.paint("metal2", Box(near - LOOP / 2, line - LOOP / 2, far + LOOP / 2, line + LOOP / 2))
        drawing.paint("metal2", Box(line - LOOP / 2, near - LOOP / 2, line + LOOP / 2, far + LOOP / 2))

    # unit emitter up on metal3, group emitter down on metal2, base out to the left on metal2
    middle = snap(pitch + CENTRE)
    drawing.paint("metal2", square(middle, middle, LOOP))
    drawing.paint("via2", square(middle, middle, VIA2))
    unit_lead = Box(middle - LEAD / 2, middle - LEAD / 2, middle + LEAD / 2, outer.y2)
    drawing.paint("metal3", unit_lead)
    group_lead = Box(middle - LEAD / 2, outer.y1, middle + LEAD / 2, near)
    drawing.paint("metal2", group_lead)
    base_x = BASE[0] + BASE_RING / 2
    drawing.paint("via1", square(base_x, middle, VIA1))
    base_lead = Box(outer.x1, middle - BASE_LEAD / 2, base_x + VIA1 / 2, middle + BASE_LEAD / 2)
    drawing.paint("metal2", base_lead)

    # ports
    drawing.label(request.unit_emitter, "metal3", unit_lead)
    drawing.label(request.group_emitter, "metal2", group_lead)
    drawing.label(request.base, "metal2", base_lead)
    draw_ring(drawing, outer, request.collector)
    return drawing


def cell(request, folder=None):
    return draw(request), list(request.ports), netlist_lines(request)
