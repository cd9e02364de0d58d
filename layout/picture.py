# ----------------------------------------------------------------------------
# layout/picture.py : PNG picture of a drawn cell
# ----------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/picture.py GDS PNG [WIDTH]

Draws every level of the GDS's top cell with the kit's layer colours and
writes a PNG of WIDTH pixels (default 900). Needs KLayout's Python module.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

# layers hidden to keep the picture readable: implants, markers and cuts
HIDDEN = {(93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (66, 13),
          (86, 20)}


def picture(gds, png, width=900):
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise FileNotFoundError(f"no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    picture(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
