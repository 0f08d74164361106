Primitive cells
===============

The op-amp's matched devices are drawn from primitive cells, each holding one matched group. Eight cells exist, and each is signed off alone by ``signoff run signoff/primitives.toml``. Six of them are placed once each in the op-amp (``cells/opamp.yaml``) at its sizes. pair_pmos draws a PMOS source pair in one row of its own and is not placed, because the op-amp's sources M10 and M11 sit in p_stack below their cascodes. array_nmos draws the tail M9 as a dummy-padded array of its own and is not placed either, because the op-amp's M9 sits in n_bias beside the diode it copies.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Devices
     - Fingers
     - Pattern
     - Ring
   * - pair_nmos
     - input_pair
     - M1 (INP, drain A) and M2 (INN, drain B), source TAIL
     - 24 of 6.5 um by 1.25 um each (156 um by 1.25 um)
     - ABBABAAB over BAABABBA
     - p+ substrate tie on VSS
   * - pair_pmos
     - p_sources
     - M10 (drain A) and M11 (drain B), gate PB, source VDD
     - 12 of 10 um by 2 um each
     - ABBABAAB, picked by the sizing step
     - n+ well tie on VDD
   * - array_nmos
     - tail
     - M9, drain TAIL, gate NB, source VSS
     - 20 of 5 um by 2 um
     - one device
     - p+ substrate tie on VSS
   * - n_bias
     - n_bias
     - MN0 (diode on NB), MN1 (drain PB), MN2 (drain PC) and the tail M9 (drain TAIL), gates NB, sources VSS, ratio 2:2:1:10
     - 4, 4, 2 and 20 of 5 um by 2 um
     - DDAADDDDBBDDDDCCDDDDBBDDDDAADD
     - p+ substrate tie on VSS
   * - n_stack
     - n_stack
     - bottom row M3 (drain X3) and M4 (drain X4), gates C, sources VSS; top row M5 (X3 to C) and M6 (X4 to OUT), gates NC
     - bottom 8 each of 4 um by 2.5 um, top 24 each of 3.6 um by 0.5 um
     - ABBABAAB in each row
     - p+ substrate tie on VSS
   * - p_stack
     - p_stack
     - bottom row MP0 (diode on PB), M10 (drain A) and M11 (drain B), sources VDD, ratio 1:5:5; top row M7 (A to C) and M8 (B to OUT), gates PC
     - bottom 2, 10 and 10 of 10 um by 2 um, top 8 each of 8 um by 0.4 um
     - BCCBCCBBBBAACCCCBBCBBC below, ABBABAAB above
     - n+ well tie on VDD
   * - p_casc
     - p_casc
     - MP2 (gate PB, drain NC) and MP1 (diode on PC), sources VDD, ratio 2:1
     - 4 and 2 of 2.2 um by 2 um
     - AABBAA
     - n+ well tie on VDD
   * - n_casc
     - n_casc
     - bottom row MN3 (gate NC, drain NY, source VSS); top row MN4 (diode on NC, source NY)
     - bottom 4 of 0.7 um by 3 um, top 4 of 1.8 um by 0.5 um
     - one device in each row
     - p+ substrate tie on VSS

Every device's bulk is its group's ring net, and every dummy's gate is on that net too, which holds an NMOS dummy off on VSS and a PMOS dummy off on VDD.

The currents are those of the op-amp with a 50 uA reference into NB (IREF in the op-amp). MN0 takes the reference, and M9, five times its size, carries 250 uA in the tail. MN1 draws 50 uA out of the diode MP0, and M10 and M11 copy it five times to 250 uA each. The input pair takes 125 uA out of each, so the fold cascodes M7 and M8 and the mirror M3 to M6 carry 125 uA. MN2 pulls 25 uA out of the diode MP1 of p_casc, whose gate PC biases M7 and M8. MP2, on the gate of MP0, feeds a copy into NC, where the diode MN4 stands on MN3 in triode, and NC biases the mirror cascodes M5 and M6. The mirror is a low-voltage cascode mirror, whose bottom devices have their gates on C, the drain of M5. The op-amp's design document (Folded-cascode op-amp, section Cells and devices) gives the bias currents as simulated. M9 stands in the row of MN0, so the ratio row of n_bias holds it (section Bias mirror ratio).

