Bias block
==========

The bias block ``bias`` makes the starving bias of the delay line. Its
constant-gm reference ``bias_ref`` sets IREF, and a mirror tree copies IREF
into eight branch currents that run along the block's bottom edge. Each branch
ends in a branch end ``bias_local``, an nfet diode that makes VBN for a group
of eight delay cells and a pfet diode, fed by an nfet copy of the first, that
makes VBP for the same group. Currents, not voltages, travel along the line,
so a drop along the line's VSS does not change a group's starving current.
Each branch end decouples its VBP to VDD with pfet gates of its own, and its
VBN is decoupled to VSS by a bank of nfet gates, ``bias_decap``, which you
place under it.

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
VSS and VBN at the top of its own tracks, and is placed under each branch end
with its VBN on the branch's port.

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
   * - VBP capacitors
     - pfet
     - 10
     - 10, 2
     - decouple VBP to VDD, drain and source on VDD
   * - MU, MS
     - pfet, nfet
     - 1 each
     - 1.5, 2 and 3, 4
     - branch booster: MU copies the reference's VCP, MS the VBN diode, onto H
   * - IP, IN
     - pfet, nfet
     - 1 each
     - 0.42, 1
     - branch booster: inverts H onto G
   * - MI
     - pfet
     - 1
     - 4, 1
     - branch booster: charges VBN from VDD while G is low
   * - MSP, MD
     - pfet, nfet
     - 1 each
     - 20, 2 and 2, 4
     - tree booster: MSP copies the tree diode, MD the reference's VBN, onto H2
   * - IP2, IN2
     - pfet, nfet
     - 1 each
     - 0.42, 1
     - tree booster: inverts H2 onto G2
   * - MB
     - nfet
     - 1
     - 2, 1
     - tree booster: pulls VT down while G2 is high

The tree's ratio is input to output, the diode's fingers over each branch
output's (``TreeParams.n_in`` and ``n_out``, 3 and 3), so the drawn ratio of
each branch current to IREF is ``copy_fingers x n_out / n_in``, which is 1
here. Each branch carries less than IREF, because the branch outputs work at a
much smaller source-drain voltage than the tree diode. Over the seven corners
the supply bench's ``branch_ua`` over ``iref_ua`` runs from 0.853 (ss_cold) to
0.986 (ff_hot) in the flat view and from 0.842 (ss_cold) to 0.994 (ff_hot) with
the coefficient applied (``signoff sim signoff/bias.toml supply supply_tc`` on
commit 3df438d, extracted, whose rows equal those under Figures). The VBP
copies carry a few percent less again. Halving the ratio doubles every branch
current. The branch end's sizes are parameters of ``LocalParams``; the
delay-cell study fixes their ratio to the starvers.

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

The reference starts through its injectors, and two boosters then bring up
the tree and the branch ends, which carry far more capacitance than the
reference. The tree's VT holds the gates of 30 pfet fingers of 20 by 2 um, and
each VBN its decoupling bank of 176 gates of 4 by 4 um. Without the boosters,
VT was pulled down by the tree's copy of IREF alone, and each VBN was charged
by its branch current alone. At ss_cold a 10 ns step to 1.1 V then settled in
2.94 us (schematic), against the 2 us of row 6.

The tree booster meets a finger of the tree diode's size on VT (MSP) and a
copy of the reference's VBN (MD) on node H2. While the tree diode carries less
than about 3/7 of its final current, MD holds H2 low, the inverter IP2 and IN2
holds G2 high, and MB pulls VT down. Once the diode conducts, H2 rises and MB
turns off. The branch booster works the same way on VBN. MU, on the
reference's VCP, and MS, a finger of the VBN diode's size, meet on H. While
VBN is low, H is high, G is low, and MI charges VBN from VDD. At the operating
point MS carries about twice MU's current, so H sits within about 60 mV of
VSS, G at VDD, and MI is off with its gate on its source. Once settled, the
boosters' own currents flow from VDD to VSS through MU and MS and through MSP
and MD. Only the leakage of MI and MB reaches the branch currents: at ff_hot
the schematic supply bench reads them 0.06% above the block without boosters.
Extracted, the ff_hot branch current is 0.28% above that of the signed-off run
of 2026-12-23, with the taller layout as well; the two parts were not taken
apart.

