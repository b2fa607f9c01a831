Glean manual
============

Glean builds a Liberty model of a sequential SG13G2 cell from its transistor netlist. The netlist is the only input for the model's logic, and every table value comes from Glean's own ngspice runs. The kit's Liberty supplies the header figures that a library must share with the kit: units, delay and slew thresholds, and the index values of the tables.

The first release covers the cells below. All six are built at the tt corner, with delay, transition, constraint, pin capacitance, leakage, internal power and hidden power tables.

.. list-table::
   :header-rows: 1

   * - cell
     - kind
     - state
   * - sg13g2_dlhq_1
     - latch, enable high
     - built at tt
   * - sg13g2_dfrbp_2
     - flip-flop, rising edge, clear, Q and Q_N
     - built at tt
   * - sg13g2_dllrq_1
     - latch, enable low, clear
     - built at tt
   * - sg13g2_sdfrbpq_1
     - scan flip-flop, clear, Q only
     - built at tt
   * - sg13g2_sdfbbp_1
     - scan flip-flop, clear and preset, Q and Q_N
     - built at tt
   * - sg13g2_lgcp_1
     - clock gate, latch and AND
     - built at tt

Flow
----

Each stage reads the files of the stage before, so any stage can be run again alone.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - reads
     - writes
   * - import and recognition
     - ``glean discover [--netlist FILE] CELL...``
     - the kit's SPICE netlist
     - ``build/netlists/CELL.spice``, ``build/discovery/CELL.json``
   * - comparison with the kit
     - ``glean compare arcs [--kit-lib FILE] CELL...``
     - discovery, the kit's typical Liberty
     - ``build/reports/arcs_vs_kit.md``
   * - arc confirmation
     - ``glean confirm --corner tt -j N CELL...``
     - discovery, the kit's SPICE netlist as shipped, kit Liberty index values
     - ``build/confirm/tt/CELL.json``, ``build/reports/confirm_tt.md``
   * - hidden power again, for a planted fault
     - ``glean hidden --corner tt -j N CELL...``
     - discovery, flat netlist, the cell's results, kit Liberty index values
     - ``build/results/tt/CELL.json`` (its hidden power entries only)
   * - characterisation
     - ``glean characterize --corner tt -j N CELL...``
     - discovery, flat netlist, kit Liberty header and index values, kit LEF
     - ``build/results/tt/CELL.json``, ``build/results/tt/CELL.constraints.json``, ``build/lib/tt/timing/glean_sg13g2_tt.lib``
   * - power add-on
     - ``glean addon --corner tt -j N SEED.lib -o OUT.lib [CELL...]``
     - a timing-only library that Glean wrote, discovery, flat netlist, the cells' results, kit Liberty header and power index values
     - ``OUT.lib``, the power entries of ``build/results/tt/CELL.json``
   * - add-on check
     - ``glean check addon SEED.lib OUT.lib``
     - both libraries
     - the counts on standard output
   * - constraints alone
     - ``glean constrain --corner tt -j N CELL...``
     - discovery, flat netlist, kit Liberty header and index values
     - ``build/results/tt/CELL.constraints.json``
   * - libraries from the results
     - ``glean write --corner tt CELL...``
     - ``build/results/tt/CELL.json`` with its power entries, ``build/results/tt/CELL.constraints.json``, ``build/results/tt/runtime.json``
     - ``build/lib/tt/timing/glean_sg13g2_tt.lib``, ``build/lib/tt/glean_sg13g2_tt.lib``
   * - power check
     - ``glean check power --corner tt [--library FILE] -j N CELL...``
     - discovery, ``build/lib/tt/glean_sg13g2_tt.lib``, the kit's SPICE netlist as shipped, ``signoff/pending``
     - ``build/checks/tt/power.json``, ``build/reports/power_tt.md``
   * - power comparison with the kit
     - ``glean compare power --corner tt [--library FILE] [--kit-lib FILE] [--reason] CELL...``
     - discovery, ``build/lib/tt/glean_sg13g2_tt.lib``, ``build/checks/tt/power.json``, the kit's Liberty of the corner
     - ``build/reports/power_vs_kit_tt.md``, ``build/reports/power_vs_kit/CLASS.png``
   * - constraint check
     - ``glean check constraints --corner tt [--library FILE] -j N CELL...``
     - discovery, ``build/lib/tt/glean_sg13g2_tt.lib``, constraint results where present, the kit's SPICE netlist as shipped, ``signoff/pending``
     - ``build/checks/tt/constraints.json``, ``build/reports/constraints_tt.md``
   * - splice
     - ``glean splice COMMITTED FRESH -o OUT CELL...``
     - ``lib/glean_sg13g2_tt.lib``, the fresh library of the sample cells
     - ``build/lib/tt/glean_sg13g2_tt.lib``
   * - run time
     - ``glean report runtime``
     - ``build/results/tt/runtime.json``
     - ``build/reports/runtime_tt.md``
   * - timing decisions
     - ``glean report timing``
     - ``build/results/tt/runtime.json`` for the list of cells, and ``build/results/tt/CELL.json`` of each
     - ``build/reports/timing_tt.md``
   * - run time of ``make check``
     - ``glean report check``
     - ``build/reports/check_times.tsv``, ``build/signoff/glean/report.json``
     - ``build/reports/check_tt.md``
   * - pending list
     - ``glean pending signoff/pending``
     - ``signoff/pending``
     - the list on standard output

``glean characterize`` writes the timing-only library ``build/lib/tt/timing/glean_sg13g2_tt.lib``, and ``make lib`` then adds power to it with ``glean addon``, which writes ``build/lib/tt/glean_sg13g2_tt.lib``. The shipped library is therefore always the add-on's output. ``glean write`` writes both again from the results alone, with no simulation, through the same add-on code.

Every command takes the cells to work on, and with none it takes all six (sg13g2_dfrbp_2, sg13g2_dllrq_1, sg13g2_sdfbbp_1, sg13g2_sdfrbpq_1, sg13g2_lgcp_1 and sg13g2_dlhq_1), as its ``--help`` says. ``--corner`` takes a corner that the kit ships (tt, ss or ff), and a corner that Glean does not build yet (ss and ff) is refused. ``-j`` must be a whole number of at least 1. These arguments are checked before anything runs, and a usage error ends the command with one line and exit status 2. An error of an input, of the kit or of a run (a missing netlist, ``PDK_ROOT`` unset or naming a folder without the kit, a netlist that does not parse, a cell that is not sequential, a failed ngspice run) ends it with one line that names the input and what is wrong, and exit status 1. A traceback is printed only for a fault inside Glean. Every output file is written under a name of its own and renamed when complete, so an interrupted run leaves no half file, and a cell that fails recognition leaves no flat netlist behind. A confirmation that ran and failed is still recorded as failed.

