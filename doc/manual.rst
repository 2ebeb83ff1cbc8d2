=====================
lase reference manual
=====================

lase characterises the state-dependent leakage of standard cells and writes it as Liberty. This manual describes the parts that are built. The parts of the plan that are not built yet stand on the pending list, ``signoff/pending``, one row each, and CI prints that list before every run.

Measured figures in this manual come from one of two runs on the 8-core build machine with ngspice-45 and the sky130A combined tt models, unless the text names another source. The sample run is ``make sample``, which is ``lase extract`` of the six seed cells, ``lase lvs``, ``lase leak --corner tt --temp 25,110`` of the six cells, ``lase scale --temp 85 --vdd 1.65`` of the six cells, and ``lase verify``. The signoff run is ``signoff run signoff/lase.toml`` on the build that the sample run left. Both were last run by ``.ci/run`` on a clean clone, and gave the kit medians, libraries and signoff items quoted here.

Design
======

Data moves in one direction, and each stage reads only the files of the stages before it.

.. list-table:: Flow
   :header-rows: 1
   :widths: 14 22 32 32

   * - stage
     - command
     - reads
     - writes
   * - extraction
     - ``lase extract CELL...``
     - kit layout, Magic start-up file, kit CDL
     - ``build/extracted/CELL.spice``
   * - layout check
     - ``lase lvs``
     - every netlist in ``build/extracted/``, kit SPICE netlist and CDL, kit netgen setup
     - ``build/lvs/CELL/report.txt`` and ``result.json`` with the netlist's SHA-256, exit status 1 on any mismatch
   * - leakage
     - ``lase leak``
     - extracted netlists with a passing LVS record, kit CDL and LEF, shipped tt Liberty header, device models
     - results store in ``build/results/``, Liberty fragments in ``build/fragments/``
   * - pin functions
     - part of ``lase leak``
     - results store
     - ``build/results/functions.csv``
   * - pin capacitance
     - part of ``lase leak``
     - extracted netlists, pin functions
     - ``build/results/capacitance.csv``
   * - kit comparison
     - part of ``lase leak``
     - results store, shipped tt 25 C leakage tables
     - ``reports/kit_tt_025C.md`` and ``.png``, ``build/results/kitcheck.csv``
   * - derived corner
     - ``lase scale``
     - extracted netlists with a passing LVS record, the nominal rows and kit comparison of the results store, device models
     - ``build/results/scale.csv``, ``scale_capacitance.csv`` and ``scale_checks.csv``, fragments of the derived corner, ``reports/scale_CORNER.md`` and ``.png``
   * - library
     - ``lase merge``, also run by ``lase leak`` and ``lase scale``
     - fragments of one corner
     - ``build/lib/CORNER/sky130_fd_sc_hd__CORNER.lib``
   * - second simulation
     - ``lase verify``
     - written libraries, extracted netlists with a passing LVS record, device models, cell table
     - ``build/verify/states.csv`` and ``capacitance.csv``, exit status 1 on any state or pin capacitance that misses
   * - round trip
     - ``lase parse --round-trip``
     - written libraries and fragments
     - nothing, exit status 1 on any difference
   * - mapping
     - ``lase map``
     - written libraries, the mapping designs of ``tests/cases/mapping/``
     - ``build/map/``, exit status 1 on a failed mapping or an unlisted library that maps nothing
   * - sleep states
     - ``lase minstate``
     - results store
     - the table on standard output, or CSV, and with ``--report`` a Markdown report
   * - device fits
     - ``lase fit``
     - results store, extracted netlists of the stored cells, device models
     - ``build/results/fits.csv``, ``reports/fit.md`` and one ``reports/fit_MODEL.png`` per model
   * - stack prediction
     - ``lase predict``
     - results store with its fits, extracted netlists, cell table
     - the table on standard output, and with ``--report`` a Markdown report
   * - kit gap
     - ``lase kitgap``
     - results store with its fits, extracted netlists, cell table, shipped tt 25 C leakage tables
     - the tables on standard output, and with ``--report`` a Markdown report with a PNG beside it

Every analysis reads the results store and never a written Liberty file, so a cell that is left out of the written library can still be studied. ``estimate`` is a planned stage that is not built yet.

Kit record
----------

A kit is described once, by a record in ``lase/kits.py``. No other code names a kit path. Paths in the record are relative to the kit's folder under ``$PDK_ROOT``, and a command fails with the missing path when a file is absent.

.. list-table:: Kit record of sky130_fd_sc_hd
   :header-rows: 1
   :widths: 25 75

   * - field
     - value
   * - models
     - ``libs.tech/combined/sky130.lib.spice``, section ``tt``, of which each deck loads only the files that its netlist needs (see Model files)
   * - supplies
     - VPWR (primary power), VGND (primary ground), VPB (n-well), VNB (p-well)
   * - layout, Magic start-up file
     - ``libs.ref/sky130_fd_sc_hd/mag/CELL.mag``, ``libs.tech/magic/sky130A.magicrc``
   * - CDL, SPICE, LEF, Verilog
     - the kit's files of the same kinds under ``libs.ref/sky130_fd_sc_hd/``
   * - netgen setup
     - ``libs.tech/netgen/sky130A_setup.tcl``
   * - shipped Liberty
     - ``sky130_fd_sc_hd__tt_025C_1v80.lib``, the nominal corner
   * - every shipped Liberty
     - ``libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__*.lib``, whose headers give the span of the shipped corners
   * - model temperature range
     - -40 C to 125 C
   * - ``when`` style
     - inputs and stored values

Units, nominal voltage, nominal temperature, operating conditions and the voltage map are read from the header of the shipped tt Liberty. They are never typed in.

The span of the shipped corners is the lowest and highest temperature and voltage that the headers of every shipped Liberty file state in ``nom_temperature``, ``nom_voltage`` and each ``operating_conditions`` group. lase reads each header up to the first cell and never takes a condition from a file name. The 19 files of sky130_fd_sc_hd span -40 C to 100 C and 1.28 V to 1.95 V. The span is held in memory for one command and stored nowhere.

The kit states no temperature range for its models, neither in the model files nor elsewhere in its folder, and ngspice gives no warning outside one. The fit decks of ``nfet_01v8``, ``pfet_01v8_hvt`` and ``special_nfet_01v8`` ran at 400 C with none in their logs. The record's model temperature range is therefore taken from the kit's own test bench ``libs.tech/xschem/sky130_tests/tb_bandgap.sch``, which runs the models at -40 C, 27 C and 125 C. See Conditions outside the kit for how both are used.

Normal operation
================

Every command takes three options before the command name.

.. list-table:: Global options
   :header-rows: 1
   :widths: 20 25 55

   * - option
     - default
     - meaning
   * - ``--kit``
     - ``sky130_fd_sc_hd``
     - cell library, by the name of its kit record
   * - ``--build``
     - ``build``
     - build folder
   * - ``--jobs``
     - the machine's cores
     - the most tool runs, ngspice, Magic or netgen, that the command runs at once, a positive whole number

An error that the user should see is printed as one line, ``lase COMMAND: message``, and the command exits with status 1. A file that cannot be read or written, such as a build folder without write permission, is reported the same way with its path. An argument error, found from the command line alone, is printed the same way and exits with status 2. It is an unknown command or option, a missing argument, or an option value of the wrong form or range. An error that needs a file, the kit or the store to find, such as an unknown kit or cell, exits with status 1.

Every command refuses a ``--kit`` that names no kit record, before it reads or writes any file. The commands that never read the kit, such as ``lase parse`` and ``lase merge`` with fragment files, refuse it too.

Ctrl-C stops the command's tool runs, prints ``lase COMMAND: interrupted`` and exits with status 130. SIGTERM does the same with ``terminated`` and status 143. Both are caught from the moment the command line is read, and a signal that arrives while ``lase leak`` or ``lase scale`` writes its files takes effect after the last one is in place (see lase leak and Cache and runner).

Output paths
------------

Before it runs any deck or tool and before it writes, each command checks the paths that it will write against those that it reads. It refuses an output that lies in the results store folder ``build/results`` or is one of the store's files under another name, because only the store of ``lase leak``, ``lase scale`` and ``lase fit`` replaces those files (see Results store). It also refuses an output that is one of its inputs, two outputs of one run that are one file, an output that is a folder, and an output or output folder that is a file or lies under one. Paths are compared once ``.``, ``..`` and symbolic links are resolved, and a hard link counts as the file that it links. The refusal is one line that names the path and the file it collides with, and every file is left as it was.

.. list-table:: Paths checked before a run
   :header-rows: 1
   :widths: 22 46 32

   * - command
     - outputs and output folders
     - inputs compared
   * - ``lase leak``, ``lase scale``
     - the ``--reports`` folder, ``build/fragments/`` and ``build/lib/``
     -
   * - ``lase fit``
     - the ``--reports`` folder
     -
   * - ``lase minstate``, ``lase predict``
     - ``--report FILE``
     -
   * - ``lase kitgap``
     - ``--report FILE`` and the PNG beside it
     -
   * - ``lase merge``
     - ``-o OUT``, or with ``--corner`` the corner's library
     - every fragment
   * - ``lase write``, ``lase subset``
     - ``-o OUT``
     - ``FILE``
   * - ``lase verify``
     - ``build/verify/`` with ``states.csv`` and ``capacitance.csv``
     - every library
   * - ``lase map``
     - ``build/map/`` with ``mapping.csv``, and the scripts, logs, netlist and ``temporary`` folder of each library and design
     - every library and design, ``designs.toml`` and the ``--pending`` list
   * - ``lase extract``
     - ``build/extracted/`` and ``build/extract/``
     -
   * - ``lase lvs``
     - ``build/lvs/``
     -

A report named with ``--report`` may therefore lie beside the store, as ``build/results.md`` does, but not in it. ``lase kitgap --report gap.png`` is refused, because its PNG would be the report itself.

lase extract
------------

``lase extract CELL...`` takes cell names, short (``nor4_1``) or full. It checks that every cell is in the kit's CDL and has a layout before it starts any run. Magic 8.3 runs in batch mode (``magic -dnull -noconsole``) with the kit's start-up file, one run per cell, as many at once as ``--jobs`` allows. Each run loads the layout, extracts it in ``build/extract/CELL/``, and writes a netlist with ``ext2spice lvs`` and ``ext2spice cthresh 0``, so that every parasitic capacitance is kept. lase then rewrites the ``.subckt`` line into the port order of the kit's CDL, because the leakage deck and signoff instantiate the subcircuit by that list, and writes ``build/extracted/CELL.spice``. Devices keep the kit's model names.

A run fails, naming its log, when Magic exits non-zero, runs longer than 300 s, reports an error, an unreadable file or the creation of a new empty cell, writes no netlist, writes ports that differ from the CDL's, or writes a netlist with no device. A failed cell leaves no netlist in ``build/extracted/``. The command reports every cell and fails if any cell failed.

lase lvs
--------

``lase lvs`` has no options of its own. It compares every netlist in ``build/extracted/`` with the kit's SPICE netlist, whether or not the cell enters a library, so that a netlist changed after extraction is caught. ``make sample`` runs it between ``lase extract`` and ``lase leak``.

For each cell it first removes the cell's earlier record and report, then copies the netlist's bytes to ``build/lvs/CELL/netlist.spice`` and takes their SHA-256. Every check below reads that copy, so the hash is that of exactly the content compared.

.. list-table:: Checks of lase lvs, in order
   :header-rows: 1
   :widths: 25 75

   * - check
     - a mismatch when
   * - kit
     - the cell is in neither the kit's SPICE netlist nor its CDL
   * - parse
     - lase's own reader finds a statement it does not understand, a last line without an end of line (a file cut short), a second subcircuit, a statement outside the subcircuit, or no ``.ends``. The summary is ``Parse error in FILE:LINE: reason``.
   * - port order
     - the ports of the ``.subckt`` line differ in name or order from the CDL's. netgen matches pins by name, so it cannot see two swapped ports, while the leakage deck and signoff connect the cell by position. The summary names both orders.
   * - netgen
     - the report's final result is not exactly "Circuits match uniquely.", or the report holds a mismatch or a property error

netgen compares the copy with the cell's subcircuit and every subcircuit it calls. The setup script sources the kit's netgen setup, ignores the parasitic capacitors, and sets the width and length tolerance of every device model to 1e-6 in place of the kit setup's 1%. Sizes are drawn on a 5 nm grid, so any real difference is far larger than this tolerance.

