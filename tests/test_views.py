"""Every request's five views: the netlist, the Magic layout built into GDS, the LEF, the bench decks and
the Verilog-A view, from one command; the views compiled with OpenVAF and the decks run in ngspice on the
schematic netlist at the typical corner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sielay import characterise, kitmodel

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPECS = sorted((ROOT / "specs").glob("*.yaml"))
REQUESTS = ["ladder", "mim_six"]
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def build(args, cwd, env=None):
    """sielay.build from the work tree, run from another folder as a user's request would be."""
    environment = {**os.environ, "PYTHONPATH": str(ROOT), **(env or {})}
    return subprocess.run([sys.executable, "-m", "sielay.build", *args], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=1800)


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file())


@pytest.fixture(scope="module")
def requests_built(tmp_path_factory):
    """The ladder and the six-unit MiM request, copied outside the project and built with Magic."""
    work = tmp_path_factory.mktemp("requests")
    (work / "mine").mkdir()
    for name in REQUESTS:
        shutil.copy(CASES / f"{name}.yaml", work / "mine" / f"{name}.yaml")
    result = build(["--magic", "--build", "out", *(f"mine/{name}.yaml" for name in REQUESTS)], cwd=work)
    assert result.returncode == 0, result.stdout + result.stderr
    return work / "out"


