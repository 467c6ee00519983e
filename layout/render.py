"""Renders a GDS to a small PNG with the kit's layer colours (klayout module).

Run: $PYTHON_EXE layout/render.py IN.gds OUT.png [WIDTH HEIGHT]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 5):
        raise SystemExit("usage: render.py IN.gds OUT.png [WIDTH HEIGHT]")
    gds, png = argv[1], argv[2]
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (1400, 330)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(gds) or not os.path.exists(lyp):
        raise SystemExit(f"render.py: missing {gds if not os.path.exists(gds) else lyp}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
