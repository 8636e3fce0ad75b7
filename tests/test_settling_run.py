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


def joined_stripe(segments):
    return [line for line in settling_run.split(settling_run.join(NETLIST)[0], segments)[0].split("\n") if line.startswith("X1")]


def test_stripe_becomes_segments_in_series():
    assert joined_stripe(4) == [
        "X1_0 np_1 X1_s1 vss sky130_fd_pr__res_xhigh_po_0p69 l=126.75",
        "X1_1 X1_s1 X1_s2 vss sky130_fd_pr__res_xhigh_po_0p69 l=126.75",
        "X1_2 X1_s2 X1_s3 vss sky130_fd_pr__res_xhigh_po_0p69 l=126.75",
        "X1_3 X1_s3 rp_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=126.75",
    ]


def test_split_keeps_every_other_line():
    joined = settling_run.join(NETLIST)[0]
    text, stripes = settling_run.split(joined, 8)
    lines = text.split("\n")

    assert stripes == 1
    assert [line for line in lines if not line.startswith("X1")] == [line for line in joined.split("\n") if not line.startswith("X1 ")]
    assert len([line for line in lines if line.startswith("X1_")]) == 8
    assert sum(float(line.split("l=")[1]) for line in lines if line.startswith("X1_")) == pytest.approx(507)


def test_stripe_settings_stay_on_every_segment():
    text = settling_run.join(NETLIST.replace("l=507", "mult=2 l=507"))[0]
    lines = [line for line in settling_run.split(text, 2)[0].split("\n") if line.startswith("X1_")]

    assert [line.split()[-2:] for line in lines] == [["mult=2", "l=253.5"]] * 2


def test_one_segment_leaves_the_netlist():
    joined = settling_run.join(NETLIST)[0]
    assert settling_run.split(joined, 1) == (joined, 1)


@pytest.mark.parametrize("segments", [0, -3, 2.5, "8", True])
def test_segment_count_is_refused(segments):
    with pytest.raises(settling_run.Failed, match="whole number of segments of at least 1"):
        settling_run.split(settling_run.join(NETLIST)[0], segments)


def test_netlist_without_a_stripe_is_refused():
    text = settling_run.join(NETLIST.replace("res_xhigh_po_0p69", "res_high_po_0p69"))[0]
    with pytest.raises(settling_run.Failed, match="holds no res_xhigh_po stripe"):
        settling_run.split(text, 8)


@pytest.mark.parametrize("setting, words", [
    ("l=5o7", "has l=5o7, which is not a positive number"),
    ("l=0", "has l=0, which is not a positive number"),
    ("l=-507", "has l=-507, which is not a positive number"),
    ("l=nan", "has l=nan, which is not a positive number"),
    ("l=", "has l=, which is not a positive number"),
    ("w=0.69", "needs exactly one l"),
    ("l=507 l=507", "needs exactly one l"),
])
def test_garbled_stripe_length_is_refused(setting, words):
    text = settling_run.join(NETLIST.replace("res_xhigh_po_0p69 l=507", f"res_xhigh_po_0p69 {setting}"))[0]
    with pytest.raises(settling_run.Failed, match=f"line 4: stripe X1 {words}"):
        settling_run.split(text, 8)


def test_stripe_with_two_nets_is_refused():
    text = settling_run.join(NETLIST)[0].replace("X1 np_1 rp_1 vss", "X1 np_1 rp_1")
    with pytest.raises(settling_run.Failed, match="stripe X1 has 2 nets where the kit device has 3"):
        settling_run.split(text, 8)


def test_segment_names_taken_by_the_netlist_are_refused():
    text = settling_run.join(NETLIST.replace("Cw3 vss__label66xt1 outp", "Cw3 X1_s2 outp"))[0]
    with pytest.raises(settling_run.Failed, match="would take the name X1_s2"):
        settling_run.split(text, 4)


def test_periods_come_from_the_deck():
    assert settling_run.periods((ROOT / "benches" / "settling.sp").read_text()) == 2
    assert settling_run.periods((ROOT / "benches" / "settling_steps.sp").read_text()) == 2


@pytest.mark.parametrize("lines, words", [
    ("", "and gives none"),
    (".param periods=two", "and gives periods=two"),
    (".param periods=2\n.param periods=3", "and gives periods=2, periods=3"),
])
def test_deck_without_a_count_of_periods_is_refused(lines, words):
    with pytest.raises(settling_run.Failed, match=words):
        settling_run.periods(f"title\n.param period=651n\n{lines}\n.end\n")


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


def command(tmp_path, tools, *arguments, **changes):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    environment.update(changes)
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=environment, cwd=ROOT)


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


def test_code_step_deck_with_split_stripes(tmp_path):
    tools = fake_ngspice(tmp_path, f"cp {CASES / 'settling_alone_above_inside.txt'} settling.txt\necho done\n")
    done = command(tmp_path, tools, "benches/settling_steps.sp", "--segments", "4")
    folder = tmp_path / "run"

    assert done.returncode == 0, done.stderr
    assert "settle_ns = 49.612" in done.stdout and "e7" not in done.stdout
    joined = (folder / "joined.spice").read_text()
    assert "2 capacitors kept, each of 1 res_xhigh_po stripes as 4 segments" in joined
    assert "X1_3 X1_s3 rp_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=126.75" in joined
    assert (folder / "settling_steps.sp").read_text().startswith("settling_steps at tt\n")
    assert not (folder / "settling.sp").exists()


