# Renders docs/plots/sspd_cp_layout.png from build/layout/sspd_cp.gds (written by layout/sspd_cp.py,
# `make layout`), with the kit's layer colours, through pya.LayoutView:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r docs/plots/sspd_cp_layout.py
# (`make layout-plot`). The PNG is generated: rerun this after each change of the layout.
# Shown: every drawn layer but the implants, wells' markers and PCell texts, so that devices and
# metals stay readable; the ports' labels are drawn large.
import os
import pya

GDS = 'build/layout/sspd_cp.gds'
PNG = 'docs/plots/sspd_cp_layout.png'
HIDDEN = {(14, 0), (51, 0), (52, 0), (63, 0), (40, 0), (44, 0), (111, 0), (28, 0)}

view = pya.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-font', '1')
view.set_config('default-text-size', '0.9')
view.set_config('text-color', '#000000')
view.set_config('apply-text-trans', 'false')
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1800, 620)
print('wrote ' + PNG)