Each cell's copy, reference, setup, log and report are written to ``build/lvs/CELL/``. When the comparison finishes, pass or fail, lase writes ``build/lvs/CELL/result.json`` with the cell, the SHA-256, the verdict and the summary. A missing netgen, a run longer than 300 s, a non-zero exit and a missing report fail the cell and leave no record. The command prints ``CELL: match`` or ``CELL: mismatch`` with the summary, and the report's path where netgen wrote one, and exits with status 1 when any cell differs.

Every command that simulates an extracted netlist reads the record first and refuses the netlist, in one line naming the cell, when the record is missing or garbled, when it holds another hash than the netlist's present bytes, or when it records a mismatch.

In the sample run ``lase lvs`` matched all six seed cells.

lase leak
---------

``lase leak [CELL...]`` simulates every state of each cell at every temperature, writes the results store, derives the pin functions, compares each cell with the kit, and writes Liberty for the cells that pass. With no cell named it runs the six seed cells nor4_1, a2111oi_2, mux2i_1, clkinv_8, ebufn_2 and dlxtp_1. A cell named twice, short or full, is run once.

.. list-table:: Options of lase leak
   :header-rows: 1
   :widths: 18 22 60

   * - option
     - default
     - meaning
   * - ``CELL...``
     - the six seed cells
     - cells to characterise, each with an extracted netlist
   * - ``--corner``
     - ``tt``
     - process, which selects the section of the model library
   * - ``--temp``
     - ``25,110``
     - temperatures in whole degrees C, distinct, at or above absolute zero and separated by commas, such as ``-40,25``. The nominal temperature of the shipped header must be among them, and each must lie within the model temperature range of the kit record.
   * - ``--vdd``
     - the header's ``nom_voltage``
     - supply in V, above zero, with at most two decimals
   * - ``--reports``
     - ``reports``
     - folder of the kit comparison report
   * - ``--from-store``
     - off
     - write Liberty from ``build/results/`` without simulating. Every state and condition of every cell must be in the store once at every corner, and every stored row passes the checks of a fresh one (see Checks of a stored value).

Temperatures and the supply are taken only as plain decimal numbers, such as ``-40``, ``1.8`` or ``.5``. An exponent, ``inf``, ``nan`` and Python's digit separator (``1_8``, which Python's own number reader takes as 18) are refused in one line. A negative temperature is taken as a value, although it starts with a minus sign. A temperature below absolute zero, -273.15 C, a fraction of a degree and a supply with more than two decimals are refused as argument errors before any file is read, because the temperature and the supply name the corners.

A corner is named in the kit's style from the process, temperature and supply, such as ``tt_025C_1v80``. Before it simulates, the command refuses every netlist without a passing LVS record for its present content (see lase lvs). A cell that the cell table ``cells/sky130_fd_sc_hd.toml`` lists as a latch is swept through its latch states (see Latch). The command refuses a cell listed there as another kind of storage element, an unknown cell and a cell without an extracted netlist. It also refuses, before any deck, a cell that the table does not list while its group in the kit's shipped nominal Liberty holds a ``latch``, ``ff`` or ``statetable`` group, naming the cell, the shipped file and the table.

A corner at which ``build/results/scale.csv`` holds a row of any cell of the kit is a derived corner of ``lase scale``, and the command refuses it in one line that names the file, the corner and the cells, before any deck runs. Its library would otherwise hold interpolated cells beside directly characterised ones. With several such corners among the temperatures, the first in the order of ``--temp`` is named. The store is read again under the lock before anything is written, so a ``lase scale`` run at the corner that ends while the decks run is refused in the same way and its files stay as it left them. A run with ``--from-store`` is refused at such a corner as well.

Besides the leakage decks, every run measures the capacitance of every input, and of every three-state output in the states where it floats (see Pin capacitance). With ``--from-store`` the capacitance comes from ``build/results/capacitance.csv`` and every pin that Liberty needs must be there.

A run is all or nothing. Every file that it writes is built and checked first. These are the results store files, every fragment, the library of each corner, merged from what its fragments folder will hold after the run, and the kit comparison report. Nothing is written until every check has passed (see Results store). Each file is then written to a temporary file beside it, the store is committed, and the files are renamed into place. A run that fails on a level or function check, a flagged state that would enter Liberty, a refused value or a fragment that the merge refuses therefore leaves the store, the fragments, the libraries and the report as they were, and so does a ``--reports`` folder that cannot be written. Once the writes begin, Ctrl-C and SIGTERM wait until the last file is in place, and the command then exits with status 130 or 143, so the files are either all old or all new. Its ngspice runs stay in the cache, so a second run after a repair does not simulate them again.

The kit comparison runs only at a corner for which the kit ships Liberty, which for sky130_fd_sc_hd is tt at 25 C and 1.8 V. At another supply ``lase leak`` takes each cell's verdict from ``build/results/kitcheck.csv``, written by an earlier run at the nominal voltage, and fails for a cell that has no verdict there.

lase scale
----------

``lase scale --temp T --vdd V [CELL...]`` writes a derived corner, a library at a temperature and supply at which no cell is characterised directly. Each state's leakage is simulated on a small grid of points around the corner and interpolated to it, and every state is then simulated at points that are not on the grid to check the interpolation. ``make sample`` runs it for ``tt_085C_1v65``, the third corner of the signoff specification, after ``lase leak``.

.. list-table:: Options of lase scale
   :header-rows: 1
   :widths: 18 22 60

   * - option
     - default
     - meaning
   * - ``CELL...``
     - the six seed cells
     - cells to scale, each with an extracted netlist and with its rows at the nominal corner in the results store
   * - ``--temp``
     - required
     - temperature of the corner, one whole number of degrees C, whose coarse grid lies within the model temperature range of the kit record
   * - ``--vdd``
     - required
     - supply of the corner in V, above zero, with at most two decimals
   * - ``--corner``
     - ``tt``
     - process, which selects the section of the model library
   * - ``--reports``
     - ``reports``
     - folder of the scale report

The temperature and supply are refused as argument errors in the forms that ``lase leak`` refuses, and also when the grid around them would reach below absolute zero or down to 0 V. Before it simulates, the command refuses every netlist without a passing LVS record for its present content, as ``lase leak`` does. It reads the cells' rows at the nominal corner from ``build/results/leakage.csv``, which give the functions, and the kit comparison of each cell from ``build/results/kitcheck.csv``, and fails in one line naming the file and cell when either is missing.

A corner at which ``build/results/leakage.csv`` holds a row of any cell of the kit is characterised directly, and the command refuses it in one line that names the file and the corner, before any deck runs. Its fragments and library would otherwise be replaced with interpolated values. The store is read again under the lock before anything is written, so a ``lase leak`` run at the corner that ends while the decks run is refused in the same way and its files stay as it left them.

Grid and interpolation
^^^^^^^^^^^^^^^^^^^^^^

Grid points are kept as whole degrees and whole millivolts, because in floating point ``1.65/0.05`` is 32.99999999999999 and ``1.60 + 0.05`` is 1.6500000000000001, which can place a corner in the wrong cell of the grid. The coarse grid is the cell of 10 C by 0.1 V that holds the corner, 80 and 90 C by 1.60 and 1.70 V for ``tt_085C_1v65``. In an axis where the corner lies on a grid line, the cell is centred on the corner instead, so that the corner is never a grid point.

For each state, the logarithm of ``power_total`` is interpolated linearly in 1/T, with T in kelvin, and linearly in the supply, between the four grid points around the point. On a grid point the interpolation returns the grid value itself. A point outside the grid, a missing grid point, and a value that is not a positive finite number each fail the command in one line. A single exponential per state was tried while planning and missed by up to 63% at 85 C and 1.65 V, because junction, GIDL and channel current grow at different rates.

Check points
^^^^^^^^^^^^

Every state is also simulated directly at five check points inside the grid cell, none of which is a grid point. These are the requested corner and the four points at one quarter and three quarters of each axis, 82.5 and 87.5 C by 1.625 and 1.675 V on the coarse grid. They lie off every whole degree and every 10 mV, so none can be the requested corner, whose temperature and supply name it in whole degrees and hundredths of a volt. The direct runs serve only as the check and are never written to Liberty.

A state passes at a check point when the interpolated total differs from the direct one by at most 5% of the direct value or 5 pA times the supply, whichever is larger. At the requested corner it must also agree within 1% or 1e-18 A times the supply, the rule of the second simulation, with the interpolated value taken as the written one, because ``lase verify`` later judges the written library by that rule. The 5 pA floor is 8.25 pW at 1.65 V, larger than 5% of every state of the seed cells, so the command prints each state's relative error beside the gate. It prints one line per cell and grid with its worst state, and one line per state with its worst error, bound and relative error.

A cell that misses on the coarse grid is run again on the fine grid, the cell of 2 C by 20 mV centred on the corner, 84 and 86 C by 1.64 and 1.66 V, with check points at 84.5 and 85.5 C by 1.645 and 1.655 V. A refinement to a grid of 5 C by 0.05 V would make the corner a grid point, where any interpolation is exact (the design review of the lase plan, F4). A cell that misses on the fine grid too is left out of the corner's library, and the command prints its pending row, ``lase:liberty:CELL/CORNER/present``, with its worst error.

Every row of the grid and check points passes the checks of a fresh ``lase leak`` row (see Checks of a stored value), and the output function and three-state checks that ``lase leak`` makes at every other corner apply at each grid point against the functions of the nominal corner.

Derived library
^^^^^^^^^^^^^^^

Each derived fragment takes the shipped tt header with the corner's own voltage, temperature, operating conditions and voltage map. It holds only the cells that passed the kit comparison at the nominal corner and the check above. Its ``leakage_power`` values are the interpolated totals from the grid on which the cell passed. Pin capacitance is interpolated linearly in 1/T and in the supply from capacitance decks run at the four points of the coarse grid, with the side states and edges of Pin capacitance. A grid point below the numerical floor fails the command for a cell that would be written, as in ``lase leak``. The library in ``build/lib/CORNER/`` is merged under the lock of the results store from the fragments that the corner's folder will hold after the run, so two runs of ``lase scale`` at one corner that end together each keep the other's cells. ``lase verify`` then simulates every written state and pin of the derived library again at the corner.

The command writes ``build/results/scale.csv`` (every grid and check row, with ``grid``, ``role`` and ``point``), ``scale_capacitance.csv`` (the capacitance edges at the coarse grid points) and ``scale_checks.csv`` (every state at every check point with its interpolated and direct totals, error, bound and verdicts), and the report ``reports/scale_CORNER.md`` with the plot ``reports/scale_CORNER.png`` of the relative error at each check point. A new run of a cell at a derived corner replaces that cell's rows for the corner. A run is all or nothing in the same way as ``lase leak``.

In the sample run every state of the six seed cells met the 5% or 5 pA gate at every check point of the coarse grid, with relative errors up to 2.86% at the four points off the corner and 3.78% at the corner. Every cell missed the corner's 1% there, from 1.66% of the written value for ebufn_2 to 3.64% for nor4_1, and every cell passed on the fine grid, whose worst state was 0.165% from its direct run. The derived library holds ebufn_2 and dlxtp_1, the two cells that pass the kit comparison, and ``lase verify`` found its 10 states within 0.068% and its 5 pin capacitances within 0.022% of a fresh run at 85 C and 1.65 V. The coarse grid took 49 decks, with the capacitance decks, and the fine grid 35, of which the 7 decks of the corner, which both grids run, came from the cache.

lase merge
----------

``lase merge`` joins fragments of one corner into one library. ``lase leak`` and ``lase scale`` run the same merge, with the same checks, for every corner at which they write a fragment, on the fragments that the folder will hold after the run, before they write anything. A corner whose folder is left with no fragment has its library removed.

