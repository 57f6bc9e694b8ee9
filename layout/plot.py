# Draws doc/diff_core_layout.png from build/diff_core.gds: drawn layers, block labels, scale bar.
import datetime
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawn layers only: devices, metals, cap plates
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
         (31, 0), (36, 0), (128, 0)}
MOS = {"nmosHV", "pmosHV", "ntap1", "ptap1"}
# Each block: its label, the window (um) where layout/diff_core.py places it, the PCells
# that make it, and where the label goes (inside, or just above or below the block). The
# block's frame is the box of those PCells inside the window, so a frame follows the drawing;
# a window left empty is an error.
BLOCKS = [
    ("Cs 20 pF (4 x 5 pF)", (0, 8, 125, 132), {"cmim"}, "inside"),
    ("Cf", (128, 55, 165, 95), {"cmim"}, "inside"),
    ("Cc, Rz", (170, 55, 222, 105), {"cmim", "rppd"}, "inside"),
    ("diff_amp", (125, 0, 235, 56), MOS, "inside"),
    ("trim ladder: 163 rppd strips", (15, 170, 250, 215), {"rppd"}, "inside"),
    ("ladder switches", (20, 150, 121, 167), MOS, "below"),
    ("inverters, VPG", (122, 150, 205, 173), MOS, "below"),
]
TEXT_UM = 4.5                 # label height
SCALE_UM = 50.0
WIDTH_PX = 900
# helper layers of the picture only, never written to a GDS
BACK, INK, FRAME = (1000, 0), (1001, 0), (1002, 0)


def block_boxes(top):
    boxes = []
    for label, window, kinds, where in BLOCKS:
        area = db.DBox(*window)
        box = db.DBox()
        for inst in top.each_inst():
            bbox = inst.dbbox()
            if inst.cell.basic_name() in kinds and area.contains(bbox.p1) \
                    and area.contains(bbox.p2):
                box += bbox
        if box.empty():
            raise SystemExit(f"layout/plot.py: no {'/'.join(sorted(kinds))} in the window "
                             f"{window} of {label}: layout/diff_core.py moved the block")
        boxes.append((label, box, where))
    return boxes


def text(shapes, layer, words, x, y, height, align=db.HAlign.HAlignCenter):
    """A label `height` um tall, centred on y; returns its estimated box (the font's
    letters are up to 0.9 of their height wide)."""
    label = db.DText(words, db.DTrans(db.DVector(x, y)))
    label.size = height
    label.halign = align
    label.valign = db.VAlign.VAlignCenter
    shapes(layer).insert(label)
    width = 0.9 * height * len(words)
    left = x - width / 2 if align == db.HAlign.HAlignCenter else x
    return db.DBox(left, y - 0.6 * height, left + width, y + 0.6 * height)


def annotate(layout, top, date):
    back, ink, frame = (layout.layer(*pair) for pair in (BACK, INK, FRAME))
    shapes = top.shapes
    cell_box = top.dbbox()
    for label, box, where in block_boxes(top):
        shapes(frame).insert(box)
        y = {"inside": box.center().y, "below": box.bottom - TEXT_UM,
             "above": box.top + TEXT_UM}[where]
        shapes(back).insert(text(shapes, ink, label, box.center().x, y, TEXT_UM).enlarged(1.0))
    # scale bar under the cell, its label beside it
    x0, y0 = cell_box.left + 5.0, cell_box.bottom - 9.0
    shapes(ink).insert(db.DBox(x0, y0 - 0.8, x0 + SCALE_UM, y0 + 0.8))
    for x in (x0, x0 + SCALE_UM):
        shapes(ink).insert(db.DBox(x - 0.4, y0 - 2.5, x + 0.4, y0 + 2.5))
    text(shapes, ink, f"{SCALE_UM:g} um", x0 + SCALE_UM + 4.0, y0, TEXT_UM,
         db.HAlign.HAlignLeft)
    # title and run over the cell
    size = f"diff_core layout, {cell_box.width():.1f} x {cell_box.height():.1f} um"
    run = f"layout/diff_core.py -> build/diff_core.gds, {date}"
    text(shapes, ink, size, cell_box.left, cell_box.top + 14.0, 1.3 * TEXT_UM,
         db.HAlign.HAlignLeft)
    text(shapes, ink, run, cell_box.left, cell_box.top + 5.5, TEXT_UM, db.HAlign.HAlignLeft)
    return size, run, db.DBox(cell_box.left - 8.0, y0 - 5.0, cell_box.right + 4.0,
                              cell_box.top + 19.0)


def drop_texts(layout):
    # the kit's PCells carry texts on drawn layers: only the labels above are shown
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)


def helper_layers(view):
    # appended, so drawn over the kit's layers in this order: frames, white backing, ink
    for pair, colour, pattern, width in ((FRAME, 0x000000, 1, 2), (BACK, 0xffffff, 0, 0),
                                         (INK, 0x000000, 0, 1)):
        node = lay.LayerPropertiesNode()
        node.source = f"{pair[0]}/{pair[1]}@1"
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = pattern
        node.width = width
        view.insert_layer(view.end_layers(), node)


def describe(png, text):
    """Adds a tEXt Description chunk after the PNG's header chunk."""
    with open(png, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"layout/plot.py: {png} is not a PNG")
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"tEXt" + b"Description\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    with open(png, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def main():
    gds, png = sys.argv[1], sys.argv[2]
    date = datetime.date.fromtimestamp(os.path.getmtime(gds)).isoformat()
    view = lay.LayoutView(True)      # editable: the kit's texts are dropped
    view.load_layout(gds, False)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # labels in the kit's scalable sans-serif font, at their drawn size
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "2")
    view.set_config("text-point-mode", "false")
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    cellview = view.cellview(0)
    drop_texts(cellview.layout())
    size, run, frame = annotate(cellview.layout(), cellview.cell, date)
    helper_layers(view)
    view.max_hier()
    height = int(round(WIDTH_PX * frame.height() / frame.width()))
    view.save_image_with_options(png, WIDTH_PX, height, 0, 1, 1.0, frame, False)
    describe(png, f"{size}; drawn layers of {gds} ({run}); "
                  f"generated by make doc/diff_core_layout.png (layout/plot.py)")


if __name__ == "__main__":
    main()