MU copies IREF, so when IREF overshoots after a step to 1.3 V the booster
hands over late and VBN overshoots too. At ss_cold VBN then stood 71 mV over
its final value 0.15 us after the step, and its last 1% took until 1.28 us,
because the diode settles a decoupled VBN with a time constant of about
C nVt / I (schematic, flat). The attempts below were run with the start-up
bench on the schematic, and the figure is the worst of its three cases over
the seven corners.

.. list-table:: Start-up attempts with the decoupling of the kick row (us, schematic)
   :header-rows: 1

   * - Start-up aid
     - Flat
     - tc
   * - none
     - 2.94 at ss_cold
     - not run
   * - branch booster, MU one stripe of 1.5 by 2 um against one of MS
     - 1.29 at ss_cold
     - not run
   * - both boosters, one stripe each
     - 1.23 at ss_cold
     - 1.45 at ss_cold
   * - both boosters, two stripes each (chosen)
     - 1.28 at ss_cold
     - 1.48 at ss_cold
   * - the same with MU 2.1 by 2 um, nearer hand-over
     - 1.31 at ss_cold
     - not run
   * - the same with MU 3 by 2 um
     - no figure: the branch booster cycles and VBN never settles
     - not run
   * - the chosen boosters with MI 2 by 1 um and 1 by 1 um
     - 1.02 and 1.16 at ss_hot, against 1.03
     - not run

The plan's 1 us is therefore out of reach with the decoupling that the kick
row needs, and the rows ``startup_settle_plan`` and ``startup_settle_plan_tc``
stand as out of reach with these attempts. Row 6 (2 us) holds, as Figures
shows. A booster that hands over within a few millivolts of the final VBN
would need a comparator against an undecoupled replica, whose offset sets the
hand-over.

The reference's start-up injectors are 0.6 by 1 um, not 0.42 by 2 um. With
the tree and the branch ends on the reference, and before the boosters and
the larger decoupling, a 10 ns step to 1.1 V at ss_cold settled in 1.02 us
with the coefficient applied (extracted). In that case SU took about 50 ns to
rise, the injectors about 80 ns to pull VBP down and VBN about 100 ns to rise,
and IREF was handed over at about 40% of its final value, from where the loop
took about 0.75 us to come within 1%. Stronger injectors hand over nearer the
final current. The scan below ran on the schematic with the branch ends as
they stood before the headroom sizes, and gives the worst of IREF over the
start-up bench's three cases and the seven corners.

.. list-table:: IREF's start-up settling against the injectors' size (us, schematic)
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

When START crosses a group, its eight cells switch one after the other, and
each starver's gate-drain capacitance kicks its bias node. The kick row judges
the largest change of any of the eight cells' delays against a twin group on
frozen bias, in LSB of the planning cell's own bin, at most 0.01 LSB. VBN
carries 176 nfet gates of 4 by 4 um (about 22 pF) in ``bias_decap``, in a ring
of dummies, with eleven poly contacts across each gate and a gate port on every
row. The bank's tap contacts sit at a 2 um pitch (``CapParams.tap_pitch``).
In exploratory kick runs at tt_27 on the former banks (extracted, not kept)
that cut the bank's simulated resistors by 62% and moved the kick by 0.2%. VBP carries ten fingers of pfet gates of the VBP diode's size,
drain and source on VDD, in two rows of the branch end itself.

The falling cells set the kick. Their starvers push VBN up as each switches,
and the next falling cells speed up, while the rising cells change mostly
because the falling cell before them gives them a sharper edge. The attempts
below ran the kick bench on the schematic at tt_27, ss_cold and ff_hot; the
figure is the worst of the three at 4.2 uA and 21 uA, and tt_27 at 4.2 uA was
the worst in each.

