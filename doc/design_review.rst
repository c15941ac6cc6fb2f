Design review findings
======================

A review of the fine counter's plan, made before any layout was drawn, gave the
findings below, and each of them changed the plan. Each row gives the finding in short, the test or run
that covers it, and where it stands. A finding stays open until the part that it
concerns is built and the named test or run shows it. The open items are also
rows of ``signoff/pending``, which CI prints on every run.

The figures given as met come from ``signoff run signoff/primitives.toml`` on the
commit that last changed this table, on an 8-core machine.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Finding
     - Case
     - Test or run
     - Status
   * - R1
     - A plain four-transistor starved inverter is already slower than the
       75 ps bin limit with its starvers fully on, so the line uses skewed
       half-starved cells in which only START's edge runs through a starver.
     - The delay-cell study's schematic bench at tt_27 with the real latch
       input and wire load.
     - Open, release 2 (``open:study:delay_cell``).
   * - R2
     - The half-width starver fault moved its bin by only 0.16 to 0.41 LSB in
       planning runs. The budget is now the fault's own response, at least
       0.7 LSB at one corner of the DNL row, reached without weakening the
       design, or the fault is listed as uncaught after three recorded
       attempts.
     - The delay-cell study prints the faulted DNL at all seven corners.
     - Open, release 2 (``open:fault:starver_half_width``).
   * - R3
     - An nfet-input StrongARM latch does not decide at ss_cold with a tap at
       0.6 V, so the latch is chosen by its own resolution bench, and its
       input capacitance counts in the tap load.
     - Latch bench at ss_cold with inputs 10 mV and 1 mV from the trip point.
     - Open, release 2 (``open:tdc:latch``).
   * - R4
     - Short mirrors let the reference current move 10% between 1.1 V and
       1.3 V, so the reference mirrors are at least 8 um long or cascoded
       where the headroom allows.
     - Supply sweep bench of the reference at all seven corners.
     - Open, release 1 bias (``open:bias:line_regulation``).
   * - R5
     - With a DNL sigma of 0.15 LSB the worst of 63 bins over 30 seeds
       breaks 0.6 LSB, so the budget is 0.12 LSB of sigma and 0.10 LSB for
       all systematic terms.
     - ``make mc SAMPLES=300`` on the line.
     - Open, release 2 (``open:tdc:dnl_mc``, ``open:tdc:mc_target``).
   * - R6
     - Mirror ratio and pair offset are DC figures that capacitance-only
       extraction cannot move, so the primitive test cells are extracted
       with resistance and a lengthened source strap must fail the ratio row.
     - ``signoff/primitives.toml`` sets ``parasitics = "rc"`` for every test
       cell. The fault ``mirror_strap_long`` reroutes one source strap of the
       1:4 mirror about 12 um along the free track under the source rail.
     - Covered for the mirror: clean ratio error 0.16% to 0.24% at tt_27,
       ss_cold and ff_hot, and the fault reads 1.19% to 2.85% against the 1%
       limit. The pair offset row is open (``primitives:spec:pair_offset``).
   * - R7
     - Under a layout fault signoff can probe only nets labelled in the top
       cell, and with resistance extraction only the labelled piece keeps the
       net's name, so every tap net and every latch clock pin is labelled in
       the top cell, each clock label at the latch pin.
     - ``signoff run signoff/tdc.toml --only faults`` prints a DNL figure for
       ``stop_branch_long``.
     - Open, release 2 (``open:fault:stop_branch_long``).
   * - R8
     - A missing guard ring passes DRC and LVS, because the shared taps keep
       the substrate one node. The project's own ring check on the built GDS
       passes only when the named cell holds a closed, contacted tap ring
       around all of its device diffusion.
     - ``python3 -m pecktap.ring_check`` with its tests in
       ``tests/test_ring_check.py``, and the fault ``guard_ring_gap``, which
       opens one side of the test mirror's ring.
     - Covered for the primitives: the ring check passes the ringed mirror and
       the fault is caught. The bias fault ``guard_ring_removed`` waits for
       the reference (``open:fault:guard_ring_removed``).
   * - R9
     - The literal start-up figure fails a good reference and passes a dead
       one. The figure is floored at zero, and a reference whose final current
       is below half the lowest running current reads the window length.
     - Start-up bench at ss_cold and ff_hot, and the fault
       ``startup_disabled``.
     - Open, release 1 bias (``open:bias:startup_settle``).
   * - R10
     - Halving the output-to-input ratio slows the line, so full scale cannot
       fail. The tree's ratio is input to output, and halving it doubles every
       branch current.
     - The fault ``mirror_ratio_halved`` fails ``spec:full_scale``. The mirror
       generator already takes the diode fingers (``n_in``) and the output
       fingers (``n_out``) apart.
     - Open, release 1 bias (``open:fault:mirror_ratio_halved``).
   * - R11
     - The line bench runs 59 times in CI, so its run time sets the CI budget
       on a machine of 2 cores.
     - Per-check seconds in ``report.json`` of a full tdc run against the
       written budget.
     - Open. The primitives configuration takes about 10 s on an 8-core
       machine.
   * - R12
     - Odd taps fall and even taps rise, so a latch that decides away from
       VDD/2 makes the real bins alternate while VDD/2 crossings show none of
       it. A 90 mV trip offset on taps slewing at 9 mV/ps hides 0.31 LSB.
     - The line bench with tap times corrected by each latch's decision
       offset, and the transistor-level STOP sweep over bins 1, 2, 62 and 63.
     - Open, release 2 (``open:case:latch_edge_offsets``). Held for the plan,
       not simulated: the latch is not drawn yet.
   * - R13
     - A flip-flop clocked by a running STOP samples again at every edge, so
       a second clock edge turns a code of 7 into a code of 53 that looks like
       a new hit.
     - A fine-counter bench with a running clock over three periods, in which
       the code and VALID hold after the first sampling edge.
     - Open, release 2 (``open:case:stop_protocol``). Held for the plan, not
       simulated: the latch and the STOP gate are not built yet.

Rules for parts not yet built
-----------------------------

The last two findings set rules for parts of release 2. They are stated here
so that the parts are built to them.

Line bench
  Each tap time is taken where the tap's latch decides, not where the tap
  crosses VDD/2. A replica latch in the same deck finds the decision offset
  for a rising and for a falling input at each corner, and again for every
  Monte Carlo seed with that seed's mismatch. Both DNL rows use the corrected
  edges, and the offsets count in the 0.10 LSB systematic budget.

STOP protocol
  STOP reaches the tree through a clock gate that passes exactly one STOP
  pulse after each START rise. The code and a VALID output hold from that
  edge until START rises again. The datasheet gives the gate's setup time,
  START's minimum high time (until the sampling edge) and its minimum low
  time (the line's reset time).
