"""Baolift core layout plot (generates doc/baolift_core_layout.png)"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/layout/baolift_core.gds")
PNG = Path("doc/baolift_core_layout.png")
WIDTH_PX = 1600
DETAIL_SCALE = 3.0
DETAIL_BOX = db.DBox(0, 0, 134, 33)

# Layers drawn, lowest first: name, GDS layer and datatype, colour, stipple
LAYERS = [
    ("dnwell", (64, 18), 0x9fb8d8, 1),
    ("nwell", (64, 20), 0x6fa86f, 1),
    ("diff", (65, 20), 0x2e9e3e, 0),
    ("tap", (65, 44), 0xc8a000, 0),
    ("poly", (66, 20), 0xd02020, 0),
    ("li1", (67, 20), 0x8a5cc0, 5),
    ("met1", (68, 20), 0x2050e0, 5),
    ("met2", (69, 20), 0xe040c0, 9),
    ("met3", (70, 20), 0x30c0d0, 9),
    ("capm", (89, 44), 0x707070, 13),
    ("met4", (71, 20), 0xff8020, 0),
]
ANNOTATION = (250, 0)


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    print(f"reading {GDS}")
    layout = db.Layout()
    layout.read(str(GDS))
    core = layout.cell("baolift_core")
    stage = layout.cell("baolift_stage")
    if core is None or stage is None:
        sys.exit(f"{GDS} has no baolift_core or baolift_stage cell")

    # Drop the layout's own labels, which crowd the plot
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)

    # Compose the core with a magnified detail of one stage's switches and drivers below it
    plot = layout.create_cell("plot")
    plot.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    detail = layout.clip(stage.cell_index(), DETAIL_BOX)
    bottom = core.dbbox().bottom - 25.0 - DETAIL_SCALE * DETAIL_BOX.height()
    plot.insert(db.DCellInstArray(detail, db.DCplxTrans(DETAIL_SCALE, 0, False, 0, bottom)))

    # Stage names, scale bars and captions
    marks = layout.layer(*ANNOTATION)
    left = core.dbbox().left
    for k in range(4):
        plot.shapes(marks).insert(db.DText(f"stage {k + 1}", db.DTrans(k * 134.0 + 55.0, core.dbbox().top + 3.0)))
    plot.shapes(marks).insert(db.DText("vout", db.DTrans(core.dbbox().right + 3.0, 10.0)))
    plot.shapes(marks).insert(db.DText("vdd", db.DTrans(core.dbbox().left - 14.0, 3.0)))
    for length, scale, y, caption in (
            (50.0, 1.0, core.dbbox().bottom - 8.0, "50 um"),
            (10.0, DETAIL_SCALE, bottom - 8.0, "10 um (detail at 3x)")):
        plot.shapes(marks).insert(db.DBox(left, y, left + length * scale, y + 1.5))
        plot.shapes(marks).insert(db.DText(caption, db.DTrans(left + length * scale + 4.0, y - 1.0)))

    # Legend along the right of the detail
    x = left + DETAIL_SCALE * DETAIL_BOX.width() + 20.0
    y = bottom + DETAIL_SCALE * DETAIL_BOX.height() - 8.0
    for name, pair, _, _ in reversed(LAYERS):
        plot.shapes(layout.layer(*pair)).insert(db.DBox(x, y, x + 8.0, y + 6.0))
        plot.shapes(marks).insert(db.DText(name, db.DTrans(x + 12.0, y)))
        y -= 9.0

    # Render with plain colours
    print(f"drawing {PNG}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "4")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = plot
    for name, pair, colour, stipple in reversed(LAYERS):
        node = lay.LayerPropertiesNode()
        node.source = f"{pair[0]}/{pair[1]}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{ANNOTATION[0]}/{ANNOTATION[1]}@1"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.begin_layers(), node)
    view.max_hier()
    box = plot.dbbox().enlarged(12.0, 12.0)
    height = int(WIDTH_PX * box.height() / box.width())
    view.resize(WIDTH_PX, height)
    view.zoom_box(box)
    PNG.parent.mkdir(exist_ok=True)
    view.save_image(str(PNG), WIDTH_PX, height)
    size = PNG.stat().st_size
    print(f"wrote {PNG}, {WIDTH_PX} x {height} px, {size // 1024} kB, cell view {index}")
    if size > 200 * 1024:
        sys.exit(f"{PNG} is {size // 1024} kB, over the 200 kB limit")


if __name__ == "__main__":
    main()
