Folded-cascode op-amp
=====================

The op-amp is the single-stage folded cascode of Fig. 4 of "A High Frequency Op-amp for High Speed Signal Processing" (Section 2), on the kit's 3.3 V devices. An NMOS input pair steers its tail current between the fold nodes A and B. PMOS sources feed both fold nodes, and the PMOS fold cascodes M7 and M8 carry the signal current down into an NMOS low-voltage cascode mirror. The mirror's output OUT is the only high-impedance node, so the load capacitance sets the dominant pole, and the phase margin rises with CL. Devices keep the paper's numbers, so the hand analysis reads as the paper's formula.

The schematic is made of the primitive cells only, each placed once. ``cells/opamp.yaml`` names the cells and their wiring, and ``make views`` renders ``build/spice/opamp.spice`` with every cell's subcircuit and match line. The top cell draws no device of its own, and no ideal element is part of it. ``make views`` also draws the block (``build/gds/opamp.gds``) and writes its LEF (``build/lef/opamp.lef``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 3.3 V
   * - VSS
     - supply
     - 0 V and the substrate
   * - INP, INN
     - input
     - differential input, common mode at VDD/2 in every testbench. INP is driven from a low-impedance source (an ideal source in the testbenches), because resistance in series with INP lowers the phase margin.
   * - OUT
     - output
     - single-ended output, CL = 2 pF in the testbenches
   * - IREF
     - input
     - 50 uA reference current, sourced from VDD into the block by the testbench

Cells and devices
-----------------

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Device
     - Role
     - W by L (um), fingers
     - Current (uA)
   * - pair
     - pair_nmos
     - M1, M2
     - input pair, gates INP and INN, drains A and B
     - 156 by 1.25, 24
     - 125 each
   * - bias
     - n_bias
     - MN0, MN1, MN2, M9
     - IREF diode, copy into the PMOS diode, copy into the PC diode, tail source
     - 20, 20, 10 and 100 by 2 (4, 4, 2 and 20 fingers)
     - 50, 50, 25, 250
   * - p_stack
     - p_stack
     - MP0, M10, M11
     - PMOS diode on PB, sources into A and B
     - 20, 100 and 100 by 2
     - 50, 250, 250
   * - p_stack
     - p_stack
     - M7, M8
     - fold cascodes, A to C and B to OUT
     - 64 by 0.4, 8
     - 125 each
   * - n_stack
     - n_stack
     - M3, M4
     - mirror, gates on C
     - 32 by 2.5, 8
     - 125 each
   * - n_stack
     - n_stack
     - M5, M6
     - mirror cascodes on NC, to C and to OUT
     - 86.4 by 0.5, 24
     - 125 each
   * - p_casc
     - p_casc
     - MP1, MP2
     - diode on PC, copy of MP0 into NC
     - 4.4 and 8.8 by 2
     - 26, 23
   * - n_casc
     - n_casc
     - MN3, MN4
     - device in triode below the diode on NC
     - 2.8 by 3 and 7.2 by 0.5
     - 23

Every bias voltage is made from IREF inside the block. MN0 takes the reference, and M9, in the same row of n_bias, copies it five times into the tail, so that the ratio bench and the layout checker of n_bias hold it. MN1 draws 50 uA out of MP0, which M10 and M11 copy five times. MN2 pulls 25 uA out of the diode MP1, whose gate is PC. MP2 feeds 23 uA into the stack of MN4 over MN3, whose common gate is NC. MN3 runs in triode, so NC sits one cascode gate-source voltage (MN4, at the 0.5 um length of M5) above a drop that tracks the saturation voltage of the mirror.

The dummies of each cell are part of the schematic and load their nets as drawn. An end dummy shares its inner diffusion with the finger beside it, so its drain is on that finger's net, and its gate, its outer side and its bulk are on the ring's net (VSS in an NMOS cell, VDD in a PMOS cell).

Sizing
------

The sizes were chosen in two rounds, each by running the testbenches of ``signoff/opamp.toml`` on the schematic, at the five corners of the specification, on copies of the project with one sizing changed at a time. The first round, on copies of commit 9c115e5 before the block was laid out, made the tables of the input pair, the cascodes and the mirror below. The second round, on copies of commit 4892df3, widened the pair to 156 by 1.25 um and shortened the cascodes M5 to M8 and MN4 so that the phase budget holds after extraction (section Sizing for the phase budget after extraction). Each table row names what was changed. Figures are the worst over the corners unless a corner is named.

Input pair
~~~~~~~~~~

The unity-gain frequency of the follower is close to gm1/(2 pi CL), with the input capacitance of INN added to CL. The phase margin is set by the fold nodes A and B and the mirror node C, and falls as the unity-gain frequency rises. gm1 varies by 1.4 times over the corners (from ss_hot to ff_cold), so the pair is sized for the unity-gain frequency target at ss_hot and the phase margin target at ff_cold. The tail carries 250 uA so that each input device stays above 100 uA. At fixed current the width and length of the pair set gm1, the pair's share of the offset and the drain and overlap capacitance on A and B, which the schematic carries through the kit's device model.

.. list-table::
   :header-rows: 1

   * - Pair (um)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
     - Swing (V)
     - Offset sigma, 40 samples (mV)
   * - 240 by 1 (the cell before this sizing)
     - 83.2 to 116.8
     - 58.7 at ff_cold
     - 1.776
     - 0.709
   * - 120 by 1.5
     - 59.9 to 83.2
     - 67.2
     - 1.731
     - 0.998
   * - 144 by 1.5
     - 62.4 to 86.3
     - 65.7
     - 1.741
     - 0.922
   * - 120 by 1.25
     - 65.8 to 91.9
     - 66.2
     - 1.738
     - 0.969
   * - 144 by 1.25 (chosen in the first round)
     - 68.5 to 95.3
     - 64.7
     - 1.748
     - 0.895
   * - 168 by 1.25
     - 70.6 to 98.1
     - 63.4
     - 1.755
     - 0.838

The 240 by 1 um pair puts 1.9 mS of gm1 behind 2 pF and misses the 60 deg row at ff_cold, with its own larger drain capacitance on A and B. A shorter pair gives more gm1 for the same gate area, so at the same offset share 144 by 1.25 um reached the unity-gain frequency target (65 MHz) at ss_hot while keeping 64.7 deg at ff_cold on the schematic. After extraction the 65 MHz fell short at ss_hot, and the second round took the pair to 156 by 1.25 um. The pair alone meets its row on the extracted cell (0.841 mV against 1.05 mV over 40 samples, sign-off run of ``signoff/primitives.toml`` on commit ff1edb1).

Cascodes and bias
~~~~~~~~~~~~~~~~~

The output swing is limited at the hot corners, where the saturation voltages of M11, M8, M6 and M4 add to 1.33 V at ss_hot (475, 237, 181 and 434 mV) against 0.96 V at ff_cold. The cascode gate voltages come from diodes inside the block, so they move with process and temperature. MP1 is sized so that M10 and M11 keep about 0.1 V above saturation at the cold corners, and the triode device MN3 so that M3 and M4 keep the same. The bench ``benches/headroom.sp`` prints each device's drain-source voltage less its saturation voltage at the follower's operating point:

.. list-table::
   :header-rows: 1

   * - Corner
     - M3, M4 (mV)
     - M5 (mV)
     - M10, M11 (mV)
     - M8 (mV)
     - PC (V)
     - NC (V)
     - Tail (uA)
   * - tt
     - 145, 156
     - 412
     - 149, 145
     - 908
     - 1.746
     - 1.335
     - 248.1
   * - ss_cold
     - 115, 124
     - 556
     - 127, 123
     - 994
     - 1.722
     - 1.349
     - 246.3
   * - ss_hot
     - 175, 185
     - 323
     - 160, 156
     - 783
     - 1.618
     - 1.480
     - 248.1
   * - ff_cold
     - 129, 140
     - 442
     - 147, 143
     - 986
     - 1.860
     - 1.225
     - 248.4
   * - ff_hot
     - 180, 193
     - 218
     - 178, 172
     - 781
     - 1.763
     - 1.341
     - 249.9

These are from ``signoff sim signoff/opamp.toml headroom --schematic`` on commit ff1edb1, which also prints the saturation voltages above and the currents of the bias branches (25.4 to 25.8 uA in MP1, 23.1 to 24.0 uA in MP2). The first round made the cascodes M7 and M8 80 by 0.5 um and M5 and M6 120 by 0.7 um, wider than the cells drew them before, because their saturation voltages come off the swing. The second round shortened them to 64 by 0.4 and 86.4 by 0.5 um at about the same saturation voltage, for less capacitance on the fold nodes and on C (section Sizing for the phase budget after extraction). The bias diodes' voltages rise with temperature faster than the saturation voltages they track, so the hot corners keep more headroom than they need, and the swing there falls short of the budget's 1.8 V target. The attempts, each on a copy of commit 9c115e5:

.. list-table::
   :header-rows: 1

   * - Change
     - Swing at ss_hot (V)
     - Phase margin (deg)
     - Result
   * - M7, M8 at 40 by 0.7 and M5, M6 at 40 by 0.7 um, as the cells were drawn before
     - 1.596
     - 63.2
     - misses the 1.6 V row
   * - as chosen in the first round
     - 1.748
     - 64.7
     - meets the row, 0.05 V short of the target
   * - M3, M4 at 40 by 2 um, as the cell was drawn before
     - 1.764
     - 66.4
     - the mirror misses its mismatch row (below)
   * - MN3 fingers 0.75 um and MP1, MP2 fingers 2.3 um, for less headroom
     - 1.758
     - 64.6
     - 10 mV gained for about 25 mV less headroom at the cold corners

