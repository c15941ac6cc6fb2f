Reference study
===============

The bias reference is a constant-gm (beta-multiplier) circuit of
nfet_01v8_lvt and pfet_01v8_lvt devices with a res_xhigh_po resistor. It sets
IREF, which the mirror tree of the bias block copies to the line, and it brings
one copy of IREF out on ``IBIAS_TEST``. This page gives the circuit, the
schematic study that chose it, the start-up, the layout and the figures of
``signoff run signoff/bias.toml``.

Circuit
-------

The nfet diode N1 and the resistor-side nfet M2, four times its width, share
the gate VBN. M2's source sits on the resistor R, so that at equal currents
``VGS(N1) = VGS(M2) + IREF R``. The pfet mirror P3 and P4 forces equal currents
in both branches. Both pfets are low-voltage cascoded (P3C and P4C on the bias
VCP), so their drains sit at the same voltage whatever the supply, and the
diode connection of the pfet side is taken at the cascode's drain. M2 is
cascoded by N2C on the bias VCN. The supply change therefore lands on the
cascodes P4C and N2C, not on the devices that set the current.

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
     - 14, 8
     - diode on VBN
   * - copy
     - nfet
     - 1
     - 14, 8
     - sinks IREF from ``IBIAS_TEST``
   * - M2
     - nfet
     - 4
     - 14, 8
     - resistor side, k = 4
   * - N2C
     - nfet
     - 8
     - 7, 1
     - cascode of M2, gate VCN
   * - P3, P4
     - pfet
     - 4 each
     - 7, 4
     - mirror, gate VBP
   * - P3C, P4C
     - pfet
     - 8 each
     - 7, 1
     - low-voltage cascodes, gate VCP
   * - VCP bias
     - nfet, pfet
     - 1, 1
     - 14, 8 and 10, 4
     - an nfet copy of IREF into a pfet diode
   * - VCN bias
     - pfet, nfet
     - 1, 1
     - 7, 4 and 1.4, 8
     - a quarter of IREF from the pfet row into an nfet diode
   * - R
     - res_xhigh_po
     - 1 stripe
     - 1.41, 4
     - from M2's source to VSS, with a dummy stripe at each side
   * - start-up
     - pfet, nfet
     - 1, 1, 2
     - 0.42, 8 and 14, 8 and 0.42, 2
     - pull-up, sense on VBN, injectors on VBP and VCP
   * - decoupling
     - nfet gates
     - 16
     - 2, 1.005
     - VBN to VSS, a 4 x 4 bank inside dummy units

