"""The specification's corners as ngspice sees them, and the 16-segment resistor model of a schematic.

The seven locked corners of signoff/dac.limits.toml and the slow part at the highest supply that the DAC's
own configuration adds; `models` gives the kit's library section of a corner with its resistor and
capacitor corner swapped in as signoff does, and `split` turns every resistor stripe of a unit into
segments in series, for the settling comparison and the least-area study."""

import os
import re
from pathlib import Path

# name: process, vdd, temp, res, cap
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "tt_cold": ("tt", 1.8, -40, "typical", "typical"),
    "tt_hot": ("tt", 1.8, 85, "typical", "typical"),
    "ss_cold": ("ss", 1.71, -40, "low", "high"),
    "ss_hot": ("ss", 1.71, 85, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "high", "low"),
    "ff_hot": ("ff", 1.89, 85, "low", "low"),
}
LOCKED = tuple(CORNERS)
SLOW_HIGH_SUPPLY = {"ss_cold_1v89": ("ss", 1.89, -40, "low", "high")}

PIECES = 16


class CornerError(ValueError):
    pass


def models(process, res, cap):
    """The .lib section of the kit for the process as dot lines, with the passive corner swapped in."""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (combined / "sky130.lib.spice").read_text()
    found = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl", text)
    if not found:
        raise CornerError(f"the kit's library has no section {process}")
    lines = []
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            line = f".include {combined / line.split()[1]}"
        if line.startswith(".") and res != "typical":
            line = line.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            line = line.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        if line.startswith("."):
            lines.append(line)
    return lines


def split(text, names, elements, stripes, pieces=PIECES):
    """Every stripe of the units named names_K_I as pieces kit segments in series; the dummies, both ends
    on vss, stay whole. The count must be len(names) x elements x stripes."""
    count = 0
    units = "|".join(names)

    def replace(match):
        nonlocal count
        name, start, end, body, model, length = match.groups()
        count += 1
        nodes = [start, *(f"{name}_s{index}" for index in range(1, pieces)), end]
        return "\n".join(f"{name}_{index} {nodes[index]} {nodes[index + 1]} {body} {model} l={float(length) / pieces:.6g}"
                         for index in range(pieces))

    text = re.sub(rf"(?m)^(XR(?:{units})_\d+_\d+) (\S+) (\S+) (\S+) (sky130_fd_pr__res_xhigh_po_\S+) l=(\S+)$", replace, text)
    expected = len(names) * elements * stripes
    if count != expected:
        raise CornerError(f"split {count} resistor stripes, where the units hold {expected}")
    return text
