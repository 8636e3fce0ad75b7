"""Least-area sizing of the feedback DAC.

Optuna's constrained TPE sampler and an exhaustive grid search the same discrete space of resistor width,
stripes per unit, steering switch width and fingers, dump switch width and element columns per band.
Every point is a spec that sielay's generator must accept; its area is the generator's own placement,
and its constraints come from batch ngspice on its schematic netlist with estimates of what extraction
adds (the transistors' diffusion, the wire resistance of each element's outputs and the wiring
capacitance of the inner nodes):

- switch error at most 0.1 % at the seven locked corners and at ss, 1.89 V, -40 C, res low;
- settling at most 50 ns at ss_hot and at the locked corner of the trial's largest switch error, with
  every resistor stripe split into 16 kit segments;
- unit current from 445 nA to 492 nA at tt;
- element sigma at most 0.2 % from the kit's mismatch coefficients.

A run that fails, stops on an iteration limit or prints a garbled line makes its trial infeasible with
its reason. Commands, from the project's root:

    python3 study/dac_study.py study      # the Optuna study, study/trials.csv
    python3 study/dac_study.py grid       # the grid, study/grid.csv
    python3 study/dac_study.py winner     # the study's winner into the DAC's and the element's specs
"""

import argparse
import concurrent.futures
import csv
import dataclasses
import hashlib
import io
import itertools
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settling  # noqa: E402  (benches/settling.py, the settling row's own judge)
from sielay import corners, feedback_dac, kit, kitmodel, tables  # noqa: E402
from sielay import request as requests  # noqa: E402
from sielay.drawing import TEMPLATES, LayoutError  # noqa: E402

SPEC = ROOT / "specs" / "feedback_dac.yaml"
ELEMENT_SPEC = ROOT / "specs" / "dac_element.yaml"
RUNS = ROOT / "build" / "study"
TRIAL_TABLE = ROOT / "study" / "trials.csv"
GRID_TABLE = ROOT / "study" / "grid.csv"

# the rows of signoff/dac.limits.toml and signoff/dac.toml that the study holds as constraints
SWITCH_ERROR_MAX_PCT = 0.1
SETTLE_MAX_NS = 50.0
UNIT_CURRENT_NA = (445.0, 492.0)
SIGMA_MAX_PCT = 0.2

TARGET_OHM = 3.2e6
STEERING_L = 0.35
DUMP_L = 0.35

# the space; the kit's five widths, even stripe counts, and switch widths from 12 um, the least that
# passes the ss, 1.89 V, -40 C point by design-review finding 11
SPACE = {
    "width": kit.XHIGH_PO_WIDTHS,
    "stripes_per_unit": (2, 4, 6),
    "steering_w": (12, 14, 16),
    "steering_fingers": (1, 2, 4),
    "dump_w": (0.42, 2),
    "per_band": (4, 5, 8),
}

CORNERS = {**corners.CORNERS, **corners.SLOW_HIGH_SUPPLY}
LOCKED = corners.LOCKED
SETTLING_FIXED = "ss_hot"

PIECES = corners.PIECES

# wiring capacitance of each inner node, fitted once to the extraction of the hand-sized block (signoff
# run signoff/dac.toml at commit da09821, the pieces of each net joined): 21.87 fF + 0.1829 fF/um of
# metal4 drop over the 30 inner nodes, 1.4 fF rms off; the 21.87 fF is taken to scale with the channel's
# width, 57.19 um there
TRACK_FF_PER_UM = 21.87 / 57.19
DROP_FF_PER_UM = 0.1829

# wire resistance between each element's steering switches and the block's outp and outn, from the same
# extraction: switch_error_ss_1v89 reads 0.0900039 % extracted and 0.0837701 % on the schematic with this
# study's deck on the bare schematic, 46.75 uV more across the switch path at the 275.6 nA that one side carries there, which is
# 169.6 Ohm in series with each element's output; at ss_cold (1.71 V) the same resistance turns the
# schematic's 0.0716226 % into 0.0778488 %, against 0.077848 % extracted
WIRE_OHM = 0.0062338e-2 * 0.75 / 275.6e-9

