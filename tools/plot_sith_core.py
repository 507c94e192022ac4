import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 900, 1200


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.exists():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    plot(Path(sys.argv[1]), Path(sys.argv[2]))
