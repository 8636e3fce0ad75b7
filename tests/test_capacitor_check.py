import subprocess
import sys
from pathlib import Path

import pytest

from sielay import capacitor_check

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "mim_array.gds"
SPEC = ROOT / "specs" / "mim_array.yaml"
LOG = Path(__file__).parent / "cases" / "capacitor_model_run.txt"

# the four units of group a at 9.4873 fF each, as tests/test_wiring.py works it out by hand
PLATE_FF = 37.9492


def check(log):
    return subprocess.run([sys.executable, "-m", "sielay.capacitor_check", str(SPEC), str(GDS), str(log)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def log_with(tmp_path, old, new):
    text = LOG.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return path


def test_recorded_run_passes():
    done = check(LOG)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == "capacitor model check PASS"
    plate = float(next(line for line in lines if line.startswith("plate_term_ff")).split()[-1])
    assert plate == pytest.approx(PLATE_FF, rel=1e-4)


@pytest.mark.parametrize("share, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_limit_on_both_sides(share, passed):
    own = 894.4 - PLATE_FF
    assert (capacitor_check.agreement_pct(894.4, own * share, PLATE_FF) <= capacitor_check.LIMIT_PCT) == passed


@pytest.mark.parametrize("share, verdict", [(1.0099, "PASS"), (1.0101, "FAIL")])
def test_limit_through_the_command(tmp_path, share, verdict):
    model = (894.4 - PLATE_FF) * share
    done = check(log_with(tmp_path, "model_ff = 856.452", f"model_ff = {model:.6f}"))
    assert done.stdout.splitlines()[-1] == f"capacitor model check {verdict}"
    assert done.returncode == (0 if verdict == "PASS" else 1)


def test_plate_term_is_what_is_left_out():
    # the extraction less the plate term, not the extraction itself, is what the view is held to
    own = 894.4 - PLATE_FF
    assert capacitor_check.agreement_pct(894.4, own, PLATE_FF) == pytest.approx(0, abs=1e-9)
    assert capacitor_check.agreement_pct(894.4, own, 0) > 4


@pytest.mark.parametrize("old, new, words", [
    ("dut_ff = 894.4", "dut_ff = 89x.4", "dut_ff = 89x.4 is not a number"),
    ("dut_ff = 894.4", "dut_ff = nan", "dut_ff = nan is not finite"),
    ("model_ff = 856.452", "model_ff = -856.452", "model_ff = -856.452 is not a capacitance"),
    ("dut_ff = 894.4\n", "", "no dut_ff in the output"),
    ("model_ff = 856.452\n", "", "no model_ff in the output"),
    ("dut_ff = 894.4\n", "dut_ff = 894.4\ndut_ff = 894.4\n", "dut_ff is printed twice"),
])
def test_garbled_extraction_fails(tmp_path, old, new, words):
    done = check(log_with(tmp_path, old, new))
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "capacitor model check FAIL"
    assert words in done.stderr


def test_missing_extraction_fails(tmp_path):
    done = check(tmp_path / "run.log")
    assert done.returncode == 1
    assert "is missing, so the capacitor_model bench has not run" in done.stderr


def test_missing_layout_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sielay.capacitor_check", str(SPEC), str(tmp_path / "absent.gds"), str(LOG)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 1
    assert "cannot be read" in done.stderr


def test_plate_term_larger_than_the_extraction_fails():
    with pytest.raises(capacitor_check.CheckError, match="leaves"):
        capacitor_check.agreement_pct(30.0, 30.0, PLATE_FF)
