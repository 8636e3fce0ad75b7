import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

here = Path(__file__).resolve().parent
runs = here.parents[1] / "build" / "signoff" / "dac" / "spec" / "elements"
settling_runs = here.parents[1] / "build" / "signoff" / "dac.sim.settling" / "spec" / "settling"
sys.path.insert(0, str(here.parents[1]))
sys.path.insert(0, str(here.parents[1] / "benches"))
from sielay import calibration  # noqa: E402
import settling  # noqa: E402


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


def settling_plot():
    """The own current of the toggled elements around both edges, at the corner with the longest settling."""
    judged = {}
    for folder in sorted(settling_runs.glob("*")):
        path = folder / "settling.txt"
        if not path.is_file():
            sys.exit(f"{path} is missing; run signoff sim signoff/dac.toml settling first")
        waveform = settling.read(path)
        figures, finals = settling.judge(waveform)
        judged[folder.name] = (waveform, figures, finals)
    if len(judged) != 7:
        sys.exit(f"expected the seven corners under {settling_runs}, found {len(judged)}")
    corner = max(judged, key=lambda name: max(map(max, judged[name][1].values())))
    waveform, figures, finals = judged[corner]
    time = np.array(waveform["time"])
    crossings = settling.edges(waveform["time"], waveform["v(d_0)"])
    # the judged period follows the start-up period
    judged_edges = crossings[2 * settling.STARTUP_PERIODS:2 * settling.STARTUP_PERIODS + 2]
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.5), sharey=True)
    for panel, (edge, direction) in zip(panels, judged_edges):
        window = (time > edge - 5e-9) & (time < edge + 80e-9)
        for element in settling.ELEMENTS:
            for output in settling.OUTPUTS:
                final = finals[element, output, direction][-1]
                own = np.array(waveform[f"own{element}{output}"])
                deviation = (own[window] - final) / abs(final) * 100
                taken = figures[element, output, direction][-1]
                panel.plot(1e9 * (time[window] - edge), deviation,
                           label=f"element {element} out{output}, {1e9 * taken:.1f} ns")
        panel.axhline(100 * settling.BAND, color="k", linestyle="--", linewidth=0.8)
        panel.axhline(-100 * settling.BAND, color="k", linestyle="--", linewidth=0.8)
        panel.axvline(50, color="r", linewidth=0.8)
        panel.set_ylim(-0.5, 0.5)
        panel.set_xlabel(f"time after the {settling.WORDS[direction]} edge, ns")
        panel.legend(fontsize=7)
    panels[0].set_ylabel("own current less its final value, % of it")
    figure.suptitle(f"{corner}, second period: settle_ns {1e9 * max(map(max, figures.values())):.2f}, "
                    "band 0.1 % dashed, row 50 ns red")
    figure.tight_layout()
    figure.savefig(here / "settling.png", dpi=100)
    print(f"wrote settling.png from {settling_runs / corner}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["elements"], ["settling"]):
        sys.exit("usage: plots.py [elements | settling]")
    if sys.argv[1:] != ["settling"]:
        main()
    if sys.argv[1:] != ["elements"]:
        settling_plot()
