import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "benches" / "settling.py"
CASES = Path(__file__).parent / "cases"
NAMES = ("rise_inside", "rise_outside", "fall_inside", "fall_outside", "worst_first", "worst_last", "never", "drift",
         "alone_above_inside", "alone_above_outside", "alone_below_inside", "alone_below_outside", "alone_three_periods")

# the generator's exponentials cross the band between 1 ns samples, and the chord puts the crossing 12 ps late
TOLERANCE = 0.05


def post(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def figures(path):
    done = post(path)
    assert done.returncode == 0, done.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def refused(path, words):
    done = post(path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert words in done.stderr
    return done.stderr


def edges(found):
    return {name: found[name] for name in found if re.fullmatch(r"settle_e\d+_\w+_ns", name)}


def cut(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# committed cases

def test_cases_follow_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("settling_cases", CASES / "settling_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)

    for name in NAMES:
        assert (tmp_path / f"settling_{name}.txt").read_text() == (CASES / f"settling_{name}.txt").read_text(), name


# settling time by construction, time constant 10 ns

@pytest.mark.parametrize("name, edge, expected", [
    ("rise_inside", "settle_e0_rise_ns", 49.6),
    ("rise_outside", "settle_e0_rise_ns", 50.4),
    ("fall_inside", "settle_e7_fall_ns", 49.6),
    ("fall_outside", "settle_e7_fall_ns", 50.4),
])
def test_edge_near_the_row(name, edge, expected):
    found = figures(CASES / f"settling_{name}.txt")

    assert found["settle_ns"] == pytest.approx(expected, abs=TOLERANCE)
    assert (found["settle_ns"] < 50) == (expected < 50)
    assert found[edge] == found["settle_ns"]
    others = {key: value for key, value in edges(found).items() if key != edge}
    assert len(others) == 3
    assert all(value == pytest.approx(20, abs=TOLERANCE) for value in others.values())


def test_band_is_own_final_current():
    found = figures(CASES / "settling_rise_inside.txt")

    assert found["own_current_e0_na"] == pytest.approx(234.4, abs=1e-3)
    assert found["own_current_e7_na"] == pytest.approx(233.9, abs=1e-3)


@pytest.mark.parametrize("name, worst", [("worst_first", "settle_e0_rise_ns"), ("worst_last", "settle_e7_fall_ns")])
def test_worst_of_elements_outputs_and_edges(name, worst):
    found = figures(CASES / f"settling_{name}.txt")

    assert found["settle_ns"] == pytest.approx(42, abs=TOLERANCE)
    assert found[worst] == found["settle_ns"]
    expected = {"settle_e0_rise_ns": 33, "settle_e0_fall_ns": 35, "settle_e7_rise_ns": 34, "settle_e7_fall_ns": 36}
    expected[worst] = 42
    assert edges(found) == pytest.approx(expected, abs=TOLERANCE)


def test_printed_lines_of_elements_0_and_7():
    done = post(CASES / "settling_worst_last.txt")

    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n") == [
        "settle_ns = 42.000",
        "settle_e0_rise_ns = 33.000",
        "settle_e0_fall_ns = 35.000",
        "settle_e7_rise_ns = 34.000",
        "settle_e7_fall_ns = 42.000",
        "own_current_e0_na = 234.400",
        "own_current_e7_na = 233.900",
        "",
    ]


def test_columns_in_another_order(tmp_path):
    lines = (CASES / "settling_worst_first.txt").read_text().split("\n")
    order = [0, 2, 1, 5, 6, 3, 4]
    swapped = [" ".join(line.split()[index] for index in order) for line in lines[:-1]]
    done = post(cut(tmp_path, "settling.txt", "\n".join(swapped) + "\n"))

    assert done.returncode == 0, done.stderr
    assert done.stdout == post(CASES / "settling_worst_first.txt").stdout


# element 0 alone, as the deck of a code step of four writes it, with its tail above or below the final value

@pytest.mark.parametrize("name, edge, expected", [
    ("alone_above_inside", "settle_e0_rise_ns", 49.6),
    ("alone_above_outside", "settle_e0_rise_ns", 50.4),
    ("alone_below_inside", "settle_e0_fall_ns", 49.6),
    ("alone_below_outside", "settle_e0_fall_ns", 50.4),
])
def test_element_alone_near_the_row(name, edge, expected):
    found = figures(CASES / f"settling_{name}.txt")

    assert set(found) == {"settle_ns", "settle_e0_rise_ns", "settle_e0_fall_ns", "own_current_e0_na"}
    assert found["settle_ns"] == pytest.approx(expected, abs=TOLERANCE)
    assert (found["settle_ns"] < 50) == (expected < 50)
    assert found[edge] == found["settle_ns"]
    other = next(value for key, value in edges(found).items() if key != edge)
    assert other == pytest.approx(20, abs=TOLERANCE)
    assert found["own_current_e0_na"] == pytest.approx(234.4, abs=1e-3)


def test_element_alone_garbled(tmp_path):
    lines = (CASES / "settling_alone_below_outside.txt").read_text().split("\n")
    lines[120] = lines[120].replace("e-07", "e-0-7", 1)
    refused(cut(tmp_path, "settling.txt", "\n".join(lines)), "line 121 is garbled")


def test_element_alone_cut_short(tmp_path):
    text = (CASES / "settling_alone_above_outside.txt").read_text()
    refused(cut(tmp_path, "settling.txt", text[:len(text) * 2 // 3]), "cut short")


def test_element_alone_without_its_data_line(tmp_path):
    text = (CASES / "settling_alone_above_inside.txt").read_text().replace("v(d_0)", "v(d_1)", 1)
    refused(cut(tmp_path, "settling.txt", text), "the header lacks v(d_0)")


def test_header_names_no_own_current(tmp_path):
    text = (CASES / "settling_alone_above_inside.txt").read_text()
    text = text.replace("own0p", "cur0p", 1).replace("own0n", "cur0n", 1)
    refused(cut(tmp_path, "settling.txt", text), "the header names no element's own current")


# a deck of three periods, the first two of which bring the circuit into its periodic state

def bumped(tmp_path, start, stop):
    """The three-period case with own0p 10 % high between start and stop."""
    lines = (CASES / "settling_alone_three_periods.txt").read_text().split("\n")
    for index, line in enumerate(lines[1:-1], start=1):
        words = line.split()
        if start < float(words[0]) < stop:
            words[2] = f"{1.1 * float(words[2]):.9e}"
            lines[index] = " ".join(words)
    return cut(tmp_path, "settling.txt", "\n".join(lines))


def test_last_of_three_periods_is_judged(tmp_path):
    done = post("--periods", 3, CASES / "settling_alone_three_periods.txt")
    assert done.returncode == 0, done.stderr
    assert "settle_ns = 50.4" in done.stdout

    # a bump 55 ns after the rising edge of the second period is left to the start-up, and one in the third is judged
    assert post("--periods", 3, bumped(tmp_path, 716e-9, 721e-9)).stdout == done.stdout
    assert "settle_ns = 59.9" in post("--periods", 3, bumped(tmp_path, 1367e-9, 1372e-9)).stdout


def test_periods_other_than_the_waveform(tmp_path):
    done = post(CASES / "settling_alone_three_periods.txt")
    assert done.returncode != 0 and done.stdout == ""
    assert "d_0 has 7 edges where the deck makes 5" in done.stderr

    done = post("--periods", 3, CASES / "settling_alone_above_inside.txt")
    assert done.returncode != 0 and done.stdout == ""
    assert "d_0 has 5 edges where the deck makes 7" in done.stderr


@pytest.mark.parametrize("arguments, words", [
    (["--periods", "1"], "a deck of 1 periods leaves none"),
    (["--periods", "0"], "a deck of 0 periods leaves none"),
    (["--periods", "three"], "--periods takes a whole number, not 'three'"),
    (["--periods"], "usage: settling.py [--periods N] [WAVEFORM]"),
])
def test_periods_refused(arguments, words):
    done = post(*arguments, CASES / "settling_alone_three_periods.txt") if len(arguments) > 1 else post(*arguments)
    assert done.returncode != 0 and done.stdout == ""
    assert words in done.stderr


def test_signoff_folder(tmp_path):
    (tmp_path / "settling.txt").write_text((CASES / "settling_worst_last.txt").read_text())
    done = post(environment={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})

    assert done.returncode == 0, done.stderr
    assert "settle_ns = 42.0" in done.stdout


# waveforms that give no figure

def test_never_settles():
    message = refused(CASES / "settling_never.txt", "never settles")
    assert "element 7 outp, falling edge" in message


def test_not_periodic():
    refused(CASES / "settling_drift.txt", "has not reached its periodic state")


def test_missing_file(tmp_path):
    refused(tmp_path / "settling.txt", "is missing")


def test_no_file_named():
    done = post(environment={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


def test_empty_file(tmp_path):
    refused(cut(tmp_path, "settling.txt", ""), "is empty")


def test_truncated_within_a_line(tmp_path):
    text = (CASES / "settling_rise_inside.txt").read_text()
    refused(cut(tmp_path, "settling.txt", text[:len(text) // 2]), "garbled or cut short")


def test_truncated_at_a_line(tmp_path):
    lines = (CASES / "settling_rise_inside.txt").read_text().split("\n")
    text = "\n".join(lines[:len(lines) * 3 // 4]) + "\n"
    refused(cut(tmp_path, "settling.txt", text), "where the deck makes 5")


def test_garbled_line(tmp_path):
    lines = (CASES / "settling_rise_inside.txt").read_text().split("\n")
    lines[100] = lines[100].replace("e-07", "e-0.7", 1)
    refused(cut(tmp_path, "settling.txt", "\n".join(lines)), "line 101 is garbled")


def test_line_not_a_number(tmp_path):
    lines = (CASES / "settling_rise_inside.txt").read_text().split("\n")
    words = lines[150].split()
    words[3] = "nan"
    lines[150] = " ".join(words)
    refused(cut(tmp_path, "settling.txt", "\n".join(lines)), "line 151 is garbled")


def test_header_lacks_a_current(tmp_path):
    text = (CASES / "settling_rise_inside.txt").read_text().replace("own7n", "own7x", 1)
    refused(cut(tmp_path, "settling.txt", text), "the header lacks own7n")


def test_disabled_element_not_removed(tmp_path):
    lines = (CASES / "settling_rise_inside.txt").read_text().split("\n")
    rows = [lines[0]]
    for line in lines[1:-1]:
        words = line.split()
        rows.append(" ".join(words[:5] + ["0.000000000e+00"] * 2))
    refused(cut(tmp_path, "settling.txt", "\n".join(rows) + "\n"), "do not differ as they should")


def test_header_with_an_element_garbled_away_fails(tmp_path):
    # own7p and own7n named otherwise leave element 7 out of the judged ones, which must fail rather than judge
    # element 0 alone
    text = (CASES / "settling_worst_last.txt").read_text().replace("own7p", "cur7p", 1).replace("own7n", "cur7n", 1)
    refused(cut(tmp_path, "settling.txt", text),
            "the header also names v(d_7), cur7p, cur7n, not an element's data or own current")
