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

The benches are in ``pecktap.tdc.latch_bench``. Each one writes its own ngspice
deck around a cell named ``tap_latch`` with the ports above, runs it on one
thread and reads the figures from what the deck printed. The same code runs the
schematic study (``scripts/latch_study.py``) and, as command benches of
``signoff/tdc.toml``, the extracted cell. In the ``offset``, ``aperture`` and
``sweep`` benches a priming clock pulse from 0.1 to 1.6 ns loads the old value
first, so that no figure depends on the state that the operating point happens
to find: the extracted slave needs a clock pulse of 1.5 ns to pass a sample on
at ss_cold. Every run of these benches fails unless Q stands within 10% of VDD
of the old value just before the measured edge, 20 ps before CLK crosses VDD/2.
A priming pulse of 0.2 ns with the edge at 1.5 ns leaves the extracted Q short
of the old value at ss_cold, and ``tests/test_latch_extracted.py`` checks on
every run that the bench refuses it. The measured edge comes at 4.5 ns, because
the extracted CKB settles within 1% of VDD only 1.4 ns after the pulse at
ss_cold. There the extracted rising offset moved by 2.7 ps from an edge at 3.5
ns to one at 4.5 ns, and neither offset moved by as much as 0.01 ps from 4.5 to
5 ns (the offset bench with ``CLOCK_AT`` set in the module, on the ss_cold
netlist of the seven-corner run under Extracted figures). The ``kick`` and
``load`` benches keep a priming pulse from 0.1 to 0.3 ns, which ends before
their edges start. Every transient runs with a largest step of 2 ps. At tt_27
the decision offsets moved by at most 0.06 ps against a 0.5 ps step.

.. list-table:: Latch benches
   :header-rows: 1

   * - Bench
     - Figures
     - Method
   * - ``offset``
     - ``offset_rise_ps``, ``offset_fall_ps``, ``offset_split_ps``, ``resolution_1ps_ns``, ``resolution_10ps_ns``
     - D ramps at the tap's slew of 9 mV/ps and STOP at a leaf buffer's 40 ps edge. The data lead (the time by which D crosses VDD/2 before CLK does) is bisected from -500 ps to 1000 ps in 14 steps to under 0.1 ps, for a rising and a falling tap, with CLK at 4.5 ns so that the clock pair has settled after the priming pulse. The offset is the lead at which the latch decides for the new value. The split is rising minus falling. Resolution is the time from CLK's crossing until Q last enters the band of 10% of VDD around its final rail, with D 1 ps and 10 ps either side of the offset, the worst of both sides and both edges, read up to 2.5 ns.
   * - ``aperture``
     - the offsets alone
     - as above, for the mismatch seeds, with 1.5 ns after the clock
   * - ``sweep``
     - ``scan_rise_old_ps``, ``scan_rise_new_ps`` and the same for falling
     - the second method: the lead scanned in 10 ps steps from -500 ps to 1000 ps, then in 0.5 ps steps across the first step that decides for the new value
   * - ``kick``
     - ``kick_fall_ps``, ``kick_rise_ps``, ``kick_ps``, ``tap_slew_mv_ps``
     - A rising driver and planning cells make a falling tap 1 and a rising tap 2, each with a latch and 1 fF of wire. The starvers' 1:1 diodes carry 250 uA, which gives the planning cell's tap slew of about 9 mV/ps at tt_27. The clock edge is placed 20 and 5 ps before and after each tap's crossing and on it, and the figure is the largest shift of that tap's VDD/2 crossing against a run whose clock edge comes late.
   * - ``load``
     - ``data_cap_ff``, ``clock_cap_ff``, ``energy_fj``
     - The charge that each pin's source delivers over its rising and falling edge, divided by VDD, the larger of the two. The energy is VDD times the supply charge over one sample, a clock pulse of 1.5 ns with D changed beforehand, so that Q toggles.

The measurement code is tested in ``tests/test_latch_bench.py`` with a case
just inside and just past each budget and the old value's full level, the worst
of unequal values in both orders, and missing or garbled output. Four stand-in
cells whose behaviour is known by hand are run through the benches there: a 7
ps ideal delay before an ideal master-slave track-and-hold reads 6.97 ps for
both edges (a swapped edge or sense would read about -7 ps), a single
track-and-hold that follows the tap while the clock is low is refused because Q
already stands at the new value before the edge, pins of 2 fF and 3 fF plus a
clocked inverter into 10 fF read 2.00 fF, 5.9 fF and 15.8 fJ (10 fF to 1.2 V is
14.4 fJ), and a cell with no path from clock to tap reads a kick of 0.002 ps.

