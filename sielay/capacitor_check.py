"""The MiM array's Verilog-A view against its extraction, less the plate term that the kit's extraction adds
across each unit's own plate; it stands in for row capacitor_model_agreement while that row stays open."""

import argparse
import sys
from pathlib import Path

from sielay import request as requests
from sielay import tables, wiring

LIMIT_PCT = 1.0
NAMES = ("dut_ff", "model_ff")


class CheckError(ValueError):
    pass


def read_figures(path):
    """dut_ff and model_ff of one run of the capacitor_model bench, each printed exactly once."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing, so the capacitor_model bench has not run")
    try:
        found = tables.figures(path.read_text(errors="replace"), NAMES, str(path))
    except tables.TableError as error:
        raise CheckError(str(error)) from None
    for name, value in found.items():
        if value <= 0:
            raise CheckError(f"{path}: {name} = {value:g} is not a capacitance")
    return found


def agreement_pct(dut_ff, model_ff, plate_ff):
    """Difference of the view from the extraction less the plate term, in % of the latter."""
    own = dut_ff - plate_ff
    if plate_ff < 0 or own <= 0:
        raise CheckError(f"a plate term of {plate_ff:.6g} fF leaves {own:.6g} fF of the extraction's {dut_ff:.6g} fF")
    return 100 * abs(model_ff / own - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielay.capacitor_check")
    parser.add_argument("spec", type=Path, help="the MiM array request")
    parser.add_argument("gds", type=Path, help="its layout")
    parser.add_argument("log", type=Path, help="the run log of the capacitor_model bench at tt")
    args = parser.parse_args(argv)
    try:
        spec = requests.load(args.spec)
        if not isinstance(spec, requests.MimArrayRequest):
            raise CheckError(f"{args.spec} is not a MiM array request")
        driven = spec.groups[0].top
        plate_ff = wiring.mim_wiring(args.gds, requests.MIM_DUMMY_NET, spec.cell).plate_at(driven) * 1e15
        figures = read_figures(args.log)
        error = agreement_pct(figures["dut_ff"], figures["model_ff"], plate_ff)
    except (CheckError, requests.RequestError, wiring.WiringError) as problem:
        print(f"capacitor model check: {problem}", file=sys.stderr)
        print("capacitor model check FAIL")
        return 1

    print(f"extracted_ff = {figures['dut_ff']:.6g}")
    print(f"plate_term_ff = {plate_ff:.6g}")
    print(f"extracted_less_plate_ff = {figures['dut_ff'] - plate_ff:.6g}")
    print(f"model_ff = {figures['model_ff']:.6g}")
    print(f"model_error_pct = {error:.4g} (at most {LIMIT_PCT:g})")
    passed = error <= LIMIT_PCT
    print(f"capacitor model check {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
