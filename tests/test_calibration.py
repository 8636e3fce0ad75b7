import json
import math

import numpy as np
import pytest

from sielay import calibration as cal

STEP = cal.FIELD_STEP


def ideal():
    return np.ones(cal.ELEMENTS)


def exact_words(values):
    values = np.asarray(values, dtype=float)
    return cal.code_levels(values) / values.mean()


# code levels and the ratio

def test_levels_of_ideal_dac():
    assert np.array_equal(cal.code_levels(ideal()), 2.0 * np.arange(16) - 15)
    assert np.array_equal(cal.code_error(ideal()), np.zeros(16))


def test_level_of_one_element():
    values = ideal()
    values[3] = 1.5
    levels = cal.code_levels(values)
    # off at codes 0 to 3, on from code 4
    assert levels[3] == -9 - 0.5
    assert levels[4] == -7 + 0.5
    assert levels[0] == -15.5 and levels[15] == 15.5


def test_ideal_dac_exact_table_corrects_to_zero_and_prints_no_ratio():
    words = exact_words(ideal())
    assert np.abs(cal.corrected_error(ideal(), words)).max() == 0
    assert math.isnan(cal.ratio(ideal(), words))


def test_one_element_off_with_exact_table_gives_zero():
    values = ideal()
    values[6] += 327 * STEP * 15 / 14
    words = exact_words(values)
    assert np.abs(cal.code_error(values)).max() > 0.004
    assert cal.ratio(values, words) == pytest.approx(0.0, abs=1e-9)


