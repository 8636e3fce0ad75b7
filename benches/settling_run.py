"""A settling bench on the extracted feedback_dac, for signoff's command bench.

signoff runs this once a corner with SIGNOFF_HEADER (models, temperature and supply of the corner),
SIGNOFF_NETLIST (the extracted cells) and SIGNOFF_DIR (the run folder) set. The deck is
benches/settling.sp unless another is given; the block is the extracted one with the pieces of each
net joined, so that the wire resistance drops out and every extracted capacitance stays, as signoff's
capacitance-only extraction gives it. With the wire resistance in, one corner took 10 to 20 min of CPU
for three instances of the block, against about 90 s joined, and the two read within 0.16 ns of each
other (the feedback DAC datasheet, Settling). With --segments N, every res_xhigh_po stripe becomes N
kit devices in series, which spreads along the stripe the substrate capacitance that the extraction
puts at its two ends. With --probe K, the output ends of element K's steering switches go onto nets of their
own behind 0 V sources inside the block, so that a deck reads the element's own current from one instance of
the block. The figures are printed as benches/settling.py prints them.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settling  # noqa: E402

DECK = Path(__file__).resolve().parent / "settling.sp"
STRIPE = re.compile(r"(?i)sky130_fd_pr__res_xhigh_po(_\w+)?")
# what ngspice prints when a run is void; a failed run may still exit 0
FAILURES = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no simulations run")


class Failed(Exception):
    pass


def join(text):
    """The netlist with every NET__PIECE node named NET, its wire resistors left out and each
    capacitor kept between the joined nets, or left out where both its ends join into one net.

    Returns the netlist and the counts of resistors dropped and capacitors kept."""
    lines, dropped, kept, devices, open_cells = [], 0, 0, 0, 0
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            open_cells += 1
            lines.append(line)
        elif head == ".ends":
            open_cells -= 1
            lines.append(line)
        elif head[0] == "r" and len(words) == 4:
            dropped += 1
        elif head[0] == "c" and len(words) == 4:
            first, second = (word.split("__")[0] for word in words[1:3])
            if first != second:
                lines.append(f"{words[0]} {first} {second} {words[3]}")
                kept += 1
        elif head[0] == "x":
            settings = [word for word in words[1:] if "=" in word]
            others = [word for word in words[1:] if "=" not in word]
            if len(others) < 2 or others != words[1:len(others) + 1]:
                raise Failed(f"netlist line {number}: a device needs nets and a model before its parameters: {line[:80]!r}")
            nets = [word.split("__")[0] for word in others[:-1]]
            lines.append(" ".join([words[0], *nets, others[-1], *settings]))
            devices += 1
        else:
            raise Failed(f"netlist line {number} is not a comment, cell line, wire resistor, capacitor or device: {line[:80]!r}")
        if open_cells not in (0, 1):
            raise Failed(f"netlist line {number}: cells are nested or closed twice")
    if open_cells != 0:
        raise Failed("the netlist ends inside a cell")
    if not devices:
        raise Failed("the netlist holds no device")
    return "\n".join(lines), dropped, kept


def without_capacitors(text):
    """The netlist with every capacitor left out, for a dc bench, in which a capacitor carries no current and
    only adds structure to the matrix that the solver factors at every newton iteration.

    Returns the netlist and the count of capacitors left out."""
    lines, left_out = [], 0
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) < 4:
                raise Failed(f"netlist line {number} is a capacitor without two nets and a value: {line[:80]!r}")
            left_out += 1
        elif words and words[0][0] == "+":
            raise Failed(f"netlist line {number} continues a line, which the bench cannot follow: {line[:80]!r}")
        else:
            lines.append(line)
    if not left_out:
        raise Failed("the netlist holds no capacitor, so it is not an extraction with capacitance")
    return "\n".join(lines), left_out


def split(text, segments):
    """The netlist with every res_xhigh_po stripe as segments kit devices in series, each of l / segments and on
    the stripe's own substrate net; one segment leaves every stripe as it is.

    Returns the netlist and the count of stripes."""
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise Failed(f"a stripe is split into a whole number of segments of at least 1, not {segments!r}")
    lines = text.split("\n")
    # devices and nets are named apart in SPICE, so a segment's name is checked against the devices and an inner
    # node's against the nets
    elements = [line.split() for line in lines if line.split() and line.split()[0][0] not in "*.+"]
    devices_taken = {words[0].lower() for words in elements}
    nets_taken = {word.lower() for words in elements for word in words[1:] if "=" not in word}

    result, stripes = [], 0
    for number, line in enumerate(lines, start=1):
        words = line.split()
        others = [word for word in words[1:] if "=" not in word]
        if not words or words[0][0] not in "xX" or not others or not STRIPE.fullmatch(others[-1]):
            result.append(line)
            continue
        name, model = words[0], others[-1]
        nets, settings = others[:-1], [word for word in words[1:] if "=" in word]
        if len(nets) != 3:
            raise Failed(f"netlist line {number}: stripe {name} has {len(nets)} nets where the kit device has 3: {line[:80]!r}")
        lengths = [index for index, word in enumerate(settings) if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise Failed(f"netlist line {number}: stripe {name} needs exactly one l: {line[:80]!r}")
        value = settings[lengths[0]][2:]
        try:
            length = float(value)
        except ValueError:
            length = math.nan
        if not (math.isfinite(length) and length > 0):
            raise Failed(f"netlist line {number}: stripe {name} has l={value}, which is not a positive number")
        stripes += 1
        if segments == 1:
            result.append(line)
            continue

        inner = [f"{name}_s{index}" for index in range(1, segments)]
        devices = [f"{name}_{index}" for index in range(segments)]
        if clash := [word for word in inner if word.lower() in nets_taken] + [
                word for word in devices if word.lower() in devices_taken]:
            raise Failed(f"netlist line {number}: the segments of stripe {name} would take the name {clash[0]}, which the netlist already uses")
        nodes = [nets[0], *inner, nets[1]]
        settings[lengths[0]] = f"l={length / segments:.9g}"
        result += [" ".join([devices[index], nodes[index], nodes[index + 1], nets[2], model, *settings])
                   for index in range(segments)]
    if not stripes:
        raise Failed("the netlist holds no res_xhigh_po stripe to split")
    return "\n".join(result), stripes


def probe(text, element):
    """The netlist with the output ends of the element's steering switches on nets of their own, outp_eK and
    outn_eK, each joined to its output by a 0 V source vprobeKp or vprobeKn inside the block, whose current is
    then the element's own current into that output.

    The steering switches are the pfet_01v8_lvt devices gated by gp_K or gn_K; their other ends, np_K or nm_K,
    stay as they are. Returns the netlist and the count of switch ends moved on each output."""
    gates = {f"gp_{element}", f"gn_{element}"}
    moved = {"outp": 0, "outn": 0}
    lines, cells = [], 0
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".ends":
            lines += [f"vprobe{element}p outp_e{element} outp 0", f"vprobe{element}n outn_e{element} outn 0"]
            cells += 1
        elif head[:1] == "x" and len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8_lvt" and words[2] in gates:
            ends = [f"{net}_e{element}" if net in moved else net for net in (words[1], words[3])]
            for net in (words[1], words[3]):
                if net in moved:
                    moved[net] += 1
            line = " ".join([words[0], ends[0], words[2], ends[1], *words[4:]])
        lines.append(line)
    if cells != 1:
        raise Failed(f"the netlist holds {cells} cells where the probe needs the block alone")
    if moved["outp"] != moved["outn"] or not moved["outp"]:
        raise Failed(f"element {element}'s steering switches reach outp {moved['outp']} times and outn {moved['outn']} "
                     "times, where a probe needs the same count, at least 1, on each")
    return "\n".join(lines), moved["outp"]


def periods(text):
    """The count of periods that a deck runs, from its line .param periods=N."""
    found = re.findall(r"(?im)^\.param\s+periods\s*=\s*(\S+)\s*$", text)
    if len(found) != 1 or not found[0].isdigit():
        given = ", ".join(f"periods={value}" for value in found) or "none"
        raise Failed(f"the deck needs exactly one line .param periods=N with N a whole number, and gives {given}")
    return int(found[0])


def deck(corner, header, cells, path=DECK):
    """A bench deck, benches/settling.sp unless given, under the corner's header; its own supply line gives way
    to the header's."""
    body = Path(path).read_text().split("\n")[1:]
    body = [line for line in body if line.strip().lower() != ".end" and not re.match(r"(?i)^\.param vdd\s*=", line)]
    title = Path(path).stem
    return "\n".join([f"{title} at {corner}", f'.include "{header}"', f'.include "{cells}"', *body, ".end"]) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failed(f"{name} is not set; signoff sets it for a command bench")
    return value


