import re
from dataclasses import dataclass, replace

from sielay import column, kit, kitmodel, resistor_array, rows
from sielay.drawing import Box, Drawing, LayoutError, snap
from sielay.mos import Mos
from sielay.request import ATTENUATOR_SIDES

ROW_GAP = 1.2
EDGE = 0.5

# per-tap nets that share one track or line with the same net of the other taps, besides the inner nodes
LOCAL = ("tp", "tn", "nsel", "sel")
STRAPPED = ("nsel", "sel")


def step_nets(spec):
    return [f"step_{bit}" for bit in range(spec.step_bits)]


def trim_nets(spec):
    return [f"trim_{bit}" for bit in range(spec.tap_switch.trim_bits)]


def ports(spec):
    return ["inp", "inn", "outp", "outn", *step_nets(spec), *trim_nets(spec), "vdd", "vss"]


def track_of(net):
    base = re.sub(r"_\d+$", "", net)
    if base in LOCAL or base.startswith("_") or re.fullmatch(r"g\d", base):
        return base
    return net


# design

def targets(spec):
    """String resistance to each tap plus the selected switch, in Ohm, tap 0 first."""
    return [spec.r0 * 10 ** (spec.step_db * step / 20) for step in range(spec.steps + 1)]


def switch_ohm(spec, finger_ron, word):
    """On-resistance of a tap switch with the base fingers and the trim fingers of word conducting."""
    return finger_ron / (spec.tap_switch.base_fingers + word)


def words(spec):
    return range(2 ** spec.tap_switch.trim_bits)


def centre_ohm(spec, finger_ron):
    """The middle of the switch's trim range in Ohm, which every tap's string leaves for it."""
    return (switch_ohm(spec, finger_ron, 0) + switch_ohm(spec, finger_ron, words(spec)[-1])) / 2


def nominal_word(spec, finger_ron):
    """The word nearest the switch's middle value, which a part takes untrimmed; of two equally near, the lower."""
    centre = centre_ohm(spec, finger_ron)
    return min(words(spec), key=lambda word: abs(switch_ohm(spec, finger_ron, word) - centre))


def stripe_ohm(width, length):
    return kitmodel.stripe_ohm(kitmodel.resistor_stripe(width, length), kit.TYPICAL_TEMP)


def stripe_length(width, ohm):
    """Length of one stripe of ohm at the kit's typical model, on the drawing grid."""
    short, long = 10.0, 20.0
    low, high = stripe_ohm(width, short), stripe_ohm(width, long)
    length = snap(short + (ohm - low) * (long - short) / (high - low))
    if length < kit.XHIGH_PO_LEAST_LENGTH:
        raise LayoutError(f"a stripe of {ohm:.0f} Ohm at {width:g} um would be {length:g} um long, "
                          f"below the {kit.XHIGH_PO_LEAST_LENGTH:g} um that res_xhigh_po allows")
    return length


def segments(spec, finger_ron):
    """Ohm of each side's segments, segment n from tap n-1 (the input for n = 0) to tap n."""
    string = [target - centre_ohm(spec, finger_ron) for target in targets(spec)]
    if string[0] <= 0:
        raise LayoutError(f"{spec.cell}: the tap switch's {centre_ohm(spec, finger_ron):.0f} Ohm exceeds r0")
    return [string[0]] + [string[step] - string[step - 1] for step in range(1, len(string))]


def array(spec, finger_ron):
    """The resistor array with every segment's stripe length set; each segment makes up the grid rounding of
    the ones below it, so the taps carry no sum of rounding errors."""
    request = spec.resistors
    count = request.stripes_per_unit
    lengths = []
    wanted = reached = 0.0
    for ohm in segments(spec, finger_ron):
        wanted += ohm
        length = stripe_length(request.width, (wanted - reached) / count)
        lengths.append(length)
        reached += count * stripe_ohm(request.width, length)
    units = []
    for unit in request.units:
        step = int(unit.name.rsplit("_", 1)[1])
        units.append(replace(unit, length=lengths[step]))
    return replace(request, units=tuple(units))


# devices

