import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from rules import LayoutError, read_layout

LONGEST_SIDE_PX = [1000, 800, 640, 500]
LIMIT_BYTES = 300_000
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def side_by_side(paths):
    """One layout with each file's top cell placed right of the one before, bottoms aligned."""
    core = db.Layout()
    top = core.create_cell("core")
    right = None
    bottom = 0

    for path in paths:
        source = read_layout(path)
        if right is None:
            core.dbu = source.dbu
        elif source.dbu != core.dbu:
            raise LayoutError(f"{path}: database unit {source.dbu} um, the first file has {core.dbu} um")
        cell = core.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.bbox()
        shift = db.Trans(0, 0) if right is None else db.Trans(right - box.left, bottom - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), shift))
        placed = box.transformed(shift)
        right = placed.right
        bottom = placed.bottom

    return core


def plot(paths, image):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    properties = Path(pdk_root) / LAYER_PROPERTIES
    if not properties.is_file():
        raise LayoutError(f"{properties}: no such file")

    core = side_by_side(paths)
    extent = core.top_cell().dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(core, False)
    view.load_layer_props(str(properties), False)
    view.max_hier()
    view.zoom_fit()

    # a dense layout compresses badly, so narrower images are tried until one is small enough
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    for longest in LONGEST_SIDE_PX:
        scale = longest / max(extent.width(), extent.height())
        width = max(1, round(extent.width() * scale))
        height = max(1, round(extent.height() * scale))
        view.save_image_with_options(str(image), width, height, 0, 1, 0, extent, False)
        if not Path(image).is_file():
            raise LayoutError(f"{image}: not written")
        if Path(image).stat().st_size <= LIMIT_BYTES:
            return width, height
    Path(image).unlink()
    raise LayoutError(f"{image}: over {LIMIT_BYTES // 1000} kB even at {width} x {height} px")


def main(argv):
    if len(argv) < 2:
        print("usage: python3 layout/plot.py GDS [GDS ...] PNG", file=sys.stderr)
        return 2
    try:
        width, height = plot(argv[:-1], argv[-1])
    except LayoutError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    size = Path(argv[-1]).stat().st_size
    print(f"{argv[-1]}: {width} x {height} px, {size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
