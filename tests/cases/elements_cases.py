from pathlib import Path

here = Path(__file__).resolve().parent

ELEMENTS = 15
REMOVAL_CODE = {k: 12 if k < 8 else 3 for k in range(ELEMENTS)}


def ramp(mean, step=0.1):
    """Elements spread evenly about a mean, in nA."""
    return [mean + step * (k - 7) for k in range(ELEMENTS)]


def spread(mean, deviation_pct):
    """Seven elements at +deviation, seven at -deviation and one at the mean, so the sample variance is deviation^2."""
    signs = [1 if k % 2 == 0 else -1 for k in range(ELEMENTS - 1)] + [0]
    return [mean * (1 + sign * deviation_pct / 100) for sign in signs]


def outlier(position, mean=469.0, excess=0.015):
    values = [mean] * ELEMENTS
    values[position] = mean * (1 + excess)
    return values


def differential(values, code, disabled=-1):
    """I(outp) - I(outn) in A: on elements add, off elements subtract, a disabled element gives nothing."""
    total = 0.0
    for k, value in enumerate(values):
        if k != disabled:
            total += value if k < code else -value
    return total * 1e-9


def rows(values):
    points = [(code, -1) for code in range(ELEMENTS + 1)] + [(REMOVAL_CODE[k], k) for k in range(ELEMENTS)]
    for code, disabled in points:
        difference = differential(values, code, disabled)

        # a common-mode current that moves with the code, which the differential must cancel
        common = 0.9e-9 + 0.05e-9 * code
        yield code, disabled, common + difference / 2, common - difference / 2


def text(values):
    lines = ["code disabled i_outp i_outn"]
    lines += ["".join(f"{value: .12e} " for value in row) for row in rows(values)]
    return "\n".join(lines) + "\n"


CASES = {
    "current_below_min": ramp(444.9),
    "current_above_min": ramp(445.1),
    "current_below_max": ramp(491.9),
    "current_above_max": ramp(492.1),
    "variance_below": spread(469.0, 0.1995),
    "variance_above": spread(469.0, 0.2005),
    "outlier_first": outlier(0),
    "outlier_last": outlier(ELEMENTS - 1),
}


def main(folder=here):
    for name, values in CASES.items():
        (folder / f"elements_{name}.dat").write_text(text(values))


if __name__ == "__main__":
    main()