SEED = 20261223
# a quarter of the grid's 810 points at most; the first 48 trials, a study of its own before, found no
# feasible point (the datasheet's run S1)
TRIALS = 200
# the sampler asks this many trials at a time and is told their results in order, so that the study is
# the same whatever number of workers runs it
BATCH = 4
WORKERS = 4

# ngspice's own iteration limits, counts that end a run that does not converge
ITERATION_LIMITS = ".option itl1=200 itl2=100 itl4=20"


class StudyError(Exception):
    pass


class Infeasible(Exception):
    """A trial that cannot be judged feasible, with its reason."""


# the point and its spec

def point_key(point):
    return tuple(point[name] for name in SPACE)


def kit_library():
    return kitmodel.library()


def stripe_length(width, stripes, target=TARGET_OHM):
    """Stripe length that makes one unit of the given stripes target Ohm at tt and 27 C, on the 0.01 um grid.
    The stripe's resistance is linear in its length, so two points give it."""
    def unit(length):
        return stripes * kitmodel.stripe_ohm(kitmodel.resistor_stripe(width, length), kit.TYPICAL_TEMP)

    low, high = 100.0, 200.0
    slope = (unit(high) - unit(low)) / (high - low)
    length = low + (target - unit(low)) / slope
    return round(length, 2)


def spec_data(point):
    """The DAC's spec of a point: the committed spec with the point's sizes."""
    data = yaml.safe_load(SPEC.read_text())
    width, stripes = point["width"], point["stripes_per_unit"]
    data["per_band"] = point["per_band"]
    data["resistors"].update(width=width, stripes_per_unit=stripes, stripe_length=stripe_length(width, stripes),
                             stripe_pitch=round(width + kit.POLY_SPACE, 3))
    data["steering"].update(w=point["steering_w"], fingers=point["steering_fingers"], l=STEERING_L)
    data["dump"].update(w=point["dump_w"], l=DUMP_L)
    return data


def element_sigma_pct(width, length, stripes, library=None):
    """1-sigma of an element's current from the kit's mismatch coefficients: each stripe's body varies by
    sw_mm_..._res_xhigh_po / sqrt(w l) and each head by sw_mm_..._res_generic_po_head / sqrt(w), independently;
    a unit is its stripes in series, and an element's current is the sum of two units' currents."""
    library = library or kit_library()
    factor = library.global_value("mismatch_factor")
    body_mm = factor * library.global_value("sw_mm_sky130_fd_pr__res_xhigh_po")
    head_mm = factor * library.global_value("sw_mm_sky130_fd_pr__res_generic_po_head")
    stripe = kitmodel.resistor_stripe(width, length)
    body_sd = stripe["rbody"] * body_mm / math.sqrt(width * length)
    head_sd = stripe["rhead"] * head_mm / math.sqrt(width)
    unit_ohm = stripes * (stripe["rbody"] + 2 * stripe["rhead"])
    unit_rel = math.sqrt(stripes * (body_sd ** 2 + 2 * head_sd ** 2)) / unit_ohm
    return 100 * unit_rel / math.sqrt(2)


def wiring_ff(layout):
    """Estimated wiring capacitance of each inner node to ground, in fF."""
    channel = layout.array.inner.x2 - layout.array.inner.x1
    return {net: TRACK_FF_PER_UM * channel + DROP_FF_PER_UM * drop for net, drop in layout.drops.items()}


STEERING = re.compile(r"^(XMsteer_[a-z]+_(\d+)_\d+) (.*)$")
WIDTH = re.compile(r" w=(\S+) l=\S+$")

# source and drain diffusion of each transistor as the extraction gives it: a 0.29 um strip beside each
# gate, shared by two interdigitated steering fingers and whole for the dump switches and the logic
DIFFUSION_UM = 0.29


