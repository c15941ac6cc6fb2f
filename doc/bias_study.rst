Reference study
===============

The bias reference is a constant-gm (beta-multiplier) circuit of
nfet_01v8_lvt and pfet_01v8_lvt devices with a res_xhigh_po resistor. It sets
IREF, which the mirror tree of the bias block copies to the line, and it brings
one copy of IREF out on ``IBIAS_TEST``. This page gives the circuit, the study
that chose it, the start-up, the layout and the figures of
``signoff run signoff/bias.toml``.

The study's tables below were run on the reference before the bias block's
branch-end repairs, inside a stand-in of the block. Those repairs made the VCN
diode 0.84 um wide (it was 1.2 um) and the start-up injectors 0.6 by 1 um
(they were 0.42 by 2 um), which the device table gives. The figures of the
reference as it now runs in the block, with the study's margins and crossing
sweep, are in the Bias block page (sections Headroom at 1.1 V, Start-up and
Figures).

Circuit
-------

The nfet diode N1 and the resistor-side nfet M2, four times its width, share
the gate VBN. M2's source sits on the resistor R, so that at equal currents
``VGS(N1) = VGS(M2) + IREF R``. A 1:1 pfet mirror forces equal currents in both
branches. Its resistor side P3 is a plain diode on VBP. Its other side P4 feeds
N1 through the low-voltage cascode P4C on the bias VCP, and M2 is cascoded by
N2C on the bias VCN. P3's own drain voltage is its gate voltage, which the
current sets, so a change of supply lands on the cascodes P4C and N2C and not
on the devices that set the current.

.. list-table:: Devices of the reference (each finger is two gate stripes)
   :header-rows: 1

   * - Part
     - Device
     - Fingers
     - w, l (um)
     - Job
   * - N1
     - nfet
     - 1
     - 14, 4
     - diode on VBN
   * - copy
     - nfet
     - 1
     - 14, 4
     - sinks IREF from ``IBIAS_TEST``
   * - M2
     - nfet
     - 4
     - 14, 4
     - resistor side, k = 4
   * - N2C
     - nfet
     - 8
     - 7, 1
     - cascode of M2, gate VCN
   * - P3, P4
     - pfet
     - 4 each
     - 20, 2
     - mirror, gate VBP, P3 a diode
   * - P4C
     - pfet
     - 8
     - 7, 1
     - low-voltage cascode of P4, gate VCP
   * - VCP bias
     - nfet, pfet
     - 1, 1
     - 14, 4 and 7, 2
     - an nfet copy of IREF into a pfet diode
   * - VCN bias
     - pfet, nfet
     - 1, 1
     - 20, 2 and 0.84, 8
     - a quarter of IREF from the pfet row into an nfet diode
   * - R
     - res_xhigh_po
     - 1 stripe
     - 1.41, 3.6
     - from M2's source to VSS, with a dummy stripe at each side
   * - start-up
     - pfet, nfet
     - 1, 1, 2
     - 0.42, 8 and 14, 4 and 0.6, 1
     - pull-up, sense on VBN, injectors on VBP and VCP
   * - decoupling
     - nfet gates
     - 16
     - 2, 1.005
     - VBN to VSS, a 4 x 4 bank inside dummy units

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``VDD``, ``VSS``
     - supply
     - 1.2 V nominal, 1.1 V to 1.3 V
   * - ``IBIAS_TEST``
     - current sink
     - a copy of IREF, to be held near 0.6 V
   * - ``VBN``, ``VBP``
     - bias out
     - the gates of the nfet diode and of the pfet mirror, for the mirror tree

IREF is 10.6 uA at tt and 27 C. Over the seven locked corners it runs from 0.58
(ss_cold) to 1.61 (ff_hot) times that value as the kit's models give it, and
from 0.47 to 1.98 times with the resistor's temperature coefficient applied
(the extracted netlist in both views, tables below). The mirror tree and the
delay cell take this spread as their input.

Two views of the resistor
-------------------------

