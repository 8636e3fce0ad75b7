import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from sielay import kit, mim_array, request
from sielay.drawing import Drawing, LayoutError
from sielay.request import RequestError, load
from test_request import DROP, refused
from test_request import variant as shared_variant

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "mim_array.yaml"
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


# combined/continuous/parameters_cap_nom.spice: sw_cap_mim_ca and sw_cap_mim_dw, the model that signoff simulates
MIM_AREA_FF = 2.0
MIM_GROWTH = 0.15

# Magic's sky130A.tech also counts metal4 over metal3 under every top plate, which the device model already holds
PLATE_AREA_FF = 0.08403
PLATE_EDGE_FF = 0.07052


def variant(tmp_path, changes):
    return shared_variant(tmp_path, "mim_array", changes)


def refused(path, key, text=""):
    with pytest.raises(RequestError) as caught:
        load(path)
    message = str(caught.value)
    assert f": {key}: " in message
    assert text in message
    return message


def reference():
    return load(SPEC)


# reference instance

def test_reference_request():
    spec = reference()
    first, second = spec.groups

    assert (spec.kit, spec.cell, spec.w, spec.l, spec.dummy_ring) == ("sky130", "mim_array", 10, 10, True)
    assert (first.name, first.units, first.top, first.bottom) == ("a", 4, "ta", "ba")
    assert (second.name, second.units, second.top, second.bottom) == ("b", 4, "tb", "bb")
    assert spec.order == (("a", "b", "b", "a"), ("b", "a", "a", "b"))


def test_common_centroid():
    spec = reference()
    assert request.centroid(spec.order, "a") == request.centroid(spec.order, "b") == (1.5, 0.5)

    drawn = mim_array.centroids(spec)
    assert drawn["a"] == pytest.approx(drawn["b"], abs=1e-9)


def test_optional_ring_defaults_on(tmp_path):
    assert load(variant(tmp_path, {"dummy_ring": DROP})).dummy_ring is True


# keys and header

@pytest.mark.parametrize("key", ["pitch", "groups.a.unit", "groups.b.net"])
def test_unknown_key(tmp_path, key):
    refused(variant(tmp_path, {key: 1}), key, "unknown key")


@pytest.mark.parametrize(
    "key",
    ["primitive", "kit", "cell", "w", "l", "groups", "order", "groups.a.units", "groups.a.top", "groups.b.bottom"],
)
def test_missing_key(tmp_path, key):
    refused(variant(tmp_path, {key: DROP}), key, "required key is missing")


def test_unknown_kit(tmp_path):
    refused(variant(tmp_path, {"kit": "nokit"}), "kit", "'nokit' is not an installed kit")


# sizes

@pytest.mark.parametrize("key, value", [("w", 0), ("w", -10), ("l", 0), ("l", -2)])
def test_size_not_positive(tmp_path, key, value):
    refused(variant(tmp_path, {key: value}), key, "positive")


@pytest.mark.parametrize("key", ["w", "l"])
def test_size_off_grid(tmp_path, key):
    refused(variant(tmp_path, {key: 10.002}), key, "off the 0.005 um grid")


@pytest.mark.parametrize("key", ["w", "l"])
def test_size_off_generator_grid(tmp_path, key):
    assert kit.MIM_GRID == 0.01
    refused(variant(tmp_path, {key: 10.005}), key, "off the 0.01 um grid")
    assert getattr(load(variant(tmp_path, {key: 10.01})), key) == 10.01


@pytest.mark.parametrize("key", ["w", "l"])
def test_least_side(tmp_path, key):
    assert kit.MIM_LEAST == 2.0
    refused(variant(tmp_path, {key: 1.99}), key, "below the 2 um least side of cap_mim_m3_1")
    assert getattr(load(variant(tmp_path, {key: 2.0})), key) == 2.0


@pytest.mark.parametrize("key", ["w", "l"])
def test_largest_side(tmp_path, key):
    assert kit.MIM_MOST == 30.0
    refused(variant(tmp_path, {key: 30.01}), key, "above the 30 um largest side of cap_mim_m3_1")
    assert getattr(load(variant(tmp_path, {key: 30})), key) == 30


