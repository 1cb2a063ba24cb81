import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# layer numbers of the kit's sg13g2.lyp, as used by its KLayout DRC deck
LAYERS = {
    "activ": (1, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "psd": (14, 0),
    "nsd_block": (7, 21),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_DISTANCE_LIMIT_UM = 20.0

# wide-line tiers: width above, parallel run above, space at least (um)
WIDE_RULES = {
    "metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}

# the farthest point can fall between samples, so the figure can read up to 0.12 um low
SAMPLE_STEP_UM = 0.1

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if not head:
        raise LayoutError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}")

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), expected one")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: top cell {tops[0].name} holds no shapes")
    return layout


class Cell:
    def __init__(self, path):
        self.path = Path(path)
        self.name = self.path.name
        layout = read_layout(self.path)
        self.dbu = layout.dbu
        top = layout.top_cell()
        self.extent = top.bbox()
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            try:
                region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
                self.regions[name] = region.merged()
            except RuntimeError as error:
                raise LayoutError(f"{self.path}: cannot read {name} ({layer}/{datatype}): {error}")

    def dbu_of(self, microns):
        return int(round(microns / self.dbu))


def sample_points(region, step):
    """Vertices, edge points and interior grid points of a region, in database units."""
    points = []

    for polygon in region.each():
        for edge in polygon.each_edge():
            count = max(1, math.ceil(edge.length() / step))
            t = np.arange(count) / count
            x = edge.p1.x + t * (edge.p2.x - edge.p1.x)
            y = edge.p1.y + t * (edge.p2.y - edge.p1.y)
            points.append(np.column_stack([x, y]))

    # every trapezoid has a horizontal top and bottom, so each grid row is cut by its two sides
    for trapezoid in region.decompose_trapezoids_to_region().each():
        box = trapezoid.bbox()
        ys = np.arange(math.ceil(box.bottom / step) * step, box.top + 1, step, dtype=float)
        xs = np.arange(math.ceil(box.left / step) * step, box.right + 1, step, dtype=float)
        if len(ys) == 0 or len(xs) == 0:
            continue
        low = np.full(len(ys), np.inf)
        high = np.full(len(ys), -np.inf)
        for edge in trapezoid.each_edge():
            if edge.p1.y == edge.p2.y:
                continue
            x = edge.p1.x + (ys - edge.p1.y) * (edge.p2.x - edge.p1.x) / (edge.p2.y - edge.p1.y)
            low = np.minimum(low, x)
            high = np.maximum(high, x)
        grid_x, grid_y = np.meshgrid(xs, ys)
        inside = (grid_x >= low[:, None]) & (grid_x <= high[:, None])
        points.append(np.column_stack([grid_x[inside], grid_y[inside]]))

    return np.concatenate(points) if points else np.empty((0, 2))


def segments_of(region):
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for polygon in region.each() for e in polygon.each_edge()]
    return np.array(rows, dtype=float)


def nearest_distance(points, segments):
    start = segments[:, :2]
    direction = segments[:, 2:] - start
    length2 = (direction * direction).sum(axis=1)
    result = np.empty(len(points))

    # chunked to keep the point-by-segment arrays to a few million entries
    chunk = max(1, 2_000_000 // len(segments))
    for first in range(0, len(points), chunk):
        offset = points[first:first + chunk, None, :] - start[None, :, :]
        t = np.clip((offset * direction).sum(axis=2) / length2, 0.0, 1.0)
        miss = offset - t[:, :, None] * direction
        result[first:first + chunk] = np.sqrt((miss * miss).sum(axis=2).min(axis=1))
    return result


def tie_distance(cell):
    """Farthest point of N+ Activ outside NWell from a substrate tie: (um, x, y), or None without N+."""
    regions = cell.regions

    # n+ and tie follow the kit deck: n+ is activ under neither psd nor the nsd block, a tie
    # is activ under psd, both taken outside nwell and the pwell block; a tie must hold a contact
    outside = regions["nwell"] + regions["pwell_block"]
    nplus = regions["activ"] - regions["psd"] - regions["nsd_block"] - outside
    pplus = (regions["activ"] & regions["psd"]) - outside
    ties = pplus.interacting(regions["cont"] & pplus)

    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise LayoutError(f"{cell.path}: N+ Activ outside NWell but no contacted substrate tie")

    # n+ never overlaps a tie, so the distance to the tie outline is the distance to the tie
    segments = segments_of(ties)
    low = np.minimum(segments[:, :2], segments[:, 2:])
    high = np.maximum(segments[:, :2], segments[:, 2:])
    step = cell.dbu_of(SAMPLE_STEP_UM)
    worst = None

    for polygon in nplus.each():
        # no point of the box lies farther from a tie than its corner's distance plus the diagonal
        box = polygon.bbox()
        corner = np.array([[box.left, box.bottom]], dtype=float)
        reach = nearest_distance(corner, segments)[0] + math.hypot(box.width(), box.height())
        near = np.all(low <= (box.right + reach, box.top + reach), axis=1)
        near &= np.all(high >= (box.left - reach, box.bottom - reach), axis=1)

        points = sample_points(db.Region(polygon), step)
        distance = nearest_distance(points, segments[near])
        index = int(np.argmax(distance))
        if worst is None or distance[index] > worst[0]:
            worst = (distance[index], *points[index])

    distance, x, y = worst
    return distance * cell.dbu, x * cell.dbu, y * cell.dbu


def smallest_space(cell, metal, wide, run, start):
    """Smallest space from a wide part to any metal over a run above `run` (dbu), or None."""
    reach = start
    limit = 2 * max(cell.extent.width(), cell.extent.height()) + start

    # widen the search until a pair turns up; past the cell's size there is nothing left to find
    for _ in range(64):
        # shielding is off because the wide part's outline lies on the metal's own and would hide notches
        pairs = metal.separation_check(
            wide, reach, False, db.Metrics.Projection, None, run + 1, None, False
        )
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each())
        if reach > limit:
            return None
        reach *= 2
    raise LayoutError(f"{cell.path}: space search did not end")


