from dataclasses import dataclass

from sielay import kit
from sielay.drawing import Box, LayoutError, snap

# generator stripe: poly head of 2.08 um at each end, carrying the contact pad
HEAD = 2.08
PAD_INSET_X = 0.05
PAD_Y = (0.06, 2.10)

# channel under the stripes
STUB = 0.32
VIA1 = 0.26
TRACK = 0.32
TRACK_PITCH = 0.60
CHANNEL_TOP = -1.0

# substrate ring
RING = 0.50
RING_GAP = 0.80
CUT = 0.17


@dataclass(frozen=True)
class Stripe:
    name: str
    unit: str | None
    index: int
    x: float
    length: float

    @property
    def height(self):
        return self.length + 2 * HEAD


@dataclass(frozen=True)
class ArrayPlan:
    stripes: tuple
    tracks: dict
    ring: Box
    inner: Box


def stripes(request):
    if request.stripes_per_unit % 2:
        raise LayoutError(
            f"{request.cell}: stripes_per_unit must be even, so both terminals of a unit lie at the bottom edge"
        )
    if not request.ring:
        raise LayoutError(f"{request.cell}: the array is drawn with its substrate ring only")

    columns = [("dummy", None)] * request.dummies
    for unit in request.order:
        columns += [(unit, unit)] * request.stripes_per_unit
    columns += [("dummy", None)] * request.dummies

    placed = []
    seen = {}
    for column, (name, unit) in enumerate(columns):
        index = seen.get(name, 0)
        seen[name] = index + 1
        length = request.stripe_length if unit is None else request.length_of(unit)
        placed.append(Stripe(f"{name}_{index}", unit, index, snap(column * request.stripe_pitch), length))
    return placed


def nets(request):
    names = []
    for unit in request.units:
        names.extend(net for net in unit.nets if net not in names)
    return names


def plan(request, x0=0.0, y0=0.0):
    placed = [
        Stripe(s.name, s.unit, s.index, s.x + x0, s.length) for s in stripes(request)
    ]
    tracks = {}
    for number, net in enumerate(nets(request)):
        tracks[net] = snap(y0 + CHANNEL_TOP - number * TRACK_PITCH)

    top = max(y0 + s.height for s in placed)
    left = placed[0].x
    right = placed[-1].x + request.width
    bottom = min(tracks.values()) - TRACK / 2
    inner = Box(left - RING_GAP, bottom - RING_GAP, right + RING_GAP, top + RING_GAP)
    return ArrayPlan(tuple(placed), tracks, inner.grown(RING), inner)


def netlist_lines(request, vss="vss", prefix=""):
    model = kit.resistor_model(request.width)
    lines = []
    for stripe in stripes(request):
        if stripe.unit is None:
            ends = (vss, vss)
        else:
            unit = request.unit(stripe.unit)
            last = request.stripes_per_unit - 1
            first_net = unit.nets[0] if stripe.index == 0 else f"{prefix}{unit.name}_{stripe.index}"
            second_net = unit.nets[1] if stripe.index == last else f"{prefix}{unit.name}_{stripe.index + 1}"
            ends = (first_net, second_net)
        lines.append(f"XR{prefix}{stripe.name} {ends[0]} {ends[1]} {vss} {model} l={stripe.length:g}")
    return lines


