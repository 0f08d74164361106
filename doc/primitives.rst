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
     - ABBA over BAAB
     - p+ substrate tie on VSS
   * - pair_pmos
     - p_sources
     - M10 (drain A) and M11 (drain B), gate PB, source VDD
     - 12 of 10 um by 2 um each
     - ABBA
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

Cascodes of a stack share no net, so every place where an M5 finger meets an M6 finger (or M7 meets M8) is a break. The top row of n_stack has eleven breaks and that of p_stack five. The rows of a stack are centred on one x, which is exact because every pitch, break and row end is a whole number of 10 nm steps. One ring surrounds both rows.

Each row has its own Metal2 buses for source and drain over the diffusion, and Metal3 risers beside the rows join like nets across rows. Gates are contacted finger by finger and reach their nets through Metal2. The guard ring is a closed tie diffusion with contacts on all four sides and Metal1 closed all round, joined to the ring net's label on metal. The group is a Magic subcell named CELL_GROUP, and the top cell labels every net of the schematic on metal, with the ports in the schematic's order.

Sign-off
--------

``signoff run signoff/primitives.toml`` on commit 4864eaa ended in SIGNOFF OPEN, open only on the two mismatch rows of n_stack described below. It found no DRC violation in the kit's deck, matched every device and port in LVS, and gave these figures:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring capacitance (fF)
   * - pair_nmos
     - 38.28 by 24.4
     - 968.2
     - 221.3
   * - pair_pmos
     - 64.48 by 13.44
     - 866.6
     - 163.7
   * - array_nmos
     - 25.16 by 7.2
     - 198.9
     - 30.3
   * - n_bias
     - 29.92 by 7.2
     - 235.8
     - 62.1
   * - n_stack
     - 26.41 by 18.44
     - 511.5
     - 118.7
   * - p_stack
     - 60.74 by 24.68
     - 1499.1
     - 193.4

The top row of p_stack is less than a third as wide as the 24 fingers of the row below, and the ring encloses both, so about half of the cell's area holds no device.

Wiring
------

Partners are wired alike. Every second row takes the gate straps and the source and drain buses in reverse order, the dummies' strap stays outermost, and the Metal3 risers at the right end take the shared nets in reverse, so that pair_nmos maps onto itself under a half turn that swaps INP with INN and A with B. A one-row pair puts each drain bus between two buses of the common source. The extracted netlists of the same run give these couplings (fF):

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - First member
     - Second member
   * - pair_nmos
     - gate to VSS (INP, INN)
     - 33.91
     - 33.91
   * - pair_nmos
     - drain to VSS (A, B)
     - 4.44
     - 4.44
   * - pair_nmos
     - gate to own drain (INP to A, INN to B)
     - 11.74
     - 11.74
   * - pair_nmos
     - gate to TAIL
     - 10.73
     - 10.73
   * - pair_nmos
     - drain to TAIL
     - 32.84
     - 32.84
   * - pair_pmos
     - drain to PB (A, B)
     - 7.27
     - 7.03
   * - pair_pmos
     - drain to VDD (A, B)
     - 35.40
     - 30.56

In one row of ABBA both row ends belong to M10, so both end dummies share the diffusion of fold node A, and A carries 4.8 fF more to VDD than B. The two-row pattern of pair_nmos puts one row's dummies on A and the other's on B, which balances them.

The stacks are not yet wired alike. In the same run the extracted p_stack couples A and B to the bias and the supply as below. The totals of A and B agree within 3%, but A is held mostly by VDD and B by PB. Where the difference arises in the drawing has not been traced yet. In n_stack the inner nodes X3 and X4 carry 41.1 and 41.9 fF in all.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - First member
     - Second member
   * - p_stack
     - fold node to VDD (A, B)
     - 20.59
     - 8.31
   * - p_stack
     - fold node to PB (A, B)
     - 9.57
     - 19.89
   * - p_stack
     - fold node to its cascode's drain (A to C, B to OUT)
     - 2.36
     - 2.37
   * - n_stack
     - inner node to VSS (X3, X4)
     - 15.13
     - 11.28
   * - n_stack
     - inner node to C (X3, X4)
     - 6.70
     - 11.61

