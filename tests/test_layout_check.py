import contextlib
import io
import random
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db
import pytest

from sielay import layout_check

ROOT = Path(__file__).resolve().parent.parent

# synthetic array, in nm
PITCH = 900
WIDTH = 690
HEAD = 2080
BODY = 4000
HEIGHT = 2 * HEAD + BODY
TRACK = 320
TRACK_PITCH = 600
CHANNEL_TOP = -1000
RING = 500
RING_GAP = 800
GRID = 5

SPEC = """\
primitive: resistor_array
kit: sky130
cell: synthetic
width: 0.69
stripe_length: 4
stripes_per_unit: 2
stripe_pitch: 0.90
units:
  - {name: a, nets: [ta, na]}
  - {name: b, nets: [tb, nb]}
  - {name: c, nets: [na, mid]}
  - {name: d, nets: [nb, mid]}
order: [%s]
dummies: 2
ring: true
ports: [ta, tb, mid]
"""
ORDER = ("a", "b", "d", "c")
NETS = {"a": ("ta", "na"), "b": ("tb", "nb"), "c": ("na", "mid"), "d": ("nb", "mid")}


@dataclass(frozen=True)
class Array:
    order: tuple = ORDER
    left: int = 2
    right: int = 2
    gap: tuple = ()
    ring_edge: int | None = None
    outside: bool = False
    open_strap: str | None = None
    no_contact: str | None = None
    top: str = "synthetic"
    bridge: str | None = None


def box(shapes, layer, x1, y1, x2, y2):
    shapes[layer].append(db.Box(x1, y1, x2, y2))