Power add-on
------------

``glean addon`` adds power groups to a timing-only library that Glean wrote earlier, and leaves every other byte of it as it was. The seed decides where groups go: its cells, the output pins and related pins of its delay arcs, and its input pins for hidden power. The experiments come from each cell's discovery (input sequences, the energy split by side state and the held states of hidden power), because a timing library holds none of them, and the power grids come from the kit's power templates.

Before any run, the seed must parse, its thresholds, units and nominal voltage and temperature must equal the kit header's of the corner, each cell must be in the kit, each pin in the cell's netlist, and each delay arc and ``when`` of the seed must be one that the discovery has (a ``when`` must hold in at least one side state of its arc). Any of these stops the run with a one-line error, and the output is not written. The output is written under a temporary name and renamed when complete.

Power results that ``glean addon`` or ``glean hidden`` left in ``build/results/tt/CELL.json`` are used as they are. For a cell without them, the energy is measured as in Internal power and Hidden power. The screening and row decks of the states that timing characterises are the same decks as in ``glean characterize``, so after a timing run they come from the cache, and only the rows of the other states and the hidden power are run.

``power_lut_template`` groups go among the seed's templates, in the order the writer uses, and a template that the seed already defines with the same content is kept. The ``internal_power`` groups of a pin go just before the line that closes it, indented as the pin's other groups are. A power group that the seed already holds (the same related pin and ``when``) is kept as it is and reported as kept. A group for an arc that the seed lacks is not added and is reported. Each run prints, for every cell, the groups added and kept, and the byte counts of seed and output.

``glean check addon SEED OUT`` proves the rule on the two files: removing the inserted spans from the output must give the seed byte for byte, and each inserted span must be whole ``power_lut_template`` groups in the library or whole ``internal_power`` groups in a pin. ``make check`` runs it on the sample's timing-only library and the add-on's output, which the Makefile keeps in ``build/lib/tt/addon/`` apart from the spliced library, and prints the counts.

Import
------

The reader takes ``.subckt`` blocks with continuation lines, ``X`` and ``M`` devices and SI suffixes, and flattens nested subcircuits. A device is a transistor when its model is listed in ``glean/devices.toml`` (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``sg13_hv_nmos``, ``sg13_hv_pmos``). Any other model that is not a subcircuit of the file stops the run with an error naming the cell, the device and the model. The power net is the bulk of every p-channel device and the ground net the bulk of every n-channel device; two candidates, or none, are an error.

Recognition
-----------

The cell is cut into channel-connected components with the supply nets removed. A port that reaches only gates is an input, and a port inside a component is an output. Components are evaluated at switch level with the values 0, 1, X (a fight) and Z (no path, so the net keeps its value). A fight on a net that matters is an error, because the cells are fully static.

Storage is found in the graph of nets in which a net points to the nets of the components whose gates it drives. Each strongly connected set is cut at the smallest set of nets that leaves no cycle, and each cut net gets its own state variable. In sg13g2_dfrbp_2 the slave transmission gate (XN9, XP9) joins master and slave in one set, so both net5 and net6 are cut. Clear and preset are looked for on every net of a loop before the loop is cut. A loop written at one level of one input is a latch, and two cut nets written at opposite levels of one input form a flip-flop whose clock is that input.

Arcs are enumerated on the same model over every input, both edges and every assignment of the other inputs and of the stored state. An edge that changes an output is an arc, with a ``timing_sense`` from the directions seen and a ``timing_type`` from the related pin's role. Each arc keeps every side vector that shows it, and each vector keeps a short sequence of input vectors, one pin changing at a time, that sets the stored state from an unknown start. The sequence is the first shortest one that a breadth-first search finds from the operating point of any input vector. So a state that the inputs alone set, such as an open latch or a flip-flop under an active clear or preset, is reached by its own vector alone and starts from that vector's operating point, with no edge before it.

Two edges of a clear or preset pin are not ``clear`` or ``preset`` arcs. Releasing one of clear and preset while the other is still active moves the outputs of sg13g2_sdfbbp_1, but that edge gives the ``non_seq_setup_*`` and ``non_seq_hold_*`` pair and no output arc. Releasing the clear of an open latch lets the data through (sg13g2_dllrq_1, RESET_B rising with GATE_N low and D high), so that edge is written as ``combinational_rise``, or ``combinational_fall`` where the output falls.

A side condition is kept for ``when`` only where it says more than the arc already implies. A condition that only says that the output changes, that the other clear or preset is inactive, that the latch is open or that the clock gate holds its enable is dropped. The remaining side levels stay in the discovery file with their vectors, and the measurement decides which of them are written (see Side states and ``when``).

Comparison with the kit
-----------------------

``glean compare arcs`` reads the kit's typical Liberty with the project's own grammar and compares each cell's arcs with the kit's by pin, ``related_pin``, ``timing_type``, ``timing_sense`` and ``when``, together with the storage groups. Differences are printed and written to ``build/reports/arcs_vs_kit.md`` with a cause where a rule of the comparison knows it. They are not a gate. ``glean discover --kit-lib FILE`` prints the same comparison after each cell. The committed copy of the report for the six cells is ``doc/reports/arcs_vs_kit.md``.

``glean compare power`` compares every internal_power table of the built library with the kit's table of the same pin, related pin, edge and ``when`` at the kit's index points, after reading both with the project's grammar. Two conditions match where they agree at every level of the pins they name, with an output and its complement kept opposite. Where the kit has only a table without ``when``, Glean's table without ``when`` is compared with it, and Glean's tables with ``when`` are listed as unmatched. A hidden table of an input pin is compared, on its one axis, with every kit table of the same pin and edge whose condition holds only reachable states that lie inside the Glean group, because Glean writes one table for all the held states it merged while the kit writes one for each.