Candidates
----------

Two candidates were compared in schematic, a pfet-input sense amplifier
against VDD/2 with an SR latch, and the flip-flop. The sense amplifier sees the
tap at 0.6 V, where its input pfets are barely on, so it integrates the moving
tap for a long time after the clock before it regenerates. It decides 89 to
266 ps after STOP, with rising and falling taps 34 to 163 ps apart, and at
ss_cold it still takes the new value with the tap 500 ps after the clock. Its
clock pin also loads the tree with about 6 fF against the flip-flop's 3 fF. It
was dropped.

.. list-table:: Sense amplifier, schematic (``python3 scripts/latch_study.py --attempts --workers 4``)
   :header-rows: 1

   * - Corner
     - Rising (ps)
     - Falling (ps)
     - Split (ps)
     - Resolution 1 ps (ns)
     - Kick (ps)
   * - tt_27
     - -107.9
     - -193.4
     - 85.5
     - 0.702
     - 0.02
   * - tt_cold
     - -102.4
     - -265.5
     - 163.1
     - 0.818
     - 0.02
   * - tt_hot
     - -110.0
     - -170.4
     - 60.3
     - 0.689
     - 0.03
   * - ss_cold
     - no decision within 500 ps
     - -
     - -
     - -
     - -
   * - ss_hot
     - -127.2
     - -248.0
     - 120.8
     - 0.915
     - 0.01
   * - ff_cold
     - -89.3
     - -151.3
     - 62.0
     - 0.542
     - 0.04
   * - ff_hot
     - -91.9
     - -125.8
     - 33.9
     - 0.550
     - 0.07

The flip-flop was sized in the attempts below, each run at tt_27, ss_cold and
ff_hot. The split of the rising and falling offsets is the figure that moved
most. A flip-flop whose master pass gate sits on the tap itself splits least
(under 10 ps with strong forward pfets) but at tt_27 loads the tap with 9.1 to
9.7 fF and moves its crossing by 2.5 to 2.6 ps, because the tap carries the
master's node until the clock opens the gate. Behind an input inverter the split follows the ratio of the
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
     - 71.8 / 252.0
     - 81.9 / 321.3
     - 62.8 / 195.6
   * - ff_min_forward
     - the same with minimum forward inverters
     - 71.0 / 204.6
     - 80.5 / 256.3
     - 61.9 / 169.3
   * - ff_direct
     - no input inverter, forward inverters 1.68/1.68 um
     - 12.2 / 45.1
     - 18.1 / 52.9
     - 6.6 / 38.7
   * - ff_direct_strong_p
     - no input inverter, forward pfets three times the nfets
     - 39.1 / 38.7
     - 36.9 / 46.5
     - 39.8 / 30.6
   * - ff_front_min
     - minimum input inverter, forward nfets three times the pfets
     - 119.5 / 160.9
     - 136.6 / 231.3
     - 106.5 / 116.1
   * - ff_front_p2
     - input pfet twice the nfet
     - 123.3 / 85.6
     - 140.3 / 120.5
     - 111.0 / 65.5
   * - ff_wide_clock
     - the chosen sizes with both clock inverters doubled
     - 134.5 / 138.7
     - 152.0 / 194.6
     - 122.6 / 101.3
   * - ff_chosen
     - input pfet 1.5 times the nfet, minimum clock inverters
     - 124.6 / 109.4
     - 141.9 / 153.2
     - 112.2 / 83.9
   * - ff_clock_sampled
     - master pass gate on the clock pin itself, keeper enabled after the buffered clock
     - 88.0 / 179.4
     - 94.6 / 227.2
     - 79.3 / 142.5

The chosen flip-flop at every corner, same run:

