Characterisation
================

This guide tells you how the kodal cells are characterised, how the clocked gates are written in Liberty, and how
you run the characteriser and the Verilog generator.

What you get
------------

``kodal.characterise`` simulates each cell in ngspice and writes one Liberty file for each corner, holding every
cell that you list. ``kodal.verilog`` then writes one Verilog model for each cell from the tt Liberty.

.. list-table::
   :header-rows: 1

   * - file
     - written by
     - contents
   * - ``build/lib/kodal_tt.lib``
     - ``kodal.characterise --corner tt``
     - library ``kodal_tt``, process tt, 1.80 V, 25 C
   * - ``build/lib/kodal_ss.lib``
     - ``kodal.characterise --corner ss``
     - library ``kodal_ss``, process ss, 1.60 V, 100 C
   * - ``build/lib/kodal_ff.lib``
     - ``kodal.characterise --corner ff``
     - library ``kodal_ff``, process ff, 1.95 V, -40 C
   * - ``build/verilog/CELL.v``
     - ``kodal.verilog``
     - functional model with a specify block copied from the tt Liberty

The committed views in ``lib/`` and ``verilog/`` are copies of these files, made by ``make views``.

kodal_ss.lib holds the slow process at 100 C. At 1.6 V the SKY130 devices are slower cold than hot, so
kodal_ss.lib does not bound the timing at 1.6 V below 100 C, and no library of kodal covers that range. The
stand-in path of doc/balance.rst captures right at a 5 ns period at ss and 100 C and goes wrong at ss and -40 C.

The simulated netlist is the one that ``signoff extract`` writes to ``build/extracted/CELL.spice``, so the tables
carry the wiring capacitance that ``signoff`` simulates. The device models are sections tt, ss and ff of
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, the same ones that ``signoff`` loads.

How a clocked gate is written in Liberty
----------------------------------------

A kodal gate is a combinational cell whose output functions include CLK. While CLK is low both outputs are low, and
while CLK is high the outputs follow the function tree. The functions are not written out a second time. ``kodal/gates.py``
walks each gate's tree at switch level and writes, for each output, the sum of the input products that join TS to
the rail whose sense stage drives it. For kodal_nand2_1 they are these.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - A, A_N, B, B_N
     - input
     -
   * - CLK
     - input, ``clock : true``
     -
   * - Y
     - output
     - ``CLK & (B_N | (A_N & B))``
   * - Y_N
     - output
     - ``CLK & A & B``
   * - VPWR, VGND, VPB, VNB
     - pg_pin
     - primary_power, primary_ground, nwell, pwell

With both pairs valid, Y is !(A & B) and Y_N is A & B. The tree of Y is not strict, though. MBN joins TA to TS, so
with B_N high Y rises during evaluation whatever A holds. The function says so, because the ``signoff`` logic check
also walks states in which a pair is still null.

Each cell has the following groups.

.. list-table::
   :header-rows: 1

   * - arc
     - timing_type and sense
     - tables
     - meaning
   * - CLK to each output
     - combinational, positive_unate
     - cell_rise, rise_transition, cell_fall, fall_transition
     - the rise is the evaluation, with valid inputs already there, and the fall is the precharge
   * - each input to each output it can raise
     - combinational, positive_unate
     - cell_rise, rise_transition
     - an input that arrives during evaluation, in a domino chain that evaluates in one phase
   * - each input to CLK
     - hold_falling
     - rise_constraint, fall_constraint
     - how long after the CLK fall a pair must still stand
   * - each output
     - internal_power related to CLK
     - rise_power, fall_power
     - energy of the evaluation and of the precharge
   * - the cell
     - cell_leakage_power and leakage_power
     - one value for each state
     - leakage with CLK low and both pairs valid

An input never makes an output fall, so the input arcs have no fall tables.

OpenSTA reads the gate as an ordinary combinational cell with a clock pin and a hold check on its inputs, so static
timing propagates through a chain of gates from the clock to the last output. Yosys reads the functions and treats
the cell as logic. ``signoff`` evaluates the functions against the transistors through every legal input sequence,
using the configured ``legal`` and ``precharge`` expressions. It cannot reach the hold arcs of a combinational
function, so it notes them as not simulated, and the unit tests compare one hold figure with a separate ngspice run.