Glean books no load energy in internal power, while the kit books half of C VDD^2 in 10 of its 37 output tables of the six cells and none in the rest. Each kit table's share is therefore fitted as the least-squares slope of its energy against load, common to every slew row, divided by VDD^2, and that share of C_load VDD^2 is added to Glean's value. A kit table with an entry off its fitted line by more than 5% of the table's median or 2 fJ, whichever is larger, stops the command as garbled. Glean's value is also multiplied by the number of outputs that share the event, which ``glean check power`` records for each table in ``build/checks/CORNER/power.json``. The error of an entry is (Glean - kit) / max(|kit|, 1 fJ), so kit values near zero stay in. The median absolute error over every compared entry must be at most 40%, or the command exits 1. The report ``build/reports/power_vs_kit_CORNER.md`` gives the raw and adjusted medians, the median of each arc class with its histogram in ``build/reports/power_vs_kit/``, the worst tables, every kit table's fitted share and the unmatched tables. ``--reason`` adds one ngspice deck of the table whose values rise most with input transition against the kit's, set beside the kit's output table and the hidden table of the related pin.

Confirmation in ngspice
-----------------------

Every discovered arc is run in ngspice before the cell is characterised. A deck holds one cell instance for each side vector of an arc and output direction. The instance replays the vector's input sequence, holds the side pins and moves the related pin with a ramp at the smallest transition index, and every output carries the smallest load index. The decks include the kit's SPICE file as shipped, not Glean's flat copy, so the check does not share Glean's import.

The expected output direction comes from ``timing_sense`` and the related edge for a unate arc, and from the vector for a ``non_unate`` arc, which must show both directions. An instance passes when the output starts within 10% of VDD of one rail at the related edge and ends within 10% of VDD of the other rail, in the expected direction, which makes the 50% crossing certain. A run that fails, an output that stays, moves the wrong way or settles between the rails fails the arc, and a failed arc stops its cell. ``glean characterize`` refuses a cell whose record in ``build/confirm/CORNER/`` is missing, failed or made from another discovery file.

Simulation
----------

libngspice is loaded through ctypes once in each worker process, and parallel runs are separate processes with one ngspice thread each. Each worker owns the run folder ``build/run/worker-K``, which holds a copy of the kit's ``.spiceinit``; the worker changes into it before ``ngSpice_Init`` and sets ``PDK=ihp-sg13g2``. Decks are the templates in ``glean/decks/``, which load the corner with ``.lib cornerMOSlv.lib mos_CORNER`` and include the flat cell. Every ``.meas`` must give a value, and a failed measurement, a failed run or an output that is not at the expected rail is an error. No value is ever defaulted.

Every run is limited by a count of time points, so that a run that hangs halts and fails instead of holding its worker. The limit is 24 times the sum of the deck's stop time over its largest step and the number of PWL corners of its sources, and ngspice's ``stop after`` halts the run there. A halted run fails with the deck's name, the limit and the count. In the make release run on commit 240df01 (``doc/reports/runtime.md``) the largest count was 1,051 points against a limit of 4,761, in an added column of sg13g2_dfrbp_2, and a confirmation deck of the same cell took 600 of its 2,562 points.

A worker keeps up to 48 circuits loaded, and a deck whose frame matches one of them reruns it instead of loading again. The frame is the deck without its title, its comments and the corners of its PWL sources, together with its point limit. A rerun sets each source whose corners changed with ``alter @vNAME[pwl] = [ ... ]`` and runs the deck's own ``.tran`` and ``.meas`` cards again, and it gives the same measures, bit for bit, as a fresh load of the same deck. The point limit is set once, when the circuit is loaded, because a second ``stop after`` adds a second breakpoint. A deck that fails drops its circuit, so the next deck of that frame loads afresh. The result cache is keyed by the whole deck, so a rerun and a fresh run of one stimulus share an entry.

A deck is sent to the worker that last ran a deck of its frame, unless that worker is busy while another is idle, in which case the idle worker loads the frame. Constraint decks are laid out so that the probes of one search share a frame (see Constraints). Delay row decks hold all the transitions of one load, so each row deck is a frame of its own and only loads.

ngspice 45 grows slower with every circuit that one instance removes. In runs of 144 product constraint decks of sg13g2_dfrbp_2 and sg13g2_lgcp_1 through one worker (both ends of each of their tables at three offsets), the loads took 1.01 CPU s on average over the first 28 and 1.79 CPU s over the last 28 when 8 circuits were kept and the others removed, but 1.04 and 0.75 CPU s when every circuit was kept, and reruns of six sg13g2_dfrbp_2 circuits stayed at 0.5 to 0.6 CPU s over 360 runs. A worker is therefore replaced once it has loaded 48 circuits, before it would have to remove one. It takes no new decks from then on, and a fresh worker starts in its folder once its last deck is back. Searches submit each step as soon as their last one is back, so the workers serve every table of every cell.

Results are cached in ``build/cache/`` under the SHA-256 of the deck with its included netlists expanded, the ngspice version, the kit's ``versions.txt`` and the ``.spiceinit`` text. An included file enters the key by its content and the SHA-256 of that content, never by its path, so a copy of the project in another folder (signoff's fault copies) reuses every run whose deck and netlist it has not changed. Only successful runs are cached.

Measurement
-----------

Each deck instance receives its own input sources and its own supply. The measured output carries the grid point's load and every other output the smallest load index, because a load on Q_N makes Q of a flip-flop faster. CLK to Q of sg13g2_dfrbp_2 at 18.6 ps and 129.6 fF takes 406.5 ps (rise) and 340.2 ps (fall) with Q_N at 1 fF, and 386.7 ps and 328.9 ps with Q_N at 129.6 fF, in single-point delay decks at tt. This is the slower convention, which setup analysis needs. signoff's delay runs load every output alike, so they read such arcs up to about 5% faster than the table. A setup sequence starts from the operating point of its first vector, which ngspice finds before the transient, and holds each vector for 1 ns with 20 ps edges. Every delay, constraint value and energy that Glean writes holds for that start. Another input history that reaches the same logic state can leave other charge on floating internal nodes, such as a node between stacked transistors that no conducting path drives in that state. That charge can move a constraint boundary at slow, nearly coincident edges, or a hidden energy, past its bound. The vector before the measured edge is held 1 ns plus 20 ns per pF of the largest load in the deck, and the deck runs on for 2 ns plus 20 ns per pF after the input ramp. The thresholds and the index values are those of the kit's Liberty for the same corner; at tt these are 50% for delay and 20% to 80% for transitions, with ``slew_derate_from_library`` of 1.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - input transition
     - a straight ramp whose 20% to 80% time is the index value, so the full swing takes the index divided by 0.6
   * - delay
     - input at 50% to output at 50%, after the output was checked to start within 1% of the other rail
   * - output transition
     - output at 20% to 80%, or 80% to 20%; the output must end within 10% of its rail when the deck ends
   * - slowest side state
     - every side vector of an arc and output direction is simulated at five grid points: the smallest and the largest, the other two corners and the middle entry; at each point in turn the slowest vector there is characterised in full, unless one already kept comes within a tenth of the bound between points of it in both delay and transition; each entry then takes the delay of the vector characterised that is slowest at that entry and that vector's own transition
   * - pin capacitance
     - the charge drawn from the pin's source over a ramp at the smallest transition index and 1 ns after it, divided by VDD, in every reachable state; ``rise_capacitance`` and ``fall_capacitance`` are the means with their ranges, ``capacitance`` the mean of the two
   * - leakage
     - the mean supply power over the last nanosecond of a 1 ms transient in every reachable state, which must agree within 2% with the mean halfway through; ``cell_leakage_power`` is the mean over the states