@pytest.mark.parametrize("key, value", [("w", "10"), ("l", True), ("dummy_ring", 1), ("groups.a.units", 4.0)])
def test_wrong_type(tmp_path, key, value):
    refused(variant(tmp_path, {key: value}), key)


# groups

def test_units_limits(tmp_path):
    refused(variant(tmp_path, {"groups.a.units": 0}), "groups.a.units", "at least 1")
    refused(variant(tmp_path, {"groups.a.units": request.LARGEST_COUNT + 1}), "groups.a.units", "at most 10000")


@pytest.mark.parametrize(
    "groups",
    [
        {"a": {"units": 8, "top": "ta", "bottom": "ba"}},
        {
            "a": {"units": 4, "top": "ta", "bottom": "ba"},
            "b": {"units": 4, "top": "tb", "bottom": "bb"},
            "c": {"units": 4, "top": "tc", "bottom": "bc"},
        },
        [{"units": 4, "top": "ta", "bottom": "ba"}],
    ],
    ids=["one", "three", "list"],
)
def test_not_two_groups(tmp_path, groups):
    refused(variant(tmp_path, {"groups": groups}), "groups", "exactly two group names")


@pytest.mark.parametrize(
    "changes, key, text",
    [
        ({"groups.a.bottom": "ta"}, "groups.a", "both plates are on net ta"),
        ({"groups.b.top": "ta"}, "groups.b.top", "top plate of group a too"),
        ({"groups.b.bottom": "ta"}, "groups.a.top", "bottom plate of group b"),
        ({"groups.a.bottom": "vss"}, "groups.a.bottom", "net of the dummies and the substrate ring"),
        ({"groups.b.top": "t b"}, "groups.b.top", "not a name"),
    ],
)
def test_bad_nets(tmp_path, changes, key, text):
    refused(variant(tmp_path, changes), key, text)


# order

@pytest.mark.parametrize(
    "order, key, text",
    [
        ("abba", "order", "non-empty list of rows"),
        ([], "order", "non-empty list of rows"),
        (["abba", "baab"], "order[0]", "non-empty list of group names"),
        ([["a", "b", "b", "a"], ["b", "a", "a"]], "order[1]", "holds 3 units, the first row 4"),
        ([["a", "b", "b", "a"], ["b", "a", "c", "b"]], "order[1][2]", "c is not a group"),
        ([["a", "b", "b", "a"], ["b", "a", "a", "a"]], "order", "group a is placed 5 times"),
        ([["a", "b", "b"], ["b", "a", "a"]], "order", "group a is placed 3 times"),
        ([["a", "a", "b", "b"], ["a", "a", "b", "b"]], "order", "no common centroid (a at (0.5, 0.5), b at (2.5, 0.5)"),
        ([["a", "a", "a", "a"], ["b", "b", "b", "b"]], "order", "a at (1.5, 0), b at (1.5, 1)"),
    ],
    ids=["string", "empty", "row_string", "short_row", "unknown", "too_many", "too_few", "apart", "stacked"],
)
def test_order_refused(tmp_path, order, key, text):
    refused(variant(tmp_path, {"order": order}), key, text)


def test_drawn_centroid_refused():
    spec = load(CASES / "mim_array_odd_columns.yaml")
    assert request.centroid(spec.order, "a") == request.centroid(spec.order, "b")
    with pytest.raises(LayoutError, match="drawn centroids differ"):
        mim_array.draw(Drawing(spec.cell), spec)


# netlist

def test_netlist():
    spec = reference()
    lines = mim_array.netlist_lines(spec)
    model = "sky130_fd_pr__cap_mim_m3_1 w=10 l=10"

    assert mim_array.ports(spec) == ["ta", "ba", "tb", "bb", "vss"]
    assert len(lines) == 24
    assert all(line.endswith(model) for line in lines)
    nets = [tuple(line.split()[1:3]) for line in lines]
    assert nets.count(("ta", "ba")) == nets.count(("tb", "bb")) == 4
    assert nets.count(("vss", "vss")) == 16
    assert len({line.split()[0] for line in lines}) == 24