@pytest.fixture(scope="module")
def specs_built(tmp_path_factory):
    """The committed specs' netlists, views and decks, without Magic but for the MiM array, whose view carries
    the wiring of its layout."""
    work = tmp_path_factory.mktemp("specs")
    result = build(["--build", str(work), *(str(spec.relative_to(ROOT)) for spec in SPECS)], cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "mim_array: the Verilog-A view carries the drawn wiring" in result.stdout
    assert not (work / "veriloga" / "mim_array.va").exists()
    result = build(["--magic", "--build", str(work), "specs/mim_array.yaml"], cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return work


def view_wiring_ff(view, port):
    """The drawn wiring that a MiM view carries on one port, in fF."""
    found = re.findall(rf"(?m)^\s*parameter real cw_(\w+) = (\S+) from", view.read_text())
    assert found, view
    return 1e15 * sum(float(value) for pair, value in found if port in pair.split("_"))


def compile_view(view, folder):
    target = folder / f"{view.stem}.osdi"
    result = subprocess.run([tool("openvaf"), str(view), "-o", str(target)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def run_deck(deck, netlist, folder, osdi=None, temp=27):
    """A generated deck on the schematic netlist at tt: the kit's library, the corner's supply and
    temperature in front of the deck's own lines, as signoff puts them."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().splitlines()
    text = "\n".join([lines[0], ".param vdd=1.8", f".lib \"{KIT_LIBRARY}\" tt", f".temp {temp}",
                      f".include \"{netlist}\"", *lines[1:]]) + "\n"
    (folder / deck.name).write_text(text)
    init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
    if osdi:
        init.append(f"osdi '{osdi}'")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    result = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert figures, result.stdout[-3000:]
    return figures


# one command, five views

def test_console_entry_is_installed():
    result = subprocess.run([tool("sielay-build"), "--help"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "--magic" in result.stdout


@pytest.mark.parametrize("name", REQUESTS)
def test_request_gets_five_views(requests_built, name):
    expected = [f"benches/{name}.sp", f"benches/{name}_model.sp", f"cells/{name}.spice", f"gds/{name}.gds",
                f"lef/{name}.lef", f"veriloga/{name}.va"]
    found = files(requests_built)
    for path in expected:
        assert path in found
        assert (requests_built / path).stat().st_size > 0

    layout = db.Layout()
    layout.read(str(requests_built / "gds" / f"{name}.gds"))
    assert [cell.name for cell in layout.top_cells()] == [name]
    assert re.search(rf"(?m)^MACRO {name}$", (requests_built / "lef" / f"{name}.lef").read_text())
    assert re.search(rf"(?m)^module {name}\(", (requests_built / "veriloga" / f"{name}.va").read_text())
    assert re.search(rf"(?im)^\.subckt {name} ", (requests_built / "cells" / f"{name}.spice").read_text())


@pytest.mark.parametrize("name", REQUESTS)
def test_request_layout_check_passes(requests_built, name):
    result = subprocess.run([sys.executable, "-m", "sielay.layout_check", str(CASES / f"{name}.yaml"),
                             str(requests_built / "gds" / f"{name}.gds")], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "layout check PASS"


@pytest.mark.parametrize("name", REQUESTS)
def test_request_view_compiles(requests_built, name, tmp_path):
    assert compile_view(requests_built / "veriloga" / f"{name}.va", tmp_path).stat().st_size > 0


# the decks on the schematic

def test_ladder_benches(requests_built, tmp_path):
    netlist = requests_built / "cells" / "ladder.spice"
    figures = run_deck(requests_built / "benches" / "ladder.sp", netlist, tmp_path / "ratio")

    # each port to the bottom port: three, two and one unit of two 10 um stripes at 1.41 um
    stripe = kitmodel.stripe_ohm(kitmodel.resistor_stripe(1.41, 10), 27)
    for port, units in (("top", 3), ("tap1", 2), ("tap2", 1)):
        assert figures[f"r_{port}_ohm"] == pytest.approx(units * 2 * stripe, rel=0.005)
    assert figures["ratio_error_pct"] < 0.1

    osdi = compile_view(requests_built / "veriloga" / "ladder.va", tmp_path)
    model = run_deck(requests_built / "benches" / "ladder_model.sp", netlist, tmp_path / "model", osdi)
    assert model["dut_ohm"] == pytest.approx(3 * 2 * stripe, rel=0.005)
    assert model["model_error_pct"] < 1


def test_mim_six_benches(requests_built, tmp_path):
    netlist = requests_built / "cells" / "mim_six.spice"
    figures = run_deck(requests_built / "benches" / "mim_six.sp", netlist, tmp_path / "ratio")

    # 2 and 4 units of 5 um x 5 um: ca (w + dw)(l + dw) each
    unit = kitmodel.mim_unit(5, 5)
    hand_ff = 2.0 * (5 + unit["dw_um"]) ** 2
    assert unit["c"] * 1e15 == pytest.approx(hand_ff, rel=1e-6)
    assert figures["c_a_ff"] == pytest.approx(2 * hand_ff, rel=0.01)
    assert figures["c_b_ff"] == pytest.approx(4 * hand_ff, rel=0.01)
    assert figures["ratio_error_pct"] < 0.1

    # the view carries the drawn wiring, which the schematic lacks
    view = requests_built / "veriloga" / "mim_six.va"
    model = run_deck(requests_built / "benches" / "mim_six_model.sp", netlist, tmp_path / "model", compile_view(view, tmp_path))
    wiring_ff = view_wiring_ff(view, "ta")
    assert 0 < wiring_ff < 0.5 * model["dut_ff"]
    assert model["model_ff"] - wiring_ff == pytest.approx(model["dut_ff"], rel=1e-4)


CHECKS = {
    "resistor_array": ("ratio_error_pct", 0.1),
    "mim_array": ("ratio_error_pct", 0.1),
    "switch_pair": ("ron_mismatch_pct", 0.1),
    "pnp_tile": ("ptat_error_pct", 5),
    "dac_element": ("model_error_pct", 1),
    "feedback_dac": ("model_error_pct", 1),
}


@pytest.mark.parametrize("cell", sorted(CHECKS))
def test_spec_bench_runs(specs_built, cell, tmp_path):
    figures = run_deck(specs_built / "benches" / f"{cell}.sp", specs_built / "cells" / f"{cell}.spice", tmp_path,
                       compile_view(specs_built / "veriloga" / f"{cell}.va", tmp_path))
    name, limit = CHECKS[cell]
    assert 0 <= figures[name] < limit


@pytest.mark.parametrize("cell", ["resistor_array", "switch_pair", "pnp_tile"])
def test_spec_model_bench_runs(specs_built, cell, tmp_path):
    osdi = compile_view(specs_built / "veriloga" / f"{cell}.va", tmp_path)
    figures = run_deck(specs_built / "benches" / f"{cell}_model.sp", specs_built / "cells" / f"{cell}.spice", tmp_path, osdi)
    assert figures["dut_" + next(key[4:] for key in figures if key.startswith("dut_"))] > 0
    assert figures["model_error_pct"] < 1


def test_spec_mim_model_bench_runs(specs_built, tmp_path):
    view = specs_built / "veriloga" / "mim_array.va"
    figures = run_deck(specs_built / "benches" / "mim_array_model.sp", specs_built / "cells" / "mim_array.spice", tmp_path,
                       compile_view(view, tmp_path))
    assert figures["model_ff"] - view_wiring_ff(view, "ta") == pytest.approx(figures["dut_ff"], rel=1e-4)


# the kit's typical values against ngspice and a hand calculation

STRIPE_DECK = """one res_xhigh_po stripe, 1 mV across
.lib "{library}" tt
.temp {temp}
xr a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=20
va a 0 0.001
.control
op
let r = 0.001 / (-i(va))
echo "r_ohm = $&r"
.endc
.end
"""


@pytest.mark.parametrize("temp", [27, 85])
def test_stripe_against_ngspice(tmp_path, temp):
    deck = tmp_path / "stripe.sp"
    deck.write_text(STRIPE_DECK.format(library=KIT_LIBRARY, temp=temp))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout[-2000:]
    (value,) = re.findall(r"(?m)^r_ohm = (\S+)", result.stdout)
    stripe = kitmodel.resistor_stripe(1.41, 20)
    assert kitmodel.stripe_ohm(stripe, temp) == pytest.approx(float(value), rel=1e-4)


def test_stripe_by_hand():
    # the kit's sheet resistance over the effective length and width, and two heads of 188.2 / (weff + 1.41)
    library = kitmodel.library()
    sheet = library.global_value("sw_sky130_fd_pr__res_xhigh_po_rs")
    weff = 1.41 - 0.056 + 2 * library.global_value("sw_polycd")
    hand = sheet * (20 - 0.0592) / weff + 2 * 188.2 / (weff + 1.41) * library.global_value("sw_poly_head_res")
    assert kitmodel.stripe_ohm(kitmodel.resistor_stripe(1.41, 20), 25) == pytest.approx(hand, rel=1e-9)
    assert 29_000 < hand < 30_000


def test_mim_unit_by_hand():
    # 2 fF/um^2 over 10 um x 10 um grown by the kit's dw on each side
    unit = kitmodel.mim_unit(10, 10)
    assert unit["ca"] == pytest.approx(2e-15, rel=1e-9)
    assert unit["c"] == pytest.approx(2e-15 * (10 + unit["dw_um"]) ** 2, rel=1e-9)
    assert unit["c"] == pytest.approx(206.045e-15, rel=1e-5)


def test_switch_table_against_fresh_run(tmp_path):
    table = characterise.read_table()
    key = ("pfet_01v8_lvt", 7.0, 0.35)
    assert key in table
    fresh = characterise.simulate(*key, tmp_path)
    assert fresh == pytest.approx(table[key], rel=1e-4)
    # 7 um of pfet_01v8_lvt at 0.9 V in a 1.8 V supply conducts some kOhm, not hundreds of Ohm nor tens of kOhm
    assert 1_000 < fresh < 4_000


@pytest.mark.parametrize("row, message", [
    ("pfet_01v8_lvt,7,0.35,1.8,27,2O78.03", "row {} is garbled: pfet_01v8_lvt,7,0.35,1.8,27,2O78.03"),
    ("pfet_01v8_lvt,7,0.35,1.8,27", "row {} is garbled: pfet_01v8_lvt,7,0.35,1.8,27"),
    ("nokit_pfet,7,0.35,1.8,27,2078.03", "row {} is garbled: nokit_pfet,7,0.35,1.8,27,2078.03"),
    ("pfet_01v8_lvt,7,0.35,1.8,-40,2078.03", "row {} is not at 1.8 V and 27 C"),
])
def test_garbled_switch_table_fails(tmp_path, row, message):
    lines = characterise.TABLE.read_text().splitlines()
    table = tmp_path / "switch_ron.csv"
    table.write_text("\n".join(lines[:-1] + [row]) + "\n")
    # the header is row 1 and the replaced row the last
    last = len([line for line in lines if line and not line.startswith("#")])
    with pytest.raises(characterise.CharacterisationError) as error:
        characterise.finger_ron("pfet_01v8_lvt", 7, 0.35, tmp_path / "run", table)
    assert str(error.value) == f"{table}: {message.format(last)}"
    assert not (tmp_path / "run").exists()


def test_missing_switch_table_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match=r"absent\.csv: cannot be read"):
        characterise.finger_ron("pfet_01v8_lvt", 7, 0.35, tmp_path / "run", tmp_path / "absent.csv")
    assert not (tmp_path / "run").exists()


# bad input: a clear message and no file written

def failed_build(args, tmp_path, env=None):
    out = tmp_path / "out"
    result = build(["--build", str(out), *args], cwd=tmp_path, env=env)
    assert result.returncode == 1, result.stdout + result.stderr
    assert not out.exists() or files(out) == [], files(out)
    (line,) = result.stderr.strip().splitlines()
    return line


def test_width_off_the_kit_list_fails(tmp_path):
    request = tmp_path / "ladder.yaml"
    request.write_text((CASES / "ladder.yaml").read_text().replace("width: 1.41", "width: 1.4"))
    line = failed_build([str(request)], tmp_path)
    assert line.startswith("error: ") and "width" in line and "1.4" in line


def templates_copy(tmp_path, name, old, new):
    folder = tmp_path / "templates"
    shutil.copytree(ROOT / "sielay" / "templates", folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return folder


def test_garbled_template_value_fails(tmp_path):
    folder = templates_copy(tmp_path, "veriloga/resistor_array.va.j2", "{{ head_tc1 | number }}", "{{ head_tc1 | number }}.5e")
    line = failed_build(["--templates", str(folder), str(CASES / "ladder.yaml")], tmp_path)
    assert re.fullmatch(r"error: ladder\.va: line \d+: -0\.00043\.5e is not a number", line), line


def test_value_that_is_not_finite_fails(requests_built, tmp_path):
    folder = templates_copy(tmp_path, "veriloga/mim_array.va.j2", "{{ ca | number }}", "{{ (ca * 1e300 * 1e300 - ca * 1e300 * 1e300) | number }}")
    line = failed_build(["--templates", str(folder), "--layout", str(requests_built / "gds" / "mim_six.gds"),
                         str(CASES / "mim_six.yaml")], tmp_path)
    assert line == "error: a view value is not a finite number: nan"


def test_mim_view_from_layout_alone(requests_built, tmp_path):
    out = tmp_path / "out"
    result = build(["--build", str(out), "--layout", str(requests_built / "gds" / "mim_six.gds"), "mine/mim_six.yaml"],
                   cwd=requests_built.parent)
    assert result.returncode == 0, result.stdout + result.stderr
    assert files(out) == ["veriloga/mim_six.va"]
    assert (out / "veriloga" / "mim_six.va").read_text() == (requests_built / "veriloga" / "mim_six.va").read_text()


def test_mim_view_from_another_layout_fails(requests_built, tmp_path):
    line = failed_build(["--layout", str(requests_built / "gds" / "ladder.gds"), str(CASES / "mim_six.yaml")], tmp_path)
    assert line == "error: the layout has no cell mim_six"


def test_layout_of_a_resistor_request_fails(requests_built, tmp_path):
    line = failed_build(["--layout", str(requests_built / "gds" / "ladder.gds"), str(CASES / "ladder.yaml")], tmp_path)
    assert line == "error: ladder: only a MiM array's view is made from its layout"


def test_template_of_unknown_value_fails(tmp_path):
    folder = templates_copy(tmp_path, "benches/mim_array.sp.j2", "{{ frequency", "{{ frequncy")
    line = failed_build(["--templates", str(folder), str(CASES / "mim_six.yaml")], tmp_path)
    assert line == "error: mim_six: a view template cannot be rendered ('frequncy' is undefined)"


def kit_copy(tmp_path, name, old):
    """A PDK_ROOT holding a copy of the kit's combined model library with one line taken out."""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    copy = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(combined, copy)
    path = copy / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, ""))
    return {"PDK_ROOT": str(tmp_path / "pdk")}


def test_missing_model_parameter_fails(tmp_path):
    env = kit_copy(tmp_path, "continuous/models_resistors.spice",
                   "+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}\n")
    line = failed_build([str(CASES / "ladder.yaml")], tmp_path, env)
    assert line == "error: res_xhigh_po at w=1.41 l=10 has no rhead in the kit's typical model"


def test_missing_mim_coefficient_fails(tmp_path):
    nominal = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    (line_text,) = [line for line in nominal.read_text().splitlines(keepends=True) if line.startswith(".param sw_cap_mim_ca ")]
    env = kit_copy(tmp_path, "continuous/parameters_cap_nom.spice", line_text)
    line = failed_build([str(CASES / "mim_six.yaml")], tmp_path, env)
    assert line.startswith("error: the kit's section tt of ") and line.endswith("defines no parameter sw_cap_mim_ca")


def test_bad_request_among_good_writes_nothing(tmp_path):
    request = tmp_path / "ladder.yaml"
    request.write_text((CASES / "ladder.yaml").read_text().replace("width: 1.41", "width: 1.4"))
    failed_build([str(CASES / "mim_six.yaml"), str(request)], tmp_path)
