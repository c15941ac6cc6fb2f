Layout primitives
=================

Each primitive is a Python function that draws a klayout.db cell on the sky130A
grid. Its schematic netlist is written from the same parameters by
``pecktap.primitives.schematic``, which never reads the layout, so LVS compares two
independent descriptions of the cell. The parameters are checked when they are
made, and a bad value raises ``ValueError`` with the parameter and the limit in
the message.

A generator returns a ``Drawn`` object. It holds the cell, its ports and the
nets of the cell's substrate and well taps. A port is a name, a layer and a box
in um, and the generator draws every pin shape and label from its ports, so a
block that places the cell can connect to ``drawn.port("OUT")`` by name instead
of by coordinates.

.. list-table:: Fields of ``Drawn``
   :header-rows: 1

   * - Field
     - Holds
   * - ``cell``
     - the klayout.db cell
   * - ``ports``
     - ``Port(name, layer, box)`` objects, one for each labelled shape
   * - ``substrate``
     - the net that the cell ties to the p substrate, or ``None``
   * - ``well``
     - the net of the cell's n-well, or ``None``

Current mirror
--------------

``mirror(params)`` draws an interdigitated mirror of ``n_in`` diode fingers and
``n_out`` output fingers of one device type in one row. Each finger is two gate
stripes around its own drain, so both ends of every finger are source and the
fingers share their source diffusion. A dummy stripe at each end of the row has
its gate, source and drain on ``S``, and the schematic lists it as a shorted
device.

The diode fingers are placed common-centroid. They are spread evenly over the
left half of the row and mirrored onto the right half, so the diode and output
centroids meet whenever ``n_in`` or ``n_out`` is even (``BBABB`` for 1:4,
``ABBA`` for 2:2, ``BABBBBAB`` for 2:6, ``ABBAABBA`` for 4:4). When both counts
are odd the row has an even number of fingers and no order can be symmetric.
The middle diode finger then sits just left of the centre, and the centroids
are ``(n_in + n_out) / (2 n_in n_out)`` finger pitches apart, the least that
the counts allow (a third of a pitch for 3:3).

.. code-block:: python

   from pecktap.primitives import MirrorParams, mirror, mirror_subckt

   params = MirrorParams(name="tail_mirror", n_in=1, n_out=4, w=2.0, l=1.0)
   drawn = mirror(params)
   drawn.write("tail_mirror.gds")
   netlist = mirror_subckt(params)

.. list-table:: Mirror parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limits
   * - ``name``
     - cell and subcircuit name
     - a plain identifier
   * - ``n_in``, ``n_out``
     - diode and output fingers; the drawn ratio is ``n_out / n_in``
     - whole numbers from 1 to 32
   * - ``w``
     - width of each gate stripe, in um (a finger is ``2 w`` wide)
     - 0.42 to 20, on the 5 nm grid
   * - ``l``
     - gate length, in um
     - 0.15 (``nfet_01v8_lvt``) or 0.35 (``pfet_01v8_lvt``) to 20, on the 5 nm grid
   * - ``device``
     - ``nfet_01v8_lvt`` or ``pfet_01v8_lvt``
     -
   * - ``kit``
     - process kit
     - ``sky130A`` only

.. list-table:: Mirror ports, all labelled on met1
   :header-rows: 1

   * - Port
     - Net
   * - ``IN``
     - diode drain and every gate (upper inner rail, joined to the gate rail at both ends)
   * - ``OUT``
     - output drains (top rail)
   * - ``S``
     - sources and dummies (rail under the row)
   * - ``B``
     - body tap strip (bottom rail), and a second strip above ``OUT`` on tall rows

Each source column is strapped in met1, over an mcon at every licon, down to
the source rail. A strap in local interconnect would drop the most in the
columns that two fingers share, and the outer columns carry half as much, so
the end fingers would conduct more. With li straps a 1:4 mirror of 20 um
stripes at 100 uA a finger read 2.3% of ratio error, and with met1 straps it
reads 0.09%. The drains are strapped up in li, all of one length. The gate
rail sits one met1 spacing under the source rail. The pfet mirror is drawn in
one n-well that holds its n+ body strips. A dummy stripe shorter than 0.27 um
gets a wider head for its poly contact, grown by the same whole number of grid
steps on both sides, so the head stays centred on its stripe at every length on
the grid.