def diffusion(line):
    width = float(WIDTH.search(line)[1])
    strip = DIFFUSION_UM / 2 if line.startswith("XMsteer_") else DIFFUSION_UM
    area, perimeter = strip * width, width + 2 * strip if strip < DIFFUSION_UM else 2 * (width + strip)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def netlist(spec, wiring):
    """The trial's schematic with the estimates of what extraction adds: the transistors' diffusion, each
    element's steering switches reaching outp and outn through WIRE_OHM, and each inner node's wiring
    capacitance to vss."""
    lines = []
    for line in feedback_dac.netlist_lines(spec):
        if line.startswith("XM"):
            line = diffusion(line)
        found = STEERING.match(line)
        if found:
            name, element, rest = found.groups()
            words = rest.split()
            words[:4] = [f"{net}_{element}" if net in ("outp", "outn") else net for net in words[:4]]
            line = " ".join([name, *words])
        lines.append(line)
    for element in range(spec.elements):
        lines += [f"Rwire_{net}_{element} {net}_{element} {net} {WIRE_OHM:.4g}" for net in ("outp", "outn")]
    lines += [f"Cwire_{net} {net} vss {value:.4g}f" for net, value in sorted(wiring.items())]
    return TEMPLATES.get_template("subckt.spice.j2").render(cell=spec.cell, source="the study's trial",
                                                            ports=feedback_dac.ports(spec.elements), lines=lines)


def split(text, names, elements, stripes):
    try:
        return corners.split(text, names, elements, stripes)
    except corners.CornerError as error:
        raise StudyError(str(error)) from None


# decks

def models(corner):
    """The kit's section for the corner, with the passive corner swapped in as signoff does."""
    process, _, _, res, cap = CORNERS[corner]
    try:
        return corners.models(process, res, cap)
    except corners.CornerError as error:
        raise StudyError(str(error)) from None


SWITCH_BODY = """
xdut {data} {enables} outp outn vrefp vrefm vcm vdd vss feedback_dac
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vrefp vrefp 0 1.65
vrefm vrefm 0 0.15
vvcm vcm 0 0.9
voutp outp 0 0.9
voutn outn 0 0.9
{sources}
.control
set worst = 0
op
let unit = 1e9 * abs(i(voutp) - i(voutn)) / {count}
echo "unit_current_na = $&unit"
foreach k {elements}
  let drop_p = abs(v(xdut.np_$k) - v(outp)) / (v(vrefp) - v(outp))
  let drop_m = abs(v(outn) - v(xdut.nm_$k)) / (v(outn) - v(vrefm))
  if drop_p > $worst
    set worst = "$&drop_p"
  end
  if drop_m > $worst
    set worst = "$&drop_m"
  end
end
foreach k {elements}
  alter vd_$k dc = 0
end
op
foreach k {elements}
  let drop_p = abs(v(xdut.np_$k) - v(outn)) / (v(vrefp) - v(outn))
  let drop_m = abs(v(outp) - v(xdut.nm_$k)) / (v(outp) - v(vrefm))
  if drop_p > $worst
    set worst = "$&drop_p"
  end
  if drop_m > $worst
    set worst = "$&drop_m"
  end
end
let worst = 100 * $worst
echo "switch_error_pct = $&worst"
.endc
.end
"""


def switch_deck(corner, cells, count):
    _, vdd, temp, _, _ = CORNERS[corner]
    elements = range(count)
    sources = "\n".join([f"vd_{k} d_{k} 0 {{vdd}}" for k in elements] + [f"ven_{k} en_{k} 0 {{vdd}}" for k in elements])
    body = SWITCH_BODY.format(data=" ".join(f"d_{k}" for k in elements), enables=" ".join(f"en_{k}" for k in elements),
                              sources=sources, count=count, elements=" ".join(map(str, elements)))
    return "\n".join([f"switch error at {corner}", *models(corner), ITERATION_LIMITS, f".temp {temp}",
                      f".param vdd={vdd}", cells, body])


