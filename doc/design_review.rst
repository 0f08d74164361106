Design review
=============

The pieplace architecture, which plans the op-amp and its primitives, was read by three reviewers, on ordinary operation, on limits and errors, and on budgets. A second reading of the architecture and the specification added three cases. Each finding is kept here with the case that shows it, the fix, and the test or run that covers it. Where the part is not built yet, the row says so, and the same item stands in ``signoff/pending``.

Severity is high where the clean design fails sign-off or a limit, and medium where a check passes a fault or fails a correct layout.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 6 38 30

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A device in two matched groups
     - M10 and M11 listed in two groups are drawn twice or once, so LVS or the checker fails the clean design.
     - high
     - Every device is in exactly one group. The match-line parser refuses a device named in two groups, with the file and line.
     - ``tests/test_intent.py::test_device_in_two_groups_fails`` on ``tests/cases/match_two_groups.spice``, and ``tests/test_check.py::test_device_in_two_groups_fails_the_schematic_checker`` for the schematic checker. MP0, M10 and M11 are the bottom row of p_stack alone, and ``tests/test_sizing.py::test_bad_stack_names_file_key_and_reason`` refuses a device named in both rows of a stack. ``signoff run signoff/primitives.toml`` matches p_stack in LVS with M10 and M11 at 100 um by 2 um each, their schematic widths. The op-amp's own LVS run is not built yet (``opamp:spec:*``).
   * - 2
     - Unlike nets shorted by shared diffusion
     - An M5 finger beside an M6 finger in one row shares a diffusion, which shorts C to OUT.
     - high
     - The row planner shares a diffusion only where both fingers put the same net there. Elsewhere the row gets a break, drawn as two diffusions.
     - ``tests/test_intent.py::test_unlike_neighbours_get_a_break`` for the plan of the row, ``tests/test_layout.py::test_unlike_neighbours_break_the_diffusion`` for the drawn break, and ``tests/test_check.py::test_shared_diffusion_on_two_schematic_nets_fails`` for the layout checker. The cells n_stack and p_stack, whose top rows hold 35 and 11 breaks between unlike cascodes, pass LVS alone in ``signoff run signoff/primitives.toml`` on commit bcd1994.
   * - 3
     - One length per group
     - One length for a whole stack gives 43 to 48 deg of phase margin at 2 um, or too much offset at 1 um.
     - high
     - One length and finger width per matched set, with the cascode length as a key of its own.
     - The stack template renders each row at its own length and width (``tests/test_intent.py::test_stack_renders_each_row_at_its_own_length_and_width``), and n_stack and p_stack are drawn at 2.5 and 2 um below and 0.5 and 0.4 um above. ``tests/test_check.py::test_clean_p_stack_passes_every_check`` passes a stack whose rows differ in length, and ``test_cascode_at_another_length_fails`` and ``test_schematic_checker_refuses_cascodes_of_two_lengths`` fail M7 unlike M8. The op-amp keeps its sources at 2 um, its mirror at 2.5 um and its cascodes at 0.4 um (PMOS) and 0.5 um (NMOS). ``make schematic-rows`` on commit ff1edb1 gives a phase margin of 66.2 deg at ff_cold and 67.3 deg at ss_hot on the schematic, and ``signoff run signoff/opamp.toml`` on the same commit 63.4 and 64.2 deg after extraction, each from ``benches/loop.sp`` and again from its raw data.
   * - 4
     - Offset budget does not close at 2 mV
     - Pair, sources and mirror each near 1.3 mV give 2.3 mV, and a 40-sample set near the limit fails at random.
     - high
     - Target sigma of 1.4 mV at most. The input pair gets 1.05 mV, the sources and the mirror 0.6 mV each at L of 2 um or more.
     - The project's rows ``pair_offset_sigma`` and ``pair_offset_3sigma`` in ``signoff/primitives.toml`` hold the input pair to 1.05 mV sigma and a mean +- 3 sigma within +-3.15 mV over 40 samples at every corner on the extracted netlist. ``tests/test_pair_bench.py::test_hand_sigma_against_samples`` compares 200 samples with the estimate from the kit's mismatch parameters. The rows ``p_stack_mismatch_sigma`` and ``n_stack_mismatch_sigma`` (with their mean +- 3 sigma rows) hold the PMOS sources and the NMOS mirror of the stack cells to 0.37% and 0.7% of current, their 0.6 mV shares. The NMOS mirror met them on the 40 samples of the sign-off run on commit c60c115 at 40 by 2 um, but 300 samples at ff_cold gave a sigma of 0.746%. The mirror moved to 32 by 2.5 um, and ``signoff sim signoff/primitives.toml n_stack_mismatch --corner ff_cold --samples 300`` gives 0.614% and a mean +- 3 sigma of -1.94% on commit 9c115e5, and 0.554% and 1.68% on commit ff1edb1, within the rows. The op-amp's offset rows on the extracted block, in ``signoff run signoff/opamp.toml`` on commit ff1edb1, give a sigma of 0.963 to 0.979 mV over 40 samples and a mean +- 3 sigma of -2.85 to 3.03 mV, so the magnitude of the mean plus 3 sigma stays under 5 mV at every corner. ``make schematic-rows`` on the same commit gives 0.792 to 0.864 mV on the schematic. ``make offset-500`` on commit 6d09621, whose design is that of ff1edb1, gives 0.989 mV at tt and 1.024 mV at ss_hot over 500 samples, with means of -0.21 and -0.23 mV, and the hand estimate from the kit's mismatch parameters and the gm ratios of the pair, the sources and the mirror within 3% of both ("Op-amp input offset over 500 samples", section Results).
   * - 5
     - A schematic-only variant can never pass
     - A variant without layout fails its rows for ever, and LVS has nothing to judge.
     - high
     - One configuration per block, judged on the extracted netlist. The schematic hold of the rows is the project's own check.
     - ``signoff/opamp.toml`` is the op-amp's only configuration. It names the block's layout and LEF, and its run on commit ff1edb1 ends in SIGNOFF PASS with every binding row met on the extracted netlist at the five corners. ``make schematic-rows``, part of ``make test``, holds the schematic to the same rows with ``python -m pieplace.check.values`` on the ``spec/values.csv`` of ``signoff sim ... --schematic`` (Folded-cascode op-amp, section Schematic rows in make test); on commit ff1edb1 every binding row held. The release run is not made while ``signoff/pending`` holds rows.
   * - 6
     - Centroid and orientation rules fail correct stacks and mirrors
     - Comparing centroids across a whole group fails a stack by a row pitch, and raw class counts fail a 1:5:5 mirror.
     - medium
     - Centroids are compared within a matched set, stack rows agree in x, and class counts are divided by the ratio.
     - ``tests/test_check.py``: ``test_stack_rows_must_share_their_centre_in_x`` (a clean two-row stack passes, and the upper row moved by one database unit fails), ``test_clean_mirror_passes_every_check`` and ``test_mirror_centroid_against_hand_calculation`` (a 1:5:5 mirror), ``test_clean_p_stack_passes_every_check``, ``test_swapped_cascode_fingers_fail_the_centroid`` (one M5 finger swapped with an M6 finger), ``test_flipped_m10_finger_fails_orientation``, ``test_three_member_set_compares_every_pair`` and ``test_ratio_of_one_to_five_passes_and_one_to_four_fails`` for the schematic checker. The drawn cells n_bias (2:2:1) and p_stack (1:5:5 below) pass both checkers in ``tests/test_invariants.py``.
   * - 7
     - Dummies classified backwards
     - With dummies taken as fingers without a schematic device, every correct end finger fails and a stray finger passes.
     - medium
     - Dummies are schematic devices named on their group's match line, gate on the off rail. The writer draws a dummy only for such a device, at the row end whose net it carries.
     - ``tests/test_intent.py::test_dummies_are_declared_schematic_devices``, ``test_undeclared_dummy_is_refused`` and ``test_dummy_on_the_wrong_net_is_refused``, and ``tests/test_layout.py::test_declared_dummies_are_the_only_ones``. The layout checker takes a dummy as a finger mapped to a declared dummy: ``tests/test_check.py::test_clean_pair_passes_every_check``, ``test_layout_only_finger_with_its_gate_on_vss_fails``, ``test_missing_end_dummy_fails`` and ``test_dummy_with_its_gate_off_the_rail_fails``, ``tests/test_invariants.py::test_dummies_and_ring`` over every built cell, and the fault ``dummy_removed`` in ``signoff run signoff/primitives.toml``. A probe that deleted MD1 from the rendered pair_nmos netlist made LVS in the same sign-off fail on the width of the parallel dummies MD1 and MD2, so LVS sees a missing dummy too.
   * - 8
     - Faults stopped by the library's checker
     - A build that runs the checkers first stops on the narrowed M2, so signoff never sees it.
     - medium
     - ``make views`` builds without checking. ``make check`` is a target of its own.
     - The Makefile's ``views`` target runs no checker, and ``check`` is a target of its own. ``signoff run signoff/primitives.toml --only faults -v`` builds the four layout faults with ``make views`` and reports each as caught by ``make check`` with its own text. The faults aimed at sign-off checks belong to the op-amp: ``signoff run signoff/opamp.toml`` on commit ff1edb1 reports ``short_b_out`` caught by LVS, ``narrow_m2`` by the mean +- 3 sigma offset row after extraction, and ``narrow_m2_schematic`` and ``opamp_ring_straps`` by ``make check``, each with its own text.
   * - 9
     - Hand-analysis windows too wide
     - A 2x window passes gd3 + gd4 for gd3 and pi for 2 pi, and a magnitude check misses INP and INN swapped.
     - medium
     - Gain and pole within 1.4x, the unity-gain frequency within 1.3x, and the low-frequency phase checked.
     - ``tests/test_hand.py``: ``test_hand_within_stated_factors`` holds the gain and the pole within 1.4x and the unity-gain frequency within 1.3x at the five corners, ``test_hand_within_tt_factor`` all three within 1.2x at tt, and ``test_sense_at_low_frequency`` the phase from INP (0 deg) and from INN (180 deg). ``test_planted_hand_fault_misses_its_factors`` applies ``tests/faults/hand_gd3_doubled.patch`` and ``hand_pi.patch`` to a copy, and ``test_swapped_inputs_fail_the_sense`` applies ``hand_inputs_swapped.patch``; each fails its comparison. ``test_within_edges`` puts a case just inside and just outside each factor, with the hand figure high and low.
   * - 10
     - The narrow-M2 fault cannot be built
     - A template that renders M2 with narrower fingers is refused by the row planner, so ``make views`` stops and the fault is no catch.
     - high
     - The patch plants the narrowing after planning, in the renderer's output and the writer's drawing of M2 alone, and the patched copy must build.
     - ``tests/faults/narrow_m2.patch``. ``tests/test_block_layout.py::test_patched_copy_renders_and_writes_its_block`` applies it to a copy, which renders M2 at 0.8 times M1's width (124.8 um against 156 um at the present sizes) and writes its block. The faults check of ``signoff run signoff/opamp.toml`` on commit ff1edb1 reports ``narrow_m2`` caught by the mean +- 3 sigma offset row after extraction and ``narrow_m2_schematic`` caught by ``make check`` (one finger width per set).
   * - 11
     - The phase budget assumes half of the drawn pair's gm1
     - The planning probe's pair gave 59 MHz, but a 240 by 1 um pair at 125 uA gives 104 to 120 MHz at 2 pF and a phase margin of 48 to 51 deg.
     - high
     - The budget holds the lag of the non-dominant poles at the unity-gain frequency to 27 deg with the drawn gm1 and the extracted fold nodes, and the sizing lowers gm1 or adds a capacitor on OUT.
     - The pair was resized to 144 by 1.25 um and then to 156 by 1.25 um, the cascodes were shortened, and the end dummies' outer sides moved to the ring net (Folded-cascode op-amp, sections Sizing and Sizing for the phase budget after extraction). The loop bench on the extracted block in ``signoff run signoff/opamp.toml`` on commit ff1edb1 gives 63.4 to 64.2 deg over the corners (63.43 deg at ff_cold) and 66.23 MHz at ss_hot, so the lag is 26.6 deg at most against the 27 deg budget, and both design targets hold. On commit a2eef1f it gave 61.0 deg and 63.94 MHz. The op-amp's design document gives the extracted capacitances and the lag per corner (section Results after extraction).
   * - 12
     - The tail carries 100 uA and its ratio is unchecked
     - M9 in array_nmos had 8 fingers against MN0's 4 at 50 uA, so the tail sank 100 uA, and nothing held its ratio to MN0.
     - medium
     - M9 sits in n_bias at its ratio to MN0, where the ratio bench and the checker hold it.
     - M9 has 20 fingers of 5 by 2 um and carries 248 to 250 uA on the schematic (``benches/headroom.sp``, the op-amp's design document, section Cascodes and bias). Since commit 23baeaf it stands in the row of n_bias, where the ratio row and the layout checker hold it (row L1).
   * - 13
     - Dummy names collide between groups
     - The renderer numbered dummies MD1, MD2 afresh in every group, so two groups in one cell named MD1 twice and the parser refused the cell.
     - medium
     - Dummy names carry their group's name.
     - The renderer names dummies ``MD1_input_pair``, ``MD1_tail`` and so on. ``tests/test_block.py::test_two_rendered_groups_in_one_cell_parse`` joins two rendered cells into one subcircuit, which parses, ``test_two_groups_of_a_block_name_their_dummies_after_themselves`` renders ``tests/cases/block_two_groups.yaml``, ``test_opamp_shares_no_dummy_name_between_groups`` holds the op-amp's 22 dummies distinct, and ``tests/test_intent.py::test_member_named_as_a_dummy_is_refused`` refuses a member named like a dummy.
   * - 14
     - LVS cannot see a ring's straps
     - Magic joins every p+ tie through the substrate, so an NMOS ring with no strap to VSS still extracts on VSS, and the primitive cells label VSS on the group's own metal, which the ring rule accepts.
     - low
     - In the block the rail labels sit on the rails only, the checker counts each ring side's straps to its rail, and a planted fault removes the straps of one ring.
     - Within a cell the ring rule now counts the tie's contacts on each side of the loop: ``tests/test_check.py::test_ring_contacted_at_one_place_fails`` (the earlier listed miss) and ``tests/test_check_foreign.py::test_ring_without_contacts_on_every_side_fails`` fail a ring with contacts on one, two or three sides, and ``test_ring_contacted_on_every_side_passes`` passes four. In the block the rail labels sit on the rails only, ``make check`` counts the straps that leave each ring on each side and reach the rail's label through metal and vias (``tests/test_block.py::test_check_command_passes_the_built_op_amp``, and row B4), and the fault ``opamp_ring_straps`` removes the straps of n_stack's ring, which the faults check of ``signoff run signoff/opamp.toml`` on commit ff1edb1 reports caught by ``make check``.

Second reading
--------------

The three cases of the second reading concern the layout checker and the oscillator. R1 is now checked. The oscillator is not built yet, so R2 and R3 were not simulated, and each stands in ``signoff/pending`` with its rule.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 6 38 30

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A guard ring tied to its rail only through the substrate
     - A closed p+ ring with its Metal1 strap left out passes a loop test, and LVS joins it to VSS through the substrate.
     - high
     - The layout checker must follow contacts and Metal1 from the ring to the rail's labelled port, with substrate and wells not conducting, and a missing-strap fault must fail it.
     - The layout checker extracts with substrate and wells not conducting and fails a tie that reaches any net but the ring net through contacts and metal: ``tests/test_check.py::test_ring_without_contacts_fails`` and ``test_ring_reaching_no_label_fails``, and the fault ``ring_strap`` (every ring drawn without contacts) in ``signoff run signoff/primitives.toml``. The writer labels the rail on the ring's own Metal1, so a ring without contacts is the missing strap of this layout.
   * - R2
     - The oscillator can power up stuck
     - A latch in its discharge state with the capacitor at 0 V is never toggled by a comparator that sees no crossing.
     - high
     - The latch is set and reset by level: below the low threshold it always charges, above the high one it always discharges. Start-up runs begin from both latch states with the capacitor at each rail.
     - Not built yet (``pieplace:oscillator:start_up``).
   * - R3
     - The oscillator's frequency reference is undefined
     - A current set by VDD/R with thresholds from VDD cancels the supply, but a resistor 15% high gives 8.7 MHz.
     - high
     - The oscillator's ports and the source of its current and thresholds are defined with its schematic. If a resistor sets the frequency, the clock bench also runs at the kit's resistor corners against 9 to 11 MHz.
     - Not built yet (``pieplace:oscillator:reference``).

Third and fourth rounds
-----------------------

The third round read the oscillator, the views, the crossing study and the rule scripts, and the fourth the oscillator's layout and the fully differential op-amp. Of their findings only the symbol's is built and tested. The others stand in ``signoff/pending`` with the part they concern.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 6 38 30

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The symbol test cannot see INP and INN swapped
     - With the pins swapped the follower feeds OUT back to INP and can settle 0.2% from the right operating point, where the probe reads -T, whose magnitude and unity-gain frequency are those of T.
     - high
     - The follower test also holds the phase margin within 1 deg, the phase of the loop gain at low frequency and a 10 mV step that OUT must follow, and the swapped-pin patch stays as its fault.
     - ``tests/test_follower.py`` runs the follower drawn in xschem on the op-amp's symbol against the loop bench at tt, and its planted patch ``tests/faults/symbol_swapped_inputs.patch`` must fail the phase at 1 Hz and the step. ``test_loop_probe_reading_minus_t_fails_on_phase_alone`` feeds -T to the comparison. In the run on commit e357739 the swapped follower went to VDD and failed all five comparisons, so the 0.2% operating point itself was not reached in ngspice (the op-amp's design document, section Symbol).
   * - 16
     - A layer that a cell does not draw fails every clean cell in the rule scripts
     - No cell draws TopMetal2, and a PMOS-only cell has no N+ active outside a well.
     - high
     - A layer or class that is not drawn is reported as such and passes, and a missing GDS, an unknown layer or a run that measured no shape fails, with planted cases on both sides of each class edge written at test time.
     - Not built yet (``pieplace:check:lu_b`` and ``pieplace:check:wide_metal``).
   * - 17
     - A compensation capacitor on OUT would break the hand analysis
     - A 1 to 1.3 pF capacitor on OUT makes the .ac results see 3.0 to 3.3 pF while the hand code uses CL = 2 pF.
     - low
     - None for the built op-amp, which has no capacitor on OUT. One added later enters the hand analysis.
     - The hand-analysis tests of ``tests/test_hand.py`` at five corners on the built op-amp.
   * - 18
     - The crossing study holds the op-amp at 3.0 V, outside its 3.3 V specification
     - The swing at 3.0 V reads 1.445 Vpp at ss_hot and 1.472 Vpp at ff_hot on the extracted op-amp.
     - medium
     - The study runs the op-amp from 3.0 to 3.6 V and lists a miss as a ``pieplace:crossing:`` row unless it is mended.
     - Not built yet (``pieplace:study:crossing``).
   * - 19
     - The oscillator's period counts each delay once
     - The capacitor runs past each threshold for one delay and needs the same again to come back, so each delay counts twice in the period.
     - medium
     - The period counts both delays twice and the whole capacitance on the timing node, and the duty measurement is tested on a 3 to 2 case in both orders.
     - Not built yet (``oscillator:spec``).
   * - 20 to 26
     - The fully differential op-amp's common-mode loop, hand figures, systematic error and swing
     - Findings 20 to 26 of the design review's fourth round.
     - high and medium
     - As the plan's section Fully differential op-amp now gives them.
     - Not built yet (``opamp_fd:spec``).

