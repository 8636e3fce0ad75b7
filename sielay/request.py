import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from sielay import kit

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# allowance for binary rounding when comparing sizes against rule values
SLACK = 1e-9

# the largest size and count that a request may give
LARGEST = 1e5
LARGEST_COUNT = 10000

HEADER_KEYS = ("primitive", "kit", "cell")
RESISTOR_KEYS = ("width", "stripe_length", "stripes_per_unit", "stripe_pitch", "units", "order")
RESISTOR_OPTIONAL = ("dummies", "ring", "ports")
SWITCH_KEYS = ("device", "w", "l", "fingers")
SWITCH_OPTIONAL = ("dummies",)
DEVICE_KEYS = ("device", "w", "l")
ELEMENT_KEYS = ("block", "kit", "cell", "resistors", "steering", "dump", "logic_n", "logic_p")
DAC_KEYS = ("block", "kit", "cell", "elements", "per_band", "resistors", "steering", "dump", "logic_n", "logic_p")
ELEMENT_OPTIONAL = ("bridge",)
BRIDGE_KEYS = ("device", "w", "l")
BRIDGE_DEVICE = "cap_mim_m3_1"
DAC_RESISTOR_KEYS = ("width", "stripe_length", "stripes_per_unit", "stripe_pitch", "dummies", "units")
DAC_RESISTOR_OPTIONAL = ("lengths",)
ATTENUATOR_KEYS = ("block", "kit", "cell", "r0", "step_db", "steps", "resistors", "tap_switch", "logic_n", "logic_p")
ATTENUATOR_RESISTOR_KEYS = ("width", "stripe_length", "stripes_per_unit", "stripe_pitch", "dummies")
TAP_SWITCH_KEYS = ("device", "finger_w", "l", "base_fingers", "trim_bits", "dummies")
REFERENCES = ("vrefp", "vrefm")


class RequestError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    nets: tuple[str, str]
    length: float | None


@dataclass(frozen=True)
class ResistorArrayRequest:
    cell: str
    kit: str
    width: float
    stripe_length: float
    stripes_per_unit: int
    stripe_pitch: float
    units: tuple[Unit, ...]
    order: tuple[str, ...]
    dummies: int
    ring: bool
    ports: tuple[str, ...]

    def unit(self, name):
        for unit in self.units:
            if unit.name == name:
                return unit
        raise KeyError(name)

    def length_of(self, name):
        length = self.unit(name).length
        return self.stripe_length if length is None else length


@dataclass(frozen=True)
class SwitchPairRequest:
    cell: str
    kit: str
    device: str
    w: float
    l: float
    fingers: int
    dummies: int

    @property
    def finger_w(self):
        return self.w / self.fingers


@dataclass(frozen=True)
class Device:
    device: str
    w: float
    l: float


@dataclass(frozen=True)
class Bridge:
    device: str
    w: float
    l: float


@dataclass(frozen=True)
class ElementSpec:
    cell: str
    kit: str
    resistors: ResistorArrayRequest
    steering: SwitchPairRequest
    dump: Device
    logic_n: Device
    logic_p: Device
    bridge: Bridge | None = None


@dataclass(frozen=True)
class FeedbackDacSpec:
    cell: str
    kit: str
    elements: int
    per_band: int
    names: tuple[str, str]
    resistors: ResistorArrayRequest
    steering: SwitchPairRequest
    dump: Device
    logic_n: Device
    logic_p: Device
    bridge: Bridge | None = None


@dataclass(frozen=True)
class TapSwitch:
    device: str
    finger_w: float
    l: float
    base_fingers: int
    trim_bits: int
    dummies: int

    @property
    def trim_fingers(self):
        return tuple(2 ** bit for bit in range(self.trim_bits))


@dataclass(frozen=True)
class AttenuatorSpec:
    """Per side a string from the input with a tap every step_db; resistors holds the array with every unit at
    the dummies' stripe length, and sielay.attenuator sets each unit's own length."""

    cell: str
    kit: str
    r0: float
    step_db: float
    steps: int
    resistors: ResistorArrayRequest
    tap_switch: TapSwitch
    logic_n: Device
    logic_p: Device

    @property
    def step_bits(self):
        return max(1, self.steps.bit_length())


