"""Unit arrays: the grid of MiM or PNP units and its ring of dummies."""

import klayout.db as db

from clarm.check import Failure


def spans(units, low, high):
    """The merged extents of the units along one axis, in order; return [(low, high)]."""
    merged = []
    for start, end in sorted((low(unit), high(unit)) for unit in units):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def index_of(value, found):
    return next(index for index, (start, end) in enumerate(found) if start <= value <= end)


def array_ring(units, view):
    """The ring of an array of units of one kind; return ({array: ring units}, {array: empty places}, failures).

    All units of the kind in the cell form one array. A column is a run of
    units whose x extents overlap, and a row a run whose y extents overlap.
    The ring is every unit in the first or last row or column, and each
    grid place on the ring that holds no unit is an empty place. A further
    ring inwards joins it while that ring is whole and all its units are
    dummies, so an array may have two rings of dummies.
    """
    if not units:
        return {}, {}, []
    boxes = {id(unit): unit.polygon.bbox() for unit in units}
    columns = spans(units, lambda unit: boxes[id(unit)].left, lambda unit: boxes[id(unit)].right)
    rows = spans(units, lambda unit: boxes[id(unit)].bottom, lambda unit: boxes[id(unit)].top)

    # Place each unit on the grid, and refuse two units in one place
    places = {}
    for unit in units:
        box = boxes[id(unit)]
        place = (index_of(box.left, columns), index_of(box.bottom, rows))
        if place in places:
            return {}, {}, [Failure("device_unassigned", view.name, view.place(box),
                                    "units of the array do not stand one to a place on one grid")]
        places[place] = unit
        unit.array = 0
        unit.place = place

    # Take the first and last row and column as the ring
    last_column = len(columns) - 1
    last_row = len(rows) - 1
    for unit in units:
        unit.grid = (last_column, last_row)
    ring = []
    empty = []
    for column in range(len(columns)):
        for row in range(len(rows)):
            if column not in (0, last_column) and row not in (0, last_row):
                continue
            if (column, row) in places:
                ring.append(places[(column, row)])
                continue
            x = (columns[column][0] + columns[column][1]) // 2
            y = (rows[row][0] + rows[row][1]) // 2
            empty.append(view.place(db.Box(x, y, x, y)))

    # Add each further ring inwards that is whole and holds dummies only
    depth = 1
    while depth <= last_column - depth and depth <= last_row - depth:
        inner = [place for place in ((column, row) for column in range(depth, last_column - depth + 1)
                                     for row in range(depth, last_row - depth + 1))
                 if min(place[0] - depth, place[1] - depth,
                        last_column - depth - place[0], last_row - depth - place[1]) == 0]
        if not all(place in places and places[place].dummy() for place in inner):
            break
        ring += [places[place] for place in inner]
        depth += 1
    return {0: tuple(ring)}, {0: empty}, []