.. list-table:: Options of lase merge
   :header-rows: 1
   :widths: 25 75

   * - option
     - meaning
   * - ``FRAGMENT...``
     - fragment files to join
   * - ``-o OUT``
     - the merged library, needed with fragment files
   * - ``--corner NAME``
     - join ``build/fragments/NAME/*.lib`` into ``build/lib/NAME/KIT__NAME.lib``. It takes neither files nor ``-o``.

Merge refuses fragments whose headers differ in any attribute, group or define outside the cells, which covers every unit, threshold, operating condition and voltage. It also refuses a fragment named twice, however the path is written, a cell that appears twice, a set of fragments with no cell, and, with ``--corner``, fragments whose library is not named ``KIT__NAME``. It refuses an output that is the same file as one of its fragments, however the path is written, and an existing output that is not a Liberty library or whose header differs from the fragments', such as the library of another corner. The refusal names both files. A fragment file with ``--corner``, and no fragment or no ``-o`` without it, are argument errors.

Every cell of every fragment is checked before anything is written, and a refusal names the file, the cell and the group, such as ``leakage_power[3] when "A&B"`` or ``pin Y``.

.. list-table:: Cell checks of lase merge
   :header-rows: 1
   :widths: 35 65

   * - item
     - refused when
   * - ``area``
     - missing, repeated, not a number or not above zero
   * - ``cell_leakage_power`` and each ``leakage_power`` ``value``
     - missing, repeated, negative, or not a plain finite number. liberty-parser reads ``nan``, ``inf`` and a word as text, a quoted value as a string and ``1nW`` as a number with a unit, and each is refused.
   * - ``when``, ``function``, ``three_state``
     - not a Liberty expression, or naming a pin that the cell lacks
   * - ``leakage_power`` groups
     - none, a group without ``when``, or one ``when`` written twice
   * - ``pin`` groups
     - none, a pin without a name, or one name written twice
   * - ``related_pg_pin``
     - missing or repeated in a ``leakage_power`` group, or naming a pin other than the cell's ``pg_pin`` of ``pg_type`` primary_power, because OpenSTA sums only the groups of that pin and drops the others without a word
   * - ``related_power_pin``, ``related_ground_pin``
     - repeated in a pin, or naming no ``pg_pin`` of the cell

The output is written to a temporary file beside it and then renamed, so a failed write leaves an earlier library whole. ``-o`` naming a folder, or a path under a file, is refused in one line.

lase parse, lase write and lase subset
--------------------------------------

These commands read any Liberty file with liberty-parser and write it back with the same writer as ``lase leak``.

.. list-table:: Liberty file commands
   :header-rows: 1
   :widths: 35 65

   * - command
     - action
   * - ``lase parse FILE...``
     - prints the library name, the count of cells, attributes and defines, and the count of groups of each kind. ``--cells`` lists the cell names. ``--round-trip`` also writes each file into a temporary folder, parses the copy and compares the two trees, and removes the folder at the end.
   * - ``lase write FILE -o OUT``
     - writes the parsed file to ``OUT``, once its text parses back equal to the tree
   * - ``lase subset FILE CELL... -o OUT``
     - writes the header and the named cells, in the order of the file. A cell is named in full or by the part after ``__`` when one cell of the file ends so. A cell that the file does not hold fails the command, naming every such cell.

A library that holds one cell more than once fails all three commands, naming the cell and the lines where its groups begin, as in "cell sky130_fd_sc_hd__inv_1 is held twice, in the groups beginning on lines 4 and 28". ``lase verify`` and ``lase map`` read their libraries through the same check.

Comments are not part of the tree and are not written, so ``write`` and ``subset`` refuse an output that is their own input. Every library that lase writes, these commands, ``lase leak`` and ``lase merge`` included, is parsed back from its text before the file is written, and a text that differs from the tree is not written.

Two trees are compared group by group. Attributes are compared by name and then in order, groups by kind and then in order, and the defines of each group as a list. A value keeps its kind, so ``top`` and ``"top"`` differ, and numbers are compared as parsed. Each difference names its place, a group by its name where it has one and otherwise by its position among the groups of its kind, as in ``library.cell(sky130_fd_sc_hd__inv_1).pin(A).capacitance`` or ``library.cell(sky130_fd_sc_hd__nor2_1).leakage_power[2].when``.

A parse is also checked against the text without the parser. Outside comments and strings, each ``name (...) {`` opens a group, each colon begins a simple attribute, each ``name (...)`` without a brace is a complex attribute or a define, and the counts of each kind must equal those of the tree. A parser that dropped a statement would fail here, where a round trip alone would not see it.

A file that does not parse fails with its name and a line. Before the parser's own position, lase looks for an unclosed comment, a string not closed on its line, a brace that closes no group and a group still open at the end of the file, and names the line where each begins. A missing file and a file that is not text fail too.

.. list-table:: The shipped tt library of sky130_fd_sc_hd in ``lase parse --round-trip``
   :header-rows: 1
   :widths: 40 60

   * - item
     - count
   * - cells
     - 428
   * - groups
     - 25,874, of which 6,244 are ``leakage_power``
   * - attributes
     - 72,364, of which 41,658 are simple and 30,706 complex
   * - defines
     - 10

These are the counts of ``tests/test_libertyfiles.py::test_parse_command_round_trip_leaves_nothing`` and of a run of ``lase parse --round-trip`` on the file, and the round trip found the trees identical. In the benchmark run liberty-parser took 9.0 s to parse the file and 0.4 s to write it, and OpenSTA read it in 0.5 s.

lase verify
-----------

``lase verify [LIBRARY...]`` is the second simulation. It simulates every state of every cell in the written libraries again, from the ``when`` strings read back from each file, and compares each state's power with the Liberty value. It also simulates every written pin capacitance again, and checks each ``cell_leakage_power``. With no library named it reads every ``build/lib/*/*.lib``. ``make sample`` runs it after ``lase leak``, so CI fails on a miss.

.. list-table:: Options of lase verify
   :header-rows: 1
   :widths: 25 75

   * - option
     - meaning
   * - ``LIBRARY...``
     - Liberty files to check, by default every ``build/lib/*/*.lib``
   * - ``--corner``
     - process, which selects the section of the model library (default ``tt``). A library whose corner name holds another process is refused.

Everything the deck needs comes from the library and not from the leakage code. The temperature is the header's ``nom_temperature``, which must equal that of the default operating conditions. Each supply takes the voltage that the ``voltage_map`` gives its pg pin's ``voltage_name``, and an input held high takes the voltage of the primary power pin. Values are converted with the header's ``leakage_power_unit``. Each cell's netlist is ``build/extracted/CELL.spice`` and needs a passing LVS record for its present content.

Each ``when`` string is parsed and must be true for exactly one assignment of the cell's inputs, and for a latch also of its output, which names the stored value. A string that sets no state or several, two strings that set the same state, a state of the cell that no group names, and a group whose ``related_pg_pin`` is not the primary power pin each fail the command.

Each cell at each corner gets one deck, which loads the models once. The deck runs the states in the order of their input bits, not in the order of the file, so a library whose ``when`` strings are exchanged gives the same deck and is judged from the cache. Before each ``op`` it runs ``reset``, then sets the temperature with ``option temp`` and every source with ``alter``, because ``reset`` drops both (see Reset hazard). A thermometer element, a behavioural source whose voltage is the simulation temperature, records the temperature at which each ``op`` ran, and a state that ran at another temperature than the corner's fails the command. gmin and abstol are those of the leakage deck. Outputs are left open, as for the value written to Liberty. A latch takes one deck per stored value, because a ``.nodeset`` holds for every analysis of a run (see Latch), and its output must rest within 10% of the stored value's rail in every state.

The power of a state is the sum of V times I over every source, as in the leakage deck. A state agrees when the simulated power differs from the Liberty value by at most 1% of the Liberty value or by 1e-18 A times the supply, whichever is larger. The command prints one line per cell and corner with the count of states and the worst relative error, writes every state with both values to ``build/verify/states.csv``, and exits with status 1 on any miss, printing ``miss:`` with the cell, corner, ``when`` string, both values and the error for each.

Before any deck, each cell's ``cell_leakage_power`` must be the mean of its written ``leakage_power`` values within 1%. A miss fails with one line naming the library, the cell and both figures, and a missing or non-numeric attribute fails too.

Every input, and every output with a ``three_state`` attribute, must carry ``rise_capacitance``, ``fall_capacitance`` and ``capacitance`` as positive numbers, and an output without ``three_state`` must carry none. The figures are defined as in Pin capacitance. Each is the charge that an ideal 100 ps ramp delivers over the swing in a 2 ns window per edge, rise and fall each the mean over the side states and, for dlxtp_1, over both stored values, and ``capacitance`` the mean of the two. The side states are read from the library. For an input they are every assignment of the other inputs, and for a three-state output every assignment of the inputs in which its ``three_state`` expression is true. The swing is the voltage of the primary power pin, the temperature is the header's ``nom_temperature``, and values are converted with its ``capacitive_load_unit``.

Each cell at each corner gets one transient deck, ``lase/decks/verify_capacitance.sp``, and dlxtp_1 one per stored value with the ``.nodeset`` of its state decks. The deck loads the models once and runs one transient per pin and side state. Before each run it sets every source by ``alter`` on its PWL vector, the measured pin to the ramp and every other input to its side level. A three-state output is reached through a resistor of 1 mOhm while its own capacitance is measured and of 1e30 ohm otherwise, because a source cannot be taken out of a loaded circuit and the other pins' figures leave the output open. Every side state is run, not one per pin, because the side states of ebufn_2's Z differ by up to 20% (4.37 fF against 5.25 fF on the rising edge at 25 C), so no single one meets 1% against the written mean. The deck does not depend on the written values, so an edited library is judged from the cache.

Each of the three figures must be within 1% of the Liberty value. The command prints one line per cell and corner with the count of pins and transients and the worst figure, writes every pin with its written and simulated figures in farads to ``build/verify/capacitance.csv``, and on a miss prints ``miss:`` with the cell, corner, pin, edge, both values and the error.

In the sample run ``lase verify`` checked the 20 states of ebufn_2 and dlxtp_1 at ``tt_025C_1v80`` and ``tt_110C_1v80``. The worst error was 0.0022%, for dlxtp_1's ``!D&!GATE&Q`` at 25 C. The 10 written pin capacitances agreed with the second simulation within 2.3e-8, the worst being ebufn_2's Z rising at 25 C.

lase map
--------

``lase map [LIBRARY...]`` maps a small design with each written library by Yosys and reads the mapped netlist with the library in OpenSTA. With no library named it reads every ``build/lib/*/*.lib``. ``make sample`` runs it with ``--pending signoff/pending`` after the round trip of the written files.

The designs are the project's own and are listed in ``tests/cases/mapping/designs.toml``, each with the kinds of cell it needs. A library maps every design whose needs it holds.

.. list-table:: Mapping designs
   :header-rows: 1
   :widths: 25 35 40

   * - design
     - logic
     - needs
   * - ``transparent_latch``
     - two transparent latches with a common positive gate
     - ``latch``
   * - ``comparator``
     - two-bit magnitude comparator, greater and equal
     - ``buffer``, ``inverter`` and ``two_input_gate``

Before the cells are sorted, every ``function`` and ``three_state`` of every cell, a cell marked ``dont_use`` included, must parse and name only pins of the cell or the variables of its ``ff`` or ``latch`` group, and a latch's ``enable`` and ``data_in`` only pins. A fault fails the command in one line naming the file, cell, pin and cause.

The kinds are read from each cell's Liberty groups. A ``latch`` has one ``latch`` group whose ``enable`` and ``data_in`` are single pins and an output whose function is the first latch variable. A ``buffer`` and an ``inverter`` have one input, and a ``two_input_gate`` is a two-input function with one or three of its four rows true, an AND or OR with any inversions. A cell marked ``dont_use``, a cell with a flip-flop or a state table, a three-state output or more than one output, and a latch of another form serve no design, and the reason is kept for the report. The comparator needs a buffer because abc's mapper crashes on a set without one (the lase design review, F2).

Each mapping runs in ``build/map/LIBRARY/DESIGN/``. The Yosys script, ``lase/decks/mapping.ys``, reads the design, synthesises it flat, maps latches with ``dfflibmap`` where the design needs a latch and logic with ``abc -liberty`` where it needs combinational cells, and fails when any Yosys internal cell is left. Yosys keeps abc's converted library under ``TMPDIR``, so each run sets ``TMPDIR`` to its own folder. With ``TERM`` unset, ``dumb`` or unknown to terminfo, Yosys 0.69 and the ABC process that it drives through pipes waited on each other without end, so each run sets ``TERM`` to ``vt100``. ``tests/test_mapping.py::test_comparator_maps_whatever_the_terminal`` maps the comparator with ``TERM`` unset and ``dumb``, and both runs failed at the time-out without the setting. lase then reads the instances of ``mapped.v``, and every one must be a cell of the library. ``lase/decks/read_mapped.tcl`` reads the library and the netlist in OpenSTA, links the design and lists each instance with its cell. Any other line, a warning included, fails the command, and the instances that OpenSTA linked must be those of the netlist.

