Gain cell layout
================

.. image:: gain_cell_layout.png
   :width: 300px

One ``gain_cell`` is drawn, with its neutralization followers, Cc and the DDA
CMFB. ``layout/gain_cell.py`` is a short klayout.db script that draws every
device from the PDK's layers and writes ``build/gds/gain_cell.gds`` (``make
layout``). The GDS is never committed. ``make layout-picture`` renders the
picture above with ``layout/picture.py``. The cell is 58.8 um by 124.7 um.

Floorplan
---------

The devices sit in seven rows, each a line of diffusion islands with the same
finger height, and the rows are stacked over horizontal routing channels. From
the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Row
     - Contents
   * - tails 1, 2
     - Every tail and sink with gate ``ib`` in 8 um fingers at L=0.5, the same
       finger as the diode ``XMB``. The Gm2 tail (80 fingers) and the Gm1 tail
       (24) are split evenly over the two rows, the diode, the DDA tails and
       the follower sinks sit in the second.
   * - Gm2
     - ``XM2A`` and ``XM2B`` as twelve two-finger units on one shared tail
       strip, ABBA ABBA ABBA.
   * - Gm1
     - ``XM1A`` and ``XM1B`` (lvt, 6 um fingers) as A, BB, AA, BB, A, each side
       on its own source leg.
   * - DDA
     - The followers ``XMSA`` and ``XMSB`` at the two ends, and each DDA pair as
       one island about its own tail, ABBA.
   * - resistors
     - The 24 res_high_po units standing upright, the two halves mirrored about
       the middle: degeneration legs, Rf0, then R1 strings of A and B
       interleaved around R2A and R2B in the centre.
   * - PMOS
     - One n-well: Rf devices ``XMFA`` and ``XMFB`` outside, the DDA loads
       ABBA, and the PMOS sources ``XMPA`` and ``XMPB`` ABBA ABBA.
   * - capacitors
     - ``XCCA``, ``XCFA``, ``XCFB`` and ``XCCB``, mirrored about the middle.

Every row of transistors ends in a dummy of its own kind with all terminals on
its rail, and has a tap stripe along its top and its bottom, so that no
diffusion lies further than 15 um from a tap. Gates leave each row downwards and
sources and drains upwards, so each channel has a lower zone of met2 tracks for
the row below and an upper zone for the row above, and their met1 stubs never
cross. A net that spans more than one track, and every port, has one vertical
met3 spine that joins its tracks. The spines of the capacitor nets are set by
the capacitors: a bottom plate's net rises straight into its plate, and a top
plate reaches its net's spine over met4, 1.2 um clear of the plate. The other
spines take the free place nearest the middle of their tracks. The ports are
labelled on their spines.

Matching
--------

The pairs that set the gain and the offset (Gm1, Gm2, the DDA pairs and the PMOS
sources) are common-centroid in one dimension, in one row with one finger
height. R1 and R2 of both halves share one row, and the A and B strings mirror each
other about the centre. The mirror's diode and
its tails share one finger, so the current ratios are the schematic's. The
neutralization path (follower, its sink, Cc and the spines of the cell input and
the follower output) of side A is placed as the mirror image of side B's. The
other spines are not mirrored, so the two halves differ a little: ``xa`` carries
57 fF against 53 fF on ``xb``, and ``fa`` 20 fF against 23 fF on ``fb``.

What the drawing costs
----------------------

The extraction gives the nodes of the feedback loop far more capacitance than
the schematic's estimated wires (3 fF at X and 6 fF at the output): about 57 fF
on ``xa``, 69 fF on ``outn`` and 8 fF from ``outn`` to ``xa``, most of it in the
large devices' own source and drain strips and in the tracks and spines that
join them. The design notes, under "Failures met in the drawn cell", give what
this did to the band and the peaking, and how the cell's sizes answered it.