The design as it stands gives 1.740 V at ss_hot and 1.768 V at ff_hot (``make schematic-rows`` on commit ff1edb1). Reaching 1.8 V at ss_hot needs cascode bias voltages whose temperature coefficient follows the saturation voltages, or sources with a lower saturation voltage (wider M10 and M11 at 2 um, which adds drain capacitance on A and B). ``pieplace:opamp:swing_target`` in ``signoff/pending`` holds it.

Mirror
~~~~~~

M3 and M4 carry the largest share of the offset after the pair. At 40 by 2 um the mirror's own rows failed on the extracted n_stack: ``signoff run signoff/primitives.toml --only spec`` on a copy of commit 9c115e5 with n_stack at 40 by 2 um gave a sigma of 0.714% against 0.7% and a mean +- 3 sigma of 2.17% against +-2.1% at ff_cold. At 32 by 2.5 um the same rows read 0.521% and -1.56% in the sign-off run on commit 9c115e5, and ``signoff sim signoff/primitives.toml n_stack_mismatch --corner ff_cold --samples 300`` on that commit gave 0.614% and -1.94%. With the cascodes M5 and M6 at 86.4 by 0.5 um and the end dummies of commit 6d09621, the sign-off run of ``signoff/primitives.toml`` on commit ff1edb1 gives 0.595% and 1.79% at ff_cold over 40 samples, and the same 300-sample command on commit ff1edb1 gave 0.554% and 1.68%. A longer mirror lowers its pole at C, and the narrower device keeps the gate capacitance down, which costs 1.7 deg of phase margin at ff_cold against 40 by 2 um.

Phase margin and the fold nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic the non-dominant poles take 22.7 to 23.8 deg at the unity-gain frequency (90 deg less the phase margin, ``make schematic-rows`` on commit ff1edb1), within the budget's 27 deg. The bench ``benches/fold.sp`` adds capacitance on A and on B of the follower and measures the phase margin again (``signoff sim signoff/opamp.toml fold --schematic`` on commit ff1edb1):

.. list-table::
   :header-rows: 1

   * - Added on A and on B
     - tt (deg)
     - ss_cold (deg)
     - ss_hot (deg)
     - ff_cold (deg)
     - ff_hot (deg)
   * - 0 fF
     - 66.7
     - 66.8
     - 67.3
     - 66.2
     - 66.7
   * - 100 fF
     - 64.6
     - 64.7
     - 65.3
     - 64.1
     - 64.7
   * - 200 fF
     - 62.6
     - 62.7
     - 63.4
     - 62.1
     - 62.7

Each 100 fF on both fold nodes costs about 2 deg. The extracted block adds 137 fF of wiring capacitance on A, 134 fF on B and 121 fF on C (section Results after extraction), so the schematic needs about 3 deg above the 63 deg target for the target to hold after extraction. The second round of sizing below was run for that.

Sizing for the phase budget after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off run on commit a2eef1f met every binding row after extraction, but the phase margin fell to 61.0 deg at ff_cold and the unity-gain frequency to 63.9 MHz at ss_hot, short of the budget's 63 deg and 65 MHz. Two causes were taken apart on copies of commit 4892df3. First, an end dummy whose outer side sat on the net of the finger beside it gave Magic's extraction a junction area on the fold nodes that the drawing does not have (about 30 fF on A and on B). With the outer side, the gate and the bulk of each end dummy on the ring's net, the extracted junction area of every signal net equals the drawn one, and on the extracted copy with the sizes and routing of commit 4892df3 the phase margin rose to 62.62 deg at tt, 63.10 deg at ss_hot and 62.23 deg at ff_cold, with 64.06 MHz at ss_hot. Second, the cascodes were longer than their saturation voltage needed, and their gate and drain capacitance sits on A, B and C. The attempts on the schematic, each on a copy of commit 4892df3 with ``signoff sim signoff/opamp.toml BENCH --schematic`` at the five corners:

.. list-table::
   :header-rows: 1

   * - Change
     - Phase margin at ff_cold (deg)
     - Unity-gain frequency at ss_hot (MHz)
     - Swing at ss_hot (V)
   * - none (commit 4892df3)
     - 64.67
     - 68.51
     - 1.748
   * - M7 and M8 at 64 by 0.4 um
     - 65.81
     - 68.93
     - 1.736
   * - M5 and M6 at 86.4 by 0.5 um
     - 65.48
     - 68.88
     - 1.746
   * - the pair at 168 by 1.25 um
     - 63.37
     - 70.64
     - 1.755
   * - M10 and M11 at six times MP0 (300 uA each)
     - 66.55
     - 69.17
     - 1.636
   * - the pair at 156 by 1.25 um, M7 and M8 at 64 by 0.4 um, M5 and M6 at 86.4 by 0.5 um and MN4 at 0.5 um (chosen)
     - 65.96
     - 70.46
     - 1.740

Shorter cascodes give back about 1 deg each, which pays for a wider pair and its higher gm1 at ss_hot. More current in the sources gives the most phase margin but takes the swing to 1.636 V, the gain to 67.47 dB and the supply current to 0.762 mA, so it was not taken. MN4 follows M5 and M6 to 0.5 um so that NC still tracks their gate-source voltage. The shorter cascodes lower the DC gain from 73.67 to 70.52 dB at ss_hot, 10.5 dB above the row. With the end dummies of commit 6d09621 as well, the committed design gives 66.21 deg at ff_cold and 70.46 MHz at ss_hot on the schematic (``make schematic-rows`` on commit ff1edb1), and after extraction 63.43 deg at ff_cold and 66.23 MHz at ss_hot (``signoff run signoff/opamp.toml`` on commit ff1edb1), so both targets of the budget hold.

Layout
------

``pieplace.layout.block`` reads the rendered SPICE of the block, its instances and match lines, and writes the Magic Tcl of ``opamp``. Every group is drawn again as a subcell named ``opamp_GROUP`` by the same group writer as in the primitive cells, so the block holds no device of its own and every group keeps its ring. The subcells stand in one column, each centred on the vertical axis through the centre of the input pair's ring, from the top: p_stack, the input pair, n_stack, n_bias, n_casc and p_casc. Neighbouring groups stand 4 um apart, or further where one of them holds metal of the fold nodes A and B. Magic's extraction in the kit counts coupling to a neighbour up to 8 um sideways (its side halo), so a group closer than that to the fold-node metal shields one partner more than the other. p_stack and n_stack therefore stand 6.05 um from the input pair.

Each net that two groups share, and each port, gets a pad in every group that carries it. A pad is a stack of vias on a source or drain bus of the net (Metal2) or on a gate strap (Metal1), up to Metal4, at a place along the bus or strap that keeps its landings clear of the group's own Metal2 and Metal3 and its vias clear of the group's vias. A Metal4 branch runs from the pad to a Metal5 trunk of the net. On the nets that carry the signal (the ports and the partner nets, with C and OUT) each via of the stack is an array of 3 by 3 cuts, and the branches and trunks are 1.12 um wide, which holds such an array with its end caps. Via1 on a gate strap is a row of six cuts along the strap, because the strap is one cut high, and the Metal2 landing above it reaches away from the row. Via2 on a bus takes as many rows of cuts as the bus holds. Where no array fits, the pad takes 2 by 2 cuts or a single cut. The bias nets (PB, PC, NC and TAIL) carry no signal and take single cuts, which leaves the arrays their room. The kit's extraction gives every cut of Via1 to Via4 9 ohm, so a stack of single cuts adds 36 ohm to a net. Section Phase margin with wire resistance gives what the arrays are worth.

The ports' trunks run beside the column. INP and INN stand on opposite sides at mirrored places, IREF, PB, PC, TAIL and NC alternate, and C and OUT run side by side on the right, outermost, with OUT outside, because a mirror's input and output are not alike (C is a gate net, OUT is not). Each pad is taken as near its trunk's side as the group allows. The input pair's pads of INP and INN stand at mirrored places about the axis, with the same vias. Each of INP and INN has a gate strap on both rows of the pair, and each strap gets its own pad and branch, at mirrored places again, so that neither strap is fed only through the group's Metal2 riser.

The fold nodes A and B are nets inside the block, and their trunks run straight down over the column, 3 um left and right of the axis, from the input pair to p_stack. Their pads stand directly under the trunks at mirrored places. Of the mirrored pairs of places, the one taken lies symmetric about the middle of the rows it takes, as the pair's second row is its first turned half round, so that A's pad on one row answers B's on the other. The pads of A and B on p_stack and on the input pair are not as far apart in height, so the shorter path takes a hairpin. Its branch runs on in Metal4 under its own trunk, away from the other group, and lands there. On commit 82f0d3e both paths from pad to pad are 24.65 um, B's with a hairpin of 2.84 um at the input pair, where the pads alone leave them 5.68 um apart. The branches of other nets keep 5 um clear of the fold nodes' branches where they can, and the ring straps 1.5 um, so that neither partner has a neighbour that the other lacks. ``tests/test_block_layout.py`` holds the stretches within 0.1 um, the hairpin under the shorter trunk in either order, and the via arrays, strap rows and fed straps of the input gates.

