import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ELEMENTS = 15
CODES = ELEMENTS + 1

# NTF of the third-order loop, equation 2.1 of Optimization of Power Consumption of a 15 bit
# Audio Continuous Time Delta-Sigma Modulator, section 2.1
NTF_ZEROS = np.poly([1.0, *np.roots([1.0, -1.994, 1.0])]).real
NTF_POLES = np.poly([0.3556, *np.roots([1.0, -0.6603, 0.304])]).real

CYCLES = 2**14
SEED = 20100
# uniform dither of half a code step; less leaves idle tones that make the averages depend on the pattern
DITHER = 1.0
OFFSET_STEPS = 4

# element errors relative to element 0, in a 12-bit signed field of 2^-16 D
FIELD_BITS = 12
FIELD_STEP = 2.0**-16
FIELD_LEAST = -(2 ** (FIELD_BITS - 1))
FIELD_MOST = 2 ** (FIELD_BITS - 1) - 1
FLOOR_STEPS = 10

# removals: elements 0 to 7 stay on at +4 code steps, 7 to 14 stay off at -4
PLUS = tuple(range(0, 8))
MINUS = tuple(range(7, 15))

# the loop's fields may differ from the direct solution's by one rounding
FIELD_AGREEMENT = 1
REFINEMENTS = 3


class CalibrationError(ValueError):
    pass


def ideal_levels():
    return 2.0 * np.arange(CODES) - ELEMENTS


def code_levels(values):
    """L(c): the on elements minus the off elements, thermometer order, for c = 0 to 15."""
    values = np.asarray(values, dtype=float)
    on = np.tril(np.ones((CODES, ELEMENTS)), -1)
    signs = 2.0 * on - 1.0
    return values @ signs.T


def code_error(values):
    values = np.asarray(values, dtype=float)
    mean = values.mean(axis=-1, keepdims=True)
    return code_levels(values) / mean - ideal_levels()


def quantize(values):
    """Code whose ideal level 2c - 15 lies nearest to each value."""
    return np.clip(np.floor((values + CODES) / 2.0), 0, ELEMENTS).astype(int)


def triangle(count):
    weights = np.minimum(np.arange(1, count + 1), np.arange(count, 0, -1)).astype(float)
    return weights / weights.sum()


