Primitive cells
===============

The op-amp's matched devices are drawn from primitives. Six cells exist so far, each holding one matched group at the op-amp's sizes, and each is signed off alone by ``signoff run signoff/primitives.toml``.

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
     - 24 of 10 um by 1 um each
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
     - 8 of 5 um by 2 um
     - one device
     - p+ substrate tie on VSS
   * - n_bias
     - n_bias
     - MN0 (diode on NB), MN1 (drain PB) and MN2 (drain PC), gates NB, sources VSS, ratio 2:2:1
     - 4, 4 and 2 of 5 um by 2 um
     - AABBCCBBAA
     - p+ substrate tie on VSS
   * - n_stack
     - n_stack
     - bottom row M3 (drain X3) and M4 (drain X4), gates C, sources VSS; top row M5 (X3 to C) and M6 (X4 to OUT), gates NC
     - bottom 4 each of 10 um by 2 um, top 8 each of 5 um by 0.7 um
     - ABBABAAB in each row
     - p+ substrate tie on VSS
   * - p_stack
     - p_stack
     - bottom row MP0 (diode on PB), M10 (drain A) and M11 (drain B), sources VDD, ratio 1:5:5; top row M7 (A to C) and M8 (B to OUT), gates PC
     - bottom 2, 10 and 10 of 10 um by 2 um, top 4 each of 10 um by 0.7 um
     - BBCCBBCCBCAACBCCBBCCBB below, ABBABAAB above
     - n+ well tie on VDD

Every device's bulk is its group's ring net, and every dummy's gate is on that net too, which holds an NMOS dummy off on VSS and a PMOS dummy off on VDD.

The currents are those of the folded-cascode op-amp with a 50 uA reference. MN0 takes the reference, MN1 draws 50 uA out of the diode MP0, and M10 and M11 copy it five times to 250 uA each. The input pair takes 125 uA of each, so the fold cascodes M7 and M8 and the mirror load M3 to M6 carry 125 uA. MN2 sinks 25 uA for the PMOS cascode bias on PC. The mirror load is a low-voltage cascode mirror, whose bottom devices have their gates on C, the drain of M5, while NC biases the cascodes.

A cascode stack is one group of two matched sets. The sources or the mirror devices sit in the bottom row at 2 um, the cascodes in the top row at their own length (0.7 um), and the sizing file gives the cascode row its own keys (``cascode_length``, ``cascode_finger_width``, ``cascode_fingers``, ``cascode_pattern`` and ``cascodes``). Each set's pattern uses its own letters. The rendered match line continues the letters of the top row after those of the bottom row, so the line of n_stack reads ``set=M3:1,M4:1 set=M5:1,M6:1 pattern=ABBABAAB/CDDCDCCD``. Nets that are no port of the cell, such as X3 and X4 between the rows of n_stack, are listed under ``nets``.

Drawing
-------

The layout writer reads the rendered netlist, never the sizing file. For each group it plans the rows from the match line: the pattern rows are repeated until every device has its fingers, and each finger is turned so that neighbours share a diffusion wherever both put the same net there. Where no turn gives a common net the row gets a diffusion break, drawn as two diffusions at the Act.b space. The declared dummies are then placed at the row ends, and a dummy whose drain and source are not on the net of the diffusion it shares is an error.

Both end dummies of a row must load its matched set alike. Their outer diffusions must either be one net that every member of the set shares, or the same terminal of two members of equal ratio, one at each end. The planner looks for such ends among the turns with the fewest breaks that the pattern allows, and refuses a pattern row that cannot end alike there, naming the file, the group and the row. Among the turns that qualify it takes one that turns the members' fingers alike in proportion to their ratios, then one that maps onto itself when mirrored with the two members swapped, then ends on a common net, then on sources. The rendering step runs the same planner, so a refused pattern is reported against its key in the sizing file. For example, one row of ABBA with a shared source ends on the drain of A at both ends, and ending alike would cost two more breaks:

.. code-block:: text

   tests/cases/sizing_abba_row.yaml: cells.small_pair.groups.input_pair.pattern: pattern row 0 (ABBA)
   can't end alike: at its fewest diffusion breaks (0) it ends on A and A, which load M1 and M2 unequally,
   and ending alike takes 2 more. One row of two devices with a shared source can use ABBABAAB

A single row of two devices of equal ratio therefore uses ABBABAAB, which has an exact centroid and ends on one drain each. The sizing step picks it when such a set gives no ``pattern`` (pair_pmos). With a shared source, ABBABAAB breaks the diffusion in its middle and between repeats, so the rows of pair_nmos and pair_pmos have five breaks each. The rows of n_bias and array_nmos end on VSS, which every member shares, and the rows of the stacks end on the partners' sources (X3 and X4, A and B) or on VDD.

Cascodes of a stack share no net, so every place where an M5 finger meets an M6 finger (or M7 meets M8) is a break. The top row of n_stack has eleven breaks and that of p_stack five. The rows of a stack are centred on one x, which is exact because every pitch, break and row end is a whole number of 10 nm steps. One ring surrounds both rows.

Each row has its own Metal2 buses for source and drain over the diffusion, and Metal3 risers beside the rows join like nets across rows. Gates are contacted finger by finger on Metal1 straps below the row. The guard ring is a closed tie diffusion with contacts on all four sides and Metal1 closed all round, joined to the ring net's label on metal. The group is a Magic subcell named CELL_GROUP, and the top cell labels every net of the schematic on metal, with the ports in the schematic's order.

Sign-off
--------

``signoff run signoff/primitives.toml`` on commit c60c115 found no DRC violation in the kit's deck, matched every device and port in LVS, and met every row of the specification and of the project's own. It ended in SIGNOFF FAIL only because the two n_stack mismatch rows still stood in ``signoff/pending`` and nothing failed under them, so they were removed. It gave these figures:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring capacitance (fF)
   * - pair_nmos
     - 40.83 by 24.4
     - 1031.8
     - 241.5
   * - pair_pmos
     - 68.07 by 13.66
     - 929.8
     - 192.7
   * - array_nmos
     - 25.16 by 7.2
     - 198.9
     - 30.3
   * - n_bias
     - 30.96 by 7.42
     - 250.7
     - 70.9
   * - n_stack
     - 28.53 by 19.04
     - 569.2
     - 140.2
   * - p_stack
     - 62.86 by 25.28
     - 1589.1
     - 261.4

The top row of p_stack is less than a third as wide as the 24 fingers of the row below, and the ring encloses both, so about half of the cell's area holds no device.

Wiring
------

Partners are wired alike. In a group of several rows of one set, every second row takes the gate straps and the source and drain buses in reverse order, the dummies' strap stays outermost, and the Metal3 risers at the right end take the shared nets in reverse, so that pair_nmos maps onto itself under a half turn that swaps INP with INN and A with B. A row that no other row of its set mirrors (the one row of pair_pmos, n_bias and array_nmos, and each row of a stack) places the partners' buses at mirrored places about its middle, each between buses of the common source where there is one. Where such a row holds two or more members, the members' gate straps are repeated above the row in reverse order and joined to the straps below through the gates and a Metal2 riser. Partner gate nets rise on opposite sides, and any other gate net rises on both sides, so that both halves of the row see the same metal. A one-row pair with a gate net for each member thus has each gate strap once next to the diffusion and once next to the other member's strap, with the ring or the dummies' strap beyond it.

The extracted netlists of the same run give these couplings (fF):

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - First member
     - Second member
   * - pair_nmos
     - gate to VSS (INP, INN)
     - 34.60
     - 34.60
   * - pair_nmos
     - drain to VSS (A, B)
     - 5.03
     - 5.02
   * - pair_nmos
     - gate to own drain (INP to A, INN to B)
     - 11.82
     - 11.82
   * - pair_nmos
     - gate to TAIL
     - 10.73
     - 10.73
   * - pair_nmos
     - drain to TAIL
     - 34.33
     - 34.37
   * - pair_pmos
     - drain to VDD (A, B)
     - 33.60
     - 33.60
   * - pair_pmos
     - drain to PB (A, B)
     - 8.51
     - 8.51