def finger_gates(spec, step):
    """Gate net of each active finger: the base fingers on nsel, trim bit k on 2^k fingers, spread evenly."""
    switch = spec.tap_switch
    slots = 2 ** switch.trim_bits - 1
    trims = []
    for slot in range(1, slots + 1):
        zeros = (slot & -slot).bit_length() - 1
        trims.append(f"g{switch.trim_bits - 1 - zeros}_{step}")
    gaps = slots + 1
    counts = [switch.base_fingers // gaps] * gaps
    extra = switch.base_fingers - sum(counts)
    order = sorted(range(gaps), key=lambda gap: (min(gap, gaps - 1 - gap), gap))
    for gap in order[:extra]:
        counts[gap] += 1
    gates = []
    for gap in range(gaps):
        gates += [f"nsel_{step}"] * counts[gap]
        if gap < slots:
            gates.append(trims[gap])
    return gates


def tap_switch(spec, side, step):
    pin, _, tap = side
    out = "outp" if pin == "inp" else "outn"
    switch = spec.tap_switch
    active = finger_gates(spec, step)
    gates = ["vdd"] * switch.dummies + active + ["vdd"] * switch.dummies
    columns = [f"{tap}_{step}" if index % 2 == 0 else out for index in range(len(active) + 1)]
    columns = [columns[0]] * switch.dummies + columns + [columns[-1]] * switch.dummies
    return Mos(f"sw{tap}_{step}", switch.device, switch.finger_w, switch.l, tuple(gates), tuple(columns))


def select_bits(spec, step):
    return tuple(f"step_{bit}" if step >> bit & 1 else f"stepb_{bit}" for bit in range(spec.step_bits))


def series(name, top, bottom, count):
    """Nets of count devices in series from top to bottom."""
    return [top, *(f"_{name}{index}" for index in range(1, count)), bottom]


def logic(spec, step, polarity):
    """nsel = nand(step bits), sel = not nsel, gk = nand(sel, trim_k): the tap's own decoder, one finger a device."""
    device = spec.logic_p if polarity == "p" else spec.logic_n

    def own(net):
        return net if net in ("vdd", "vss") or net.startswith(("step", "trim")) else f"{net}_{step}"

    def mos(name, gate, left, right):
        return Mos(f"{name}{polarity}_{step}", device.device, device.w, device.l, (own(gate),), (own(left), own(right)))

    def nand(name, gates, output):
        if polarity == "p":
            return [mos(f"{name}{index}", gate, "vdd", output) for index, gate in enumerate(gates)]
        nets = series(f"{name}_", output, "vss", len(gates))
        return [mos(f"{name}{index}", gate, nets[index], nets[index + 1]) for index, gate in enumerate(gates)]

    devices = nand("sel", select_bits(spec, step), "nsel")
    devices.append(mos("inv", "nsel", "vdd" if polarity == "p" else "vss", "sel"))
    for bit, trim in enumerate(trim_nets(spec)):
        devices += nand(f"trim{bit}", ("sel", trim), f"g{bit}")
    return devices


def predecode(spec, polarity):
    device = spec.logic_p if polarity == "p" else spec.logic_n
    rail = "vdd" if polarity == "p" else "vss"
    return [Mos(f"stepinv{polarity}_{bit}", device.device, device.w, device.l, (f"step_{bit}",), (rail, f"stepb_{bit}"))
            for bit in range(spec.step_bits)]


def row_devices(spec, row, step):
    if row == "switches":
        return [tap_switch(spec, side, step) for side in ATTENUATOR_SIDES]
    return logic(spec, step, "p" if row == "logic_p" else "n")


def rows_of(spec):
    steps = step_nets(spec)
    inverted = [f"stepb_{bit}" for bit in range(spec.step_bits)]
    trims = trim_nets(spec)
    local_gates = [f"g{bit}" for bit in range(spec.tap_switch.trim_bits)]
    logic_gates = steps + inverted + trims + ["nsel", "sel"]
    inner = series("sel_", "", "", spec.step_bits)[1:-1] + [f"_trim{bit}_1" for bit in range(spec.tap_switch.trim_bits)]
    return (
        ("switches", "vdd", ["tp", "tn", "outp", "outn"], ["nsel", *local_gates]),
        ("logic_p", "vdd", ["vdd", "nsel", "sel", *local_gates, *inverted], logic_gates),
        ("logic_n", "vss", ["vss", "nsel", "sel", *local_gates, *inverted, *inner], logic_gates),
    )


def netlist_lines(spec, finger_ron):
    lines = resistor_array.netlist_lines(array(spec, finger_ron))
    for row, _, _, _ in rows_of(spec):
        for step in range(spec.steps + 1):
            for device in row_devices(spec, row, step):
                lines += device.netlist_lines("vdd" if device.polarity == "p" else "vss")
        if row != "switches":
            for device in predecode(spec, "p" if row == "logic_p" else "n"):
                lines += device.netlist_lines("vdd" if device.polarity == "p" else "vss")
    return lines


# layout

@dataclass
class Layout:
    drawing: Drawing
    array: resistor_array.ArrayPlan
    zones: dict
    # length of each tap's metal4 drop from the array's channel to its switch, in um
    drops: dict


def zone_width(spec, step):
    widest = 0.0
    for row, _, _, _ in rows_of(spec):
        placed = rows.place(row_devices(spec, row, step), 0.0)
        widest = max(widest, placed[-1].x + placed[-1].half_width)
    return widest + rows.DEVICE_GAP


def draw(spec, finger_ron):
    drawing = Drawing(spec.cell)
    request = array(spec, finger_ron)
    plan = resistor_array.draw(drawing, request, 0.0, 0.0, port_nets=("inp", "inn"))
    ring = plan.ring

    # one column per tap under the array, the step inverters right of them
    width = max(zone_width(spec, step) for step in range(spec.steps + 1))
    left = ring.x1 + EDGE
    zones = {step: left + step * width for step in range(spec.steps + 1)}
    spots = column.places(0.0, 2 + len(STRAPPED) + spec.tap_switch.trim_bits)
    if spots[-1] + rows.STRAP + kit.MET3_SPACE > width + spots[0] + kit.GRID / 2:
        raise LayoutError(f"{spec.cell}: the {len(spots)} drops and straps of a tap need more than its {width:.2f} um column")
    last_drop = zones[spec.steps] + spots[1]
    if last_drop + column.PATCH > plan.inner.x2:
        raise LayoutError(f"{spec.cell}: the tap columns, {width:.2f} um each, reach past the array, where their drops "
                          "find no channel")
    predecode_left = left + (spec.steps + 1) * width

    segments = [rows.Segment("vss", "metal1", ring.y1 + resistor_array.RING / 2, ring.x1, ring.x2, resistor_array.RING)]
    row_segments = []
    top = ring.y1 - ROW_GAP
    for row, tap, columns, gates in rows_of(spec):
        devices = []
        for step in range(spec.steps + 1):
            devices += rows.place(row_devices(spec, row, step), zones[step])
        if row != "switches":
            devices += rows.place(predecode(spec, "p" if row == "logic_p" else "n"), predecode_left)
        probe = rows.draw_row(Drawing("probe"), devices, 0.0, tap, list(columns), list(gates), track_of)
        bottom = top - probe.outline.y2
        row_plan = rows.draw_row(drawing, devices, bottom, tap, list(columns), list(gates), track_of)
        row_segments += row_plan.segments
        top = row_plan.outline.y1 - ROW_GAP
    segments += row_segments

    # each tap's drops from the array's channel and its own straps
    drops = {}
    for step in range(spec.steps + 1):
        places = column.places(zones[step], len(spots))
        for index, (_, _, tap) in enumerate(ATTENUATOR_SIDES):
            name = f"{tap}_{step}"
            x = places[index]
            (low,) = [segment for segment in row_segments if segment.net == name]
            high = rows.Segment(name, "metal2", plan.tracks[name], plan.inner.x1, plan.inner.x2, resistor_array.TRACK)
            column.tie_to_metal4(drawing, low, x)
            column.tie_to_metal4(drawing, high, x)
            drawing.paint("metal4", Box(x - column.PATCH / 2, low.y, x + column.PATCH / 2, high.y))
            drops[name] = high.y - low.y
        local = list(STRAPPED) + [f"g{bit}" for bit in range(spec.tap_switch.trim_bits)]
        for index, net in enumerate(local):
            name = f"{net}_{step}"
            if rows.strap(drawing, row_segments, name, places[2 + index]) is None:
                raise LayoutError(f"{spec.cell}: {name} has fewer than two segments")

    # block straps right of the step inverters
    inverters = rows.place(predecode(spec, "p"), predecode_left)
    x = inverters[-1].x + inverters[-1].half_width + 1.0 + rows.STRAP / 2
    for net in ["vdd", "vss", *step_nets(spec), *[f"stepb_{bit}" for bit in range(spec.step_bits)], *trim_nets(spec)]:
        box = rows.strap(drawing, segments, net, x)
        if box is None:
            raise LayoutError(f"{spec.cell}: {net} has fewer than two segments")
        if net == "vdd" or net.startswith(("step_", "trim_")):
            drawing.label(net, "metal3", box)
        x += column.PITCH
    for net in ("outp", "outn"):
        (segment,) = [segment for segment in row_segments if segment.net == net]
        drawing.label(net, "metal2", Box(segment.x1, segment.y - segment.height / 2, segment.x2, segment.y + segment.height / 2))

    # ports in the order of the schematic
    order = ports(spec)
    named = [label for label in drawing.labels if label.port]
    missing = set(order) - {label.text for label in named}
    if missing:
        raise LayoutError(f"{spec.cell}: no label carries the ports {sorted(missing)}")
    drawing.labels.sort(key=lambda label: order.index(label.text) if label.port else len(order))
    return Layout(drawing, plan, zones, drops)
