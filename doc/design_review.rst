Design review findings
======================

A review of the fine counter's plan, made before any layout was drawn, gave the
findings R1 to R13 below, and each of them changed the plan. A review of the
first primitives on main gave P1 to P6, and the ring sweep written for P5 found
P7. A review of the reference and the primitives under it gave B1 to B6, and a
review of the bias block as the line will use it gave M1 to M5. Each row gives
the case, its severity, the fix (or the reason for none), the test or run that
covers it, and where it stands. A finding stays open until the
part that it concerns is built and the named test or run shows it. The open
items are also rows of ``signoff/pending``, which CI prints on every run.

The figures given as met come from ``signoff run signoff/primitives.toml``,
``signoff run signoff/bias.toml``, ``python3 scripts/bias_study.py`` and
``python3 -m pytest tests`` on the commit that last changed this table. The counts of cases that failed before a fix come from the same
tests run against the code before that fix.

Plan review
-----------

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 5 7 22 22 22 22

   * - Finding
     - Severity
     - Case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - A plain four-transistor starved inverter is already slower than the 75 ps bin limit with its starvers fully on.
     - The line uses skewed half-starved cells in which only START's edge runs through a starver.
     - The delay-cell study's schematic bench at tt_27 with the real latch input and wire load.
     - Open, release 2 (``open:study:delay_cell``).
   * - R2
     - high
     - The half-width starver fault moved its bin by only 0.16 to 0.41 LSB in planning runs, so a fault of the specification could go uncaught.
     - The budget is the fault's own response, at least 0.7 LSB at one corner of the DNL row, reached without weakening the design. After three recorded attempts that miss it, the fault is listed as uncaught with its best figure.
     - The delay-cell study prints the faulted DNL at all seven corners.
     - Open, release 2 (``open:fault:starver_half_width``).
   * - R3
     - high
     - An nfet-input StrongARM latch does not decide at ss_cold with a tap at 0.6 V.
     - The latch is chosen by its own resolution bench from a pfet-input sense amplifier and a full-swing master-slave flip-flop, and its input capacitance counts in the tap load.
     - The latch benches of ``pecktap.tdc.latch_bench``: resolution 1 ps and 10 ps from the decision point at every corner, run by ``python3 scripts/latch_study.py --attempts`` in schematic and by ``tests/test_latch_extracted.py`` on the extracted cell.
     - Covered for the choice, with misses. Both candidates ran at the seven corners in schematic (``doc/latch_study.rst``). The pfet-input sense amplifier takes the new value at ss_cold with the tap 500 ps after the clock, so the static master-slave flip-flop was chosen and drawn as ``tap_latch``, which ``signoff run signoff/tdc.toml`` passes in DRC, LVS and extraction. Its resolution at ss_cold for 1 ps is 1.781 ns in schematic and 2.5 ns or more extracted, against the plan's 1 ns, and is listed as a miss with three attempts in the study. Its data pin loads the tap with 3.2 to 4.3 fF in schematic and 5.4 to 6.7 fF extracted.
   * - R4
     - high
     - Short mirrors let the reference current move 10% between 1.1 V and 1.3 V, against the 3% row.
     - The reference mirrors are at least 8 um long, or cascoded where the headroom study shows that the cascode works at ss_cold and 1.1 V. The schematic study showed that 8 um alone leaves 3.17% at ss_cold and 16 um no better, so the pfet mirror is low-voltage cascoded and the resistor-side nfet (8 um long) is cascoded too.
     - ``python3 scripts/bias_study.py`` sweeps the supply at 45 crossed corners on the schematic and extracted, in both views of the resistor, with the saturation margin of every mirror and cascode device at 1.1 V, and benches/supply.sp runs in ``signoff run signoff/bias.toml`` on the extracted reference.
     - Covered. After the redesign of B1 the nfets are 4 um long and cascoded, and the pfet mirror's output side is cascoded. Extracted, the span is 0.43% to 1.07% at the locked corners (1.17% at the worst crossing, with the coefficient applied) against the 3% row, and every device keeps at least 0.071 V of margin.
   * - R5
     - high
     - With a DNL sigma of 0.15 LSB the worst of 63 bins over 30 seeds breaks 0.6 LSB.
     - The budget is 0.12 LSB of sigma and 0.10 LSB for all systematic terms together.
     - ``make mc SAMPLES=300`` on the line.
     - Open, release 2 (``open:tdc:dnl_mc``, ``open:tdc:mc_target``).
   * - R6
     - high
     - Mirror ratio and pair offset are DC figures that capacitance-only extraction cannot move, so both rows would pass by construction.
     - Every primitive test cell is extracted with resistance, and a lengthened source strap must fail the ratio row.
     - ``parasitics = "rc"`` in ``signoff/primitives.toml``, the fault ``mirror_strap_long``, which takes the met1 strap off one source column of each mirror and reroutes its li about 12 um along a track that the faulted copy makes for it, and the fault ``pair_strap_long``, which does the same to one B-side source column of each pair's top row.
     - Covered. In ``signoff run signoff/primitives.toml``, clean ratio error is 0.044% to 0.177% over the seven mirrors and clean offset 1.5 uV to 52.0 uV over the two pairs, at tt_27, ss_cold and ff_hot. ``mirror_strap_long`` reads 0.98% to 14.3%, 19 of 20 values past the 1% limit, and ``pair_strap_long`` reads 511 uV to 2667 uV, all 6 values past the 200 uV limit.
   * - R7
     - high
     - Under a layout fault signoff can probe only nets labelled in the top cell, and with resistance extraction only the labelled piece keeps the net's name, so every layout fault of the line would be void.
     - Every tap net and every latch clock pin is labelled in the top cell, each clock label at the latch pin.
     - ``signoff run signoff/tdc.toml --only faults`` prints a DNL figure for ``stop_branch_long``.
     - Open, release 2 (``open:fault:stop_branch_long``).
   * - R8
     - high
     - A missing guard ring passes DRC and LVS, because the shared taps keep the substrate one node.
     - The project's own ring check on the built GDS passes only when the named cell holds a closed tap ring around all of its device diffusion, with every contact wired through li and mcon to one labelled met1 net, and that net joined in metal to every other label of its name (B6).
     - ``python3 -m pecktap.ring_check`` with ``tests/test_ring_check.py``, the faults ``guard_ring_gap`` (one side of the ring opened), ``guard_ring_floating`` (the ring's mcon, met1, straps and port deleted) and ``guard_ring_unstrapped`` (the straps deleted), and the bias fault ``guard_ring_removed``, whose command is the ring check on ``bias_ref``.
     - Covered. The ring check passes the three ringed test cells and ``bias_ref`` ("closed p+ ring on VSS with 1448 contacts around 46 diffusion shapes") and catches all three primitive faults. In ``signoff run signoff/bias.toml`` the fault ``guard_ring_removed``, which draws the reference without its ring, is caught: the check exits 1 with "no closed tap ring".
   * - R9
     - high
     - The literal start-up figure fails a good reference and passes a dead one.
     - The figure is floored at zero, and a reference whose final current is below half the lowest running current over the corners reads the window length.
     - benches/startup.sp at all seven corners, ``tests/test_bias_benches.py`` on stand-in currents (settling after the ramp, an overshoot, settled before the ramp's end, dead, and just either side of the dead threshold), and the fault ``startup_disabled``.
     - Covered. In ``signoff run signoff/bias.toml`` the extracted reference settles in 0.88 us to 1.40 us (1.22 us at ss_cold, 1.11 us at ff_hot). ``startup_disabled`` reads 5 us at all seven corners and fails ``spec:startup_settle``.
   * - R10
     - high
     - Halving the output-to-input ratio slows the line, so the full scale row cannot fail under the halved-ratio fault.
     - The tree's ratio is input to output, and halving it doubles every branch current. The current-lowering case stays as the extra fault ``mirror_ratio_output_halved``.
     - The fault ``mirror_ratio_halved`` fails ``spec:full_scale``. The tree's generator takes the diode fingers (``TreeParams.n_in``) and each branch output's fingers (``n_out``) apart, and ``tests/test_bias_block.py`` checks that halving either moves only its own fingers.
     - Open, release 2 (``open:fault:mirror_ratio_halved``): the tree is drawn, and the fault is planted once the line and its full scale row exist.
   * - R11
     - medium
     - The line bench runs 59 times in CI, so its run time sets the CI budget on a machine of 2 cores.
     - The bench uses a 10 ps print step, starts from the operating point and stops once the last latch has resolved. The budget is written from the measured run time of an rc-extracted 8-slice line.
     - Per-check seconds in ``report.json`` of a full tdc run against the written budget.
     - Open. On a clean clone of commit 7b92229 limited to 2 cores, with an empty HOME, ``.ci/run`` took 76 min 47 s, within the 90 minutes of the CI budget. The tests took 2162 s. The tap latch's offset, aperture and sweep benches now prime the latch for 1.5 ns and place the measured edge at 4.5 ns, which about doubles each run; the clean-clone run of commit f212b32, whose three ``signoff sim`` calls in ``tests/test_latch_extracted.py`` ran one after another, took 86 min 52 s with 2676 s of tests, and the calls now start together. ``signoff run signoff/bias.toml`` took 1492 s of benches and 892 s of faults there. On a clean clone of commit 93196d5 limited to 2 cores, with an empty HOME, ``.ci/run`` took 59 min 7 s, within the 90 minutes of the CI budget. The tests took 1346 s, 563 s more than on commit 08e3472, most of it the tap latch's benches that ``tests/test_latch_extracted.py`` runs through ``signoff sim`` (three corners extracted, 30 seeds and the scan of the data time on the schematic). ``signoff run signoff/bias.toml`` took 1365 s of benches and 788 s of faults, and ``signoff run signoff/tdc.toml`` under a minute. On a clean clone of commit 08e3472 limited to 2 cores, with an empty HOME, ``.ci/run`` took 65 min 3 s, within the 90 minutes of the CI budget. The tests took 783 s, against the 4 minutes asked of them, most of it in the parameter sweeps of the primitives and the new boosters. ``signoff run signoff/primitives.toml`` took 93 s. ``signoff run signoff/bias.toml`` took 3156 s: DRC 36 s, LVS 29 s, extraction 41 s, 1897 s of benches on 2 workers (single-thread runs: supply 193 s and 209 s with the coefficient, start-up 1174 s and 1199 s, kick 57 s, the 30 mismatch samples 866 s) and 1153 s of faults, of which ``startup_disabled`` took 1152 s, ``branch_output_short`` 249 s and ``decap_removed`` 27 s, in parallel. The clean-clone run of commit 5e3f9ae took 79 min 1 s. The 4 minutes of the tests and the 15 minutes of the bias configuration (M5) are missed, listed below.
   * - R12
     - high
     - Odd taps fall and even taps rise, so a latch that decides away from VDD/2 makes the real bins alternate while VDD/2 crossings show none of it. A 90 mV trip offset on taps slewing at 9 mV/ps hides 0.31 LSB.
     - Each tap time is corrected by its latch's decision offset for that edge direction, found by a replica latch in the same deck at each corner and for each seed.
     - The line bench with the correction, and the transistor-level STOP sweep over bins 1, 2, 62 and 63.
     - Open, release 2 (``open:case:latch_edge_offsets``). The latch's rising and falling offsets are tabled at each corner in ``doc/latch_study.rst``. Their split reaches 29.3 ps in schematic and -114.1 to 42.5 ps extracted, far beyond the 0.10 LSB systematic budget, so the line cannot meet R5's budget with this latch unless it corrects or cancels the split.
   * - R13
     - high
     - A flip-flop clocked by a running STOP samples again at every edge, so a second clock edge turns a code of 7 into a code of 53 that looks like a new hit.
     - A clock gate at the root of the STOP tree passes exactly one STOP pulse after each START rise, and the code and VALID hold until the next START rise.
     - A fine-counter bench with a running clock over three periods, in which the code and VALID hold after the first sampling edge.
     - Open, release 2 (``open:case:stop_protocol``). Held for the plan, not simulated, because the latch and the STOP gate are not built yet.

Review of the primitives
------------------------

.. list-table:: Findings of the review of the mirror, guard ring and ring check
   :header-rows: 1
   :widths: 5 7 22 22 22 22

   * - Finding
     - Severity
     - Case
     - Fix
     - Test or run
     - Status
   * - P1
     - high
     - The ring check passed a ring wired to no net. With the ring's mcon, met1 and port deleted it still passed, and so did a ring whose li was split into one island per licon.
     - The check follows each ring contact through li and mcon to met1 and a label on it, without counting the tap as a connection. Every contact must reach one labelled met1 net that carries one name.
     - ``tests/test_ring_check.py``: mcon, met1 or label removed, li split into islands, one side's li cut off, two met1 pieces of one name, two names on one net, and the good p and n rings. The fault ``guard_ring_floating`` runs the check on a copy without the ring's mcon, met1 and port.
     - Fixed. 14 of the new tests failed on the check before the fix, and all 38 pass now. The fault is caught ("reaches no labelled met1 net").
   * - P2
     - high
     - Legal gate lengths drew dummy heads off their stripes. At an odd multiple of 5 nm the head moved 5 nm, which broke poly.4 and poly.8 in Magic's DRC.
     - A short stripe's head is widened by the same whole number of grid steps on both sides, and a longer stripe's head is the stripe itself.
     - ``tests/test_sweeps.py`` draws every length on the grid from each device's minimum to 20 um and checks each head's symmetry about its stripe, poly width and poly spacing. The signed-off cell ``mirror_p2x6_l355`` has l = 0.355 um, the pfet minimum plus one grid step.
     - Fixed. The sweep found 1890 nfet and 1870 pfet lengths off their stripes before the fix and none now, and ``mirror_p2x6_l355`` is clean in KLayout's and Magic's DRC.
   * - P3
     - medium
     - Finger orders were not common-centroid where they could be: ABAB for 2:2, ABABABAB for 4:4, BBABBBAB for 2:6.
     - The diode fingers are spread over the left half of the row and mirrored, rounding exact halves down and up in turn, so the orders are ABBA, ABBAABBA and BABBBBAB. Where both counts are odd, the centroids are the least possible distance apart.
     - ``tests/test_primitives.py`` computes both centroids for every ``n_in`` and ``n_out`` up to 8, with the worked case 2:6, reads the drawn order back through li, mcon and the IN and OUT rails, and ``tests/test_sweeps.py`` checks every count up to 32.
     - Fixed. 13 of the new cases failed before the fix, 3:3 among them, whose centroids were a whole finger apart instead of a third.
   * - P4
     - medium
     - The clean mirror was enlarged for the planted fault. A free li track, used only by ``mirror_strap_long``, cost 0.2 um of height and of every stripe's poly.
     - The track is removed from the product. The patch lowers the gate rail in the faulted copy to make its own room, then reroutes the strap as before.
     - ``tests/test_primitives.py`` checks that the gate rail sits one met1 spacing under the source rail, and the fault ``mirror_strap_long`` must still fail ``spec:mirror_ratio``.
     - Fixed. The gap was 0.34 um before and is 0.14 um now, and ``mirror_1x4`` shrank from 94.3 to 90.9 um2. The fault reads 0.98% to 14.3% over the seven cells, 19 of 20 values past 1%.
   * - P5
     - medium
     - Rings wider than about 1.17 um failed the project's own ring check, because they were drawn with one centred row of contacts.
     - The ring draws as many rows of contacts as its width holds, and widths above 2.0 um are refused.
     - ``tests/test_sweeps.py`` draws a p and an n ring at every width from 0.41 to 2.0 um and runs the ring check on each. ``tests/test_primitives.py`` counts the rows at 0.41 to 2.0 um and refuses 2.005 um.
     - Fixed. The sweep found every width from 1.175 um up failing before the fix, and none now.
   * - P6
     - low
     - A p ring around the pfet mirror had to carry the body net's name, so the substrate and the n-well were both B and LVS reported that port B was open. The netlist writer had no port for a ring on a net of its own.
     - A ring's net is a port of the ringed cell wherever the cell does not already tie what the ring taps. A net that would short two of the cell's nets is refused by ``guard_ring`` and ``mirror_subckt`` alike.
     - ``tests/test_primitives.py`` checks the ports of four ring and device pairs and five refused nets, and the signed-off cell ``mirror_p1x4_vsub`` puts a p ring on ``VSUB`` around the pfet mirror.
     - Fixed. ``mirror_p1x4_vsub`` is clean in DRC and LVS and reads 0.084% to 0.120% of ratio error.
   * - P7
     - high
     - Found by the ring sweep written for P5: the side columns of mcon were centred between the corner rows with only the met1 end enclosure, so at some clearances they came 0.18 um from a corner row, under mcon.2's 0.19 um.
     - The side columns keep one cut spacing from the innermost corner row.
     - ``tests/test_sweeps.py`` checks licon and mcon spacing and enclosure for a p and an n ring at every clearance from 0.505 to 2.0 um.
     - Fixed. The sweep found 32 rings with mcon too close before the fix, and none now.

Review of the reference
-----------------------

B1 to B4 concern the reference's design and were fixed by its redesign. B5
and B6 concern the primitives under it.

.. list-table:: Findings of the review of the reference and its primitives
   :header-rows: 1
   :widths: 5 7 22 22 22 22

   * - Finding
     - Severity
     - Case
     - Fix
     - Test or run
     - Status
   * - B1
     - high
     - The kit's res_xhigh_po body has tc1 = -1.47e-3 - 5e-7 x rsheet per kelvin, tc2 = 2.7e-6 and tnom = 25 C, which ngspice does not apply to a resistor whose value is an expression. With the coefficient applied, the landed reference ran at 29.4 uA at ff_hot and its span reached 3.10% after extraction, against the 3% row.
     - ``pecktap.coefficient`` runs a bench with each res_xhigh_po body scaled by (1 + tc1 dT + tc2 dT^2), and ``signoff/bias.toml`` runs both benches that way at every corner on the extracted netlist (``supply_tc``, ``startup_tc``), judged by the project's rows ``line_regulation_tc`` and ``startup_settle_tc`` and by goals at the 2% and 1 us budgets. The reference was redesigned to hold both views: nfets 4 um and pfets 2 um long at higher W/L, no cascode on the pfet mirror's diode side, a 3.6 um resistor and 10.6 uA at tt_27.
     - ``tests/test_coefficient.py`` compares one scaled stripe at 85 C and -40 C with the hand formula (5141 and 6954 Ohm), refuses garbled model files and headers, and checks the command's failures. The fault ``coefficient_ignored`` leaves the body unscaled and that test fails. ``python3 scripts/bias_study.py`` runs every bench in both views.
     - Fixed. On the landed design the coefficient-applied row failed at ff_hot (3.10%, ``signoff run --only spec`` with this page's benches). Now it reads 0.44% to 1.11% and the flat view 0.43% to 1.07% in ``signoff run signoff/bias.toml``.
   * - B2
     - medium
     - Extracted at ff_hot and 1.1 V, P4C and the VCN-source pfet of the landed reference were in triode with the coefficient applied (-0.063 V and -0.049 V of margin) and close to it without (0.005 V for P4C).
     - The redesign above. The study finds every mirror and cascode device by its nets and prints its margin at 1.1 V from the schematic and from the extracted netlist, in both views.
     - ``python3 scripts/bias_study.py``, margins at all 45 crossings. ``tests/test_bias_study.py`` checks how devices are placed and that the least margin is taken in either order.
     - Fixed. The least margin at any crossing, extracted, is 0.079 V in the flat view and 0.071 V with the coefficient applied (VCN source, fs, low resistor, 85 C), against the 50 mV budget.
   * - B3
     - medium
     - The 2% budget was checked only at the seven locked corners. In the review, other combinations of transistor, resistor and temperature corner read up to 2.7% after extraction.
     - The study runs all 45 crossings of five transistor corners, three resistor corners and three temperatures in both views, on the schematic and extracted, and 30 mismatch seeds at tt_27 and ff_hot.
     - ``python3 scripts/bias_study.py``, whose budget lines report every miss. The supply bench starts from the unpowered state and ramps in ten pieces, because at some crossings it had started in a false state.
     - Fixed. The study's supply deck on the landed design's extracted netlist read up to 2.72% (fs, low resistor, 85 C) in the flat view and 6.78% (sf, low, 85 C) with the coefficient applied, with 3 and 7 of 45 crossings over 2% (a run that is not kept). Now the worst span over the crossings is 1.14% in the flat view and 1.17% with the coefficient applied (sf, high resistor, -40 C). Over 30 seeds the span stays within 0.38% to 0.66%, and IREF's sigma is 3.3% to 4.4%.
   * - B4
     - medium
     - The landed reference settled in 0.88 us to 1.41 us after a 1 us ramp and in 1.80 us after a 10 ns step to 1.1 V at ss_hot, against the plan's 1 us.
     - The start-up bench runs the ramp to the nominal supply and 10 ns steps to 1.1 V and 1.3 V, and reads the current across a sense resistor with a 2 ns step bound, because the source's own current rang after a step. The redesign halves the gate area on VBN.
     - The three cases of benches/startup.sp in ``signoff run signoff/bias.toml``, judged by row 6 in both views. The study adds ramps to 1.1 V and 1.3 V and a step to 1.2 V. ``tests/test_bias_benches.py`` runs the bench on stand-ins of known current.
     - Fixed. Extracted, the worst of the six cases is 0.85 us in the flat view and 0.89 us with the coefficient applied (ss_cold, step to 1.1 V).
   * - B5
     - medium
     - The mirror and the pair drew one body strip and accepted stripes to 20 um, so a legal width broke the latch-up rules in Magic's full deck (LU.2 for nfets, LU.3 for pfets).
     - The strip rule of the device row is shared by all three generators: a row whose diffusion reaches more than 14 um above its body strip takes a second strip beyond its far rail. The pair draws the strip that its two rows share once. Every mirror source column is strapped in met1, because with li straps the widest mirror read 2.3% of ratio error at the 1:4 test mirror's current density.
     - The width sweeps in ``tests/test_sweeps.py`` grow each contacted tap's reach as Magic's deck does (17 steps of 0.84 um and one of 0.635 um outside n-well, 11 of 1.27 um and one of 0.945 um inside it) and require all diffusion inside it. ``tests/test_pair.py`` checks one-row and two-row pairs of both devices at the widths around the strip threshold and at 20 um. The signed-off cell ``mirror_1x4_w20`` has 20 um stripes.
     - Fixed. Before the fix the check failed 1281 of 3917 mirror widths (13.6 um and up) and 1391 of 3917 pair widths (13.05 um and up, one row and two), for each device, matching Magic on cells drawn at 13.55 and 13.6 um (mirror) and 13.0 and 13.05 um (pair). Now no width fails, and ``mirror_1x4_w20`` is clean in both DRC decks and reads 0.073% to 0.090% of ratio error at 100 uA a finger in ``signoff run signoff/primitives.toml``.
   * - B6
     - medium
     - A guard ring's met1 was a net of its own that met the cell's rail of its net only through the substrate (VSS in ``bias_ref``, B around the mirrors), and the ring check accepted the ring's own label.
     - ``guard_ring`` straps every port of the ring's net to the ring in that port's metal, the mirrors' body rails in met1 and the reference's VSS track in met2 with a via onto the ring. The ring check follows the ring's metal through via to met2 and fails when any label of the ring's name lies on other metal. The reference's resistor and bank labels are renamed to the block nets they sit on, so the ring's net carries one name.
     - ``tests/test_ring_check.py`` cuts the strap of ``mirror_1x4_ring`` and of ``bias_ref`` and expects "not joined", and checks rails of the ring's net on met1 and met2 with and without a strap. ``tests/test_reference.py`` reads every block net, VSS included, as one piece of metal. The fault ``guard_ring_unstrapped`` draws the rings without their straps.
     - Fixed. The new check failed ``mirror_1x4_ring``, ``mirror_p1x4_ring`` and ``bias_ref`` as drawn before the fix, and passed ``mirror_p1x4_vsub``, whose ring is on a net of its own. Now all four pass, and ``signoff run signoff/primitives.toml`` catches ``guard_ring_unstrapped`` ("not joined to the B label"). ``signoff run signoff/bias.toml`` passes with the strapped ring.

The same review found two gaps in the tests. The resistor's length sweep drew
every tenth grid step, and now draws every step from 0.51 um to 40 um at each
of the five widths (39,495 resistors), all of which pass.

The test suite took 490 s of an 18 min 40 s CI run on 2 cores, and 4 minutes
were asked. The sweeps now draw a hundred cases to a sheet, stacked, and run
each rule once over the sheet, filing a fault against the case whose slot
holds it. Three versions were timed with ``python3 -m pytest tests`` pinned to
2 cores. Sheets laid side by side with the old rule sets took 419 s for
``tests/test_sweeps.py`` alone, no faster than before, because every region
operation costs 1 to 3 us a shape however the shapes are grouped. Stacked
sheets with one spacing check (``isolated_check``) and one landing subtraction
for each cut layer, the tap reach only in the width sweeps and the cases dealt
out evenly over the workers brought that file to 206 s. Inserting each contact
row in one call, drawing the pair's shared body strip once and replacing the
bank's rim selections with subtractions brought the whole suite to 288 s on an
idle machine and 290 s in CI. Every legal value is still drawn, and most of
the time goes into drawing and checking the sweeps' contact cuts, some 50
million of them by a count over every 25th case. The 4 minute target was
missed by 50 s and stays open under R11. In the CI run of commit 08e3472 the
tests took 783 s, after the block-level sweeps of the two boosters' sizes (the
slowest of them 14 s to 23 s each on one core) and the supply-step run's check
against its waveform (85 s on a loaded core) were added.

Review of the bias block
------------------------

M1 and M3 concern the currents that the line runs on and were fixed by the
redesign of the branch ends. M2, M4 and M5 were taken with the decoupling, the
start-up bench and the run time, together with a case found by reading, the
node that VBP is decoupled to.

.. list-table:: Findings of the review of the bias block
   :header-rows: 1
   :widths: 5 7 22 22 22 22

   * - Finding
     - Severity
     - Case
     - Fix
     - Test or run
     - Status
   * - M1
     - high
     - From 1.1 V to 1.3 V IREF moved 0.43% to 1.11%, but the VBN branch currents moved 2.2% to 4.1% and the VBP copies 4.1% to 7.8%, because the tree's pfet outputs and each branch end's nfet copy were uncascoded and their drains followed VDD.
     - Each branch end cascodes its tree output with a pfet on VCP, and the VBN copy with an nfet on VCNB, which the tree makes itself from a 2.4 by 5.5 um diode, because on the reference's VCN the copy cascodes slowed its start-up. The tree's outputs and its input cascode were widened, the VBN diode and copy are 3 um wide and the reference's VCN diode 0.84 um, for the room at 1.1 V and the line regulation at ss_cold. The reference's start-up injectors are 0.6 by 1 um, so that the block starts within the plan's 1 us with the tree and the branch ends on the reference. The rows ``line_regulation_branch`` and ``line_regulation_branch_tc`` judge the worst of the sixteen branch currents against the 3% of row 5, with goals at 2%.
     - benches/supply.sp (``branch_change_pct``) at the seven locked corners in both views, and ``python3 scripts/bias_study.py`` at the 45 crossings with the margin of every tree and branch-end device at 1.1 V.
     - Fixed at the locked corners. Before the fix the supply bench read 4.2% to 7.5% on the branch currents. In ``signoff run signoff/bias.toml`` of 2026-12-23 (23:00, 8 cores) the new rows read 1.86% and 1.92% (ss_cold), within 3% and the 2% goals, and the start-up 0.76 us and 0.89 us. Every tree and branch-end device keeps at least 0.060 V at 1.1 V at the locked corners, extracted, in both views. The study's crossing sweep, run on the schematic only, meets 2% at all 45 crossings (worst 1.85%), but six devices keep less than 50 mV at the skewed hot crossings with the low resistor (least -0.003 V), a listed miss under the Bias block page's Open points.
   * - M2
     - medium
     - The kick bench switches one cell on each node, while START switches all eight cells of a group, and its two currents miss the block's own extremes.
     - The kick bench runs a group of eight alternating planning cells on one branch end and its decoupling, against a twin on frozen bias, at 4.1 uA and 21.5 uA, the block's lowest and highest branch currents in both views rounded outwards. Its figure is the largest change of a cell's delay in LSB of the cell's own bin, judged by the row ``decoupling_kick`` at 0.01 LSB, with the millivolts beside it. The rows ``kick_current_low`` and ``kick_current_high`` (and their tc rows) fail when the block's branch currents leave that range. On this bench the former decoupling read 0.054 LSB (schematic, tt_27 at 4.2 uA), so VBN's bank grew from 24 to 176 gates of 4 by 4 um.
     - benches/kick.sp at the seven corners in ``signoff run signoff/bias.toml``, and ``tests/test_bias_benches.py`` on stand-in cells of a set delay.
     - Fixed. In the clean-clone CI run of commit 08e3472 on 2 cores the row read 0.0050 to 0.0090 LSB over the seven corners (worst ss_hot at 4.1 uA), with VBN moving at most 0.23 mV and VBP up to 3.0 mV. The block's branch currents span 4.22 to 21.05 uA over both views, inside the bench's range, and the fault ``decap_removed`` reads 0.067 to 0.248 LSB. The planning cell runs 3.4 ns bins at ss_cold and 4.2 uA on this branch end, so the bank is to be sized again for the cells of the delay-cell study (Bias block, Open points).
   * - M3
     - medium
     - Each branch-end device had 0.4 to 0.75 um2 of gate, and 20 seeds on the extracted block spread the groups' starving currents by 10% to 14% (one sigma).
     - The branch-end diode and copy are 48 um2 each (two fingers of 3 by 4 um), the VBP diode 160 um2 and each tree output 240 um2, sized from the kit's threshold mismatch with the planning starvers as the load. The rows ``group_mismatch_n`` and ``group_mismatch_p`` read group 1's starving currents against the mean of the eight over 30 fixed seeds, through planning starvers without mismatch of their own, at most 3% sigma.
     - benches/mismatch.sp in ``signoff run signoff/bias.toml``, and ``tests/test_mismatch_bench.py`` on stand-ins.
     - Met by the row. Before the fix the rows read 7.96% and 9.01% on the extracted block. In ``signoff run signoff/bias.toml`` of 2026-12-23 (23:00) they read 1.88% and 0.99% at tt_27, and ``signoff sim signoff/bias.toml mismatch --corner ff_hot`` on the same cells reads 1.20% and 0.73%. The row's 30 samples took 255 s in the clean-clone CI run of commit 5e3f9ae on 2 cores, over the 3 minutes asked, a listed miss. With the boosters and the VBP capacitors the rows read 2.62% and 0.89% at tt_27 in the CI run of commit 08e3472, within 3%, and the 30 samples took 866 s of single-thread runs there.
   * - M4
     - medium
     - With bias_decap in place, a branch end started in up to 1.94 us, against the plan's 1 us.
     - The start-up bench places a ``bias_decap`` on every branch end in both views and judges the latest of IREF and the sixteen branch currents against row 6. The larger VBN bank of M2 made the branch ends start in 2.94 us (schematic, ss_cold), so each branch end and the tree got a booster that charges VBN, and pulls VT down, until a copy of its own current outweighs a copy of the reference's.
     - benches/startup.sp at the seven corners in both views in ``signoff run signoff/bias.toml``, and ``tests/test_bias_benches.py`` on stand-ins whose branch currents settle after IREF or before it.
     - Row 6 met, the plan's 1 us a listed miss. On today's main before the change, the bench with the decoupling in place read up to 1.48 us (schematic, ss_cold, step to 1.3 V); with the kick row's bank and no start-up aid 2.94 us. In the CI run of commit 08e3472 the latest of IREF and the sixteen branch currents took at most 1.43 us flat and 1.65 us with the coefficient applied (ss_cold, step to 1.1 V), within 2 us. The plan's 1 us stands out of reach with three recorded attempts (``signoff/attempts``, Bias block, Start-up), pending as ``bias:spec:startup_settle_plan`` and ``startup_settle_plan_tc``.
   * - M5
     - medium
     - The bias configuration alone took 2897 s of a 54 min 52 s CI run on 2 cores.
     - The supply bench holds five levels in place of its 1 ms ramp, the kick bench runs on KLU and stops once its group has switched, the start-up bench takes steps of up to 5 ns and runs 3 us past the supply's rise, the decoupling cell's tap contacts sit at a 2 um pitch and its wiring is left out of the simulated netlist, and the coefficient view runs with the kit's own ngspice settings, without which it ran about four times slower than the flat view.
     - Per-check seconds of a clean-clone CI run on 2 cores, recorded under R11.
     - Missed, a listed miss. In the clean-clone CI run of commit 08e3472 on 2 cores the bias configuration took 3156 s (DRC 36 s, LVS 29 s, extraction 41 s, benches 1897 s, faults 1153 s), against 4244 s in the run of commit 5e3f9ae and the 15 minutes asked, and the tests with the primitives and bias configurations 4032 s against 25 minutes. The start-up benches, which now carry eight decoupling cells and read sixteen branch currents, took 2373 s of single-thread runs and the fault ``startup_disabled``, whose dead reference runs the whole window at each corner, 1152 s. The kick bench fell from 764 s to 57 s of runs, and the supply benches to 402 s of runs. The 30 mismatch samples took 866 s of runs on the larger block. A lighter layout of the block's body strips cut its simulated resistors by 44% in an exploratory run (not kept) and is the next step.
   * - VBP node
     - found by reading
     - VBP was decoupled to VSS, while the pfet starvers take their gate drive from VDD, so a supply step lands on the rising cells' gate-source voltage until the VBP diode recovers.
     - VBP is decoupled to VDD by ten fingers of pfet gates of the VBP diode's size in each branch end, and ``bias_decap`` holds VBN's bank alone.
     - ``python3 scripts/supply_step.py``: a 20 mV supply step in 100 ps on a running group, the change of the worst rising and falling cell 10 ns later, at the seven corners on the schematic; ``tests/test_supply_step.py``.
     - Fixed. With VBP on VSS, 13 to 18 mV of the step still stood on the rising cells' gate-source voltage 10 ns later, and a rising cell moved up to 0.145 LSB (ss_hot at 4.2 uA) against its own 0.072 LSB. With VBP on VDD (``scripts/supply_step.py`` on the committed design, 2026-12-24) the rising cells move by their own change within 0.0015 LSB at every corner and current, and VDD minus VBP moves by at most 0.32 mV (Bias block, Decoupling).

Rules for parts not yet built
-----------------------------

Findings R12 and R13 set rules for parts of release 2. They are stated here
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
