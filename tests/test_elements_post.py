import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "benches" / "elements.py"
DECK = ROOT / "benches" / "elements.sp"
CASES = Path(__file__).parent / "cases"
NAMES = (
    "current_below_min",
    "current_above_min",
    "current_below_max",
    "current_above_max",
    "variance_below",
    "variance_above",
    "outlier_first",
    "outlier_last",
)


def post(folder):
    environment = {"PATH": "/usr/bin:/bin"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def place(tmp_path, text):
    (tmp_path / "elements.dat").write_text(text)
    return tmp_path


def figures(folder):
    done = post(folder)
    assert done.returncode == 0, done.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def case(tmp_path, name):
    return figures(place(tmp_path, (CASES / f"elements_{name}.dat").read_text()))


def refused(folder, words):
    done = post(folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert words in done.stderr
    if folder is not None:
        assert not (folder / "elements.json").exists()
    return done.stderr


def lines_of(name="variance_above"):
    return (CASES / f"elements_{name}.dat").read_text().split("\n")


# committed cases

def test_cases_follow_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("elements_cases", CASES / "elements_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)

    for name in NAMES:
        assert (tmp_path / f"elements_{name}.dat").read_text() == (CASES / f"elements_{name}.dat").read_text(), name


def test_removal_codes_match_the_deck():
    spec = importlib.util.spec_from_file_location("elements_post", SCRIPT)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    deck = DECK.read_text()

    # point 16 + k of the sweep removes element k, at code 12 for elements 0 to 7 and at code 3 for 8 to 14
    assert ".func code(p) { p < 15.5 ? p : (p < 23.5 ? 12 : 3) }" in deck
    assert script.REMOVAL_CODE == {k: 12 if k < 8 else 3 for k in range(15)}

    # +4 code steps keep the codes at 9 and above, -4 at 6 and below
    for element, code in script.REMOVAL_CODE.items():
        if element <= 7:
            assert 9 <= code <= 15 and element < code
        else:
            assert 0 <= code <= 6 and element >= code


# mean element current, each limit approached from both sides: elements 0.1 nA apart about the mean

@pytest.mark.parametrize("name, mean, inside", [
    ("current_below_min", 444.9, False),
    ("current_above_min", 445.1, True),
    ("current_below_max", 491.9, True),
    ("current_above_max", 492.1, False),
])
def test_unit_current_near_the_row(tmp_path, name, mean, inside):
    found = case(tmp_path, name)

    assert found["unit_current_na"] == pytest.approx(mean, abs=1e-6)
    assert (445 <= found["unit_current_na"] <= 492) == inside
    for k in range(15):
        assert found[f"element_{k}_na"] == pytest.approx(mean + 0.1 * (k - 7), abs=1e-6)


# variance: seven elements at +a %, seven at -a % and one at the mean give exactly a^2 with the sample estimator

@pytest.mark.parametrize("name, variance, inside", [
    ("variance_below", 0.03980025, True),
    ("variance_above", 0.04020025, False),
])
def test_unit_variance_near_the_row(tmp_path, name, variance, inside):
    found = case(tmp_path, name)

    assert found["unit_var_pct2"] == pytest.approx(variance, rel=1e-5)
    assert (found["unit_var_pct2"] <= 0.04) == inside
    assert found["unit_current_na"] == pytest.approx(469.0, abs=1e-6)


# one element 1.5 % high, first and last: 14 e^2 / 15 / (1 + e / 15)^2 over 14, in %^2

@pytest.mark.parametrize("name, position", [("outlier_first", 0), ("outlier_last", 14)])
def test_outlier_first_and_last(tmp_path, name, position):
    found = case(tmp_path, name)
    excess = 0.015
    variance = 1e4 * excess**2 / 15 / (1 + excess / 15) ** 2

    assert variance == pytest.approx(0.14970, abs=1e-5)
    assert found["unit_var_pct2"] == pytest.approx(variance, rel=1e-5)
    assert found["unit_current_na"] == pytest.approx(469 * (1 + excess / 15), abs=1e-6)
    for k in range(15):
        expected = 469 * (1 + excess) if k == position else 469
        assert found[f"element_{k}_na"] == pytest.approx(expected, abs=1e-6)


def test_record_for_calibration(tmp_path):
    folder = place(tmp_path, (CASES / "elements_outlier_last.dat").read_text())
    found = figures(folder)
    record = json.loads((folder / "elements.json").read_text())

    assert record["elements_na"] == pytest.approx([found[f"element_{k}_na"] for k in range(15)], abs=1e-6)
    assert len(record["points"]) == 31
    assert {(point["code"], point["disabled"]) for point in record["points"]} == (
        {(code, -1) for code in range(16)} | {(12 if k < 8 else 3, k) for k in range(15)}
    )
    assert record["removal_code"] == {str(k): 12 if k < 8 else 3 for k in range(15)}


def test_printed_names(tmp_path):
    done = post(place(tmp_path, (CASES / "elements_variance_above.dat").read_text()))
    names = re.findall(r"^(\w+) = ", done.stdout, re.M)

    assert names == [f"element_{k}_na" for k in range(15)] + ["unit_current_na", "unit_var_pct2", "cal_out_of_range", "cal_ratio"]


# data that gives no figure

def test_no_run_folder():
    refused(None, "SIGNOFF_DIR is not set")


def test_missing_file(tmp_path):
    refused(tmp_path, "is missing")


def test_empty_file(tmp_path):
    refused(place(tmp_path, ""), "is empty")


def test_truncated_within_a_line(tmp_path):
    text = "\n".join(lines_of())
    refused(place(tmp_path, text[: len(text) * 2 // 3]), "was cut off")


def test_truncated_at_a_line(tmp_path):
    lines = lines_of()
    refused(place(tmp_path, "\n".join(lines[:25]) + "\n"), "has no point for element 8 disabled at code 3")


def test_missing_code_point(tmp_path):
    lines = [line for line in lines_of() if not line.startswith(" 7.000000000000e+00 -1.0")]
    assert len(lines) == len(lines_of()) - 1
    refused(place(tmp_path, "\n".join(lines)), "has no point for code 7")


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_not_a_number(tmp_path, word):
    lines = lines_of()
    fields = lines[9].split()
    fields[2] = word
    lines[9] = " ".join(fields)
    refused(place(tmp_path, "\n".join(lines)), f"line 10: i_outp is {word}")


def test_garbled_number(tmp_path):
    lines = lines_of()
    lines[5] = lines[5].replace("e-06", "e-0.6", 1)
    refused(place(tmp_path, "\n".join(lines)), "line 6: i_outp")


def test_garbled_line(tmp_path):
    lines = lines_of()
    lines[12] = lines[12][:20] + "\x00\x1b" + lines[12][20:]
    refused(place(tmp_path, "\n".join(lines)), "line 13")


def test_missing_field(tmp_path):
    lines = lines_of()
    lines[3] = " ".join(lines[3].split()[:3])
    refused(place(tmp_path, "\n".join(lines)), "line 4: 3 fields where 4 are expected")


def test_wrong_header(tmp_path):
    lines = lines_of()
    lines[0] = "code disabled i_outn i_outp"
    refused(place(tmp_path, "\n".join(lines)), "first line must be")


def test_point_twice(tmp_path):
    lines = lines_of()
    lines.insert(5, lines[4])
    refused(place(tmp_path, "\n".join(lines)), "appears twice")


def test_disabled_at_another_code(tmp_path):
    lines = lines_of()
    fields = lines[17].split()
    assert float(fields[1]) == 0
    fields[0] = "1.100000000000e+01"
    lines[17] = " ".join(fields)
    refused(place(tmp_path, "\n".join(lines)), "element 0 disabled at code 11, not at its removal code")