A row whose diffusion reaches farther than 14 um above the top of its body
strip (the 15 um latch-up distance less 1 um) takes a second body strip one
met1 spacing above ``OUT``, also labelled ``B``. Magic's full deck grows the
reach of a tap from its contacts, 14.915 um in all, and without the second
strip an nfet mirror failed LU.2 from w = 13.6 um (a pfet mirror LU.3). With it
every width up to 20 um is legal. The two strips meet through the substrate or
the well, and a guard ring, or the block above, joins them in metal.

The tests draw the mirror of each device at every length and every width on
the grid, and at every finger count up to 8 of each kind, and check the gates,
the dummy heads, poly width and spacing, and the spacing and enclosure of every
contact. The width sweep also grows each tap's reach as Magic's full deck does
and requires every piece of diffusion inside it. They also check the finger
order of every count up to 32.

.. figure:: images/mirror_1x4.png

   The 1:4 nfet test mirror ``mirror_1x4`` (w = 2 um, l = 1 um).

Common-centroid pair
--------------------

``pair(params)`` draws a differential pair of two equal sides, A and B, of one
device type. Each finger is two gate stripes around its own drain, as in the
mirror, with a dummy stripe at each end of every row. ``"ABBA"`` draws one row
of ``fingers / 2`` ABBA units. ``"ABBA/BAAB"`` draws two rows whose second row
is the first turned through 180 degrees about the centre of the shared body
strip, with the sides swapped, so that it reads BAAB.

The A fingers take their drains down to ``D1`` and their gates up to ``G1``,
and the B fingers take their drains up to ``D2`` and their gates down to
``G2``. Both drain rails sit the same distance from the row, so every drain
strap on both sides is one li column of one length with one mcon. Each source
column is strapped in met1 over an mcon at every licon, down to the source
rail under the row. In the two-row pair the rails of the two rows are joined
by met2 straps beyond the row ends, three at each end, and each join is the
other end's image through the centre, so side A's wiring is side B's turned
through 180 degrees. The body strip that both rows share is drawn once. A row
taller than the mirror's limit takes a second body strip beyond its gate rail,
at the top of the upper row and at the bottom of the lower one, so that a
one-row pair from w = 13.05 um and a two-row pair no longer fail LU.2 (LU.3 for
pfets).

.. code-block:: python

   from pecktap.primitives import PairParams, pair, pair_subckt

   params = PairParams(name="input_pair", fingers=4, w=2.0, l=0.5, pattern="ABBA/BAAB")
   drawn = pair(params)
   drawn.write("input_pair.gds")
   netlist = pair_subckt(params)

.. list-table:: Pair parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limits
   * - ``name``
     - cell and subcircuit name
     - a plain identifier
   * - ``fingers``
     - fingers of each side
     - 1 to 32, even for ``"ABBA"`` and a multiple of 4 for ``"ABBA/BAAB"``
   * - ``w``
     - width of each gate stripe, in um
     - 0.42 to 20, on the 5 nm grid
   * - ``l``
     - gate length, in um
     - 0.15 (``nfet_01v8_lvt``) or 0.35 (``pfet_01v8_lvt``) to 20, on the 5 nm grid
   * - ``pattern``
     - ``"ABBA"`` or ``"ABBA/BAAB"``
     -
   * - ``device``
     - ``nfet_01v8_lvt`` or ``pfet_01v8_lvt``
     -

.. list-table:: Pair ports, all labelled on met1
   :header-rows: 1

   * - Port
     - Net
   * - ``D1``, ``G1``
     - drain and gate of side A
   * - ``D2``, ``G2``
     - drain and gate of side B
   * - ``S``
     - common source and the dummies
   * - ``B``
     - body tap strip, shared by both rows

The one-row pair keeps a small systematic offset. The source columns next to
the end dummies carry one stripe's current where every other column carries
two, and in ABBA both end fingers belong to side A, so side A's sources sit
lower. With li source straps this gave 174 uV at tt_27 on ``pair_abba``, and
the met1 straps bring it to 52 uV. In two rows the ends belong to A in one row
and to B in the other, and the offset falls to about 1.5 uV, so use
``"ABBA/BAAB"`` where offset matters.

