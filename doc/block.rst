Block of every row cell
=======================

The block ``kodal_block`` places every row cell of the library beside kit cells with OpenROAD-flow-scripts on
the sky130hd platform, so that you can see each cell powered, tapped, clocked and timed in a real flow. It is
also the flow that the synthesised kodal twin will use. Today the flow stops after clock tree synthesis,
because the router cannot reach some of the cells' pins (see `Routing`_), and the ``routed`` check of
``signoff`` stays open.

The design
----------

``python -m kodal.block`` writes the gate-level netlist ``build/block/kodal_block.v`` from the library's cell
list (``kodal.netlist.CELLS``), so a cell added to the library joins the block by itself. The block is a
dual-rail pipeline of three ranks.

.. list-table::
   :header-rows: 1

   * - rank
     - instances
     - inputs
     - outputs
   * - launch
     - one flip-flop for each input pair of the widest gate (three today), kodal_dff_1 and kodal_dffs_1 in turn
     - ports ``in0`` to ``in2`` with their ``_n`` complements
     - the gates' inputs
   * - gates
     - one instance of each gate, each on its own rotation of the launch pairs
     - launch Q and Q_N
     - the capture rank
   * - capture
     - one flip-flop for each gate, the kinds in turn from the other end
     - the gate's Y and Y_N
     - ports ``out0`` to ``out3`` with their ``_n`` complements

Every kodal output drives a kodal input or a top-level port, because the floorplan step removes instances
whose outputs drive nothing (R2). SET_B of every kodal_dffs_1 comes from port ``set_b`` through the kit cell
sky130_fd_sc_hd__buf_2, which shares the rows with the kodal cells. CLK of every cell comes from port ``clk``
through the clock tree.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - in0 to in2, in0_n to in2_n
     - input
     - data pairs, valid while CLK is high
   * - set_b
     - input
     - loads 1 into every kodal_dffs_1 at the CLK fall while low
   * - clk
     - input
     - clock, 5 ns period
   * - out0 to out3, out0_n to out3_n
     - output
     - the captured gate outputs, shown while CLK is high

The generator stops with a message and writes nothing when it is given an unknown cell, a cell whose LEF has a
signal pin that it does not connect, or when a cell's LEF or GDS file or the Liberty file is missing.

Running the flow
----------------

``make block`` runs the whole chain into ``build/``, and ``make`` includes it.

.. list-table::
   :header-rows: 1

   * - step
     - output
   * - ``python -m kodal.block``
     - ``build/block/kodal_block.v``
   * - ``python -m kodal.flow`` on ``lib/kodal_tt.lib``
     - ``build/block/kodal_tt_edges.lib``, the timing view that the flow reads
   * - OpenROAD-flow-scripts with ``flow/block/config.mk``, up to ``cts``
     - ``build/flow/results/sky130hd/kodal_block/base/4_cts.odb``, log in ``build/block/flow.log``
   * - ``flow/block/report.tcl`` in OpenROAD
     - ``build/block/report.txt`` (rows, instances, nets, rails) and ``build/block/timing.json``

The flow starts from the committed LEF and Liberty, which ``signoff`` requires to equal the rebuilt ones, so it
runs without waiting for characterisation. It reads the cells' GDS from ``build/gds``. The flow's own
``make lvs`` is not used. ``signoff`` makes the block's LVS once the block is routed.

Results
-------

On eight cores ``make block`` at commit c9cf408 took 53 s of wall time and 46 s of processor time, placement
and clock tree synthesis included.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 66.70 by 59.84 um
   * - core
     - 55.66 by 48.96 um, nine double rows
   * - instances
     - 11 kodal cells, 54 taps, 1 buffer on SET_B, 3 clock buffers and 1 clock load cell
   * - design area after clock tree synthesis
     - 1109 um2, 41% of the core
   * - wire length after detailed placement (half perimeter)
     - 656.8 um
   * - farthest point of a kodal cell from a tap in its row
     - 13.8 um

Routed wire length, the routed area and the block's DRC and LVS wait for routing.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - setting
     - purpose
   * - ``SYNTH_NETLIST_FILES``
     - reads the generated netlist without synthesis
   * - ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS``, ``ADDITIONAL_LIBS``
     - the kodal site and cells, their layouts and the edge-arc timing view
   * - ``ADDITIONAL_SITES = kodal_dbl``
     - makes double rows beside the platform's single rows, for the 5.44 um kodal cells
   * - ``DIE_AREA``, ``CORE_AREA``
     - a core two tap gaps wide and nine double rows high, whose bottom edge is a VGND rail
   * - ``TAPCELL_TCL = flow/block/tapcell.tcl``
     - tap columns in every single row at the same x, every 60 sites (27.6 um)
   * - ``PRE_PDN_TCL``, ``POST_PDN_TCL``
     - take the double rows out while ``pdngen`` lays the rails, and put them back
   * - ``PRE_FLOORPLAN_TCL = flow/block/keep.tcl``
     - marks every net of a kodal data pin and the SET_B buffer as not to be touched
   * - ``DONT_BUFFER_PORTS = 1``
     - keeps port buffers off the kodal pairs
   * - ``PLACE_DENSITY = 0.55``
     - leaves room between the wide kodal cells for the tap columns
   * - ``OR_SEED = 1``
     - fixes the placer's seed