A gate has no setup to CLK. In a domino chain a gate's inputs rise after the CLK rise that starts its evaluation,
so a setup to that rise would fail on it and pass on the next one even where the capture fails. Paths through gates
close at the capturing flip-flop's sampling fall instead, and ``tests/test_timing_chain.py`` checks that OpenSTA
ends a chain of kodal_nand2_1 there and at no gate input.

The hold is stated against the CLK fall, not the rise. Once the gate has evaluated, a pair that swaps at any time
before the gate precharges can flip its latch, because the tree then joins the held rail to the shared node and
TS, and the node precharged on the other side lifts the discharged rail. A hold to the CLK rise would therefore
span the whole high phase and depend on the clock period. Against the CLK fall it is a property of the cell. In a
chain the inputs only fall to 00 after their driving gates precharge, which comes later than this hold.

How a flip-flop is written in Liberty
-------------------------------------

kodal_dff_1 and kodal_dffs_1 have two DyCML stages. Stage 1 evaluates one inverter delay after the CLK fall, and so
samples the D pair at that edge. Stage 2 evaluates at the CLK rise, so Q and Q_N show the sampled value while CLK is
high. While CLK is low both outputs are low, as a gate's are. In kodal_dffs_1, a low SET_B at the sampling edge
makes stage 1 store 1 whatever D holds.

Liberty has no storage element that shows its value only while the clock is high, so the cell holds an ``ff``
group that samples on the CLK fall, and the output functions gate its state with CLK.

.. list-table::
   :header-rows: 1

   * - pin or group
     - kodal_dff_1
     - kodal_dffs_1
   * - ``ff (IQ, IQN)``
     - ``clocked_on : "!CLK"``, ``next_state : "D"``
     - ``clocked_on : "!CLK"``, ``next_state : "D | !SET_B"``
   * - D, D_N
     - input, with setup and hold
     - input, with setup and hold
   * - SET_B
     -
     - input, with setup and hold
   * - CLK
     - input, ``clock : true``
     - input, ``clock : true``
   * - Q
     - ``CLK & IQ``
     - ``CLK & IQ``
   * - Q_N
     - ``CLK & IQN``
     - ``CLK & IQN``

A null D pair at the sampling edge gives Q = Q_N = 0 in the next high phase. The ``ff`` group cannot say so, and
``signoff`` never drives a null pair into the flip-flops, because their ``legal`` expression allows only valid
pairs.

.. list-table::
   :header-rows: 1

   * - arc
     - timing_type and sense
     - tables
     - meaning
   * - CLK to Q and to Q_N
     - combinational, positive_unate
     - cell_rise, rise_transition, cell_fall, fall_transition
     - the rise is the clock-to-output delay at the CLK rise, and the fall comes two inverter delays after the CLK
       fall
   * - D, D_N and SET_B to CLK
     - setup_falling
     - rise_constraint, fall_constraint
     - how late before (or after) the CLK fall the input may still switch and be stored
   * - D, D_N and SET_B to CLK
     - hold_falling
     - rise_constraint, fall_constraint
     - how long after the CLK fall the input must still stand
   * - Q and Q_N
     - internal_power related to CLK
     - rise_power, fall_power
     - energy of the CLK rise and of the CLK fall
   * - the cell
     - cell_leakage_power
     - one value
     - mean leakage with CLK low over the valid input vectors

The clock-to-output arcs are combinational, because the output follows CLK as well as the stored value. OpenSTA
reads them as it reads a gate's, and checks the D pins against the CLK fall. The setups are negative, since stage 1
samples one inverter delay after the fall.

A flip-flop has no DC state that holds its value. With CLK low the rails of stage 1 drift, and with CLK high the low
rail of stage 2 drifts upwards. The characteriser therefore runs each valid input vector into the low phase,
records every net, and takes the DC operating point nearest that state, as ``signoff`` does when it compares
leakage. The library gives the mean as cell_leakage_power and no leakage_power states, since their figures hang on
how far the rails have drifted. The draw of a stopped clock grows as the rails drift, so do not read the figure as
that draw.

The logic check needs two settings for each flip-flop in the ``signoff`` configuration.

.. list-table::
   :header-rows: 1

   * - key
     - value
     - why
   * - ``legal``
     - ``"D ^ D_N"``
     - the pair is always valid, so it switches only as a pair
   * - ``precharge``
     - ``"CLK"``
     - stage 1 precharges while CLK is high, and only then may the pair switch

