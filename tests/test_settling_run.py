import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "benches" / "settling_run.py"
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import settling_run  # noqa: E402

NETLIST = """* The cells of bench settling
.subckt feedback_dac outp outn vss
X0 outp__label62xt16 np_1__a_5158t5 vss__label66xt1 vss sky130_fd_pr__pfet_01v8_lvt ad=1.015 w=7 l=0.35
X1 np_1 rp_1__a_1t0 vss__label66xt58 sky130_fd_pr__res_xhigh_po_0p69 l=507
Rw1 outp outp__label62xt16 0.195652
Rw2 np_1 np_1__a_5158t5 585
Cw1 outp__label62xt16 outn 1.5e-16
Cw2 np_1__a_5158t5 np_1 2.0e-17
Cw3 vss__label66xt1 outp 3.0e-17
.ends feedback_dac
"""


def joined_lines(text):
    return [line for line in settling_run.join(text)[0].split("\n") if line and not line.startswith("*")]


def test_pieces_join_into_their_nets():
    lines = joined_lines(NETLIST)

    assert lines[1] == "X0 outp np_1 vss vss sky130_fd_pr__pfet_01v8_lvt ad=1.015 w=7 l=0.35"
    assert lines[2] == "X1 np_1 rp_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507"


def test_wire_resistors_drop_and_capacitors_stay():
    text, dropped, kept = settling_run.join(NETLIST)
    lines = joined_lines(NETLIST)

    assert (dropped, kept) == (2, 2)
    assert not any(line.startswith("Rw") for line in lines)
    assert "Cw1 outp outn 1.5e-16" in lines
    assert "Cw3 vss outp 3.0e-17" in lines
    # both ends of Cw2 are pieces of np_1
    assert not any(line.startswith("Cw2") for line in lines)


def test_cell_lines_are_kept():
    lines = joined_lines(NETLIST)
    assert lines[0] == ".subckt feedback_dac outp outn vss"
    assert lines[-1] == ".ends feedback_dac"


@pytest.mark.parametrize("line, words", [
    ("L1 outp outn 1n", "is not a comment, cell line, wire resistor, capacitor or device"),
    (".param w=1", "is not a comment, cell line, wire resistor, capacitor or device"),
    ("Rw9 outp outn", "is not a comment, cell line, wire resistor, capacitor or device"),
    ("+ l=0.35", "is not a comment, cell line, wire resistor, capacitor or device"),
    ("X9 w=7 outp outn sky130_fd_pr__pfet_01v8", "a device needs nets and a model before its parameters"),
])
def test_garbled_lines_are_refused(line, words):
    text = NETLIST.replace(".ends feedback_dac", f"{line}\n.ends feedback_dac")
    with pytest.raises(settling_run.Failed, match=words):
        settling_run.join(text)


def test_unclosed_and_empty_cells_are_refused():
    with pytest.raises(settling_run.Failed, match="ends inside a cell"):
        settling_run.join(NETLIST.replace(".ends feedback_dac", ""))
    with pytest.raises(settling_run.Failed, match="nested or closed twice"):
        settling_run.join(NETLIST.replace(".ends feedback_dac", ".ends feedback_dac\n.ends feedback_dac"))
    with pytest.raises(settling_run.Failed, match="holds no device"):
        settling_run.join(".subckt feedback_dac outp\n.ends feedback_dac\n")


def test_capacitors_leave_a_dc_netlist():
    text, left_out = settling_run.without_capacitors(NETLIST)
    lines = [line for line in text.split("\n") if line]

    assert left_out == 3
    assert not any(line.startswith("C") for line in lines)
    # every device, wire resistor and cell line stays as extracted
    assert lines == [line for line in NETLIST.split("\n") if line and not line.startswith("C")]