The nfets that set the current are 8 um long. The pfets are 4 um long and
cascoded, because their gate capacitance sets the start-up time (see below).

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
     - a copy of IREF, to be held near 0.6 V (the diode's own drain voltage)
   * - ``VBN``, ``VBP``
     - bias out
     - the gates of the nfet diode and of the pfet mirror, for the mirror tree

Line regulation
---------------

The tables of this section were made by ``python3 scripts/bias_study.py``,
which runs ngspice on schematic netlists at the seven locked corners with the
model lines that ``signoff`` writes. IREF is read through ``IBIAS_TEST`` held
at 0.6 V. The span is the largest IREF less the smallest over 1.1 V to 1.3 V,
as a share of IREF at 1.2 V. For the final design the script runs
benches/supply.sp, which starts the reference on a supply ramp and then
sweeps the supply slowly from 1.1 V to 1.3 V over 1 ms, and it repeats the
span by a DC sweep in 10 mV steps as a second method. The figures of single
devices and of trials that were not kept come from exploratory decks that are
not in the repository, and they are marked so.

The bench does not use a DC sweep because, in the simulator set-up that
``signoff`` uses, single DC points at ff_cold converged to a bogus state with
the resistor's node at hundreds of megavolts and read spans of 84% and 1516%.
Tightening reltol moved the bad point but did not remove it. The slow ramp
follows the running state in time and agrees with the DC sweep to 0.01 points
wherever the DC sweep converges.

An uncascoded beta multiplier, swept in DC from a hint of its running state
because it has no start-up, first reproduced the planning runs. Its devices
have the final design's W/L at every length (N1 3.5, M2 14, each pfet 14).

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
almost no more output resistance, and at 8 um the span is still 3.17% at
ss_cold. In an exploratory deck a single nfet at 0.6 V gate moved 1.25% from
0.3 V to 0.5 V drain at 8 um and 1.19% at 16 um, and a pfet 2.37% and 2.33%.
The reference is therefore cascoded. An exploratory trial with only the pfet
mirror cascoded left 1.4% to 2.3%, which is M2's own output conductance, so M2
is cascoded too.

The cascodes must fit at 1.1 V and ss_cold, where the pfet diode's gate sits
only about 0.29 V above VSS. M2, its cascode and the resistor fit under that
node because M2 and N2C are wide and work near weak inversion. The table gives
each device's saturation margin, ``|vds| - |vdsat|`` of one stripe in the
operating point at 1.1 V, the worst supply for headroom.

.. list-table:: Saturation margin at 1.1 V (V)
   :header-rows: 1

   * - Corner
     - P3
     - P3C
     - P4
     - P4C
     - M2
     - N2C
     - copy
   * - tt_27
     - 0.070
     - 0.332
     - 0.066
     - 0.159
     - 0.069
     - 0.124
     - 0.440
   * - tt_cold
     - 0.062
     - 0.483
     - 0.058
     - 0.238
     - 0.055
     - 0.128
     - 0.487
   * - tt_hot
     - 0.071
     - 0.207
     - 0.068
     - 0.090
     - 0.082
     - 0.117
     - 0.397
   * - ss_cold
     - 0.058
     - 0.573
     - 0.053
     - 0.264
     - 0.052
     - 0.080
     - 0.497
   * - ss_hot
     - 0.067
     - 0.299
     - 0.064
     - 0.143
     - 0.079
     - 0.094
     - 0.416
   * - ff_cold
     - 0.066
     - 0.391
     - 0.063
     - 0.198
     - 0.058
     - 0.163
     - 0.474
   * - ff_hot
     - 0.076
     - 0.113
     - 0.068
     - 0.013
     - 0.084
     - 0.117
     - 0.371

Every device is saturated at every corner. P4C is the tightest, at ff_hot,
because P4 and P4C share what VBN leaves of the supply. The width of the VCP
bias diode sets how that voltage is shared, and four sizes were tried with
the study script, then with a DC sweep for the span. At 7 um P4C was in triode
at ff_hot and 1.1 V (margin -0.048 V) and the span there was 1.12%. At 9 um the
margin was -0.005 V and the span 0.99%. At 10 um, the width drawn, every margin
is positive. Two fingers of 7 um instead starved P3 and P4 to 0.013 V and
raised the span to 1.18% at ss_cold.

.. list-table:: Final design on the schematic
   :header-rows: 1

   * - Corner
     - IREF (uA)
     - Span (%)
     - Span by DC sweep (%)
     - SU at 1.1 V (mV)
     - Injector current at 1.1 V (nA)
     - IREF with start-up over without (%)
   * - tt_27
     - 14.28
     - 0.52
     - 0.52
     - 7.0
     - 0.0005
     - +0.0001
   * - tt_cold
     - 10.75
     - 0.65
     - 0.65
     - 6.0
     - 0.0000
     - +0.0000
   * - tt_hot
     - 17.35
     - 0.58
     - 0.58
     - 8.0
     - 0.0101
     - +0.0001
   * - ss_cold
     - 8.74
     - 0.78
     - 0.78
     - 4.5
     - 0.0000
     - +0.0000
   * - ss_hot
     - 13.79
     - 0.53
     - 0.52
     - 6.6
     - 0.0045
     - +0.0001
   * - ff_cold
     - 13.78
     - 0.56
     - 0.56
     - 7.4
     - 0.0000
     - +0.0000
   * - ff_hot
     - 22.94
     - 0.99
     - 0.99
     - 8.9
     - 0.0224
     - +0.0002

The worst span on the schematic is 0.99% at ff_hot, inside the 2% budget.
``signoff sim signoff/bias.toml supply --schematic`` gives the same IREF at
every corner (a second simulator set-up of the same deck). IREF runs from 0.61
(ss_cold) to 1.61 (ff_hot) times its tt_27 value, wider than the 0.73 to 1.37
of the planning runs. The resistor's sheet resistance moves by 15% with the
resistor corner, and IREF goes as its inverse square. In ngspice the kit's
res_xhigh_po barely moves with temperature (5953 Ohm at -40 C, 5957 Ohm at
27 C and 5947 Ohm at 85 C at tt, from a single-resistor deck that is not kept),
although the model file gives the body a tc1 of about -0.25% per kelvin. The
simulated value does not follow that coefficient. IREF's rise with temperature
in these runs therefore comes from the falling mobility, as the formula below
expects. If the silicon follows the coefficient, IREF at 85 C would be higher
still, about 35% above the simulated figure, which the delay-cell study should
allow for. The delay-cell
study of release 2 takes this spread as its input.

Hand check of IREF
------------------

The beta multiplier's square-law current is

.. math::

   I_{REF} = \frac{2}{\mu_n C_{ox} (W/L)_{N1} R^2} \left(1 - \frac{1}{\sqrt{k}}\right)^2

With the kit's tt nfet model for l = 8 um (u0 = 0.03199 m2/Vs, toxe =
4.148 nm) μnCox is 266.3 uA/V2. N1 has W/L = 28/8, k = 4, and the resistor's
model equations give R = 5957 Ohm (body 2000 Ohm/sq over the effective length
and width, and two heads). The formula gives 15.12 uA, and the schematic
14.28 uA at tt_27, a ratio of 0.944. The
formula ignores M2's body effect and the mobility's fall with gate voltage,
both of which lower the current. ``tests/test_bias_benches.py`` repeats the
comparison and requires a ratio from 0.75 to 1.33, which a factor of 2 in
either direction fails.