With these, ``signoff`` switches the D pair only while CLK is high. It would still switch SET_B while CLK is low,
which no ``legal`` or ``precharge`` expression can prevent. One switch of SET_B after the hold leaves the sample
alone, but two switches in one low phase leave both outputs low at the next CLK rise. kodal_dffs_1 therefore also
takes a list of ``vectors``, in which the D pair and SET_B switch only while CLK is high, and which stores 0 and 1
through D and 1 through SET_B with either level of D.

``signoff`` cannot simulate the setup and hold of a flip-flop whose value shows only after the next clock edge, so
it notes them as not simulated, and the unit tests compare a setup with a separate ngspice run.

The hold of D in the table below is stated for a swap of the pair. A driving gate's output only falls to 00 within
that time, which the flip-flop tolerates once stage 1 has latched, but static timing cannot
tell a fall to 00 from a swap. It therefore reports a hold on every gate-to-flip-flop path that the circuit does
not need. The handoff bench, not static timing, judges that race.

Flip-flop figures
-----------------

``make`` writes this table from the libraries that it builds, and ``signoff`` compares it with the committed copy in
``doc/generated``, so it always restates the committed ``lib/kodal_tt.lib``, ``kodal_ss.lib`` and ``kodal_ff.lib``.
The setup and hold are the most demanding entries of their tables, the greatest over both pins of the pair, and the
delays from CLK are the middle entries.

.. include:: generated/flip_flops.rst

In kodal_dffs_1, D and D_N reach the data devices of stage 1 through an inverter and a NAND gate each, so a rise
of D takes two gate delays longer to arrive and a fall leaves later. Its setup of D is therefore later than
kodal_dff_1's at every corner, and its hold earlier.

These figures describe a pair that swaps. A pair that falls to null after the CLK fall, as a gate's output does, is
another event, which they do not cover.

Tables and indices
------------------

Delays are taken at 50% of the supply on both pins. Slews are taken between 20% and 80% and the input ramps are
straight, so a slew of 0.12 ns is a ramp of 0.2 ns from rail to rail. The header of each library states these
thresholds.

.. list-table::
   :header-rows: 1

   * - template
     - index_1
     - index_2
   * - ``delay_5x5``
     - input slew: 0.02, 0.05, 0.12, 0.28, 0.65 ns
     - output load: 0.0005, 0.0015, 0.003, 0.005, 0.008 pF
   * - ``energy_5x5``
     - input slew, as above
     - output load, as above
   * - ``constraint_2x2``
     - CLK slew: 0.05, 0.28 ns
     - input slew: 0.05, 0.28 ns

Both outputs carry the load of the table point. The last load is the ``max_capacitance`` of Y and Y_N. It was set
where the evaluation from CLK at ss, with the sharpest clock edge, still stayed inside the 2.5 ns phase of a
200 MHz clock, in the committed ss library of commit e67e491, whose gates drove their outputs through inverters.
The sense stages evaluate sooner, so the limit now leaves part of the phase unused. Heavier loads are for the _2 and
_4 drives.

How each figure is measured
---------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - delay
     - the longest over the side states that run at the point, each from the running state below, because a delay
       must hold for the slowest state that the arc allows; an input arc runs each side state twice, with the other
       valid pairs there before the CLK rise and with them rising together with the pin; every side state runs at
       the five probe points, and elsewhere the states that were slowest at one of them
   * - slew
     - the slew of that same slowest state
   * - rise_power, fall_power
     - supply energy over the evaluation or the precharge, less the standing current over the same window and less
       half the load's C V\ :sup:`2`, as a mean over the side states that run at every point
   * - capacitance
     - charge delivered by the pin's source over a 0.05 ns ramp, over the swing; rise_capacitance is the mean of a
       rise in precharge and a rise during evaluation, fall_capacitance of a fall in precharge
   * - leakage_power
     - DC power from all sources with CLK low, for each valid input vector; cell_leakage_power is their mean
   * - hold
     - earliest time after the CLK fall at which the pair can swap with the gate keeping the old value until it
       precharges
   * - flip-flop setup
     - latest time before the CLK fall at which the input can switch, with the flip-flop showing the new value at
       the next CLK rise
   * - flip-flop hold
     - earliest time after the CLK fall at which the input can switch, with the flip-flop showing the old value at
       the next CLK rise

A gate's delay, energy and hold runs start from the state of a running gate. Before its own edges, each run puts
the gate through one clock cycle. CLK is high for 2.5 ns and then low for 4 ns, and the inputs hold a valid vector
until 0.3 ns before the start of the run's first CLK edge, when they take the run's own levels. In that cycle each
pair that the run starts null holds its true pin high.

