"""Guard ring check."""

import random

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.blocks import BIAS_REF, reference
from pecktap.cells import TEST_CELLS
from pecktap.ring_check import REACH, RingCheckError, check, load, main

# Place the synthetic ring in um: its inner edge is the box (0, 0, side, side),
# with side = count * (CUT + gap) - WIDTH, so the cuts along each side run
# from corner square to corner square, centred across the ring's width
CELL = "ring"
NET = "B"
WIDTH = 0.41
CUT = 0.17
SPACE = 0.17
MCON_SPACE = 0.19
COUNT = 10
DIFFUSION = (1.0, 1.0, 2.0, 2.0)
SIDES = ("bottom", "top", "left", "right")
ENCLOSURE = 0.125
WELL = 0.18
SIDE = COUNT * (CUT + SPACE) - WIDTH


def _add(layout, cell, layer, x0, y0, x1, y1):
    """Draws one box on a named layer, in um."""
    cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def _frame(layout, cell, layer, inner, width):
    """Draws a closed frame of the given width outside the inner box."""
    x0, y0, x1, y1 = inner
    _add(layout, cell, layer, x0 - width, y0 - width, x1 + width, y0)
    _add(layout, cell, layer, x0 - width, y1, x1 + width, y1 + width)
    _add(layout, cell, layer, x0 - width, y0, x0, y1)
    _add(layout, cell, layer, x1, y0, x1 + width, y1)


def _around(inner, margin, width):
    """Inner box and width of a frame that overlaps a frame by margin on both edges."""
    x0, y0, x1, y1 = inner
    return (x0 + margin, y0 + margin, x1 - margin, y1 - margin), width + 2 * margin


def _cuts(layout, cell, side, gap, count, sides):
    """Places contacts along the middle of the given sides, corners on the horizontal ones."""
    offset = (WIDTH - CUT) / 2
    starts = [-WIDTH + offset + index * (CUT + gap) for index in range(count + 1)]
    for name in sides:
        near = -WIDTH + offset if name in ("bottom", "left") else side + offset
        if name in ("bottom", "top"):
            for x in starts:
                _add(layout, cell, "licon", x, near, x + CUT, near + CUT)
        else:
            for y in starts[1:-1]:
                _add(layout, cell, "licon", near, y, near + CUT, y + CUT)


def _mcons(layout, cell, side, sides):
    """Places a row of mcons along the middle of the given sides, clear of the corner mcons."""
    offset = (WIDTH - CUT) / 2
    pitch = CUT + MCON_SPACE
    for name in sides:
        near = -WIDTH + offset if name in ("bottom", "left") else side + offset
        start, stop = -WIDTH + offset, side + WIDTH - offset
        if name in ("left", "right"):
            start, stop = start + pitch, stop - pitch
        count = int((stop - start + MCON_SPACE) / pitch + 1e-9)
        first = start + (stop - start - count * pitch + MCON_SPACE) / 2
        for index in range(count):
            along = first + index * pitch
            if name in ("bottom", "top"):
                _add(layout, cell, "mcon", along, near, along + CUT, near + CUT)
            else:
                _add(layout, cell, "mcon", near, along, near + CUT, along + CUT)


def _label(layout, cell, text, x, y):
    """Writes a net name on met1's label and pin layers at a point in um."""
    for layer in ("met1_label", "met1_pin"):
        point = db.DTrans(x, y).to_itype(layout.dbu)
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Text(text, point))


def _clear(layout, cell, layer):
    """Removes every shape of a named layer."""
    cell.shapes(layout.layer(*tech.LAYERS[layer])).clear()


def _cut(layout, cell, layer, x0, y0, x1, y1):
    """Removes a box, in um, from a named layer."""
    index = layout.layer(*tech.LAYERS[layer])
    hole = db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
    remaining = db.Region(cell.shapes(index)) - hole
    cell.shapes(index).clear()
    cell.shapes(index).insert(remaining)