Side states and ``when``
~~~~~~~~~~~~~~~~~~~~~~~~

The arc without ``when`` describes normal mode, in which no other clear or preset is active, from the slowest side state. Where the screening shows that the levels of one side pin separate the side states of normal mode, the arc is also written once for each level, with ``when`` and ``sdf_cond`` (``SCE == 1'b1``), each from the slowest side state at that level. A pin separates the states where the slowest delays of its two levels differ by more than the bound between points (5% or 2 ps) at any screening point, for either output direction. Of the pins that do, the one that leaves the least spread inside its levels is taken, so a pin that only follows the output's new value loses to the pin that causes the difference. Where the arc also has states with another clear or preset active, the ``when`` of each level names normal mode as well (``CLK&RESET_B``), so that no level group holds a state of the other control's group.

A delay table and its transition table hold one side state at every entry: the state whose delay is the largest there, with its own transition. Where two states' delays cross inside a grid cell, the entries on either side of the crossing come from different states, and the transition steps where the slower state changes. No bilinear table can follow such a step, whatever points are added. Every grid cell whose corners have different slowest states is therefore checked at its centre, and the step is taken as the gap between the corner states' own transitions there. Where it passes the bound, the group is split with ``when`` by the side pin that parts the crossing states, chosen as the pin that parts the most such pairs and, of those, the one that leaves the least spread inside its levels. Each part is screened and characterised as a group of its own, and is split again where its own states cross with such a step. A group that is split already by a pin of the screening is not split again, because its parts carry the arc. The centres of every group are then judged strictly, against the delay and the transition of the state that is slowest at each centre. A group with a centre past the bound, the arc without ``when`` among them, is left out of the library and stands in ``signoff/pending`` as ``project:timing:CELL/RELATED/PIN/WHEN/EDGE`` with its error, while its parts carry the arc.

Screening at the two table ends alone missed a change of the slowest state in the clear arc of sg13g2_dllrq_1, where the closed latch (D and GATE_N high) is the slowest at 981.1 ps and 4.85 fF although the open latch is the slowest at both ends. Its fall transition there is 56.4 ps against the open latch's 51.2 ps. The three other corners and the middle entry are screened since.

Side states in which another clear or preset is active are not normal mode. They are written as a group of their own whose ``when`` is that control's condition (``!RESET_B`` for SET_B of sg13g2_sdfbbp_1, where both set Q and Q_N to the ``clear_preset_var`` values), and they never enter the arc without ``when``.

OpenSTA 3.1.0 makes every timing group of an arc an arc of its own, with or without ``when``, and with no case analysis none of them is disabled. A max path takes the largest delay of these arcs and, apart from it, the largest slew, and a min path the smallest of each. So a design is timed with the slowest state of the arc, because the ``when`` groups together hold every state of normal mode, and where the group without ``when`` is left out the result is the same delay. The slew on a max path is the largest of the groups' transitions, which can come from another group than the delay and is then pessimistic. This was measured with ``report_dcalc`` and ``report_checks`` on one instance of sg13g2_dfrbp_2 with and without the groups of its RESET_B arcs that have no ``when`` (``sta/when_groups.tcl``, ``doc/reports/when_groups.md``, checked by ``tests/test_when_groups.py``). OpenSTA searches no path from a clear or preset pin unless ``sta_preset_clear_arcs_enabled`` is set. ``report_dcalc`` prints one block for each group, and its headers do not name the ``when``.

In the build at tt, RESET_B of sg13g2_dfrbp_2 is split by CLK (its side states differ by 27 ps at the smallest point and 119 ps at the largest). The CLK to Q arcs of both scan flip-flops are not split, because SCE moves their delays by less than 1 ps. ``glean report timing`` lists the screening, the groups and the grid of every arc. In the release on f0c75bb the step splits four more groups: RESET_B to Q of sg13g2_dllrq_1 by GATE_N (a step of 1.62 times the bound), SET_B to Q and SET_B to Q_N of sg13g2_sdfbbp_1 by CLK (4.14 and 4.43 times), and CLK to GCLK fall of sg13g2_lgcp_1 by GATE (1.15 times, in a cell that only the added midpoints make). Two groups without ``when`` miss the strict check and are left out: RESET_B to Q_N rise of sg13g2_dfrbp_2 (36.71 ps against 30.28 ps at 251.7 ps and 3.86 fF) and SET_B to Q_N fall of sg13g2_sdfbbp_1 (84.97 ps against 72.32 ps at 2196.3 ps and 5.20 fF). Every other group whose slowest state changes inside a cell meets it, the worst at 0.80 of the bound (RESET_B to Q fall of sg13g2_dfrbp_2, without ``when``), as ``doc/reports/timing_tt.md`` lists.

Between grid points
~~~~~~~~~~~~~~~~~~~

Each delay timing group is checked between grid points by simulating cell centres (the arithmetic midpoints of both axes) and comparing them with the bilinear interpolation of ``glean/liberty/table.py``, which follows OpenSTA's lookup. The first check runs the centres along the first load interval and along the last slew interval. A run of every centre of the six cells at tt (``glean characterize --every-centre``, ``doc/reports/interpolation_tt.md``) found misses of up to 2.5 times the bound in the first load interval of the kit's grid and at most a third of the bound in every other cell, with the largest miss of each load interval in its last slew interval. Constraint tables are checked and gain points between grid points as Constraints describes.

Where a centre misses half the bound between points (2.5% or 1 ps) for delay or transition, the midpoint of one axis is added to the arc's index, on the axis whose second difference over the cell predicts the larger straight-line error. The other half of the bound is left for side states and for the difference between two simulations. The new row or column is simulated for every characterised vector of the arc, and the parts of the missed cells are checked again. A transition miss in a cell whose corners have different slowest states adds no midpoint, because a midpoint does not remove a step. After six rounds every checked centre of every group is judged against the whole bound, a group with a centre past it is left out of the library, and ``glean characterize`` prints it with the table value and the ngspice value. The added points belong to that arc's tables only, so they get their own template.

Decks and run cost
~~~~~~~~~~~~~~~~~~

A delay deck carries one cell instance for each load of a table row, so seven loads cost one transient. A column of added loads is pooled into decks of up to seven instances at different slews, and so are cell centres of one slew. Pin-capacitance decks carry five reachable states each, because a deck of all 80 states of sg13g2_sdfbbp_1 cost 1.6 times as much CPU as decks of five, with charges within 0.006 fF (``doc/reports/transient_settings.md``).

Delay and capacitance decks use Gear integration with ``trtol=0.15`` and ``reltol=1e-4``, a 10 ps print step and a 100 ps largest step. Against a 1 ps largest step on six row decks of five cells and one screening deck, these settings gave delays within 0.5 ps and transitions within 1.2 ps (1.1%), at a twenty-fifth of the CPU. A looser ``trtol`` of 0.5 saved a seventh of the CPU and moved transitions by up to 3.4%, and a 1 ns largest step saved less than a tenth (``doc/reports/transient_settings.md``). The leakage deck also uses Gear integration, because the trapezoidal rule rings in the supply current once the time steps grow long. Nodes between two off transistors settle through leakage alone, which takes tens of microseconds, so each state is held for 1 ms.

Internal power
~~~~~~~~~~~~~~

The energy of an output event comes from the same delay decks as its delay and transition. Each instance has its own supply, and a current-controlled source copies that supply's current into a 1 F capacitor, so the capacitor's voltage is the charge drawn since the operating point. The event window opens when the input ramp starts. It closes when every output that switches is within 1 mV of its final rail (the last crossing of that band, and the output must still be inside it when the deck ends), and no earlier than 2 ns after the ramp ends. An output switches where its level at the end of the deck differs from its level at the edge by more than half the swing.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - supply energy
     - VDD times the charge drawn over the window
   * - internal energy of the event
     - the supply energy, less the leakage of the state that the event ends in (from the leakage decks, matched by the inputs after the edge and the outputs at the end of the deck) over the window, less C_load VDD dV for every output that rises inside the window, with its own load and its own dV
   * - ``rise_power`` or ``fall_power`` of an output
     - the event's internal energy divided by the number of outputs that switch in it, so that a tool that adds every output's ``internal_power`` counts the event once

A falling output discharges its load into VSS and draws nothing from VDD for it, so only a rising output's load is taken off. The energy that the input source spends on the pin capacitance never passes through VDD and is in neither figure. The tables are on the kit's 7 by 7 power template, with the cell's own load index, in pJ (the header's voltage unit times its capacitance unit), and the inserted midpoints of the delay tables are not used.

