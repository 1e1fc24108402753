"""Write a PNG of a drawn leaf with the kit's layer colours: picture.py GDS PNG WIDTH.

With --path in place of a GDS, picture.py --path GDSDIR PNG WIDTH draws one path's drawn
leaves placed as the path will hold them, without wiring between them: the bank on top with
its pins on its bottom edge, vn_sc below it with its bank pins facing them, the OTA below
vn_sc and the comparator beside the OTA's outputs.
"""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
SPACING = 10.0        # between two leaves, um


def place_path(folder):
    """One layout holding the drawn leaves of a path in place; returns the GDS written."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vn_path_placement")
    cells = {}
    for name in ("vn_capbank", "vn_sc", "vn_ota", "vn_comp"):
        layout.read(os.path.join(folder, f"{name}.gds"))
        cells[name] = layout.cell(name)
    box = {name: cell.dbbox() for name, cell in cells.items()}
    # the leaves share the bank's axis, x = 0, the comparator excepted
    places = {"vn_capbank": (0.0, 0.0)}
    sc_y = box["vn_capbank"].bottom - SPACING - box["vn_sc"].top
    places["vn_sc"] = (0.0, sc_y)
    ota_y = sc_y + box["vn_sc"].bottom - SPACING - box["vn_ota"].top
    places["vn_ota"] = (0.0, ota_y)
    places["vn_comp"] = (box["vn_ota"].right + SPACING - box["vn_comp"].left,
                         ota_y + box["vn_ota"].top - box["vn_comp"].top)
    for name, (x, y) in places.items():
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(x, y)))
    path = os.path.join(tempfile.mkdtemp(), "vn_path_placement.gds")
    layout.write(path)
    return path


def main():
    if sys.argv[1] == "--path":
        gds = place_path(sys.argv[2])
        png, width = sys.argv[3], int(sys.argv[4])
    else:
        gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
