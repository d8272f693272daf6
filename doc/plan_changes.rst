Changes to the plan
===================

The architecture plan is kept outside this repository and is read only here. This page records each place where
the library differs from it, with the reason. Read it beside the plan's section of the same name.

Generic gate
------------

The tree of kodal_nand2_1 is a fully connected tree with one shared node TM, a mirror node TD and two gate-on-VGND
dummies, and two small pfets (PM and PD, gate CLKD) precharge TM and TD with the rails.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Purpose
   * - MA
     - TB
     - A
     - TM
     - function
   * - MAN
     - TA
     - A_N
     - TM
     - function
   * - MB
     - TM
     - B
     - TS
     - function
   * - MBN
     - TA
     - B_N
     - TS
     - function
   * - MDA
     - TA
     - A
     - TD
     - mirror of MA
   * - MDAN
     - TB
     - A_N
     - TD
     - mirror of MAN
   * - MDB
     - TD
     - VGND
     - TS
     - matches the junctions of TM
   * - MDBN
     - TB
     - VGND
     - TS
     - matches the junctions of TA
   * - PM, PD
     - TM, TD
     - CLKD
     - VPWR
     - precharge of the tree nodes

In every vector one rail, one of TM and TD, and TS discharge, and the other node stays with the rail that is held
high. Without PM and PD the two nodes float through precharge and start the next evaluation at the level of the
previous vector, so the energy would depend on the transition and not only on the vector.

N2 stays on CLKB as the plan draws it. A NOR of CLK and CLKD on N2 was tried and dropped, for the reason given under
case 4 in doc/design_review.rst.

The gate's precharge pfets P1 and P2 are 0.55 um long. With minimum-length pfets the gate's outputs fell at ff
only a little after a flip-flop's stage 1 latched, which left too little of the capture race for mismatch.

At 0.5 um, the length before the gate generator, kodal_nand2_1's mirrored layout let its outputs fall earlier at
ss. In mismatch sample 24 of the handoff bench in the CI run of commit ce61568, the first flip-flop then stored a
value so weak that the second one latched it 569 ps after it had collapsed. At 0.55 um the least margin of the 90
samples was 80.7 ps in the CI run of commit 2ce3d96.

Sense stages
~~~~~~~~~~~~

The plan drives each output of a gate from an inverter on its rail. Each output now comes from a clocked sense
stage instead.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Purpose
   * - PY
     - Y
     - the rail of Y
     - VPWR
     - pull-up, ``sky130_fd_pr__pfet_01v8_hvt``, two fingers of 0.63 um
   * - NY
     - Y
     - the rail of Y
     - SY
     - pull-down while the rail is high
   * - FY
     - SY
     - CLKB
     - VGND
     - foot, which opens the pull-down only in precharge

Y_N has the same three devices, PYN, NYN and FYN. While the gate evaluates, the foot is off, so nothing fights the
pfet, and the output rises as soon as the rail has fallen by about the pfet's threshold. The inverter's nfet stayed
on through the whole evaluation, because the discharged rail ends above the nfet's threshold, and the high-threshold
pfet had to overcome it. At ss that left the rail to fall near the end of its swing before the output rose. The
pull-up is a high-threshold pfet, as every pfet of the cells is. The rail nfet and the foot stand in series without a contact between them, and the foot's pad sits over VGND.

The output that stays low is held only by its own charge while the gate evaluates, as a domino node is. A keeper
from the other output would have needed a wire across the cell, since the two stages lie at its two ends, and the
variants with keepers were no faster. In a run of the stand-in path of doc/balance.rst at ff on the extracted
cells of commit 9c504fc, the low output of kodal_nand2_1, which a flip-flop's stage 1 disturbs when it precharges,
rose to at most 0.159 V (8.2% of the supply), and that of kodal_aoi21_1 to 0.034 V.

The sense stages' pfets lie under hvtp with the others, as the plan's template asks. CLKB reaches both feet on met2
along the top of row 1, as far from the cell's top as the foot run of TS is from its bottom. The cells keep their
widths.

Gate family
-----------

Each gate is one entry of ``kodal/gates.py``: its pin pairs, its tree as chains of branches (drain, gate and
source over TA, TB, TS and the inner nodes), the precharge pfet of each inner node, the mirror pairs of inner
nodes and any change to the output drive. The walk over the tree derives the function, and a gate whose vectors
discharge unequal numbers of nodes or device terminals is refused. The plan's description lists the devices of a
tree but not their order, and the order is kept here because the layout draws each chain in it.

Every tree is the gate's decision tree (the real tree) with its mirror image. The mirror has the same branches
over the mirror nodes with TA and TB exchanged, and its branches at TS are dummies with their gate on VGND. In
every vector each inner node and its mirror join opposite rails, so a vector discharges one rail, TS and one node
of each pair. kodal_aoi21_1 has inner nodes TM1 and TM2 with mirrors TD1 and TD2, twelve branches and four node
pfets, 33 devices in all.

