===================
Design review table
===================

This table follows every finding of the design review of the lase plan, the findings made while building, the cases of the second review of the plan, and the cases of the probe of the landed build. Each row names the test or run that covers it. Tests are named by their pytest node id. A row whose part is not built yet says so and names its row of the pending list, ``signoff/pending``.

Two runs are quoted, both on the 8-core build machine with ngspice-45 and the sky130A combined tt models. The sample run is ``make sample``, which is ``lase extract`` of the six seed cells, ``lase lvs``, ``lase leak --corner tt --temp 25,110`` of the six cells, and ``lase verify``. The signoff run is ``signoff run signoff/lase.toml`` on the build that the sample run left.

Design review of the lase plan
==============================

Rows R1 to R15 are the review's findings. Rows P1 to P8 are the planning measurements listed with it, which the project repeats with its own code before relying on them.

.. list-table::
   :header-rows: 1
   :widths: 5 15 8 24 22 26

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - A latch loses its stored value under the planned sweep.
     - high
     - In dlxtp_1, after a 1 is written, altering GATE to 0 and running ``op`` gave Q=1.44 V at 25 C but 2e-8 V at 110 C. A DC sweep of GATE lost Q at 0.81 V at 110 C, and moving D with GATE=0 flipped Q at the first step.
     - One deck per stored value, with ``.nodeset`` on the two storage nodes that the cell table names, and Q checked in every state.
     - ``tests/test_leakage_spice.py::test_latch_holds_both_stored_values_at_25_and_110_c``, ``tests/test_leakage_spice.py::test_latch_with_its_nodeset_reversed_holds_the_other_value_and_fails_the_run``, ``tests/test_leakage_spice.py::test_latch_entry_must_name_nodes_of_the_netlist``, ``tests/test_leakage_store.py::test_a_latch_row_is_checked_for_its_stored_value``, ``tests/test_leakage_store.py::test_a_latch_deck_sweeps_the_states_of_its_stored_value``, and for the second simulation ``tests/test_verify.py::test_latch_library_passes_and_both_stored_values_hold`` and ``tests/test_verify.py::test_latch_with_reversed_nodeset_fails_on_q``. In the sample run all 12 states at 25 C and 110 C found Q within 1 mV of the stored value's rail, and dlxtp_1 entered both libraries with a kit median of 29.4%.
   * - R2
     - A gmin of 1e-15 S distorts the 25 C states.
     - high
     - nor4_1 at 25 C had eight of 16 states move by 1.6% to 18.5% between 1e-15 and 1e-18 S, with ``A&!B&!C&!D`` at 106.2 fW against 89.6 fW. At 1e-18 and 1e-21 S the states agreed within 0.16%.
     - Every state is simulated at 1e-18 S and again at 1e-21 S. A state that moves by more than 1% is flagged and may not enter Liberty.
     - ``tests/test_states.py::test_gmin_shift_just_past_one_percent_is_flagged``, ``tests/test_states.py::test_gmin_shift_just_under_one_percent_is_not_flagged``, ``tests/test_states.py::test_gmin_shift_of_a_zero_check_is_infinite``, ``tests/test_states.py::test_gmin_shift_refuses_nan``, ``tests/test_leakage_spice.py::test_nor4_states_pass_the_gmin_check``, ``tests/test_leakage_spice.py::test_leak_writes_one_group_per_state_and_refuses_a_flagged_state``. In the sample run no state moved by more than 0.30%, and nor4_1's ``A&!B&!C&!D`` gave 89.58 fW.
   * - R3
     - OpenSTA drops leakage groups related to VPB.
     - high
     - A cell with a VPWR group of 1.0 nW and a VPB group of 0.5 nW for one ``when`` gave 1.0 nW in ``report_power`` with ``set_case_analysis``. For nor4_1's ``!A&!B&!C&D``, VPB carries 99.7% of the power.
     - One group per state, with ``related_pg_pin`` the primary power pin and the total from all sources as its value. The split by terminal stays in the results store.
     - ``tests/test_report_power.py::test_ebufn_every_state_agrees`` and ``tests/test_report_power.py::test_nor4_every_state_agrees`` run ``report_power`` with ``set_case_analysis`` on every state of ebufn_2 and nor4_1, measured by the test's own ``lase leak`` run, and every state agreed with its stored total within 0.1%. ``tests/test_report_power.py::test_nwell_groups_are_dropped`` moves the n-well part into groups related to VPB and sees ``!A&!B&!C&D`` lose 99.7%. Also ``tests/test_liberty.py::test_one_leakage_group_per_state`` and ``tests/test_liberty.py::test_opensta_reports_each_state_total`` on a fragment with test values.
   * - R4
     - The n-well current was named junction leakage.
     - medium
     - One off ``pfet_01v8_hvt`` with its drain at 0 V drew 0.12, 1.5 and 7.7 pA from VPB at a gate voltage of 1.4, 1.8 and 2.2 V, so the current is largely gate-induced drain leakage.
     - The part is named "n-well current, junction and GIDL" and is stored as ``power_nwell``.
     - The parts table of the reference manual. ``tests/test_leakage_spice.py::test_nor4_state_power_equals_sum_of_sources`` checks that the parts add up to the total. The rise with gate voltage is not measured again by a test.
   * - R5
     - ebufn_2's floating Z reads as driven at 85 C and 110 C.
     - high
     - With TE_B=1 and Z open, Z rests at 0.48 and 0.68 V at 25 C but at 0.08 and 1.77 V at 110 C, inside the 10% band, so no state floats and ``three_state`` is lost.
     - An output floats when holding it at the opposite rail draws less than 1 nA. Functions are derived at the nominal corner and checked at the others.
     - ``tests/test_states.py::test_held_current_just_past_one_nanoamp_counts_as_driven``, ``tests/test_states.py::test_held_current_just_under_one_nanoamp_floats``, ``tests/test_states.py::test_other_temperature_disagreeing_fails``, ``tests/test_states.py::test_three_state_function_from_truth_table``, ``tests/test_leakage_spice.py::test_ebufn_disabled_states_float_at_both_temperatures``. In the sample run the held disabled states drew 0.02 pA to 32 pA and the enabled states 121 uA to 352 uA.
   * - R6
     - ``lase predict nor4_1`` has no fit to use.
     - medium
     - The fit list as first specified holds no ``pfet_01v8_hvt``, which is nor4_1's stack device. ``pfet_01v8`` leaks 55,000 times more at Vgs=0.
     - ``lase fit`` also fits every model in the cells' netlists, and ``lase predict`` fails, naming the model, when its fit is missing.
     - Not built yet (``plan:fit``, ``plan:predict``).
   * - R7
     - nor4_1 leaves the library, and its fault is then caught by nothing.
     - high
     - Kit medians on extractions were nor4_1 100%, a2111oi_2 174%, clkinv_8 167%, mux2i_1 36%, ebufn_2 23% and dlxtp_1 29%. The netgen check ran only inside ``lase extract``, which rewrites the edited netlist.
     - ``lase lvs`` is a command of its own over every extracted netlist, run in CI, and is the command of the length fault.
     - ``tests/test_lvs.py::test_clean_extractions_pass``, ``tests/test_lvs.py::test_doubled_nmos_length_fails_on_nor4_1``, ``tests/test_pending.py::test_every_left_out_cell_is_listed_with_the_reported_median``. In the sample run nor4_1 was left out at 94.5%, and the signoff run caught the fault ``nor4_1_nmos_length``.
   * - R8
     - Yosys cannot map with the libraries that remain.
     - high
     - With a library of ebufn_2 and dlxtp_1 alone, ``abc -liberty`` stops with "Library with only 0 cell classes cannot be used".
     - The mapping design is chosen from the functions that a library holds, and a library that maps no design is listed by name.
     - ``lase map``, run by ``make sample`` on every written library. ``tests/test_mapping.py::test_library_of_ebufn_2_alone_maps_no_design`` is the case of this row. It refuses the library with the reason that ebufn_2's output is three-state, and ``tests/test_mapping.py::test_library_that_maps_no_design_passes_on_the_pending_list`` passes it only with its pending row. ``tests/test_mapping.py::test_latch_library_maps_the_transparent_latch`` maps a library of ebufn_2 and dlxtp_1 by ``dfflibmap``, and ``tests/test_mapping.py::test_complete_subset_maps_both_designs`` maps both designs with a subset of the shipped library. In the sample run both written libraries mapped ``transparent_latch`` to two dlxtp_1 and read cleanly in OpenSTA, so no library stands on the pending list for mapping. Yosys also reads every written library in ``tests/test_liberty.py::test_yosys_reads_a_fragment`` and ``tests/test_liberty.py::test_tools_read_a_merged_library``.
   * - R9
     - The sg13g2 kit breaks the power split, the header read and the kit match.
     - high
     - With A high, 32% of sg13g2_inv_1's power comes from the input source. The shipped sg13g2 header has no ``voltage_map`` and no pg pins. 337 of its 637 ``when`` strings name an output, so matching by string finds no nor4_1 state, and a median of nothing passes a test written as ``median > 0.30``.
     - A kit record carries its leakage style and pg names. States are matched by evaluating both ``when`` expressions, and an unmatched state or an empty match fails.
     - ``tests/test_kitcheck.py::test_matching_when_the_shipped_when_names_outputs``, ``tests/test_kitcheck.py::test_unmatched_state_fails``, ``tests/test_kitcheck.py::test_no_states_fails``, ``tests/test_kitcheck.py::test_no_shipped_groups_fails``, ``tests/test_kitcheck.py::test_state_matching_two_groups_fails``. The gate part of the power counts input sources. The sg13g2 record and a header without a voltage map are not built yet (``plan:kit-sg13g2``).
   * - R10
     - One exponential per state misses the derived corner.
     - medium
     - ebufn_2 trained at 25 and 110 C and 1.60 to 1.95 V was 63% off at 85 C and 1.65 V, which passes only by the 5 pA floor. Five training temperatures still missed by 19%.
     - Piecewise exponential interpolation on a grid of 10 C by 0.1 V around the corner, which missed by at most 2.2% on ebufn_2 and nor4_1. A corner outside the grid is refused, and relative errors are printed beside the gate.
     - Not built yet (``plan:scale``). See C1.
   * - R11
     - The second simulation pays one model load per state.
     - high
     - 68 states at three corners make 204 starts of 7 s, 24 minutes of CPU, repeated in signoff's fault copies.
     - One deck per cell and corner, with states set from the written ``when`` strings and ``reset`` before each ``op``. Decks name their files relative to the run folder, so copies hit the cache.
     - ``tests/test_verify.py::test_deck_loads_models_once_and_sets_every_state_after_reset``, ``tests/test_verify.py::test_temperature_lost_to_reset_fails``, ``tests/test_verify.py::test_clean_library_passes``, ``tests/test_verify.py::test_exchanged_when_strings_are_caught``, ``tests/test_verify.py::test_value_off_by_two_percent_is_caught_and_half_a_percent_is_not``, ``tests/test_verify.py::test_exchanged_when_strings_give_the_same_deck``, and the fault ``swapped_when``, caught in the signoff run. In the benchmark run the second simulation of all six cells at two corners, 14 decks, took 130.4 s of CPU against the 150 s planned.
   * - R12
     - signoff was budgeted at one minute.
     - high
     - Its model loads alone take about 240 s of CPU for six cells at three corners, and each fault reruns part of it in a copy.
     - A budget of 900 s of CPU with the fault copies. Fault builds never simulate, and the unit fault is narrowed to one cell's leakage items.
     - The signoff run. The build of ``leakage_unit`` is ``lase leak --from-store``, that of ``nor4_1_nmos_length`` edits the netlist, and ``store_lock_on_replaced_file`` has no build and runs one unit test, so none simulates. The unit fault is narrowed to ``arcs:sky130_fd_sc_hd__ebufn_2/*/leakage/*``. The benchmark run (``make bench``, the benchmark report) timed the whole signoff run with its four fault copies at 37.3 s of wall time and 84.0 s of CPU, for two written cells.
   * - R13
     - The flattened estimate run has no size bound.
     - medium
     - Loading took 24 s at 100 nor4_1 instances and 94 s at 200, and had not finished after 120 s at 1000, at about 7 MB per instance.
     - The CI design has at most 200 instances, budgeted at 240 s. Larger designs run outside CI.
     - Not built yet (``plan:estimate``).
   * - R14
     - Capacitance runs are missing from the budget, and an abstol of 1e-18 A stops a transient.
     - medium
     - 276 transients take 0.6 s each. A transient with abstol 1e-18 A fails at its first point.
     - One deck per cell and pin that saves only the source current, with the default abstol and gmin in transients and a budget row of its own.
     - ``tests/test_capacitance.py::test_decks_set_neither_abstol_nor_gmin``, ``tests/test_capacitance.py::test_transient_with_leakage_abstol_fails_at_its_first_point``, ``tests/test_capacitance.py::test_deck_raw_holds_only_time_and_the_ramp_current``, ``tests/test_capacitance.py::test_ideal_capacitors_within_one_percent``. In the benchmark run the 19 capacitance decks of the six cells' inputs took 205.7 s of CPU, two at once, against the 210 s planned. Each deck still loads the whole tt section, because the selection of a netlist's model files is not built yet (``plan:model-selection``).
   * - R15
     - The whole CI was budgeted at 15 minutes.
     - medium
     - The budget rows add up to about 2380 s of CPU, and to 44 minutes when the fault copies miss the cache.
     - Budgets are a sum of rows, with the cache hit in copies stated as a condition.
     - No test. The budget is a table of the lase architecture, and the whole CI of phase 1 cannot be timed until its parts are built.
   * - P1
     - Kit comparison, all sources, plain netlists.
     - measurement
     - Medians were nor4_1 153%, a2111oi_2 191%, mux2i_1 35%, ebufn_2 27% and clkinv_8 166%. With the ``libs.tech/ngspice`` models nor4_1 gave 136%.
     - The shipped sky130 tables disagree with the open models, so the gate stands per cell and the cells that miss are left out and listed. The cause is not studied here.
     - ``tests/test_kitcheck.py::test_bound_at_and_just_past_the_limit``, ``tests/test_kitcheck.py::test_median_against_a_hand_calculation``, ``tests/test_kitcheck.py::test_shipped_nor4_matches_every_state``. The sample run gave 94.5%, 174.0%, 35.9%, 22.8% and 166.7% on extracted netlists, so only ebufn_2 is written.
   * - P2
     - Kit comparison on sg13g2 nor4_1, kit netlist.
     - measurement
     - The median was 4.2% with the input gate current counted and 66% without.
     - The method is sound where the kit's models match, and gate current must be counted.
     - Not built yet (``plan:kit-sg13g2``). The gate part of the power already counts input sources.
   * - P3
     - Gate current of the sky130 models.
     - measurement
     - ``igs``, ``igd``, ``igb``, ``igcs`` and ``igcd`` are zero in the combined models.
     - The documents say that gate leakage was not measured on sky130.
     - The gate current report of the sample run gave zero ``igs``, ``igd``, ``igb``, ``igcs`` and ``igcd`` for ``nfet_01v8``, ``pfet_01v8_hvt`` and ``special_nfet_01v8``, on and off, and the reference manual says that gate leakage was not measured on sky130. ``tests/test_leakage_spice.py::test_gate_current_report_reads_every_terminal``, and ``tests/test_leakage_spice.py::test_gate_current_report_sees_a_gate_leak``, which puts a 1e12 ohm resistor on a gate and finds its 1.8 pA.
   * - P4
     - An ``alter`` and ``op`` loop against one instance per state.
     - measurement
     - 32 states took 0.8 s after a model load of 7.7 s, against 25 s for the deck with one instance per state.
     - The loop is the method.
     - The leakage deck is the loop, run by every test in ``tests/test_leakage_spice.py`` and by the sample run. The benchmark run gave 42.4 s of CPU for the decks of the five combinational cells and 14.9 s for the latch's two decks, at two temperatures and two gmin values with an empty cache, two decks at once. A one-instance-per-state deck was not run again.
   * - P5
     - ``option temp=110`` in a loop against ``.temp 110``.
     - measurement
     - The currents were identical.
     - Temperature is changed in the loop.
     - ``tests/test_leakage_spice.py::test_temperature_loop_matches_temp_card``, within 0.1%.
   * - P6
     - Branch current resolution.
     - measurement
     - About 1e-18 A.
     - States near it are flagged by the gmin check.
     - The gmin check and its tests listed under R2. The resolution itself has not been measured again.
   * - P7
     - liberty-parser on the shipped tt library.
     - measurement
     - A parse took 9.4 s and the trees were identical after a round trip. OpenSTA read the same file in 0.7 s.
     - liberty-parser is the parser, and its speed is a performance goal. lase parses only the shipped header and one shipped cell at a time.
     - ``tests/test_liberty.py::test_read_header_matches_a_full_parse``, ``tests/test_liberty.py::test_fragment_round_trip``, and the round trip of the whole shipped library in ``tests/test_libertyfiles.py::test_parse_command_round_trip_leaves_nothing``, whose trees were identical. In the benchmark run the parse took 9.0 s with a peak of 188 MB, and OpenSTA read the same file in 0.5 s, 17.2 times faster. See F4.
   * - P8
     - The nor4_1 fault as first specified names a stacked NMOS.
     - measurement
     - nor4_1's NMOS are in parallel and its PMOS are stacked.
     - The fault is planted on one nor4_1 NMOS, the device that was named.
     - ``tests/test_lvs.py::test_fault_script_uses_project_relative_path``, ``tests/test_lvs.py::test_doubled_nmos_length_fails_on_nor4_1``, and the fault ``nor4_1_nmos_length``, caught in the signoff run.

Findings made while building
============================

.. list-table::
   :header-rows: 1
   :widths: 5 17 30 22 26

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - F1
     - A second instance with its output held spoils the open instance's convergence.
     - With the open instance and an instance holding its output in one deck, a2111oi_2 at 25 C gave state totals near -1e-7 W, and the gmin check flagged 13 states. The held instance's currents of up to milliamperes share the matrix with the open instance's femtoampere currents.
     - One instance per deck, with each output held through a resistor that is altered between 1e30 ohm and 1 ohm.
     - The sample run, in which every state of the six seed cells moved by less than 0.3% between 1e-18 and 1e-21 S. ``tests/test_leakage_spice.py::test_nor4_states_pass_the_gmin_check``, ``tests/test_leakage_spice.py::test_ebufn_disabled_states_float_at_both_temperatures``.
   * - F2
     - The kit's CDL cannot serve as the LVS reference.
     - The CDL of a2111oi_2 writes each two-finger stack as devices of m=2 that share one inner node, while the layout keeps two separate stacks. Against the CDL, netgen reported "Netlists do not match".
     - ``lase lvs`` compares with the kit's SPICE netlist, which keeps the layout's stacks. The size tolerance is tightened from the kit setup's 1% to 1e-6.
     - ``tests/test_lvs.py::test_clean_a2111oi_2_matches_the_layout_topology``, ``tests/test_lvs.py::test_clean_extractions_pass``, ``tests/test_lvs.py::test_doubled_nmos_length_fails_on_nor4_1``, ``tests/test_lvs.py::test_width_just_past_the_tolerance_fails``, ``tests/test_lvs.py::test_width_inside_the_tolerance_matches``. After the sample run all six seed cells matched.
   * - F3
     - ngspice's ``reset`` returns the temperature to 27 C.
     - In a deck of its own, a2111oi_2 with A1=0, A2=1, B1=1, C1=1 and D1=0 took 0.1347 pA from VGND at 25 C before a ``reset`` and 0.1412 pA after it, the value at 27 C, the models' nominal temperature. An earlier ``option temp`` is dropped.
     - The second simulation sets the temperature again after each ``reset``, and a thermometer element records the temperature of each ``op``. The leakage deck runs no ``reset``.
     - ``tests/test_verify.py::test_temperature_lost_to_reset_fails``, in which a deck with its ``option temp`` lines removed ran at 27 C and failed, and ``tests/test_verify.py::test_deck_loads_models_once_and_sets_every_state_after_reset``.
   * - F4
     - liberty-parser 0.0.29 does not build on lark.
     - Its Liberty parser is a lexer and parser of its own, where the lase architecture assumed lark. lark is still installed with it and is used only by its boolean function module.
     - None needed. lase imports only ``liberty.parser`` and ``liberty.types``.
     - ``tests/test_liberty.py::test_read_header_matches_a_full_parse``, ``tests/test_liberty.py::test_fragment_round_trip``, ``tests/test_kitcheck.py::test_shipped_nor4_has_sixteen_groups``.

   * - F5
     - Magic writes its coupling capacitors in a different order on each run.
     - Two extractions of nor4_1 gave the same devices but a different order of ``C`` lines, so every deck that includes the netlist got a new cache key and each ``make sample`` simulated again.
     - ``lase extract`` puts each capacitor's two nodes in name order, sorts the lines and numbers them afresh. Two extractions of nor4_1, a2111oi_2 and dlxtp_1 then gave identical files.
     - ``tests/test_extract.py::test_capacitor_order_does_not_depend_on_magic``, ``tests/test_extract.py::test_two_capacitors_on_one_pair_fail``. A second ``make sample`` took all six decks from the cache.

Cases from the second review of the plan
========================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Case
     - Rule
     - Status
   * - C1
     - A derived corner may pass ``lase scale``'s gate of 5% or 5 pA at unseen points, while the second simulation fails any written state that is more than 1% or 1e-18 A from a fresh run. A derived corner could therefore pass one check and fail the other.
     - Every state at the requested corner must meet 1% before it is written. Where a state misses, the grid is refined around it. A cell that still misses is left out of that corner, and the cell and corner are listed.
     - Not built yet (``plan:scale``). The rule belongs to that item. The case holds. In the voltage-step run, ``lase leak --temp 25,85`` of ebufn_2 and nor4_1 at 1.60, 1.65 and 1.70 V in a scratch build, ln(leakage) interpolated linearly between 1.60 and 1.70 V missed the direct 1.65 V value at 85 C by up to +1.31% on nor4_1 (seven of its 16 states over 1%) and +0.63% on ebufn_2, before any error in temperature. The miss is high, not low as the case estimated.
   * - C2
     - The channel current could be taken from either rail, and the two rails disagree, because the well current returns through one of them.
     - A stack's channel current is the current of the rail at its source end, VPWR for a PMOS stack and VGND for an NMOS stack. The results store keeps every terminal's current, so that ``lase predict`` can take the right one.
     - The store keeps every terminal's current (built). ``lase predict`` is not built yet (``plan:predict``). The figures below show the case, and ``tests/test_leakage_spice.py::test_nor4_stack_channel_current_is_at_the_source_rail`` keeps it as a test.
   * - C3
     - The design estimate needs Liberty data for cells that are left out of every library, which are four of the five sample cells.
     - Derived functions are kept in ``build/results/functions.csv`` for every cell, whether or not it enters a library. Mapping uses a Liberty that holds functions only, and the OpenSTA figure is reported as unavailable for a design with left-out cells.
     - The functions of every cell are built, and the sample run wrote all five sample cells to ``functions.csv``. The functions-only Liberty and the unavailable OpenSTA figure are not built yet (``plan:estimate``).

The figures of C2 come from the sample run, nor4_1's state ``A&B&!C&!D`` at ``tt_025C_1v80`` with Y open. Y is low, and two of the four series PMOS are off, which is the case that ``lase predict`` models.

.. list-table:: nor4_1, A=1, B=1, C=0, D=0, 25 C, in the sample run
   :header-rows: 1
   :widths: 20 20 30 30

   * - terminal
     - column
     - current
     - role
   * - VPWR
     - ``i_VPWR``
     - 0.429 fA delivered
     - channel current, by the rule
   * - VPB
     - ``i_VPB``
     - 53.05 fA delivered
     - n-well current
   * - VGND
     - ``i_VGND``
     - 53.45 fA taken back
     - n-well current returning through the on NMOS, with the channel current

The stack is nor4_1's four ``pfet_01v8_hvt`` in series with VPWR at its source end, so the channel current is the 0.429 fA of VPWR. VGND's current is about 125 times larger, because nearly all of it is n-well current.

Cases from the probe of the landed build
========================================

A probe of the first landed build, with bad inputs and faults tried as a new user would, found paths on which a wrong number or a wrong function reached a Liberty file or the results store with exit status 0, and a store that lost rows when two runs shared a build folder. Rows B1 to B15 are its cases. Each has tests, with their inputs in ``tests/cases/``. The rows F1 and F5 named below are those of the review of the revised plan in the design review of the lase plan.

.. list-table::
   :header-rows: 1
   :widths: 5 24 20 26 25

   * - No.
     - Case
     - Seen
     - Fix
     - Covered by
   * - B1
     - Ports A and TE_B swapped on the ``.subckt`` line of ebufn_2's extracted netlist.
     - ``lase lvs`` matched, because netgen matches pins by name, and ``lase leak`` wrote ``function : "(TE_B)"`` and ``three_state : "(A)"``.
     - ``lase lvs`` fails on a port order other than the CDL's and names both. The leakage deck instantiates the cell in the order of the netlist's own ``.subckt`` line, and refuses a netlist whose port names differ from the CDL's.
     - ``tests/test_lvs.py::test_edited_netlist_fails[ebufn_2_ports_swapped]``, ``tests/test_lvs.py::test_port_order_is_checked_before_netgen``, ``tests/test_leak_repairs.py::test_ports_swapped_on_the_subckt_line``, which also derives ``(A)`` and ``(TE_B)`` from a deck of the swapped netlist, ``tests/test_leakage_store.py::test_netlist_ports_follow_the_subckt_line``, ``tests/test_leakage_store.py::test_netlist_ports_refuse_other_names_naming_both``.
   * - B2
     - ``w=`` and ``l=`` removed from one nor4_1 device.
     - ``lase lvs`` failed, but ``lase leak nor4_1`` simulated and stored the netlist.
     - ``lase lvs`` writes a record with the SHA-256 of the content it compared, and ``lase leak`` refuses a netlist without a passing record for its present bytes. ``make sample`` runs ``lase lvs`` between extraction and leakage (F5).
     - ``tests/test_lvs.py::test_edited_netlist_fails[nor4_1_device_without_sizes]``, ``tests/test_lvs.py::test_netlist_changed_after_a_match_is_refused``, ``tests/test_lvs.py::test_netlist_without_lvs_result_is_refused``, ``tests/test_lvs.py::test_garbled_record_is_refused``, ``tests/test_lvs.py::test_unfinished_compare_leaves_no_record``, ``tests/test_leak_repairs.py::test_a_netlist_that_fails_lvs_is_not_simulated``, ``tests/test_leak_repairs.py::test_a_netlist_changed_after_lvs_is_not_simulated``, ``tests/test_leak_repairs.py::test_a_netlist_without_an_lvs_result_is_not_simulated``, and the sample run.
   * - B3
     - ``.ends`` removed, or the netlist cut in half.
     - ``lase lvs`` matched.
     - ``lase lvs`` reads the netlist with its own reader before netgen and fails with a parse message.
     - ``tests/test_lvs.py::test_edited_netlist_fails[nor4_1_without_ends]``, ``tests/test_lvs.py::test_edited_netlist_fails[nor4_1_cut_in_half]``, ``tests/test_lvs.py::test_unparsed_extracted_netlist_fails``.
   * - B4
     - Two ``lase leak`` runs at once on one build folder, on different cells.
     - Rows were lost in 8 of 17 trials, and once a junk row of 22 fields was kept by later clean runs.
     - One lock on ``build/results/.lock``, never replaced, held over every store read and write of a run. Each store file is replaced whole through a temporary file. A second run waits and says so. A row that does not parse fails the next read (F1).
     - ``tests/test_store.py::test_every_locked_write_of_two_processes_is_kept`` (two processes of 200 locked read-modify-writes each), ``tests/test_store.py::test_a_lock_on_the_replaced_store_file_loses_rows`` with the deliberate test bug ``tests/faults/store_lock_on_replaced_file.patch`` applied to a copy, the signoff fault ``store_lock_on_replaced_file``, ``tests/test_store.py::test_the_lock_file_is_never_replaced``, ``tests/test_store.py::test_a_second_run_waits_for_the_lock_and_says_so``, ``tests/test_store.py::test_a_row_with_another_field_count_fails_the_next_read``, ``tests/test_leak_repairs.py::test_two_runs_at_once_on_one_build_keep_every_row`` (three repeats of ebufn_2 and clkinv_8 at once).
   * - B5
     - ``lase leak ebufn_2 ebufn_2``.
     - Rows were doubled in ``leakage.csv`` and ``kitcheck.csv``.
     - Names are taken once, short and full names alike.
     - ``tests/test_leak_repairs.py::test_a_cell_named_twice_is_run_once``.
   * - B6
     - ``--temp 25,400``, which then fails the function check.
     - 60 rows at ``tt_400C_1v80`` stayed in the store.
     - A run stages every store file and fragment and writes nothing until every check has passed.
     - ``tests/test_leak_repairs.py::test_a_run_that_fails_its_function_check_stores_nothing``, ``tests/test_store.py::test_nothing_reaches_a_file_before_commit``.
   * - B7
     - One raw value scaled by 1.008 in the cache.
     - Accepted.
     - ``done.json`` holds the SHA-256 of the raw file. A mismatch, or a cache entry that fails its checks, is removed and run again once.
     - ``tests/test_spice.py::test_done_record_holds_raw_hash``, ``tests/test_spice.py::test_scaled_raw_value_is_run_again``, ``tests/test_spice.py::test_damaged_cache_entry_is_run_again`` (a garbled, old, unreadable or missing ``done.json``, a missing, cut or NaN raw file), ``tests/test_spice.py::test_fresh_run_failure_after_rerun_still_fails``, ``tests/test_spice.py::test_fresh_ngspice_failure_leaves_no_done_record``. Two runs that need one deck at once share it under a lock file, ``tests/test_spice.py::test_one_deck_run_twice_at_once_is_simulated_once``.
   * - B8
     - A stored power set to 1e-3 W, then ``--from-store``.
     - Exit 0 and ``value : 1000000.0`` in the library.
     - The gmin shift and flag, the output levels and the sum of the power parts are computed again from the stored figures before a row reaches Liberty, as for a fresh row.
     - ``tests/test_leak_repairs.py::test_from_store_refuses_a_stored_power_out_of_step_with_its_check``, ``tests/test_leak_repairs.py::test_from_store_refuses_a_stored_power_that_is_not_the_sum_of_its_parts``, ``tests/test_leakage_spice.py::test_leak_writes_one_group_per_state_and_refuses_a_flagged_state`` (check totals just past and just inside 1%), ``tests/test_leakage_store.py::test_a_stored_row_gets_its_figures_computed_again``, ``tests/test_leakage_store.py::test_a_stored_power_far_from_its_check_is_flagged_with_its_line``.
   * - B9
     - A stored power set to ``nan`` or a word.
     - A traceback.
     - The store reader is strict and fails in one line naming the file, line and column.
     - ``tests/test_leak_repairs.py::test_from_store_names_file_line_and_column_of_a_garbled_value``, ``tests/test_store.py::test_a_stored_power_that_is_not_a_number_fails_naming_file_line_and_column``.
   * - B10
     - ``lase merge`` of a fragment with ``value : -5.0``, ``nan`` or a word, or a ``function`` naming a pin that the cell lacks.
     - Exit 0.
     - Merge checks every cell of every fragment before writing, and the fragment writer parses every expression. Each refusal names the file, cell and group.
     - ``tests/test_liberty.py::test_merge_command_refuses_a_faulty_fragment``, ``tests/test_liberty.py::test_merge_command_by_corner_refuses_a_faulty_fragment``, ``tests/test_liberty.py::test_merge_command_takes_an_edge_value``, ``tests/test_liberty.py::test_fragment_names_the_faulty_group``, ``tests/test_liberty.py::test_fragment_takes_an_edge_value``, with the edits in ``tests/cases/liberty_faults.toml``.
   * - B11
     - ``--temp 25,nan``, ``--vdd inf``, ``--vdd 1_8``.
     - A traceback, or a corner named for 18 V.
     - Only plain decimal numbers are taken, with a one-line error otherwise.
     - ``tests/test_leakage_store.py::test_temperatures_refuse_anything_else``, ``tests/test_leakage_store.py::test_supply_refuses_anything_but_a_positive_plain_decimal``, ``tests/test_leakage_store.py::test_leak_refuses_a_garbled_number_in_one_line``.
   * - B12
     - ``--temp -40,25``.
     - An argparse usage error, status 2.
     - A value of ``--temp`` or ``--vdd`` that starts with a minus sign is attached to its option before argparse reads it.
     - ``tests/test_leakage_store.py::test_negative_values_stay_with_their_option``, ``tests/test_leakage_store.py::test_leak_takes_a_negative_temperature_as_a_value``, ``tests/test_leakage_store.py::test_temperatures_in_plain_decimals``.
   * - B13
     - A build folder that cannot be written, or ``-o`` naming a folder.
     - A traceback.
     - A file error is reported in one line with its path, and the Liberty writer refuses a folder or a path under a file.
     - ``tests/test_leakage_store.py::test_a_build_folder_that_cannot_be_written_fails_in_one_line``, ``tests/test_liberty.py::test_merge_command_refuses_a_folder_as_output``, ``tests/test_liberty.py::test_merge_command_refuses_an_output_under_a_file``, ``tests/test_liberty.py::test_merge_command_refuses_an_output_it_may_not_write``, ``tests/test_leak_repairs.py::test_a_report_folder_that_cannot_be_written_leaves_the_store_as_it_was``. The tests run as root, which may write a read-only folder, so the refusal is planted in the test rather than set by file modes.
   * - B14
     - SIGINT with more decks than cores.
     - The queued decks still ran, and the command exited 22 s later.
     - Queued decks are cancelled at once and running ngspice processes are stopped, on an interrupt and on the failure of any deck.
     - ``tests/test_interrupt.py::test_interrupt_cancels_queued_decks_and_stops_ngspice`` and ``tests/test_interrupt.py::test_failed_deck_cancels_queued_decks_and_stops_ngspice``, with six decks on two workers and a stand-in for ngspice, ``tests/test_tools.py::test_stop_tools_terminates_and_refuses_new_starts``, ``tests/test_tools.py::test_stop_tools_kills_a_tool_that_ignores_terminate``. ngspice in batch mode ignores SIGINT, so lase stops it with SIGTERM, and with SIGKILL after 2 s.
   * - B15
     - ``--vdd 5``.
     - "output rests at 3.384 V" with no cell, state or temperature.
     - Every level and function error names the cell, state, temperature and supply.
     - ``tests/test_leak_repairs.py::test_a_level_error_names_cell_state_temperature_and_supply``, which gives "sky130_fd_sc_hd__ebufn_2 state !A&TE_B at 25 C and 5 V: output Z rests at 3.384 V", ``tests/test_leakage_store.py::test_a_bad_row_names_cell_state_temperature_supply_and_line``.
