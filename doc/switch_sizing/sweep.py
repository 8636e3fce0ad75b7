import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

here = Path(__file__).resolve().parent
build = here.parents[1] / "build" / "switch_sizing"
limit_pct = 0.085

# name, process, vdd, temp, res, cap
corners = [
    ("tt", "tt", 1.8, 27, "nom", "nom"),
    ("tt_cold", "tt", 1.8, -40, "nom", "nom"),
    ("tt_hot", "tt", 1.8, 85, "nom", "nom"),
    ("ss_cold", "ss", 1.71, -40, "low", "high"),
    ("ss_hot", "ss", 1.71, 85, "high", "high"),
    ("ff_cold", "ff", 1.89, -40, "high", "low"),
    ("ff_hot", "ff", 1.89, 85, "low", "low"),
    ("ss_cold_1v89", "ss", 1.89, -40, "low", "high"),
    ("ss_hot_1v89", "ss", 1.89, 85, "high", "high"),
    ("tt_cold_1v89", "tt", 1.89, -40, "nom", "nom"),
]


def substitute(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        sys.exit(f"ron_sweep.sp: expected one match of {pattern!r}, found {count}")
    return text


def write_deck(folder, name, process, vdd, temp, res, cap):
    text = (here / "ron_sweep.sp").read_text()
    text = substitute(text, r"^\.param vdd=\S+$", f".param vdd={vdd}")
    text = substitute(text, r"^\.temp \S+$", f".temp {temp}")
    text = substitute(text, r"parameters_fet_\w+", f"parameters_fet_{process}")
    text = substitute(text, r"parameters_res_\w+", f"parameters_res_{res}")
    text = substitute(text, r"parameters_cap_\w+", f"parameters_cap_{cap}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def run(folder, deck):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = folder / f"{deck.stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        sys.exit(f"ngspice failed on {deck.name}, see {log}")

    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    try:
        runit = float(figures.pop("runit"))
        ron = {float(key[5:].replace("p", ".")): float(value) for key, value in figures.items()
               if key.startswith("ron_w")}
    except (KeyError, ValueError) as error:
        sys.exit(f"no figure parsed from {log}: {error}")
    values = [runit, *ron.values()]
    if len(ron) != 17 or not all(math.isfinite(value) and value > 0 for value in values):
        sys.exit(f"missing or non-positive figure in {log}")
    return runit, ron


def main():
    build.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=build))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # the decks run one after another because the two cores are shared
    results = {}
    for name, *corner in corners:
        results[name] = run(folder, write_deck(folder, name, *corner))

    widths = sorted(next(iter(results.values()))[1])
    error = {(name, width): 100 * ron[width] / (ron[width] + runit)
             for name, (runit, ron) in results.items() for width in widths}

    # tables
    names = [corner[0] for corner in corners]
    print(f"{'':12}" + "".join(f"{name:>14}" for name in names))
    print(f"{'Runit, MOhm':12}" + "".join(f"{results[name][0] / 1e6:>14.3f}" for name in names))
    for title, value in (("Ron, kOhm", lambda name, width: results[name][1][width] / 1e3),
                         ("switch_error_pct", lambda name, width: error[name, width])):
        print(f"\n{title}")
        for width in widths:
            print(f"{f'W {width:.1f} um':12}" + "".join(f"{value(name, width):>14.4f}" for name in names))

    # worst point and least width
    print()
    for width in widths:
        worst = max(names, key=lambda name: error[name, width])
        print(f"W {width:4.1f} um worst {worst:<13} {error[worst, width]:.4f} %")
    passing = [width for width in widths if all(error[name, width] <= limit_pct for name in names)]
    shutil.rmtree(folder)
    if not passing:
        sys.exit(f"no width in the sweep keeps switch_error_pct at or below {limit_pct} %")
    print(f"least width at or below {limit_pct} % at every point: {passing[0]} um")


main()
