"""Draws a GDS to a small PNG with the kit's layer colours, for the datasheet."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# PICTURE, IN PIXELS
OVERSAMPLING = 2
FONT_SIZE = 2
MARGIN = 10
PADDING = 3
LINE_GAP = 6

# OVERLAY LAYERS
# Numbers clear of the kit's.
OUTLINE = db.LayerInfo(1000, 0)
BACKGROUND = db.LayerInfo(1001, 0)
TEXT = db.LayerInfo(1002, 0)
WHITE = 0xffffff
BLACK = 0x000000

# Devices of a flat cell closer than this, in um, belong to one row.
ROW_GAP = 1.0


def parse_block(text):
    label, separator, cell = text.rpartition("=")
    if not separator or not label or not cell:
        raise argparse.ArgumentTypeError(f"expected LABEL=CELL, got {text!r}")
    return label, cell


def placements(cell, name, trans=db.DCplxTrans()):
    for instance in cell.each_inst():
        if instance.cell.name == name:
            yield trans * instance.dbbox()
        else:
            yield from placements(instance.cell, name, trans * instance.dcplx_trans)


def rows(cell):
    groups = []
    for instance in cell.each_inst():
        box = instance.dbbox()
        for group in [group for group in groups if group.enlarged(ROW_GAP, ROW_GAP).overlaps(box)]:
            groups.remove(group)
            box += group
        groups.append(box)
    return sorted(groups, key=lambda box: box.center().y)


def configure(view):
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#ffffff")
    view.set_config("default-font-size", str(FONT_SIZE))


def add_layer(view, cellview, index, colour, dither, width):
    node = lay.LayerPropertiesNode()
    node.source_cellview = cellview
    node.source_layer_index = index
    node.fill_color = node.frame_color = colour
    node.dither_pattern = dither
    node.width = width
    view.insert_layer(view.end_layers(), node)


def text_extent(text):
    """Pixel box of a text drawn with its origin at 0,0, y up."""
    # KLayout's fixed font has no metrics in the API, so the text is drawn alone and measured.
    # A cell of a text only is empty to the view; a box on an undrawn layer gives it an extent.
    view = lay.LayoutView()
    configure(view)
    cellview = view.create_layout(True)
    layout = view.cellview(cellview).layout()
    cell = layout.create_cell("text")
    layer = layout.layer(TEXT)
    cell.shapes(layer).insert(db.DText(text, db.DTrans(), 20.0, -1))
    cell.shapes(layout.layer()).insert(db.DBox(-20, -40, 20, 40))
    view.select_cell(cell.cell_index(), cellview)
    view.max_hier()
    add_layer(view, cellview, layer, BLACK, 0, 1)

    width = 40 * len(text) + 40
    pixels = view.get_pixels_with_options(width, 80, 0, OVERSAMPLING, 0, db.DBox(-20, -40, width - 20, 40))
    lit = [(x, y) for x in range(width) for y in range(80) if pixels.pixel(x, y) & WHITE]
    xs = [x for x, _ in lit]
    ys = [y for _, y in lit]
    return db.Box(min(xs) - 20, 40 - max(ys) - 1, max(xs) - 19, 40 - min(ys))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--title", help="first line, before the cell's size; the top cell's name if not given")
    parser.add_argument("--source", help="second line")
    parser.add_argument("--block", type=parse_block, action="append", default=[], metavar="LABEL=CELL",
                        help="label the instances of CELL, at any depth below the top cell")
    parser.add_argument("--rows", nargs="+", default=[], metavar="LABEL",
                        help="label the top cell's groups of touching instances, bottom to top")
    options = parser.parse_args()
    if not Path(options.gds).is_file():
        sys.exit(f"plot: no layout at {options.gds}")

    view = lay.LayoutView()
    configure(view)
    view.load_layout(options.gds, True)
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(layers))
    view.max_hier()
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    cell_box = top.dbbox()

    # Pin names at this scale only crowd the block labels.
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            cell.shapes(index).clear(db.Shapes.STexts)

    # BLOCKS
    blocks = []
    for label, name in options.block:
        boxes = list(placements(top, name))
        if not boxes:
            sys.exit(f"plot: no cell {name} in {options.gds}")
        blocks += [(label, box) for box in boxes]
    if options.rows:
        groups = rows(top)
        if len(groups) != len(options.rows):
            sys.exit(f"plot: {len(options.rows)} row labels for {len(groups)} rows in {options.gds}")
        blocks += list(zip(options.rows, groups))

    # FRAME
    # The size of a pixel follows from the cell's width, then the title band goes on top.
    pixel = cell_box.width() / (options.width - 2 * MARGIN)
    scale = db.CplxTrans(pixel)
    lines = [f"{options.title or top.name}, {cell_box.width():.0f} x {cell_box.height():.0f} um"]
    if options.source:
        lines.append(options.source)
    extents = {text: scale * text_extent(text) for text in lines + [label for label, _ in blocks]}
    frame = cell_box.enlarged(MARGIN * pixel, MARGIN * pixel)
    frame.top += sum(extents[line].height() + LINE_GAP * pixel for line in lines)
    height = round(frame.height() / pixel)

    # OVERLAY
    outline = layout.insert_layer(OUTLINE)
    background = layout.insert_layer(BACKGROUND)
    text = layout.insert_layer(TEXT)

    def place(string, left, top_edge):
        extent = extents[string]
        origin = db.DVector(left - extent.left, top_edge - extent.top)
        top.shapes(text).insert(db.DText(string, db.DTrans(origin), extent.height(), -1))
        return extent.moved(origin)

    y = frame.top - MARGIN * pixel
    for line in lines:
        y = place(line, cell_box.left, y).bottom - LINE_GAP * pixel

    # Inside the block's top left corner, else beside it
    padding = PADDING * pixel
    inset = padding + 2 * pixel
    for label, box in blocks:
        top.shapes(outline).insert(box)
        room = extents[label].enlarged(padding, padding)
        if room.width() + inset <= box.width() and room.height() + inset <= box.height():
            x = box.left + inset
        elif box.right + inset + room.width() <= frame.right:
            x = box.right + inset
        else:
            x = box.left - inset - room.width() + padding
        top.shapes(background).insert(place(label, x, box.top - inset).enlarged(padding, padding))

    # DRAW
    # The glyphs take the text colour and their origin marks the layer's, which is the background's.
    add_layer(view, 0, outline, WHITE, 1, 2)
    add_layer(view, 0, background, BLACK, 0, 1)
    add_layer(view, 0, text, BLACK, 0, 1)
    view.save_image_with_options(options.png, options.width, height, 0, OVERSAMPLING, 0, frame, False)


if __name__ == "__main__":
    main()