VSS runs on Metal2 spines on both sides of the column and a rail below it, and VDD on Metal3 spines further out and a rail above it. The spines and rails are 2 um wide. Every ring is strapped to its spines by three Metal1 straps on each side, at even spacing along the side, each landing on its spine with a row of four cuts. VDD and VSS are labelled on their rails only. Magic joins every substrate tie through the substrate, so LVS can't see a missing strap. ``make check`` therefore checks the block as one cell, with every group subcell held to the four invariants, and counts the top cell's Metal1 straps that leave each ring on each side, at least two on the left and two on the right. It prints, for example::

    opamp input_pair straps: pass (left 3, right 3, bottom 0, top 0)

Nets inside one group (X3 and X4 in n_stack, NY in n_casc) are labelled on the group's own metal in the top cell, as in a cell, and a finger in a group's subcell is mapped to that group's devices first, because dummies with the same nets sit in several groups. The ports are labelled on their trunks and rails in the schematic's order. ``tests/test_block_layout.py`` also holds the column, the centring on the axis, the subcell names, the mirrored partner trunks, C and OUT side by side, the labels and the three straps on each side of each ring, and refuses a group the column has no place for.

The block's faults are patches in ``tests/faults`` and entries of ``signoff/opamp.toml``. ``tests/test_block_layout.py`` applies each to a copy and shows that the copy renders and writes its block.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
     - Must fail
   * - ``short_b_out``
     - the first Metal4 branch of B runs on to the trunk of OUT and lands on it
     - LVS
   * - ``narrow_m2``
     - M2 written 20% narrower by the renderer after planning, and drawn with the top fifth of its diffusion left out under every gate
     - the mean +- 3 sigma offset row after extraction, and as ``narrow_m2_schematic`` the schematic checker (one finger width per set)
   * - ``opamp_ring_straps``
     - the ring of n_stack drawn without its straps
     - the layout checker's strap count (and its ring rule, since the tie then reaches no labelled net)
   * - ``opamp_straps_short``
     - the left straps of the input pair's ring end 2 um short of the VSS spine, with no via to it
     - the layout checker's strap count

Partners wired alike
~~~~~~~~~~~~~~~~~~~~

The plan asks that each partner net couple to each rail within 2% of its partner. ``make coupling`` sums every capacitor between a partner net and a rail in the extracted op-amp of the last sign-off run and fails above 2% (Checkers, section Coupling to the rails). On commit ff1edb1 A coupled 33.98 fF to VDD and B 31.62 fF (7.5%), A 5.89 fF and B 5.69 fF to VSS (3.5%), and X3 25.78 fF and X4 24.96 fF to VSS (3.3%). Each attempt below was extracted by the op-amp's sign-off on a working copy, with the couplings summed as ``make coupling`` sums them, except the last, which is the run of ``make test`` on commit 82f0d3e.

.. list-table::
   :header-rows: 1

   * - Attempt
     - A and B to VDD (fF)
     - A and B to VSS (fF)
     - X3 and X4 to VSS (fF)
   * - none (commit ff1edb1)
     - 33.98, 31.62 (7.5%)
     - 5.89, 5.69 (3.5%)
     - 25.78, 24.96 (3.3%)
   * - p_stack's bottom row BCCBCCBBBBAACCCCBBCBBC and partner risers over the same heights (commit 4a5123e), the trunks of A and B beside the column, PB's trunk moved off A's side
     - not recorded
     - 6.72, 6.23 (7.9%)
     - not recorded
   * - the pads of A and B on the input pair at places symmetric about the middle of its rows
     - not recorded
     - 6.57, 6.40 (2.6%)
     - not recorded
   * - the trunks of A and B over the column, 3 um either side of the axis, with the pads under them
     - not recorded
     - 4.19, 4.47 (6.5%)
     - not recorded
   * - p_stack and n_stack 6.05 um from the input pair, beyond the side halo (commit 48b423c)
     - not recorded
     - 0.25%
     - not recorded
   * - via arrays, wide trunks and 2 um spines (commit 82f0d3e, ``make test``)
     - 35.023, 35.016 (0.02%)
     - 4.721, 4.746 (0.52%)
     - 25.603, 25.603 (0.00%)

The bottom row of p_stack was its own mirror image (BBCCBBCCBCAACBCCBBCCBB), so a mirror mapped M10 onto M10, and A and B saw different neighbours. The new row is the mirror image of itself with M10 and M11 swapped, keeps an exact geometric centroid of M10, M11 and MP0, and ends on the drains A and B. A first candidate of that kind, BBACCCCBBCCBBCCBBBBACC, is centred by finger count, but the layout checker's centroid rule failed the drawn row, so it was not taken. With the new row p_stack alone couples A and B alike to VDD (34.62 fF each in the sign-off run of ``signoff/primitives.toml`` in the run of ``make test`` on commit 82f0d3e), and the Metal3 risers of the partner buses now span the same heights, which made X3 and X4 alike. The block's routing then decided the coupling to VSS. Side trunks pass the VSS spines and the rings' straps at unlike places, and over the column the groups next to the input pair shielded A in one row and B in the other, because they stood within the 8 um side halo of the extraction. Placing them beyond it left the difference at 0.25%, and the arrays of commit 82f0d3e at 0.52%.

Phase margin with wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/opamp.toml`` extracts capacitance only, as the run notes. Its ``[vars]`` entry ``parasitics`` is ``c`` by default, and ``signoff run signoff/opamp.toml -D parasitics=rc`` extracts the wires' resistance too. ``make opamp-rc`` runs that sign-off whole into ``build/opamp_rc``, outside ``make test``, and then the study of ``python -m pieplace.analysis.shorted``, which runs the loop bench again on copies of the extracted netlist with each net's resistors shorted in turn, at ff_cold, tt and ss_hot. What a net's resistance costs is the phase margin that its copy gains. The study also gives each net's resistance between two sets of terminals, with the ends of each set tied together (tied) and to the farthest end alone (farthest). Its unshorted copy must give signoff's own phase margin within 0.005 deg, or the study fails.

The design target of the budget is 63 deg after extraction at every corner. Each attempt below ran ``signoff sim signoff/opamp.toml loop -D parasitics=rc`` at the five corners, the first on commit 96a2af8 and the others on working copies of it, each adding to the one before. The last row is ``make opamp-rc`` on commit 82f0d3e, whose layout is that of the last working copy.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt (deg)
     - ss_cold (deg)
     - ss_hot (deg)
     - ff_cold (deg)
     - ff_hot (deg)
   * - single cuts and 0.3 um trunks and branches (commit 96a2af8)
     - 62.22
     - 62.21
     - 62.94
     - 61.67
     - 62.43
   * - arrays of 3 by 3 cuts on the pads of the signal nets, trunks and their branches 1.12 um wide
     - 63.15
     - 63.22
     - 63.67
     - 62.76
     - 63.22
   * - each gate strap of INP and INN fed by a pad of its own, with Via1 a row of six cuts and the landing reaching away from the row
     - 63.34
     - 63.43
     - 63.83
     - 62.99
     - 63.39
   * - the ring straps landing on the spines with rows of two cuts
     - 63.34
     - 63.44
     - 63.83
     - 63.00
     - 63.39
   * - the spines 2 um wide, with rows of four cuts
     - 63.36
     - 63.45
     - 63.84
     - 63.02
     - 63.40
   * - the same, ``make opamp-rc`` on commit 82f0d3e
     - 63.36
     - 63.45
     - 63.84
     - 63.01
     - 63.40

The study was run on the loop runs of commit 96a2af8 at ff_cold, where the margin is least, with the study's script of commit 82f0d3e. Shorting INN gave back 0.72 deg, INP 0.39, B 0.19, A 0.16, VSS 0.09, OUT 0.08 and C 0.04, and shorting TAIL cost 0.02 deg. The gains of all fifteen nets add up to 1.64 deg. INN reached the gates of M2 through 49.9 ohm from its port, tied, and 45.7 ohm of it lay between the port and the pad's strap. By hand, that piece holds four single cuts of 9 ohm and a Metal4 branch of 26.2 um at 0.3 um (87 squares of 0.088 ohm, 7.7 ohm), with up to 16.2 um of the 0.3 um trunk besides (up to 4.8 ohm), so 43.7 to 48.5 ohm. The fold nodes ran 64 ohm from the drains of the pair to the cascodes' sources, 27 ohm of it in each pad's stack. The arrays of nine cuts took most of it out, and the rows of six cuts on the gate straps and the second pad of each input gate took the inputs down to 6.0 ohm tied. The last 0.02 deg came from the VSS path to the mirror's sources, through the spines.

``make opamp-rc`` on commit 82f0d3e, which took close to two hours on 8 cores shared with other runs, ran the same study at three corners. What each net's resistance still costs:

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Tied (ohm)
     - Farthest (ohm)
     - ff_cold (deg)
     - tt (deg)
     - ss_hot (deg)
   * - none shorted (phase margin)
     -
     -
     -
     - 63.013
     - 63.357
     - 63.838
   * - INN
     - port, gates
     - 5.99
     - 37.9
     - 0.094
     - 0.080
     - 0.063
   * - VSS
     - port, sources of the devices gated by C, IREF and NC
     - 3.94
     - 34.5
     - 0.072
     - 0.063
     - 0.051
   * - INP
     - port, gates
     - 6.02
     - 38.6
     - 0.051
     - 0.041
     - 0.031
   * - B
     - drains of M2, sources of M8
     - 10.94
     - 14.0
     - 0.036
     - 0.032
     - 0.027
   * - A
     - drains of M1, sources of M7
     - 11.52
     - 14.6
     - 0.030
     - 0.026
     - 0.021
   * - C
     - drain of M5, gates of M3 and M4
     - 29.52
     - 41.1
     - 0.024
     - 0.022
     - 0.018
   * - OUT
     - port, drains of M6 and M8
     - 4.66
     - 21.5
     - 0.014
     - 0.013
     - 0.011
   * - TAIL
     - sources of M1 and M2, drain of M9
     - 76.32
     - 101
     - -0.019
     - -0.018
     - -0.018