The constraints in ``flow/block/constraint.sdc`` clock the block at 5 ns. Inputs arrive 1.0 ns after the CLK
rise, as from a kodal cell, and outputs are sampled by the next block at the CLK fall.

How the flow handles each hazard
--------------------------------

Each hazard below was seen with the committed views and the platform as installed, and each has a check of the
flow's database in ``tests/test_block.py``. The check runs on ``build/block/report.txt`` after every
``make block``, and planted cases in ``tests/cases/block/`` show that it catches the fault.

Power grid
   ``pdngen`` takes each met1 followpin's net from its row's orientation. A double row is one row to it, so it
   lays VPWR where a kodal cell has VGND. ``rows_off.tcl`` removes the double rows before ``pdngen`` and
   ``rows_on.tcl`` restores them, so the single rows alone set the rails. ``check_rails`` compares the rail at
   every instance's edges, and at a kodal cell's middle, with the supply that belongs there. A run of the
   same flow without the two hooks gave 40 such faults, for example VPWR at y = 21.76 um on the top edge of
   capture0.

Taps
   kodal cells carry no well ties, so every diffusion must lie within 15 um of a tap (LU.2, LU.3). The
   platform staggers its taps by 14 um between rows, which leaves no gap wider than 13.8 um in a double row, and
   a run with the platform's ``tapcell.tcl`` stopped in detailed placement (DPL-0036). ``tapcell.tcl`` of the
   block puts a tap in every single row at the same x, 60 sites apart, which leaves gaps of 27.14 um. The widest
   cell, kodal_dffs_1 (23.00 um), fits, and no point of a gap lies more than 13.8 um from a tap centre.
   The same columns serve the round register, whose bit rows are at least 44 um wide (R16). ``check_taps``
   measures, for each kodal cell and each of its two rows, the farthest point from a tap centre, against 15 um.

Clock
   The committed Liberty gives every kodal output a function of CLK with a combinational arc from CLK, which is
   true of the cells. OpenSTA then carries the clock through every kodal cell, and clock tree synthesis treats
   data nets as clock nets. A run with the committed Liberty stopped in clock tree synthesis, which tried to
   take gate3_oai21_1/B1 off the data net l2 (ODB-0372). ``python -m kodal.flow`` writes a timing view in which
   each arc from CLK is split into a ``rising_edge`` arc with the rise tables and a ``falling_edge`` arc with the
   fall tables, and every table keeps its values. The clock then ends at each CLK pin, every path starts at the
   CLK rise of the cell that launches it and closes at the capturing flip-flop's CLK fall (R15).
   ``check_clock`` traces the clock tree from the port and requires it to reach every kodal CLK pin and no kodal
   data pin, ``check_data_nets`` finds any kit cell on a kodal data net, and ``check_timing`` requires every
   setup path into a kodal flip-flop to start at a flip-flop or a data port at the CLK rise and to close at the
   CLK fall. The committed Liberty is unchanged, and ``tests/test_timing_chain.py`` still times its eight-gate
   chain through the combinational arcs.

Routing
-------

Global routing stops at pin access. OpenROAD's router reaches a li1 pin only through an mcon, and each kodal
cell runs its own met1 tracks over most of its li1 pins, so some pins have no place for the mcon's met1 pad.
``tests/test_pin_access.py`` runs the router's pin access on every cell in four orientations at three offsets
and lists the result as a miss. The router names these pins.

.. list-table::
   :header-rows: 1

   * - cell
     - pins without an access point
   * - kodal_nand2_1
     - A, A_N, B_N, CLK
   * - kodal_nor2_1
     - the same places as kodal_nand2_1 under its own names
   * - kodal_aoi21_1
     - A1, A1_N, A2_N, CLK
   * - kodal_oai21_1
     - the same places as kodal_aoi21_1 under its own names
   * - kodal_dff_1
     - D, D_N, CLK, Q
   * - kodal_dffs_1
     - D, D_N, SET_B, CLK, Q

The fix lies in the cells. Each of these pins needs a place on the kit's pin grid where the met1 and met2 pads
of a via clear the cell's own metal. The row items ``kodal:routed`` and ``plan:layout:pin_access`` on
``signoff/pending`` stay open until then. When the pins are reachable, set ``BLOCK_STAGE = finish`` in the
``Makefile``, and ``[routed]`` in ``signoff/kodal.toml`` already names the final database and GDS.

Gate-level simulation
---------------------

``tests/test_block_simulation.py`` simulates the generated netlist in Icarus Verilog with the cells' Verilog
models and the kit's buffer model, over 40 cycles of inputs drawn with seed 1, and compares every output with a
reference model in the test. It compiles with ``-gspecify``, so the outputs fall after the CLK fall and the
capture rank samples the values of the cycle before. It checks every high phase from the third on (the first
two hold unknown values), that every output pair is complementary while CLK is high, and that every output is
0 while CLK is low.
