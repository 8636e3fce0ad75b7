import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

here = Path(__file__).resolve().parent
root = here.parents[1]
gds = root / "build" / "gds" / "feedback_dac.gds"
turned = root / "build" / "pictures" / "feedback_dac_turned.gds"


def turn(source, target):
    """A copy with the block under a top cell turned by 90 degrees, so the stripes run left to right."""
    layout = db.Layout()
    layout.read(str(source))
    block = layout.top_cell()
    frame = layout.create_cell("turned")
    frame.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Trans.R270)))
    target.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(frame.cell_index())
    layout.write(str(target), options)


def view_of(path):
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def main():
    if not gds.is_file():
        sys.exit(f"{gds} is not built; run make first")

    # whole block
    turn(gds, turned)
    view = view_of(turned)
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(str(here / "layout.png"), 2200, 200)

    # the element bands under the array
    view = view_of(gds)
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(db.DBox(box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.bottom + 160.0))
    view.save_image(str(here / "bands.png"), 640, 1720)


if __name__ == "__main__":
    main()
