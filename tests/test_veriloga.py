import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "veriloga"
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.spice"))

ELEMENTS = 15
UNIT_OHM = 3.2e6
REFERENCE_DROP = 0.75
ELEMENT_NA = 1e9 * 2 * REFERENCE_DROP / UNIT_OHM


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def compile_view(cell, folder):
    target = folder / f"{cell}.osdi"
    result = subprocess.run([tool("openvaf"), str(VIEWS / f"{cell}.va"), "-o", str(target)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert target.is_file() and target.stat().st_size > 0
    return target


def module_ports(cell):
    text = re.sub(r"(?s)/\*.*?\*/", "", (VIEWS / f"{cell}.va").read_text())
    text = re.sub(r"//.*", "", text)
    (name, ports), = re.findall(r"(?m)^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    return name, [port.strip() for port in ports.split(",")]


def subckt_ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text().replace("\n+", " ")
    (name, words), = re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)
    return name, [word for word in words.split() if "=" not in word]


def printed(path):
    """Figures of the first line of a signoff sim printout."""
    line = path.read_text().splitlines()[0]
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


# compilation and ports

@pytest.mark.parametrize("cell", CELLS)
def test_view_compiles(cell, tmp_path):
    compile_view(cell, tmp_path)


@pytest.mark.parametrize("cell", CELLS)
def test_view_ports_follow_schematic(cell):
    assert module_ports(cell) == subckt_ports(cell)


def test_dac_view_parameters():
    text = (VIEWS / "feedback_dac.va").read_text()
    names = re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)\s*=", text)
    units = [f"{part}_{side}_{k}" for part in ("body", "heads") for side in ("rp", "rm") for k in range(ELEMENTS)]
    assert sorted(names) == sorted(units + ["head_tc1", "head_tc2", "head_tnom", "rsw", "rdump"])


# element view in ngspice

def test_element_view_current(tmp_path):
    library = compile_view("dac_element", tmp_path)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{library}'\n")
    result = subprocess.run([tool("ngspice"), "-b", str(CASES / "dac_element_view.sp")], cwd=tmp_path,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    (value,) = re.findall(r"(?m)^element_current_na = (\S+)", result.stdout)
    assert float(value) == pytest.approx(ELEMENT_NA, rel=0.01)


# view against the extracted block

def test_dac_model_bench():
    path = FIXTURES / "dac_model_tt.txt"
    figures = printed(path)

    # code 9 with every element enabled is 9 elements on and 6 off
    hand_ua = 1e-3 * (9 - 6) * ELEMENT_NA
    assert path.read_text().startswith("dac_model tt:")
    assert figures["dut_current_ua"] == pytest.approx(hand_ua, rel=0.01)
    assert figures["model_current_ua"] == pytest.approx(hand_ua, rel=0.01)

    error = 100 * abs(figures["model_current_ua"] / figures["dut_current_ua"] - 1)
    assert figures["model_error_pct"] == pytest.approx(error, abs=0.01)
    assert figures["model_error_pct"] < 1
    assert "row model_agreement, met" in path.read_text()
