Sampling core layout
====================

The sampling core (``core``) is drawn by ``layout/core.py``, a klayout.db script that places the kit's PCells from ``SG13_dev``. ``make gds`` runs it under ``klayout -zz -r`` and writes ``build/gds/core.gds``, which is not committed. ``make layout_plot`` redraws ``doc/core_layout.png``.

.. image:: core_layout.png

Floorplan
---------

The core holds three leaf cells, each drawn once and placed mirrored.

=============  ==========  ==========================================================
Leaf           Placed      Position
=============  ==========  ==========================================================
bootswitch     4 times     P sides above the centre line, N sides below, mirrored about it
auxenable      2 times     on the centre line, under the aux branches of its channel
topswitch      2 times     on the centre line, next to the line between the channels
=============  ==========  ==========================================================

Channel B is the mirror image of channel A about the vertical line between them, and the N side of each channel is the mirror image of its P side about the centre line. The input nets (``vinp``, ``vinn``), ``vcm`` and the supplies meet across the line between the channels. Every copy of a trim branch is therefore the same drawing, with its devices in the same order.

Each leaf is one row of devices inside a P+ substrate ring. Every PMOS group with a common bulk sits in its own N-well with an N+ tie at least every 12 um. Above the row runs a channel of Metal3 tracks, one per net, and every device terminal reaches its track by a Metal2 drop. The MIM capacitors lie over the row and the channel, and reach their tracks by Metal4 drops. The bootswitch channels face the centre line, so the enables between the two sides of a channel stay short.

In the bootswitch row each aux branch (bootstrap, switch and resistor) sits beside the main branch of the same capacitor, so no bottom-plate track runs along another. Within a branch the kick pair (``xkcas``, ``xkick``) sits next to the gate pull-down pair (``xcas``, ``xoff``), and both end on the bottom plate, so the two nodes behind the cascodes see alike neighbours (3.4 and 3.5 fF of wiring on aux 0). The main bootstrap and the main branches of bits 8, 0, 1 and 2 follow at the inner end. In the auxenable each bit's NAND and inverter sit under the branch they drive, and each enable pair runs on its own Metal4 column through the auxenable to both sides. The supplies have Metal4 columns at the outer edge of every channel and beside the line between the channels.

The track channel assigns the shortest nets to the tracks nearest the row, and keeps both tracks next to a track longer than 40 um free along its length.

Checks
------

``signoff/core.toml`` (kind analog) runs the kit's KLayout DRC deck and LVS by Magic and netgen on the whole core, and simulates the extracted netlist (capacitance only). The core has 462 MOS, 56 ``rppd`` resistors and 32 MIM capacitors. Magic extracts each finger as its own device (728 MOS).

The core measures 674 by 82 um. Its ``core_edge`` figures are in the README.

The planted fault ``tests/faults/layout_missing_via.patch`` leaves out the Via2 of one drop of the aux enable's ``en4`` output, so one device of the bit 4 enable is off the net. LVS refuses that layout, and no simulation runs.

Wiring loads
------------

The extracted wiring on the nodes that set the trim and the edge timing is listed below for channel A, P side.

================================  =======================  ======================================
Net                               Extracted wiring (fF)    Note
================================  =======================  ======================================
``vinp``                          223                      both channels' P inputs
``trk_a``                         73                       both sides and the auxenable
``en_a0`` to ``en_a4``            23 to 26                 kick gates of both sides
``enb_a0`` to ``enb_a4``          30 to 33                 aux gate pull-downs of both sides
main ``gate``                     102                      main switches, and the precharge, follower and reset of every aux
``hold``                          42                       bottom-plate hold of every bootstrap
``trkb``                          12                       main gate pull-down alone
aux ``gate0`` to ``gate4``        17 to 22
aux ``bottom0`` to ``bottom4``    26 to 36
``bpa3``                          3                        core side of a bottom plate
``xtopa.gate``                    31                       top-plate switch gate
================================  =======================  ======================================

The figures are the sums of every extracted capacitor on the net, from ``signoff extract`` of the layout of 2026-12-22, channel A, P side.
