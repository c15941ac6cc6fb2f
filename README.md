# Pecktap

Pecktap draws the SKY130 layout primitives and blocks of a 64-tap delay-line TDC fine counter, and the bias that sets its bin width, for the time-of-flight channel of a detector group. It is a Python library: every layout is drawn by the project's own code with klayout.db, and every schematic netlist is written from the same parameters by separate code that never reads the layout. No kit PCell or kit macro is used.

The first release holds the layout primitives and the bias block. Today the library draws six primitives: a common-centroid interdigitated current mirror with end dummies, a common-centroid differential pair in one or two rows, a row of fingers on one gate with a drain rail for each of several nets, a tiler that arrays a unit cell inside a ring of dummy units with shared body taps, a res_xhigh_po precision poly resistor in straight stripes with side dummies, and a closed guard ring. It signs off twelve test cells built from them, and the bias block (`bias`): a constant-gm reference (`bias_ref`), which sets IREF and brings a copy of it out on `IBIAS_TEST`, and a mirror tree that copies IREF into eight branch currents, each ending in a local pair of diodes (`bias_local`) that make VBN and VBP for eight delay cells. Each branch end decouples its VBP to VDD with pfet gates of its own and starts through a booster of its own, and its VBN is decoupled by a bank of nfet gates (`bias_decap`), which the level above places under it. Each generator returns its cell with port objects, from which it draws the labels, so that larger blocks connect to a cell's ports by name. The second release opens with the tap latch (`tap_latch`), a static master-slave flip-flop drawn at the line's slice pitch, which samples each tap on STOP's rising edge.

## Set-up and build

You need the sky130A kit under `PDK_ROOT`, Python 3.11 with the klayout module, ngspice, Magic, Netgen and KLayout, and the `signoff` command. On a fresh machine two commands do all the work:

```
make          # builds every layout under build/gds and every netlist under build/cells
make check    # runs the tests and signoff on every configuration
```

`.ci/run` installs what the project uses (make, patch and the Python packages), prints the open items of `signoff/pending`, and calls `make check`. It runs with an empty HOME.

After a change to a generator, `make cells` refreshes the committed netlists in `cells/`. Sign-off compares them with the ones just built, so a stale netlist fails.

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs but does not contain. `signoff run signoff/primitives.toml` runs DRC in KLayout and in Magic's full rules, LVS with device sizes, extraction with resistance and capacitance, the benches at every corner of the specification, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`, the one list of open items, which CI prints on every run.

The specification is locked: `signoff/*.limits.toml` are copies of the locked files, and `signoff run` compares them with the lock itself.

| configuration | cells | rows |
|---|---|---|
| signoff/primitives.toml | mirror_1x4, mirror_1x4_ring, mirror_p1x4, mirror_p1x4_ring, mirror_p1x4_vsub, mirror_p2x6_l355, mirror_1x4_w20, pair_abba, pair_abba_baab, capbank_4x4, res_1p41x3, res_0p35_l051 | mirror ratio, pair offset |
| signoff/bias.toml | bias_ref, bias, bias_local, bias_decap | line regulation of IREF and of every branch current, start-up settling of the whole block, the spread of its branch currents, all again with the resistor's temperature coefficient applied, the groups' starving currents over 30 mismatch seeds, the start-up of IREF and every branch current with the decoupling in place, and the change of a delay cell's delay while a whole group switches on a decoupled branch end, in LSB |
| signoff/tdc.toml | tap_latch | the fine counter's rows, all still open; the latch's own benches (decision offsets, resolution, kickback, pin loads and energy) are run on the extracted cell by `tests/test_latch_extracted.py` |

The tap latch, its benches, its study and its figures are in `doc/latch_study.rst`; `python3 scripts/latch_study.py --attempts --workers 5` reruns the schematic study, and `--scan` the sizing scan. The bias block's ports, currents and figures are in `doc/bias_block.rst`, and the reference's design, its study and its figures in `doc/bias_study.rst`. After `signoff run signoff/bias.toml` has left the extracted netlist, `python3 scripts/bias_study.py --workers 8` reruns the study's tables on the whole block's schematic and on its extracted netlist, at every crossing of transistor corner, resistor corner and temperature, with and without the resistor's temperature coefficient, with the saturation margin of every reference, tree and branch-end device, and with 30 mismatch seeds at two corners. With `--only-netlist schematic` it makes 349 runs, which took 22 minutes on 3 workers for the design before the boosters; it has not been run on the committed design, nor its extracted half on either. `python3 scripts/supply_step.py --jobs 2` runs the supply step of 20 mV on a running group at the seven corners on the schematic and prints the change of the worst rising and falling cell 10 ns later, in LSB.

## Drawing a primitive

```python
from pecktap.primitives import MirrorParams, RingParams, guard_ring, mirror, mirror_subckt

params = MirrorParams(name="bias_mirror", n_in=1, n_out=4, w=2.0, l=1.0)
drawn = mirror(params)
ringed = guard_ring(drawn, RingParams(kind="p", net="B"))
ringed.write("bias_mirror.gds")
print(ringed.names)            # IN OUT S B: the ring is one more shape of B, strapped to the body rail
print(mirror_subckt(params))
```

The parameters are described in `doc/primitives.rst`. Bad parameters are refused with a `ValueError` that names the parameter and the limit, and so is a ring whose net would short two of the cell's nets.

## Layout of the repository

| folder | holds |
|---|---|
| pecktap/ | tech rules, drawing helpers, the guard ring check, the primitives with their schematic writers in pecktap/primitives, and the blocks built from them in pecktap/blocks |
| cells/ | schematic netlists of every cell, generated by `make cells` |
| benches/ | ngspice decks, one for each bench named in a configuration |
| signoff/ | configurations, the locked limits files and the pending list |
| scripts/ | the project's own tools: the renderer of the user guide's pictures and the reference's schematic study |
| tests/ | pytest tests, and in tests/faults the planted faults that signoff applies to a copy of the project |
| doc/ | user guide, the reference study and the table of design review findings |
