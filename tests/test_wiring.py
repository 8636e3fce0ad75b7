import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from sielay import mim_array, wiring

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "mim_array.gds"
VIEW = ROOT / "veriloga" / "mim_array.va"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

EXTRACT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o extracted.spice
quit -noprompt
"""


@pytest.fixture(scope="module")
def coefficients():
    return wiring.read_coefficients()


@pytest.fixture(scope="module")
def computed(coefficients):
    assert GDS.is_file(), "make views builds the MiM array's GDS first"
    return wiring.mim_wiring(GDS, "vss", coefficients=coefficients)


def magic_couplings(gds, folder):
    """Magic's extraction of a flattened copy of the layout, as signoff runs it: {(net, net): F}."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    layout.flatten(top, -1, True)
    layout.write(str(folder / "flat.gds"))
    (folder / "extract.tcl").write_text(EXTRACT.format(gds="flat.gds", cell=top.name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {}
    for one, other, value in re.findall(r"(?m)^C\d+ (\S+) (\S+) (\S+)f$", (folder / "extracted.spice").read_text()):
        found[tuple(sorted((one, other)))] = float(value) * 1e-15
    assert found
    return found


# the kit's rules as read

def test_coefficients_of_the_kit(coefficients):
    assert coefficients.halo == 8
    assert coefficients.area["metal4"] == 8.42
    assert coefficients.perimeter["metal4"] == 36.68
    assert coefficients.sidewall["metal4"] == (94.0, 0.57)
    assert coefficients.overlap["metal4", "metal3"] == 84.03
    assert coefficients.sideoverlap["metal4", "metal3"] == 70.52
    assert coefficients.sideoverlap["metal3", "metal4"] == 42.64
    assert coefficients.order["metal3"] < coefficients.order["metal4"] < coefficients.order["metal5"]


def tech_copy(tmp_path, old, new):
    text = wiring.tech_path().read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sky130A.tech"
    path.write_text(text.replace(old, new))
    return path


def test_garbled_rule_fails(tmp_path):
    path = tech_copy(tmp_path, " defaultoverlap     allm4 metal4 allm3 metal3 84.03", " defaultoverlap     allm4 metal4 allm3 metal3 84.O3")
    with pytest.raises(wiring.WiringError, match=r"line \d+: '84\.O3' is not a number"):
        wiring.read_coefficients(path)


def test_missing_rule_fails(tmp_path):
    path = tech_copy(tmp_path, " defaultoverlap     allm4 metal4 allm3 metal3 84.03\n", "")
    with pytest.raises(wiring.WiringError, match="lack defaultoverlap of metal4 over metal3"):
        wiring.read_coefficients(path)


def test_rule_with_a_missing_value_fails(tmp_path):
    path = tech_copy(tmp_path, " defaultsidewall    allm4 metal4 94.0	0.57", " defaultsidewall    allm4 metal4")
    with pytest.raises(wiring.WiringError, match="defaultsidewall takes types, plane, value and an offset"):
        wiring.read_coefficients(path)


def test_missing_tech_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="sky130A.tech is missing"):
        wiring.read_coefficients()


# one unit's plate term by hand

def test_unit_plate_by_hand(computed, coefficients):
    # the metal4 plate is inset from the 10 um MiM plate; its own bottom plate reaches past it on three sides, and
    # the contact strip of the bottom plate stands beside the fourth
    c = coefficients
    plate = 10 - 2 * mim_array.PLATE_INSET
    reach = mim_array.PLATE_INSET + mim_array.BOTTOM_PLAIN
    assert mim_array.BOTTOM_END == mim_array.BOTTOM_PLAIN
    strip = mim_array.PLATE_INSET + mim_array.STRIP[0]
    decay = 0.02 * c.overlap["metal4", "metal3"]
    fringe = c.sideoverlap["metal4", "metal3"] * plate * 2 / math.pi * (3 * math.atan(decay * reach) + math.atan(decay * strip))
    side, offset = c.sidewall["metal4"]
    hand = c.overlap["metal4", "metal3"] * plate ** 2 + fringe + side * plate / (strip + offset)
    assert computed.unit == pytest.approx(hand * 1e-18, rel=1e-3)
    assert 9.4e-15 < computed.unit < 9.6e-15


def test_plate_term_on_each_group(computed):
    assert computed.units == 24
    assert computed.plates.between("ta", "ba") == pytest.approx(4 * computed.unit, rel=1e-12)
    assert computed.plates.between("tb", "bb") == pytest.approx(4 * computed.unit, rel=1e-12)
    assert computed.plate_at("ta") == pytest.approx(4 * computed.unit, rel=1e-12)
    assert computed.plates.between("ta", "bb") == 0


# the array against one extraction

def test_array_against_magic(computed, tmp_path):
    extracted = magic_couplings(GDS, tmp_path)
    pairs = {pair for pair, value in extracted.items() if value > 1e-17}
    assert pairs == {pair for pair, value in computed.couplings.items() if value > 1e-17}
    for pair in pairs:
        assert computed.couplings.between(*pair) == pytest.approx(extracted[pair], rel=0.02), pair
    assert computed.couplings.of("ta") == pytest.approx(sum(v for k, v in extracted.items() if "ta" in k), rel=0.005)


def test_view_carries_the_wiring(computed):
    found = dict(re.findall(r"(?m)^\s*parameter real cw_(\w+) = (\S+) from", VIEW.read_text()))
    names = ("ta", "ba", "tb", "bb", "vss")
    expected = {f"{one}_{other}": computed.wire(one, other) for index, one in enumerate(names) for other in names[index + 1:]
                if computed.couplings.between(one, other)}
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert float(found[name]) == pytest.approx(value, rel=1e-6), name
    # the wiring of ta to ba leaves out the plate term, which is most of the extraction's figure
    assert expected["ta_ba"] < computed.plates.between("ta", "ba") / 2
    plate = re.search(r"less the (\S+) F that those rules add", VIEW.read_text()).group(1)
    assert float(plate) == pytest.approx(computed.unit, rel=1e-6)


# bad layouts

def small_layout(tmp_path, shapes, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for (number, datatype), box in shapes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    for (number, datatype), text, x, y in texts:
        top.shapes(layout.layer(number, datatype)).insert(db.DText(text, db.DTrans(x, y)))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


def test_two_lines_by_hand(tmp_path, coefficients):
    # two metal4 lines 100 um long, 0.5 um wide and 1 um apart, over nothing
    path = small_layout(tmp_path, [((71, 20), (0, 0, 100, 0.5)), ((71, 20), (0, 1.5, 100, 2))],
                        [((71, 5), "a", 50, 0.25), ((71, 5), "b", 50, 1.75)])
    found = wiring.layout_couplings(path, "sub", coefficients=coefficients)
    side, offset = coefficients.sidewall["metal4"]
    assert found.between("a", "b") == pytest.approx(side * 100 / (1 + offset) * 1e-18, rel=0.01)
    # each line: area, the far side and the ends wholly, and the near side's fringe up to the other line
    decay = 0.02 * coefficients.area["metal4"]
    fringe = 100 * (1 + 2 / math.pi * math.atan(decay * 1)) + 2 * 0.5
    hand = coefficients.area["metal4"] * 50 + coefficients.perimeter["metal4"] * fringe
    assert found.between("a", "sub") == pytest.approx(hand * 1e-18, rel=0.01)
    assert found.between("a", "sub") == pytest.approx(found.between("b", "sub"), rel=1e-9)


def test_unlabelled_net_fails(tmp_path):
    path = small_layout(tmp_path, [((71, 20), (0, 0, 10, 1)), ((71, 20), (0, 3, 10, 4))], [((71, 5), "a", 5, 0.5)])
    with pytest.raises(wiring.WiringError, match="1 conductor nets without a label, the first at 0.000, 3.000 um"):
        wiring.layout_couplings(path, "sub")


def test_poly_is_refused(tmp_path):
    path = small_layout(tmp_path, [((71, 20), (0, 0, 10, 1)), ((66, 20), (0, 3, 10, 4))], [((71, 5), "a", 5, 0.5)])
    with pytest.raises(wiring.WiringError, match="holds poly"):
        wiring.layout_couplings(path, "sub")


def test_taps_on_another_net_fail(tmp_path):
    path = small_layout(tmp_path, [((65, 44), (0, 0, 1, 1)), ((66, 44), (0.3, 0.3, 0.47, 0.47)), ((67, 20), (0, 0, 1, 1))],
                        [((67, 5), "vdd", 0.5, 0.5)])
    with pytest.raises(wiring.WiringError, match="substrate taps of probe are on net vdd, not vss"):
        wiring.layout_couplings(path, "vss")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot be read"):
        wiring.layout_couplings(tmp_path / "absent.gds", "vss")


def test_array_without_units_fails(tmp_path):
    path = small_layout(tmp_path, [((71, 20), (0, 0, 10, 1))], [((71, 5), "a", 5, 0.5)])
    with pytest.raises(wiring.WiringError, match="places no sky130_fd_pr__cap_mim_m3_1"):
        wiring.mim_wiring(path, "vss")