def draw(drawing, request, x0=0.0, y0=0.0, vss="vss", port_nets=None, track_span=None):
    """Draw the array with its stripes' bottom edge at y0; returns the plan."""
    layout = plan(request, x0, y0)
    width = request.width
    generator = kit.resistor_model(width)[len("sky130_fd_pr__"):]
    generator = "sky130_fd_pr__" + generator

    def pad(stripe, top):
        x1 = stripe.x + PAD_INSET_X
        x2 = stripe.x + width - PAD_INSET_X
        if top:
            return Box(x1, y0 + stripe.height - PAD_Y[1], x2, y0 + stripe.height - PAD_Y[0])
        return Box(x1, y0 + PAD_Y[0], x2, y0 + PAD_Y[1])

    # stripes
    for stripe in layout.stripes:
        params = (("w", f"{width:.2f}"), ("l", f"{stripe.length:g}"), ("nx", 1), ("guard", 0))
        drawing.device(
            generator,
            params,
            f"R{stripe.name}",
            stripe.x + width / 2,
            y0 + stripe.height / 2,
            (width, stripe.height),
        )

    # straps between the stripes of a unit, alternately top and bottom
    by_unit = {}
    for stripe in layout.stripes:
        if stripe.unit is not None:
            by_unit.setdefault(stripe.unit, []).append(stripe)
    for unit, members in by_unit.items():
        for index in range(len(members) - 1):
            top = index % 2 == 0
            first, second = pad(members[index], top), pad(members[index + 1], top)
            drawing.paint("metal1", Box(first.x1, first.y1, second.x2, second.y2))

    # terminals down to their channel tracks
    spans = {}
    for unit, members in by_unit.items():
        nets_of_unit = request.unit(unit).nets
        for stripe, net in ((members[0], nets_of_unit[0]), (members[-1], nets_of_unit[1])):
            centre = stripe.x + width / 2
            track = layout.tracks[net]
            drawing.paint("metal1", Box(centre - STUB / 2, track - STUB / 2, centre + STUB / 2, y0 + 1.0))
            drawing.paint("via1", Box(centre - VIA1 / 2, track - VIA1 / 2, centre + VIA1 / 2, track + VIA1 / 2))
            low, high = spans.get(net, (centre, centre))
            spans[net] = (min(low, centre), max(high, centre))

    # tracks, ports running out across the ring
    ports = request.ports if port_nets is None else port_nets
    outer = layout.ring
    for net, track in layout.tracks.items():
        low, high = spans[net]
        x1, x2 = layout.inner.x1, layout.inner.x2
        if net in ports:
            x1, x2 = (outer.x1, outer.x2) if track_span is None else track_span
        box = Box(x1, track - TRACK / 2, x2, track + TRACK / 2)
        drawing.paint("metal2", box)
        if net in ports:
            drawing.label(net, "metal2", box, port=True)
        else:
            drawing.label(net, "metal2", box, port=False)

    # dummies tied to the ring at both heads
    inner = layout.inner
    for stripe in layout.stripes:
        if stripe.unit is not None:
            continue
        for top in (False, True):
            head = pad(stripe, top)
            if stripe.x < (inner.x1 + inner.x2) / 2:
                drawing.paint("metal1", Box(inner.x1 - RING / 2, head.y1, head.x2, head.y2))
            else:
                drawing.paint("metal1", Box(head.x1, head.y1, inner.x2 + RING / 2, head.y2))

    draw_ring(drawing, layout.ring, vss)
    return layout


def draw_ring(drawing, outer, net, diffusion="psubdiff", contact="psc"):
    inner = outer.grown(-RING)
    sides = (
        Box(outer.x1, outer.y1, outer.x2, inner.y1),
        Box(outer.x1, inner.y2, outer.x2, outer.y2),
        Box(outer.x1, inner.y1, inner.x1, inner.y2),
        Box(inner.x2, inner.y1, outer.x2, inner.y2),
    )
    middle = outer.grown(-RING / 2)
    half = CUT / 2
    cuts = (
        Box(middle.x1, middle.y1 - half, middle.x2, middle.y1 + half),
        Box(middle.x1, middle.y2 - half, middle.x2, middle.y2 + half),
        Box(middle.x1 - half, middle.y1, middle.x1 + half, middle.y2),
        Box(middle.x2 - half, middle.y1, middle.x2 + half, middle.y2),
    )
    for layer in (diffusion, "locali", "metal1"):
        for side in sides:
            drawing.paint(layer, side)
    for layer in (contact, "viali"):
        for cut in cuts:
            drawing.paint(layer, cut)
    drawing.label(net, "metal1", sides[0], port=True)