The other nets (PB, PC, NC, IREF, X3, X4 and VDD) move the margin by less than 0.01 deg. The gains add up to the 0.20 to 0.30 deg between the two sign-offs. What is left lies mostly in the gate straps of the input pair (the farthest gate stands 38 ohm from its port, behind the strap and its contact) and in the rails, so a further step would double the pair's gate straps in Metal2 or widen the spines again. The target holds at every corner, so neither was taken.

The sign-off with resistance in ``make opamp-rc`` on commit 82f0d3e passed every row, binding and stretch, at the five corners, with the faults caught as in the run of ``make test``. Its spec check took 3337 s and its faults check 2638 s, against 300 s and 274 s for capacitance only, mostly in the slew transients and in the offset samples of ``narrow_m2``. Its binding figures stand below beside those of the capacitance-only sign-off in the run of ``make test`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - DC gain (dB), capacitance only
     - 72.04
     - 72.18
     - 70.52
     - 73.40
     - 71.45
   * - DC gain (dB), with resistance
     - 72.02
     - 72.15
     - 70.51
     - 73.37
     - 71.45
   * - Unity-gain frequency (MHz), capacitance only
     - 80.28
     - 87.32
     - 65.56
     - 91.51
     - 68.61
   * - Unity-gain frequency (MHz), with resistance
     - 80.15
     - 87.15
     - 65.46
     - 91.34
     - 68.51
   * - Phase margin (deg), capacitance only
     - 63.61
     - 63.73
     - 64.04
     - 63.31
     - 63.62
   * - Phase margin (deg), with resistance
     - 63.36
     - 63.45
     - 63.84
     - 63.01
     - 63.40
   * - Offset sigma, 40 samples (mV), capacitance only
     - 0.860
     - 0.861
     - 0.867
     - 0.861
     - 0.866
   * - Offset sigma, 40 samples (mV), with resistance
     - 0.860
     - 0.861
     - 0.867
     - 0.861
     - 0.866
   * - Offset mean - 3 sigma, mean + 3 sigma (mV), capacitance only
     - -2.58, 2.58
     - -2.57, 2.60
     - -2.61, 2.59
     - -2.58, 2.59
     - -2.63, 2.57
   * - Offset mean - 3 sigma, mean + 3 sigma (mV), with resistance
     - -2.58, 2.58
     - -2.57, 2.60
     - -2.61, 2.59
     - -2.58, 2.59
     - -2.63, 2.57
   * - Supply current (mA), capacitance only
     - 0.662
     - 0.661
     - 0.658
     - 0.667
     - 0.663
   * - Supply current (mA), with resistance
     - 0.662
     - 0.660
     - 0.657
     - 0.667
     - 0.663
   * - Output swing (V), capacitance only
     - 1.994
     - 2.137
     - 1.740
     - 2.148
     - 1.768
   * - Output swing (V), with resistance
     - 1.983
     - 2.125
     - 1.729
     - 2.137
     - 1.756
   * - Phase margin at 5 pF less at 1 pF (deg), capacitance only
     - 22.33
     - 22.56
     - 21.82
     - 22.64
     - 21.89
   * - Phase margin at 5 pF less at 1 pF (deg), with resistance
     - 22.53
     - 22.79
     - 21.98
     - 22.87
     - 22.06
   * - Slew rate, the lesser edge (V/us), capacitance only
     - 92.7
     - 91.8
     - 92.2
     - 93.0
     - 93.4
   * - Slew rate, the lesser edge (V/us), with resistance
     - 92.5
     - 91.5
     - 91.9
     - 92.8
     - 93.2

The resistance costs 0.20 to 0.30 deg of phase margin and 0.10 to 0.17 MHz of unity-gain frequency, so both targets of the budget hold with it (63.01 deg at ff_cold, 65.46 MHz at ss_hot). The output swing loses 11 to 12 mV and the slew rate 0.2 V/us.

Results on the schematic
------------------------

``make schematic-rows`` on commit ff1edb1 met every binding row on the schematic at every corner. Since the layout exists, ``signoff run signoff/opamp.toml`` judges the rows on the extracted netlist only (section Results after extraction). Per corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - DC gain (dB)
     - 60
     - 72.0
     - 72.2
     - 70.5
     - 73.4
     - 71.5
   * - Unity-gain frequency (MHz)
     - 50
     - 86.1
     - 93.7
     - 70.5
     - 98.0
     - 73.5
   * - Same from the raw data (MHz)
     - 50
     - 86.1
     - 93.7
     - 70.4
     - 98.0
     - 73.5
   * - Phase margin (deg)
     - 60
     - 66.7
     - 66.8
     - 67.3
     - 66.2
     - 66.7
   * - Supply current (mA)
     - 2
     - 0.662
     - 0.661
     - 0.658
     - 0.667
     - 0.663
   * - Output swing (V)
     - 1.6
     - 1.994
     - 2.136
     - 1.740
     - 2.148
     - 1.768
   * - Phase margin at 5 pF less at 1 pF (deg)
     - 0
     - 21.2
     - 21.4
     - 20.6
     - 21.6
     - 20.8

The phase margin from the raw data agrees with the ``.meas`` figure to 0.001 deg at every corner, and the unity-gain frequency within 0.03%. The supply current includes the reference. The swing runs from 0.71 V to 2.45 V at ss_hot and from 0.50 V to 2.65 V at ff_cold.

Stretch rows
~~~~~~~~~~~~

The stretch rows gate nothing. ``signoff run signoff/opamp.toml`` measures them on the extracted netlist (section Results after extraction), and ``signoff sim signoff/opamp.toml BENCH --schematic`` for the cmrr, psrr, noise and slew benches on commit ff1edb1 gave the figures of the schematic below. All are met:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Paper, Table 2
   * - CMRR at 10 Hz (dB)
     - 71
     - 110.7
     - 108.4
     - 108.9
     - 119.0
     - 115.2
     - 71
   * - PSRR from VDD at 10 Hz (dB)
     - 70
     - 99.0
     - 101.4
     - 94.2
     - 101.5
     - 94.7
     - 74
   * - PSRR from VSS at 10 Hz (dB)
     - 70
     - 72.5
     - 72.6
     - 71.2
     - 73.8
     - 72.1
     - 77
   * - Input noise at 1 MHz (nV/rtHz)
     - 20
     - 6.97
     - 6.02
     - 8.88
     - 5.77
     - 8.53
     - 38 at 300 MHz
   * - Slew rate, rising (V/us)
     - 50, the lesser edge
     - 115.5
     - 117.4
     - 112.5
     - 116.9
     - 112.0
     - 270 at 1 pF
   * - Slew rate, falling (V/us)
     - 50, the lesser edge
     - 101.7
     - 100.6
     - 101.0
     - 102.0
     - 102.5
     - 

The schematic has no mismatch in these runs, so CMRR is set only by the asymmetry of the mirror load, and a mismatched op-amp will read lower. PSRR from VSS is the least margin of the four rejections. VSS is the source of the mirror M3 and M4 and the bulk of every NMOS device, and the cascode mirror carries a VSS step to OUT with a gain near 1 (``a_vss_db`` of -0.50 dB at tt from ``benches/openloop.sp`` on commit ff1edb1), so the rejection is about the open-loop gain. Both slew edges are set by the 250 uA of the tail, which is also the current of each PMOS source, so each edge can take the whole tail current into CL. On the rise M2 turns off and M8 carries all of I11 into OUT, while the mirror output falls to I10 less the tail. On the fall M1 turns off and the mirror pulls I10 out of OUT while M8 carries I11 less the tail. Both edges read below the 124 V/us that the tail current gives into CL alone, because OUT carries the drain capacitance of M6 and M8 as well, and on the fall the tail node follows OUT down and takes part of the tail current.

``tests/test_opamp_stretch.py`` compares each of these figures at tt with a second figure. The figures below are from the runs of ``signoff sim ... --schematic`` on commit ff1edb1 named above, with ``benches/stretch_op.sp`` and ``benches/openloop.sp`` run the same way:

.. list-table::
   :header-rows: 1

   * - Figure
     - Second figure
     - Hand or second run
     - Bench
     - Held within
   * - Slew rate, rising (V/us)
     - (I11 - max(0, I10 - I9))/CL, from ``benches/stretch_op.sp``
     - 124.0
     - 115.5
     - 1.3 times
   * - Slew rate, falling (V/us)
     - (I10 - max(0, I11 - I9))/CL
     - 124.1
     - 101.7
     - 1.3 times
   * - Input noise (nV/rtHz)
     - 2 (4kT gamma/gm1)(1 + gm10/gm1 + gm3/gm1), gamma = 2/3
     - 5.41
     - 6.97
     - 1.4 times
   * - CMRR (dB)
     - a_dm_db - a_cm_db of ``benches/openloop.sp``
     - 110.66
     - 110.66
     - 1 dB
   * - PSRR from VDD (dB)
     - a_dm_db - a_vdd_db
     - 99.05
     - 99.05
     - 1 dB
   * - PSRR from VSS (dB)
     - a_dm_db - a_vss_db
     - 72.54
     - 72.54
     - 1 dB

The noise sum leaves out flicker noise and the model's excess channel noise, which put the simulated density 1.29 times over it. At tt the sources match to 0.02%, so both slew edges have the same hand figure, and a rising edge reported as falling would not show against it. The stand-in cells catch that case instead: a current-limited output into 2 pF at 80 and 40 V/us, in both orders, an exponential edge that reads differently at other levels than 20% and 80%, cases at 50.5 and 49.5 V/us, and an output that never reaches the upper level, which must fail the run. Resistors of known thermal noise in series with the inputs give 19.90 and 20.10 nV/rtHz, either side of the row, and linear stand-ins whose VDD and VSS gains differ by 40 dB show a swapped supply in both orders.

Offset
~~~~~~

The offset bench runs the follower at DC with one mismatch sample per run. Over 40 samples on the schematic (``make schematic-rows`` on commit ff1edb1) the sigma was 0.792 to 0.864 mV and the mean +- 3 sigma reached -2.73 mV (ss_hot), against limits of 2 mV and +-6 mV. With 500 samples the sigma is 0.989 mV at tt and 1.024 mV at ss_hot, with means of -0.21 and -0.23 mV, inside the budget's 1.4 mV and 0.5 mV (``make offset-500`` on commit 6d09621, whose design is that of commit ff1edb1). The 40 fixed seeds read lower than 500, as they do for the pair alone.

The shares of the budget were worked out again for the smaller gm1. ``benches/stretch_op.sp`` on commit ff1edb1 gives gm1 from 1.198 mS (ss_hot) to 1.680 mS (ff_cold). At ss_hot, 0.6 mV at the input is 0.29% of the sources' 250 uA and 0.58% of the mirror's 125 uA. The extracted cells read 0.171% for the sources and 0.595% for the mirror over 40 samples (worst corner ff_cold, where the mirror's share is 0.81%; sign-off run of ``signoff/primitives.toml`` on commit ff1edb1), so both stay within their shares, and the project's rows on the cells keep their limits.

``make offset-500`` runs the offset bench with 500 samples at tt and ss_hot and writes the page "Op-amp input offset over 500 samples" with the run's commit. Its run on commit 6d09621 is the one quoted above, and the hand estimate from the kit's mismatch parameters and the gm ratios of the pair, the sources and the mirror lies within 3% of both corners (1.002 mV at tt, 1.054 mV at ss_hot). At the input the pair gives 0.77 mV at tt, the sources 0.45 mV and the mirror 0.46 mV, so the sources and the mirror each stay within their 0.6 mV share.

Trend against the load
~~~~~~~~~~~~~~~~~~~~~~

The trend bench runs the loop at CL = 1, 2 and 5 pF for the binding row, and ``benches/trend_wide.sp`` runs the same probe at 0.5, 1, 2, 5 and 10 pF for the study. ``make trend`` runs the wide bench at every corner through ``signoff sim signoff/opamp.toml trend_wide --schematic``, picks the corner with the least phase margin at 2 pF (ff_cold), and writes the table below and a plot of phase margin and unity-gain frequency against CL (``build/trend/trend.png``). The figures are from ``make trend`` on commit ff1edb1. Each cell gives the phase margin and the unity-gain frequency.

.. list-table::
   :header-rows: 1

   * - CL (pF)
     - tt (deg, MHz)
     - ff_cold (deg, MHz)
     - Paper, Table 2 (deg, MHz)
   * - 0.5
     - 49.2, 182.6
     - 48.3, 206.6
     -
   * - 1
     - 57.0, 132.8
     - 56.3, 150.7
     - 66, 300
   * - 2
     - 66.7, 86.1
     - 66.2, 98.0
     - 76, 170
   * - 5
     - 78.2, 41.3
     - 77.9, 47.1
     - 84, 70
   * - 10
     - 83.7, 21.9
     - 83.5, 25.0
     -

Phase margin rises with load at every corner (``make trend`` checks each), at tt and ff_cold from 49.2 and 48.3 deg at 0.5 pF to 83.7 and 83.5 deg at 10 pF, and the unity-gain frequency falls nearly as 1/CL above 2 pF. This is the behaviour that the paper describes for Fig. 5 of "A High Frequency Op-amp for High Speed Signal Processing" (Section 2): the load sets the dominant pole at OUT, so a larger CL moves the unity-gain frequency away from the fold-node and mirror poles, unlike a two-stage op-amp, whose load sets its non-dominant pole. The figure itself is missing from the copy of the paper, so only its caption and text are compared. The paper's Table 2 gives 66, 76 and 84 deg at 1, 2 and 5 pF with 300, 170 and 70 MHz, which is 9, 9 and 6 deg more than this design at tt and 1.7 to 2.3 times its unity-gain frequency. Its 1.2 um devices run at +-5 V with 350 um wide input devices, and its power is 26 mW against 2.2 mW here. The rise from 1 to 5 pF is 18 deg in the paper and 21 deg here, because this design's margin at 1 pF is lower. The paper's figures are compared only and are never limits.

Schematic rows in make test
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the layout exists, ``signoff run`` judges the binding rows on the extracted netlist only, so ``make schematic-rows`` holds the schematic to them as well. It runs ``signoff sim signoff/opamp.toml BENCH --schematic`` for the loop, trend, supply and swing benches at the five corners and the offset bench with ``--samples 40``, each with ``--out build/schematic_rows/BENCH`` so that another run of the same bench can neither block nor empty it. ``python -m pieplace.check.values signoff/opamp.limits.toml FILE...`` then reads the ``[[spec]]`` rows of the locked limits and the ``spec/values.csv`` of each run, and holds the worst figure of every binding row over its corners to the row's minimum and maximum. A row missing at one of its corners fails, as does a values file that is missing, empty or garbled, or a line whose row, corner, unit or sample count does not match the limits. The target runs in ``make test``. On commit ff1edb1 with a clean work tree, every binding row held with the figures below, which are those of the table above:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - dc_gain
     - at least 60 dB
     - 70.52
     - ss_hot
   * - ugf
     - at least 50 MHz
     - 70.46
     - ss_hot
   * - ugf_raw
     - at least 50 MHz
     - 70.44
     - ss_hot
   * - phase_margin
     - at least 60 deg
     - 66.21
     - ff_cold
   * - phase_margin_raw
     - at least 60 deg
     - 66.21
     - ff_cold
   * - offset_sigma
     - at most 2 mV
     - 0.864
     - ss_hot
   * - offset_3sigma
     - -6 to 6 mV
     - -2.733
     - ss_hot
   * - supply_current
     - at most 2 mA
     - 0.667
     - ff_cold
   * - output_swing
     - at least 1.6 V
     - 1.740
     - ss_hot
   * - pm_rise
     - at least 0 deg
     - 20.64
     - ss_hot

Results after extraction
------------------------

``signoff run signoff/opamp.toml`` on commit 82f0d3e, run by ``make test`` in a clean clone, ended in SIGNOFF PASS. The block has no DRC violation in the kit's deck, its 39 devices and 6 ports match in LVS, its LEF is 112.18 by 110.6 um, and every binding row holds on the extracted netlist at the five corners, with 40 mismatch samples for the offset rows. The faults check caught all five entries: ``short_b_out`` in LVS, ``narrow_m2`` in the mean +- 3 sigma offset row (13.5 to 25.6 mV against +-6 mV), and ``narrow_m2_schematic``, ``opamp_ring_straps`` and ``opamp_straps_short`` in ``make check``. The stretch rows were met as well, the area at 12407 um2 (bounding box) against 20000 um2. The schematic figures are from ``make schematic-rows`` in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - DC gain (dB), schematic
     - 60
     - 72.0
     - 72.2
     - 70.5
     - 73.4
     - 71.5
   * - DC gain (dB), extracted
     - 60
     - 72.0
     - 72.2
     - 70.5
     - 73.4
     - 71.5
   * - Unity-gain frequency (MHz), schematic
     - 50
     - 86.1
     - 93.7
     - 70.5
     - 98.0
     - 73.5
   * - Unity-gain frequency (MHz), extracted
     - 50
     - 80.3
     - 87.3
     - 65.6
     - 91.5
     - 68.6
   * - Phase margin (deg), schematic
     - 60
     - 66.62
     - 66.74
     - 67.17
     - 66.11
     - 66.56
   * - Phase margin (deg), extracted
     - 60
     - 63.61
     - 63.73
     - 64.04
     - 63.31
     - 63.62
   * - Offset sigma, 40 samples (mV), schematic
     - 2
     - 0.658
     - 0.652
     - 0.695
     - 0.650
     - 0.687
   * - Offset sigma, 40 samples (mV), extracted
     - 2
     - 0.860
     - 0.861
     - 0.867
     - 0.861
     - 0.866
   * - Offset mean - 3 sigma, mean + 3 sigma (mV), schematic
     - +-6
     - -2.15, 1.80
     - -2.11, 1.81
     - -2.29, 1.87
     - -2.10, 1.80
     - -2.28, 1.84
   * - Offset mean - 3 sigma, mean + 3 sigma (mV), extracted
     - +-6
     - -2.58, 2.58
     - -2.57, 2.60
     - -2.61, 2.59
     - -2.58, 2.59
     - -2.63, 2.57
   * - Supply current (mA), schematic
     - 2
     - 0.662
     - 0.661
     - 0.658
     - 0.667
     - 0.663
   * - Supply current (mA), extracted
     - 2
     - 0.662
     - 0.661
     - 0.658
     - 0.667
     - 0.663
   * - Output swing (V), schematic
     - 1.6
     - 1.994
     - 2.136
     - 1.740
     - 2.148
     - 1.768
   * - Output swing (V), extracted
     - 1.6
     - 1.994
     - 2.137
     - 1.740
     - 2.148
     - 1.768
   * - Phase margin at 5 pF less at 1 pF (deg), schematic
     - 0
     - 21.3
     - 21.5
     - 20.7
     - 21.7
     - 20.9
   * - Phase margin at 5 pF less at 1 pF (deg), extracted
     - 0
     - 22.3
     - 22.6
     - 21.8
     - 22.6
     - 21.9

The stretch rows after extraction, from the same sign-off run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - CMRR at 10 Hz (dB)
     - 71
     - 111.2
     - 109.0
     - 109.2
     - 120.8
     - 115.5
   * - PSRR from VDD at 10 Hz (dB)
     - 70
     - 98.9
     - 101.1
     - 94.2
     - 101.3
     - 94.7
   * - PSRR from VSS at 10 Hz (dB)
     - 70
     - 72.5
     - 72.6
     - 71.2
     - 73.8
     - 72.1
   * - Input noise at 1 MHz (nV/rtHz)
     - 20
     - 6.72
     - 5.78
     - 8.59
     - 5.54
     - 8.25
   * - Slew rate, rising (V/us)
     - 50, the lesser edge
     - 109.3
     - 111.4
     - 105.7
     - 111.1
     - 105.2
   * - Slew rate, falling (V/us)
     - 50, the lesser edge
     - 92.7
     - 91.8
     - 92.2
     - 93.0
     - 93.4

PSRR from VSS keeps the least margin of the stretch rows, 1.2 dB at ss_hot, as on the schematic.

The offset sigma rises from 0.65 to 0.70 mV on the schematic to 0.86 to 0.87 mV after extraction at every corner. The schematic draws one length and width deviation per device, and the extracted netlist one per finger, so the samples differ, as they do for the pair alone (Primitive cells, section Input pair offset). Moving M9 into n_bias changed the order of the devices, and with it the draw of the fixed seeds: on commit ff1edb1 the same rows gave 0.79 to 0.86 mV on the schematic and 0.96 to 0.98 mV after extraction. Each is one draw of 40 samples, whose sigma scatters by about 11%.

The extraction lowers the unity-gain frequency by about 7% and the phase margin by 2.8 to 3.1 deg. The wiring capacitance of the fold nodes and of the mirror and output nodes, from the extracted netlist of the same run, is below. The schematic carries no wiring, and the plan's first probe assumed 30 fF on each inner node and 50 fF on OUT. The totals include the coupling to every other net.

.. list-table::
   :header-rows: 1

   * - Net
     - To VDD (fF)
     - To VSS (fF)
     - Total (fF)
   * - A
     - 35.02
     - 4.72
     - 140.73
   * - B
     - 35.02
     - 4.75
     - 140.67
   * - C
     - 3.43
     - 50.27
     - 130.77
   * - OUT
     - 3.62
     - 7.35
     - 68.68
   * - X3
     - 0.00
     - 25.60
     - 80.64
   * - X4
     - 0.00
     - 25.60
     - 80.65
   * - TAIL
     - 0.45
     - 36.99
     - 130.71

Most of this capacitance lies inside the groups. A and B couple 34.1 fF to each other, and 30.9 and 31.0 fF to TAIL, where pair_nmos alone gives 30.45 fF each. p_stack alone couples A and B 34.62 fF each to VDD. The cell figures are from the sign-off run of ``signoff/primitives.toml`` in the same run of ``make test``. The partners are wired alike within 2% (section Partners wired alike). ``make coupling`` in the same run printed::

    opamp a:b coupling to VDD: pass (a 35.023 fF, b 35.016 fF, 0.02%, at most 2%)
    opamp a:b coupling to VSS: pass (a 4.721 fF, b 4.746 fF, 0.52%, at most 2%)
    opamp xn_stack_x3:xn_stack_x4 coupling to VDD: pass (xn_stack_x3 0.000 fF, xn_stack_x4 0.000 fF, no capacitor to VDD on either net)
    opamp xn_stack_x3:xn_stack_x4 coupling to VSS: pass (xn_stack_x3 25.603 fF, xn_stack_x4 25.603 fF, 0.00%, at most 2%)
    every pair within 2% to every rail

The extracted junction area of every signal net equals the drawn one (Primitive cells, section Junction areas), so the device capacitance on A and B is that of the schematic.

The lag of the non-dominant poles at the unity-gain frequency, taken as 90 deg less the phase margin, is 26.4 deg at tt, 26.3 at ss_cold, 26.0 at ss_hot, 26.7 at ff_cold and 26.4 at ff_hot, within the budget's 27 deg. The budget's design targets hold after extraction: a phase margin of 63.31 deg at ff_cold against 63 deg, and 65.56 MHz at ss_hot against 65 MHz. The sizing that took them there is in section Sizing for the phase budget after extraction. The sign-off run on commit a2eef1f, before it, gave 61.0 deg at ff_cold and 63.94 MHz at ss_hot. These figures hold capacitance only, and section Phase margin with wire resistance gives them with the wires' resistance.

Testbenches
-----------

Every testbench is a plain ngspice deck for ``signoff``, with the op-amp as ``XDUT`` and IREF drawn from the supply source.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Prints
   * - ``benches/loop.sp``
     - follower at CL = 2 pF, loop gain by Middlebrook's double injection at INN (a series voltage and a shunt current, two AC runs, T = (Tv Ti - 1)/(Tv + Ti + 2))
     - gain_db, ugf_mhz, pm_deg; ``benches/loop_post.py`` reads ``loop.raw`` and prints ugf_raw_mhz and pm_raw_deg
   * - ``benches/trend.sp``
     - the same probe at CL = 1, 2 and 5 pF, with two copies of the follower in one AC run
     - pm_1p_deg, pm_2p_deg, pm_5p_deg, pm_rise_deg
   * - ``benches/offset.sp``
     - follower at DC, one mismatch sample a run
     - vos_mv, OUT less INP
   * - ``benches/supply.sp``
     - follower at mid-supply
     - idd_ma
   * - ``benches/swing.sp``
     - open loop, DC sweep of INP less INN in 0.5 uV steps about the common mode, gain as the derivative of OUT
     - swing_vpp, between the nearest 54 dB points below and above OUT = VDD/2, and 0 when the gain at VDD/2 is below 54 dB
   * - ``benches/cmrr.sp``
     - follower with equal AC sources in series with INP and in the feedback into INN, so that the loop cancels the difference and OUT carries the common-mode gain over 1 + A
     - cmrr_db at 10 Hz
   * - ``benches/psrr.sp``
     - follower, AC on VDD and then on VSS
     - psrr_vdd_db and psrr_vss_db at 10 Hz, the supply gain at OUT over 1 + A
   * - ``benches/noise.sp``
     - follower at CL = 2 pF, .noise referred to the input source, the sweep starting at 1 MHz
     - vn_1mhz_nv
   * - ``benches/slew.sp``
     - follower at CL = 2 pF, a step from 0.9 V to 2.4 V and back, each edge timed between 20% and 80% of the step, where an edge that never reaches a level fails the run
     - sr_rise_v_us, sr_fall_v_us and sr_v_us, the lesser
   * - ``benches/trend_wide.sp``
     - the trend bench's probe at CL = 0.5, 1, 2, 5 and 10 pF
     - pm_0p5_deg to pm_10p_deg and ugf_0p5_mhz to ugf_10p_mhz, for the trend study
   * - ``benches/openloop.sp``
     - follower at DC, open loop at AC through 1e9 H, driven differentially, in common mode and on each supply
     - a_dm_db, a_cm_db, a_vdd_db and a_vss_db at 10 Hz, the second figure of CMRR and PSRR
   * - ``benches/hand.sp``
     - follower at DC, open loop at AC through 1e9 H from OUT to INN, driven first at INN, then at INP
     - the operating point and .ac figures of the hand analysis
   * - ``benches/offset_op.sp``
     - follower at mid-supply
     - gm and current of the pair, the sources, the mirror and the cascodes, for the hand estimate of the offset
   * - ``benches/headroom.sp``, ``benches/fold.sp``
     - follower at mid-supply
     - headroom of each device, and phase margin with capacitance added on A and B

The hand, headroom and fold benches read device parameters or inner nodes by their schematic names, so they run only with ``--schematic``. No row uses them, and ``signoff run`` does not run them.

The raw-data script ``pieplace.analysis.loop`` reads the loop gain with spicelib and finds the first frequency at which its magnitude falls below 1, interpolated in log frequency against dB, and the phase there, unwrapped from the lowest frequency. ``tests/test_loop_raw.py`` holds it to a single-pole and a two-pole case computed by hand, crossings just past and just short of 50 MHz, two downward crossings in both orders, a curve with no crossing, and missing and garbled files, and compares it with ``.meas`` at tt within 1%.

``tests/test_opamp_benches.py`` runs the loop, trend, offset, supply and swing benches on stand-in cells of linear and behavioural elements (``tests/cases/opamp_*.spice``), whose figures are worked out by hand in the test. Loop gain, unity-gain frequency and phase margin of two-pole stand-ins agree within 0.01 dB, 0.1% and 0.05 deg, a stand-in with a resistive input shows that the double injection reads the true loop gain, and cases just past and just short of each limit land on their side of it. The offset keeps its sign, the supply current includes the reference, and the swing of an asymmetric output agrees with the hand figure in both orders and with an input offset. A gain dip ends the swing at the dip nearer mid-supply, and a dip at mid-supply reads 0. Six cases stay as listed misses (strict xfail): with the output open at DC (``opamp_open``) or fed only through a capacitor (``opamp_coupled``), ngspice finds a singular matrix, falls back to a transient operating point and prints a figure, so the offset and supply benches (and, for the capacitor, the loop and trend benches) do not fail as they should.

Hand analysis
-------------

``pieplace.analysis.hand`` reads the operating point and the .ac figures of the hand bench and computes, with the paper's names,

R0 = 1/(gd3/(gm6 rd6) + (gd2 + gd11)/(gm8 rd8)),

the gain gm1 R0 from INN (inverting) or INP to OUT, the dominant pole 1/(2 pi R0 CL) and the unity-gain frequency gm1/(2 pi CL). gd3 is read from M4, its match on the output side. The cascodes' sources sit above their bulk, so the code takes gm + gmb for gm6 and gm8. With gm alone the gain reads 0.768 to 0.787 times the .ac gain and the pole 1.33 to 1.37 times the .ac pole over the corners (hand bench on commit ff1edb1), outside the 1.2 times that the comparison must show at tt (``tests/test_hand.py::test_gm_alone_misses_tt_factor``). ``signoff sim signoff/opamp.toml hand --schematic`` on commit ff1edb1 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - R0 (Mohm)
     - Gain, hand and .ac (dB)
     - Pole, hand and .ac (kHz)
     - Unity-gain frequency, hand and .ac (MHz)
     - Phase from INP and from INN (deg)
   * - tt
     - 2.70
     - 72.0, 72.0
     - 29.4, 27.9
     - 116.9, 100.4
     - 0.02, -179.98
   * - ss_cold
     - 2.54
     - 72.1, 72.2
     - 31.4, 29.8
     - 126.8, 109.4
     - 0.02, -179.98
   * - ss_hot
     - 2.78
     - 70.5, 70.5
     - 28.6, 27.1
     - 95.3, 81.7
     - 0.02, -179.98
   * - ff_cold
     - 2.76
     - 73.3, 73.4
     - 28.8, 27.4
     - 133.7, 115.0
     - 0.02, -179.98
   * - ff_hot
     - 2.94
     - 71.4, 71.5
     - 27.1, 25.7
     - 100.4, 85.7
     - 0.03, -179.97

``tests/test_hand.py`` holds the gain and the pole within 1.4 times and the unity-gain frequency within 1.3 times at every corner, and all three within 1.2 times at tt. The hand unity-gain frequency reads 1.16 to 1.17 times high, so its 1.2 times at tt holds with little margin. The formula leaves out the capacitance that M6, M8 and the dummies add to OUT and the fold-node poles below the crossing, both of which lower the simulated figure. The sense is held too: at low frequency the phase from INP to OUT lies within 10 deg of 0 and from INN to OUT within 10 deg of 180.

Three planted faults, patches in ``tests/faults`` that the test applies to a copy of the project, each fail their comparison: ``hand_gd3_doubled.patch`` (the gain and pole), ``hand_pi.patch`` (pi for 2 pi, the pole and unity-gain frequency) and ``hand_inputs_swapped.patch`` (INP and INN exchanged at the pair, which latches the follower at a rail and fails the sense).

Symbol
------

``make views`` writes an xschem symbol, ``build/xschem/CELL.sym``, for every primitive cell and for the op-amp, through ``python -m pieplace.views symbol SIZING FOLDER [CELL ...]`` (``make symbols`` writes the symbols alone). The pins and their order are read from the ``.subckt`` line of the rendered netlist ``build/spice/CELL.spice``, which must list the ports of the sizing file in the same order. Each pin is placed by the port's role in the sizing file, and each side holds its pins in port order, 20 units apart.

.. list-table::
   :header-rows: 1

   * - Role
     - Side
     - Pin direction
   * - input
     - left
     - in
   * - output
     - right
     - out
   * - inout
     - right, below the outputs
     - inout
   * - supply
     - top
     - inout
   * - ground
     - bottom
     - inout

The op-amp's symbol has INP, INN and IREF on the left from the top, OUT on the right, VDD on top and VSS at the bottom. The symbol is of type subcircuit with the format ``@name @pinlist @symname``, and its ``spice_sym_def`` attribute includes the rendered netlist by its absolute path. xschem then takes the pin order of ``@pinlist`` from that netlist's ``.subckt`` line and looks for no schematic of the cell, so the op-amp placed as XDUT on nets named as in the testbenches netlists to ``XDUT VDD VSS INP INN OUT IREF opamp``, the line of ``benches/loop.sp``. A port without a role stops the build with the file and the key and leaves earlier symbols in place (``cells/primitives.yaml: cells.pair_nmos.roles.TAIL: port TAIL has no role, ...``), as does a rendered netlist whose ports differ from the sizing file. ``tests/test_symbol.py`` checks every symbol's pins, order and sides with a reader of its own, and netlists all nine symbols in xschem's batch mode.

The follower testbench ``tests/cases/follower.sch`` is drawn in xschem on the op-amp's symbol under the conditions of the loop bench: CL = 2 pF, IREF 50 uA from VDD, INP at VDD/2 and the same double-injection probe between OUT and INN. Its control code, a code block of the schematic, prints the unity-gain frequency and phase margin of the loop gain, its phase at 1 Hz, and the error of OUT 100 ns after a 10 mV step at INP (the change of OUT less that of INP). ``tests/test_follower.py`` netlists the schematic with xschem in batch mode, in a HOME of its own because CI runs with an empty HOME, and runs the netlist as the bench ``follower`` of ``signoff/opamp.toml``, whose deck is the ``[vars]`` entry ``follower``. signoff drops the netlist's own copy of the op-amp and gives the deck the schematic that the loop bench gets, so both run on the same netlist, and ngspice warns that the primitive cells of the dropped ``.include`` are defined twice. No row uses the bench, so ``signoff run`` does not run it. The test compares the follower with ``signoff sim signoff/opamp.toml loop --schematic --corner tt``. On commit e357739, ``.venv/bin/python -m pytest -q -s tests/test_follower.py`` gave:

.. list-table::
   :header-rows: 1

   * - Figure at tt, schematic
     - Follower
     - Loop bench
     - Held to
   * - unity-gain frequency (MHz)
     - 86.105
     - 86.105
     - within 1%
   * - phase margin (deg)
     - 66.616
     - 66.616
     - within 1 deg
   * - phase of the loop gain at 1 Hz (deg)
     - -0.0024
     - -0.0024
     - within 1 deg of the loop bench and of 0 deg
   * - error of OUT 100 ns after the step (mV)
     - -0.003
     -
     - within 1 mV

The schematic's own measurements are checked on two single-pole stand-ins of the op-amp (``tests/cases/opamp_step_settled.spice`` and ``opamp_step_unsettled.spice``), whose figures are worked out by hand in the test. These runs take out the netlist's ``.include`` and run ngspice alone, because signoff would simulate the configured op-amp in place of a stand-in. On commit a81cad2 the unity-gain frequency, phase margin and phase at 1 Hz agree with the hand figures within 0.2%, 0.05 deg and 0.001 deg, and the step errors read -0.951 and -1.051 mV against -0.950 and -1.050 mV by hand, so the first passes the 1 mV window and the second fails it.

The planted fault ``tests/faults/symbol_swapped_inputs.patch`` makes the writer draw each side's pins in name order, which puts INN where INP belongs and INP where INN belongs. The follower drawn on the correct symbol then netlists to ``XDUT VDD VSS INN INP OUT IREF opamp``, and OUT is fed back to INP. Such a follower can settle at an operating point 0.2% from the right one, where the probe reads -T, whose magnitude and unity-gain frequency are those of T (design review, finding 15), so the test requires the phase at 1 Hz and the step to fail. In the run above, ngspice's operating point put OUT at VDD instead. The loop gain was -154 dB at 1 Hz with no unity crossing, so signoff voided the run and the follower printed no unity-gain frequency or phase margin, the phase at 1 Hz read 170.4 deg, and OUT stayed at the rail, an error of -10.0 mV. All five comparisons failed.

Behavioural model
-----------------

The behavioural model is a Verilog-A module of the op-amp, written from the figures of the extracted netlist at each corner. It stands in for the transistor netlist where a larger circuit is simulated, and it meets the loop, slew, swing and supply benches of the extracted op-amp within the tolerances below. ``make model`` writes ``build/va/opamp.va`` and compiles it with ``openvaf`` into ``build/va/opamp.osdi``. Nothing of the model is committed.

The module is an OTA macro-model. The differential input drives a first-order lag (the second pole) and then a transconductance gm, whose output current is clamped at the rising and falling slew currents and flows into OUT. The output resistance rout returns OUT to mid-supply, so that gm rout is the DC gain and rout with the load sets the dominant pole. Near each rail a conductance turns on smoothly past a knee, so that the incremental gain falls and the output stops at its limits. The sourced output current is drawn from VDD and the sunk current flows into VSS. VDD also draws the quiescent current to VSS, IREF is loaded by 20 kohm to VSS, and each input carries its own capacitance to VSS. The model has no temperature or supply dependence of its own, no offset, noise or common-mode and supply rejection, and it does not follow IREF.

Ports and parameter
~~~~~~~~~~~~~~~~~~~

The ports are those of the op-amp's subcircuit, in the same order (VDD VSS INP INN OUT IREF). The integer model parameter ``corner`` selects the figures of one corner, and ngspice refuses a value outside 0 to 4.

.. list-table::
   :header-rows: 1

   * - corner
     - Corner
     - Temperature (C)
   * - 0
     - tt
     - 27
   * - 1
     - ss_cold
     - -40
   * - 2
     - ss_hot
     - 125
   * - 3
     - ff_cold
     - -40
   * - 4
     - ff_hot
     - 125

The module is loaded by an ``osdi`` line in the ``.spiceinit`` beside the deck, or by ``pre_osdi`` in the deck's control section, and placed with an N line on a model card of the module ``opamp``:

::

    .subckt opamp VDD VSS INP INN OUT IREF
    NMODEL VDD VSS INP INN OUT IREF opamp_model
    .model opamp_model opamp corner=0
    .ends

Figures and parameters
~~~~~~~~~~~~~~~~~~~~~~

The model is written from the sign-off run's values file (``build/signoff/opamp/spec/values.csv``, the rows dc_gain, ugf, phase_margin, supply_current, output_swing and slew_rate after extraction) and from three benches that ``make model`` runs on the extracted netlist itself with ``signoff sim signoff/opamp.toml slew swing input_cap --out build/va/sim -j 2``. The slew bench gives each edge (the row keeps only the lesser), the swing bench gives the output levels at which the open-loop gain falls to 54 dB (out_low, out_high), and ``benches/input_cap.sp`` gives the capacitance into each input of the follower at mid-supply and CL = 2 pF, at 1 MHz. No row uses the input capacitance bench. The lesser slew edge and the swing of these runs must agree with the values file within 0.1%, so that both are of one netlist. A values file that is missing, garbled, or lacks a row at a corner stops the build with the file and the reason, before the runs, and the earlier model stays in place.

The two poles are those of a two-pole loop that has the extracted DC gain A0, unity-gain frequency fu and phase margin PM. At fu the phases of both poles add up to 180 deg - PM, and the product of their cosines is 1/A0. The difference of the two phases then follows from cos a cos b = (cos(a - b) + cos(a + b))/2, and each pole is fu over the tangent of its phase. In the follower INN loads OUT, so the load is CL plus the input capacitance of INN. rout sets the dominant pole with that load, gm is A0/rout, and each slew current is its extracted slew rate times the load. The knees are placed so that the gain falls to 54 dB exactly at out_low and out_high, with a knee width of 20 mV and a limiting conductance of 10^6/rout well past the knee. The quiescent current is the supply row less the 50 uA of IREF, which the supply bench counts.

``make model`` on commit 1fd9bce, run by ``make test`` in a clean clone on 2 cores, wrote these parameters from the sign-off run of the same ``make test``:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - DC gain (dB)
     - 72.04
     - 72.18
     - 70.52
     - 73.40
     - 71.45
   * - Dominant pole at CL = 2 pF (kHz)
     - 22.42
     - 23.97
     - 21.71
     - 21.91
     - 20.49
   * - Second pole (MHz)
     - 161.7
     - 176.8
     - 134.5
     - 182.0
     - 138.2
   * - gm (mS)
     - 1.268
     - 1.376
     - 1.033
     - 1.449
     - 1.086
   * - rout (Mohm)
     - 3.153
     - 2.954
     - 3.251
     - 3.227
     - 3.442
   * - Slew current, rising and falling (uA)
     - 246.1, 208.7
     - 250.5, 206.3
     - 238.3, 207.8
     - 250.1, 209.4
     - 237.5, 210.9
   * - Output at 54 dB, low and high (V)
     - 0.580, 2.574
     - 0.508, 2.645
     - 0.708, 2.448
     - 0.504, 2.652
     - 0.693, 2.460
   * - Knees, low and high (V)
     - 0.342, 2.812
     - 0.271, 2.882
     - 0.466, 2.689
     - 0.270, 2.886
     - 0.454, 2.699
   * - Quiescent current, IREF left out (mA)
     - 0.612
     - 0.611
     - 0.608
     - 0.617
     - 0.613
   * - Input capacitance, INP and INN (fF)
     - 252.8, 252.0
     - 249.1, 248.3
     - 255.6, 254.8
     - 251.6, 250.8
     - 258.0, 257.2

Comparison with the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-check`` runs the loop, slew, swing and supply decks of ``benches/`` on the model at every corner, each with its own measurement lines and with a subcircuit ``opamp`` that holds the model instance in place of the transistor netlist. ``signoff sim`` takes the cells of the configuration, so these are the project's own ngspice runs (``python -m pieplace.views.model compare``), one thread each, in ``build/va/check/BENCH/CORNER``. Each figure that a deck prints is held to the extracted figure at the same corner, and ``build/va/check/comparison.csv`` keeps them all. A bench that fails to run, or a log that lacks a figure, prints it as not a number, or reports an ngspice error, fails its comparisons. ``make test`` runs the check after the sign-off runs, because it reads the values file that the sign-off run of the op-amp has just written.

.. list-table::
   :header-rows: 1

   * - Figure
     - Held within
   * - DC gain
     - 1 dB
   * - Unity-gain frequency
     - 5%
   * - Phase margin
     - 3 deg
   * - Slew rate, each edge
     - 10%
   * - Output swing
     - 50 mV
   * - Supply current
     - 5%

``make model-check`` on commit 1fd9bce, run by ``make test`` in a clean clone on 2 cores (``.ci/run``, which passed in 22.6 minutes), met every comparison at the five corners. The sign-off run of the same ``make test`` (``signoff run signoff/opamp.toml``) ended in SIGNOFF PASS, and its values file matches digit for digit that of the sign-off run on commit b85e80e, from which the test's figures are copied. The largest differences were 0.014% in the unity-gain frequency, 0.0014 deg in the phase margin, 0.001% in the supply current and 1 uV in the swing. The DC gain and the slew rates agree to the seven digits that ngspice prints for the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - DC gain (dB), extracted
     - 72.04
     - 72.18
     - 70.52
     - 73.40
     - 71.45
   * - DC gain (dB), model
     - 72.04
     - 72.18
     - 70.52
     - 73.40
     - 71.45
   * - Unity-gain frequency (MHz), extracted
     - 80.28
     - 87.32
     - 65.56
     - 91.51
     - 68.61
   * - Unity-gain frequency (MHz), model
     - 80.30
     - 87.33
     - 65.56
     - 91.52
     - 68.61
   * - Phase margin (deg), extracted
     - 63.61
     - 63.73
     - 64.04
     - 63.31
     - 63.62
   * - Phase margin (deg), model
     - 63.61
     - 63.73
     - 64.04
     - 63.31
     - 63.62
   * - Slew rate, rising (V/us), extracted
     - 109.3
     - 111.4
     - 105.7
     - 111.1
     - 105.2
   * - Slew rate, rising (V/us), model
     - 109.3
     - 111.4
     - 105.7
     - 111.1
     - 105.2
   * - Slew rate, falling (V/us), extracted
     - 92.7
     - 91.8
     - 92.2
     - 93.0
     - 93.4
   * - Slew rate, falling (V/us), model
     - 92.7
     - 91.8
     - 92.2
     - 93.0
     - 93.4
   * - Output swing (V), extracted
     - 1.994
     - 2.137
     - 1.740
     - 2.148
     - 1.768
   * - Output swing (V), model
     - 1.994
     - 2.137
     - 1.740
     - 2.148
     - 1.768
   * - Supply current (mA), extracted
     - 0.6623
     - 0.6608
     - 0.6576
     - 0.6675
     - 0.6630
   * - Supply current (mA), model
     - 0.6623
     - 0.6608
     - 0.6576
     - 0.6675
     - 0.6630

Tests
~~~~~

``tests/test_model.py`` writes, compiles and compares the model at every corner from a committed copy of the figures (``tests/fixtures/model``, whose README names the runs and commits), and holds each tolerance at a case just inside and one just past it, with the model above and below the extracted figure. It refuses values files that are missing, empty, not text, garbled, lack a corner or a row at one corner, hold a row twice, on the schematic, in another unit or at an unknown corner, each with the file, the line where there is one, and the reason, and a refused file leaves the earlier model in place. Logs that lack a figure, print it twice with two values, as not a number or with trailing text, or hold a failed measure or an ngspice error are refused, and so are slew and swing runs that disagree with the values file. The lesser slew edge is taken in both orders. A missing openvaf or ngspice, a model that does not compile (the earlier compiled model stays) and a corner of 5 fail.

Two planted faults are patches in ``tests/faults`` that the test applies to a copy of the model writer. ``model_half_pole.patch`` writes the second pole at half its value, which fails the phase margin and the unity-gain frequency at every corner. ``model_swapped_slew.patch`` swaps the rising and falling slew currents, which fails both slew edges at every corner. The rising edge then reads 11.2% (ff_hot) to 17.6% (ss_cold) slow, and the falling edge 12.7% to 21.4% fast.