The cycle is there because TS, the tail node of the tree, has no precharge. While the gate precharges, valid inputs
join TS to a precharged rail, and TS charges towards VDD less an nfet threshold. At the next CLK rise N1 joins TS to
C1, which spends part of its charge there before a late input arrives, so the rail falls more slowly. A run from a
DC operating point starts with TS empty, which a running gate never is, and its input arcs came out up to a third
too fast. Inputs held through the whole low phase give TS the most charge that a clock of 200 MHz or slower allows.
A longer low phase adds a little more. In a probe on the extracted kodal_nand2_1 of commit ead8854, whose deck was
not kept, a 20 ns period made the arc from B 1.5% slower than a 5 ns period at tt and 3.1% slower at ss.

An input arc also runs with the other valid pairs low through the CLK rise, rising together with the measured pin
at the same moment and slew. In a block every pair of a gate comes from flip-flops or gates on the same clock, so
it arrives during the evaluation. The tree then starts the evaluation with those pairs null, and the arc is slower
than with them valid early. It is slowest when they arrive together with the pin, since all pairs then make one
event. The table keeps the slower of the two runs. An arc from A of kodal_nand2_1, or from A1 or A2 of
kodal_aoi21_1, therefore carries the delay of all pairs arriving at once. It overstates the arc where the B pair
came earlier, but static timing adds each arc to its own pin's arrival and cannot tell the two cases apart.

``signoff``'s ``arcs`` check times each input arc from a DC operating point with the other pairs valid before the
CLK rise, so it finds many input arcs off their tables. Those items stand on ``signoff/pending`` with a reason that
starts with 'tool:', and the ``running`` bench below stands in for them.

For a hold, the gate has evaluated the old value before the CLK fall, and it works when its
high output falls through half the supply no earlier than it does with no swap, less 5 ps or 5% of that precharge
delay, and the other output stays under half the supply. Each limit is a bisection of six steps inside a bracket
from -0.5 to +0.5 ns about the clock edge, on a 15.6 ps step. Where that does not bracket the limit, the bracket
widens once to -1.5 to +1.5 ns and is halved two more times, so that it ends on an 11.7 ps step, no coarser than
the first bracket's. Where the gate works at both ends of the wider bracket, the limit lies beyond it and the demanding end,
-1.5 ns, is written; B and B_N have such holds, since a swap of B after evaluation cannot overcome the latch. Where
the gate fails at both ends, or works only on the wrong side, the run stops with an error. The rise_constraint of a pin is the swap in which that pin rises, so the
rise_constraint of A and the fall_constraint of A_N come from the same runs. Of the side states in which the swap
changes the outputs, the most demanding limit is written.

Only the first point of a constraint table is searched from the bracket about the clock edge. The others start
from a narrow bracket about a limit already found, and halve it down to the same 15.6 ps step.

.. list-table::
   :header-rows: 1

   * - table point
     - starts from
     - half width
   * - first edge, first point
     - the bracket about the clock edge
     - 0.5, 1.5 or 3 ns
   * - first edge, one slew moved
     - the first point's limit
     - 125 ps
   * - first edge, both slews moved
     - the sum of the two neighbours less the first point
     - 31 ps
   * - second edge, first point
     - the first edge's limit at that point
     - 125 ps
   * - second edge, other points
     - the first edge's limit at that point, moved as far as the two edges' first points lie apart
     - 31 ps

Where the cell works, or fails, at both ends of a narrow bracket, the bracket moves by its own width towards the
limit, up to three times, and then the full search follows. The wider brackets are halved down to the narrow
brackets' step or finer, so that a full search and a guided one end on steps of the same size. Each search takes
the run with nothing switching from a store that the searches of one session share, since it does not depend on
the input's slew.

A flip-flop works when, at the next CLK rise, the output of the value that it should store passes half the supply
no later than it does with nothing switching, plus 5 ps or 5% of that delay, ends above 90% of the supply, and the
other output stays under half the supply. The same bisection finds its limits, but a flip-flop cannot work at both
ends of the wider bracket, so that is an error too. For a clock-to-output delay, every sampled state is run at the
CLK rise and every valid state at the next CLK fall, and the slowest of each is written. A flip-flop's runs hold CLK
low for 4 ns, longer than the low phase of a 200 MHz clock, so that a slow stage 1 at ss has settled when the CLK
rise shows its value. The characteriser checks that every CLK edge of these runs comes where it was due.

