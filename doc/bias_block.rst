Bias block
==========

The bias block ``bias`` makes the starving bias of the delay line. Its
constant-gm reference ``bias_ref`` sets IREF, and a mirror tree copies IREF
into eight branch currents that run along the block's bottom edge. Each branch
ends in a branch end ``bias_local``, an nfet diode that makes VBN for a group
of eight delay cells and a pfet diode, fed by an nfet copy of the first, that
makes VBP for the same group. Currents, not voltages, travel along the line,
so a drop along the line's VSS does not change a group's starving current.
Each branch end is decoupled by a cell of gate-capacitor banks,
``bias_decap``, which you place under it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V; each is labelled once, at the middle of its line of the block's bus
   * - IBIAS_TEST
     - output
     - a copy of IREF, sunk into a load held near 0.6 V
   * - VBN1 to VBN8
     - output
     - gate bias of the nfet starvers of group k, made by branch end k
   * - VBP1 to VBP8
     - output
     - gate bias of the pfet starvers of group k, made by branch end k

Branch k's VBN and VBP ports sit at the bottom of its branch end's met2 tracks,
at x = (k - 1) times the pitch of eight slices. ``bias_decap`` has the ports
VSS, VBN and VBP at the top of its own tracks, and is placed under each branch
end with its VBN and VBP on the branch's ports.

Circuit
-------

An nfet of the reference's diode size (one finger of 14 by 4 um) on VBN copies
IREF into the tree. It is cascoded by two fingers of 7 by 1 um on the
reference's VCN, so its drain sits near that of the reference's own devices
and does not follow the supply. The copy feeds the tree's pfet diode, and the
same row holds eight branch outputs. Each branch output drives its branch
end's nfet diode directly.

.. list-table:: Devices of the tree and of one branch end (each finger is two gate stripes)
   :header-rows: 1

   * - Part
     - Device
     - Fingers
     - w, l (um)
     - Job
   * - copy
     - nfet
     - 1
     - 14, 4
     - copies IREF from VBN
   * - copy cascode
     - nfet
     - 2
     - 7, 1
     - cascode of the copy, gate VCN
   * - tree diode
     - pfet
     - 2
     - 10, 2
     - input of the tree
   * - branch output
     - pfet
     - 2 in each branch
     - 10, 2
     - one branch current, into the branch end
   * - VBN diode
     - nfet
     - 1
     - 0.75, 0.5
     - makes VBN from the branch current
   * - VBN copy
     - nfet
     - 1
     - 0.75, 0.5
     - copies the branch current into the VBP diode
   * - VBP diode
     - pfet
     - 1
     - 1, 0.35
     - makes VBP

The tree's ratio is input to output, the diode's fingers over each branch
output's (``TreeParams.n_in`` and ``n_out``, 2 and 2), so every branch carries
``copy_fingers x n_out / n_in`` times IREF, which is IREF here. Halving the
ratio doubles every branch current. The branch end's sizes are parameters of
``LocalParams``; the delay-cell study fixes their ratio to the starvers.

The tree's pfets are 2 um long. With 4 um long pfets of the same W/L, the
tree's gate node VT carried four times the gate area and settled slowly, and
the whole block's start-up after a 10 ns step to 1.1 V at ss_cold took
1.21 us (1.38 us with the coefficient applied) against the plan's 1 us, where
the reference alone takes 0.85 us. With 2 um the same case took 0.91 us and
0.95 us (exploratory runs of the start-up bench's step case on the extracted
block, not kept). Runs with the copy's gate on a buffered copy of VBN, and
with the cascodes' gates on a buffered copy of VCN, kept the 1.21 us, so the
delay came with the tree's settling and not with its load on the reference's
nodes.

The pfet row is common-centroid: each half holds one finger of the diode and
one of each branch, and the right half mirrors the left, so every centroid
sits on the row's centre. An odd finger count puts the odd fingers in a middle
group.

Decoupling
----------

