import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from sielay import attenuator, characterise, kit, request
from sielay.drawing import LayoutError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "specs" / "attenuator.yaml"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
FINGER = 15758.6


@pytest.fixture(scope="module")
def spec():
    return request.load(SPEC)


def text(**changes):
    """The committed specification with top-level keys or dotted keys replaced."""
    import yaml

    data = yaml.safe_load(SPEC.read_text())
    for key, value in changes.items():
        parts = key.split("__")
        target = data
        for part in parts[:-1]:
            target = target[part]
        if value is None:
            del target[parts[-1]]
        else:
            target[parts[-1]] = value
    return yaml.safe_dump(data)


def load(tmp_path, **changes):
    path = tmp_path / "attenuator.yaml"
    path.write_text(text(**changes))
    return request.load(path)


# specification

def test_ports_and_bits(spec):
    assert spec.step_bits == 4
    assert attenuator.ports(spec) == ["inp", "inn", "outp", "outn", "step_0", "step_1", "step_2", "step_3",
                                      "trim_0", "trim_1", "trim_2", "vdd", "vss"]


def test_order_mirrors_the_sides(spec):
    order = spec.resistors.order
    assert len(order) == 26
    assert order[:4] == ("ap_0", "an_12", "ap_1", "an_11")
    for position, name in enumerate(order):
        side, step = name.split("_")
        mirror = order[len(order) - 1 - position]
        assert mirror == f"{'an' if side == 'ap' else 'ap'}_{step}"


@pytest.mark.parametrize("key, value, message", [
    ("tap_switch__device", "nfet_01v8_lvt", "not a pfet"),
    ("r0", 0, "must be the 0 dB resistance"),
    ("r0", "200k", "must be the 0 dB resistance"),
    ("step_db", 20.5, "positive step in dB up to 20"),
    ("steps", 64, "at most 63"),
    ("tap_switch__trim_bits", 5, "at most 4"),
    ("tap_switch__finger_w", 0.415, "below the 0.42 um least width"),
    ("resistors__stripe_pitch", 3.055, "below 3.06 um"),
    ("tap_switch__base_fingers", None, "required key is missing"),
    ("resistors__units", ["a"], "unknown key"),
])
def test_request_refused(tmp_path, key, value, message):
    with pytest.raises(request.RequestError, match=message):
        load(tmp_path, **{key: value})


def test_request_limits_just_inside(tmp_path):
    spec = load(tmp_path, steps=63, step_db=20, tap_switch__trim_bits=4, tap_switch__finger_w=0.42)
    assert spec.step_bits == 6 and spec.tap_switch.trim_fingers == (1, 2, 4, 8)


def test_garbled_request_refused(tmp_path):
    path = tmp_path / "attenuator.yaml"
    path.write_text(SPEC.read_text().replace("steps: 12", "steps: [12"))
    with pytest.raises(request.RequestError, match="not valid YAML"):
        request.load(path)


# design

def test_taps_lie_on_the_steps(spec):
    lengths = attenuator.array(spec, FINGER)
    centre = attenuator.centre_ohm(spec, FINGER)
    total = 0.0
    for step, target in enumerate(attenuator.targets(spec)):
        length = lengths.length_of(f"ap_{step}")
        total += spec.resistors.stripes_per_unit * attenuator.stripe_ohm(spec.resistors.width, length)
        # the 5 nm grid on four stripes leaves at most 4 x 0.0025 um of 716 Ohm/um at any tap
        assert total + centre == pytest.approx(target, abs=7.2)
    assert attenuator.targets(spec)[12] == pytest.approx(200e3 * 10 ** (18 / 20))


def test_centre_of_the_trim(spec):
    assert attenuator.switch_ohm(spec, FINGER, 0) == pytest.approx(FINGER / 8)
    assert attenuator.switch_ohm(spec, FINGER, 7) == pytest.approx(FINGER / 15)
    assert attenuator.centre_ohm(spec, FINGER) == pytest.approx(FINGER * (1 / 8 + 1 / 15) / 2)


def test_short_segment_refused(tmp_path):
    # 1.5 dB on a 2 kOhm tap 0 needs 377 Ohm, four stripes of 94 Ohm, shorter than res_xhigh_po allows
    spec = load(tmp_path, r0=2000, resistors__width=5.73, resistors__stripe_pitch=5.94)
    with pytest.raises(LayoutError, match="below the 0.5 um"):
        attenuator.array(spec, FINGER / 100)


def test_stripe_length_just_at_the_least(spec):
    ohm = attenuator.stripe_ohm(2.85, 0.5)
    assert attenuator.stripe_length(2.85, ohm) == pytest.approx(0.5)
    with pytest.raises(LayoutError, match="below the 0.5 um"):
        attenuator.stripe_length(2.85, ohm - 5)


def test_switch_larger_than_r0_refused(tmp_path):
    spec = load(tmp_path, r0=1000)
    with pytest.raises(LayoutError, match="exceeds r0"):
        attenuator.segments(spec, FINGER)