def wide_lines(cell, layer):
    """Count of wide lines and the smallest margin beside them (um, or None) on one layer."""
    metal = cell.regions[layer]
    count = 0
    margins = []

    for width, run, space in WIDE_RULES[layer]:
        half = cell.dbu_of(width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        if not count:
            count = metal.interacting(wide).count()
        found = smallest_space(cell, metal, wide, cell.dbu_of(run), cell.dbu_of(2 * space))
        if found is not None:
            margins.append(found * cell.dbu - space)

    return count, min(margins) if margins else None


def measure(paths):
    cells = [Cell(path) for path in paths]
    lines = []

    # lu.b
    worst = None
    for cell in cells:
        found = tie_distance(cell)
        if found is None:
            lines.append(f"{cell.name}: no N+ Activ outside NWell")
            continue
        distance, x, y = found
        lines.append(f"{cell.name}: farthest N+ point ({x:.3f}, {y:.3f}) lies {distance:.3f} um from a tie")
        worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise LayoutError("no N+ Activ outside NWell in any file, so LU.b cannot be measured")
    lines.append(f"LU.b limit {TIE_DISTANCE_LIMIT_UM:g} um")
    lines.append(f"tie_distance_um = {worst:.3f}")

    # wide-line spacing
    margins = {}
    total = 0
    for layer in WIDE_RULES:
        count = 0
        layer_margins = []
        for cell in cells:
            found, margin = wide_lines(cell, layer)
            count += found
            if margin is not None:
                layer_margins.append(margin)
        total += count
        lines.append(f"wide_lines_{layer} = {count}")
        if not count:
            lines.append(f"{layer} has no wide lines")
        elif not layer_margins:
            lines.append(f"{layer} has no metal beside its wide lines")
        else:
            margins[layer] = min(layer_margins)
            lines.append(f"wide_margin_{layer}_um = {margins[layer]:.3f}")
    if not total:
        raise LayoutError("no wide line on any layer, so the wide-line spacing cannot be measured")
    if not margins:
        raise LayoutError("no metal beside any wide line, so no wide-line margin can be given")
    lines.append(f"wide_margin_um = {min(margins.values()):.3f}")

    return lines


def drawn_cells(netlist, pattern):
    """GDS paths of the subcircuits that a netlist defines, by a {cell} pattern."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LayoutError(f"{netlist}: {error.strerror}")
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if not names:
        raise LayoutError(f"{netlist}: no subcircuit")
    return [pattern.format(cell=name) for name in names]


def main(argv):
    usage = "usage: python3 layout/rules.py GDS [GDS ...] | --netlist NETLIST --layout 'build/layout/{cell}.gds'"
    try:
        if argv[:1] == ["--netlist"]:
            if len(argv) != 4 or argv[2] != "--layout" or "{cell}" not in argv[3]:
                print(usage, file=sys.stderr)
                return 2
            paths = drawn_cells(argv[1], argv[3])
        elif argv and not argv[0].startswith("-"):
            paths = argv
        else:
            print(usage, file=sys.stderr)
            return 2
        lines = measure(paths)
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
