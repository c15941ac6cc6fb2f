Tap latch
=========

Each tap of the line is sampled by ``tap_latch``, a static positive-edge
master-slave flip-flop clocked by STOP. An input inverter isolates the tap from
the flip-flop, so that the tap sees one small gate whatever the clock does. A
clock pair (CLK to CKB to CK) drives four pass gates: the master's, open while
CLK is low, its keeper's, the slave's, open while CLK is high, and the slave
keeper's. An output inverter drives Q. Q takes the value that D had at the
rising edge of CLK and holds it for as long as CLK stays high or low, so the
code stands until START rises again however long that takes.

.. list-table:: Ports of ``tap_latch``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D
     - input
     - the tap, met2 pin at the top edge
   * - CLK
     - input
     - STOP from its tree leaf, met2 pin at the top edge
   * - Q
     - output
     - D as sampled at the rising edge of CLK, met2 pin at the bottom edge
   * - VDD, VSS
     - supply
     - full-height met2 tracks

Every transistor is one finger of two stripes. The sizes below are per stripe,
so each device is twice the width given.

.. list-table:: Sizes of ``TAP_LATCH`` (w/l per stripe, um)
   :header-rows: 1

   * - Group
     - Stages
     - nfet
     - pfet
   * - data
     - input inverter D to DB
     - 0.42/0.15
     - 0.63/0.35
   * - clock
     - CLK to CKB, CKB to CK
     - 0.42/0.15
     - 0.42/0.35
   * - passgate
     - master, master keeper, slave and slave keeper pass gates
     - 0.42/0.15
     - 0.42/0.35
   * - forward
     - master M1 to M2, slave S1 to S2
     - 1.26/0.15
     - 0.42/0.35
   * - keeper
     - master M2 to M3, slave S2 to S3
     - 0.42/0.15
     - 0.42/0.35
   * - output
     - S2 to Q
     - 0.42/0.15
     - 0.42/0.35

