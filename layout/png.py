import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HEIGHT = 600


def fail(message):
    sys.stderr.write("png.py: " + message + "\n")
    sys.exit(1)


def main(argv):
    if len(argv) != 3:
        fail("usage: png.py FILE.gds FILE.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        fail("no layout %s" % gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        fail("no layer properties %s (is PDK_ROOT set?)" % properties)

    view = lay.LayoutView()
    try:
        view.load_layout(gds, True)
    except Exception as error:
        fail("cannot read %s: %s" % (gds, error))
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # text and the per-finger labels of the generators only clutter a small picture
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)
    print("png.py: wrote %s (%d bytes)" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main(sys.argv)
