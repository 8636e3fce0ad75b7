import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sielay import calibration  # noqa: E402

SETS = 5000
SIGMA = 0.0012
BATCH = 1000


def ratios(refinements):
    offsets = np.array([2.0 * calibration.OFFSET_STEPS] * len(calibration.PLUS) + [-2.0 * calibration.OFFSET_STEPS] * len(calibration.MINUS))
    removed = np.array(calibration.PLUS + calibration.MINUS)
    found = []
    for batch in range(SETS // BATCH):
        rng = np.random.default_rng(100 + batch)
        values = 1 + SIGMA * rng.standard_normal((BATCH, calibration.ELEMENTS))
        values /= values.mean(axis=1, keepdims=True)
        averages, histograms, crossings = calibration.run_loop(values, np.zeros_like(values), offsets, removed, seed=batch)
        if crossings.any():
            sys.exit("a removed element was switched; the study is void")
        steps, _ = calibration.fields(calibration.refined_errors(averages, histograms, refinements))
        found.append(calibration.ratio(values, calibration.table(steps)))
    return np.concatenate(found)


def main():
    print(f"{SETS} element sets at {100 * SIGMA:g} % sigma, {calibration.CYCLES} cycles per removal")
    print("refinements  worst   99.9 %  99 %    median  over 0.125")
    for refinements in (0, calibration.REFINEMENTS):
        found = ratios(refinements)
        print(
            f"{refinements:<12d} {found.max():.4f}  {np.percentile(found, 99.9):.4f}  {np.percentile(found, 99):.4f}  "
            f"{np.median(found):.4f}  {(found > 0.125).sum()}"
        )


if __name__ == "__main__":
    main()
