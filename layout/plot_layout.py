"""The drawn ring's layout as a small PNG (docs/plots/ring_layout.png), with KLayout's Python module.

    python3 layout/plot_layout.py build/layout/ibrim_ring.gds docs/plots/ring_layout.png

Draws the whole hierarchy, every layer in KLayout's default colours, texts hidden, on white.
The GDS is the one `make layout` writes (layout/ibrim_ring.py); the PNG names no run of its own:
its caption in the README gives the commit whose script drew it.
"""
import sys

import pya


def main(gds, png, width=1000, height=360):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot_layout: {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
