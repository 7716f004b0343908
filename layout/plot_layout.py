# Generated picture of the drawn preamp: run with klayout -zz -r layout/plot_layout.py
# (-rd gds=... -rd png=... override the default paths).

import os

import pya

gds = globals().get("gds") or "build/gds/preamp.gds"
png = globals().get("png") or "doc/plots/preamp_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 640, 1800)
print(f"wrote {png}")