A cascode stack is one group of two matched sets. The bottom row holds the sources, the mirror or the triode device at the group's length (2 um in p_stack, 2.5 um in n_stack, 3 um in n_casc), and the top row holds the cascodes at their own length (0.4 um in p_stack, 0.5 um in n_stack and n_casc). The sizing file gives the cascode row its own keys (``cascode_length``, ``cascode_finger_width``, ``cascode_fingers``, ``cascode_pattern`` and ``cascodes``), and a stack without ``cascode_finger_width`` takes the group's finger width (every stack of ``cells/primitives.yaml`` gives it). Each set's pattern uses its own letters. The rendered match line continues the letters of the top row after those of the bottom row, so the line of n_stack reads ``set=M3:1,M4:1 set=M5:1,M6:1 pattern=ABBABAAB/CDDCDCCD`` and that of n_casc, whose sets hold one device each, ``set=MN3:1 set=MN4:1 pattern=A/B``. Nets that are no port of the cell, such as X3 and X4 in n_stack and NY in n_casc, are listed under ``nets``.

Drawing
-------

The layout writer reads the rendered netlist, never the sizing file. For each group it plans the rows from the match line: the pattern rows are repeated until every device has its fingers, and each finger is turned so that neighbours share a diffusion wherever both put the same net there. Where no turn gives a common net the row gets a diffusion break, drawn as two diffusions at the Act.b space. The declared dummies are then placed at the row ends. The renderer writes each end dummy with its drain on the net of the diffusion it shares with its neighbour and its source on the ring net, and the writer joins that outer diffusion to the ring by Metal1 beside the row, so that the outer diffusion of a row loads no signal net. A netlist whose end dummy has drain and source both on the shared net is read and drawn that way, as drawn before, and a dummy on any other net is an error. A dummy with its outer side on the ring net is one finger.

Both end dummies of a row must load its matched set alike. The diffusions that they share with the row's first and last members must either be one net that every member of the set shares, or the same terminal of two members of equal ratio, one at each end. The planner looks for such ends among the turns with the fewest breaks that the pattern allows, and refuses a pattern row that cannot end alike there, naming the file, the group and the row. Among the turns that qualify it takes one that turns the members' fingers alike in proportion to their ratios, then one that maps onto itself when mirrored with each pair of partners of equal ratio swapped and any other member onto itself, then ends on a common net, then on sources. The rendering step runs the same planner, so a refused pattern is reported against its key in the sizing file. For example, one row of ABBA with a shared source ends on the drain of A at both ends, and ending alike would cost two more breaks:

.. code-block:: text

   tests/cases/sizing_abba_row.yaml: cells.small_pair.groups.input_pair.pattern: pattern row 0 (ABBA)
   can't end alike: at its fewest diffusion breaks (0) it ends on A and A, which load M1 and M2 unequally,
   and ending alike takes 2 more. One row of two devices with a shared source can use ABBABAAB

A single row of two devices of equal ratio therefore uses ABBABAAB, which has an exact centroid and ends on one drain each. The sizing step picks it when such a set gives no ``pattern`` (pair_pmos). With a shared source, ABBABAAB breaks the diffusion in its middle and between repeats, so the rows of pair_nmos and pair_pmos, three repeats each, have five breaks each. The rows of n_bias and array_nmos and the bottom row of n_casc end on VSS, and the row of p_casc on VDD, which every member shares. The rows of n_stack and the top row of p_stack end on the partners' sources (X3 and X4, A and B), the bottom row of p_stack on the drains of M10 and M11 (A at the left end, B at the right), and the top row of n_casc on NY.

Cascodes of a stack share no net, so every place where an M5 finger meets an M6 finger (or M7 meets M8) is a break. The top row of n_stack, six repeats of ABBABAAB, has 35 breaks, and that of p_stack, two repeats, has 11. The rows of a stack are centred on one x, which is exact because every pitch, break and row end is a whole number of 10 nm steps. One ring surrounds both rows.

