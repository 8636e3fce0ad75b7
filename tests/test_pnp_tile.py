import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from sielay import pnp_tile, request
from sielay.request import load
from test_request import DROP, refused
from test_request import variant as shared_variant

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "pnp_tile.yaml"
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

RING = [["group", "group", "group"], ["group", "unit", "group"], ["group", "group", "group"]]


def variant(tmp_path, changes):
    return shared_variant(tmp_path, "pnp_tile", changes)




def printed(path):
    """Figures of the first line of a signoff sim printout."""
    line = path.read_text().splitlines()[0]
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def corner_temperature(name):
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    (corner,) = [corner for corner in limits["corner"] if corner["name"] == name]
    return corner["temp"]


# reference request

def test_reference_request():
    tile = load(SPEC)

    assert (tile.kit, tile.cell, tile.device) == ("sky130", "pnp_tile", "sky130_fd_pr__pnp_05v5_W3p40L3p40")
    assert (tile.pitch, tile.ratio, tile.ring) == (6.44, (1, 8), True)
    assert tile.placement == tuple(tuple(row) for row in RING)
    assert tile.ports == ("e1", "e8", "b", "c")


# keys and header

@pytest.mark.parametrize("key", ["pich", "guard", "nets.emitter"])
def test_unknown_key(tmp_path, key):
    message = refused(variant(tmp_path, {key: 1}), key)
    assert "unknown key" in message


@pytest.mark.parametrize(
    "key",
    ["primitive", "kit", "cell", "device", "pitch", "ratio", "placement", "ring", "nets"]
    + [f"nets.{role}" for role in request.PNP_NETS],
)
def test_missing_key(tmp_path, key):
    message = refused(variant(tmp_path, {key: DROP}), key)
    assert "required key is missing" in message


@pytest.mark.parametrize("key, value", [("kit", "nokit"), ("primitive", "npn_tile")])
def test_unknown_header(tmp_path, key, value):
    refused(variant(tmp_path, {key: value}), key)


# device

def test_small_device_refused_with_reason(tmp_path):
    message = refused(variant(tmp_path, {"device": "sky130_fd_pr__pnp_05v5_W0p68L0p68"}), "device")
    assert "5.4 % above kT/q ln 8" in message


@pytest.mark.parametrize("device", ["pnp_05v5_W3p40L3p40", "sky130_fd_pr__npn_05v5_W1p00L1p00", 7])
def test_unknown_device(tmp_path, device):
    message = refused(variant(tmp_path, {"device": device}), "device")
    assert "takes only sky130_fd_pr__pnp_05v5_W3p40L3p40" in message


# pitch

def test_pitch_limit(tmp_path):
    assert request.PNP_STEP == 6.44

    message = refused(variant(tmp_path, {"pitch": 6.435}), "pitch")
    assert "below 6.44 um" in message
    assert load(variant(tmp_path, {"pitch": 6.44})).pitch == 6.44


@pytest.mark.parametrize("pitch, text", [(6.442, "grid"), (0, "positive"), ("6.44", "number"), (100000.005, "at most")])
def test_bad_pitch(tmp_path, pitch, text):
    message = refused(variant(tmp_path, {"pitch": pitch}), "pitch")
    assert text in message


def test_largest_pitch(tmp_path):
    assert load(variant(tmp_path, {"pitch": 100000})).pitch == 1e5


# placement

@pytest.mark.parametrize(
    "placement, key, text",
    [
        (RING[:2], "placement", "3 rows of 3"),
        (RING + [["group", "group", "group"]], "placement", "3 rows of 3"),
        ([RING[0], ["group", "unit"], RING[2]], "placement[1]", "row of 3"),
        ([RING[0], ["group", "unit", "group", "group"], RING[2]], "placement[1]", "row of 3"),
        ("group", "placement", "3 rows of 3"),
        ([RING[0], ["group", "dummy", "group"], RING[2]], "placement[1][1]", "unknown place"),
        ([["unit", "group", "group"], ["group", "group", "group"], RING[2]], "placement[1][1]", "must be the unit"),
        ([["unit", "group", "group"], RING[1], RING[2]], "placement[0][0]", "only the centre holds the unit"),
        ([RING[0], RING[1], ["group", "group", "unit"]], "placement[2][2]", "only the centre holds the unit"),
    ],
    ids=["two_rows", "four_rows", "short_row", "long_row", "not_rows", "unknown", "unit_in_corner", "two_units",
         "second_unit_last"],
)
def test_bad_placement(tmp_path, placement, key, text):
    message = refused(variant(tmp_path, {"placement": placement}), key)
    assert text in message