A library that maps no design is printed with the reason, which names what each design lacks and why each cell serves none. The command then fails unless ``--pending`` names a pending list with the row ``mapping:LIBRARY``, and it fails too when a library that maps a design still stands on that list. ``build/map/mapping.csv`` holds one row per library and design, with the count of instances and their cells, or the reason. It is written only when every check of the run has passed, so a run that fails leaves the table as it was.

In the sample run both written libraries, of ebufn_2 and dlxtp_1, mapped ``transparent_latch`` to two dlxtp_1, and OpenSTA read both netlists with no warning. ebufn_2 serves no design, because abc does not map a three-state output, so the comparator was not mapped, and ``abc`` was not run. A library that holds ebufn_2 alone maps nothing and is refused unless listed, and a subset of the shipped library with inv_1, buf_1, nand2_1, nor2_1 and dlxtp_1 maps both designs, in ``tests/test_mapping.py``.

Leakage method
==============

States
------

A state of a combinational cell is one assignment of its inputs, so a cell with N inputs has 2^N states. Its label is the input bits in the CDL's input order, such as ``1100`` for nor4_1 with A=1, B=1, C=0 and D=0, and its ``when`` string is the full minterm in the kit's style, ``A&B&!C&!D``.

A state of a latch is an assignment of its inputs and of its stored value. dlxtp_1 has six, GATE=1 with D=0 and D=1, and GATE=0 with D=0 and D=1 for each stored value. Its label adds the stored value after the input bits, such as ``10_1`` for D=1, GATE=0 and a stored 1, and its ``when`` string names the output at the stored value, ``D&!GATE&Q``, as the kit's own library does.

The leakage deck
----------------

Each cell at one supply gets one deck, which loads the model files of its netlist once (see Model files), includes the netlist as ``cell.spice`` and holds one instance of the cell. Every supply and input is driven by a DC source. Supplies take their voltage from the shipped header's voltage map, with every entry at the nominal voltage replaced by ``--vdd``, so VPWR and VPB are at VDD and VGND and VNB are at 0 V. Each output is connected to a source at 0 V through a resistor of 1e30 ohm, which leaves it open.

Inside the ``.control`` block the deck loops over the temperatures, sets ``option temp``, and then runs every state twice, at the working gmin and at the check gmin. For each state it alters every input source, runs ``op`` and writes the operating point to the raw file. At the working gmin it then holds each output at 0 V and at VDD by altering the resistor to 1 ohm and the source to the rail, runs ``op`` for each, and releases the output again. The held conditions are therefore simulated at the working gmin only.

.. list-table:: Deck settings
   :header-rows: 1
   :widths: 25 30 45

   * - setting
     - value
     - how
   * - gmin
     - 1e-18 S, checked at 1e-21 S
     - ``.option gmin``, then ``option gmin`` in the loop
   * - abstol
     - 1e-18 A
     - ``.option abstol``
   * - reltol
     - ngspice default
     -
   * - temperature
     - each value of ``--temp``
     - ``option temp`` in the loop
   * - output hold resistor
     - 1e30 ohm open, 1 ohm held
     - ``alter`` on the resistor
   * - threads
     - one per ngspice run
     - ``set num_threads=1`` first in the control block, and ``OMP_NUM_THREADS=1`` from the runner
   * - raw file
     - binary, one plot per ``op``
     - ``set filetype=binary``, ``set appendwrite``

ngspice adds gmin across every junction. The default of 1e-12 S adds about 1.8 pA per reverse-biased junction at 1.8 V, and even 1e-15 S moves some nor4_1 states at 25 C by up to 18.5%, according to the design review of the lase plan.

Model files
-----------

lase loads the model library that the kit record names. For sky130 that is ``libs.tech/combined/sky130.lib.spice``, because signoff re-simulates sky130 cells with the same library (``signoff help models``), so a written figure and its re-simulation come from one set of models. The kit holds a second library, ``libs.tech/ngspice/sky130.lib.spice``, which the kit record lists as not loaded. It gives other leakage. ``tests/test_models.py::test_the_kits_two_sky130_libraries_give_different_off_currents`` runs lase's fit deck on one off device of each library at 25 C and 1.8 V. An nfet_01v8 of 0.65 um draws 113.1 fA of channel current with the combined library and 99.95 fA with the other, and a pfet_01v8_hvt of 1 um draws 4.571 fA against 40.2 fA. Measurement P16 of the design review of the lase plan found that with the second library ebufn_2 leaks 15.8% to 53.3% more per state at 85 C and 1.65 V, and that the kit medians at tt 25 C are nor4_1 88.2%, a2111oi_2 92.8%, mux2i_1 47.0%, clkinv_8 89.2% and ebufn_2 21.2%. With either library nor4_1, a2111oi_2, mux2i_1 and clkinv_8 stay over the 30% bound of the kit comparison. lase repeats only the device figures above, not the cell medians of the second library.

A deck does not load the whole section of the kit's model library. The section ``tt`` of ``sky130.lib.spice`` also includes the legacy discrete RF, SONOS, varactor and vpp models, and loading them was most of each deck's time. ``lase/models.py`` reads the section from the kit's own library file, follows every ``.include``, ``.inc`` and ``.lib FILE SECTION`` line from the folder of the file that holds it, and records for each file the subckts, models and parameters that it defines and the names that it uses. A binned model ``NAME.N`` counts as ``NAME``. Starting from the models and subckts that the netlist's element lines name, less the subckts that the netlist defines, it keeps every file that defines a needed name, every file when several do, and adds the names that a kept file uses, until nothing changes. The names in a subckt's body count only when that subckt is needed, because ngspice reads a subckt's lines only for an instance of it. The choice is made by the model names found, never by a list of file names in the code.

The deck then holds the section's own lines, for sky130 its five ``.param`` lines, verbatim and in order, and one ``.include`` with an absolute path per kept file, in the order in which the section reaches them. A file that only includes others is not written itself. A kept file that has lines of its own and also includes others is written whole, with its includes. An ``.option`` line of a file left out is written too, because an option applies to the whole run. For the five combinational seed cells the selection is ``parameters_fet_tt.spice``, ``parameters_res_nom.spice``, ``models_global.spice`` and ``models_fet.spice`` of ``continuous/``. dlxtp_1 adds ``sky130_fd_pr__special_nfet_01v8__tt.pm3.spice`` and its mismatch corner file, which ``corners/tt.spice`` includes, for its three 0.36 um NMOS.

A netlist that names a model or subckt that no file of the section defines fails in one line that names the model, the netlist and the section. So do a section that the library lacks, an include that does not exist, a continuation line with nothing before it, a subckt without ``.ends`` and an include cycle. Each file is parsed once per process, and again when its size or modification time changes. The cache key of a deck covers every file that it includes, followed through nested includes (see Cache and runner).

The selection gives the same currents as the whole section. ``tests/test_models.py::test_seed_cells_draw_the_currents_of_the_whole_section`` runs one state of each seed cell, dlxtp_1 holding 1, in one deck both ways, and every current and voltage was bit-identical. The benchmark compares every plot of the seed cells' leakage and capacitance decks both ways. In the benchmark run the five combinational leakage decks took 3.2 s of CPU against 30.3 s with the whole section, the two latch decks 0.5 s against 10.9 s, and the 19 capacitance decks 32.6 s against 136.5 s, and every plot was bit-identical both ways.

The numerical floor
-------------------

The shift of a state is the relative change of its total power between gmin 1e-18 S and 1e-21 S, taken against the total at 1e-21 S. A state whose shift is over 1% is below the numerical floor. It is kept in the results store with ``below_floor`` set, and ``lase leak`` fails, naming the cell, corner, count and worst shift, if such a state would enter a Liberty file. A state whose check total is exactly zero while its working total is not has an infinite shift and is flagged. A non-finite total fails the command.

In the sample run no state was flagged. The largest shift of each cell's open states over both temperatures was as follows.

.. list-table:: Largest gmin shift in the sample run
   :header-rows: 1
   :widths: 50 50

   * - cell
     - largest shift
   * - nor4_1
     - 0.30%
   * - a2111oi_2
     - 0.13%
   * - clkinv_8
     - 0.017%
   * - mux2i_1
     - 0.015%
   * - ebufn_2
     - 0.007%
   * - dlxtp_1
     - 0.003%

Power and its parts
-------------------

The leakage power of a state is the power delivered by all sources, the sum of V times I over every terminal held by a source. These are the supplies, the wells, the inputs held high, and an output while it is held. The current of every terminal is kept in the results store as the current that its source delivers into the cell, so a terminal that returns current, such as VGND, has a negative value. With VGND and VNB at 0 V only VPWR, VPB and high inputs contribute on sky130.

.. list-table:: Power parts
   :header-rows: 1
   :widths: 35 20 45

   * - part
     - column
     - sum of V times I over
   * - channel
     - ``power_channel``
     - VPWR and VGND
   * - n-well current, junction and GIDL
     - ``power_nwell``
     - VPB
   * - p-well current
     - ``power_pwell``
     - VNB
   * - gate
     - ``power_gate``
     - input sources held high
   * - output
     - ``power_output``
     - the output's source while it is held at VDD
   * - total
     - ``power_total``
     - all of the above

The n-well current of an off sky130 hvt PMOS rises with its gate voltage, so it is gate-induced drain leakage as much as junction leakage, and the part is named for where it flows. In the sample run nor4_1's state ``A&!B&!C&!D`` at 25 C had a total of 89.58 fW, of which 83.95 fW came from VPB, against 89.6 fW in the design review of the lase plan.

Output levels
-------------

An output's level in a state is read from its open voltage and from the current it draws when held at the rail opposite to where it rests. The opposite rail is 0 V for an output resting above VDD/2 and VDD otherwise.

.. list-table:: Output level rules, in order
   :header-rows: 1
   :widths: 60 40

   * - condition
     - level
   * - held at the opposite rail, the output draws less than 1 nA
     - floating (``Z``)
   * - open voltage at most 10% of VDD
     - ``0``
   * - open voltage at least 90% of VDD
     - ``1``
   * - any other
     - the command fails, giving the cell, state, temperature and supply, the voltage and the current

The current rule comes first because the voltage of a floating output depends on temperature and may rest inside the 10% band (see Three-state output).

Pin functions
-------------

The function of every output is derived from the truth table of the open states at the nominal temperature, which is the shipped header's ``nom_temperature`` of 25 C. It is the minimum sum of products, fewest products first and then fewest literals, with the floating states as don't-cares. An output that floats in some states gets ``three_state``, the minimum sum of products of those states. An output that floats in every state fails the command. At every other temperature each state's level must equal its level at the nominal temperature, or the command fails naming the output, state and temperature.

A function error names the cell, the output, the state where one applies, the temperature and the supply, such as "sky130_fd_sc_hd__ebufn_2 at 1.8 V: output Z is 0 in state 01 at 400 C but Z at the nominal temperature".

Pin directions come from the kit's CDL, with the supply pins taken out, and areas from the kit's LEF. The comparison of derived functions with the kit's Verilog models is not built yet.

.. list-table:: Functions derived in the sample run
   :header-rows: 1
   :widths: 20 10 50 20

   * - cell
     - pin
     - function
     - three_state
   * - nor4_1
     - Y
     - ``(!A&!B&!C&!D)``
     -
   * - a2111oi_2
     - Y
     - ``(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)``
     -
   * - mux2i_1
     - Y
     - ``(!A0&!S) | (!A1&S)``
     -
   * - clkinv_8
     - Y
     - ``(!A)``
     -
   * - ebufn_2
     - Z
     - ``(A)``
     - ``(TE_B)``

A latch's output is not derived. dlxtp_1's Q takes the function ``IQ`` of its ``latch`` group from the cell table, and every one of its states must find Q at the stored value (see Latch).

Pin capacitance
===============

The capacitance of a pin is the charge that an ideal ramp source delivers into it over one edge, divided by the swing. It is measured for rise and fall separately, in every side state, which is every assignment of the cell's other inputs, and for a latch with each stored value. A three-state output is measured in the states where it floats, so ebufn_2's Z is measured with TE_B=1 and A at 0 and at 1.

