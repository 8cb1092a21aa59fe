Layout
======

Three blocks are drawn: the gain cell, the input stage and the output buffer. Each is
a short klayout.db script (``layout/gain_cell.py``, ``layout/input_stage.py``,
``layout/output_buffer.py``) over a few shared device-drawing functions
(``layout/devices.py``: an island of fingers, tap stripes, a res_high_po unit, a
MIM). ``make layout`` writes their GDS under ``build/gds``, extracts each through
``signoff extract``, and merges each transistor's fingers into one device with nf
fingers (``layout/merge_fingers.py``), which also fails if any device's finger width
or count differs from the schematic's. The GDS and the netlists are never committed.
``make layout-picture`` renders the pictures below with ``layout/picture.py``.

Each block has a configuration of kind analog (``signoff/gain_cell.toml``,
``signoff/input_stage.toml``, ``signoff/output_buffer.toml``): DRC in KLayout and
Magic, LVS in netgen, and a row on the block alone between its real neighbours. In
``signoff/vga.toml`` each drawn block has its layout and its merged extraction, so the
chain's benches run the extracted netlist in its place. The DAC, the offset loop and
the bias core are not drawn yet.

Rules
-----

Every drawing follows five rules, each held by a figure or a test.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Rule
     - What the scripts do
     - Held by
   * - Compact loops
     - The nodes of a feedback loop (X, the output, Cf, Rf and its PMOS) sit over
       one row, with their tracks in the two channels beside it.
     - the chain's band rows on the extraction; the loop nodes' capacitance
       printed by the gain cell's ``caps`` bench
   * - Current density
     - Straps and via arrays are sized for each branch at 1.8 times its tt
       current (the chain's supply current at ff_hot over tt) and the kit's limits
       at 90 C taken to 125 C.
     - ``make current-density`` on the gain cell (``layout/current_density.py``
       with its table of branch currents); the input stage's and the buffer's
       scripts size their straps from their own tables and stop on a shortfall
   * - Diffusion ends
     - Every matched island ends in a dummy finger on its own diffusion, an off
       device whose drain is the end strip and whose gate and outer strip are on
       the rail. The schematics list the dummies for LVS.
     - the layout scripts' tests (both halves of every pair see the same
       diffusion distances)
   * - Balance
     - The B half is the mirror image of the A half. Common-mode nets run on
       the axis or as mirrored pairs, and partner tracks are never neighbours
       without a shield between them.
     - the gain cell's row ``pair_balance`` (each pair within 5%); the buffer's
       and the input stage's pair capacitances in their notes below
   * - Extraction where it matters
     - The CMFB and offset-loop margins are read on the extracted chain too.
     - rows ``cmfb_margin_extracted`` and ``offset_loop_margin_extracted``

The current-density check names nets by their labels, holds every shape of a net on
a layer to one current, and judges the smallest via array and the narrowest strap
of that net. Where one net has both wide branch straps and narrow idle ones (the
gain cell's loop nodes), the table checks only the layers that carry the whole
branch, and the script sizes the rest.

Dummies with both strips on the end strip's net were tried first. The extraction gave
each such dummy its node's whole diffusion on top of the other devices' shares, which
doubled the junction on ``outn`` and on the input stage's sources, so every dummy is
now an off device on the rail.

Gain cell
---------

.. image:: gain_cell_layout.png
   :width: 300px

The cell is 67.2 um by 121.3 um in five rows. From the bottom up: two rows of
tails and sinks with gate ``ib``, all in 8 um fingers like the diode; the
res_high_po units standing upright, the two halves mirrored; the core row, which
holds each side's follower and Cc switch, DDA pair, Gm1 half and Gm2 half, drawn
upside down so that its strips meet the resistors' tops; and the PMOS row in one
n-well (Rf devices, DDA loads and PMOS sources). Cc and Cf sit above. Gm2 and the
PMOS sources are drawn as two halves side by side on one shared diffusion, mirrored,
because interleaving them ran each side's track across the axis beside its
partner's and the outputs differed by 12.7%. Gm1's halves are mirrored islands,
since their separate source legs cannot share a diffusion.

What the drawing costs against the schematic, with the wiring capacitance of the
extraction (``caps`` bench, all corners alike):

.. list-table::
   :header-rows: 1

   * - Node
     - Estimated before drawing (fF)
     - First drawing (fF)
     - Redrawn (fF)
   * - ``xa`` / ``xb``
     - 3 / 3
     - 57.0 / 52.9
     - 47.6 / 47.6
   * - ``outn`` / ``outp``
     - 6 / 6
     - 69.2 / 69.5
     - 79.1 / 81.8
   * - ``outn`` to ``xa``
     - 0
     - 8.0
     - 10.8

The outputs carry more wiring than in the first drawing, because every strap now
carries its current at 125 C, but the junctions of the shorted dummies are gone and X
lost 10 fF. At ss_hot the chain's top-code band is 764.7 MHz on the schematic with
the Cf MIM at 2.0 um (``neutral_band``, commit 73d9227), and 617.6 MHz on the drawn
cell and buffer with the MIM cut to 1.8 um (``ac``, commit 45b5484).

Output buffer
-------------

.. image:: output_buffer_layout.png
   :width: 200px

The buffer is 43.5 um by 70.8 um. The followers and the sinks are each one matched
pair, interdigitated with a dummy finger at each island's end; each island is
mirrored so that both sides see the same distances to the diffusion ends. ``vdd``
and ``ib`` run on the axis, ``vss`` is a pair of mirrored spines, the two filter
MIMs are mirrored, and a ``vss`` track separates each pair of partner tracks. The
wiring of the outputs is 123.3 and 127.0 fF (3.0% apart), of the follower gates
17.4 and 17.5 fF.

The follower's gate is the filter's grounded capacitor, so the gates' wiring moved
the filter: the buffer's own band at ss_hot fell from 959 to 798 MHz. The filter
resistors went from l=3.2 to l=2.2 (966.6 MHz on the extraction), and then back to
l=2.8 (about 857 MHz), because the chain's output noise at ff_hot and 1.62 V needed
the lower filter pole (``buffer_band``, at least 800 MHz at every corner).

Input stage
-----------

.. image:: input_stage_layout.png
   :width: 200px

The stage is 77.0 um by 200.4 um. The input pair and the auxiliary pair are
common-centroid with a dummy at each island's end, the loads are interdigitated, the
two ladders' halves are mirrored with their switches on the axis, and the sources
``sa`` and ``sb`` take the tracks next to their rows with a ``vss`` shield between
them. A top row holds the switch of the low codes' pole with its two MIMs mirrored
beside it.

The drawn sources first carried about 150 fF against the schematic's 4 fF, which
bypassed the degeneration and peaked the low codes by up to 4.75 dB in the chain.
Shorter tails, dummies on the rail and a pole switched across the outputs below code
8 brought the chain back to 0.85 dB at tt. The stage's own band on the extraction is
2155 to 3365 MHz over the corners, against the budget's 3 GHz (``front_band``, on the
pending list), and 4274 MHz at tt on the first schematic. The design notes, "Input
stage on its extraction", give each attempt.