Probes of the layout checker
----------------------------

Cases that the project never saw were run on main at commit 7545c1c. The pair turned by 90, 180 and 270 degrees and mirrored passed, and its off-centroid copies failed. Three cases went wrong and are repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 6 38 30

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Labels in the group subcell
     - A correct ABBA pair drawn with ``klayout.db``, its labels in the group subcell only, fails with "no MOS device found", because the extraction reaches child circuits only through subcircuit instances of the top cell.
     - medium
     - The extractor walks every circuit it has not reached from the top, at each placement of its cell.
     - ``tests/test_check_foreign.py::test_pair_labelled_in_its_subcell_passes_every_check`` and ``test_two_groups_labelled_in_their_subcells_pass_every_check`` pass, ``test_missing_end_dummy_of_a_subcell_labelled_pair_fails`` fails the dummies rule, and ``test_subcell_labelled_pair_turned_passes`` passes the same pair turned and mirrored.
   * - P2
     - Sub-unit centroid offsets
     - One finger of pair_pmos moved by 1, 5 or 11 nm passes, because means are compared with a tolerance of one database unit over 12 fingers.
     - medium
     - Each two members of a set are compared exactly, their sums of gate centres scaled by the other's finger count and held equal as integers.
     - ``tests/test_check_foreign.py::test_library_pair_with_one_finger_moved_one_grid_step_fails`` (M10 or M11 moved 5 nm) and ``test_library_pair_with_one_finger_moved_one_grid_step_in_y_fails`` (the same, turned by 90 degrees) fail the centroid, ``test_exact_pair_centroid_against_hand_calculation`` and ``test_exact_mirror_centroid_against_hand_calculation`` compare the sums with a hand calculation, and ``tests/test_check.py::test_centroid_offset_of_one_database_unit_fails`` fails half a unit.
   * - P3
     - End dummies on one partner
     - A foreign ABBA row whose two end dummies share diffusion with A passes the dummies rule, which the planner refuses.
     - medium
     - The dummies rule holds the planner's condition on the drawn cell: the two end dummies share a net common to every member of the set, or the same terminal of two partners, one at each end.
     - ``tests/test_check_foreign.py::test_both_end_dummies_on_a_fail`` and ``test_turned_pair_with_both_end_dummies_on_a_fails`` fail the dummies rule, and ``test_end_dummies_on_each_partner_pass`` passes a row ending on A and on B. Every built cell still passes ``make check`` and ``tests/test_invariants.py``.