.. list-table:: ``ff_chosen``, schematic (same run)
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
     - 124.6
     - 109.4
     - 15.2
     - 0.849
     - 0.599
     - 0.27
     - 3.74
     - 2.87
     - 35.3
   * - tt_cold
     - 114.5
     - 114.3
     - 0.2
     - 1.039
     - 0.631
     - 0.29
     - 3.45
     - 2.67
     - 33.1
   * - tt_hot
     - 133.3
     - 105.5
     - 27.8
     - 0.751
     - 0.581
     - 0.25
     - 3.99
     - 3.04
     - 38.4
   * - ss_cold
     - 140.2
     - 152.1
     - -11.9
     - 1.781
     - 0.979
     - 0.18
     - 3.15
     - 2.45
     - 31.4
   * - ss_hot
     - 162.0
     - 132.7
     - 29.3
     - 1.097
     - 0.785
     - 0.17
     - 3.69
     - 2.82
     - 35.3
   * - ff_cold
     - 95.6
     - 87.7
     - 7.9
     - 0.657
     - 0.451
     - 0.41
     - 3.75
     - 2.89
     - 35.2
   * - ff_hot
     - 112.2
     - 83.9
     - 28.3
     - 0.546
     - 0.437
     - 0.33
     - 4.27
     - 3.26
     - 45.1

At tt_27 the scan of the data time, in 10 ps and then 0.5 ps steps, brackets
the bisection: rising 124.62 ps between 124.5 and 125.0 ps, falling 109.42 ps
between 109.0 and 109.5 ps. Over 30 fixed seeds at tt_27 the offsets have a
sigma of 5.37 ps (rising) and 6.06 ps (falling), against the 2 ps budget.

A scan of 60 sizings (``python3 scripts/latch_study.py --scan --workers 5``)
tried the input pfet at 0.84, 1.26 and 1.68 um against a 0.84 um nfet, five
sizings of the forward inverters from 0.84/0.84 to 2.52/1.68 um, the clock
inverters at 0.84 and 1.68 um and the keeper pfets at 0.84 and 1.68 um (total
widths). None resolves within 1 ns at ss_cold for 1 ps from the decision point.
The best is 1.197 ns (input pfet 1.68 um, forward and clock inverters 1.68/1.68
um, keeper pfets 1.68 um), and the chosen sizing reads 1.781 ns in the study
run above. Even 10 ps from the decision point the chosen latch takes 0.98 ns at
ss_cold, where an inverter stage takes about 100 ps, so most of the time is the
path from CLK to Q. The chosen sizing was kept for its split, whose largest
size at the three corners of the attempts (28.3 ps at ff_hot) is the smallest
of the attempts behind an input inverter. Over all seven corners it runs from
-11.9 to 29.3 ps. The scan did not measure the split of sizings that missed the
resolution budget, which all did.

Layout
------