def test_table_off_by_known_count_gives_known_ratio():
    values = ideal()
    values[6] += 327 * STEP * 15 / 14
    words = exact_words(values)
    before = np.abs(cal.code_error(values)).max()
    for code in (0, 7, 15):
        shifted = words.copy()
        shifted[code] += 40 * STEP
        assert cal.ratio(values, shifted) == pytest.approx(40 * STEP / before, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_code_error_first_and_last(sign):
    # equal and opposite element errors at the two ends, in both orders, give the same maxima
    forward = ideal()
    forward[0], forward[14] = 1 + sign * 0.003, 1 - sign * 0.003
    backward = forward[::-1].copy()
    assert np.abs(cal.code_error(forward)).max() == pytest.approx(np.abs(cal.code_error(backward)).max())

    words = exact_words(forward)
    words[1] += 20 * STEP
    flipped = exact_words(backward)
    flipped[14] -= 20 * STEP
    assert cal.ratio(forward, words) == pytest.approx(cal.ratio(backward, flipped), rel=1e-6)


def test_ratio_takes_the_larger_of_unequal_maxima_in_both_orders():
    values = ideal()
    values[4] = 1.004
    base = exact_words(values)
    before = np.abs(cal.code_error(values)).max()
    for first, second in ((3, 11), (11, 3)):
        words = base.copy()
        words[first] += 10 * STEP
        words[second] -= 30 * STEP
        assert cal.ratio(values, words) == pytest.approx(30 * STEP / before, rel=1e-6)


def test_floor_of_ten_field_steps():
    # a raised and a lowered neighbour give |e(c)| = steps at code 8 alone
    for steps, printed in ((10.01, True), (9.99, False)):
        values = ideal()
        delta = steps * STEP / 2
        values[7] += delta
        values[8] -= delta
        assert np.abs(cal.code_error(values)).max() == pytest.approx(steps * STEP, rel=1e-6)
        assert (not math.isnan(cal.ratio(values, cal.ideal_levels()))) == printed


# the field

@pytest.mark.parametrize(
    "steps, flagged, kept",
    [(2047, False, 2047), (2048, True, 2047), (-2048, False, -2048), (-2049, True, -2048)],
)
def test_field_range(steps, flagged, kept):
    relative = np.zeros(15)
    relative[9] = steps * STEP
    fields, out_of_range = cal.fields(relative)
    assert fields[9] == kept
    assert out_of_range[9] == flagged
    assert out_of_range.sum() == flagged


def test_table_of_quantized_fields_is_within_a_step_of_exact():
    rng = np.random.default_rng(4)
    values = 1 + 0.002 * rng.standard_normal(15)
    values /= values.mean()
    steps, _ = cal.fields(values - values[0])
    assert np.abs(cal.table(steps) - exact_words(values)).max() < 15 * STEP


def test_table_span_is_thirty():
    relative = np.linspace(-0.01, 0.02, 15)
    relative -= relative[0]
    steps, _ = cal.fields(relative)
    words = cal.table(steps)
    assert words[15] - words[0] == pytest.approx(30.0)


# the idle-channel loop

def test_loop_averages_ideal_elements_to_the_offset():
    offsets = np.array([8.0] * 8 + [-8.0] * 8)
    removed = np.array(cal.PLUS + cal.MINUS)
    averages, histograms, crossings = cal.run_loop(ideal(), np.zeros(15), offsets, removed)
    assert np.abs(averages - (offsets + np.sign(offsets))).max() < 1e-7
    assert np.allclose(histograms.sum(axis=-1), 1.0)
    assert not crossings.any()


def test_removed_element_moves_the_average_by_its_value():
    values = ideal()
    values[2] = 1.01
    values /= values.mean()
    averages, _, _ = cal.run_loop(values, np.zeros(15), np.array([8.0, 8.0]), np.array([1, 2]))
    assert averages[1] - averages[0] == pytest.approx(values[2] - values[1], abs=2e-4)


def test_residual_enters_the_average():
    residuals = np.zeros(15)
    residuals[3] = 0.002
    clean, _, _ = cal.run_loop(ideal(), np.zeros(15), np.array([8.0]), np.array([3]))
    leaky, _, _ = cal.run_loop(ideal(), residuals, np.array([8.0]), np.array([3]))
    assert clean[0] - leaky[0] == pytest.approx(0.002, abs=1e-5)


def plain_loop(values, residuals, offsets, removed, cycles, seed):
    """The same loop one configuration at a time, its filter taps taken with np.tensordot on fresh arrays."""
    levels = []
    for offset, element in zip(offsets, removed):
        kept = values.copy()
        kept[element] = 0.0
        levels.append(cal.code_levels(kept) + residuals[element])
    levels = np.array(levels)
    feedback = cal.NTF_ZEROS[1:] - cal.NTF_POLES[1:]
    poles = cal.NTF_POLES[1:]
    weights = cal.triangle(cycles)
    dither = np.random.default_rng(seed).uniform(-cal.DITHER, cal.DITHER, size=(cycles, 1))
    on = np.tril(np.ones((cal.CODES, cal.ELEMENTS), dtype=bool), -1)
    errors = np.zeros((3, len(offsets)))
    shaped_past = np.zeros((3, len(offsets)))
    average = np.zeros(len(offsets))
    histogram = np.zeros((len(offsets), cal.CODES))
    crossings = np.zeros(len(offsets), dtype=int)
    for cycle in range(cycles):
        shaped = np.tensordot(feedback, errors, 1) - np.tensordot(poles, shaped_past, 1)
        loop_filter = offsets + shaped
        code = cal.quantize(loop_filter + dither[cycle])
        error = levels[np.arange(len(offsets)), code] - loop_filter
        errors = np.concatenate((error[None], errors[:2]))
        shaped_past = np.concatenate((shaped[None], shaped_past[:2]))
        average += weights[cycle] * (2.0 * code - cal.ELEMENTS)
        histogram += weights[cycle] * (code[:, None] == np.arange(cal.CODES))
        crossings += on[code, removed] != (offsets > 0)
    return average, histogram, crossings


@pytest.mark.parametrize("seed", [3, 20100])
def test_loop_equals_the_plain_loop_bit_for_bit(seed):
    rng = np.random.default_rng(seed)
    values = 1 + 0.004 * rng.standard_normal(15)
    residuals = 1e-5 * rng.standard_normal(15)
    offsets = np.array([4.0] * 8 + [-4.0] * 8)
    removed = np.array(cal.PLUS + cal.MINUS)
    found = cal.run_loop(values, residuals, offsets, removed, cycles=3000, seed=seed)
    expected = plain_loop(values, residuals, offsets, removed, 3000, seed)
    for got, want in zip(found, expected):
        assert np.array_equal(got, want)


def test_no_crossings_at_four_code_steps():
    rng = np.random.default_rng(11)
    values = 1 + 0.002 * rng.standard_normal((20, 15))
    offsets = np.array([8.0] * 8 + [-8.0] * 8)
    _, _, crossings = cal.run_loop(values, np.zeros((20, 15)), offsets, np.array(cal.PLUS + cal.MINUS))
    assert not crossings.any()


def test_offset_of_four_elements_switches_removed_ones():
    result = cal.calibrate(469.0 * ideal(), offset_steps=2)
    assert result.crossings.any()
    with pytest.raises(cal.CalibrationError, match="switched removed elements"):
        cal.report(result)


# the whole calibration

def test_loop_table_agrees_with_direct_solution():
    rng = np.random.default_rng(5)
    values = 469.0 * (1 + 0.0012 * rng.standard_normal(15))
    result = cal.calibrate(values)
    assert np.abs(result.steps - result.direct_steps).max() <= cal.FIELD_AGREEMENT
    assert np.abs(result.words - result.direct_words).max() < 2 * STEP
    assert result.ratio < 0.125


def test_fields_apart_from_the_direct_solution_void_the_measurement():
    rng = np.random.default_rng(5)
    result = cal.calibrate(469.0 * (1 + 0.0012 * rng.standard_normal(15)))
    assert cal.report(result)
    result.direct_steps = result.steps.copy()
    result.direct_steps[9] += cal.FIELD_AGREEMENT
    assert cal.report(result)
    result.direct_steps[9] += 1
    with pytest.raises(cal.CalibrationError, match="differ from the direct solution"):
        cal.report(result)


def test_ideal_elements_print_no_ratio():
    lines = cal.report(cal.calibrate(469.0 * ideal()))
    assert not any(line.startswith("cal_ratio =") for line in lines)
    assert any(line.startswith("no cal_ratio") for line in lines)


def test_short_resistor_saturates_and_fails_the_row():
    # rp of element 5 cut by a third: the element grows by 25 %, beyond the +-3.1 % field
    rng = np.random.default_rng(1)
    values = 469.0 * (1 + 0.0012 * rng.standard_normal(15))
    values[5] *= 1.25
    result = cal.calibrate(values)
    assert result.out_of_range.sum() >= 1
    assert result.ratio > 0.125


def test_monte_carlo_of_element_sets():
    # 1,000 seeded sets from 0.05 % to 0.2 % element sigma, every one in the field and under the row
    rng = np.random.default_rng(2010)
    sigma = np.repeat([0.0005, 0.001, 0.0015, 0.002], 250)[:, None]
    values = 1 + sigma * rng.standard_normal((1000, 15))
    values /= values.mean(axis=1, keepdims=True)
    offsets = np.array([8.0] * 8 + [-8.0] * 8)
    averages, histograms, crossings = cal.run_loop(values, np.zeros((1000, 15)), offsets, np.array(cal.PLUS + cal.MINUS))
    steps, out_of_range = cal.fields(cal.refined_errors(averages, histograms))
    ratios = cal.ratio(values, cal.table(steps))
    assert not crossings.any()
    assert not out_of_range.any()
    assert not np.isnan(ratios).any()
    assert ratios.max() < 0.125


# the command

def write(tmp_path, data):
    path = tmp_path / "elements.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_command_prints_ratio(tmp_path, capsys):
    rng = np.random.default_rng(8)
    values = list(469.0 * (1 + 0.0012 * rng.standard_normal(15)))
    assert cal.main([str(write(tmp_path, {"element_na": values, "residual_na": [0.0] * 15}))]) == 0
    out = capsys.readouterr().out
    assert "cal_ratio = " in out and "cal_out_of_range = 0" in out


@pytest.mark.parametrize(
    "data",
    [
        "{not json",
        {"residual_na": [0.0] * 15},
        {"element_na": [469.0] * 14},
        {"element_na": [469.0] * 14 + [float("nan")]},
        {"element_na": [469.0] * 14 + [-469.0]},
        {"element_na": [469.0] * 15, "residual_na": [0.0] * 3},
        {"element_na": ["a"] * 15},
    ],
    ids=["garbled", "no elements", "fourteen", "nan", "negative", "short residuals", "text"],
)
def test_command_refuses_bad_input(tmp_path, capsys, data):
    assert cal.main([str(write(tmp_path, data))]) == 1
    captured = capsys.readouterr()
    assert "cal_ratio" not in captured.out
    assert "calibration failed" in captured.err


def test_command_refuses_missing_file(tmp_path, capsys):
    assert cal.main([str(tmp_path / "absent.json")]) == 1
    assert "cal_ratio" not in capsys.readouterr().out