The fold nodes' wiring capacitance to the rail agrees within 0.2% in pair_nmos (5.03 and 5.02 fF to VSS) and exactly in pair_pmos (33.60 fF to VDD). In the drawing before this one, a single row of ABBA put both end dummies of pair_pmos on A, which then carried 4.8 fF more to VDD than B.

The stacks are not yet wired alike, and ``pieplace:layout:stack_wiring`` stands in ``signoff/pending``. The bottom row of p_stack, BBCCBBCCBCAACBCCBBCCBB, is its own mirror image, so a mirror maps M10 onto M10 rather than onto M11. With the two MP0 fingers side by side in the middle, no row of 2, 10 and 10 fingers that maps M10 onto M11 has an exact centroid, because the places of M10 and M11 in each half would have to sum to 22.5. In n_stack the rows mirror the partners, but the bottom row has the ring below and the cascode row above, and C is both the drain of M5 and the gate net of M3 and M4, so C's straps and link load X3 and X4 differently.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - First member
     - Second member
   * - p_stack
     - fold node to VDD (A, B)
     - 33.85
     - 31.27
   * - p_stack
     - fold node to PB (A, B)
     - 7.49
     - 6.96
   * - p_stack
     - fold node to its cascode's drain (A to C, B to OUT)
     - 5.07
     - 5.41
   * - n_stack
     - inner node to VSS (X3, X4)
     - 18.06
     - 16.28
   * - n_stack
     - inner node to its cascode's drain (X3 to C, X4 to OUT)
     - 10.62
     - 7.39

Junction areas
--------------

The layout checker measures the source and drain diffusion of every net in the GDS, outside the gates, and ``make check`` prints it on each cell's ``junction`` line. The partners of every built cell carry the same drawn area (``tests/test_invariants.py::test_partners_carry_equal_drawn_junction_area``), and A and B of pair_nmos carry 71.2 um2 each, the hand count of ``test_pair_nmos_fold_nodes_against_hand_count`` (per row, the left dummy's end and shared pieces, an end and a shared piece per repeat of ABBABAAB, and the end pieces after the two breaks between repeats).

The extracted netlist does not carry these areas. Magic writes an end dummy whose source and drain are one net with one side of its diffusion only, and gives the first such terminal on a net the area and perimeter of the net's Metal1. In the sign-off run on commit c60c115 the end dummies on A and on B of pair_nmos carry as = 41.8 um2 and ps = 407 um, which is the Metal1 area and perimeter of A (and of B) measured with KLayout in the same GDS, so A and B each sum to 107.7 um2 against the 71.2 um2 drawn. KLayout's own device extraction of that GDS sums AS and AD to the drawn figure on every net. A probe on commit 46cd4e3, with the outer contacts of the end dummies removed so that their source and drain are two nets, was extracted by Magic with exactly the drawn areas (49.4 um2 on A and on B), which places the fault in the extraction and not in the drawing. The row ``pieplace:extraction:junction_area`` in ``signoff/pending`` records it, and the drawn areas above stand in. A and B are overstated alike, so the fold nodes of an op-amp judged on the extracted netlist carry more junction capacitance than drawn, which errs on the safe side for phase margin. The offset and mismatch rows are DC figures and do not see it.

Input pair offset
-----------------

The bench ``benches/pair_vos.sp`` holds the pair at the op-amp's bias: common mode at VDD/2, 250 uA in the tail, drains 0.6 V below VDD. A loop of testbench sources moves INN until the two drain currents are equal, and the bench prints the gate voltage of M2 minus that of M1 as ``vos_mv``. The project's rows hold the sigma of 40 mismatch samples to 1.05 mV at every corner, the input pair's share of the op-amp's offset budget, and the mean +- 3 sigma of the same samples within +-3.15 mV, so that a systematic offset fails too. A run whose loop cannot balance the currents prints no figure and fails.

