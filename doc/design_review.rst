Design review
=============

This table follows every finding of the design review of the kodal plan through to the test or run that covers
it. A finding whose part is not built yet names the build step that adds it, and its rows stand on
``signoff/pending`` until then.

Findings R1 to R12
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sky130hd power grid lays VPWR rails where kodal_dbl rows and tap cells have VGND.
     - Blocks the mission
     - A PRE_PDN hook removes the kodal_dbl rows and a POST_PDN hook restores them.
     - ``flow/block/rows_off.tcl`` and ``rows_on.tcl`` in the block's flow, and ``check_rails`` in
       ``tests/test_block.py``, which compares the rail at every instance's edges and every kodal cell's middle
       with the supply that belongs there on each ``make block`` (doc/block.rst). The ``routed`` check's LVS of the
       routed block.
   * - R2
     - The floorplan step removes unused instances, so the routed check misses row cells.
     - Blocks the mission
     - Every extra instance drives a top-level output port.
     - ``kodal.block`` connects every kodal output to a kodal input or a port, and ``tests/test_block.py`` checks
       that the written netlist and the placed block hold every row cell. The ``routed`` check, whose items
       ``uses/CELL`` show every row cell in use as now drawn.
   * - R3
     - Side-by-side state tracks of unequal span differ by 6% to 23% in rail capacitance.
     - Breaks a requirement
     - Full-height shielded met2 tracks in the slice. In every cell the li1 and met1 stubs of X and X_N are mirror
       images.
     - The mirrored stubs are drawn in kodal_nand2_1 now. The slice rows and their unit test come with build
       step 8 (``kodal:spec:slice_*``).
   * - R4
     - Full constraint tables need 3 to 5 core-hours per run of three corners.
     - Breaks a requirement
     - Two-slew constraint tables from a six-step bisection, sessions split by arc group, characterisation beside
       the OpenROAD runs.
     - The CI stage times in doc/characterisation.rst, recorded by each step that adds cells, and CI's time limit.
   * - R5
     - A rising-edge RTL mapped onto a falling-edge flip-flop puts inverters on CLK.
     - Blocks the kodal twin
     - The single-rail view shows the kodal flip-flops as rising-edge flip-flops, with a free inverter and buffer.
     - Build step 9, the expansion test with an inverter on CLK and the twin's gate-level simulation.
   * - R6
     - C1 sized at ss leaves the output stage short of 0.9 VDD at ff.
     - Breaks a requirement
     - Every cell is sized on its extracted netlist at tt, ss and ff. C1 of kodal_nand2_1 is two fingers of
       0.62 um at L = 2.47 um. Each gate
       output and each flip-flop's Q and Q_N now come from a sense stage, whose high-threshold pfet pulls up
       with nothing to fight it once the rail has fallen by about a threshold, so the stage switches on a small
       swing and C1 stays small. The margin is taken by trials on a copy of the stage as drawn (doc/balance.rst).
       In the two-core CI run of commit 86bd6ad kodal_nand2_1's margins were 390.5, 328.7 and 434.5 mV at tt, ss
       and ff, kodal_aoi21_1's 454.9, 375.2 and 512.1 mV, and the least of kodal_dff_1 and of kodal_dffs_1 269.5 and
       269.4 mV, both at ss.
     - The locked row ``nand2_1_swing_margin`` and the other cells' at every corner, printed by the balance bench,
       and the ``logic`` check at ff.
   * - R7
     - Layout faults break LVS, so ``signoff extract`` fails in the fault's build.
     - Breaks a requirement
     - A layout fault's build regenerates only the patched cell's GDS.
     - The ``faults`` check. The CLKB fault (``tests/faults/dff_clkb_cut.patch``) rebuilds only kodal_dff_1's GDS
       and the A1 rail fault (``tests/faults/aoi21_a1_rails.patch``) only kodal_aoi21_1's, and ``logic`` catches
       each. The contact fault comes with build step 6.
   * - R8
     - The round register powers up null and stays null.
     - Breaks a requirement
     - kodal_dffs_1 with a synchronous set, and a power-up bench without initial conditions.
     - kodal_dffs_1 exists, and its set loads a 1 from a null D at tt, ss and ff at schematic level. The rows
       ``powerup``, ``slice_null_cycles`` and ``twin_null_cycles`` come with build steps 8 and 9.
   * - R9
     - The handoff race would be judged at tt only, and a bare error count is refused.
     - Breaks a requirement
     - An errors row at every corner and a margin row with 30 mismatch samples at each corner. The bench's gate
       takes its inputs from kodal flip-flops, and a project row counts wrong or late captures in every mismatch
       sample.
     - The locked rows ``handoff_errors`` (tt, ss, ff) and ``handoff_margin`` (30 mismatch samples at each of tt,
       ss and ff), and the row ``handoff_errors_mismatch`` of ``signoff/kodal.toml``, from
       ``benches/handoff.sp``. In the two-core CI run of commit 86bd6ad every capture was right in every sample, and
       the least margins were 95.9, 224.9 and 43.2 ps (doc/handoff.rst). The register's own path comes with the slice.
   * - R10
     - On its own site, ``signoff`` lays no kit tap and no kit neighbour.
     - Breaks a requirement
     - ``library.tap`` and ``library.abuts`` name the kit's tap, nand2_1, dfxtp_1 and fill_1 in
       ``signoff/kodal.toml``.
     - The ``abutment`` and ``drc`` checks, whose rows hold the kit's cells beside kodal_nand2_1.
   * - R11
     - The output stage at ss is slow at heavy loads.
     - Degrades a figure
     - The load index ends where the output still meets the clock phase at ss, and Liberty states it as
       ``max_capacitance``.
     - The ``arcs`` check at the tables' grid points, and the datasheets of build step 7.
   * - R12
     - A larger swing makes the energy follow the discharged capacitance.
     - Breaks a requirement
     - Every gate's tree is its decision tree with a mirror image on the other rails, each inner node precharged
       with the rails. In every vector an inner node and its mirror join opposite rails, so each vector discharges
       one rail, TS and one node of each pair, which ``kodal/gates.py`` checks by counting nodes and device
       terminals. Each output comes from a sense stage, and C1 is sized for the swing margin of each tree.
     - The locked rows ``CELL_ned``, ``CELL_nsd`` and ``CELL_swing_margin`` of kodal_nand2_1, kodal_nor2_1,
       kodal_aoi21_1 and kodal_oai21_1 at tt, ss and ff, from the balance bench (doc/balance.rst), the planted
       doubled-load fault, which must fail ``nand2_1_ned``, and the unit tests of the balance check in
       ``tests/test_gates.py``. The flip-flops' rows run in the same bench. kodal_dff_1's pass, and kodal_dffs_1's
       stand on ``signoff/pending``.