@pytest.mark.parametrize("base, bits", [(8, 3), (5, 3), (12, 2), (1, 1), (20, 4)])
def test_fingers_of_the_tap_switch(tmp_path, base, bits):
    spec = load(tmp_path, tap_switch__base_fingers=base, tap_switch__trim_bits=bits)
    gates = attenuator.finger_gates(spec, 4)
    assert gates.count("nsel_4") == base
    for bit in range(bits):
        assert gates.count(f"g{bit}_4") == 2 ** bit
    assert len(gates) == base + 2 ** bits - 1
    trims = [gate for gate in gates if gate.startswith("g")]
    assert trims == trims[::-1]


def test_tap_switch_joins_its_tap_to_its_output(spec):
    for side, out in zip(request.ATTENUATOR_SIDES, ("outp", "outn")):
        device = attenuator.tap_switch(spec, side, 7)
        for index, gate in enumerate(device.gates):
            ends = {device.columns[index], device.columns[index + 1]}
            if gate == "vdd":
                assert len(ends) == 1
            else:
                assert ends == {f"{side[2]}_7", out}


def test_columns_past_the_array_refused(tmp_path):
    # two stripes a unit halve the array's width, which the 13 tap columns then overrun
    spec = load(tmp_path, resistors__stripes_per_unit=2)
    with pytest.raises(LayoutError, match="reach past the array"):
        attenuator.draw(spec, FINGER)


# the schematic against the design's own arithmetic, a second simulation

def schematic_deck(spec, points):
    lines = [
        "attenuator schematic: conductance of the p side at each step and trim word",
        f".lib {KIT_LIBRARY} tt",
        f".include {ROOT / 'cells' / 'attenuator.spice'}",
        ".temp 27",
        "xdut " + " ".join(attenuator.ports(spec)) + " attenuator",
        "vvdd vdd 0 1.8", "vvss vss 0 0", "vinp inp 0 0.9", "vinn inn 0 0.9", "voutp outp 0 0.9", "voutn outn 0 0.9",
    ]
    lines += [f"v{net} {net} 0 0" for net in attenuator.step_nets(spec) + attenuator.trim_nets(spec)]
    lines += [".control"]
    for number, (step, word) in enumerate(points):
        for bit, net in enumerate(attenuator.step_nets(spec)):
            lines.append(f"alter v{net} dc = {1.8 if step >> bit & 1 else 0}")
        for bit, net in enumerate(attenuator.trim_nets(spec)):
            lines.append(f"alter v{net} dc = {1.8 if word >> bit & 1 else 0}")
        # the slope between two inputs 0.1 V either side of the virtual ground, which leaves out the simulator's
        # gmin currents from the n-wells into every tap
        for level, volts in (("high", 1.0), ("low", 0.8)):
            lines += [f"alter vinp dc = {volts}", "op", "let current = -i(vinp)", f'echo "point {number} {level} = $&current"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_schematic(spec, points, folder):
    (folder / "deck.sp").write_text(schematic_deck(spec, points))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    found = {(int(number), level): float(value)
             for number, level, value in re.findall(r"^point (\d+) (high|low) = (\S+)$", result.stdout, re.M)}
    assert result.returncode == 0 and len(found) == 2 * len(points), result.stdout[-2000:] + result.stderr
    return [(found[number, "high"] - found[number, "low"]) / 0.2 for number in range(len(points))]


def test_schematic_taps_agree_with_the_design(spec, tmp_path):
    points = [(0, 3), (1, 3), (6, 0), (6, 7), (12, 3)]
    currents = run_schematic(spec, points, tmp_path)
    centre = attenuator.centre_ohm(spec, FINGER)
    for (step, word), current in zip(points, currents):
        hand = attenuator.targets(spec)[step] - centre + attenuator.switch_ohm(spec, FINGER, word)
        assert 1 / current == pytest.approx(hand, rel=1e-3)
    first, second = currents[0], currents[1]
    assert 20 * math.log10(first / second) == pytest.approx(1.5, abs=0.005)


def test_decoder_selects_one_tap_and_codes_above_twelve_none(spec, tmp_path):
    points = [(code, 0) for code in range(16)]
    currents = run_schematic(spec, points, tmp_path)
    for code, current in enumerate(currents):
        if code <= 12:
            hand = attenuator.targets(spec)[code] - attenuator.centre_ohm(spec, FINGER) + FINGER / 8
            assert 1 / current == pytest.approx(hand, rel=1e-3)
        else:
            assert abs(current) < 1e-9


def test_hand_figures(spec):
    result = subprocess.run(["python3", "doc/attenuator/hand.py"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines() if line.split()}
    tt = [float(value) for value in rows["tt"][1:]]
    assert tt[0] == pytest.approx(FINGER / 1e3, abs=0.01)
    assert tt[1] == pytest.approx(FINGER / 8, abs=1) and tt[2] == pytest.approx(FINGER / 15, abs=1)
    # reach of tap 0: the tap with the 8 base fingers against all 15, tap 0 about 200 kOhm less the centre
    tap = 200e3 - attenuator.centre_ohm(spec, FINGER)
    assert tt[3] == pytest.approx(20 * math.log10((tap + FINGER / 8) / (tap + FINGER / 15)), abs=2e-4)
    # the slow part at 1.89 V has the largest switch, so the worst untrimmed step
    worst = {name: float(row[-1]) for name, row in rows.items() if name in ("tt", "ss_cold", "ff_hot", "ss_cold_1v89")}
    assert max(worst, key=worst.get) == "ss_cold_1v89"