Probes of the block checks
--------------------------

Cases that the project never saw were run on main at commit 0ff7f98, with the layout checker's block mode and the fault draw. The clean op-amp passed, one M1 finger moved by 5 nm failed, and every ring gap and missing strap side tried in the op-amp failed. Four answers of the checker were wrong, the draw did not reach the block, and the schematic checker missed a rule that the writer applies. Each is repaired. The cases are copies of the built GDS and netlists, written at test time by the generators ``tests/cases/layout_copies.py`` and ``tests/cases/match_copies.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 6 38 30

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Straps read from the top cell only
     - The op-amp placed unchanged as the only instance under a new top cell named opamp, upright or mirrored, fails all seven strap checks with no strap on any side.
     - medium
     - The strap rule reads the whole hierarchy below the cell named as the block, flat.
     - ``tests/test_check_block.py::test_wrapped_block_passes`` at R0 and M90 passes every check with three straps on the left and right of every ring, and ``test_wrapped_copy_places_the_block_once_under_a_new_top`` shows the copy's hierarchy.
   * - B2
     - Straps only on the left and right sides
     - The op-amp turned by 90 degrees fails all seven strap checks with three straps at the bottom and three at the top of every ring.
     - medium
     - Two opposite sides, left and right or bottom and top, must have two straps each.
     - ``tests/test_check_block.py::test_turned_block_passes`` at 90 and 270 degrees. ``tests/test_straps.py`` holds the rule on small drawn rings: two straps on each of two opposite sides pass, one short on any side fails, two on sides that meet at a corner fail, and the failure names the short sides of the fuller pair in all four orders.
   * - B3
     - Stack rows compared in x only
     - p_stack, n_stack and n_casc turned by 90 degrees, as cells and inside the block, fail the centroid rule on the stacking coordinate.
     - medium
     - The rows of a stack share their centre along the row, in x where the gates run in y and in y where they run in x.
     - ``tests/test_check_block.py::test_stack_turned_passes`` for the three stack cells and ``test_turned_block_passes`` for the block. ``test_stack_with_its_upper_row_moved_one_grid_step_fails`` moves every gate of the upper row by 5 nm along the row, upright and turned, and only the centroid fails, with the coordinate named. ``test_moved_row_is_read_back_five_nanometres_along`` reads the move back from the copy.
   * - B4
     - A strap counted without reaching its rail
     - Any top-cell Metal1 that touched a ring and left it by 1 um counted. With each left strap of input_pair cut in its middle, its Via1 at the VSS spine removed, or the left VSS spine removed, every check passed.
     - medium
     - A strap counts only where its Metal1, vias and upper metal reach the label of the ring net with the Metal1 of every ring, contacts, substrate and wells taken out, and Metal1 that leaves a ring outwards and reaches neither the label nor another ring fails as an open strap. The fault ``opamp_straps_short`` stops input_pair's left straps 2 um short of the spine.
     - ``tests/test_check_block.py::test_straps_cut_from_the_spine_fail`` (cut to stubs, spine vias removed) fails input_pair's straps alone, and ``test_left_vss_spine_removed_fails_every_vss_ring`` fails the five VSS rings and passes the two VDD rings, each failing side with its three open straps. ``test_one_spine_via_removed_leaves_an_open_strap`` fails the one strap that lost its via while two still count. ``tests/test_straps.py`` fails a cut strap, a strap without its via, straps to a removed spine, straps to a rail labelled otherwise or not at all, and straps whose only path crosses another ring, and it fails one open strap on any side where two others still count and passes Metal1 of the group inside its ring. The faults check of ``signoff run signoff/opamp.toml`` on commit 5f1e0d2, on a clean clone, reports ``opamp_straps_short`` caught by ``make check`` with its own text, and the run ends in SIGNOFF PASS.
   * - B5
     - The fault draw never reaches the block
     - ``make fault-draw`` planted faults in the primitive cells only and ran only the cell checks, and given the op-amp, ``tests/faults/draw.py`` stopped in the netlist reader and left its temporary folder behind.
     - medium
     - The draw takes the op-amp's groups with the block checks, adds straps cut short, one via at a spine removed and one spine removed, and works in a temporary folder that goes on any exit.
     - ``tests/test_fault_draw.py``: the block's places cover its seven groups and the strap kinds, each strap plant changes exactly what it reports, a block trial of each kind runs Magic and the checkers, and the folder goes on a crash. The draw at a new seed is reported in Checkers, section Random draw.
   * - B6
     - The schematic checker ignores the pattern
     - p_stack's two ``set=`` fields written in the other order give a bottom row that mixes matched sets. The writer refuses it and ``make check`` passed it.
     - medium
     - The schematic checker holds the pattern rows as the writer reads them: one matched set a row, every member in a row of its set, and finger counts one common multiple of the letter counts. Both use one function of ``pieplace.intent``.
     - ``tests/test_check_pattern.py::test_sets_in_the_other_order_mix_the_bottom_row`` and ``test_sets_in_the_other_order_fail_the_opamp`` fail the cell and the block with the writer's own text, ``test_member_in_no_row_fails`` and ``test_finger_counts_must_fill_the_pattern_alike`` hold the other two rules with cases on both sides, and every built cell and the op-amp still pass.