The tests read the drawn wiring back through poly, licon, li, mcon, met1, via
and met2 to the labels, stripe by stripe, and compare it with the pattern.
They check that the drain straps and contact counts are equal on both sides,
that the one-row pair is mirror-symmetric and the two-row pair is its own
image through the centre, and they draw the two-row pair at every length and
every width on the grid for both devices, with the tap reach checked in the
width sweep. One-row and two-row pairs of both devices are checked for tap
reach at the last width with one strip, the first with two, 13.05 um and
20 um.

.. figure:: images/pair_abba_baab.png

   ``pair_abba_baab``: two rows of nfets at w = 1.005 um and l = 0.155 um,
   joined in met2 at both ends.

Device row
----------

``device_row(params)`` draws a row of fingers of one device type on one gate
net and one source net, whose drains go to up to four nets. ``pattern`` gives
each finger's drain as a letter, ``A`` for the first net of ``drains``, ``B``
for the second and so on. A gate net equal to the first drain net makes those
fingers a diode, joined to the gate rail at the row's right end. The fingers,
the end dummies and the straps are the mirror's. Under the row lie the source
rail, the gate rail and the body strip, and above it one drain rail for each
net, in the order of ``drains``.

Every rail runs from the row's left edge, so a block can stack rows and run
each rail left to a track of its net, as the reference does. The rails are
labelled with their nets. A row takes a second body strip above its drain
rails by the mirror's rule. A short gate rail or short drain rails cover only
their own contacts, for nets whose wiring must stay small, and the block then
runs each one on to its track. A diode row cannot have them.

.. list-table:: ``RowParams``
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - ``pattern``
     - drain letter of each finger, left to right
     - 1 to 32 fingers, letters A to D
   * - ``drains``
     - drain nets, one rail each
     - a tuple of 1 to 4 distinct names, each with a finger
   * - ``gate``, ``source``, ``body``
     - the row's other nets
     - the gate may be the first drain net, the source no drain net
   * - ``w``, ``l``
     - stripe width and length in um
     - the device's minimum to 20 um, on the 5 nm grid
   * - ``device``
     - ``nfet_01v8_lvt`` or ``pfet_01v8_lvt``
     -
   * - ``short_gate``, ``short_drains``
     - draw the gate rail, or the drain rails, over their contacts only
     - ``False`` (default) or ``True``

``row_devices(params, prefix)`` writes the row's device lines, two stripes a
finger and the two dummies, for a block's netlist. The tests read every
stripe's gate, source and drain nets back through li, mcon and met1 to the
labels of four rows, check the second body strip against the latch-up
distance, and draw a four-net diode row of each device at every length and
every width on the grid, checking poly, contacts, li and met1, and the tap
reach in the width sweep.

Tiler
-----

``tiler(unit, rows, columns, dummy, name)`` arrays a unit cell in ``rows`` by
``columns`` and surrounds the array with a ring of dummy units, so every active
unit has the same neighbours on all four sides. The unit and the dummy are
``Drawn`` results with a ``boundary``, the box at whose edges a unit abuts its
neighbours. Each is drawn once and placed by cell instances at the pitch of
its boundary.

A unit made for the tiler draws its body tap strips straddling its bottom and
top boundary edges, with licon and li along the whole edge, so that the strips
of neighbouring units overlap exactly and every strip is shared. Its nets join
by abutment: a port shape that reaches the boundary edges touches the
neighbour's shape of the same name. The tiler labels the unit's ports on the
active unit at the lower left, draws met1 with a row of mcon over the two
outermost tap strips, which belong to dummies only, and labels that met1 with
the unit's substrate net.

.. code-block:: python

   from pecktap.primitives import tiler
   from pecktap.primitives.capacitor import CapParams, cap_unit, tap_strip
   from pecktap.layout import new_layout

   params = CapParams(name="decap", w=2.0, l=1.0, rows=2, columns=8)
   layout = new_layout()
   strip = tap_strip(params, layout)
   unit = cap_unit(params, layout, strip=strip)
   dummy = cap_unit(params, layout, dummy=True, strip=strip)
   drawn = tiler(unit, params.rows, params.columns, dummy, params.name)