def settling_deck(corner, cells):
    _, vdd, temp, _, _ = CORNERS[corner]
    bench = (ROOT / "benches" / "settling.sp").read_text().split("\n")[1:]
    bench = [line for line in bench if line.strip().lower() != ".end"]
    return "\n".join([f"settling at {corner}", *models(corner), ITERATION_LIMITS, f".temp {temp}", cells, *bench,
                      f".param vdd={vdd}", ".end"]) + "\n"


# runs

def run_ngspice(folder, text):
    """One ngspice run in its own folder with one thread; its standard output, or Infeasible."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(text)
    (folder / "settling.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = re.search(r"(?im)^\s*(error|fatal)\b.*$|^.*\b(timestep too small|no convergence|iteration limit reached)\b.*$", log)
    if result.returncode != 0 or failed:
        what = failed[0].strip() if failed else f"exit {result.returncode}"
        raise Infeasible(f"ngspice failed in {folder.name}: {what}")
    return result.stdout


def figures(stdout, names, where):
    """The named figures, each printed once as a finite number; anything else is a garbled run."""
    try:
        return tables.figures(stdout, names, where)
    except tables.TableError as error:
        raise Infeasible(str(error)) from None


def settle_ns(folder):
    try:
        judged, _ = settling.judge(settling.read(folder / "settling.txt"))
    except (settling.Unjudged, OSError, ValueError) as error:
        raise Infeasible(f"settling in {folder.name} cannot be judged: {error}") from None
    return 1e9 * max(max(values) for values in judged.values())


def worst(values):
    """(key, value) of the largest value; the first key met wins a tie."""
    if not values:
        raise StudyError("no value to pick the worst from")
    best_key = None
    for key, value in values.items():
        if best_key is None or value > values[best_key]:
            best_key = key
    return best_key, values[best_key]


# one trial

@dataclass
class Trial:
    point: dict
    area_um2: float = math.nan
    sigma_pct: float = math.nan
    unit_current_na: float = math.nan
    switch_error_pct: float = math.nan
    switch_corner: str = ""
    settle_ns: float = math.nan
    settle_corner: str = ""
    runs: int = 0
    reason: str = ""
    judged: bool = True
    constraints: list = field(default_factory=list)

    @property
    def feasible(self):
        return self.judged and not self.reason and all(value <= 0 for value in self.constraints)

    @property
    def verdict(self):
        return "not judged" if not self.judged else "yes" if self.feasible else "no"


def constraint_values(trial):
    """Optuna's constraints, each feasible at or below zero; a figure not measured counts as met only when
    another constraint already fails, and an unmeasured trial gets one large violation."""
    values = [
        trial.switch_error_pct - SWITCH_ERROR_MAX_PCT,
        trial.settle_ns - SETTLE_MAX_NS,
        UNIT_CURRENT_NA[0] - trial.unit_current_na,
        trial.unit_current_na - UNIT_CURRENT_NA[1],
        trial.sigma_pct - SIGMA_MAX_PCT,
    ]
    failing = [value for value in values if not math.isnan(value) and value > 0]
    if not trial.judged:
        return [0.0] * len(values)
    if trial.reason and not failing:
        return [1e3] + [0.0] * (len(values) - 1)
    return [0.0 if math.isnan(value) else value for value in values]


def violations(trial):
    """The constraints that a trial's measured figures break, in words."""
    words = []
    if trial.sigma_pct > SIGMA_MAX_PCT:
        words.append(f"element sigma {trial.sigma_pct:.4f} % over {SIGMA_MAX_PCT} %")
    if trial.unit_current_na < UNIT_CURRENT_NA[0] or trial.unit_current_na > UNIT_CURRENT_NA[1]:
        words.append(f"unit current {trial.unit_current_na:.2f} nA outside {UNIT_CURRENT_NA[0]:g} to {UNIT_CURRENT_NA[1]:g} nA")
    if trial.switch_error_pct > SWITCH_ERROR_MAX_PCT:
        words.append(f"switch error {trial.switch_error_pct:.4f} % over {SWITCH_ERROR_MAX_PCT} % at {trial.switch_corner}")
    if trial.settle_ns > SETTLE_MAX_NS:
        words.append(f"settling {trial.settle_ns:.2f} ns over {SETTLE_MAX_NS:g} ns at {trial.settle_corner}")
    return words


