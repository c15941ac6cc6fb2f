"""Parts stacked in a column, their ports joined on met2 tracks in a channel at the left."""

import klayout.db as db

from pecktap import tech
from pecktap.primitives.row import RAIL
from pecktap.tech import rule, snap

# gap between stacked parts, and the met2 tracks of the channel left of them
PART_GAP = 1.4
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
CHANNEL_GAP = 1.0


def track_x(left, nets, net, widths=None):
    """Centre of a net's track, counted leftwards from the channel's right side; widths gives the tracks
    that are wider than TRACK_WIDTH."""
    widths = widths or {}
    space = TRACK_PITCH - TRACK_WIDTH
    x = left - CHANNEL_GAP
    for other in nets[:nets.index(net)]:
        x -= widths.get(other, TRACK_WIDTH) + space
    return snap(x - widths.get(net, TRACK_WIDTH) / 2)


def _exits(drawn):
    """Each port to route: (net, port box)."""
    return [(port.name, port.box) for port in drawn.ports if port.layer == "met1"]


def _met1(cell):
    """A cell's met1, flat and merged."""
    met1 = db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS["met1"])))
    met1.merge()
    return met1


def _blockers(met1, box, band):
    """met1 in the band that is not the port's own shape."""
    own = met1.interacting(db.Region(box))
    return (met1 - own) & db.Region(band)


def stack(canvas, parts, nets, full=False, widths=None):
    """Places the parts downwards from y = 0, left-aligned, and runs each met1 port left to its net's track.

    nets orders the tracks from the outermost in, and widths gives those wider
    than TRACK_WIDTH. Each track runs between its outermost vias, or over the
    whole stack where full is set. Returns each net's track as (x0, x1,
    bottom, top) and each part's shift down, in um.
    """
    widths = widths or {}
    dbu = canvas.dbu

    # stack the parts downwards, left-aligned on x = 0
    top = 0.0
    placed = []
    left = 0.0
    for drawn in parts:
        box = drawn.cell.bbox()
        x0, y0, y1 = box.left * dbu, box.bottom * dbu, box.top * dbu
        dy = snap(top - y1)
        canvas.cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(0, round(dy / dbu))))
        placed.append((drawn, dy))
        left = min(left, x0)
        top = snap(dy + y0 - PART_GAP)
    bottom_of_stack = snap(top + PART_GAP)

    # run each port left to its net's track and drop a via there
    via, m1_end = rule("via_size"), rule("met1_via_enclosure_end")
    reach = {}
    for drawn, dy in placed:
        met1 = _met1(drawn.cell)
        for net, (x0, y0, x1, y1) in _exits(drawn):
            if net not in nets:
                raise ValueError(f"port net {net} of {drawn.cell.name} has no track")
            centre = snap((y0 + y1) / 2 + dy)
            low, high = snap(centre - RAIL / 2), snap(centre + RAIL / 2)
            x = track_x(left, nets, net, widths)
            half = widths.get(net, TRACK_WIDTH) / 2
            into = snap(x0 + min(0.3, (x1 - x0) / 2))
            band = db.Box(round((left - 1.0) / dbu), round((low - dy - rule("met1_space")) / dbu),
                          round(into / dbu), round((high - dy + rule("met1_space")) / dbu))
            port_box = db.Box(*(round(v / dbu) for v in (x0, y0, x1, y1)))
            if not _blockers(met1, port_box, band).is_empty():
                raise ValueError(f"port {net} of {drawn.cell.name} at y = {centre} um cannot run left "
                                 f"to the channel past the cell's other metal")
            canvas.rect("met1", snap(x - half - m1_end), low, into, high)
            canvas.rect("via", snap(x - via / 2), snap(centre - via / 2), snap(x + via / 2),
                        snap(centre + via / 2))
            reach.setdefault(net, []).append(centre)
    missing = [net for net in nets if net not in reach]
    if missing:
        raise ValueError(f"nets {', '.join(missing)} reach no part of {canvas.cell.name}")

    # draw the tracks
    m2_end = rule("met2_via_enclosure_end")
    tracks = {}
    for net in nets:
        centres = reach[net]
        x = track_x(left, nets, net, widths)
        half = widths.get(net, TRACK_WIDTH) / 2
        low, high = snap(min(centres) - via / 2 - m2_end - 0.05), snap(max(centres) + via / 2 + m2_end + 0.05)
        if full:
            low, high = min(low, bottom_of_stack), max(high, 0.0)
        x0, x1 = snap(x - half), snap(x + half)
        canvas.rect("met2", x0, low, x1, high)
        tracks[net] = (x0, x1, low, high)
    return tracks, [dy for _, dy in placed]
