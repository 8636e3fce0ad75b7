"""The attenuator's DC benches on the extracted block, for signoff's command benches.

signoff runs this once a corner and sample with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set:
python3 benches/attenuator_run.py BENCH runs benches/BENCH.sp on the extracted attenuator with the pieces of
each net joined as benches/settling_run.py joins them, so the wire resistance drops out. With it in, one steps
run at tt took 174 s of CPU against 19 s joined, and the step errors of the two differed by at most 0.0009 dB
(the attenuator datasheet, Steps and trim). Both benches are dc analyses, so the extracted capacitors, which
carry no current there, are left out as well. benches/BENCH.py reads what the deck wrote and prints the figures.

ngspice starts from signoff's start-up file without its HSPICE compatibility mode, in which a steps run took
70 s against 17 s, while the currents of a 121-point sweep at tt agree within 5e-8 of each other.
"""
import importlib
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import settling_run  # noqa: E402
from settling_run import Failed  # noqa: E402

BENCHES = ("steps", "distortion")
COMPATIBILITY = re.compile(r"^\s*set\s+ngbehavior\b")


def startup(folder):
    """signoff's ngspice start-up lines less the compatibility mode, written as the run folder's own."""
    given = Path(settling_run.environment("SPICE_USERINIT_DIR")) / ".spiceinit"
    if not given.is_file():
        raise Failed(f"{given} is missing")
    lines = [line for line in given.read_text().splitlines() if not COMPATIBILITY.match(line)]
    if "set num_threads=1" not in lines:
        lines.insert(0, "set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(bench):
    folder = Path(settling_run.environment("SIGNOFF_DIR"))
    header = Path(settling_run.environment("SIGNOFF_HEADER"))
    netlist = Path(settling_run.environment("SIGNOFF_NETLIST"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    for path in (header, netlist):
        if not path.is_file():
            raise Failed(f"{path} is missing")

    joined, dropped, _ = settling_run.join(netlist.read_text())
    joined, left_out = settling_run.without_capacitors(joined)
    (folder / "joined.spice").write_text(f"* {netlist.name} with each net's pieces joined by benches/attenuator_run.py:"
                                         f" {dropped} wire resistors and {left_out} capacitors left out\n" + joined)
    (folder / f"{bench}.sp").write_text(settling_run.deck(corner, header, folder / "joined.spice", HERE / f"{bench}.sp"))
    (folder / f"{bench}.dat").unlink(missing_ok=True)

    startup(folder)
    settling_run.simulate(folder, f"{bench}.sp", {**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    module = importlib.import_module(bench)
    try:
        return module.report(folder)
    except module.ERRORS as error:
        raise Failed(str(error)) from None


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 benches/attenuator_run.py {'|'.join(BENCHES)}")
    try:
        lines = run(sys.argv[1])
    except Failed as error:
        sys.exit(f"attenuator_run.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
