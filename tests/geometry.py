"""Layout helpers that the tests share."""

import klayout.db as db

from pecktap import tech


def region(cell, name):
    """One drawn layer of a cell and everything under it, flat and merged."""
    layout = cell.layout()
    found = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
    found.merge()
    return found


def grid_steps(least, most):
    """Every value on the 5 nm grid from least to most, in um."""
    first, last = round(least / tech.GRID), round(most / tech.GRID)
    return [round(step * tech.GRID, 3) for step in range(first, last + 1)]
