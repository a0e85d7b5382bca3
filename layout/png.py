"""Layout picture."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# wells, diffusion, poly, contacts, Metal1 to Metal4, the poly resistor, pins
SHOWN = [(31, 0), (1, 0), (14, 0), (5, 0), (128, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (49, 0), (50, 0), (50, 2)]
# the macros: wells, diffusion, poly, Metal3 to TopMetal2, MIM, pins
SHOWN_MACRO = [(31, 0), (1, 0), (5, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (67, 2), (134, 2)]
WIDTH, HEIGHT = 1100, 800
GAP = 3.0


# build/layout/CELL.gds to doc/CELL_layout.png in the kit's layer colours, a
# long cell cut into strips stacked one under the other
def main(cell, strips):
    gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
    png = os.path.join(ROOT, "doc", cell + "_layout.png")
    print("png: reading %s" % os.path.relpath(gds, ROOT))
    source = db.Layout()
    source.read(gds)
    top = source.top_cell()
    box = top.dbbox()
    step = box.width() / strips

    # strips of the flattened cell, each moved under the one before
    layout = db.Layout()
    layout.dbu = source.dbu
    out = layout.create_cell(top.name)
    shown = SHOWN_MACRO if cell.startswith("lectrimladder") else SHOWN
    for spec in shown:
        index = source.find_layer(*spec)
        if index is None:
            continue
        target = layout.layer(*spec)
        region = db.Region(top.begin_shapes_rec(index))
        texts = db.Texts(top.begin_shapes_rec(index))
        for k in range(strips):
            window = db.DBox(box.left + k * step, box.bottom, box.left + (k + 1) * step, box.top)
            move = db.DTrans(-k * step, -k * (box.height() + GAP)).to_itype(source.dbu)
            clip = db.Region(window.to_itype(source.dbu))
            out.shapes(target).insert((region & clip).transformed(move))
            out.shapes(target).insert(texts.interacting(clip).transformed(move))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "1.0")
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in shown
        it.next()
    frame = out.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(frame)
    width = int(min(WIDTH, HEIGHT * frame.width() / frame.height()))
    height = int(width * frame.height() / frame.width())
    view.save_image(png, width, height)
    print("png: wrote %s, %d x %d px, %d bytes" % (os.path.relpath(png, ROOT), width, height, os.path.getsize(png)))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "ota", int(sys.argv[2]) if len(sys.argv) > 2 else 2)
