import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

root = Path(__file__).resolve().parents[2]
build = root / "build" / "settling"
sys.path.insert(0, str(root))
sys.path.insert(0, str(root / "benches"))
import settling  # noqa: E402
import settling_run  # noqa: E402
from sielay.corners import CORNERS, PIECES, CornerError, models  # noqa: E402
from sielay.corners import split as segments  # noqa: E402

corners = CORNERS
pieces = PIECES
segments_limit_ns = 5
hand_share = 0.2

# bench values
gain, unity = 10 ** (82 / 20), 33.7e6
input_resistor, integrating_capacitor = 200e3, 4e-12
unit_resistor = 3.2e6
reference = 0.75
toggled, held_on, held_off = 2, 6, 7

# code steps beyond the bench's four: elements toggling with element 0, and those held on
steps = {"step3": ((8, 9), range(1, 8)), "full_scale": (range(1, 15), ())}
steps_segments = 4


def deck(corner, cells, maximum_step=None):
    process, vdd, temp, res, cap = corners[corner]
    bench = (root / "benches" / "settling.sp").read_text().split("\n")[1:]
    bench = [line for line in bench if line.strip().lower() != ".end"]
    if maximum_step:
        bench = [re.sub(r"^(\.tran \S+ \S+ 0 )\S+$", rf"\g<1>{maximum_step}", line) for line in bench]
    lines = [f"settling at {corner}", *models(process, res, cap), ".option seed=1", f".temp {temp}", cells, *bench,
             f".param vdd={vdd}", ".end"]
    return "\n".join(lines) + "\n"


def run(name, text, periods=settling.PERIODS):
    folder = build / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    (folder / "settling.txt").unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", log):
        sys.exit(f"ngspice failed on {folder / 'run.sp'}, see {folder / 'run.log'}")
    try:
        figures, _ = settling.judge(settling.read(folder / "settling.txt"), periods)
    except settling.Unjudged as error:
        sys.exit(f"{folder}: {error}")
    return 1e9 * max(max(values) for values in figures.values())


# 16-segment resistors

def split(text):
    """Every resistor stripe of the schematic as 16 kit segments."""
    try:
        return segments(text, ("rp", "rm"), 15, 2)
    except CornerError as error:
        sys.exit(str(error))


def compare_segments(names):
    schematic = (root / "cells" / "feedback_dac.spice").read_text()
    rows = []
    for corner in names:
        lumped = run(f"{corner}_lumped", deck(corner, schematic))
        split_up = run(f"{corner}_segments", deck(corner, split(schematic)))
        rows.append((corner, lumped, split_up))

    print(f"{'corner':10}{'2 pieces, ns':>16}{f'{pieces} pieces, ns':>16}{'difference, ns':>16}")
    for corner, lumped, split_up in rows:
        print(f"{corner:10}{lumped:16.2f}{split_up:16.2f}{split_up - lumped:16.2f}")
    over = [corner for corner, lumped, split_up in rows if abs(split_up - lumped) > segments_limit_ns]
    if over:
        print(f"the difference exceeds {segments_limit_ns} ns at {', '.join(over)}, so the larger figure is carried there")


# ideal element against the hand figure

def ideal_dac(node_capacitance):
    element = [
        ".model above sw vt=0.9 vh=0 ron=1 roff=1e12",
        ".model below sw vt=-0.9 vh=0 ron=1 roff=1e12",
        ".subckt ideal_element d en outp outn vrefp vrefm vcm",
        f"rp vrefp np {unit_resistor:g}",
        f"rm vrefm nm {unit_resistor:g}",
        "senp np pon en 0 above",
        "senm nm mon en 0 above",
        "sdump_p np vcm 0 en below",
        "sdump_m nm vcm 0 en below",
        "sp_high pon outp d 0 above",
        "sp_low pon outn 0 d below",
        "sm_high mon outn d 0 above",
        "sm_low mon outp 0 d below",
        *([f"cnp np 0 {node_capacitance:g}", f"cnm nm 0 {node_capacitance:g}"] if node_capacitance else []),
        ".ends ideal_element",
    ]
    ports = [f"d_{k}" for k in range(15)] + [f"en_{k}" for k in range(15)] + ["outp", "outn", "vrefp", "vrefm", "vcm", "vdd", "vss"]
    dac = [f".subckt feedback_dac {' '.join(ports)}"]
    dac += [f"x{k} d_{k} en_{k} outp outn vrefp vrefm vcm ideal_element" for k in range(15)]
    return "\n".join(element + dac + [".ends feedback_dac"])


