import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"

NETLIST = """* extracted
.subckt feedback_dac outp outn vss
X0 outp__1 gp_0 np_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
Rw1 outp outp__1 0.2
Cw2 outp__1 vss 1e-15
Cw3 np_0 outn 2e-17
.ends feedback_dac
"""


def runner(tmp_path, ngspice, **changes):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    tool = tools / "ngspice"
    tool.write_text("#!/bin/sh\n" + ngspice)
    tool.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (folder / "cells.spice").write_text(NETLIST)
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SPICE_USERINIT_DIR": str(tmp_path / "spice"),
                   **changes}
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "benches/elements_run.py"], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=300)


def test_figures_of_a_finished_run(tmp_path):
    done = runner(tmp_path, f"cp {CASES / 'elements_variance_above.dat'} elements.dat\necho done\n")
    assert done.returncode == 0, done.stderr
    assert "unit_var_pct2 = " in done.stdout and "cal_ratio = " in done.stdout
    assert (tmp_path / "run" / "elements.json").is_file()


def test_netlist_keeps_its_resistors_and_devices(tmp_path):
    runner(tmp_path, f"cp {CASES / 'elements_variance_above.dat'} elements.dat\necho done\n")
    cells = (tmp_path / "run" / "dc.spice").read_text()
    assert "its 2 capacitors left out" in cells
    assert "X0 outp__1 gp_0 np_0 vdd" in cells and "Rw1 outp outp__1 0.2" in cells
    assert "Cw" not in cells
    # signoff's own netlist in the run folder stays as extracted
    assert (tmp_path / "run" / "cells.spice").read_text() == NETLIST
    deck = (tmp_path / "run" / "elements.sp").read_text().split("\n")
    assert deck[:3] == ["elements at tt", f'.include "{tmp_path / "header.spice"}"',
                        f'.include "{tmp_path / "run" / "dc.spice"}"']
    assert "dc vpoint 0 30 1" in deck


def test_startup_file_is_signoffs(tmp_path):
    done = runner(tmp_path, "echo $SPICE_USERINIT_DIR > where.txt\n"
                            f"cp {CASES / 'elements_variance_above.dat'} elements.dat\n")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "run" / "where.txt").read_text().strip() == str(tmp_path / "spice")


@pytest.mark.parametrize("ngspice, message", [
    (f"cp {CASES / 'elements_variance_above.dat'} elements.dat\nexit 1\n", "exit 1"),
    (f"cp {CASES / 'elements_variance_above.dat'} elements.dat\necho 'Error: no such vector i_outp'\n", "exit 0, Error"),
    ("echo done\n", "elements.dat is missing"),
    ("printf 'code disabled i_outp i_outn\\n0 -1 1e-6\\n' > elements.dat\n", "elements.dat"),
])
def test_failures_print_no_figure(tmp_path, ngspice, message):
    done = runner(tmp_path, ngspice)
    assert done.returncode != 0 and done.stdout == ""
    assert message in done.stderr
    assert not (tmp_path / "run" / "elements.json").exists()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"])
def test_missing_setting(tmp_path, name):
    done = runner(tmp_path, "echo done\n", **{name: None})
    assert done.returncode != 0 and done.stdout == ""
    assert f"{name} is not set" in done.stderr


def test_missing_netlist(tmp_path):
    done = runner(tmp_path, "echo done\n", SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    assert done.returncode != 0 and done.stdout == ""
    assert "absent.spice is missing" in done.stderr