The kit's res_xhigh_po body is a behavioural resistor whose model gives
``tc1 = -1.47e-3 - 5e-7 rsheet`` per kelvin (-2.47e-3 at 2000 Ohm/sq),
``tc2 = 2.7e-6`` and ``tnom = 25``. ngspice does not apply a model's
coefficients to a resistor whose value is an expression, so the simulated body
barely moves with temperature. Every figure that depends on the resistor is
therefore run in two views. The flat view is the kit's models as ``signoff``
simulates them. The tc view is the same deck with each res_xhigh_po body
multiplied by ``1 + tc1 dT + tc2 dT^2``, where ``dT`` is the deck's temperature
less 25 C and ``tc1`` is the model's own expression of the corner's sheet
resistance.

``pecktap.coefficient`` makes the tc view. It copies the kit's resistor model
file into the run folder with that factor in the body's expression and the
body model's own coefficients set to zero, so a simulator that did apply them
would not apply them twice. It refuses a model file or header in which it does
not find exactly one of each line it changes. ``python3 -m pecktap.coefficient
BENCH`` runs a bench in the tc view on the header and netlist that ``signoff``
hands to a command bench, and ``signoff/bias.toml`` runs both benches that way
at every corner on the extracted netlist (``supply_tc`` and ``startup_tc``).
The project's own rows ``line_regulation_tc`` and ``startup_settle_tc`` hold
them to the limits of the two specification rows.

``tests/test_coefficient.py`` runs one 1.41 by 4 um stripe at tt. By the kit's
equations its body is 5821 Ohm and its two heads 136 Ohm, and the heads keep
their own coefficients, which ngspice does apply. The hand formula gives
5141 Ohm at 85 C and 6954 Ohm at -40 C. The tc view reads 5140.9 Ohm and
6954.1 Ohm, and the flat view about 5950 Ohm at both, so a swapped sign of
``tc1`` (6867 Ohm at 85 C) would fail the test.

Line regulation
---------------

The span is the largest IREF less the smallest over 1.1 V to 1.3 V, as a share
of IREF at 1.2 V. IREF is read through ``IBIAS_TEST`` held at 0.6 V.
benches/supply.sp starts the reference on a ramp to 1.1 V, lets it settle, and
sweeps the supply slowly up to 1.3 V over 1 ms. A DC sweep is not used,
because single DC points at ff_cold converged to a bogus state with the
resistor's node at hundreds of megavolts. The ramp from 0 V is given in ten
pieces and the transient starts from the unpowered state (``uic``), because
with one piece and an operating point at 0 V some crossed corners started in a
false state with S2 below -1 V and IREF at 0.3 mA to 1.4 mA. The slow ramp
agrees with a DC sweep to 0.05 points at tt_27 (``tests/test_bias_benches.py``).
The bench instantiates the whole bias block. The study runs it, and the
start-up bench, on the reference alone, inside a stand-in of the block whose
branch nodes are held by ideal sources (``block_shim`` in the study script).

Every table of this section comes from ``python3 scripts/bias_study.py
--workers 8``, run on the schematic and on the extracted netlist that
``signoff run signoff/bias.toml`` left for the design drawn, with the model
lines that ``signoff`` writes. It made 663 ngspice runs in 10 minutes on an
8-core machine, and every run gave figures. Its locked-corner spans agree with
those of ``signoff run`` to 0.02 points.

An uncascoded beta multiplier, swept in DC from a hint of its running state
because it has no start-up, reproduces the planning runs. Its devices have
fixed W/L at every length (N1 3.5, M2 14, each pfet 14).

