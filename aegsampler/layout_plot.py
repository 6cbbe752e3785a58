"""Writes doc/plots/layout.png from the GDS of make layout: $PYTHON_EXE -m aegsampler.layout_plot [OUT.png].

The drawn top (build/layout/aegsampler.gds) is plotted as placed when it exists, and the seven blocks side
by side otherwise."""

import os
import sys
from pathlib import Path

TOP = "aegsampler"
CELLS = ["tia", "follower_inverter", "sef", "cclk_bank", "clock_buffer", "driver", "mirror_bank"]
GDS = Path("build/layout")
GAP_UM = 10.0
WIDTH_PX = 1400


def layer_properties():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def macro(db):
    path = GDS / f"{TOP}.gds"
    layout = db.Layout()
    layout.read(str(path))
    if layout.cell(TOP) is None:
        raise SystemExit(f"{path} has no cell {TOP}")
    return layout, TOP


def blocks(db):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    built = [name for name in CELLS if (GDS / f"{name}.gds").exists()]
    if not built:
        raise SystemExit(f"no GDS under {GDS}; run make layout first")
    for name in CELLS:
        if name not in built:
            print(f"note: {name} is not drawn yet and is left out of the plot")
    for name in built:
        path = GDS / f"{name}.gds"
        block = db.Layout()
        block.read(str(path))
        source = block.cell(name)
        if source is None:
            raise SystemExit(f"{path} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout, "core"


def draw(image_path):
    import klayout.db as db
    import klayout.lay as lay

    whole = (GDS / f"{TOP}.gds").exists()
    layout, name = macro(db) if whole else blocks(db)
    print(f"plotting {GDS / f'{TOP}.gds'} as placed" if whole else f"plotting the blocks under {GDS}")

    # the top's pin and net labels are unreadable at this scale, and its stipples would bloat the PNG
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if whole else "true")
    if whole:
        view.set_config("no-stipple", "true")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(name)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(name).dbbox()
    height = max(200, int(WIDTH_PX * box.height() / box.width()))
    image_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image_path), WIDTH_PX, height)
    print(f"wrote {image_path} ({image_path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    print("generates doc/plots/layout.png from build/layout/*.gds")
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/layout.png"))
