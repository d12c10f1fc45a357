# ============================================================================
# plot.py    PNG of a drawn layout with the kit's layer colours
# ============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH_PX = 900
# Layers drawn, the rest are hidden to keep the picture readable
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0), (128, 0)}


def main(argv):
    if len(argv) != 2:
        print("usage: plot.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        print(f"plot: {source}: no such file", file=sys.stderr)
        return 2
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2")) \
        / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()

    box = view.box()
    height = max(1, round(WIDTH_PX * box.height() / box.width()))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH_PX, height)
    print(f"{target}: {WIDTH_PX} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
