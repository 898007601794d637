VGA and pre-driver layout
=========================

The VGA and the pre-driver are drawn with the kit's SG13_dev PCells from the design point, in the
main driver's manner. Each cell is centred on a horizontal axis, the P half above it and the N
half below. Every part outside the transistor rows is planned once for the P half and drawn again
mirrored about the axis, so the two gate nets, the two output nets and the two inner nets of a
pair have the same layers, lengths and neighbours. The rows lie on the axis under the bottom
plates of the two coupling capacitors, which stand 0.6 um apart across it, and the gate resistors
and loads lie under or beside them. ``plan()`` of ``velum.layout.vga`` and
``velum.layout.predriver`` places every part, ``draw()`` draws it, and the drawn outline equals the
planned one.

Rows of fingers
---------------

``velum.layout.rows`` plans the rows of both cells from each PCell's gate pitch. A row is one
``nmos`` PCell for each diffusion, wired finger by finger, with a dummy finger at both ends of every
diffusion. A dummy's gate is tied to its end strip, so that all of its terminals sit on one net.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Row
     - Devices
     - Order
   * - VGA, left
     - M1P, M1N
     - One diffusion. The fingers pair up on a ``d1p`` or ``d1n`` strip with ``vss`` strips
       between the pairs, and the pairs stand in ABBA order.
   * - VGA, right
     - M2P, M2N
     - Four groups P N N P, each on its own diffusion, since the sources ``d1p`` and ``d1n``
       differ. A group's fingers alternate from a source strip on its outer side.
   * - Pre-driver, left
     - M3P, M3N
     - One diffusion, pairs on an ``outp`` or ``outn`` strip with ``vdd`` strips between them,
       ABBA.
   * - Pre-driver, right
     - M4P, M4N
     - One diffusion, pairs on an ``outp`` or ``outn`` strip with ``vss`` strips between them,
       ABBA.

A row of shared strips needs an even finger count on each side, so the search steps
``predriver.m3_fingers`` by two. M1 and M2 step by ten and are always even.

A strip carries its current on a Metal2 strap along its whole height, through a column of Via1,
as in the main driver. The buses are on Metal3 and sized for the design point's
``drain_current_ma`` of each cell at 2 mA/um, the current of one half at ``fast`` and the top code
(1.93 mA in the VGA, 2.46 mA in the pre-driver, from ``velum-sizer margins``). ``plan()`` refuses
a load too narrow for that current in ``rsil`` (2 mA per um of width) and an out strip of the
pre-driver that would carry more than its strap.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Wire
     - Current
     - Metal and width
   * - VGA ``d1`` and ``out`` buses
     - one half
     - Metal3, 1.0 um each
   * - VGA ``vss`` bus over the M1 row
     - both halves
     - Metal3, 2.0 um
   * - VGA ``vdd`` column
     - both halves
     - Metal4, 2.0 um
   * - VGA load heads
     - one half
     - Metal2 and Metal3 pads as wide as the bus
   * - Pre-driver ``out`` buses
     - one half
     - Metal3, 1.4 um each
   * - Pre-driver ``vdd`` and ``vss`` buses over the rows
     - both halves
     - Metal3, 2.6 um each
   * - Pre-driver ``vdd`` column
     - both halves
     - Metal4, 2.6 um

Each half has a substrate tie band, a ``ptap1`` 0.7 um high over the whole width of both rows, above
its buses. At the design point the bands lie 6.2 um (VGA) and 7.2 um (pre-driver) from the axis,
so every diffusion is within the 20 um of a tie that LU.b allows, however long the rows are. The
source strips of the ``vss`` row run on to both bands on Metal2.

VGA
---

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Net
     - Route, P half (the N half is its mirror image)
   * - ``g1p``
     - Poly bars above the M1P pairs and a Metal1 bar over the row, Metal2 from the row's first
       source strip left to a via stack outside the coupling capacitor, and a TopMetal1 bridge onto
       its top plate. The gate resistor's far head joins the same top plate through a second stack
       and pad.
   * - ``d1p``
     - The M1P drain straps and the M2P source straps rise to one Metal3 bus across both rows.
   * - ``outp``
     - The M2P drain straps rise to a Metal3 bus above the ``d1p`` bus, which runs on to the pin at
       the right edge. The load's head joins it from above.
   * - ``vcas``
     - Poly bars above every M2 group and one Metal1 bar, which runs past the row onto a stack to a
       Metal4 column down the right edge, shared by both halves.
   * - ``vdd``
     - The loads' far heads, on a Metal4 column that joins both halves.
   * - ``vb1``
     - The gate resistors' far heads, on a Metal4 column that joins both halves.
   * - ``vss``
     - Metal3 bus on the axis over the M1 row, reached by every source strip, and the tie bands.
   * - ``inp``
     - The coupling capacitor's bottom plate.

