"""Write a PNG of the column slice lying on its side in two halves: picture.py LAYOUT.gds OUT.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LABEL_LAYER = (300, 0)
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)}
WIDTH_PX = 1600


def read_extents(path):
    blocks, rows = [], []
    with open(path) as extents:
        for line in extents:
            kind, name, low, high = line.rstrip("\n").split("\t")
            (blocks if kind == "block" else rows).append((name, float(low), float(high)))
    if not blocks:
        raise SystemExit(f"{path}: no block extents")
    return blocks, rows


def text(layout, string, height):
    generator = db.TextGenerator.default_generator()
    return generator.text(string, layout.dbu, height / generator.dheight())


def main(gds, png):
    blocks, rows = read_extents(os.path.splitext(gds)[0] + ".blocks")
    layout = db.Layout()
    layout.read(gds)
    slice_cell = layout.top_cell()
    slice_cell.flatten(True)
    dbu = layout.dbu
    width = slice_cell.dbbox().width()

    # HALVES
    # The periphery lies on top and the array below it, both with the bottom edge on the left.
    split = next(high for name, low, high in blocks if name == "weak-detect switches")
    top = slice_cell.dbbox().top
    halves = [(0.0, split, 0.0), (split, top, -(width + 4.0))]
    picture = layout.create_cell("rs_slice_picture")
    labels = layout.layer(*LABEL_LAYER)
    for low, high, shift in halves:
        clipped = layout.clip(slice_cell.cell_index(), db.DBox(0, low, width, high))
        place = db.DCplxTrans(1.0, 270, False, -low, shift)
        picture.insert(db.DCellInstArray(clipped, place))

    # BLOCK NAMES
    # Each block gets a bracket over its span and its name above; rows get their numbers.
    def bracket(low, high, shift, half_low):
        x1, x2 = low - half_low, high - half_low
        y = shift + 0.35
        picture.shapes(labels).insert(db.DBox(x1 + 0.1, y, x2 - 0.1, y + 0.06))
        for x in (x1 + 0.1, x2 - 0.16):
            picture.shapes(labels).insert(db.DBox(x, y - 0.25, x + 0.06, y + 0.06))
        return (x1 + x2) / 2, y

    for name, low, high in blocks:
        half_low, _, shift = next(h for h in halves if h[0] <= low < h[1])
        centre, y = bracket(low, high, shift, half_low)
        if name == "bitcell array":
            y += 0.8
        label = text(layout, name, 0.9)
        box = label.bbox()
        room = (high - low - 0.6) / dbu
        if box.width() > room:
            label = text(layout, name, 0.9 * room / box.width())
            box = label.bbox()
        move = db.Trans(int(round(centre / dbu)) - box.center().x, int(round((y + 0.3) / dbu)) - box.bottom)
        picture.shapes(labels).insert(label.transformed(move))
    half_low, _, shift = halves[1]
    for name, low, high in rows:
        label = text(layout, name, 0.5)
        box = label.bbox()
        centre = (low + high) / 2 - half_low
        move = db.Trans(int(round(centre / dbu)) - box.center().x, int(round((shift + 0.5) / dbu)) - box.bottom)
        picture.shapes(labels).insert(label.transformed(move))

    # SCALE BAR
    bar_y = halves[1][2] - width - 1.2
    picture.shapes(labels).insert(db.DBox(0, bar_y, 10, bar_y + 0.12))
    label = text(layout, "10 um", 0.6)
    box = label.bbox()
    move = db.Trans(int(round(10.6 / dbu)) - box.left, int(round((bar_y + 0.06) / dbu)) - box.center().y)
    picture.shapes(labels).insert(label.transformed(move))

    # VIEW
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = picture
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.next()
    marker = lay.LayerPropertiesNode()
    marker.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@1"
    marker.fill_color = marker.frame_color = 0x000000
    marker.dither_pattern = 0
    view.insert_layer(view.end_layers(), marker)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    frame = picture.dbbox().enlarged(0.6, 0.6)
    height_px = int(round(WIDTH_PX * frame.height() / frame.width()))
    view.zoom_box(frame)
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
