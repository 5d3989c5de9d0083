# Picture of the drawn layout core
# Usage: $PYTHON_EXE flow/core_png.py OUT.png PWR.gds OMN_BANK.gds

import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first: (layer, datatype, colour, name)
LAYERS = [
    (64, 18, 0x9A6B2F, "dnwell"),
    (64, 20, 0xC8A060, "nwell"),
    (65, 20, 0x2E8B57, "diff"),
    (66, 20, 0xD03030, "poly"),
    (67, 20, 0x8060C0, "li1"),
    (68, 20, 0x3070D0, "met1"),
    (69, 20, 0xD060D0, "met2"),
    (70, 20, 0x30B0B0, "met3"),
    (71, 20, 0xE0B020, "met4"),
    (72, 20, 0x808080, "met5"),
    (89, 44, 0x20A040, "capm"),
]


def main(out, pwr, bank):
    # Place both cells side by side in one layout, 20 um apart
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in (pwr, bank):
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        text = layout.layer(255, 0)
        top.shapes(text).insert(db.DText(f"{cell.name} {box.width():.0f} x {box.height():.0f} um", x, -10))
        x += box.width() + 20.0
    top.shapes(layout.layer(255, 0)).insert(db.DText("make core: layout/core.tcl, drawn layout", 0, -24))
    print(f"core_png: {len(LAYERS)} layers, {x - 20.0:.0f} um wide")

    # Draw the layers with fixed colours, the texts in black
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "6")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).set_cell_name("core")
    for number, datatype, colour, name in LAYERS + [(255, 0, 0x000000, "text")]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if name in ("dnwell", "nwell", "capm") else 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(10, 10) + db.DBox(0, -34, x, 0))
    view.save_image(out, 1200, 700)
    print(f"core_png: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: flow/core_png.py OUT.png PWR.gds OMN_BANK.gds")
    main(*sys.argv[1:])