.. list-table:: Group kick against the decoupling (LSB, schematic)
   :header-rows: 1

   * - VBN units, VBP units (4 by 4 um, both to VSS)
     - Kick
   * - 24, 96 (as signed off before)
     - 0.054
   * - 72, 96
     - 0.022
   * - 120, 96
     - 0.013
   * - 120, 192
     - 0.013
   * - 192, 96
     - 0.0086
   * - 192, none
     - 0.0128 (ff_hot, VBP moves 8.9 mV at 21 uA)
   * - 192, 24
     - 0.0082
   * - 176, 24
     - 0.0091
   * - 176 on VSS, ten pfet fingers of 10 by 2 um on VDD (chosen)
     - 0.0089 (ss_hot, all seven corners)

The kick falls about as 1/C, so 0.01 LSB needs about 21 pF on VBN, seven
times the former bank, while VBP needs only a few picofarads.

VBP is decoupled to VDD because the pfet starvers take their gate drive from
VDD. With VBP decoupled to VSS, a supply step lands on the rising cells'
gate-source voltage until the VBP diode recovers it, which takes tens of
nanoseconds at these currents. ``scripts/supply_step.py`` runs
``benches/supply_step.sp`` at the seven corners on the schematic: a group
fires every 60 ns (30 ns at 21 uA) on a branch end fed at a set current, the
supply steps up by 20 mV in 100 ps, and the firing 10 ns later is compared
with the one before. A twin group on bias held against the same rails gives
the cells' own change with the supply. Exploratory runs of the same deck (not
kept) chose the node with the former banks, all of VBP's 96 units either to
VSS or, as 96 pfet gates, to VDD:

.. list-table:: Supply step of 20 mV, worst rising cell 10 ns later (LSB, schematic)
   :header-rows: 1

   * - Corner, current
     - VBP to VSS
     - VBP to VDD
     - The cell's own
     - VDD minus VBP moved (mV), to VSS and to VDD
   * - ss_hot, 4.2 uA
     - -0.145
     - -0.072
     - -0.072
     - 17.8, 0.12
   * - tt_27, 4.2 uA
     - -0.079
     - -0.015
     - -0.019
     - 17.7, 0.13
   * - ff_hot, 4.2 uA
     - -0.049
     - +0.015
     - +0.015
     - 17.9, 0.11
   * - tt_27, 21 uA
     - -0.030
     - -0.018
     - -0.018
     - 14.9, 0.10
   * - ss_cold, 21 uA
     - -0.030
     - -0.023
     - -0.023
     - 12.7, 0.14

With VBP on VSS, 13 to 18 mV of the step still stood on the starvers'
gate-source voltage 10 ns later, and the rising cells moved up to twice as
much as the cell does by itself. On VDD the bias no longer adds to the step,
and the rising cells move by their own change, which the bias cannot remove.
The falling cells also moved less (worst +0.110 against +0.053 LSB at ss_hot
and 4.2 uA), because the rising cell before them no longer sharpens its edge.
The kick was the same with either node within 0.001 LSB, because the falling
cells on VBN set it. On the chosen design (``python3 scripts/supply_step.py
--jobs 4``, 2026-12-24, each corner's firings before the step within 0.02 ps
of each other) the rising cells move by their own change within 0.0015 LSB
at every corner and current, and VDD minus VBP moves by at most 0.32 mV:

