#!/usr/bin/env python3
"""Generates doc/plots/core_layout.png: the whole drawn core above, its middle 60 um magnified below."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (126, 0), (14, 0), (8, 25), (10, 25), (126, 25)}
DETAIL_UM = 60.0
WIDTH = 1600


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/qualinea_core.gds"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/plots/core_layout.png"
    for path in (gds, LYP):
        if not path.exists():
            sys.exit(f"plot.py: {path} is missing (the layout comes from layout/core.py)")
    layout = db.Layout()
    layout.read(str(gds))
    core = layout.top_cell()
    whole = core.dbbox()
    middle = db.DBox(whole.center().x - DETAIL_UM / 2, whole.bottom, whole.center().x + DETAIL_UM / 2, whole.top)
    detail = layout.cell(layout.clip(core.cell_index(), middle))
    sheet = layout.create_cell("sheet")
    scale = whole.width() / DETAIL_UM
    sheet.insert(db.DCellInstArray(core.cell_index(), db.DTrans(-whole.left, 0)))
    sheet.insert(db.DCellInstArray(detail.cell_index(),
                                   db.DCplxTrans(scale, 0, False, -middle.left * scale, -(middle.height() + 4) * scale)))
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = sheet
    view.load_layer_props(str(LYP))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = sheet.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"{out}: {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv)
