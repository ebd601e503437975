"""Renders build/layout/ldo_core.gds to doc/ldo_core_layout.png with the kit's layer colours.

Only the device and wiring layers below metal 3 are shown, so that the devices under the
MIM capacitors show. Run with
the Python that has KLayout's module, for example $PYTHON_EXE scripts/layout_png.py.
"""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ldo_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()

# devices and the wiring under the capacitors: nwell, diff, tap, poly, li, met1, met2 and their contacts
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    if (props.source_layer, props.source_datatype) not in shown:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 1600, 560)
print(f"wrote {png}")
