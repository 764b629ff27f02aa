"""Layout picture"""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area to show, in um (default: the whole cell)")
    parser.add_argument("--hide", default="", help="comma-separated GDS layer numbers to leave out")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(Path(args.gds).resolve()), True)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    hidden = {int(number) for number in args.hide.split(",") if number}
    for layer in view.each_layer():
        if layer.source_layer in hidden:
            layer.visible = False
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell = view.cellview(0).layout().top_cell()
    box = db.DBox(*args.window) if args.window else cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = max(1, int(args.width * box.height() / box.width()))
    print(f"writing {args.png}: {args.width} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")
    view.save_image(str(Path(args.png).resolve()), args.width, height)


if __name__ == "__main__":
    main()