Each row has its own Metal2 buses for source and drain over the diffusion, and Metal3 risers beside the rows join like nets across rows. Gates are contacted finger by finger on Metal1 straps below the row. The guard ring is a closed tie diffusion with contacts on all four sides and Metal1 closed all round, joined to the ring net's label on metal. The group is a Magic subcell named CELL_GROUP, and the top cell labels every net of the schematic on metal, with the ports in the schematic's order.

Sign-off
--------

``signoff run signoff/primitives.toml``, run by ``make test`` on a clean clone of commit 82f0d3e, ended in SIGNOFF PASS, with the lock, LEF, LVS, PEX, DRC, spec and faults checks passed and no rebuilt view or goal to check. It found no DRC violation in any cell, matched every device and port in LVS, met all twelve rows of ``signoff/primitives.toml`` at the five corners of ``signoff/primitives.limits.toml``, and caught each of the four layout faults (``dummy_removed``, ``off_centroid``, ``ring_gap`` and ``ring_strap``) with the checker's own text. Density rules run only on cells that ask for them, and antenna rules are not run. No bench measures array_nmos, p_casc or n_casc, so their sign-off is DRC, LVS, extraction and the LEF. The run gave these figures:

.. list-table::
   :header-rows: 1

   * - Cell
     - LEF size (um)
     - Area (um2)
     - Wiring capacitance (fF)
   * - pair_nmos
     - 47.33 by 17.4
     - 858.8
     - 212.6
   * - pair_pmos
     - 68.07 by 13.66
     - 929.8
     - 190.9
   * - array_nmos
     - 53.72 by 7.2
     - 420.0
     - 69.4
   * - n_bias
     - 78.56 by 7.42
     - 629.6
     - 218.3
   * - n_stack
     - 65.33 by 11.64
     - 802.3
     - 239.2
   * - p_stack
     - 62.86 by 23.28
     - 1463.4
     - 293.2
   * - p_casc
     - 23.76 by 6.82
     - 162.0
     - 45.7
   * - n_casc
     - 22.68 by 5.94
     - 150.5
     - 26.3

The area is that of the cell's bounding box in the GDS, which in the NMOS cells is 0.54 um wider and taller than the LEF size. The wiring capacitance is the sum of every capacitor in the cell's extracted netlist (``build/signoff/primitives/netlists``), which holds no wire resistance. The LEF of n_bias was 30.96 um wide in the sign-off run on commit ff1edb1, before the 20 fingers of M9 joined its row. The top row of p_stack, 16 cascode fingers at 0.4 um, is well under half as wide as the 22 fingers at 2 um below it, and the ring encloses both, so much of the cell holds no device.

The figures of the bench tests in ``tests/`` and of the operating-point and headroom runs were not taken again at the present sizes. Where this page gives one, it names the earlier run and cells that made it.

Wiring
------

Partners are wired alike. In a group of several rows of one set, every second row takes the gate straps and the source and drain buses in reverse order, the dummies' strap stays outermost, and the Metal3 risers at the right end take the shared nets in reverse, so that pair_nmos maps onto itself under a half turn that swaps INP with INN and A with B. A row that no other row of its set mirrors (the one row of pair_pmos, n_bias, array_nmos and p_casc, and each row of a stack) places the partners' buses at mirrored places about its middle, each between buses of the common source where there is one. Where such a row holds two or more members, the members' gate straps are repeated above the row in reverse order and joined to the straps below through the gates and a Metal2 riser. Partner gate nets rise on opposite sides, and any other gate net rises on both sides, so that both halves of the row see the same metal. A one-row pair with a gate net for each member thus has each gate strap once next to the diffusion and once next to the other member's strap, with the ring or the dummies' strap beyond it.

The extracted netlists of the sign-off run on commit 82f0d3e give the couplings below. Each figure is the sum of the capacitors between the two nets, and the extraction writes exactly one capacitor for each pair of nets, so every sum has one term. The PMOS cells also couple some nets to Magic's substrate node (``untied_substrate``), A and B of p_stack by 0.16 and 0.12 fF, and these are left out.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - First member (fF)
     - Second member (fF)
   * - pair_nmos
     - gate to VSS (INP, INN)
     - 32.88
     - 32.88
   * - pair_nmos
     - drain to VSS (A, B)
     - 3.891
     - 3.892
   * - pair_nmos
     - gate to own drain (INP to A, INN to B)
     - 8.99
     - 8.99
   * - pair_nmos
     - gate to TAIL
     - 7.89
     - 7.89
   * - pair_nmos
     - drain to TAIL
     - 30.45
     - 30.45
   * - pair_pmos
     - drain to VDD (A, B)
     - 32.79
     - 32.79
   * - pair_pmos
     - drain to PB (A, B)
     - 8.37
     - 8.37

