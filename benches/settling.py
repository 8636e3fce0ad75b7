import math
import os
import re
import sys
from pathlib import Path

OUTPUTS = ("p", "n")
STARTUP_PERIODS = 1
JUDGED_PERIODS = 1
PERIODS = STARTUP_PERIODS + JUDGED_PERIODS
WINDOW = 20e-9
GUARD = 1e-9
BAND = 1e-3
PERIODIC_SHARE = 0.1
LEAST_CURRENT = 100e-9
WORDS = {"rise": "rising", "fall": "falling"}


class Unjudged(Exception):
    pass


def elements(names):
    """The elements whose own current is among the names, as own{k}p or own{k}n, in increasing order."""
    return sorted({int(found[1]) for name in names if (found := re.fullmatch(r"own(\d+)[pn]", name))})


def read(path):
    path = Path(path)
    if not path.is_file():
        raise Unjudged(f"{path} is missing, so the deck wrote no waveform")
    lines = path.read_text(errors="replace").split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise Unjudged(f"{path} is empty")

    names = lines[0].split()
    judged = elements(names)
    if not judged:
        raise Unjudged(f"{path}: the header names no element's own current (own0p and own0n with v(d_0), for example)")
    wanted = ["time", *(f"v(d_{element})" for element in judged),
              *(f"own{element}{output}" for element in judged for output in OUTPUTS)]
    if absent := [name for name in wanted if name not in names]:
        raise Unjudged(f"{path}: the header lacks {', '.join(absent)}")
    # a column under another name may be an element's own current whose name was garbled
    if others := [name for name in names if name not in wanted]:
        raise Unjudged(f"{path}: the header also names {', '.join(others)}, not an element's data or own current")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise Unjudged(f"{path}, line {number} is garbled or cut short: {line[:80]!r}")
        if rows and values[0] <= rows[-1][0]:
            raise Unjudged(f"{path}, line {number}: time does not increase")
        rows.append(values)
    if len(rows) < 2:
        raise Unjudged(f"{path} holds no waveform")

    columns = list(zip(*rows))
    return {name: columns[names.index(name)] for name in wanted}


def at(time, values, instant):
    """Linear interpolation of a sampled waveform."""
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    share = (instant - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def inside(time, start, stop):
    return [index for index, moment in enumerate(time) if start < moment < stop]


def mean(time, values, start, stop):
    points = [(start, at(time, values, start)),
              *((time[index], values[index]) for index in inside(time, start, stop)),
              (stop, at(time, values, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def edges(time, data):
    """50 % crossings of a data line, each with its direction."""
    threshold = (min(data) + max(data)) / 2
    found = []
    for index in range(1, len(time)):
        before, after = data[index - 1] - threshold, data[index] - threshold
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((moment, "rise" if after > before else "fall"))
    return found


def settle(time, current, edge, following):
    """Settling time after one edge, and the final value it settles to."""
    stop = following - GUARD
    final = mean(time, current, stop - WINDOW, stop)
    band = BAND * abs(final)
    points = [(edge, at(time, current, edge)),
              *((time[index], current[index]) for index in inside(time, edge, stop)),
              (stop, at(time, current, stop))]

    last = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        d0, d1 = v0 - final, v1 - final
        if abs(d1) > band:
            last = t1
        elif abs(d0) > band:
            bound = math.copysign(band, d0)
            last = t0 + (d0 - bound) / (d0 - d1) * (t1 - t0)
    if last is not None and last > stop - WINDOW:
        return None, final
    return (0.0 if last is None else last - edge), final


def judge(waveform, periods=PERIODS):
    """Settling times of the last period of a deck that runs the given number of periods, the ones before it
    bringing the circuit into its periodic state."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods <= JUDGED_PERIODS:
        raise Unjudged(f"a deck of {periods!r} periods leaves none to bring the circuit into its periodic state")
    count = 2 * periods + 1
    time = waveform["time"]
    judged = elements(waveform)
    if not judged:
        raise Unjudged("the waveform holds no element's own current")
    figures, finals = {}, {}
    for element in judged:
        crossings = edges(time, waveform[f"v(d_{element})"])
        if len(crossings) != count:
            raise Unjudged(f"d_{element} has {len(crossings)} edges where the deck makes {count}, so the waveform is cut short")

        # the period before the judged ones gives its final values to the periodic-state check
        first = 2 * (periods - JUDGED_PERIODS)
        for index in range(first - 2, count - 1):
            edge, direction = crossings[index]
            for output in OUTPUTS:
                name = f"element {element} out{output}, {WORDS[direction]} edge at {edge * 1e9:.1f} ns"
                taken, final = settle(time, waveform[f"own{element}{output}"], edge, crossings[index + 1][0])
                key = (element, output, direction)
                finals.setdefault(key, []).append(final)
                if index < first:
                    continue
                if taken is None:
                    raise Unjudged(f"{name}: still outside 0.1 % of its final value {final * 1e9:.3f} nA "
                                   f"in the last {WINDOW * 1e9:.0f} ns before the next edge, so it never settles")
                figures.setdefault(key, []).append(taken)

    # element direction and size
    for (element, output, direction), values in finals.items():
        sign = 1 if (output == "p") == (direction == "rise") else -1
        if min(sign * value for value in values) < LEAST_CURRENT:
            raise Unjudged(f"element {element} out{output} settles to {values[-1] * 1e9:.3f} nA after its {WORDS[direction]} edges, "
                           f"where an element steers about {sign * 234:+d} nA; the toggling and disabled dacs do not differ as they should")

    # periodic state
    for (element, output, direction), values in finals.items():
        spread = max(values) - min(values)
        if spread > PERIODIC_SHARE * BAND * min(map(abs, values)):
            raise Unjudged(f"element {element} out{output}: the final values after its {WORDS[direction]} edges differ by "
                           f"{spread * 1e12:.1f} pA from one period to the next, more than a tenth of the band, "
                           "so the circuit has not reached its periodic state")
    return figures, finals


def report(figures, finals):
    judged = sorted({element for element, _, _ in figures})
    lines = [f"settle_ns = {1e9 * max(max(values) for values in figures.values()):.3f}"]
    for element in judged:
        for direction in ("rise", "fall"):
            worst = max(max(figures[element, output, direction]) for output in OUTPUTS)
            lines.append(f"settle_e{element}_{direction}_ns = {1e9 * worst:.3f}")
    for element in judged:
        own = [abs(value) for key, values in finals.items() if key[0] == element for value in values]
        lines.append(f"own_current_e{element}_na = {1e9 * sum(own) / len(own):.3f}")
    return lines


def main(arguments):
    periods = PERIODS
    if arguments[:1] == ["--periods"] and len(arguments) > 1:
        if not arguments[1].isdigit():
            sys.exit(f"settling.py: --periods takes a whole number, not {arguments[1]!r}")
        periods, arguments = int(arguments[1]), arguments[2:]
    if len(arguments) > 1 or arguments[:1] == ["--periods"]:
        sys.exit("usage: settling.py [--periods N] [WAVEFORM]")
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "settling.txt"
    else:
        sys.exit("settling.py: give the waveform file, or run it from signoff with SIGNOFF_DIR set")
    try:
        lines = report(*judge(read(path), periods))
    except Unjudged as error:
        sys.exit(f"settling.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
