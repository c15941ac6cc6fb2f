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
IREF into the tree. It is cascoded by four fingers of 7 by 1 um on the
reference's VCN, so its drain sits near that of the reference's own devices
and does not follow the supply. The copy feeds the tree's pfet diode VT, and
the same row holds eight branch outputs, each of which drives its branch line
BR1 to BR8 along the bus to its branch end.

Each branch end holds the cascode of its tree output, a pfet on the
reference's VCP between the branch line and the VBN diode. VCP sits a pfet's
VGS under VDD, so the output's drain follows VDD and the output's own
drain-source voltage stays put over the supply. The VBN diode and its nfet
copy are alike, 4 um long, and the copy's drain is held a fixed voltage above
VSS by an nfet cascode on VCNB, so the VBP diode's own drain voltage, which
moves with VDD, no longer reaches the copy. The tree makes VCNB from three
more fingers on VT into an nfet diode of 2.4 by 5.5 um, because the eight copy
cascodes on the reference's own VCN slowed the reference's start-up from
0.65 us to 1.43 us (schematic, ss_cold, ramp case). VCP and VCNB run along
the bus as voltages, but only the cascodes' gates hang on them, so a drop
along the row moves no current.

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
     - 4
     - 7, 1
     - cascode of the copy, gate VCN
   * - VCNB feed
     - pfet
     - 3
     - 20, 2
     - copies the tree diode's current into the VCNB diode
   * - VCNB diode
     - nfet
     - 1
     - 2.4, 5.5
     - makes VCNB
   * - tree diode
     - pfet
     - 3
     - 20, 2
     - input of the tree
   * - branch output
     - pfet
     - 3 in each branch
     - 20, 2
     - one branch current, onto its branch line
   * - branch cascode
     - pfet
     - 3
     - 14, 1
     - cascode of the branch output, gate VCP
   * - VBN diode
     - nfet
     - 2
     - 3, 4
     - makes VBN from the branch current
   * - VBN copy
     - nfet
     - 2
     - 3, 4
     - copies the branch current towards the VBP diode
   * - VBP cascode
     - nfet
     - 8
     - 6, 0.5
     - cascode of the VBN copy, gate VCNB
   * - VBP diode
     - pfet
     - 4
     - 10, 2
     - makes VBP

The tree's ratio is input to output, the diode's fingers over each branch
output's (``TreeParams.n_in`` and ``n_out``, 3 and 3), so every branch carries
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

Headroom at 1.1 V
-----------------

Every mirror, cascode and diode of the tree and of the branch ends keeps at
least 50 mV between its drain-source voltage and its saturation voltage at
1.1 V, at every locked corner, extracted, in both views (the figures are under
Figures). Besides the cascodes, three sizes were set for that room and for the
line regulation.

- The VCNB diode is 5.5 um long, not 8 um. At ff_hot with the coefficient
  applied the branch current is about 21 uA, and the 8 um diode's VCNB rose so
  near VDD that the VCNB feed left saturation (-0.012 V, extracted). The
  shorter diode lowers VCNB at every corner, and still leaves the VBN copy
  under its cascode its room at ss_cold.