Junction areas in the extracted netlist
---------------------------------------

In the extracted pair_nmos of the same run, the source terminals of two end dummies (one on A, one on B) carry as = 31.4 um2 and ps = 305 um, where the diffusion each shares is 3.8 um2. The junction area of net A then sums to 82.3 um2 over all terminals, against 56.2 um2 of drawn A diffusion (13 shared strips of 3.8 um2 and two end strips of 3.4 um2), and its perimeter to 585 um against about 311 um. The fold nodes of an op-amp judged on such a netlist carry more junction capacitance than drawn, which errs on the safe side for phase margin. The offset and mismatch rows are DC figures and do not see it.

Input pair offset
-----------------

The bench ``benches/pair_vos.sp`` holds the pair at the op-amp's bias: common mode at VDD/2, 250 uA in the tail, drains 0.6 V below VDD. A loop of testbench sources moves INN until the two drain currents are equal, and the bench prints the gate voltage of M2 minus that of M1 as ``vos_mv``. The project's rows hold the sigma of 40 mismatch samples to 1.05 mV at every corner, the input pair's share of the op-amp's offset budget, and the mean +- 3 sigma of the same samples within +-3.15 mV, so that a systematic offset fails too. A run whose loop cannot balance the currents prints no figure and fails.

On the extracted netlist the sigma was 0.660 to 0.661 mV over the five corners in the same sign-off run, and the mean +- 3 sigma reached 2.04 mV at ff_hot. The Pelgrom estimate from the kit's mismatch parameters, computed by ``pieplace.analysis.pair.pelgrom_sigma_mv`` at the gm/Id of the tt run in ``tests/test_pair_bench.py``, is 0.698 mV, of which 0.452 mV per device comes from the threshold and 0.198 mV from the current factor. The same bench on the schematic at tt over seeds 1 to 200, run by that test, gave 0.645 mV with a mean of 0.025 mV. The schematic draws one length and width deviation per device, while the extracted netlist draws one per finger, so the extracted sigma sits a little lower.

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

In the same sign-off run the sigma on the extracted netlist was 0.168 to 0.224% over the corners, and the mean +- 3 sigma reached 0.680% at ff_cold. ``tests/test_sources_bench.py`` compares 200 samples on the schematic at tt with the estimate from the kit's mismatch parameters within 20%.

Bias mirror ratio
-----------------

The bench ``benches/n_bias_ratio.sp`` drives 50 uA into the diode MN0 of n_bias and holds the drains of MN1 and MN2 at the diode's voltage, so that channel-length modulation drops out. It prints the error of each copy against its ratio of the diode current (``mn1_error_pct`` and ``mn2_error_pct``, positive when the copy carries more) and the larger of the two, with its sign, as ``ratio_error_pct``. The row ``n_bias_ratio_error`` holds it within +-0.5% at every corner.

Every finger of n_bias is the same 5 um by 2 um device and the row runs without mismatch, so the figure can only show a drawing that lost or widened a finger. In the sign-off run on commit 4864eaa it was below 1e-10% at every corner. ``tests/test_mirror_bench.py`` runs the bench on stand-in cells with MN1 and MN2 drawn wider or narrower by unequal amounts, in both orders, and compares each error with the width ratio within 10%.

Stack output resistance
-----------------------