The load lies along the rows above the tie band, turned a quarter, its ``outp`` head over the right
end of the M2 row, and the gate resistor lies above the load with its ``g1p`` head over the gate
stack. Both stay under the coupling capacitor's bottom plate, which covers the left part of both
rows, and a longer load moves right so that its ``vdd`` head stays clear of the gate stack.

Pre-driver
----------

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Net
     - Route, P half (the N half is its mirror image)
   * - ``g3p``
     - Poly bars above the M3P pairs and a Metal1 bar over the row, Metal2 from the row's first
       ``vdd`` strip left to a via stack outside the coupling capacitor, and a TopMetal1 bridge onto
       its top plate. The gate resistor stands upright left of the stacks, and its far head at the
       top of the cell reaches the top plate through a TopMetal1 pad.
   * - ``outp``
     - The M3P source straps and the M4P drain straps rise to one Metal3 bus across both rows,
       which runs on to the pin at the right edge, where the main driver's coupling capacitor lies
       in the chain.
   * - ``vb4``
     - Poly bars above the M4 pairs and one Metal1 bar, which runs past the row onto a stack to a
       Metal4 column at the right edge.
   * - ``vdd``
     - Metal3 bus on the axis over the M3 row, reached by every ``vdd`` strip, and a Metal4 column
       between the two gate resistors that joins their near heads.
   * - ``vss``
     - Metal3 bus on the axis over the M4 row, reached by every source strip, and the tie bands.
   * - ``inp``
     - The coupling capacitor's bottom plate, the VGA's output in the chain.

The gate resistor of 60 um is longer than one half of the cell, so the P resistor stands left of
the ``vdd`` column and the N resistor, its mirror image, right of it, each reaching from the top of
the cell to its bottom. The P resistor's ``g3p`` head stands 0.41 um under the top of the MIM, so
that the TopMetal1 pad over its TopVia1 crosses the MIM's edge by the 0.6 um that MIM.e asks and
ends where the bottom plate ends.

Ports
-----

Every port of the ``.subckt`` is labelled on metal in the cell.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Pin
   * - ``inp``, ``inn``
     - Metal5, the bottom plates' outer corners on the left
   * - ``outp``, ``outn``
     - Metal3, the out buses' right ends
   * - ``vss``
     - Metal3, the ``vss`` bus's outer end (left in the VGA, right in the pre-driver)
   * - ``vdd``, ``vb1``, ``vcas``, ``vb4``
     - Metal4, the columns' lower ends

Over the search space
---------------------

The layout follows the design point, so a new sizing is one rebuild. The layout tests draw each
cell with every search variable of that cell at either end of its range, the others at the design
point, and at two opposite corners of the space, and ``signoff extract`` matches each drawing to
its schematic. Those points were also run through sign-off's drc and lvs outside the tests, and
all of them pass. Three of them had found faults of the drawing, which were mended:

* With ten fingers of M2 the row ended under the ``vb1`` column, and the ``vcas`` stack met it.
  The stack now moves right of that column.
* A load of 80 um reaches past the M2 row, and its head lay beyond the out bus. The bus now runs
  on to the head.
* Eight followers a side carry 0.62 mA on each out strip, more than a 0.26 um strap takes. The
  pre-driver's out straps now widen for their current in 10 nm steps, up to the width that the
  pitch leaves beside the rail straps (0.21 um, Mn.b) and beside the follower row's wide gate run
  (0.24 um, Mn.e), and ``plan()`` refuses a current past that.

Boxes
-----

The drawn boxes come from ``signoff run signoff/linear_driver.toml --only drc,lvs,pex`` on commit
59fa8df, where drc, lvs and pex pass for all three cells. The planned box is the outline that
``velum.area.planned_box`` takes from the cell's ``plan()`` with the kit's PCells, the same
function that the drawing places by, and ``test_planned_box_within_a_quarter_of_the_drawn_box``
holds it within 25 % of the box that gdstk reads from the built GDS. It equals the drawn box.
The floorplan before the cells were drawn (commit 02bad0e) had planned them side by side under
their capacitors.

.. list-table::
   :header-rows: 1
   :widths: 20 28 28 24

   * - Cell
     - Floorplan before drawing
     - Drawn box
     - Wiring (``CELL.wiring_fF``)
   * - ``vga``
     - 101.4 x 41.2 um, 4178 um2
     - 52.55 x 83.0 um, 4361.6 um2
     - 290.1 fF
   * - ``predriver``
     - 75.4 x 31.2 um, 2352 um2
     - 40.24 x 63.0 um, 2535.1 um2
     - 201.7 fF
   * - ``main_driver``
     - 58.1 x 79.0 um, 4590 um2
     - 58.1 x 79.0 um, 4589.9 um2
     - 304.0 fF

