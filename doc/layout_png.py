"""Writes doc/layout.png, a picture of the drawn core, and doc/bitcell_layout.png, a close-up of one bitcell, from
the GDS that `make layout` leaves in build/layout. The PNGs are generated: run `make layout-png` after changing a
layout script, and commit the result.

    klayout -zz -r doc/layout_png.py
"""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ["bank", "replica"]
WIDTH = 700
CLOSE_UP = 600

drawn = [ROOT / "build/layout" / f"{cell}.gds" for cell in CELLS]
drawn = [path for path in drawn if path.exists()]
if not drawn or drawn[0].stem != "bank":
    raise SystemExit("build/layout/bank.gds is missing: run make layout")

# the replica column stands to the right of the bank, beside its VDD strap
layout = db.Layout()
top = layout.create_cell("core")
# each cell's origin is the array's lower left corner, so the replica stands level with the array's rows
x, lift = 0.0, None
for path in drawn:
    part = db.Layout()
    part.read(str(path))
    cell = part.top_cell()
    copy = layout.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    lift = -box.bottom if lift is None else lift
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, lift)))
    x += box.width() + 2.0



def picture(layout, top, name, width, labels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.show_layout(layout, False)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(str(ROOT / "doc" / name), width, int(width * box.height() / box.width()))
    return box


box = picture(layout, top, "layout.png", WIDTH, False)
print(f"doc/layout.png: {', '.join(path.stem for path in drawn)}, {box.width():.1f} x {box.height():.1f} um")

# one bitcell with its port labels, at about 200 pixels a micrometre
bitcell = db.Layout()
bitcell.read(str(ROOT / "build/layout/bitcell.gds"))
box = picture(bitcell, bitcell.top_cell(), "bitcell_layout.png", CLOSE_UP, True)
print(f"doc/bitcell_layout.png: bitcell, {box.width():.2f} x {box.height():.2f} um")
