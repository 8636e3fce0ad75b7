import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "feedback_dac" / "plots.py"
PICTURES = [ROOT / "doc" / "feedback_dac" / name for name in ("element_deviation.png", "code_error.png", "settling.png")]


@pytest.fixture
def pictures():
    before = {path: path.read_bytes() for path in PICTURES}
    yield
    assert {path: path.read_bytes() for path in PICTURES} == before


def plots(build, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments, "--build", str(build)],
                          capture_output=True, text=True, cwd=ROOT)


def element_samples(build, count, garbled=None):
    runs = build / "signoff" / "dac" / "spec" / "elements"
    for number in range(1, count + 1):
        sample = runs / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        record = {"elements_na": [469.0 + 0.1 * k for k in range(15)], "residual_na": [0.0] * 15}
        text = json.dumps(record) if number != garbled else '{"elements_na": [469.0,'
        (sample / "elements.json").write_text(text)
    return runs


def test_absent_build_names_both_folder_and_command(tmp_path, pictures):
    result = plots(tmp_path / "nothing")
    assert result.returncode != 0
    assert str(tmp_path / "nothing" / "signoff" / "dac" / "spec" / "elements") in result.stderr
    assert "signoff run signoff/dac.toml" in result.stderr
    assert "no picture was drawn" in result.stderr


def test_absent_settling_runs_stop_before_the_element_pictures(tmp_path, pictures):
    element_samples(tmp_path, 40)
    result = plots(tmp_path)
    assert result.returncode != 0
    assert str(tmp_path / "signoff" / "dac.sim.settling" / "spec" / "settling") in result.stderr
    assert "signoff sim signoff/dac.toml settling" in result.stderr
    assert "wrote" not in result.stdout


def test_settling_alone_needs_only_its_runs(tmp_path, pictures):
    result = plots(tmp_path, "settling")
    assert result.returncode != 0
    assert "dac.sim.settling" in result.stderr
    assert "spec/elements" not in result.stderr


def test_one_sample_short_fails(tmp_path, pictures):
    runs = element_samples(tmp_path, 39)
    result = plots(tmp_path, "elements")
    assert result.returncode != 0
    assert f"expected 40 samples at tt under {runs}, found 39" in result.stderr


def test_garbled_record_fails(tmp_path, pictures):
    runs = element_samples(tmp_path, 40, garbled=7)
    result = plots(tmp_path, "elements")
    assert result.returncode != 0
    assert str(runs / "tt_sample_7" / "elements.json") in result.stderr
    assert "garbled" in result.stderr


@pytest.mark.parametrize("field, value", [("elements_na", [469.0] * 14), ("residual_na", [0.0] * 16),
                                          ("elements_na", [469.0] * 14 + [float("nan")])])
def test_wrong_or_unfinished_lists_fail_before_drawing(tmp_path, pictures, field, value):
    runs = element_samples(tmp_path, 40)
    record = runs / "tt_sample_3" / "elements.json"
    data = json.loads(record.read_text())
    data[field] = value
    record.write_text(json.dumps(data))
    result = plots(tmp_path, "elements")
    assert result.returncode != 0
    assert f"{record} is garbled (not 15 finite values in each list)" in result.stderr
    assert "wrote" not in result.stdout


def test_missing_record_fails(tmp_path, pictures):
    runs = element_samples(tmp_path, 40)
    (runs / "tt_sample_12" / "elements.json").unlink()
    result = plots(tmp_path, "elements")
    assert result.returncode != 0
    assert str(runs / "tt_sample_12" / "elements.json") in result.stderr


def test_empty_settling_waveform_fails(tmp_path, pictures):
    runs = tmp_path / "signoff" / "dac.sim.settling" / "spec" / "settling"
    for corner in ("tt", "ss_hot"):
        (runs / corner).mkdir(parents=True)
        (runs / corner / "settling.txt").write_text("")
    result = plots(tmp_path, "settling")
    assert result.returncode != 0
    assert "settling.txt is empty" in result.stderr


def test_unknown_picture_set_fails(tmp_path, pictures):
    result = plots(tmp_path, "spectrum")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
