Design review
=============

The findings below come from readers who had no part in the plan and were given only the specification and the plan. Each is a case that fails under the plan as first written, with the fix taken into the plan and the test or run that covers it. Where the part is not built yet, the step of the plan that adds it is named, and the case stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The slave transmission gate of sg13g2_dfrbp_2 (XN9, XP9) puts the master's net4 and the slave's net5 in one component, so master and slave form one strongly connected set. One cut per set leaves a cycle, and the cell is taken for a latch.
     - blocks the release
     - Cut the smallest set of nets that leaves no cycle, with one state variable per cut net. Two cut nets written on opposite levels of one input make an ``ff``.
     - ``tests/test_recognition.py``: ``test_kit_cell_against_expectation`` and ``test_dfrbp_cut_at_both_loops`` (``ff`` with clocked_on CLK, cut at net5 and net6)
   * - 2
     - Removal, latch setup and hold against the closing edge, a disabled clock gate and the failing side of every bisection move no output, so a push-out criterion has no reference delay.
     - blocks the release
     - Push-out only where an output edge is expected. Every run is judged on its whole trajectory: a held output never leaves 10% of its rail, and an expected missing crossing is a result, not an error.
     - ``tests/test_constraints.py``: ``test_a_held_output_fails_once_it_leaves_its_rail_by_ten_percent``, ``test_a_removal_that_swings_past_half_and_returns_fails``, and the ngspice tests of failed ``may_`` measurements in ``tests/test_spice_ngspice.py``; ``tests/test_constraint_runs.py``: ``test_flip_flop_removal_fails_when_reset_is_released_before_the_clock``; the ``removal`` and ``setup`` items of sg13g2_dfrbp_2 and sg13g2_dlhq_1 in ``signoff run``
   * - 3
     - Only 10 of the kit's 37 output power tables book half of C_load VDD^2, so adding it to all of them puts 41% of entries over 40% before any modelling error.
     - check cannot pass
     - Fit the booked share from each kit table's load axis, add only that share, and report slope and share for every table.
     - ``tests/test_kit_power.py``: ``test_fit_finds_the_booked_share`` (flat, half and full C VDD^2), ``test_fit_rejects_a_garbled_entry`` and ``test_kit_tables_of_each_kind``; ``glean compare power`` lists the slope and share of every kit table (``doc/reports/power_vs_kit_tt.md``), where 10 of the 37 output tables book about half and 27 none
   * - 4
     - In sg13g2_dllrq_1 RESET_B forces qint_b while qint still follows D through the open latch, so with the loop cut at qint the clear is taken for a second write input and no clock is found.
     - blocks the release
     - Try clear and preset on every net of a loop before cutting, and cut at the forced net.
     - ``tests/test_recognition.py``: ``test_other_kit_cells`` (sg13g2_dllrq_1 with enable ``!GATE_N``, clear ``!RESET_B``, cut at qint_b) and ``test_forced_nets_win_over_channel_count``; every arc of the cell confirmed in ngspice (``doc/reports/confirm_tt.md``)
   * - 5
     - The latch's clear had no ``recovery_*`` or ``removal_*`` against the closing edge, which the kit has.
     - minor
     - Add them to the latch row of the arc table.
     - ``tests/test_recognition.py``: ``test_other_kit_cells`` (``recovery_rising`` and ``removal_rising`` of RESET_B against GATE_N in sg13g2_dllrq_1), and the arc comparison in ``doc/reports/arcs_vs_kit.md``, where the kit has both; measured in plan step 4
   * - 6
     - In sg13g2_sdfbbp_1 with RESET_B and SET_B low, releasing SET_B makes Q fall, so SET_B to Q ``clear`` arcs were written that never occur in normal mode.
     - wrong model shipped
     - Such an edge is no output arc; it defines the ``non_seq_setup_*`` and ``non_seq_hold_*`` pair, measured as the separation at which the outputs settle to the later release's level.
     - ``tests/test_recognition.py``: ``test_release_under_other_control_is_no_arc`` and ``test_other_kit_cells`` (the ``non_seq_setup_rising`` and ``non_seq_hold_rising`` pair of SET_B against RESET_B); the pair is measured in plan step 4
   * - 7
     - At ss and 0.6 pF the output of sg13g2_dfrbp_2 is still 16 to 25 mV short of VDD 2 ns after its 80% crossing, so subtracting a full C_load VDD^2 errs by 11 to 32 fJ.
     - wrong model shipped
     - Subtract C_load VDD dV with dV the output's rise inside the window, close the window 1 mV from the rail, and test a doubled margin at the slowest point.
     - ``tests/test_energy_runs.py``: ``test_window_floor_doubled_moves_flop_energy_little`` (CLK to Q fall of sg13g2_dfrbp_2 at 2.5074 ns and 0.6 pF at tt, the only corner built so far: +0.037% with the floor doubled); ``tests/test_energy.py``: ``test_output_just_inside_the_band_settles`` and ``test_output_just_past_the_band_fails``; ``test_ideal_inverter_spends_nothing_inside`` (the load term equals C VDD dV in an ngspice run of a switch inverter)
   * - 8
     - About 16,000 transient runs for six cells at tt, 67 minutes on 2 cores before sign-off and tests.
     - blocks the release
     - One deck carries a cell instance for each load of a row, each with its own supply; constraint brackets start from the neighbouring point; energy comes from the timing decks.
     - ``doc/reports/runtime.md``, from the build of the six cells at tt in the clean-clone CI run on commit 5fe0730 (57.4 CPU-minutes for their timing, a miss of the 20 CPU-minute budget that stands in ``signoff/pending``)
   * - 9
     - The RESET_B to Q_N arc of sg13g2_dfrbp_2 spreads 327 to 359 ps across side states, so a table from one side vector misses the slowest-side-state rule by 32 ps.
     - check cannot pass
     - Screen every side vector at the smallest and largest grid points, characterise the slowest, and both where the order changes. Two ends proved too few where the slowest state changes inside a table (the clear arc of sg13g2_dllrq_1), so the other two corners and the middle entry are screened too, a state is kept where it is the slowest at any of them unless a kept state is within a tenth of the bound in delay and transition, and every entry takes the slowest kept state's delay with that state's own transition.
     - ``tests/test_screening.py`` (screening in both orders, with the order changing, at an inner point only, with another transition, and just past a tenth of the bound), ``tests/test_grid.py`` (delays that cross between two grid points, in both orders), ``tests/test_drawn_points.py`` (the point of sg13g2_dllrq_1 run directly on the kit's netlist), and the ``arcs`` check of ``signoff run`` on the arcs with several side states
   * - 10
     - A fault build that reruns a whole cell and checks every cell pushes the sign-off step past its budget on 2 cores.
     - blocks the release
     - A fault reruns only the decks its patch touches and checks only its cell.
     - the ``[[fault]]`` entries: ``sense_inverted`` rediscovers one cell, ``power_swap`` and ``energy_units`` write the library again from cached results (``make rewrite``), and ``clock_length`` measures only the hidden power of sg13g2_dfrbp_2 again (``make rehidden``, 20 runs and 86 CPU s in a trial), each then checking only its own cell

Second review
-------------

These cases were found by reading the plan. Each concerned a part that was not built then. Its rule is given in the fix column and in the manual's description of that part, and a case whose part is still not built stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - sg13g2_lgcp_1: GATE falls just before CLK rises, GCLK starts to rise and returns to 0. GCLK is within 10% of its rail 2 ns later, so a setup time that lets a runt clock pulse through is accepted.
     - wrong model shipped
     - For a disabled gate, the GCLK peak must stay below 10% of VDD over the whole window; for an enabled gate, the CLK to GCLK delay may grow by at most 10%.
     - ``tests/test_constraints.py``: ``test_a_runt_pulse_on_a_held_clock_output_fails_past_ten_percent`` (an ngspice run of a stand-in output peaking at 9.9% and 10.1% of VDD, judged by the constraint deck's own measurements); ``tests/test_constraint_runs.py``: ``test_clock_gate_hold_fails_on_a_truncated_clock``; the ``setup`` and ``hold`` items of sg13g2_lgcp_1 in ``signoff run``
   * - 2
     - One CLK edge of sg13g2_dfrbp_2 moves Q and Q_N. The whole event energy is written on both output arcs, and OpenSTA adds them, so report_power counts the event twice.
     - wrong model shipped
     - Share an event's energy between the outputs that switch, after the load energy of every rising output is subtracted, and compare report_power of one two-output flip-flop with its simulated supply energy.
     - ``tests/test_energy.py``: ``test_shares`` (one, two and no switching outputs); the sum of the shares against the whole event's direct run in ``glean check power`` (``doc/reports/power_tt.md``); the comparison of ``report_power`` with a simulation waits for plan step 8 (pending row ``project:unbuilt:yosys-power``)
   * - 3
     - The inactive clock edge with D unequal to Q, and a clock toggling while clear is active, move no output but switch the clock inverters and the master. Clock hidden power written only for data equal to the stored value books these edges as zero.
     - wrong model shipped
     - Write clock hidden power for each edge in every state where the outputs hold, including data unequal to the stored value and clear or preset active.
     - ``tests/test_hidden.py``: ``test_kit_hidden_edges_against_hand_lists`` (sg13g2_dfrbp_2 holds the inactive CLK edge with D unequal to Q and both CLK edges under an active clear) and ``test_held_when_of_each_kit_edge_holds_exactly_its_states``
   * - 4
     - sg13g2_dlhq_1: D rises just before GATE falls. Q still rises, later and later as the offset shrinks, and the settled-level rule accepts offsets at the edge of metastability.
     - wrong model shipped
     - Define latch setup, and latch recovery where Q moves, by 10% growth of the delay to Q over its value at a long offset; keep the settled level for hold and removal.
     - ``tests/test_constraints.py``: ``test_a_moving_output_passes_up_to_ten_percent_push_out``; ``tests/test_constraint_runs.py``: ``test_search_agrees_with_bisection`` at the latch setup of sg13g2_dlhq_1; the ``setup`` and ``recovery`` items of sg13g2_dlhq_1 and sg13g2_dllrq_1 in ``signoff run``
   * - 5
     - sg13g2_dfrbp_2, CLK low, RESET_B falls: D = 0 and D = 1 give nearly equal delays but different energy, because D = 1 also flips the master. Screening by delay alone merges them into one energy table.
     - wrong model shipped
     - Screen side states for energy as well as delay, write an internal_power ``when`` wherever energy differs by more than 5% or 1 fJ, and check every merged state by a direct run.
     - ``tests/test_energy.py``: ``test_differ_in_both_orders``, ``test_classes_of_unequal_states_in_both_orders`` and ``test_plan_split``; in the build at tt the four RESET_B states of sg13g2_dfrbp_2 fall into three energy classes and are written with ``when``; every merged state is run directly by ``glean check power``

Third review
------------

A reader who had no part in the plan read the specification and the plan after the changes above, looking at constraints, power and the CPU budget.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Recounted from the plan's own figures, constraints alone take 38 to 65 CPU-minutes, because a held-output search has a bistable measure and stays a bisection, and a deck of several probes pays for every instance's fine steps.
     - blocks the release
     - Measure one whole table and one batched step deck first; bisection on held outputs; one long-offset reference for each transition of the moving edge; neighbour seeds; batching only where it measures cheaper.
     - ``doc/reports/constraint_batching.md`` (in five pairs, one deck of seven probes cost 1.15 times the CPU of seven decks of one), ``doc/reports/runtime.md`` (154.9 CPU-minutes for the constraint tables in the CI build on commit 082dc95), and the budget rows in ``signoff/pending``
   * - 2
     - sg13g2_lgcp_1 hold: GATE falls inside the latch's closing delay, GCLK rises on time and falls tens of ps later, so a delay-growth rule passes a truncated clock. The same holds for a flip-flop hold at which Q crosses and reverts, and a removal at which Q swings past 50% and returns.
     - wrong model shipped
     - Judge every run on its whole trajectory: each of 10%, 50% and 90% of VDD crossed once per expected move and never more, the first crossing within 1.1 times the reference, the intended rail at the end.
     - ``tests/test_constraints.py``: ``test_a_hold_that_reverts_fails``, ``test_a_removal_that_swings_past_half_and_returns_fails``; ``tests/test_constraint_runs.py``: ``test_clock_gate_hold_fails_when_gate_falls_inside_the_closing_delay_after_clk`` (with CLK at 516.36 ps, GATE falling 64 ps after CLK's 50% point lets GCLK reach 90% and fall back, and fails) and ``test_clock_gate_hold_fails_on_a_truncated_clock`` (at the smallest transitions the latch closes before CLK's 50% point: GATE falling 42 ps before it truncates GCLK and fails, and a fall 5 ps after it leaves GCLK whole)
   * - 3
     - sg13g2_dlhq_1 with GATE high: a D edge is the D to Q arc, so a hidden power deck either stops the build or books the whole event again on D.
     - wrong model shipped
     - Hidden states come from the switch-level enumeration (no output changes) and must be reachable; every hidden deck fails when an output moves by more than 10% of VDD.
     - ``tests/test_hidden.py``: ``test_kit_hidden_edges_against_hand_lists`` on both latches (D edges of sg13g2_dlhq_1 only with GATE low), ``test_read_hidden_fails_just_past_the_limit``, ``test_held_excursion_at_either_rail`` and ``test_held_outputs_pulled_off_their_rails_in_ngspice`` (9.9% passes, 10.1% fails)

Fourth review (CI sample, add-on)
---------------------------------

A reader who had no part in the plan read the specification and the plan after CI was moved to a fixed sample of cells and the add-on was made the path by which the shipped library is built. A byte-for-byte tie between the sample and the committed library was also suspected to fail where the release and CI run on different machines, and the fix of case 2 replaces that tie by signoff's ``[[rebuilt]]`` item, which allows 1% or 0.5 ps.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - sg13g2_dfrbp_2 in a timing-only seed: CLK has only ``min_pulse_width``, RESET_B to Q is split only by CLK, and the templates carry inserted midpoints. The seed holds no hidden-power state, no energy split by D, no input sequence and no power grid, so an add-on that takes these from the seed writes too few groups.
     - wrong model shipped
     - The seed decides where groups go. Experiments, energy splits and hidden states come from the discovery, a seed arc or ``when`` that the discovery lacks stops the run, thresholds and units must equal the kit's, and power grids come from the kit's power templates.
     - ``tests/test_addon_flow.py``: ``test_a_bad_seed_stops_in_one_line_and_writes_nothing`` (a seed ``when`` of ``!GATE`` on D to Q of sg13g2_dlhq_1, which no side state of the discovery has, and a seed arc that the discovery lacks), ``test_hidden_groups_of_the_flip_flop_are_added`` (the CLK hidden groups and the RESET_B to Q energy split of sg13g2_dfrbp_2 in the add-on's output from a timing-only seed); ``glean check addon`` in ``make check`` on the sample's seed and output
   * - 2
     - The ``non_seq`` pair of sg13g2_sdfbbp_1, SCE hidden power, and the recovery and removal of the clear of sg13g2_dllrq_1 are judged on no landing when Glean's own checks run on a three-cell sample, and signoff does not simulate ``non_seq``.
     - check cannot pass
     - CI's library is the committed full library with the fresh sample groups spliced in, and signoff and the own checks read it. Where no fresh result names the side state that set a constraint value, the own check runs every side state 5 ps inside the value and at least one must fail.
     - ``tests/test_splice.py``; ``tests/test_constraint_check.py``: ``test_without_a_worst_vector_every_vector_runs_inside_and_one_must_fail``, ``test_a_table_without_a_result_runs_every_vector_inside``; ``glean check constraints`` over all 67 tables in the clean-clone run (``doc/reports/constraints_tt.md``)
   * - 3
     - The energy-units fault patches the writer, so the build rewrites only the sample library, and a signoff that reads the committed library sees no change.
     - check cannot pass
     - As case 2: signoff and the own checks read the spliced library, which carries the fault in the sample cells.
     - ``tests/test_splice.py`` (``test_changed_cell_replaced_and_other_bytes_kept``); and the ``energy_units`` ``[[fault]]`` entry, whose copy writes the library again from the sample's results and fails ``glean check power``
   * - 4
     - signoff copies the project into another folder. The decks name the netlist by its absolute path and the cache hashed that text, so no fault copy hit the cache, and each power fault on sg13g2_dfrbp_2 would rerun about 17 CPU-minutes of decks.
     - blocks the release
     - The cache key names an included file by the SHA-256 of its content, not by its path.
     - ``tests/test_spice_cache.py``: ``test_one_deck_from_two_folders_shares_one_entry``; the fault builds' times in ``doc/reports/runtime.md``
   * - 5
     - Adding ss and ff to the tt configuration: the three-cell sample costs 40 CPU-minutes at tt and more at ss, two more corners add about 80 CPU-minutes and two signoff runs, and a corner in the locked tt limits file is judged by ``glean.toml`` too, because included files add up.
     - blocks the release
     - A separate locked limits file and configuration for the corners, with only sg13g2_dlhq_1 built afresh at ss and ff and spliced, and CI's CPU time recounted by part before the corners are added.
     - CI's CPU time by part in ``doc/reports/runtime.md`` (``glean report check``); the corners are plan step 9, pending rows ``project:unbuilt:corner-ss`` and ``project:unbuilt:corner-ff``

Review of the constraint step's changes
---------------------------------------

The constraint step changed the plan in seven ways: every entry is the worst over all side states at its own point (two-point screening missed an interior point of the SCE hold of sg13g2_sdfbbp_1 by 17 ps in signoff), the trajectory rule counts crossings of 10%, 50% and 90% of VDD, the search and its seeds, single-instance decks, worker processes replaced every 15 decks, a CPU total above the budget, and the own check at one interior point. A reader who had no part in the plan was given the specification, the plan and a summary of these changes, and worked cases through them with ngspice runs of its own on the kit's cells, without reading the project's code.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - sg13g2_sdfbbp_1, SCE hold for a falling SCE at SCE 1263 ps and CLK 18.6 ps: at an offset of -262.5 ps the transient stops with "Timestep too small" and prints no measurement. Read as "no crossing", the probe fails inside the passing region, and the entry comes out 25 ps pessimistic.
     - wrong model shipped
     - None needed in the build: a failed run is an error, and a ``may_`` measurement may only be missing where ngspice printed its card as failed, so an aborted probe stops the build instead of being read. No run of the CI build on commit 082dc95 aborted.
     - ``tests/test_spice_ngspice.py``: ``test_an_optional_measurement_that_prints_nothing_is_no_missing_crossing``, and the non-converging deck test
   * - 2
     - Constraints at about 165 CPU-minutes, with the plan's other shares, come to about 210 CPU-minutes, which cannot end within 60 minutes on 2 cores, and the plan's fall-back to a committed library is not taken.
     - blocks the release
     - The CI total was 233.7 CPU-minutes (40 min 34 s on 8 cores) on commit 082dc95. CI now characterises a fixed sample of three cells and splices them into the committed library, which is the library that the lock names, as in the fourth review above. The constraints of the full build still miss their provisional budget.
     - ``doc/reports/runtime.md`` (69.4 CPU-minutes and 37 min 0 s for the clean-clone CI run on 2 cores, commit 0e786db); pending row ``project:budget:constraints-tt``
   * - 3
     - sg13g2_lgcp_1 GATE hold at CLK 516.36 ps, GATE 18.6 ps: at +64.0 ps GCLK rises on time, reaches 90% and falls back below 50% while CLK stays high; under a rule that expects two moves of a pulse that the output follows, this passes.
     - minor
     - The hold experiment keeps CLK high to the end of the deck, so GCLK is expected to move once, and two crossings of each level fail. For an output that follows a pulse (the CLK pulse widths of sg13g2_lgcp_1) the delay of the second edge and the level between the edges are not checked yet.
     - ``tests/test_constraints.py``: ``test_a_hold_that_reverts_fails``; ``tests/test_constraint_runs.py``: ``test_clock_gate_hold_fails_when_gate_falls_inside_the_closing_delay_after_clk`` (the reviewer's point at +64 ps); pending row ``project:review:pulse-follow``
   * - 4
     - The same clock-gate point with a bracket of +60 to +80 ps: both ends move GCLK on time, so both push-outs lie below 1.1, and a secant step through them lands at -209 ps.
     - minor
     - None needed in the build: a secant step is taken only where the two push-outs lie on opposite sides of 1.1, and every step is kept inside the bracket.
     - ``tests/test_constraints.py``: ``test_push_outs_on_one_side_of_the_limit_give_a_bisection``, ``test_a_secant_step_stays_inside_its_bracket``
   * - 5
     - With ngspice's default tolerances, one deck of seven offsets of sg13g2_dfrbp_2 was cheaper than seven decks of one in 15 of 16 pairs, so one sample cannot decide against batching.
     - minor
     - Decide on interleaved pairs with the product's deck settings. In five such pairs one deck of seven cost 1.15 times the CPU of seven decks of one, so single decks are kept.
     - ``doc/reports/constraint_batching.md``

Review of the first build's measurement changes
-----------------------------------------------

The first build changed three things in the plan's measurement: the load on the outputs that are not measured, the load index of each cell (the kit's index for that cell, 0.001 to 0.6 pF for sg13g2_dfrbp_2), and the simulation settings. A reader who had no part in the plan was given the specification, the plan and these changes, and worked cases through them with short ngspice runs. The per-cell load index held against the kit's tt, ss and ff files. The other cases are below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - With every output at the point's load, a CLK edge of sg13g2_dfrbp_2 that makes Q fall makes Q_N rise and charge its own 78 fF from VDD. Only the measured output's load is subtracted, so Q's fall energy is 145.0 fJ against 32.0 fJ with Q_N open.
     - wrong model shipped
     - The other outputs carry the smallest load index, and the energy rule subtracts C_load VDD dV for every output that rises in the window, each with its own load.
     - ``tests/test_measure.py`` (``test_other_output_carries_the_smallest_load``); the energy rule is in ``glean/measure/energy.py`` (``tests/test_energy.py``: ``test_only_the_rising_output_loses_its_load`` and ``test_shares``)
   * - 2
     - With Q_N at 78 fF, CLK to Q rise of sg13g2_dfrbp_2 at 18.6 ps takes 316.4 ps against 336.1 ps with Q_N open, so the table is 5.9% fast for a Q_N that is barely loaded, as in most designs.
     - wrong model shipped
     - The other outputs carry the smallest load index (1 fF).
     - ``tests/test_measure.py`` (``test_other_output_carries_the_smallest_load``), and the ``arcs`` check of ``signoff run`` on CLK to Q
   * - 3
     - At ss and 18.6 ps, CLK to Q rise of sg13g2_dfrbp_2 at 0.6 pF is 13.7% short of the rail when a deck ends 3 ns after the ramp, so the deck fails the end rule.
     - check cannot pass
     - The deck runs on for 2 ns plus 20 ns per pF of its largest load after the ramp.
     - ``tests/test_measure.py`` (``test_deck_runs_longer_for_a_larger_load``); the ss corner is plan step 9
   * - 4
     - At ss, D to Q fall of sg13g2_dlhq_1 at 0.3 pF starts 8.2% short of the rail after a hold of 3.4 ns, which the 10% start rule accepted, and the delay comes out 10.4% short.
     - wrong model shipped
     - The vector before the edge is held 1 ns plus 20 ns per pF of the largest load, and the output must start within 1% of its rail.
     - ``tests/test_measure.py`` (``test_delays_fail_just_past_the_rail_share``, ``test_last_vector_is_held_longer_for_a_large_load``)
   * - 5
     - A row of seven loads of sg13g2_dfrbp_2 takes 5 to 10 s on one thread, about 1.4 s a point against the plan's 0.5 s a run, so the six cells at tt need about 42 CPU-minutes of delay rows alone.
     - blocks the release
     - The budget is taken from measured row times in ``doc/reports/runtime.md``; a looser truncation bound is only adopted after a check over the whole grid.
     - ``doc/reports/runtime.md``; the budget for six cells is judged in plan step 3

Centre check where the slowest side state changes
-------------------------------------------------

This case was found by reading the rule of the build on 296cbcf that took a centre transition between the corner states' own as met in a grid cell whose corners have different slowest side states. That rule eased the check between points, and the plan's paragraph on side states gives the rule that replaced it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - sg13g2_dfrbp_2, RESET_B to Q_N rise without ``when``: the slowest side state changes inside the grid cell around 251.7 ps and 3.86 fF, where the corner states' own transitions differ by 6.25 times the bound. The table's 36.71 ps passed the eased check against 30.28 ps for the slowest state (+21.2%), and SET_B to Q_N fall of sg13g2_sdfbbp_1 passed with +17.5% at 2196.3 ps and 5.20 fF.
     - wrong model shipped
     - Every checked centre is judged against the delay and the transition of the state that is slowest there, and every cell whose corners have different slowest states is checked. A group whose step there passes the bound is split with ``when`` by the side pin that parts the crossing states, and each part is screened and refined as a group of its own. A group with a centre past the bound is left out of the library and stands in ``signoff/pending`` as ``project:timing``, and ``glean pending`` fails on a row that would waive the centre check.
     - ``tests/test_grid.py`` (``test_a_crossing_centre_is_judged_against_the_slowest_state_alone``, ``test_a_crossing_centre_just_inside_and_just_past_the_bound``, ``test_a_step_just_inside_and_just_past_the_bound``); ``tests/test_screening.py`` (``test_a_step_past_the_bound_splits_the_group_by_the_pin_that_parts_the_states``, ``test_a_step_just_inside_the_bound_splits_nothing``); ``tests/test_pending.py``; the groups of ``doc/reports/timing_tt.md`` from ``make release``

Review of the speed changes
---------------------------

The speed work changed the plan's simulation in five ways: a worker keeps up to 48 circuits loaded and reruns a deck whose frame matches one of them with ``alter`` of its PWL sources, decks are sent to the worker that holds their frame, workers are replaced after 48 loads instead of every 15 decks, constraint decks take their time base from a span of offsets, and seeded brackets come from the nearest rectangle of done entries or from done entries on both sides. A reader who had no part in the plan was given the specification, the plan and a summary of these changes, and worked cases through them with short runs of ngspice 45 of its own, mostly on a sg13g2_dfrbp_2 setup deck written for the review, without reading the project's code.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - A deck with a ``.meas ... param=`` card is rerun on its loaded circuit. From the second run on, ngspice reports every ``param=`` measure as failed, while the measures it is built from repeat exactly, so a rerun fails where a fresh load of the same text passes.
     - wrong model shipped
     - A deck with a ``param=`` measurement has no frame and is loaded afresh and removed for every run. None of the templates in ``glean/decks/`` has one.
     - the reader's run of the setup deck with three ``param=`` measures; ``tests/test_spice_sessions.py`` (``test_a_deck_with_a_param_measurement_loads_afresh_every_time``)
   * - 2
     - Read as 24 times the stop over the largest step plus one point for each PWL corner, the point limit leaves no margin on a short deck at a 1 ns largest step (96 to 110 points against 109), and a halted run prints no measures, so a search could read it as a failing probe.
     - hides a failure
     - The limit is 24 times the sum of the two (408 points for that deck). A halted run is an error that names the deck, its limit and its count, and never a probe's outcome.
     - the reader's runs of the setup deck at offsets from 50 to 300 ps; ``tests/test_spice_runner.py`` (``test_deck_past_its_limit_raises_naming_it``), ``tests/test_spice_ngspice.py`` (``test_a_halt_does_not_reach_the_next_run``)
   * - 3
     - ngspice numbers loaded circuits from the newest, so every load and every ``remcirc`` renumbers the older ones. A worker that kept a circuit's number from its load would rerun another frame's circuit, and cache its measures under this deck's key.
     - wrong model shipped
     - Every circuit is loaded under a title of its own, and its number is read from the ``setcirc`` listing by that title before every switch.
     - the reader's run with four circuits, one removed from the middle; ``tests/test_spice_sessions.py`` (``test_a_middle_circuit_dropped_leaves_the_others_to_rerun_as_fresh_loads``, ``test_the_least_recently_run_circuit_is_removed_first``)
   * - 4
     - An alter stays in force for every later run. Judged against the deck that loaded the circuit, a source that goes A, B, A would keep B's corners for the second A.
     - wrong model shipped
     - A source is altered where its corners differ from those last applied to that circuit.
     - ``tests/test_spice_sessions.py`` (``test_a_rerun_with_an_altered_source_gives_the_measures_of_a_fresh_deck``, which runs A, B and A)
   * - 5
     - ngspice accepts a PWL source whose times do not increase with a warning only, printed in the reply to ``alter`` or at load and not by ``run``, and then simulates a stimulus other than the one written.
     - hides a failure
     - A deck with a PWL source whose times do not increase is refused before anything runs. The constraint deck places both edges after the set-up sequence, its hold and the quiet time at every span.
     - the reader's run with D altered to non-increasing corners; ``tests/test_spice_sessions.py`` (``test_a_pwl_source_whose_times_do_not_increase_is_refused``)
   * - 6
     - A span that widens moves the start of the crossing measurements earlier. Once it opens before the last output edge of the set-up sequence, that edge is counted and the probe fails at any offset, and a stop short of the latest edge turns a passing probe into a missing crossing.
     - wrong model shipped
     - The first edge is placed late enough for the earliest offset of the span, so the measurements never open before the end of the set-up sequence, its hold and the 1 ns quiet time, and the stop follows the latest offset of the span.
     - ``tests/test_constraints.py`` (``test_a_span_opens_no_earlier_than_its_own_probe_could_and_stops_no_sooner``, ``test_the_decks_of_one_span_differ_in_the_moving_pin_alone``)
   * - 7
     - If seeds followed the order in which parallel runs complete, two builds of the same code could write constraint values that differ by up to the 1 ps bracket, which breaks the determinism rule and can trip ``[[rebuilt]]``.
     - blocks the release
     - A wave of entries is planned only from the entries done before it, and it is planned after every entry of the wave before it is done. The nearest done entry is taken by index distance and then by index.
     - ``glean constrain`` of sg13g2_sdfrbpq_1 and sg13g2_dfrbp_2 with 3 workers on commits aa41f59 and 240df01 wrote records equal, entry for entry, to those of ``make release`` with 7 workers on the same commits (``doc/reports/speed_tt.md``); signoff's ``[[rebuilt]]`` item compares CI's sample with the committed library on every landing
   * - 8
     - The own constraint check runs at the table value and 5 ps inside it, so a value written as the middle of the last bracket, or rounded towards the failing side, could fail at the table value.
     - check cannot pass
     - The passing end of the last bracket is written. It is written to 6 significant digits, which can round it towards the failing side by at most 0.5 fs for a value under 1 ns, against a bracket of 1 ps.
     - ``glean check constraints`` in ``make check``
   * - 9
     - The frame is taken from the deck text with its include lines as written, so a netlist rewritten under the same path during a worker's life would rerun the old circuit.
     - minor
     - The size and modification time of every included file are part of the frame.
     - ``tests/test_spice_sessions.py`` (``test_an_included_file_that_changes_makes_another_frame``)

The reader ruled these out by runs. A bistable operating point is not carried over, because sg13g2_dlhq_1 with GATE low at time zero started at Q of 1.2 V on a fresh load and again on a rerun after a run that had written Q low. Alters that changed a source from 3 to 4 corners, moved its edge earlier and later and reversed its direction gave waveforms bit-identical to fresh loads over eight alters of one circuit. Numbers written in an alter vector and in the deck parse to the same doubles (59 values with and without scale suffixes). ``stop after`` belongs to its circuit and counts each run afresh. After a deck that aborted with a singular matrix, a halted deck removed with ``remcirc`` and a load that failed, the next circuit ran bit-identical to its fresh load. With a fixed largest step the stop time did not change the clock-to-Q delay (230.162 ps for stop times from 4 ns to 16 ns at 100 ps), so probes of one offset in different spans agree. Memory is not a limit, because 48 loaded sg13g2_dfrbp_2 circuits took one instance from 26.6 MB to 211 MB resident, and 48 reruns added 2.5 MB.

Fifth review (side-state splits, the counter, the corners)
----------------------------------------------------------

A reader who had no part in the plan read the specification and the plan after the strict centre check with ``when`` splits, ``report_dcalc`` on every group, the ripple counter on Glean's library alone with its timed paths and ``report_power``, and the corner steps were added. It ran OpenSTA on the committed tt library and found no fault in the split.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - ``make check`` on 2 cores took 37.0 minutes of wall time for 69.4 CPU-minutes, so signoff at two more corners, sg13g2_dlhq_1 built at ss and ff and the counter's deck would push CI to 104 to 122 CPU-minutes, 55 to 65 minutes on 2 cores.
     - blocks the release
     - The corner step starts from a 2-core clean-clone run by part and may add no more than the speed work saved. At ss and ff CI's own checks judge the fresh sample cell, and ``make release`` runs them on all six cells.
     - not built yet: the corner step stands in ``signoff/pending`` (``project:unbuilt:corner-ss``, ``project:unbuilt:corner-ff``); ``make check`` now takes 83.9 CPU-minutes on 8 cores (``doc/reports/runtime.md``)
   * - 2
     - A generated clock sourced at the CLK pin of the sg13g2_dfrbp_2 that divides it makes OpenSTA 3.1.0 run for minutes with no output, and ``report_clock_latency`` counts a later stage's source latency twice.
     - check cannot pass
     - The first generated clock is sourced at the clock port and each later one at the Q_N of the stage before, and arrivals are read from ``report_checks``.
     - not built yet: the counter's timed paths stand in ``signoff/pending`` (``project:unbuilt:yosys-power``)
   * - 3
     - ``report_dcalc`` of sg13g2_dfrbp_2 RESET_B to Q_N prints three blocks with no ``when``, and at 174 ps and 46.8 fF two of the groups give the same values, so a block cannot be told by name or by value there.
     - check cannot pass
     - The blocks of each pin pair are counted against the library's groups and compared in order with Glean's own lookup at a point where the groups differ, and a pair with no such point fails.
     - ``tests/test_dcalc.py`` (``test_missing_block_fails``, ``test_extra_block_fails``, ``test_groups_out_of_order_fail``, ``test_pair_whose_groups_are_equal_everywhere_fails``, ``test_pair_equal_at_the_middle_moves_off_the_grid``, ``test_real_run_passes``); ``glean check dcalc`` in ``make check``

Faults found in the tt library
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - fault
     - fix
     - test or run
   * - 1
     - Constraint tables were never run between grid points, and 35 of 134 first- and last-cell centres missed the bound, up to 6.55 times.
     - Centres are run, with points added for five rounds.
     - ``tests/test_constraint_centres.py``; ``glean check constraints``
   * - 2
     - Power ``when`` strings of SET_B in sg13g2_sdfbbp_1 left out RESET_B, so 16 pairs of groups held one state with tables up to 5.67 times the bound apart.
     - Normal-mode power groups name normal mode, as timing groups do.
     - ``tests/test_power_check.py``; ``glean check power``
   * - 3
     - Hidden-power states merged within the whole bound at the smallest transition alone left no room at larger ones.
     - Merge within half the bound at both ends, and check every state at three points.
     - ``tests/test_hidden.py``, ``tests/test_power_check.py``; ``glean check power``
   * - 4
     - The manual did not name the start of each input sequence, for which constraint values and hidden energies hold.
     - The manual names it: the operating point of the sequence's first vector.
     - documents only