Every side state of an output pin and related pin is screened for energy at the smallest and the largest grid point, the first two points of the same screening decks as for delay. States whose energies agree within 5% or 1 fJ, the larger, at both points share one measured table, which belongs to the first of them, taking the states that timing characterises anyway first. Where the states of an output edge do not all agree, an ``internal_power`` group with ``when`` is written for every state, and the group without ``when`` carries the mean over the states. Otherwise the group without ``when`` is the only one. The ``when`` of a state is the arc's condition, or the levels of its side pins where the arc has none. Where another clear or preset is active in some side state of the output pin and related pin, the ``when`` of every state in normal mode also names normal mode, as the timing groups do, so that no group holds a state of another group. SET_B to Q of sg13g2_sdfbbp_1 thus has ``!CLK&D&!SCD&!SCE&RESET_B`` beside ``!CLK&D&!RESET_B&!SCD&!SCE``. A representative that timing does not characterise is run on the kit's grid only.

``glean check power`` interpolates every ``internal_power`` table of the built library at two points off the grid in both axes, one inside an interior grid cell and one in the last interval, and compares each with direct runs of the same event on decks that include the kit's SPICE file as shipped. The bound is 5% or 1 fJ, the larger. The check reads nothing from the characterisation results, so it judges cells taken from the committed library as well as fresh ones. The states behind a table come from the discovery file. The ``when`` of every table is evaluated as a condition on the side levels of every reachable state in which the related pin's edge moves the output that way (the side vectors of the arcs), and the table holds each state in which it is true. A table with ``when`` must hold at least one state, a ``when`` that names a pin that is no side pin fails, and every pin, related pin and edge that moves an output must have a table without ``when``. As in Liberty, the table without ``when`` is the default for the states that no table with ``when`` of its edge holds. The leakage taken off over each event window comes from the cell's own ``leakage_power`` groups in the library, so a cell without them fails. The table value times the number of outputs that switch in the direct runs is compared with the whole event's energy, averaged over the table's states, and every state of a table must switch the same number of outputs at both points. A table with ``when`` is also compared with each state that it holds alone. The table without ``when`` is compared with the mean of every state of its edge, and alone with each state that it holds as the default, so every state that was merged into another is run directly. Where two tables with ``when`` hold one state, they are compared with each other at every index point of both and at both check points, and both miss where they differ by more than the bound anywhere. Each state is run once for all the tables that hold it, so these comparisons add no run. A table that misses stands in ``signoff/pending`` as ``project:power-check:CELL/PIN/RELATED/WHEN/EDGE`` with its error, and the check fails on a miss that is not listed and on a listed row that passes.

Hidden power
~~~~~~~~~~~~

Hidden power is the energy of an input edge that moves no output. Recognition lists every such edge in every reachable settled state of the switch-level model, with the pin sequence that reaches the state (``hidden`` in the discovery file). The held state is written as the levels of the other inputs and of the outputs. So the clock's inactive edge with D unequal to the stored value is there, and so is a clock edge under an active clear. A D edge of an open latch is the D to Q arc and is not there, except in sg13g2_dllrq_1 with RESET_B low, where the clear holds Q while the latch follows D. In the build at tt the six cells have 30 (sg13g2_dfrbp_2), 22 (sg13g2_dllrq_1), 408 (sg13g2_sdfbbp_1), 216 (sg13g2_sdfrbpq_1), 9 (sg13g2_lgcp_1) and 8 (sg13g2_dlhq_1) such edges.