def hand(node_capacitance):
    """Settling time of the toggled element's own current, worked out from the integrator loop.

    Each virtual ground answers a current step with tau = (C + 15 Cn) / (C wt + 1/Rin) and moves by
    dV = 4 I / (C wt + 1/Rin), for two elements of 2 I each. The element's own current then carries
    dV (1/R - Cn/tau) exp(-t/tau) and settles at t = tau ln(tail / band). At tt without node capacitance
    this is 4.695 ns, 1.100 mV, a tail of 0.344 nA against a band of 0.234 nA, and 1.80 ns. With 100 fF
    on every inner node it is 6.456 ns, a tail of 16.70 nA and 27.54 ns; the charge that the toggled
    node carries across from the other virtual ground is left out, which makes that figure about 1 % long.
    """
    unity_conductance = integrating_capacitor * 2 * math.pi * unity + 1 / input_resistor
    # every enabled element hangs one inner node on each virtual ground
    tau = (integrating_capacitor + 15 * node_capacitance) / unity_conductance
    element = reference / unit_resistor
    step = toggled * 2 * element / unity_conductance
    offset = (toggled + held_on - held_off) * element / unity_conductance
    final = (reference - offset) / unit_resistor
    amplitude = step * abs(1 / unit_resistor - node_capacitance / tau)
    band = settling.BAND * final
    return {"tau_ns": 1e9 * tau, "virtual_ground_step_mv": 1e3 * step, "tail_na": 1e9 * amplitude,
            "band_na": 1e9 * band, "settle_ns": 1e9 * tau * math.log(amplitude / band)}


def compare_hand():
    failed = []
    for node_capacitance in (0.0, 100e-15):
        expected = hand(node_capacitance)
        simulated = run(f"ideal_{node_capacitance * 1e15:g}f", deck("tt", ideal_dac(node_capacitance), "0.01n"))
        share = simulated / expected["settle_ns"] - 1
        print(f"ideal element, inner nodes {node_capacitance * 1e15:g} fF")
        for name, value in expected.items():
            print(f"  hand {name} = {value:.4f}")
        print(f"  simulated settle_ns = {simulated:.4f} ({100 * share:+.1f} %)")
        if abs(share) > hand_share:
            failed.append(f"{node_capacitance * 1e15:g} fF: {simulated:.3f} ns against {expected['settle_ns']:.3f} ns by hand")
    if failed:
        sys.exit("simulated and hand settling times differ by more than 20 %: " + "; ".join(failed))


# larger code steps on the extracted block

def steps_deck(name, others, held_on):
    """benches/settling_steps.sp with element 0 toggling together with the others, held_on held on and the rest
    held off."""
    ports = ["d_0" if k == 0 or k in others else "vdd" if k in held_on else "vss" for k in range(15)]
    lines = (root / "benches" / "settling_steps.sp").read_text().split("\n")
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["xdut"]:
            if len(words) != 16:
                sys.exit(f"benches/settling_steps.sp: {words[0]} does not give the 15 data lines on its first line")
            lines[index] = " ".join([words[0], *ports])
            changed += 1
        elif words[:1] == ["vd0"] and lines[index - 1].startswith("*"):
            toggling = [k for k, port in enumerate(ports) if port == "d_0"]
            lines[index - 1] = f"* elements {', '.join(map(str, toggling))} toggle in phase, {', '.join(map(str, held_on)) or 'none'} held on"
    if changed != 1:
        sys.exit(f"benches/settling_steps.sp: found {changed} instances xdut where the deck has one")
    path = build / "steps" / f"settling_{name}.sp"
    path.write_text("\n".join(lines))
    return path


def compare_steps(netlist, names):
    netlist = Path(netlist)
    if not netlist.is_file():
        sys.exit(f"{netlist} is missing; signoff sim signoff/dac.toml settling_steps extracts it")
    (build / "steps").mkdir(parents=True, exist_ok=True)
    try:
        joined, dropped, kept = settling_run.join(netlist.read_text())
        joined, stripes = settling_run.split(joined, steps_segments)
        joined, _ = settling_run.probe(joined, 0)
        periods = settling_run.periods((root / "benches" / "settling_steps.sp").read_text())
    except settling_run.Failed as error:
        sys.exit(f"{netlist}: {error}")
    cells = build / "steps" / "joined.spice"
    cells.write_text(f"* {netlist} joined: {dropped} wire resistors left out, {kept} capacitors kept, "
                     f"each of {stripes} stripes as {steps_segments} segments\n" + joined)
    decks = {name: steps_deck(name, others, held_on) for name, (others, held_on) in steps.items()}

    runs = {}
    for corner in names:
        process, vdd, temp, res, cap = corners[corner]
        header = build / "steps" / f"header_{corner}.spice"
        header.write_text("\n".join([*models(process, res, cap), ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]) + "\n")
        for name, path in decks.items():
            runs[corner, name] = (f"{name}_{corner}", settling_run.deck(corner, header, cells, path), periods)

    # every run has one thread, so the runs go side by side
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        figures = dict(zip(runs, pool.map(lambda arguments: run(*arguments), runs.values())))

    print(f"{'corner':10}{'step of 3, ns':>16}{'0 to 15, ns':>16}")
    for corner in names:
        print(f"{corner:10}{figures[corner, 'step3']:16.2f}{figures[corner, 'full_scale']:16.2f}")


def main(arguments):
    if arguments[:1] == ["segments"] and set(arguments[1:]) <= set(corners):
        compare_segments(arguments[1:] or ["tt"])
    elif arguments == ["hand"]:
        compare_hand()
    elif arguments[:1] == ["steps"] and len(arguments) > 1 and set(arguments[2:]) <= set(corners):
        compare_steps(arguments[1], arguments[2:] or ["tt"])
    else:
        sys.exit(f"usage: compare.py segments [{' '.join(corners)}] | hand | steps NETLIST [{' '.join(corners)}]")


main(sys.argv[1:])