The fold nodes' wiring capacitance to the rail agrees within 0.03% in pair_nmos and exactly in pair_pmos.

The bottom row of p_stack has been BCCBCCBBBBAACCCCBBCBBC since commit 4a5123e. The row is its own mirror image with M10 and M11 swapped, so a mirror about its middle maps M10 onto M11 and MP0 onto itself, and the partners' fingers, buses and end dummies stand at mirrored places, as in the one row of pair_pmos. The left half holds six fingers of M10 and four of M11, and the right half the reverse, which puts the centroid of both sources exactly at the middle of the row. The row has two diffusion breaks, at mirrored places. The same commit gives the Metal3 risers of two partner nets the same span in height, so that both cross the same buses. Since commit 82f0d3e the row ``pieplace:layout:stack_wiring`` is no longer listed in ``signoff/pending``.

The earlier row, BBCCBBCCBCAACBCCBBCCBB, was its own mirror image without the swap, so a mirror mapped M10 onto itself. It had been kept because, with five fingers of each source in each half, no row that maps M10 onto M11 has an exact centroid. In the sign-off run on commit ff1edb1 it left A and B coupling 33.48 and 31.07 fF to VDD and 7.48 and 6.98 fF to PB, and risers of unequal height left X3 and X4 of n_stack at 25.78 and 24.96 fF to VSS.

The sign-off run on commit 82f0d3e gives the figures below. The partners of both stacks now couple alike to their rail, and A and B also to PC (2.11 fF each) and X3 and X4 to NC (4.47 fF each). Each coupling of an inner node of n_stack to C exceeds its mirror image, the partner's coupling to OUT, by 2.86 fF, for X3 and for X4 alike. The excess thus lies with C, which is also the gate net of M3 and M4, and X3 and X4 carry 26.83 and 26.84 fF to C and OUT together. In p_stack each coupling of a fold node to OUT exceeds its mirror image to C by 0.28 fF, and A and B each carry 12.93 fF to C and OUT together. A couples 0.11 fF more than B to PB.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - First member (fF)
     - Second member (fF)
   * - p_stack
     - fold node to VDD (A, B)
     - 34.62
     - 34.62
   * - p_stack
     - fold node to PB (A, B)
     - 7.38
     - 7.28
   * - p_stack
     - fold node to its cascode's drain (A to C, B to OUT)
     - 8.76
     - 9.04
   * - p_stack
     - fold node to the other cascode's drain (A to OUT, B to C)
     - 4.17
     - 3.89
   * - n_stack
     - inner node to VSS (X3, X4)
     - 25.60
     - 25.60
   * - n_stack
     - inner node to its cascode's drain (X3 to C, X4 to OUT)
     - 20.75
     - 17.89
   * - n_stack
     - inner node to the other cascode's drain (X3 to OUT, X4 to C)
     - 6.08
     - 8.95

Junction areas
--------------

The layout checker measures the source and drain diffusion of every net in the GDS, outside the gates, and ``make check`` prints it on each cell's ``junction`` line. The partners of every built cell carry the same drawn area (``tests/test_invariants.py::test_partners_carry_equal_drawn_junction_area``). ``python -m pieplace.check pair_nmos``, the checker that ``make check`` runs, gives A and B of pair_nmos 41.86 um2 each on the build of commit 82f0d3e. That is the hand count of ``test_pair_nmos_fold_nodes_against_hand_count``, which takes per row the shared piece of each end dummy, an end and a shared piece per repeat of ABBABAAB, and the end pieces after the two breaks between repeats.