def incumbent_area():
    """Area of the hand-sized block of specs/feedback_dac.yaml, signed off after extraction."""
    return round(feedback_dac.draw(requests.load(SPEC)).drawing.area_um2(), 3)


class Evaluator:
    """Evaluates points, each in its own folder. A point whose area is not below the hand-sized block's
    is not simulated, as it cannot be the least-area winner; switch runs are shared by points of one
    schematic, and a point met before takes its earlier figures without a run."""

    def __init__(self, folder, incumbent=None):
        self.folder = Path(folder)
        self.incumbent = incumbent_area() if incumbent is None else incumbent
        self.switch_cache = {}
        self.points = {}
        self.lock = threading.Lock()
        self.busy = {}

    def _held(self, key):
        """A lock of its own for each point or schematic, so that two workers never run it twice."""
        with self.lock:
            return self.busy.setdefault(key, threading.Lock())

    def evaluate(self, number, point):
        key = point_key(point)
        with self._held(key):
            if key in self.points:
                _, trial = self.points[key]
                return dataclasses.replace(trial, point=dict(point), runs=0, constraints=list(trial.constraints))
            return self._first(number, point, key)

    def _first(self, number, point, key):
        trial = Trial(dict(point))
        folder = self.folder / f"trial_{number:04d}"
        try:
            self._evaluate(trial, folder)
        except Infeasible as error:
            trial.reason = str(error)
        if trial.judged and not trial.reason:
            trial.reason = "; ".join(violations(trial))
        trial.constraints = constraint_values(trial)
        self.points[key] = (number, trial)
        return trial

    def _evaluate(self, trial, folder):
        folder.mkdir(parents=True, exist_ok=True)
        data = spec_data(trial.point)
        path = folder / "feedback_dac.yaml"
        path.write_text(yaml.safe_dump(data, sort_keys=False))
        try:
            spec = requests.load(path)
            layout = feedback_dac.draw(spec)
        except (requests.RequestError, LayoutError) as error:
            raise Infeasible(f"the generator refuses the point: {error}") from None
        trial.area_um2 = round(layout.drawing.area_um2(), 3)
        resistors = spec.resistors
        trial.sigma_pct = element_sigma_pct(resistors.width, resistors.stripe_length, resistors.stripes_per_unit)
        if trial.area_um2 >= self.incumbent:
            trial.judged = False
            trial.reason = f"not simulated: {trial.area_um2:.0f} um^2 is not below the hand-sized block's {self.incumbent:.0f} um^2"
            return
        if trial.sigma_pct > SIGMA_MAX_PCT:
            return

        # switch error at the eight points and the unit current at tt, on the schematic
        plain = netlist(spec, {})
        key = hashlib.sha256(plain.encode()).hexdigest()
        with self._held(key):
            self._switch_runs(key, plain, spec, folder, trial)
        errors, current = self.switch_cache[key]
        trial.switch_corner, trial.switch_error_pct = worst(errors)
        trial.unit_current_na = current
        if violations(trial):
            return

        # settling at ss_hot and at the locked corner of the largest switch error
        cells = split(netlist(spec, wiring_ff(layout)), spec.names, spec.elements, resistors.stripes_per_unit)
        slowest, _ = worst({corner: errors[corner] for corner in LOCKED})
        times = {}
        for corner in dict.fromkeys((SETTLING_FIXED, slowest)):
            run_folder = folder / f"settling_{corner}"
            run_ngspice(run_folder, settling_deck(corner, cells))
            trial.runs += 1
            times[corner] = settle_ns(run_folder)
        trial.settle_corner, trial.settle_ns = worst(times)

    def _switch_runs(self, key, plain, spec, folder, trial):
        if key not in self.switch_cache:
            errors, current, runs = {}, None, 0
            for corner in CORNERS:
                out = run_ngspice(folder / f"switch_{corner}", switch_deck(corner, plain, spec.elements))
                runs += 1
                found = figures(out, ("switch_error_pct", "unit_current_na"), f"switch run at {corner}")
                errors[corner] = found["switch_error_pct"]
                if corner == "tt":
                    current = found["unit_current_na"]
            self.switch_cache[key] = (errors, current)
            trial.runs += runs