.. list-table:: Tiler parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limits
   * - ``unit``, ``dummy``
     - ``Drawn`` cells of one boundary size, in one layout, whose tap strips
       straddle their bottom and top edges
     - the unit names its substrate net
   * - ``rows``, ``columns``
     - active units along y and x
     - whole numbers from 1 to 64
   * - ``name``
     - cell name
     - a plain identifier

The tiler refuses a unit or dummy with no boundary, a dummy whose boundary
differs in size from the unit's, a unit whose tap does not cross its bottom and
top edges from end to end, and bad counts, each with a ``ValueError`` that
names the cell and the limit.

Capacitor bank
~~~~~~~~~~~~~~

``capbank(params)`` draws a bank of nfet_01v8_lvt gate capacitors with the
tiler, for bias decoupling. Each unit is one gate of ``w`` by ``l``. The gates
form one plate, ``G``, on a met1 grid that every active unit carries to all
four of its edges. The source, drain and body form the other plate, ``B``,
through li columns that run from tap strip to tap strip. The dummy units have
their gates tied to ``B`` in li and carry no met1, so the ``G`` grid stops at
the ring. ``capbank_subckt(params)`` writes the active gates and the dummies,
which LVS drops as shorted devices.

.. list-table:: Capacitor bank parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limits
   * - ``name``
     - cell and subcircuit name
     - a plain identifier
   * - ``w``, ``l``
     - gate width and length of each unit, in um
     - ``w`` 0.42 to 20, ``l`` 0.4 to 20, on the 5 nm grid; below 0.4 um the
       gate contact's li pad would come closer than li.3 to the source and
       drain columns
   * - ``rows``, ``columns``
     - active units
     - 1 to 64

.. figure:: images/capbank_4x4.png

   ``capbank_4x4``: 16 active units of w = 2 um and l = 1.005 um in a ring of
   20 dummy units.

Precision resistor
------------------

``resistor(params)`` draws a ``sky130_fd_pr__res_xhigh_po`` resistor, the
kit's 2 kOhm/sq p+ poly, as ``stripes`` straight poly stripes of width ``w``
in series. Each stripe is a body of length ``l`` under the poly resistor marker
(66/13), with 2.08 um of poly beyond it at each end for the contact. Each
contact end holds the number of 0.19 um by 2.0 um licon slots that the kit
allows for the width (one at 0.35 and 0.69 um, two at 1.41 um, four at
2.85 um and eight at 5.73 um), under li that covers the whole end and 0.08 um
of the body, as Magic reads it. Neighbouring stripes are joined in li at
alternate ends, first at the top, so the poly never bends. The two free ends
are contacted in met1 as ``R0`` and ``R1``. One urpm (79/20), one npc and one
psdm cover all the stripes, and a p+ tap strip under them, 0.48 um from the
poly, is the body ``B``. A guard ring around the resistor must be a p ring on
``B``.

With ``dummies=True`` a dummy stripe of the same size is drawn at each side of
the array, and an li strap along its outer side ties both of its ends to the
tap. The extracted dummies are shorted, so LVS drops them.

The gap between stripes is 0.21 um (poly.2), except at w = 0.35 um, where it
is 0.36 um because the slots of neighbouring stripes face each other along
their long sides and must keep licon.2c. The cell's boundary lies 0.42 um,
half of urpm.2, outside everything drawn, so two cells placed edge to edge keep
the urpm spacing. Poly of another cell must stay 0.48 um from the stripes
(poly.9), which the boundary also gives.

Magic extracts each stripe as the kit's subcircuit of its width, for example
``sky130_fd_pr__res_xhigh_po_1p41``, with ``l`` equal to the length of the
body marker. It takes 0.08 um off each end of the body for the contact and
adds the 0.16 um back (``l=l+0.16`` in its tech file). ``resistor_subckt``
writes one such device for each stripe, and the dummies with all three
terminals on ``B``. Sign-off merges series stripes on both sides before it
compares lengths.

The shortest body is 0.51 um, because Magic requires the body that is left
between the contacts to be 0.35 um long (P+ poly.1a). The kit's own minimum of
0.5 um fails that rule.

.. code-block:: python

   from pecktap.primitives import ResistorParams, resistor, resistor_subckt

   params = ResistorParams(name="ref_res", w=1.41, l=10.0, stripes=4, dummies=True)
   drawn = resistor(params)
   drawn.write("ref_res.gds")
   netlist = resistor_subckt(params)

