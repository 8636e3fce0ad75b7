"""Writes the constructed steps.dat cases beside this file: python3 tests/cases/steps/make.py

Each case is a 13-step, 8-word table as benches/steps.sp writes it, made from a level in dB for every step and
word: the differential output current is that level's slope times the input, plus a constant offset."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
STEPS, WORDS, DB = 12, 8, 1.5
INPUT = 0.6
R0 = 200e3
OFFSET = 3e-10


def level(deviation=None, trim=None):
    """{(step, word): dB}, step n at -1.5 n dB plus its deviation, and a word's own shift where trim gives one."""
    deviation = deviation or {}
    trim = trim or {}
    return {(step, word): -DB * step + deviation.get(step, 0.0) + trim.get((step, word), 0.0) - 114.0
            for step in range(STEPS + 1) for word in range(WORDS)}


def lines(levels, skip=()):
    out = ["# written by tests/cases/steps/make.py", "step word input i_inp i_inn i_outp i_outn"]
    for step in range(STEPS + 1):
        for word in range(WORDS):
            if (step, word) in skip:
                continue
            slope = 10 ** (levels[step, word] / 20)
            for sign in (1, -1):
                given = sign * INPUT
                current = slope * given / 2
                side = given / 2 / R0
                out.append(f"{step} {word} {given:.12e} {-side:.12e} {side:.12e} {current + OFFSET:.12e} "
                           f"{-current + OFFSET:.12e}")
    return out


def write(name, text):
    (HERE / f"{name}.dat").write_text(text)


def main():
    flat = {(step, word): 0.0 for step in range(STEPS + 1) for word in range(WORDS)}
    assert flat
    # step 3 of a part that no word trims: 0.0499 dB short, then 0.0499 dB long at step 4
    write("inside", "\n".join(lines(level({3: 0.0499}))) + "\n")
    write("outside", "\n".join(lines(level({3: 0.0501}))) + "\n")
    # the worst step first, then last
    write("worst_first", "\n".join(lines(level({0: 0.03}))) + "\n")
    write("worst_last", "\n".join(lines(level({12: -0.03}))) + "\n")
    # step 1: words 2 and 4 each 0.01 dB from 1.5 dB, the others 0.5 dB off
    tie = {(1, word): 0.5 for word in range(WORDS)}
    tie[1, 2], tie[1, 4] = -0.01, 0.01
    write("tie", "\n".join(lines(level(trim=tie))) + "\n")
    # tap 2 of a part 0.08 dB high, each word taking 0.01 dB off it: step 2 is 0.06 dB short at word 2, and
    # word 7 brings steps 2 and 3 within 0.01 dB
    trims = {(2, word): -0.01 * word for word in range(WORDS)}
    write("trimmed", "\n".join(lines(level({2: 0.08}, trims))) + "\n")
    # broken files
    write("missing_step", "\n".join(lines(level(), skip=[(7, word) for word in range(WORDS)])) + "\n")
    garbled = lines(level())
    garbled[40] = garbled[40].replace("e-", "x-", 1)
    write("garbled", "\n".join(garbled) + "\n")
    truncated = "\n".join(lines(level()))
    write("truncated", truncated[: len(truncated) // 2])


if __name__ == "__main__":
    main()
