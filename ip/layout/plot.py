# Layout pictures

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


# draw each GDS to a PNG of the same name in the output folder
def main(argv):
    output = argv[0]
    os.makedirs(output, exist_ok=True)
    for path in argv[1:]:
        name = os.path.splitext(os.path.basename(path))[0]
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        target = os.path.join(output, f"{name}.png")
        view.save_image(target, 640, 640)
        print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