Findings R13 to R17
-------------------

One reviewer read the changed plan after the first three cells and reported five more findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Yosys's ``dfflibmap`` has no synchronous-set type, so the kodal twin turns SET_B into a mux on D, a gate
       input without a complement that the dual-rail expansion refuses.
     - Blocks the mission
     - Legalise the registers to ``$_SDFF_PN1_`` before abc and map that type onto kodal_dffs_1 with techmap.
     - Build step 9, a test that every kodal_dffs_1 of the twin has SET_B on its pin and that no gate reads SET_B.
       Pending as ``kodal:spec:twin_*``.
   * - R14
     - Measured costs put the core library's CI run far past 120 core-minutes on two cores.
     - Blocks the mission
     - Targets derived from 120 core-minutes: characterisation at most 1.0 core-minute for each cell and corner, a
       balance cycle ten times cheaper, a three-cell CI run of at most 20 minutes on two cores, and every stage
       timed on two cores by each step that adds cells or runs.
     - The stage table and the forecast in doc/characterisation.rst, made on a clean clone pinned to two cores.
       Where a target is missed, it stands on ``signoff/pending`` with its figure.
   * - R15
     - In a domino chain a gate's inputs rise after the edge that starts its evaluation, so a setup to CLK rising
       fails on that edge and passes on the next one even where capture fails.
     - Breaks a requirement
     - No setup of a gate input to CLK rising. Paths close at the capturing flip-flop's sampling fall, or at a
       check of the gate input against the CLK fall that ends its evaluation.
     - The Liberty of every gate has no setup_rising arc, only a hold to the CLK fall, and
       ``tests/test_timing_chain.py`` closes a chain at the flip-flop's sampling fall and checks that no gate input
       ends a setup path. In the block's flow, ``check_timing`` in ``tests/test_block.py`` requires every setup
       path into a kodal flip-flop to start at a kodal cell's CLK rise or a data port and to close at the CLK
       fall. With the sense stages a gate's own evaluation arc from the CLK rise can be the longest path into a
       flip-flop, so a path may start at a gate.
   * - R16
     - A bit row of the round register is at least 44 um wide, so kit taps at its ends leave devices more than
       15 um from a tap (LU.2, LU.3).
     - Breaks a requirement
     - Tap pairs between cells at most 28 um apart, at the same x in every row, or well ties inside the cells. The
       routed block's tap scheme must serve the slice too.
     - The block's tap columns, 60 sites apart at the same x in every row (doc/block.rst), and ``check_taps`` in
       ``tests/test_block.py``, which holds every point of a kodal cell within 15 um of a tap centre in both its
       rows. Magic's full rules in the ``routed`` check judge the routed block. The slice's DRC waits for build
       step 8 (``kodal:spec:slice_*``).
   * - R17
     - A flip-flop, an AOI22, a NAND2 and the setup do not fit into the 2.5 ns high phase at ss by sizing alone.
     - Degrades a figure
     - A clocked sense stage drives every gate output and the flip-flops' Q and Q_N (doc/plan_changes.rst). The
       variants that were run, with their speed at ss against NED and swing margin, are in doc/balance.rst. A
       kodal_dff_1 to kodal_aoi21_1 to kodal_nand2_1 to kodal_dff_1 path, which stands in for the register's until
       kodal_aoi22_1 exists, captured right at ss and 100 C at 5 ns with 50% duty in 30 of 30 mismatch samples on the
       extracted cells of commit 5bca8dd, so the duty cycle was left at 50%. At ss and -40 C it goes wrong at 5 ns.
     - The handoff bench with the register's own path once the slice exists, and the pending row
       ``plan:speed:ss_200mhz`` until the register's own path is measured at 200 MHz at ss.

