# ----------------------------------------------------------------------------
# gds_post.py    rhigh markers and a cell snapshot, with KLayout
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


# Magic writes rhigh without nSD and EXTBlock, and reads it back as rppd
# without them. The kit's own PCell draws both over its pSD, so each cell
# that holds a resistor body gets copies of its pSD shapes.
def add_markers(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    marked = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty() or cell.shapes(psd).is_empty():
            continue
        for pair in (NSD, EXTBLOCK):
            target = cell.shapes(layout.layer(*pair))
            target.insert(cell.shapes(psd))
        marked += 1
    if marked == 0:
        sys.exit(f"gds_post: no rhigh body in {path}")
    layout.write(path)
    print(f"gds_post: nSD and EXTBlock added in {marked} cells of {path}")


def snapshot(path, image, width):
    import klayout.lay as lay

    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                       "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path, True)
    view.load_layer_props(kit)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(image, width, height, 0, 0, 0, box, False)
    print(f"gds_post: {image} written, {width} x {height}")


if __name__ == "__main__":
    if len(sys.argv) >= 3 and sys.argv[1] == "markers":
        add_markers(sys.argv[2])
    elif len(sys.argv) >= 4 and sys.argv[1] == "png":
        snapshot(sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) > 4 else 1200)
    else:
        sys.exit("usage: gds_post.py markers GDS | png GDS PNG [WIDTH]")
