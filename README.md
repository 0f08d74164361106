# pieplace

pieplace is a Python library for matched analog layout on IHP SG13G2. It carries the matching intent of a block from a Jinja2 SPICE template to the drawn cell: the template writes one match line per matched group into the rendered netlist, and the layout writer draws each group from those lines as a Magic subcell with dummies, a common centroid and a closed guard ring. Its first block is a folded-cascode op-amp on the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) at CL = 2 pF.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root (`.ci/run` also installs make, patch, rsync, git and python3-venv from Debian's packages where they are missing):

    make views      # virtual environment from PyPI, then every view: SPICE, Magic Tcl, .mag, GDS, LEF, xschem symbol
    make test       # pytest, make check, make schematic-rows, signoff run on every configuration, make coupling, make model-check, then signoff/pending

`make views` writes `build/spice/CELL.spice`, `build/tcl/CELL.tcl`, `build/mag/CELL.mag`, `build/gds/CELL.gds` and `build/lef/CELL.lef` for every cell of `cells/primitives.yaml`. It also renders the op-amp's schematic, `build/spice/opamp.spice`, from `cells/opamp.yaml`, and draws the op-amp whole from its group subcells into `build/gds/opamp.gds` and `build/lef/opamp.lef`. Last, it writes an xschem symbol, `build/xschem/CELL.sym`, for every cell and for the op-amp (`make symbols` writes the symbols alone). Nothing under `build/` is committed.

`make check` runs the library's own checkers on every built cell: the schematic checker on the rendered netlist, and the layout checker, which extracts the GDS with KLayout and holds each group to a common centroid, dummies at both row ends, a closed guard ring tied to its rail, and finger counts and orientations in the stated ratio. For each block it runs the schematic checker on the rendered block, which must parse and whose every cell must pass as it would alone (`opamp schematic: pass (6 cells, 39 devices, each in one group)`), and the layout checker on the block's GDS, with every group subcell held to the same invariants and the straps of each ring counted on each side where their metal and vias reach the label of its rail, read through the whole hierarchy below the block's cell, so that a placed, turned or mirrored block is judged alike. `make schematic-rows` runs the op-amp's binding benches on the schematic at every corner (offset with 40 samples) and holds the worst figure of each binding row to `signoff/opamp.limits.toml` with `python -m pieplace.check.values`, so the schematic stays judged once sign-off judges the layout. `make fault-draw SEED=N COUNT=K` plants K random layout faults, one at a time, in a copy of the primitive cells and of the op-amp (its groups, straps and spines as well) and prints how many the checkers caught and which survived; it is a score, not a gate. `make coupling`, run by `make test` after the sign-off runs, sums the extracted coupling of each partner pair of the op-amp (A and B, X3 and X4) to each rail and fails where the partners differ by more than 2%. Three studies run outside `make test`: `make offset-500` runs the op-amp's offset bench with 500 mismatch samples at tt and ss_hot and writes `doc/opamp_offset.rst`, `make trend` runs the phase margin of the op-amp's follower from 0.5 to 10 pF at every corner and plots it in `build/trend/trend.png`, and `make opamp-rc` runs the op-amp's whole sign-off on its extraction with wire resistance (`signoff run signoff/opamp.toml -D parasitics=rc`) into `build/opamp_rc`, then the loop bench again with each net's resistors shorted in turn at ff_cold, tt and ss_hot (`python -m pieplace.analysis.shorted`).

The project needs these tools on the machine, besides the Python packages that `make views` installs:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC in the kit's KLayout deck, LVS, extraction and the benches on the extracted netlist at every corner |
| Magic | draws the cells from the written Tcl, writes GDS and LEF |
| xschem | netlists the follower testbench drawn on the op-amp's symbol |
| OpenVAF | compiles the op-amp's Verilog-A model for ngspice |
| ngspice, netgen, KLayout | run by `signoff` |
| the ihp-sg13g2 kit under `$PDK_ROOT` | rules, models and Magic technology |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each figure not met and each part of the pieplace architecture not built yet.

## Views

| view | target | file |
|---|---|---|
| xschem symbol | `make views` or `make symbols` | `build/xschem/CELL.sym`, every cell and the op-amp |
| Verilog-A model | `make model`, compared by `make model-check` | `build/va/opamp.va`, compiled to `build/va/opamp.osdi` |
| datasheet | `make datasheet` | `build/doc/opamp.html` |

A symbol's pins are those of the rendered `.subckt` line, in its order, and each is placed by the port's role in the sizing file (`roles`): inputs on the left, outputs and then inouts on the right, the supply on top and ground at the bottom. A port without a role stops the build with the file and the key. The symbol is of type subcircuit and includes the rendered netlist by its absolute path, so the op-amp placed in a schematic netlists to the same X line as the benches. Its test draws a follower testbench on the op-amp's symbol (`tests/cases/follower.sch`), netlists it with xschem in batch mode and runs it as the bench `follower` against the loop bench at tt.

`make model` writes the op-amp's behavioural model, `build/va/opamp.va`, from the last sign-off run's `build/signoff/opamp/spec/values.csv` and from runs of the slew, swing and input capacitance benches on the extracted netlist (`signoff sim signoff/opamp.toml slew swing input_cap --out build/va/sim -j 2`), which print what no row keeps: each slew edge, the output limits and the input capacitance. An integer parameter `corner` (0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot) picks each corner's figures, and openvaf compiles the model into `build/va/opamp.osdi` for ngspice. A values file that is missing, garbled or short of a row or corner stops the build with the file and the reason. `make model-check`, run by `make test` after the sign-off runs, runs the loop, slew, swing and supply benches on the model at every corner and holds them to the extracted figures: gain within 1 dB, unity-gain frequency within 5%, phase margin within 3 deg, each slew edge within 10%, swing within 50 mV and supply current within 5%.

`make datasheet` writes the op-amp's datasheet through reStructuredText and docutils, after `signoff run signoff/opamp.toml`, `make schematic-rows`, `make trend` and `make offset-500`, so it stays outside `make test`. The page gives the pins, the operating conditions, every row per corner on the schematic and after extraction, the area, the loop gain at tt and at the corner of least phase margin, phase margin against CL, the 500-sample offset histogram, a picture of the layout and the paper's Table 2 beside this design's figures. It refuses, with the file and the reason, a report that is missing, garbled, short of a row or made from other files than those now built (its `inputs` hashes), and a study that is missing, ran on a changed work tree or comes from a commit outside the history of the one checked out. Magic writes the time into every GDS, so a GDS drawn again after the sign-off run never matches the report, and the sign-off must run again first.

## Cells

| cell | group | devices (W by L in um, all fingers of a device together) | pattern | ring |
|---|---|---|---|---|
| pair_nmos | input_pair | M1 (INP, drain A), M2 (INN, drain B), 156 by 1.25 each, sg13_hv_nmos | ABBABAAB over BAABABBA | p+ substrate tie, VSS |
| pair_pmos | p_sources | M10 (drain A), M11 (drain B), 120 by 2 each, sg13_hv_pmos | ABBABAAB | n+ well tie, VDD |
| array_nmos | tail | M9, 100 by 2 in 20 fingers, sg13_hv_nmos, not placed in the op-amp | one device | p+ substrate tie, VSS |
| n_bias | n_bias | MN0 (diode on NB), MN1 (drain PB), MN2 (drain PC), M9 (drain TAIL), ratio 2:2:1:10, MN2 10 by 2, sg13_hv_nmos | DDAADDDDBBDDDDCCDDDDBBDDDDAADD | p+ substrate tie, VSS |
| n_stack | n_stack | M3, M4 at 32 by 2.5 below M5, M6 at 86.4 by 0.5, sg13_hv_nmos | ABBABAAB in each row | p+ substrate tie, VSS |
| p_stack | p_stack | MP0, M10, M11 (1:5:5, MP0 20 by 2) below M7, M8 at 64 by 0.4, sg13_hv_pmos | BCCBCCBBBBAACCCCBBCBBC below, ABBABAAB above | n+ well tie, VDD |
| p_casc | p_casc | MP1 (the PC diode), MP2 (the current into NC, gate on PB), 1:2, MP1 4.4 by 2, sg13_hv_pmos | AABBAA | n+ well tie, VDD |
| n_casc | n_casc | MN3 at 2.8 by 3 in triode below the diode MN4 at 7.2 by 0.5 on NC, sg13_hv_nmos | one device in each of two rows | p+ substrate tie, VSS |

Sizes are in `cells/primitives.yaml`. The sign-off configuration `signoff/primitives.toml` includes the locked `signoff/primitives.limits.toml` and adds the project's own rows on the input pair's gate-source voltage difference over 40 mismatch samples at every corner: a sigma of at most 1.05 mV, the pair's share of the op-amp's offset budget, and a mean +- 3 sigma within +-3.15 mV. Two more rows hold the PMOS sources' current mismatch to their share of the budget. The mirror and stack cells have rows of their own: the ratio errors of n_bias (the tail M9 included) and of the 1:5:5 mirror in p_stack at equal drain voltages within +-0.5%, an output resistance of at least 2.6 Mohm for each stack, and the current mismatch of the PMOS sources in p_stack and of the NMOS mirror in n_stack against their shares of the offset budget.

## Sizing files

A sizing file names the kit and its cells. Each cell names a template, its ports, any inner nets (`nets`) and one group with its primitive, model, finger width and length in um, fingers per unit of ratio, pattern rows, ring net and devices. Each cell and each block maps its ports to roles (`roles`, each one of input, output, inout, supply and ground), which place the pins of its symbol; an unknown role, or a role for a net that is not a port, is refused. A set of two devices of equal ratio may leave out its pattern, which is then ABBABAAB in one row. A pattern row whose end dummies cannot load its set alike (one common net at both ends, or the same terminal of two members of equal ratio) is refused. A cascode stack adds its top row under keys of its own (`cascode_length`, `cascode_fingers`, `cascode_pattern`, `cascodes` and, where it differs, `cascode_finger_width`), with the pattern letters of each row starting at A. A mistake stops the run with the file, the key and the reason, and leaves earlier output in place:

    cells/primitives.yaml: cells.pair_nmos.groups.input_pair.length: 0.452 um is off the 5 nm grid

A block sizing file (`cells/opamp.yaml`) names the kit, the sizing file of its primitive cells (`primitives`, a path relative to the block file) and its blocks. Each block names the template `block`, its ports, its inner nets (`nets`) and its instances. An instance places one primitive cell and connects every port of it to a port or inner net of the block (`pins`, cell port to block net):

    instances:
      pair: {cell: pair_nmos, pins: {INP: INP, INN: INN, A: A, B: B, TAIL: TAIL, VSS: VSS}}
      bias: {cell: n_bias, pins: {NB: IREF, PB: PB, PC: PC, TAIL: TAIL, VSS: VSS}}

A block places each primitive cell once. Every inner net must reach two pins or more and every block port at least one, and the block's kit must be that of its primitive cells. The rendered block contains the subcircuit of every placed cell exactly as it is rendered alone, match line included, in instance order, followed by the block's own subcircuit of one X line per instance, so device paths such as `xpair.xm1` do not change. The block's own subcircuit contains nothing but these instances, and every device of a cell must be named by one of its groups, as a member or a dummy.

## Match lines

Each group is written into the rendered SPICE as one comment line, which ngspice, netgen and Magic ignore:

    * pieplace:match group=input_pair primitive=common_centroid_pair set=M1:1,M2:1 pattern=ABBABAAB/BAABABBA dummies=MD1_input_pair,MD2_input_pair,MD3_input_pair,MD4_input_pair ring=VSS

`set` repeats for every matched set of the group, as DEVICE:RATIO. Pattern letters name the members in order (A is the first member of the first set). Dummies are devices of the schematic, listed row by row, left end first, each with its gate and its outer side on the ring net and its drain on the net it shares with the first or last member of its row. A dummy is numbered within its group and carries the group's name (MD1_input_pair), so dummy names stay unique in a cell of several groups. The parser is strict: an unknown or repeated key, a malformed member, a stray `pieplace:` comment or a device named in two groups is an error with the file and line.

## Op-amp

The folded-cascode op-amp is signed off by `signoff/opamp.toml`, which includes the locked `signoff/opamp.limits.toml`. Sign-off runs DRC, LVS and extraction on the drawn block and holds every row to the extracted netlist at the five corners, and `make schematic-rows` holds the schematic to the binding rows. Its faults (B shorted to OUT, M2 drawn 20% narrower, one ring's straps removed, one ring's left straps stopped short of their spine) are entries of the same configuration. Its testbenches are in `benches/`: loop gain with a raw-data script (`benches/loop_post.py`), phase margin against load, offset over mismatch samples, supply current and output swing for the binding rows, and CMRR, PSRR from each supply, input-referred noise and slew rate for the stretch rows. `signoff sim signoff/opamp.toml BENCH --schematic` runs one of them, and the hand, headroom, fold, open-loop and operating-point benches, which read the schematic's device parameters and inner nodes or serve a study or a test, run only that way. `pieplace.analysis.hand` compares the paper's output-resistance formula with the `.ac` results of the hand bench.

The reference manual in `doc/` holds the primitive cells, the op-amp's design, the checkers and the design review table. The notes for developers cover the locked files and the pending list.