The extracted netlist carries the same areas on every signal net. Summing AS and AD over the devices of the extracted netlists of the sign-off run of ``signoff/primitives.toml`` on commit 82f0d3e gives A and B 41.86 um2 each in pair_nmos, 32.2 um2 in pair_pmos and 44.48 um2 in p_stack, and X3 and X4 38.16 um2 each in n_stack, equal to the checker's drawn figures on the same commit. In the extracted op-amp of ``signoff run signoff/opamp.toml`` on the same commit, A and B each carry 86.34 um2, the sum of the pair's and p_stack's.

Earlier, an end dummy had its drain and its source both on the net it shares with its neighbour, and Magic wrote such a device with one side of its diffusion only and gave the first such terminal on a net the area and perimeter of the net's Metal1. In the sign-off run on commit bcd1994 A and B of pair_nmos each summed to 64.57 um2 against 42.72 um2 drawn, and the other cells with end dummies on a signal net were overstated too, and not alike (A and B 82.47 and 80.97 um2 in p_stack, 53.0 um2 drawn). Since commit 6d09621 the outer side of every end dummy is on the ring net, so its drain alone is on the signal net, and the row ``pieplace:extraction:junction_area`` is no longer listed. A dummy whose drain, gate and source are all on the ring net still gets the Metal1 fallback on that net. Such dummies stand at the ends of the rows that end on the rail, which are those of array_nmos, n_bias and p_casc and the bottom row of n_casc. In the sign-off run on commit 82f0d3e VSS of n_bias sums to 114.55 um2 against 33.80 um2 drawn, VSS of array_nmos to 80.35 um2 against 24.30 um2, VSS of n_casc to 58.92 um2 against 2.50 um2, and VDD of p_casc to 26.38 um2 against 4.84 um2. The bottom row of p_stack now ends on A and B, so no dummy of p_stack, n_stack, pair_nmos or pair_pmos has all three terminals on the ring net, and VDD of p_stack sums to 57.04 um2, as drawn (487.87 um2 against 57.84 um2 in the sign-off run on commit ff1edb1). That junction lies between the rail and the well or substrate at the same potential, so it loads no signal node.

Input pair offset
-----------------

The bench ``benches/pair_vos.sp`` holds the pair at the op-amp's bias: common mode at VDD/2, 250 uA in the tail, drains 0.6 V below VDD. A loop of testbench sources moves INN until the two drain currents are equal, and the bench prints the gate voltage of M2 minus that of M1 as ``vos_mv``. The project's rows hold the sigma of 40 mismatch samples to 1.05 mV at every corner, the input pair's share of the op-amp's offset budget, and the mean +- 3 sigma of the same samples within +-3.15 mV, so that a systematic offset fails too. A run whose loop cannot balance the currents prints no figure and fails.

In the sign-off run on commit 82f0d3e the sigma on the extracted netlist was 0.838 to 0.841 mV over the five corners, and the mean +- 3 sigma reached 2.53 mV at ff_cold, as on commit ff1edb1. The pair of 144 um by 1.25 um gave 0.896 to 0.897 mV in the sign-off run on commit bcd1994, and the earlier pair of 240 um by 1 um 0.755 to 0.757 mV in the sign-off run on commit c60c115. Most of the difference follows from the gate areas (195, 180 and 240 um2). Note that the 40 samples of sign-off are one fixed draw, whose sigma scatters by about 11% (one standard error), and that the extracted netlist draws one deviation per finger where the schematic draws one per device.

``tests/test_pair_bench.py`` compares 200 samples on the schematic at tt with the Pelgrom estimate of ``pieplace.analysis.pair.pelgrom_sigma_mv`` at the gm/Id of the run, within 20%. The pair's gm and operating point at the op-amp's bias are given in the op-amp's design document (Folded-cascode op-amp, section Offset).

Source pair mismatch
--------------------

The bench ``benches/sources_mismatch.sp`` holds the drains of pair_pmos at the fold-node voltage and moves the common gate PB until the pair carries 225 uA a device. It prints the current mismatch of M10 against M11 as ``mismatch_pct``. The rows hold the sigma to 0.4% and the mean +- 3 sigma within +-1.2%. The limit was set from a 0.6 mV share of the offset at the input, which at 225 uA and the gm of 1.54 mS of the earlier input pair at ss_hot is 0.41% of current.