Each edge is run on an instance that replays its sequence from the operating point of its first vector and then ramps the pin, with the smallest load index on every output, so its energy holds for that start (see Measurement). Hidden energy is the charge drawn from the instance's supply from the start of the ramp until 2 ns after its end, times VDD, less the leakage of the state the edge ends in over that window. A run in which any output strays from its rail by more than 10% of VDD fails, because the edge is then no hidden edge. Every edge is first screened at the smallest and at the largest transition of the kit's passive template, seven edges of one transition to a deck. Held states of a pin that share the same edges are merged where their energies agree within half the bound (2.5% or 0.5 fJ, the larger) at both transitions on every edge, the first in the order of their ``when`` texts being the representative, and each representative edge is run at the seven transitions of the template in one deck. The other half of the bound is left for the representative's own table between its grid points, which missed its direct runs by up to 0.42 of the bound at the check's points in the release on 240df01. ``glean hidden`` on commit 8cc25e8 at tt merges the held states into 9 groups of sg13g2_dfrbp_2, 6 of sg13g2_dllrq_1, 38 of sg13g2_sdfbbp_1, 29 of sg13g2_sdfrbpq_1, 4 of sg13g2_lgcp_1 and 2 of sg13g2_dlhq_1, with 169 tables in all, and with these groups every held state met its table within 0.51 of the bound in ``glean check power``.

Each merged set becomes one ``internal_power`` group of the input pin, without ``related_pin``, with ``rise_power`` and ``fall_power`` on the passive template. Its ``when`` is the smallest sum of products over the other inputs and the outputs that holds exactly the merged states. Every other reachable state is excluded, and levels that no state reaches are free, so a group that holds every reachable state of the pin has no ``when``.

The hidden tables of the input pins are checked on their one axis at the centre of the first interval and at the same shares of the same intervals as the output tables. A hidden table holds the discovery's hidden entries of its pin and edge whose side and output levels meet its ``when``, or all of them where the group has no ``when``. Every hidden entry must fall in exactly one table of its pin and edge, every table must hold at least one entry, and a hidden group with a ``related_pin`` or a second axis fails. Every held state runs at all three points and is compared with the table on its own. Up to 7 instances share one deck, each with its own supply and the smallest delay load on every output, and the runs are ordered by transition, so that most decks hold a single transition. Hidden tables are named ``CELL/PIN/-/WHEN/EDGE`` in ``signoff/pending``, in ``power.json``, where they count one output, and in a section of the report for each cell.

Constraints
~~~~~~~~~~~

Each constraint is measured as an experiment of two edges on one cell instance. For ``setup_*``, ``recovery_*`` and ``non_seq_setup_*`` the constrained pin moves first and the related pin second, for ``hold_*``, ``removal_*`` and ``non_seq_hold_*`` the order is reversed, and a ``min_pulse_width`` is a pulse on one pin. The offset is the time from the 50% point of the first edge to that of the second, so larger offsets always pass, and the written value is the smallest passing offset (negative where the order may swap). Recognition lists the experiments of each constraint: every reachable start state in which the order of the two edges changes the outputs, or in which a pulse moves an output, with the pin sequence that reaches it and the outputs before, between and after the edges. The deck replays that sequence from the operating point of its first vector, and the written value holds for that start (see Measurement). A start state whose outputs hold at a long offset gives a held experiment, and one whose outputs move gives a moving experiment. The constrained pin's transition is ``index_1`` and the related pin's ``index_2`` of the kit header's 4 by 4 template (both edges of a pulse take ``index_1`` of the 4-point template), and every output carries the smallest load index.

Every run is judged on the whole output trajectory after the first ramp starts. Each output must cross 10%, 50% and 90% of VDD exactly as often as it is expected to move (none for a held output, which therefore stays within 10% of its rail), and must end within 10% of VDD of its final rail. An output that moves must reach 50% within 1.1 times its delay at a long offset, measured from the 50% point of the edge that moves it. A long-offset run (both ramps and 2 ns more) gives that delay for each transition of the moving edge, and must itself do what recognition predicts.

.. list-table::
   :header-rows: 1

   * - constraint
     - the value is the offset at which
   * - flip-flop setup and recovery
     - the clock-to-output delay has grown by 10% over its long-offset value (moving start states), or the output still holds (held start states)
   * - latch setup and recovery against the closing edge
     - the delay to Q from the data or clear edge has grown by 10%; Q still moves, later and later, as the offset shrinks
   * - hold and removal
     - the output still does what the long offset gives: a held output stays within 10% of its rail, and a moving output moves once, in time, and never returns
   * - clock-gate setup and hold
     - enabled: the CLK to GCLK delay has grown by at most 10% and GCLK, once above 90% of VDD, stays there; disabled: GCLK never reaches 10% of VDD, so that no runt pulse passes
   * - ``min_pulse_width``
     - the stored value after the pulse is correct and an output that the pulse moves does so within 1.1 times its delay for a long pulse
   * - ``non_seq_setup_*`` and ``non_seq_hold_*``
     - the outputs settle to the level set by the later release

A pulse shorter than its ramps is a triangle whose 50% points are still the given width apart.

A search starts from a bracket whose two ends are both run first. A bracket that does not hold the boundary is moved towards the failing side and doubled in width, eight times at most, and then the search fails with the constraint's name. Inside the bracket each step is a secant step on the push-out less 1.1 where both ends carry a push-out (an end kept while the other moves counts half for each step it was kept), and a bisection otherwise, because a held output's measure is bistable. A search ends when its bracket is 1 ps wide, and the passing end is written.

Every entry is the worst over all side states at its own point. One experiment leads: it is searched, every other experiment is run once at its value, and each that fails there is searched upwards from it, so the largest value is exact and an experiment that passes is known not to be worse. The smallest and the largest point of a table come first, led by the first experiment, from a bracket that runs from a quarter of the sum of both ramps plus 100 ps before the related edge to a quarter of that sum plus 300 ps after it (from 2 ps to half a ramp plus 300 ps for a pulse). Every other point follows in waves, led by the experiment that was worst at its nearest done point, from a seed predicted by done points along the square roots of the transitions. The seed comes from the nearest rectangle of three done points (2 ps wide on each side), else by interpolation between done points on both sides along an axis (2 ps), else by extrapolation from two adjacent done points along an axis (4 ps), else from the adjacent done point (1.5 ps per root picosecond of the step to it). A rectangle may reach the other table end, and a pulse table interpolates between its two ends. The tables of the six cells bend least along those axes, where a seed from the other entries missed by 9 ps at the median, against 47 ps along the transitions. Two-point screening alone was not enough: in sg13g2_sdfbbp_1 the SCE hold for a falling SCE is set by one side state at both table ends and by another at an interior point, where signoff found the cell failing 17 ps above a table written from the first.

