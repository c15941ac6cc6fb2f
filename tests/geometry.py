"""Layout helpers that the tests share."""

import bisect
import multiprocessing
import os

import klayout.db as db

from pecktap import tech
from pecktap.layout import new_layout

NM = 0.001

# room between the cases of a sheet, wider than any rule reaches (latch-up's 15 um among them)
GAP = 20.0

# cases drawn on one sheet, and most workers that draw sheets at once
CHUNK = 100
WORKERS = 4

# cut layers and the rules that space them
CUTS = {"licon": "licon_space", "mcon": "mcon_space", "via": "via_space"}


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


def latchup(layer):
    """Device diffusion out of reach of a contacted tap of its well, grown as Magic's full deck grows it,
    as (rule, region) pairs; layer(name) gives a drawn layer, flat and merged.

    Magic grows the reach of each tap contact in steps that stop at a well
    edge: 17 steps of 0.84 um and one of 0.635 um outside n-well from a p+ tap
    contact (LU.2), and 11 steps of 1.27 um and one of 0.945 um inside n-well
    from an n+ tap contact (LU.3), 14.915 um in all, short of the rules' 15 um.
    """
    nwell, tap, diff = layer("nwell"), layer("tap"), layer("diff")
    contacts = layer("licon") & tap
    psdm, nsdm = layer("psdm"), layer("nsdm")
    found = []
    for rule, taps, steps, keep, devices in (
            ("LU.2", (contacts & psdm) - nwell, [0.84] * 17 + [0.635], lambda grown: grown - nwell,
             (diff & nsdm) - nwell),
            ("LU.3", contacts & nsdm & nwell, [1.27] * 11 + [0.945], lambda grown: grown & nwell,
             diff & psdm & nwell)):
        reach = taps
        for step in steps:
            reach = keep(reach.sized(round(step / NM)))
        found.append((rule, devices - reach))
    return found


class Sheet:
    """Cases stacked in one layout, so that one region operation checks them all.

    Each case takes a slot of its own up the sheet, GAP apart, and a fault
    found anywhere on the sheet is filed against the case whose slot holds it.
    """

    def __init__(self):
        self.layout = new_layout()
        self.top = self.layout.create_cell("sheet")
        self.keys, self.drawn, self.shifts = [], [], []
        self.faults = {}
        self._bottoms, self._y, self._regions = [], 0, {}

    def add(self, key, draw):
        """Draws one case as draw(layout) and places it in the next slot; returns the Drawn."""
        drawn = draw(self.layout)
        box = drawn.cell.bbox()
        shift = self._y - box.bottom
        self.top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(0, shift)))
        self.keys.append(key)
        self.drawn.append(drawn)
        self.shifts.append(shift)
        self._bottoms.append(self._y)
        self._y += box.height() + round(GAP / NM)
        return drawn

    def region(self, name):
        """One drawn layer of the whole sheet, flat and merged; the caller must not change it.

        Cut layers are left as drawn, because merging thousands of cuts costs about as much as
        checking them. The checks on them then find no cut that overlaps or repeats another.
        """
        if name not in self._regions:
            if name in CUTS:
                found = db.Region(self.top.begin_shapes_rec(self.layout.layer(*tech.LAYERS[name])))
                found.merged_semantics = False
            else:
                found = region(self.top, name)
            self._regions[name] = found
        return self._regions[name]

    def case(self, box):
        """Index of the case whose slot holds a box in database units."""
        return max(0, bisect.bisect_right(self._bottoms, box.bottom) - 1)

    def file(self, index, text):
        found = self.faults.setdefault(self.keys[index], [])
        if text not in found:
            found.append(text)

    def fault(self, found, text):
        """Files text against every case that holds a shape, edge or edge pair of found."""
        for item in found.each():
            self.file(self.case(item.bbox()), text)

    def split(self, found):
        """The polygons of a region, listed by case."""
        cases = [[] for _ in self.keys]
        for polygon in found.each():
            cases[self.case(polygon.bbox())].append(polygon)
        return cases

    def box(self, index, box_um):
        """A box in um of one case's own coordinates, moved to its slot, in database units."""
        return db.DBox(*box_um).to_itype(NM).moved(0, self.shifts[index])


def units(name):
    """A rule's value in database units."""
    return round(tech.rule(name) / NM)


