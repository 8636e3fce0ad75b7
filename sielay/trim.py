"""Trim tables: the trim word that one attenuator part takes at each step, as the steps bench chooses them.

A table is a CSV file: lines that start with # are comments, then the header step,word and one line per step."""

from pathlib import Path

HEADER = ("step", "word")


class TrimError(ValueError):
    pass


def _whole(text, path, number, field):
    try:
        value = int(text)
    except ValueError:
        raise TrimError(f"{path}: line {number}: {field} {text!r} is not a whole number") from None
    return value


def read(path, steps, words):
    """{step: word} for steps 0 to steps, every word in range(words); anything else is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise TrimError(f"{path}: cannot be read ({error.strerror or error})") from None
    if not text.endswith("\n"):
        raise TrimError(f"{path}: does not end with a newline, so it was cut off")

    table = {}
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if tuple(fields) != HEADER:
                raise TrimError(f"{path}: line {number}: the header must be {','.join(HEADER)}")
            header = fields
            continue
        if len(fields) != 2:
            raise TrimError(f"{path}: line {number}: {line!r} is not step,word")
        step = _whole(fields[0], path, number, "step")
        word = _whole(fields[1], path, number, "word")
        if not 0 <= step <= steps:
            raise TrimError(f"{path}: line {number}: step {step} is outside 0 to {steps}")
        if not 0 <= word < words:
            raise TrimError(f"{path}: line {number}: word {word} of step {step} is outside 0 to {words - 1}")
        if step in table:
            raise TrimError(f"{path}: line {number}: step {step} is given twice")
        table[step] = word
    if header is None:
        raise TrimError(f"{path}: no header {','.join(HEADER)}")
    missing = [step for step in range(steps + 1) if step not in table]
    if missing:
        raise TrimError(f"{path}: no word for step {', '.join(str(step) for step in missing)}")
    return table


def text(table, comment):
    lines = [f"# {comment}", ",".join(HEADER)]
    lines += [f"{step},{word}" for step, word in sorted(table.items())]
    return "\n".join(lines) + "\n"
