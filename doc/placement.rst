Placing the cells
=================

Wolmark cells sit in rows of the ``WolmarkHV`` site, 0.48 um wide and
10.50 um tall, defined in ``lef/wolmark_site.lef``. Every cell is a whole
number of sites wide, and every cell width is an even number of sites
(HINV_1, HINV_2, HSPLIT_1 and HMERGE_1 8, HNAND2_1 and HNOR2_1 10, HOAI21_1
and HAOI21_1 12, HTAP_1 2).
Rows alternate between N and FS, so each rail is shared by two rows. Each
cell carries its own guard rings and well ties, so a row needs no tap cells
and no endcaps. HTAP_1 is the filler.

The decode block in ``block/decode`` is the worked example. Its OpenROAD
script, ``block/decode/decode.tcl``, is short enough to copy, and
``make block`` runs it and merges our cell GDS into the routed DEF with
``block/decode/merge.py``.

Floorplan
---------

``initialize_floorplan`` snaps the core origin to a multiple of the row
height, so a core that starts anywhere else comes out shifted against the
tracks. Give the core area with:

- its lower edge at a multiple of 10.50 um,
- its left edge at a multiple of 0.48 um,
- a width of an even number of sites.

The decode block has a core of five rows of 136 sites (65.28 by 52.50 um),
starting at (4.80, 10.50) um, in a die of 74.88 by 73.50 um.

Tracks
------

``lef/wolmark_tracks.info`` gives the routing grid of the template for
Metal1 to Metal5, in the usual ``LAYER AXIS OFFSET PITCH`` lines. X tracks
are on the site centres (offset 0.24 um, pitch 0.48 um), where every signal
pin is crossed by at least one, and Y tracks are on the Metal1 grid (offset
0.21 um, pitch 0.42 um). OpenROAD has no reader for the file, so the script
reads it and calls ``make_tracks`` for each layer, skipping the first line,
which is a comment. The kit's own tracks start at 0 and also route, but
they put the vertical tracks between our pins.

Supplies
--------

VDD and VSS are 0.44 um Metal1 rails on the top and bottom cell edges. The
decode block builds them with ``add_pdn_stripe -followpins`` on Metal1 and
ties them to Metal4 straps (1.44 um wide, pitch 19.2 um), which are also the
block's supply pins. Signal routing uses Metal2 to Metal5.

Filler
------

HTAP_1 is two sites wide, and ``detailed_placement`` may leave a cell on an
odd site. ``filler_placement`` then finds a gap of an odd number of sites
and stops with DPL-0002. Until a one-site filler exists, move each cell on
an odd site down by one site before filling, as ``decode.tcl`` does. Because
every width is even, this never makes two cells overlap, and
``check_placement`` runs again afterwards.

``filler_placement`` comes after the first ``global_connect``, so the
fillers' rails are not on VDD and VSS until ``global_connect`` runs again.
Run it once more after filling, or the fillers' rails are left off both
supply nets.

Pins of the block
-----------------

The decode block's inputs are full-swing ports (``EN``, ``FAULT``,
``FMASK``, ``SEL[2:0]``), each of which enters through its own HSPLIT_1.
Its outputs are full-swing ports too (``ON[7:0]``, ``RUN``), each driven
by the Y of its own HMERGE_1. A port named with ``_P`` or ``_N`` would be
one rail of a dual-rail pair. POUTs drive only PIN-type inputs and NOUTs
only NIN-type inputs, HMERGE_1's included. ``python3 -m wolmark.block
check`` holds a netlist to that rule, and to each input pair coming from the
two rails of one signal, because a crossed pair simulates the same as a
correct one on legal vectors.