def draw(array, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(array.top)
    names = ("poly", "marker", "implant", "licon", "li1", "mcon", "met1", "via1", "met2", "tap", "psdm",
             "via2", "met3", "via3", "met4", "capm")
    specs = ((66, 20), (66, 13), (79, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (65, 44), (94, 20),
             (69, 44), (70, 20), (70, 44), (71, 20), (89, 44))
    shapes = {name: [] for name in names}
    columns = ["dummy"] * array.left + [unit for unit in array.order for _ in range(2)] + ["dummy"] * array.right
    nets = []
    for unit in array.order:
        nets += [net for net in NETS[unit] if net not in nets]
    tracks = {net: CHANNEL_TOP - number * TRACK_PITCH for number, net in enumerate(nets)}

    # ring around every stripe, or all but the last when that one is to stand outside
    placed = [index * PITCH for index in range(len(columns))]
    inside = placed[:-1] if array.outside else placed
    inner = [inside[0] - RING_GAP, min(tracks.values()) - TRACK // 2 - RING_GAP, inside[-1] + WIDTH + RING_GAP, HEIGHT + RING_GAP]
    if array.ring_edge is not None:
        inner[2] = placed[-1] + WIDTH + array.ring_edge
    if array.outside:
        placed[-1] = inner[2] + RING + 2 * PITCH
    x1, y1, x2, y2 = inner

    # stripes and heads
    members = {}
    for column, x in zip(columns, placed):
        box(shapes, "poly", x, 0, x + WIDTH, HEIGHT)
        box(shapes, "marker", x, HEAD, x + WIDTH, HEAD + BODY)
        box(shapes, "implant", x - 290, -90, x + WIDTH + 290, HEIGHT + 90)
        first = column != "dummy" and column not in members
        for bottom in (0, HEIGHT - HEAD):
            if not (first and bottom == 0 and column == array.no_contact):
                box(shapes, "licon", x + 250, bottom + 200, x + 440, bottom + HEAD - 200)
            box(shapes, "li1", x, bottom, x + WIDTH, bottom + HEAD)
            box(shapes, "mcon", x + 260, bottom + 300, x + 430, bottom + HEAD - 300)
            box(shapes, "met1", x + 50, bottom + 60, x + WIDTH - 50, bottom + HEAD - 60)
            if column == "dummy":
                if x < (x1 + x2) / 2:
                    box(shapes, "met1", x1 - RING // 2, bottom + 60, x + WIDTH - 50, bottom + HEAD - 60)
                else:
                    box(shapes, "met1", x + 50, bottom + 60, x2 + RING // 2, bottom + HEAD - 60)
        if column != "dummy":
            members.setdefault(column, []).append(x)

    # straps, terminals, tracks
    for unit, (left, right) in members.items():
        if unit != array.open_strap:
            box(shapes, "met1", left + 50, HEIGHT - HEAD + 60, right + WIDTH - 50, HEIGHT - 60)
        for x, net in zip((left, right), NETS[unit]):
            centre = x + WIDTH // 2
            track = tracks[net]
            box(shapes, "met1", centre - 160, track - 160, centre + 160, 1000)
            box(shapes, "via1", centre - 130, track - 130, centre + 130, track + 130)
    # a capacitor from each unit's second end to its strap, as the DAC's bridge: its bottom plate on metal3
    # under the strap, its top plate reached by via3 from a metal4 wire up from the end's pad
    if array.bridge:
        for unit, (left, right) in members.items():
            x, strap, foot = right + WIDTH // 2, HEIGHT - HEAD // 2, 1500
            for y in (strap, foot):
                box(shapes, "via1", x - 130, y - 130, x + 130, y + 130)
                box(shapes, "met2", x - 220, y - 220, x + 220, y + 220)
                box(shapes, "via2", x - 140, y - 140, x + 140, y + 140)
            box(shapes, "met3", x - 600, strap - 3000, x + 600, strap + 250)
            if array.bridge == "plate":
                box(shapes, "capm", x - 400, strap - 2800, x + 400, strap - 1500)
            box(shapes, "via3", x - 100, strap - 2300, x + 100, strap - 2100)
            box(shapes, "met3", x - 250, foot - 250, x + 250, foot + 250)
            box(shapes, "via3", x - 160, foot - 160, x + 160, foot + 160)
            box(shapes, "met4", x - 220, foot - 220, x + 220, strap - 2000)

    for net, track in tracks.items():
        box(shapes, "met2", x1, track - TRACK // 2, x2, track + TRACK // 2)
        cell.shapes(layout.layer(69, 5)).insert(db.Text(net, db.Trans(db.Vector((x1 + x2) // 2, track))))

    # ring, a one-step slit in the top side of each layer named in gap
    sides = (
        (x1 - RING, y1 - RING, x2 + RING, y1),
        (x1 - RING, y2, x2 + RING, y2 + RING),
        (x1 - RING, y1, x1, y2),
        (x2, y1, x2 + RING, y2),
    )
    middle = (x1 + x2) // 2
    for layer in ("tap", "li1", "met1"):
        for number, side in enumerate(sides):
            if number == 1 and layer in array.gap:
                box(shapes, layer, side[0], side[1], middle, side[3])
                box(shapes, layer, middle + GRID, side[1], side[2], side[3])
            else:
                box(shapes, layer, *side)
    for side in sides:
        box(shapes, "psdm", side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
    for x, y in ((x1 - RING // 2, y1 - RING // 2), (x2 + RING // 2, y2 + RING // 2)):
        box(shapes, "licon", x - 85, y - 85, x + 85, y + 85)
        box(shapes, "mcon", x - 85, y - 85, x + 85, y + 85)
    cell.shapes(layout.layer(68, 5)).insert(db.Text("vss", db.Trans(db.Vector(middle, y1 - RING // 2))))

    for name, spec in zip(names, specs):
        target = cell.shapes(layout.layer(*spec))
        for shape in shapes[name]:
            target.insert(shape)
    layout.write(str(path))
    return path


def spec_file(folder, order=ORDER):
    path = folder / "synthetic.yaml"
    path.write_text(SPEC % ", ".join(order))
    return path


def run(folder, array=Array(), order=ORDER):
    spec = spec_file(folder, order)
    gds = draw(array, folder / "synthetic.gds")
    report = folder / "report.txt"
    output = []
    code = run_main([str(spec), str(gds), "--report", str(report)], output)
    return code, output, report.read_text()


def run_main(argv, output):
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = layout_check.main(argv)
    output.extend(buffer.getvalue().splitlines())
    return code


def failures(output):
    return [line[len("fail: "):] for line in output if line.startswith("fail: ")]


def row(text, item):
    for line in text.splitlines():
        if line.startswith(item + "  "):
            return line.split()[len(item.split()):]
    raise AssertionError(f"no row {item} in the report")


# clean array

def test_clean_synthetic_array_passes(tmp_path):
    code, output, report = run(tmp_path)
    assert code == 0, output
    assert output[-1] == "layout check PASS"
    assert failures(output) == []
    assert row(report, "stripes found") == ["12", "12", "pass"]
    assert row(report, "dummies left") == ["2", "2", "pass"]
    assert row(report, "dummies right") == ["2", "2", "pass"]
    assert row(report, "ring closed") == ["yes", "yes", "pass"]
    assert row(report, "ring enclosing") == ["yes", "yes", "pass"]
    assert row(report, "order match") == ["yes", "yes", "pass"]
    assert report.rstrip().endswith("verdict: PASS")


def test_ring_touching_the_last_stripe_passes(tmp_path):
    code, output, _ = run(tmp_path, Array(ring_edge=0))
    assert code == 0, output


# dummies

@pytest.mark.parametrize("end", ["left", "right"])
def test_one_dummy_short_fails(tmp_path, end):
    code, output, report = run(tmp_path, replace(Array(), **{end: 1}))
    assert code == 1
    assert output[-1] == "layout check FAIL"
    assert f"dummies at the {end} end: 1 found, 2 expected" in failures(output)
    assert "stripes found: 11, 12 expected" in failures(output)
    assert row(report, f"dummies {end}") == ["1", "2", "fail"]


# ring

@pytest.mark.parametrize("layers", [("tap", "li1", "met1"), ("tap",), ("li1",), ("met1",)])
def test_ring_gap_of_one_grid_step_fails(tmp_path, layers):
    code, output, report = run(tmp_path, Array(gap=layers))
    assert code == 1
    found = failures(output)
    for layer in layers:
        assert f"guard ring is open on {layer}: no closed {layer} loop around the array" in found
    assert len(found) == len(layers)
    assert row(report, "ring closed")[0] == "no"


def test_ring_not_enclosing_a_stripe_fails(tmp_path):
    code, output, report = run(tmp_path, Array(outside=True))
    assert code == 1
    found = failures(output)
    assert any(line.startswith("guard ring on tap does not enclose stripe 12 ") for line in found), found
    assert row(report, "ring closed")[0] == "yes"
    assert row(report, "ring enclosing")[0] == "no"


def test_ring_over_the_edge_of_a_stripe_fails(tmp_path):
    code, output, _ = run(tmp_path, Array(ring_edge=-GRID))
    assert code == 1
    assert [line.split(" (")[0] for line in failures(output)] == ["guard ring on tap does not enclose stripe 12"]


# order

def test_swapped_units_fail(tmp_path):
    code, output, report = run(tmp_path, Array(order=("b", "a", "d", "c")))
    assert code == 1
    assert failures(output) == [
        "order differs at unit position 1: expected a, found b",
        "order differs at unit position 2: expected b, found a",
    ]
    assert row(report, "order match") == ["no", "yes", "fail"]


def test_swapped_units_other_way_round_fail(tmp_path):
    code, output, _ = run(tmp_path, order=("b", "a", "d", "c"))
    assert code == 1
    assert failures(output) == [
        "order differs at unit position 1: expected b, found a",
        "order differs at unit position 2: expected a, found b",
    ]


def test_swapped_units_far_apart_fail(tmp_path):
    code, output, _ = run(tmp_path, Array(order=("c", "b", "d", "a")))
    assert code == 1
    assert failures(output) == [
        "order differs at unit position 1: expected a, found c",
        "order differs at unit position 4: expected c, found a",
    ]


# tracing

def test_open_strap_cannot_be_traced(tmp_path):
    code, output, report = run(tmp_path, Array(open_strap="d"))
    assert code == 1
    found = failures(output)
    assert [line.split(" (")[0] for line in found] == ["stripe 7", "stripe 8"]
    assert all(line.endswith("cannot be traced: its top head reaches no labelled net") for line in found)
    assert row(report, "stripes traced")[:2] == ["10", "12"]


def test_missing_head_contact_cannot_be_traced(tmp_path):
    code, output, _ = run(tmp_path, Array(no_contact="a"))
    assert code == 1
    assert failures(output) == ["stripe 3 (x = 1.80 um) cannot be traced: its bottom head reaches no labelled net"]


# unusable inputs

def test_missing_spec_is_an_error(tmp_path):
    gds = draw(Array(), tmp_path / "synthetic.gds")
    output = []
    code = run_main([str(tmp_path / "absent.yaml"), str(gds)], output)
    assert code == 2
    assert output == [f"error: {tmp_path / 'absent.yaml'}: no such spec file", "layout check FAIL"]


def test_garbled_spec_is_an_error(tmp_path):
    gds = draw(Array(), tmp_path / "synthetic.gds")
    output = []
    code = run_main([str(ROOT / "tests" / "cases" / "request_garbled.yaml"), str(gds)], output)
    assert code == 2
    assert "not valid YAML" in output[0]
    assert output[-1] == "layout check FAIL"


def test_missing_gds_is_an_error(tmp_path):
    spec = spec_file(tmp_path)
    report = tmp_path / "report.txt"
    output = []
    code = run_main([str(spec), str(tmp_path / "absent.gds"), "--report", str(report)], output)
    assert code == 2
    assert output == [f"error: {tmp_path / 'absent.gds'}: no such GDS file", "layout check FAIL"]
    assert report.read_text().rstrip().endswith("verdict: FAIL")


def test_garbled_gds_is_an_error(tmp_path):
    spec = spec_file(tmp_path)
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(130).randbytes(4096))
    output = []
    code = run_main([str(spec), str(gds)], output)
    assert code == 2
    assert output[0].startswith(f"error: {gds}: cannot be read as GDS")
    assert output[-1] == "layout check FAIL"


def test_truncated_gds_is_an_error(tmp_path):
    spec = spec_file(tmp_path)
    whole = draw(Array(), tmp_path / "whole.gds").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[: len(whole) // 2])
    output = []
    code = run_main([str(spec), str(gds)], output)
    assert code == 2
    assert output[0].startswith(f"error: {gds}: cannot be read as GDS")


def test_other_top_cell_is_an_error(tmp_path):
    spec = spec_file(tmp_path)
    gds = draw(Array(top="other"), tmp_path / "other.gds")
    output = []
    code = run_main([str(spec), str(gds)], output)
    assert code == 2
    assert output == [f"error: {gds}: the top cell is other, not the spec's cell synthetic", "layout check FAIL"]


# real builds, made by make views ahead of the tests

@pytest.mark.parametrize("cell, stripes", [("resistor_array", 18), ("feedback_dac", 62)])
def test_built_view_passes(tmp_path, cell, stripes):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built; run make views first"
    report = tmp_path / "report.txt"
    result = subprocess.run(
        [sys.executable, "-m", "sielay.layout_check", f"specs/{cell}.yaml", str(gds), "--report", str(report)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "layout check PASS"
    assert row(report.read_text(), "stripes found") == [str(stripes), str(stripes), "pass"]
    assert re.search(r"^verdict: PASS$", report.read_text(), re.MULTILINE)


# the MiM array and the pnp tile, from their builds by make views, edited on a flat copy

TAP = (65, 44)
PSDM = (94, 20)
LAYERS = {"tap": TAP, "li1": (67, 20), "met1": (68, 20)}
CAPM = (89, 44)
VIA2 = (69, 44)


def built(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built; run make views first"
    return gds


def edited(cell, folder, edit):
    layout = db.Layout()
    layout.read(str(built(cell)))
    top = layout.top_cell()
    top.flatten(True)
    edit(layout, top)
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def check_built(cell, gds, folder, spec=None):
    report = folder / "report.txt"
    output = []
    code = run_main([str(spec or ROOT / "specs" / f"{cell}.yaml"), str(gds), "--report", str(report)], output)
    return code, output, report.read_text()


def ring_band(layout, top):
    """The outline of the p+ tap and the top side's band of the check's ring width, in dbu."""
    ring = (db.Region(top.shapes(layout.layer(*TAP))) & db.Region(top.shapes(layout.layer(*PSDM)))).merged()
    outline = ring.bbox()
    width = int(round(layout_check.RING_WIDTH / layout.dbu))
    return outline, outline.top - width, outline.top


def slit(name, bridge=0):
    """A one-grid-step cut across the ring's top side on one layer; with bridge, that much is left."""
    def edit(layout, top):
        outline, bottom, upper = ring_band(layout, top)
        x = outline.center().x
        layer = layout.layer(*LAYERS[name])
        region = db.Region(top.shapes(layer)) - db.Region(db.Box(x, bottom - 1000, x + GRID, upper - bridge))
        top.shapes(layer).clear()
        top.shapes(layer).insert(region)
    return edit


@pytest.mark.parametrize("cell", ["mim_array", "pnp_tile"])
def test_built_mim_and_pnp_pass(tmp_path, cell):
    code, output, report = check_built(cell, built(cell), tmp_path)
    assert code == 0, output
    assert output[-1] == "layout check PASS"
    assert re.search(r"^verdict: PASS$", report, re.MULTILINE)


def test_built_mim_rows(tmp_path):
    _, _, report = check_built("mim_array", built("mim_array"), tmp_path)
    assert row(report, "capacitors found") == ["24", "24", "pass"]
    assert row(report, "dummies in the ring") == ["16", "16", "pass"]
    assert row(report, "ring net") == ["vss", "vss", "pass"]


def test_built_pnp_rows(tmp_path):
    _, _, report = check_built("pnp_tile", built("pnp_tile"), tmp_path)
    assert row(report, "emitters found") == ["9", "9", "pass"]
    assert row(report, "unit emitter at") == ["centre", "centre", "pass"]
    assert row(report, "ring net") == ["c", "c", "pass"]


@pytest.mark.parametrize("corner, place", [("first", "row 1, column 1"), ("last", "row 4, column 6")])
def test_mim_one_dummy_short_fails(tmp_path, corner, place):
    def edit(layout, top):
        layer = layout.layer(*CAPM)
        plates = sorted(db.Region(top.shapes(layer)).merged().each(), key=lambda p: (-p.bbox().center().y, p.bbox().center().x))
        gone = plates[0] if corner == "first" else plates[-1]
        kept = db.Region(top.shapes(layer)) - db.Region(gone)
        top.shapes(layer).clear()
        top.shapes(layer).insert(kept)

    code, output, report = check_built("mim_array", edited("mim_array", tmp_path, edit), tmp_path)
    assert code == 1
    assert f"dummy ring incomplete: 15 of 16 dummies found; none at {place}" in failures(output)
    assert "capacitors found: 23, 24 expected" in failures(output)
    assert row(report, "dummies in the ring") == ["15", "16", "fail"]


@pytest.mark.parametrize("cell, what", [("mim_array", "capacitor"), ("pnp_tile", "emitter")])
@pytest.mark.parametrize("layer", sorted(LAYERS))
def test_ring_slit_of_one_grid_step_fails(tmp_path, cell, what, layer):
    code, output, _ = check_built(cell, edited(cell, tmp_path, slit(layer)), tmp_path)
    assert code == 1
    assert failures(output) == [f"substrate ring is open on {layer}: no closed {layer} loop around every {what}"]


@pytest.mark.parametrize("cell", ["mim_array", "pnp_tile"])
def test_ring_slit_leaving_one_grid_step_passes(tmp_path, cell):
    code, output, _ = check_built(cell, edited(cell, tmp_path, slit("met1", bridge=GRID)), tmp_path)
    assert code == 0, output


def test_mim_order_other_than_requested_fails(tmp_path):
    spec = tmp_path / "swapped.yaml"
    text = (ROOT / "specs" / "mim_array.yaml").read_text()
    spec.write_text(text.replace("  - [a, b, b, a]\n  - [b, a, a, b]", "  - [b, a, a, b]\n  - [a, b, b, a]"))
    assert spec.read_text() != text
    code, output, report = check_built("mim_array", built("mim_array"), tmp_path, spec)
    assert code == 1
    assert "order differs at row 2, column 2: expected b, found a" in failures(output)
    assert row(report, "order match") == ["no", "yes", "fail"]


def test_pnp_unit_cut_from_its_net_fails(tmp_path):
    def edit(layout, top):
        layer = layout.layer(*VIA2)
        centre = top.bbox().center()
        kept = db.Region(top.shapes(layer)) - db.Region(db.Box(centre, centre).enlarged(2000, 2000))
        top.shapes(layer).clear()
        top.shapes(layer).insert(kept)

    code, output, report = check_built("pnp_tile", edited("pnp_tile", tmp_path, edit), tmp_path)
    assert code == 1
    assert "the unit emitter (e1) is not alone in the centre: no emitter is on its net" in failures(output)
    assert row(report, "unit emitter at") == ["not", "found", "centre", "fail"]


def test_pnp_request_with_the_unit_off_centre_is_refused(tmp_path):
    spec = tmp_path / "corner.yaml"
    text = (ROOT / "specs" / "pnp_tile.yaml").read_text()
    spec.write_text(text.replace("  - [group, group, group]\n  - [group, unit, group]",
                                 "  - [unit, group, group]\n  - [group, group, group]"))
    assert spec.read_text() != text
    output = []
    code = run_main([str(spec), str(built("pnp_tile"))], output)
    assert code == 2
    assert output == [f"error: {spec}: placement[1][1]: must be the unit, which the eight group devices surround",
                      "layout check FAIL"]


@pytest.mark.parametrize("cell", ["mim_array", "pnp_tile"])
def test_mim_and_pnp_missing_gds_fail(tmp_path, cell):
    output = []
    code = run_main([str(ROOT / "specs" / f"{cell}.yaml"), str(tmp_path / "absent.gds")], output)
    assert code == 2
    assert output == [f"error: {tmp_path / 'absent.gds'}: no such GDS file", "layout check FAIL"]


@pytest.mark.parametrize("cell", ["mim_array", "pnp_tile"])
def test_mim_and_pnp_garbled_gds_fail(tmp_path, cell):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(built(cell).read_bytes()[:3000] + random.Random(15).randbytes(2000))
    output = []
    code = run_main([str(ROOT / "specs" / f"{cell}.yaml"), str(gds)], output)
    assert code == 2
    assert output[0].startswith(f"error: {gds}: cannot be read as GDS")
    assert output[-1] == "layout check FAIL"


# bridge capacitors over the stripes

def test_via3_on_a_capacitor_reaches_its_top_plate_only(tmp_path):
    code, output, _ = run(tmp_path, Array(bridge="plate"))
    assert code == 0, output


def test_via3_off_a_capacitor_joins_the_strap_to_the_end(tmp_path):
    code, output, report = run(tmp_path, Array(bridge="plain"))
    assert code == 1
    assert row(report, "units") == ["8", "4", "fail"]
    assert "stripe 4 join na and na, which no unit of the request does" in failures(output)
