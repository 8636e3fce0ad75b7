import pytest

from sielay import build, feedback_dac, request
from sielay.request import RequestError, load
from test_request import DROP, SPECS, refused, variant


def test_feedback_dac_spec():
    spec = load(SPECS / "feedback_dac.yaml")
    array = spec.resistors

    assert (spec.kit, spec.cell, spec.elements, spec.names) == ("sky130", "feedback_dac", 15, ("rp", "rm"))
    assert (array.width, array.stripe_length, array.stripes_per_unit, array.stripe_pitch, array.dummies) == (
        0.69,
        507,
        2,
        0.90,
        1,
    )
    assert len(array.units) == 30
    assert array.unit("rp_5").nets == ("vrefp", "np_5")
    assert array.unit("rm_14").nets == ("vrefm", "nm_14")
    assert array.ports == ("vrefp", "vrefm")
    assert spec.steering.w == 14


def test_interleaved_order():
    assert request.interleaved(15) == [0, 14, 1, 13, 2, 12, 3, 11, 4, 10, 5, 9, 6, 8, 7]
    assert request.interleaved(4) == [0, 3, 1, 2]
    assert request.interleaved(1) == [0]


@pytest.mark.parametrize("count", [1, 2, 4, 15])
def test_rp_mirrors_rm(count):
    order = request.dac_order(count, ("rp", "rm"))
    assert sorted(order) == sorted(f"{name}_{k}" for name in ("rp", "rm") for k in range(count))
    last = len(order) - 1
    for position, unit in enumerate(order):
        name, element = unit.split("_")
        other = "rm" if name == "rp" else "rp"
        assert order[last - position] == f"{other}_{element}"


def test_linear_gradient_cancels_in_every_element():
    order = request.dac_order(15, ("rp", "rm"))
    centre = (len(order) - 1) / 2
    for element in range(15):
        positions = [i - centre for i, unit in enumerate(order) if unit.endswith(f"_{element}")]
        assert sum(positions) == 0


def test_length_override_changes_one_unit(tmp_path):
    spec = load(variant(tmp_path, "feedback_dac", {"resistors.lengths": {"rp_5": 338}}))
    lengths = {unit.name: spec.resistors.length_of(unit.name) for unit in spec.resistors.units}
    assert lengths.pop("rp_5") == 338
    assert set(lengths.values()) == {507}

    changed = [line for line in feedback_dac.netlist_lines(spec) if "l=338" in line]
    assert [line.split()[0] for line in changed] == ["XRrp_5_0", "XRrp_5_1"]


@pytest.mark.parametrize(
    "key, value, named, text",
    [
        ("elements", 0, "elements", "at least 1"),
        ("elements", 10001, "elements", "at most"),
        ("elements", 2.5, "elements", "whole number"),
        ("resistors.units", {"vrefp": "rp", "vrefm": "rp"}, "resistors.units", "both references"),
        ("resistors.units", ["rp", "rm"], "resistors.units", "mapping"),
        ("resistors.lengths", {"rp_15": 338}, "resistors.lengths.rp_15", "not a unit"),
        ("resistors.lengths", {"rp_5": 0}, "resistors.lengths.rp_5", "positive"),
        ("resistors.lengths", [338], "resistors.lengths", "mapping"),
        ("resistors.width", 0.7, "resistors.width", "res_xhigh_po"),
        ("resistors.stripe_pitch", 0.895, "resistors.stripe_pitch", "below 0.9 um"),
        ("steering.w", 0, "steering.w", "positive"),
        ("kit", "nokit", "kit", "installed kit"),
        ("block", "feedback_adc", "block", "unknown block"),
    ],
)
def test_bad_value(tmp_path, key, value, named, text):
    message = refused(variant(tmp_path, "feedback_dac", {key: value}), named)
    assert text in message


@pytest.mark.parametrize(
    "key", ["elements", "resistors", "steering", "dump", "logic_n", "logic_p", "resistors.units", "resistors.dummies", "resistors.units.vrefm"]
)
def test_missing_key(tmp_path, key):
    message = refused(variant(tmp_path, "feedback_dac", {key: DROP}), key)
    assert "required key is missing" in message


@pytest.mark.parametrize("key", ["ring", "resistors.order", "resistors.ring", "steering.finger"])
def test_unknown_key(tmp_path, key):
    message = refused(variant(tmp_path, "feedback_dac", {key: 1}), key)
    assert "unknown key" in message


def test_failed_build_writes_nothing(tmp_path):
    path = variant(tmp_path, "feedback_dac", {"resistors.lengths": {"rp_99": 338}})
    cells, built = tmp_path / "cells", tmp_path / "build"
    assert build.main([str(path), "--cells", str(cells), "--build", str(built)]) == 1
    assert not cells.exists() and not built.exists()


def test_too_many_elements_refused_by_layout(tmp_path):
    path = variant(tmp_path, "feedback_dac", {"elements": 17})
    cells, built = tmp_path / "cells", tmp_path / "build"
    assert build.main([str(path), "--cells", str(cells), "--build", str(built)]) == 1
    assert not cells.exists() and not built.exists()