The latch is one column of 22 device rows, 8.0 um wide and 63.6 um tall
(380 um2 of drawn area by sign-off's figure). Each stage's nfet and pfet rows
face each other across a shared drain rail, neighbouring stages share body
strips, and every net runs on a met2 track over the rows, the switching tracks
0.67 um apart. The input inverter sits at the top, next to the delay cell that
will sit above it. ``signoff run signoff/tdc.toml`` passes DRC in KLayout and
Magic, LVS with sizes and extraction with "rc", and is SIGNOFF OPEN with only
the line's rows pending. Extracted, the wiring adds 2.2 fF to D, 3.5 fF to CLK,
and 2.3 to 11.2 fF to each internal net (CKB the most).

Extracted figures
-----------------

The wiring about doubles the delay of every stage, because the devices are
small next to it. The offsets, splits and resolution times below come from
``signoff sim signoff/tdc.toml latch_offset -j 7`` at all seven corners (3
minutes on 7 workers), with the benches as committed with this table. The
kickback comes from one run of ``tests/test_latch_extracted.py`` at all seven
corners before CI was cut to three. The pin loads and energy at three corners
come from ``python3 -m pecktap.tdc.latch_bench load`` on
``build/extracted/tap_latch.spice``, whose clock pulse of 1.5 ns is what the
extracted slave needs to pass the sample on. The load bench's own priming pulse
of 0.2 ns does not load the old value at ss_cold: Q stands at 0.35 V, not 0 V,
just before the sample (a copy of the load deck with Q read at 1.95 ns, on the
ss_cold netlist of the seven-corner run), so the ss_cold clock load and energy
come from a sample that starts part of the way to the new value. Resolution is
read up to 2.5 ns, so 2.5 means no full level within the window.

.. list-table:: ``tap_latch``, extracted
   :header-rows: 1

   * - Corner
     - Rising (ps)
     - Falling (ps)
     - Split (ps)
     - Resolution 1 ps (ns)
     - Kick (ps)
     - Data (fF)
     - Clock (fF)
     - Energy (fJ)
   * - tt_27
     - 324.5
     - 342.2
     - -17.7
     - 2.23
     - 0.15
     - 6.05
     - 6.48
     - 93.1
   * - tt_cold
     - 304.7
     - 377.6
     - -72.9
     - 2.45
     - 0.15
     - -
     - -
     - -
   * - tt_hot
     - 340.7
     - 316.2
     - 24.5
     - 1.94
     - 0.15
     - -
     - -
     - -
   * - ss_cold
     - 463.6
     - 577.6
     - -114.1
     - 2.5
     - 0.14
     - 5.40
     - 6.01
     - 81.5
   * - ss_hot
     - 481.8
     - 439.3
     - 42.5
     - 2.5
     - 0.15
     - -
     - -
     - -
   * - ff_cold
     - 231.8
     - 258.9
     - -27.1
     - 1.58
     - 0.16
     - -
     - -
     - -
   * - ff_hot
     - 265.3
     - 223.5
     - 41.8
     - 1.28
     - 0.15
     - 6.66
     - 6.90
     - 109.0

Over 30 fixed seeds at tt_27 the extracted offsets have a sigma of 12.7 ps
(rising) and 16.1 ps (falling), and run from 305.6 to 365.3 ps and from 319.4
to 381.0 ps (``signoff sim signoff/tdc.toml latch_aperture --corner tt_27
--samples 30 -j 4``, 18 minutes on 4 workers beside other runs). CI runs the
seeds on the schematic.

The offsets are largest at the slow corners, where the tap must cross VDD/2
439 to 578 ps before STOP for the latch to take the new value. The rising and
falling offsets above are the table for the line bench. The line bench will
find its own with a replica latch in the same deck at each corner and seed, as
R12 asks, and the table is what it must reproduce.

Misses
------

The latch meets the kickback budget at every corner, extracted (0.14 to 0.16
ps against 1 ps) and in schematic (0.17 to 0.41 ps). It misses the others:

- Resolution at ss_cold for 1 ps from the decision point: 2.5 ns or more
  extracted and 1.781 ns in schematic, against 1 ns. The best of the 60
  sizings of the scan reached 1.197 ns in schematic.
- Aperture sigma at tt_27: 5.37 ps rising and 6.06 ps falling in schematic,
  12.7 and 16.1 ps extracted, against 2 ps, on which the plan's budget for the
  Monte Carlo DNL row rests. The offset is a setup time of 84 to 162 ps in
  schematic and 224 to 578 ps extracted over the seven corners, set by a chain
  of small gates, and its sigma grows with it.
- The split of rising and falling offsets, which the plan counts in the
  systematic DNL budget (0.10 LSB, about 6.5 ps), reaches 29.3 ps in schematic
  and -114.1 to 42.5 ps extracted. At ff_hot the extracted 41.8 ps is 0.56 LSB
  even of a 75 ps bin, the longest that the mean bin row allows at tt_27, where
  the DNL row allows 0.5 LSB. This is no budget of the latch, but it will fail
  the line's DNL row unless the line corrects or cancels it.

Attempts on the extracted cell, each run with the benches as they stood then:

1. The first layout, one row per transistor with its own rails, 76 um tall
   (CKB 20.2 fF, M1 and M2 11.5 to 11.9 fF of wiring): with the clock at 0.8 ns
   the latch ended short of full level at ss_cold and took no new value with
   the tap 250 ps ahead at ff_hot.
2. The rows paired on shared drain rails and body strips, with short drain
   rails and spread tracks, 63.6 um tall: the figures above.
3. On that layout, four sizings with wider clock, pass-gate, forward or output
   devices (0.84 to 1.26 um stripes): none took the new value at ss_cold with
   the tap 500 ps ahead, and the best split at ff_hot was 6.0 ps against offsets
   of 237 to 243 ps, the same sizing splitting by -248 ps at tt_27. Each added load somewhere else.

The analysis behind them: at 1.2 V the lvt devices are nearly off with 0.6 V
on their gates, most of all at ss_cold, so any stage that sees the tap near
VDD/2 is slow, and one row per device leaves every internal net with more
wiring than gate. A latch that meets these budgets needs a compact
standard-cell-like layout, with the stages sharing diffusion and poly, which the
device-row primitive cannot draw, and a first stage that samples the tap
without a chain of gates behind it. Both are open points for the line's issue.