def test_netlist_shared_bottom_without_dummies():
    spec = load(CASES / "mim_array_shared_bottom.yaml")
    lines = mim_array.netlist_lines(spec)

    assert mim_array.ports(spec) == ["ta", "bot", "tb", "vss"]
    assert [tuple(line.split()[1:3]) for line in lines].count(("ta", "bot")) == 4
    assert not any("vss" in line for line in lines)

    drawing = Drawing(spec.cell)
    mim_array.draw(drawing, spec)
    assert [label.text for label in drawing.labels if label.port] == ["ta", "bot", "tb", "vss"]


# layout

def corners(box):
    return tuple(round(value, 3) for value in (box.x1, box.y1, box.x2, box.y2))


def turned(box, centre_x, centre_y):
    x1, y1, x2, y2 = 2 * centre_x - box.x2, 2 * centre_y - box.y2, 2 * centre_x - box.x1, 2 * centre_y - box.y1
    return tuple(round(value, 3) for value in (x1, y1, x2, y2))


def test_drawing_point_symmetric():
    spec = reference()
    drawing = Drawing(spec.cell)
    mim_array.draw(drawing, spec)
    bbox = drawing.bbox()
    centre_x, centre_y = (bbox.x1 + bbox.x2) / 2, (bbox.y1 + bbox.y2) / 2

    paints = sorted((layer, corners(box)) for layer, box in drawing.paints)
    assert paints == sorted((layer, turned(box, centre_x, centre_y)) for layer, box in drawing.paints)

    # every unit lands on a unit of the other group, turned the other way
    swap = {"a": "b", "b": "a", "D": "D"}
    kinds = {}
    for instance in drawing.instances:
        kind = instance.name[1] if instance.name.startswith("C") else "D"
        kinds[(round(instance.x, 3), round(instance.y, 3))] = (kind, instance.rotate)
    for (x, y), (kind, rotate) in kinds.items():
        assert kinds[(round(2 * centre_x - x, 3), round(2 * centre_y - y, 3))] == (swap[kind], (rotate + 180) % 360)


def test_predicted_area_equals_magic():
    gds = ROOT / "build" / "gds" / "mim_array.gds"
    assert gds.is_file(), f"{gds} is not built; run make first"
    predicted = json.loads((ROOT / "build" / "tcl" / "mim_array.area.json").read_text())
    script = "\n".join(
        [
            "import sys, klayout.db as db",
            "layout = db.Layout()",
            "layout.read(sys.argv[1])",
            "box = layout.top_cell().dbbox()",
            "print(box.width(), box.height())",
        ]
    )
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True, check=True)
    width, height = (float(value) for value in result.stdout.split())
    assert predicted["width_um"] == pytest.approx(width, abs=0.01)
    assert predicted["height_um"] == pytest.approx(height, abs=0.01)


# bench

def test_bench_against_hand_value():
    spec = reference()
    text = (FIXTURES / "capacitor_pair_tt.txt").read_text()
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}

    w, l = spec.w, spec.l
    unit = MIM_AREA_FF * (w + MIM_GROWTH) * (l + MIM_GROWTH)
    plate = w - 2 * mim_array.PLATE_INSET, l - 2 * mim_array.PLATE_INSET
    overlap = PLATE_AREA_FF * plate[0] * plate[1] + PLATE_EDGE_FF * 2 * (plate[0] + plate[1])
    hand = spec.groups[0].units * (unit + overlap)

    assert figures["ca_ff"] == pytest.approx(hand, rel=0.05)
    assert figures["cb_ff"] == pytest.approx(hand, rel=0.05)
    assert figures["ratio_error_pct"] == pytest.approx(100 * abs(figures["ca_ff"] / figures["cb_ff"] - 1), abs=0.01)
