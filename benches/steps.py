import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sielay import attenuator, characterise, kitmodel, request, tables, trim  # noqa: E402

SPEC = Path("specs/attenuator.yaml")
HEADER = ["step", "word", "input", "i_inp", "i_inn", "i_outp", "i_outn"]

# two words whose steps lie this close in their distance from step_db count as equally near
TIE_DB = 1e-9


class DataError(Exception):
    pass


# what a run with bad data or a bad request raises
ERRORS = (DataError, tables.TableError, request.RequestError, characterise.CharacterisationError, kitmodel.ModelError)


def read_points(path, steps, words):
    """{(step, word, sign): (input, i_inp, i_inn, i_outp, i_outn)}, every setting at both signs of the input exactly once."""
    points = {}
    for row in tables.read(path, HEADER):
        line_number = row.line
        step = tables.whole(row.fields[0], "step", line_number)
        word = tables.whole(row.fields[1], "word", line_number)
        values = row.values[2:]
        if not 0 <= step <= steps:
            raise DataError(f"line {line_number}: step {step} is outside 0 to {steps}")
        if word not in words:
            raise DataError(f"line {line_number}: word {word} is outside 0 to {words[-1]}")
        if values[0] == 0:
            raise DataError(f"line {line_number}: the input is 0 V, so the point has no sign")
        key = (step, word, 1 if values[0] > 0 else -1)
        if key in points:
            raise DataError(f"line {line_number}: step {step}, word {word} at this sign of the input appears twice")
        points[key] = values

    for step in range(steps + 1):
        for word in words:
            for sign in (1, -1):
                if (step, word, sign) not in points:
                    where = "positive" if sign > 0 else "negative"
                    raise DataError(f"{path} has no point for step {step}, word {word} at the {where} input")
    return points


def levels(points, steps, words):
    """{(step, word): dB} of the differential output current per volt of differential input."""
    found = {}
    for step in range(steps + 1):
        for word in words:
            high, low = points[step, word, 1], points[step, word, -1]
            slope = ((high[3] - high[4]) - (low[3] - low[4])) / (high[0] - low[0])
            if slope == 0:
                raise DataError(f"step {step}, word {word} passes no current")
            found[step, word] = 20 * math.log10(abs(slope))
    return found


def errors(found, chosen, step_db):
    """Signed error of each step from step_db, step 1 first."""
    return [found[step - 1, chosen[step - 1]] - found[step, chosen[step]] - step_db for step in range(1, len(chosen))]


def choose(found, steps, words, step_db):
    """Each step's word, the one whose step from the word before is nearest step_db; of two equally near (within
    TIE_DB), the lower. Every word is tried for step 0, and the chain whose worst error is least is kept, of two
    equal chains the one that starts at the lower word."""
    def distance(step, before, word):
        return round(abs(found[step - 1, before] - found[step, word] - step_db) / TIE_DB)

    best = None
    for start in words:
        chosen = [start]
        for step in range(1, steps + 1):
            chosen.append(min(words, key=lambda word: (distance(step, chosen[-1], word), word)))
        worst = round(max(abs(error) for error in errors(found, chosen, step_db)) / TIE_DB)
        if best is None or worst < best[0]:
            best = (worst, chosen)
    return best[1]


def input_resistance_kohm(points, word):
    """Each side's resistance at step 0 from its own input's slope, p side first."""
    high, low = points[0, word, 1], points[0, word, -1]
    swing = (high[0] - low[0]) / 2
    return [swing / abs(high[index] - low[index]) / 1e3 for index in (1, 2)]


def report(folder):
    """The figure lines of one run folder's steps.dat; writes trim.csv and steps.json beside it."""
    spec = request.load(SPEC)
    switch = spec.tap_switch
    finger, _ = characterise.finger_ron(switch.device, switch.finger_w, switch.l, folder / "characterise")
    words = list(attenuator.words(spec))
    points = read_points(folder / "steps.dat", spec.steps, words)
    found = levels(points, spec.steps, words)

    nominal = attenuator.nominal_word(spec, finger)
    untrimmed = errors(found, [nominal] * (spec.steps + 1), spec.step_db)
    chosen = choose(found, spec.steps, words, spec.step_db)
    trimmed = errors(found, chosen, spec.step_db)
    resistance = input_resistance_kohm(points, chosen[0])

    where = f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}"
    (folder / "trim.csv").write_text(trim.text(dict(enumerate(chosen)), f"trim words chosen by benches/steps.py, {where}"))
    record = {"levels_db": {f"{step},{word}": value for (step, word), value in found.items()}, "nominal_word": nominal,
              "untrimmed_db": untrimmed, "chosen": chosen, "trimmed_db": trimmed, "r0_kohm": resistance}
    (folder / "steps.json").write_text(json.dumps(record, indent=1) + "\n")

    lines = [f"trim_word_{step} = {word}" for step, word in enumerate(chosen)]
    for step, (before, after) in enumerate(zip(untrimmed, trimmed), start=1):
        lines.append(f"step_{step}_untrimmed_db = {before:.6g}")
        lines.append(f"step_{step}_trimmed_db = {after:.6g}")
    lines.append(f"untrimmed_step_error_db = {max(abs(value) for value in untrimmed):.6g}")
    lines.append(f"step_error_db = {max(abs(value) for value in trimmed):.6g}")
    lines += [f"r0_kohm = {value:.6g}" for value in resistance]
    return lines


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("steps: SIGNOFF_DIR is not set, so the run folder is unknown", file=sys.stderr)
        return 1
    try:
        lines = report(Path(os.environ["SIGNOFF_DIR"]))
    except ERRORS as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