.. list-table::
   :header-rows: 1

   * - Real branch
     - Nets
     - Mirror branch
     - Nets
   * - MB1
     - TS, B1, TB
     - MDB1
     - TS, VGND, TA
   * - MB1N
     - TS, B1_N, TM1
     - MDB1N
     - TS, VGND, TD1
   * - MA1N
     - TM1, A1_N, TA
     - MDA1N
     - TD1, A1_N, TB
   * - MA1
     - TM1, A1, TM2
     - MDA1
     - TD1, A1, TD2
   * - MA2
     - TM2, A2, TB
     - MDA2
     - TD2, A2, TA
   * - MA2N
     - TM2, A2_N, TA
     - MDA2N
     - TD2, A2_N, TB

kodal_nand2_1 keeps its devices, nets and sizes. Its layout now comes from the same generator as the other gates,
which draws the real tree as one chain and the mirror as a second chain reversed, so that the tree, the latch
above it and a sense stage at each end are mirror images about the cell's centre, and doc/balance.rst gives the
extracted pairs. The inputs with two gates are joined
by poly lines over the p band above the tree, which holds no device, or by a poly bar between the two chains. An
input's two gates then lie either side of the centre line, so the two pins of a pair have poly of unequal length,
and that stands on ``signoff/pending``.

C1 is two fingers of 0.62 um, 2.47 um long in kodal_nand2_1 and kodal_nor2_1 and 4.03 um long in kodal_aoi21_1
and kodal_oai21_1, against 1.9 um in the flip-flops' stage 2. A longer C1 keeps TX low for longer, so the rail falls
fast enough for the high-threshold pull-up of the sense stage to switch early at ss. kodal_aoi21_1 discharges two
inner nodes with its rail where kodal_nand2_1 discharges one, so its C1 is the longer of the two.

Flip-flop
---------

Stage 2 of kodal_dff_1 and kodal_dffs_1 precharges through two series pfets per rail, one on CLK and one on CLKD
(0.42 um wide, 0.3 um long). Stage 2 still evaluates from the CLK rise, but its outputs fall two inverter delays
after the CLK fall, as a gate's do. With stage 2 precharged on CLK alone, as the plan draws it, a flip-flop that
drives another one directly lost its data: at schematic level the second flip-flop captured 00 in every cycle at
tt, ss and ff. The letter's flip-flop has 30 transistors, and kodal_dff_1 has 34.

The sampling stage (stage 1) is larger than a gate's: a clock inverter of 0.65 and 0.84 um, data devices of
0.65 um, a foot of 1.2 um and a current source 2.6 um long. On the extracted cell the smaller stage latched too
late for a gate's output at ff.

Q and Q_N come from sense stages, as a gate's outputs do, with their feet on CLKB. QC and QD keep skewed inverters
(nfet 0.42 um wide and 0.55 um long, high-threshold pfet of 1.26 um). With sense stages there too, a swap of D late
in the low phase, after stage 1 had latched, pulled the held rail of kodal_dffs_1 down far enough at ff for QC to
rise beside QD, and the characteriser found no hold for D. The inverter switches only near the end of the
rail's swing and ignores that dip, and in the flip-flop driven path the two choices gave the same speed at ss. The
nfet was 0.6 um long before. At that length the stage trials put kodal_dff_1's swing margin at ss under its
limit, because the inverter's output settles slowly there. At 0.45 um the margin passed but the late swap upset
kodal_dffs_1 at ff again, since the shorter gate leaves less capacitance on the rail, and 0.55 um keeps both.

The plan puts the set devices of kodal_dffs_1 on a rail of stage 1 and mirrors them with dummies on the other. The
set now acts on the gates of the data devices instead. MD's gate is NAND(!D, SET_B) and MDN's is
!NAND(D_N, SET_B), each made of one inverter and one NAND gate, so that SET_B low turns MD on and MDN off whatever
D is. Stage 1 therefore keeps kodal_dff_1's tree, the rails carry no set device and need no dummy, and the two
gating paths hold the same devices. The set devices on the rails needed a shared foot MS on SET_B under both data
devices, since gating each data device on its own tied two inner nodes to the tail, and at ff their charge used
up the current source before RA fell far enough. With MS and its node in the path, and the rails drawn across the
set tree, the extracted stage 1 did not latch at ss before the bench released D. Transmission gates on D and D_N
met the rows too but loaded each data pin with about 5 fF in the cell of commit 31cd001 (doc/balance.rst).

Timing model
------------

