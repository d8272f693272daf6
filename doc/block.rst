Block of every row cell
=======================

The block ``kodal_block`` places and routes every row cell of the library beside kit cells with
OpenROAD-flow-scripts on the sky130hd platform, so that you can see each cell powered, tapped, clocked, timed and
routed in a real flow. ``signoff``'s ``routed`` check then runs the kit's DRC (KLayout's deck and Magic's full
rules) and LVS on the block's GDS. The same flow will carry the synthesised kodal twin.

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
     - one flip-flop for each gate input pair (ten today), kodal_dff_1 and kodal_dffs_1 in turn
     - ports ``in0`` to ``in9``, each with its ``_n`` complement
     - one gate input pair each
   * - gates
     - one instance of each gate
     - launch Q and Q_N
     - the capture rank
   * - capture
     - one flip-flop for each gate, the kinds in turn from the other end
     - the gate's Y and Y_N
     - ports ``out0`` to ``out3`` with their ``_n`` complements

Each launch flip-flop drives one input pair, whose pin may take at most half the least ``max_capacitance`` of a
flip-flop output in the Liberty file, which leaves the other half to the wire. Every gate thus sees independent
inputs. An earlier netlist, in which each launch flip-flop fed two or three gates across the block, took its wires
past that limit. Every kodal output drives a kodal input or a top-level port, because the floorplan step removes
instances whose outputs drive nothing (R2). SET_B of every kodal_dffs_1 comes from port
``set_b`` through the kit cell sky130_fd_sc_hd__buf_2, which shares the rows with the kodal cells. CLK of
every cell comes from port ``clk`` through the clock tree.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - in0 to in9, in0_n to in9_n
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
signal pin that it does not connect, a gate pin without a capacitance in the Liberty file or heavier than the
load budget, or when a cell's LEF or GDS file or the Liberty file is missing.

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
   * - OpenROAD-flow-scripts with ``flow/block/config.mk``, to ``finish``
     - ``build/flow/results/sky130hd/kodal_block/base/6_final.odb`` and ``6_final.gds``, log in
       ``build/block/flow.log``
   * - ``flow/block/report.tcl`` in OpenROAD on the final database
     - ``build/block/report.txt`` (rows, instances, nets, rails) and ``build/block/timing.json``

The flow starts from the committed LEF and Liberty, which ``signoff`` requires to equal the rebuilt ones, so it
runs without waiting for characterisation. It reads the cells' GDS from ``build/gds``. The flow's own
``make lvs`` is not used. ``signoff run`` makes the block's DRC and LVS in its ``routed`` check, on the database
and GDS that ``[routed]`` in ``signoff/kodal.toml`` names.

Results
-------

The routed block passes the ``routed`` check: every row cell in use as now drawn, KLayout's deck, Magic's full
rules and LVS. ``make`` writes this table from the flow's metrics and the database report of the block that it
routes, so it always gives the block of the committed views.

.. include:: generated/block.rst

The hold slack is the capture race between a gate's return to zero and the capturing flip-flop. OpenSTA times it
with the SDC's 0.1 ns clock uncertainty. With the sense stages the race closes. In the block of commit 9c504fc the
worst hold path ends at capture0/D_N, and in the CI run of commit e3757a4, with the output inverters, the hold slack
was -0.047 ns at capture1/D. The handoff bench measures the same race in
ngspice (doc/handoff.rst).

Antennas
~~~~~~~~