Each pin of a cell gets one transient deck, and a latch's pin one deck per stored value, with the latch's ``.nodeset``. The deck loads the models once, sets the other inputs by DC sources, leaves every other output open, and loops over the temperatures and the side states inside ``.control``. It saves only the ramp source's current.

.. list-table:: Capacitance deck settings
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - ramp
     - 0 V to VDD in 100 ps from 0.1 ns, back to 0 V in 100 ps from 2.1 ns, run to 4.1 ns
   * - time step
     - ``tran 5p 4.1n 0 5p``, at most 5 ps
   * - abstol, gmin, reltol
     - ngspice defaults. An abstol of 1e-18 A, the leakage deck's value, stops a transient at its first point.
   * - saved vector
     - the ramp source's current
   * - threads
     - one per ngspice run

The charge of each edge is the trapezoidal integral of the source's current from the start of that edge to the start of the next, 2 ns later. A node that the edge cuts off behind a transistor that turns off goes on moving by subthreshold current, so the pin current decays slowly and a longer window adds a little charge. The window is therefore part of the definition, and each row keeps the share of its charge that came in the last half of its window as ``tail``. A share over 5%, which a driven pin or a steady current gives, fails the command, as does an edge that delivers no positive charge. In the sample run the largest share was 1.4%, on ebufn_2's Z.

Liberty gets ``rise_capacitance`` and ``fall_capacitance`` as the means over the side states, and ``capacitance`` as the mean of the two, in the header's ``capacitive_load_unit``.

.. list-table:: Pin capacitance in the sample run, tt_025C_1v80, fF
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - cell
     - pin
     - rise
     - fall
     - capacitance
   * - nor4_1
     - A, B, C, D
     - 2.256, 2.298, 2.175, 1.787
     - 2.256, 2.279, 2.151, 1.784
     - 2.256, 2.288, 2.163, 1.785
   * - a2111oi_2
     - A1, A2, B1, C1, D1
     - 4.572, 4.232, 4.244, 4.296, 3.425
     - 4.565, 4.211, 4.243, 4.271, 3.421
     - 4.568, 4.222, 4.244, 4.283, 3.423
   * - mux2i_1
     - A0, A1, S
     - 2.062, 2.235, 4.812
     - 2.079, 2.251, 4.805
     - 2.070, 2.243, 4.809
   * - clkinv_8
     - A
     - 22.147
     - 22.153
     - 22.150
   * - ebufn_2
     - A, TE_B, Z
     - 2.004, 4.173, 4.809
     - 2.005, 4.178, 4.582
     - 2.004, 4.176, 4.696
   * - dlxtp_1
     - D, GATE
     - 2.044, 1.982
     - 2.045, 1.983
     - 2.044, 1.983

Rise and fall differ little, because an edge between two DC states moves the same charge both ways unless it leaves a node at another voltage than where it started. ebufn_2's Z with A=1 differs most, because its fall leaves an inner node of the disabled driver near the threshold voltage. At 110 C the values were 0% to 7% higher.

Second method
-------------

The AC admittance at mid-rail checks one pin. The pin is held at VDD/2 with 1 V of AC on it, and its capacitance is the imaginary part of the source's current over 2 pi f at 1 MHz, where every pin swept was flat within 0.05% from 300 kHz to 3 MHz. For ebufn_2's A with TE_B=1 it gave 2.051 fF against 2.004 fF by the ramp, 2.3% apart, within the 10% bound (``tests/test_capacitance.py::test_transient_against_admittance_at_mid_rail``). At mid-rail an input whose stage is switching carries Miller gain, and gate and junction capacitance vary with bias, so the two methods agree only on a pin whose stage has already switched at VDD/2. Runs of the same comparison on other pins found nor4_1's A with B=1 9.2% apart, clkinv_8's A by 19% and ebufn_2's Z by 13% and 17.5%, and these pins are not used for the check.

Results store
=============

The results store is a set of CSV files in ``build/results/``. A new run of a cell at a corner replaces that cell's rows at that corner and keeps every other row. A run that fails stores nothing.

.. list-table:: Columns of leakage.csv
   :header-rows: 1
   :widths: 30 70

   * - column
     - content
   * - ``kit``, ``cell``
     - kit record name and full cell name
   * - ``corner``, ``process``, ``temperature``, ``vdd``
     - the corner and its parts
   * - ``state``, ``when``
     - state label and ``when`` string
   * - ``stored``
     - a latch state's stored value, empty for a combinational cell
   * - ``condition``
     - ``open``, or ``hold0_OUT`` or ``hold1_OUT`` for an output OUT held at 0 V or VDD
   * - ``in_PIN``
     - the input's bit
   * - ``i_PIN``
     - current delivered into the cell by the source of every supply and input, and of the output in its held conditions, in A
   * - ``v_OUT``
     - output voltage, in V
   * - ``power_channel``, ``power_nwell``, ``power_pwell``, ``power_gate``, ``power_output``, ``power_total``
     - power parts and total, in W
   * - ``power_total_gmin_check``, ``gmin_shift``, ``below_floor``
     - total at the check gmin, the shift and the flag (open rows)
   * - ``level_OUT``, ``held_OUT``
     - the output's level and the current it draws when held at the opposite rail (open rows)
   * - ``cache_key``
     - key of the ngspice run that gave the row

.. list-table:: Other files of the store
   :header-rows: 1
   :widths: 25 75

   * - file
     - content
   * - ``functions.csv``
     - ``kit``, ``cell``, ``pin``, ``function``, ``three_state`` of every output of every cell run, whether or not the cell enters a library
   * - ``kitcheck.csv``
     - ``kit``, ``cell``, ``corner``, ``median_error``, ``passed`` of every cell compared with the kit, the latest comparison of each cell
   * - ``gate_current.csv``
     - ``model``, ``bias``, ``igs``, ``igd``, ``igb``, ``igcs``, ``igcd``, ``gate_source`` of each device model, biased on and off, the latest run of each model
   * - ``capacitance.csv``
     - ``kit``, ``cell``, ``corner``, ``process``, ``temperature``, ``vdd``, ``pin``, ``side``, ``stored``, ``edge``, ``charge`` in C, ``swing`` in V, ``capacitance`` in F, ``tail`` and ``cache_key`` of every edge of every measured pin in every side state
   * - ``scale.csv``
     - the columns of ``leakage.csv`` for every grid and check point of ``lase scale``, with ``corner`` the derived corner, ``grid`` (``coarse`` or ``fine``), ``role`` (``grid`` or ``check``), ``point`` and ``supply_mv``
   * - ``scale_capacitance.csv``
     - the columns of ``capacitance.csv`` for the capacitance decks of ``lase scale`` at the coarse grid points, each named by the corner of its grid point
   * - ``fits.csv``
     - the figures of ``lase fit``, one row per kit, process, model, width, length, supply and temperature (see lase fit)
   * - ``scale_checks.csv``
     - ``kit``, ``cell``, ``corner``, ``grid``, ``grid_points``, ``point``, ``temperature``, ``supply``, ``state``, ``when``, ``interpolated``, ``direct``, ``error``, ``bound``, ``relative``, ``passed``, ``requested`` and ``corner_passed`` of every state at every check point

Lock and replacement
--------------------

A run takes an exclusive lock on ``build/results/.lock`` before it reads any store file and holds it until its last fragment and library are written. The lock file is never replaced. A second run on the same build folder prints "waiting for another run to release build/results/.lock" once and waits, so two runs on one build folder take turns and neither loses a row. Runs simulate before they take the lock, so their ngspice decks still run side by side.

Under the lock, a run reads each store file, puts its fresh rows in place of the rows they replace, and keeps the result in memory. It writes nothing until every check of the run has passed. Each file is then written whole to a temporary file beside it, ``.NAME.PID.partial``, and renamed over the old one, so a reader sees either the old file or the new one.

A lock on a store file itself does not hold. The rename gives the path a new file, and a run that then opens the path locks the new file while another still holds the old one. In the review of the revised lase plan, two processes making 200 read-modify-writes each kept 274 to 293 of 400 rows that way. ``tests/test_store.py`` applies a deliberate test bug that moves the lock onto ``leakage.csv`` to a copy of the package, and the same two-process test then lost rows.

Reading
-------

Every store file is read strictly. A row whose field count differs from the header's, a value in a number column that is not a plain finite number (``nan``, ``inf``, a word, ``1_8``), a flag other than ``True`` or ``False``, and a blank key each fail the read in one line that names the file, the line and the column, such as "build/results/leakage.csv line 36 column power_total: 'nan' is not a finite number". State labels, ``when`` strings and output levels are read as text, so ``0010`` and ``1`` keep their form. A file that starts with a byte order mark fails the read, naming the file, because lase writes its store without one.

Every command then reads the store through one reader, ``lase/results.py``, while it holds the lock. ``lase leak``, ``lase scale``, ``lase minstate``, ``lase fit``, ``lase predict``, ``lase kitgap``, the report_power check and the benchmark take from it only rows of their own kit, and only after the checks below, whether an earlier run wrote the rows or the same run staged them. A named cell that the store does not hold fails as unknown to the store. A name with the prefix of another library, such as ``sky130_fd_sc_hdll__inv_1`` or ``nokit__inv_1``, is refused before the store is read, rather than given the kit's prefix in front of its own.

Checks of a stored value
------------------------

Before any row reaches the function check, the kit comparison, an analysis or Liberty, it is checked against its measured figures and its derived figures are computed again from them, whether it was measured by this run or read back from the store.

The rows of each cell at each corner are first counted against the cell's states and conditions, which come from the kit's CDL and, for a latch, the cell table. A state and condition held twice fails, naming the file and both lines. One that is missing fails, naming the file, the cell, the corner, the state with its ``when`` string and the condition, so a latch with five of its six states fails. A row of a state that the cell does not have fails with its line. Each row read from the store must stand at the corner that its own process, temperature and supply name, so rows of 25 C relabelled ``tt_110C_1v80`` fail with the line of the first.

.. list-table:: Checks of each row
   :header-rows: 1
   :widths: 40 60

   * - check
     - on failure
   * - every measured figure it needs is a finite number
     - the command fails, naming the column
   * - every input bit is 0 or 1, and the ``when`` string is the one that the bits give, with the stored value of a latch
     - the command fails
   * - a latch row has a stored value of 0 or 1 and its output at that level, and a combinational row has none
     - the command fails
   * - ``power_total`` is the sum of the five power parts, within 1e-9 of the sum
     - the command fails
   * - each power part is V times I of its terminals (see Power and its parts), from the stored currents at the supply voltages that the shipped header's voltage map gives the kit record's supply pins at the row's supply, within 1e-9
     - the command fails, so a part or a current given in another unit fails with its column
   * - the gmin shift and ``below_floor``, from ``power_total`` and ``power_total_gmin_check`` (open rows)
     - the stored shift and flag are replaced, and a flagged state fails the command if it would enter Liberty
   * - each output's level, from ``v_OUT``, ``held_OUT`` and the supply (open rows)
     - the stored level is replaced, and a voltage outside the bands fails the command

Each failure names the cell, state, temperature and supply, and for a row read back from the store its file and line. Capacitance rows pass the checks of a fresh run too. Each must hold a finite positive charge, swing and capacitance, the capacitance must be the charge over the swing, and a stored row's swing must be its supply and its corner the one that its process, temperature and supply name. Every side state that lase measures for the pin, and for a latch's pin each stored value, must have one row of each edge, and every input and three-state output of every cell must have rows at every corner that Liberty is written for. A doubled row, a row of another side state and a row of a pin that lase does not measure each fail, naming the file and line. A stored total changed to 1e-3 W is therefore refused either because its parts no longer add up to it, or, with its n-well part changed to match, because that part is not the power of its VPB current. With the VPB current changed too, it moves by far more than 1% against its check total.

A kit verdict read from ``kitcheck.csv``, which ``lase leak`` at another supply and ``lase scale`` take, must be the only row of its cell, with a finite median and a ``passed`` flag that the 30% bound gives that median. A second row of a cell fails, naming the lines of both, in either order. A fit read from ``fits.csv`` passes the checks of a fresh fit (see lase fit), and a second fit of one model, geometry, temperature and supply fails, naming the lines of both.

Liberty output
==============

The header of every written library is the header of the shipped tt Liberty. lase parses only the text before the first cell, because a parse of the whole library takes seconds. A corner at another temperature or supply replaces the library name, the name of the default operating conditions, their temperature and voltage, ``nom_temperature``, ``nom_voltage``, and every ``voltage_map`` entry at the nominal voltage, and nothing else. The first comment of a library or fragment at a corner outside the span of the shipped corners names the condition outside it (see Conditions outside the kit).

