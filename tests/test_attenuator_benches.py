import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from sielay import attenuator, corners, kit, kitmodel, request, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import distortion  # noqa: E402
import settling_run  # noqa: E402
import steps  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FINGER = 15758.6


def post(script, case, tmp_path):
    """The post script on one case copied into a run folder, as signoff runs it: exit code and figures."""
    name = "steps.dat" if script == "steps" else "distortion.dat"
    shutil.copy(CASES / script / f"{case}.dat", tmp_path / name)
    result = subprocess.run([sys.executable, f"benches/{script}.py"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=300)
    found = {}
    for name, value in FIGURE.findall(result.stdout):
        found.setdefault(name, []).append(float(value))
    return result, found


# the steps bench's post script

@pytest.mark.parametrize("case, worst", [("inside", 0.0499), ("outside", 0.0501), ("worst_first", 0.03),
                                         ("worst_last", 0.03)])
def test_steps_worst_error(tmp_path, case, worst):
    result, found = post("steps", case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert found["step_error_db"] == [pytest.approx(worst, abs=1e-6)]
    assert found["r0_kohm"] == [pytest.approx(200, rel=1e-6)] * 2


def test_steps_trim_brings_a_step_back(tmp_path):
    result, found = post("steps", "trimmed", tmp_path)
    assert result.returncode == 0, result.stderr
    assert found["untrimmed_step_error_db"] == [pytest.approx(0.06, abs=1e-6)]
    assert found["step_error_db"] == [pytest.approx(0.01, abs=1e-6)]
    assert found["trim_word_2"] == [7]
    assert trim.read(tmp_path / "trim.csv", 12, 8)[2] == 7


def test_steps_tie_takes_the_lower_word(tmp_path):
    result, found = post("steps", "tie", tmp_path)
    assert result.returncode == 0, result.stderr
    # words 2 and 4 are each 0.01 dB from 1.5 dB at step 1
    assert found["trim_word_1"] == [2]
    assert found["step_error_db"] == [pytest.approx(0.01, abs=1e-6)]


@pytest.mark.parametrize("case, message", [
    ("missing_step", "no point for step 7, word 0"),
    ("garbled", "line 41: input '6.000000000000x-01' is not a number"),
    ("truncated", "cut off"),
])
def test_steps_broken_data_fails(tmp_path, case, message):
    result, found = post("steps", case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert found == {}


def test_steps_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "benches/steps.py"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=300)
    assert result.returncode != 0 and "is missing" in result.stderr and " = " not in result.stdout


@pytest.mark.parametrize("best_start, shift", [(7, -0.07), (0, 0.0)])
def test_chain_with_the_least_worst_error_is_kept(best_start, shift):
    # tap 0 drops 0.01 dB a word; at tap 1 only word 3 lands near 1.5 dB, so the start word sets the error
    found = {(0, word): -0.01 * word for word in range(8)}
    found.update({(1, word): -1.5 + 0.2 for word in range(8)})
    found[1, 3] = -1.5 + shift
    chosen = steps.choose(found, 1, list(range(8)), 1.5)
    assert chosen == [best_start, 3]
    assert steps.errors(found, chosen, 1.5) == [pytest.approx(0.0, abs=1e-12)]


# the distortion bench's post script

@pytest.mark.parametrize("case, worst", [("inside", -100.1), ("outside", -99.9), ("worst_first", -110.0),
                                         ("worst_last", -110.0)])
def test_distortion_worst_step(tmp_path, case, worst):
    result, found = post("distortion", case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert found["thd_db"] == [pytest.approx(worst, abs=1e-3)]
    assert found["thd_floor_db"][0] < -200


@pytest.mark.parametrize("case, message", [
    ("missing_step", "holds 0 points of step 4"),
    ("garbled", "line 31: input"),
    ("truncated", "cut off"),
    ("wrong_input", "step 0 has an input of 0.912487 V where phase 8"),
])
def test_distortion_broken_data_fails(tmp_path, case, message):
    result, found = post("distortion", case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert found == {}


def test_harmonics_of_a_known_wave():
    phases = numpy.arange(41)
    wave = 3 * numpy.cos(numpy.pi * phases / 40) + 0.01 * numpy.cos(3 * numpy.pi * phases / 40) + 0.5
    amplitudes = distortion.harmonics(wave)
    assert amplitudes[1] == pytest.approx(3) and amplitudes[3] == pytest.approx(0.01)
    assert distortion.thd_db(amplitudes, distortion.HARMONICS) == pytest.approx(20 * math.log10(0.01 / 3))


# trim tables

def table_file(tmp_path, body):
    path = tmp_path / "trim.csv"
    path.write_text(body)
    return path


GOOD = "# a part\nstep,word\n" + "".join(f"{step},{step % 8}\n" for step in range(13))


def test_trim_table_read(tmp_path):
    assert trim.read(table_file(tmp_path, GOOD), 12, 8) == {step: step % 8 for step in range(13)}


@pytest.mark.parametrize("body, message", [
    (GOOD.replace("7,7\n", ""), "no word for step 7"),
    (GOOD.replace("7,7\n", "7,8\n"), "word 8 of step 7 is outside 0 to 7"),
    (GOOD.replace("7,7\n", "7,-1\n"), "word -1 of step 7 is outside 0 to 7"),
    (GOOD.replace("7,7\n", "7;7\n"), "'7;7' is not step,word"),
    (GOOD.replace("7,7\n", "7,seven\n"), "word 'seven' is not a whole number"),
    (GOOD.replace("7,7\n", "7,7\n7,3\n"), "step 7 is given twice"),
    (GOOD.replace("7,7\n", "13,1\n"), "step 13 is outside 0 to 12"),
    (GOOD.replace("step,word\n", ""), "the header must be step,word"),
    (GOOD[:-1], "cut off"),
])
def test_bad_trim_table_fails(tmp_path, body, message):
    with pytest.raises(trim.TrimError, match=re.escape(message)):
        trim.read(table_file(tmp_path, body), 12, 8)


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot be read"):
        trim.read(tmp_path / "absent.csv", 12, 8)


def build(args, cwd):
    return subprocess.run([sys.executable, "-m", "sielay.build", *args], cwd=cwd, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=600)


def test_trim_table_fixes_the_view_and_the_deck(tmp_path):
    words = {step: (3 * step + 1) % 8 for step in range(13)}
    path = table_file(tmp_path, trim.text(words, "one part"))
    result = build(["--build", str(tmp_path / "out"), "--trim", str(path), "specs/attenuator.yaml"], ROOT)
    assert result.returncode == 0, result.stderr
    view = (tmp_path / "out" / "veriloga" / "attenuator.va").read_text()
    for step, word in words.items():
        assert f"parameter real word_{step} = {word} from [-1:inf);" in view
    deck = (tmp_path / "out" / "benches" / "attenuator.sp").read_text()
    # the deck's step is 5, whose word 0 leaves every trim input low
    assert words[5] == 0
    assert all(f"vtrim_{bit} trim_{bit} 0 0" in deck for bit in range(3))


def test_bad_trim_table_writes_nothing(tmp_path):
    path = table_file(tmp_path, GOOD.replace("7,7\n", "7,9\n"))
    result = build(["--build", str(tmp_path / "out"), "--trim", str(path), "specs/attenuator.yaml"], ROOT)
    assert result.returncode == 1
    assert "word 9 of step 7 is outside 0 to 7" in result.stderr
    assert not (tmp_path / "out").exists()


def test_view_without_a_table_reads_the_trim_inputs():
    view = (ROOT / "veriloga" / "attenuator.va").read_text()
    assert all(f"parameter real word_{step} = -1 from [-1:inf);" in view for step in range(13))


# the steps bench on the schematic at tt against the hand figures

def schematic_run(bench, folder):
    process, vdd, temp, res, cap = corners.CORNERS["tt"]
    header = folder / "header.spice"
    header.write_text("\n".join(corners.models(process, res, cap)) + f"\n.temp {temp}\n.param vdd={vdd}\n")
    (folder / f"{bench}.sp").write_text(settling_run.deck("tt", header, ROOT / "cells" / "attenuator.spice",
                                                          ROOT / "benches" / f"{bench}.sp"))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert result.returncode == 0 and not settling_run.FAILURES.search(result.stdout), result.stdout[-2000:]


def hand_levels(spec, word):
    """dB of each tap against tap 0 from the segments' stripes at the kit's typical model and the switch's
    on-resistance at the word; the steps then follow by difference."""
    request_ = attenuator.array(spec, FINGER)
    total = 0.0
    taps = []
    for step in range(spec.steps + 1):
        length = request_.length_of(f"ap_{step}")
        total += request_.stripes_per_unit * attenuator.stripe_ohm(request_.width, length)
        taps.append(total + attenuator.switch_ohm(spec, FINGER, word))
    return [-20 * math.log10(tap) for tap in taps]


@pytest.fixture(scope="module")
def schematic_steps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    schematic_run("steps", folder)
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        steps.report(folder)
    finally:
        os.chdir(cwd)
    import json

    return json.loads((folder / "steps.json").read_text())


def test_untrimmed_steps_against_hand(schematic_steps):
    spec = request.load(ROOT / "specs" / "attenuator.yaml")
    levels = {tuple(int(part) for part in key.split(",")): value for key, value in schematic_steps["levels_db"].items()}
    for word in (0, schematic_steps["nominal_word"], 7):
        hand = hand_levels(spec, word)
        for step in range(1, spec.steps + 1):
            bench = levels[step - 1, word] - levels[step, word] - spec.step_db
            by_hand = hand[step - 1] - hand[step] - spec.step_db
            # the bench reads the voltage coefficients and the substrate term too, some 0.0002 dB
            assert bench == pytest.approx(by_hand, abs=3e-4), (word, step)
    # the trim's reach at tap 0, word 0 against word 7: 0.04 dB at tt by hand
    reach = levels[0, 7] - levels[0, 0]
    assert reach == pytest.approx(hand_levels(spec, 7)[0] - hand_levels(spec, 0)[0], rel=0.02)
    assert 0.035 < reach < 0.045


def test_distortion_against_a_transient(tmp_path):
    """The 41-point dc transfer and an FFT of a 1 kHz transient on the schematic at tt, step 0."""
    schematic_run("distortion", tmp_path)
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        lines = distortion.report(tmp_path)
    finally:
        os.chdir(cwd)
    from_sweep = float(dict(line.split(" = ") for line in lines)["thd_step_0_db"])

    process, vdd, temp, res, cap = corners.CORNERS["tt"]
    deck = "\n".join([
        "attenuator at 1 khz, step 0, word 2",
        *corners.models(process, res, cap), f".temp {temp}", f".param vdd={vdd}",
        f".include {ROOT / 'cells' / 'attenuator.spice'}",
        "xdut " + " ".join(attenuator.ports(request.load(ROOT / "specs" / "attenuator.yaml"))) + " attenuator",
        "vvdd vdd 0 {vdd}", "vvss vss 0 0", "voutp outp 0 0.9", "voutn outn 0 0.9",
        "vinp inp 0 sin(0.9 0.6 1k)", "vinn inn 0 sin(0.9 -0.6 1k)",
        *(f"vstep_{bit} step_{bit} 0 0" for bit in range(4)), "vtrim_0 trim_0 0 0", "vtrim_1 trim_1 0 {vdd}",
        "vtrim_2 trim_2 0 0",
        # a linear resistor driven alike shows the transient's own floor
        "rfloor inp floor 200k", "vfloor floor 0 0.9",
        ".options reltol=1e-7 vntol=1e-10 abstol=1e-16 method=gear maxord=2",
        ".control", "set numdgt = 12", "tran 0.5u 2m 1m 0.5u", "linearize", "let dut = i(voutp) - i(voutn)",
        "let line = i(vfloor)", "set wr_singlescale", "wrdata tran.dat dut line", ".endc", ".end",
    ]) + "\n"
    (tmp_path / "tran.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=900,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout[-2000:]
    data = numpy.loadtxt(tmp_path / "tran.dat")
    period = data[:-1]

    def thd(samples):
        spectrum = numpy.abs(numpy.fft.rfft(samples)) / len(samples) * 2
        return 10 * math.log10(sum(spectrum[order] ** 2 for order in range(2, 11)) / spectrum[1] ** 2)

    from_transient, floor = thd(period[:, 1]), thd(period[:, 2])
    assert floor < from_transient - 20
    assert from_transient == pytest.approx(from_sweep, abs=3)


# the command that runs the benches on the joined extracted block, with a stand-in for ngspice

NETLIST = """* extracted
.subckt attenuator inp inn outp outn step_0 step_1 step_2 step_3 trim_0 trim_1 trim_2 vdd vss
XM1 outp__1 g inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Rw1 outp outp__1 2.5
Cw2 outp__1 vss 1e-15
.ends attenuator
"""


def runner(tmp_path, ngspice, bench="steps", **changes):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    tool = tools / "ngspice"
    tool.write_text("#!/bin/sh\n" + ngspice)
    tool.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                                   "osdi '/x/attenuator.osdi'\n")
    environment = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SPICE_USERINIT_DIR": str(tmp_path / "spice"),
                   **changes}
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "benches/attenuator_run.py", bench], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=300)


def test_runner_prints_the_figures_of_a_finished_run(tmp_path):
    done = runner(tmp_path, f"cp {CASES / 'steps' / 'trimmed.dat'} steps.dat\necho done\n")
    assert done.returncode == 0, done.stderr
    # signoff's start-up lines but the compatibility mode
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\nset ng_nomodcheck\nosdi '/x/attenuator.osdi'\n"
    assert "step_error_db = 0.01" in done.stdout
    joined = (tmp_path / "run" / "joined.spice").read_text()
    # both benches are dc sweeps, so the capacitors go with the wire resistors
    assert "1 wire resistors and 1 capacitors left out" in joined
    assert "XM1 outp g inp vdd" in joined
    assert "Cw2" not in joined


def test_runner_distortion(tmp_path):
    done = runner(tmp_path, f"cp {CASES / 'distortion' / 'outside.dat'} distortion.dat\necho done\n", "distortion")
    assert done.returncode == 0, done.stderr
    assert "thd_db = -99.9000" in done.stdout


@pytest.mark.parametrize("ngspice, message", [
    (f"cp {CASES / 'steps' / 'trimmed.dat'} steps.dat\nexit 1\n", "exit 1"),
    (f"cp {CASES / 'steps' / 'trimmed.dat'} steps.dat\necho 'Error: no such vector i_outp'\n", "exit 0, Error"),
    ("echo done\n", "steps.dat is missing"),
    (f"cp {CASES / 'steps' / 'garbled.dat'} steps.dat\necho done\n", "is not a number"),
])
def test_runner_failures_print_no_figure(tmp_path, ngspice, message):
    done = runner(tmp_path, ngspice)
    assert done.returncode != 0 and done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"])
def test_runner_missing_setting(tmp_path, name):
    done = runner(tmp_path, "echo done\n", **{name: None})
    assert done.returncode != 0 and done.stdout == ""
    assert f"{name} is not set" in done.stderr


def test_runner_unknown_bench(tmp_path):
    done = runner(tmp_path, "echo done\n", "settling")
    assert done.returncode != 0 and "usage" in done.stderr