.. list-table:: Span of IREF over 1.1 V to 1.3 V (%), uncascoded
   :header-rows: 1

   * - L
     - tt_27
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1 um
     - 10.05
     - 11.76
     - 9.46
     - 12.75
     - 9.54
     - 10.97
     - 9.85
   * - 2 um
     - 5.95
     - 7.21
     - 5.55
     - 7.91
     - 5.62
     - 6.66
     - 5.85
   * - 4 um
     - 3.34
     - 3.92
     - 3.22
     - 4.27
     - 3.19
     - 3.66
     - 3.57
   * - 8 um
     - 2.34
     - 2.87
     - 2.14
     - 3.17
     - 2.18
     - 2.65
     - 2.28
   * - 16 um
     - 2.29
     - 2.83
     - 2.08
     - 3.12
     - 2.13
     - 2.60
     - 2.21

Length alone cannot meet the 2% budget. Past 8 um the kit's models give
almost no more output resistance, so the reference is cascoded.

Redesign for both views
~~~~~~~~~~~~~~~~~~~~~~~

The first cascoded design (8 um nfets, 4 um pfets, both pfet sides cascoded,
a 1.41 by 4 um resistor and 14.3 uA at tt_27) held the 3% row as ``signoff``
simulates it, but not in the tc view. At 85 C the body loses about 14% of its
resistance and IREF rises as its inverse square, so at ff_hot the extracted
reference ran at 29.4 uA, its P4C and VCN-source pfets left saturation at
1.1 V (margins of -0.063 V and -0.049 V), and the span reached 3.10%. Its
step start-up took 1.80 us at ss_hot. These figures come from
``signoff run signoff/bias.toml --only spec`` with the benches and the
coefficient check of this page applied to that design, and from the study's
margin deck on its extracted netlist, in a run that is not kept.

The redesign was chosen on the schematic with exploratory decks that are not
in the repository, at the seven locked corners and twelve of the hardest
crossings in both views. Its steps were these.

* The nfets are 4 um long and the pfets 2 um, at twice and nearly six times
  the former W/L. The overdrive of every device falls, which gives headroom at
  1.1 V, and the gate area on VBN halves.
  IREF of a beta multiplier goes as the inverse of N1's W/L and of R squared.
  Resistors from 2.85 um (16.4 uA at tt_27) to 3.6 um were tried, and the
  longest left the most headroom at the hot corners. It gives 10.6 uA at
  tt_27.
* The cascode of P3 is dropped. With the diode taken at a cascode's drain, that
  cascode's room is P3's gate voltage less P3's drain voltage, which comes to
  about P3's threshold voltage less both saturation voltages. With the short
  pfets it kept 0.012 V or less at ff_hot in the tc view. P3 and P4 now sit at
  different drain voltages, which shifts IREF by a fixed amount but does not
  follow the supply.
* The VCP diode (7 by 2 um) sets P4's drain voltage, and the VCN diode (1.2 by
  8 um) sets M2's. Widths of 4 to 10 um and 1.0 to 2.0 um were swept. A wider
  VCP diode squeezes P4 at the cold corners, a narrower one squeezes P4C and
  the VCP source at the hot ones, and the VCN diode trades M2 at cold against
  the VCN-source pfet at hot. Regular-threshold diodes for either bias were
  tried, and they left P4C or M2 in triode or within 15 mV of it.
* With the pfets 1.5 um long the span rose to as much as 2.5%, and at 1 um to
  5.7%, over the locked corners and those twelve crossings. The pfets stay at
  2 um.

.. list-table:: Locked corners, extracted, flat and tc views
   :header-rows: 1

   * - Corner
     - IREF flat (uA)
     - Span flat (%)
     - IREF tc (uA)
     - Span tc (%)
     - Least margin at 1.1 V, flat, tc (V)
   * - tt_27
     - 10.60
     - 0.61
     - 10.68
     - 0.61
     - 0.104, 0.105 (P4)
   * - tt_cold
     - 7.75
     - 0.91
     - 6.31
     - 0.96
     - 0.087, 0.081 (M2)
   * - tt_hot
     - 13.04
     - 0.48
     - 16.13
     - 0.47
     - 0.114, 0.120 (P4)
   * - ss_cold
     - 6.12
     - 1.07
     - 4.96
     - 1.11
     - 0.082, 0.076 (M2)
   * - ss_hot
     - 10.39
     - 0.54
     - 12.96
     - 0.53
     - 0.105, 0.109 (P4)
   * - ff_cold
     - 10.12
     - 0.77
     - 8.28
     - 0.81
     - 0.094, 0.087 (M2)
   * - ff_hot
     - 17.06
     - 0.43
     - 20.97
     - 0.44
     - 0.127, 0.133 (P4)