Each cell at each corner is written as a fragment of at most 50,000 bytes, whose first line is a comment naming the store it was written from. The cell group holds the following.

.. list-table:: Cell group
   :header-rows: 1
   :widths: 30 70

   * - item
     - content
   * - ``area``
     - from the kit's LEF
   * - ``cell_leakage_power``
     - the mean of the state totals, the leakage for equally likely states
   * - ``leakage_power``
     - one group per state, with the state's ``when``, ``related_pg_pin`` VPWR, and the total power from all sources as its ``value``
   * - ``pg_pin``
     - VPWR (``primary_power``, bias pin VPB), VGND (``primary_ground``, bias pin VNB), VPB (``nwell``), VNB (``pwell``)
   * - ``latch``
     - for a latch, the variables ``IQ`` and ``IQ_N`` with ``data_in`` and ``enable`` from the cell table
   * - ``pin``
     - direction, ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` for an input or a three-state output, and for an output its ``function`` and ``three_state``, with ``related_power_pin`` VPWR and ``related_ground_pin`` VGND

Values are in the header's ``leakage_power_unit`` (1 nW for sky130_fd_sc_hd) with ten significant digits. Every group names the primary power pin and carries the total, because OpenSTA 3.1 sums only groups whose pin is primary power and would drop a group related to VPB without a word. The split by terminal stays in the results store. Capacitance is in the header's ``capacitive_load_unit`` (1 pF). Timing arcs are not written yet.

The writer refuses a cell with no state, a ``when`` written twice, an expression that names a pin the cell lacks, a negative or non-finite value, a capacitance that is not a positive rise and fall pair, latch variables that are not two names apart from the pins, a non-positive area, and a fragment over the size limit. Merge refuses the same in a fragment it reads.

In the sample run the libraries of ``tt_025C_1v80`` and ``tt_110C_1v80`` each held ebufn_2 and dlxtp_1, the two seed cells within the kit comparison bound.

Both libraries are committed under ``lib/`` as samples of lase's output. ``make liberty-samples`` copies them from ``build/lib/`` by ``scripts/liberty_samples.py`` after ``make sample``, and the first comment of each says so and names the commands that made it. ``make sample`` never writes them, so signoff's rebuilt check compares the committed samples with the libraries that each build writes, and Liberty figures may differ by 1%. A change that moves a written figure is committed with samples copied again.

Power in OpenSTA
----------------

``lase/decks/leakage_power.tcl`` checks that OpenSTA's ``report_power`` reads a written library's leakage as lase means it. ``lase/reportpower.py`` writes a one-cell Verilog netlist, with the cell's pins as ports, and a list of states with their totals from the results store, not from the library, and runs ``sta`` on the script. For each state the script sets every input with ``set_case_analysis``, checks that each value reached the instance pin, reads the design's total leakage from ``report_power -format json -digits 10``, and compares it with the state's total within 0.1%. It prints one line per state and exits with status 1 on any miss. The wrapper fails on an unparsed line, a missing state or summary, or an exit status that disagrees with the lines.

OpenSTA 3.1 does not compute the power again after ``unset_case_analysis`` alone, so the script reads the power only after every input of the next state is set. With an input left unset it reports ``cell_leakage_power`` rather than a state.

``tests/test_report_power.py`` runs it on every state of ebufn_2, from the library that ``lase leak`` writes, and of nor4_1, from a library that the test writes from the store with lase's writer, since nor4_1 is left out of the product libraries. In its runs every state of both cells agreed within 1e-7, which fits OpenSTA holding power in single precision. With each state's n-well part moved into a group related to VPB, ``report_power`` gave nor4_1's ``!A&!B&!C&D`` 8.23e-15 W against 2.708e-12 W, so 99.7% was dropped, and 15 of the 16 states failed.

Kit comparison
==============

Each cell is compared with the shipped leakage tables at the nominal corner ``tt_025C_1v80``, the only corner that the kit record ships. Each lase state is matched to the shipped ``leakage_power`` group whose ``when`` is true for it, by evaluating both expressions on the state's inputs and driven outputs. A floating output has no value, so a shipped group matches such a state only when its ``when`` holds for either value of that output. Every state must match exactly one shipped group. An unmatched state, a state matching two groups, a cell with no state, and a cell with no shipped group each fail the command.

The error of a state is its total less the shipped value, relative to the shipped value. The cell's figure is the median of the absolute errors over its states. A cell whose median is over 30% is left out of every written library and its fragments are removed. The pending list holds a row for it by name with its median. The report ``reports/kit_tt_025C.md`` gives the median and worst state of every cell that the results store holds at the corner, not only the cells of the latest run, in order of cell name, with a column that counts the states each power part dominates. The dominating part of a state is the largest of its five stored parts, channel, n-well, p-well, gate and output, compared by signed value, and equal parts go to the one first in that order. A stored row with no part above zero fails the run with the cell and state. ``reports/kit_tt_025C.png`` shows log10 of our power over the shipped value for every state, so that a state above the shipped value lies right of zero, coloured by its dominating part. Its upper panel is a histogram stacked by part, its lower panel has one row per cell with the cell's median log ratio marked, and dashed lines mark the ratios 0.7 and 1.3 of the bound. The stored rows of the other cells pass the same checks as the run's own first, so a bad stored row of any cell fails the run, and each of those cells needs its extracted netlist.

.. list-table:: Kit comparison in the sample run, tt_025C_1v80, extracted netlists
   :header-rows: 1
   :widths: 30 20 25 25

   * - cell
     - states
     - median error
     - in library
   * - nor4_1
     - 16
     - 94.5%
     - no
   * - a2111oi_2
     - 32
     - 174.0%
     - no
   * - mux2i_1
     - 8
     - 35.9%
     - no
   * - clkinv_8
     - 2
     - 166.7%
     - no
   * - ebufn_2
     - 4
     - 22.8%
     - yes
   * - dlxtp_1
     - 6
     - 29.4%
     - yes

dlxtp_1's median lies 0.6 points inside the bound, and its worst state, ``D&!GATE&!Q``, is 43.0% above the shipped value.

Analyses
========

The analyses test the two papers' gate-level models against the results store. Each reads ``build/results/`` under the store's lock and writes nothing there except ``lase fit``, whose fits the other analyses read. ``make sample`` runs all four after ``lase leak`` and writes their reports into ``reports/``. The figures below are those of that run on the six seed cells at 25 C and 110 C, in the committed reports.

lase minstate
-------------

``lase minstate [CELL...] [--csv] [--report FILE]`` prints, for each cell and corner in the store, the lowest- and highest-leakage states by total power, the ratio of the two, and the all-inputs-high and all-inputs-low states. These last two stand for the domino paper's CHIH and CLIL sleep states, in which the clock and the inputs are all high or all low. States within 1% of the lowest or the highest are printed beside it as ties, because the second simulation agrees to 1%. A latch prints every state of an input pattern with its stored value. ``--csv`` prints the same rows as CSV, and ``--report`` writes a Markdown report with a sentence per cell that sets its choice beside the paper's. With no cell named the command takes every cell of the kit in the store. The rows pass the checks of a stored value, so the command needs the extracted netlist of each cell that it ranks, against which the cell table's storage nodes are checked. A cell unknown to the store, a garbled store, a row that disagrees with its own figures, a missing or doubled state, a row whose corner its temperature and supply do not name, and a state whose total is not above zero each fail in one line.

.. list-table:: All inputs high against all inputs low in the sample run (``reports/minstate.md``)
   :header-rows: 1
   :widths: 16 10 37 37

   * - cell
     - inputs
     - 25 C
     - 110 C
   * - nor4_1
     - 4
     - low, 3.305 times less
     - high, 7.833 times less
   * - a2111oi_2
     - 5
     - low, 4.283 times less
     - high, 11.010 times less
   * - mux2i_1
     - 3
     - low, 19.009 times less
     - low, 1.078 times less
   * - clkinv_8
     - 1
     - low, 74.244 times less
     - low, 3.650 times less
   * - ebufn_2
     - 2
     - high, 1.064 times less
     - high, 1.040 times less
   * - dlxtp_1
     - 2
     - depends on the stored value
     - low, 1.032 to 1.105 times less

The paper finds CLIL best for most gates at room temperature, CLIL for gates of more than four inputs at 110 C and CHIH for narrower gates at 110 C. Five of the six cells agree at 25 C. At 110 C nor4_1 and ebufn_2 agree, and a2111oi_2, mux2i_1, clkinv_8 and dlxtp_1 do not. The paper's case for CLIL rests on gate current, which the sky130 models do not produce, so these choices are made on subthreshold, junction and GIDL current alone.

lase fit
--------

``lase fit [MODEL...] [--corner tt] [--temp 25,110] [--vdd V] [--reports reports]`` fits the named models and every model found in the extracted netlists of the cells in the store, so that nor4_1's ``pfet_01v8_hvt`` is fitted whatever is named (the design review, R6). A model is named with or without the kit's device prefix, and each temperature must lie within the model temperature range of the kit record (see Conditions outside the kit). One deck per model and process corner loads the models once and, at each temperature, sweeps one device inside ``.control`` without ``reset``: Vgs from -VDD to VDD at ``|Vds|`` = VDD and at 50 mV, and Vds from 0 to VDD at Vgs = 0, in 5 mV steps. Source and body are at 0 V, and the drain and gate carry the polarity's sign, so one deck form serves both polarities. The device has the width and length that the netlists use most for the model, ties going to the smaller width and then the smaller length. A model in no netlist takes the geometry used most by the devices of its polarity, and the report says so.

Every fit uses the source current. The drain current of an off ``pfet_01v8_hvt`` is mostly n-well current, 1.514 pA at 25 C against 4.571 fA of channel current (the design review, R4).

.. list-table:: Fit rules
   :header-rows: 1
   :widths: 22 78

   * - figure
     - rule
   * - slope factor n and swing S, the domino paper's eq. 17
     - On each Vgs sweep, points at or below 1e-15 A are dropped and the local swing is taken by central differences of ln I. The range is the contiguous run of points around the steepest point whose swing is within 10% of the steepest, with at least 5 points over at least 50 mV, or the sweep has no subthreshold region and the command fails. ln I is fitted by least squares, so n = 1 / (b vT) and S = ln(10) n vT.
   * - DIBL exponent alpha, the sleep transistor paper's eqs. 3 and 4
     - The least-squares slope of ln I on ``|Vds|`` from 10 vT to VDD on the Vds sweep, where the factor 1 - exp(-Vds/vT) of the domino paper's eq. 16 is within 5e-5 of 1.
   * - DIBL factor lambda_d of eq. 21
     - alpha S / ln(10). A second figure, from the shift between the two Vgs sweeps at one current inside both ranges over VDD - 50 mV, is stored beside it as a check.
   * - off current
     - The source current at Vgs = 0 and ``|Vds|`` = VDD, measured, and the slope fit at Vgs = 0, which ``lase predict`` uses.

The sweep of Vgs starts at -VDD because, from -0.3 V, the steepest point of every model at 110 C fell on the first point of the sweep. The swing is taken only above 1e-15 A because a current near 1e-16 A is resolved to about 1% with abstol 1e-18 A, which moved the local swing by 3%. A NaN, a missing raw file and a sweep with no subthreshold region each fail with the model and sweep named. ``build/results/fits.csv`` holds one row per model, geometry, supply and temperature, with both ranges and their residuals. A run replaces only the rows of the models, geometries, supply and temperatures that it fits, so ``lase fit --temp 25`` after a run at 25 C and 110 C keeps every 110 C row.

Every fit, fresh or read back from the store, is checked again from its stored figures before it is written or used. Each slope range must hold at least 5 points over at least 50 mV inside the sweep, the point count of the slope and DIBL ranges must be their span in 5 mV steps, and the DIBL range must start at the first point from 10 vT and end at VDD. n must be S / (ln(10) vT) and lambda_d must be alpha S / ln(10), each within 1e-9. The fitted off current must lie within a factor of 10 of the measured one. That factor admits ``pfet_01v8``, whose fitted current is an extrapolation 2.3 and 6.1 times the measured one, and refuses an off current edited to 1 A. ``reports/fit.md`` gives the table and links one plot per model, with the three sweeps at both temperatures on a log current axis, the source current solid, the drain current dashed and each fit drawn over its range.

.. list-table:: Fits in the sample run (``reports/fit.md``), tt, 1.8 V
   :header-rows: 1
   :widths: 22 8 10 10 10 10 15 15

   * - model
     - T (C)
     - n
     - S (mV/decade)
     - alpha (1/V)
     - lambda_d
     - off current, measured
     - off current, fitted
   * - nfet_01v8, 0.65/0.15
     - 25
     - 1.506
     - 89.1
     - 1.253
     - 0.0485
     - 113.1 fA
     - 113.6 fA
   * - nfet_01v8
     - 110
     - 1.505
     - 114.4
     - 1.040
     - 0.0517
     - 13.21 pA
     - 12.97 pA
   * - pfet_01v8_hvt, 1/0.15
     - 25
     - 1.323
     - 78.3
     - 1.123
     - 0.0382
     - 4.571 fA
     - 4.664 fA
   * - pfet_01v8_hvt
     - 110
     - 1.321
     - 100.5
     - 0.942
     - 0.0411
     - 11.81 pA
     - 11.45 pA

The off currents at 25 C agree with the planning measurement P9 of the design review, 113 fA for nfet_01v8 at W 0.65 and 4.6 fA of channel with 1.50 pA of n-well current for pfet_01v8_hvt at W 1. Three limits show in the sweeps. ``pfet_01v8`` is not in subthreshold at Vgs = 0, so its fitted off current is an extrapolation, 2.3 times the measured one at 25 C and 6.1 times at 110 C. One exponential fits the DIBL of most models poorly, with a largest residual of 9% to 21%, because the local exponent falls along the sweep (nfet_01v8 at 25 C, 2.18/V at 0.3 V and 0.89/V at 1.8 V), and the check figure from the shift lies 8% to 61% above lambda_d. The n-well current of ``pfet_01v8_hvt`` is 1.509 pA at both temperatures. ``tests/test_devices.py::test_a_fitted_swing_and_lambda_d_against_two_points_of_the_raw_sweep`` sets the fitted S and lambda_d of nfet_01v8 at 25 C against two-point figures read from the raw sweep, within 5%, and lambda_d lies 3.7% away.

lase predict
------------

``lase predict CELL... [--corner tt] [--report FILE]`` applies eqs. 21 to 23 of the domino paper to every stored state in which two off devices of one series stack carry current. The extracted netlist is evaluated at switch level from the state's inputs, with a latch's storage nodes started at the stored value, and the output levels must equal the store's. Nets joined by on devices form one node. A single off device between a high and a low node carries W J, a floating node between two off devices is a stack of two, and parallel off devices between the same two nodes act as one device of their summed width, as W_u = N W_LN does in eq. 22. A longer or branched path is not modelled. The stack current is W_u^alpha W_l^(1 - alpha) 10^(-lambda_d VDD (1 - alpha) / S) J with alpha = lambda_d / (1 + 2 lambda_d), where W_l is the device at the stack's source end and J is the fitted off current per micrometre of the stack's model at the state's temperature. The paper prints K as N times alpha, where eq. 22, from which it is defined, has N to the power alpha, and lase uses the power. A missing fit fails the command with the model's name, temperature and supply and the command that fits it, such as "no fit of sky130_fd_pr__pfet_01v8_hvt at 25 C and 1.65 V; run lase fit --corner tt --temp 25 --vdd 1.65 pfet_01v8_hvt", and no other model's fit stands in.

Where the store holds fits of one model at one temperature and supply at more than one geometry, ``lase predict`` and ``lase kitgap`` take the one at the geometry that ``lase fit`` chooses from the netlists of the cells in the store, so the sample's reports stay as they are after a fit at another geometry. When none is at that geometry the command fails, naming the geometries held, the one chosen and the command that fits it. Both commands therefore read the extracted netlist of every cell of the kit in the store.

The prediction is compared with the channel current of the rail at the stack's source end, VPWR for a PMOS stack and VGND for an NMOS stack (second review, case 2). The prediction sums every off path that reaches that rail, and a state with a path that the equations do not cover is listed with its reason in place of an error. The comparison is never gated.

.. list-table:: Stack prediction in the sample run (``reports/predict.md``), median error with the lowest and highest
   :header-rows: 1
   :widths: 16 12 36 36

   * - cell
     - states
     - 25 C
     - 110 C
   * - nor4_1
     - 6
     - +55.9%, +45.5% to +66.4%
     - +55.3%, +40.5% to +68.7%
   * - a2111oi_2
     - 13
     - +66.1%, +1.7% to +125.3%
     - +80.5%, +0.5% to +160.0%
   * - mux2i_1
     - 4
     - +1.2%, -91.9% to +4.9%
     - -3.9%, -15.9% to +2.2%
   * - dlxtp_1
     - 4, 3 modelled
     - +42.5%, -93.9% to +43.8%
     - -8.5%, -19.2% to -3.2%

The domino paper's Table 1 gives its CLIL subthreshold model, which rests on the same equations, errors of 0.03% to 0.32% against HSPICE. The NMOS stacks of a2111oi_2 and mux2i_1 without n-well current come within 2.3% at both temperatures, and every PMOS stack of ``pfet_01v8_hvt`` in nor4_1 and a2111oi_2 is over-predicted, by 40% to 160%. Eq. 21 leaves out the body effect of the upper device, whose source sits below VPWR while its n-well is at VPWR. The two states near -92% are NMOS stacks whose cell has an off ``pfet_01v8_hvt`` with its drain at a low node elsewhere (the select inverter of mux2i_1 with S high, and the latch with D, GATE and Q high), so that VGND also carries the n-well current, 1.5 pA in mux2i_1 and 4.36 pA in dlxtp_1. The report prints each state's n-well current beside the error for that reason. dlxtp_1's stack of ``nfet_01v8`` over ``special_nfet_01v8`` is not modelled, since eq. 21 takes one model.

Kit gap
-------

``lase kitgap [CELL...] [--corner tt] [--report FILE]`` sets the shipped tt 25 C leakage tables against the parts that lase measures, per device class, for the cells of the store. The channel part of a state is the current of the rail at the source end of its off devices times VDD, as ``lase predict`` reads it. A state serves a device class when every off device on a current path is of that one model, and it serves the n-well class when VPB's current times VDD is at least 90% of its total. The factor is the shipped value over our part, and a second factor sets the shipped value over the current that the fits predict for the same paths. ``--report`` writes ``reports/kit_gap.md`` with ``kit_gap.png`` beside it.

.. list-table:: Kit gap in the sample run (``reports/kit_gap.md``), shipped over ours
   :header-rows: 1
   :widths: 25 25 25 25

   * - part
     - cell medians
     - cells
     - planning runs (design review, P10)
   * - off ``pfet_01v8_hvt`` channel
     - 95.8 to 554
     - clkinv_8 95.8, a2111oi_2 163, nor4_1 191, mux2i_1 554
     - 96 to 1270
   * - off ``nfet_01v8`` channel
     - 1.21 to 9.96
     - mux2i_1 1.21, nor4_1 1.89, a2111oi_2 2.62, clkinv_8 9.96
     - 0.9 to 7.5
   * - n-well current
     - 0.282 to 1.25
     - smallest states nor4_1 0.0141, a2111oi_2 0.0159, clkinv_8 0.292
     - none held

The project's runs on the extracted netlists agree with the planning runs on the off hvt PMOS channel, which the tables hold at about a hundred to several hundred times the models' figure, and on the n-well current. Every cell has a state whose shipped value lies below its n-well part alone, nor4_1's all-high state at 0.0141 of it, so the tables cannot hold that current. The off NMOS channel reaches 9.96 in clkinv_8, beyond the planning range. clkinv_8's NMOS are 0.42 um wide where the fit's device is 0.65 um, and against the fits its factor is 4.1, so the fitted current per micrometre does not carry over between the two widths. The kit comparison's gate and its 30% bound are unchanged by this study.

Cache and runner
================

The runner in ``lase/spice.py`` starts ``ngspice -b deck.sp`` for each deck in a run folder of its own, ``build/cache/KEY/``. KEY is the SHA-256 of the deck text, the content of every file copied beside the deck, the content of every file that the deck includes, followed through nested includes, and the ngspice version line. A changed netlist or model file therefore changes the key. A deck names its netlist relative to its run folder, so a copy of the project in another place hits the same cache.

Each run gets ``OMP_NUM_THREADS=1`` and a ``HOME`` set to its run folder, so that no user ``.spiceinit`` is read, and ``SPICE_SCRIPTS`` is removed from its environment. Every deck starts its ``.control`` block with ``set num_threads=1``, and the runner refuses a deck that does not, naming it, before any deck of the command runs. ngspice 45 is built with OpenMP and sets two threads for its device loads unless the deck sets ``num_threads``, whatever ``OMP_NUM_THREADS`` holds, and the second thread spins while it waits. Forty decks of ``lase scale``, run eight at a time on the eight cores of the build machine, took 33 to 37 s of wall time and 247 to 287 s of user time with two threads each, and 3.5 s and 22 s with one. Decks run in parallel, one ngspice process each, at most as many at once as ``--jobs`` allows, by default the machine's cores. ``lase lvs`` runs netgen on one cell at a time. A run folder is used under the lock file ``build/cache/KEY.lock``, which is never replaced, so two commands that need the same deck at once, such as two ``lase leak`` runs whose cells use the same device models, simulate it once and share it.

A finished run writes ``done.json`` with the deck's name, the raw file's name, the plot count and the SHA-256 of the raw file. A run folder is read again without simulating only when its ``done.json`` parses, holds that hash, the raw file matches it, and the raw file passes the checks of a fresh run. Otherwise the runner prints one line naming the folder and the reason, such as "does not match the hash in done.json", removes the folder and runs the deck again, once. A corrupt entry is therefore rerun, never failed again and again, and a fresh run that fails still fails the command.

An interrupt, SIGTERM or the failure of any deck cancels the decks not yet started and stops the ngspice processes that are running, with SIGTERM and after 2 s SIGKILL, before the command exits. ngspice in batch mode ignores SIGINT, so the runner stops it itself. A second Ctrl-C or SIGTERM during this stop waits until it ends, and the first signal decides the exit status. ``lase extract`` runs Magic from threads through the same runner and stops its Magic runs the same way, and ``lase lvs`` stops netgen. A stopped run leaves no ``done.json``, so the next command runs it again.

.. list-table:: Failure rules
   :header-rows: 1
   :widths: 50 50

   * - event
     - result
   * - ngspice exits non-zero
     - the command fails with the deck and log paths
   * - the log holds an error, a fatal message or an aborted simulation
     - the command fails with the line, deck and log
   * - no raw file, or a plot count other than the deck's
     - the command fails with the deck and log paths
   * - a vector missing from a plot
     - the command fails naming the vector and plot
   * - a NaN or infinite value
     - the command fails naming the vector and plot

No value is filled in for a failed run. Raw files are read by lase's own reader, which reads every plot of a binary file and fails on a cut file, an ASCII file or a header line it cannot parse.

Sign-off and faults
===================

signoff is configured in ``signoff/lase.toml``, which includes the locked specification part ``signoff/lase.limits.toml``. The specification part holds the kind ``models``, the kit ``sky130hd`` and the corners ``tt_025C_1v80``, ``tt_110C_1v80`` and ``tt_085C_1v65``. The project file adds the library paths of each corner, lists the six seed cells, points the netlist key at ``build/extracted/{cell}.spice``, names the committed Liberty samples for the rebuilt check, and declares the faults. The shared lock also holds ``signoff/lase_sg13g2.limits.toml`` and ``signoff/lase_hdll.limits.toml``, the specification parts of the two kits of the second phase, and the project keeps equal copies of both. ``make test`` runs signoff from the project root with the virtual environment first on ``PATH``.

The last line that signoff prints is the verdict. Only ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that every failing item stands on the pending list.

.. list-table:: The signoff run
   :header-rows: 1
   :widths: 15 15 70

   * - check
     - status
     - items
   * - lock
     - pass
     - the three locked limits files are unchanged, and ``signoff/lase.limits.toml`` is included
   * - logic
     - pass
     - ebufn_2's Z and dlxtp_1's Q at the three corners
   * - liberty
     - open
     - the four cells left out by the kit comparison, at each of the three corners, all on the pending list
   * - arcs
     - pass
     - 32 items, the leakage and input capacitance of ebufn_2 and dlxtp_1 at the three corners
   * - rebuilt
     - pass
     - the three libraries under ``lib/`` equal those just built in ``build/lib/``
   * - faults
     - pass
     - 4 of 4 caught

The verdict was ``SIGNOFF OPEN``. For ebufn_2's state ``A&!TE_B`` at ``tt_025C_1v80`` signoff printed "Liberty gives 3.046 pW; all sources in ngspice give 16.01 pW at the configured gmin and 3.059 pW at 1e-15". Its run at 1e-15 S is 0.4% above the written value, and its run at the configured gmin shows the gmin contamination that the deck settings avoid. For ebufn_2's A at the same corner it printed "capacitance is 2.004 fF; charge over swing in ngspice is 2.003 to 2.005 fF". At the derived corner ``tt_085C_1v65`` it printed "Liberty gives 12.06 pW; all sources in ngspice give 22.95 pW at the configured gmin and 12.07 pW at 1e-15" for ``!A&!TE_B``, whose written value is interpolated, and "capacitance is 2.012 fF; charge over swing in ngspice is 2.011 to 2.012 fF" for A. signoff compares leakage and capacitance only within a factor of 1.35. The finer check of leakage is ``lase verify``. signoff does not measure ebufn_2's Z. Its written capacitance is checked by ``lase verify``, whose second simulation covers every written pin.

A fault's build never simulates. It edits a source or a built file, and rewrites Liberty from the results store where Liberty is involved.

.. list-table:: Faults
   :header-rows: 1
   :widths: 18 30 26 26

   * - fault
     - what is planted
     - planted by
     - caught by
   * - ``leakage_unit``
     - every Liberty leakage value written 1000 times too large
     - ``tests/faults/leakage_unit.patch`` applied to ``lase/liberty.py`` in a copy, then ``lase leak --from-store``
     - signoff ``arcs``, narrowed to ebufn_2's leakage items. In the signoff run it was caught with 3046 pW against 3.059 pW.
   * - ``nor4_1_nmos_length``
     - the first ``nfet_01v8`` of nor4_1's extracted netlist has its length doubled, from 0.15 to 0.3
     - ``tests/faults/nor4_1_nmos_length.py``
     - ``lase lvs``, which prints ``nor4_1: mismatch`` and exits with status 1. It was caught in the signoff run.
   * - ``swapped_when``
     - the ``when`` strings of each cell's lowest and highest leakage states exchanged by the Liberty writer
     - ``tests/faults/swapped_when.patch`` applied to ``lase/liberty.py`` in a copy, then ``lase leak --from-store``
     - ``lase verify``, which then prints "states miss 1%" and exits with status 1. It was caught in the signoff run.
   * - ``store_lock_on_replaced_file``
     - the results store's lock taken on ``leakage.csv``, the file that each commit replaces, instead of on ``.lock``
     - ``tests/faults/store_lock_on_replaced_file.patch`` applied to ``lase/store.py`` in a copy
     - ``tests/test_store.py::test_every_locked_write_of_two_processes_is_kept``, which then prints "rows kept" with fewer rows than were written. It was caught in the signoff run.

nor4_1's four NMOS are in parallel and its PMOS form the stack, so the length fault sits on one of the parallel NMOS. It is caught although nor4_1 is in no library, because ``lase lvs`` reads every extracted netlist. The swapped pair is caught because ``lase verify`` sets each state from the written ``when`` string, not from the writer's table. Its deck runs the states in bit order, so the copy's decks are those of the clean build and come from the cache.

Budgets
=======

The lase architecture plans the CPU time of each part of the flow, one core per ngspice run. The table sets each planned figure beside the benchmark run, ``make bench``, which writes the benchmark report. Its deck groups run two decks at once, as on the two cores of CI, and its commands run up to eight at once on the build machine. Every deck of the run loads only its netlist's model files (see Model files) and runs one thread (see Cache and runner).

.. list-table:: Planned and measured CPU time
   :header-rows: 1
   :widths: 40 20 40

   * - item
     - planned
     - benchmark run
   * - one leakage deck of a combinational seed cell, two temperatures and two gmin values
     - 7 s of model load with the whole tt section, 0.3 s with the netlist's files, and 1 s of states
     - 0.78 s on average, against 9.7 s with the whole tt section in the same run
   * - leakage of six cells, latch decks included
     - 60 s
     - 4.6 s (five combinational decks 3.9 s, two latch decks 0.7 s)
   * - capacitance, one transient deck per cell and pin
     - 210 s
     - 41.8 s for 19 decks
   * - second simulation
     - 150 s for one deck per cell and corner
     - 74.3 s for six cells at two corners, 14 state and 14 capacitance decks, eight at once; the capacitance decks alone 47.7 s two at once
   * - extraction and ``lase lvs`` of six cells
     - 20 s
     - 5.1 s
   * - round trip of the shipped tt library
     - 20 s
     - 40.6 s
   * - fits and the scale grid
     - 60 s
     - 88.6 s: ``lase fit`` 14.4 s, of which the decks of four models at two temperatures, one model load a deck, take 1.0 s, and ``lase scale`` of the six cells 74.2 s for 84 decks on both grids with their check points, eight at once
   * - sleep states, stack prediction and kit gap of six cells
     - not planned
     - ``lase minstate`` 5.7 s, ``lase predict`` 6.7 s, ``lase kitgap`` 7.3 s
   * - estimate of a design of at most 200 instances
     - 240 s
     - not built yet
   * - signoff run with its fault copies
     - 900 s
     - 89.8 s
   * - pip install with an empty HOME
     - 120 s
     - not timed by the benchmark
   * - whole CI, phase 1
     - about 1800 s
     - 982.6 s of CPU and 396.6 s of wall time for pytest on two workers, the sample build in a copy with an empty build folder, and the signoff run, without the pip install

The fits and the scale grid are over their shared plan by the plots of ``lase fit``. Its ngspice decks take 1.0 s, and most of its 14.4 s goes to drawing one plot per model with matplotlib. ``lase scale`` alone is within the plan. Its 84 decks are 35 leakage decks and 14 capacitance decks on the coarse grid and 35 leakage decks on the fine grid, of which the corner's 7 come from the cache. The round trip is over its plan because liberty-parser takes 13.9 s to parse the shipped library and the round trip parses it twice. ``lase minstate`` now reads its cells from the kit's CDL and cell table and checks every stored row through the store's reader. In a profile of it on the sample build, 4.2 s of wall time, the reader's checks took 1.1 s, the lookup of storage elements 1.0 s and the imports 2.4 s. The deck groups, whose work did not change, also ran about a third slower than in the benchmark before, so not every rise in the table comes from the change.

Special cases
=============

Three-state output
------------------

ebufn_2's Z floats when TE_B=1. The deck leaves Z open in every state and also holds it at 0 V and at VDD. The held values go to the results store, and the open one, with the floating level, goes to Liberty. The voltage at which a floating Z rests depends on temperature, so it is the current rule that finds it floating.

.. list-table:: ebufn_2 with TE_B=1 in the sample run
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - A
     - temperature
     - Z rests at
     - held at
     - current drawn
   * - 0
     - 25 C
     - 0.477 V
     - VDD
     - 0.17 pA
   * - 1
     - 25 C
     - 0.620 V
     - VDD
     - 0.02 pA
   * - 0
     - 110 C
     - 0.078 V
     - VDD
     - 31 pA
   * - 1
     - 110 C
     - 1.766 V
     - 0 V
     - 32 pA

At 110 C both rest voltages lie inside the 10% band of a rail, so a voltage rule alone would read them as driven. Every held current is far under 1 nA, while the enabled states drew 121 uA to 352 uA when held at the opposite rail.

Gate current
------------

``lase leak`` reports whether the loaded models produce any gate current. It biases each device model found in the extracted netlists fully on and fully off at the nominal temperature, at the width and length of its first use, reads ``igs``, ``igd``, ``igb``, ``igcs`` and ``igcd`` from the operating point, and writes them with the gate source's current to ``build/results/gate_current.csv``. In the gate current report of the sample run, ``build/results/gate_current.csv``, all of them and the gate source's current were zero for ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8_hvt`` and ``sky130_fd_pr__special_nfet_01v8``, on and off. The sky130 combined models produce no gate current, so gate leakage was not measured on sky130. The gate part of the power covers input sources all the same, for kits whose models have gate current.

Reset hazard
------------

ngspice's ``reset`` returns the temperature to 27 C, the models' nominal temperature, and drops an earlier ``option temp``. In a deck of its own on the same machine, a2111oi_2 with A1=0, A2=1, B1=1, C1=1 and D1=0 took 0.1347 pA from VGND at 25 C before a ``reset`` and 0.1412 pA after it, the value at 27 C. The leakage deck runs no ``reset``. ``lase verify``, which runs ``reset`` before each ``op``, sets the temperature again after each ``reset`` and records the temperature of each ``op`` with a thermometer element. A ``.nodeset`` and the deck's ``.option gmin`` survive ``reset``.

Conditions outside the kit
--------------------------

``lase leak``, ``lase fit`` and ``lase scale`` run at a temperature or supply outside the span of the shipped corners, as long as the temperature lies within the model temperature range, although no shipped table covers their figures there. The command then prints one note on standard error after its files are written, such as "110 C is outside the conditions of the shipped corners of sky130_fd_sc_hd, which span -40 C to 100 C and 1.28 V to 1.95 V." The same sentence goes into the files below.

.. list-table:: Where the note is written
   :header-rows: 1
   :widths: 25 75

   * - command
     - files
   * - ``lase leak``
     - the first comment of each fragment and library of a corner outside the span
   * - ``lase fit``
     - ``reports/fit.md``, after the sentence that names the run
   * - ``lase scale``
     - the first comment of the derived corner's fragments and library, and ``reports/scale_CORNER.md``

The Liberty writer adds the note to the first comment of any library whose name begins with a kit's name and whose ``nom_temperature`` or ``nom_voltage`` lies outside that kit's span. ``lase merge`` and ``make liberty-samples`` therefore keep it. The kit comparison report of ``lase leak`` covers only the nominal corner, which lies inside the span, and carries no note. The sample run's corner ``tt_110C_1v80`` lies outside the span, so its library and fragments carry the note, while ``tt_025C_1v80`` and ``tt_085C_1v65`` lie inside it.

A temperature outside the record's model temperature range is refused in one line before any deck runs, such as ``lase fit: 400 C is outside the model temperature range of sky130_fd_sc_hd, -40 C to 125 C``. ``lase leak`` checks every ``--temp`` value after its cells are found. ``lase scale`` checks every temperature of the coarse grid, which holds the fine grid and the check points, so that ``--temp 121`` is refused because its grid reaches 130 C, and ``--temp 120`` is taken.

Latch
-----

The cell table ``cells/sky130_fd_sc_hd.toml`` lists storage elements and their storage nodes only. dlxtp_1's entry gives its kind, ``latch``, its ``enable`` GATE, its ``data_in`` D, its ``output`` Q, and its storage nodes ``a_560_47#`` and ``a_713_21#``, the names in the extracted netlist. The first node rests at Q's level and the second at its complement. ``lase leak`` refuses an entry whose pins are not the cell's inputs and output, or whose nodes the netlist does not hold. A cell without an entry is refused when its group in the shipped nominal Liberty holds a ``latch``, ``ff`` or ``statetable`` group, and ``lase verify`` refuses a written cell with a ``latch`` group that the table does not list.

A latch cannot be swept through its hold states by ``alter`` and ``op``, because each ``op`` starts afresh, nor by a DC sweep, in which the solver loses the stored 1. Each stored value therefore gets a deck of its own, with ``.nodeset`` on the two storage nodes, which every ``op`` of the run starts from. The deck of a stored value sweeps the three states that hold it: GATE=0 with D=0 and D=1, and GATE=1 with D equal to the stored value. Q is read in every state, and a state whose Q is not at the stored value fails the command. A ``.nodeset`` holds for every analysis of a run, so the capacitance decks and the second simulation also take one deck per stored value.

In the sample run every one of dlxtp_1's 12 states at 25 C and 110 C found Q within 1 mV of its rail. ``tests/test_leakage_spice.py::test_latch_with_its_nodeset_reversed_holds_the_other_value_and_fails_the_run`` swaps the two nodes, finds Q at the other rail in every hold state, and sees the command fail.