def interleaved(count):
    """Element order 0, n-1, 1, n-2, ... of the array's left half."""
    order = []
    low, high = 0, count - 1
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


def dac_order(count, names):
    """Unit order of the DAC's array: the right half mirrors the left with the other reference."""
    plus, minus = names
    left = []
    for position, element in enumerate(interleaved(count)):
        first, second = (plus, minus) if position % 2 == 0 else (minus, plus)
        left.append((f"{first}_{element}", f"{second}_{element}"))
    return [own for own, _ in left] + [mirror for _, mirror in reversed(left)]


MERGE = "tag:yaml.org,2002:merge"


def _repeated_key(node, path="", seen=None):
    """The dotted key and mark of the first key given twice in a mapping, or None.

    pyyaml keeps the last of two equal keys without a word, so the node tree is walked
    before it is constructed.
    """
    seen = set() if seen is None else seen
    if id(node) in seen:
        return None
    seen.add(id(node))

    if isinstance(node, yaml.MappingNode):
        keys = set()
        for key_node, value_node in node.value:
            key = path
            if isinstance(key_node, yaml.ScalarNode) and key_node.tag != MERGE:
                key = _join(path, key_node.value)
                if key_node.value in keys:
                    return key, key_node.start_mark
                keys.add(key_node.value)
            found = _repeated_key(value_node, key, seen)
            if found:
                return found
    elif isinstance(node, yaml.SequenceNode):
        for index, item in enumerate(node.value):
            found = _repeated_key(item, f"{path}[{index}]", seen)
            if found:
                return found
    return None


def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise RequestError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise RequestError(f"{path}: cannot be read ({error.strerror or error})") from None

    loader = yaml.SafeLoader(text)
    try:
        node = loader.get_single_node()
        found = _repeated_key(node) if node is not None else None
        if found:
            key, mark = found
            raise RequestError(f"{path}: not valid YAML (key {key} is given twice, line {mark.line + 1})")
        data = loader.construct_document(node) if node is not None else None
    except yaml.MarkedYAMLError as error:
        where = f", line {error.problem_mark.line + 1}" if error.problem_mark else ""
        raise RequestError(f"{path}: not valid YAML ({error.problem}{where})") from None
    except (yaml.YAMLError, ValueError) as error:
        raise RequestError(f"{path}: not valid YAML ({error})") from None
    finally:
        loader.dispose()

    return parse(data, str(path))


def parse(data, source):
    if not isinstance(data, dict):
        raise RequestError(f"{source}: the request must be a mapping")

    if "block" in data:
        blocks = {"dac_element": _element, "feedback_dac": _feedback_dac, "attenuator": _attenuator}
        block = data["block"]
        if not isinstance(block, str) or block not in blocks:
            _fail(source, "block", f"unknown block {block!r}, expected one of {', '.join(blocks)}")
        return blocks[block](source, data)

    if "primitive" not in data:
        _fail(source, "primitive", "required key is missing")
    parsers = {"resistor_array": _resistor_array, "switch_pair": _switch_pair, "mim_array": _mim_array, "pnp_tile": _pnp_tile}
    primitive = data["primitive"]
    if not isinstance(primitive, str) or primitive not in parsers:
        _fail(source, "primitive", f"unknown primitive {primitive!r}, expected one of {', '.join(parsers)}")

    for key in HEADER_KEYS:
        if key not in data:
            _fail(source, key, "required key is missing")
    kit_name = _kit(source, data["kit"])
    cell = _name(source, "cell", data["cell"])
    body = {key: value for key, value in data.items() if key not in HEADER_KEYS}
    return parsers[primitive](source, body, "", cell, kit_name)


def _element(source, data):
    _keys(source, data, "", ELEMENT_KEYS, ELEMENT_OPTIONAL)
    kit_name = _kit(source, data["kit"])
    cell = _name(source, "cell", data["cell"])
    resistors = _resistor_array(source, data["resistors"], "resistors", f"{cell}_resistors", kit_name)

    return ElementSpec(
        cell=cell,
        kit=kit_name,
        resistors=resistors,
        steering=_switch_pair(source, data["steering"], "steering", f"{cell}_steering", kit_name),
        dump=_device(source, data["dump"], "dump"),
        logic_n=_device(source, data["logic_n"], "logic_n", polarity="n"),
        logic_p=_device(source, data["logic_p"], "logic_p", polarity="p"),
        bridge=_bridge(source, data, resistors),
    )