Running it
----------

You run one corner at a time. The pool of ngspice sessions takes its size from ``--jobs``, which defaults to the
core count, so give a smaller number when CI shares the machine.

.. code-block:: sh

   python3 -m kodal.characterise --corner tt --netlist build/extracted/kodal_nand2_1.spice --out build/lib --jobs 4 kodal_nand2_1
   python3 -m kodal.verilog --lib build/lib/kodal_tt.lib --out build/verilog kodal_nand2_1

``--netlist`` may hold ``{cell}``, and defaults to ``build/extracted/{cell}.spice``. The area is the width read from
``lef/{cell}.lef`` times the cell height of 5.44 um. Before the LEF exists, you give the width yourself with
``--width kodal_nand2_1=UM``. To develop on the schematic before the layout exists, you pass
``--netlist cdl/{cell}.cdl``.

Each run prints the group, the corner and the time it took. The work is split into one ngspice session for each
group of arcs.

.. list-table::
   :header-rows: 1

   * - group
     - session folder
     - figures
   * - clock
     - ``build/characterise/CORNER/CELL/clock``
     - delays and slews from CLK, and the energy tables, in one session for each output of a flip-flop
   * - input
     - ``.../input_PIN``
     - delays and slews from one input
   * - constraints
     - ``.../constraints_PIN``
     - hold of one pair of a gate, or setup and hold of one pair or of SET_B of a flip-flop
   * - pins
     - ``.../pins``
     - pin capacitances and leakage

Each session loads the models once and then runs its transients by altering the PWL sources and load capacitors.
It includes the files of the corner's section of ``sky130.lib.spice`` one by one, as ``signoff`` does, instead of
calling the section through ``.lib``, which reads every model of the kit. A session runs ngspice in pipe mode,
so that the bisection can choose each next run from the last one. Every run folder holds a ``.spiceinit`` with
``set num_threads=1``, the deck ``cell.sp`` and the session log ``session.log``.

The truncation error sets the time step at the edges, and 0.25 ns bounds it between them. Delay, slew and energy
runs take the tolerances of ``signoff``'s own runs: gear integration, ``reltol = 1e-3``, ``chgtol = 1e-16`` and
``trtol = 0.15``. Constraint sessions take ``trtol = 1``, which allows larger steps at the edges, since each of
their runs gives only a pass or a fail. Each charge comes from a 1 pF capacitor that a current-controlled current
source fills with the source's current, so energies and capacitances do not depend on the step.

When something is wrong
-----------------------

The characteriser stops with a message and a non-zero exit code when the netlist is missing, when a device has a
model that the kit does not provide, when a measure fails or prints nan, when ngspice aborts a run, when a CLK edge
of a flip-flop's run is missing or late, or when a bisection finds no bracket. The message names the session log to read. The library is written to a temporary file
and renamed only when every group has finished, so a failed run leaves no partial file in ``--out``.

Verilog model
-------------

The model has its ports in the order of every view, with the supplies inside ``ifdef USE_POWER_PINS``. Two
continuous assigns carry the Liberty functions, so the model gives 00 during precharge as Liberty does. A
flip-flop's model also holds a register IQ that takes the next state at ``negedge CLK``, and its assigns are
``Q = CLK & IQ`` and ``Q_N = CLK & ~IQ``. The specify block copies these entries from the tt Liberty.

.. list-table::
   :header-rows: 1

   * - specify entry
     - copied from
   * - ``(CLK => Y) = (rise, fall)``
     - the middle entry of cell_rise and of cell_fall
   * - ``(A_N => Y) = delay``
     - the middle entry of cell_rise
   * - ``$hold(negedge CLK, posedge A, limit)``
     - the greatest entry of the rise_constraint table of hold_falling
   * - ``$hold(negedge CLK, negedge A, limit)``
     - the greatest entry of the fall_constraint table of hold_falling
   * - ``$setup(posedge D, negedge CLK, limit)``
     - the greatest entry of the rise_constraint table of setup_falling

A gate has no ``$setup`` entry, since its Liberty has no setup arc. ``tests/test_verilog.py`` checks that each of
these equals its entry, and that a gate's model holds only ``$hold`` checks.

Checking the tables on a running gate
-------------------------------------