# ratio

@pytest.mark.parametrize(
    "ratio, key, text",
    [
        ([8, 1], "ratio", "8:1 is not the placement's 1:8"),
        ([1, 7], "ratio", "1:7 is not the placement's 1:8"),
        ([1, 9], "ratio", "1:9 is not the placement's 1:8"),
        ([0, 8], "ratio[0]", "at least 1"),
        ([1, 8, 1], "ratio", "two whole numbers"),
        ("1:8", "ratio", "two whole numbers"),
        ([1.0, 8], "ratio[0]", "whole number"),
    ],
)
def test_bad_ratio(tmp_path, ratio, key, text):
    message = refused(variant(tmp_path, {"ratio": ratio}), key)
    assert text in message


def test_unquoted_ratio():
    message = refused(CASES / "pnp_tile_ratio_colon.yaml", "ratio")
    assert "not 68" in message and "base-60" in message


# ring and nets

def test_ring_required(tmp_path):
    message = refused(variant(tmp_path, {"ring": False}), "ring")
    assert "collector" in message
    refused(variant(tmp_path, {"ring": 1}), "ring")


@pytest.mark.parametrize(
    "key, value, text",
    [
        ("nets.group_emitter", "e1", "already nets.unit_emitter"),
        ("nets.collector", "b", "already nets.base"),
        ("nets.base", "b-1", "letters, digits and underscores"),
        ("nets.base", "", "non-empty"),
    ],
)
def test_bad_nets(tmp_path, key, value, text):
    message = refused(variant(tmp_path, {key: value}), key)
    assert text in message


def test_nets_not_mapping(tmp_path):
    message = refused(variant(tmp_path, {"nets": ["e1", "e8", "b", "c"]}), "nets")
    assert "mapping" in message


# netlist

def test_netlist():
    tile = load(SPEC)
    lines = pnp_tile.netlist_lines(tile)
    model = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

    assert len(lines) == 9
    fields = [line.split() for line in lines]
    assert len({name for name, *_ in fields}) == 9
    for _, collector, base, _, device in fields:
        assert (collector, base, device) == ("c", "b", model)
    assert sum(field[3] == "e1" for field in fields) == 1
    assert sum(field[3] == "e8" for field in fields) == 8
    assert not any("m=" in line for line in lines)


def test_committed_netlist_is_built():
    committed = (ROOT / "cells" / "pnp_tile.spice").read_text().splitlines()
    assert committed[1] == ".subckt pnp_tile e1 e8 b c"
    assert committed[2:-1] == pnp_tile.netlist_lines(load(SPEC))


# drawing

def test_unit_in_the_centre():
    tile = load(SPEC)
    drawing = pnp_tile.draw(tile)
    origins = {instance.name: (instance.x, instance.y) for instance in drawing.instances}

    assert origins["Qunit"] == pytest.approx((6.44, 6.44))
    for axis in (0, 1):
        assert sorted({round(origin[axis], 3) for origin in origins.values()}) == [0, 6.44, 12.88]


def test_predicted_area_equals_magic():
    gds = ROOT / "build" / "gds" / "pnp_tile.gds"
    assert gds.is_file(), f"{gds} is not built; run make first"
    predicted = json.loads((ROOT / "build" / "tcl" / "pnp_tile.area.json").read_text())
    script = "import sys, klayout.db as db\nl = db.Layout()\nl.read(sys.argv[1])\nb = l.top_cell().dbbox()\nprint(b.width(), b.height())"
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True, check=True)
    width, height = (float(value) for value in result.stdout.split())

    assert predicted["width_um"] == pytest.approx(width, abs=0.01)
    assert predicted["height_um"] == pytest.approx(height, abs=0.01)


# bench against a hand value

@pytest.mark.parametrize("corner", ["tt_cold", "tt_hot"])
def test_ideal_against_hand_value(corner):
    figures = printed(FIXTURES / f"pnp_ptat_{corner}.txt")
    temperature = corner_temperature(corner)
    hand = 1000 * BOLTZMANN * (temperature + ZERO_CELSIUS) / CHARGE * math.log(8)

    assert figures["temp_c"] == temperature
    assert figures["ideal_mv"] == pytest.approx(hand, rel=1e-4)
    assert figures["dvbe_mv"] / figures["ideal_mv"] == pytest.approx(1, abs=0.02)
    assert figures["ptat_error_pct"] == pytest.approx(100 * abs(figures["dvbe_mv"] / hand - 1), abs=0.01)