def test_default_run_leaves_the_stripes_whole(tmp_path):
    tools = fake_ngspice(tmp_path, f"cp {CASES / 'settling_worst_last.txt'} settling.txt\necho done\n")
    done = command(tmp_path, tools)
    folder = tmp_path / "run"

    assert done.returncode == 0, done.stderr
    assert "X1 np_1 rp_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=507" in (folder / "joined.spice").read_text()
    assert (folder / "settling.sp").read_text().startswith("settling at tt\n")


@pytest.mark.parametrize("segments", ["0", "-1"])
def test_segment_count_below_one_fails_the_run(tmp_path, segments):
    tools = fake_ngspice(tmp_path, f"cp {CASES / 'settling_alone_above_inside.txt'} settling.txt\necho done\n")
    done = command(tmp_path, tools, "benches/settling_steps.sp", "--segments", segments)

    assert done.returncode != 0 and done.stdout == ""
    assert f"at least 1, not {segments}" in done.stderr
    assert not (tmp_path / "run" / "settling.txt").exists()


def test_segment_count_not_a_number_fails_the_run(tmp_path):
    tools = fake_ngspice(tmp_path, "echo done\n")
    done = command(tmp_path, tools, "--segments", "eight")

    assert done.returncode != 0 and done.stdout == ""
    assert "invalid int value: 'eight'" in done.stderr


def test_missing_deck_fails_the_run(tmp_path):
    tools = fake_ngspice(tmp_path, "echo done\n")
    done = command(tmp_path, tools, "benches/absent.sp")

    assert done.returncode != 0 and done.stdout == ""
    assert "absent.sp is missing" in done.stderr


def test_waveform_of_other_periods_than_the_deck_fails_the_run(tmp_path):
    tools = fake_ngspice(tmp_path, f"cp {CASES / 'settling_alone_three_periods.txt'} settling.txt\necho done\n")
    done = command(tmp_path, tools, "benches/settling_steps.sp", "--segments", "4")

    assert done.returncode != 0 and done.stdout == ""
    assert "d_0 has 7 edges where the deck makes 5" in done.stderr


def test_deck_without_periods_fails_before_the_simulation(tmp_path):
    tools = fake_ngspice(tmp_path, "touch ran\necho done\n")
    deck = tmp_path / "bare.sp"
    deck.write_text((ROOT / "benches" / "settling_steps.sp").read_text().replace(".param periods=2\n", ""))
    done = command(tmp_path, tools, str(deck))

    assert done.returncode != 0 and done.stdout == ""
    assert "needs exactly one line .param periods=N" in done.stderr
    assert not (tmp_path / "run" / "ran").exists()


def test_split_names_segments_apart_from_devices_and_from_nets():
    # a net x2_0 beside a stripe X2 is no clash, since SPICE names devices and nets apart
    text = "X2 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=507\nX3 x2_0 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18"
    split, stripes = settling_run.split(text, 2)
    assert stripes == 1
    assert split.split("\n")[:2] == ["X2_0 a X2_s1 vss sky130_fd_pr__res_xhigh_po_0p69 l=253.5",
                                     "X2_1 X2_s1 b vss sky130_fd_pr__res_xhigh_po_0p69 l=253.5"]


@pytest.mark.parametrize("line, clash", [
    ("X2_1 c d vss sky130_fd_pr__res_xhigh_po_0p69 l=1", "X2_1"),
    ("X9 X2_s1 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18", "X2_s1"),
])
def test_split_refuses_a_segment_name_that_is_taken(line, clash):
    text = "X2 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=507\n" + line
    with pytest.raises(settling_run.Failed, match=f"would take the name {clash}, which the netlist already uses"):
        settling_run.split(text, 2)


# probes behind an element's steering switches

SWITCHES = """.subckt feedback_dac outp outn vdd
X0 outp gp_0 np_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
X1 np_0 gn_0 outn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
X2 outn gp_0 nm_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
X3 nm_0 gn_0 outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
X4 outp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
X5 outp gp_1 np_1 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
.ends feedback_dac"""


def test_probe_moves_the_element_s_switch_ends_and_no_other():
    text, ends = settling_run.probe(SWITCHES, 0)
    lines = text.split("\n")

    assert ends == 2
    assert lines[1:5] == ["X0 outp_e0 gp_0 np_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35",
                          "X1 np_0 gn_0 outn_e0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35",
                          "X2 outn_e0 gp_0 nm_0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35",
                          "X3 nm_0 gn_0 outp_e0 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35"]
    # the dummy finger and element 1 stay on the outputs
    assert lines[5:7] == SWITCHES.split("\n")[5:7]
    assert lines[-3:] == ["vprobe0p outp_e0 outp 0", "vprobe0n outn_e0 outn 0", ".ends feedback_dac"]


@pytest.mark.parametrize("text, words", [
    (SWITCHES.replace("gp_0", "gp_2").replace("gn_0", "gn_2"), "reach outp 0 times and outn 0 times"),
    (SWITCHES.replace("X3 nm_0 gn_0 outp", "X3 nm_0 gn_0 vcm"), "reach outp 1 times and outn 2 times"),
    (SWITCHES + "\n" + SWITCHES.replace("feedback_dac", "other"), "holds 2 cells where the probe needs the block alone"),
    (SWITCHES.replace(".ends feedback_dac", ""), "holds 0 cells where the probe needs the block alone"),
])
def test_probe_refuses_a_netlist_it_cannot_place(text, words):
    with pytest.raises(settling_run.Failed, match=words):
        settling_run.probe(text, 0)


def test_steps_deck_reads_the_probes():
    deck = (ROOT / "benches" / "settling_steps.sp").read_text()
    assert "let own0p = v.xdut.vprobe0p#branch" in deck and "let own0n = v.xdut.vprobe0n#branch" in deck
    assert "xreplay" not in deck
