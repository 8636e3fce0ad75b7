"""The attenuator datasheet's result pictures and its table of trim words, from the run folders of
`signoff run signoff/attenuator.toml` under build/: python3 doc/attenuator/plots.py [--build build]

It needs matplotlib (doc/requirements.txt)."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SAMPLES = 40
COMMAND = "signoff run signoff/attenuator.toml"


class Missing(Exception):
    pass


def record(folder, name):
    path = folder / name
    if not path.is_file():
        raise Missing(f"{path} is missing; `{COMMAND}` writes it")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise Missing(f"{path} is garbled ({error}); `{COMMAND}` writes it anew") from None


def load(build):
    runs = build / "signoff" / "attenuator" / "spec"
    steps = {corner: record(runs / "steps" / corner, "steps.json") for corner in CORNERS}
    samples = [record(runs / "steps" / f"tt_sample_{number}", "steps.json") for number in range(1, SAMPLES + 1)]
    distortion = {corner: record(runs / "distortion" / corner, "distortion.json") for corner in CORNERS}
    return steps, samples, distortion


def draw(steps, samples, distortion):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # the corner whose untrimmed steps are worst
    worst = max(CORNERS, key=lambda corner: max(abs(value) for value in steps[corner]["untrimmed_db"]))
    numbers = np.arange(1, len(steps[worst]["untrimmed_db"]) + 1)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(numbers, steps[worst]["untrimmed_db"], "o-", label=f"word {steps[worst]['nominal_word']} at every step")
    axes.plot(numbers, steps[worst]["trimmed_db"], "s-", label="each step's chosen word")
    axes.axhline(0.05, color="grey", linestyle=":")
    axes.axhline(-0.05, color="grey", linestyle=":")
    axes.set_xlabel("step")
    axes.set_ylabel("step error, dB")
    axes.set_title(f"extracted attenuator at {worst}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(HERE / "steps.png", dpi=110)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    before = [max(abs(value) for value in sample["untrimmed_db"]) for sample in samples]
    after = [max(abs(value) for value in sample["trimmed_db"]) for sample in samples]
    bins = np.linspace(0, max(before + after + [0.05]) * 1.05, 30)
    axes.hist(before, bins=bins, alpha=0.6, label="untrimmed")
    axes.hist(after, bins=bins, alpha=0.6, label="trimmed")
    axes.axvline(0.05, color="grey", linestyle=":")
    axes.set_xlabel("worst step error of a sample, dB")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(samples)} mismatch samples at tt")
    axes.legend()
    figure.tight_layout()
    figure.savefig(HERE / "mismatch.png", dpi=110)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        values = distortion[corner]["thd_db"]
        axes.plot([int(step) for step in values], list(values.values()), "o-", markersize=3, label=corner)
    axes.axhline(-100, color="grey", linestyle=":")
    axes.set_xlabel("step")
    axes.set_ylabel("THD, dB")
    axes.set_title("2.4 Vpp differential, 41-point dc transfer")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(HERE / "thd.png", dpi=110)
    plt.close(figure)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/attenuator/plots.py")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        steps, samples, distortion = load(args.build)
    except Missing as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = draw(steps, samples, distortion)
    print(f"worst corner untrimmed: {worst}")
    print("corner   " + " ".join(f"{step:>2d}" for step in range(len(steps["tt"]["chosen"]))))
    for corner in CORNERS:
        print(f"{corner:8s} " + " ".join(f"{word:>2d}" for word in steps[corner]["chosen"]))
    for corner in CORNERS:
        print(f"{corner:8s} untrimmed {max(abs(v) for v in steps[corner]['untrimmed_db']):.4f} dB, trimmed "
              f"{max(abs(v) for v in steps[corner]['trimmed_db']):.4f} dB, r0 {steps[corner]['r0_kohm'][0]:.2f} and "
              f"{steps[corner]['r0_kohm'][1]:.2f} kOhm, thd {max(distortion[corner]['thd_db'].values()):.2f} dB, "
              f"floor {max(distortion[corner]['floor_db'].values()):.1f} dB")
    trimmed = [max(abs(value) for value in sample["trimmed_db"]) for sample in samples]
    untrimmed = [max(abs(value) for value in sample["untrimmed_db"]) for sample in samples]
    print(f"samples: trimmed worst {max(trimmed):.4f} dB, mean {np.mean(trimmed):.4f}; untrimmed worst "
          f"{max(untrimmed):.4f} dB, mean {np.mean(untrimmed):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
