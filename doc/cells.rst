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

Implant enclosure
-----------------

The kit's KLayout deck, which sign-off runs, has no rule for how far nsdm and psdm reach past the diffusion and
tap that they dope. ``make check`` therefore runs ``python3 -m kodal.implants`` on the GDS of every cell and of
the routed block before sign-off, and stops on any marker. The check flattens each layout and measures these
rules of the kit.

========= ============================================ =========
rule      what it measures                             least
========= ============================================ =========
nsd.5a    nsdm past n diffusion                        0.125 um
nsd.5b    nsdm past n tap                              0.125 um
psd.5a    psdm past p diffusion                        0.125 um
psd.5b    psdm past p tap                              0.125 um
n/psd.6   an edge where n and p doping butt            0 um
n/psd.9   diffusion or tap that neither implant covers none
========= ============================================ =========

Each cell's nsdm band ends 1.015 um from its ground rail, as in the kit's cells, and every other nfet diffusion
ends at 0.885 um or lower, at least 0.13 um inside it. The foot nfet of each stage is drawn with its gate along
x, and its diffusion ends at 0.895 um. The cell therefore raises the band to 1.02 um over each foot and nowhere
else, so the band still meets the kit's cells at their height.

A junction between two cells can only add implant, and no diffusion lies closer than 0.135 um to a cell's side,
so a cell that passes alone also passes in a row. The routed block holds the real junctions between the kodal
cells and the kit's taps, fills and buffers.