def cut_faults(sheet):
    """Files the spacing and enclosure faults of every cut on the sheet.

    A licon must lie under li and inside diffusion, tap or poly by licon.5a,
    licon.5a or licon.8; an mcon under li and inside met1 by met1.4; a via
    inside met1 and met2 by via.4a and m2.4.
    """
    layer = sheet.region

    # space the cuts; a cut has no notch, so the spacing between shapes is all there is to check
    for name, space in CUTS.items():
        sheet.fault(layer(name).isolated_check(units(space)), f"{name} closer than {tech.RULES[space].kit_rule}")

    # land each cut inside what it joins
    landing = ((layer("diff").sized(-units("licon_diff_enclosure")) + layer("tap").sized(-units("licon_diff_enclosure"))
                + layer("poly").sized(-units("licon_poly_enclosure"))) & layer("li"))
    sheet.fault(layer("licon") - landing, "a licon is off li, or less than licon.5a or licon.8 inside what it contacts")
    sheet.fault(layer("mcon") - (layer("li") & layer("met1").sized(-units("met1_mcon_enclosure"))),
                "an mcon is off li, or less than met1.4 inside met1")
    sheet.fault(layer("via") - (layer("met1").sized(-units("met1_via_enclosure"))
                                & layer("met2").sized(-units("met2_via_enclosure"))),
                "a via is less than via.4a inside met1 or m2.4 inside met2")


def wiring_faults(sheet, layers):
    """Files width and spacing faults of each named wiring layer."""
    for name in layers:
        width, space = f"{name}_width", f"{name}_space"
        text = f"{name} narrower or closer than {tech.RULES[width].kit_rule} or {tech.RULES[space].kit_rule}"
        found = sheet.region(name)
        sheet.fault(found.width_check(units(width)), text)
        sheet.fault(found.space_check(units(space)), text)


def sweep(cases, check, chunk=CHUNK):
    """Checks (key, params) cases, chunk at a time on sheets, in a pool of workers.

    check(cases) draws one chunk on a sheet and returns its faults by key;
    the result holds every case that has a fault.
    """
    # deal the cases out in turn, so that every chunk holds small and large ones and the workers finish together
    cases = list(cases)
    count = max(1, round(len(cases) / chunk))
    chunks = [cases[start::count] for start in range(count)]
    workers = min(WORKERS, os.cpu_count() or 1, len(chunks))
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        found = pool.map(check, chunks, chunksize=1)
    faults = {}
    for part in found:
        faults.update(part)
    return faults


def report(faults, what):
    """One line for a failed sweep: how many cases failed, the first few, and the first one's faults."""
    first = sorted(faults)[:5]
    return f"{len(faults)} {what} fail, first {first}: {faults[first[0]]}" if faults else ""


# layers that carry port labels
LABELLED = ("met1", "met2")


def label_nets(drawn):
    """Label names on each net of the drawn wiring, from diffusion and poly up to met2."""
    # work on a flat copy, so that every net is a net of the one cell
    layout = db.Layout()
    layout.dbu = drawn.layout.dbu
    cell = layout.create_cell(drawn.cell.name)
    cell.copy_tree(drawn.cell)
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = lambda name: layout.layer(*tech.LAYERS[name])
    layers = {name: l2n.make_polygon_layer(layer(name), name)
              for name in ("diff", "tap", "poly", "poly_res", "licon", "li", "mcon", "met1", "via", "met2")}

    # a resistor's body is no wire
    layers["poly"] = layers["poly"] - layers["poly_res"]
    l2n.register(layers["poly"], "wire_poly")
    sd = layers["diff"] - layers["poly"]
    l2n.register(sd, "sd")
    labels = {name: l2n.make_text_layer(layer(name + "_label"), name + "_label") for name in LABELLED}
    for name in ("poly", "licon", "li", "mcon", "met1", "via", "met2", "tap"):
        l2n.connect(layers[name])
    l2n.connect(sd)
    for lower, upper in (("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"),
                         ("via", "met2"), ("tap", "licon")):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(sd, layers["licon"])
    for name in LABELLED:
        l2n.connect(layers[name], labels[name])
    l2n.extract_netlist()

    # collect the label texts that land on each net
    found = {}
    for name in LABELLED:
        shapes = db.Shapes()
        shapes.insert(db.Texts(cell.begin_shapes_rec(layer(name + "_label"))))
        for text in shapes.each():
            point = text.text.trans.disp
            net = l2n.probe_net(layers[name], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
            assert net is not None, f"label {text.text.string} on {name} lies on no {name}"
            found.setdefault(net.cluster_id, set()).add(text.text.string)
    return found


def one_net_each(drawn):
    """The label names of a drawn cell, once it is shown that no two names share a net and that no name
    labels two nets."""
    nets = label_nets(drawn)
    shorted = [names for names in nets.values() if len(names) > 1]
    assert not shorted, f"labels shorted together: {shorted}"
    pieces = {}
    for names in nets.values():
        for name in names:
            pieces[name] = pieces.get(name, 0) + 1
    opens = {name: count for name, count in pieces.items() if count > 1}
    assert not opens, f"nets in more than one piece: {opens}"
    return set(pieces)
