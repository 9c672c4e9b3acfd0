# Draws doc/layout.png from the GDS that `make layout` writes. Run by `make layout-plot`:
#   klayout -zz -r tools/plot_layout.py -rd gds=build/layout/huldo_core.gds -rd png=doc/layout.png
# Colours follow the kit's KLayout layer properties where they exist; only routing and device layers are shown.
import os
import pya

gds = globals().get("gds") or "build/layout/huldo_core.gds"
png = globals().get("png") or "doc/layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(gds):
    raise SystemExit(f"no layout: {gds} (run make layout)")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
# keep diffusion, poly, local interconnect, metals 1 to 4, the MIM layer and the wells
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 44), (122, 16)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1100, 1100)
print(f"wrote {png}")
