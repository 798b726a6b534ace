"""Renders each GDS in build/gds into doc/layout/CELL.png with the kit's layer colours."""

import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

for layout in sorted((ROOT / "build" / "gds").glob("*.gds")):
    picture = ROOT / "doc" / "layout" / f"{layout.stem}.png"
    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), 1000, 800)
    print(f"wrote {picture.relative_to(ROOT)}")
