# ---------------------------------------------------------------
# layout_plot.py   picture of the four drawn blocks
# ---------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, stipple (0 solid, 1 hollow)
STYLE = [
    ((64, 18), 0x9a9a9a, 1), ((64, 20), 0x6f9f3f, 1),
    ((65, 20), 0x3f9f3f, 0), ((65, 44), 0x7f7f00, 0),
    ((66, 20), 0xd04040, 0), ((66, 13), 0xf0a030, 0),
    ((67, 20), 0x9f5fcf, 0), ((68, 20), 0x3f6fdf, 0),
    ((69, 20), 0xdf3fdf, 0), ((70, 20), 0x2fbfbf, 1),
    ((89, 44), 0xbf8f2f, 1),
]


def picture(gds, png, width=1000):
    layout = db.Layout()
    cells = sorted(Path(gds).glob("bias_*.gds"))
    if not cells:
        sys.exit(f"layout_plot: no bias_*.gds in {gds}; run 'make layout' first")

    # the cells side by side in one sheet
    top = layout.create_cell("sheet")
    x = 0.0
    for path in cells:
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), 0)
    view.clear_layers()
    for (number, datatype), colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    picture(sys.argv[1], sys.argv[2])