The gate's Liberty function includes CLK, and each input has an arc to the output that it raises, besides the
evaluation and precharge arcs from CLK. A gate input has no setup to CLK rising (finding R15), and its hold is
stated to CLK falling, since an evaluated gate loses its value to a swap at any time before it precharges. Without the input arcs,
static timing restarts the delay at every gate of a chain that evaluates in one phase. doc/characterisation.rst
describes the model.

Characterisation
----------------

The plan holds every transient to a 10 ps maximum step and loads the models through ``.lib``. The characteriser
instead takes signoff's own tolerances (gear integration, ``reltol = 1e-3``, ``chgtol = 1e-16`` and
``trtol = 0.15``) with a 0.25 ns maximum step, so that the truncation error sets the step at the edges. Constraint searches take ``trtol = 1``. Each session
includes the files of the corner's model section one by one as ``signoff`` does.

Every charge comes from a capacitor that integrates the source's current, so that energies and capacitances no
longer depend on the step. A delay table runs every side state at five probe points and elsewhere only the states
that were slowest at one of them, and its energy is the mean over those states, not over all of them. A constraint
search starts from a narrow bracket about a limit already found at a neighbouring table point.
doc/characterisation.rst gives the figures.

Balance study
-------------

The swing margin's switching level is found by trials on a copy of the sense stage, not by a DC sweep. The sense
stage's pull-down is open while it evaluates, so its DC curve compares leakage only and gives 0.9 VDD up to a rail
near VDD. Each trial holds the copy's rail at VDD with the foot closed, drops it to a level as the foot opens, and
reads the output as late in the phase as the bench reads the discharged rail. On a plain inverter the trials and a
DC sweep agreed within 0.1 mV in the run of the slow tests on commit 092bfab. For a stage that settles slowly, such
as the old output inverter at ss, the trials give a lower level than the DC sweep, because the output must also
reach 0.9 VDD within the phase.

The plan's single deck with every cell in one transient is split into one deck for each cell, which the command
``python3 -m kodal.balance run`` runs side by side under ``signoff``, since the figures of all cells must come from
one bench named ``balance``. The energy of a cycle comes from charge integrators in the deck, read with ``meas ...
find``, not from ``.meas integ``, and the step stays at 10 ps. doc/balance.rst describes the method.

Synthesised twins
-----------------

The plan names two hazards of the unchanged sky130hd platform for the routed flow. The block of every row cell
(doc/block.rst) met more, and its flow under ``flow/block/`` handles them in ways the twin's flow will share.

* The plan's PRE_PDN and POST_PDN hooks are used as drawn. The block also brings a ``pdn.tcl`` of its own, whose
  met4 straps lie on the tap columns only, since the platform's straps drop via stacks whose met2 pads meet the
  met2 that crosses a kodal cell's middle rail.
* Taps stand in columns at the same x in every row, 60 sites apart and flanked by fill cells, as the plan's slice
  asks of its bit rows. The platform's staggered taps leave no gap wide enough for a kodal flip-flop.
* The flow reads a Liberty view in which each arc from CLK to an output is split into its rising and falling
  edges. With the committed view, whose combinational arcs from CLK are true of the cells, OpenSTA carries the
  clock through every kodal cell and clock tree synthesis takes data nets for clock nets.
* The spare instances that show every row cell are one pipeline: every flip-flop kind launches and captures, and
  every gate sits between them, each output driving a kodal input or a port as the plan asks.
* Antennas are repaired by a hook after global routing (``flow/block/antennas.tcl``), which gives every kodal input
  on a violating net and on its complement a diode of its own. The platform's repair cannot add a diode to the
  kept kodal nets, and it stopped the flow (ODB-0373) once the sense stages and kodal_dffs_1's gating moved the
  cells' pins and the router took a launch pair over met4. A diode on one rail alone would load it more than its
  complement, so the block's data net check accepts kit diodes only where both rails carry as many.

The cells changed so that the router reaches every pin. Each input pin rises above row 0's top track, which is
kept free at the pin's via, so TA and TB of the gates run on tracks 2 and 0 where they ran on 2 and 4. The rails'
extracted capacitances drifted apart, which the layout balance test lists as misses and doc/balance.rst measures.

Build and CI
------------

The plan's budget gave 4 core-minutes to build and extraction, 40 to characterisation at three corners, 90 to
``signoff run`` with its checks, benches and faults, and about 150 to the whole CI run. doc/characterisation.rst
records what CI measured on a clean clone pinned to two cores instead, in tables that ``make`` writes from the
recorded run. In the two-core CI run of commit 6ac2619, with the three cells kodal_nand2_1, kodal_dff_1 and
kodal_dffs_1, the whole run took 19.5 minutes.

The forecast for the eleven core cells with the routed block, the slice and the twins is about 188 core-minutes
(doc/characterisation.rst, from the two-core run of commit 6bf5a57), over the 120 of an hour on two cores, and
characterisation is still the largest part of it.
