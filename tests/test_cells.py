import dataclasses
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from sielay import dac_element, request, switch_pair
from sielay.drawing import Box, LayoutError

ROOT = Path(__file__).resolve().parent.parent
BBOX = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(box.width(), box.height())
"""


def gds_size(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is not built; run make first"
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([python, "-c", BBOX, str(path)], capture_output=True, text=True, check=True)
    width, height = (float(value) for value in result.stdout.split())
    return width, height


@pytest.mark.parametrize("cell", ["resistor_array", "switch_pair", "dac_element", "feedback_dac", "attenuator"])
def test_predicted_area_equals_magic(cell):
    predicted = json.loads((ROOT / "build" / "tcl" / f"{cell}.area.json").read_text())
    width, height = gds_size(cell)
    assert predicted["width_um"] == pytest.approx(width, abs=0.01)
    assert predicted["height_um"] == pytest.approx(height, abs=0.01)


def test_pair_fingers_two():
    spec = request.load(ROOT / "specs" / "switch_pair.yaml")
    assert switch_pair.fingers(spec) == ["vdd", "g1", "g2", "g2", "g1", "vdd"]
    assert switch_pair.columns(spec) == ["d1", "d1", "s", "d2", "s", "d1", "d1"]


def test_pair_every_finger_has_source_and_own_drain():
    spec = request.load(ROOT / "specs" / "switch_pair.yaml")
    for fingers in (1, 2, 3, 4):
        variant = dataclasses.replace(spec, fingers=fingers, w=5.5 * fingers, dummies=2)
        gates = switch_pair.fingers(variant)
        nets = switch_pair.columns(variant)
        assert gates.count("g1") == gates.count("g2") == fingers
        for index, gate in enumerate(gates):
            ends = {nets[index], nets[index + 1]}
            if gate == "vdd":
                assert len(ends) == 1
            else:
                assert ends == {"s", "d1" if gate == "g1" else "d2"}


def test_element_logic_sense():
    spec = request.load(ROOT / "specs" / "dac_element.yaml")
    plus, minus, dump = dac_element.switch_devices(spec)
    # gp low (d = 1) joins np to outp and nm to outn
    assert {plus.columns[i] for i, g in enumerate(plus.gates) if g == "gp"} | {
        plus.columns[i + 1] for i, g in enumerate(plus.gates) if g == "gp"
    } == {"np", "outp"}
    assert {minus.columns[i] for i, g in enumerate(minus.gates) if g == "gp"} | {
        minus.columns[i + 1] for i, g in enumerate(minus.gates) if g == "gp"
    } == {"nm", "outn"}
    assert dump.gates == ("en", "en") and set(dump.columns) == {"np", "vcm", "nm"}


def test_odd_stripes_refused():
    spec = request.load(ROOT / "specs" / "resistor_array.yaml")
    with pytest.raises(LayoutError, match="stripes_per_unit"):
        from sielay import resistor_array

        resistor_array.stripes(dataclasses.replace(spec, stripes_per_unit=3))


def test_empty_box_refused():
    with pytest.raises(LayoutError):
        Box(1.0, 0.0, 1.0, 2.0)


def test_element_current_against_hand_value():
    hand = 2 * 0.75 / 3.2e6 * 1e9
    result = subprocess.run(
        ["signoff", "sim", "signoff/dac.toml", "element", "--corner", "tt"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"element_current_na=([-+0-9.eE]+)", result.stdout)
    assert found, result.stdout
    for value in found:
        assert float(value) == pytest.approx(hand, rel=0.03)
