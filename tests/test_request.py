import re
from pathlib import Path

import pytest
import yaml

from sielay import kit, request
from sielay.request import RequestError, load

SPECS = Path(__file__).parents[1] / "specs"
CASES = Path(__file__).parent / "cases"

DROP = object()


def read(name):
    return yaml.safe_load((SPECS / f"{name}.yaml").read_text())


def parts(key):
    return [int(part) if part.isdigit() else part for part in re.split(r"\.|\[|\]\.?", key) if part]


def variant(tmp_path, name, changes):
    data = read(name)
    for key, value in changes.items():
        *outer, last = parts(key)
        target = data
        for part in outer:
            target = target[part]
        if value is DROP:
            del target[last]
        else:
            target[last] = value

    path = tmp_path / "request.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(path, key):
    with pytest.raises(RequestError) as caught:
        load(path)
    message = str(caught.value)
    assert f": {key}: " in message
    return message


# default specs

def test_resistor_array_spec():
    array = load(SPECS / "resistor_array.yaml")

    assert (array.kit, array.cell) == ("sky130", "resistor_array")
    assert (array.width, array.stripe_length, array.stripes_per_unit, array.stripe_pitch) == (0.69, 20, 2, 0.90)
    assert {unit.name: unit.nets for unit in array.units} == {
        "a0": ("ta", "na1"),
        "a1": ("na1", "na2"),
        "a2": ("na2", "na3"),
        "a3": ("na3", "mid"),
        "b0": ("tb", "nb1"),
        "b1": ("nb1", "nb2"),
        "b2": ("nb2", "nb3"),
        "b3": ("nb3", "mid"),
    }
    assert array.order == ("a0", "b0", "b1", "a1", "b2", "a2", "a3", "b3")
    assert (array.dummies, array.ring, array.ports) == (1, True, ("ta", "tb", "mid"))

    # common centroid
    centre = {group: sum(i for i, name in enumerate(array.order) if name[0] == group) for group in "ab"}
    assert centre["a"] == centre["b"]


def test_switch_pair_spec():
    pair = load(SPECS / "switch_pair.yaml")

    assert (pair.kit, pair.cell, pair.device) == ("sky130", "switch_pair", "pfet_01v8_lvt")
    assert (pair.w, pair.l, pair.fingers, pair.dummies) == (11, 0.35, 2, 1)
    assert pair.finger_w == 5.5


def test_dac_element_spec():
    element = load(SPECS / "dac_element.yaml")
    resistors, steering = element.resistors, element.steering

    assert (element.kit, element.cell) == ("sky130", "dac_element")
    assert (resistors.width, resistors.stripe_length, resistors.stripes_per_unit, resistors.stripe_pitch) == (
        0.69,
        507,
        2,
        0.90,
    )
    assert [(unit.name, unit.nets) for unit in resistors.units] == [("rp", ("vrefp", "np")), ("rm", ("vrefm", "nm"))]
    assert resistors.order == ("rp", "rm")
    assert (resistors.dummies, resistors.ring, resistors.ports) == (1, True, ("vrefp", "vrefm", "np", "nm"))

    # the steering width is left unpinned because switch sizing is expected to move it
    assert (steering.device, steering.l, steering.fingers, steering.dummies) == ("pfet_01v8_lvt", 0.35, 2, 1)

    assert (element.dump.device, element.dump.w, element.dump.l) == ("pfet_01v8_lvt", 2, 0.35)
    assert (element.logic_n.device, element.logic_n.w, element.logic_n.l) == ("nfet_01v8", 1, 0.18)
    assert (element.logic_p.device, element.logic_p.w, element.logic_p.l) == ("pfet_01v8", 1.26, 0.15)
    assert (element.bridge.device, element.bridge.w, element.bridge.l) == ("cap_mim_m3_1", 6.5, 2)


def test_optional_keys_default(tmp_path):
    array = load(variant(tmp_path, "resistor_array", {"dummies": DROP, "ring": DROP, "ports": DROP}))

    assert (array.dummies, array.ring) == (1, True)
    assert array.ports == ("ta", "na1", "na2", "na3", "mid", "tb", "nb1", "nb2", "nb3")


# yaml and file errors

def test_garbled_yaml():
    with pytest.raises(RequestError, match=r"not valid YAML .*line 6\)"):
        load(CASES / "request_garbled.yaml")