.. list-table:: Supply step of 20 mV on the chosen design, 10 ns later (LSB, schematic)
   :header-rows: 1

   * - Corner, current
     - LSB (ps)
     - Rising cell
     - Its own
     - Falling cell
     - Its own
     - VDD minus VBP moved (mV)
   * - tt_27, 4.2 uA
     - 808.5
     - -0.0197
     - -0.0187
     - -0.0089
     - -0.0080
     - +0.30
   * - tt_27, 21 uA
     - 125.1
     - -0.0176
     - -0.0174
     - -0.0113
     - -0.0108
     - +0.15
   * - tt_cold, 4.2 uA
     - 1442.7
     - -0.0202
     - -0.0201
     - -0.0346
     - -0.0333
     - +0.31
   * - tt_cold, 21 uA
     - 158.1
     - -0.0218
     - -0.0215
     - -0.0163
     - -0.0158
     - +0.14
   * - tt_hot, 4.2 uA
     - 583.4
     - -0.0208
     - -0.0197
     - +0.0121
     - +0.0132
     - +0.29
   * - tt_hot, 21 uA
     - 112.6
     - -0.0141
     - -0.0139
     - -0.0113
     - -0.0109
     - +0.16
   * - ss_cold, 4.2 uA
     - 3376.8
     - -0.0284
     - -0.0284
     - -0.0269
     - -0.0256
     - +0.32
   * - ss_cold, 21 uA
     - 260.4
     - -0.0228
     - -0.0226
     - -0.0161
     - -0.0155
     - +0.19
   * - ss_hot, 4.2 uA
     - 919.2
     - -0.0723
     - -0.0718
     - +0.0563
     - +0.0569
     - +0.31
   * - ss_hot, 21 uA
     - 146.5
     - -0.0169
     - -0.0166
     - -0.0087
     - -0.0083
     - +0.18
   * - ff_cold, 4.2 uA
     - 499.7
     - -0.0054
     - -0.0051
     - -0.0525
     - -0.0516
     - +0.29
   * - ff_cold, 21 uA
     - 94.7
     - -0.0199
     - -0.0197
     - -0.0170
     - -0.0166
     - +0.13
   * - ff_hot, 4.2 uA
     - 332.6
     - +0.0130
     - +0.0143
     - -0.0253
     - -0.0256
     - +0.25
   * - ff_hot, 21 uA
     - 84.4
     - -0.0109
     - -0.0107
     - -0.0156
     - -0.0154
     - +0.15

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

The figures below come from ``signoff run signoff/bias.toml`` in the
clean-clone CI run of commit 08e3472 on 2 cores (2026-12-24), extracted with
resistance and capacitance except the decoupling cell's wiring (How the
figures are measured). That run ended SIGNOFF OPEN, with the plan's 1 us of
start-up as its only open items (``startup_settle_plan`` and
``startup_settle_plan_tc``, out of reach). Each branch of the supply bench reads
one starving nfet and one starving pfet of the planning cell as its load.

.. list-table:: Rows, worst over the seven corners
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - line regulation of IREF, flat and tc (%)
     - 3 (plan 2)
     - 1.02, 1.06
     - ss_cold
   * - line regulation of the branch currents, flat and tc (%)
     - 3 (plan 2)
     - 1.87, 1.94
     - ss_cold
   * - start-up settling of IREF and every branch current, decoupled, flat and tc (us)
     - 2 (plan 1, out of reach)
     - 1.43, 1.65
     - ss_cold, step to 1.1 V
   * - group mismatch, VBN and VBP side, sigma over 30 seeds (%)
     - 3
     - 2.62, 0.89
     - tt_27
   * - branch spread, flat and tc (%)
     - 1
     - 0.49, 0.56
     - ff_hot
   * - group kick (LSB)
     - 0.01
     - 0.0090
     - ss_hot, at 4.1 uA
   * - branch current against the kick bench's range, flat and tc (uA)
     - 4.1 to 21.5
     - 5.29 to 16.99, 4.22 to 21.05
     - ss_cold and ff_hot

The group kick is 0.0050 to 0.0090 LSB over the corners. Beside it the kick
moves VBN by at most 0.23 mV and VBP by up to 3.0 mV (ff_hot at 21.5 uA),
because VBP's own decoupling is small and the rising cells' delay follows VBP
little. The start-up settles within 1 us at ff_hot in both views, and at
tt_27 and tt_hot within 1.09 us. At ss_cold the branch currents take 1.43 us flat
and 1.65 us with the coefficient applied, IREF 0.56 us and 0.67 us of that.