def run_loop(values, residuals, offsets, removed, cycles=CYCLES, seed=SEED):
    """Idle-channel averages of the modulator's digital output, one per configuration.

    values and residuals are in units of the mean element, shaped (..., 15); offsets (in
    units of D) and removed have one entry per configuration. Returns the triangular-window
    averages in units of D, the same window's code histograms and the number of cycles
    whose code would have switched the removed element.
    """
    values = np.asarray(values, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    removed = np.asarray(removed, dtype=int)
    shape = values.shape[:-1] + offsets.shape

    # levels of every configuration, the removed element giving its residual at every code
    kept = np.broadcast_to(values[..., None, :], shape + (ELEMENTS,)).copy()
    np.put_along_axis(kept, np.broadcast_to(removed, shape)[..., None], 0.0, -1)
    residual = residuals[..., removed]
    levels = code_levels(kept) + residual[..., None]

    # error-feedback form of the loop: the quantizer sees u + (NTF - 1) e
    feedback = NTF_ZEROS[1:] - NTF_POLES[1:]
    poles = NTF_POLES[1:]
    errors = np.zeros((3,) + shape)
    shaped_past = np.zeros((3,) + shape)
    weights = triangle(cycles)
    average = np.zeros(shape)
    histogram = np.zeros(shape + (CODES,))
    crossings = np.zeros(shape, dtype=int)
    # one dither sequence for every configuration, so their code histograms move together
    dither = np.random.default_rng(seed).uniform(-DITHER, DITHER, size=(cycles,) + shape[:-1] + (1,))
    on = np.tril(np.ones((CODES, ELEMENTS), dtype=bool), -1)
    expected = offsets > 0
    flat = levels.reshape(-1, CODES)
    rows = np.arange(flat.shape[0])

    # the three past values are shifted in place and the taps applied with the (1, 3) by (3, n) np.dot that
    # np.tensordot makes of them, so every sum is formed as before at a fraction of the call overhead
    feedback_row = feedback.reshape(1, 3)
    poles_row = poles.reshape(1, 3)
    errors_2d = errors.reshape(3, -1)
    shaped_2d = shaped_past.reshape(3, -1)
    error_flat = np.empty(flat.shape[0])
    histogram_flat = histogram.reshape(-1, CODES)
    for cycle in range(cycles):
        shaped = (np.dot(feedback_row, errors_2d) - np.dot(poles_row, shaped_2d)).reshape(shape)
        # the dither stays out of e, so the loop shapes it with the quantization error
        loop_filter = offsets + shaped
        code = np.minimum(np.maximum(np.floor((loop_filter + dither[cycle] + CODES) / 2.0), 0), ELEMENTS).astype(int)
        code_flat = code.reshape(-1)
        np.subtract(flat[rows, code_flat], loop_filter.reshape(-1), out=error_flat)
        errors_2d[2] = errors_2d[1]
        errors_2d[1] = errors_2d[0]
        errors_2d[0] = error_flat
        shaped_2d[2] = shaped_2d[1]
        shaped_2d[1] = shaped_2d[0]
        shaped_2d[0] = shaped.reshape(-1)
        average += weights[cycle] * (2.0 * code - ELEMENTS)
        histogram_flat[rows, code_flat] += weights[cycle]
        crossings += on[code, removed] != expected
    return average, histogram, crossings


def measured_differences(averages):
    """D_k+1 - D_k for k = 0 to 13 from the 16 averages (equations 6.1 and 6.2)."""
    averages = np.asarray(averages, dtype=float)
    plus, minus = averages[..., : len(PLUS)], averages[..., len(PLUS):]
    return np.concatenate((np.diff(plus, axis=-1), -np.diff(minus, axis=-1)), axis=-1)


def relative_errors(differences):
    """Each element's error relative to element 0 from the successive differences."""
    differences = np.asarray(differences, dtype=float)
    return np.concatenate((np.zeros(differences.shape[:-1] + (1,)), np.cumsum(differences, axis=-1)), axis=-1)


def refined_errors(averages, histograms, refinements=REFINEMENTS):
    """Relative element errors, with each average corrected by its own code histogram.

    An average carries the code errors of the codes that its window used, and that mix
    differs a little between removals. The histograms are counted beside the averages, so
    the estimate of the code errors from one pass corrects the averages of the next.
    """
    relative = relative_errors(measured_differences(averages))
    for _ in range(refinements):
        estimate = 1.0 + relative - relative.mean(axis=-1, keepdims=True)
        code_errors = code_levels(estimate) - ideal_levels()
        corrected = averages + np.einsum("...rc,...c->...r", histograms, code_errors)
        relative = relative_errors(measured_differences(corrected))
    return relative


def fields(relative):
    """Relative element errors in field steps, saturated, and the out-of-range flags."""
    steps = np.rint(np.asarray(relative, dtype=float) / FIELD_STEP)
    out_of_range = (steps < FIELD_LEAST) | (steps > FIELD_MOST)
    return np.clip(steps, FIELD_LEAST, FIELD_MOST).astype(int), out_of_range


def table(steps):
    """w(c) from the element fields: the estimated levels, scaled so that w(15) - w(0) = 30 (equation 6.3)."""
    relative = np.asarray(steps, dtype=float) * FIELD_STEP
    first = 1.0 - relative.mean(axis=-1, keepdims=True)
    return code_levels(first + relative)


def corrected_error(values, words):
    values = np.asarray(values, dtype=float)
    return code_levels(values) / values.mean(axis=-1, keepdims=True) - np.asarray(words, dtype=float)


def ratio(values, words):
    """Largest corrected code error over the largest code error, both magnitudes; None under the floor."""
    before = np.abs(code_error(values)).max(axis=-1)
    after = np.abs(corrected_error(values, words)).max(axis=-1)
    meaningful = before >= FLOOR_STEPS * FIELD_STEP
    with np.errstate(divide="ignore", invalid="ignore"):
        result = np.where(meaningful, after / np.where(meaningful, before, 1.0), np.nan)
    return result


def direct_table(values, residuals=None):
    """The same table solved from the element values and residuals with numpy.linalg.solve.

    The ideal averages are the offset plus or minus the removed element less its residual,
    so this solution differs from the loop's only by the loop's own errors.
    """
    values = np.asarray(values, dtype=float)
    mean = values.mean()
    values = values / mean
    residuals = np.zeros(ELEMENTS) if residuals is None else np.asarray(residuals, dtype=float) / mean
    removed = np.array(PLUS + MINUS)
    sign = np.array([1.0] * len(PLUS) + [-1.0] * len(MINUS))
    differences = measured_differences(sign * values[removed] - residuals[removed])

    # unknowns E_1 .. E_14 relative to element 0, with E_k+1 - E_k from equations 6.1 and 6.2
    matrix = np.eye(ELEMENTS - 1) - np.eye(ELEMENTS - 1, k=-1)
    relative = np.linalg.solve(matrix, differences)
    steps, out_of_range = fields(np.concatenate(([0.0], relative)))
    return table(steps), steps, out_of_range


@dataclass
class Result:
    averages: np.ndarray
    crossings: np.ndarray
    steps: np.ndarray
    out_of_range: np.ndarray
    words: np.ndarray
    direct_steps: np.ndarray
    direct_words: np.ndarray
    ratio: float | None


def calibrate(values, residuals=None, cycles=CYCLES, seed=SEED, offset_steps=OFFSET_STEPS):
    """The three steps on one element set (in any unit), with the idle-channel loop."""
    values = np.asarray(values, dtype=float)
    if values.shape != (ELEMENTS,):
        raise CalibrationError(f"expected {ELEMENTS} element values, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise CalibrationError("element values must be finite and positive")
    residuals = np.zeros(ELEMENTS) if residuals is None else np.asarray(residuals, dtype=float)
    if residuals.shape != (ELEMENTS,) or not np.all(np.isfinite(residuals)):
        raise CalibrationError(f"expected {ELEMENTS} finite residuals")

    mean = values.mean()
    offsets = np.array([2.0 * offset_steps] * len(PLUS) + [-2.0 * offset_steps] * len(MINUS))
    removed = np.array(PLUS + MINUS)
    averages, histograms, crossings = run_loop(values / mean, residuals / mean, offsets, removed, cycles, seed)
    steps, out_of_range = fields(refined_errors(averages, histograms))
    words = table(steps)
    direct_words, direct_steps, _ = direct_table(values, residuals)
    figure = ratio(values, words)
    return Result(
        averages, crossings, steps, out_of_range, words, direct_steps, direct_words, None if np.isnan(figure) else float(figure)
    )


def report(result):
    """Figure lines for a bench log; raises when the measurement is void."""
    lines = []
    if result.crossings.any():
        which = [int(k) for k, count in zip(PLUS + MINUS, result.crossings) if count]
        raise CalibrationError(f"the loop switched removed elements {which}, so their averages are void")
    disagree = int(np.abs(result.steps - result.direct_steps).max())
    if disagree > FIELD_AGREEMENT:
        raise CalibrationError(f"the loop's element fields differ from the direct solution's by {disagree} steps")
    lines.append(f"cal_out_of_range = {int(result.out_of_range.sum())}")
    if result.ratio is None:
        lines.append(f"no cal_ratio: the largest code error is under {FLOOR_STEPS} field steps of 2^-16 D")
    else:
        lines.append(f"cal_ratio = {result.ratio:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielay.calibration")
    parser.add_argument("elements", type=Path, help="JSON with element_na (15 values) and residual_na (15 values)")
    args = parser.parse_args(argv)
    try:
        data = json.loads(args.elements.read_text())
        values = data["element_na"]
        residuals = data.get("residual_na")
        for line in report(calibrate(values, residuals)):
            print(line)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