The benches ``benches/n_stack_rout.sp`` and ``benches/p_stack_rout.sp`` hold OUT at 1.65 V and print the small-signal resistance into it at 10 Hz as ``rout_mohm``. The n_stack bench drives 125 uA into C and holds NC at 1.42 V. The p_stack bench draws 50 uA out of the diode MP0 and the input pair's 125 uA out of each fold node, and holds PC at 1.1 V and C at 1.65 V. An own run of both benches on the schematic of commit 4864eaa at the five corners, with vds and vdsat probed, found every device at least 94 mV above its saturation voltage. M5 at ff_hot is the closest, then M3 at ss_hot with 102 mV, and in p_stack M10 and M11 at ss_hot with 353 mV. NC sits between two limits, because a higher NC takes headroom from M5 at ff_hot and a lower one from M3 at ss_hot.

The rows ``n_stack_rout`` and ``p_stack_rout`` ask for 2.6 Mohm at every corner. The op-amp's 60 dB of DC gain at the input pair's gm of 1.54 mS (ss_hot) needs 0.65 Mohm at the output, and with 6 dB of margin 1.3 Mohm, so each side gives at least twice that. In the sign-off run on commit 4864eaa the extracted n_stack gave 5.18 Mohm at ss_hot and up to 9.76 Mohm, and p_stack 44.6 Mohm at ss_hot and up to 111 Mohm. The n_stack row has the least margin, at ss_hot.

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

The rows take the mirror's and the sources' share of the offset budget, 0.6 mV each at the input pair's gm of 1.54 mS (ss_hot). At 125 uA a side that is 0.74% for the NMOS mirror, held as a sigma of 0.7% and a mean +- 3 sigma within +-2.1% over 40 samples. At 250 uA it is 0.37% for the PMOS sources, held as 0.37% and +-1.1%. The sign-off run on commit 4864eaa gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
   * - p_stack_mismatch_sigma
     - 0.37%
     - 0.157 to 0.210%
     - ff_cold worst
   * - p_stack_mismatch_3sigma
     - +-1.1%
     - -0.651%
     - ff_cold
   * - p_stack_ratio_error
     - +-0.5%
     - 8.7e-5% at most
     - ff_hot
   * - n_stack_mismatch_sigma
     - 0.7%
     - 0.551 to 0.821%, over the limit at ff_cold, ss_cold and tt
     - ff_cold worst
   * - n_stack_mismatch_3sigma
     - +-2.1%
     - 2.47%
     - ff_cold

``tests/test_stack_mismatch_bench.py`` compares 200 samples of each mismatch bench on the schematic at tt with the estimate from the kit's mismatch parameters at the gm/Id of the run, within 20%, runs stand-in cells with one device 10% wider in both orders against the width ratio, and checks that the ratio bench picks the larger error with its sign.

The NMOS mirror misses its rows. With 300 samples the extracted n_stack of commit 4864eaa gives a sigma of 0.702% at ff_cold, 0.663% at ss_cold, 0.607% at tt, 0.483% at ss_hot and 0.517% at ff_hot, so the 40 fixed samples of sign-off read high at the cold corners, and the true figure at ff_cold sits on the limit. M3 and M4 run at a gm/Id of about 6.3 /V at ff_cold against 5.4 /V at tt. The sizes below were tried with ``signoff sim signoff/primitives.toml n_stack_mismatch --corner ff_cold --samples 300`` on copies of the project between commits 72d82df and 4864eaa, with only the sizing of n_stack and the bench's NC changed. The last column is gm3/(2 pi (Cgg3 + Cgg4)) of M3 and M4 at ss_hot on the schematic, a measure of the mirror pole at C.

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

At 2 um a wider mirror gains little, because gm/Id rises as the area grows, and it loads C with gate capacitance. A longer mirror meets the rows, at a lower mirror pole. The cascodes count too. At 20 um by 0.7 um their threshold mismatch moves X3 against X4 and adds about 0.27% at ff_cold, which is why they are drawn at 40 um by 0.7 um. The choice of length weighs the mirror pole against the offset and belongs to the op-amp's sizing, so n_stack stays at 2 um for now and both rows stand in ``signoff/pending``.