.. list-table:: Resistor parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limits
   * - ``name``
     - cell and subcircuit name
     - a plain identifier
   * - ``w``
     - stripe width, in um
     - 0.35, 0.69, 1.41, 2.85 or 5.73, the widths that the kit models
   * - ``l``
     - body length of one stripe, in um
     - 0.51 to 40, on the 5 nm grid
   * - ``stripes``
     - stripes in series
     - 1 to 16
   * - ``dummies``
     - a dummy stripe at each side, tied to ``B``
     - ``True`` or ``False``
   * - ``kit``
     - process kit
     - ``sky130A`` only

.. list-table:: Resistor ports, all labelled on met1
   :header-rows: 1

   * - Port
     - Net
   * - ``R0``
     - bottom end of the first stripe
   * - ``R1``
     - free end of the last stripe, at the top for an odd number of stripes
       and at the bottom for an even number
   * - ``B``
     - body tap strip under the stripes, and the dummies

At tt each stripe is ``2000 (l - 0.0592) / (w - 0.056)`` Ohm of body and two
heads of ``188.2 / (w - 0.056 + 1.41)`` Ohm, from the kit's model. For
``res_1p41x3`` that gives 5964.5 Ohm a stripe and 17893.6 Ohm in all, and
ngspice gives 17893.2 Ohm for its schematic netlist at tt_27. The extracted
li joins add about 60 Ohm each.

The tests draw every width at every length on the grid from 0.51 um to 40 um,
and every stripe count from 1 to 16 with and without dummies. They check the stripes, body markers, slots,
implants, tap, li, mcon and met1 against the rules in ``pecktap/tech.py``,
read the wiring back to confirm that ``R0`` and ``R1`` meet every stripe once
in series and the dummies reach only ``B``, and compare the simulated
resistance of ``res_1p41x3`` with the hand figure within 2%.

.. figure:: images/res_1p41x3.png

   ``res_1p41x3``: three stripes of w = 1.41 um and l = 4.005 um in series,
   with a dummy at each side.

Guard ring
----------

``guard_ring(drawn, params)`` takes the ``Drawn`` result of a generator and
returns a new ``Drawn`` cell that holds the given cell, flattened, inside a
closed ring of contacted taps: p+ substrate taps for ``kind="p"``, or n+ taps
in an n-well for ``kind="n"``. The ring carries licon, local interconnect, mcon
and met1 all round, with as many rows of contacts as its width holds, and its
met1 is a port named ``net``. The inner cell's ports are kept.