Start-up
--------

A weak pfet (0.42 by 8 um, gate on VSS) pulls the node SU up, and an nfet of
the diode row, gated by VBN, pulls it down. While the reference is off, SU is
high and two nfets (0.42 by 2 um) pull VBP and VCP down. Both are needed: in an
exploratory deck with only VBP pulled, the cascode bias VCP stayed at its own
zero-current state, P3C and P4C stayed off, and the reference did not start at
any corner. Once VBN
rises, SU falls to 4.5 mV to 8.9 mV (at 1.1 V) and the injectors turn off.

The injectors then carry 0.02 nA at most, at ff_hot and 1.1 V, and IREF with
them differs from IREF without them by 0.0002% at most (the table above). Both
are far below the 0.1% of IREF allowed.

benches/startup.sp ramps the supply from 0 V to 1.2 V in 1 us and records
IREF through ``IBIAS_TEST`` for 5 us after the ramp. The figure is the time
from the ramp's end until the current last enters the band of 1% around its
final value, floored at zero. A final current below 4.3 uA, half the lowest
running IREF over the corners (8.74 uA at ss_cold), reads the window length of
5 us, so a reference that never starts fails the row with a number. The bench
integrates with gear and a 10 ns step limit: trapezoidal integration made the
copy's current ring slowly while every node voltage had settled, which read as
a 4 us tail.

The pfets were first 8 um long as well. Their gate capacitance on VBP, about
30 pF by the gate area, made the settling 0.87 us to 1.95 us on the schematic
in an exploratory deck, too close to the 2 us row. At 4 um (cascoded) it is
0.89 us to 1.40 us (``signoff sim signoff/bias.toml startup --schematic``).
The exploratory deck gave a worst span of 0.68% with 8 um pfets, against the
0.99% of the design drawn.

``tests/test_bias_benches.py`` runs both benches on stand-ins of known
current: a supply span of 2.0% rising and falling and 0.50% peaking in the
middle, and start-up waveforms that settle at 1.45 us, overshoot and settle at
0.77 us, settle before the ramp ends (0), never start (5 us), and end just
above (0.98 us) and just below (5 us) the dead-reference threshold.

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
Rows with 14 um stripes take a second body strip above their drain rails, to
keep every diffusion point within the 15 um latch-up distance of a tap. The
resistor's and the bank's port labels are renamed to the block nets they sit
on (``R0`` to ``S2``, ``G`` to ``VBN``, ``R1`` and ``B`` to ``VSS``), so that
every label in the flattened block names its block net. A p+ guard ring on
VSS, 1 um clear of the core, closes the block, and the VSS track runs up in
met2 to a via on the ring's top side, so the ring and the VSS port are one net
in metal. The block's ports are labelled on the met2 tracks.

.. figure:: images/bias_ref.png

   ``bias_ref``: from the top, the start-up pull-up, the VCP bias diode, the
   pfet mirror and its two cascode rows, then the nfet cascode, M2, the diode
   row, the VCN bias diode and the injectors, with the resistor and the
   decoupling bank at the bottom and the met2 channel on the left.

.. list-table:: Rows of ``signoff run signoff/bias.toml``, extracted with resistance and capacitance
   :header-rows: 1

   * - Corner
     - Line regulation (%), at most 3
     - Start-up settling (us), at most 2
   * - tt_27
     - 0.57
     - 1.12
   * - tt_cold
     - 0.71
     - 1.02
   * - tt_hot
     - 0.65
     - 1.22
   * - ss_cold
     - 0.84
     - 1.22
   * - ss_hot
     - 0.57
     - 1.40
   * - ff_cold
     - 0.62
     - 0.88
   * - ff_hot
     - 1.18
     - 1.11

The block is 14689 um2 and clean in KLayout and Magic DRC, and LVS matches
with sizes. Extracted, IREF is 14.31 uA at tt_27, 8.75 uA at ss_cold and
23.02 uA at ff_hot (the start-up bench's final current), within 0.4% of the
schematic, and the worst span rises from 0.99% to 1.18%, inside the 2% budget.
With the source columns strapped in li, as first drawn, extraction raised IREF
by about 2.5% and the worst span to 1.40%. Both faults of the configuration are caught in the same
run. ``startup_disabled`` ties the injectors' gates to VSS, and the row reads
5 us at all seven corners. ``guard_ring_removed`` draws the block without its
ring, and the ring check exits 1 with "no closed tap ring".

The decoupling bank adds about 0.26 pF to a VBN node that already carries
about 15 pF of nfet gate, so it changes little in this block. It is drawn as
the pattern for the local VBN and VBP nodes of the mirror tree, where the gate
load is small.
