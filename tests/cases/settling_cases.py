import math
from pathlib import Path

here = Path(__file__).resolve().parent

vdd = 1.8
delay, edge, period = 10e-9, 1e-9, 651e-9
edges = 5
element_current = {0: 234.4e-9, 7: 233.9e-9}
band = 1e-3

# time constant and designed settling time of every output that a case leaves alone
usual = (5e-9, 20e-9)


def crossings(count=edges):
    return [delay + edge / 2 + index * period / 2 for index in range(count)]


def grid(count=edges):
    """1 ns steps for 60 ns after every judged edge, 25 ns steps elsewhere."""
    marks = crossings(count)
    moments = {0.0}
    for index, start in enumerate(marks):
        stop = marks[index + 1] - edge / 2 if index + 1 < len(marks) else start + 10e-9
        fine = 60 if 2 <= index < count - 1 else 0
        steps = [start + step * 1e-9 for step in range(fine + 1)]
        steps += [steps[-1] + step * 25e-9 for step in range(1, 14)]
        moments |= {start - edge / 2, start - 1e-12, start + edge / 2, stop}
        moments |= {moment for moment in steps if moment < stop}
    return sorted({round(moment, 14) for moment in moments})


def data(moment, count=edges):
    level = 0.0
    for index, mark in enumerate(crossings(count)):
        share = min(max((moment - mark) / edge + 0.5, 0.0), 1.0)
        if share > 0:
            level = vdd * share if index % 2 == 0 else vdd * (1 - share)
    return level


def final(element, output, index, drift):
    """Settled own current after edge index, which is rising for even index."""
    sign = 1 if (output == "p") == (index % 2 == 0) else -1
    return sign * element_current[element] * (1 + drift * (index // 2))


def current(moment, element, output, shapes, drift, count=edges):
    marks = crossings(count)
    passed = [index for index, mark in enumerate(marks) if mark <= moment]
    if not passed:
        return final(element, output, 1, drift)
    index = passed[-1]
    settled = final(element, output, index, drift)
    direction = "rise" if index % 2 == 0 else "fall"
    tau, taken, *side = shapes.get((element, output, direction), usual)
    amplitude = band * abs(settled) * math.exp(taken / tau)
    if side == ["below"]:
        amplitude = -amplitude
    return settled + amplitude * math.exp(-(moment - marks[index]) / tau)


def write(folder, name, shapes=None, drift=0.0, elements=(0, 7), periods=2):
    shapes = shapes or {}
    count = 2 * periods + 1
    names = ["time", *(f"v(d_{element})" for element in elements),
             *(f"own{element}{output}" for element in elements for output in "pn")]
    lines = [" " + "  ".join(names)]
    for moment in grid(count):
        values = [moment, *(data(moment, count) for _ in elements)]
        values += [current(moment, element, output, shapes, drift, count) for element in elements for output in "pn"]
        lines.append(" " + "  ".join(f"{value:.9e}" for value in values))
    (folder / f"settling_{name}.txt").write_text("\n".join(lines) + "\n")


def main(folder=here):
    # one edge placed just inside and just outside 50 ns, time constant 10 ns
    write(folder, "rise_inside", {(0, "p", "rise"): (10e-9, 49.6e-9)})
    write(folder, "rise_outside", {(0, "p", "rise"): (10e-9, 50.4e-9)})
    write(folder, "fall_inside", {(7, "n", "fall"): (10e-9, 49.6e-9)})
    write(folder, "fall_outside", {(7, "n", "fall"): (10e-9, 50.4e-9)})

    # worst edge first and last in the order of elements and outputs
    spread = {(0, "p", "rise"): (8e-9, 31e-9), (0, "n", "rise"): (8e-9, 33e-9), (0, "p", "fall"): (8e-9, 29e-9),
              (0, "n", "fall"): (8e-9, 35e-9), (7, "p", "rise"): (8e-9, 30e-9), (7, "n", "rise"): (8e-9, 34e-9),
              (7, "p", "fall"): (8e-9, 32e-9), (7, "n", "fall"): (8e-9, 36e-9)}
    write(folder, "worst_first", spread | {(0, "p", "rise"): (8e-9, 42e-9)})
    write(folder, "worst_last", spread | {(7, "n", "fall"): (8e-9, 42e-9)})

    # a tail of 100 ns from half the element current still moves by about 4 band widths in the last 20 ns
    write(folder, "never", {(7, "p", "fall"): (100e-9, 621e-9)})

    # final values that move by 0.03 % a period, three tenths of the band
    write(folder, "drift", drift=3e-4)

    # element 0 alone, as after a code step of four, with its tail above or below the final value
    write(folder, "alone_above_inside", {(0, "p", "rise"): (10e-9, 49.6e-9)}, elements=(0,))
    write(folder, "alone_above_outside", {(0, "p", "rise"): (10e-9, 50.4e-9)}, elements=(0,))
    write(folder, "alone_below_inside", {(0, "n", "fall"): (10e-9, 49.6e-9, "below")}, elements=(0,))
    write(folder, "alone_below_outside", {(0, "n", "fall"): (10e-9, 50.4e-9, "below")}, elements=(0,))

    # element 0 alone over three periods, the last one judged
    write(folder, "alone_three_periods", {(0, "p", "rise"): (10e-9, 50.4e-9)}, elements=(0,), periods=3)


if __name__ == "__main__":
    main()
