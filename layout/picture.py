"""PNG of a written GDS for the datasheet, with the kit's layer colours."""

import os
from pathlib import Path


def write_png(gds, png, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.exists():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