Cases of the second review
--------------------------

A second reading of the plan gave six cases. Each line says what was run and what became of the case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Case
     - Outcome
   * - 1
     - A flip-flop that drives another flip-flop directly precharges its outputs before the second one samples.
     - Fixed. A schematic run of a gate into two flip-flops in series showed the second one capturing 00 in every
       cycle at tt, ss and ff with stage 2 precharged on CLK. Stage 2 now precharges through series pfets on CLK
       and CLKD, so its outputs fall when a gate's do, and the handoff bench has a direct flip-flop to flip-flop
       path under both handoff rows.
   * - 2
     - With only CLK arcs in Liberty, static timing restarts the delay at every gate of a domino chain.
     - Fixed in kodal_nand2_1. Its Liberty function includes CLK, and every input has an arc to the output it
       raises, so timing propagates through a chain (see doc/characterisation.rst).
   * - 3
     - The round register alternates between 1111 and 0000 whatever the key.
     - Not built yet. The slice and RTL must compute next[i] = !(rot[i] & K[i+1]). Pending as
       ``review:case3:round_function``.
   * - 4
     - N2 turns on one inverter delay before N1 turns off, while the inputs may still be valid.
     - Wrong for kodal_nand2_1 as sized. A schematic run, whose deck and figures were not kept, showed that the
       overlap moves the discharged rail and the cycle energy only slightly at tt, ss and ff, and that driving N2
       from a NOR of CLK and CLKD removed the overlap at a higher energy for each cycle, so N2 stays on CLKB. The
       balance bench releases its inputs 0.5 ns after CLK falls, so the overlap is part of every cycle that it
       measures, and the NED and NSD rows pass with it.
   * - 5
     - Unequal pin capacitance of X and X_N lets the driving cell's energy reveal the data.
     - Measured, not yet equal. The balance bench adds VDD times the charge that each rising input source delivers
       to its cycle's energy, and the NED and NSD rows of the gates pass with it. Each pin of a pair drives the same
       number of equal gates in every gate. In the mirrored trees a pair's poly lines differ in length, and the tt
       Liberty gives the two pins of A in kodal_nand2_1 and of A1 in kodal_aoi21_1 unequal capacitance (doc/balance.rst,
       Pairs in extraction). The layout balance test lists these pairs as misses, and ``plan:layout:input_pairs`` stands on
       ``signoff/pending``.
   * - 6
     - No row checks that the register runs at 200 MHz at ss.
     - Handled in the handoff bench, which runs at a 5 ns period with 50% duty at every corner. The power-up bench
       and the register's own path are not built yet and must use the same clock. Pending as
       ``review:case6:ss_speed``.