Layout repairs
--------------

Four items of the op-amp's layout fell short of its plan after sign-off on commit ff1edb1, each listed in ``signoff/pending`` until it was met. Each is repaired, and none is listed now. The figures are from the run of ``make test`` on commit 82f0d3e in a clean clone, and from ``make opamp-rc`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 6 38 30

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The tail outside n_bias
     - M9 was drawn in array_nmos, so no ratio row and no finger-count check held it to five times MN0.
     - medium
     - M9 stands in n_bias at ratio 10 against MN0's 2, in the row DDAADDDDBBDDDDCCDDDDBBDDDDAADD, and array_nmos stays a primitive cell that the op-amp does not place. The ratio bench prints M9's error beside MN1's and MN2's, and the largest of the three with its sign.
     - The row ``n_bias_ratio_error`` of ``signoff run signoff/primitives.toml`` holds the largest error within +-0.5% at the five corners on the extracted cell (3.6e-10% at most). ``tests/test_mirror_bench.py`` runs stand-in cells with M9 drawn wider or narrower. The layout checker holds n_bias's finger counts in the ratio in ``make check``, and every binding row of the op-amp holds after extraction in ``signoff run signoff/opamp.toml``.
   * - L2
     - Partners not wired alike
     - A coupled 7.5% more than B to VDD and 3.5% more to VSS, and X3 3.3% more than X4 to VSS, against the plan's 2%.
     - medium
     - p_stack's bottom row BCCBCCBBBBAACCCCBBCBBC maps onto itself with M10 and M11 swapped, partner risers span the same heights, the fold nodes run over the column at mirrored places with their pads symmetric about the pair's rows, and the groups next to the pair stand beyond the extraction's 8 um side halo.
     - ``make coupling``, run by ``make test``, gives 0.02% to VDD and 0.52% to VSS on A and B, and 0.00% on X3 and X4. ``tests/test_coupling.py`` holds the check at 1.9% and 2.1% with the heavier partner first and second, and fails a missing netlist and one without the net. Each attempt is in the op-amp's design document, section Partners wired alike.
   * - L3
     - Unequal trunk stretches
     - The trunks of A and B between the input pair and p_stack were 21.69 and 23.39 um long.
     - medium
     - The shorter path takes a hairpin in Metal4 under its own trunk at one end, away from the other group, so that both paths from pad to pad are as long.
     - Both are 24.65 um on commit 82f0d3e. ``tests/test_block_layout.py::test_partner_stretches_between_the_pair_and_p_stack_are_alike`` holds them within 0.1 um, and ``test_shorter_partner_takes_the_hairpin_in_either_order``, ``test_hairpin_goes_to_the_upper_group_where_the_lower_has_no_room`` and ``test_no_room_for_a_hairpin_is_refused`` the choice of the hairpin.
   * - L4
     - Phase margin with wire resistance
     - With the wires' resistance extracted, the phase margin on commit 96a2af8 fell to 61.67 deg at ff_cold and below 63 deg at every corner, against the budget's target of 63 deg after extraction.
     - medium
     - Via arrays of 3 by 3 cuts on the pads of the signal nets, trunks and branches 1.12 um wide, each gate strap of the input pair fed by its own pad, and 2 um spines with rows of cuts at the ring straps.
     - ``make opamp-rc`` on commit 82f0d3e, the sign-off with wire resistance, passes every row and gives 63.01 deg at ff_cold and 63.36 to 63.84 deg at the other corners, against 63.31 to 64.04 deg with capacitance only. Its study of each net shorted in turn gives what each net's resistance still costs. ``tests/test_shorted.py`` holds the study's reading of the netlist and the loop log, the shorting of one net, its tied and farthest resistance against a hand count on a small netlist, the largest and farthest resistor in both orders, and the check that its unshorted copy gives signoff's own phase margin within 0.005 deg, and it fails a missing or garbled input. Each attempt is in the op-amp's design document, section Phase margin with wire resistance.