In the sign-off run on commit 82f0d3e the sigma on the extracted netlist was 0.124 to 0.171% over the corners, and the mean +- 3 sigma reached 0.523% at ff_cold, the same figures as on commits ff1edb1 and bcd1994. The balancing loop's gain is 1e6, because at 1e7 one ss_cold sample found no operating point in a run on commit d29a42e. ``tests/test_sources_bench.py`` compares 200 samples on the schematic at tt with the estimate from the kit's mismatch parameters within 20%.

Bias mirror ratio
-----------------

The bench ``benches/n_bias_ratio.sp`` drives 50 uA into the diode MN0 of n_bias and holds the drains of MN1, MN2 and the tail M9 at the diode's voltage, so that channel-length modulation drops out. It prints the error of each copy against its ratio of the diode current (``mn1_error_pct``, ``mn2_error_pct`` and ``m9_error_pct``, positive when the copy carries more) and the largest of the three, with its sign, as ``ratio_error_pct``. The row ``n_bias_ratio_error`` holds it within +-0.5% at every corner.

Every finger of n_bias, M9's included, is the same 5 um by 2 um device and the row runs without mismatch, so the figure can only show a drawing that lost or widened a finger. In the sign-off run on commit 82f0d3e it was at most 3.6e-10% (ss_hot). ``tests/test_mirror_bench.py`` runs the bench on stand-in cells with MN1, MN2 or M9 drawn wider or narrower by unequal amounts, in both orders and once with the largest error negative, and compares each error with the width ratio within 10%. It also draws M9 just past and just inside the row's limit.

Stack output resistance
-----------------------

The benches ``benches/n_stack_rout.sp`` and ``benches/p_stack_rout.sp`` hold OUT at 1.65 V and print the small-signal resistance into it at 10 Hz as ``rout_mohm``. The n_stack bench drives 125 uA into C and holds NC at 1.42 V. The p_stack bench draws 50 uA out of the diode MP0 and the input pair's 125 uA out of each fold node, and holds PC at 1.1 V and C at 1.65 V. At these voltages an own run of both benches on the schematic of commit 4864eaa, at the earlier sizes, found every device at least 94 mV above its saturation voltage. That headroom has not been measured again at the present sizes.

