"""The elements bench on the extracted feedback_dac, for signoff's command bench.

signoff runs this once a corner and sample with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and its ngspice
start-up file set. The deck is benches/elements.sp on the extracted block with every wire resistor and device
kept and the capacitors left out, because the bench is a dc sweep, in which a capacitor carries no current, and
the extracted capacitors only add to the matrix that the solver factors at every newton iteration (the CI time
report). benches/elements.py reads what the deck wrote and prints the figures, the calibration's among them.
"""
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import elements  # noqa: E402
import settling_run  # noqa: E402
from settling_run import Failed  # noqa: E402


def run():
    folder = Path(settling_run.environment("SIGNOFF_DIR"))
    header = Path(settling_run.environment("SIGNOFF_HEADER"))
    netlist = Path(settling_run.environment("SIGNOFF_NETLIST"))
    # ngspice reads signoff's start-up file as it is
    settling_run.environment("SPICE_USERINIT_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    for path in (header, netlist):
        if not path.is_file():
            raise Failed(f"{path} is missing")

    cells, left_out = settling_run.without_capacitors(netlist.read_text())
    (folder / "dc.spice").write_text(f"* {netlist.name} with its {left_out} capacitors left out by"
                                     f" benches/elements_run.py for a dc bench\n" + cells)
    (folder / "elements.sp").write_text(settling_run.deck(corner, header, folder / "dc.spice", HERE / "elements.sp"))
    (folder / "elements.dat").unlink(missing_ok=True)

    settling_run.simulate(folder, "elements.sp")
    try:
        return elements.report(folder)
    except elements.ERRORS as error:
        raise Failed(str(error)) from None


def main():
    try:
        lines = run()
    except Failed as error:
        sys.exit(f"elements_run.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