def _ring_layout(kind="p", gap=SPACE, count=COUNT, sides=SIDES, mcon_sides=SIDES):
    """A cell holding one diffusion box inside a contacted tap ring wired to met1 net B."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    side = count * (CUT + gap) - WIDTH
    inner = (0.0, 0.0, side, side)

    # draw device diffusion
    _add(layout, cell, "diff", *DIFFUSION)

    # draw tap, implant and well
    _frame(layout, cell, "tap", inner, WIDTH)
    _frame(layout, cell, "psdm" if kind == "p" else "nsdm", *_around(inner, ENCLOSURE, WIDTH))
    if kind == "n":
        _frame(layout, cell, "nwell", *_around(inner, WELL, WIDTH))

    # draw contacts and li
    _cuts(layout, cell, side, gap, count, sides)
    _frame(layout, cell, "li", inner, WIDTH)

    # wire the ring to met1 and label it on the bottom side
    _mcons(layout, cell, side, mcon_sides)
    _frame(layout, cell, "met1", inner, WIDTH)
    _label(layout, cell, NET, side / 2, -WIDTH / 2)
    return layout, cell


def _save(layout, folder, name="ring.gds"):
    """Writes the layout as GDS and returns its path."""
    path = folder / name
    layout.write(str(path))
    return path


def _assert_fails(layout, folder, reason, kind="p"):
    """Checks the written layout and expects a failure that names the reason."""
    passed, message = _run(_save(layout, folder), kind)
    assert not passed
    assert reason in message


def _run(path, kind="p", name=CELL):
    """Loads the written cell back and checks it."""
    return check(*load(path, name), kind)


# check the real cells
def test_mirror_in_its_ring_passes(tmp_path):
    path = _save(TEST_CELLS["mirror_1x4_ring"][0](), tmp_path, "mirror_1x4_ring.gds")

    # check the ring around the mirror
    passed, message = _run(path, name="mirror_1x4_ring")
    assert passed, message
    assert message.startswith("closed p+ ring on B with")


def test_pfet_mirror_in_its_n_ring_passes(tmp_path):
    path = _save(TEST_CELLS["mirror_p1x4_ring"][0](), tmp_path, "mirror_p1x4_ring.gds")

    # check the n ring around the pfet mirror
    passed, message = _run(path, "n", name="mirror_p1x4_ring")
    assert passed, message
    assert message.startswith("closed n+ ring on B with")


@pytest.mark.parametrize("name, layer, band", [
    ("mirror_1x4_ring", "met1", (-2.2, -1.8)),
    ("bias_ref", "met2", (0.3, 0.7)),
])
def test_cell_with_its_ring_strap_cut_fails(tmp_path, name, layer, band):
    drawn = TEST_CELLS[name][0]() if name in TEST_CELLS else reference(BIAS_REF)
    layout, cell = drawn.layout, drawn.cell
    assert check(layout, cell, "p")[0]

    # cut the strap where it crosses the clearance between the cell and the ring
    box = cell.dbbox()
    _cut(layout, cell, layer, box.left, band[0], box.right, band[1])

    # run the check
    net = "B" if name.startswith("mirror") else "VSS"
    passed, message = check(layout, cell, "p")
    assert not passed
    assert f"the ring's metal is not joined to the {net} label on" in message


def test_bare_mirror_fails(tmp_path):
    path = _save(TEST_CELLS["mirror_1x4"][0](), tmp_path, "mirror_1x4.gds")

    # check the mirror without a ring
    passed, message = _run(path, name="mirror_1x4")
    assert not passed
    assert "no closed tap ring" in message


# check synthetic rings
def test_contacted_p_ring_passes(tmp_path):
    path = _save(_ring_layout()[0], tmp_path)

    # expect 11 cuts on each horizontal side and 9 on each vertical one
    assert _run(path) == (True, "closed p+ ring on B with 40 contacts around 1 diffusion shapes")


def test_gap_in_one_side_fails(tmp_path):
    layout, cell = _ring_layout()

    # open the right side over 0.27 um
    _cut(layout, cell, "tap", SIDE - 0.1, 1.365, SIDE + WIDTH + 0.1, 1.635)

    # run the check
    _assert_fails(layout, tmp_path, "no closed tap ring")


@pytest.mark.parametrize("layers, reason", [
    (("licon",), "no contacts covered by local interconnect"),
    (("mcon",), "reaches no labelled met1 net (40 of 40 contacts reach none)"),
    (("met1",), "reaches no labelled met1 net (40 of 40 contacts reach none)"),
    (("met1_label", "met1_pin"), "reaches no labelled met1 net (40 of 40 contacts reach none)"),
])
def test_ring_missing_a_layer_fails(tmp_path, layers, reason):
    layout, cell = _ring_layout()
    for layer in layers:
        _clear(layout, cell, layer)

    # run the check with every other layer in place
    _assert_fails(layout, tmp_path, reason)


def test_licon_not_under_li_fails(tmp_path):
    layout, cell = _ring_layout()

    # keep li to the outer 0.10 um of the ring, 0.02 um clear of every cut
    _clear(layout, cell, "li")
    margin = WIDTH - 0.10
    _frame(layout, cell, "li", (-margin, -margin, SIDE + margin, SIDE + margin), 0.10)

    # run the check
    _assert_fails(layout, tmp_path, "no contacts covered by local interconnect")


def test_contacts_on_three_sides_fail(tmp_path):
    layout, _ = _ring_layout(sides=("bottom", "top", "left"))

    # run the check
    _assert_fails(layout, tmp_path, f"no contact within {REACH} um")


def test_diffusion_outside_the_ring_fails(tmp_path):
    layout, cell = _ring_layout()
    _add(layout, cell, "diff", 5.0, 5.0, 6.0, 6.0)

    # run the check
    _assert_fails(layout, tmp_path, "device diffusion at (5.000, 5.000) um lies outside the ring")


def test_p_ring_fails_as_n_ring(tmp_path, capsys):
    path = _save(_ring_layout("p")[0], tmp_path)

    # ask for an n ring
    assert main([str(path), CELL, "--kind", "n"]) == 1
    assert "FAIL: the ring is not all n+ tap (wrong or missing select implant)" in capsys.readouterr().out


def test_n_ring_passes_as_n_ring(tmp_path):
    path = _save(_ring_layout("n")[0], tmp_path)

    # run the check
    assert _run(path, "n") == (True, "closed n+ ring on B with 40 contacts around 1 diffusion shapes")


def test_n_ring_outside_nwell_fails(tmp_path):
    layout, cell = _ring_layout("n")
    _clear(layout, cell, "nwell")

    # run the check
    _assert_fails(layout, tmp_path, "not inside n-well with its enclosure", kind="n")


def test_cell_without_diffusion_fails(tmp_path):
    layout, cell = _ring_layout()
    _clear(layout, cell, "diff")

    # run the check
    _assert_fails(layout, tmp_path, "holds no device diffusion")


# test the contact reach
# Size each contact by REACH = 0.5 um: a contact is 0.17 um wide, sits 0.12 um
# from both edges of the 0.41 um ring, and the corner contacts fill the middle
# of the corner squares, so two neighbours cover the ring between them while
# their gap is at most 2 * 0.5 = 1.0 um. With 3 gaps a side, the ring's inner
# side is 3 * (0.17 + gap) - 0.41 um: 3.085 for 0.995, 3.1 for 1.0, 3.115 for 1.005.
@pytest.mark.parametrize("gap, passes", [
    (0.995, True),
    (1.0, True),
    (1.005, False),
])
def test_contact_reach(tmp_path, gap, passes):
    # pin the reach used above
    assert 2 * REACH == 1.0

    # draw the ring
    path = _save(_ring_layout(gap=gap, count=3)[0], tmp_path)

    # run the check
    passed, message = _run(path)
    assert passed == passes, message
    if not passes:
        assert f"no contact within {REACH} um" in message


# feed bad input
def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "absent.gds"

    # load and run
    with pytest.raises(RingCheckError, match="no GDS at"):
        load(path, CELL)
    assert main([str(path), CELL]) == 2
    assert f"ring check: ERROR: no GDS at {path}" in capsys.readouterr().out


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "x.gds"
    path.write_bytes(random.Random(130).randbytes(4096))

    # load and run
    with pytest.raises(RingCheckError, match="cannot read"):
        load(path, CELL)
    assert main([str(path), CELL]) == 2
    assert f"ring check: ERROR: cannot read {path} as GDS" in capsys.readouterr().out


def test_missing_cell(tmp_path, capsys):
    path = _save(_ring_layout()[0], tmp_path)

    # load and run
    with pytest.raises(RingCheckError, match="no cell named absent"):
        load(path, "absent")
    assert main([str(path), "absent"]) == 2
    assert f"ring check: ERROR: {path} has no cell named absent" in capsys.readouterr().out


def test_unknown_kind(tmp_path):
    layout, cell = load(_save(_ring_layout()[0], tmp_path), CELL)

    # ask for a kind that is neither p nor n
    with pytest.raises(RingCheckError, match="ring kind must be 'p' or 'n'"):
        check(layout, cell, "x")


# read progress lines
def test_main_reports_pass(tmp_path, capsys):
    path = _save(_ring_layout()[0], tmp_path)

    # run and read the lines
    assert main([str(path), CELL]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"ring check: {CELL} in {path}, p+ ring",
        "ring check: PASS: closed p+ ring on B with 40 contacts around 1 diffusion shapes",
    ]


def test_main_reports_fail(tmp_path, capsys):
    layout, cell = _ring_layout()
    _clear(layout, cell, "diff")
    path = _save(layout, tmp_path)

    # run and read the lines
    assert main([str(path), CELL, "--kind", "p"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"ring check: {CELL} in {path}, p+ ring",
        "ring check: FAIL: the cell holds no device diffusion to enclose",
    ]


def test_main_reports_error(tmp_path, capsys):
    path = tmp_path / "absent.gds"

    # run and read the lines
    assert main([str(path), CELL, "--kind", "n"]) == 2
    assert capsys.readouterr().out.splitlines() == [
        f"ring check: {CELL} in {path}, n+ ring",
        f"ring check: ERROR: no GDS at {path}",
    ]


# corners and wells
def test_ring_pinched_at_corners_fails(tmp_path):
    layout, cell = _ring_layout()

    # cut the four corner squares out of the tap
    for x in (-WIDTH, SIDE):
        for y in (-WIDTH, SIDE):
            _cut(layout, cell, "tap", x, y, x + WIDTH, y + WIDTH)

    # run the check
    passed, message = _run(_save(layout, tmp_path))
    assert not passed, message


def test_p_ring_inside_nwell_fails(tmp_path):
    layout, cell = _ring_layout("p")

    # put the ring in n-well
    _frame(layout, cell, "nwell", *_around((0.0, 0.0, SIDE, SIDE), WELL, WIDTH))

    # run the check
    passed, message = _run(_save(layout, tmp_path))
    assert not passed, message
    assert "lies in n-well" in message


@pytest.mark.parametrize("margin, passes", [(WELL, True), (WELL - 0.005, False)])
def test_n_ring_well_enclosure_limit(tmp_path, margin, passes):
    layout, cell = _ring_layout("n")
    _clear(layout, cell, "nwell")

    # redraw the well with the given enclosure of the tap
    _frame(layout, cell, "nwell", *_around((0.0, 0.0, SIDE, SIDE), margin, WIDTH))

    # run the check
    passed, message = _run(_save(layout, tmp_path), "n")
    assert passed == passes, message


def test_ring_under_both_implants_fails(tmp_path):
    layout, cell = _ring_layout("p")

    # add n+ implant over the p+ ring
    _frame(layout, cell, "nsdm", *_around((0.0, 0.0, SIDE, SIDE), ENCLOSURE, WIDTH))

    # run the check
    _assert_fails(layout, tmp_path, "wrong or missing select implant")


def test_licon_half_under_li_does_not_count(tmp_path):
    layout, cell = _ring_layout()
    _clear(layout, cell, "li")

    # cover only the outer half of every contact
    half = WIDTH / 2
    _frame(layout, cell, "li", (-half, -half, SIDE + half, SIDE + half), half)

    # run the check
    _assert_fails(layout, tmp_path, "no contacts covered by local interconnect")


# follow the ring's contacts to a labelled met1 net
def test_li_island_per_contact_fails(tmp_path):
    layout, cell = _ring_layout(mcon_sides=("bottom",))

    # redraw li as one island around each contact, 0.05 um clear of the next
    index = layout.layer(*tech.LAYERS["licon"])
    islands = db.Region(cell.shapes(index)).sized(round((SPACE - 0.05) / 2 / layout.dbu))
    _clear(layout, cell, "li")
    cell.shapes(layout.layer(*tech.LAYERS["li"])).insert(islands)
    assert islands.count() == 40

    # expect the 11 bottom contacts to reach B through their mcons, and the rest nothing
    _assert_fails(layout, tmp_path, "reaches no labelled met1 net (29 of 40 contacts reach none)")


def test_side_li_island_without_mcon_fails(tmp_path):
    layout, cell = _ring_layout(mcon_sides=("top", "left", "right"))

    # cut li just above the bottom corners, clear of the cuts, so the bottom side is its own island
    for x in (-WIDTH, SIDE):
        _cut(layout, cell, "li", x, 0.0, x + WIDTH, 0.04)

    # expect the bottom contacts to reach nothing, though their tap is one with the rest
    _assert_fails(layout, tmp_path,
                  "the ring contact at (-0.205, -0.205) um reaches no labelled met1 net "
                  "(11 of 40 contacts reach none)")


@pytest.mark.parametrize("upper, reason", [
    (NET, "the ring contacts reach 2 met1 nets, not one: B from the contact at (-0.205, -0.205) um, "
          "B from the contact at (-0.205, 0.135) um"),
    ("VDD", "2 met1 nets, not one: B from the contact at"),
])
def test_ring_on_two_nets_fails(tmp_path, upper, reason):
    layout, cell = _ring_layout()

    # cut li and met1 just above the bottom corners, and label the upper piece
    for layer in ("li", "met1"):
        for x in (-WIDTH, SIDE):
            _cut(layout, cell, layer, x, 0.0, x + WIDTH, 0.04)
    _label(layout, cell, upper, SIDE / 2, SIDE + WIDTH / 2)

    # run the check
    _assert_fails(layout, tmp_path, reason)


def test_ring_net_with_two_names_fails(tmp_path):
    layout, cell = _ring_layout()

    # label the one met1 frame VSS as well as B
    _label(layout, cell, "VSS", SIDE / 2, SIDE + WIDTH / 2)

    # run the check
    _assert_fails(layout, tmp_path, "the ring's net carries more than one name (B/VSS), which shorts them")


# join the ring in metal to every label of its net
def _rail(layout, cell, layer, label, strap):
    """A rail across the inside of the ring labelled with the given name, strapped to the ring's bottom side
    in met1 where strap is set, through a via from met2 when the rail is met2."""
    _add(layout, cell, layer, 0.3, 0.4, SIDE - 0.3, 0.7)
    for text_layer in (f"{layer}_label", f"{layer}_pin"):
        point = db.DTrans(SIDE / 2, 0.55).to_itype(layout.dbu)
        cell.shapes(layout.layer(*tech.LAYERS[text_layer])).insert(db.Text(label, point))
    if strap:
        _add(layout, cell, "met1", 1.5, -0.1, 1.8, 0.7)
        if layer == "met2":
            _add(layout, cell, "via", 1.575, 0.475, 1.725, 0.625)


@pytest.mark.parametrize("layer, strap, label, passes", [
    ("met1", True, NET, True),
    ("met2", True, NET, True),
    ("met1", False, NET, False),
    ("met2", False, NET, False),
    ("met1", False, "VDD", True),
])
def test_ring_joined_to_its_labels(tmp_path, layer, strap, label, passes):
    layout, cell = _ring_layout()

    # draw a rail of the ring's net inside the ring, strapped or not
    _rail(layout, cell, layer, label, strap)

    # run the check
    passed, message = _run(_save(layout, tmp_path))
    assert passed == passes, message
    if not passes:
        assert message == (f"the ring's metal is not joined to the B label on {layer} at (1.495, 0.550) um "
                           f"(1 labels of B apart from the ring)")


def test_label_of_the_ring_net_off_metal_fails(tmp_path):
    layout, cell = _ring_layout()

    # write a label of B where no metal is
    _label(layout, cell, NET, 1.5, 1.5)

    # run the check
    _assert_fails(layout, tmp_path, "not joined to the B label on met1 at (1.500, 1.500) um")


def test_crash_is_an_error(tmp_path, capsys, monkeypatch):
    path = _save(_ring_layout()[0], tmp_path)

    # make the check itself fail
    def broken(*args):
        raise RuntimeError("internal fault")
    monkeypatch.setattr("pecktap.ring_check.check", broken)

    # run and read the lines
    assert main([str(path), CELL]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "ring check: ERROR: RuntimeError: internal fault"