The ``running`` bench of ``signoff/kodal.toml`` (``kodal/running.py``) measures every arc of each gate that
raises an output as the gate runs in a block, and compares it with its entry in ``lib/kodal_CORNER.lib``. One deck
for each gate holds an instance for each arc and side state, all on one clock of 5 ns with 50% duty and 0.12 ns
edges. In the first cycle each instance holds a valid vector until 2 ns after the CLK fall. Its own levels then
come, and a late input rises 1 ns after the next CLK rise. Each input arc runs twice for each side state, once
with the other valid pairs there before the CLK rise and once with them low through the CLK rise and rising
together with the late input. Each output carries 3 fF, so the entry read is the one at 0.12 ns and 0.003 pF. The
slowest run of each arc counts.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``CELL_PIN_OUTPUT_ps``
     - the arc's delay in the running gate, in ps
   * - ``CELL_PIN_OUTPUT_error``
     - how far that delay lies from the table entry beyond 2 ps, as a share of the entry
   * - ``CELL_PIN_OUTPUT_together_ps``, ``CELL_PIN_OUTPUT_together_error``
     - the same over the runs with the other pairs rising together with the pin
   * - ``CELL_arcs_error``
     - the largest error over the cell's arcs

The rows ``running_CELL_arcs`` hold the largest error of each gate to 5%, at tt, ss and ff. Three rows hold single
arcs. ``running_nand2_1_b_y_n`` holds the arc from B to Y_N of kodal_nand2_1, and
``running_nand2_1_b_y_n_together`` and ``running_aoi21_1_b1_n_y_together`` hold that arc and the arc from B1_N to Y
of kodal_aoi21_1 with the other pairs rising together. ``tests/test_running.py`` checks the error just inside and
just past 5% and at the 2 ps allowance, the choice of the slowest state and of the worst arc in either order, the
previous vector of each run, the second run of each input arc and its waves, and that a missing cell, arc, table
point or library, a garbled library and a missing corner each stop the bench.

Checking static timing on a path
--------------------------------

The ``path`` bench (``kodal/path.py``) asks whether a period that OpenSTA meets on the committed Liberty is one at
which the cells work. It times the stand-in path of the round register, a kodal_aoi21_1 and a kodal_nand2_1
between flip-flops, as shown below.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - inputs
     - outputs
   * - ``launch_a1``, ``launch_a2``, ``launch_b1``, ``launch_a``
     - kodal_dff_1
     - D pairs from ideal sources
     - A1, A2, B1 and A pairs
   * - ``first``
     - kodal_aoi21_1
     - A1, A2 and B1 pairs
     - Y to ``y1``, Y_N to ``y1_n``
   * - ``second``
     - kodal_nand2_1
     - A pair, B from ``y1``, B_N from ``y1_n``
     - Y to ``y2``, Y_N to ``y2_n``
   * - ``capture``
     - kodal_dff_1
     - D from ``y2_n``, D_N from ``y2``
     - Q and Q_N, 3 fF each

OpenSTA reads ``lib/kodal_CORNER.lib`` and times the setup of D and D_N to the CLK fall at a 5 ns period, with a
clock transition of 0.12 ns. The path starts at a CLK rise and closes at the next CLK fall, so the shortest period
that it meets is 5 ns less twice the smaller slack, rounded up to 10 ps. A second OpenSTA run checks that it meets
that period. ngspice then runs the extracted path on an ideal clock of that period with 50% duty and 0.12 ns
edges. The launching pairs switch 0.3 ns after a CLK rise, so the next fall samples them. After a warm-up vector
every one of the 16 launch vectors runs twice, once right after its complement. A capture is right when the right
rail of ``y2_n`` and ``y2`` rose within a period of the launch, and the capturing flip-flop then shows the
launched value above half the supply with its other output below it, 0.15 ns before the CLK fall.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``period_ns``
     - the shortest period that OpenSTA meets
   * - ``sta_arrival_ns``
     - OpenSTA's later arrival at D or D_N after the CLK rise
   * - ``arrival_ns``
     - the latest rise of the capturing pair after its launching CLK rise in ngspice
   * - ``wrong_captures``
     - the captures that were not right

The next table restates what the bench printed in the two-core CI run of commit 86bd6ad. ``make`` writes it from the
record of that run in ``reports/spec_figures.txt``, as doc/balance.rst describes.

.. include:: generated/path.rst