The rows ``n_stack_rout`` and ``p_stack_rout`` ask for 2.6 Mohm at every corner. The limit was set for 60 dB of DC gain at the earlier pair's gm of 1.54 mS at ss_hot, which needs 0.65 Mohm at the output, and 1.3 Mohm with 6 dB of margin, so each side gives at least twice that. The present pair's gm of 1.198 mS at ss_hot (Folded-cascode op-amp, section Offset; the op-amp's ``benches/stretch_op.sp`` on commit ff1edb1) asks 3.3 Mohm of each side by the same reckoning. In the sign-off run on commit 82f0d3e the extracted n_stack gave 4.99 Mohm at ss_hot and up to 9.69 Mohm (ff_cold), and p_stack 36.8 Mohm at ss_hot and up to 52.8 Mohm (ff_cold). The shorter cascodes of commit 6d09621 (0.5 um in n_stack, 0.4 um in p_stack) lowered both from 7.41 and 53.2 Mohm at ss_hot in the sign-off run on commit bcd1994. The n_stack row has the least margin, at ss_hot, and the op-amp's gain row holds the 3.3 Mohm, with 70.5 dB at ss_hot after extraction in the op-amp's sign-off run on commit 82f0d3e.

``tests/test_stack_bench.py`` compares the bench at tt on the schematic with the hand value (gm + gmb) ro ro of the cascode over its source, read from the operating point of the same run, within 1.2x. On commit 4864eaa, at the earlier sizes, the simulated figure lay within 2% of (gm + gmb) ro ro for both stacks (8.35 against 8.19 Mohm for n_stack, 83.9 against 83.3 Mohm for p_stack). The plain gm ro ro read 1.24 (NMOS) and 1.38 (PMOS) times low, outside the window, because the cascode's source sits above its bulk.

Stack mismatch and the 1:5:5 ratio
----------------------------------

The bench ``benches/n_stack_mismatch.sp`` drives 125 uA into C, holds NC at 1.42 V and holds OUT at the voltage of C, so that both sides of the mirror see the same drain voltages. It prints the current of the OUT side against the diode side as ``mismatch_pct``. ``benches/p_stack_mismatch.sp`` draws 50 uA out of MP0, holds A and B at 0.6 V below VDD and turns the cascodes off with PC on VDD, and prints M10 against M11. ``benches/p_stack_ratio.sp`` holds A and B at the voltage of PB and prints the error of M10 and M11 against five times the diode current, and the larger of the two with its sign.

The rows take the mirror's and the sources' share of the offset budget, 0.6 mV each at the input. The limits were set at the earlier pair's gm of 1.54 mS (ss_hot). At 125 uA a side that is 0.74% for the NMOS mirror, held as a sigma of 0.7% and a mean +- 3 sigma within +-2.1% over 40 samples. At 250 uA it is 0.37% for the PMOS sources, held as 0.37% and +-1.1%. The op-amp's design document (Folded-cascode op-amp, section Offset) works the shares out again for the present pair, and the rows keep their limits. The sign-off run on commit 82f0d3e gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
   * - p_stack_mismatch_sigma
     - 0.37%
     - 0.125 to 0.173%
     - ff_cold worst
   * - p_stack_mismatch_3sigma
     - +-1.1%
     - -0.532%
     - ff_cold
   * - p_stack_ratio_error
     - +-0.5%
     - 4.6e-4% at most
     - ff_hot
   * - n_stack_mismatch_sigma
     - 0.7%
     - 0.400 to 0.595%
     - ff_cold worst
   * - n_stack_mismatch_3sigma
     - +-2.1%
     - 1.79%
     - ff_cold

``tests/test_stack_mismatch_bench.py`` compares 200 samples of each mismatch bench on the schematic at tt with the estimate from the kit's mismatch parameters at the gm/Id of the run, within 20%, runs stand-in cells with one device 10% wider in both orders against the width ratio, and checks that the ratio bench picks the larger error with its sign.

The NMOS mirror has the least margin. ``signoff sim signoff/primitives.toml n_stack_mismatch --corner ff_cold --samples 300`` on commit 9c115e5, whose cells are those of bcd1994, gave a sigma of 0.614% and a mean +- 3 sigma of -1.94%, both within the rows, so the 40 samples of sign-off read low at ff_cold. On commit ff1edb1, with the cascodes at 0.5 um, the same command gave 0.554% and 1.68%. The mirror at its earlier size of 40 um by 2 um failed the rows: ``signoff run signoff/primitives.toml --only spec`` on a copy of commit 9c115e5 with n_stack at 40 um by 2 um gave 0.714% and 2.17% at ff_cold. The width of the 2.5 um mirror was then chosen with the op-amp's phase margin, because the gate area loads C (Folded-cascode op-amp, section Mirror).

The longer mirror follows from earlier runs of the same 300-sample command, on copies of the project between commits 72d82df and 4864eaa with only the sizing of n_stack changed, the cascodes at 40 um by 0.7 um and NC at 1.3 V. The last column is gm3/(2 pi (Cgg3 + Cgg4)) of M3 and M4 at ss_hot on the schematic, a measure of the mirror pole at C.

.. list-table::
   :header-rows: 1

   * - M3 and M4 (um)
     - Sigma at ff_cold
     - gm3/(2 pi Cgg) at ss_hot
   * - 40 by 2
     - 0.698%
     - 172 MHz
   * - 80 by 2
     - 0.634%
     -
   * - 120 by 2
     - 0.644%
     -
   * - 160 by 2
     - 0.586%
     -
   * - 40 by 2.5
     - 0.587%
     - 116 MHz
   * - 50 by 2.5
     - 0.534%
     - 109 MHz
   * - 40 by 3
     - 0.506%
     - 84 MHz

At 2 um a wider mirror gains little, because gm/Id rises as the area grows, and it loads C with gate capacitance. A longer mirror meets the rows at a lower mirror pole. The cascodes count too. In the same runs, with the 40 um by 2 um mirror, cascodes of 20 um by 0.7 um (NC at 1.5 V) gave 0.749% against 0.702% at 40 um by 0.7 um (NC at 1.42 V).
