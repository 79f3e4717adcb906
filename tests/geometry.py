import itertools
import math

import klayout.db as db


def drawn(block, layer):
    index = block.layout.layer(*block.kit.layer(layer))
    return db.Region(block.cell.begin_shapes_rec(index)).merged()


def cut_space(block, layer):
    """least corner-to-corner distance between two cuts of a layer, in nm"""
    boxes = [polygon.bbox() for polygon in drawn(block, layer).each()]
    least = math.inf
    for a, b in itertools.combinations(boxes, 2):
        dx = max(0, b.left - a.right, a.left - b.right)
        dy = max(0, b.bottom - a.top, a.bottom - b.top)
        least = min(least, math.hypot(dx, dy))
    return least
