import re
from dataclasses import dataclass

from sielay import bridge, dac_element, kit, resistor_array, rows
from sielay.column import PATCH, PITCH, places, tie_to_metal4
from sielay.drawing import Box, Drawing, LayoutError
from sielay.mos import Mos

GLOBAL = ("outp", "outn", "vrefp", "vrefm", "vcm", "vdd", "vss")
# gn, not gp, takes the place beside the last inner-node drop: a data edge then kicks the common mode of the
# virtual grounds about half as far as with gp there, and in the other sense
LOCAL = ("gn", "gp", "d", "db", "en")
INNER = ("np", "nm")
SHARED = ("outp", "outn", "vcm", "vdd", "vss")
ROW_GAP = 1.2
EDGE = 0.5


def ports(count):
    return [f"d_{k}" for k in range(count)] + [f"en_{k}" for k in range(count)] + list(GLOBAL)


def own(net, element):
    """The element's name for a net of the unit element: np becomes np_3, vdd stays vdd."""
    if net in GLOBAL:
        return net
    return f"{net}_{element}"


def track_of(net):
    return re.sub(r"_\d+$", "", net)


def renamed(device, element):
    return Mos(
        f"{device.name}_{element}",
        device.device,
        device.w,
        device.l,
        tuple(own(net, element) for net in device.gates),
        tuple(own(net, element) for net in device.columns),
    )


def element_devices(spec, row, element):
    return [renamed(device, element) for device in dac_element.row_devices(spec, row)]


def bands(spec):
    elements = list(range(spec.elements))
    return [elements[start:start + spec.per_band] for start in range(0, len(elements), spec.per_band)]


def netlist_lines(spec):
    lines = resistor_array.netlist_lines(spec.resistors)
    if spec.bridge:
        lines += bridge.lines(spec.resistors, spec.bridge)
    for element in range(spec.elements):
        for row, _, _, _ in dac_element.ROWS:
            for device in element_devices(spec, row, element):
                body = "vdd" if device.polarity == "p" else "vss"
                lines += device.netlist_lines(body)
    return lines


@dataclass
class Layout:
    drawing: Drawing
    array: resistor_array.ArrayPlan
    zones: dict
    band_boxes: list
    # length of each inner node's metal4 drop from its band to the array's channel, in um
    drops: dict


def zone_width(spec):
    """Width of one element's column: its widest row and the gap to the next."""
    widest = 0.0
    for row, _, _, _ in dac_element.ROWS:
        placed = rows.place(element_devices(spec, row, 0), 0.0)
        widest = max(widest, placed[-1].x + placed[-1].half_width)
    return widest + rows.DEVICE_GAP


def draw(spec):
    drawing = Drawing(spec.cell)
    request = spec.resistors
    per_band = spec.per_band
    if len(bands(spec)) > per_band:
        raise LayoutError(f"{spec.cell}: the drops of {spec.elements} elements do not fit under one array")

    # resistor array, stripes from y = 0 up
    array = resistor_array.draw(drawing, request, 0.0, 0.0, port_nets=("vrefp", "vrefm"))
    if spec.bridge:
        bridge.draw(drawing, request, array, spec.bridge, 0.0)
    ring = array.ring

    # element columns under the array, in two halves either side of the block straps, so that no column lies
    # more than half a band from the straps that join its outputs' tracks to those of the other bands
    width = zone_width(spec)
    left = ring.x1 + 0.5
    half = -(-min(per_band, spec.elements) // 2)
    shared = len(SHARED) * PITCH
    zones = {}
    for band in bands(spec):
        for slot, element in enumerate(band):
            zones[element] = left + slot * width + (shared if slot >= half else 0.0)
    # each column holds its band's metal4 drops and its own straps on met3; the last of them must keep the
    # metal3 spacing to the first of the next column
    spots = places(0.0, 2 * per_band + len(LOCAL))
    if spots[-1] + rows.STRAP + kit.MET3_SPACE > width + spots[0] + kit.GRID / 2:
        raise LayoutError(f"{spec.cell}: the {len(spots)} straps and drops of a column in bands of {per_band} need "
                          f"{spots[-1] - spots[0] + rows.STRAP + kit.MET3_SPACE:.2f} um, the column is {width:.2f} um wide")
    straps_left = left + half * width
    if left + min(per_band, spec.elements) * width + shared > ring.x2:
        raise LayoutError(f"{spec.cell}: {per_band} element columns of {width:.2f} um are wider than the array")

    segments = [rows.Segment("vss", "metal1", ring.y1 + resistor_array.RING / 2, ring.x1, ring.x2, resistor_array.RING)]
    top = ring.y1 - ROW_GAP
    band_boxes = []
    drops = {}
    for number, band in enumerate(bands(spec)):
        band_segments = []
        band_top = top
        for row, tap, columns, gates in dac_element.ROWS:
            devices = []
            for element in band:
                devices += rows.place(element_devices(spec, row, element), zones[element])
            probe = rows.draw_row(Drawing("probe"), devices, 0.0, tap, list(columns), list(gates), track_of)
            bottom = top - probe.outline.y2
            plan = rows.draw_row(drawing, devices, bottom, tap, list(columns), list(gates), track_of)
            band_segments += plan.segments
            top = plan.outline.y1 - ROW_GAP
        band_boxes.append((band_top, top + ROW_GAP))
        segments += band_segments

        # local straps and the metal4 drops of the inner nodes, each element in its own column
        for element in band:
            spots = places(zones[element], 2 * per_band + len(LOCAL))
            for index, net in enumerate(LOCAL):
                box = rows.strap(drawing, band_segments, own(net, element), spots[2 * per_band + index])
                if box is None:
                    raise LayoutError(f"{spec.cell}: {own(net, element)} has fewer than two segments")
                if net in ("d", "en"):
                    drawing.label(own(net, element), "metal3", box)
            for index, net in enumerate(INNER):
                name = own(net, element)
                x = spots[2 * number + index]
                (low,) = [segment for segment in band_segments if segment.net == name]
                high = rows.Segment(name, "metal2", array.tracks[name], array.inner.x1, array.inner.x2, resistor_array.TRACK)
                tie_to_metal4(drawing, low, x)
                tie_to_metal4(drawing, high, x)
                drawing.paint("metal4", Box(x - PATCH / 2, low.y, x + PATCH / 2, high.y))
                drops[name] = high.y - low.y

    # block straps of the shared nets, between the halves of the bands
    x = straps_left + rows.STRAP / 2
    for net in SHARED:
        box = rows.strap(drawing, segments, net, x)
        if box is None:
            raise LayoutError(f"{spec.cell}: {net} has fewer than two segments")
        if net != "vss":
            drawing.label(net, "metal3", box)
        x += PITCH

    # ports in the order of the schematic
    order = ports(spec.elements)
    named = [label for label in drawing.labels if label.port]
    missing = set(order) - {label.text for label in named}
    if missing:
        raise LayoutError(f"{spec.cell}: no label carries the ports {sorted(missing)}")
    drawing.labels.sort(key=lambda label: order.index(label.text) if label.port else len(order))
    return Layout(drawing, array, zones, band_boxes, drops)
