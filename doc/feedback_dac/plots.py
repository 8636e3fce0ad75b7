import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

here = Path(__file__).resolve().parent
runs = here.parents[1] / "build" / "signoff" / "dac" / "spec" / "elements"
sys.path.insert(0, str(here.parents[1]))
from sielay import calibration  # noqa: E402


def samples(corner):
    found = {}
    for folder in sorted(runs.glob(f"{corner}_sample_*")):
        record = folder / "elements.json"
        if not record.is_file():
            sys.exit(f"{record} is missing; run signoff run signoff/dac.toml first")
        found[folder.name] = np.array(json.loads(record.read_text())["elements_na"])
    if len(found) != 40:
        sys.exit(f"expected 40 samples at {corner} under {runs}, found {len(found)}")
    return found


def main():
    # element deviations over every sample at tt
    values = samples("tt")
    deviations = np.concatenate([100 * (v / v.mean() - 1) for v in values.values()])
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.hist(deviations, bins=30, color="#4a6fa5")
    axes.set_xlabel("element deviation from the sample's mean, %")
    axes.set_ylabel("elements")
    axes.set_title(f"tt, 40 samples, {len(deviations)} elements, sigma {deviations.std(ddof=1):.3f} %")
    figure.tight_layout()
    figure.savefig(here / "element_deviation.png", dpi=100)

    # code error of the sample with the largest one, before and after calibration
    worst = max(values, key=lambda name: np.abs(calibration.code_error(values[name])).max())
    element_values = values[worst]
    record = json.loads((runs / worst / "elements.json").read_text())
    result = calibration.calibrate(element_values, record["residual_na"])
    codes = np.arange(calibration.CODES)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(codes, 100 * calibration.code_error(element_values), "o-", label="e(c), uncorrected")
    axes.plot(codes, 100 * calibration.corrected_error(element_values, result.words), "s-", label="after calibration")
    axes.set_xlabel("code c")
    axes.set_ylabel("code error, % of D")
    axes.set_title(f"{worst}, calibrated-error ratio {result.ratio:.3f}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(here / "code_error.png", dpi=100)
    print(f"wrote element_deviation.png and code_error.png from {runs} (worst sample {worst})")


if __name__ == "__main__":
    main()