On the extracted netlist the sigma was 0.755 to 0.757 mV over the five corners in the sign-off run on commit c60c115, and the mean +- 3 sigma reached -2.45 mV at ff_cold. The drawing before, in rows of ABBA over BAAB, gave 0.660 to 0.661 mV on commit 4864eaa. Both are 40 fixed samples, whose sigma scatters by about 11% (one standard error), and the redrawn rows give each finger a different place in the extracted netlist and so a different draw. The Pelgrom estimate from the kit's mismatch parameters, computed by ``pieplace.analysis.pair.pelgrom_sigma_mv`` at the gm/Id of the tt run in ``tests/test_pair_bench.py``, is 0.698 mV, of which 0.452 mV per device comes from the threshold and 0.198 mV from the current factor. The same bench on the schematic at tt over seeds 1 to 200, run by that test, gave 0.645 mV with a mean of 0.025 mV. The schematic draws one length and width deviation per device, while the extracted netlist draws one per finger. The extracted 0.757 mV lies 8% above the estimate, within the scatter of 40 samples.

Note that the 40 seeds that sign-off draws are one fixed sample. On the schematic, seeds 1 to 40 of the same run gave 0.48 mV, well under the 200-sample figure, so a 40-sample figure near the row's limit says little about the true sigma.

An operating-point run of the bench on the schematic without mismatch, at tt and ss_hot, gave these figures for M1:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (mS)
     - gm/Id (1/V)
     - Vgs (V)
     - Vdsat (V)
     - Vds (V)
     - Cgg (fF)
   * - tt
     - 1.902
     - 15.2
     - 0.877
     - 0.139
     - 1.927
     - 531
   * - ss_hot
     - 1.540
     - 12.3
     - 0.870
     - 0.175
     - 1.920
     - 492

A gm of 1.54 mS at ss_hot is about twice the 0.82 mS that a unity-gain frequency of 65 MHz needs at 2 pF. The pair's drain capacitance loads the fold nodes, and the op-amp's loop bench has not been run with it yet.

Source pair mismatch
--------------------

The bench ``benches/sources_mismatch.sp`` holds the drains of pair_pmos at the fold-node voltage and moves the common gate PB until the pair carries 225 uA a device, the current the op-amp's PMOS sources will carry. It prints the current mismatch of M10 against M11 as ``mismatch_pct``. The sources' share of the offset budget is 0.6 mV at the input, which at 225 uA and the input pair's gm of 1.54 mS at ss_hot is 0.41% of current. The rows hold the sigma to 0.4% and the mean +- 3 sigma within +-1.2%.

In the sign-off run on commit c60c115 the sigma on the extracted netlist was 0.124 to 0.171% over the corners, and the mean +- 3 sigma reached 0.523% at ff_cold. The balancing loop's gain is 1e6. At 1e7 one ss_cold sample of the redrawn pair found no operating point in a run on commit d29a42e, and at 1e6 the pair still carries twice isource within 0.2 uA. ``tests/test_sources_bench.py`` compares 200 samples on the schematic at tt with the estimate from the kit's mismatch parameters within 20%.

Bias mirror ratio
-----------------

The bench ``benches/n_bias_ratio.sp`` drives 50 uA into the diode MN0 of n_bias and holds the drains of MN1 and MN2 at the diode's voltage, so that channel-length modulation drops out. It prints the error of each copy against its ratio of the diode current (``mn1_error_pct`` and ``mn2_error_pct``, positive when the copy carries more) and the larger of the two, with its sign, as ``ratio_error_pct``. The row ``n_bias_ratio_error`` holds it within +-0.5% at every corner.

