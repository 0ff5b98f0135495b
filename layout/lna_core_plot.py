# Plot of the LNA core layout
import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
KIT_LAYERS = os.path.join(KIT, "tech/sg13g2.lyp")
WIDTH, HEIGHT = 900, 1000            # pixels, unless -rd width and -rd height are given


def fail(message):
    print(f"lna_core_plot: {message}", file=sys.stderr)
    sys.exit(1)


# check the arguments
for name in ("gds", "png"):
    if name not in globals():
        fail(f"give -rd {name}=PATH")
if not os.path.isfile(gds):  # noqa: F821
    fail(f"{gds} is missing, run make layout first")  # noqa: F821

# load the layout, in the kit's colours where they load
view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821
try:
    view.load_layer_props(KIT_LAYERS)
except RuntimeError as error:
    print(f"lna_core_plot: default colours, {KIT_LAYERS} did not load ({error})")
view.max_hier()
view.zoom_fit()

# write the picture
size = [int(globals().get(name, default)) for name, default in (("width", WIDTH), ("height", HEIGHT))]
view.save_image(png, *size)  # noqa: F821
print(f"lna_core_plot: wrote {png} ({os.path.getsize(png)} bytes)")  # noqa: F821