def test_key_given_twice():
    with pytest.raises(RequestError, match=r"key w is given twice, line 8"):
        load(CASES / "request_twice.yaml")


def test_nested_key_given_twice():
    with pytest.raises(RequestError, match=r"key resistors.width is given twice, line 10"):
        load(CASES / "request_twice_nested.yaml")


def test_key_given_twice_in_list_entry(tmp_path):
    path = tmp_path / "request.yaml"
    text = (SPECS / "resistor_array.yaml").read_text()
    path.write_text(text.replace("{name: a2, nets: [na2, na3]}", "{name: a2, nets: [na2, na3], name: a9}"))
    with pytest.raises(RequestError, match=r"key units\[2\].name is given twice"):
        load(path)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.yaml"
    with pytest.raises(RequestError, match="cannot be read") as caught:
        load(path)
    assert str(path) in str(caught.value)


def test_not_utf8(tmp_path):
    path = tmp_path / "request.yaml"
    path.write_bytes(b"primitive: switch_pair\nkit: sky130\ncell: sw\xe9\n")
    with pytest.raises(RequestError, match="not UTF-8") as caught:
        load(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("case", ["request_garbled.yaml", "request_twice.yaml", "request_twice_nested.yaml"])
def test_failed_load_writes_nothing(tmp_path, case):
    path = tmp_path / case
    path.write_bytes((CASES / case).read_bytes())

    with pytest.raises(RequestError):
        load(path)
    assert list(tmp_path.iterdir()) == [path]


# keys

@pytest.mark.parametrize(
    "name, key",
    [
        ("resistor_array", "stripe_pich"),
        ("resistor_array", "units[1].nmae"),
        ("switch_pair", "finger"),
        ("dac_element", "switch"),
        ("dac_element", "resistors.widht"),
        ("dac_element", "resistors.units[1].lenght"),
        ("dac_element", "steering.finger"),
        ("dac_element", "dump.length"),
    ],
)
def test_unknown_key(tmp_path, name, key):
    message = refused(variant(tmp_path, name, {key: 1}), key)
    assert "unknown key" in message


RESISTOR_REQUIRED = ["width", "stripe_length", "stripes_per_unit", "stripe_pitch", "units", "order"]
UNIT_REQUIRED = ["units[0].name", "units[0].nets"]
SWITCH_REQUIRED = ["device", "w", "l", "fingers"]
DEVICE_REQUIRED = ["device", "w", "l"]


@pytest.mark.parametrize(
    "name, key",
    [("resistor_array", key) for key in ["primitive", "kit", "cell", *RESISTOR_REQUIRED, *UNIT_REQUIRED]]
    + [("switch_pair", key) for key in ["primitive", "kit", "cell", *SWITCH_REQUIRED]]
    + [("dac_element", key) for key in ["kit", "cell", "resistors", "steering", "dump", "logic_n", "logic_p"]]
    + [("dac_element", f"resistors.{key}") for key in RESISTOR_REQUIRED + UNIT_REQUIRED]
    + [("dac_element", f"steering.{key}") for key in SWITCH_REQUIRED]
    + [("dac_element", f"{device}.{key}") for device in ("dump", "logic_n", "logic_p") for key in DEVICE_REQUIRED],
)
def test_missing_key(tmp_path, name, key):
    message = refused(variant(tmp_path, name, {key: DROP}), key)
    assert "required key is missing" in message


def test_element_without_block(tmp_path):
    # with neither header key the file is taken for a primitive request
    refused(variant(tmp_path, "dac_element", {"block": DROP}), "primitive")


@pytest.mark.parametrize(
    "name, key, value",
    [
        ("resistor_array", "primitive", "capacitor_array"),
        ("dac_element", "block", "dac_array"),
        ("resistor_array", "kit", "nokit"),
        ("switch_pair", "kit", "nokit"),
        ("dac_element", "kit", "nokit"),
    ],
)
def test_unknown_header(tmp_path, name, key, value):
    refused(variant(tmp_path, name, {key: value}), key)


# types

@pytest.mark.parametrize(
    "name, key, value",
    [
        ("resistor_array", "stripes_per_unit", True),
        ("resistor_array", "dummies", True),
        ("resistor_array", "ring", 1),
        ("resistor_array", "width", "0.69"),
        ("resistor_array", "cell", 7),
        ("resistor_array", "units", "a0"),
        ("resistor_array", "order", "a0 b0"),
        ("resistor_array", "ports", "ta"),
        ("switch_pair", "fingers", True),
        ("switch_pair", "fingers", 2.0),
        ("switch_pair", "w", "11"),
        ("switch_pair", "l", "0.35um"),
        ("dac_element", "steering.fingers", True),
        ("dac_element", "logic_n.w", "0.84"),
        ("dac_element", "dump", "pfet_01v8_lvt"),
    ],
)
def test_wrong_type(tmp_path, name, key, value):
    refused(variant(tmp_path, name, {key: value}), key)


# sizes

@pytest.mark.parametrize(
    "name, key, value",
    [
        ("resistor_array", "width", 0),
        ("resistor_array", "width", -0.69),
        ("resistor_array", "stripe_length", 0),
        ("resistor_array", "stripe_length", -20),
        ("resistor_array", "stripe_pitch", -0.9),
        ("resistor_array", "units[0].length", 0),
        ("switch_pair", "w", 0),
        ("switch_pair", "l", -0.35),
        ("dac_element", "resistors.stripe_length", -507),
        ("dac_element", "dump.w", 0),
    ],
)
def test_size_not_positive(tmp_path, name, key, value):
    message = refused(variant(tmp_path, name, {key: value}), key)
    assert "positive" in message


@pytest.mark.parametrize(
    "name, key, value",
    [
        ("resistor_array", "stripes_per_unit", 0),
        ("resistor_array", "dummies", -1),
        ("switch_pair", "fingers", 0),
        ("switch_pair", "dummies", -1),
        ("dac_element", "resistors.dummies", -1),
        ("dac_element", "steering.dummies", -1),
    ],
)
def test_count_too_small(tmp_path, name, key, value):
    message = refused(variant(tmp_path, name, {key: value}), key)
    assert "at least" in message


@pytest.mark.parametrize(
    "name, key, value",
    [
        ("resistor_array", "stripe_length", 10**400),
        ("resistor_array", "stripe_pitch", 1e308),
        ("switch_pair", "fingers", 10**400),
    ],
    ids=["stripe_length", "stripe_pitch", "fingers"],
)
def test_size_too_large(tmp_path, name, key, value):
    refused(variant(tmp_path, name, {key: value}), key)


def test_largest_size(tmp_path):
    assert request.LARGEST == 1e5
    assert load(variant(tmp_path, "resistor_array", {"stripe_length": 100000})).stripe_length == 1e5
    message = refused(variant(tmp_path, "resistor_array", {"stripe_length": 100000.005}), "stripe_length")
    assert "at most" in message


def test_largest_count(tmp_path):
    assert request.LARGEST_COUNT == 10000
    assert load(variant(tmp_path, "switch_pair", {"dummies": 10000})).dummies == 10000
    message = refused(variant(tmp_path, "switch_pair", {"dummies": 10001}), "dummies")
    assert "at most" in message


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_size_not_finite(tmp_path, value):
    refused(variant(tmp_path, "switch_pair", {"w": value}), "w")


# resistor stripes

@pytest.mark.parametrize("name, key", [("resistor_array", "width"), ("dac_element", "resistors.width")])
def test_width_not_listed(tmp_path, name, key):
    message = refused(variant(tmp_path, name, {key: 0.7}), key)
    assert "res_xhigh_po" in message


@pytest.mark.parametrize("width", kit.XHIGH_PO_WIDTHS)
def test_listed_width(tmp_path, width):
    least = round(width + 0.21, 3)
    array = load(variant(tmp_path, "resistor_array", {"width": width, "stripe_pitch": least}))
    assert (array.width, array.stripe_pitch) == (width, least)

    refused(variant(tmp_path, "resistor_array", {"width": width, "stripe_pitch": round(least - 0.005, 3)}), "stripe_pitch")


def test_pitch_limit(tmp_path):
    assert kit.POLY_SPACE == 0.21
    assert round(0.69 + kit.POLY_SPACE, 9) == 0.90

    message = refused(variant(tmp_path, "resistor_array", {"stripe_pitch": 0.895}), "stripe_pitch")
    assert "below 0.9 um" in message
    assert load(variant(tmp_path, "resistor_array", {"stripe_pitch": 0.90})).stripe_pitch == 0.90


def test_pitch_off_grid(tmp_path):
    message = refused(variant(tmp_path, "resistor_array", {"stripe_pitch": 0.902}), "stripe_pitch")
    assert "grid" in message


# devices

@pytest.mark.parametrize(
    "name, key", [("switch_pair", "device"), ("dac_element", "steering.device"), ("dac_element", "dump.device")]
)
def test_unknown_device(tmp_path, name, key):
    refused(variant(tmp_path, name, {key: "pfet_01v8_hvt"}), key)


@pytest.mark.parametrize("name, prefix", [("switch_pair", ""), ("dac_element", "steering.")])
def test_finger_width(tmp_path, name, prefix):
    message = refused(variant(tmp_path, name, {f"{prefix}w": 0.80, f"{prefix}fingers": 2}), f"{prefix}w")
    assert "finger width 0.4 um" in message

    request = load(variant(tmp_path, name, {f"{prefix}w": 0.84, f"{prefix}fingers": 2}))
    pair = request.steering if prefix else request
    assert pair.finger_w == 0.42


@pytest.mark.parametrize("name, key", [("switch_pair", "l"), ("dac_element", "steering.l"), ("dac_element", "dump.l")])
def test_length_limit(tmp_path, name, key):
    message = refused(variant(tmp_path, name, {key: 0.345}), key)
    assert "0.35 um least length" in message

    load(variant(tmp_path, name, {key: 0.35}))


@pytest.mark.parametrize("key, device", [("logic_n.device", "pfet_01v8"), ("logic_p.device", "nfet_01v8")])
def test_logic_polarity(tmp_path, key, device):
    refused(variant(tmp_path, "dac_element", {key: device}), key)


# units, order and ports

@pytest.mark.parametrize(
    "name, key, value", [("resistor_array", "units[1].name", "a0"), ("dac_element", "resistors.units[1].name", "rp")]
)
def test_duplicate_unit(tmp_path, name, key, value):
    message = refused(variant(tmp_path, name, {key: value}), key)
    assert "already defined" in message


@pytest.mark.parametrize(
    "order, key, text",
    [
        (["a0", "b0", "b1", "a1", "b2", "a2", "a3"], "order", "unit b3 is missing"),
        (["a0", "b0", "b1", "a1", "b2", "a2", "a3", "a3"], "order[7]", "placed twice"),
        (["a0", "b0", "b1", "a1", "b2", "a2", "a3", "c3"], "order[7]", "not a unit"),
    ],
)
def test_order_not_permutation(tmp_path, order, key, text):
    message = refused(variant(tmp_path, "resistor_array", {"order": order}), key)
    assert text in message


@pytest.mark.parametrize("nets", [["ta", "ta"], ["ta"], ["ta", "na1", "mid"], "ta"])
def test_bad_nets(tmp_path, nets):
    refused(variant(tmp_path, "resistor_array", {"units[0].nets": nets}), "units[0].nets")


@pytest.mark.parametrize(
    "ports, key, text",
    [(["ta", "tb", "vdd"], "ports[2]", "no unit touches net vdd"), (["ta", "ta"], "ports[1]", "listed twice")],
)
def test_bad_ports(tmp_path, ports, key, text):
    message = refused(variant(tmp_path, "resistor_array", {"ports": ports}), key)
    assert text in message


# the bridge from each unit's inner end to its strap

def test_dac_without_bridge(tmp_path):
    assert load(variant(tmp_path, "feedback_dac", {"bridge": DROP})).bridge is None


@pytest.mark.parametrize(
    "changes, key, words",
    [
        ({"bridge.device": "cap_mim_m3_2"}, "bridge.device", "the bridge is a cap_mim_m3_1"),
        ({"bridge.w": 1.99}, "bridge.w", "below the 2 um least side of cap_mim_m3_1"),
        ({"bridge.l": 30.01}, "bridge.l", "above the 30 um largest side of cap_mim_m3_1"),
        ({"bridge.w": 6.505}, "bridge.w", "off the 0.01 um grid"),
        ({"bridge.l": DROP}, "bridge.l", "required key is missing"),
        ({"bridge.c": 30}, "bridge.c", "unknown key"),
        ({"resistors.stripes_per_unit": 4}, "bridge", "the units have 4"),
    ],
)
def test_bridge_refused(tmp_path, changes, key, words):
    assert words in refused(variant(tmp_path, "feedback_dac", changes), key)


def test_bridge_of_least_and_largest_sides(tmp_path):
    bridge = load(variant(tmp_path, "dac_element", {"bridge.w": 2, "bridge.l": 30})).bridge
    assert (bridge.w, bridge.l) == (2, 30)