def simulate(folder, name, environment=None):
    """Run the deck NAME of the run folder in batch ngspice; its log goes to ngspice.log beside it."""
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    found = FAILURES.search(log)
    if done.returncode != 0 or found:
        raise Failed(f"ngspice failed on {folder / name} (exit {done.returncode}"
                     f"{', ' + found[0].strip() if found else ''}); see {folder / 'ngspice.log'}")


def run(path=DECK, segments=1, probed=None):
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    path = Path(path)
    for given in (header, netlist, path):
        if not given.is_file():
            raise Failed(f"{given} is missing")
    count = periods(path.read_text())

    joined, dropped, kept = join(netlist.read_text())
    summary = f"{dropped} wire resistors left out, {kept} capacitors kept"
    if segments != 1:
        joined, stripes = split(joined, segments)
        summary += f", each of {stripes} res_xhigh_po stripes as {segments} segments"
    if probed is not None:
        joined, ends = probe(joined, probed)
        summary += f", {ends} switch ends of element {probed} on each output behind a probe"
    (folder / "joined.spice").write_text(f"* {netlist.name} with each net's pieces joined by benches/settling_run.py:"
                                         f" {summary}\n" + joined)
    (folder / path.name).write_text(deck(corner, header, folder / "joined.spice", path))
    (folder / "settling.txt").unlink(missing_ok=True)

    simulate(folder, path.name)
    try:
        return settling.report(*settling.judge(settling.read(folder / "settling.txt"), count))
    except settling.Unjudged as error:
        raise Failed(str(error)) from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="settling_run.py", description="a settling deck on the extracted feedback_dac")
    parser.add_argument("deck", nargs="?", default=DECK, type=Path, help="the deck, benches/settling.sp by default")
    parser.add_argument("--segments", type=int, default=1, help="kit devices in series for each res_xhigh_po stripe")
    parser.add_argument("--probe", type=int, metavar="ELEMENT", help="the element whose switches' output ends go behind probes")
    given = parser.parse_args(arguments)
    try:
        lines = run(given.deck, given.segments, given.probe)
    except Failed as error:
        sys.exit(f"settling_run.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
