"""The least-area study's constraint code, run without the study's own simulations except where named."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dac_study", ROOT / "study" / "dac_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

TODAY = {"width": 0.69, "stripes_per_unit": 2, "steering_w": 14, "steering_fingers": 2, "dump_w": 2, "per_band": 4}


def measured(**figures):
    trial = study.Trial(dict(TODAY), area_um2=38000.0, sigma_pct=0.124, unit_current_na=468.9, switch_error_pct=0.08,
                        switch_corner="ss_cold_1v89", settle_ns=46.0, settle_corner="ss_hot")
    for name, value in figures.items():
        setattr(trial, name, value)
    trial.reason = "; ".join(study.violations(trial))
    trial.constraints = study.constraint_values(trial)
    return trial


# each limit, at it and just past it

def test_trial_inside_every_limit_is_feasible():
    assert measured().feasible


@pytest.mark.parametrize("name, value", [("switch_error_pct", 0.1), ("settle_ns", 50.0), ("unit_current_na", 445.0),
                                         ("unit_current_na", 492.0), ("sigma_pct", 0.2)])
def test_figure_at_its_limit_is_feasible(name, value):
    assert measured(**{name: value}).feasible


@pytest.mark.parametrize("name, value, words", [
    ("switch_error_pct", 0.1001, "switch error 0.1001 % over 0.1 % at ss_cold_1v89"),
    ("settle_ns", 50.01, "settling 50.01 ns over 50 ns at ss_hot"),
    ("unit_current_na", 444.9, "unit current 444.90 nA outside 445 to 492 nA"),
    ("unit_current_na", 492.1, "unit current 492.10 nA outside 445 to 492 nA"),
    ("sigma_pct", 0.2001, "element sigma 0.2001 % over 0.2 %"),
])
def test_figure_just_past_its_limit_is_infeasible(name, value, words):
    trial = measured(**{name: value})
    assert not trial.feasible
    assert trial.reason == words
    assert max(trial.constraints) > 0


# the worst over corners

@pytest.mark.parametrize("values, expected", [
    ({"tt": 0.03, "ss_cold": 0.07, "ss_cold_1v89": 0.09}, ("ss_cold_1v89", 0.09)),
    ({"ss_cold_1v89": 0.09, "ss_cold": 0.07, "tt": 0.03}, ("ss_cold_1v89", 0.09)),
    ({"ss_hot": 46.1, "ss_cold": 45.2}, ("ss_hot", 46.1)),
    ({"ss_cold": 45.2, "ss_hot": 46.1}, ("ss_hot", 46.1)),
])
def test_worst_is_the_largest_in_either_order(values, expected):
    assert study.worst(values) == expected


def test_worst_of_nothing_is_an_error():
    with pytest.raises(study.StudyError):
        study.worst({})


# failed and garbled runs

@pytest.mark.parametrize("stdout, words", [
    ("switch_error_pct = 0.08\nunit_current_na = abc\n", "unit_current_na = abc is not a number"),
    ("switch_error_pct = 0.08\n", "no unit_current_na in the output"),
    ("switch_error_pct = 0.08\nswitch_error_pct = 0.09\nunit_current_na = 468\n", "switch_error_pct is printed twice"),
    ("switch_error_pct = nan\nunit_current_na = 468\n", "switch_error_pct = nan is not finite"),
    ("", "no switch_error_pct, unit_current_na in the output"),
])
def test_garbled_output_is_infeasible(stdout, words):
    with pytest.raises(study.Infeasible) as error:
        study.figures(stdout, ("switch_error_pct", "unit_current_na"), "switch run at tt")
    assert str(error.value) == f"switch run at tt: {words}"


def fake_runs(monkeypatch, stdout=None, fail=None):
    def run(folder, text):
        if fail:
            raise study.Infeasible(fail)
        return stdout
    monkeypatch.setattr(study, "run_ngspice", run)


def test_failed_run_makes_the_trial_infeasible(monkeypatch, tmp_path):
    fake_runs(monkeypatch, fail="ngspice failed in switch_tt: Error: no such model")
    trial = study.Evaluator(tmp_path, incumbent=math.inf).evaluate(0, TODAY)
    assert not trial.feasible and trial.judged
    assert trial.reason == "ngspice failed in switch_tt: Error: no such model"
    assert trial.constraints[0] == 1e3


def test_garbled_run_makes_the_trial_infeasible(monkeypatch, tmp_path):
    fake_runs(monkeypatch, stdout="switch_error_pct = 0.0$8\nunit_current_na = 468.8\n")
    trial = study.Evaluator(tmp_path, incumbent=math.inf).evaluate(0, TODAY)
    assert not trial.feasible
    assert trial.reason == "switch run at tt: switch_error_pct = 0.0$8 is not a number"
    assert math.isnan(trial.settle_ns)


def test_settling_that_cannot_be_judged_is_infeasible(monkeypatch, tmp_path):
    fake_runs(monkeypatch, stdout="switch_error_pct = 0.08\nunit_current_na = 468.8\n")
    trial = study.Evaluator(tmp_path, incumbent=math.inf).evaluate(0, TODAY)
    assert not trial.feasible
    assert trial.reason.startswith("settling in settling_ss_hot cannot be judged")


def test_real_failed_ngspice_run(tmp_path):
    with pytest.raises(study.Infeasible, match=r"^ngspice failed in bad: "):
        study.run_ngspice(tmp_path / "bad", "a deck with a device of no model\nx1 a 0 nokit_device\n.op\n.end\n")


def test_point_off_the_generator_is_infeasible(tmp_path):
    point = dict(TODAY, per_band=8)
    trial = study.Evaluator(tmp_path, incumbent=math.inf).evaluate(0, point)
    assert not trial.feasible
    assert trial.reason.startswith("the generator refuses the point: ")


def test_point_not_below_the_incumbent_is_not_judged(tmp_path):
    trial = study.Evaluator(tmp_path, incumbent=1000.0).evaluate(0, TODAY)
    assert not trial.judged and not trial.feasible
    assert trial.verdict == "not judged"
    assert trial.runs == 0
    assert trial.constraints == [0.0] * 5


# the estimates against hand figures

def test_element_sigma_by_hand():
    # body coefficient 0.0464 over sqrt(w l) per stripe, two stripes in series, two units per element
    hand = 100 * 0.0464 / math.sqrt(0.69 * 507) / math.sqrt(2) / math.sqrt(2)
    assert hand == pytest.approx(0.12404, rel=1e-4)
    assert study.element_sigma_pct(0.69, 507, 2) == pytest.approx(hand, rel=2e-3)


def test_stripe_length_meets_the_target():
    from sielay import kit, kitmodel
    for width, stripes in ((0.69, 2), (1.41, 4)):
        length = study.stripe_length(width, stripes)
        ohm = stripes * kitmodel.stripe_ohm(kitmodel.resistor_stripe(width, length), kit.TYPICAL_TEMP)
        assert ohm == pytest.approx(study.TARGET_OHM, rel=1e-4)
    assert study.stripe_length(0.69, 2) == pytest.approx(507.2, abs=0.05)


def test_wiring_estimate_of_the_hand_sized_block():
    from sielay import feedback_dac
    from sielay import request as requests
    layout = feedback_dac.draw(requests.load(ROOT / "specs" / "feedback_dac.yaml"))
    wiring = study.wiring_ff(layout)
    assert len(wiring) == 30
    # the first band's drops are about 30 um and the last band's about 110 um
    assert wiring["np_0"] == pytest.approx(21.87 + 0.1829 * 31.52, abs=0.05)
    assert 25 < min(wiring.values()) < max(wiring.values()) < 45


def test_split_keeps_every_stripe_and_its_ends():
    text = "\n".join([
        "XRdummy_0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=507",
        "XRrp_0_0 vrefp rp_0_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507",
        "XRrp_0_1 rp_0_1 np_0 vss sky130_fd_pr__res_xhigh_po_0p69 l=507",
        "XRrm_0_0 vrefm rm_0_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507",
        "XRrm_0_1 rm_0_1 nm_0 vss sky130_fd_pr__res_xhigh_po_0p69 l=507",
    ])
    lines = study.split(text, ("rp", "rm"), 1, 2).splitlines()
    assert lines[0].startswith("XRdummy_0 ")
    assert len(lines) == 1 + 4 * study.PIECES
    first = [line.split() for line in lines[1:1 + study.PIECES]]
    assert first[0][1] == "vrefp" and first[-1][2] == "rp_0_1"
    assert all(words[5] == "l=31.6875" for words in first)
    with pytest.raises(study.StudyError, match="split 4 resistor stripes, where the units hold 8"):
        study.split(text, ("rp", "rm"), 2, 2)


def test_every_grid_point_is_a_point_of_the_space():
    points = study.grid_points()
    assert len(points) == math.prod(len(values) for values in study.SPACE.values())
    assert len({study.point_key(point) for point in points}) == len(points)


# the trial table

def test_table_round_trip_and_garbled_rows(tmp_path):
    trials = [measured(), measured(settle_ns=50.01)]
    path = tmp_path / "trials.csv"
    path.write_text(study.table_text(trials, "a test table"))
    rows = study.read_table(path)
    assert [row["feasible"] for row in rows] == ["yes", "no"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(",", 3)[0]]) + "\n")
    with pytest.raises(study.StudyError, match="row 3 is garbled"):
        study.read_table(path)
    path.write_text("# a table\nnumber,width\n")
    with pytest.raises(study.StudyError, match="the header is not"):
        study.read_table(path)


# the winner

def rows(*areas):
    return [{"number": str(number), "area_um2": str(area), "feasible": feasible}
            for number, (area, feasible) in enumerate(areas)]


@pytest.mark.parametrize("table, expected", [
    (rows((38000, "yes"), (37000, "yes"), (36000, "no")), "1"),
    (rows((37000, "yes"), (38000, "yes"), (36000, "not judged")), "0"),
    (rows((37000, "yes"), (37000, "yes")), "0"),
])
def test_winner_is_the_least_feasible_area(table, expected):
    assert study.winner(table)["number"] == expected


def test_no_feasible_row_has_no_winner():
    assert study.winner(rows((36000, "no"), (35000, "not judged"))) is None


def spec_copies(monkeypatch, tmp_path):
    for name in ("SPEC", "ELEMENT_SPEC"):
        copy = tmp_path / getattr(study, name).name
        copy.write_text(getattr(study, name).read_text())
        monkeypatch.setattr(study, name, copy)


def test_no_winner_keeps_the_hand_sizes(monkeypatch, tmp_path):
    spec_copies(monkeypatch, tmp_path)
    before = study.SPEC.read_text(), study.ELEMENT_SPEC.read_text()
    table = tmp_path / "trials.csv"
    table.write_text(study.table_text([measured(settle_ns=50.01)], "a test table"))
    assert study.write_winner(table) is None
    assert (study.SPEC.read_text(), study.ELEMENT_SPEC.read_text()) == before


def test_winner_is_written_into_both_specs(monkeypatch, tmp_path):
    from sielay import request as requests
    spec_copies(monkeypatch, tmp_path)
    point = {"width": 0.69, "stripes_per_unit": 2, "steering_w": 12, "steering_fingers": 1, "dump_w": 0.42, "per_band": 5}
    trial = measured(point=point, area_um2=37663.0)
    table = tmp_path / "trials.csv"
    table.write_text(study.table_text([measured(), trial], "a test table"))
    assert study.write_winner(table)["number"] == "1"
    dac, element = requests.load(study.SPEC), requests.load(study.ELEMENT_SPEC)
    assert dac.per_band == 5 and dac.steering.fingers == 1 and dac.steering.w == 12 and dac.dump.w == 0.42
    assert dac.resistors.stripe_length == element.resistors.stripe_length == study.stripe_length(0.69, 2)
    assert "number 1, 37663 um^2" in study.SPEC.read_text()


def test_spec_without_its_section_fails(monkeypatch, tmp_path):
    spec_copies(monkeypatch, tmp_path)
    study.SPEC.write_text(study.SPEC.read_text().replace(study.END, "# the end"))
    table = tmp_path / "trials.csv"
    table.write_text(study.table_text([measured()], "a test table"))
    with pytest.raises(study.StudyError, match="no single section"):
        study.write_winner(table)


def test_netlist_carries_the_estimates():
    from sielay import request as requests
    spec = requests.load(ROOT / "specs" / "feedback_dac.yaml")
    lines = study.netlist(spec, {"np_0": 27.64}).splitlines()
    devices = [line.split() for line in lines if line.startswith("XM")]
    assert devices and all(words[-4].startswith("ad=") for words in devices)
    steering = [words for words in devices if words[0].startswith("XMsteer_")]
    assert len(steering) == 15 * 2 * 6
    assert not any(net in ("outp", "outn") for words in steering for net in words[1:5])
    wires = [line.split() for line in lines if line.startswith("Rwire_")]
    assert len(wires) == 30
    assert wires[0][1:3] == ["outp_0", "outp"] and float(wires[0][3]) == pytest.approx(169.6, abs=0.1)
    assert "Cwire_np_0 np_0 vss 27.64f" in lines


def test_wire_resistance_against_the_extraction():
    # 169.6 Ohm carrying one side's 275.6 nA adds 46.75 uV, 0.00623 % of the 0.75 V across the side; the same
    # resistance brings the schematic's ss_cold figure to within 0.00001 % of the extracted one
    assert 100 * study.WIRE_OHM * 275.6e-9 / 0.75 == pytest.approx(0.0900039 - 0.0837701, rel=1e-6)
    assert 0.0716226 + 100 * study.WIRE_OHM * 275.6e-9 / 0.75 == pytest.approx(0.077848, abs=1e-5)


def test_corner_sections():
    from sielay import corners
    typical = corners.models("tt", "typical", "typical")
    slow = corners.models("ss", "low", "high")
    assert any(line.endswith("parameters_res_nom.spice") for line in typical)
    assert any(line.endswith("parameters_res_low.spice") for line in slow)
    assert any(line.endswith("parameters_cap_high.spice") for line in slow)
    with pytest.raises(corners.CornerError, match="the kit's library has no section nokit"):
        corners.models("nokit", "typical", "typical")