Listed misses
-------------

These cases of the project's own fail today. They stay in the tests, marked as expected failures, and pytest lists them in every run. Three earlier misses now pass without the mark. ``tests/test_layout.py::test_partners_have_mirrored_straps_and_equal_wiring[layout_row_two_gates]`` passes because a one-row pair repeats its gate straps above the row in reverse order, and ``tests/test_intent.py::test_end_dummies_load_both_partners_alike`` runs over every built cell and passes because the planner refuses a row that cannot end alike. The case of the first was redrawn from ABBA to ABBABAAB, since the planner now refuses its old row, which is kept as ``tests/cases/layout_row_abba.spice`` for ``test_drawn_netlist_with_a_row_that_cannot_end_alike_is_refused``. ``tests/test_check.py::test_ring_contacted_at_one_place_fails`` passes because the ring rule counts the contacts on each side of the loop (row 14).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Miss
   * - ``tests/test_opamp_benches.py::test_output_open_at_dc_fails[open-offset]`` and ``[open-supply]``
     - A stand-in op-amp whose output has no DC path leaves ngspice a singular matrix at the operating point. ngspice falls back to a transient operating point and prints a figure, so the offset and supply benches print -1650 mV and 0.05 mA instead of failing. The loop, trend and swing benches fail on the same case only because the gain is zero.
   * - ``tests/test_straps.py::test_straps_that_rise_from_the_ring_on_vias_count``
     - A ring strapped by Via1 straight up from its own Metal1, with the strap in Metal2, reads no strap, because the strap rule counts only Metal1 that leaves the ring. The library's block straps every ring in Metal1, so no built layout has such a strap.
   * - ``tests/test_check_block.py::test_block_wrapped_in_a_cell_named_after_it_passes``
     - The op-amp placed under a new top cell named opamp, with its own cell renamed opamp_core, fails the groups rule ("subcell opamp_core is no group of the netlist"), because every subcell named after the block and a suffix is taken for a group. The cases of row B1 name the inner cell wrapped_opamp.
   * - ``tests/test_opamp_benches.py::test_output_open_at_dc_fails[coupled-loop]``, ``[coupled-trend]``, ``[coupled-offset]`` and ``[coupled-supply]``
     - The same with the output fed only through a capacitor. The loop and trend benches then report a phase margin of 90 deg and a unity-gain frequency of 77.7 MHz, and the offset bench -1.77 mV, all within their limits. Only the swing bench fails.