Every port of the inner cell on the ring's net is strapped to the ring in its
own metal, by the shortest straight strap, at most 0.41 um wide, that crosses
no other shape of that layer. A met2 port gets a met2 strap and a via onto the
ring. So the ring and the cell's rail of that net are one net in metal, and a
user who wires the cell's port also wires the ring. The mirror's body rails
are strapped down (and up, for a tall mirror's second strip), and the
reference's VSS track is run up to the top of its ring. A port that no strap
can reach is refused with a ``ValueError`` that names it.

The ring's net follows from what it taps:

* A p ring taps the substrate. Around a cell that ties the substrate itself
  (an nfet mirror's body ``B``) the ring must be on that net. Around a cell
  with no substrate tap (a pfet mirror) the ring's net is a new port of the
  ringed cell, and the netlist writer adds it too.
* An n ring around a cell with its own n-well fills the ring with well,
  because two wells closer than 1.27 um break nwell.2a, so the ring must be on
  the cell's well net. Around a cell with no well, the ring draws its own well
  and its net is a new port.

A ring on any other net would short two of the cell's nets, and both
``guard_ring`` and ``mirror_subckt`` refuse it with a ``ValueError`` that names
the net to use.

.. code-block:: python

   from pecktap.primitives import MirrorParams, RingParams, guard_ring, mirror, mirror_subckt

   params = MirrorParams(name="load", n_in=1, n_out=4, device="pfet_01v8_lvt")
   ring = RingParams(kind="p", net="VSUB")
   ringed = guard_ring(mirror(params), ring, name="load_ring")
   ringed.write("load_ring.gds")
   netlist = mirror_subckt(params, name="load_ring", ring=ring)   # ports IN OUT S B VSUB

.. list-table:: Guard ring parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limits
   * - ``kind``
     - ``"p"`` or ``"n"``
     -
   * - ``net``
     - name of the ring's port
     - not empty
   * - ``clearance``
     - from the cell's bounding box to the ring, in um (default 0.6)
     - 0.505 to 2.0, so the implants keep their spacing
   * - ``width``
     - ring width, in um (default 0.41)
     - 0.41 to 2.0

The tests draw a p ring and an n ring at every width and every clearance on
the grid, check the contact spacing and enclosures, and run the ring check on
each. They also check that a 20 um mirror's two body rails and its ring are
one metal net, and that a port boxed in by other metal is refused.

.. figure:: images/mirror_1x4_ring.png

   ``mirror_1x4_ring``: the same mirror inside a p+ ring on ``B``.

Guard ring check
----------------

DRC and LVS cannot see a missing guard ring, because the cell's own taps keep
the substrate one node. The project's ring check reads a built GDS and passes
only when the named cell holds a closed tap ring of the asked kind that
encloses every piece of device diffusion. The ring must lie wholly under its own
select implant and not under the other one. An n ring must sit in n-well with
the kit's 0.18 um enclosure, and a p ring must stay out of n-well. Every point
of the ring must lie within 0.5 um, in x and in y, of a licon that sits wholly
on the ring under local interconnect. Tap shapes that touch only at a corner do
not close a ring.

Every contact of the ring must also reach one labelled net. The check follows
the connection from licon through local interconnect, mcon, met1, via and met2
to a label on the label layer of met1 (68/5) or met2 (69/5). The tap itself
does not count as a connection, so a ring whose local interconnect is split
into islands fails unless every island reaches the net through its own mcon.
Two met1 pieces that carry the same label are two nets, and the check fails
when the contacts reach more than one of them, or when the ring's net carries
two different labels. Every other label of the ring's name in the cell must
sit on the ring's net too, so a ring that meets its port only through the
substrate fails ("the ring's metal is not joined to the VSS label on met2").

.. code-block:: console

   $ python3 -m pecktap.ring_check build/gds/mirror_1x4_ring.gds mirror_1x4_ring
   ring check: mirror_1x4_ring in build/gds/mirror_1x4_ring.gds, p+ ring
   ring check: PASS: closed p+ ring on B with 148 contacts around 1 diffusion shapes

A failure gives the position of an offending contact in um and names the nets
found. The check exits with 0 when the ring passes, 1 when it fails, and 2 when
it cannot run (a missing or unreadable GDS, no cell of that name, or a crash
of the check itself).

Test cells
----------

``signoff/primitives.toml`` signs off the test cells below. Each is extracted
with resistance and capacitance, because the mirror ratio is a DC figure that
capacitance alone cannot move. The bench ``benches/mirror.sp`` feeds 10 uA into
each diode finger, holds the output at the diode's drain voltage and prints
``ratio_error_pct`` for each cell. The bench ``benches/pair.sp`` puts each pair
in a differential stage with 30 kOhm loads, a 20 uA tail and a common-mode
input of 0.7 V, sweeps the differential input from -10 mV to 10 mV in 5 uV
steps, and prints ``offset_uv``, the input at which both drain currents are
equal. The bench ``benches/capbank.sp`` holds the bank's gate at the supply and
prints ``gate_cap_ff`` from a 1 MHz AC run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``mirror_1x4``
     - 1:4 nfet mirror, two 2 um stripes a finger, l = 1 um, about 10 uA a finger
   * - ``mirror_1x4_ring``
     - the same mirror inside a p+ guard ring on ``B``
   * - ``mirror_p1x4``
     - the same mirror in pfets, sources and well on the supply
   * - ``mirror_p1x4_ring``
     - the pfet mirror inside an n+ guard ring that shares its well
   * - ``mirror_p1x4_vsub``
     - the pfet mirror inside a p+ guard ring on its own net, ``VSUB``
   * - ``mirror_p2x6_l355``
     - 2:6 pfet mirror (``BABBBBAB``) at odd grid multiples, w = 1.005 um and
       l = 0.355 um, the pfet minimum plus one grid step, 10 uA a diode finger
   * - ``mirror_1x4_w20``
     - 1:4 nfet mirror at the widest stripe, w = 20 um and l = 1 um, with its
       second body strip, 100 uA a finger for the current density of
       ``mirror_1x4``
   * - ``pair_abba``
     - nfet differential pair in one row (ABBA), two 2 um stripes a finger,
       l = 0.5 um, 10 uA a side
   * - ``pair_abba_baab``
     - nfet differential pair in two rows (ABBA over BAAB), four fingers a
       side at w = 1.005 um and l = 0.155 um, the nfet minimum plus one grid step
   * - ``capbank_4x4``
     - 4 x 4 nfet gate capacitor bank drawn with the tiler, w = 2 um and
       l = 1.005 um a unit, in a ring of 20 dummy units
   * - ``res_1p41x3``
     - res_xhigh_po, three stripes of w = 1.41 um in series at
       l = 4.005 um, an odd grid multiple, with a dummy at each side
   * - ``res_0p35_l051``
     - res_xhigh_po, one stripe at the narrowest width and the shortest body,
       w = 0.35 um and l = 0.51 um, without dummies

The table gives the figures of ``signoff run signoff/primitives.toml`` on the
commit that last changed it, after extraction with resistance and capacitance.
The specification allows 1% of ratio error at every corner.

.. list-table:: Mirror ratio error and area
   :header-rows: 1

   * - Cell
     - tt_27 (%)
     - ss_cold (%)
     - ff_hot (%)
     - Area (um2)
   * - ``mirror_1x4``
     - 0.048
     - 0.056
     - 0.044
     - 90.9
   * - ``mirror_1x4_ring``
     - 0.048
     - 0.056
     - 0.044
     - 146.7
   * - ``mirror_p1x4``
     - 0.099
     - 0.120
     - 0.084
     - 92.4
   * - ``mirror_p1x4_ring``
     - 0.099
     - 0.120
     - 0.084
     - 151.6
   * - ``mirror_p1x4_vsub``
     - 0.099
     - 0.120
     - 0.084
     - 148.6
   * - ``mirror_p2x6_l355``
     - 0.144
     - 0.177
     - 0.110
     - 58.1
   * - ``mirror_1x4_w20``
     - 0.078
     - 0.090
     - 0.073
     - 408.3

.. list-table:: Pair offset and area
   :header-rows: 1

   * - Cell
     - tt_27 (uV)
     - ss_cold (uV)
     - ff_hot (uV)
     - Area (um2)
   * - ``pair_abba``
     - 51.6
     - 52.0
     - 51.4
     - 55.6
   * - ``pair_abba_baab``
     - 1.5
     - 1.6
     - 1.5
     - 77.3

The specification allows 200 uV of offset at every corner. On the schematic
netlists the offset is below 1e-7 uV, so all of it comes from the extracted
wiring.

The fault ``pair_strap_long`` reroutes the source strap between the first two
B fingers of the top row in li, about 12 um the long way round to the source
rail. It reads 511 uV to 2667 uV over both pairs and the three corners. The
fault ``mirror_strap_long`` takes the met1 strap off the source column shared
by the first two output fingers of every mirror and runs its li about 12 um to
the far end of the source rail. It reads 0.98% to 14.3% over the seven mirrors
and the three corners, 19 of 20 values past the 1% limit.

The capacitor bank reads 261.8 fF at tt_27, 262.3 fF at ss_cold and 261.6 fF
at ff_hot (``signoff sim signoff/primitives.toml capbank --corner tt_27``).
The oxide capacitance of nfet_01v8_lvt, 3.9 eps0 over the kit's toxe of
4.148 nm, is 8.33 fF/um2, and the 16 active gates of 2 um by 1.005 um give
267.7 fF, so the extracted figure is 0.978 of the hand figure. The test
``tests/test_capbank.py`` runs the bench and requires 0.85 to 1.15. The bench
is not a row of the specification, so ``signoff run`` does not run it.

.. figure:: images/mirror_p2x6_l355.png

   ``mirror_p2x6_l355``: a 2:6 pfet mirror at w = 1.005 um and l = 0.355 um.

On the schematic netlists the same bench gives less than 1e-10 % at tt_27
(``signoff sim signoff/primitives.toml mirror --corner tt_27 --schematic``), so
the error in the table comes from the extracted wiring.

The pictures in ``doc/images`` are generated by ``make images`` with
``scripts/render.py``.
