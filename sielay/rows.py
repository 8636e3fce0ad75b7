from dataclasses import dataclass, field

from sielay import kit
from sielay.drawing import Box, LayoutError, snap
from sielay.mos import Mos, pad_half_width

TRACK = 0.32
PITCH = 0.60
LANDING_HEIGHT = 0.32
VIA1 = 0.26
VIA2 = 0.28
FIRST_TRACK = 0.55
FIRST_LINE = 0.45
TAP = 0.50
TAP_CUT = 0.17
DEVICE_GAP = 1.0
STRAP = 0.44


@dataclass
class Segment:
    net: str
    layer: str
    y: float
    x1: float
    x2: float
    height: float


@dataclass
class RowPlan:
    devices: list
    bottom: float
    tracks: dict
    lines: dict
    tap_y: float
    tap_net: str
    segments: list = field(default_factory=list)
    outline: Box | None = None


def place(devices, left):
    """Set each device's x so that the row starts at left with DEVICE_GAP between diffusions."""
    placed = []
    x = left
    for device in devices:
        centre = x + device.half_width
        placed.append(Mos(device.name, device.device, device.w, device.l, device.gates, device.columns, snap(centre)))
        x = centre + device.half_width + DEVICE_GAP
    return placed


def column_nets(devices):
    """Nets that leave a device through a track: those on two or more columns of the row."""
    count = {}
    for device in devices:
        for net in device.columns:
            count[net] = count.get(net, 0) + 1
    return [net for net in count if count[net] > 1 or net_is_external(net)]


def net_is_external(net):
    return not net.startswith("_")


def same_track(net):
    return net


