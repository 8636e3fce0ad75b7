"""Writes the constructed distortion.dat cases beside this file: python3 tests/cases/distortion/make.py

Each case is the 13-step, 41-point table that benches/distortion.sp writes: the differential output current of
step n is g_n v + c_n v^3 for the input v = 1.2 V cos(pi k / 40), so that its third harmonic is c_n A^3 / 4
against a fundamental of g_n A + 3 c_n A^3 / 4."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
STEPS, PHASES, AMPLITUDE = 12, 41, 1.2


def cubic_for(thd_db, slope):
    """c such that g v + c v^3 has the THD given, c > 0."""
    ratio = 10 ** (thd_db / 20)
    # c A^3 / 4 = ratio (g A + 3 c A^3 / 4)
    return ratio * slope * AMPLITUDE / (AMPLITUDE ** 3 / 4 * (1 - 3 * ratio))


def lines(thd=None, skip=(), order=1):
    thd = thd or {}
    out = ["# written by tests/cases/distortion/make.py", "step input i_outp i_outn"]
    for step in range(STEPS + 1):
        if step in skip:
            continue
        slope = 5e-6 * 10 ** (-1.5 * step / 20)
        cubic = cubic_for(thd[step], slope) if step in thd else 0.0
        phases = range(PHASES) if step % 2 == 0 else reversed(range(PHASES))
        for phase in phases:
            given = AMPLITUDE * math.cos(math.pi * phase / (PHASES - 1))
            current = slope * given + cubic * given ** 3
            out.append(f"{step} {given:.12e} {current / 2:.12e} {-current / 2:.12e}")
    return out


def write(name, body):
    (HERE / f"{name}.dat").write_text(body)


def main():
    quiet = {step: -140.0 for step in range(STEPS + 1)}
    write("inside", "\n".join(lines({**quiet, 6: -100.1})) + "\n")
    write("outside", "\n".join(lines({**quiet, 6: -99.9})) + "\n")
    write("worst_first", "\n".join(lines({**quiet, 0: -110.0})) + "\n")
    write("worst_last", "\n".join(lines({**quiet, 12: -110.0})) + "\n")
    write("missing_step", "\n".join(lines(quiet, skip=[4])) + "\n")
    garbled = lines(quiet)
    garbled[30] = garbled[30].replace("e", "q", 1)
    write("garbled", "\n".join(garbled) + "\n")
    whole = "\n".join(lines(quiet))
    write("truncated", whole[: len(whole) // 3])
    # one step's input off the full-scale sine
    off = lines(quiet)
    fields = off[10].split()
    fields[1] = f"{float(fields[1]) * 0.9:.12e}"
    off[10] = " ".join(fields)
    write("wrong_input", "\n".join(off) + "\n")


if __name__ == "__main__":
    main()
