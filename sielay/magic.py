"""Magic in batch on a script of sielay.build: the GDS and the LEF view of one cell."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path


class MagicError(RuntimeError):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so Magic's sky130A set-up cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"{path} is missing")
    return path


def run(cell, build, source):
    """Runs build/tcl/CELL.tcl in build/mag/CELL and writes build/gds/CELL.gds and build/lef/CELL.lef."""
    build = Path(build)
    script = (build / "tcl" / f"{cell}.tcl").resolve()
    if not script.is_file():
        raise MagicError(f"{script} is missing")
    if not shutil.which("magic"):
        raise MagicError("magic is not on PATH")
    # magic writes every generator cell beside the top cell, so each cell gets its own folder
    folder = build / "mag" / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    log = folder / "magic.log"
    with open(script) as commands, open(log, "w") as out:
        # the script ends with quit, so Magic stops at its end
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile())], stdin=commands,
                                stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    gds, lef = folder / f"{cell}.gds", folder / f"{cell}.lef"
    if result.returncode != 0 or not (gds.is_file() and gds.stat().st_size and lef.is_file() and lef.stat().st_size):
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise MagicError(f"{cell}: Magic wrote no GDS or LEF (exit {result.returncode}); the end of {log}:\n{tail}")
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "lef").mkdir(parents=True, exist_ok=True)
    shutil.move(gds, build / "gds" / f"{cell}.gds")
    header = f"# {cell}, written by Magic from the script that sielay.build makes of {source}\n"
    (build / "lef" / f"{cell}.lef").write_text(header + lef.read_text())
    return build / "gds" / f"{cell}.gds", build / "lef" / f"{cell}.lef"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielay.magic")
    parser.add_argument("cell")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--source", required=True, help="the request that the script was made of, for the LEF's first line")
    args = parser.parse_args(argv)
    try:
        run(args.cell, args.build, args.source)
    except MagicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