Both new cells are taller than planned, since each stacks its two coupling capacitors across the
axis as the main driver does, and the VGA is 4 % larger. Stacked, the three cells share one
axis and nearly one height, so the chain's floorplan (``linear_driver_plan`` in
``velum.estimate``) now lays them in one row, 2 um apart: the bias cell turned a quarter, the
VGA, the pre-driver and the main driver. Its box is 171.8 x 83.0 um, 14259 um2 at the design
point, where the column of the earlier floorplan would have been 114.7 x 168.9 um with the drawn
cells. The bias cell's part is still its plan (67.9 x 14.9 um); ``linear_driver:spec:area`` stays
pending until the top cell is drawn.

Planted fault
-------------

The fault ``vga_load_cut`` of ``signoff/linear_driver.toml`` applies
``tests/faults/vga_load_cut.patch`` to a copy, which draws the N load with a 1 um gap across its
poly body and marker layers, redraws only the VGA, and must fail the VGA's lvs. It is caught: the
faults run of ``signoff run signoff/linear_driver.toml --only faults`` gave "rsil: 1 in the
layout, 2 in the schematic (parallel ones as one); in the layout, port outn lacks 1 rsil end".

Wiring against extraction
-------------------------

The wiring estimate of both cells follows their plans (chapter Equation layer, section Wiring
estimate). Printed by ``velum-sizer estimate designs/linear_driver.toml --compare`` with the three
extractions on commit 59fa8df, after ``make build`` and
``signoff extract signoff/linear_driver.toml main_driver vga predriver``; the estimate before these
cells were drawn is given beside it. ``test_estimate_against_extraction`` holds every compared net
within 0.67 to 1.5 of its extraction.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 16 16 18

   * - Cell
     - Net
     - Estimate before drawing
     - Estimate
     - Extraction
     - Ratio
   * - ``vga``
     - ``outp``
     - 21.35 fF
     - 44.15 fF
     - 38.28 fF
     - 1.154
   * - ``vga``
     - ``d1p``
     - 34.47 fF
     - 91.96 fF
     - 80.30 fF
     - 1.145
   * - ``vga``
     - ``g1p``
     - 30.21 fF
     - 24.30 fF
     - 21.03 fF
     - 1.155
   * - ``vga``
     - ``inp``
     - 18.79 fF
     - 24.27 fF
     - 30.94 fF
     - 0.784
   * - ``predriver``
     - ``outp``
     - 59.97 fF
     - 67.49 fF
     - 59.02 fF
     - 1.144
   * - ``predriver``
     - ``g3p``
     - 20.82 fF
     - 16.62 fF
     - 15.56 fF
     - 1.068
   * - ``predriver``
     - ``inp``
     - 12.01 fF
     - 15.29 fF
     - 19.52 fF
     - 0.783

The N nets read within 1 % of their P nets. The estimate before drawing was 0.43 and 0.56 of the
extraction on ``d1p`` and ``outp`` of the VGA, where the drawn strips face each other over the
whole finger and the buses span both rows. The bias nets of the cells (``vb1``, ``vcas`` and
``vb4``) are not compared, since most of their extraction is gate poly, which the estimate leaves
to the models.

Chain after extraction
----------------------

``velum-sizer chain-check`` runs the ``ac``, ``dc`` and ``thd`` benches at every corner on the
schematic, on the search's netlist with the wiring estimate of every cell, and on the chain
assembled from the extracted ``main_driver``, ``vga`` and ``predriver`` with the estimated
wiring of the bias cell and the top cell. The tables below are its run on commit ededd62, with
the estimate that follows the drawn cells. The assembled chain meets every target of the chapter
Hand sizing, section Chain after extraction: bandwidth 3.44 GHz at ``slow``, code 7, against
3.3 GHz; ``gain_top`` 14.94 dB at ``slow_lowres``; ``gain_bottom`` 5.10 dB at
``fast_highres``; supply 23.46 mA at ``fast``, code 7; THD 1.62 % at ``slow_lowres``, code 0;
swing 0.4037 V. The sizing therefore stands, and no new search was run. The schematic's THD at
code 0 (1.88 % at ``slow_lowres``) keeps the least margin of the design, since sign-off holds the
schematic to each row until the top cell has a layout.

The same check on commit eda5d31, with the estimate of the floorplans before drawing in the
search's netlist, gave the same schematic and 3.39 GHz, 14.94 dB, 5.10 dB, 23.46 mA and
1.60 % on the assembled chain, whose top-cell wiring then followed the earlier column
floorplan. Against the assembled chain the search's netlist read 0.20 GHz high on bandwidth with
the estimate before drawing, and reads 0.14 GHz low with the present one. The search's guard
bands are left as they are, since none is lowered before the top cell is extracted.

.. include:: chain_check_layout.rst