Hazards of the block's flow
---------------------------

Routing the block of every row cell through OpenROAD-flow-scripts showed these hazards of the platform and of
the cells. doc/block.rst describes each one and its handling.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Hazard
     - Handling
     - Covered by
   * - ``pdngen`` lays VPWR where a double row has VGND (R1)
     - The double rows leave the database while ``pdngen`` runs.
     - ``check_rails`` in ``tests/test_block.py`` on every ``make block``, and the ``routed`` check's LVS.
   * - The platform's staggered taps leave no gap for a kodal flip-flop, and kodal cells carry no well ties
     - Tap columns at the same x in every row, 60 sites apart.
     - ``check_taps`` in ``tests/test_block.py``, and Magic's full rules in the ``routed`` check.
   * - The clock passes through every kodal cell in OpenSTA, so clock tree synthesis takes data nets for clock
       nets (R15)
     - The flow reads a Liberty view whose arcs from CLK are edge arcs.
     - ``check_clock``, ``check_data_nets`` and ``check_timing`` in ``tests/test_block.py``, and
       ``tests/test_timing_chain.py`` on the committed Liberty.
   * - The floorplan removes instances whose outputs drive nothing (R2)
     - Every kodal output drives a kodal input or a port.
     - The ``routed`` check's ``uses/CELL`` items.
   * - The router finds no place for an mcon on most kodal pins
     - Each pin has a place for the router's via, and the LEF pin holds all metal wired to it.
     - ``tests/test_pin_access.py``, and the routed block.
   * - met4 straps drop via stacks whose met2 pads meet the met2 that crosses a kodal cell's middle rail
     - met4 straps over the tap columns only.
     - The ``routed`` check's DRC.
   * - Two gates meeting bottom to bottom bring their foot met2 0.06 um apart
     - The foot met2 keeps 0.07 um from the cell's edge.
     - The ``routed`` check's DRC, where double rows of both orientations meet.

Faults found in the built cells
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Fault
     - Outcome
   * - Gate arcs were timed from a DC point where TS is empty, and running input arcs were up to a third slower.
     - Fixed. Gate runs start after a clock cycle, and the running rows hold each arc within 5%.
   * - The balance bench drove a flip-flop's D pair from ideal sources released early, which cut stage 1's sampling
       short at ss.
     - Fixed. A kodal_dff_1 and a kodal_nand2_1 each drive a copy of the flip-flop, and rows hold each copy.
   * - The sense stages pulled up through standard-threshold pfets, which the plan does not allow.
     - Fixed. They pull up through high-threshold pfets, with a longer C1 in the gates to keep their speed at ss.
   * - Input arcs assumed the other pairs valid before the CLK rise, so OpenSTA met the stand-in path at ss
       where it failed.
     - Fixed. Tables keep the slower of that and all pairs arriving together, as the path bench checks.