Constraint tables are checked between grid points too. Once the kit's points of a table are done, the centres of its first and of its last cell (the first and the last interval of each axis, or of the one axis of a pulse table) are run against the table's bilinear value there, and later the centre of every cell that added points make inside those two cells of the kit's grid, each once. A table value is the passing end of a 1 ps bracket, so the centre must meet the bound between points less 1 ps: the experiment that was worst at the cell's first corner must fail at the smallest needed value that meets it, and every experiment must pass at the largest. Otherwise the centre is searched as a point of its own, from a bracket of the bound around the table's value, and where the needed value misses the bound less 1 ps a point is added to the table's index. It goes on the axis whose bend over the cell predicts the larger miss, and on the other axis as well where that one predicts at least half as much. The bend of an axis is the miss at the middle of a value that is straight in the root of the transition, from the cell's own entries, and the point is added at the middle of the root of the transitions, ((√a + √b) / 2)², where such a value misses a straight line the most. The pulse widths climb over the first interval nearly as the root of the transition (GATE of sg13g2_dlhq_1 from 75.7 ps at 18.6 ps to 254.1 ps at 516.36 ps), and for a value straight in the root over that interval a point in the middle of the root cuts the larger miss at the centres of the two parts to 39% of the miss at the cell's centre, against 57% for the arithmetic midpoint. The new points are searched as above, and this is done for five rounds. A point added for one cell also splits the cells beside it, so every new cell inside the two regions runs its centre in the next round, whether or not its parent missed. A table whose current centres then include one past the whole bound is left out of the library and stands in ``signoff/pending`` as ``project:constraint:CELL/PIN/RELATED_PIN/TIMING_TYPE/EDGE`` with its error. A table whose points differ from those of the other table of its group carries its own ``index_1`` and ``index_2``, and the added points get their own template. In the make release run on commit cae1204, 905 of the 1,797 constraint entries of the six cells are at added points, and no table is left out. With three rounds (commit d44a20d) three tables were left out, each with a miss in a cell that the third round's points made, and one of them (the falling setup of D of sg13g2_dlhq_1) in a cell whose parent passed at its centre, because its two axes bend in opposite directions and their misses cancel there.

Each probe runs in a deck of its own. In five interleaved pairs of seven offsets of the sg13g2_dfrbp_2 setup experiment, with the product's deck settings on an otherwise idle machine, one deck of seven cost 1.15 times the CPU of seven decks of one in all, and more in four of the five pairs, because the time step is global and every instance is solved at the fine steps of every other instance's edges (``doc/reports/constraint_batching.md``).

The time base of a probe's deck, which is where its measurements start, where it stops and where the first edge is placed, covers a span of offsets and not the probe's offset alone. The span is the first bracket of the point, or that bracket widened by its own width on each side, then by three widths and so on, the first one that holds the offset. The probes of one search then differ only in the corners of the moving pin's PWL source, and a worker reruns one circuit for all of them (see Simulation).

``glean check constraints`` runs every constraint table of the built library (``build/lib/tt/glean_sg13g2_tt.lib``, or the file given by ``--library``) at one interior point (index 1 of the constrained transition and index 2 of the related one, or index 2 of a pulse table), which no screening run touched, with decks that include the kit's SPICE file as shipped. The value is read from the library, and the library's transitions at that point must be the kit template's. Every table that the discovery lists must be in the library, and the library may hold no other constraint group. Every experiment of the table must pass at the table value. Where this build's constraint results hold the same value to the writer's 6 significant digits, the experiment that set it must fail 5 ps inside it. Otherwise, as for the cells that CI takes from the committed library, every experiment is run 5 ps inside, and at least one must fail. The report names the rule used for each table (``doc/reports/constraints_tt.md``). The ``non_seq`` pair is checked there too, and signoff does not simulate it.

The same command runs every table between its grid points, at the centres of its first and of its last cell on the library's own index, added points included, against the table's bilinear value there. The needed value must lie within the bound between points of that value, so every experiment must pass at the largest needed value that meets the bound, and some experiment must fail at the smallest. The experiments most pushed out at the largest are run first at the smallest, in batches of 1, 2, 4 and so on, until one fails. A centre that misses is searched to 1 ps and reported with its error in units of the bound. These centres are an accuracy gate, so a miss fails the command whatever the pending list holds, and a table that the library lacks must stand in the list as left out. On the library of the make release run on commit 240df01, before points were added, 35 of the 134 centres missed. The worst were the recovery of SET_B against CLK of sg13g2_sdfbbp_1 (35.7 ps in the table against 22.6 ps needed at 267.5 ps on both pins, 6.55 times the bound below) and the low pulse width of RESET_B of sg13g2_dllrq_1 (172.4 ps against 203.1 ps at 267.5 ps, 3.02 times the bound above). Eight of the 15 pulse width tables were 1.5 to 3.1 times the bound too narrow at that centre, because the width climbs steeply over the first interval (from 75.7 ps at 18.6 ps to 254.1 ps at 516.36 ps for GATE of sg13g2_dlhq_1). On the library of the make release run on commit cae1204, all 134 centres of its 67 tables were within the bound.

Liberty
-------

The library ``glean_sg13g2_CORNER`` takes the kit header's units and thresholds and uses its own template names with the kit's index values. The transition index is the header's. The load index of each cell is the one the kit's tables of that cell use, so ``max_capacitance`` is the last load index (0.3 pF for sg13g2_dlhq_1 and 0.6 pF for sg13g2_dfrbp_2). The header's template ends at 0.3 pF, while the kit scales the load axis with drive strength, and taking the cell's own index keeps the drive range and the points of the kit comparison equal to the kit's. Only index values are read from the kit's cells, never table values. Area is the product of the ``SIZE`` of the cell's LEF macro. The file is deterministic.

