"""Picture of a drawn block: python scripts/layout_png.py BLOCK.gds OUT.png"""

import os
import sys

# drawn layer, fill colour, stipple (KLayout's dither index), in drawing order
SHOWN = [
    ((64, 20), "#c8c8c8", 2, "nwell"),
    ((65, 20), "#2e9e3e", 0, "diff"),
    ((65, 44), "#7bc47f", 0, "tap"),
    ((66, 20), "#d62728", 0, "poly"),
    ((68, 20), "#1f5fbf", 5, "met1"),
    ((69, 20), "#d4a017", 5, "met2"),
    ((70, 20), "#8c3fb5", 9, "met3"),
    ((89, 44), "#404040", 3, "capm"),
    ((71, 20), "#1aa3a3", 9, "met4"),
]

LONGEST_SIDE = 1000


def image_size(width_um, height_um, longest=LONGEST_SIDE):
    """Pixels of a picture whose longer side is `longest`, keeping the block's aspect."""
    if width_um <= 0 or height_um <= 0:
        raise ValueError(f"empty layout extent {width_um} x {height_um} um")
    scale = longest / max(width_um, height_um)
    return max(1, round(width_um * scale)), max(1, round(height_um * scale))


def render(gds, png):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    extent = top.dbbox()
    width, height = image_size(extent.width(), extent.height())

    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither, name in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(extent.enlarged(1.0, 1.0))
    view.save_image_with_options(png, width, height, 1, 1, 0, extent.enlarged(1.0, 1.0), False)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: layout_png.py BLOCK.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        raise SystemExit(f"error: {gds} not found")
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        # klayout comes with the tools' python, not with the project's venv
        tools = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        if os.path.realpath(sys.executable) == os.path.realpath(tools) or not os.path.exists(tools):
            raise SystemExit("error: no python with klayout (set PYTHON_EXE)")
        os.execv(tools, [tools] + argv)
    render(gds, png)


if __name__ == "__main__":
    main(sys.argv)