- The VBN diode and its copy are 3 um wide, not 2.5 um. VBN falls, and the
  branch cascode, whose drain is VBN, keeps its room at ff_hot, where it had
  0.045 V (extracted). The planning starver then carries 23 uA at tt_27
  against 32 uA before (schematic, mean over the mismatch row's 30 seeds).
- The reference's VCN diode is 0.84 um wide, not 1.2 um. VCN rises, and with
  it the drains of the reference's resistor-side nfet M2 and of the tree's
  copy, which sat near the knee of their output characteristic at ss_cold.
  There, over 1.1 V to 1.3 V with the coefficient applied, the tree's copy
  moved 1.26% where IREF moved 1.08%, and the branch outputs 1.70%. At 0.6 um
  the reference's VCN-source pfet left saturation at ff_hot.

The attempts below ran on the schematic: the line regulation with
``signoff sim signoff/bias.toml supply_tc --schematic`` at ss_cold, and the
least margin with the study's margin deck at the seven locked corners in the
tc view, driven by an exploratory script that is not kept.

.. list-table:: Headroom attempts (schematic, tc view)
   :header-rows: 1

   * - VBN diode w, VCNB diode l, VCN diode w (um)
     - IREF span at ss_cold (%)
     - VBP copies' span at ss_cold (%)
     - Least margin at 1.1 V (V)
   * - 2.5, 8, 1.2 (before)
     - 1.07
     - 1.86
     - -0.000 (VCNB feed, ff_hot)
   * - 2.5, 5.5, 1.2
     - 1.07
     - 1.91
     - 0.056 (branch cascode, ff_hot)
   * - 3.5, 6, 0.6
     - 0.99
     - 1.73
     - -0.008 (VCN source, ff_hot)
   * - 3.5, 5.5, 0.84
     - 1.01
     - 1.77
     - 0.062 (VCN source, ff_hot)
   * - 3, 5.5, 0.84 (chosen)
     - 1.01
     - 1.78
     - 0.062 (VCN source, ff_hot)

Start-up
--------

The reference's start-up injectors are 0.6 by 1 um, not 0.42 by 2 um. With
the tree and the branch ends on the reference, a 10 ns step to 1.1 V at
ss_cold settled in 1.02 us with the coefficient applied (extracted), against
the plan's 1 us. In that case SU took about 50 ns to rise, the injectors about
80 ns to pull VBP down and VBN about 100 ns to rise, and IREF was handed over
at about 40% of its final value, from where the loop took about 0.75 us to
come within 1%. Holding the tree's and the branch ends' gates on buffered
copies of the reference's nodes gained at most 0.12 us (schematic), so the
load on the reference was not the main delay. Stronger injectors hand over
nearer the final current. The scan below ran on the schematic with the branch
ends as they stood before the headroom sizes, and gives the worst of the
start-up bench's three cases over the seven corners.

.. list-table:: Start-up settling against the injectors' size (us, schematic)
   :header-rows: 1

   * - Injectors, w by l (um)
     - Flat
     - tc
   * - 0.42 by 2 (before)
     - 0.943
     - 0.997
   * - 0.5 by 1
     - 0.607
     - 0.595
   * - 0.6 by 1 (chosen)
     - 0.511
     - 0.581
   * - 0.7 by 1
     - 0.529
     - 0.609
   * - 0.84 by 1
     - 0.571
     - 0.651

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

The figures below come from ``signoff run signoff/bias.toml`` on this design,
extracted with resistance and capacitance, on 8 cores (2026-12-23, 23:00),
when the kick bench still ran a window of 10 ns with steps of 10 ps at both
currents. That run ended SIGNOFF PASS in 63 minutes. The committed kick bench
(windows of 7 ns and 3.2 ns, steps of up to 20 ps) was run with ngspice on the
same extracted cells at ss_cold and ff_hot, and read 0.342 mV and 0.568 mV
against 0.342 mV and 0.568 mV with 10 ps steps. Each branch reads one starving
nfet and one starving pfet of the planning cell as its load.

.. list-table:: Rows, worst over the seven corners
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - line regulation of IREF, flat and tc (%)
     - 3 (plan 2)
     - 1.02, 1.05
     - ss_cold
   * - line regulation of the branch currents, flat and tc (%)
     - 3 (plan 2)
     - 1.86, 1.92
     - ss_cold
   * - start-up settling, flat and tc (us)
     - 2 (plan 1)
     - 0.76, 0.89
     - ss_cold, step to 1.1 V
   * - group mismatch, VBN and VBP side, sigma over 30 seeds (%)
     - 3
     - 1.88, 0.99
     - tt_27
   * - branch spread, flat and tc (%)
     - 1
     - 0.46, 0.53
     - ff_hot
   * - decoupling kick (mV)
     - 1
     - 0.57
     - ff_hot, VBP at 21 uA

The line regulation of the branch currents is worst on the VBP copies at
ss_cold, where IREF itself moves 1.02% (1.05% with the coefficient). The rest
comes mostly from the tree's outputs, which sit about 0.13 V from VDD at
ss_cold and 1.1 V, near the knee of their output characteristic, and from
VCNB, whose feed follows VDD. Before the repairs the same supply bench read
4.2% to 7.5% on the branch currents, and the mismatch bench read 7.96% (VBN
side) and 9.01% (VBP side) on the extracted block.

The group mismatch at ff_hot, from ``signoff sim signoff/bias.toml mismatch
--corner ff_hot`` on the same extracted cells with the row's 30 seeds, is
1.20% on the VBN side and 0.73% on the VBP side.

.. list-table:: Least saturation margin at 1.1 V, tree and branch ends, extracted
   :header-rows: 1

   * - View
     - Least margin (V)
     - Device, corner
     - Next
   * - flat
     - 0.074
     - tree output, ss_cold
     - VBN copy 0.081, ss_cold
   * - tc
     - 0.060
     - VCNB feed, ff_hot
     - branch cascode 0.069, ff_hot

These margins come from the study's margin deck at the seven locked corners
on the extracted netlist of that run, driven by an exploratory script that is
not kept. In the reference the least is its VCN-source pfet, 0.053 V at
ff_hot with the coefficient applied.

The same run caught all five faults. The block is 118664 um2 and each
``bias_local`` 2806 um2, and all four cells are clean in KLayout and Magic DRC
and match in LVS with sizes.

The study's crossing sweep (``python3 scripts/bias_study.py --workers 3
--only-netlist schematic``, 349 runs in 22 minutes on the schematic, every run
gave figures) meets the plan's 2% on IREF and on the branch currents at all 45
crossings in both views, the worst 1.07% and 1.85% (sf_high_-40, tc). Its
margins meet 50 mV at the locked corners, but not at the skewed hot crossings
with the low resistor, as listed under Open points. The extracted half of the
study was not run.

