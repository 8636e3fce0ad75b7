import json
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sielay import request, tables  # noqa: E402

SPEC = Path("specs/attenuator.yaml")
HEADER = ["step", "input", "i_outp", "i_outn"]

# the sweep samples one half period of the input at PHASES points, evenly in phase
PHASES = 41
FULL_SCALE = 1.2
HARMONICS = range(2, 11)
# harmonics this high lie far above what the network makes, so what they hold is the sweep's numerical floor
FLOOR = range(21, PHASES)


class DataError(Exception):
    pass


ERRORS = (DataError, tables.TableError, request.RequestError)


def read_points(path, steps):
    """{step: [(input, i_outp, i_outn)] in order of phase, the input falling from full scale}."""
    found = {}
    for row in tables.read(path, HEADER):
        step = row.values[0]
        if step != int(step) or not 0 <= step <= steps:
            raise DataError(f"line {row.line}: step {row.fields[0]} is not one of 0 to {steps}")
        found.setdefault(int(step), []).append(row.values[1:])

    points = {}
    for step in range(steps + 1):
        samples = found.get(step, [])
        if len(samples) != PHASES:
            raise DataError(f"{path} holds {len(samples)} points of step {step}, not {PHASES}")
        samples = sorted(samples, key=lambda values: -values[0])
        for phase, values in enumerate(samples):
            wanted = FULL_SCALE * math.cos(math.pi * phase / (PHASES - 1))
            if abs(values[0] - wanted) > 1e-6:
                raise DataError(f"{path}: step {step} has an input of {values[0]:.6g} V where phase {phase} "
                                f"wants {wanted:.6g} V")
        points[step] = samples
    return points


def harmonics(currents):
    """Cosine amplitudes a_0 to a_N of the periodic output whose half period the N + 1 samples are (DCT-I)."""
    samples = numpy.asarray(currents, dtype=float)
    last = len(samples) - 1
    weights = numpy.ones(len(samples))
    weights[0] = weights[-1] = 0.5
    phases = numpy.arange(len(samples))
    return numpy.array([2 / last * numpy.sum(weights * samples * numpy.cos(numpy.pi * order * phases / last))
                        for order in range(last + 1)])


def thd_db(amplitudes, orders):
    fundamental = abs(amplitudes[1])
    if fundamental == 0:
        raise DataError("the fundamental is zero")
    power = sum(amplitudes[order] ** 2 for order in orders)
    return 10 * math.log10(power / fundamental ** 2) if power > 0 else -math.inf


def report(folder):
    spec = request.load(SPEC)
    points = read_points(folder / "distortion.dat", spec.steps)
    per_step = {}
    floors = {}
    for step, samples in points.items():
        amplitudes = harmonics([values[1] - values[2] for values in samples])
        per_step[step] = thd_db(amplitudes, HARMONICS)
        floors[step] = thd_db(amplitudes, FLOOR)
    record = {"thd_db": per_step, "floor_db": floors}
    (folder / "distortion.json").write_text(json.dumps(record, indent=1) + "\n")

    lines = [f"thd_step_{step}_db = {value:.4f}" for step, value in per_step.items()]
    lines.append(f"thd_floor_db = {max(floors.values()):.4f}")
    lines.append(f"thd_db = {max(per_step.values()):.4f}")
    return lines


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("distortion: SIGNOFF_DIR is not set, so the run folder is unknown", file=sys.stderr)
        return 1
    try:
        lines = report(Path(os.environ["SIGNOFF_DIR"]))
    except ERRORS as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