def _bridge(source, data, resistors):
    """The capacitor from each unit's inner end to the strap that joins its two stripes, or None."""
    if "bridge" not in data:
        return None
    _keys(source, data["bridge"], "bridge", BRIDGE_KEYS)
    if data["bridge"]["device"] != BRIDGE_DEVICE:
        _fail(source, "bridge.device", f"unknown device {data['bridge']['device']!r}, the bridge is a {BRIDGE_DEVICE}")
    if resistors.stripes_per_unit != 2:
        _fail(source, "bridge", f"the bridge reaches the strap at the top of a unit's two stripes, and the units have "
              f"{resistors.stripes_per_unit}")
    w = _mim_side(source, "bridge.w", data["bridge"]["w"])
    l = _mim_side(source, "bridge.l", data["bridge"]["l"])
    return Bridge(device=BRIDGE_DEVICE, w=w, l=l)


def _feedback_dac(source, data):
    _keys(source, data, "", DAC_KEYS, ELEMENT_OPTIONAL)
    kit_name = _kit(source, data["kit"])
    cell = _name(source, "cell", data["cell"])
    elements = _count(source, "elements", data["elements"], least=1)
    # element columns side by side in one band under the array; each band's inner nodes rise on their own
    # metal4 places, of which a band column has 2 per band, so the bands may number at most per_band
    per_band = _count(source, "per_band", data["per_band"], least=1)
    if -(-elements // per_band) > per_band:
        _fail(source, "per_band", f"{elements} elements in bands of {per_band} make {-(-elements // per_band)} bands, "
              f"more than the {per_band} that the columns' metal4 places allow")

    # the array: one unit per element and reference, placed in common-centroid order
    resistors = data["resistors"]
    _keys(source, resistors, "resistors", DAC_RESISTOR_KEYS, DAC_RESISTOR_OPTIONAL)
    names_key = "resistors.units"
    _keys(source, resistors["units"], names_key, REFERENCES)
    names = tuple(_name(source, f"{names_key}.{net}", resistors["units"][net]) for net in REFERENCES)
    if names[0] == names[1]:
        _fail(source, names_key, f"both references name their units {names[0]}")

    units = []
    for element in range(elements):
        for name, net, inner in zip(names, REFERENCES, ("np", "nm")):
            units.append({"name": f"{name}_{element}", "nets": [net, f"{inner}_{element}"]})
    unit_names = {unit["name"] for unit in units}
    lengths = resistors.get("lengths", {})
    if not isinstance(lengths, dict):
        _fail(source, "resistors.lengths", "must be a mapping of unit names to stripe lengths")
    for name, length in lengths.items():
        if name not in unit_names:
            _fail(source, f"resistors.lengths.{name}", f"{name} is not a unit (rp_0 to rm_{elements - 1} style names)")
        for unit in units:
            if unit["name"] == name:
                unit["length"] = length

    array = {key: resistors[key] for key in ("width", "stripe_length", "stripes_per_unit", "stripe_pitch", "dummies")}
    array["units"] = units
    array["order"] = dac_order(elements, names)
    array["ports"] = list(REFERENCES)
    array_request = _resistor_array(source, array, "resistors", f"{cell}_resistors", kit_name, lengths_key="resistors.lengths")

    return FeedbackDacSpec(
        cell=cell,
        kit=kit_name,
        elements=elements,
        per_band=per_band,
        names=names,
        resistors=array_request,
        steering=_switch_pair(source, data["steering"], "steering", f"{cell}_steering", kit_name),
        dump=_device(source, data["dump"], "dump"),
        logic_n=_device(source, data["logic_n"], "logic_n", polarity="n"),
        logic_p=_device(source, data["logic_p"], "logic_p", polarity="p"),
        bridge=_bridge(source, data, array_request),
    )


# the string of each side: segment n from tap n-1 (the input for n = 0) to tap n
ATTENUATOR_SIDES = (("inp", "ap", "tp"), ("inn", "an", "tn"))


def attenuator_units(steps):
    units = []
    for step in range(steps + 1):
        for pin, name, tap in ATTENUATOR_SIDES:
            start = pin if step == 0 else f"{tap}_{step - 1}"
            units.append({"name": f"{name}_{step}", "nets": [start, f"{tap}_{step}"]})
    return units


def _attenuator(source, data):
    _keys(source, data, "", ATTENUATOR_KEYS)
    kit_name = _kit(source, data["kit"])
    cell = _name(source, "cell", data["cell"])

    r0 = data["r0"]
    if isinstance(r0, bool) or not isinstance(r0, (int, float)) or not r0 == r0 or not 0 < r0 <= 1e9:
        _fail(source, "r0", f"must be the 0 dB resistance in Ohm, a positive number up to 1e9, not {r0!r}")
    step_db = data["step_db"]
    if isinstance(step_db, bool) or not isinstance(step_db, (int, float)) or not step_db == step_db or not 0 < step_db <= 20:
        _fail(source, "step_db", f"must be a positive step in dB up to 20, not {step_db!r}")
    steps = _count(source, "steps", data["steps"], least=1)
    if steps > 63:
        _fail(source, "steps", f"must be at most 63, not {steps}")

    # both strings in one array, the sides' segments mirrored about its centre
    resistors = data["resistors"]
    _keys(source, resistors, "resistors", ATTENUATOR_RESISTOR_KEYS)
    array = dict(resistors)
    array["units"] = attenuator_units(steps)
    array["order"] = dac_order(steps + 1, ("ap", "an"))
    array["ports"] = ["inp", "inn"]
    array_request = _resistor_array(source, array, "resistors", f"{cell}_resistors", kit_name)

    switch = data["tap_switch"]
    _keys(source, switch, "tap_switch", TAP_SWITCH_KEYS)
    device = _device_name(source, "tap_switch.device", switch["device"])
    if kit.MOS[device]["polarity"] != "p":
        _fail(source, "tap_switch.device", f"{device} is not a pfet; the decoder drives the tap switches low to turn them on")
    finger_w = _size(source, "tap_switch.finger_w", switch["finger_w"])
    _width_rule(source, "tap_switch.finger_w", finger_w, device, "the finger width")
    tap_switch = TapSwitch(
        device=device,
        finger_w=finger_w,
        l=_length(source, "tap_switch.l", switch["l"], device),
        base_fingers=_count(source, "tap_switch.base_fingers", switch["base_fingers"], least=1),
        trim_bits=_count(source, "tap_switch.trim_bits", switch["trim_bits"], least=1),
        dummies=_count(source, "tap_switch.dummies", switch["dummies"], least=0),
    )
    if tap_switch.trim_bits > 4:
        _fail(source, "tap_switch.trim_bits", f"must be at most 4, not {tap_switch.trim_bits}")

    return AttenuatorSpec(
        cell=cell,
        kit=kit_name,
        r0=float(r0),
        step_db=float(step_db),
        steps=steps,
        resistors=array_request,
        tap_switch=tap_switch,
        logic_n=_device(source, data["logic_n"], "logic_n", polarity="n"),
        logic_p=_device(source, data["logic_p"], "logic_p", polarity="p"),
    )


def _resistor_array(source, data, path, cell, kit_name, lengths_key=None):
    _keys(source, data, path, RESISTOR_KEYS, RESISTOR_OPTIONAL)

    def key(name):
        return _join(path, name)

    # stripe sizes
    width = _size(source, key("width"), data["width"])
    listed = [w for w in kit.XHIGH_PO_WIDTHS if abs(w - width) < SLACK]
    if not listed:
        choices = ", ".join(f"{w:g}" for w in kit.XHIGH_PO_WIDTHS)
        _fail(source, key("width"), f"{width:g} um is not a res_xhigh_po width ({choices})")
    width = listed[0]
    stripe_length = _size(source, key("stripe_length"), data["stripe_length"])
    stripes_per_unit = _count(source, key("stripes_per_unit"), data["stripes_per_unit"], least=1)
    stripe_pitch = _size(source, key("stripe_pitch"), data["stripe_pitch"])
    least_pitch = width + kit.POLY_SPACE
    if stripe_pitch < least_pitch - SLACK:
        _fail(
            source,
            key("stripe_pitch"),
            f"{stripe_pitch:g} um is below {least_pitch:g} um, the width plus the {kit.POLY_SPACE:g} um poly space",
        )

    # units
    units_key = key("units")
    if not isinstance(data["units"], list) or not data["units"]:
        _fail(source, units_key, "must be a non-empty list of units")
    units = []
    for index, entry in enumerate(data["units"]):
        unit_key = f"{units_key}[{index}]"
        _keys(source, entry, unit_key, ("name", "nets"), ("length",))
        name = _name(source, f"{unit_key}.name", entry["name"])
        if any(unit.name == name for unit in units):
            _fail(source, f"{unit_key}.name", f"unit {name} is already defined")
        nets = _nets(source, f"{unit_key}.nets", entry["nets"])
        length = None
        if "length" in entry:
            where = f"{lengths_key}.{name}" if lengths_key else f"{unit_key}.length"
            length = _size(source, where, entry["length"])
        units.append(Unit(name=name, nets=nets, length=length))
    names = [unit.name for unit in units]

    # placement order
    order_key = key("order")
    if not isinstance(data["order"], list):
        _fail(source, order_key, "must be a list of unit names")
    order = []
    for index, entry in enumerate(data["order"]):
        entry_key = f"{order_key}[{index}]"
        name = _name(source, entry_key, entry)
        if name not in names:
            _fail(source, entry_key, f"{name} is not a unit")
        if name in order:
            _fail(source, entry_key, f"unit {name} is placed twice")
        order.append(name)
    for name in names:
        if name not in order:
            _fail(source, order_key, f"unit {name} is missing")

    # ports
    nets = []
    for unit in units:
        nets.extend(net for net in unit.nets if net not in nets)
    ports = nets
    if "ports" in data:
        ports_key = key("ports")
        if not isinstance(data["ports"], list):
            _fail(source, ports_key, "must be a list of net names")
        ports = []
        for index, entry in enumerate(data["ports"]):
            port_key = f"{ports_key}[{index}]"
            port = _name(source, port_key, entry)
            if port not in nets:
                _fail(source, port_key, f"no unit touches net {port}")
            if port in ports:
                _fail(source, port_key, f"port {port} is listed twice")
            ports.append(port)

    return ResistorArrayRequest(
        cell=cell,
        kit=kit_name,
        width=width,
        stripe_length=stripe_length,
        stripes_per_unit=stripes_per_unit,
        stripe_pitch=stripe_pitch,
        units=tuple(units),
        order=tuple(order),
        dummies=_count(source, key("dummies"), data.get("dummies", 1), least=0),
        ring=_flag(source, key("ring"), data.get("ring", True)),
        ports=tuple(ports),
    )


def _switch_pair(source, data, path, cell, kit_name):
    _keys(source, data, path, SWITCH_KEYS, SWITCH_OPTIONAL)

    def key(name):
        return _join(path, name)

    device = _device_name(source, key("device"), data["device"])
    w = _size(source, key("w"), data["w"])
    l = _length(source, key("l"), data["l"], device)
    fingers = _count(source, key("fingers"), data["fingers"], least=1)
    dummies = _count(source, key("dummies"), data.get("dummies", 1), least=0)

    finger_w = w / fingers
    if not kit.on_grid(finger_w):
        _fail(source, key("w"), f"the finger width {finger_w:g} um (w / fingers) is off the {kit.GRID:g} um grid")
    _width_rule(source, key("w"), finger_w, device, "the finger width")

    return SwitchPairRequest(cell=cell, kit=kit_name, device=device, w=w, l=l, fingers=fingers, dummies=dummies)


def _device(source, data, path, polarity=None):
    _keys(source, data, path, DEVICE_KEYS)
    device_key = _join(path, "device")
    device = _device_name(source, device_key, data["device"])
    if polarity and kit.MOS[device]["polarity"] != polarity:
        _fail(source, device_key, f"{device} is not a {polarity}fet")
    w = _size(source, _join(path, "w"), data["w"])
    _width_rule(source, _join(path, "w"), w, device, "w")
    l = _length(source, _join(path, "l"), data["l"], device)
    return Device(device=device, w=w, l=l)


def _fail(source, key, text):
    raise RequestError(f"{source}: {key}: {text}")


def _join(path, key):
    return f"{path}.{key}" if path else str(key)


def _keys(source, data, path, required, optional=()):
    if not isinstance(data, dict):
        _fail(source, path, "must be a mapping")
    for key in data:
        if key not in required and key not in optional:
            _fail(source, _join(path, key), "unknown key")
    for key in required:
        if key not in data:
            _fail(source, _join(path, key), "required key is missing")


def _kit(source, value):
    if value != kit.KIT:
        _fail(source, "kit", f"{value!r} is not an installed kit, the only one is {kit.KIT}")
    return value


def _name(source, key, value):
    if not isinstance(value, str) or not value:
        _fail(source, key, f"must be a non-empty name, not {value!r}")
    if not NAME.fullmatch(value):
        _fail(source, key, f"{value!r} is not a name of letters, digits and underscores")
    return value


def _nets(source, key, value):
    if not isinstance(value, list) or len(value) != 2:
        _fail(source, key, f"must list exactly two nets, not {value!r}")
    first = _name(source, f"{key}[0]", value[0])
    second = _name(source, f"{key}[1]", value[1])
    if first == second:
        _fail(source, key, f"both ends are on net {first}")
    return (first, second)


def _size(source, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(source, key, f"must be a number in um, not {value!r}")

    # compared before any float conversion, so a huge integer gives a message and not an OverflowError
    if value != value or value <= 0:
        _fail(source, key, f"must be a positive size, not {value!r}")
    if value > LARGEST:
        _fail(source, key, f"must be at most {LARGEST:g} um")
    if not kit.on_grid(value):
        _fail(source, key, f"{value:g} um is off the {kit.GRID:g} um grid")
    return float(value)


def _count(source, key, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        _fail(source, key, f"must be a whole number, not {value!r}")
    if value < least:
        _fail(source, key, f"must be at least {least}, not {value}")
    if value > LARGEST_COUNT:
        _fail(source, key, f"must be at most {LARGEST_COUNT}, not {value}")
    return value


def _flag(source, key, value):
    if not isinstance(value, bool):
        _fail(source, key, f"must be true or false, not {value!r}")
    return value


def _device_name(source, key, value):
    if not isinstance(value, str) or value not in kit.MOS:
        _fail(source, key, f"unknown device {value!r}, expected one of {', '.join(kit.MOS)}")
    return value


def _width_rule(source, key, width, device, label):
    wmin = kit.MOS[device]["wmin"]
    if width < wmin - SLACK:
        _fail(source, key, f"{label} {width:g} um is below the {wmin:g} um least width of {device}")


def _length(source, key, value, device):
    l = _size(source, key, value)
    lmin = kit.MOS[device]["lmin"]
    if l < lmin - SLACK:
        _fail(source, key, f"{l:g} um is below the {lmin:g} um least length of {device}")
    return l


MIM_KEYS = ("w", "l", "groups", "order")
MIM_OPTIONAL = ("dummy_ring",)
MIM_GROUP_KEYS = ("units", "top", "bottom")

# the dummies and the substrate ring of a MIM array are on this net
MIM_DUMMY_NET = "vss"


@dataclass(frozen=True)
class MimGroup:
    name: str
    units: int
    top: str
    bottom: str


@dataclass(frozen=True)
class MimArrayRequest:
    cell: str
    kit: str
    w: float
    l: float
    groups: tuple[MimGroup, MimGroup]
    order: tuple[tuple[str, ...], ...]
    dummy_ring: bool

    def group(self, name):
        for group in self.groups:
            if group.name == name:
                return group
        raise KeyError(name)


def places(order, name):
    """(column, row) of every unit of a group; rows count from the first one listed."""
    return [(column, row) for row, names in enumerate(order) for column, entry in enumerate(names) if entry == name]


def centroid(order, name):
    found = places(order, name)
    return (sum(column for column, _ in found) / len(found), sum(row for _, row in found) / len(found))


def _mim_side(source, key, value):
    value = _size(source, key, value)
    if value < kit.MIM_LEAST - SLACK:
        _fail(source, key, f"{value:g} um is below the {kit.MIM_LEAST:g} um least side of cap_mim_m3_1")
    if value > kit.MIM_MOST + SLACK:
        _fail(source, key, f"{value:g} um is above the {kit.MIM_MOST:g} um largest side of cap_mim_m3_1")
    if abs(round(value / kit.MIM_GRID) * kit.MIM_GRID - value) > SLACK:
        _fail(source, key, f"{value:g} um is off the {kit.MIM_GRID:g} um grid on which Magic's generator draws the capacitor")
    return value


def _mim_array(source, data, path, cell, kit_name):
    _keys(source, data, path, MIM_KEYS, MIM_OPTIONAL)

    def key(name):
        return _join(path, name)

    # unit size
    sides = {side: _mim_side(source, key(side), data[side]) for side in ("w", "l")}

    # groups
    groups_key = key("groups")
    if not isinstance(data["groups"], dict) or len(data["groups"]) != 2:
        _fail(source, groups_key, "must map exactly two group names to their units and nets")
    groups = []
    for name, entry in data["groups"].items():
        name = _name(source, groups_key, name)
        group_key = f"{groups_key}.{name}"
        _keys(source, entry, group_key, MIM_GROUP_KEYS)
        units = _count(source, f"{group_key}.units", entry["units"], least=1)
        top = _name(source, f"{group_key}.top", entry["top"])
        bottom = _name(source, f"{group_key}.bottom", entry["bottom"])
        if top == bottom:
            _fail(source, group_key, f"both plates are on net {top}")
        for plate, net in (("top", top), ("bottom", bottom)):
            if net == MIM_DUMMY_NET:
                _fail(source, f"{group_key}.{plate}", f"{net} is the net of the dummies and the substrate ring")
        groups.append(MimGroup(name=name, units=units, top=top, bottom=bottom))
    first, second = groups
    if first.top == second.top:
        _fail(source, f"{groups_key}.{second.name}.top", f"net {second.top} is the top plate of group {first.name} too")
    for own, other in ((first, second), (second, first)):
        if own.top == other.bottom:
            _fail(source, f"{groups_key}.{own.name}.top", f"net {own.top} is the bottom plate of group {other.name}")

    # placement order, rows of group names
    order_key = key("order")
    if not isinstance(data["order"], list) or not data["order"]:
        _fail(source, order_key, "must be a non-empty list of rows of group names")
    names = [group.name for group in groups]
    order = []
    for row_index, row in enumerate(data["order"]):
        row_key = f"{order_key}[{row_index}]"
        if not isinstance(row, list) or not row:
            _fail(source, row_key, "must be a non-empty list of group names")
        if order and len(row) != len(order[0]):
            _fail(source, row_key, f"holds {len(row)} units, the first row {len(order[0])}")
        for column, entry in enumerate(row):
            entry_key = f"{row_key}[{column}]"
            if _name(source, entry_key, entry) not in names:
                _fail(source, entry_key, f"{entry} is not a group ({', '.join(names)})")
        order.append(tuple(row))
    for group in groups:
        placed = len(places(order, group.name))
        if placed != group.units:
            _fail(source, order_key, f"group {group.name} is placed {placed} times but has {group.units} units")

    # common centroid, compared exactly as sums over the other group's count
    sums = {}
    for group in groups:
        found = places(order, group.name)
        sums[group.name] = (sum(column for column, _ in found), sum(row for _, row in found))
    if any(sums[first.name][axis] * second.units != sums[second.name][axis] * first.units for axis in (0, 1)):
        where = ", ".join("{} at ({:g}, {:g})".format(group.name, *centroid(order, group.name)) for group in groups)
        _fail(source, order_key, f"the groups have no common centroid ({where}, as column and row)")

    return MimArrayRequest(
        cell=cell,
        kit=kit_name,
        w=sides["w"],
        l=sides["l"],
        groups=(first, second),
        order=tuple(order),
        dummy_ring=_flag(source, key("dummy_ring"), data.get("dummy_ring", True)),
    )


PNP_DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# the kit's other pnp, and why the tile does not take it
PNP_REFUSED = {
    "sky130_fd_pr__pnp_05v5_W0p68L0p68": (
        "its delta-Vbe at 1 uA per unit is 5.4 % above kT/q ln 8 at tt, beyond the 2 % of the pnp_ptat row"
    ),
}

# the generator's own step, which keeps neighbouring bases 1.27 um apart (nwell.2a)
PNP_STEP = 6.44

PNP_KEYS = ("device", "pitch", "ratio", "placement", "ring", "nets")
PNP_NETS = ("unit_emitter", "group_emitter", "base", "collector")
PNP_PLACES = ("unit", "group")
PNP_SIDE = 3


@dataclass(frozen=True)
class PnpTileRequest:
    cell: str
    kit: str
    device: str
    pitch: float
    ratio: tuple[int, int]
    placement: tuple[tuple[str, ...], ...]
    ring: bool
    unit_emitter: str
    group_emitter: str
    base: str
    collector: str

    @property
    def ports(self):
        return (self.unit_emitter, self.group_emitter, self.base, self.collector)


def _pnp_tile(source, data, path, cell, kit_name):
    _keys(source, data, path, PNP_KEYS)

    def key(name):
        return _join(path, name)

    # device and pitch
    device = data["device"]
    if isinstance(device, str) and device in PNP_REFUSED:
        _fail(source, key("device"), f"{device} is not used: {PNP_REFUSED[device]}")
    if device != PNP_DEVICE:
        _fail(source, key("device"), f"unknown device {device!r}, the tile takes only {PNP_DEVICE}")
    pitch = _size(source, key("pitch"), data["pitch"])
    if pitch < PNP_STEP - SLACK:
        _fail(source, key("pitch"), f"{pitch:g} um is below {PNP_STEP:g} um, the step of the pnp generator")

    # placement, the unit in the centre and the group around it
    placement_key = key("placement")
    rows = data["placement"]
    if not isinstance(rows, list) or len(rows) != PNP_SIDE:
        _fail(source, placement_key, f"must be {PNP_SIDE} rows of {PNP_SIDE} places, not {rows!r}")
    placement = []
    for row, entries in enumerate(rows):
        row_key = f"{placement_key}[{row}]"
        if not isinstance(entries, list) or len(entries) != PNP_SIDE:
            _fail(source, row_key, f"must be a row of {PNP_SIDE} places, not {entries!r}")
        for column, entry in enumerate(entries):
            if not isinstance(entry, str) or entry not in PNP_PLACES:
                _fail(source, f"{row_key}[{column}]", f"unknown place {entry!r}, expected unit or group")
        placement.append(tuple(entries))
    centre = PNP_SIDE // 2
    if placement[centre][centre] != "unit":
        _fail(source, f"{placement_key}[{centre}][{centre}]", "must be the unit, which the eight group devices surround")
    for row, entries in enumerate(placement):
        for column, entry in enumerate(entries):
            if entry == "unit" and (row, column) != (centre, centre):
                _fail(source, f"{placement_key}[{row}][{column}]", "must be group, because only the centre holds the unit")

    # ratio, as the placement gives it
    ratio_key = key("ratio")
    value = data["ratio"]
    if not isinstance(value, list) or len(value) != 2:
        hint = " (unquoted, YAML reads 1:8 as the base-60 number 68)" if isinstance(value, int) else ""
        _fail(source, ratio_key, f"must be [unit, group], two whole numbers, not {value!r}{hint}")
    ratio = tuple(_count(source, f"{ratio_key}[{index}]", count, least=1) for index, count in enumerate(value))
    placed = tuple(sum(entries.count(place) for entries in placement) for place in PNP_PLACES)
    if ratio != placed:
        _fail(source, ratio_key, f"{ratio[0]}:{ratio[1]} is not the placement's {placed[0]}:{placed[1]}")

    ring = _flag(source, key("ring"), data["ring"])
    if not ring:
        _fail(source, key("ring"), "the tile is drawn with its substrate ring only, which carries the collector on metal1")

    # nets, four distinct
    nets_key = key("nets")
    _keys(source, data["nets"], nets_key, PNP_NETS)
    nets = {}
    for role in PNP_NETS:
        net = _name(source, f"{nets_key}.{role}", data["nets"][role])
        for other, taken in nets.items():
            if taken == net:
                _fail(source, f"{nets_key}.{role}", f"net {net} is already {_join(nets_key, other)}")
        nets[role] = net

    return PnpTileRequest(
        cell=cell,
        kit=kit_name,
        device=device,
        pitch=pitch,
        ratio=ratio,
        placement=tuple(placement),
        ring=ring,
        **nets,
    )
