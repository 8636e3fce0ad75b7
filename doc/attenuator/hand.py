"""Hand figures of the attenuator's design: its segments, the tap switch over the corners, the trim's reach
and the step errors before and after trim, from the generator's own design and the kit's typical model.

The switch finger's on-resistance at each corner comes from one ngspice operating point per corner, the
characterisation's deck with the corner's library section. Everything else is arithmetic: the res corners
scale the body by the sheet resistance (1700, 2000, 2300 Ohm/sq) and the heads by 0.875, 1 and 1.125, and the
mismatch is the kit's, 4.64 % / sqrt(w l) on each stripe's body and 6.3 % / sqrt(w) on its two heads together.
Run from the project's root: python3 doc/attenuator/hand.py
"""

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sielay import attenuator, characterise, corners, kit, kitmodel, request  # noqa: E402

BODY = 0.0464
HEAD = 0.063
SHEET = {"typical": (1.0, 1.0), "low": (0.85, 0.875), "high": (1.15, 1.125)}
DB = 20 / math.log(10)


def finger_ron(spec, folder):
    switch = spec.tap_switch
    points = dict(corners.CORNERS)
    points.update(corners.SLOW_HIGH_SUPPLY)
    found = {}
    for name, (process, vdd, temp, res, cap) in points.items():
        deck = characterise.deck(switch.device, switch.finger_w, switch.l, "LIBRARY")
        deck = deck.replace(".lib LIBRARY tt\n", "\n".join(corners.models(process, res, cap)) + "\n")
        deck = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", deck)
        deck = re.sub(r"(?m)^vb b 0 .*$", f"vb b 0 {vdd:g}", deck)
        path = Path(folder) / f"{name}.sp"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        out = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True).stdout
        value = characterise.RESULT.findall(out)
        if len(value) != 1:
            raise SystemExit(f"{path}: no on-resistance")
        found[name] = (float(value[0]), res)
    return found


def stripes(spec, ron_typical, res):
    """Each side's segments as (body, heads) per stripe at a res corner, with their 1-sigma in Ohm."""
    request_ = attenuator.array(spec, ron_typical)
    body_scale, head_scale = SHEET[res]
    width = request_.width
    out = []
    for step in range(spec.steps + 1):
        length = request_.length_of(f"ap_{step}")
        stripe = kitmodel.resistor_stripe(width, length)
        body = stripe["rbody"] * body_scale
        heads = (kitmodel.stripe_ohm(stripe, kit.TYPICAL_TEMP) - stripe["rbody"]) * head_scale
        count = request_.stripes_per_unit
        sigma = math.sqrt(count * ((BODY / math.sqrt(width * length) * body) ** 2 + (HEAD / math.sqrt(width) * heads) ** 2))
        out.append((count * (body + heads), sigma, length))
    return out


def main():
    spec = request.load("specs/attenuator.yaml")
    switch = spec.tap_switch
    with tempfile.TemporaryDirectory() as folder:
        rons = finger_ron(spec, folder)
    typical = rons["tt"][0]
    top = attenuator.words(spec)[-1]
    centre = attenuator.centre_ohm(spec, typical)
    nominal = attenuator.nominal_word(spec, typical)

    print("segments, one side, at tt")
    print("step  tap target kOhm  segment kOhm  stripe length um")
    segments = stripes(spec, typical, "typical")
    total = 0.0
    for step, ((ohm, _, length), target) in enumerate(zip(segments, attenuator.targets(spec))):
        total += ohm
        print(f"{step:4d}  {target / 1e3:15.2f}  {ohm / 1e3:12.3f}  {length:16.3f}")
    print(f"switch centre {centre:.0f} Ohm at tt, nearest word {nominal}")
    print()

    print(f"corner         finger kOhm  word 0 Ohm  word {top} Ohm  reach tap 0 dB  reach tap {spec.steps} dB  "
          f"largest trim step tap 0 dB  word {nominal} worst dB")
    systematic = [0.0] * (spec.steps + 1)
    reach_least = [math.inf] * (spec.steps + 1)
    sigmas = []
    for name, (ron, res) in rons.items():
        values = stripes(spec, typical, res)
        taps = []
        run = 0.0
        for ohm, _, _ in values:
            run += ohm
            taps.append(run)
        low, high = attenuator.switch_ohm(spec, ron, 0), attenuator.switch_ohm(spec, ron, top)
        reach = [DB * math.log((taps[step] + low) / (taps[step] + high)) for step in range(spec.steps + 1)]
        largest = DB * math.log((taps[0] + low) / (taps[0] + attenuator.switch_ohm(spec, ron, 1)))
        fixed = attenuator.switch_ohm(spec, ron, nominal)
        worst = 0.0
        for step in range(1, spec.steps + 1):
            error = DB * math.log((taps[step] + fixed) / (taps[step - 1] + fixed)) - spec.step_db
            worst = max(worst, abs(error))
            systematic[step] = max(systematic[step], abs(error))
            reach_least[step] = min(reach_least[step], reach[step - 1] + reach[step])
        print(f"{name:13s}  {ron / 1e3:11.2f}  {low:10.0f}  {high:10.0f}  {reach[0]:14.4f}  {reach[-1]:15.4f}  "
              f"{largest:25.4f}  {worst:15.4f}")
        if name == "tt":
            variance = [sigma ** 2 for _, sigma, _ in values]
            for step in range(1, spec.steps + 1):
                # the segment's own and the string below it, each relative to its tap
                share = (taps[step] - taps[step - 1]) / taps[step]
                below = sum(variance[:step])
                sigmas.append(DB * share * math.sqrt(variance[step] / (taps[step] - taps[step - 1]) ** 2
                                                     + below / taps[step - 1] ** 2))
    print()

    print(f"step  mismatch 3 sigma dB  word {nominal} worst over the corners dB  least reach of its two taps dB")
    for step in range(1, spec.steps + 1):
        print(f"{step:4d}  {3 * sigmas[step - 1]:19.4f}  {systematic[step]:34.4f}  {reach_least[step]:30.4f}")


if __name__ == "__main__":
    main()
