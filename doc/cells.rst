Cells against the kit
=====================

Each kodal cell is double height on its own site, ``kodal_dbl``, and abuts the kit's cells in either row. The
table gives each cell's size from its LEF, its device count from its schematic, and the area of the kit cell of
the nearest function and drive from the kit's LEF. ``make`` writes it from the views that it builds, and
``signoff`` compares it with the committed copy.

.. include:: generated/cells.rst

A kodal cell carries both rails of its function, its own clock buffer, a latch and a current source in each
stage, and a clocked sense stage on each output. Its tree has mirrored nodes and dummy devices, so that every input
vector discharges the same capacitance. The kit's flip-flops are large themselves, so
the flip-flops' ratio is smaller than the gates'.
