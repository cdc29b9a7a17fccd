"""Layout pictures

Generates doc/layout_CELL.png from build/gds/CELL.gds for each cell named on the
command line. Run it from the repository's root with the Python that has klayout,
which the environment names in PYTHON_EXE: $PYTHON_EXE layout/picture.py lias_divider.
"""

import pathlib
import sys

import klayout.lay as lay

WIDTH = 600

# Colour the drawn layers, bottom first
# Layers not listed here, such as implants and markers, are left out of the picture.
COLOURS = {
    (64, 20): 0xa0a0a0,
    (65, 20): 0x00cc00,
    (65, 44): 0x008800,
    (66, 20): 0xff0000,
    (66, 13): 0xff9900,
    (66, 44): 0x202020,
    (67, 20): 0x9999ff,
    (68, 20): 0x0000ff,
    (69, 20): 0xff00ff,
    (70, 20): 0x00aaaa,
    (89, 44): 0xff66cc,
    (71, 20): 0xaaaa00,
}


def picture(cell):
    """Draw one cell's GDS into a PNG in doc/ and return its path."""
    source = pathlib.Path("build/gds") / f"{cell}.gds"
    target = pathlib.Path("doc") / f"layout_{cell}.png"
    view = lay.LayoutView()
    view.load_layout(str(source))
    view.max_hier()

    # Show the listed layers with a hatch, so that lower layers stay visible
    for (layer, datatype), colour in COLOURS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)

    # Size the image to the cell's aspect
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(target), WIDTH, height)
    return target


def main():
    """Draw every cell named on the command line."""
    if len(sys.argv) < 2:
        sys.exit("usage: picture.py CELL [CELL ...]")
    for cell in sys.argv[1:]:
        print(f"picture: drawing {cell}")
        print(f"picture: wrote {picture(cell)}")


if __name__ == "__main__":
    main()