With the sense stages and kodal_dffs_1's gating, global routing took the pair from launch6 to B1 and B1_N of
gate2_aoi21_1 over met4, past the side-area antenna ratio of 400 of those pins' single 0.063 um2 gates. The platform's repair stopped the flow there (ODB-0373), because it cannot add a diode to the kept
kodal nets, and a diode on one rail alone would load it more than its complement. The flow therefore skips the
platform's repair after global routing and runs ``flow/block/antennas.tcl`` instead. The hook reads the
violating nets from ``check_antennas``, adds the complement of every kodal input on them, gives each of those
inputs a sky130_fd_sc_hd__diode_2 beside its instance, legalises the diodes, routes the changed nets again and
stops the flow if a violation is left. ``check_data_nets`` accepts kit diodes on a kodal net only where the net's
complement carries as many, and its tests plant a diode on one rail in either order. On commit 9c504fc the hook
found 2 violating nets and added 2 diodes, and detailed routing ended with no antenna violation.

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
     - a core two tap gaps and two insets wide and twelve double rows high, whose bottom edge is a VGND rail
   * - ``TAPCELL_TCL = flow/block/tapcell.tcl``
     - tap columns in every single row at the same x, every 60 sites (``KODAL_TAP_PITCH``, 27.6 um) from 2 sites
       in from the row's ends (``KODAL_TAP_INSET``), each tap flanked by fill cells of 2 sites
       (``KODAL_TAP_FILL``)
   * - ``PDN_TCL = flow/block/pdn.tcl``
     - met1 rails on every single row, met4 straps centred on the tap columns, VSS and VDD in turn, and met5
       straps as the platform's
   * - ``PRE_PDN_TCL``, ``POST_PDN_TCL``
     - take the double rows out while ``pdngen`` lays the rails, and put them back
   * - ``PRE_FLOORPLAN_TCL = flow/block/keep.tcl``
     - marks every net of a kodal pin but CLK as not to be touched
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

Each hazard below was seen in a run of this flow with the committed views and the platform as installed. Each
has a check of the flow's database in ``tests/test_block.py``, which runs on ``build/block/report.txt`` after
every ``make block``, or is caught by the ``routed`` check. Planted cases in ``tests/cases/block/`` show that
each database check catches its fault.

Power grid
   ``pdngen`` takes each met1 followpin's net from its row's orientation. A double row is one row to it, so it
   lays VPWR where a kodal cell has VGND. ``rows_off.tcl`` removes the double rows before ``pdngen`` and
   ``rows_on.tcl`` restores them, so the single rows alone set the rails. ``check_rails`` compares the rail at
   every instance's edges, and at a kodal cell's middle, with the supply that belongs there. Without the two
   hooks the flow lays such faults on the kodal cells (R1).

Straps over kodal cells
   The platform lays met4 straps every 27.14 um wherever they fall. Each strap drops a via stack onto every
   rail it crosses, with met2 and met3 pads 1.6 um wide. On a kodal cell's middle rail such a pad came closer to
   the met2 that crosses from the cell's lower row to its upper one than met2.2 allows, and the ``routed``
   check's DRC found it. ``pdn.tcl`` centres the met4 straps on the tap columns, VSS and VDD in turn, and
   ``tapcell.tcl`` flanks each tap with fill cells, so that the pads land on the tap and the fills alone. Three
   earlier tries failed in the ``routed`` check. Straps 0.8 um off the tap columns, from an offset that
   ``pdngen`` takes to the strap's centre, met the met2 of the kodal cells beside them. Placement blockages
   beside the taps in place of the fill cells left gaps that no fill cell filled, and Magic found nwell spacing
   faults there. A VDD strap that ``pdngen`` laid half way between two columns, over kodal cells, left both
   clock leaf nets joined to VDD in LVS.

Taps
   kodal cells carry no well ties, so every diffusion must lie within 15 um of a tap (LU.2, LU.3). A run with
   the platform's ``tapcell.tcl``, whose taps are staggered between rows, stopped in detailed placement
   (DPL-0036), because no gap of a double row was wide enough for a kodal flip-flop. ``tapcell.tcl`` of the
   block puts a tap in every single row at the same x, 60 sites apart, which leaves gaps of 27.14 um. The
   widest cell, kodal_dffs_1 (22.54 um), fits. In the block of commit 9c504fc ``check_taps`` found no point of
   a kodal cell farther than 13.8 um from a tap centre.
   The same columns serve the round register, whose bit rows are at least 44 um wide (R16). ``check_taps``
   measures, for each kodal cell and each of its two rows, the farthest point from a tap centre, against 15 um.
   Magic's full rules in the ``routed`` check judge the real distances.

