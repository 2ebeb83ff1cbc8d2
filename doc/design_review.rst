===================
Design review table
===================

This table follows every finding of the design review of the lase plan, the findings made while building, the cases of the second review of the plan, the findings of the review of the revised plan, the cases of the probe of the landed build, the cases of the third review, and the cases and measurements of the fourth review. Each row names the test or run that covers it. Tests are named by their pytest node id. A row whose part is not built yet says so and names its row of the pending list, ``signoff/pending``.

Two runs are quoted, both on the 8-core build machine with ngspice-45 and the sky130A combined tt models. The sample run is ``make sample``, which is ``lase extract`` of the six seed cells, ``lase lvs``, ``lase leak --corner tt --temp 25,110`` of the six cells, the analyses ``lase minstate``, ``lase fit``, ``lase predict`` and ``lase kitgap``, ``lase scale`` and ``lase verify``. The signoff run is ``signoff run signoff/lase.toml`` on the build that the sample run left.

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
     - The parts table of the reference manual. ``tests/test_leakage_spice.py::test_nor4_state_power_equals_sum_of_sources`` checks that the parts add up to the total. The rise with gate voltage is not measured again by a test. ``lase fit`` fits the source current, and ``tests/test_devices.py::test_synthetic_sweeps_give_back_their_slope_factor_and_dibl`` recovers its figures from synthetic sweeps whose drain current carries a constant 1 pA of body current besides. In the sample run, an off ``pfet_01v8_hvt`` of W 1 at 25 C and 1.8 V drew 1.514 pA at its drain and 4.571 fA at its source.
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
     - Built. ``tests/test_devices.py::test_the_models_of_the_stored_cells_are_fitted_besides_the_named`` runs ``lase fit nfet_01v8 nfet_01v8_lvt pfet_01v8`` on a store holding nor4_1 and finds ``pfet_01v8_hvt`` fitted. ``tests/test_stack.py::test_a_missing_fit_fails_with_the_models_name`` and ``tests/test_stack.py::test_predict_without_the_stack_models_fit_fails_with_its_name`` remove that fit and find the command failing with the model's name.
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
     - ``lase scale`` (built). ``tests/test_scale.py::test_one_value_by_hand_from_its_four_neighbours``, ``tests/test_scale.py::test_interpolation_between_the_four_neighbours``, ``tests/test_scale.py::test_the_upper_edges_of_the_last_intervals``, ``tests/test_scale.py::test_a_point_outside_the_grid_is_refused``, ``tests/test_scale.py::test_a_grid_point_is_returned_exactly``. In the sample run every state of the six seed cells met 5% or 5 pA at every check point of the 10 C by 0.1 V grid, with relative errors up to 3.78% (nor4_1 at the corner), and the fine grid brought every cell within 0.165%. See C1.
   * - R11
     - The second simulation pays one model load per state.
     - high
     - 68 states at three corners make 204 starts of 7 s, 24 minutes of CPU, repeated in signoff's fault copies.
     - One deck per cell and corner, with states set from the written ``when`` strings and ``reset`` before each ``op``. Decks name their files relative to the run folder, so copies hit the cache.
     - ``tests/test_verify.py::test_deck_loads_models_once_and_sets_every_state_after_reset``, ``tests/test_verify.py::test_temperature_lost_to_reset_fails``, ``tests/test_verify.py::test_clean_library_passes``, ``tests/test_verify.py::test_exchanged_when_strings_are_caught``, ``tests/test_verify.py::test_value_off_by_two_percent_is_caught_and_half_a_percent_is_not``, ``tests/test_verify.py::test_exchanged_when_strings_give_the_same_deck``, and the fault ``swapped_when``, caught in the signoff run. In the benchmark run ``lase verify`` of all six cells at two corners, 14 state decks and 14 capacitance decks, took 53.2 s of CPU with eight decks at once, and the 14 capacitance decks alone took 33.5 s two at a time, within the 150 s planned for the state decks alone, before the second simulation of pin capacitance was added (T5).
   * - R12
     - signoff was budgeted at one minute.
     - high
     - Its model loads alone take about 240 s of CPU for six cells at three corners, and each fault reruns part of it in a copy.
     - A budget of 900 s of CPU with the fault copies. Fault builds never simulate, and the unit fault is narrowed to one cell's leakage items.
     - The signoff run. The build of ``leakage_unit`` is ``lase leak --from-store``, that of ``nor4_1_nmos_length`` edits the netlist, and ``store_lock_on_replaced_file`` has no build and runs one unit test, so none simulates. The unit fault is narrowed to ``arcs:sky130_fd_sc_hd__ebufn_2/*/leakage/*``. The benchmark run (``make bench``, the benchmark report) timed the whole signoff run with its four fault copies at 37.9 s of wall time and 92.4 s of CPU, for two written cells at three corners.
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
     - ``tests/test_capacitance.py::test_decks_set_neither_abstol_nor_gmin``, ``tests/test_capacitance.py::test_transient_with_leakage_abstol_fails_at_its_first_point``, ``tests/test_capacitance.py::test_deck_raw_holds_only_time_and_the_ramp_current``, ``tests/test_capacitance.py::test_ideal_capacitors_within_one_percent``. In the benchmark run the 19 capacitance decks of the six cells' inputs took 32.6 s of CPU, two at once, against the 210 s planned, with the model files that each netlist needs (P12 below) and one thread a run (F6), and 136.5 s with the whole tt section in the same run.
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
     - The leakage deck is the loop, run by every test in ``tests/test_leakage_spice.py`` and by the sample run. The benchmark run gave 3.2 s of CPU for the decks of the five combinational cells and 0.5 s for the latch's two decks with the model files that their netlists need, and 30.3 s and 10.9 s with the whole tt section, at two temperatures and two gmin values with an empty cache, two decks at once. A one-instance-per-state deck was not run again.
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
     - ``tests/test_liberty.py::test_read_header_matches_a_full_parse``, ``tests/test_liberty.py::test_fragment_round_trip``, and the round trip of the whole shipped library in ``tests/test_libertyfiles.py::test_parse_command_round_trip_leaves_nothing``, whose trees were identical. In the benchmark run the parse took 9.0 s with a peak of 239 MB, and OpenSTA read the same file in 0.5 s, 18.7 times faster. See F4.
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
   * - F6
     - ngspice runs two threads, whatever ``OMP_NUM_THREADS`` says.
     - ngspice 45 is built with OpenMP and sets two threads for its device loads unless the deck sets ``num_threads``. The second thread of a capacitance deck of ``lase scale`` ran at a whole core from about 0.3 s after the start. Forty decks of the scale run, run again outside lase without the setting, took 12.0 s of wall time and 31.4 s of user time two at a time, and 32.7 to 36.6 s and 247 to 287 s eight at a time. ``lase scale`` of the six seed cells in a scratch build took 78 s of wall time and 518 s of CPU with eight decks at once, against 41 s and 83 s with two.
     - Every deck template starts its ``.control`` block with ``set num_threads=1``, and the runner refuses a deck that does not before any deck runs. Each run then has one thread, as the lase architecture requires.
     - ``tests/test_spice.py::test_deck_that_leaves_ngspice_two_threads_is_refused_before_any_runs``, ``tests/test_spice.py::test_every_deck_template_sets_one_thread``. The raw values of the forty decks were bit-identical with one thread and with two, and a ``make sample`` with the setting wrote a results store equal in every number to the one before, and byte-identical libraries. With the setting, the same forty decks took 3.5 s of wall time and 22 s of user time eight at a time, and ``make sample`` took 44 s of wall time and 144 s of user time, against 147 s and 955 s before.
   * - F7
     - A gate sweep from -0.3 V misses the subthreshold region of a hot device.
     - The first fit decks swept ``|Vgs|`` from -0.3 V. At 110 C the steepest local swing of every model fell on the first point of the sweep, and ``lase fit nfet_01v8 nfet_01v8_lvt pfet_01v8`` on the sample build failed on ``pfet_01v8`` at 110 C, whose two Vgs fit ranges shared no current.
     - The gate is swept from -VDD, where the source current of every model falls below the swing floor inside the sweep (``pfet_01v8`` at 110 C reaches 1e-15 A at -0.88 V).
     - The sample run, ``reports/fit.md``, in which every range begins above the start of its sweep.
   * - F8
     - A current near 1e-16 A moves the local swing by 3%.
     - With abstol 1e-18 A a current near 1e-16 A is resolved to about 1%, and one such point moves the central-difference swing of its neighbours by about 3%. With a floor of 1e-16 A the steepest point of ``pfet_01v8_hvt`` at 25 C and 50 mV fell on such a point, 74.99 mV/decade among neighbours at 77.5.
     - The local swing is taken only where a point and its neighbours are above 1e-15 A. The largest change of swing between neighbouring points of a fit range then fell from 2.3% to 3.4% to at most 0.57% over the 20 Vgs sweeps that the fit decks of the sample run write.
     - ``tests/test_devices.py::test_the_range_rule_at_its_ten_percent_limit``, ``tests/test_devices.py::test_a_current_that_never_rises_above_the_floor_fails``.
   * - F9
     - ``pytest.approx`` passes any two femto-scale figures.
     - Its default absolute tolerance of 1e-12 wins over the relative one for currents, powers, charges and capacitances, so ``2e-15 == pytest.approx(4.7e-15, rel=1e-3)`` holds. A copy of the admittance test of ``tests/test_capacitance.py`` that expected 2e-15 F passed.
     - 32 comparisons of small figures take ``abs=0``, so that only their written relative tolerance applies. None of them failed.
     - ``tests/test_approx_floor.py::test_default_absolute_tolerance_accepts_any_femtofarad_figure``, ``tests/test_approx_floor.py::test_absolute_tolerance_alone_drops_the_default_relative_one``.
   * - F10
     - VGND carries n-well current besides an NMOS stack's channel current.
     - mux2i_1 with A0 and A1 low and S high, and dlxtp_1 with D, GATE and Q high, each hold an NMOS stack of two off devices and, in another stage, an off ``pfet_01v8_hvt`` with its drain at a low node. Their VGND currents at 25 C were 1.626 pA and 4.543 pA, where the stacks were predicted at 0.131 pA and 0.276 pA, and their n-well currents were 1.5 pA and 4.36 pA.
     - The rule of case C2 is kept, and ``lase predict`` prints each state's n-well current beside its error, so that such a state can be told apart.
     - ``reports/predict.md`` of the sample run, the n-well column.
   * - F11
     - A fitted current per micrometre does not carry over to another width.
     - clkinv_8's NMOS are 0.42 um wide and the ``nfet_01v8`` fit's device is 0.65 um. The shipped value of its off NMOS state at 25 C is 9.96 times our VGND current times VDD, and 4.1 times the current that the fit gives the same devices, so the fit gives 2.4 times the measured current.
     - None. ``lase kitgap`` reports both factors, and ``lase predict`` compares no clkinv_8 state, since it has no stack.
     - ``reports/kit_gap.md`` of the sample run.
   * - F12
     - A signal that lands while the thread pool starts a worker leaves a thread that the pool does not know.
     - ``ThreadPoolExecutor`` adds a worker to its list only after the thread has started. A signal raised inside that start leaves the thread running outside the list, so ``stop_pool`` neither waits for it nor stops the tool that it starts next, and lase then waits for that thread at exit. In a clean-clone CI run ``tests/test_interrupt.py::test_second_signal_while_ngspice_is_stopped_leaves_none_running[sigterm_then_ctrl_c]`` failed once, with lase still running 20 s after SIGTERM and one of its three fake ngspice runs alive without the signal. 30 runs of that test alone then passed, 5 of them with the bytecode caches removed first as on a clean clone, so this path is the likely cause of that failure and is not shown to be it.
     - ``lase.tools.submit_all`` submits every job with Ctrl-C and SIGTERM held, and raises a held signal once every job is in the pool. ``run_decks`` and ``lase extract`` use it.
     - ``tests/test_tools.py::test_a_signal_while_the_pool_starts_a_thread_leaves_no_thread_behind``, which sends SIGTERM inside the start of the second worker, and which left one thread running when the submission was not held.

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
     - Built in ``lase scale``. ``tests/test_scale.py::test_case_1_misses_on_the_coarse_grid_and_passes_on_the_fine_grid``, ``tests/test_scale.py::test_the_corner_rule_just_past_one_percent_fails_and_just_under_passes``, ``tests/test_scale.py::test_the_derived_library_holds_the_interpolated_values_of_the_cells_that_pass_the_kit``. In the sample run every one of the six seed cells passed the 5% or 5 pA gate on the coarse grid, 80 and 90 C by 1.60 and 1.70 V, and missed the corner's 1%: nor4_1 by up to 3.64% of the written value (8 of 16 states over 1%), a2111oi_2 3.42% (16 of 32), mux2i_1 2.55% (3 of 8), clkinv_8 2.31% (1 of 2), dlxtp_1 1.67% (5 of 6) and ebufn_2 1.66% (3 of 4). On the fine grid, 84 and 86 C by 1.64 and 1.66 V, the worst was 0.165%, and every cell passed. ``lase verify`` then found the derived library's states within 0.068% of a fresh run. The case held as stated. In the earlier voltage-step run, ``lase leak --temp 25,85`` of ebufn_2 and nor4_1 at 1.60, 1.65 and 1.70 V in a scratch build, ln(leakage) interpolated linearly between 1.60 and 1.70 V missed the direct 1.65 V value at 85 C by up to +1.31% on nor4_1 (seven of its 16 states over 1%) and +0.63% on ebufn_2, before any error in temperature. The miss is high, not low as the case estimated. With temperature interpolated too, the coarse grid's misses are larger.
   * - C2
     - The channel current could be taken from either rail, and the two rails disagree, because the well current returns through one of them.
     - A stack's channel current is the current of the rail at its source end, VPWR for a PMOS stack and VGND for an NMOS stack. The results store keeps every terminal's current, so that ``lase predict`` can take the right one.
     - Built. ``lase predict`` takes VPWR for a PMOS stack and VGND for an NMOS stack. ``tests/test_stack.py::test_nor4_state_1100_takes_the_channel_current_from_vpwr`` gives it the figures below and finds the 0.429 fA of VPWR compared, ``tests/test_stack.py::test_a2111oi_nmos_stack_state_takes_the_channel_current_from_vgnd`` finds VGND taken for a2111oi_2 with every input low, and ``tests/test_stack.py::test_predict_nor4_1_from_a_fresh_store`` finds the stored VPWR current of state ``A&B&!C&!D`` in the printed table. ``tests/test_leakage_spice.py::test_nor4_stack_channel_current_is_at_the_source_rail`` keeps the case in the store. VGND also carries n-well current where an off PMOS of another stage has its drain at a low node, which the finding F10 of the findings made while building describes.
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

Findings of the review of the revised plan
==========================================

The review of the revised plan, in the design review of the lase plan, found F1 to F5 and H1, and the planning measurement P12 chose the trimmed model load that F3 is about.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Finding
     - Rule
     - Status
   * - F1
     - A lock on a store file is lost when the file is replaced.
     - One lock file that is never replaced, held over every store file of a run.
     - Built. ``tests/test_store.py::test_every_locked_write_of_two_processes_is_kept``, ``tests/test_store.py::test_a_lock_on_the_replaced_store_file_loses_rows``, ``tests/test_store.py::test_the_lock_file_is_never_replaced``, and the fault ``store_lock_on_replaced_file``.
   * - F2
     - Yosys crashes on a mapping set without a buffer.
     - buf_1 is characterised and is in the mapping set, and mapping fails with a clear reason when a library has no buffer.
     - Not built yet, with ``lase estimate`` (``plan:estimate``).
   * - F3
     - The trimmed model load cannot simulate the latch, because dlxtp_1's ``special_nfet_01v8`` is defined two includes deep.
     - The selection of model files follows includes recursively from each including file, keeps the section's ``.param`` lines, and hashes every nested file into the cache key.
     - Built in ``lase/models.py`` and used by every deck. ``tests/test_models.py::test_seed_cells_draw_the_currents_of_the_whole_section`` runs one state of each of the six seed cells, dlxtp_1 holding 1, both ways, and all 42 currents and voltages were bit-identical. ``tests/test_models.py::test_latch_keeps_the_special_nfet_files_and_no_discrete_model_file``, ``tests/test_models.py::test_nested_subckt_keeps_its_sibling_parameters_and_the_files_they_use``, ``tests/test_models.py::test_changed_nested_file_changes_the_deck_key``, ``tests/test_models.py::test_netlist_naming_an_unknown_subckt_fails_with_its_name``. With the six files of P12 in place of the selection, dlxtp_1's deck stopped on "unknown subckt", as the finding says.
   * - F4
     - Refinement to 5 C by 0.05 V puts the requested corner on the grid, and floating-point grid steps can place a corner in the wrong cell.
     - The fine grid is centred on the corner, and grid coordinates are whole degrees and millivolts.
     - Built in ``lase scale``. ``tests/test_scale.py::test_after_refinement_the_corner_is_not_a_grid_point``, ``tests/test_scale.py::test_the_corner_comes_in_whole_millivolts``, ``tests/test_scale.py::test_a_corner_on_a_grid_line_is_centred``, ``tests/test_scale.py::test_check_points_are_distinct_and_never_grid_points``.
   * - F5
     - The leakage run needs an LVS record that does not exist yet, and ``lase scale`` and ``lase estimate`` read netlists without the check.
     - ``make sample`` runs ``lase lvs`` between extraction and leakage, and every command that simulates an extracted netlist checks the record.
     - Built for ``lase leak``, ``lase verify`` and ``lase scale``. ``tests/test_leak_repairs.py::test_a_netlist_changed_after_lvs_is_not_simulated``, ``tests/test_scale.py::test_a_netlist_changed_after_lvs_is_not_scaled``, ``tests/test_scale.py::test_a_netlist_that_fails_lvs_is_not_scaled``, ``tests/test_scale.py::test_a_netlist_without_an_lvs_result_is_not_scaled``. ``lase estimate`` is not built yet (``plan:estimate``).
   * - H1
     - ``reset`` drops ``alter`` and ``option temp``.
     - A deck that resets sets the temperature and every source after the ``reset`` and before the ``op``.
     - Built in the second simulation. ``tests/test_verify.py::test_deck_loads_models_once_and_sets_every_state_after_reset``, ``tests/test_verify.py::test_temperature_lost_to_reset_fails``.
   * - P12
     - The whole tt section costs most of each deck's time.
     - Each deck includes only the files of the section that define the models its netlist uses, and what those use.
     - Built. For the five combinational seed cells the selection is ``parameters_fet_tt``, ``parameters_res_nom``, ``models_global`` and ``models_fet``, four of the six files that P12 named, since the extracted netlists hold no diode and no capacitor model. dlxtp_1 adds the ``special_nfet_01v8`` model file and its mismatch corner file. In the benchmark run the five combinational leakage decks took 3.2 s of CPU against 30.3 s with the whole section, the two latch decks 0.5 s against 10.9 s, and the 19 capacitance decks 32.6 s against 136.5 s, and every plot was bit-identical both ways.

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

Cases from the third review
===========================

A probe of the landed build tried about 60 bad inputs, each on its own copy of the build folder, with the store and the libraries hashed before and after. It found a silent wrong output, a failed run that changed the store, an interrupt that left libraries from two states, and a traceback. The review also found parts of the plan that the landed code did not follow. Rows T1 to T10 follow the review's cases by number, with a letter where one case holds several, and T11 to T13 are its plan items. Each case has tests with their inputs in ``tests/cases/third_review/``, and each test was first run on the code before the repair, where it failed as the Seen column says.

.. list-table::
   :header-rows: 1
   :widths: 5 24 20 26 25

   * - No.
     - Case
     - Seen
     - Fix
     - Covered by
   * - T1
     - ``lase leak --temp 25,150 ebufn_2`` with a copy of ebufn_2's fragment under another name in ``build/fragments/tt_025C_1v80/``.
     - Exit 1 with "cell sky130_fd_sc_hd__ebufn_2 is in both ... and ...", after the store commit, so ``leakage.csv`` kept 12 new rows. A fault found at the 110 C merge likewise left the 25 C fragment and library rewritten.
     - A run builds and checks every file it writes before it writes any. These are the store files, the fragments, each corner's library, merged in memory from what its fragments folder will hold after the run, and the kit report, rendered to Markdown text and PNG bytes. Each is then written to a temporary file, the store is committed and the files are renamed into place.
     - ``tests/test_run_writes.py::test_a_stray_fragment_fails_the_run_before_the_store_is_written``, ``tests/test_run_writes.py::test_a_fault_found_at_the_last_corner_leaves_the_first_corner_as_it_was``, ``tests/test_merge_outputs.py::test_leak_libraries_merge_what_the_folder_will_hold``, ``tests/test_merge_outputs.py::test_leak_libraries_refuse_a_stray_copy_before_writing``, ``tests/test_merge_outputs.py::test_leak_libraries_check_every_corner_before_writing_any``, ``tests/test_merge_outputs.py::test_leak_libraries_remove_the_library_of_a_corner_left_empty``, ``tests/test_merge_outputs.py::test_leak_libraries_leave_no_temporary_file_when_a_write_fails``, ``tests/test_kitcheck.py::test_report_is_rendered_without_writing``, ``tests/test_kitcheck.py::test_report_that_cannot_be_written_leaves_both_files_as_they_were``, and the tests of ``tests/test_outputs.py``.
   * - T2
     - Ctrl-C as a fragment or library is replaced, in ``lase leak --from-store ebufn_2``.
     - Exit 130 with "interrupted", but the 25 C fragment or library new and the 110 C one old, in 8 of 8 runs. With the signal at the first rename, the report was new, the fragments and libraries old, and two ``.partial`` store files were left.
     - Signals are held from the first temporary file to the last rename, and the command then stops as the signal asked, with status 130 for SIGINT and 143 for SIGTERM.
     - ``tests/test_run_writes.py::test_ctrl_c_at_a_rename_leaves_every_file_new`` at the first, a middle and the last of the run's eight renames, and ``tests/test_run_writes.py::test_sigterm_at_the_first_rename_leaves_every_file_new``, with the signal sent by a patched rename, and ``tests/test_signals.py``. A Ctrl-C at a random moment was not tried again.
   * - T3
     - SIGTERM to ``lase leak``, ``lase extract`` or ``lase lvs`` while its tools run.
     - lase died at once with no message (return code -15). ``lase leak clkinv_8 nor4_1`` left 8 ngspice processes running. After ``lase extract`` of 24 cells its 8 worker processes ran on, and 12 netlists were written after the signal. With tools that ignore SIGTERM, a second Ctrl-C while the runner stopped them broke the stop off, and lase hung at exit on its pool threads.
     - ``lase.cli.main`` first makes SIGTERM raise ``Terminated``, which stops the command as Ctrl-C does. The queued work is cancelled, the running tools get SIGTERM and after 2 s SIGKILL, and lase prints ``lase COMMAND: terminated`` and exits with status 143, where Ctrl-C prints ``interrupted`` and exits with 130. Further signals are held until the tools have stopped, and the first one decides the status. ``lase extract`` runs Magic from threads through the same runner, so an interrupt reaches every Magic run.
     - ``tests/test_interrupt.py::test_signal_stops_lase_leak_and_its_ngspice[terminated]`` and ``[interrupted]``, ``tests/test_interrupt.py::test_second_signal_while_ngspice_is_stopped_leaves_none_running[sigterm_then_ctrl_c]`` and ``[ctrl_c_twice]``, ``tests/test_interrupt.py::test_signal_stops_lase_extract_and_magic[terminated]`` and ``[interrupted]``, ``tests/test_interrupt.py::test_signal_stops_lase_lvs_and_netgen[terminated]`` and ``[interrupted]``, all with fake tools on the PATH of a real ``python -m lase.cli``, and ``tests/test_tools.py::test_stop_pool_raises_a_signal_held_while_it_stops_after_an_error``, ``tests/test_tools.py::test_stop_pool_keeps_the_first_signal_as_the_cause``.
   * - T4
     - Ctrl-C in the first seconds of ``lase leak``, while the parser imports the command's module.
     - A traceback ending in KeyboardInterrupt, return code -2, at each of 0.1 to 0.5 s after the start.
     - The ``try`` of ``main`` covers the reading of the words, both parser passes and the import, so Ctrl-C gives ``lase leak: interrupted`` and 130 there too, and SIGTERM ``terminated`` and 143. A signal in the first 50 to 60 ms, while Python itself starts, is still not caught.
     - ``tests/test_interrupt.py::test_interrupt_before_the_command_runs_prints_one_line`` (four cases, the import or the reading of the words made to raise), ``tests/test_interrupt.py::test_signal_while_lase_leak_imports_its_modules[terminated]`` and ``[interrupted]``, which signal a real run held in the import of tqdm.
   * - T5
     - A row of ``build/results/capacitance.csv`` set to 1000 F, with its charge set to match, and all four rows of ebufn_2's A set to 2 pF.
     - ``lase leak --from-store ebufn_2`` wrote ``rise_capacitance`` 5e14 pF beside ``fall_capacitance`` 0.002 pF for ebufn_2's A, or 2 pF throughout, and ``lase verify`` said that all 20 states were within 1%.
     - ``lase verify`` simulates every written pin capacitance again from the library, in one transient deck per cell and corner (one per stored value for the latch) over every side state that the written mean covers, and fails any ``rise_capacitance``, ``fall_capacitance`` or ``capacitance`` off by more than 1%, and any input or three-state output without them. The issue asked for one side state per pin, but the side states of ebufn_2's Z differ by up to 20% (4.37 fF against 5.25 fF on the rising edge at 25 C), so no single side state can meet 1% against the written mean.
     - ``tests/test_verify.py::test_written_capacitance_that_no_run_gave_fails[thousand_farads]`` and ``[two_picofarads_for_two_femtofarads]``, the capacitance cases of ``tests/test_verify.py::test_written_attribute_edits``, ``tests/test_verify.py::test_capacitance_bound_just_past_and_inside_one_percent``, ``tests/test_verify.py::test_worst_capacitance_figure_and_pin_in_both_orders``, ``tests/test_verify.py::test_capacitance_agrees_with_the_store_figure``, ``tests/test_verify.py::test_capacitance_deck_runs_every_side_state_of_every_pin_in_one_deck``, ``tests/test_verify.py::test_capacitance_deck_is_the_same_for_any_written_value``, ``tests/test_verify.py::test_capacitance_deck_without_its_temperature_fails``. In the sample run the 10 written pins agreed with the second simulation within 2.3e-8.
   * - T6
     - ebufn_2's ``cell_leakage_power`` multiplied by 10 in the tt_025C_1v80 library.
     - ``lase verify`` said that all 20 states were within 1%.
     - ``lase verify`` fails a cell whose ``cell_leakage_power`` is not the mean of its written ``leakage_power`` values within 1%, or is missing or not a number, naming the library, the cell and both figures.
     - The ``cell_leakage_power`` cases of ``tests/test_verify.py::test_written_attribute_edits``: times ten, just past and just inside 1% above and below, missing, and a word.
   * - T7
     - ``lase merge A B -o A``, and ``lase merge`` of 25 C fragments ``-o`` the 110 C library.
     - Exit 0. Fragment A was replaced by a library of two cells, and the 110 C library by one named for 25 C.
     - Merge refuses an output that is the same file as one of its inputs, however it is named, and an existing output that does not parse as Liberty or whose header differs from the fragments', in one line naming both files.
     - ``tests/test_merge_outputs.py::test_merge_refuses_an_output_that_is_one_of_its_inputs``, ``tests/test_merge_outputs.py::test_merge_refuses_an_input_named_by_another_path``, ``tests/test_merge_outputs.py::test_merge_refuses_to_replace_a_library_of_another_corner``, ``tests/test_merge_outputs.py::test_merge_by_corner_refuses_to_replace_a_library_of_another_corner``, ``tests/test_merge_outputs.py::test_merge_refuses_to_replace_a_file_that_is_not_liberty``, ``tests/test_merge_outputs.py::test_merge_replaces_a_library_of_its_own_corner``.
   * - T8
     - A library that holds one cell twice, given to ``lase parse``, ``lase write`` and ``lase subset``.
     - All three exited 0. ``write`` wrote both cell groups, and ``subset ... inv_1`` wrote both copies of inv_1.
     - The reader of the three commands fails on a cell name held more than once, naming the cell and the lines where its groups begin. Comments and strings are left out of the line search.
     - ``tests/test_libertyfiles.py::test_cell_held_twice_is_refused_naming_both_lines`` for each command, ``tests/test_libertyfiles.py::test_library_of_two_different_cells_passes`` for each command, ``tests/test_libertyfiles.py::test_cell_held_three_times_names_every_line``, ``tests/test_libertyfiles.py::test_second_doubled_cell_is_counted``, ``tests/test_libertyfiles.py::test_cell_in_a_string_or_comment_moves_no_line``.
   * - T9a
     - ``lase leak --temp=-300,25``, garbled ``--temp`` and ``--vdd`` values, and unknown commands and options.
     - ``--temp=-300,25`` ran ngspice and failed on "timestep too small", exit 1. ``--temp 1_8`` or ``--vdd -1`` exited 1, and argparse errors printed a usage block above the error.
     - Argument errors, found from the command line alone, print one line and exit 2. They are argparse's errors, the argument errors of ``lase merge``, and a ``--temp`` or ``--vdd`` of the wrong form or range, which are refused before any file is read or deck is run. A temperature below absolute zero, -273.15 C, is one. Errors that need a file, the kit or the store to find still exit 1. ``--help`` exits 0.
     - ``tests/test_arguments.py::test_refused_command_line_prints_one_line`` (23 command lines from ``tests/cases/third_review/argument_errors.toml``, with snapshots of the store, fragments and libraries), ``tests/test_arguments.py::test_help_still_prints_and_exits_0``, ``tests/test_arguments.py::test_temperature_just_inside_absolute_zero_is_taken``, ``tests/test_arguments.py::test_temperature_just_past_absolute_zero_is_refused``, ``tests/test_arguments.py::test_supply_just_inside_its_limits_is_taken``, ``tests/test_arguments.py::test_supply_just_past_its_limits_is_refused``.
   * - T9b
     - ``lase map`` of a library whose dlxtp_1 has Q's function ``(IQ&``, or ``IQ&NOPIN``.
     - "cannot parse Liberty expression '(IQ&' ...", with no file, cell or pin. With ``IQ&NOPIN``, "maps no design and has no pending row", and the mapping table written.
     - Every ``function`` and ``three_state`` of every cell, one marked ``dont_use`` included, and every latch ``enable`` and ``data_in`` must parse and name only pins of the cell or its state variables. A fault fails in one line naming the file, cell, pin and cause.
     - ``tests/test_mapping.py::test_faulty_function_fails_naming_file_cell_and_pin[unparsed]`` and ``[unknown_pin]``, ``tests/test_mapping.py::test_classify_refuses_a_faulty_expression_naming_cell_and_pin``, ``tests/test_mapping.py::test_gate_function_naming_an_absent_pin_fails``, ``tests/test_mapping.py::test_classify_takes_a_function_of_pins_and_state_variables``, ``tests/test_mapping.py::test_gate_function_naming_another_output_is_taken``.
   * - T9c
     - dlxtp_1 without its entry in ``cells/sky130_fd_sc_hd.toml``.
     - ``lase leak dlxtp_1`` ran its decks and failed on "output Q rests at 1.436 V, outside the 10% band of a rail". With ``--from-store`` it failed on "a stored value 0.0 in a cell without storage", and ``lase verify`` on ``when "!D&!GATE&!Q" names Q, outside the state pins D, GATE``.
     - A cell without an entry whose group in the kit's shipped nominal Liberty holds a ``latch``, ``ff`` or ``statetable`` group, or a bank of them, fails before any deck, naming the cell, the group, the shipped file and the cell table. ``lase verify`` refuses a written cell with such a group and no entry in the same way. The table's folder is a parameter of the functions that read it, with the project's ``cells/`` as default.
     - ``tests/test_hidden_causes.py::test_leak_names_the_missing_latch_entry_before_any_deck``, ``tests/test_hidden_causes.py::test_verify_names_a_latch_group_without_its_entry``, ``tests/test_hidden_causes.py::test_find_latches_takes_the_entry_and_refuses_a_latch_without_one``, ``tests/test_hidden_causes.py::test_storage_groups_of_a_cell``, ``tests/test_hidden_causes.py::test_storage_groups_of_a_cell_the_library_lacks_fail``, ``tests/test_hidden_causes.py::test_shipped_latch_and_flip_flop``, ``tests/test_hidden_causes.py::test_a_cell_table_entry_that_is_not_a_table_fails``.
   * - T9d
     - A byte order mark before the header of ``leakage.csv`` or ``capacitance.csv``.
     - "results store build/results/leakage.csv has no column kit". A UTF-16 or UTF-32 mark gave a codec error.
     - The store reader refuses a file that starts with any of the five byte order marks, naming the file.
     - ``tests/test_hidden_causes.py::test_a_damaged_store_is_named_for_its_damage[leakage_byte_order_mark]`` and ``[capacitance_byte_order_mark]``, ``tests/test_hidden_causes.py::test_every_byte_order_mark_is_named``, ``tests/test_hidden_causes.py::test_two_bytes_of_the_mark_are_not_called_a_byte_order_mark``.
   * - T9e
     - A row of ``leakage.csv`` doubled or deleted, then ``lase leak --from-store``.
     - A doubled open row failed in the Liberty writer ("lists when "A&!TE_B" twice"), and a deleted one in the truth table ("output Z is None in state 10 at 110 C"). A doubled or deleted hold row passed. A deleted open row of dlxtp_1 passed and wrote a tt_110C_1v80 library whose dlxtp_1 had five states of six.
     - A point (kit, cell, corner, state, condition) held twice fails, naming the file and both lines. Every state and condition of each cell must be there at each corner. A missing one fails, naming the file, cell, corner, state, its ``when`` string and the condition, and a row of a state that the cell does not have fails with its line.
     - The leakage cases of ``tests/test_hidden_causes.py::test_a_damaged_store_is_named_for_its_damage``, with the edits in ``tests/cases/third_review/store_edits.toml``, ``tests/test_hidden_causes.py::test_the_store_as_written_passes``, ``tests/test_hidden_causes.py::test_select_names_both_lines_of_a_doubled_point``, ``tests/test_hidden_causes.py::test_checked_names_a_state_the_cell_does_not_have``, ``tests/test_hidden_causes.py::test_checked_names_each_missing_row``.
   * - T9f
     - Rows of ``capacitance.csv`` doubled or deleted, then ``lase leak --from-store``.
     - With both edges of one side state of ebufn_2's Z deleted, the run passed and wrote Z's capacitance from the other side state, 4.37 fF for 4.70 fF. One edge deleted gave "side state ('A&TE_B', None) has no rise row", and a doubled row "the row appears twice", neither naming the file.
     - Each side state that lase measures for a pin, each edge, and for a latch's pin each stored value, must be there once. A doubled row names the file and both lines, a missing one the file, cell, pin, corner, side state and edge, and a row of a side state or pin that lase does not measure its line.
     - The capacitance cases of ``tests/test_hidden_causes.py::test_a_damaged_store_is_named_for_its_damage``, ``tests/test_hidden_causes.py::test_capacitance_of_a_side_state_that_lase_does_not_measure_fails``, ``tests/test_hidden_causes.py::test_capacitance_rows_with_and_without_a_stored_value_fail``, ``tests/test_hidden_causes.py::test_capacitance_of_a_pin_that_lase_does_not_measure_fails``, ``tests/test_leakage_store.py::test_pin_capacitances_fail_on_a_pin_without_rows``.
   * - T10a
     - ``lase leak ebufn_2`` after a run of ebufn_2 and clkinv_8.
     - ``reports/kit_tt_025C.md`` and its histogram held ebufn_2 alone, while ``kitcheck.csv`` kept both verdicts.
     - The report of a corner compares every cell of the kit that the results store holds there, the run's own and the others from their stored rows after the checks of a row read back, in order of cell name.
     - ``tests/test_run_writes.py::test_the_kit_report_lists_every_cell_of_the_store_at_its_corner``, which also finds the report equal to that of the run of both cells, and ``tests/test_run_writes.py::test_the_kit_report_checks_the_stored_rows_of_every_cell_it_lists``.
   * - T10b
     - A fragment whose ``related_pg_pin``, ``related_power_pin`` or ``related_ground_pin`` names no pg_pin of its cell, or whose ``leakage_power`` group is related to VPB.
     - Merge wrote it with exit 0. OpenSTA drops a group related to VPB without a word (R3).
     - Merge requires one ``related_pg_pin`` in every ``leakage_power`` group, naming the cell's primary power pin, and at most one ``related_power_pin`` and ``related_ground_pin`` in every pin, each naming a ``pg_pin`` of the cell. A refusal names the file, cell, group or pin and the value.
     - ``tests/test_merge_outputs.py::test_merge_refuses_a_related_pin_that_is_no_pg_pin`` (nine edits) and ``tests/test_merge_outputs.py::test_merge_takes_related_pins_that_name_pg_pins``, with the edits in ``tests/cases/third_review/merge_related_pins.toml``.
   * - T10c
     - ``lase map`` of a library of ebufn_2 alone with no pending row, over a build with an older ``build/map/mapping.csv``.
     - Exit 1 after the table was written over.
     - The table is written only when every check of the run has passed.
     - ``tests/test_mapping.py::test_failed_run_leaves_the_mapping_table_as_it_was[old_table]`` and ``[no_table]``, ``tests/test_mapping.py::test_failed_run_after_a_mapped_library_keeps_the_last_table``, ``tests/test_mapping.py::test_passing_run_writes_the_table_over_the_old_one``, ``tests/test_mapping.py::test_library_of_ebufn_2_alone_maps_no_design``, ``tests/test_mapping.py::test_mapped_library_on_the_pending_list_fails``.
   * - T11
     - The shared lock gained ``signoff/lase_sg13g2.limits.toml`` and ``signoff/lase_hdll.limits.toml``.
     - The lock check of ``signoff run`` failed on the two missing copies.
     - Both files are copied into ``signoff/`` as the lock holds them.
     - The lock check of the signoff run.
   * - T12
     - ``lase/capacitance.py`` and ``lase/leakage.py`` imported each other, because capacitance took the template reader from leakage.
     - A cycle that only the order of imports kept working.
     - The template reader and the instance line of a cell move to ``lase.decks``, the package that holds the templates, so leakage, capacitance, verify, mapping and the report_power check import it and the imports run one way.
     - Every test that fills a deck, such as ``tests/test_capacitance.py`` and ``tests/test_leakage_spice.py``, and ``tests/test_leakage_store.py::test_netlist_ports_follow_the_subckt_line``.
   * - T13
     - No written Liberty was committed.
     - A reader of the repository saw no sample of lase's output, and nothing compared one build's libraries with the next.
     - The written tt_025C_1v80 and tt_110C_1v80 libraries are committed under ``lib/``, each saying in its first comment that ``make sample`` generated it and from which commands. ``scripts/liberty_samples.py`` (``make liberty-samples``) copies them from ``build/lib/``, and a ``[[rebuilt]]`` entry in ``signoff/lase.toml`` compares them with the libraries just built.
     - The rebuilt check of the signoff run.

Cases from the fourth review
============================

A probe of about 75 bad inputs on copies of a clean-clone build of the six seed cells found paths on which a command lost a row or a cell, replaced a store file or a directly characterised corner, took a stored row that a fresh run would refuse, or named the wrong cause. Rows U1 to U7 follow its cases by number, with a letter where one case holds several, U8 holds its messages, U9 is the mirror of U4 found while repairing it, and U10 is the review's item on CI time. Each case has tests with their inputs in ``tests/cases/fourth_review/`` where they need files, and each test was first run on the code before the repair, where it failed as the Seen column says.

.. list-table::
   :header-rows: 1
   :widths: 5 24 20 26 25

   * - No.
     - Case
     - Seen
     - Fix
     - Covered by
   * - U1
     - Two ``lase scale --temp 60 --vdd 1.7`` runs on one build at once, one of dlxtp_1 and one of ebufn_2, with both grids cached.
     - Both exited 0 with both fragments written, and the tt_060C_1v70 library held one cell. The new test, which holds the store lock until both runs wait for it, found a cell missing in 5 of 5 trials.
     - ``lase scale`` builds its libraries under the store lock, from the fragments as the folder will hold them after the run, as ``lase leak`` does.
     - ``tests/test_scale_writes.py::test_two_scale_runs_at_once_keep_both_cells_in_the_library`` (five trials, each library checked for both cells).
   * - U2
     - ``lase minstate nor4_1 --report build/results/leakage.csv``, ``lase predict nor4_1 --report build/results/fits.csv`` and ``lase kitgap --report gap.png``.
     - minstate and predict exited 0 and replaced the store file with Markdown. kitgap printed its tables and then failed with "named twice among the files of one run". ``lase extract`` with ``build/extracted`` a file failed with "File exists".
     - Every command calls ``lase.outputs.check_paths`` before it runs any deck or tool. It compares resolved paths, hard links included, and refuses an output in the results store, an output that is an input or another output of the run, an output that is a folder, and a file where an output folder should be (manual, Output paths).
     - ``tests/test_output_paths.py::test_an_output_path_is_refused_before_the_run`` (25 cases in ``output_paths.toml``), ``tests/test_output_paths.py::test_predict_leaves_the_fits_of_a_whole_build_alone``, ``tests/test_output_paths.py::test_kitgap_refuses_a_report_that_is_its_plot_before_printing_its_tables``, ``tests/test_output_paths.py::test_a_report_beside_the_store_is_written``, ``tests/test_output_paths.py::test_a_library_beside_the_store_is_written``, ``tests/test_output_paths.py::test_a_link_to_a_file_outside_the_store_is_taken_as_that_file``, and the ``check_paths`` tests of ``tests/test_outputs.py``.
   * - U3
     - ``lase fit --temp 25 nfet_01v8`` after the sample's fits at 25 C and 110 C, then ``lase predict nor4_1``.
     - fits.csv was keyed without temperature, so the refit left 2 of 4 rows at 110 C, and predict failed on "no fit of sky130_fd_pr__pfet_01v8_hvt at 110 C".
     - fits.csv is keyed by kit, process, model, width, length, supply and temperature. Where one model has fits at two geometries, predict and kitgap take the geometry that ``lase fit`` would choose from the stored cells' netlists, and fail naming the geometries and the command that fits the missing one when neither matches.
     - ``tests/test_results.py::test_a_refit_at_one_temperature_keeps_the_fits_of_the_other``, ``tests/test_results.py::test_of_two_geometries_the_one_that_lase_fit_chooses_is_taken`` (both orders), ``tests/test_results.py::test_two_geometries_without_the_one_that_lase_fit_chooses_fail``.
   * - U4
     - ``lase scale --temp 25 --vdd 1.8 ebufn_2``.
     - Exit 0, with the tt_025C_1v80 fragment and library rewritten from interpolated values 0.67% to 0.75% off the direct ones. The new test found 11 decks run.
     - A corner where leakage.csv holds rows of the kit is refused in one line before any deck, and again under the store lock before writing, in case a ``lase leak`` at that corner ends while scale simulates.
     - ``tests/test_scale_writes.py::test_a_directly_characterised_corner_is_refused_before_any_deck`` (25 C and 110 C), ``tests/test_scale_writes.py::test_a_corner_run_directly_while_scale_simulates_is_not_replaced``, ``tests/test_scale_writes.py::test_only_a_corner_with_direct_rows_of_the_kit_is_refused`` (7 cases), ``tests/test_scale_writes.py::test_a_store_without_direct_rows_refuses_nothing``, ``tests/test_scale_writes.py::test_a_garbled_store_fails_before_any_deck``.
   * - U5a
     - ``lase minstate`` on a store with a ``when`` string that contradicts its input bits, a total of 1 mW that is not the sum of its parts, a part and total given in mW, a current in mA, a latch with 5 of its 6 states, and 25 C rows relabelled 110 C.
     - Each was ranked with exit 0. The lowest state was printed as ``1000 !A&!B&C&!D``, and the relabelled rows were judged by the domino paper's 110 C rule.
     - Every command reads the store through one reader, ``lase/results.py``. A leakage row, open or held, passes the checks of a fresh row: input bits and stored value against ``when``, the sum of parts, each part computed again from the terminal currents at the kit's supply voltages, every state and condition of the cell from the CDL and the cell table, and its corner name against its own process, temperature and supply.
     - ``tests/test_results.py::test_minstate_refuses_a_stored_row_that_a_fresh_run_would_refuse`` (8 cases), ``tests/test_results.py::test_minstate_takes_a_part_just_inside_rounding``, ``tests/test_results.py::test_leak_from_the_store_refuses_a_row_that_a_fresh_run_would_refuse`` (4 cases).
   * - U5b
     - kitcheck.csv with two rows for nor4_1, one at 94.5% and one passing at 10%, in either order, then ``lase scale``.
     - The last row won. nor4_1 entered the tt_085C_1v65 library when the passing copy came last and was left out in the other order.
     - A second verdict of a cell fails, naming both lines. The median must be finite and the passed flag must agree with the median against the 30% bound.
     - ``tests/test_results.py::test_a_doubled_kit_verdict_fails_naming_both_lines`` (both orders), ``tests/test_results.py::test_scale_refuses_a_doubled_kit_verdict_in_either_order``, ``tests/test_results.py::test_a_kit_verdict_agrees_with_its_median`` (6 cases).
   * - U5c
     - An off current of 1 A in fits.csv, then ``lase predict nor4_1``.
     - Exit 0, with an error of +3.1e16% printed.
     - One check of a fit serves ``lase fit`` and the reader. Each slope range holds 5 points over 50 mV inside the sweep, the point counts match the ranges, the DIBL range runs from 10 vT to the supply, n and lambda_d agree with S, vT and alpha, and the fitted off current lies within a factor of 10 of the measured one. The factor has no source in the specification. It is the project's, set so that pfet_01v8, fitted at 2.3 and 6.1 times its measured current because it is not in subthreshold at Vgs = 0, passes, and an edit of orders of magnitude fails.
     - ``tests/test_results.py::test_predict_refuses_a_fitted_off_current_of_one_ampere``, ``tests/test_results.py::test_the_fitted_off_current_against_the_measured_one`` (4 cases), ``tests/test_results.py::test_the_range_rules_and_relations_of_a_fit`` (15 cases), ``tests/test_results.py::test_every_fit_of_the_sample_run_passes``.
   * - U6
     - ``lase --kit nokit merge lib/sky130_fd_sc_hd__tt_025C_1v80.lib -o OUT``.
     - OUT written, exit 0. parse, write, subset and map also took the unknown kit.
     - ``lase.cli.main`` refuses an unknown kit for every command, after the argument errors.
     - ``tests/test_output_paths.py::test_every_command_refuses_an_unknown_kit_and_writes_nothing`` (all 14 commands), ``tests/test_output_paths.py::test_every_command_is_tried_with_an_unknown_kit``, ``tests/test_output_paths.py::test_an_argument_error_still_comes_before_an_unknown_kit``.
   * - U7
     - ``lase leak`` and ``lase fit`` at 110 C, outside the shipped corners, and ``lase fit --temp 25,400``.
     - Libraries and fits written at 110 C with no word, and a fit written at 400 C.
     - The kit record names the shipped Liberty files, whose headers give the span -40 C to 100 C and 1.28 V to 1.95 V. A run outside it prints a note, which the header comment of each fragment and library and the fit and scale reports carry. The kit record holds a model range of -40 C to 125 C, outside which leak, fit and scale refuse a temperature before any deck (manual, Conditions outside the kit).
     - ``tests/test_conditions.py``, among them ``test_the_span_of_the_shipped_corners_comes_from_every_shipped_header``, ``test_the_note_at_each_limit_of_the_span``, ``test_the_span_takes_the_extremes_of_every_header_in_either_order``, ``test_a_shipped_header_without_its_conditions_fails``, ``test_a_fragment_and_library_outside_the_span_say_so_in_their_comment``, ``test_the_model_range_at_its_limits``, ``test_a_temperature_outside_the_models_is_refused_before_any_deck``, ``test_scale_refuses_a_grid_outside_the_models_before_any_deck``, ``test_leak_notes_the_corner_outside_the_shipped_corners``, ``test_fit_notes_a_temperature_outside_the_shipped_corners`` and ``test_scale_notes_a_derived_corner_outside_the_shipped_corners``.
   * - U8a
     - ``lase merge A A -o OUT``.
     - "cell sky130_fd_sc_hd__dlxtp_1 is twice in A".
     - Merge names a fragment that is named twice, however the path is written, before it reads any.
     - ``tests/test_output_paths.py::test_merge_names_a_fragment_named_twice`` (three spellings), ``tests/test_output_paths.py::test_merge_still_names_a_cell_held_by_two_fragments``.
   * - U8b
     - ``lase predict`` on rows at 1.65 V with fits at 1.8 V only.
     - "no fit of sky130_fd_pr__pfet_01v8_hvt at 25 C; run lase fit sky130_fd_pr__pfet_01v8_hvt first", while a 25 C fit existed.
     - The message names temperature and supply and the command that fits them, ``lase fit --corner tt --temp 25 --vdd 1.65 pfet_01v8_hvt``.
     - ``tests/test_results.py::test_predict_names_the_supply_of_a_missing_fit_and_the_command_that_fits_it``.
   * - U8c
     - ``lase fit nfet_01v8`` on a build without leakage.csv.
     - "no netlist of the cells in the store has a device of it".
     - The command says that the store file does not exist, before the lock would create the results folder.
     - ``tests/test_devices.py::test_fit_without_a_store_says_that_the_store_is_missing``.
   * - U8d
     - ``lase minstate nosuchcell_9``, and the same cell in predict and kitgap.
     - "holds no row of sky130_fd_sc_hd__nosuchcell_9" and "unknown cell ... in kit".
     - "cell ... is unknown to the results store PATH" in all three.
     - ``tests/test_results.py::test_a_cell_unknown_to_the_store_is_named_so`` (three commands).
   * - U8e
     - ``lase minstate sky130_fd_sc_hdll__inv_1``.
     - The name became ``sky130_fd_sc_hd__sky130_fd_sc_hdll__inv_1``.
     - ``Kit.full_name`` refuses a name that carries a prefix other than the kit's.
     - ``tests/test_results.py::test_a_cell_with_another_kits_prefix_is_refused`` (6 cases), ``tests/test_results.py::test_full_name_adds_the_kits_prefix_once``.
   * - U8f
     - ``lase verify`` with ``build/verify`` a file.
     - Every deck ran, then "File exists".
     - verify checks its folder and tables before it plans a deck, "output folder build/verify is a file, not a folder".
     - ``tests/test_output_paths.py::test_verify_refuses_a_file_in_place_of_its_folder_before_any_deck`` and the cases ``verify_folder_a_file`` and ``verify_table_a_folder``.
   * - U9
     - ``lase leak --temp 25,60 --vdd 1.7 ebufn_2`` after ``lase scale`` derived tt_060C_1v70 for dlxtp_1 and ebufn_2.
     - Exit 0, with a tt_060C_1v70 library holding dlxtp_1 written by scale beside ebufn_2 written by leak. The new test found 4 decks run.
     - A corner that scale.csv holds as derived for cells of the kit is refused by ``lase leak`` in one line before any deck, and again under the store lock before writing. One function tells which cells of a kit the store holds at a corner, and from which command, for both refusals.
     - ``tests/test_scale_writes.py::test_lase_leak_refuses_a_derived_corner_before_any_deck`` (with and without ``--from-store``), ``tests/test_scale_writes.py::test_a_corner_derived_while_lase_leak_simulates_is_not_mixed``, ``tests/test_scale_writes.py::test_a_garbled_scale_store_fails_lase_leak_before_any_deck``, ``tests/test_scale_writes.py::test_only_a_corner_with_scale_rows_of_the_kit_is_refused`` (8 cases), ``tests/test_scale_writes.py::test_the_first_derived_corner_of_the_run_is_named`` (both orders), ``tests/test_scale_writes.py::test_a_store_without_scale_rows_refuses_nothing``, ``tests/test_scale_writes.py::test_a_build_without_a_store_gets_no_lock_file_before_the_decks``.
   * - U10
     - pytest took 497 s of a 12 min 30 s clean-clone CI run on a loaded machine, and 398 s in a second run. The shipped tt library was parsed in at least five tests at about 9 s each.
     - Four places parsed the shipped library, with fixture setups of 19.3 s, 18.1 s and 13.2 s and 39.0 s for the round trip of ``lase parse``. Every pool of tools took ``os.cpu_count()``, so two test processes would each run a tool per core.
     - ``make pytest`` runs the tests on two pytest-xdist workers, a count that the Makefile fixes, with ``--dist loadgroup`` so that the tests of one costly session fixture run on one worker and build it once. lase takes ``--jobs`` before the command, the most tool runs at once, which bounds the ngspice and Magic pools, and each test worker runs its share of the cores. One session fixture parses the shipped library, and the round trip of ``lase parse`` takes that parse and parses only its written copy. Tests keep their build and cache folders under pytest's per-worker temporary folders.
     - ``tests/test_jobs.py``, among them ``test_refused_count_prints_one_line_and_leaves_the_build`` (8 cases), ``test_extract_runs_as_many_magic_runs_at_once_as_jobs_says``, ``test_decks_run_at_once`` and ``test_each_test_process_runs_its_share_of_the_cores``, and ``tests/test_libertyfiles.py::test_parse_command_round_trip_leaves_nothing``. On the 8-core build machine the suite of its branch took 397 s on one process and 190 s by ``make pytest``. The benchmark's figure is in ``reports/bench.md``.

Measurements of the fourth review
=================================

The fourth review of the plan added planning measurements on the kits' cell netlists. P16 chose the sky130 model library and P17 the floor pair of sg13g2. P15 and P18 belong to the header switch and the sg13g2 kit and are not built yet (``plan:header-switch``, ``plan:kit-sg13g2``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Measurement
     - Rule
     - Status
   * - P16
     - The kit holds two sky130 model libraries, ``libs.tech/combined/sky130.lib.spice`` and ``libs.tech/ngspice/sky130.lib.spice``. With the second, ebufn_2 at 85 C and 1.65 V leaked 15.8% to 53.3% more per state, an off nfet_01v8 drew 99.9 fA against 113.1 fA, and the kit medians at tt 25 C were nor4_1 88.2%, a2111oi_2 92.8%, mux2i_1 47.0%, clkinv_8 89.2% and ebufn_2 21.2%.
     - lase loads ``libs.tech/combined``, which signoff re-simulates sky130 with, and the manual names it with the reason (Model files). The kit record lists the second library as not loaded.
     - Built. ``tests/test_models.py::test_the_kits_two_sky130_libraries_give_different_off_currents`` runs lase's fit deck on one off device of each library at 25 C and 1.8 V: nfet_01v8 of 0.65 um draws 113.1 fA against 99.95 fA, and pfet_01v8_hvt of 1 um 4.571 fA against 40.2 fA of channel current. The cell figures of the second library were not repeated.
   * - P17
     - On the sg13g2 kit netlists only ``.option rshunt`` reached every state, the PSP internal nodes included. rshunt 1e15 ohm moved correct states by at most 3.1e-5 once the shunts' own power was taken off, and with a loose first setting the pair flagged 64 to 66 of 66 states.
     - The sg13g2 kit record's floor pair is its baseline and the baseline with rshunt 1e15 ohm, the shunts' power subtracted before the 1% comparison.
     - Not built. The sg13g2 twins issue repeats the measurement on extracted netlists in its alter loop (``plan:kit-sg13g2``).