Every finger of n_bias is the same 5 um by 2 um device and the row runs without mismatch, so the figure can only show a drawing that lost or widened a finger. In the sign-off run on commit c60c115 it was below 1e-10% at every corner. ``tests/test_mirror_bench.py`` runs the bench on stand-in cells with MN1 and MN2 drawn wider or narrower by unequal amounts, in both orders, and compares each error with the width ratio within 10%.

Stack output resistance
-----------------------

The benches ``benches/n_stack_rout.sp`` and ``benches/p_stack_rout.sp`` hold OUT at 1.65 V and print the small-signal resistance into it at 10 Hz as ``rout_mohm``. The n_stack bench drives 125 uA into C and holds NC at 1.42 V. The p_stack bench draws 50 uA out of the diode MP0 and the input pair's 125 uA out of each fold node, and holds PC at 1.1 V and C at 1.65 V. An own run of both benches on the schematic of commit 4864eaa at the five corners, with vds and vdsat probed, found every device at least 94 mV above its saturation voltage. M5 at ff_hot is the closest, then M3 at ss_hot with 102 mV, and in p_stack M10 and M11 at ss_hot with 353 mV. NC sits between two limits, because a higher NC takes headroom from M5 at ff_hot and a lower one from M3 at ss_hot.

The rows ``n_stack_rout`` and ``p_stack_rout`` ask for 2.6 Mohm at every corner. The op-amp's 60 dB of DC gain at the input pair's gm of 1.54 mS (ss_hot) needs 0.65 Mohm at the output, and with 6 dB of margin 1.3 Mohm, so each side gives at least twice that. In the sign-off run on commit c60c115 the extracted n_stack gave 5.18 Mohm at ss_hot and up to 9.76 Mohm, and p_stack 44.6 Mohm at ss_hot and up to 111 Mohm, as on commit 4864eaa before the redrawing. The n_stack row has the least margin, at ss_hot.

``tests/test_stack_bench.py`` compares the bench at tt on the schematic with the hand value (gm + gmb) ro ro of the cascode over its source, read from the operating point of the same run, within 1.2x. A run on commit 4864eaa gave these figures:

.. list-table::
   :header-rows: 1

   * - Cell
     - Simulated (Mohm)
     - (gm + gmb) ro ro (Mohm)
     - Ratio
     - gm ro ro (Mohm)
     - Ratio
   * - n_stack (M6 over M4)
     - 8.35
     - 8.19
     - 1.02
     - 6.72
     - 1.24
   * - p_stack (M8 over M11)
     - 83.9
     - 83.3
     - 1.01
     - 61.0
     - 1.38

The body effect of the cascode adds 22% (NMOS) and 37% (PMOS) to its gm, because its source sits above its bulk. The plain gm ro ro therefore reads low, by more than a 1.2x window allows.

Stack mismatch and the 1:5:5 ratio
----------------------------------

The bench ``benches/n_stack_mismatch.sp`` drives 125 uA into C, holds NC at 1.42 V and holds OUT at the voltage of C, so that both sides of the mirror see the same drain voltages. It prints the current of the OUT side against the diode side as ``mismatch_pct``. ``benches/p_stack_mismatch.sp`` draws 50 uA out of MP0, holds A and B at 0.6 V below VDD and turns the cascodes off with PC on VDD, and prints M10 against M11. ``benches/p_stack_ratio.sp`` holds A and B at the voltage of PB and prints the error of M10 and M11 against five times the diode current, and the larger of the two with its sign.