The row ``path_wrong_captures`` allows no wrong capture at ss, and ``path_wrong_captures_fast`` allows none at tt
and ff. The Liberty bounds a period only through the capturing flip-flop's setup, and gives CLK no minimum pulse
width. At ff the setup alone lets OpenSTA meet a period at which the path captures wrong values, so
``path_wrong_captures_fast`` stands on ``signoff/pending``. ``tests/test_path.py`` checks the expected value, the
launch order, the reading of OpenSTA's report with a slack of either sign, the shortest period at and just past a
step, the tighter pin in either order, that OpenSTA meets the shortest period on kodal_ss.lib and misses it 10 ps
shorter, the judging of a capture at half the supply and of a rail that rose late or never, the latest arrival in
either order, and that a missing pin, a garbled report or library, a missing OpenSTA, a missing library and a
missing corner each stop the bench.

Tests
-----

``tests/test_characterise.py`` checks the reading of ngspice output, the choice of the slowest side state and the
bisection with a stub simulator, for the gate and for the flip-flop. The tests marked ``slow`` run ngspice on decks
of their own. They compare CLK to Y after a 5 ns clock cycle at a middle table point with the Liberty value within
5%, and CLK to Q at the rise and at the fall within 10%. The others check that the gate keeps its value with A swapping just after its stated hold
and loses it just before, and that kodal_dff_1 stores D switching just before its stated setup and not just after
it. Without ngspice they check that a gate's Liberty carries only hold_falling arcs and a flip-flop's setup_falling
and hold_falling, that a gate's constraint session runs the hold search alone, and that a setup search of a gate is
refused.