Clock
   The committed Liberty gives every kodal output a function of CLK with a combinational arc from CLK, which is
   true of the cells. OpenSTA then carries the clock through every kodal cell, and clock tree synthesis treats
   data nets as clock nets. A run with the committed Liberty stopped in clock tree synthesis, which tried to
   take gate3_oai21_1/B1 off the data net l2 (ODB-0372). ``python -m kodal.flow`` writes a timing view in which
   each arc from CLK is split into a ``rising_edge`` arc with the rise tables and a ``falling_edge`` arc with the
   fall tables, and every table keeps its values. The clock then ends at each CLK pin, and every path starts at
   the CLK rise of the cell that launches it and closes at the capturing flip-flop's CLK fall (R15).
   ``check_clock`` traces the clock tree from the port and requires it to reach every kodal CLK pin and no kodal
   data pin, ``check_data_nets`` finds any kit cell on a kodal data net, and ``check_timing`` requires every
   setup path into a kodal flip-flop to start at a kodal cell or a data port at the CLK rise and to close at the
   CLK fall. A gate may start such a path at its own CLK rise, since with the sense stages its evaluation arc can be
   longer than the path through its inputs. The committed Liberty is unchanged, and ``tests/test_timing_chain.py``
   still times its eight-gate chain through the combinational arcs.

Buffers
   ``keep.tcl`` marks every net of a kodal pin but CLK as not to be touched, so repair never buffers one rail
   of a pair, and timing-driven placement cannot remove the buffer on SET_B, whose output net is marked too.
   The buffer itself stays unmarked: a run with it marked left its supply pins unconnected after
   ``global_connect``, and the ``routed`` check's LVS found them open.

What routing asked of the cells
-------------------------------

The router reaches a li1 pin only through an mcon, and each kodal cell runs its own met1 tracks over most of its
li1. In the first run, OpenROAD's pin access found no place for the mcon's pad (DRT-0073). Run again with each
failing pin left unconnected in turn, it named pins of all six cells, every CLK among them. The cells now give
each pin a place for the router's via, and
``tests/test_pin_access.py`` runs the router's pin access on every cell in four orientations at three offsets.
``tests/cases/pin_access/kodal_probe_1.lef`` holds a pin under an obstruction, which the same test must name.

.. list-table::
   :header-rows: 1

   * - pins
     - what the cell draws for the router
   * - gate inputs
     - li1 from the gate pad up above the top track, at a point of the kit's grid or a half track where the top
       track is kept free for the via, and kept free at the mirror image of that point too
   * - CLK of the gates
     - li1 from NCB's pad up above the top track of the upper row and along to the kit's grid
   * - D and D_N of the flip-flops
     - li1 up above the top track, with the vias' met2 kept free of the crossings
   * - Q and Q_N
     - a li1 tab at the top of each output drain, mirror images, beside the end of the track on the output's pad
   * - every signal pin
     - the LEF pin holds all li1, met1 and met2 wired to it, so a CLK or SET_B with its own met1 is reached there

Three faults that only the block's DRC showed are fixed in the cells and the flow as well.

* In one run the router drew an mcon that overlapped the cell's own mcon beside a flip-flop's CLK pin, which
  the LEF does not show. The flip-flops' CLK is now reached on its own met1, which the LEF pin holds.
* Double rows alternate in orientation, so two kodal cells meet bottom to bottom. The gates' met2 run along the
  foot lay 0.03 um from the cell's edge and came 0.06 um from its neighbour's. It now lies 0.07 um in, as the
  flip-flops' did.
* The met4 straps' via stacks, described under `How the flow handles each hazard`_.

The top track that the input vias keep free was track 4, where TB ran. TA and TB now run on tracks 2 and 0, and
the extracted rails of kodal_nand2_1 and kodal_aoi21_1 differ by more than before. doc/balance.rst gives the
figures.

Gate-level simulation
---------------------

``tests/test_block_simulation.py`` simulates the generated netlist in Icarus Verilog with the cells' Verilog
models and the kit's buffer model, over 40 cycles of inputs drawn with seed 1, and compares every output with a
reference model in the test. It compiles with ``-gspecify``, so the outputs fall after the CLK fall and the
capture rank samples the values of the cycle before. It checks every high phase from the third on (the first
two hold unknown values), that every output pair is complementary while CLK is high, and that every output is
0 while CLK is low.
