"""Renders the sampler quad's layout to doc/sampler_quad_layout.png (run under klayout -zz)."""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(str(ROOT / "build/layout/sampler_quad.gds"), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(ROOT / "doc/sampler_quad_layout.png"), 1100, 880)
