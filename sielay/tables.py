"""Tables that an ngspice deck writes with echo and wrdata: comment lines (#), a header, then one line of numbers per point;
and the figures that a run prints, one name = value line each."""

import math
import re
from dataclasses import dataclass
from pathlib import Path


FIGURE = re.compile(r"^(\w+) = (.*?)\s*$")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    fields: tuple[str, ...]
    values: tuple[float, ...]


def number(text, field, line_number):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"line {line_number}: {field} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"line {line_number}: {field} is {text}")
    return value


def whole(text, field, line_number):
    value = number(text, field, line_number)
    if value != int(value):
        raise TableError(f"line {line_number}: {field} {text} is not a whole number")
    return int(value)


def read(path, header):
    """The rows under the header, in file order, each with its line number, its fields and their finite values."""
    path = Path(path)
    header = tuple(header)
    if not path.is_file():
        raise TableError(f"{path} is missing; the deck did not write its table")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{path} cannot be read ({error.strerror or error})") from None
    if not text:
        raise TableError(f"{path} is empty")

    # split on newlines alone, so that the line numbers are those an editor shows
    lines = text.split("\n")
    if lines[-1]:
        raise TableError(f"{path}: line {len(lines)} does not end with a newline, so the file was cut off")
    lines.pop()

    # comment lines
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    if first == len(lines):
        raise TableError(f"{path}: line {first}: the file ends before the header '{' '.join(header)}'")

    # header
    found = tuple(lines[first].split())
    if found != header:
        raise TableError(f"{path}: line {first + 1}: the first line must be '{' '.join(header)}' after any comment "
                         f"lines, not '{' '.join(found)}'")

    # points
    rows = []
    for line_number, line in enumerate(lines[first + 1:], start=first + 2):
        fields = tuple(line.split())
        if len(fields) != len(header):
            raise TableError(f"{path}: line {line_number}: {len(fields)} fields where {len(header)} are expected")
        try:
            values = tuple(number(text, name, line_number) for text, name in zip(fields, header))
        except TableError as error:
            raise TableError(f"{path}: {error}") from None
        rows.append(Row(line_number, fields, values))
    return rows


def figures(text, names, where):
    """The named figures of a run's output, each printed once as a finite number."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise TableError(f"{where}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise TableError(f"{where}: {name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise TableError(f"{where}: {name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)} in the output")
    return found