def draw_row(drawing, devices, bottom, tap_net, column_order=None, gate_order=None, track_of=same_track):
    """Draw a row of generator devices with their diffusion's lower edge at bottom.

    Diffusion columns drop to met2 tracks under the row, gates rise to met2 lines over
    it, and fingers whose gate is the tap net are strapped straight to the tap. Nets
    that track_of maps to one name share a track, so their spans must not overlap.
    """
    columns = column_order or column_nets(devices)
    gates = gate_order or []
    for device in devices:
        for gate in device.gates:
            if gate != tap_net and track_of(gate) not in gates:
                gates.append(track_of(gate))

    tracks = {net: snap(bottom - FIRST_TRACK - index * PITCH) for index, net in enumerate(columns)}
    pad_top = max(device.pad_y(bottom)[1] for device in devices)
    lines = {net: snap(pad_top + FIRST_LINE + index * PITCH) for index, net in enumerate(gates)}
    top_line = max(lines.values()) if lines else pad_top
    tap_y = snap(top_line + 0.2 + PITCH)
    # the diffusion's far edge is its lower one, under the gate lines and the tap above them
    reach = tap_y - TAP / 2 - bottom
    if reach >= kit.LATCHUP_TAP - kit.GRID / 2:
        widest = max(device.w for device in devices)
        raise LayoutError(f"the row's diffusion reaches {reach:.2f} um from its tap, where latch-up asks under "
                          f"{kit.LATCHUP_TAP:g} um; its widest finger is {widest:g} um")
    plan = RowPlan(devices, bottom, tracks, lines, tap_y, tap_net)
    spans = {}

    def reach(net, x1, x2):
        low, high = spans.get(net, (x1, x2))
        spans[net] = (min(low, x1), max(high, x2))

    for device in devices:
        drawing.device(
            "sky130_fd_pr__" + device.device,
            device.params(),
            device.name,
            device.x,
            device.centre_y(bottom),
            (device.outline(bottom)[2] - device.outline(bottom)[0], device.outline(bottom)[3] - device.outline(bottom)[1]),
        )
        drawing.extent.append(Box(*device.outline(bottom)))

        # columns down to their tracks
        half = 0.16 if device.l >= 0.35 else 0.145
        for index, net in enumerate(device.columns):
            if track_of(net) not in tracks:
                continue
            x = device.column_x(index)
            y = tracks[track_of(net)]
            drawing.paint("metal1", Box(x - 0.115, y, x + 0.115, bottom + 0.3))
            drawing.paint("metal1", Box(x - half, y - LANDING_HEIGHT / 2, x + half, y + LANDING_HEIGHT / 2))
            drawing.paint("via1", Box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
            reach(net, x - half, x + half)

        # gates up to their lines or to the tap
        pad_half = pad_half_width(device.l)
        pad_low, _ = device.pad_y(bottom)
        for finger, net in enumerate(device.gates):
            x = device.finger_x(finger)
            if net == tap_net:
                drawing.paint("metal1", Box(x - pad_half, pad_low, x + pad_half, tap_y))
                continue
            y = lines[track_of(net)]
            drawing.paint("metal1", Box(x - pad_half, pad_low, x + pad_half, y + LANDING_HEIGHT / 2))
            drawing.paint("via1", Box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
            reach(net, x - pad_half, x + pad_half)

    for key, y in list(tracks.items()) + list(lines.items()):
        for net, (x1, x2) in spans.items():
            if track_of(net) != key:
                continue
            plan.segments.append(Segment(net, "metal2", y, x1, x2, TRACK))
            drawing.paint("metal2", Box(x1, y - TRACK / 2, x2, y + TRACK / 2))

    # tap strip over the whole row
    left = min(device.outline(bottom)[0] for device in devices)
    right = max(device.outline(bottom)[2] for device in devices)
    polarity = devices[0].polarity
    strip = Box(left, tap_y - TAP / 2, right, tap_y + TAP / 2)
    cut = Box(left + 0.2, tap_y - TAP_CUT / 2, right - 0.2, tap_y + TAP_CUT / 2)
    diffusion, contact = ("nsubdiff", "nsc") if polarity == "p" else ("psubdiff", "psc")
    for layer in (diffusion, "locali", "metal1"):
        drawing.paint(layer, strip)
    drawing.paint(contact, cut)
    drawing.paint("viali", cut)
    plan.segments.append(Segment(tap_net, "metal1", tap_y, left, right, TAP))

    low = min(tracks.values()) - TRACK / 2 if tracks else bottom - 0.31
    if polarity == "p":
        well = Box(left, bottom - 0.31, right, tap_y + TAP / 2 + 0.18).grown(0.0)
        well = Box(left - 0.18, well.y1, right + 0.18, well.y2)
        drawing.paint("nwell", well)
        plan.outline = Box(well.x1, low, well.x2, well.y2)
    else:
        plan.outline = Box(left - 0.125, low, right + 0.125, tap_y + TAP / 2 + 0.125)
    return plan


def strap(drawing, segments, net, x):
    """Join every segment of net with one met3 strap at x, extending each segment to it."""
    own = [segment for segment in segments if segment.net == net]
    if len(own) < 2:
        return None
    half = STRAP / 2
    for segment in own:
        if x > segment.x2:
            drawing.paint(segment.layer, Box(segment.x2 - 0.01, segment.y - segment.height / 2, x + half, segment.y + segment.height / 2))
        elif x < segment.x1:
            drawing.paint(segment.layer, Box(x - half, segment.y - segment.height / 2, segment.x1 + 0.01, segment.y + segment.height / 2))
        patch = Box(x - half, segment.y - half, x + half, segment.y + half)
        if segment.layer == "metal1":
            drawing.paint("metal1", patch)
            drawing.paint("via1", Box(x - VIA1 / 2, segment.y - VIA1 / 2, x + VIA1 / 2, segment.y + VIA1 / 2))
        drawing.paint("metal2", patch)
        drawing.paint("via2", Box(x - VIA2 / 2, segment.y - VIA2 / 2, x + VIA2 / 2, segment.y + VIA2 / 2))
    low = min(segment.y for segment in own) - half
    high = max(segment.y for segment in own) + half
    box = Box(x - half, low, x + half, high)
    drawing.paint("metal3", box)
    return box
