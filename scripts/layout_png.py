#!/usr/bin/env python3
# Generates doc/tismira_refsink.png and doc/tismira_array.png from the GDS in build/gds.
import importlib.util
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20"}
NOTE = (236, 0)  # a layer of the picture alone, for the names of the units
PIXELS = 1000

spec = importlib.util.spec_from_file_location("tismira_core", ROOT / "layout" / "tismira_core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def text(string, x, y):
    note = db.DText(string, x, y)
    note.halign, note.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
    return note


def units(cell, width, height):
    """Diffusions of one size, in rows from the bottom and from the left within each row."""
    layout = cell.layout()
    merged = db.Region(cell.begin_shapes_rec(layout.layer(65, 20))).merged()
    found = [shape.bbox().to_dtype(layout.dbu) for shape in merged.each()]
    found = [box for box in found if abs(box.width() - width) < 0.01 and abs(box.height() - height) < 0.01]
    rows = {}
    for box in found:
        rows.setdefault(round(box.bottom, 2), []).append(box)
    return [sorted(row, key=lambda box: box.left) for _, row in sorted(rows.items())]


def name_units(cell, width, height, patterns):
    """Write each row's pattern over its units; the first and last unit of a row are the dummies."""
    shapes = cell.shapes(cell.layout().layer(*NOTE))
    rows = units(cell, width, height)
    if len(rows) != len(patterns):
        raise SystemExit(f"{cell.name}: {len(rows)} rows of {width} x {height} drawn, {len(patterns)} expected")
    for row, pattern in zip(rows, patterns):
        names = ["d", *pattern, "d"]
        if len(row) != len(names):
            raise SystemExit(f"{cell.name}: a row of {len(row)} units drawn, {len(names)} expected")
        for box, name in zip(row, names):
            shapes.insert(text(name, box.center().x, box.center().y))


def name_main(cell):
    """The main mirror's fingers, from its islands of two fingers and its two dummies."""
    shapes = cell.shapes(cell.layout().layer(*NOTE))
    island = 3 * core.SD_STRIP + 2 * core.MAIN_L
    dummy = 2 * core.SD_STRIP + core.MAIN_L
    islands = units(cell, island, core.MAIN_W)[0]
    ends = units(cell, dummy, core.MAIN_W)[0]
    for box in ends:
        shapes.insert(text("d", box.center().x, box.center().y))
    for n, box in enumerate(islands):
        for side, offset in ((0, -0.25), (1, 0.25)):
            shapes.insert(text(core.MAIN_ORDER[2 * n + side], box.center().x + offset * island, box.center().y))


def annotate(layout, cell):
    if cell.name == "tismira_refsink":
        name_units(cell, core.SINK_W, core.SINK_L + 2 * core.UNIT_END, [core.SINK_PATTERN] * 2)
    else:
        trim = [[f"{branch}{bit}" for bit in bits for branch in core.GROUP] for bits in core.TRIM_ROWS]
        top = [f"{branch}{role}" if role in ("a", "b") else f"{branch}0" for branch, role in core.TOP_ROW]
        name_units(cell, core.TRIM_W, core.TRIM_L + 2 * core.UNIT_END, [*trim, top])
        name_main(cell)


def picture(name, target):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    cell = layout.cell(name)
    annotate(layout, cell)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.6")
    view.set_config("text-font", "0")
    index = view.show_layout(layout, False)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # only the layers that show the devices and the wiring, and the names
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source.split("@")[0] in SHOWN
        if node.source.split("@")[0] in ("65/20", "66/20"):
            node.dither_pattern = 1
        layers.next()
    note = lay.LayerProperties()
    note.source = f"{NOTE[0]}/{NOTE[1]}@{index + 1}"
    note.frame_color = 0x000000
    view.insert_layer(view.end_layers(), note)

    box = cell.dbbox().enlarged(1.0, 1.0)
    height = round(PIXELS * box.height() / box.width())
    view.resize(PIXELS, height)
    view.zoom_box(box)
    view.save_image(str(target), PIXELS, height)


def main():
    for name in sys.argv[1:] or ["tismira_refsink", "tismira_array"]:
        target = ROOT / "doc" / f"{name}.png"
        picture(name, target)
        print(f"{target.relative_to(ROOT)}: {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
