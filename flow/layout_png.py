# The routed logic as a PNG: klayout -zz -rd gds=GDS -rd png=PNG -r flow/layout_png.py
import os

import pya

SIZE = 560

lyp = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
if not os.path.exists(lyp):
    raise SystemExit("layout_png.py: no layer colours at %s; set KLAYOUT_PATH to the kit's "
                     "libs.tech/klayout" % lyp)
for name in ("gds", "png"):
    if not globals().get(name):
        raise SystemExit("layout_png.py: give -rd %s=PATH" % name)
if not os.path.exists(gds):
    raise SystemExit("layout_png.py: no layout at %s (bash flow/run.sh writes it)" % gds)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
# The cells' own pin labels crowd out the picture at this size.
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
print("layout_png.py: %s drawn from %s" % (png, gds))
