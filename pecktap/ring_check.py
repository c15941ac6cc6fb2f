"""Guard ring check on a built GDS."""

import argparse
import pathlib
import sys
import traceback

import klayout.db as db

from pecktap import tech

REACH = 0.5

# the wiring that a ring contact is followed through, bottom up; labels count on met1 and met2
WIRING = ("li", "mcon", "met1", "via", "met2")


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
    """Returns {net id: (name, contact centres)} for the labelled nets, the unreached centres, and the
    extractor with its registered layers.

    The wiring runs li, mcon, met1, via and met2, and the labels are the text
    layers of met1 and met2.
    """
    extractor = db.LayoutToNetlist("ring", dbu)

    # register copies, because the extractor takes over what it is given
    layers = [region.dup() for region in (contacts, *wiring)]
    for name, layer in zip(("licon", *WIRING), layers):
        extractor.register(layer, name)
    texts = {}
    for name, found in labels.items():
        texts[name] = found.dup()
        extractor.register(texts[name], f"{name}_label")

    # connect licon up to the labels, leaving tap out so that it joins nothing
    for layer in layers:
        extractor.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower, upper)
    for name, found in texts.items():
        extractor.connect(layers[1 + WIRING.index(name)], found)
    extractor.extract_netlist()

    # probe every contact in turn
    nets, unreached = {}, []
    centres = sorted((polygon.bbox().center() for polygon in contacts.each()),
                     key=lambda point: (point.x, point.y))
    for centre in centres:
        net = extractor.probe_net(layers[0], centre)
        names = set()
        if net is not None:
            for found in texts.values():
                names |= {text.string for text in extractor.shapes_of_net(net, found).each()}
        if not names:
            unreached.append(centre)
            continue
        _, reached = nets.setdefault(net.cluster_id, ("/".join(sorted(names)), []))
        reached.append(centre)
    return nets, unreached, extractor, dict(zip(("licon", *WIRING), layers))


def _unjoined(name, net_id, labels, extractor, layers):
    """Labels of the ring's name on metal that is not the ring's net, as (layer, point)."""
    found = []
    for layer, texts in labels.items():
        for text in texts.each():
            if text.string != name:
                continue
            point = text.bbox().center()
            net = extractor.probe_net(layers[layer], point)
            if net is None or net.cluster_id != net_id:
                found.append((layer, point))
    return found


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
    wiring = [_region(layout, cell, name) for name in WIRING]
    labels = {name: _texts(layout, cell, f"{name}_label") for name in ("met1", "met2")}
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
        nets, unreached, extractor, layers = _nets(contacts, wiring, labels, dbu)
        if unreached:
            reasons.append(f"the ring contact at {_at(unreached[0], dbu)} reaches no labelled met1 net "
                           f"({len(unreached)} of {contacts.count()} contacts reach none)")
            continue
        if len(nets) > 1:
            named = ", ".join(f"{name} from the contact at {_at(centres[0], dbu)}"
                              for name, centres in nets.values())
            reasons.append(f"the ring contacts reach {len(nets)} met1 nets, not one: {named}")
            continue
        [(net_id, (name, _))] = nets.items()
        if "/" in name:
            reasons.append(f"the ring's net carries more than one name ({name}), which shorts them")
            continue
        apart = _unjoined(name, net_id, labels, extractor, layers)
        if apart:
            layer, point = apart[0]
            reasons.append(f"the ring's metal is not joined to the {name} label on {layer} at "
                           f"{_at(point, dbu)} ({len(apart)} labels of {name} apart from the ring)")
            continue
        return True, (f"closed {kind}+ ring on {name} with {contacts.count()} contacts around "
                      f"{diff.count()} diffusion shapes")
    return False, "; ".join(reasons)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Checks a closed guard ring wired to one labelled net, and joined in metal to every "
                    "label of that net, in a GDS cell.")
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