A clock gate is written as a ``latch`` group with the cell attribute ``clock_gating_integrated_cell`` (``latch_posedge`` where the latch is open while the clock is low) and the pin attributes ``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and ``clock_gate_out_pin``, with the output function over the clock and the stored value (``CLK*IQ`` for sg13g2_lgcp_1). The kit writes the same cell as a ``statetable``. OpenSTA read a library with a cell in this form with no warning, and Yosys read it, in a run outside the flow. The form is judged by signoff once sg13g2_lgcp_1 has its timing tables, and a ``statetable`` is written instead if signoff or either tool refuses it.

Designs on the library
----------------------

``glean check dcalc`` runs ``sta/dcalc.tcl`` in OpenSTA 3.1.0 on the built library and a netlist that it writes under ``build/checks/tt/dcalc/``, with one instance of each cell and every pin on a port. Every input is driven with 0.3294 ns, the middle of the transition values that every delay table of the library shares. Every output is loaded with the middle of the load values common to the cell's own delay tables, the lower one for an even count (0.1296 pF for sg13g2_dfrbp_2, 0.039 pF for sg13g2_dlhq_1 and sg13g2_lgcp_1, and 0.0648 pF for the other three cells). ``report_dcalc -max`` runs for every pin pair that a timing group names, and ``-min`` as well for a pair that holds a hold check, because ``-max`` leaves hold checks out and ``-min`` leaves setup checks out. OpenSTA heads each block with the cell, the arc type and the edges but never the ``when``, and it prints the groups of a pin pair in the reverse of their library order. Each printed group is therefore compared in that order with the library's group, and every delay, slew and check value must lie within 0.5% of Glean's own bilinear lookup at the point that the block prints. Two groups printed in one report with the same edges must differ by more than 1% in some value there, so that no block can lie within the bound of both. A pin pair whose groups are equal at the middle point gets an instance of its own, at the nearest point midway between neighbouring index values where they differ. A pair with no such point fails, and so do a missing or extra block, an OpenSTA error or warning, and a line that is not parsed. On the tt library of the make release run on commit cae1204, 109 blocks of the 74 timing groups in 45 pin pairs were compared, four pairs were moved (RESET_B to Q of sg13g2_dfrbp_2 and of sg13g2_dllrq_1, CLK to GCLK of sg13g2_lgcp_1 and SET_B to Q of sg13g2_sdfbbp_1), and the worst error was 0.000017%.

The counter of ``synth/counter.v`` is a 4-bit ripple counter with an enable and an active-low asynchronous reset. ``glean map`` runs ``synth/map.ys`` in Yosys 0.69 on the built library and writes ``build/synth/CORNER/counter_mapped.v``, with the filled-in script and the Yosys log beside it. The script runs ``synth``, ``clockgate`` with a minimum net size of 1, ``dfflibmap`` and ``opt_clean``. The mapping gives five cells: one sg13g2_lgcp_1, which takes ``clk`` and ``en`` and clocks the flip-flop of q[0], and four sg13g2_dfrbp_2, each with its Q_N on its own D and on the next stage's CLK, its RESET_B on ``rst_n`` and its Q on its bit of ``q``. ABC is not run, because the library holds no combinational cell and ABC warns when it finds none, and after ``dfflibmap`` no logic is left for it. The check fails when Yosys exits with an error, when a log line starts with ERROR or Warning, when a generic cell or a cell outside the library is left, or when the ``stat`` report is missing or holds a line that cannot be read. ``make check`` runs both on the spliced library.

Sign-off
--------

``signoff run signoff/glean.toml`` judges the written library (kind ``models``). Its ``logic``, ``liberty``, ``arcs`` and ``reference`` checks read the Liberty with OpenSTA and Yosys, simulate the cells' logic, re-simulate delays and slews on and between grid points, and compare them with the kit's tables. Glean writes no check of its own for any of these. Only a last line of ``SIGNOFF PASS`` is signed off.

signoff's ``arcs`` check also runs each setup, hold, recovery, removal and pulse width table at one grid point and only compares roughly. It does not simulate the ``non_seq`` pair of sg13g2_sdfbbp_1, and it notes that no input sequence it allows shows the high pulse width of CLK of sg13g2_lgcp_1, whose output follows the pulse. ``glean check constraints`` runs every table, those three included, against Glean's own definitions.

``signoff/pending`` lists every figure and part that is not met or not built yet. ``glean pending`` prints it and fails when a row would waive an accuracy gate (signoff's ``reference`` and ``arcs`` checks, and Glean's own power, between-points and timed-path bounds, under ``project:power``, ``project:centres``, ``project:crossing`` and ``project:paths``). With ``--library`` it also fails where a ``project:timing`` or ``project:constraint`` row names a group or table that the library holds or a cell that it lacks, and with ``--results`` where a group or constraint table that the characterisation left out has no row. ``make check`` gives it the built library and the sample's results.

Continuous integration
----------------------

Characterising the six cells at tt takes more than the 100 CPU-minutes that everything CI runs may take, so ``make check`` characterises a fixed sample afresh: sg13g2_dlhq_1 (a latch), sg13g2_lgcp_1 (the clock gate) and sg13g2_dfrbp_2 (a flip-flop with clear and two outputs). The sample is set once, in the Makefile. Recognition, the comparison with the kit and the confirmation in ngspice still run on all six cells.

``glean splice`` then writes ``build/lib/tt/glean_sg13g2_tt.lib`` as the committed ``lib/glean_sg13g2_tt.lib`` with each sample cell's group replaced by the fresh one. Every other byte of the committed library is kept. A template that a fresh group needs is matched by its content with the committed templates, and where none is equal it is added to the header at the place where the writer would have put it, under a free name. The two headers must agree in every attribute but the comment. A sample cell missing from either library, a library that does not parse or a header difference stops the build with a one-line error.

signoff, ``glean check constraints``, ``glean check power`` and ``glean compare power`` all read this spliced library, so every table of all six cells is judged on every landing, and a planted fault in the writer or the measurement reaches the library that they read. signoff's ``[[rebuilt]]`` item compares the spliced library with the committed one within 1% or 0.5 ps, which ties the committed library to what the code now produces. A change that moves a sample figure fails there until ``make release`` is run. ``make release`` characterises all six cells from an empty cache, writes ``lib/glean_sg13g2_tt.lib``, whose comment names the commit and the date of the run, and runs the own checks and signoff. ``make check`` writes the CPU and wall time of each of its parts to ``build/reports/check_times.tsv``, and ``glean report check`` tabulates them with signoff's time by check.