# tables

COLUMNS = ("number", *SPACE, "area_um2", "sigma_pct", "unit_current_na", "switch_error_pct", "switch_corner",
           "settle_ns", "settle_corner", "feasible", "runs", "reason")


def table_text(trials, what):
    out = io.StringIO()
    out.write(f"# {what}, written by python3 study/dac_study.py; do not edit\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for number, trial in enumerate(trials):
        def figure(value, digits):
            return "" if math.isnan(value) else f"{value:.{digits}f}"
        writer.writerow([number, *(trial.point[name] for name in SPACE), figure(trial.area_um2, 3), figure(trial.sigma_pct, 4),
                         figure(trial.unit_current_na, 3), figure(trial.switch_error_pct, 5), trial.switch_corner,
                         figure(trial.settle_ns, 3), trial.settle_corner, trial.verdict, trial.runs,
                         trial.reason])
    return out.getvalue()


def read_table(path):
    """Rows of a trial table; a garbled row is an error."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise StudyError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise StudyError(f"{path}: row {number} is garbled")
        rows.append(row)
    return rows


def least_feasible(trials):
    feasible = [trial for trial in trials if trial.feasible]
    if not feasible:
        return None
    return min(feasible, key=lambda trial: trial.area_um2)


# the study and the grid

def run_study(trials=TRIALS, workers=WORKERS, folder=RUNS / "optuna"):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=SEED, n_startup_trials=12,
                                         constraints_func=lambda frozen: frozen.user_attrs["constraints"])
    study = optuna.create_study(direction="minimize", sampler=sampler)
    evaluator = Evaluator(folder)
    done = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        while len(done) < trials:
            asked = [study.ask() for _ in range(min(BATCH, trials - len(done)))]
            points = [{name: frozen.suggest_categorical(name, list(SPACE[name])) for name in SPACE} for frozen in asked]
            numbers = range(len(done), len(done) + len(asked))
            results = list(pool.map(evaluator.evaluate, numbers, points))
            for frozen, trial in zip(asked, results):
                frozen.set_user_attr("constraints", trial.constraints)
                area = trial.area_um2 if not math.isnan(trial.area_um2) else 1e9
                study.tell(frozen, area)
                done.append(trial)
                print(f"trial {len(done) - 1}: {point_key(trial.point)} area {trial.area_um2} feasible {trial.verdict}"
                      f"{': ' + trial.reason if trial.reason else ''}", flush=True)
    return done


def grid_points():
    return [dict(zip(SPACE, values)) for values in itertools.product(*SPACE.values())]


def run_grid(workers=WORKERS, folder=RUNS / "grid"):
    evaluator = Evaluator(folder)
    points = grid_points()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(evaluator.evaluate, range(len(points)), points))
    return results


def summary(trials, what):
    best = least_feasible(trials)
    runs = sum(trial.runs for trial in trials)
    if best is None:
        return f"{what}: {len(trials)} points, {runs} ngspice runs, none feasible"
    return (f"{what}: {len(trials)} points, {runs} ngspice runs, {sum(t.feasible for t in trials)} feasible; least feasible "
            f"{best.area_um2} um^2 at {point_key(best.point)}")


# the winner's sizes, a generated section of the DAC's and the element's specs

BEGIN = "# begin sizes, written by python3 study/dac_study.py winner from study/trials.csv; do not edit"
END = "# end sizes"
SECTION = re.compile(rf"(?ms)^{re.escape(BEGIN)}\n.*?^{re.escape(END)}\n")


def winner(rows):
    """The least-area feasible row of a trial table, or None; the first row wins a tie."""
    best = None
    for row in rows:
        if row["feasible"] == "yes" and (best is None or float(row["area_um2"]) < float(best["area_um2"])):
            best = row
    return best


def sizes(row):
    """The sized keys of both specs: the winner's, or the hand-chosen ones of specs/feedback_dac.yaml."""
    if row is None:
        data = yaml.safe_load(SPEC.read_text())
        resistors, steering, dump = data["resistors"], data["steering"], data["dump"]
        return {"per_band": data["per_band"], "width": resistors["width"], "stripe_length": resistors["stripe_length"],
                "stripes_per_unit": resistors["stripes_per_unit"], "stripe_pitch": resistors["stripe_pitch"],
                "steering_w": steering["w"], "steering_fingers": steering["fingers"], "dump_w": dump["w"]}
    point = {name: type(values[0])(row[name]) for name, values in SPACE.items()}
    width, stripes = float(point["width"]), int(point["stripes_per_unit"])
    return {"per_band": int(point["per_band"]), "width": width, "stripe_length": stripe_length(width, stripes),
            "stripes_per_unit": stripes, "stripe_pitch": round(width + kit.POLY_SPACE, 3),
            "steering_w": point["steering_w"], "steering_fingers": int(point["steering_fingers"]), "dump_w": point["dump_w"]}


def section(values, row, element):
    why = (f"# the study's least-area feasible trial, number {row['number']}, {float(row['area_um2']):.0f} um^2" if row else
           "# the study found no feasible point below the hand-sized block's area, so the sizes are the hand-chosen ones")
    lines = [BEGIN, why]
    if not element:
        lines.append(f"per_band: {values['per_band']}")
    lines += ["resistors:", f"  width: {values['width']:g}", f"  stripe_length: {values['stripe_length']:g}",
              f"  stripes_per_unit: {values['stripes_per_unit']}", f"  stripe_pitch: {values['stripe_pitch']:.2f}"]
    if element:
        lines += ["  units:", "    - {name: rp, nets: [vrefp, np]}", "    - {name: rm, nets: [vrefm, nm]}",
                  "  order: [rp, rm]", "  dummies: 1", "  ring: true", "  ports: [vrefp, vrefm, np, nm]"]
    else:
        lines += ["  dummies: 1", "  units: {vrefp: rp, vrefm: rm}"]
    lines += ["steering:", "  device: pfet_01v8_lvt", f"  w: {values['steering_w']:g}", f"  l: {STEERING_L:g}",
              f"  fingers: {values['steering_fingers']}", "  dummies: 1",
              f"dump: {{device: pfet_01v8_lvt, w: {values['dump_w']:g}, l: {DUMP_L:g}}}", END]
    return "\n".join(lines) + "\n"


def write_winner(table=TRIAL_TABLE):
    row = winner(read_table(table))
    values = sizes(row)
    for path, element in ((SPEC, False), (ELEMENT_SPEC, True)):
        text = path.read_text()
        if len(SECTION.findall(text)) != 1:
            raise StudyError(f"{path}: no single section from '{BEGIN}' to '{END}'")
        path.write_text(SECTION.sub(lambda _: section(values, row, element), text))
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/dac_study.py")
    parser.add_argument("what", choices=("study", "grid", "winner"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if args.what == "winner":
        row = write_winner()
        print(f"winner: trial {row['number']}, {row['area_um2']} um^2" if row else "winner: none feasible; the hand sizes stay")
    elif args.what == "study":
        trials = run_study(workers=args.workers)
        TRIAL_TABLE.write_text(table_text(trials, f"Optuna TPE study of the feedback DAC, {TRIALS} trials, seed {SEED}"))
        print(summary(trials, "study"))
    else:
        trials = run_grid(workers=args.workers)
        GRID_TABLE.write_text(table_text(trials, "exhaustive grid of the feedback DAC over the study's space"))
        print(summary(trials, "grid"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
