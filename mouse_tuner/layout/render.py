"""A PNG of one cell's GDS for the documents, drawn by KLayout without a window."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
BACKGROUND = "#ffffff"
MARGIN = 0.03  # of the cell's larger side, on every edge

# OWN PALETTE
# Used only when the PDK's layer properties are missing. Layers not named here take a colour from
# SPARE_COLOURS by their numbers, so a layer keeps its colour from one run to the next.
COLOURS = {
    (64, 20): "#8c8c8c",  # nwell
    (65, 20): "#2ca02c",  # diff
    (65, 44): "#98df8a",  # tap
    (66, 20): "#d62728",  # poly
    (66, 44): "#111111",  # licon
    (67, 20): "#9467bd",  # li
    (67, 44): "#333333",  # mcon
    (68, 20): "#1f77b4",  # met1
    (68, 44): "#555555",  # via
    (69, 20): "#ff7f0e",  # met2
    (69, 44): "#777777",  # via2
    (70, 20): "#17becf",  # met3
}
SPARE_COLOURS = ("#bcbd22", "#e377c2", "#7f7f7f", "#8c564b", "#aec7e8", "#ffbb78")


class RenderError(Exception):
    pass


def load(path):
    if not path.is_file():
        raise RenderError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RenderError(f"{path} cannot be read as GDS ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise RenderError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RenderError(f"{path} has {len(tops)} top cells ({names}), and only one can be drawn")
    return layout, tops[0]


def own_layer_properties(view, layout):
    infos = sorted((layout.get_info(index) for index in layout.layer_indexes()),
                   key=lambda info: (info.layer, info.datatype))
    for info in infos:
        key = (info.layer, info.datatype)
        colour = COLOURS.get(key) or SPARE_COLOURS[(31 * info.layer + info.datatype) % len(SPARE_COLOURS)]
        properties = lay.LayerPropertiesNode()
        properties.source = f"{info.layer}/{info.datatype}@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5  # sparse hatch, so the layers underneath stay visible
        view.insert_layer(view.end_layers(), properties)


def render(gds, png, width):
    layout, top = load(gds)

    folder = png.parent
    if not folder.exists():
        raise RenderError(f"the folder {folder} does not exist")
    if not folder.is_dir():
        raise RenderError(f"{folder} is not a folder")
    if not os.access(folder, os.W_OK):
        raise RenderError(f"the folder {folder} cannot be written")

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("bitmap-oversampling", "1")
    index = view.load_layout(str(gds), False)
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    # LAYERS
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if pdk.is_file():
        view.load_layer_props(str(pdk), index, True)
    else:
        view.clear_layers()
        own_layer_properties(view, layout)

    # FRAME
    box = top.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    height = max(1, round(width * frame.height() / frame.width()))
    try:
        view.save_image_with_options(str(png), width, height, 1, 1, 1, frame, False)
    except RuntimeError as error:
        raise RenderError(f"{png} could not be written ({error})") from None
    if not png.is_file():
        raise RenderError(f"{png} was not written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="render.py", description=__doc__)
    parser.add_argument("gds", metavar="GDS", type=Path)
    parser.add_argument("png", metavar="PNG", type=Path)
    parser.add_argument("--width", metavar="PIXELS", type=int, default=800, help="default 800")
    arguments = parser.parse_args(argv)
    if arguments.width < 16:
        parser.error("--width must be 16 pixels or more")
    try:
        render(arguments.gds, arguments.png, arguments.width)
    except RenderError as error:
        sys.exit(f"render.py: {error}")


if __name__ == "__main__":
    main()
