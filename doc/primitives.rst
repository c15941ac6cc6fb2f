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
fingers share their source diffusion. The diode fingers are spread evenly along
the row (``BBABB`` for 1:4). A dummy stripe at each end of the row has its gate,
source and drain on ``S``, and the schematic lists it as a shorted device.

.. code-block:: python

   from pecktap.primitives import MirrorParams, mirror, mirror_subckt

   params = MirrorParams(name="tail_mirror", n_in=1, n_out=4, w=2.0, l=1.0)
   drawn = mirror(params)
   drawn.cell.layout().write("tail_mirror.gds")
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
     - whole numbers, at least 1
   * - ``w``
     - width of each gate stripe, in um (a finger is ``2 w`` wide)
     - at least 0.42, on the 5 nm grid
   * - ``l``
     - gate length, in um
     - at least 0.15 for ``nfet_01v8_lvt``, 0.35 for ``pfet_01v8_lvt``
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
     - body tap strip (bottom rail)

The source straps are local interconnect from each source column to the source
rail, all of one length. A free local-interconnect track runs between the
source rail and the gate row. The pfet mirror is drawn in one n-well that holds
its n+ body strip.

.. figure:: images/mirror_1x4.png

   The 1:4 nfet test mirror ``mirror_1x4`` (w = 2 um, l = 1 um).

Guard ring
----------

``guard_ring(cell, params)`` returns a new cell that holds the given cell,
flattened, inside a closed ring of contacted taps: p+ substrate taps for
``kind="p"``, or n+ taps in an n-well for ``kind="n"``. The ring carries licon,
local interconnect, mcon and met1 all round, and its met1 is labelled with
``net``. The ring taps the same substrate as the cell's own p+ taps, so a p ring
must carry the name of the cell's body net. An n ring around a cell that has its
own n-well fills the ring with well, because two wells closer than 1.27 um break
nwell.2a, so that ring too must carry the name of the cell's body net.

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
     - at least 0.505, so the implants keep their spacing
   * - ``width``
     - ring width, in um (default 0.41)
     - at least 0.41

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

.. code-block:: console

   $ python3 -m pecktap.ring_check build/gds/mirror_1x4_ring.gds mirror_1x4_ring
   ring check: mirror_1x4_ring in build/gds/mirror_1x4_ring.gds, p+ ring
   ring check: PASS: closed p+ ring with 148 contacts around 1 diffusion shapes

It exits with 0 when the ring passes, 1 when it fails, and 2 when it cannot run
(a missing or unreadable GDS, or no cell of that name).

Test cells
----------

``signoff/primitives.toml`` signs off the test cells below. Each is extracted
with resistance and capacitance, because the mirror ratio is a DC figure that
capacitance alone cannot move. The bench ``benches/mirror.sp`` feeds 10 uA into
the diode, holds the output at the diode's drain voltage and prints
``ratio_error_pct`` for each cell.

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

The table gives the figures of ``signoff run signoff/primitives.toml`` on the
commit that added it, after extraction with resistance and capacitance. The
specification allows 1% of ratio error at every corner.

.. list-table:: Mirror ratio error and area
   :header-rows: 1

   * - Cell
     - tt_27 (%)
     - ss_cold (%)
     - ff_hot (%)
     - Area (um2)
   * - ``mirror_1x4``
     - 0.204
     - 0.236
     - 0.186
     - 94.3
   * - ``mirror_1x4_ring``
     - 0.204
     - 0.236
     - 0.186
     - 150.6
   * - ``mirror_p1x4``
     - 0.189
     - 0.227
     - 0.162
     - 95.8
   * - ``mirror_p1x4_ring``
     - 0.189
     - 0.227
     - 0.162
     - 155.5

On the schematic netlists the same bench gives less than 1e-10 % at tt_27
(``signoff sim signoff/primitives.toml mirror --corner tt_27 --schematic``), so
the error in the table comes from the extracted wiring.

The pictures in ``doc/images`` are generated by ``make images`` with
``scripts/render.py``.
