import argparse
import json
import sys
from pathlib import Path

import numpy as np

here = Path(__file__).resolve().parent
root = here.parents[1]
sys.path.insert(0, str(root))
sys.path.insert(0, str(root / "benches"))
from sielay import calibration  # noqa: E402
import settling  # noqa: E402

SAMPLES = 40
CORNERS = 7

# run folders under the build folder, and the commands that write them
ELEMENT_RUNS = Path("signoff", "dac", "spec", "elements")
ELEMENT_COMMAND = "signoff run signoff/dac.toml"
SETTLING_RUNS = Path("signoff", "dac.sim.settling", "spec", "settling")
SETTLING_COMMAND = "signoff sim signoff/dac.toml settling"


class Missing(Exception):
    pass


def folder(build, path, command):
    found = build / path
    if not found.is_dir():
        raise Missing(f"{found} does not exist; `{command}` writes it")
    return found


def load_elements(build):
    command = ELEMENT_COMMAND
    runs = folder(build, ELEMENT_RUNS, command)
    values, residuals = {}, {}
    for sample in sorted(runs.glob("tt_sample_*")):
        record = sample / "elements.json"
        if not record.is_file():
            raise Missing(f"{record} is missing; `{command}` writes it")
        try:
            data = json.loads(record.read_text())
            elements = np.array(data["elements_na"], dtype=float)
            residual = np.array(data["residual_na"], dtype=float)
        except (ValueError, KeyError, TypeError) as error:
            raise Missing(f"{record} is garbled ({error}); `{command}` writes it anew") from None
        shapes = {elements.shape, residual.shape}
        if shapes != {(calibration.ELEMENTS,)} or not (np.isfinite(elements).all() and np.isfinite(residual).all()):
            raise Missing(f"{record} is garbled (not {calibration.ELEMENTS} finite values in each list); `{command}` writes it anew")
        values[sample.name], residuals[sample.name] = elements, residual
    if len(values) != SAMPLES:
        raise Missing(f"expected {SAMPLES} samples at tt under {runs}, found {len(values)}; `{command}` writes them")
    return runs, values, residuals


def load_settling(build):
    command = SETTLING_COMMAND
    runs = folder(build, SETTLING_RUNS, command)
    judged = {}
    for corner in sorted(runs.glob("*")):
        path = corner / "settling.txt"
        try:
            waveform = settling.read(path)
            figures, finals = settling.judge(waveform)
        except settling.Unjudged as error:
            raise Missing(f"{error}; `{command}` writes it") from None
        judged[corner.name] = (waveform, figures, finals)
    if len(judged) != CORNERS:
        raise Missing(f"expected the {CORNERS} corners under {runs}, found {len(judged)}; `{command}` writes them")
    return runs, judged


def draw_elements(plt, runs, values, residuals):
    # element deviations over every sample at tt
    deviations = np.concatenate([100 * (v / v.mean() - 1) for v in values.values()])
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.hist(deviations, bins=30, color="#4a6fa5")
    axes.set_xlabel("element deviation from the sample's mean, %")
    axes.set_ylabel("elements")
    axes.set_title(f"tt, {SAMPLES} samples, {len(deviations)} elements, sigma {deviations.std(ddof=1):.3f} %")
    figure.tight_layout()
    figure.savefig(here / "element_deviation.png", dpi=100)

    # code error of the sample with the largest one, before and after calibration
    worst = max(values, key=lambda name: np.abs(calibration.code_error(values[name])).max())
    element_values = values[worst]
    result = calibration.calibrate(element_values, residuals[worst])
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


def draw_settling(plt, runs, judged):
    # the corner with the longest settling
    corner = max(judged, key=lambda name: max(map(max, judged[name][1].values())))
    waveform, figures, finals = judged[corner]
    time = np.array(waveform["time"])
    crossings = settling.edges(waveform["time"], waveform["v(d_0)"])

    # the judged period follows the start-up period
    judged_edges = crossings[2 * settling.STARTUP_PERIODS:2 * settling.STARTUP_PERIODS + 2]
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.5), sharey=True)
    for panel, (edge, direction) in zip(panels, judged_edges):
        window = (time > edge - 5e-9) & (time < edge + 80e-9)
        for element in settling.elements(waveform):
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
    print(f"wrote settling.png from {runs / corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draws the feedback DAC datasheet's pictures from signoff's run folders")
    parser.add_argument("pictures", nargs="?", choices=("elements", "settling"), help="one set only; both by default")
    parser.add_argument("--build", type=Path, default=root / "build", help="the build folder that holds signoff's runs")
    arguments = parser.parse_args(argv)
    chosen = [arguments.pictures] if arguments.pictures else ["elements", "settling"]

    # every input is read before anything is drawn, so a missing run changes no picture
    try:
        elements = load_elements(arguments.build) if "elements" in chosen else None
        settled = load_settling(arguments.build) if "settling" in chosen else None
    except Missing as error:
        sys.exit(f"plots.py: {error}; no picture was drawn")

    try:
        import matplotlib
    except ImportError:
        sys.exit("plots.py: matplotlib is needed to draw; python3 -m pip install -r doc/requirements.txt")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if elements:
        draw_elements(plt, *elements)
    if settled:
        draw_settling(plt, *settled)


if __name__ == "__main__":
    main()