The group mismatch on the VBN side read 2.62% here against 1.88% before the
boosters were added, with the same 30 seeds. The new devices take their share
of each seed's draws, so every device of the block draws a new sample, and a
sigma over 30 samples moves by about 13% (one sigma) between such sets on its
own. The row holds with 13% of margin.

The line regulation of the branch currents is worst on the VBP copies at
ss_cold, where IREF itself moves 1.02% (1.06% with the coefficient). The rest
comes mostly from the tree's outputs, which sit about 0.13 V from VDD at
ss_cold and 1.1 V, near the knee of their output characteristic, and from
VCNB, whose feed follows VDD. Before the repairs the same supply bench read
4.2% to 7.5% on the branch currents, and the mismatch bench read 7.96% (VBN
side) and 9.01% (VBP side) on the extracted block.

The group mismatch at ff_hot, from ``signoff sim signoff/bias.toml mismatch
--corner ff_hot`` with the row's 30 seeds on the extracted cells of the design
before the boosters, was 1.20% on the VBN side and 0.73% on the VBP side; it
was not rerun on this design.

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
on the extracted netlist of the run of 2026-12-23 (23:00), before the boosters
and the VBP capacitors, driven by an exploratory script that is not kept. The
tree's and the branch ends' devices kept their sizes, and the margins were not
rerun on this design. In the reference the least is its VCN-source pfet, 0.053 V at
ff_hot with the coefficient applied.

The CI run caught all five faults: without its decoupling a group kicks
0.067 to 0.248 LSB. The block is 148961 um2, each ``bias_local`` 6262 um2 and
``bias_decap`` 6826 um2, and all four cells are clean in KLayout and Magic DRC
and match in LVS with sizes.

The study's crossing sweep (``python3 scripts/bias_study.py --workers 3
--only-netlist schematic``, 349 runs in 22 minutes on the schematic, every run
gave figures) meets the plan's 2% on IREF and on the branch currents at all 45
crossings in both views, the worst 1.07% and 1.85% (sf_high_-40, tc). Its
margins meet 50 mV at the locked corners, but not at the skewed hot crossings
with the low resistor, as listed under Open points. The sweep ran on the design
before the boosters and was not rerun, and the extracted half of the study was
not run.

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

benches/supply.sp starts the whole block on a ramp to 1.1 V, lets it settle
for 24 us, and then holds the supply at 1.10, 1.15, 1.20, 1.25 and 1.30 V,
each level reached in 0.5 us and read after 4.5 us. A hold of 14.5 us read
every level within 1e-11 A of it, and at tt_27, ss_cold, ff_cold and ss_hot
the levels read the line regulation within 0.16% of its value on the former
slow ramp over 1 ms (extracted, exploratory runs, not kept), in about half the
run time. The diodes of a branch end are not reachable from
outside the block, so the bench reads each branch current in one stripe of
the VBN diode's size, its gate on the branch's VBN and its drain held at the
same voltage, and likewise each VBP copy in a stripe of the VBP diode. On the
block's schematic at tt_27 the readings equal the diodes' own currents to
0.2% and the sum of the branch's output stripes in the tree to 0.2%
(``tests/test_bias_benches.py``). The figure ``branch_change_pct`` is the
largest span of any of the sixteen branch currents over the five levels,
taken as IREF's is. The figure ``branch_spread_pct`` is the largest distance of a
branch current from the mean of the eight, of the VBN diodes or of the VBP
copies, whichever is larger. Each branch also carries one starving nfet
(8 by 0.15 um) and one starving pfet (32 by 0.35 um) of the planning cell.