On the schematic every span is within 0.06 points of the extracted one, and
the worst is 1.07% (ss_cold, tc view).

Crossed corners
~~~~~~~~~~~~~~~

The locked corners pair the slow transistors with the high resistor and the
fast with the low one. The study also runs every crossing of transistor corner
(tt, ss, ff, sf, fs), resistor corner (typical, high, low) and temperature
(-40, 27 and 85 C), 45 in all, in both views, on the schematic and extracted.

.. list-table:: Worst of 45 crossings, extracted
   :header-rows: 1

   * - Figure
     - Flat view
     - tc view
   * - Span (%)
     - 1.14 (sf, high, -40 C)
     - 1.17 (sf, high, -40 C)
   * - IREF (uA)
     - 5.98 to 17.59
     - 4.85 to 21.63
   * - Least margin at 1.1 V (V)
     - 0.079 (M2, sf, high, -40 C)
     - 0.071 (VCN source, fs, low, 85 C)

Headroom
--------

The study starts the reference on a ramp to 1.1 V, the worst supply for
headroom, and prints ``|vds| - |vdsat|`` of every mirror and cascode device
once it has settled. It finds each device by its drain, gate and source nets,
so the same deck reads the schematic and the extracted netlist, and it stops
on a device it cannot place. The start-up's switches are left out, because
they are meant to sit in triode or off. The table gives each device's least
margin over all 45 crossings.

.. list-table:: Least saturation margin at 1.1 V over 45 crossings (V)
   :header-rows: 1

   * - Device
     - Schematic, flat
     - Schematic, tc
     - Extracted, flat
     - Extracted, tc
   * - P3
     - 0.147
     - 0.154
     - 0.147
     - 0.153
   * - P4
     - 0.082
     - 0.081
     - 0.081
     - 0.080
   * - VCN source
     - 0.132
     - 0.079
     - 0.125
     - 0.071
   * - VCP diode
     - 0.220
     - 0.227
     - 0.218
     - 0.224
   * - P4C
     - 0.159
     - 0.112
     - 0.152
     - 0.105
   * - N2C
     - 0.108
     - 0.104
     - 0.105
     - 0.098
   * - M2
     - 0.080
     - 0.075
     - 0.079
     - 0.074
   * - N1
     - 0.346
     - 0.352
     - 0.344
     - 0.350
   * - copy
     - 0.449
     - 0.436
     - 0.443
     - 0.428
   * - VCP source
     - 0.105
     - 0.101
     - 0.101
     - 0.091
   * - VCN diode
     - 0.401
     - 0.409
     - 0.401
     - 0.408

Every device keeps at least 0.071 V at every crossing in both views after
extraction. The tightest are M2 at the cold, high-resistor corners and the
VCN-source pfet at the hot, low-resistor ones, which the VCN diode's size
trades against each other.

Mismatch
--------

The study runs the supply bench with the kit's mismatch on at 30 fixed seeds
(1 to 30) at tt_27 and at ff_hot, in both views, on the schematic and
extracted. A seed that fails to simulate would be listed as a failure. None
failed.

