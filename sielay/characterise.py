"""On-resistance of one switch finger at the typical corner, from batch ngspice.

The views read the committed table sielay/data/switch_ron.csv, which this module writes for every
switch of the requests under specs/ (`make characterisation`, or `python3 -m sielay.characterise`).
A request whose finger is not in the table is simulated at build time into the build folder, the
same deck at the same point, so that any request gets its view.

The point: source at half the typical supply (the virtual ground of the feedback DAC and of the
attenuator), drain 1 mV from it, the gate fully on, the body at the supply for a pfet and at ground
for an nfet, tt and the typical temperature.
"""

import argparse
import csv
import io
import os
import re
import subprocess
import sys
from pathlib import Path

from sielay import kit, kitmodel
from sielay import request as requests

TABLE = Path(__file__).resolve().parent / "data" / "switch_ron.csv"
HEADER = "# on-resistance of one switch finger at tt, written by python3 -m sielay.characterise from the requests under specs/; refreshed by make characterisation"
COLUMNS = ("device", "finger_w", "l", "vdd", "temp", "ron_ohm")

# drain to source while on
DROP = 1e-3

# ngspice's own iteration limits, counts that end an operating point that does not converge
ITERATION_LIMITS = ".option itl1=200 itl2=100"

RESULT = re.compile(r"^ron_ohm\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class CharacterisationError(ValueError):
    pass


def deck(device, finger_w, l, library):
    polarity = kit.MOS[device]["polarity"]
    vdd = kit.TYPICAL_VDD
    source = vdd / 2
    gate, body = (0.0, vdd) if polarity == "p" else (vdd, 0.0)
    return f"""on-resistance of one {device} finger, w={finger_w:g} l={l:g}
.lib {library} tt
.temp {kit.TYPICAL_TEMP:g}
{ITERATION_LIMITS}
xm d g s b {kit.model_name(device)} w={finger_w:g} l={l:g}
vs s 0 {source:g}
vd d 0 {source - DROP:g}
vg g 0 {gate:g}
vb b 0 {body:g}
.control
op
let ron = {DROP:g} / abs(i(vd))
echo "ron_ohm = $&ron"
.endc
.end
"""


def simulate(device, finger_w, l, folder, library=None):
    """One ngspice run in its own folder; any failure raises with the log's end."""
    library = library or kitmodel.default_library()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{device}_w{finger_w:g}_l{l:g}".replace(".", "p")
    path = folder / f"{name}.sp"
    path.write_text(deck(device, finger_w, l, library))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise CharacterisationError("ngspice is not on PATH, so the switch cannot be characterised") from None
    found = RESULT.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1 or re.search(r"(?i)\berror\b", result.stdout + result.stderr):
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise CharacterisationError(f"{path}: ngspice gave no on-resistance (exit {result.returncode}):\n{tail}")
    ron = float(found[0])
    if not ron > 0 or ron != ron or ron == float("inf"):
        raise CharacterisationError(f"{path}: on-resistance {ron} is not a positive number")
    return ron


def key(device, finger_w, l):
    return (device, round(finger_w, 4), round(l, 4))


def read_table(path=TABLE):
    """The table as {(device, finger_w, l): ron}; a garbled row is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"{path}: cannot be read ({error.strerror or error})") from None
    rows = [line for line in text.splitlines() if line and not line.startswith("#")]
    reader = csv.reader(rows)
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise CharacterisationError(f"{path}: the header is not {','.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(reader, start=2):
        try:
            device, finger_w, l, vdd, temp, ron = row
            values = [float(value) for value in (finger_w, l, vdd, temp, ron)]
        except ValueError:
            raise CharacterisationError(f"{path}: row {number} is garbled: {','.join(row)}") from None
        if device not in kit.MOS or not all(value == value for value in values) or values[4] <= 0:
            raise CharacterisationError(f"{path}: row {number} is garbled: {','.join(row)}")
        if (values[2], values[3]) != (kit.TYPICAL_VDD, kit.TYPICAL_TEMP):
            raise CharacterisationError(f"{path}: row {number} is not at {kit.TYPICAL_VDD:g} V and {kit.TYPICAL_TEMP:g} C")
        table[key(device, values[0], values[1])] = values[4]
    return table


def write_table(points, path=TABLE):
    out = io.StringIO()
    out.write(HEADER + "\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for (device, finger_w, l), ron in sorted(points.items()):
        writer.writerow((device, f"{finger_w:g}", f"{l:g}", f"{kit.TYPICAL_VDD:g}", f"{kit.TYPICAL_TEMP:g}", f"{ron:.6g}"))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(out.getvalue())


def finger_ron(device, finger_w, l, folder, table=TABLE):
    """The table's value, or one simulated into folder when the table lacks the point."""
    known = read_table(table)
    found = known.get(key(device, finger_w, l))
    if found is not None:
        return found, f"{Path(table).name}"
    cache = Path(folder) / "switch_ron.csv"
    if cache.is_file():
        found = read_table(cache).get(key(device, finger_w, l))
        if found is not None:
            return found, f"characterised into {cache}"
    ron = simulate(device, finger_w, l, folder)
    points = read_table(cache) if cache.is_file() else {}
    points[key(device, finger_w, l)] = ron
    write_table(points, cache)
    return ron, f"characterised into {cache}"


def switches(spec):
    """(device, finger_w, l) of every switch that a request's view takes."""
    if isinstance(spec, requests.SwitchPairRequest):
        return [(spec.device, spec.finger_w, spec.l)]
    if isinstance(spec, (requests.ElementSpec, requests.FeedbackDacSpec)):
        return [(spec.steering.device, spec.steering.finger_w, spec.steering.l), (spec.dump.device, spec.dump.w, spec.dump.l)]
    if isinstance(spec, requests.AttenuatorSpec):
        switch = spec.tap_switch
        return [(switch.device, switch.finger_w, switch.l)]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielay.characterise")
    parser.add_argument("specs", nargs="+", type=Path)
    parser.add_argument("--run", type=Path, default=Path("build/characterise"), help="folder of the ngspice runs")
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    points = {}
    try:
        for path in args.specs:
            for device, finger_w, l in switches(requests.load(path)):
                if key(device, finger_w, l) not in points:
                    points[key(device, finger_w, l)] = simulate(device, finger_w, l, args.run)
    except (requests.RequestError, CharacterisationError, kitmodel.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(points, args.table)
    for (device, finger_w, l), ron in sorted(points.items()):
        print(f"{device} w={finger_w:g} l={l:g}: {ron:.6g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
