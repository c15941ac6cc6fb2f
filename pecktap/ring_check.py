"""Guard ring check on a built GDS."""

import argparse
import pathlib
import sys
import traceback

import klayout.db as db

from pecktap import tech

REACH = 0.5


class RingCheckError(Exception):
    """The check could not run: missing file, unreadable GDS or missing cell."""


def _region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    # split shapes that touch only at a corner, which no tap current crosses
    region.min_coherence = True
    region.merge()
    return region


def _where(region, dbu):
    box = next(region.each()).bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"


def _texts(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def _at(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def _nets(contacts, wiring, labels, dbu):
    """Returns {net id: (name, contact centres)} for the labelled met1 nets, and the unreached centres."""
    extractor = db.LayoutToNetlist("ring", dbu)

    # register copies, because the extractor takes over what it is given
    layers = [region.dup() for region in (contacts, *wiring)]
    for name, layer in zip(("licon", "li", "mcon", "met1"), layers):
        extractor.register(layer, name)
    labels = labels.dup()
    extractor.register(labels, "met1_label")

    # connect licon up to the met1 labels, leaving tap out so that it joins nothing
    for layer in layers:
        extractor.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower, upper)
    extractor.connect(layers[-1], labels)
    extractor.extract_netlist()

    # probe every contact in turn
    nets, unreached = {}, []
    centres = sorted((polygon.bbox().center() for polygon in contacts.each()),
                     key=lambda point: (point.x, point.y))
    for centre in centres:
        net = extractor.probe_net(layers[0], centre)
        names = set()
        if net is not None:
            names = {text.string for text in extractor.shapes_of_net(net, labels).each()}
        if not names:
            unreached.append(centre)
            continue
        _, reached = nets.setdefault(net.cluster_id, ("/".join(sorted(names)), []))
        reached.append(centre)
    return nets, unreached


def load(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingCheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"cannot read {path} as GDS: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingCheckError(f"{path} has no cell named {cell_name}")
    return layout, cell


def check(layout, cell, kind="p", reach=REACH):
    """Returns (passed, message): the first ring that passes, or every ring's reason."""
    if kind not in ("p", "n"):
        raise RingCheckError(f"ring kind must be 'p' or 'n', not {kind!r}")
    dbu = layout.dbu
    tap = _region(layout, cell, "tap")
    diff = _region(layout, cell, "diff")
    licon = _region(layout, cell, "licon")
    li = _region(layout, cell, "li")
    wiring = (li, _region(layout, cell, "mcon"), _region(layout, cell, "met1"))
    labels = _texts(layout, cell, "met1_label")
    implant, other = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    implant, other = _region(layout, cell, implant), _region(layout, cell, other)
    nwell = _region(layout, cell, "nwell")
    well_margin = round(tech.rule("tap_nwell_enclosure") / dbu)

    if diff.is_empty():
        return False, "the cell holds no device diffusion to enclose"
    rings = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not rings:
        return False, "no closed tap ring: every tap shape has an open outline"

    reasons = []
    for polygon in rings:
        ring = db.Region(polygon)
        inside = db.Region()
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        outside = diff - inside
        if not outside.is_empty():
            reasons.append(f"device diffusion at {_where(outside, dbu)} lies outside the ring")
            continue
        if not (ring - implant).is_empty() or not (ring & other).is_empty():
            reasons.append(f"the ring is not all {kind}+ tap (wrong or missing select implant)")
            continue
        if kind == "n" and not (ring.sized(well_margin) - nwell).is_empty():
            reasons.append("the n+ ring is not inside n-well with its enclosure")
            continue
        if kind == "p" and not (ring & nwell).is_empty():
            reasons.append("the p+ ring lies in n-well, where it cannot tap the substrate")
            continue
        contacts = licon.inside(ring).inside(li)
        if contacts.is_empty():
            reasons.append("the ring has no contacts covered by local interconnect")
            continue
        uncovered = ring - contacts.sized(round(reach / dbu))
        if not uncovered.is_empty():
            reasons.append(f"the ring has no contact within {reach} um near {_where(uncovered, dbu)}")
            continue
        nets, unreached = _nets(contacts, wiring, labels, dbu)
        if unreached:
            reasons.append(f"the ring contact at {_at(unreached[0], dbu)} reaches no labelled met1 net "
                           f"({len(unreached)} of {contacts.count()} contacts reach none)")
            continue
        if len(nets) > 1:
            named = ", ".join(f"{name} from the contact at {_at(centres[0], dbu)}"
                              for name, centres in nets.values())
            reasons.append(f"the ring contacts reach {len(nets)} met1 nets, not one: {named}")
            continue
        [(name, _)] = nets.values()
        if "/" in name:
            reasons.append(f"the ring's net carries more than one name ({name}), which shorts them")
            continue
        return True, (f"closed {kind}+ ring on {name} with {contacts.count()} contacts around "
                      f"{diff.count()} diffusion shapes")
    return False, "; ".join(reasons)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Checks a closed guard ring wired to one labelled met1 net in a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--kind", default="p", choices=["p", "n"])
    args = parser.parse_args(argv)
    print(f"ring check: {args.cell} in {args.gds}, {args.kind}+ ring")
    try:
        layout, cell = load(args.gds, args.cell)
        passed, message = check(layout, cell, args.kind)
    except RingCheckError as error:
        print(f"ring check: ERROR: {error}")
        return 2
    except Exception as error:
        # report a crash as an error, not as a failed ring, and keep its trace on stderr
        traceback.print_exc()
        print(f"ring check: ERROR: {type(error).__name__}: {error}")
        return 2
    print(f"ring check: {'PASS' if passed else 'FAIL'}: {message}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
