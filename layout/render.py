# ==============================================================================
#  render.py    PNG of the drawn LNA core, every leaf
# ==============================================================================

import argparse

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern index
STYLE = [
    ((64, 18), 0x7f7f00, 1), ((64, 20), 0xb0b000, 1), ((65, 20), 0x20c020, 0),
    ((65, 44), 0x60a060, 0), ((66, 20), 0xe02020, 0), ((86, 20), 0xff80ff, 1),
    ((67, 20), 0x905020, 1), ((68, 20), 0x2060ff, 1), ((69, 20), 0xff60c0, 1),
    ((70, 20), 0x20c0c0, 1), ((89, 44), 0xa020f0, 1), ((71, 20), 0xe08020, 1),
    ((72, 20), 0x808080, 1),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/plots/lna_layout.png")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()

    # leaves side by side in one view
    layout = db.Layout()
    top = layout.create_cell("posta_lna")
    x = 0
    for path in args.gds:
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        shift = x - box.left
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(shift, -box.bottom)))
        x += box.width() + 20

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    for (number, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (number, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = 700
    view.save_image(args.out, int(height * box.width() / box.height()) + 20, height)


if __name__ == "__main__":
    main()