.. list-table:: 30 mismatch seeds
   :header-rows: 1

   * - Netlist, view
     - Corner
     - IREF mean (uA)
     - IREF sigma (%)
     - Span mean (%)
     - Span range (%)
   * - schematic, flat
     - tt_27
     - 10.51
     - 3.51
     - 0.58
     - 0.55 to 0.61
   * - schematic, flat
     - ff_hot
     - 16.94
     - 3.43
     - 0.40
     - 0.38 to 0.41
   * - schematic, tc
     - tt_27
     - 10.55
     - 4.36
     - 0.58
     - 0.54 to 0.61
   * - schematic, tc
     - ff_hot
     - 20.74
     - 4.15
     - 0.40
     - 0.39 to 0.41
   * - extracted, flat
     - tt_27
     - 10.71
     - 3.91
     - 0.61
     - 0.58 to 0.63
   * - extracted, flat
     - ff_hot
     - 17.23
     - 3.64
     - 0.43
     - 0.41 to 0.44
   * - extracted, tc
     - tt_27
     - 10.55
     - 3.43
     - 0.61
     - 0.58 to 0.66
   * - extracted, tc
     - ff_hot
     - 20.72
     - 3.27
     - 0.44
     - 0.43 to 0.46

Mismatch moves IREF by about 3.5% (one sigma), mostly through the P3 to P4
ratio, and leaves the span almost unchanged.

Hand check of IREF
------------------

The beta multiplier's square-law current is

.. math::

   I_{REF} = \frac{2}{\mu_n C_{ox} (W/L)_{N1} R^2} \left(1 - \frac{1}{\sqrt{k}}\right)^2

With the kit's tt nfet model for l = 4 um, μnCox is 248.7 uA/V2. N1 has
W/L = 28/4, k = 4, and the resistor's model equations give R = 5366 Ohm (body
2000 Ohm/sq over the effective length and width, and two heads). The formula
gives 9.97 uA, and the schematic 10.61 uA at tt_27, a ratio of 1.064. The
formula ignores M2's body effect and the mobility's fall with gate voltage,
which lower the current, and the fixed drain-voltage difference between P3
and P4, which raises it. ``tests/test_bias_benches.py`` repeats the comparison
and requires a ratio from 0.75 to 1.33, which a factor of 2 in either
direction fails.

Start-up
--------

A weak pfet (0.42 by 8 um, gate on VSS) pulls the node SU up, and an nfet of
the diode row, gated by VBN, pulls it down. While the reference is off, SU is
high and two nfets (0.6 by 1 um) pull VBP and VCP down. Both are needed,
because with only VBP pulled the cascode bias VCP stays at its own
zero-current state. Once VBN rises, SU falls to a few millivolts and the
injectors turn off.

benches/startup.sp runs three cases from 0 V. The first is the specification's
1 us ramp to the nominal supply, and the others are 10 ns steps to 1.1 V and
to 1.3 V. For each it records IREF for 3 us after the supply is up. The figure
is the time from the end of the ramp or step until the current last enters
the band of 1% around its final value, floored at zero. A final current below
2.4 uA, half the lowest running IREF in either view (4.96 uA at ss_cold in the
tc view), reads the window of 3 us, so a reference that never starts fails
the row with a number. The bench reads the current across a 1 kOhm sense
resistor in series with the 0.6 V source, because after a fast step the
source's own current rang from point to point by up to 2% while every node had
settled. It integrates with gear and a 2 ns step bound. At 5 ns and 10 ns the
steps read up to 0.24 us and 4.6 us too long, and at 1 ns the figures move by
0.012 us at most at four corners (exploratory runs, not kept).

The study runs the same bench with six cases, ramps and steps to 1.1 V,
1.2 V and 1.3 V.

.. list-table:: Start-up settling (us), extracted, study's six cases
   :header-rows: 1

   * - View
     - Worst ramp
     - Worst step
     - Where
   * - flat
     - 0.71
     - 0.85
     - ss_cold, ramp and step to 1.1 V
   * - tc
     - 0.75
     - 0.89
     - ss_cold, ramp and step to 1.1 V

Every case settles within the plan's 1 us at every corner in both views. The
first cascoded design took 0.88 us to 1.41 us after the ramp and 1.80 us after
a step to 1.1 V at ss_hot (the same ``signoff run --only spec`` as above).
The redesign halves the gate area on VBN, which the reference charges from its
own current (928 um2 against 1824 um2), although its pfet gate area on VBP
grew from 504 um2 to 720 um2.