The rows take the mirror's and the sources' share of the offset budget, 0.6 mV each at the input pair's gm of 1.54 mS (ss_hot). At 125 uA a side that is 0.74% for the NMOS mirror, held as a sigma of 0.7% and a mean +- 3 sigma within +-2.1% over 40 samples. At 250 uA it is 0.37% for the PMOS sources, held as 0.37% and +-1.1%. The sign-off run on commit c60c115 gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
   * - p_stack_mismatch_sigma
     - 0.37%
     - 0.157 to 0.211%
     - ff_cold worst
   * - p_stack_mismatch_3sigma
     - +-1.1%
     - -0.662%
     - ff_cold
   * - p_stack_ratio_error
     - +-0.5%
     - 8.7e-5% at most
     - ff_hot
   * - n_stack_mismatch_sigma
     - 0.7%
     - 0.424 to 0.639%
     - ff_cold worst
   * - n_stack_mismatch_3sigma
     - +-2.1%
     - 2.01%
     - ff_cold

``tests/test_stack_mismatch_bench.py`` compares 200 samples of each mismatch bench on the schematic at tt with the estimate from the kit's mismatch parameters at the gm/Id of the run, within 20%, runs stand-in cells with one device 10% wider in both orders against the width ratio, and checks that the ratio bench picks the larger error with its sign.

The NMOS mirror meets its rows on the 40 samples of sign-off, but not with margin. The drawing of commit 4864eaa read 0.821% at ff_cold in sign-off, and the redrawn cell of commit c60c115 reads 0.639%, although the schematic is the same. ``signoff sim signoff/primitives.toml n_stack_mismatch --corner ff_cold --samples 300`` on commit c60c115 gave 0.746% and a mean +- 3 sigma of -2.26%, both over their limits, so the 40-sample pass is a favourable draw, and ``pieplace:study:n_stack_mismatch_300`` in ``signoff/pending`` records it. With 300 samples the extracted n_stack of commit 4864eaa gave a sigma of 0.702% at ff_cold, 0.663% at ss_cold, 0.607% at tt, 0.483% at ss_hot and 0.517% at ff_hot, so the 40 fixed samples of sign-off read high at the cold corners, and the true figure at ff_cold sits on the limit. M3 and M4 run at a gm/Id of about 6.3 /V at ff_cold against 5.4 /V at tt. The sizes below were tried with ``signoff sim signoff/primitives.toml n_stack_mismatch --corner ff_cold --samples 300`` on copies of the project between commits 72d82df and 4864eaa, with only the sizing of n_stack and the bench's NC changed. The last column is gm3/(2 pi (Cgg3 + Cgg4)) of M3 and M4 at ss_hot on the schematic, a measure of the mirror pole at C.

.. list-table::
   :header-rows: 1

   * - M3 and M4 (um)
     - M5 and M6 (um)
     - NC (V)
     - Sigma at ff_cold
     - gm3/(2 pi Cgg) at ss_hot
   * - 40 by 2
     - 20 by 0.7
     - 1.5
     - 0.749%
     -
   * - 40 by 2
     - 40 by 0.7
     - 1.42
     - 0.702%
     -
   * - 40 by 2
     - 40 by 0.7
     - 1.3
     - 0.698%
     - 172 MHz
   * - 80 by 2
     - 40 by 0.7
     - 1.3
     - 0.634%
     -
   * - 120 by 2
     - 40 by 0.7
     - 1.3
     - 0.644%
     -
   * - 160 by 2
     - 40 by 0.7
     - 1.3
     - 0.586%
     -
   * - 40 by 2.5
     - 40 by 0.7
     - 1.3
     - 0.587%
     - 116 MHz
   * - 50 by 2.5
     - 40 by 0.7
     - 1.3
     - 0.534%
     - 109 MHz
   * - 40 by 3
     - 40 by 0.7
     - 1.3
     - 0.506%
     - 84 MHz

At 2 um a wider mirror gains little, because gm/Id rises as the area grows, and it loads C with gate capacitance. A longer mirror meets the rows, at a lower mirror pole. The cascodes count too. At 20 um by 0.7 um their threshold mismatch moves X3 against X4 and adds about 0.27% at ff_cold, which is why they are drawn at 40 um by 0.7 um. The choice of length weighs the mirror pole against the offset and belongs to the op-amp's sizing, so n_stack stays at 2 um for now, and the 300-sample figure stands in ``signoff/pending``.
