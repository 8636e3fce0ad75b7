import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sielay import calibration, tables  # noqa: E402

ELEMENTS = 15
HEADER = ["code", "disabled", "i_outp", "i_outn"]
ENABLED = -1

# element k is removed at this code, inside the code range of the calibration offset that removes it
REMOVAL_CODE = {k: 12 if k < 8 else 3 for k in range(ELEMENTS)}


class DataError(Exception):
    pass


ERRORS = (DataError, tables.TableError)


def read_points(path):
    """Return {(code, disabled): (i_outp, i_outn)} in A, with every one of the 31 points present exactly once."""
    points = {}
    for row in tables.read(path, HEADER):
        line_number = row.line
        code = tables.whole(row.fields[0], "code", line_number)
        disabled = tables.whole(row.fields[1], "disabled", line_number)
        currents = row.values[2:]
        if not 0 <= code <= ELEMENTS:
            raise DataError(f"line {line_number}: code {code} is outside 0 to {ELEMENTS}")
        if disabled != ENABLED and REMOVAL_CODE.get(disabled) != code:
            raise DataError(f"line {line_number}: element {disabled} disabled at code {code}, not at its removal code")
        if (code, disabled) in points:
            raise DataError(f"line {line_number}: code {code} with disabled {disabled} appears twice")
        points[code, disabled] = currents

    for code in range(ELEMENTS + 1):
        if (code, ENABLED) not in points:
            raise DataError(f"{path} has no point for code {code}")
    for element, code in REMOVAL_CODE.items():
        if (code, element) not in points:
            raise DataError(f"{path} has no point for element {element} disabled at code {code}")
    return points


def element_values(points):
    """D_k in nA: half the step of I(outp) - I(outn) as the code goes from k to k + 1."""
    differential = [points[code, ENABLED][0] - points[code, ENABLED][1] for code in range(ELEMENTS + 1)]
    return [1e9 * (differential[k + 1] - differential[k]) / 2 for k in range(ELEMENTS)]


def residuals(points, values):
    """The current that each disabled element still gives, in nA: its point less the code's, with its own share put back."""
    found = []
    for element, code in REMOVAL_CODE.items():
        disabled = points[code, element][0] - points[code, element][1]
        enabled = points[code, ENABLED][0] - points[code, ENABLED][1]
        share = values[element] if element < code else -values[element]
        found.append(1e9 * (disabled - enabled) + share)
    return found


def unit_variance(values):
    """Variance of the deviations from the mean, in %^2 of the mean.

    The sample estimator (divisor n - 1) is used because the row bounds the variance of one
    element, and the mean of the same 15 values takes one degree of freedom. The population
    estimator would read low by 1/15."""
    mean = sum(values) / len(values)
    deviations = [100 * (value / mean - 1) for value in values]
    return sum(deviation**2 for deviation in deviations) / (len(values) - 1)


def report(folder):
    """The figure lines of one run folder's elements.dat; writes elements.json beside it for the calibration's
    records. A void calibration gives a line that says so and no cal_ratio, so only the calibrated-error row fails."""
    points = read_points(folder / "elements.dat")
    values = element_values(points)
    mean = sum(values) / len(values)
    variance = unit_variance(values)
    leftover = residuals(points, values)

    record = {
        "elements_na": values,
        "unit_current_na": mean,
        "unit_var_pct2": variance,
        "residual_na": leftover,
        "removal_code": REMOVAL_CODE,
        "points": [
            {"code": code, "disabled": disabled, "i_outp": currents[0], "i_outn": currents[1]}
            for (code, disabled), currents in sorted(points.items(), key=lambda item: (item[0][1], item[0][0]))
        ],
    }
    (folder / "elements.json").write_text(json.dumps(record, indent=1) + "\n")

    lines = [f"element_{element}_na = {value:.9g}" for element, value in enumerate(values)]
    lines.append(f"unit_current_na = {mean:.9g}")
    lines.append(f"unit_var_pct2 = {variance:.6g}")
    lines.append("largest disabled residual, nA: " + f"{max(abs(value) for value in leftover):.3g}")
    try:
        return lines + calibration.report(calibration.calibrate(values, leftover))
    except calibration.CalibrationError as error:
        return lines + [f"calibration void: {error}"]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("elements: SIGNOFF_DIR is not set, so the run folder is unknown", file=sys.stderr)
        return 1
    try:
        lines = report(Path(os.environ["SIGNOFF_DIR"]))
    except ERRORS as error:
        print(f"elements: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