benches/kick.sp runs one branch end with its decoupling cell. The tree's
output is a current source at these speeds, so the bench feeds the branch end
from a set current: 4.1 uA and 21.5 uA, the lowest and highest branch
currents of the block over the corners and both views of the resistor
(4.22 uA at ss_cold and 21.05 uA at ff_hot, with the coefficient applied),
rounded outwards. The rows ``kick_current_low`` and
``kick_current_high`` check on the supply bench, in both views, that the
block's branch currents stay inside that range, so a change that moves them
fails there. At each current, START falls into a rising driver on frozen
bias, then the group of eight alternating planning cells (four on VBN, four
on VBP, 4 fF on each tap), then a falling load. A twin of the same cells runs
from the same START on ideal sources that hold VBN and VBP at the branch end's
operating point. The figure ``kick_lsb`` is the largest difference of a group
cell's delay from its twin's, divided by the twin's mean cell delay, and
``kick_mv`` the largest move of VBN or VBP beside it. The transient stops once
both loads have switched (about 28 ns at ss_cold and 4.1 uA), with steps of up to
20 ps. The cascodes' gates come from diodes of the block's sizes, each fed the
set current: VCP from the reference's pfet diode and the copy cascodes' gate
from the tree's VCNB diode. The kick bench holds no resistor, so it has no
view with the coefficient applied. ``tests/test_bias_benches.py`` runs it on
stand-in cells of a set delay, with one cell changed in either direction and
at either current.

The decoupling cell is simulated with its devices and capacitances but
without its wiring's resistance (``parasitics = "c"`` on ``bias_decap``),
because eight of its resistor meshes made the start-up bench about four times
slower. At tt_27 the group kick read 0.00850 LSB that way and 0.00834 LSB with
the wiring (``signoff sim`` of the kick bench on this design, extracted, the
branch end with its wiring). The start-up bench's ramp case at ss_cold read
2.748 us against 2.750 us, on the design before the boosters.

benches/startup.sp runs the whole block with a ``bias_decap`` on every branch
end, and reads IREF as before and every branch current through the supply
bench's readouts, each across a 10 kOhm sense resistor. Every reading passes
a 10 ns low-pass, because with steps of up to 5 ns the sensed currents ring
from point to point after a supply step. Against steps of at most 2 ns the
5 ns steps moved the figures by up to 0.09 us at ff_hot and 0.01 us at
ss_cold, and halved the run time (schematic, with and without the low-pass,
exploratory runs). Each case runs 3 us past the supply's rise, and its figure
``settle_us`` is the latest of IREF's and the sixteen branch currents' times to
stay within 1% of their final values, with ``iref_us``, ``vbn_us`` and
``vbp_us`` beside it. A reference that has not started reads the window on
every figure.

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
  against 93 uA before the repairs, and the falling planning cell takes
  6.7 ns at 4.2 uA and ss_cold (schematic). The long VBN diode does not track the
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
- The kick row holds at the planning cell's starvers (8 by 0.15 um nfet, 32 by
  0.35 um pfet) on this branch end, where the planning cell is slow: its mean
  bin is 3.4 ns at ss_cold and 4.2 uA, and 810 ps at tt_27 and 4.2 uA
  (schematic). A cell of the planned 70 ps bin runs its starver at a higher
  current, where a millivolt of kick moves its delay less, and the decoupling (``DecapParams``, ``LocalParams.q_fingers``) must
  be sized again for the cells that the delay-cell study chooses. The kit's
  models lump each unit's gate capacitance at its terminals, so the spread of
  the charge along a 4 um channel is not in the figure. At 4.2 uA the rising
  cell's delay reads negative at some corners, because its output crosses
  VDD/2 before its slow input does; the figure takes it as it is.
- The plan's 1 us of start-up is out of reach with this decoupling (Start-up),
  a listed miss in the rows ``startup_settle_plan`` and
  ``startup_settle_plan_tc``.
- The plan names nfet gates for the bias decoupling. VBP's are pfet_01v8_lvt
  gates in the branch end, one of the three device types already in use,
  because a capacitor to VDD needs the n-well (Decoupling).
- The block carries VBP's decoupling in its branch ends, but not VBN's.
  ``bias_decap`` is placed by the level above, one under each branch end.
- The block spans the length of the line, so most of its area above the bus
  is empty.