``bias_decap`` holds two banks of nfet gates drawn with the tiler: 24 units on
VBN and 96 on VBP, each unit 4 by 4 um, in a ring of dummies. A switching
cell's charge comes within about 100 ps, so the units are small and well
contacted. Eleven poly contacts cross each gate (``gate_contacts``) and every
row of units has its own gate port (``every_row``), which the cell joins to a
2 um met2 track. The attempts below were run with the kick bench (or, for the
first two, with the same cells on the block's supply bench) on the extracted
cells, and are not kept. Each figure is the worst kick at the corner named.

.. list-table:: Decoupling attempts
   :header-rows: 1

   * - Banks (VBN, VBP), unit w by l (um)
     - Gate contacts, ports
     - Kick (mV)
   * - 8 and 16 units of 8 by 4, inside the branch end
     - one, one port
     - 2.28 at tt_27
   * - 3 and 6 units of 20 by 4, diffusion contacts every 2 um, inside the branch end
     - one, one port
     - 1.79 at tt_27
   * - 32 and 64 units of 4 by 2, own cell, at 6 to 17 uA
     - one, one port
     - 1.22 at tt_27
   * - 16 and 48 units of 8 by 2, at 6 and 17 uA
     - one, one port
     - 1.66 at ff_hot
   * - 24 and 96 units of 8 by 2, at 5 and 21 uA
     - one, one port
     - 1.90 at ff_hot
   * - the same
     - one, a port on every row
     - 1.16 at ff_hot
   * - 6 and 48 units of 16 by 4
     - eleven, every row
     - 1.33 at ff_hot
   * - 24 and 96 units of 8 by 2
     - five, every row
     - 1.09 at ff_hot
   * - 24 and 96 units of 4 by 4 (chosen)
     - eleven, every row
     - 0.93 at ff_hot, 0.78 at ff_cold
   * - the same, diffusion contacts every 1 um
     - eleven, every row
     - 1.10 at ff_hot

In the schematic with the units' gates on the node itself, 12 and 48 units
of 8 by 4 um (384 and 1536 um2, the areas chosen) read 0.38 mV at ff_hot and 21 uA, so most of the extracted kick
comes from the resistance between the node and each unit's gate.

Layout
------

The branch ends sit along the bottom edge at the pitch of eight line slices,
``8 x BiasParams.slice_pitch``. Until the line exists the pitch is a
parameter, 8.005 um a slice in the signed-off block (an odd multiple of the
grid). Above the branch ends runs the bus, a met1 line for each of VSS, VDD,
the eight branches, VBN and VCN, and above the bus sit the reference, in its
own guard ring, and the tree. Every part's met2 track drops to its line, or
rises to it from a branch end, through one via. The parts' channels are
placed clear of the branch ends' tracks. The VSS line is 12 um wide and the VDD
line 8 um, because the ports are labelled at their middles and the branch ends
draw their currents along them. The tree's pfet source rail is lined with met2
and fed from both ends. A p+ guard ring on VSS closes the block, strapped to
both ends of the VSS line, with contacts at a pitch of 0.76 um, the sparsest
that the ring check still accepts.

.. figure:: images/bias.png

   ``bias``: the reference at the upper left, the tree to its right, the bus
   under them and the eight branch ends along the bottom edge.

Figures
-------

The figures below come from ``signoff run signoff/bias.toml`` on the design
as committed, extracted with resistance and capacitance, which ended SIGNOFF
PASS (41 minutes on 2 cores). Each branch reads one starving nfet and one
starving pfet of the planning cell as its load.

.. list-table:: Currents and bias voltages at 1.2 V (supply bench, flat resistor)
   :header-rows: 1

   * - Corner
     - IREF (uA)
     - Branch (uA)
     - VBN (V)
     - VBP (V)
     - Branch change 1.1 V to 1.3 V (%)
   * - tt_27
     - 10.62
     - 10.48
     - 0.678
     - 0.639
     - 5.1
   * - tt_cold
     - 7.76
     - 7.42
     - 0.680
     - 0.593
     - 6.6
   * - tt_hot
     - 13.05
     - 13.11
     - 0.681
     - 0.676
     - 4.5
   * - ss_cold
     - 6.13
     - 5.73
     - 0.696
     - 0.517
     - 7.5
   * - ss_hot
     - 10.40
     - 10.30
     - 0.692
     - 0.618
     - 4.9
   * - ff_cold
     - 10.14
     - 9.91
     - 0.667
     - 0.658
     - 5.7
   * - ff_hot
     - 17.09
     - 17.41
     - 0.677
     - 0.716
     - 4.2

.. list-table:: Rows, worst over the seven corners
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - line regulation, flat and tc (%)
     - 3 (plan 2)
     - 1.08, 1.11
     - ss_cold
   * - start-up settling, flat and tc (us)
     - 2 (plan 1)
     - 0.91, 0.95
     - ss_cold, step to 1.1 V
   * - branch spread, flat and tc (%)
     - 1
     - 0.29, 0.33
     - ff_hot
   * - decoupling kick (mV)
     - 1
     - 0.93
     - ff_hot, 21 uA

The same run catches its five faults: ``startup_disabled``,
``guard_ring_removed`` and ``coefficient_ignored`` as in the reference study,
``branch_output_short`` (one output finger of the last branch left out, which
fails the branch spread) and ``decap_removed`` (each bank cut to one smallest
unit, which fails the kick). The block is 89646 um2, each ``bias_decap``
5758 um2, and all four cells are clean in KLayout and Magic DRC and match in
LVS with sizes.

How the figures are measured
----------------------------

benches/supply.sp runs the whole block on the slow supply ramp of the
reference's line regulation. The diodes of a branch end are not reachable from
outside the block, so the bench reads each branch current in one stripe of
the VBN diode's size, its gate on the branch's VBN and its drain held at the
same voltage, and likewise each VBP copy in a stripe of the VBP diode. On the
block's schematic at tt_27 the readings equal the diodes' own currents to
0.2% (``tests/test_bias_benches.py``), and the branch current is 0.96 times
IREF there. The figure ``branch_spread_pct`` is the largest distance of a
branch current from the mean of the eight, of the VBN diodes or of the VBP
copies, whichever is larger. Each branch also carries one starving nfet
(8 by 0.15 um) and one starving pfet (32 by 0.35 um) of the planning cell.

benches/kick.sp runs one branch end with its decoupling cell. The tree's
output is a current source at these speeds, so the bench feeds the branch end
from a set current: 5 uA and 21 uA, the branch currents at the block's
slowest and fastest corners with the resistor's coefficient applied, which
bracket those of the flat resistor. At each, a rising cell on quiet bias
drives a falling planning cell on VBN, which drives a rising cell on VBP,
with seven idle starvers on each node, and the figure is the largest move of
VBN or VBP within 3 ns of the first edge. The kick bench holds no resistor, so it has no view
with the coefficient applied.

Open points
-----------

The block leaves these points to later work or to the delay-cell study.

- The VBP copies follow the supply more than the branch currents do (the
  ``branch_change_pct`` column above), because the nfet copy that feeds each
  VBP diode is not cascoded and is 0.5 um long, with its drain near VDD less
  a pfet's VGS while the diode's drain is at VBN. The delay-cell study sizes
  the branch end and can lengthen the copy.
- The kick row holds with the margin given above, at the planning cell's
  starvers (8 by 0.15 um nfet, 32 by 0.35 um pfet). The decoupling is a
  parameter (``DecapParams``) and must be sized again for the cells that the
  study chooses. The kit's models lump each unit's gate capacitance at its
  terminals, so the spread of the charge along a 4 um channel is not in the
  figure.
- The block alone carries no decoupling. ``bias_decap`` is placed by the level
  above, one under each branch end.
- No mismatch run covers the branch currents yet. The reference's own Monte
  Carlo runs are in the reference study.
- The saturation margins that the reference study prints cover the
  reference's devices only, not those of the tree and the branch ends.
- The block spans the length of the line, so most of its area above the bus
  is empty.
