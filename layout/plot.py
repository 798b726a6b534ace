"""Renders build/gds/timing.gds into doc/layout/timing.png with the kit's layer colours."""

import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "timing.gds"
PICTURE = ROOT / "doc" / "layout" / "timing.png"
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

view = lay.LayoutView()
view.load_layout(str(LAYOUT), True)
if PROPERTIES.exists():
    view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.zoom_fit()
PICTURE.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PICTURE), 1000, 800)
print(f"wrote {PICTURE.relative_to(ROOT)}")