With a stub simulator they also check the guided search (a limit inside the narrow bracket in four runs, one just
past either end after one move, and a far one through the full search to the plain bisection's value), the order of
the guesses, the shared runs with nothing switching, and the pruning of side states: two states that are slowest on
different edges are both kept in either order, a state a hair under the 1 ps tie adds nothing and one just over it
is kept, and the energy is the kept states' mean. An input arc's second run holds the other valid pair low through
the CLK rise and raises it with the pin, and the table keeps the slower run in either order. A state that is slowest
only between the probe points is not run there, and a test that asks for its delay stands as a listed miss. Two slow
tests compare a guided search with a plain bisection of the same arc in ngspice, for kodal_nand2_1's hold of A and
kodal_dff_1's setup of D. ``tests/test_models.py`` checks that the written-out model section simulates exactly as
the ``.lib`` call at tt, ss and ff, and that a missing library, section or file stops the run.

The tests read the committed views in ``lib/`` and ``verilog/``. To test views that you have just built elsewhere,
set ``KODAL_VIEWS`` to the folder that holds their ``lib/`` and ``verilog/``. A cell that the views do not hold yet
is skipped.

CI stage times
--------------

The times come from ``env HOME= taskset -c 0,1 bash .ci/run`` on a clean clone, with the six cells kodal_nand2_1,
kodal_nor2_1, kodal_aoi21_1, kodal_oai21_1, kodal_dff_1 and kodal_dffs_1 in the library and the routed block of
every row cell. The Makefile wraps each heavy step in ``/usr/bin/time``, whose user and system times include every
ngspice and OpenROAD child, and the whole run was timed with the shell's ``time``. ``python3 -m kodal.tables
record-ci`` keeps those lines of the run's log in ``reports/ci_two_cores.txt``, and ``make`` writes the tables
below from that record. To record a new run, give the command the log and name the run.

.. code-block:: sh

   python3 -m kodal.tables record-ci ci.log --run "the two-core CI run of commit 1234567"

.. include:: generated/ci_stages.rst

The checks of ``signoff run`` run side by side, so their times add up to more than the stage's wall time.

.. include:: generated/signoff_checks.rst

The faults check runs the spec benches a second time on a clean copy, so the handoff and balance benches run twice
in every CI run. In the two-core CI run of commit 379cf11, before the sense stages, characterisation took 978 s and
the whole run 2215 s. The sense stages settle sooner after each edge, so characterisation needs fewer time points. Every run of a gate
simulates one clock cycle before its own edges (see How each figure is measured), which adds to a gate's cost,
and each input arc runs its side states a second time with the other pairs rising together with the pin.

Cost of a cell
--------------

The cost of each cell and corner is the sum of its groups' times in the recorded run, where each group ran alone on
one core.

.. include:: generated/cell_costs.rst

Over the three corners the groups took these times.

.. include:: generated/group_costs.rst

A gate's constraint group searches only the hold to the CLK fall. That took kodal_nand2_1's constraint groups from
86 s over the three corners in the two-core CI run of commit 6ac2619 to 45 s in that of commit 2ce3d96. A
three-input gate has six input pins, each with more side states, and three pairs to search, so in the table above
it costs about two and a half times a two-input gate.

The balance bench runs each cell's deck in 4.4 s (kodal_nand2_1, 18 cycles), 2.8 s (kodal_dff_1, 6 cycles) and
3.5 s (kodal_dffs_1, 6 cycles) at tt on one core, measured on commit 6ac2619, of which loading the models and the
DC sweeps take 0.7, 1.2 and 1.6 s. A simulated cycle of a cell therefore cost 0.20, 0.28 and 0.32 core-seconds on
that commit. A three-input gate's deck runs 66 cycles. The flip-flop driven handoff bench takes 11.1 s for each run
at tt on one core, timed alone on the extracted cells of commit 9c504fc.

Targets
-------

.. list-table::
   :header-rows: 1

   * - target
     - status
   * - characterisation at most 1.0 core-minute for each cell and corner
     - Met by kodal_dff_1 and missed by the other cells in the recorded run (see Cost of a cell). The miss is on ``signoff/pending`` as ``plan:budget:characterisation``.
   * - a balance cycle at least ten times cheaper than the 3.3 core-seconds of the single deck at a fixed 2 ps step
     - Met, with 0.20 to 0.32 core-seconds a cycle on commit 6ac2619.
   * - the same 30 mismatch samples of the handoff bench, no longer and no finer than needed
     - Met. Each sample runs the cycles of the run without mismatch and nothing more, at the tolerances of
       ``benches/handoff.sp``.
   * - a three-cell CI run of at most 20 minutes on two cores
     - Met for three cells, with 19.5 minutes in the two-core CI run of commit 6ac2619. Six cells and the routed
       block take longer (see CI stage times).
   * - a four-input tree through 256 transitions at one corner
     - Timed by ``test_four_input_tree_runs_through_all_256_transitions`` in ``tests/test_balance.py``, which prints
       its time.

No row, corner, sample count, table size or limit was reduced to bring the cost down. The cuts were the model files
included one by one, signoff's tolerances with charge integrators, side states pruned at the probe points,
constraint searches that start from neighbouring limits at ``trtol = 1``, shared runs of nothing switching and
narrow brackets that move towards the limit.

A coarser truncation tolerance for the delay runs moved the slews too far to keep, and a longer maximum step saved
little, because the edges and not the quiet stretches cost the time. A flip-flop's clock run spends much of its
time on the sampling edge that sets up its state, so chaining several cases in one run, where each case after the
first needs no such edge, is the next cut to try. ngspice's ``stop`` and ``resume`` did not carry a run on after a
change of tolerance, so a run cannot be coarse before the measured edge and fine after it.

Forecast for the core library
-----------------------------

The forecast scales the costs of the recorded two-core run of commit 6bf5a57 in the tables above. The costs of the
cells not built yet are estimates from their pins and side states, and the routed block, slice and twins come from
the flow's own figures on this kind of machine, so the table is a guide and not a measurement.

.. list-table::
   :header-rows: 1

   * - part
     - basis
     - core-minutes
   * - characterisation of eleven cells at three corners
     - the recorded cost of each built cell; estimates of 3.1 for kodal_nand3_1, 1.35 for kodal_nand2_2, 6.5 for
       each four-input gate and 0.5 for kodal_rx_1, all for each corner
     - 86
   * - ``signoff run`` of eleven cells
     - the recorded stage of six cells with the routed block, with arcs and logic grown by the input pins, the
       balance bench, run twice, by the four-input gates' 258 cycles, the running bench by the new gates' arcs, and
       the path bench as recorded
     - 69
   * - routed block, slice and both twins with their checks
     - the recorded block of six cells and its ``routed`` check, with the two twins' OpenROAD-flow-scripts runs and
       checks, the slice's checks and study runs estimated
     - 25
   * - build, extraction and unit tests
     - the recorded stages, with more cells and tests
     - 8
   * - whole core library
     -
     - about 188

That is over the 120 core-minutes of an hour on two cores, and stands on ``signoff/pending`` as
``plan:budget:core_library``. The three-input gates' input and constraint groups and the flip-flops' clock groups
are the largest parts of characterisation left. Chaining several cases in one flip-flop clock run, so that each
case after the first needs no sampling edge of its own, is the next cut to try.
