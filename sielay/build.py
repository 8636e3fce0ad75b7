import argparse
import json
import sys
from pathlib import Path

from sielay import request as requests
from sielay import characterise, kitmodel, magic, trim, views, wiring
from sielay import attenuator, dac_element, feedback_dac, mim_array, pnp_tile, resistor_array, rows, switch_pair
from sielay.drawing import TEMPLATES, Box, Drawing, LayoutError


def resistor_array_cell(spec, folder):
    drawing = Drawing(spec.cell)
    resistor_array.draw(drawing, spec)
    ports = list(spec.ports) + ["vss"]
    return drawing, ports, resistor_array.netlist_lines(spec)


def label_segments(drawing, plan, ports):
    labelled = set()
    for segment in plan.segments:
        if segment.net in ports and segment.net not in labelled:
            box = Box(segment.x1, segment.y - segment.height / 2, segment.x2, segment.y + segment.height / 2)
            drawing.label(segment.net, segment.layer, box)
            labelled.add(segment.net)


def switch_pair_cell(spec, folder):
    drawing = Drawing(spec.cell)
    device = switch_pair.device(spec, "pair")
    (device,) = rows.place([device], 0.0)
    plan = rows.draw_row(drawing, [device], 0.0, "vdd", column_order=["s", "d1", "d2"], gate_order=["g1", "g2"])
    label_segments(drawing, plan, switch_pair.PORTS)
    return drawing, list(switch_pair.PORTS), device.netlist_lines("vdd")


def dac_element_cell(spec, folder):
    drawing, _ = dac_element.draw(spec)
    return drawing, list(dac_element.PORTS), dac_element.netlist_lines(spec)


def feedback_dac_cell(spec, folder):
    layout = feedback_dac.draw(spec)
    return layout.drawing, feedback_dac.ports(spec.elements), feedback_dac.netlist_lines(spec)


def mim_array_cell(spec, folder):
    drawing = Drawing(spec.cell)
    mim_array.draw(drawing, spec)
    return drawing, mim_array.ports(spec), mim_array.netlist_lines(spec)


def attenuator_cell(spec, folder):
    switch = spec.tap_switch
    ron, _ = characterise.finger_ron(switch.device, switch.finger_w, switch.l, folder)
    layout = attenuator.draw(spec, ron)
    return layout.drawing, attenuator.ports(spec), attenuator.netlist_lines(spec, ron)


BUILDERS = {
    requests.AttenuatorSpec: attenuator_cell,
    requests.FeedbackDacSpec: feedback_dac_cell,
    requests.ElementSpec: dac_element_cell,
    requests.SwitchPairRequest: switch_pair_cell,
    requests.ResistorArrayRequest: resistor_array_cell,
    requests.MimArrayRequest: mim_array_cell,
    requests.PnpTileRequest: pnp_tile.cell,
}


def builder(spec):
    return BUILDERS[type(spec)]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def wired_view(path, spec, gds, folder, templates=None):
    """The Verilog-A view of a request whose view carries the wiring of its drawn layout."""
    found = wiring.mim_wiring(gds, requests.MIM_DUMMY_NET, spec.cell)
    ports = mim_array.ports(spec)
    return views.make(spec, ports, path.as_posix(), folder, templates=templates, wiring=found).veriloga


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="sielay-build",
        description="Builds each request's SPICE netlist, Magic script, Verilog-A view and bench decks into a build folder; "
        "with --magic also its GDS and LEF.",
    )
    parser.add_argument("specs", nargs="+", type=Path, help="request files (YAML)")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--cells", type=Path, help="folder of the netlists (default BUILD/cells)")
    parser.add_argument("--magic", action="store_true", help="also run Magic for the GDS and the LEF")
    parser.add_argument("--templates", type=Path, help="a folder of changed view templates in place of sielay's own")
    parser.add_argument("--trim", type=Path, help="a part's trim table (step,word) for the attenuator's view and bench deck")
    parser.add_argument("--layout", type=Path, help="the GDS of one MiM array request: write its Verilog-A view alone, "
                        "with the wiring of that layout")
    args = parser.parse_args(argv)
    cells = args.cells or args.build / "cells"

    if args.layout is not None:
        return layout_view(args)

    # every request is drawn and every view made before anything is written, so a bad one leaves no files
    results = []
    try:
        for path in args.specs:
            spec = requests.load(path)
            table = None
            if args.trim is not None and isinstance(spec, requests.AttenuatorSpec):
                table = trim.read(args.trim, spec.steps, 2 ** spec.tap_switch.trim_bits)
            drawing, ports, lines = builder(spec)(spec, args.build / "characterise")
            made = views.make(spec, ports, path.as_posix(), args.build / "characterise", templates=args.templates,
                              trim_table=table, trim_source=args.trim.as_posix() if table is not None else None)
            results.append((path, spec, drawing, ports, lines, made))
    except (requests.RequestError, LayoutError, views.ViewError, kitmodel.ModelError,
            characterise.CharacterisationError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cells_seen = [spec.cell for _, spec, *_ in results]
    repeated = sorted({cell for cell in cells_seen if cells_seen.count(cell) > 1})
    if repeated:
        print(f"error: two requests name the cell {', '.join(repeated)}", file=sys.stderr)
        return 1

    for path, spec, drawing, ports, lines, made in results:
        netlist = TEMPLATES.get_template("subckt.spice.j2").render(
            cell=spec.cell, source=path.as_posix(), ports=ports, lines=lines
        )
        write(cells / f"{spec.cell}.spice", netlist)
        write(args.build / "tcl" / f"{spec.cell}.tcl", drawing.tcl())
        box = drawing.bbox()
        predicted = {"width_um": round(box.width, 3), "height_um": round(box.height, 3), "area_um2": round(drawing.area_um2(), 3)}
        write(args.build / "tcl" / f"{spec.cell}.area.json", json.dumps(predicted, indent=1) + "\n")
        if made.veriloga is not None:
            write(args.build / "veriloga" / f"{spec.cell}.va", made.veriloga)
        elif not args.magic:
            print(f"{spec.cell}: the Verilog-A view carries the drawn wiring, so it is written with --magic or --layout")
        for name, text in made.benches.items():
            write(args.build / "benches" / f"{name}.sp", text)

    if args.magic:
        for path, spec, *_ in results:
            try:
                gds, lef = magic.run(spec.cell, args.build, path.as_posix())
            except magic.MagicError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            if isinstance(spec, views.WIRED):
                try:
                    write(args.build / "veriloga" / f"{spec.cell}.va", wired_view(path, spec, gds, args.build / "characterise",
                                                                                       args.templates))
                except (wiring.WiringError, views.ViewError) as error:
                    print(f"error: {spec.cell}: {error}", file=sys.stderr)
                    return 1
            print(f"{spec.cell}: {gds} and {lef}")
    return 0


def layout_view(args):
    if len(args.specs) != 1:
        print("error: --layout takes one request", file=sys.stderr)
        return 1
    (path,) = args.specs
    try:
        spec = requests.load(path)
        if not isinstance(spec, views.WIRED):
            raise views.ViewError(f"{spec.cell}: only a MiM array's view is made from its layout")
        text = wired_view(path, spec, args.layout, args.build / "characterise", args.templates)
    except (requests.RequestError, wiring.WiringError, views.ViewError, kitmodel.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write(args.build / "veriloga" / f"{spec.cell}.va", text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
