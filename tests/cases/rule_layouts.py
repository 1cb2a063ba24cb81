"""Tiny IHP SG13G2 layouts with known rule figures, written as GDS with klayout.db."""
import klayout.db as db

from rules import LAYERS  # checked against the kit's layer table in test_rules.py


class Drawing:
    def __init__(self):
        self.shapes = []

    def box(self, layer, left, bottom, right, top):
        self.shapes.append((layer, (left, bottom, right, top)))
        return self

    def tie(self, left, bottom, right, top):
        """A contacted substrate tie: P+ Activ with one contact in its middle."""
        middle_x = (left + right) / 2
        middle_y = (bottom + top) / 2
        self.box("activ", left, bottom, right, top)
        self.box("psd", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        return self.box("cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)

    def nplus(self, left, bottom, right, top):
        return self.box("activ", left, bottom, right, top)

    def lines(self, layer, width, space, run, other_width=0.2, bottom=0.0, left=0.0):
        """A line `width` wide and a neighbour `space` to its right, both `run` long."""
        self.box(layer, left, bottom, left + width, bottom + run)
        right = left + width + space
        return self.box(layer, right, bottom, right + other_width, bottom + run)

    def write(self, path, name="top"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, (left, bottom, right, top) in self.shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        layout.write(str(path))
        return path


def device(drawing=None):
    """An N+ area reaching 3 um from its tie, and a Metal1 line 0.5 um wide with a neighbour 1 um away
    (margin 0.78 um), so that a layout drawn for one rule still gives the other's figures."""
    drawing = drawing or Drawing()
    drawing.tie(-40, -40, -38, -38)
    drawing.nplus(-37, -40, -35, -38)
    return drawing.lines("metal1", 0.5, 1.0, 5.0, left=-40, bottom=-30)


def nplus_bar(far_end):
    """An N+ bar from 1 um right of a 2 um tie, its far end `far_end` from the tie."""
    drawing = Drawing().tie(0, 0, 2, 2)
    drawing.nplus(3, 0.5, 2 + far_end, 1.5)
    return drawing.lines("metal1", 0.5, 1.0, 5.0, left=0, bottom=10)