Branch-end sizing
-----------------

The diodes' size sets both the group mismatch and the starving current, and
the tree's cascode sets how high VBN may sit. The attempts below were run on
the schematic with exploratory decks that are not kept. The group sigma is
over 30 seeds at tt_27 (16 where marked), the starver current is the planning
nfet starver's at tt_27, and the margin is the least of the tree output and its
cascode at 1.1 V over the seven corners in both views.

.. list-table:: Branch-end attempts, with the tree's outputs cascoded on VCP
   :header-rows: 1

   * - VBN diode and copy (fingers, w, l in um)
     - VBN sigma (%)
     - Starver (uA)
     - Least margin (V)
   * - 1, 0.75, 0.5 (before the change, no cascodes)
     - 7.9
     - 93
     - no cascode
   * - 2, 1.4, 4
     - 2.3
     - 107
     - -0.049 (cascode, ff_hot, tc)
   * - 2, 2, 4
     - 2.4
     - 49
     - 0.016 (cascode, ff_hot, tc)
   * - 2, 1, 1
     - 4.7 (16 seeds)
     - 35
     - 0.075
   * - 2, 2.5, 4 (chosen first)
     - 2.2 to 2.4
     - 30
     - 0.056 (cascode, ff_hot, tc)
   * - 2, 3, 4 (chosen, with the VCNB and VCN diodes of Headroom at 1.1 V)
     - 2.0
     - 23
     - 0.076 (output, ss_cold, tc)
   * - 3, 2.5, 4
     - 1.8 (16 seeds)
     - 15
     - 0.077

A long diode takes much more area for a given current than the 0.5 um one
did, and its VBN rises with temperature where the starver's needs it to fall,
so at 1.1 V and ff_hot with the coefficient applied only about 0.34 V is left
for the tree's output and its cascode. Diodes that give the starver the former
93 uA put the cascode into triode there. The diodes chosen first gave the
planning starver 30 uA at tt_27, a third of the former current, and left the
cascode 0.045 V at ff_hot after extraction. The chosen ones give it 23 uA at
tt_27 and 132 uA at ff_hot (schematic, means over 30 seeds), and much less at
the slow corners. The delay-cell study must set this ratio. A short diode of the
starver's length, fed by a larger branch current, would keep both the
mismatch and the tracking over corners, at the cost of branch current.

