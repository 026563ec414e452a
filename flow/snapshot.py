# Snapshot of the routed sequencer

import os
import sys

import pya

SIZE_PX = 700


def fail(message):
    print(f"snapshot: {message}", file=sys.stderr)
    sys.exit(1)


# Take the paths given with -rd
paths = {name: globals().get(name) for name in ("gds", "lyp", "out")}
for name, path in paths.items():
    if not path:
        fail(f"missing -rd {name}=PATH")
for name in ("gds", "lyp"):
    if not os.path.isfile(paths[name]):
        fail(f"cannot read {paths[name]}")

# Load the layout with the platform's layer colours
view = pya.LayoutView()
view.load_layout(paths["gds"], True)
view.load_layer_props(paths["lyp"])
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Write the image
view.save_image(paths["out"], SIZE_PX, SIZE_PX)
if not os.path.isfile(paths["out"]) or os.path.getsize(paths["out"]) == 0:
    fail(f"no image was written to {paths['out']}")
print(f"snapshot: wrote {paths['out']}")