The cell is drawn by ``pecktap.tdc.latch`` from ``LatchParams``, one column of
device rows at the slice pitch (8.0 um in the signed-off cell, the pitch that
the bias block's branch ends are drawn for). Its netlist,
``cells/tap_latch.spice``, is written from the same parameters. A pitch too
small for the sizes is refused with the smallest pitch in the message.

Benches
-------

The benches are in ``pecktap.tdc.latch_bench``. Each one writes its own
ngspice deck around a cell named ``tap_latch`` with the ports above, runs it on
one thread and reads the figures from what the deck printed. The same code runs
the schematic study (``scripts/latch_study.py``) and, as command benches of
``signoff/tdc.toml``, the extracted cell. A priming clock pulse loads the old
value first, so that no figure depends on the state that the operating point
happens to find. Every transient runs with a largest step of 2 ps. At tt_27 the
decision offsets moved by at most 0.06 ps against a 0.5 ps step.

.. list-table:: Latch benches
   :header-rows: 1

   * - Bench
     - Figures
     - Method
   * - ``offset``
     - ``offset_rise_ps``, ``offset_fall_ps``, ``offset_split_ps``, ``resolution_1ps_ns``, ``resolution_10ps_ns``
     - D ramps at the tap's slew of 9 mV/ps and STOP at a leaf buffer's 40 ps edge. The data lead (the time by which D crosses VDD/2 before CLK does) is bisected from -250 ps to 250 ps in 13 steps to under 0.1 ps, for a rising and a falling tap. The offset is the lead at which the latch decides for the new value. The split is rising minus falling. Resolution is the time from CLK's crossing until Q last enters the band of 10% of VDD around its final rail, with D 1 ps and 10 ps either side of the offset, the worst of both sides and both edges.
   * - ``aperture``
     - the offsets alone
     - as above, for the mismatch seeds
   * - ``sweep``
     - ``scan_rise_old_ps``, ``scan_rise_new_ps`` and the same for falling
     - the second method: the lead scanned in 5 ps steps over the same span, then in 0.5 ps steps across the first step that decides for the new value
   * - ``kick``
     - ``kick_fall_ps``, ``kick_rise_ps``, ``kick_ps``, ``tap_slew_mv_ps``
     - A rising driver and planning cells make a falling tap 1 and a rising tap 2, each with a latch and 1 fF of wire. The starvers' 1:1 diodes carry 250 uA, which gives the planning cell's tap slew of about 9 mV/ps at tt_27. The clock edge is placed 20 and 5 ps before and after each tap's crossing and on it, and the figure is the largest shift of that tap's VDD/2 crossing against a run whose clock edge comes late.
   * - ``load``
     - ``data_cap_ff``, ``clock_cap_ff``, ``energy_fj``
     - The charge that each pin's source delivers over its rising and falling edge, divided by VDD, the larger of the two. The energy is VDD times the supply charge over one sample, a clock rise and fall with D changed beforehand, so that Q toggles.

The measurement code is tested in ``tests/test_latch_bench.py`` with a case
just inside and just past each budget, the worst of unequal values in both
orders, and missing or garbled output. Three stand-in cells whose figures are
known by hand are run through the benches there: a 7 ps ideal delay before an
ideal track-and-hold reads 6.99 ps for both edges (a swapped edge or sense would
read about -7 ps), pins of 2 fF and 3 fF plus a clocked inverter into 10 fF read
2.00 fF, 5.9 fF and 15.8 fJ (10 fF to 1.2 V is 14.4 fJ), and a cell with no path
from clock to tap reads a kick of 0.002 ps.

Candidates
----------

Two candidates were compared in schematic, a pfet-input sense amplifier
against VDD/2 with an SR latch, and the flip-flop. The sense amplifier sees the
tap at 0.6 V, where its pfets are barely on (about 1 uA per um of width at
ss_cold with 0.6 V across the gate, and the lvt nfets 0.09 uA). It integrates
the moving tap for some 100 ps after the clock before it regenerates, so it
decides 90 to 250 ps after STOP, rising and falling taps 34 to 122 ps apart,
and at tt_cold and ss_cold it still takes the new value with the tap 250 ps
after the clock. Its clock pin also loads the tree with about 6 fF against the
flip-flop's 3 fF. It was dropped.

.. list-table:: Sense amplifier, schematic (``python3 scripts/latch_study.py --attempts --workers 5``)
   :header-rows: 1

   * - Corner
     - Rising (ps)
     - Falling (ps)
     - Split (ps)
     - Resolution 1 ps (ns)
     - Kick (ps)
   * - tt_27
     - -106.8
     - -192.8
     - 86.1
     - 0.702
     - 0.10
   * - tt_cold
     - no decision
     -
     -
     -
     - 0.09
   * - ss_cold
     - no decision
     -
     -
     -
     - 0.04
   * - ss_hot
     - -124.7
     - -247.2
     - 122.4
     - 0.912
     - 0.10
   * - ff_hot
     - -91.4
     - -125.6
     - 34.2
     - 0.550
     - 0.16

The flip-flop was sized in the attempts below, each run at tt_27, ss_cold and
ff_hot. The split of the rising and falling offsets is the figure that moved
most. A flip-flop whose master pass gate sits on the tap itself splits least
(under 10 ps) but loads the tap with 8 to 11 fF and moves its crossing by 1.5
to 2.6 ps, both because the tap carries the master's node until the clock
opens the gate. Behind an input inverter the split follows the ratio of the
inverter's pfet to its nfet and crosses zero near 1.5.

.. list-table:: Sizing attempts, decision offsets in ps (same run)
   :header-rows: 1

   * - Attempt
     - Change
     - tt_27 rise / fall
     - ss_cold rise / fall
     - ff_hot rise / fall
   * - ff_wide_front
     - input inverter nfet twice its pfet, forward inverters 1.68/1.68 um, clock inverters 1.68/1.68 um
     - 71.3 / 249.1
     - no decision within 250 ps
     - 62.5 / 195.0
   * - ff_min_forward
     - the same with minimum forward inverters
     - 70.7 / 203.7
     - no decision within 250 ps
     - 61.8 / 169.0
   * - ff_direct
     - no input inverter, forward inverters 1.68/1.68 um
     - 10.3 / 48.2
     - 24.8 / 63.0
     - 7.8 / 40.4
   * - ff_direct_strong_p
     - no input inverter, forward pfets three times the nfets
     - 42.8 / 41.2
     - 48.1 / 55.2
     - 42.3 / 32.6
   * - ff_front_min
     - minimum input inverter, forward nfets three times the pfets
     - 121.4 / 158.6
     - 151.1 / 210.4
     - 108.2 / 115.9
   * - ff_front_p2
     - input pfet twice the nfet
     - 126.9 / 86.0
     - 155.4 / 130.3
     - 113.3 / 65.8
   * - ff_wide_clock
     - the chosen sizes with both clock inverters doubled
     - 133.9 / 137.8
     - 154.6 / 194.4
     - 122.3 / 101.2
   * - ff_chosen
     - input pfet 1.5 times the nfet, minimum clock inverters
     - 124.2 / 109.3
     - 145.4 / 155.3
     - 111.9 / 83.8
   * - ff_clock_sampled
     - master pass gate on the clock pin itself, keeper enabled after the buffered clock
     - 88.2 / 177.9
     - 96.4 / 227.4
     - 79.4 / 142.5

The chosen flip-flop at every corner, schematic, same run:

.. list-table:: ``ff_chosen``, schematic
   :header-rows: 1

   * - Corner
     - Rising (ps)
     - Falling (ps)
     - Split (ps)
     - Resolution 1 ps (ns)
     - 10 ps (ns)
     - Kick (ps)
     - Data (fF)
     - Clock (fF)
     - Energy (fJ)
   * - tt_27
     - 124.2
     - 109.3
     - 14.9
     - 0.847
     - 0.599
     - 0.53
     - 3.74
     - 2.86
     - 34.7
   * - tt_cold
     - 114.4
     - 114.2
     - 0.2
     - 0.983
     - 0.623
     - 0.61
     - 3.45
     - 2.66
     - 32.6
   * - tt_hot
     - 132.7
     - 105.3
     - 27.4
     - 0.753
     - 0.581
     - 0.50
     - 3.99
     - 3.04
     - 37.3
   * - ss_cold
     - 145.4
     - 155.3
     - -9.9
     - 1.195
     - 0.867
     - 0.41
     - 3.15
     - 2.44
     - 30.5
   * - ss_hot
     - 162.8
     - 133.7
     - 29.1
     - 1.067
     - 0.781
     - 0.43
     - 3.69
     - 2.81
     - 34.0
   * - ff_cold
     - 95.4
     - 87.9
     - 7.5
     - 0.653
     - 0.449
     - 0.78
     - 3.75
     - 2.89
     - 34.9
   * - ff_hot
     - 111.9
     - 83.8
     - 28.1
     - 0.547
     - 0.437
     - 0.60
     - 4.27
     - 3.25
     - 42.6

At tt_27 the scan of the data time brackets the bisection: rising 124.24 ps
between 124.0 and 124.5 ps, falling 109.34 ps between 109.0 and 109.5 ps. Over
30 fixed seeds at tt_27 the offsets have a sigma of 5.29 ps (rising) and 5.98
ps (falling).

A scan of 60 sizings (``python3 scripts/latch_study.py --scan --workers 4``)
tried the input pfet at 0.84, 1.26 and 1.68 um against a 0.84 um nfet, five
sizings of the forward inverters from 0.84/0.84 to 2.52/1.68 um, the clock
inverters at 0.84 and 1.68 um and the keeper pfets at 0.84 and 1.68 um (total
widths). None resolves within 1 ns at ss_cold for 1 ps from the decision point.
The best is 1.017 ns (input pfet 1.68 um, forward and clock inverters 1.68/1.68
um, keeper pfets 1.68 um), the chosen sizing reads 1.195 ns, and 8 sizings with
1.68 um forward pfets behind a 0.84 um input pfet do not decide within 250 ps at
all. Most of the time is the path from CLK to Q: even 10 ps from the decision
point the chosen latch takes 0.87 ns at ss_cold, where an inverter stage takes
about 100 ps. The chosen sizing was kept for its split, whose largest size at the
three corners (28.1 ps at ff_hot) is the smallest of the attempts behind an
input inverter. Over all seven corners it runs from -9.9 to 29.1 ps. The scan
did not measure the split of sizings that missed the resolution budget.

EXTRACTED_PLACEHOLDER
