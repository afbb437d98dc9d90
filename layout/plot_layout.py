import os
import sys
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (126, 0), (31, 0), (36, 0), (128, 0), (30, 25)}


def plot(gds, png, width=1400):
    if not gds.is_file():
        raise SystemExit(f"{gds}: no such layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        node.next()
    box = view.cellview(0).cell.dbbox()
    height = round(width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"{png}: {width} x {height} px, {png.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    plot(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lw_ota.gds"),
         Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout.png"))
