from sielay import bridge, resistor_array, rows, switch_pair
from sielay.drawing import Box, Drawing
from sielay.mos import Mos

PORTS = ("d", "en", "outp", "outn", "vrefp", "vrefm", "vcm", "vdd", "vss")
PROBES = ("np", "nm")
STRAPPED = ("np", "nm", "gp", "gn", "en", "d", "db", "vdd", "vss")
ROW_GAP = 1.2
STRAP_PITCH = 0.90


def switch_devices(spec):
    steering = spec.steering
    plus = switch_pair.device(steering, "steer_p", {"s": "np", "d1": "outp", "d2": "outn", "g1": "gp", "g2": "gn"})
    minus = switch_pair.device(steering, "steer_m", {"s": "nm", "d1": "outn", "d2": "outp", "g1": "gp", "g2": "gn"})
    dump = Mos("dump", spec.dump.device, spec.dump.w, spec.dump.l, ("en", "en"), ("np", "vcm", "nm"))
    return [plus, minus, dump]


def logic_devices(device, kind):
    """Inverter db = not d, and the NAND2 drives gp = nand(d, en), gn = nand(db, en)."""
    def mos(name, gate, left, right):
        return Mos(name, device.device, device.w, device.l, (gate,), (left, right))

    if kind == "p":
        return [
            mos("inv_p", "d", "vdd", "db"),
            mos("gp_pa", "d", "vdd", "gp"),
            mos("gp_pb", "en", "gp", "vdd"),
            mos("gn_pa", "db", "vdd", "gn"),
            mos("gn_pb", "en", "gn", "vdd"),
        ]
    return [
        mos("inv_n", "d", "vss", "db"),
        mos("gp_na", "d", "gp", "_x1"),
        mos("gp_nb", "en", "_x1", "vss"),
        mos("gn_na", "db", "gn", "_x2"),
        mos("gn_nb", "en", "_x2", "vss"),
    ]


ROWS = (
    ("switches", "vdd", ["np", "nm", "outp", "outn", "vcm"], ["gp", "gn", "en"]),
    ("logic_p", "vdd", ["vdd", "db", "gp", "gn"], ["d", "en", "db"]),
    ("logic_n", "vss", ["vss", "db", "gp", "gn", "_x1", "_x2"], ["d", "en", "db"]),
)


def row_devices(spec, name):
    if name == "switches":
        return switch_devices(spec)
    if name == "logic_p":
        return logic_devices(spec.logic_p, "p")
    return logic_devices(spec.logic_n, "n")


def draw(spec):
    drawing = Drawing(spec.cell)
    segments = []
    right = 0.0

    # device rows from the top down, each under the last
    top = 0.0
    plans = {}
    for name, tap, columns, gates in ROWS:
        devices = rows.place(row_devices(spec, name), 0.0)
        probe = rows.draw_row(Drawing("probe"), devices, 0.0, tap, list(columns), list(gates))
        bottom = top - probe.outline.y2
        plan = rows.draw_row(drawing, devices, bottom, tap, list(columns), list(gates))
        plans[name] = plan
        segments += plan.segments
        right = max(right, plan.outline.x2)
        top = plan.outline.y1 - ROW_GAP

    # resistor array over the switch row
    request = spec.resistors
    probe = resistor_array.plan(request)
    switch_top = plans["switches"].outline.y2
    y0 = switch_top + ROW_GAP - probe.ring.y1
    x0 = -probe.ring.x1 + plans["switches"].outline.x1
    array = resistor_array.draw(drawing, request, x0, y0, port_nets=("vrefp", "vrefm"))
    if spec.bridge:
        bridge.draw(drawing, request, array, spec.bridge, y0)
    right = max(right, array.ring.x2)
    for net, y in array.tracks.items():
        segments.append(rows.Segment(net, "metal2", y, array.inner.x1, array.inner.x2, resistor_array.TRACK))
    ring = array.ring
    segments.append(rows.Segment("vss", "metal1", ring.y1 + resistor_array.RING / 2, ring.x1, ring.x2, resistor_array.RING))

    # one met3 strap per net that spans rows
    x = right + 1.0 + rows.STRAP / 2
    straps = {}
    for net in STRAPPED:
        box = rows.strap(drawing, segments, net, x)
        if box is not None:
            straps[net] = box
            x += STRAP_PITCH

    # ports on their own segments
    labelled = {"vss", "vrefp", "vrefm", "np", "nm"}
    for segment in segments:
        if segment.net in PORTS and segment.net not in labelled:
            box = Box(segment.x1, segment.y - segment.height / 2, segment.x2, segment.y + segment.height / 2)
            drawing.label(segment.net, segment.layer, box)
            labelled.add(segment.net)
    missing = set(PORTS) - labelled
    if missing:
        raise ValueError(f"{spec.cell}: no segment carries the ports {sorted(missing)}")
    return drawing, plans


def netlist_lines(spec):
    lines = resistor_array.netlist_lines(spec.resistors)
    if spec.bridge:
        lines += bridge.lines(spec.resistors, spec.bridge)
    for name, _, _, _ in ROWS:
        for device in row_devices(spec, name):
            body = "vdd" if device.polarity == "p" else "vss"
            lines += device.netlist_lines(body)
    return lines