How the figures are measured
----------------------------

benches/supply.sp runs the whole block on the slow supply ramp of the
reference's line regulation. The diodes of a branch end are not reachable from
outside the block, so the bench reads each branch current in one stripe of
the VBN diode's size, its gate on the branch's VBN and its drain held at the
same voltage, and likewise each VBP copy in a stripe of the VBP diode. On the
block's schematic at tt_27 the readings equal the diodes' own currents to
0.2% and the sum of the branch's output stripes in the tree to 0.2%
(``tests/test_bias_benches.py``). The figure ``branch_change_pct`` is the
largest span of any of the sixteen branch currents over the sweep, taken as
IREF's is. The figure ``branch_spread_pct`` is the largest distance of a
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
VBN or VBP from just before the first edge to the end of the window. The
window holds both cells' edges at the slowest corner, 7 ns at 5 uA and 3.2 ns
at 21 uA. At 5 uA and ss_cold the falling planning cell takes 5.1 ns
(extracted). Before the branch ends were resized the window was 3.2 ns at both
currents, and for the first resized ones, whose falling cell took 3.7 ns, it
was 5.5 ns. Steps of up to 20 ps, against 10 ps, cut the run time on the
extracted decoupling cell by about 45% and move the kick by less than 0.1%. The cascodes' gates come from diodes of the block's sizes, each
fed the set current: VCP from the reference's pfet diode and the copy
cascodes' gate from the tree's VCNB diode. The kick bench holds no resistor,
so it has no view with the coefficient applied.

benches/mismatch.sp starts the block on the ten-piece ramp and reads it at
3 us, when the groups' deviations stand within 0.005 points of a run of 40 us.
It reads each group's VBN and VBP through a planning starver of each side with
its drain at 0.6 V. The kit scales each device's threshold mismatch by
1/sqrt(l w mult) and leaves mult off the device itself, so these readouts
carry mult = 10000, which leaves them a hundredth of a single starver's
mismatch at the same current. The rows take one value from each sample, so
they read group 1, whose deviation from the mean of the eight stands for any
group's. ``tests/test_mismatch_bench.py`` checks the deviations against a
hand calculation on stand-ins of known voltages.

Open points
-----------

The block leaves these points to later work or to the delay-cell study.

- The planning starver carries 23 uA at tt_27 on the chosen branch end,
  against 93 uA before the repairs, and the falling planning cell takes 5.1 ns
  at 5 uA and ss_cold (extracted). The long VBN diode does not track the
  0.15 um starver over the corners (23 uA at tt_27 against 132 uA at ff_hot).
  The ratio is the delay-cell study's to set.
- At the skewed hot crossings with the low resistor, six devices keep less than
  the plan's 50 mV at 1.1 V with the coefficient applied (schematic, study's
  crossing sweep): the reference's VCN source -0.003 V, the branch cascode
  0.006 V and the VCNB feed 0.013 V at fs_low_85, and the copy cascode
  0.019 V, the tree copy's cascode 0.022 V and the reference's N2C 0.024 V at
  sf_low_85. In the flat view the least is the VCN source, 0.045 V at
  fs_low_85. The locked corners keep at least 0.053 V extracted. The VCN
  diode's width trades the VCN source's room at these crossings against the
  line regulation at ss_cold.
- The kick row holds with the margin given above, at the planning cell's
  starvers (8 by 0.15 um nfet, 32 by 0.35 um pfet). The decoupling is a
  parameter (``DecapParams``) and must be sized again for the cells that the
  study chooses. The kit's models lump each unit's gate capacitance at its
  terminals, so the spread of the charge along a 4 um channel is not in the
  figure. At 5 uA the rising cell's delay reads negative at some corners,
  because its output crosses VDD/2 before its slow input does. The figure does
  not use that delay.
- The block alone carries no decoupling. ``bias_decap`` is placed by the level
  above, one under each branch end.
- The block spans the length of the line, so most of its area above the bus
  is empty.