Once the reference runs, its injectors carry at most 1.4e-4 % of IREF at
1.1 V (ff_hot, extracted), far below the 0.1% that the plan allows. The study
prints that share at every locked corner.

Layout
------

``pecktap.blocks.reference`` draws the reference from the same parameters as
its netlist. Each part is a row of the ``device_row`` primitive, whose source,
gate, body and drain rails all run to the row's left edge. The rows, the
resistor and the decoupling bank are stacked with 1.4 um between them, the
pfet rows on top in their own n-wells. A channel of met2 tracks on the left
holds one track per net, and each rail runs left in met1 to a via on its net's
track. The generator refuses a port whose way to the channel crosses other
metal of its cell. Every source column is strapped down to its rail in met1.
Rows with stripes over 14 um take a second body strip above their drain rails,
to keep every diffusion point within the 15 um latch-up distance of a tap. The
resistor's and the bank's port labels are renamed to the block nets they sit
on (``R0`` to ``S2``, ``G`` to ``VBN``, ``R1`` and ``B`` to ``VSS``), so that
every label in the flattened block names its block net. A p+ guard ring on
VSS, 1 um clear of the core, closes the block, and the VSS track runs up in
met2 to a via on the ring's top side, so the ring and the VSS port are one net
in metal. The block's ports are labelled on the met2 tracks.

.. figure:: images/bias_ref.png

   ``bias_ref``: from the top, the start-up pull-up, the VCP bias diode, the
   pfet mirror and its cascode row, then the nfet cascode, M2, the diode row,
   the VCN bias diode and the injectors, with the resistor and the decoupling
   bank at the bottom and the met2 channel on the left.

The rows below were signed off on the reference alone, before the mirror tree
was added (``signoff run signoff/bias.toml`` on commit 8591f81). The rows of the
whole block are given in the bias block's page.

.. list-table:: Rows of ``signoff run signoff/bias.toml`` on the reference alone, extracted with resistance and capacitance
   :header-rows: 1

   * - Corner
     - Line regulation (%), at most 3, flat and tc
     - Start-up settling (us), at most 2, flat: ramp, step to 1.1 V, step to 1.3 V
     - Start-up settling (us), tc
   * - tt_27
     - 0.61, 0.61
     - 0.41, 0.67, 0.48
     - 0.41, 0.67, 0.48
   * - tt_cold
     - 0.91, 0.96
     - 0.40, 0.66, 0.40
     - 0.42, 0.69, 0.28
   * - tt_hot
     - 0.48, 0.47
     - 0.41, 0.68, 0.52
     - 0.39, 0.66, 0.52
   * - ss_cold
     - 1.07, 1.11
     - 0.53, 0.85, 0.53
     - 0.54, 0.89, 0.47
   * - ss_hot
     - 0.54, 0.53
     - 0.53, 0.82, 0.62
     - 0.50, 0.79, 0.61
   * - ff_cold
     - 0.76, 0.81
     - 0.30, 0.53, 0.31
     - 0.32, 0.55, 0.16
   * - ff_hot
     - 0.43, 0.44
     - 0.32, 0.57, 0.45
     - 0.30, 0.56, 0.45

The block is 8564 um2 (it was 14689 um2) and clean in KLayout and Magic DRC,
and LVS matches with sizes. The configuration also bounds the worst of each
row by the plan's budgets, 2% and 1 us in both views, as goals. Three faults
are caught in the same run. ``startup_disabled`` ties the injectors' gates to
VSS, and the start-up row read 5 us, the window at the time. ``guard_ring_removed`` draws the block
without its ring, and the ring check exits 1 with "no closed tap ring".
``coefficient_ignored`` leaves the body unscaled in the tc view, and the hand
check of ``tests/test_coefficient.py`` fails.

The decoupling bank adds about 0.26 pF to VBN, whose own nfet gate is larger,
so it changes little in this block.
