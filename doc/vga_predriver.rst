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
its buses. Every tie band lies within 8 um of each diffusion, whatever the rows' length, so the
rows keep to the 20 um that LU.b allows. The source strips of the ``vss`` row run on to both bands
on Metal2.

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
