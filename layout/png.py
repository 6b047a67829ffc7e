# Layout pictures
# Run as: $PYTHON_EXE layout/png.py BLOCK [BLOCK ...]
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 800

if len(sys.argv) < 2:
    raise SystemExit("usage: png.py BLOCK [BLOCK ...]")

for block in sys.argv[1:]:
    gds = os.path.join(ROOT, "build", "gds", f"{block}.gds")
    png = os.path.join(ROOT, "doc", f"layout_{block}.png")
    if not os.path.exists(gds):
        raise SystemExit(f"png: {gds} not found; draw the block first")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # size the picture to the block's aspect
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"png: wrote {os.path.relpath(png, ROOT)} ({WIDTH} x {height} px)")