@pytest.mark.parametrize("line, words", [
    ("Cw9 outp 1e-15", "a capacitor without two nets and a value"),
    ("+ 1e-15", "continues a line"),
])
def test_garbled_capacitor_lines_are_refused(line, words):
    with pytest.raises(settling_run.Failed, match=words):
        settling_run.without_capacitors(NETLIST.replace(".ends feedback_dac", f"{line}\n.ends feedback_dac"))


def test_netlist_without_capacitance_is_refused():
    without = "\n".join(line for line in NETLIST.split("\n") if not line.startswith("C"))
    with pytest.raises(settling_run.Failed, match="holds no capacitor"):
        settling_run.without_capacitors(without)


def test_deck_takes_its_supply_from_the_header():
    text = settling_run.deck("ss_cold", "/run/header.spice", "/run/joined.spice")
    lines = text.split("\n")

    assert lines[:3] == ["settling at ss_cold", '.include "/run/header.spice"', '.include "/run/joined.spice"']
    assert not any(line.lower().startswith(".param vdd") for line in lines)
    assert any(line.startswith(".tran ") for line in lines)
    assert lines[-2:] == [".end", ""]


# the command as signoff runs it, with a stand-in for ngspice

def fake_ngspice(tmp_path, body):
    tools = tmp_path / "tools"
    tools.mkdir()
    tool = tools / "ngspice"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    return tools


def command(tmp_path, tools, **changes):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    environment.update(changes)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_figures_of_a_finished_run(tmp_path):
    tools = fake_ngspice(tmp_path, f"cp {CASES / 'settling_worst_last.txt'} settling.txt\necho done\n")
    done = command(tmp_path, tools)

    assert done.returncode == 0, done.stderr
    assert "settle_ns = 42.0" in done.stdout
    assert "2 wire resistors left out, 2 capacitors kept" in (tmp_path / "run" / "joined.spice").read_text()


def test_failed_simulation_prints_no_figure(tmp_path):
    tools = fake_ngspice(tmp_path, f"cp {CASES / 'settling_worst_last.txt'} settling.txt\nexit 1\n")
    done = command(tmp_path, tools)

    assert done.returncode != 0 and done.stdout == ""
    assert "ngspice failed" in done.stderr and "exit 1" in done.stderr


def test_error_in_the_log_fails_even_at_exit_0(tmp_path):
    tools = fake_ngspice(tmp_path, f"cp {CASES / 'settling_worst_last.txt'} settling.txt\n"
                                   "echo 'doAnalyses: TRAN:  Timestep too small; trouble with node x'\n")
    done = command(tmp_path, tools)

    assert done.returncode != 0 and done.stdout == ""
    assert "Timestep too small" in done.stderr


def test_no_waveform_written(tmp_path):
    tools = fake_ngspice(tmp_path, "echo done\n")
    done = command(tmp_path, tools)

    assert done.returncode != 0 and done.stdout == ""
    assert "is missing" in done.stderr


def test_an_old_waveform_is_not_judged(tmp_path):
    tools = fake_ngspice(tmp_path, "echo done\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "settling.txt").write_text((CASES / "settling_worst_last.txt").read_text())
    done = command(tmp_path, tools)

    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_setting(tmp_path, name):
    tools = fake_ngspice(tmp_path, "echo done\n")
    done = command(tmp_path, tools, **{name: None})

    assert done.returncode != 0 and done.stdout == ""
    assert f"{name} is not set" in done.stderr


def test_missing_netlist_file(tmp_path):
    tools = fake_ngspice(tmp_path, "echo done\n")
    done = command(tmp_path, tools, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))

    assert done.returncode != 0 and done.stdout == ""
    assert "absent.spice is missing" in done.stderr


def test_garbled_netlist_fails_the_run(tmp_path):
    tools = fake_ngspice(tmp_path, "echo done\n")
    (tmp_path / "garbled.spice").write_text(NETLIST.replace("Cw3", "Lw3"))
    done = command(tmp_path, tools, SIGNOFF_NETLIST=str(tmp_path / "garbled.spice"))

    assert done.returncode != 0 and done.stdout == ""
    assert "line 9 is not a comment" in done.stderr
